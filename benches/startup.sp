* startup -- first settled edge after enable and after a supply ramp
* ============================================================================
* startup.sp  --  start-up time and stopping without a runt pulse
* ============================================================================

.include benches/nominal_code.sp
.include benches/drivers.sp
.include circuits/simrot_osc.sp

* EN falls this long after the first CLK rise of the EN-step case
.param first_rise = 40u
.param stopping = 0
.param fall1 = {first_rise - 40n}
.param fall2 = {first_rise - 25n}
.param fall3 = {first_rise - 15n}
.param fall4 = {first_rise - 10n}
.param fall5 = {first_rise - 6n}
.param fall6 = {first_rise - 3n}
.param fall7 = {first_rise}
.param fall8 = {first_rise + 5n}
.param fall9 = {first_rise + 5u}

* Steady supply and trim word
VDD vdd 0 PWL(0 0 1u {vdd})
EB0 b0 0 vdd 0 {bit0}
EB1 b1 0 vdd 0 {bit1}
EB2 b2 0 vdd 0 {bit2}
EB3 b3 0 vdd 0 {bit3}
EB4 b4 0 vdd 0 {bit4}
EB5 b5 0 vdd 0 {bit5}
EB6 b6 0 vdd 0 {bit6}
XTRIM vdd 0 b0 b1 b2 b3 b4 b5 b6 t0 t1 t2 t3 t4 t5 t6 bench_trim

* Case A, EN step at 3 us
VENA ena_in 0 PWL(0 0 3u 0 3.002u {vdd})
XDENA vdd 0 ena_in ena bench_driver
XA vdd 0 ena t0 t1 t2 t3 t4 t5 t6 clka simrot_osc
CLA clka 0 50f

* Case B, 10 us supply ramp with EN high
VDDR vddr 0 PWL(0 0 10u {vdd})
EBR0 br0 0 vddr 0 {bit0}
EBR1 br1 0 vddr 0 {bit1}
EBR2 br2 0 vddr 0 {bit2}
EBR3 br3 0 vddr 0 {bit3}
EBR4 br4 0 vddr 0 {bit4}
EBR5 br5 0 vddr 0 {bit5}
EBR6 br6 0 vddr 0 {bit6}
XTRIMR vddr 0 br0 br1 br2 br3 br4 br5 br6 r0 r1 r2 r3 r4 r5 r6 bench_trim
XDENB vddr 0 vddr enb bench_driver
XB vddr 0 enb r0 r1 r2 r3 r4 r5 r6 clkb simrot_osc
CLB clkb 0 50f

* EN falling around the first trip and in P2
.subckt bench_stop VDD VSS T0 T1 T2 T3 T4 T5 T6 CLK fall=40u
VEN en_in VSS PWL(0 0 3u 0 3.002u {vdd*stopping} {fall} {vdd*stopping} {fall + 2n} 0)
XDEN VDD VSS en_in en bench_driver
XOSC VDD VSS en T0 T1 T2 T3 T4 T5 T6 CLK simrot_osc
CL CLK VSS 50f
.ends bench_stop
XS1 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk1 bench_stop fall={fall1}
XS2 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk2 bench_stop fall={fall2}
XS3 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk3 bench_stop fall={fall3}
XS4 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk4 bench_stop fall={fall4}
XS5 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk5 bench_stop fall={fall5}
XS6 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk6 bench_stop fall={fall6}
XS7 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk7 bench_stop fall={fall7}
XS8 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk8 bench_stop fall={fall8}
XS9 vdd 0 t0 t1 t2 t3 t4 t5 t6 clk9 bench_stop fall={fall9}

.save v(clka) v(clkb) v(ena) v(vddr) v(xa.rst) v(xb.rst)
.save v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9)

.control
set wr_singlescale
set wr_vecnames

* Start-up, stop cases held off
tran 10n 200u 0 25n
wrdata startup.txt v(clka) v(clkb) v(ena) v(vddr) v(xa.rst) v(xb.rst)
meas tran first_rise_a when v(clka)={vdd/2} rise=1

* Same EN step, now falling across the first trip
let stop_time = first_rise_a + 25u
alterparam first_rise = $&first_rise_a
alterparam stopping = 1
reset
tran 10n $&stop_time 0 25n
wrdata stop.txt v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9)
.endc
