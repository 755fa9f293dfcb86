* model ramp -- RREF charging the rotating integrator at the nominal code
* ============================================================================
* ramp.sp  --  ramp, flip and phase delays of the integrator
* ============================================================================
* The blocks are wired as in simrot_osc, with their nets brought out. The
* delay from CMP at mid-supply to the flip is the phase generator's own, on
* the comparator's real output edge.

.include benches/nominal_code.sp
.include benches/drivers.sp

* Supply and pins
VDD vdd 0 PWL(0 0 1u {vdd})
VEN en_in 0 PWL(0 0 3u 0 3.002u {vdd})
XDEN vdd 0 en_in en bench_driver
XWORD vdd 0 t0 t1 t2 t3 t4 t5 t6 bench_word code={code}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XBIAS vdd 0 eni ibn ready beta_bias
XREF  vdd 0 eni vref divider_ref
XRREF vdd 0 eni t0 t1 t2 t3 t4 t5 t6 vc vz rref_trim
XINT  vdd 0 p1a p1ab p1s p2a p2ab p2s rst vz vc rotating_integrator
XCMP  vdd 0 vc vref p1c p1cb p2c p2cb ibn eni cmp chopped_comparator
XNOV  vdd 0 en ready cmp eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst clk nonoverlap_gen
CLOAD clk 0 50f

* wire estimates of simrot_osc
CW_VC   vc   0 30f
CW_VREF vref 0 20f
CW_IBN  ibn  0 10f
CW_CMP  cmp  0 5f
CW_ENI  eni  0 15f

.save v(vc) v(vref) v(cmp) v(p1a) v(p2a) v(rst) v(en)

* Truncation tolerance of the osc bench: with the default the run stopped
* at the first trip at ss_cold.
.option trtol=5

.control
set num_threads=1
* Run to the flip that ends the first P2 ramp, then 2 us further. The
* thresholds lie outside half of every supply from 1.08 to 1.32 V.
stop when time > 5u
tran 10n 200u 0 25n
delete all
stop when v(p2a) > 0.95
resume
delete all
stop when v(p2a) < 0.25
resume
delete all
stop when v(p1a) > 0.95
resume
let tail_end = time[length(time) - 1] + 2u
delete all
stop when time > $&tail_end
resume
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vc) v(vref) v(cmp) v(p1a) v(p2a) v(rst) v(en)
.endc

.end
