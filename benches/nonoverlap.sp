* ============================================================================
* nonoverlap.sp  --  phase generator timing, current and enable race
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
* Supplies
* ----------------------------------------------------------------------------
* Every supply ramps from 0 V with all nodes at 0 V (uic), so the first
* 8 us are also the power-up test.

.param tramp = 5u
Vdut vdut 0 PWL(0 0 {tramp} {vdd})
Vrace vrace 0 PWL(0 0 {tramp} {vdd})
Vaux  vaux  0 PWL(0 0 {tramp} {vdd})

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* CMP half-periods are 3 us, then one whole 32.768 kHz period for the
* current. The 100 kOhm resistor and 10 fF stand in for the comparator's
* second stage. EN and READY come through kit inverters, because a plain
* 1 kOhm source on READY stopped the transient with a timestep too small.

.param tedge = 30n
Vready readys 0 PWL(0 0 11u 0 11.002u {vdd})
Xready readys ready vaux nonoverlap_drive
Cready ready  0 5f
Ven    ens    0 PWL(0 0 8u 0 8.002u {vdd})
Xen    ens    en vaux nonoverlap_drive
Cen    en     0 5f
Vcmp   cmps   0 PWL(0 0
+ 14u 0 {14u+tedge} {vdd}  17u {vdd} {17u+tedge} 0
+ 20u 0 {20u+tedge} {vdd}  23u {vdd} {23u+tedge} 0
+ 26u 0 {26u+tedge} {vdd}  29u {vdd} {29u+tedge} 0
+ 32u 0 {32u+tedge} {vdd}  47.259u {vdd} {47.259u+tedge} 0
+ 62.518u 0 {62.518u+tedge} {vdd})
Rcmp   cmps   cmp 100k
Ccmp   cmp    0 10f

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

Xdut vdut 0 en ready cmp eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst enr clk nonoverlap_gen
Xload eni p1a p1ab p1s p1c p1cb p2a p2ab p2s p2c p2cb rst clk vdut 0 nonoverlap_loads

* ----------------------------------------------------------------------------
* Enable race
* ----------------------------------------------------------------------------
* EN is high from power-up and falls at an offset from the CMP rising edge
* at 20 us, whose pin crosses VDD/2 near 20.016 us. P2 then either runs its
* whole 3 us or never starts. CMP rises again at 26 us to show that each
* copy has stopped.

Vcmpr cmprs 0 PWL(0 0
+ 14u 0 {14u+tedge} {vdd}  17u {vdd} {17u+tedge} 0
+ 20u 0 {20u+tedge} {vdd}  23u {vdd} {23u+tedge} 0
+ 26u 0 {26u+tedge} {vdd}  29u {vdd} {29u+tedge} 0)

.param tcross = 20.016u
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

.subckt nonoverlap_race VDD EN CMPS CMP READYS CLK P2A off=0
Ven ens 0 PWL(0 0 5u {vdd} {tcross+off-1n} {vdd} {tcross+off+1n} 0)
Xen ens EN VDD nonoverlap_drive
Cen EN 0 5f
Xready READYS ready VDD nonoverlap_drive
Cready ready 0 5f
Rcmp CMPS CMP 100k
Ccmp CMP 0 10f
Xdut VDD 0 EN ready CMP eni p1a p1ab p1s p1c p1cb P2A p2ab p2s p2c p2cb rst enr CLK nonoverlap_gen
Xload eni p1a p1ab p1s p1c p1cb P2A p2ab p2s p2c p2cb rst CLK VDD 0 nonoverlap_loads
.ends nonoverlap_race

Xr1  vrace en1  cmprs cmp1   readys clk1  p2a1  nonoverlap_race off={off1}
Xr2  vrace en2  cmprs cmp2   readys clk2  p2a2  nonoverlap_race off={off2}
Xr3  vrace en3  cmprs cmp3   readys clk3  p2a3  nonoverlap_race off={off3}
Xr4  vrace en4  cmprs cmp4   readys clk4  p2a4  nonoverlap_race off={off4}
Xr5  vrace en5  cmprs cmp5   readys clk5  p2a5  nonoverlap_race off={off5}
Xr6  vrace en6  cmprs cmp6   readys clk6  p2a6  nonoverlap_race off={off6}
Xr7  vrace en7  cmprs cmp7   readys clk7  p2a7  nonoverlap_race off={off7}
Xr8  vrace en8  cmprs cmp8   readys clk8  p2a8  nonoverlap_race off={off8}
Xr9  vrace en9  cmprs cmp9   readys clk9  p2a9  nonoverlap_race off={off9}
Xr10 vrace en10 cmprs cmp10  readys clk10 p2a10 nonoverlap_race off={off10}
Xr11 vrace en11 cmprs cmp11  readys clk11 p2a11 nonoverlap_race off={off11}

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
+ v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11)
+ v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11)
+ v(p2a1) v(p2a2) v(p2a3) v(p2a4) v(p2a5) v(p2a6) v(p2a7) v(p2a8) v(p2a9) v(p2a10) v(p2a11)
+ v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8) v(cmp9) v(cmp10) v(cmp11)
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
meas tran pe_p2a find v(p2a1) at=10.9u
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

* enable race
* A whole P2 lasts the 3 us CMP half-period less the gap, so a CLK pulse
* under 2.9 us counts as a runt.
let minhigh = 1e9
let runts = 0
let pulses = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let ten = -1
  let tcmp = -1
  meas tran ten when v(en$k)=$&vh fall=1 td=19u
  meas tran tcmp when v(cmp$k)=$&vh rise=1 td=19.9u
  let offset = (ten - tcmp)*1e9
  meas tran cmax max v(clk$k) from=19.5u to=25.5u
  meas tran amax max v(p2a$k) from=19.5u to=25.5u
  meas tran qclk integ v(clk$k) from=19.5u to=25.5u
  meas tran cmax2 max v(clk$k) from=25.5u to=30u
  let width = qclk/vsup*1e9
  if cmax gt vh
    let pulses = pulses + 1
    if width lt minhigh
      let minhigh = width
    end
    if width lt 2900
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
.endc

.end
