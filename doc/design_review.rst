.. ===========================================================================
.. design_review.rst  --  review cases of the macro's plan
.. ===========================================================================

=============
Design review
=============

1 Cases of the plan
===================

The plan was reviewed before any circuit was drawn, by readers who had only
the specification and the plan, and who worked each case through by hand.
Each case below has its failing case, its severity, the fix taken or the
reason for none, and the test or run that covers it. Figures name the run
that printed them, in the form BENCH at CORNER.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain transmission gate on VC has no gate drive near VDD/2 at
       ss, -40 C, 1.08 V, so the plate of CA lags VC and the period grows.
     - serious
     - VC-side switches with a wide pMOS in 8 um fingers and a narrow nMOS.
     - osc prints plate_lag_mv, the largest VC to plate difference on the
       ramp (see section 2).
   * - R2
     - Closing the VSS-side switch first pushes the floating plate of CA
       0.76 V below VSS and forward-biases junctions.
     - serious
     - Separate VC-side, VSS-side and chopper phase nets, closed in that
       order by nonoverlap_gen.
     - osc prints plate_min_mv; nonoverlap prints order_as_ns and
       order_sc_ns, held by the rows phase_order_as and phase_order_sc.
   * - R3
     - An rhigh beta multiplier starves the comparator at ss_cold, so its
       delay passes 156 ns.
     - serious
     - rppd bias resistor, comparator sized for 80 ns at typical.
     - Row comparator_delay at every corner, ss_cold included.
   * - R4
     - Two nominal codes, one of which misses the typical frequency row.
     - serious
     - One nominal code, 58, defined once in the benches' nominal code file.
     - Row run_typical; osc, startup and trim use that file or the search.
   * - R5
     - After a supply ramp the first half-cycle is long, and the start-up
       figure was undefined.
     - serious
     - READY from beta_bias holds RST and P1 until the bias has settled.
       start_us counts to the first edge from which every half-period and
       period is within 2 %, with the first half-period starting at the
       release of RST, its last fall before the first clock edge.
     - Row start_time with the EN step and the supply ramp at every corner;
       the measurement's test of a first half-period 5 % long.
   * - R6
     - The supply bench at one code does not bound the codes.
     - serious
     - Supply and temperature benches run codes 0 and 127.
     - Rows supply_drift and temp_drift.
   * - R7
     - EN falling in P2 gives a runt clock pulse.
     - minor
     - EN acts through a latch that holds while P1 is off (see case C1).
     - startup prints clk_min_high_ns, held by the row no_runt.
   * - R8
     - Leakage on VC at 105 C moves the period and is not trimmed.
     - minor
     - Narrow nMOS on VC, a stacked reset switch.
     - Row temp_drift at ff_hot; the leakage figure of section 2.
   * - R9
     - The model omits the restart voltage V0.
     - serious
     - The model carries Cq and V0 from block runs.
     - Not built yet. Row model_agree stays open in the pending list.
   * - R10
     - The temperature budget did not close as written.
     - minor
     - A signed budget at each corner and code, rhigh share set for a null
       near mid-code.
     - Row temp_drift at codes 0 and 127.
   * - C1
     - EN falls in the gap between P1 and P2. With ENI = EN OR P2 both
       inputs are low, ENI falls, P2 rises anyway and is then cut, so CLK
       gives a runt pulse.
     - serious
     - ENI is the output of a latch on EN that is transparent only while
       P1 is on, so it holds from the moment P1 starts to turn off until
       P1 is on again. EN low stops the macro at the end of the next P2.
     - startup sweeps the fall of EN across the first trip (nine offsets)
       and prints clk_min_high_ns, held by the row no_runt.
   * - C2
     - One P1 and one P2 per block cannot carry the order VC side, VSS
       side, chopper, so the VSS side can close first.
     - serious
     - nonoverlap_gen drives P1A/P1AB, P1S, P1C/P1CB and the same for P2,
       and the integrator and comparator take those ports.
     - Rows phase_order_as and phase_order_sc on the nonoverlap bench.

2 Figures of the review
=======================

The review's own figures are printed by the benches and carry no row of
their own. They are listed below with the run that printed them, on the
schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 10 40 20 30

   * - Case
     - Figure
     - Value
     - Run
   * - R1
     - Largest VC to plate difference on the ramp (plate_lag_mv), target
       under 2 mV
     - 2.94 mV, over target
     - osc at ss_cold
   * - R1
     - The same at the other corners
     - 0.22 mV, 0.13 mV
     - osc at tt, osc at ff_hot
   * - R2
     - Lowest plate voltage during a flip (plate_min_mv), limit -200 mV
     - -7.5 mV
     - osc at ss_cold
   * - R3
     - Comparator delay on the real ramp
     - 101 ns, 97 ns, 89 ns
     - comparator at tt, ss_cold, ff_hot
   * - R8
     - Leakage leaving VC in P1 (vc_leak_na), budget 0.8 nA
     - 13.5 nA, over budget
     - leak at ff_hot
   * - C1
     - Shortest CLK high pulse over eleven EN race copies, EN falling from
       -20 to +20 ns about the trip; copies with no pulse stay stopped
     - 2992 ns, 2991 ns and 2989 ns, no runt
     - nonoverlap at tt, ff_hot and ss_cold
   * - C1
     - Shortest CLK high pulse of the macro with EN falling at nine offsets
       from 40 ns before to 5 us after the first trip (clk_min_high_ns);
       every case stopped
     - 15613 ns, 19021 ns, 12634 ns
     - startup at tt, ss_cold and ff_hot
   * - C2
     - Order of closing, VC side to VSS side and VSS side to chopper
       (order_as_ns, order_sc_ns)
     - 1.89 and 1.89 ns, 1.92 and 1.90 ns, 2.23 and 2.23 ns
     - nonoverlap at tt, ff_hot and ss_cold

The leak figure is from a signoff sim run of the leak bench at ff_hot,
which the whole sign-off run leaves out because no row uses it. The other
figures above are from the benches' runs in the whole sign-off run of CI.

A runt of another cause than C1 was found by the temperature bench: at
-40 C in the ff process, on the slowest ramp (code 127), a second CLK
pulse of about 1 ns follows each falling edge, because the kick of the P1
chopper lifts a comparator output that is still near the input threshold
of nonoverlap_gen. It is not fixed in this cut; the row temp_drift stays
open at ff_hot, and the design notes give the cause and the fix to take.
