* osc -- free-running macro at the nominal code
* ============================================================================
* osc.sp  --  frequency, duty cycle and supply current
* ============================================================================

.include benches/nominal_code.sp
.include benches/drivers.sp
.include circuits/simrot_osc.sp

* Supply and pins
VDD vdd 0 PWL(0 0 1u {vdd})
VEN en_in 0 PWL(0 0 3u 0 3.002u {vdd})
XDEN vdd 0 en_in en bench_driver
XWORD vdd 0 t0 t1 t2 t3 t4 t5 t6 bench_word code={code}

* Macro and its load
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk simrot_osc
CLOAD clk 0 50f

.save v(clk) i(vdd) v(xdut.vc) v(xdut.xint.vc1) v(xdut.xint.vc2) v(xdut.rst)

.control
tran 10n 150u 0 25n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) i(vdd) v(xdut.vc) v(xdut.xint.vc1) v(xdut.xint.vc2)
.endc
