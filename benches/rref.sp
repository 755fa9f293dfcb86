* rref -- RREF of rref_trim alone at every trim code

* ============================================================================
* rref.sp  --  steps and range of the reference resistor
* ============================================================================
* VC is held at VREF/2 (0.316 VDD), the middle of the ramp and the point at
* which the model takes RREF, so both tables agree. RREF is (VDD - VC) over
* the current that leaves the block at VC, which keeps the decode gates'
* supply current out of it.

.include benches/nominal_code.sp
.include benches/drivers.sp

.param word = 0

VSUP   VDD 0 {vdd}
VEN    ENI 0 {vdd}
VNOM   NOM 0 {code}
XWORD  VDD 0 T0 T1 T2 T3 T4 T5 T6 bench_word code={word}
XRREF  VDD 0 ENI T0 T1 T2 T3 T4 T5 T6 VC VZ rref_trim

* VC through a current probe
EVC    HOLD 0 VDD 0 0.316
VPROBE HOLD VC 0

.control
setplot const
let ohm = vector(128)
let nominal = 0
let word = 0
while word < 128
  alterparam word = $&word
  reset
  op
  let const.ohm[word] = (v(VDD) - v(VC))/(-i(VPROBE))
  let const.nominal = v(NOM)
  destroy
  let word = word + 1
end
setplot const

* steps and range against the nominal code
let step = (ohm[1,127] - ohm[0,126])/ohm[0,126]*100
let min_step_pct = vecmin(step)
let pick = vector(128) eq nominal
let at_nominal = mean(ohm*pick)*128
let range_low_pct = (at_nominal - ohm[0])/at_nominal*100
let range_high_pct = (ohm[127] - at_nominal)/at_nominal*100
let rref_nominal_kohm = at_nominal/1e3
echo "min_step_pct = $&min_step_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "rref_nominal_kohm = $&rref_nominal_kohm"
.endc

.end
