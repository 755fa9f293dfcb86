#!/usr/bin/env python3
# ============================================================================
# make_cases.py  --  writes the waveform cases of the measurement tests
# ============================================================================
"""Writes clock_32k.txt, start_first_long.txt and garbled.txt beside this file."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
EDGE = 10e-9


def square(edges, stop, step=1e-7):
    """A clock that starts low and toggles at the given times, with 10 ns linear edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for t in edges:
        points += [(t - EDGE / 2, level), (t + EDGE / 2, VDD - level)]
        level = VDD - level
    points.append((stop, level))
    time = np.array([p[0] for p in points])
    grid = np.union1d(np.arange(0, stop, step), time)
    return grid, np.interp(grid, time, [p[1] for p in points])


def write(name, time, value):
    rows = "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, value))
    (HERE / name).write_text(f"time v(clk)\n{rows}\n")


# 32 kHz, 40 % high, first rising edge at 10 us
period, high = 1 / 32e3, 0.4 / 32e3
edges = []
for k in range(6):
    edges += [10e-6 + k * period, 10e-6 + k * period + high]
write("clock_32k.txt", *square(edges, 10e-6 + 6 * period))

# release at 20 us, the first half-period 5 % long, then 15.625 us halves
half = 15.625e-6
edges = [20e-6 + 1.05 * half]
for k in range(11):
    edges.append(edges[-1] + half)
write("start_first_long.txt", *square(edges, edges[-1] + 5e-6))

(HERE / "garbled.txt").write_text("time v(clk)\n0.0 0.0\n1e-9 0.6 extra\n2e-9 1.2\n")
