#!/usr/bin/env python3
# ============================================================================
# plot_osc.py  --  datasheet plot of the oscillator waveforms
# ============================================================================
"""Plots VC, the plates of CA and CLK from the osc.txt that the osc bench writes in its run folder."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import read_wrdata  # noqa: E402


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    wave = read_wrdata(source)
    time = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    top.plot(time, wave["v(xdut.vc)"], label="VC", linewidth=1.2)
    top.plot(time, wave["v(xdut.xint.vc1)"], label="VC1", linewidth=0.8)
    top.plot(time, wave["v(xdut.xint.vc2)"], label="VC2", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time, wave["v(clk)"], color="black", linewidth=1.0)
    bottom.set_ylabel("CLK (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(sys.argv[3] if len(sys.argv) > 3 else "", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
