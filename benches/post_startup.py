#!/usr/bin/env python3
# ============================================================================
# post_startup.py  --  figures of the startup bench
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import (MeasureError, clock_edges, crossings, read_wrdata, reset_release,  # noqa: E402
                            shortest_high, start_time)

STOP_OFFSETS = ("-40n", "-25n", "-15n", "-10n", "-6n", "-3n", "0", "5n", "5u")  # as in the deck


def first(times, what):
    if len(times) == 0:
        raise MeasureError(f"no {what}")
    return float(times[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    # EN step
    wave = read_wrdata(folder / "startup_a.txt")
    time = wave["time"]
    enable = first(crossings(time, wave["v(en)"], vdd / 2, True), "EN rise")
    edges = clock_edges(time, wave["v(clk)"], vdd)
    release = reset_release(time, wave["v(xdut.rst)"], vdd / 2, first([t for t, _ in edges], "clock edge"))
    start_en = start_time(enable, release, edges)

    # supply ramp, enable counted from 1.08 V, or from 99.9 % of a corner
    # supply that ends at 1.08 V, which the ramp only touches at its end
    wave = read_wrdata(folder / "startup_b.txt")
    time = wave["time"]
    present = min(1.08, 0.999 * vdd)
    enable = first(crossings(time, wave["v(vdd)"], present, True), "supply reaching 1.08 V")
    edges = clock_edges(time, wave["v(clk)"], vdd)
    release = reset_release(time, wave["v(xdut.rst)"], wave["v(vdd)"] / 2, first([t for t, _ in edges], "clock edge"))
    start_ramp = start_time(enable, release, edges)

    # EN falling across the first trip and in P2
    shortest, stopped = float("inf"), 0
    for offset in STOP_OFFSETS:
        stop = read_wrdata(folder / f"stop_{offset}.txt")
        edges = clock_edges(stop["time"], stop["v(clk)"], vdd)
        shortest = min(shortest, shortest_high(edges))
        stopped += len(edges) <= 2 and (not edges or not edges[-1][1])

    print(f"start_en_us = {start_en * 1e6:.4f}")
    print(f"start_ramp_us = {start_ramp * 1e6:.4f}")
    print(f"start_us = {max(start_en, start_ramp) * 1e6:.4f}")
    print(f"clk_min_high_ns = {shortest * 1e9:.2f}")
    print(f"stop_cases_stopped = {stopped}")


if __name__ == "__main__":
    main()
