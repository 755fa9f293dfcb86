* nonoverlap -- phase order, gaps and enable race of nonoverlap_gen
* ============================================================================
* nonoverlap.sp  --  phase generator timing, current and enable race
* ============================================================================

.include benches/nonoverlap_fixture.sp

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

* Largest step 50 ns: gaps and orders at tt equal to 0.01 ns against
* 10 ns (design notes, section 1.5).
tran 0.1n 64u 0 50n uic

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
let oflip = 1e9
let oflipmax = 0
let ochop = 1e9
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
  let first = t2s
  if t2a lt first
    let first = t2a
  end
  if t2c lt first
    let first = t2c
  end
  let g = (first - last)*1e9
  if g lt gap12
    let gap12 = g
  end
  if g gt gapmax
    let gapmax = g
  end
  let o = (t2a - t2s)*1e9
  if o lt oflip
    let oflip = o
  end
  if o gt oflipmax
    let oflipmax = o
  end
  let o = (t2c - t2a)*1e9
  if o lt ochop
    let ochop = o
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
  let first = t1s
  if t1a lt first
    let first = t1a
  end
  if t1c lt first
    let first = t1c
  end
  let g = (first - last)*1e9
  if g lt gap21
    let gap21 = g
  end
  if g gt gapmax
    let gapmax = g
  end
  let o = (t1a - t1s)*1e9
  if o lt oflip
    let oflip = o
  end
  if o gt oflipmax
    let oflipmax = o
  end
  let o = (t1c - t1a)*1e9
  if o lt ochop
    let ochop = o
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
echo "order_flip_ns = $&oflip"
echo "order_flip_max_ns = $&oflipmax"
echo "order_chop_ns = $&ochop"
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
tran 0.1n 47u 0 50n uic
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
.endc

.end
