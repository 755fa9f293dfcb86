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

* Terminals of the integrator and the chopper
.save v(vdd) v(xdut.p1a) v(xdut.p1ab) v(xdut.p1s) v(xdut.p2a) v(xdut.p2ab) v(xdut.p2s) v(xdut.vz)
.save v(xdut.xint.s1m) v(xdut.xint.s2m) v(xdut.xint.g1m) v(xdut.xint.g2m) v(xdut.xint.f1m) v(xdut.xint.f2m) v(xdut.xint.nr)
.save v(xdut.vref) v(xdut.p1c) v(xdut.p1cb) v(xdut.p2c) v(xdut.p2cb) v(xdut.xcmp.inp) v(xdut.xcmp.inn)

* Truncation tolerance 3 instead of the default 7: ss_cold mismatch samples
* stopped with a timestep too small at a comparator trip at 7 and at 5, and
* all sixteen ran through at 3 (design notes, section 1.5).
.option trtol=3

.control
* Run to the second rising edge of CLK, or to 200 us. The thresholds lie
* outside half of every supply from 1.08 to 1.32 V, so each counted edge
* has crossed the level that the post script measures at.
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
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) i(vdd) v(xdut.vc) v(xdut.xint.vc1) v(xdut.xint.vc2)
wrdata terminals.txt v(vdd) v(xdut.p1a) v(xdut.p1ab) v(xdut.p1s) v(xdut.p2a) v(xdut.p2ab) v(xdut.p2s) v(xdut.rst) v(xdut.vz) v(xdut.vc) v(xdut.xint.vc1) v(xdut.xint.vc2) v(xdut.xint.s1m) v(xdut.xint.s2m) v(xdut.xint.g1m) v(xdut.xint.g2m) v(xdut.xint.f1m) v(xdut.xint.f2m) v(xdut.xint.nr) v(xdut.vref) v(xdut.p1c) v(xdut.p1cb) v(xdut.p2c) v(xdut.p2cb) v(xdut.xcmp.inp) v(xdut.xcmp.inn)
.endc
