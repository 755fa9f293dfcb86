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
* Each is the extracted capacitance of the drawn route between the blocks,
* rounded up, where the first estimate was lower (design notes, section 1.12).
CW_VC    VC    VSS 30f
CW_VZ    VZ    VSS 19f
CW_VREF  VREF  VSS 20f
CW_IBN   IBN   VSS 15f
CW_CMP   CMP   VSS 5f
CW_ENI   ENI   VSS 39f
CW_READY READY VSS 6f
CW_RST   RST   VSS 13f
CW_P1A   P1A   VSS 17f
CW_P1AB  P1AB  VSS 19f
CW_P1S   P1S   VSS 17f
CW_P2A   P2A   VSS 20f
CW_P2AB  P2AB  VSS 15f
CW_P2S   P2S   VSS 17f
CW_P1C   P1C   VSS 14f
CW_P1CB  P1CB  VSS 17f
CW_P2C   P2C   VSS 16f
CW_P2CB  P2CB  VSS 17f

.ends simrot_osc
