* ============================================================================
* simrot_osc.sp  --  32 kHz rotating-capacitor oscillator macro
* ============================================================================

.subckt simrot_osc VDD VSS EN T0 T1 T2 T3 T4 T5 T6 CLK

XBIAS VDD VSS ENI IBN READY beta_bias
XREF VDD VSS ENI VREF divider_ref
XRREF VDD VSS ENI T0 T1 T2 T3 T4 T5 T6 VC VZ rref_trim
XINT VDD VSS P1A P1AB P1S P2A P2AB P2S RST VZ VC rotating_integrator
XCMP VDD VSS VC VREF P1C P1CB P2C P2CB IBN ENI CMP chopped_comparator
XNOV VDD VSS EN READY CMP ENI P1A P1AB P1S P1C P1CB P2A P2AB P2S P2C P2CB RST CLK nonoverlap_gen

* Wire estimates between blocks
CW_VC VC VSS 30f
CW_VREF VREF VSS 20f
CW_IBN IBN VSS 10f
CW_CMP CMP VSS 5f
CW_ENI ENI VSS 15f

.ends simrot_osc
