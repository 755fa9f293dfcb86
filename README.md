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
| EN | input | high runs the oscillator; a falling EN stops it at the end of the next P2 half-cycle, so CLK never gives a short pulse |
| T0 to T6 | input | static trim code TRIM[6:0], T0 the LSB; a higher code is more resistance and a lower frequency; nominal code 58 |
| CLK | output | high during P2, drives 50 fF |

## 3 Results

RESULTS_TABLE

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
| scripts/ | generators of the two regular netlists, rref_trim.sp and divider_ref.sp |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | tests of the measurement code, with their cases |
| doc/ | design review and design notes |
