* supply -- frequency from 1.08 to 1.32 V at codes 0 and 127
* ============================================================================
* supply.sp  --  supply drift at a fixed code
* ============================================================================

.include benches/drivers.sp
.include circuits/simrot_osc.sp
.param supply = 1.2
.include benches/sweep_macro.sp

.control
set wr_singlescale
set wr_vecnames
foreach volts 1.08 1.2 1.32
  foreach word 0 127
    alterparam supply = $volts
    alterparam code = $word
    reset
    tran 10n 150u 0 25n
    wrdata supply_{$volts}_code{$word}.txt v(clk)
    destroy all
  end
end
.endc
