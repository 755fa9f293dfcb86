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
     - VC-side switches of a 16 um pMOS in 8 um fingers and a stacked
       2 x 6 um nMOS. The 2 mV target is not met at ss_cold (section 4),
       because a wider pMOS takes more charge from the floating plate (D2).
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
     - Stacked nMOS on VC and on the plates (see D2).
     - Row temp_drift at ff_hot; row vc_leak (open).
   * - R9
     - The model omits the restart voltage V0.
     - serious
     - The model carries Cq and V0 from block runs.
     - The model bench measures Cq and V0 from a transient of rref_trim
       with the extracted integrator at each corner; row model_agree
       (0.006 to 0.096 %, CI run of 70cf488).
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

2 Cases of the first cut and of the changed plan
================================================

The first transistor cut was read against its own benches and two codes
that they did not run, and the changed parts of the plan were read again
by one fresh reader given the specification and the plan. The cases and
their state are listed below, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff, -40 C, code 127 a CLK pulse of about 1 ns follows every
       falling edge, because the closing chopper kicks a still-slewing CMP
       back across the input threshold of nonoverlap_gen.
     - serious
     - A request latch that holds from the opening of the old chopper until
       a 43 to 55 ns blanking delay after the new chopper closes.
     - Row phase_kick on the nonoverlap bench's kick case, and its planted
       fault; rows clk_pulse_osc, clk_pulse_temp and clk_pulse_supply
       (at least 1000 ns); temp_drift at ff_hot.
   * - D2
     - 13.5 nA leaves VC at ff_hot against a 0.8 nA budget, and the plate
       of CA loses charge in every flip at hot.
     - serious
     - Stacked VC-side and VSS-side nMOS, and a 16 um VC-side pMOS, which
       limits the charge that the opened phase's pMOS takes from the plate
       while it floats above VDD. The leakage stays above the budget.
     - Row vc_leak on the leak bench with 16 mismatch samples at ff_hot
       (open); temp_drift and supply_drift; design notes, section 1.1.
   * - D3
     - The first half-period is 2.25 % long, so the first edge does not
       count and start_time at tt is 39.1 us.
     - serious
     - While RST holds VC, RREF runs into a reset load of about six RREF
       units (trimmed with the code, case F1), so VC rests near V0 and
       RREF is charged when the first ramp starts.
     - Row first_half (at most 1 %) and start_time on the startup bench.
   * - D4
     - The whole sign-off took 263 CPU-minutes, which does not fit CI's
       120 minutes on two cores.
     - serious
     - Runs end at the edge that closes their measurement, the trim search
       has no settle period, the nonoverlap bench is one block, the
       resistor segments are serpentines and the benches' pin drivers are
       sources. The last run took 125.9 CPU-minutes (section 4); the same
       benches took 246.5 on the machine of an earlier run.
     - The CPU time that .ci/run prints.
   * - D5
     - The osc bench at ss_cold stopped with a 100 ns largest step.
     - minor
     - Step limits unchanged. The stops that the second cut met at 25 ns
       are cured by a 1 TOhm node shunt (design notes, section 1.5).
     - Every bench at every corner in the whole sign-off run.
   * - E1
     - A divider tap cannot hold VC while RREF feeds it, so RREF was to be
       connected only at the release of RST.
     - serious
     - Tried, and the first half-period came out 2.5 % long at tt and 5.1 %
       at ff_hot, because RREF's own capacitance had to charge first. RREF
       stays on and the reset load replaces the tap (see D3).
     - Row first_half; design notes, section 1.1.
   * - E2
     - The CPU plan did not fit two cores.
     - serious
     - As D4, with the budget at 180 CPU-minutes, extraction included.
     - The CPU time that .ci/run prints.
   * - E3
     - A body tie on the VC-side switches is forward-biased in every flip.
     - serious
     - No body tie: wells at VDD, substrate at VSS.
     - Rows temp_drift and supply_drift; osc prints plate_lag_mv and
       plate_min_mv.
   * - E4
     - A leakage replica cannot hold 0.8 nA under mismatch.
     - serious
     - No replica; leakage is cut at the switches.
     - Row vc_leak with 16 mismatch samples at ff_hot.
   * - E5
     - Two comparator targets, 117 ns and 120 ns.
     - minor
     - One target, 117 ns at every corner with the extracted core.
     - Row comparator_delay in both sign-off configurations.

3 Cases of the later changes
============================

The changes made to the plan while the corners were closed and the model
and the trim logic were built were read by one fresh reader given the
specification and the plan. Those changes are the reset load of RREF, the
request latch of nonoverlap_gen, the stacked rotation switches, the
error output, start synchroniser and time-outs of trim_sar, and the way
the model takes its parameters. The reader worked each case by hand and
ran no simulation. The cases and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A fixed reset load of six units puts VC's rest level at 4.4 % of
       VDD at code 0 and 2.3 % at code 127, while V0 does not move with
       the code. The first half-period was 2.25 % long at code 127 and
       ff_hot, so start_us there was 41.7 us, over the 40 us limit.
     - serious
     - The reset load gains half a unit for each thermometer segment in
       RREF's path, so the rest level stays between 3.0 and 3.6 % of VDD
       at every code. With it, start_us at code 127 and ff_hot is 24.2 us.
       The first half-period at the ends of the range still misses 1 %
       (-1.62 % at code 0 and ss_cold, +1.63 % at code 127 and ff_hot,
       runs at commit 70cf488),
       because V0 moves with the corner (2.0 to 3.3 % of VDD) and the
       rest level does not. That is within the 2 % under which
       start_time counts the first edge, and start_us stays at 34.6 us or
       less.
     - Row first_half and start_time at the nominal code; startup at
       codes 0 and 127 at ss_cold and ff_hot, outside CI (design notes,
       section 1.1).
   * - F2
     - The request latch looks at CMP again 43 to 55 ns after the new
       chopper closes. Its worst case is fast logic with the slowest ramp
       (ff, -40 C, 1.32 V, code 127), where the short pulse was seen.
     - none found
     - None needed.
     - Row phase_kick on the kick bench, and the shortest CLK pulse rows
       of osc, temp and supply.
   * - F3
     - READY acts on the request and on RST after the request latch, so a
       fall of READY in P2, as in a supply dip that collapses the bias,
       would end P2 at once and give a short CLK pulse.
     - minor
     - Not taken. READY falls only when the bias collapses, and no case
       with a supply dip in P2 has been built or run.
     - Not covered. The startup bench runs EN steps and a supply ramp
       only.
   * - F4
     - The temp bench runs without mismatch, so it never sees the sample
       that leaks 6.5 nA from VC at ff_hot, which by the plan's 0.25 %
       per nA could cost 1.2 to 1.6 % at code 127.
     - minor
     - None. The nominal circuit leaks within about 1.5 nA of the worst
       sample, and temp_drift at ff_hot is 0.56 % against a limit of
       2 %. The first cut lost 1.47 % at 13.5 nA (about 0.11 % per nA),
       so the spread costs about 0.2 %.
     - Row temp_drift at ff_hot and row vc_leak under 16 samples. The
       temp bench has not been run on the worst leak sample.
   * - F5
     - While the floating plate sits at 2 VREF after a flip, 0.29 to
       0.35 V above VDD, the opened pMOS at ff_hot takes charge from it,
       and the loss grows with VDD, which the plan's supply budget does
       not carry.
     - minor
     - None. The supply bench simulates the whole flip, so the loss is in
       its figure.
     - Row supply_drift at ff_hot, codes 0 and 127 (0.33 % and 0.30 % against 0.5 %).
   * - F6
     - trim_sar leaves DONE for idle as soon as start is low, so with a
       start pulse shorter than the search, done is high for one
       reference cycle and a tester that polls it can miss it.
     - minor
     - start is a level: it must stay high until done has been read, as
       the datasheet's trim procedure says. code and error stay valid in
       idle.
     - rtl bench, whose searches hold start until done.
   * - F7
     - Searches ending at codes 0 and 127, a count of exactly 1000, a
       restart in each state, a stopped oscillator and start held high
       through reset were traced by hand.
     - none found
     - None needed.
     - Rows rtl_bench and rtl_reset, trim_freq.
   * - F8
     - C + Cq is fitted at the nominal code, and the model is compared with
       the transistors only there, so an error of the time constant at
       other codes cannot show.
     - minor
     - None. Against the transistors at each corner's own temperature,
       the model is off by -0.61 to +0.57 % at codes 0 and 127 (temp
       curve runs of commit c140a03, before the resistor segments became
       serpentines, against the model's corner parameters), inside the
       1 % of the agreement row. The model gives the range margin about
       0.5 % smaller than the transistors at ff_hot, so it errs safe.
     - Row model_agree at the nominal code; the trim transfer curve of
       the datasheet.
   * - F9
     - The ramp deck of the model bench had an ideal comparator between
       the integrator and the phase generator, which the specification
       does not allow, and the phase generator's delay was taken from an
       ideal CMP edge.
     - minor
     - The ramp deck runs the drawn comparator (design notes,
       section 1.8).
     - Row model_agree at every corner.

4 Figures of the review
=======================

The review's own figures are printed by the benches and carry no row of
their own, except where a row is named. They come from the whole sign-off
run of CI on a clean clone (commit 70cf488, extracted integrator and
comparator), unless another run is named.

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
     - 3.93 mV, over target
     - osc at ss_cold
   * - R1
     - The same at the other corners
     - 0.25 mV, 0.13 mV
     - osc at tt, osc at ff_hot
   * - R2
     - Lowest plate voltage during a flip (plate_min_mv), limit -200 mV
     - -11.2 mV
     - osc at ss_cold
   * - R3, E5
     - Comparator delay on the real ramp, extracted (row comparator_delay)
     - 116 ns, 113 ns, 104 ns
     - comparator at tt, ss_cold, ff_hot
   * - R8, D2
     - Leakage leaving VC in P1 (row vc_leak), budget 0.8 nA
     - 4.95 to 6.51 nA over 16 samples, over budget
     - leak at ff_hot
   * - C1
     - Shortest CLK high pulse of the macro with EN falling at nine offsets
       from 40 ns before to 5 us after the first trip (row no_runt); every
       case stopped
     - 15741 ns, 19171 ns, 12681 ns
     - startup at tt, ss_cold and ff_hot
   * - C2
     - Order of closing, VC side to VSS side (row phase_order_as)
     - 1.89 ns, 2.23 ns, 1.92 ns
     - nonoverlap at tt, ss_cold and ff_hot
   * - D1
     - Shortest CLK pulse with a kick after each closing chopper (row
       phase_kick)
     - 998 ns, 994 ns, 997 ns
     - kick at tt, ss_cold and ff_hot
   * - D1
     - Shortest CLK pulse over every code and temperature (row
       clk_pulse_temp)
     - 10855 ns, 13245 ns, 8681 ns
     - temp at tt, ss_cold and ff_hot
   * - D3
     - First half-period against the settled one, EN step and supply ramp
       (row first_half)
     - -0.40 %, -0.76 %, +0.94 %
     - startup at tt, ss_cold and ff_hot
   * - D4
     - CPU time of the whole of CI
     - 125.9 minutes (20 minutes on 8 cores) alone on the machine, inside
       the 180 allowed; 246.5 and 239.8 minutes (36 minutes) for the same
       benches on the machine of the earlier runs, 314.2 for a9e44f0
     - .ci/run on clean clones of commits f6fd8ba, 70cf488, ae57326 and
       a9e44f0
