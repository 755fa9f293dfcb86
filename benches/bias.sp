* bias -- beta_bias start-up after an enable step and after a supply ramp

* ============================================================================
* bias.sp  --  beta_bias settling, READY and supply current
* ============================================================================

.param tstep = 2u
.param tramp = 1u

* ----------------------------------------------------------------------------
* Enable step
* ----------------------------------------------------------------------------

VSUPA  VDDA 0 {vdd}
VLOGA  LOGA 0 {vdd}
VDRV   DRVA 0 PULSE(0 {vdd} {tstep} 2n 2n 1 2)
RDRV   DRVA ENIA 1k
XBIASA VDDA 0 ENIA IBNA READYA beta_bias
VSENA  IBNA LOADA 0
XLOADA LOADA LOADA 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGPA   GATEA READYA LOGA LOGA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGNA   GATEA READYA 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ----------------------------------------------------------------------------
* Supply ramp, enable tied to the supply
* ----------------------------------------------------------------------------

VSUPB  VDDB 0 PWL(0 0 {tramp} 0 {tramp+10u} {vdd})
RENB   VDDB ENIB 1k
XBIASB VDDB 0 ENIB IBNB READYB beta_bias
VSENB  IBNB LOADB 0
XLOADB LOADB LOADB 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGPB   GATEB READYB VDDB VDDB sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGNB   GATEB READYB 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save i(VSUPA) i(VSENA) i(VSENB) v(READYA) v(READYB) v(VDDA)
* Largest step 50 ns: settle_us at tt moved by 0.0006 us against 5 ns
* (design notes, section 1.5).
tran 5n 60u 0 50n

* final values
meas tran ifin_a avg i(VSENA) from=55u to=60u
meas tran ifin_b avg i(VSENB) from=55u to=60u
meas tran isup_a avg i(VSUPA) from=55u to=60u
meas tran ioff_a avg i(VSUPA) from=1u to=1.9u
meas tran iboff_a avg i(VSENA) from=1u to=1.9u

* settling, a single crossing of the 2 % error band
let err_a = abs(i(VSENA) - ifin_a) - 0.02 * abs(ifin_a)
let err_b = abs(i(VSENB) - ifin_b) - 0.02 * abs(ifin_b)
meas tran tset_a when err_a=0 cross=last
meas tran tset_b when err_b=0 cross=last

* READY
meas tran vsup find v(VDDA) at=59u
let vhalf = vsup / 2
meas tran trdy_a when v(READYA)=vhalf rise=1
meas tran trdy_b when v(READYB)=vhalf rise=1
meas tran irdy_a find i(VSENA) at=trdy_a
meas tran irdy_b find i(VSENB) at=trdy_b
meas tran vpre_a max v(READYA) from=0 to=2u

* figures
let ten_a = 2u
let ten_b = 1u + 10u * 1.08 / vsup
meas tran vpre_b max v(READYB) from=0 to=$&ten_b
let settle_en_us   = (tset_a - ten_a) * 1e6
let settle_ramp_us = (tset_b - ten_b) * 1e6
let settle_us      = (settle_en_us + settle_ramp_us + abs(settle_en_us - settle_ramp_us)) / 2
let ready_en_us    = (trdy_a - ten_a) * 1e6
let ready_ramp_us  = (trdy_b - ten_b) * 1e6
let ready_en_pct   = irdy_a / ifin_a * 100
let ready_ramp_pct = irdy_b / ifin_b * 100
let ibn_na         = ifin_a * 1e9
let ibn_ramp_na    = ifin_b * 1e9
let idd_bias_ua    = (-isup_a - ifin_a) * 1e6
let idd_off_na     = -ioff_a * 1e9
let ibn_off_na     = iboff_a * 1e9
let ready_pre_v    = (vpre_a + vpre_b + abs(vpre_a - vpre_b)) / 2
print settle_en_us settle_ramp_us settle_us ready_en_us ready_ramp_us
print ready_en_pct ready_ramp_pct ready_pre_v ibn_na ibn_ramp_na idd_bias_ua idd_off_na ibn_off_na
.endc

.end
