simrot-clock chopped comparator on the integrator ramp
* ============================================================================
* comparator.sp  --  comparator delay and offset on the real ramp
* ============================================================================

.include circuits/beta_bias.sp

VDD   VDD   0    {vdd}
VSS   VSS   0    0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The enable pulse carries a DC value of VDD, so the DC offset sweep at the
* end sees an enabled comparator while the transient starts disabled.
VEN   ENS   0    dc {vdd} pulse(0 {vdd} 100n 2n 2n 1 2)
REN   ENS   ENI  1k
VRST  RSTS  0    pulse({vdd} 0 8u 2n 2n 1 2)
RRST  RSTS  RSTG 1k
RHI   VDD   HI   1k
RLO   LO    VSS  1k

* ----------------------------------------------------------------------------
* Ramp and reference
* ----------------------------------------------------------------------------
XRREF VDD   VC    VSS rppd w=0.5u l=2980u b=0                 $ 1.55 MOhm
XCREF VC    VSS   cap_cmim w=81.65u l=81.65u                  $ 10 pF
XMRST VC    RSTG  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XRTOP VDD   VREF  VSS rppd w=0.5u l=55.4u b=0                 $ 32 units
XRBOT VREF  VSS   VSS rppd w=0.5u l=95.2u b=0                 $ 55 units
XCDEC VREF  VSS   cap_cmim w=31.6u l=31.6u                    $ 1.5 pF

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* XRISE is held in P1 and XFALL in P2. XOFFSET sees VREF plus a DC sweep on
* its VC input. Each has its own bias block, since the comparator holds the
* diode of its bias input.
VMR   VDD   VDDR  0
VMF   VDD   VDDF  0
XRISE   VDDR VSS VC     VREF HI LO LO HI IBNR ENI OUTR chopped_comparator
XFALL   VDDF VSS VC     VREF LO HI HI LO IBNF ENI OUTF chopped_comparator
XOFFSET VDD  VSS VCOFS  VREF HI LO LO HI IBNO ENI OUTO chopped_comparator
XBIASR  VDD  VSS ENI IBNR READYR beta_bias
XBIASF  VDD  VSS ENI IBNF READYF beta_bias
XBIASO  VDD  VSS ENI IBNO READYO beta_bias

VOFS  VCOFSS VREF  0
ROFS  VCOFSS VCOFS 1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* CMP input of the non-overlap generator
XLNR  LDR   OUTR  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLPR  LDR   OUTR  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
CWR   OUTR  VSS   5f                                          $ wire estimate
XLNF  LDF   OUTF  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLPF  LDF   OUTF  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
CWF   OUTF  VSS   5f                                          $ wire estimate
XLNO  LDO   OUTO  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLPO  LDO   OUTO  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
CWO   OUTO  VSS   5f                                          $ wire estimate

.control
save v(vc) v(vref) v(outr) v(outf) v(outo) v(vdd) i(vmr) i(vmf)
tran 2n 35u 0 5n

* delay on the ramp
let half = 0.5*mean(v(vdd))
set halfv = "$&half"
meas tran tcross when v(vc)=v(vref) cross=1 td=8u
meas tran trise  when v(outr)=$halfv rise=1 td=8u
meas tran tfall  when v(outf)=$halfv fall=1 td=8u
let delay_rise_ns = (trise - tcross)*1e9
let delay_fall_ns = (tfall - tcross)*1e9
let delay_ns      = max(delay_rise_ns, delay_fall_ns)
print delay_rise_ns delay_fall_ns delay_ns

* slope at the threshold
meas tran vcnow  find v(vc) at=tcross
let tbefore = tcross - 200n
meas tran vcback find v(vc) at=tbefore
let slope_mv_us = (vcnow - vcback)/200n*1e-3
print slope_mv_us

* disabled output and idle supply current
meas tran outoff max v(outr) from=10n to=95n
meas tran irise  avg i(vmr) from=6u to=7u
meas tran ifall  avg i(vmf) from=6u to=7u
let out_disabled_mv = outoff*1e3
let idd_comp_ua     = max(irise, ifall)*1e6
print out_disabled_mv idd_comp_ua

* static offset of XOFFSET
dc VOFS -30m 30m 0.1m
meas dc vtrip when v(outo)=$halfv cross=1
let offset_mv = vtrip*1e3
print offset_mv
.endc

.end
