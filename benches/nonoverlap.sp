* nonoverlap -- phase order, gaps, enable race and chopper kick of nonoverlap_gen
* ============================================================================
* nonoverlap.sp  --  phase generator timing, current, race and kick
* ============================================================================

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each switch net sees the gate of a kit device plus wire. Gate sizes follow
* the integrator and chopper switches.

.subckt nonoverlap_loads ENI P1A P1AB P1S P1C P1CB P2A P2AB P2S P2C P2CB RST CLK VDD VSS
Xg1a  VSS P1A  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg1ab VDD P1AB VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg1s  VSS P1S  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xg1c  VSS P1C  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xg1cb VDD P1CB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xg2a  VSS P2A  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg2ab VDD P2AB VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xg2s  VSS P2S  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xg2c  VSS P2C  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xg2cb VDD P2CB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xgrst VSS RST  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xgeni VSS ENI  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xgcn  clkin CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xgcp  clkin CLK VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
C1a   P1A  VSS 16f
C1ab  P1AB VSS 16f
C1s   P1S  VSS 8f
C1c   P1C  VSS 4f
C1cb  P1CB VSS 4f
C2a   P2A  VSS 16f
C2ab  P2AB VSS 16f
C2s   P2S  VSS 8f
C2c   P2C  VSS 4f
C2cb  P2CB VSS 4f
Crst  RST  VSS 8f
Ceni  ENI  VSS 26f
Cclk  CLK  VSS 48f
.ends nonoverlap_loads

* ----------------------------------------------------------------------------
* Pin driver
* ----------------------------------------------------------------------------
* Two kit inverters give EN and READY a real output impedance and edge.

.subckt nonoverlap_drive A Y VDD
Xn1 mid A 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xp1 mid A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xn2 Y mid 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xp2 Y mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends nonoverlap_drive

* ----------------------------------------------------------------------------
* Stimulus of the running case
* ----------------------------------------------------------------------------
* The block under test runs three transients: the timing case, the enable
* race and the chopper kick. The values below set the timing case, and the
* later runs change them with alterparam.
* CMP edges c1 to c9 alternate rising and falling.

.param tramp  = 5u
.param ten    = 8u
.param tfall  = 1
.param tready = 11u
.param tedge  = 30n
.param c1     = 14u
.param c2     = 17u
.param c3     = 20u
.param c4     = 23u
.param c5     = 26u
.param c6     = 29u
.param c7     = 32u
.param c8     = 47.259u
.param c9     = 62.518u
.param kick   = 0
.param race   = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Every supply ramps from 0 V with all nodes at 0 V (uic), so the timing
* case is also the power-up test.

Vdut vdut 0 PWL(0 0 {tramp} {vdd})
Vaux vaux 0 PWL(0 0 {tramp} {vdd})

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* EN and READY come through kit inverters, because a plain 1 kOhm source on
* READY stopped the transient with a timestep too small. The 100 kOhm
* resistor and 10 fF stand in for the comparator's second stage.

Vready readys  0       PWL(0 0 {tready} 0 {tready+2n} {vdd})
Xready readys  ready   vaux nonoverlap_drive
Cready ready   0       5f
Ven    ens     enrace  PWL(0 0 {ten} 0 {ten+2n} {vdd} {tfall-1n} {vdd} {tfall+1n} 0)
Xen    ens     en      vaux nonoverlap_drive
Cen    en      0       5f
Vcmp   cmps    cmprace PWL(0 0
+ {c1} 0 {c1+tedge} {vdd}  {c2} {vdd} {c2+tedge} 0
+ {c3} 0 {c3+tedge} {vdd}  {c4} {vdd} {c4+tedge} 0
+ {c5} 0 {c5+tedge} {vdd}  {c6} {vdd} {c6+tedge} 0
+ {c7} 0 {c7+tedge} {vdd}  {c8} {vdd} {c8+tedge} 0
+ {c9} 0 {c9+tedge} {vdd})
Vcmpr  cmprace 0       PULSE(0 {race*vdd} 3u {tedge} {tedge} {1u-tedge} 2u)
Rcmp   cmps    cmp     100k
Ccmp   cmp     0       10f

* ----------------------------------------------------------------------------
* Enable race
* ----------------------------------------------------------------------------
* With race at 1, CMP toggles every 1 us from 3 us and eleven cases follow
* each other every 4 us. In case k the CMP rise at 3 + 4 (k - 1) us is the
* race trip, whose pin crosses VDD/2 about 16 ns later, and EN falls at
* offk from that crossing. The CMP rise 2 us later shows that the run has
* stopped, and EN rises again 3.5 us after the trip, in P1. The race
* sources sit in series with the EN and CMP sources above and are zero
* while race is 0.

.param off1  = -20n
.param off2  = -5n
.param off3  = -2n
.param off4  = -1n
.param off5  = -0.5n
.param off6  = 0
.param off7  = 0.5n
.param off8  = 1n
.param off9  = 2n
.param off10 = 5n
.param off11 = 20n
Vrace  enrace  0       PWL(0 0
+ {3u+16n+off1-1n} 0 {3u+16n+off1+1n} {-race*vdd} {3u+3.5u} {-race*vdd} {3u+3.502u} 0
+ {7u+16n+off2-1n} 0 {7u+16n+off2+1n} {-race*vdd} {7u+3.5u} {-race*vdd} {7u+3.502u} 0
+ {11u+16n+off3-1n} 0 {11u+16n+off3+1n} {-race*vdd} {11u+3.5u} {-race*vdd} {11u+3.502u} 0
+ {15u+16n+off4-1n} 0 {15u+16n+off4+1n} {-race*vdd} {15u+3.5u} {-race*vdd} {15u+3.502u} 0
+ {19u+16n+off5-1n} 0 {19u+16n+off5+1n} {-race*vdd} {19u+3.5u} {-race*vdd} {19u+3.502u} 0
+ {23u+16n+off6-1n} 0 {23u+16n+off6+1n} {-race*vdd} {23u+3.5u} {-race*vdd} {23u+3.502u} 0
+ {27u+16n+off7-1n} 0 {27u+16n+off7+1n} {-race*vdd} {27u+3.5u} {-race*vdd} {27u+3.502u} 0
+ {31u+16n+off8-1n} 0 {31u+16n+off8+1n} {-race*vdd} {31u+3.5u} {-race*vdd} {31u+3.502u} 0
+ {35u+16n+off9-1n} 0 {35u+16n+off9+1n} {-race*vdd} {35u+3.5u} {-race*vdd} {35u+3.502u} 0
+ {39u+16n+off10-1n} 0 {39u+16n+off10+1n} {-race*vdd} {39u+3.5u} {-race*vdd} {39u+3.502u} 0
+ {43u+16n+off11-1n} 0 {43u+16n+off11+1n} {-race*vdd} {43u+3.5u} {-race*vdd} {43u+3.502u} 0)

* ----------------------------------------------------------------------------
* Chopper kick
* ----------------------------------------------------------------------------
* Closing a chopper pushes CMP back towards the level it has just left, up
* when P1C closes and down when P2C closes. The kick current follows the
* difference of a 2 ns and a 20 ns lag of the chopper net, so it starts as
* the chopper closes, peaks about 5 ns later and decays over 20 ns. Only
* closing edges kick.

Ek1   k1  0 p1c 0 1
Rk1f  k1  k1f 2k
Ck1f  k1f 0   1p
Rk1s  k1  k1s 20k
Ck1s  k1s 0   1p
Ek2   k2  0 p2c 0 1
Rk2f  k2  k2f 2k
Ck2f  k2f 0   1p
Rk2s  k2  k2s 20k
Ck2s  k2s 0   1p
Bkick 0 cmp I = {kick} * (max(v(k1f) - v(k1s), 0) - max(v(k2f) - v(k2s), 0))

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

Xdut vdut 0 en ready cmp eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst clk nonoverlap_gen
Xload eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst clk vdut 0 nonoverlap_loads

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The 1 TOhm shunt on every node keeps the stack nodes of the gates from
* floating with no conductance. Without it the transient stopped at a P1
* turn-off with a timestep too small. It adds at most about 1 pA a node.

.option rshunt=1e12

* Every crossing time is preset to -1 s before its measure, so a missing
* edge gives an absurd figure instead of an older value.

.control
save v(vdut) i(vdut) v(cmp) v(en) v(ready) v(eni) v(rst) v(clk)
+ v(p1a) v(p1ab) v(p1s) v(p1c) v(p1cb) v(p2a) v(p2ab) v(p2s) v(p2c) v(p2cb)

* ----------------------------------------------------------------------------
* Timing case
* ----------------------------------------------------------------------------
* CMP half-periods are 3 us, then one whole 32.768 kHz period for the
* current.

tran 0.1n 64u 0 10n uic

meas tran vsup find v(vdut) at=10u
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* power-up state, EN low and EN high, READY low
meas tran pu_p1a find v(p1a) at=7.9u
meas tran pu_p2a find v(p2a) at=7.9u
meas tran pu_rst find v(rst) at=7.9u
meas tran pu_eni find v(eni) at=7.9u
meas tran pu_clk find v(clk) at=7.9u
meas tran pe_rst find v(rst) at=10.9u
meas tran pe_eni find v(eni) at=10.9u
meas tran pe_p2a find v(p2a) at=10.9u
let powerup_ok = (pu_p1a gt vhi) and (pu_p2a lt vlo) and (pu_rst gt vhi) and (pu_eni lt vlo) and (pu_clk lt vlo) and (pe_rst gt vhi) and (pe_eni gt vhi) and (pe_p2a lt vlo)
echo "powerup_ok = $&powerup_ok"

* phase timing at each CMP edge
let gap12 = 1e9
let gap21 = 1e9
let gapmax = 0
let oas = 1e9
let osc = 1e9
let skew = 0
foreach tstart 14u 20u 26u 32u 62.518u
  let t1a = -1
  let t1ab = -1
  let t1s = -1
  let t1c = -1
  let t1cb = -1
  let t2a = -1
  let t2ab = -1
  let t2s = -1
  let t2c = -1
  let t2cb = -1
  meas tran t1a  when v(p1a)=$&vh  fall=1 td=$tstart
  meas tran t1ab when v(p1ab)=$&vh rise=1 td=$tstart
  meas tran t1s  when v(p1s)=$&vh  fall=1 td=$tstart
  meas tran t1c  when v(p1c)=$&vh  fall=1 td=$tstart
  meas tran t1cb when v(p1cb)=$&vh rise=1 td=$tstart
  meas tran t2a  when v(p2a)=$&vh  rise=1 td=$tstart
  meas tran t2ab when v(p2ab)=$&vh fall=1 td=$tstart
  meas tran t2s  when v(p2s)=$&vh  rise=1 td=$tstart
  meas tran t2c  when v(p2c)=$&vh  rise=1 td=$tstart
  meas tran t2cb when v(p2cb)=$&vh fall=1 td=$tstart
  let last = t1a
  if t1ab gt last
    let last = t1ab
  end
  if t1s gt last
    let last = t1s
  end
  if t1c gt last
    let last = t1c
  end
  if t1cb gt last
    let last = t1cb
  end
  let g = (t2a - last)*1e9
  if g lt gap12
    let gap12 = g
  end
  if g gt gapmax
    let gapmax = g
  end
  let o = (t2s - t2a)*1e9
  if o lt oas
    let oas = o
  end
  let o = (t2c - t2s)*1e9
  if o lt osc
    let osc = o
  end
  let sk = abs(t1a - t1ab)*1e9
  if sk gt skew
    let skew = sk
  end
  let sk = abs(t1c - t1cb)*1e9
  if sk gt skew
    let skew = sk
  end
  let sk = abs(t2a - t2ab)*1e9
  if sk gt skew
    let skew = sk
  end
  let sk = abs(t2c - t2cb)*1e9
  if sk gt skew
    let skew = sk
  end
  echo "edge_p1p2 at $tstart: gap $&g ns"
end

foreach tstart 17u 23u 29u 47.259u
  let t1a = -1
  let t1ab = -1
  let t1s = -1
  let t1c = -1
  let t1cb = -1
  let t2a = -1
  let t2ab = -1
  let t2s = -1
  let t2c = -1
  let t2cb = -1
  meas tran t2a  when v(p2a)=$&vh  fall=1 td=$tstart
  meas tran t2ab when v(p2ab)=$&vh rise=1 td=$tstart
  meas tran t2s  when v(p2s)=$&vh  fall=1 td=$tstart
  meas tran t2c  when v(p2c)=$&vh  fall=1 td=$tstart
  meas tran t2cb when v(p2cb)=$&vh rise=1 td=$tstart
  meas tran t1a  when v(p1a)=$&vh  rise=1 td=$tstart
  meas tran t1ab when v(p1ab)=$&vh fall=1 td=$tstart
  meas tran t1s  when v(p1s)=$&vh  rise=1 td=$tstart
  meas tran t1c  when v(p1c)=$&vh  rise=1 td=$tstart
  meas tran t1cb when v(p1cb)=$&vh fall=1 td=$tstart
  let last = t2a
  if t2ab gt last
    let last = t2ab
  end
  if t2s gt last
    let last = t2s
  end
  if t2c gt last
    let last = t2c
  end
  if t2cb gt last
    let last = t2cb
  end
  let g = (t1a - last)*1e9
  if g lt gap21
    let gap21 = g
  end
  if g gt gapmax
    let gapmax = g
  end
  let o = (t1s - t1a)*1e9
  if o lt oas
    let oas = o
  end
  let o = (t1c - t1s)*1e9
  if o lt osc
    let osc = o
  end
  let sk = abs(t1a - t1ab)*1e9
  if sk gt skew
    let skew = sk
  end
  let sk = abs(t1c - t1cb)*1e9
  if sk gt skew
    let skew = sk
  end
  let sk = abs(t2a - t2ab)*1e9
  if sk gt skew
    let skew = sk
  end
  let sk = abs(t2c - t2cb)*1e9
  if sk gt skew
    let skew = sk
  end
  echo "edge_p2p1 at $tstart: gap $&g ns"
end

echo "gap_p1p2_ns = $&gap12"
echo "gap_p2p1_ns = $&gap21"
echo "gap_max_ns = $&gapmax"
echo "order_as_ns = $&oas"
echo "order_sc_ns = $&osc"
echo "pair_skew_ns = $&skew"

* supply current over one 32.768 kHz CMP period
let tc1 = -1
let tc2 = -1
meas tran tc1 when v(cmp)=$&vh rise=1 td=31u
meas tran tc2 when v(cmp)=$&vh rise=1 td=61u
meas tran qdd integ i(vdut) from=$&tc1 to=$&tc2
let idd = -qdd/(tc2 - tc1)*1e6
echo "idd_ua = $&idd"

* idle current in a quiet stretch of P2, mostly leakage
meas tran qidle integ i(vdut) from=37u to=47u
let idle = -qidle/10e-6*1e9
echo "idle_na = $&idle"
destroy all

* ----------------------------------------------------------------------------
* Enable race
* ----------------------------------------------------------------------------
* P2 either runs its whole 1 us half-period or never starts, so a CLK pulse
* under 0.9 us counts as a runt.

alterparam tramp  = 1u
alterparam ten    = 1.5u
alterparam tready = 2u
alterparam c1     = 60u
alterparam c2     = 61u
alterparam c3     = 62u
alterparam c4     = 63u
alterparam c5     = 64u
alterparam c6     = 65u
alterparam c7     = 66u
alterparam c8     = 67u
alterparam c9     = 68u
alterparam race   = 1
reset
tran 0.1n 47u 0 10n uic
meas tran vsup find v(vdut) at=2.5u
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let minhigh = 1e9
let runts = 0
let pulses = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let trip = 3u + ($k - 1)*4u
  let before = trip - 0.3u
  let settle = trip + 1.5u
  let after = trip + 3.2u
  let ten = -1
  let tcmp = -1
  meas tran ten when v(en)=$&vh fall=1 td=$&before
  meas tran tcmp when v(cmp)=$&vh rise=1 td=$&before
  let offset = (ten - tcmp)*1e9
  meas tran cmax max v(clk) from=$&before to=$&settle
  meas tran amax max v(p2a) from=$&before to=$&settle
  meas tran qclk integ v(clk) from=$&before to=$&settle
  meas tran cmax2 max v(clk) from=$&settle to=$&after
  let width = qclk/vsup*1e9
  if cmax gt vh
    let pulses = pulses + 1
    if width lt minhigh
      let minhigh = width
    end
    if width lt 900
      let runts = runts + 1
    end
  else
    if amax gt vlo
      let runts = runts + 1
    end
  end
  if (cmax gt vlo) and (cmax lt vhi)
    let runts = runts + 1
  end
  if cmax2 gt vlo
    let runts = runts + 1
  end
  echo "race en_offset $&offset ns: clk_high $&width ns, clk_max $&cmax V, p2a_max $&amax V"
end
echo "clk_min_high_ns = $&minhigh"
echo "race_pulses = $&pulses"
echo "race_runts = $&runts"
destroy all

* ----------------------------------------------------------------------------
* Chopper kick
* ----------------------------------------------------------------------------
* CMP trips at 3, 4, 5 and 6 us on 100 ns edges, so it is still moving when
* each new chopper closes, and the kick then carries it back across VDD/2
* for 11 to 13 ns. Every CLK pulse of this case should last the 1 us
* half-period.

alterparam race   = 0
alterparam tedge  = 100n
alterparam kick   = 8u
alterparam c1     = 3u
alterparam c2     = 4u
alterparam c3     = 5u
alterparam c4     = 6u
reset
tran 0.1n 6.5u 0 10n uic
meas tran vsup find v(vdut) at=2.5u
let vh = vsup/2
let krise1 = -1
let kfall1 = -1
let krise2 = -1
let kfall2 = -1
meas tran krise1 when v(clk)=$&vh rise=1 td=2.5u
meas tran kfall1 when v(clk)=$&vh fall=1 td=$&krise1
meas tran krise2 when v(clk)=$&vh rise=1 td=$&kfall1
meas tran kfall2 when v(clk)=$&vh fall=1 td=$&krise2
let shortest = (kfall1 - krise1)*1e9
let low = (krise2 - kfall1)*1e9
if low lt shortest
  let shortest = low
end
let high = (kfall2 - krise2)*1e9
if high lt shortest
  let shortest = high
end

* size of the kick, CMP level when the P1 chopper closes and its peak
let tclose = -1
meas tran tclose when v(p1c)=$&vh rise=1 td=4u
meas tran kick_start find v(cmp) at=$&tclose
let kick_end = tclose + 60n
meas tran kick_peak max v(cmp) from=$&tclose to=$&kick_end
echo "kick_cmp_at_close_v = $&kick_start"
echo "kick_peak_v = $&kick_peak"
echo "kick_min_pulse_ns = $&shortest"
.endc

.end
