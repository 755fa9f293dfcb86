* supply -- frequency from 1.08 to 1.32 V at codes 0 and 127
* ============================================================================
* supply.sp  --  supply drift at a fixed code
* ============================================================================

.include benches/drivers.sp
.include circuits/simrot_osc.sp
.param supply = 1.2
.include benches/sweep_pair.sp

.control
set wr_singlescale
set wr_vecnames
foreach volts 1.08 1.2 1.32
  alterparam supply = $volts
  reset
  tran 10n 150u 0 25n
  wrdata supply_$volts.txt v(clk0) v(clk127)
  destroy all
end
.endc
