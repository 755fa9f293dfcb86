* temp_nominal -- frequency from -40 to 105 C at the nominal code
* ============================================================================
* temp_nominal.sp  --  temperature curve of the untrimmed macro
* ============================================================================

.include benches/nominal_code.sp
.include benches/drivers.sp
.include circuits/simrot_osc.sp

VDD vdd 0 PWL(0 0 1u {vdd})
VEN en_in 0 PWL(0 0 3u 0 3.002u {vdd})
XDEN vdd 0 en_in en bench_driver
XWORD vdd 0 t0 t1 t2 t3 t4 t5 t6 bench_word code={code}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk simrot_osc
CLOAD clk 0 50f

.save v(clk)

* Truncation tolerance of the osc bench
.option trtol=3

.control
* 100 us holds two rising edges after the first at every corner
set wr_singlescale
set wr_vecnames
foreach celsius -40 -10 27 65 105
  reset
  set temp = $celsius
  tran 10n 100u 0 25n
  wrdata temp_{$celsius}_nominal.txt v(clk)
  destroy all
end
.endc

.end
