* model rref -- RREF at every trim code, one DC sweep
* ============================================================================
* rref.sp  --  operating points of rref_trim and divider_ref
* ============================================================================
* VC is held at half of VREF, the middle of the ramp from V0 to VREF, and
* RREF is (VDD - VC) over the current that leaves rref_trim at VC. The
* current is taken at VC, not at VDD, so that the decode gates' leakage
* stays out of it.

VDD  vdd 0 {vdd}
EON  on  0 vdd 0 1

* ----------------------------------------------------------------------------
* Trim pins
* ----------------------------------------------------------------------------
* VCODE carries the code as a voltage, and each pin takes its bit of it, so
* one DC sweep gives every code from the solution of the one before.
VCODE code 0 0
BT0 t0 0 V = {vdd}*(floor(floor(v(code) + 0.5)/1) - 2*floor(floor(v(code) + 0.5)/2))
BT1 t1 0 V = {vdd}*(floor(floor(v(code) + 0.5)/2) - 2*floor(floor(v(code) + 0.5)/4))
BT2 t2 0 V = {vdd}*(floor(floor(v(code) + 0.5)/4) - 2*floor(floor(v(code) + 0.5)/8))
BT3 t3 0 V = {vdd}*(floor(floor(v(code) + 0.5)/8) - 2*floor(floor(v(code) + 0.5)/16))
BT4 t4 0 V = {vdd}*(floor(floor(v(code) + 0.5)/16) - 2*floor(floor(v(code) + 0.5)/32))
BT5 t5 0 V = {vdd}*(floor(floor(v(code) + 0.5)/32) - 2*floor(floor(v(code) + 0.5)/64))
BT6 t6 0 V = {vdd}*(floor(floor(v(code) + 0.5)/64) - 2*floor(floor(v(code) + 0.5)/128))

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The comparator draws no DC current from VREF, so only the wire estimate
* of the macro loads the divider here.
XRREF vdd 0 on t0 t1 t2 t3 t4 t5 t6 vc vz rref_trim
XREF  vdd 0 on vref divider_ref
CW_VREF vref 0 20f

* VC at VREF / 2, through a current probe
EVC   vhold 0 vref 0 0.5
VPROBE vhold vc 0

.control
set num_threads=1
set numdgt=10
dc vcode 0 127 1
let rref_code = floor(v(code) + 0.5)
let rref_ohm = (v(vdd) - v(vc))/(-i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata rref.txt rref_code rref_ohm

* divider ratio at DC, for comparison with the ramp bench
let ratio_dc = v(vref)[0]/v(vdd)[0]
let vc_hold_v = v(vc)[0]
print ratio_dc vc_hold_v
.endc

.end
