#!/usr/bin/env python3
# ============================================================================
# make_cases.py  --  parameter sets of the trim logic bench
# ============================================================================
"""Writes the model parameter files of the rtl bench beside this file.

hand_tt, hand_ss_cold and hand_ff_hot are made up here from the plan's
figures (RREF 0.70 to 1.36 of 1.55 MOhm in 127 steps, CREF 10 pF, VREF
55/87 VDD, about 100 ns of comparator delay) and a few per-mille of
segment error. They come from no simulation. rref_half and rref_double
are hand_tt with every RREF scaled by 0.5 and by 2, far outside the trim
range on either side.

The four last_* sets are hand_tt with RREF scaled so that the search keeps
or drops its last bit (it ends below code 57 or 60) and the code above or
the code below is nearer to 32 kHz by over two counts. Each of the four
ways through the final step then has one right answer. The last_*_32k768
sets do the same for the 32.768 kHz target, whose count has a fraction.
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOMINAL = 1.55e6
STEP = 0.66 * NOMINAL / 127
RATIO = 55 / 87
COUNTS_PER_SECOND = 2 * 16e6      # two periods at the 16 MHz reference

# relative error of the binary segments (1, 2, 4, 8 steps) and of the seven
# thermometer units of 16 steps
BINARY_ERROR = [0.010, -0.006, 0.008, -0.004]
UNIT_ERROR = [0.002, -0.003, 0.001, 0.004, -0.002, 0.000, -0.001]

CORNERS = {
    #                vdd   C         Cq        V0     td rise  td fall  VOS     ready   RREF
    "hand_tt":      (1.20, 10.0e-12, 0.35e-12, 0.026, 105e-9,  110e-9,   0.003, 2.0e-6, 1.00),
    "hand_ss_cold": (1.08, 11.0e-12, 0.38e-12, 0.022, 118e-9,  115e-9,  -0.004, 2.6e-6, 1.12),
    "hand_ff_hot":  (1.32,  9.0e-12, 0.32e-12, 0.038,  90e-9,   92e-9,   0.002, 1.6e-6, 0.89),
}

# code where the search ends, counts of that code under the target, target
DIRECTED = {
    "last_kept_lower":           (57, 1.5, 32e3),
    "last_kept_upper":           (57, 3.7, 32e3),
    "last_dropped_lower":        (60, 1.5, 32e3),
    "last_dropped_upper":        (60, 3.7, 32e3),
    "last_kept_lower_32k768":    (57, 1.5, 32768.0),
    "last_kept_upper_32k768":    (57, 3.7, 32768.0),
    "last_dropped_lower_32k768": (60, 1.5, 32768.0),
    "last_dropped_upper_32k768": (60, 3.7, 32768.0),
}


def rref_table(scale):
    table = []
    for code in range(128):
        value = 0.70 * NOMINAL
        for bit in range(4):
            if code >> bit & 1:
                value += (1 << bit) * STEP * (1 + BINARY_ERROR[bit])
        for unit in range(code >> 4):
            value += 16 * STEP * (1 + UNIT_ERROR[unit])
        table.append(value * scale)
    return table


def ramp_seconds_per_ohm(values):
    """Both ramps of one period per ohm of RREF, as in the model."""
    vdd, c, cq, v0, _, _, vos = values[:7]
    vref = RATIO * vdd
    return (c + cq) * (math.log((vdd - v0) / (vdd - vref - vos))
                       + math.log((vdd - v0) / (vdd - vref + vos)))


def period(values, rref):
    return rref * ramp_seconds_per_ohm(values) + values[4] + values[5]


def scale_for(values, code, below, target):
    """RREF scale that puts `code` the given counts under the target frequency's count."""
    seconds = (COUNTS_PER_SECOND / target - below) / COUNTS_PER_SECOND - values[4] - values[5]
    return seconds / (rref_table(values[8])[code] * ramp_seconds_per_ohm(values))


def write(name, values, rref_scale, target=32e3):
    vdd, c, cq, v0, td_rise, td_fall, vos, ready, scale = values
    table = rref_table(scale * rref_scale)
    lines = [
        f"# {name}, made up for the trim logic bench, not simulated",
        f"vdd_v      {vdd}",
        f"ratio      {RATIO:.6f}",
        f"c_f        {c:.4e}",
        f"cq_f       {cq:.4e}",
        f"v0_v       {v0}",
        f"td_rise_s  {td_rise:.4e}",
        f"td_fall_s  {td_fall:.4e}",
        f"vos_v      {vos}",
        f"t_ready_s  {ready:.4e}",
    ]
    lines += [f"rref_ohm {code} {value:.1f}" for code, value in enumerate(table)]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")

    hertz = [1 / period(values, value) for value in table]
    nearest = min(range(128), key=lambda code: abs(hertz[code] - target))
    around = range(max(nearest - 1, 0), min(nearest + 2, 128))
    print(f"{name}: {hertz[0] / 1e3:.2f} to {hertz[127] / 1e3:.2f} kHz, nearest code {nearest}, "
          f"counts " + ", ".join(f"{COUNTS_PER_SECOND / hertz[code]:.2f}" for code in around))


for name, values in CORNERS.items():
    write(name, values, 1.0)
write("rref_half", CORNERS["hand_tt"], 0.5)
write("rref_double", CORNERS["hand_tt"], 2.0)
for name, (code, below, target) in DIRECTED.items():
    write(name, CORNERS["hand_tt"], scale_for(CORNERS["hand_tt"], code, below, target), target)
