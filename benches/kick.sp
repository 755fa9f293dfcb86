* kick -- chopper kick of the closing phase on the CMP input of nonoverlap_gen
* ============================================================================
* kick.sp  --  shortest CLK pulse under the chopper kick
* ============================================================================

.include benches/nonoverlap_fixture.sp

* Every crossing time is preset to -1 s before its measure, so a missing
* edge gives an absurd figure instead of an older value.

.control
save v(vdut) v(cmp) v(clk) v(p1c)

* ----------------------------------------------------------------------------
* Chopper kick
* ----------------------------------------------------------------------------
* CMP trips at 3, 4, 5 and 6 us on 250 ns edges. The chopper closes after
* the gap and the flip, about 100 ns past the middle of the edge, so CMP is
* still moving when each new chopper closes, and the kick then carries it
* back across VDD/2. Every CLK pulse of this case should last the 1 us
* half-period.

alterparam tramp  = 1u
alterparam ten    = 1.5u
alterparam tready = 2u
alterparam tedge  = 250n
alterparam kick   = 8u
alterparam c1     = 3u
alterparam c2     = 4u
alterparam c3     = 5u
alterparam c4     = 6u
reset

* The run pauses at 4.4 us, past the kick window of the P1 chopper that
* closes after the 4 us trip, and goes on only to the end of the second CLK
* pulse after 2.5 us, the last edge that the figure needs. The stop
* thresholds lie outside half of every supply from 1.08 to 1.32 V. Where
* CLK has fallen twice after 2.5 us by the pause, the run ends there.
stop when time > 4.4u
tran 0.1n 6.5u 0 10n uic
meas tran vsup find v(vdut) at=2.5u
let vh = vsup/2
* falls of CLK after 2.5 us so far, from the samples on either side of VDD/2
let up = v(clk) gt vh
let last = length(up) - 1
let before = last - 1
let fell = (up[0,$&before] - up[1,$&last]) gt 0.5
let late = time gt 2.5u
let falls = mean(fell * late[1,$&last]) * last
if falls lt 2
  delete all
  stop when v(clk) > 0.95
  resume
  delete all
  stop when v(clk) < 0.25
  resume
end
delete all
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
