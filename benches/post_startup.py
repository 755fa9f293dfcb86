#!/usr/bin/env python3
# ============================================================================
# post_startup.py  --  figures of the startup bench
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import MeasureError, clock_edges, crossings, read_wrdata, shortest_high, start_time  # noqa: E402

STOP_CASES = 9


def first(times, what):
    if len(times) == 0:
        raise MeasureError(f"no {what}")
    return float(times[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "startup.txt")
    time = wave["time"]

    # EN step
    enable = first(crossings(time, wave["v(ena)"], vdd / 2, True), "EN rise")
    release = first(crossings(time, wave["v(xa.rst)"], vdd / 2, False), "reset release after the EN step")
    start_en = start_time(enable, release, clock_edges(time, wave["v(clka)"], vdd))

    # supply ramp, enable counted from 1.08 V
    enable = first(crossings(time, wave["v(vddr)"], 1.08, True), "supply reaching 1.08 V")
    release = first(crossings(time, wave["v(xb.rst)"], wave["v(vddr)"] / 2, False), "reset release on the ramp")
    start_ramp = start_time(enable, release, clock_edges(time, wave["v(clkb)"], vdd))

    # EN falling across the first trip and in P2
    stop = read_wrdata(folder / "stop.txt")
    shortest, stopped = float("inf"), 0
    for case in range(1, STOP_CASES + 1):
        edges = clock_edges(stop["time"], stop[f"v(clk{case})"], vdd)
        shortest = min(shortest, shortest_high(edges))
        stopped += len(edges) <= 2 and (not edges or not edges[-1][1])

    print(f"start_en_us = {start_en * 1e6:.4f}")
    print(f"start_ramp_us = {start_ramp * 1e6:.4f}")
    print(f"start_us = {max(start_en, start_ramp) * 1e6:.4f}")
    print(f"clk_min_high_ns = {shortest * 1e9:.2f}")
    print(f"stop_cases_stopped = {stopped}")


if __name__ == "__main__":
    main()
