simrot-clock comparator noise and period jitter estimate
* ============================================================================
* jitter.sp  --  period jitter estimated from comparator .noise
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so jitter_pct is an estimate from .noise at the trip point.
* The rms input noise, integrated with the comparator's own response as the
* band limit, is divided by the ramp slope at the threshold. Two crossings
* per period add in power. The slope is (VDD - VREF)/(RREF CREF) with RREF
* CREF = 15.625 us, half the period, which is what the trim sets.
* The 1/f noise below 100 Hz is a slow drift of the period and is left out.

VDD   VDD   0    {vdd}
VSS   VSS   0    0

* ----------------------------------------------------------------------------
* Reference and inputs
* ----------------------------------------------------------------------------
XRTOP VDD   VREF  VSS rppd w=0.5u l=55.4u b=0                 $ 32 units
XRBOT VREF  VSS   VSS rppd w=0.5u l=95.2u b=0                 $ 55 units
XCDEC VREF  VSS   cap_cmim w=31.6u l=31.6u                    $ 1.5 pF

VIN   VCS   VREF  dc 0 ac 1
XRIN  VCS   VC    VSS rppd w=0.5u l=1.9u b=0                  $ 1 kOhm source

REN   VDD   ENI   1k
RHI   VDD   HI    1k
RLO   LO    VSS   1k

* ----------------------------------------------------------------------------
* Comparator in P1
* ----------------------------------------------------------------------------
XDUT  VDD VSS VC VREF HI LO LO HI IBN ENI OUT chopped_comparator
XBIAS VDD VSS ENI IBN READY beta_bias

XLN   LD    OUT   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLP   LD    OUT   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
CW    OUT   VSS   5f                                          $ wire estimate

.control
* trip point, coarse then fine
op
let half = 0.5*v(vdd)
set halfv = "$&half"
dc VIN -30m 30m 0.1m
meas dc vcoarse when v(out)=$halfv cross=1
let vlow  = vcoarse - 0.3m
let vhigh = vcoarse + 0.3m
set vlowv  = "$&vlow"
set vhighv = "$&vhigh"
dc VIN $vlowv $vhighv 0.5u
meas dc vfine when v(out)=$halfv cross=1
set vfinev = "$&vfine"
alter VIN dc = $vfinev
op
let slope = (v(vdd) - v(vref))/15.625u
set slopev = "$&slope"

* gain and bandwidth at the trip point
ac dec 20 10 1g
let gain = abs(v(out))
meas ac gain_low find gain at=100
let gain_3db = gain_low/sqrt(2)
set gain3v = "$&gain_3db"
meas ac f3db_hz when gain=$gain3v fall=1
set gainv = "$&gain_low"
print gain_low f3db_hz

* output noise, referred to the input by the low-frequency gain
* The per-device summary shows that the rppd source resistor is noisy in
* .noise, not silent. The comparator's own devices are renumbered in its
* extracted netlist, so they are not named here.
noise v(out) VIN dec 20 100 1g 1
let vn_in_uv    = onoise_total/$gainv*1e6
let vn_rin_uv   = "onoise_total_n.xrin.nr1 "/$gainv*1e6
print vn_in_uv vn_rin_uv

* timing error per crossing and per period
let sigma_t    = vn_in_uv*1e-6/$slopev
let jitter_pct = 100*sqrt(2)*sigma_t/31.25u
print jitter_pct
.endc

.end
