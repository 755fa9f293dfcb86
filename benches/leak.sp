* leak -- off-state leakage of the integrator onto VC
* ============================================================================
* leak.sp  --  leakage onto VC in phase P1
* ============================================================================
* VC is held at VREF through a current probe, with P1 closed and P2 and the
* reset open. The rppd string, the comparator and the bias are not on this
* node, so the figure is the integrator's own.

VDD vdd 0 PWL(0 0 1u {vdd})
EON on 0 vdd 0 1
XINT vdd 0 on 0 on 0 vdd 0 0 0 vc rotating_integrator
VHOLD vhold 0 {0.632*vdd}
VPROBE vhold vc 0

.control
tran 10n 20u
meas tran leak avg i(vprobe) from=15u to=20u
let leak_na = leak*1e9
echo "vc_leak_na = $&leak_na"
.endc
