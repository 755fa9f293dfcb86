#!/usr/bin/env python3
# ============================================================================
# post_startup.py  --  figures of the startup bench
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import (MeasureError, clock_edges, crossings, first_half_error, read_wrdata,  # noqa: E402
                            reset_release, shortest_high, start_time)

STOP_OFFSETS = ("-40n", "-25n", "-15n", "-10n", "-6n", "-3n", "0", "5n", "5u")  # as in the deck
SETTLED = 2  # settled half-periods of each kind; the deck runs to the fourth rising edge


def first(times, what):
    if len(times) == 0:
        raise MeasureError(f"no {what}")
    return float(times[0])


def start_of_case(wave, enable, reset_level, vdd):
    """start_us and the first half-period's error of one start-up case, from the release of RST."""
    time = wave["time"]
    edges = clock_edges(time, wave["v(clk)"], vdd)
    release = reset_release(time, wave["v(xdut.rst)"], reset_level, first([t for t, _ in edges], "clock edge"))
    return start_time(enable, release, edges, settled=SETTLED), first_half_error(release, edges, settled=SETTLED)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    # EN step
    wave = read_wrdata(folder / "startup_a.txt")
    enable = first(crossings(wave["time"], wave["v(en)"], vdd / 2, True), "EN rise")
    start_en, first_en = start_of_case(wave, enable, vdd / 2, vdd)

    # supply ramp, enable counted from 1.08 V, or from 99.9 % of a corner
    # supply that ends at 1.08 V, which the ramp only touches at its end
    wave = read_wrdata(folder / "startup_b.txt")
    present = min(1.08, 0.999 * vdd)
    enable = first(crossings(wave["time"], wave["v(vdd)"], present, True), "supply reaching 1.08 V")
    start_ramp, first_ramp = start_of_case(wave, enable, wave["v(vdd)"] / 2, vdd)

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
    print(f"first_half_en_pct = {first_en:.3f}")
    print(f"first_half_ramp_pct = {first_ramp:.3f}")
    print(f"first_half_pct = {max(abs(first_en), abs(first_ramp)):.3f}")
    print(f"clk_min_high_ns = {shortest * 1e9:.2f}")
    print(f"stop_cases_stopped = {stopped}")


if __name__ == "__main__":
    main()
