* temp -- frequency from -40 to 105 C at codes 0 and 127
* ============================================================================
* temp.sp  --  temperature drift at a fixed code
* ============================================================================

.include benches/drivers.sp
.include circuits/simrot_osc.sp
.param supply = {vdd}
.include benches/sweep_macro.sp

.control
set wr_singlescale
set wr_vecnames
foreach celsius -40 -10 27 65 105
  foreach word 0 127
    alterparam code = $word
    reset
    set temp = $celsius
    tran 10n 150u 0 25n
    wrdata temp_{$celsius}_code{$word}.txt v(clk)
    destroy all
  end
end
.endc
