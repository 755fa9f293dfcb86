* divider -- VREF/VDD of divider_ref alone

* ============================================================================
* divider.sp  --  ratio of the divider reference
* ============================================================================

VSUP   VDD 0 {vdd}
VEN    ENI 0 {vdd}
XREF   VDD 0 ENI VREF divider_ref

* Wiring to the comparator inputs in the macro, which draw no DC current
CW_VREF VREF 0 20f

.control
op
let ratio = v(VREF)/v(VDD)
echo "ratio = $&ratio"
.endc

.end
