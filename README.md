# simrot-clock

simrot-clock is a 32 kHz always-on clock macro for the 1.2 V domain (1.08 to 1.32 V) of an SG13G2 microcontroller, drawn to replace the crystal on low-cost parts. It is a self-referenced relaxation oscillator. A reference resistor RREF charges a 10 pF MIM capacitance towards VDD, and a chopped comparator ends each half-cycle when the capacitor voltage VC reaches VREF = 0.632 VDD from a resistor divider. Both thresholds scale with VDD, so the period is set by RREF and CREF alone.

The integrator rotates its capacitors. CB stays between VC and VSS, and CA is flipped between VC and VSS at every trip, so its charge cancels that of CB and VC restarts near zero without a reset switch. The comparator inputs are exchanged with the phase, so its offset lengthens one half-cycle and shortens the other by the same time and cancels in the period. A 7-bit trim of RREF (3 thermometer and 4 binary bits) covers 0.70 to 1.36 of the nominal resistance, and a SystemVerilog successive-approximation search finds the code against a tester clock.

## 1 Block diagram

The macro contains six analog blocks. The phase nets are split by switch, so that the VC-side switch, the VSS-side switch and the chopper close in that order.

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

The blocks are listed in the next table. Each is one SPICE subcircuit in circuits/, and simrot_osc.sp wires them into the macro.

| Cell | Function |
|---|---|
| divider_ref | 32 + 55 equal rhigh units, VREF = 55/87 VDD, 1.5 pF decoupling, enable switch |
| rref_trim | RREF from VDD to VC: fixed rppd and rhigh part, 7 thermometer and 4 binary rppd segments with pMOS shorting switches |
| rotating_integrator | CB 5 pF, CA as two anti-parallel 2.5 pF halves, four rotation switches, stacked reset switch |
| chopped_comparator | transmission-gate chopper, nMOS pair with pMOS mirror load, common-source second stage |
| beta_bias | 100 nA reference with rppd resistor, start-up, READY flag |
| nonoverlap_gen | RUN latch on EN, request, ordered non-overlapping phases, CLK buffer |
| trim_sar (rtl/) | successive-approximation trim against a 16 MHz tester clock |

## 2 Pins

The macro's pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high runs the oscillator; low stops it in P1, at once when EN falls in P1 and at the end of the running P2 half-cycle when it falls in P2 or in the gap before it, so CLK never gives a short pulse |
| T0 to T6 | input | static trim code TRIM[6:0], T0 the LSB; a higher code is more resistance and a lower frequency; nominal code 58 |
| CLK | output | high during P2, drives 50 fF |

## 3 Results

The figures below come from the run of `signoff run signoff/simrot.toml` that `.ci/run` made on a clean clone of this revision's parent, on the schematic netlists (no layout is drawn yet), at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C), with 16 mismatch samples a corner for duty_mismatch. Its last line was SIGNOFF OPEN: 15 of the 24 rows passed, and every row that failed is in signoff/pending. Nothing is signed off. The parts of start_time and temp_drift named below by case or code come from that run's bench logs.

| Row | Limit | Result | Corner of the worst value |
|---|---|---|---|
| run_typical, frequency at code 58 | 31.04 to 32.96 kHz | 32.06 kHz, met | tt |
| run_corners, frequency at code 58 | 20 to 45 kHz | 26.30 to 39.61 kHz, met | ss_cold, ff_hot |
| duty | 45 to 55 % | 50.02 to 50.05 %, met | ff_hot |
| duty_mismatch, 16 samples a corner | 45 to 55 % | 48.78 to 51.28 %, met | ss_cold |
| supply_current | 4 uA | 1.756 uA, met | tt |
| supply_current_low (stretch) | 2 uA | 1.756 uA, met | tt |
| start_time, EN step and 10 us supply ramp | 40 us | 28.0 to 39.1 us, met (0.9 us margin at tt) | tt |
| no_runt, shortest CLK high pulse with EN falling at nine offsets about the first trip | 1000 ns | 12.6 to 19.0 us, met, every case stopped | ff_hot |
| temp_drift, codes 0 and 127, -40 to 105 C | 2 % | 0.56 % at tt, 0.71 % at ss_cold; 100.19 % at ff_hot, open | ff_hot |
| supply_drift, codes 0 and 127, 1.08 to 1.32 V | 0.5 % | 0.13 % at tt, 0.11 % at ss_cold, 0.41 % at ff_hot, met | ff_hot |
| trim_freq | 31.84 to 32.16 kHz | 32.06 kHz at the returned code 58, met | tt |
| comparator_delay | 156 ns | 89 to 101 ns, met | tt |
| bias_start | 10 us | 1.97 to 2.64 us, met | ss_cold |
| jitter (stretch, estimate from .noise) | 0.1 % rms | 0.028 to 0.031 %, met | ff_hot |
| phase_order_as, phase_order_sc | 1 ns | 1.89 to 2.23 ns, met | tt |
| phase_gap_p1p2, phase_gap_p2p1 | 5 to 20 ns | 12.4 to 14.5 ns, met | ff_hot |
| model_range, model_trim, model_agree | | model not built, open | |
| rtl_bench, rtl_reset, flow_setup, flow_hold, flow_route | | not built, open | |

temp_drift misses at ff_hot because of a circuit fault found by the temp run at ff_hot: at -40 C in the ff process, on the slowest ramp (code 127), a second CLK pulse of about 1 ns follows each falling edge, so the clock reads twice as fast. Its cause and the fix to take are in the design notes, section 1.4. The design review's own figures (plate lag, plate minimum, leakage on VC) are listed in the design review, section 2. Area is not reported, because the core is not drawn yet.

The waveforms of the osc bench at tt are plotted below (doc/osc_tt.png, made by `make plot`, which runs the osc bench at tt and plots its osc.txt with scripts/plot_osc.py; the committed plot comes from a run made before the charge tolerance was set, whose frequency was 32.057 kHz against 32.056 kHz now). VC ramps to VREF in each half-cycle, the plate that has just been flipped rises to about 2 VREF for a few nanoseconds before the VSS-side switch closes, and CLK is high in P2.

![osc bench at tt](doc/osc_tt.png)

## 4 Use

The project needs these tools on the PATH: `signoff` (the sign-off command, installed on the project's machines), ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog 13 with ngspice's d_cosim library, GNU make and Python 3 with NumPy and pytest. `.ci/run` installs the Python packages and make where they are missing.

Two commands do everything on a fresh machine:

    make sim      # the oscillator at the typical corner: frequency, duty cycle, supply current
    make check    # the measurement tests, then signoff run signoff/simrot.toml

`signoff run` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints. While designing, one bench runs at one corner with `make bench BENCH=osc CORNER=tt`.

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the top level simrot_osc.sp |
| benches/ | ngspice decks of the benches and their post scripts |
| simrot/ | measurement code used by the post scripts |
| rtl/ | trim_sar in SystemVerilog |
| scripts/ | generators of the two regular netlists, rref_trim.sp and divider_ref.sp, and of the datasheet plot |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | tests of the measurement code, with their cases |
| doc/ | design review and design notes |
