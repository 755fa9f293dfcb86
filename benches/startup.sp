* startup -- first settled edge after enable and after a supply ramp
* ============================================================================
* startup.sp  --  start-up time and stopping without a runt pulse
* ============================================================================
* One macro, run once for each case with its own stimulus:
*   case A   EN steps up at 3 us on a supply that ramped up in 1 us
*   case B   the supply ramps up in 10 us with EN tied high
*   stop     case A again, with EN falling at nine offsets about the first
*            CLK rise (the first trip) and once in P2
* One macro a run keeps each transient short; the cases share nothing.

.include benches/nominal_code.sp
.include benches/drivers.sp
.include circuits/simrot_osc.sp

* Stimulus of the running case
.param tramp = 1u
.param ten = 3u
.param tfall = 1

* Supply and trim word
VDD vdd 0 PWL(0 0 {tramp} {vdd})
XWORD vdd 0 t0 t1 t2 t3 t4 t5 t6 bench_word code={code}

* EN through a pin driver on the macro's own supply
VEN en_in 0 PWL(0 0 {ten} 0 {ten + 2n} {vdd} {tfall} {vdd} {tfall + 2n} 0)
XDEN vdd 0 en_in en bench_driver

XDUT vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk simrot_osc
CLOAD clk 0 50f

* Truncation tolerance 3, as in the osc bench: case A at ss_cold stopped
* with a timestep too small at its first comparator trip at the default 7.
.option trtol=3

.save v(clk) v(en) v(vdd) v(xdut.rst)

.control
set wr_singlescale
set wr_vecnames

* Each start case ends at the fourth rising edge of CLK, which holds the
* three settled periods that the post script needs. The stop thresholds
* lie outside half of every supply from 1.08 to 1.32 V.

* Case A, EN step at 3 us
delete all
stop when time > 5u
tran 10n 250u 0 25n
let rises = 0
while rises lt 4
  delete all
  stop when v(clk) > 0.95
  resume
  delete all
  stop when v(clk) < 0.25
  let rises = rises + 1
  if rises lt 4
    resume
  end
end
delete all
wrdata startup_a.txt v(clk) v(en) v(vdd) v(xdut.rst)
meas tran first_rise_a when v(clk)={vdd/2} rise=1
set first_rise = "$&first_rise_a"
destroy all

* Case B, 10 us supply ramp with EN high from the start
alterparam tramp = 10u
alterparam ten = 1n
reset
delete all
stop when time > 11u
tran 10n 250u 0 25n
let rises = 0
while rises lt 4
  delete all
  stop when v(clk) > 0.95
  resume
  delete all
  stop when v(clk) < 0.25
  let rises = rises + 1
  if rises lt 4
    resume
  end
end
delete all
wrdata startup_b.txt v(clk) v(en) v(vdd) v(xdut.rst)
destroy all

* EN falling across the first trip and in P2, each run 25 us past the fall
alterparam tramp = 1u
alterparam ten = 3u
foreach offset -40n -25n -15n -10n -6n -3n 0 5n 5u
  let fall = $first_rise + $offset
  let stop_time = fall + 25u
  alterparam tfall = $&fall
  reset
  tran 10n $&stop_time 0 25n
  wrdata stop_{$offset}.txt v(clk)
  destroy all
end
.endc
