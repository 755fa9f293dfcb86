* trim -- the trim search closed around the macro
* ============================================================================
* trim.sp  --  frequency at the code that the search returns
* ============================================================================

.include benches/drivers.sp
.include circuits/simrot_osc.sp

VDD vdd 0 PWL(0 0 1u {vdd})
VEN en_in 0 PWL(0 0 3u 0 3.002u {vdd})
XDEN vdd 0 en_in en bench_driver

* Tester clock, reset and start
* The 16 MHz tester clock is a sine that the bridge squares at VDD/2. It
* sets no breakpoints, so the macro is not stepped at each clock edge, and
* the largest step of 20 ns samples each half-cycle at least once.
VREF_CLK ref_in 0 SIN({vdd/2} {vdd/2} 16MEG)
VRST rst_in 0 PWL(0 0 0.5u 0 0.502u {vdd})
VSTART start_in 0 PWL(0 0 20u 0 20.002u {vdd})

* Search in Icarus
VONE one_in 0 {vdd}
VZERO zero_in 0 0
AIN [ref_in rst_in start_in clk one_in zero_in] [ref_d rst_d start_d osc_d one_d zero_d] to_logic
* One threshold: between two thresholds the bridge gives an unknown state,
* and 0 to x and x to 1 are two posedges in trim_sar.
.model to_logic adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1e-10 fall_delay=1e-10
* The target bits follow osc_d, MSB first: 16000 (0011 1110 1000 0000),
* two periods of 32.000 kHz in sixteenths of a reference cycle.
ASAR [ref_d rst_d start_d osc_d
+ zero_d zero_d one_d one_d one_d one_d one_d zero_d one_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d]
+ [c6 c5 c4 c3 c2 c1 c0 done_d error_d] search
* The outputs of the search leave with a delay of one largest step. A
* shorter delay makes d_cosim cut the analog step back to the output's
* time, and where ngspice then rejects that step, Icarus has already run
* past it and the run stops with a time reversal.
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=20n
AOUT [c0 c1 c2 c3 c4 c5 c6 done_d error_d] [b0 b1 b2 b3 b4 b5 b6 done error] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* Code onto the TRIM pins through real drivers
XTRIM vdd 0 b0 b1 b2 b3 b4 b5 b6 t0 t1 t2 t3 t4 t5 t6 bench_trim
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk simrot_osc
CLOAD clk 0 50f

.save v(clk) v(done) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)

.control
set wr_singlescale
set wr_vecnames
* The run ends at the third rising edge of CLK after done, which closes the
* two periods measured on the returned code, or at 1.1 ms.
stop when v(done) > 0.95
tran 20n 1.1m 0 20n
* CLK is high when done rises, so each count waits for a low first.
let rises = 0
while rises lt 3
  delete all
  stop when v(clk) < 0.25
  resume
  delete all
  stop when v(clk) > 0.95
  resume
  let rises = rises + 1
end
delete all
wrdata trim.txt v(clk) v(done) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)
.endc
