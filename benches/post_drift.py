#!/usr/bin/env python3
# ============================================================================
# post_drift.py  --  figures of the temp and supply benches
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import clock_edges, drift_percent, read_wrdata, settled_clock, shortest_pulse  # noqa: E402

# conditions of each sweep, and the one that the drift is counted from
SWEEPS = {
    "temp": (["-40", "-10", "27", "65", "105"], "27"),
    "supply": (["1.08", "1.2", "1.32"], "1.2"),
}
CODES = ["0", "127"]


def main():
    bench = sys.argv[1]
    conditions, reference = SWEEPS[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequencies = {code: {} for code in CODES}
    shortest = float("inf")
    for condition in conditions:
        level = float(condition) if bench == "supply" else vdd
        for code in CODES:
            wave = read_wrdata(folder / f"{bench}_{condition}_code{code}.txt")
            edges = clock_edges(wave["time"], wave["v(clk)"], level)
            frequencies[code][condition] = settled_clock(edges, periods=1)[0]
            shortest = min(shortest, shortest_pulse(edges))

    worst = 0.0
    for code in CODES:
        drift, _ = drift_percent(frequencies[code], reference)
        worst = max(worst, drift)
        print(f"drift_code{code}_pct = {drift:.4f}")
        print(f"freq_code{code}_khz = {frequencies[code][reference] / 1e3:.4f}")
    print(f"drift_pct = {worst:.4f}")
    print(f"clk_min_pulse_ns = {shortest * 1e9:.2f}")


if __name__ == "__main__":
    main()
