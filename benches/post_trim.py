#!/usr/bin/env python3
# ============================================================================
# post_trim.py  --  figures of the trim bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import MeasureError, clock_edges, crossings, read_wrdata, settled_clock  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "trim.txt")
    time = wave["time"]
    done = crossings(time, wave["v(done)"], vdd / 2, True)
    if len(done) != 1:
        raise MeasureError(f"the search signalled done {len(done)} times")
    # The code bits and done switch together, so the code is read 1 us later.
    index = np.searchsorted(time, done[0] + 1e-6)
    code = sum(int(wave[f"v(b{bit})"][index] > vdd / 2) << bit for bit in range(7))

    # two periods from the first rising edge after done, all on the returned code
    edges = [(t, rising) for t, rising in clock_edges(time, wave["v(clk)"], vdd) if t > done[0]]
    rises = [t for t, rising in edges if rising]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edges after done, 3 needed")
    frequency, _ = settled_clock([edge for edge in edges if rises[0] <= edge[0] <= rises[2]], periods=2)
    print(f"code = {code}")
    print(f"done_us = {done[0] * 1e6:.2f}")
    print(f"freq_khz = {frequency / 1e3:.5f}")


if __name__ == "__main__":
    main()
