.. ===========================================================================
.. datasheet.rst  --  datasheet of the 32 kHz clock macro
.. ===========================================================================

=============================================
simrot-clock, 32 kHz always-on clock macro
=============================================

1 Description
=============

simrot-clock is a 32 kHz clock for the always-on 1.2 V domain (1.08 to
1.32 V) of a microcontroller on IHP SG13G2. It is a self-referenced
relaxation oscillator. A trimmed resistor RREF charges a 10 pF MIM
integrator from VDD, and a chopped comparator ends each half-cycle when the
integrator voltage VC reaches VREF = 55/87 VDD from a resistor divider.
Both levels scale with VDD, so the period is set by RREF and the
capacitance alone:

    t_half = RREF (C + Cq) ln((VDD - V0) / (VDD - VREF -/+ VOS)) + td

Here C is the integrator capacitance, Cq the charge that a flip leaves on
VC expressed as a capacitance, V0 the voltage at which VC restarts, VOS the
comparator offset and td the delay from the trip to the flip.

The integrator rotates its capacitors. CB stays between VC and VSS, and CA
is flipped between VC and VSS at every trip, so that its charge cancels the
charge on CB and VC restarts near V0 (2 to 4 % of VDD) without a reset
switch. The comparator inputs are exchanged with the phase, so its offset
lengthens one half-cycle and shortens the other by the same time and
cancels in the period. RREF has a 7-bit trim (three thermometer and four
binary bits) over 0.69 to 1.37 of its value at the nominal code (model bench at tt). The trim logic
trim_sar finds the code against a 16 MHz tester clock by successive
approximation, and the code is then held in the microcontroller's own
storage and applied to T0 to T6.

The macro contains six analog blocks, shown below. The phase generator
closes the VC-side switch, the VSS-side switch and the chopper of each
phase in that order, and opens them all before the next phase.

::

            EN ---------------------------------+
                                                v
   +-----------+ IBN  +--------------------+ CMP +----------------+ CLK
   | beta_bias |----->| chopped_comparator |---->| nonoverlap_gen |------>
   |  READY ---+--+   +---^------^------^--+     |  ENI RST       |
   +-----------+  |       |VREF  |VC    |P1C/P2C |  P1A P1S P1C   |
                  +-------+------+------+------->|  P2A P2S P2C   |
   +-------------+        |      |      +--------+                |
   | divider_ref |--------+      |               +--+------+------+
   +-------------+               |         P?A P?S  |  RST |
   +-------------+  T0 to T6     |    +-------------v------v--+
   |  rref_trim  |---------------+----|  rotating_integrator  |
   +-------------+                    |   CA (rotated), CB    |
                                      +-----------------------+

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - divider_ref
     - VREF = 55/87 VDD from 87 equal rhigh units in four 8-unit and
       five 11-unit serpentine sections, 1.5 pF decoupling, enable switch
   * - rref_trim
     - RREF from VDD to VC: a fixed rppd and rhigh part, seven
       thermometer and four binary rppd segments, each one serpentine of
       1 to 16 unit strips, with pMOS shorting switches, and a reset load
       on VZ of four and a half RREF units plus half a unit for each
       thermometer segment in RREF's path
   * - rotating_integrator
     - CB 5 pF, CA as two anti-parallel 2.5 pF halves, stacked flip and
       VSS-side switches that close together on the S nets, wide ramp
       gates on the A nets, stacked reset switch from VC to VZ
   * - chopped_comparator
     - transmission-gate chopper, nMOS pair with pMOS mirror load,
       common-source second stage
   * - beta_bias
     - 117 nA beta-multiplier reference with rppd resistor, start-up and
       a READY flag that follows the settled current and holds through a
       supply ramp
   * - nonoverlap_gen
     - RUN latch on EN, request latch blanked after each chopper closes
       until the comparator has settled, ordered non-overlapping phases
       (flip and VSS-side switches, ramp gates, chopper), CLK buffer
   * - trim_sar
     - successive-approximation search of the trim code (SystemVerilog,
       synthesised for the kit's standard cells)

2 Pins
======

2.1 Oscillator macro
--------------------

The pins of the oscillator macro simrot_osc are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - EN
     - input
     - High runs the oscillator. Low stops it in P1, at once when EN falls
       in P1, and at the end of the running P2 half-cycle when EN falls in
       P2 or in the gap before it.
   * - T0 to T6
     - input
     - Static trim code, T0 the LSB. A higher code gives more resistance
       and a lower frequency. The nominal code is 58.
   * - CLK
     - output
     - High during P2, drives 50 fF

2.2 Trim logic
--------------

The ports of trim_sar are listed below. Every register is cleared by
rst_n, and start and osc_clk each pass a two-stage synchroniser on clk_ref.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - 16 MHz tester clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - start
     - input
     - High starts a search from idle. A rising edge during a search
       abandons it and starts again. Must stay high until done is read.
   * - osc_clk
     - input
     - CLK of the macro
   * - target[15:0]
     - input
     - clk_ref cycles in two CLK periods of the wanted frequency, unsigned
       with four fraction bits (section 5). Must be held from the rise of
       start until done.
   * - code[6:0]
     - output
     - Trim code to T6 to T0. It carries the trial code during a search
       and the result in idle and after done.
   * - done
     - output
     - High from the end of a search until start falls
   * - error
     - output
     - High when the search ended at a time-out, or at code 0 or 127 more
       than 5 counts from the target (0.50 % at 32.000 kHz, 0.51 % at
       32.768 kHz). Cleared by the next start or by rst_n.

Its parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Parameter
     - Default
     - Meaning
   * - FRACTION_BITS
     - 4
     - fraction bits of target, whose width is COUNT_BITS + FRACTION_BITS
   * - COUNT_BITS
     - 12
     - width of the window counter, whose top (4095 cycles) is the
       time-out
   * - LIMIT_COUNT
     - 5
     - largest distance from the target at code 0 or 127 without error

3 Electrical characteristics
============================

Every figure below comes from the sign-off run named in section 3.2, at
the three corners of the specification. The slow corner (ss) runs at
-40 C and 1.08 V with worst-case passives, the fast corner (ff) at 105 C
and 1.32 V with best-case passives, and the typical corner (tt) at 27 C
and 1.2 V.

3.1 Characteristics
-------------------

The following table gives the figures at each corner, the slow, typical
and fast conditions of the specification (its minimum, typical and
maximum), with the specification's limit, the source of each figure and the bench that
printed it. Transistor figures are simulated with every block extracted
from its layout and estimated wires between the blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 14 23

   * - Characteristic
     - ss_cold
     - tt
     - ff_hot
     - Limit
     - Source, bench
   * - Frequency at the nominal code 58 (kHz)
     - 26.05
     - 31.75
     - 39.01
     - 31.04 to 32.96 at tt, 20 to 45
     - extracted, osc
   * - Frequency at the nominal code 58, whole macro extracted with
       its routes (kHz)
     - 26.06
     - 31.76
     - 39.02
     - 31.04 to 32.96 at tt, 20 to 45
     - extracted macro, osc of simrot_macro
   * - Frequency at code 0, 27 C (kHz)
     - 37.61
     - 45.92
     - 57.25
     -
     - extracted, temp
   * - Frequency at code 127, 27 C (kHz)
     - 19.15
     - 23.22
     - 28.74
     -
     - extracted, temp
   * - Trimmed frequency at the returned code (kHz)
     -
     - 32.08 (code 56)
     -
     - 31.84 to 32.16
     - extracted with trim_sar, trim
   * - Duty cycle (%)
     - 50.01
     - 50.04
     - 50.04
     - 45 to 55
     - extracted, osc
   * - Duty cycle over 16 mismatch samples (%)
     - 48.57 to 50.55 over the three corners
     -
     -
     - 45 to 55
     - extracted, osc
   * - Supply current, running (uA)
     - 1.545
     - 1.949
     - 3.008
     - 4 at tt (2, stretch)
     - extracted, osc
   * - Frequency change over -40 to 105 C, codes 0 and 127 (%)
     - 0.76
     - 0.75
     - 1.39
     - 2
     - extracted, temp
   * - Frequency change over 1.08 to 1.32 V, codes 0 and 127 (%)
     - 0.16
     - 0.10
     - 0.15
     - 0.5
     - extracted, supply
   * - Start-up time, EN step and 10 us supply ramp (us)
     - 24.8
     - 22.9
     - 21.7
     - 40
     - extracted, startup
   * - First half-period against the settled one (%)
     - -0.57
     - -0.29
     - -0.06
     - 1
     - extracted, startup
   * - Shortest CLK high pulse when EN falls about the first trip (us)
     - 19.19
     - 15.76
     - 12.83
     - 1 or more
     - extracted, startup
   * - Bias start-up, nominal (us)
     - 2.80
     - 2.60
     - 2.24
     - 10
     - extracted, bias
   * - Comparator delay on the ramp (ns)
     - 99
     - 103
     - 94
     - 156
     - extracted, comparator
   * - Period jitter, rms, estimate (%)
     - 0.028
     - 0.029
     - 0.031
     - 0.1 (stretch)
     - extracted, jitter
   * - Leakage on VC at VREF, 16 samples (nA)
     -
     -
     - 5.50 to 6.84
     - 0.8 (plan's budget), missed
     - extracted, leak
   * - Largest voltage across two terminals of a MOSFET of the
       integrator or the chopper, nominal, and worst of 16 samples (V)
     - 1.106, 1.109
     - 1.222, 1.224
     - 1.341, 1.341
     - 1.5 (kit's lv MOS)
     - extracted, osc
   * - Largest junction forward bias there, nominal, and worst of 16
       samples (mV)
     - 182, 185
     - 148, 152
     - 92, 95
     - 300
     - extracted, osc
   * - Margin of 32 kHz inside the trim range (%)
     - 16.31
     - 27.15
     - 10.73
     - 5
     - model, model
   * - Model frequency error at the returned code (%)
     - 0.107
     - 0.254
     - 0.124
     - 0.5
     - model, model
   * - Model period against the transistors at code 58 (%)
     - 0.092
     - 0.012
     - 0.063
     - 1
     - model against extracted, model
   * - Margin of 32.768 kHz inside the trim range (%)
     - 13.59
     - 28.86
     - 12.82
     - 5 (project row)
     - model, model
   * - Model frequency error at the code returned for 32.768 kHz (%)
     - 0.288
     - 0.032
     - 0.029
     - 0.5 (project row)
     - model, model

3.2 Source of the figures
-------------------------

All figures of section 3.1 come from one run: the whole sign-off
(``signoff run signoff/simrot.toml``) that ``.ci/run`` made on a clean clone
of commit ec5cab9. It ended SIGNOFF OPEN with every row met but the leakage
on VC, which is the plan's budget and not one of the specification's
limits, and stands in signoff/pending. Nothing is signed off. "extracted"
means the macro with all six blocks extracted from their layouts and
estimated wires between them, "extracted macro" the whole drawn macro
extracted flat with its routes (``signoff run signoff/simrot_macro.toml``
in the same CI run, which ended SIGNOFF PASS), and "model" the
real-number model with the
parameters that the model bench measured at that corner. Frequencies at
codes 0 and 127 are taken at 27 C with the process and supply of each
corner (temp bench).

4 Area
======

The macro simrot_osc is 384.5 um by 228.8 um, 87984 um2 (LVS of the whole
macro). Its six blocks are drawn as leaf cells by their own scripts under
layout/ and placed and wired by layout/simrot_osc.py (``make layout``).
VDD and VSS run as two TopMetal2 rings, VDD inside, with a strap into
every block. The size of each cell and the area that LVS gives for it are
listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area (um2)
   * - rotating_integrator
     - 169.8 um x 76.9 um
     - 13056
   * - chopped_comparator
     - 38.4 um x 41.4 um
     - 1593
   * - divider_ref
     - 102.9 um x 33.8 um
     - 3476
   * - rref_trim
     - 358.3 um x 85.4 um
     - 30594
   * - beta_bias
     - 84.3 um x 70.8 um
     - 5969
   * - nonoverlap_gen
     - 59.3 um x 60.4 um
     - 3587
   * - Sum of the cells
     -
     - 58275

The pins lie at the macro's edges, as listed below with the origin at
its lower left corner. ``make lef`` writes the abstract
build/lef/simrot_osc.lef with Magic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer and width
     - Edge
     - Position
   * - T4, T5, T6
     - Metal4, 0.3 um
     - bottom
     - x = 85.45, 86.15, 86.85 um
   * - T0, T1, T2, T3
     - Metal5, 0.26 um
     - bottom
     - x = 187.30, 197.53, 207.75, 217.99 um
   * - VDD
     - TopMetal1, 1.64 um
     - top
     - x = 33.00 um
   * - VSS
     - TopMetal2 ring, 3 um
     - top
     - x = 0 to 153.09 um
   * - EN
     - TopMetal1, 1.64 um
     - top
     - x = 265.79 um
   * - CLK
     - Metal5, 0.26 um
     - top
     - x = 273.29 um

The integrator and the comparator are placed side by side in the drawn
core, 210.3 um by 76.9 um (build/gds/core.gds), as they are in the macro.
The routed trim_sar holds 18743 um2 of standard cells at 35 %
utilisation, in the flow's own report of the same run.

5 Trim procedure
================

The macro is trimmed once, at the typical supply and room temperature,
with trim_sar clocked by the 16 MHz tester clock, to 32.000 kHz or to
32.768 kHz. The input target gives the number of clk_ref cycles in two
periods of the wanted frequency, unsigned with four fraction bits, so
target = 32 f(clk_ref) / f(CLK). Both values below are exact, so the
target adds no error.

.. list-table::
   :header-rows: 1

   * - Frequency
     - clk_ref cycles in two periods
     - target
   * - 32.000 kHz
     - 1000
     - 16000 (0x3E80)
   * - 32.768 kHz
     - 976.5625
     - 15625 (0x3D09)

The procedure is:

1. Enable the macro, apply the tester clock, set target, and release
   rst_n.
2. Raise start and hold it high. target must not change until done has
   risen. trim_sar drives code onto T6 to T0.
3. trim_sar waits for a rising edge of CLK, then counts clk_ref cycles
   over two CLK periods for each trial code. It keeps a bit while the
   count stays under the target, which means the oscillator is still too
   fast, from bit 6 down to bit 0.
4. It then measures the neighbouring code and keeps whichever of the two
   lies nearer the target.
5. done rises. Read code and error, then lower start. The code is stored
   by the microcontroller and applied to T6 to T0 at every power-up.

Each trial takes two CLK periods, and the code changes on the CLK edge
that ends a window, so no settle period is needed. Eight windows and the
first alignment take about 0.5 ms at either target, and the search for
32.768 kHz ends 1 to 4 % sooner because its windows are shorter. The
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 8 16 26

   * - Run
     - Corner
     - Target
     - Code
     - Frequency (kHz)
     - done
   * - model with trim_sar
     - ss_cold
     - 32.000 kHz
     - 22
     - 32.034
     - 543.7 us after enable and start
   * - model with trim_sar
     - ss_cold
     - 32.768 kHz
     - 18
     - 32.862
     - 539.0 us after enable and start
   * - model with trim_sar
     - tt
     - 32.000 kHz
     - 56
     - 32.081
     - 515.0 us after enable and start
   * - model with trim_sar
     - tt
     - 32.768 kHz
     - 52
     - 32.778
     - 506.3 us after enable and start
   * - model with trim_sar
     - ff_hot
     - 32.000 kHz
     - 99
     - 32.040
     - 513.5 us after enable and start
   * - model with trim_sar
     - ff_hot
     - 32.768 kHz
     - 94
     - 32.759
     - 493.8 us after enable and start
   * - macro (extracted) with trim_sar
     - tt
     - 32.000 kHz
     - 56
     - 32.081
     - 544.0 us after enable, start at 20 us

These come from the model and trim benches of the run named in section
3.2. The trim bench on the transistor macro runs the 32.000 kHz target
only, the one that the specification sets.

error is set, with done, when no CLK edge arrives within 4095 reference
cycles (256 us) or a window reaches 4095 counts, so a stopped or very slow
oscillator never hangs the tester. It is also set when the search ends at
code 0 or 127 and the count there is more than 5 from the target
(0.50 % at 32.000 kHz, 0.51 % at 32.768 kHz), which means that the part
lies outside the trim range.

6 Start-up and stopping
=======================

When EN rises, the bias block starts and raises READY once its current has
settled. Until then the phase generator holds RST, which keeps VC on the
reset node VZ. RREF already runs into the reset load there, which grows
with RREF's thermometer segments, so VC rests at 3.0 to 3.6 % of VDD, near
V0, at every code, and RREF's own capacitance is charged when the first
ramp starts. At the nominal code the first half-period then lies within
1 % of the settled one at every corner, and the first CLK edge can be
counted. At the ends of the trim range it misses by up to 2 % (-1.62 % at
code 0 and ss_cold, +1.63 % at code 127 and ff_hot), because V0 moves with
the corner and the rest level does not. The first edge still counts, as
the start-up time allows 2 %, and the start-up time there is 34.6 us or
less (startup bench at codes 0 and 127, design notes, section 1.1).
After a supply ramp with EN high the same sequence runs once READY rises.

When EN falls during P1, the macro stops at once in P1. When it falls in
P2, or in the gap before P2, the running P2 half-cycle is completed first.
CLK is therefore never shorter than a half-cycle, and it rests low.

7 Curves
========

The curves below were drawn by scripts/plot_curves.py (``make curves``,
outside CI) from runs of the sign-off benches under
curves/simrot_curves.toml, with every block extracted from its layout
and estimated wires between the blocks. Each names its run in its lower
left corner.

7.1 Frequency against temperature
---------------------------------

The first figure shows the change of frequency from its value at 27 C over
-40 to 105 C, at codes 0, 58 and 127, at the supply of each corner's
process (temp bench at codes 0 and 127, temp_nominal deck at code 58).

.. image:: freq_temperature.png

7.2 Frequency against supply
----------------------------

The next figure shows the change of frequency from its value at 1.2 V over
1.08 to 1.32 V, at codes 0 and 127 and each corner's temperature (supply
bench).

.. image:: freq_supply.png

7.3 Start-up
------------

The next figure shows VDD, EN, RST and CLK at tt and code 58, after an EN
step on a settled supply and after a 10 us supply ramp with EN high
(startup bench).

.. image:: startup.png

7.4 Trim transfer
-----------------

The next figure shows the frequency against the trim code at tt from the
model with the parameters of the model bench, and the transistor figures
at codes 0, 58 and 127 at 27 C. Dashed lines mark the two targets,
32.000 and 32.768 kHz, each with the model's nearest code.

.. image:: trim_transfer.png

7.5 Drawn blocks
----------------

The next figure shows the drawn core, the integrator and the comparator,
from build/gds/core.gds (scripts/plot_layout.py, ``make layout-plot``).

.. image:: core_layout.png

The last figure shows the other four drawn blocks side by side at one
scale, from left to right divider_ref, rref_trim, beta_bias and
nonoverlap_gen, from their GDS files by the same script.

.. image:: blocks_layout.png

The whole macro is shown last, from build/gds/simrot_osc.gds by the same
script: RREF along the bottom, the integrator above it with the
comparator at its right edge, the divider above the integrator, then the
phase generator and the bias, inside the two supply rings.

.. image:: macro_layout.png
