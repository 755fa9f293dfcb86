# simrot-clock

simrot-clock is a 32 kHz always-on clock macro for the 1.2 V domain (1.08 to 1.32 V) of an SG13G2 microcontroller, drawn to replace the crystal on low-cost parts. It is a self-referenced relaxation oscillator. A reference resistor RREF charges a 10 pF MIM capacitance towards VDD, and a chopped comparator ends each half-cycle when the capacitor voltage VC reaches VREF = 0.632 VDD from a resistor divider. Both thresholds scale with VDD, so the period is set by RREF and CREF alone.

The integrator rotates its capacitors. CB stays between VC and VSS, and CA is flipped between VC and VSS at every trip, so its charge cancels that of CB and VC restarts near zero (the restart voltage V0, about 2 to 3 % of VDD) without a reset switch. The comparator inputs are exchanged with the phase, so its offset lengthens one half-cycle and shortens the other by the same time and cancels in the period. A 7-bit trim of RREF (3 thermometer and 4 binary bits) covers 0.69 to 1.37 of the resistance at the nominal code (model bench at tt), and a SystemVerilog successive-approximation search finds the code against a tester clock.

## 1 Block diagram

The macro contains six analog blocks. The phase nets are split by switch. The S net of a phase closes the VSS-side switch and a flip switch from VC together, the A nets close the wide ramp gates once the flip has settled, and the chopper closes last.

```
            EN ──────────────────────────────┐
                                              v
   ┌───────────┐ IBN  ┌────────────────────┐ CMP ┌────────────────┐ CLK
   │ beta_bias ├─────>│ chopped_comparator ├────>│ nonoverlap_gen ├──────>
   │  READY ───┼──┐   └──^──────^──────^───┘     │  ENI RST       │
   └───────────┘  │      │VREF  │VC    │P1C/P2C  │  P1A P1S P1C   │
                  └──────┼──────┼──────┼────────>│  P2A P2S P2C   │
   ┌─────────────┐       │      │      └─────────┤                │
   │ divider_ref ├───────┘      │                └──┬──────┬──────┘
   └─────────────┘              │          P?A P?S │  RST │
   ┌─────────────┐  TRIM[6:0]   │    ┌─────────────v──────v──┐
   │  rref_trim  ├──────────────┴────┤  rotating_integrator  │
   └─────────────┘                   │   CA (rotated), CB    │
                                     └───────────────────────┘
```

The blocks are listed in the next table. Each is one SPICE subcircuit in circuits/, and simrot_osc.sp wires them into the macro. While RST holds VC on VZ, RREF already runs into the reset load, so the first ramp starts near V0 with RREF charged and the first CLK edge already lies within 1 % of the settled half-period at the nominal code (at the ends of the trim range within 2 %, design notes, section 1.1). Every block is drawn as a leaf cell and simulated from its extracted layout in every bench of the macro (section 3).

| Cell | Function |
|---|---|
| divider_ref | 32 + 55 equal rhigh units in four 8-unit and five 11-unit serpentine sections, VREF = 55/87 VDD, 1.5 pF decoupling, enable switch |
| rref_trim | RREF from VDD to VC: fixed rppd and rhigh part, 7 thermometer and 4 binary rppd segments (each one serpentine of 1 to 16 unit strips) with pMOS shorting switches, and a reset load on VZ that follows the thermometer code |
| rotating_integrator | CB 5 pF, CA as two anti-parallel 2.5 pF halves, stacked flip and VSS-side switches on the S nets, wide ramp gates on the A nets, stacked reset switch from VC to VZ |
| chopped_comparator | transmission-gate chopper, nMOS pair with pMOS mirror load, common-source second stage |
| beta_bias | 117 nA reference with rppd resistor, start-up, READY flag that follows the settled current and holds through a supply ramp |
| nonoverlap_gen | RUN latch on EN, request latch blanked after each chopper closes until the comparator has settled, ordered non-overlapping phases, CLK buffer |
| trim_sar (rtl/) | successive-approximation trim against a 16 MHz tester clock to a target given at its input (32.000 or 32.768 kHz), with an error output for a part outside the trim range or a stopped clock |

## 2 Pins

The macro's pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high runs the oscillator; low stops it in P1, at once when EN falls in P1 and at the end of the running P2 half-cycle when it falls in P2 or in the gap before it, so CLK never gives a short pulse |
| T0 to T6 | input | static trim code TRIM[6:0], T0 the LSB; a higher code is more resistance and a lower frequency; nominal code 58 |
| CLK | output | high during P2, drives 50 fF |

## 3 Results

The figures below come from the whole sign-off run (`signoff run signoff/simrot.toml`) that `.ci/run` made on a clean clone of commit ec5cab9, at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C), with 16 mismatch samples a corner where a row asks for them. Its last line was SIGNOFF OPEN: every row passed but vc_leak, which is in signoff/pending, and the three planted faults of this configuration were each caught. Nothing is signed off. The source column says where a figure comes from: "extracted" is the macro with all six blocks extracted from their drawn layouts, with estimated wires between them; "model" is the real-number model with the parameters that the model bench measured at that corner; "logic" and "flow" are trim_sar in Icarus and through the OpenROAD flow. The parts of a figure named below by case, code or corner come from that run's bench logs. The clean-clone CI run of commit 42b5978, whose circuits and benches are the same, printed the same figure and range for every row of the table and ended the same way.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| run_typical, frequency at code 58 | 31.04 to 32.96 kHz | 31.75 kHz, met | tt | extracted |
| run_corners, frequency at code 58 | 20 to 45 kHz | 26.05 to 39.01 kHz, met | ss_cold, ff_hot | extracted |
| duty | 45 to 55 % | 50.01 to 50.04 %, met | tt | extracted |
| duty_mismatch, 16 samples a corner | 45 to 55 % | 48.57 to 50.55 %, met | ss_cold | extracted |
| supply_current | 4 uA | 1.949 uA, met | tt | extracted |
| supply_current_low (stretch) | 2 uA | 1.949 uA, met | tt | extracted |
| start_time, EN step and 10 us supply ramp | 40 us | 18.3 to 24.8 us, met | ss_cold | extracted |
| first_half, first half-period against the settled one | 1 % | 0.29 % at tt, 0.57 % at ss_cold, 0.06 % at ff_hot, met | ss_cold | extracted |
| no_runt, EN falling at nine offsets about the first trip | 1000 ns | 12.8 to 19.2 us, met | ff_hot | extracted |
| clk_pulse_osc, clk_pulse_temp, clk_pulse_supply, shortest CLK pulse | 1000 ns | 8.72 us or more, met | ff_hot | extracted |
| temp_drift, codes 0 and 127, -40 to 105 C | 2 % | 0.75 % at tt, 0.76 % at ss_cold, 1.39 % at ff_hot, met | ff_hot | extracted |
| supply_drift, codes 0 and 127, 1.08 to 1.32 V | 0.5 % | 0.10 % at tt, 0.16 % at ss_cold, 0.15 % at ff_hot, met | ss_cold | extracted |
| trim_freq | 31.84 to 32.16 kHz | 32.08 kHz at the returned code 56, done at 544.0 us, met | tt | extracted, with trim_sar in d_cosim |
| comparator_delay | 156 ns | 94 to 103 ns, met | tt | extracted |
| bias_start, and under 16 mismatch samples a corner | 10 us | 2.24 to 2.80 us, and 2.15 to 3.23 us, met | ss_cold | extracted |
| vc_leak, leakage on VC, 16 samples (project row, plan's budget) | 0.8 nA | 5.50 to 6.84 nA, open | ff_hot | extracted |
| device_voltage, and under 16 mismatch samples a corner (project rows) | 1.5 V | 1.10 to 1.34 V, met | ff_hot | extracted |
| junction_forward, and under 16 mismatch samples a corner (project rows) | 300 mV | 84 to 185 mV, met | ss_cold | extracted |
| jitter (stretch, estimate from .noise) | 0.1 % rms | 0.028 to 0.031 %, met | ff_hot | extracted |
| phase_order_flip, ramp gates after the flip switches | 52 ns | 63.7 to 74.9 ns, met | tt | extracted |
| phase_order_chop, chopper after the ramp gates | 1 ns | 3.57 to 4.82 ns, met | ff_hot | extracted |
| phase_gap_p1p2, phase_gap_p2p1 | 5 to 20 ns | 9.99 to 12.64 ns, met | tt | extracted |
| phase_kick, shortest CLK pulse with a kick after each chopper | 900 ns | 966 to 991 ns, met | ff_hot | extracted |
| model_range, margin of 32 kHz inside the trim range | 5 % | 27.15 % at tt, 16.31 % at ss_cold, 10.73 % at ff_hot, met | ff_hot | model |
| model_trim, error at the code that the search returns | 0.5 % | 0.254 % at tt (code 56), 0.107 % at ss_cold (code 22), 0.124 % at ff_hot (code 99), met | tt | model |
| model_agree, model period against the transistors at code 58 | 1 % | 0.012 % at tt, 0.092 % at ss_cold, 0.063 % at ff_hot, met | ss_cold | model against extracted |
| model_trim_32k768, error at the code returned for 32.768 kHz (project row) | 0.5 % | 0.032 % at tt (code 52), 0.288 % at ss_cold (code 18), 0.029 % at ff_hot (code 94), met | ss_cold | model |
| model_range_32k768, margin of 32.768 kHz inside the trim range (project row) | 5 % | 28.86 % at tt, 13.59 % at ss_cold, 12.82 % at ff_hot, met | ff_hot | model |
| rtl_bench, failed checks of the logic bench (16 cases, each at 32.000 and 32.768 kHz) | 0 | 0, met | | logic |
| rtl_reset, outputs unknown after reset | 0 | 0, met | | logic |
| flow_setup, flow_hold, worst slack at the slow and fast corners, 5 % derate | 0 ns | setup 8.478 ns, hold 0.065 ns, met | | flow |
| flow_route, routing and antenna violations | 0 | 0, met | | flow |

The drawn blocks have two configurations of their own, which in the same run ended SIGNOFF PASS, as did the configuration of the whole macro described below: signoff/simrot_core.toml for the integrator and the comparator (comparator_delay on the extracted comparator) and signoff/simrot_blocks.toml for the other four blocks (the divider's ratio, RREF's steps and range over all 128 codes, the bias start-up and the phase generator's gaps, each on the extracted block alone), with zero DRC errors, an LVS match on every cell and each planted layout fault caught. The cell areas that LVS gives are listed below.

| Cell | Size | Area |
|---|---|---|
| rotating_integrator | 169.8 um x 76.9 um | 13056 um2 |
| chopped_comparator | 38.4 um x 41.4 um | 1593 um2 |
| divider_ref | 102.9 um x 33.8 um | 3476 um2 |
| rref_trim | 358.3 um x 85.4 um | 30594 um2 |
| beta_bias | 84.3 um x 70.8 um | 5969 um2 |
| nonoverlap_gen | 59.3 um x 60.4 um | 3587 um2 |
| Sum | | 58275 um2 |

The six cells are placed and wired into the top cell simrot_osc by layout/simrot_osc.py (`make layout`), with VDD and VSS as two TopMetal2 rings and every pin at the edge. signoff/simrot_macro.toml extracts the whole macro flat, wiring included, and runs the osc bench on it at the three corners (rows macro_typical and macro_corners), with DRC, LVS, the check of its LEF abstract (build/lef/simrot_osc.lef, written by Magic with `make lef`) and a planted layout fault (two switch nets swapped at the phase generator, caught by LVS). In the same CI run it ended SIGNOFF PASS, with the whole extracted macro at 31.756 kHz at tt (macro_typical, 31.04 to 32.96 kHz) and at 26.061 and 39.025 kHz at ss_cold and ff_hot (macro_corners, 20 to 45 kHz), within 0.05 % of the macro with estimated wires above. The macro is 384.5 um by 228.8 um, 87984 um2. Its pins, with the origin at the lower left corner, are listed below.

| Pin | Layer | Edge | Position |
|---|---|---|---|
| T4, T5, T6 | Metal4, 0.3 um | bottom | x = 85.45, 86.15, 86.85 um |
| T0, T1, T2, T3 | Metal5, 0.26 um | bottom | x = 187.30, 197.53, 207.75, 217.99 um |
| VDD | TopMetal1, 1.64 um | top | x = 33.00 um |
| VSS | TopMetal2 ring, 3 um | top | x = 0 to 153.09 um |
| EN | TopMetal1, 1.64 um | top | x = 265.79 um |
| CLK | Metal5, 0.26 um | top | x = 273.29 um |

The project's own script layout/kit_rules.py measures two of the kit's rules on every drawn cell: every N+ area outside an NWell lies within 20 um of a substrate tie (LU.b), and no wide-metal space is violated. The whole of CI took 194.0 CPU-minutes and 33 minutes on 8 cores in the clean-clone run of commit 42b5978, with nothing else running (182.1 for 9647a26 and 197.9 for ec5cab9, whose benches are the same), over the 180 CPU-minutes allowed, so ci_cpu_time stands in signoff/pending (design notes, section 1.5). The design review's own figures are in the design review, section 6, and the crossings of process, supply and temperature, run outside CI, in the design notes, section 2.

The drawn core is shown below (doc/core_layout.png, made by `make layout-plot` from build/gds/core.gds): the eight MIM units of CA and CB with the switch rows between them on the left, the comparator on the right. The other four blocks follow at one scale (doc/blocks_layout.png, the same target): divider_ref, rref_trim, beta_bias and nonoverlap_gen.

![drawn core](doc/core_layout.png)

![drawn blocks](doc/blocks_layout.png)

The whole macro is shown below (doc/macro_layout.png, the same target, from build/gds/simrot_osc.gds): RREF along the bottom, the integrator above it on the left with the comparator at its right edge, the divider above the integrator, then the phase generator and the bias on the right, inside the two supply rings.

![drawn macro](doc/macro_layout.png)

The waveforms of the osc bench at tt are plotted below (doc/osc_tt.png, made by `make plot` with scripts/plot_osc.py from an osc run at tt of commit ec5cab9, every block extracted, 31.75 kHz). VC rests on the reset level until RST releases, then ramps to VREF in each half-cycle. At each trip the flip switches pull the plate that goes to VSS down and the other plate up to VC together, so neither plate leaves the range from VSS to about VREF, and CLK is high in P2. The run ends at the second rising edge of CLK.

![osc bench at tt](doc/osc_tt.png)

## 4 Use

The project needs these tools on the PATH: `signoff` (the sign-off command, installed on the project's machines), Magic with the kit's technology, ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, KLayout with its Python module and the kit's PCells, Icarus Verilog 13 with ngspice's d_cosim library, the OpenROAD flow scripts at $FLOW_HOME with the ihp-sg13g2 platform, GNU make and Python 3 with NumPy, klayout and pytest. `.ci/run` installs the Python packages and make where they are missing, and prints the CPU time of the whole run. The datasheet's curves (`make curves`, outside CI) also need matplotlib.

Two commands do everything on a fresh machine:

    make sim      # the oscillator at the typical corner: frequency, duty cycle, supply current
    make check    # the layouts, the tests, the kit rules, then signoff run on each configuration in signoff/

`signoff run` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints. While designing, one bench runs at one corner with `make bench BENCH=osc CORNER=tt`. `make layout` draws every block and the whole macro into build/gds/ (never committed), `make lef` writes the macro's LEF abstract into build/lef/ with Magic, `make crossings` runs each block's shortest bench at the crossings of process, supply and temperature, and `make crossings-comparator` the comparator at every crossing of process, passives, supply and temperature, both outside CI.

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the top level simrot_osc.sp |
| benches/ | ngspice decks of the benches and their post scripts |
| simrot/ | measurement code used by the post scripts |
| rtl/ | trim_sar in SystemVerilog and its self-checking testbench |
| model/ | the real-number model of the oscillator, its testbench with trim_sar, and a transfer printer for the curves |
| flow/ | the script, configuration and SDC that take trim_sar through the OpenROAD flow |
| curves/ | configuration and deck of the runs behind the datasheet's curves, outside CI |
| layout/ | one klayout.db script for each drawn cell (core.py draws the integrator and the comparator), simrot_osc.py, which places and wires them into the macro, the Magic script of the macro's LEF, and kit_rules.py, which measures LU.b and the wide-metal space |
| scripts/ | generators of the two regular netlists, rref_trim.sp and divider_ref.sp, the model and rtl benches, and the plot scripts |
| signoff/ | sign-off configurations of the macro (simrot), of the drawn core (simrot_core), of the other drawn blocks (simrot_blocks) and of the whole drawn macro (simrot_macro), the locked limits and the open items |
| crossings/ | configuration of the crossings run, outside sign-off |
| tests/ | tests of the measurement code, the model, the benches' readers and the kit rule script, with their cases, and the planted faults |
| doc/ | datasheet, design review, design notes and the plots |
