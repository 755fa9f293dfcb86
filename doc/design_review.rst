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
       2 x 6 um nMOS. The 2 mV target is not met at ss_cold (section 6),
       because a wider pMOS takes more charge from the floating plate (D2).
     - osc prints plate_lag_mv, the largest VC to plate difference on the
       ramp (see section 2).
   * - R2
     - Closing the VSS-side switch first pushes the floating plate of CA
       0.76 V below VSS and forward-biases junctions.
     - serious
     - Separate VC-side, VSS-side and chopper phase nets, closed in that
       order by nonoverlap_gen.
     - osc prints plate_min_mv. The order rows phase_order_as and
       phase_order_sc of the first cut are replaced by phase_order_flip
       and phase_order_chop with the flip of case G1.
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
     - Rows phase_order_flip and phase_order_chop on the nonoverlap bench
       (phase_order_as and phase_order_sc before the flip of case G1).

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
       a blanking delay after the new chopper closes (43 to 55 ns in the
       first cut, 65 to 155 ns before wiring since the flip of case G1,
       design notes, section 1.10).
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
       sources. With every block drawn two runs took 172.0 and 182.9
       CPU-minutes, and with the whole macro drawn 182.1 to 197.9 in
       three runs (section 6), so the budget is missed again and
       ci_cpu_time is open; trapezoidal integration and the default
       truncation tolerance each stopped a run at ss_cold (design notes,
       section 1.5); before the
       blocks were drawn the benches took 125.9 on one machine and 246.5
       on the machine of an earlier run.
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
     - The request latch looks at CMP again 43 to 55 ns (now 65 to
       155 ns) after the new chopper closes. Its worst case is fast logic with the slowest ramp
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
       sample, and temp_drift at ff_hot was 0.60 % against a limit of
       2 % (1.39 % since the flip of case G1, see H8). The first cut lost 1.47 % at 13.5 nA (about 0.11 % per nA),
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
       With the flip of case G1 no plate rises above VDD, and the figure
       is 0.15 %.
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

4 Cases of the drawn core and of the plan's second change
=========================================================

The drawn core, the model and the trim logic were read against their own
benches and run at conditions that those benches do not reach, and the
plan's second change (the flip, the whole macro drawn, the modes) was read
by one fresh reader given the specification and the plan. The cases are
listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the VC-side switch closing about 2 ns before the VSS-side
       switch, the floating plate of CA rose to 2 VREF in every flip. A
       MOSFET of the integrator saw 1.509 V at tt and 1.643 V at ff_hot
       across two terminals, over the 1.5 V of the kit's lv MOS, and the
       pMOS that had just opened had its junction forward-biased by
       301 mV and 323 mV (osc).
     - serious
     - Flip pairs from VC to each plate close together with the VSS-side
       pairs on the S net, the wide ramp gates after the flip settles, the
       chopper last. The figures are 1.12 to 1.35 V and 98 to 186 mV at
       the three corners, and at most 1.352 V and 189 mV over the 16
       samples of each (osc, design notes, section 1.10).
     - Rows device_voltage and junction_forward at every corner, and
       their _mismatch rows under 16 samples at each corner (osc).
   * - G2
     - Fast transistors with slow passives give the least bias current,
       and the comparator took 148 ns there at 27 C and 1.2 V, 5 % inside
       the specification's 156 ns. The ends of the temperature range at
       that crossing were not run.
     - serious
     - The bias resistor is 0.98 MOhm instead of 1.165 MOhm, so IBN is
       79.5 nA at the worst crossing (ff, slow passives, 1.08 V, -40 C)
       and the delay 135.3 ns there, at most 112 ns elsewhere, for about
       0.13 uA more supply current at tt (design notes, sections 1.2
       and 2).
     - The comparator bench at every crossing of process, passives,
       supply and temperature, outside CI (design notes, section 2). No
       crossing comes within a tenth of 156 ns, so none is a row of its
       own. Row comparator_delay at the three corners.
   * - G3
     - CI took 245.7 CPU-minutes on the machine of that run against 180,
       and drawing the other four blocks adds more.
     - serious
     - A READY that follows the settled bias (3 to 4 us after enable
       instead of 5.5 to 7.4 us), which saved no CPU time because its
       ramp hold adds devices, a phase generator with four devices fewer
       in each phase, and the layout fault on the LVS of the divider
       alone.
     - The CPU time that .ci/run prints (section 6, D4): 172.0 and
       182.9 CPU-minutes in two runs of the same cells, and 182.1 to
       197.9 in three runs with the whole macro drawn, so the item
       ci_cpu_time stays open.
   * - H1
     - The plan put code 0 at 29.9 % below nominal at ss_cold, which would
       miss the 30 % range row.
     - minor
     - None to the row. The drawn RREF gives 30.85 %, 30.24 % and 31.23 %
       below and 36.6 %, 35.9 % and 37.2 % above at tt, ss_cold and ff_hot
       (rref, extracted).
     - Rows rref_range_low and rref_range_high of the drawn blocks.
   * - H2
     - Closing both rotation switches together needs like resistances. The
       VSS-side stack of 1 um nMOS against the wide VC-side gate puts the
       plate that goes to VSS at 1.55 V at ff_hot for about 10 ns.
     - serious
     - The VC-side flip pair is the VSS-side stack made 1.2 times wider,
       so Ra/Rb stays at 1.14 to 1.24 over the flip. Both pairs share one
       gate net, so their skew is the wire's alone, and the row on the two
       switch nets of a phase holds the lead of the ramp gates over the
       flip instead.
     - Rows device_voltage, junction_forward and their mismatch rows
       (osc), phase_order_flip at 52 ns or more (nonoverlap), phase_kick
       (kick).
   * - H3
     - A gate boost puts VREF plus the boost on the gate at the trip, over
       1.5 V.
     - minor
     - No boost is used.
     - Row device_voltage.
   * - H4
     - No row held the flip's budget, and the locked gap rows of the drawn
       phase generator (1 ns) are looser than the design's 5 ns.
     - minor
     - Project rows on the device voltage, the junction bias and the order
       of the flip, and the gap rows stay at 5 to 20 ns. The first cut's
       rows phase_order_as and phase_order_sc no longer describe the
       order, and phase_order_flip and phase_order_chop replace them.
     - Rows device_voltage, junction_forward, phase_order_flip,
       phase_order_chop, phase_gap_p1p2, phase_gap_p2p1.
   * - H5
     - Half a trim step and one count take 0.42 % of the 0.5 % at the slow
       corner's trimmed code, and a 32.768 kHz target rounds by 0.045 %.
     - minor
     - trim_sar takes its target as an input with four fraction bits, in
       which 32.768 kHz is exactly 976.5625 counts (target 15625).
     - Rows model_trim, model_trim_32k768 and model_range_32k768 at every
       corner, and rtl_bench, which runs every case at both targets.
   * - H6
     - The plan's reset text and ports had drifted from the circuit.
     - minor
     - The plan now describes the reset load of RREF units on VZ.
     - None needed.
   * - H7
     - The plan's CPU savings did not close the budget before the drawn
       blocks were added.
     - minor
     - As G3.
     - As G3.
   * - H8
     - The drift budget had no line for V0, which alone was worth about
       0.8 % from 27 to 105 C at ff in the first cut.
     - minor
     - With the new flip, V0 moves by 1.3 mV from 27 to 105 C at ff_hot
       against 10.9 mV before (design notes, section 1.10). The V0 rise
       had offset most of the leakage term, so temp_drift at ff_hot grew
       from 0.60 to 1.39 %, inside the specification's 2 %, and the
       leakage budget (row vc_leak) is still missed.
     - Row temp_drift at every corner (0.75, 0.76 and 1.39 % at tt,
       ss_cold and ff_hot).

5 Cases of the drawn macro
==========================

The assembled top cell, its routes and its configuration were read
against the plan's section on the whole macro and against the extracted
netlists of the macro and of its blocks. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The schematic's wire estimates were below the drawn routes for ENI
       (15 against 38.7 fF) and IBN (10 against 14.3 fF), and VZ, READY,
       RST and the twelve switch nets had none.
     - minor
     - simrot_osc.sp takes the extracted figure, rounded up, for each of
       them (design notes, section 1.12).
     - Rows macro_typical and macro_corners on the flat extraction.
   * - M2
     - A via stack on a block's spine beside the block's own via, or on
       the wrong track, shorts two of its nets (the comparator's VDD stack
       first sat on its VC track).
     - serious
     - Each stack sits on the block's own Via2 of its net.
     - DRC and LVS of simrot_osc, and the planted fault
       simrot_osc_ramp_gates_swapped.
   * - M3
     - VREF and IBN cross the macro beside switching nets.
     - minor
     - VREF rises on TopMetal2 straight to the plate above the comparator
       and IBN runs under the phase generator, away from the switch
       levels. The routes add 0.09 fF (VREF) and 0.35 fF (IBN) of
       coupling to switching nets, beside 0.25 and 1.47 fF inside the
       blocks.
     - Extraction in the design notes, section 1.12.
   * - M4
     - The two rotation-switch nets of a phase must reach their switches
       together.
     - minor
     - Both rotation switches of a phase hang on the one net P1S or P2S,
       so their lengths are equal by construction.
     - Rows device_voltage and junction_forward.
   * - M5
     - LVS refuses the ideal wire estimates of the macro's schematic.
     - minor
     - ``make layout`` writes the same netlist without them for LVS.
     - LVS of simrot_osc.
   * - M6
     - Only the osc bench runs on the flat extraction. The temperature,
       supply, start-up and trim rows still rest on estimated wires
       between the extracted blocks.
     - minor
     - The estimates are at or above the extraction. The flat macro and
       the macro with estimates agree within 0.05 % at each corner
       (design notes, section 1.12). Moving every bench to the flat
       macro would add about 45 CPU-minutes to CI, which is already over
       its budget.
     - Rows macro_typical and macro_corners.

6 Figures of the review
=======================

The review's own figures are printed by the benches and carry no row of
their own, except where a row is named. They come from the whole sign-off
run of CI on a clean clone (commit ec5cab9, every block extracted), unless
another run is named.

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
     - 3.52 mV, over target
     - osc at ss_cold
   * - R1
     - The same at the other corners
     - 0.21 mV, 0.11 mV
     - osc at tt, osc at ff_hot
   * - R2
     - Lowest plate voltage during a flip (plate_min_mv), limit -200 mV
     - -7.3 mV
     - osc at ss_cold
   * - R3, E5
     - Comparator delay on the real ramp, extracted (row comparator_delay)
     - 103 ns, 99 ns, 94 ns
     - comparator at tt, ss_cold, ff_hot
   * - R8, D2
     - Leakage leaving VC in P1 (row vc_leak), budget 0.8 nA
     - 5.50 to 6.84 nA over 16 samples, over budget
     - leak at ff_hot
   * - C1
     - Shortest CLK high pulse of the macro with EN falling at nine offsets
       from 40 ns before to 5 us after the first trip (row no_runt); every
       case stopped
     - 15762 ns, 19193 ns, 12827 ns
     - startup at tt, ss_cold and ff_hot
   * - C2, G1
     - Lead of the ramp gates over the flip switches (row
       phase_order_flip)
     - 63.7 ns, 67.1 ns, 74.9 ns
     - nonoverlap at tt, ss_cold and ff_hot
   * - D1
     - Shortest CLK pulse with a kick after each closing chopper (row
       phase_kick)
     - 974 ns, 991 ns, 966 ns
     - kick at tt, ss_cold and ff_hot
   * - D1
     - Shortest CLK pulse over every code and temperature (row
       clk_pulse_temp)
     - 10871 ns, 13247 ns, 8715 ns
     - temp at tt, ss_cold and ff_hot
   * - D3
     - First half-period against the settled one, EN step and supply ramp
       (row first_half)
     - -0.29 %, -0.57 %, -0.06 %
     - startup at tt, ss_cold and ff_hot
   * - D4
     - CPU time of the whole of CI
     - 194.0 minutes (33 minutes on 8 cores) alone on the machine, with
       the whole macro drawn and its configuration, over the 180 allowed,
       and 182.1 and 197.9 for commits 9647a26 and ec5cab9, whose benches
       are the same;
       172.0 and 182.9 minutes with every block drawn, in two runs of
       commits that were not kept, whose cells are those of 8db214a;
       125.9 minutes before the blocks were drawn;
       246.5 and 239.8 minutes (36 minutes) for the benches of the first
       drawn core on the machine of the earlier runs, 314.2 for a9e44f0
     - .ci/run on clean clones of commits 42b5978, 9647a26, ec5cab9,
       f6fd8ba, 70cf488, ae57326 and a9e44f0
