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
EB0 b0 0 vdd 0 {bit0}
EB1 b1 0 vdd 0 {bit1}
EB2 b2 0 vdd 0 {bit2}
EB3 b3 0 vdd 0 {bit3}
EB4 b4 0 vdd 0 {bit4}
EB5 b5 0 vdd 0 {bit5}
EB6 b6 0 vdd 0 {bit6}
XTRIM vdd 0 b0 b1 b2 b3 b4 b5 b6 t0 t1 t2 t3 t4 t5 t6 bench_trim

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
