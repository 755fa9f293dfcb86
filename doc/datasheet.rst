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
binary bits) over 0.70 to 1.36 of its nominal value. The trim logic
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
     - VREF = 55/87 VDD from 87 equal rhigh units, 1.5 pF decoupling,
       enable switch
   * - rref_trim
     - RREF from VDD to VC: a fixed rppd and rhigh part, seven
       thermometer and four binary rppd segments with pMOS shorting
       switches, and a reset load on VZ of four and a half RREF units
       plus half a unit for each thermometer segment in RREF's path
   * - rotating_integrator
     - CB 5 pF, CA as two anti-parallel 2.5 pF halves, four rotation
       switches with stacked nMOS, stacked reset switch from VC to VZ
       (drawn)
   * - chopped_comparator
     - transmission-gate chopper, nMOS pair with pMOS mirror load,
       common-source second stage (drawn)
   * - beta_bias
     - 100 nA beta-multiplier reference with rppd resistor, start-up and
       READY flag
   * - nonoverlap_gen
     - RUN latch on EN, request latch blanked for 43 to 55 ns after each
       chopper closes, ordered non-overlapping phases, CLK buffer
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
       than 5 counts (0.5 %) from the target. Cleared by the next start or
       by rst_n.

Its parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Parameter
     - Default
     - Meaning
   * - TARGET_COUNT
     - 1000
     - clk_ref cycles in two periods of 32 kHz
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

The following table gives the figures at each corner, with the
specification's limit, the source of each figure and the bench that
printed it. Transistor figures are simulated with the integrator and the
comparator extracted from their layout and the other blocks from their
schematics.

RESULTS_TABLE

3.2 Source of the figures
-------------------------

RESULTS_RUN

4 Area
======

The drawn core holds the integrator and the comparator and measures
210.3 um by 76.1 um (0.016 mm2, from build/gds/core.gds written by
``make layout``). LVS gives 12932 um2 of cell area for
rotating_integrator and 1593 um2 for chopped_comparator. The divider,
RREF, bias and phase generator are schematics without layout, so the area
of the whole macro is not known yet. The routed trim_sar is AREA_TRIM in
the flow's own report.

5 Trim procedure
================

The macro is trimmed once, at the typical supply and room temperature,
with trim_sar clocked by the 16 MHz tester clock. The procedure is:

1. Enable the macro, apply the tester clock, and release rst_n.
2. Raise start and hold it high. trim_sar drives code onto T6 to T0.
3. trim_sar waits for a rising edge of CLK, then counts clk_ref cycles
   over two CLK periods (1000 at 32 kHz) for each trial code. It keeps a
   bit while the count stays under 1000, which means the oscillator is
   still too fast, from bit 6 down to bit 0.
4. It then measures the neighbouring code and keeps whichever of the two
   lies nearer 1000 counts.
5. done rises. Read code and error, then lower start. The code is stored
   by the microcontroller and applied to T6 to T0 at every power-up.

Each trial takes two CLK periods, and the code changes on the CLK edge
that ends a window, so no settle period is needed. Eight windows and the
first alignment take about 0.5 ms, as listed below.

TRIM_TABLE

error is set, with done, when no CLK edge arrives within 4095 reference
cycles (256 us) or a window reaches 4095 counts, so a stopped or very slow
oscillator never hangs the tester. It is also set when the search ends at
code 0 or 127 and the count there is more than 5 from 1000, which means
that the part lies outside the trim range.

6 Start-up and stopping
=======================

When EN rises, the bias block starts and raises READY once its current has
settled. Until then the phase generator holds RST, which keeps VC on the
reset node VZ. RREF already runs into the reset load there, which grows
with RREF's thermometer segments, so VC rests at 3.0 to 3.6 % of VDD, near
V0, at every code, and RREF's own capacitance is charged when the first
ramp starts. The first half-period then lies within 1 % of the settled
one, and the first CLK edge can be counted.
After a supply ramp with EN high the same sequence runs once READY rises.

When EN falls during P1, the macro stops at once in P1. When it falls in
P2, or in the gap before P2, the running P2 half-cycle is completed first.
CLK is therefore never shorter than a half-cycle, and it rests low.

7 Curves
========

CURVES
