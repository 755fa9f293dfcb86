* ============================================================================
* sweep_macro.sp  --  the macro at one code on one supply
* ============================================================================
* Included by the temp and supply benches, which set the parameters code and
* supply with alterparam before each run. The supply ramps up in 1 us, and
* each run starts with an EN step at 3 us. One macro a run keeps each
* transient short: two macros in one circuit share every time step and ran
* about twice as long as two runs of one.

.param code = 0

VDD vdd 0 PWL(0 0 1u {supply})
VEN en_in 0 PWL(0 0 3u 0 3.002u {supply})
XDEN vdd 0 en_in en bench_driver
XWORD vdd 0 t0 t1 t2 t3 t4 t5 t6 bench_word code={code}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk simrot_osc
CLOAD clk 0 50f

.save v(clk)

* Truncation tolerance 3, as in the osc and startup benches: at ss_cold,
* -40 C and 1.08 V, code 0 stopped with a timestep too small as READY rose
* (11.6 us) at the default 7 and at a comparator trip (37.6 us) at 5.
.option trtol=3
