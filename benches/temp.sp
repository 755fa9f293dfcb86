* temp -- frequency from -40 to 105 C at codes 0 and 127
* ============================================================================
* temp.sp  --  temperature drift at a fixed code
* ============================================================================

.include benches/drivers.sp
.include circuits/simrot_osc.sp
.param supply = {vdd}
.include benches/sweep_macro.sp

.control
* Each run ends at the second rising edge of CLK, or at 200 us. The stop
* thresholds lie outside half of every supply from 1.08 to 1.32 V.
set wr_singlescale
set wr_vecnames
foreach celsius -40 -10 27 65 105
  foreach word 0 127
    alterparam code = $word
    reset
    set temp = $celsius
    delete all
    stop when time > 5u
    tran 10n 200u 0 25n
    let rises = 0
    while rises lt 2
      delete all
      stop when v(clk) > 0.95
      resume
      delete all
      stop when v(clk) < 0.25
      let rises = rises + 1
      if rises lt 2
        resume
      end
    end
    delete all
    wrdata temp_{$celsius}_code{$word}.txt v(clk)
    destroy all
  end
end
.endc
