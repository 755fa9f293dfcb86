* ============================================================================
* sweep_pair.sp  --  the macro at codes 0 and 127 on one supply
* ============================================================================
* Included by the temp and supply benches. The supply is the parameter
* supply, which ramps up in 1 us, and each run starts with an EN step at 3 us.

VDD vdd 0 PWL(0 0 1u {supply})
VEN en_in 0 PWL(0 0 3u 0 3.002u {supply})
XDEN vdd 0 en_in en bench_driver

* Code 0
XTRIM0 vdd 0 0 0 0 0 0 0 0 l0 l1 l2 l3 l4 l5 l6 bench_trim
XLOW vdd 0 en l0 l1 l2 l3 l4 l5 l6 clk0 simrot_osc
CL0 clk0 0 50f

* Code 127
XTRIM127 vdd 0 vdd vdd vdd vdd vdd vdd vdd h0 h1 h2 h3 h4 h5 h6 bench_trim
XHIGH vdd 0 en h0 h1 h2 h3 h4 h5 h6 clk127 simrot_osc
CL127 clk127 0 50f

.save v(clk0) v(clk127)
