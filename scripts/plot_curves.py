#!/usr/bin/env python3
# ============================================================================
# plot_curves.py  --  datasheet curves from the curves runs
# ============================================================================
"""Draws the datasheet's curves from the run folders that `make curves` leaves.

Usage: plot_curves.py RUNS DOC LABEL [FIGURE ...], where RUNS holds BENCH/CORNER/spec/BENCH/CORNER
for each run, DOC receives the PNG files and LABEL names the runs on each plot. FIGURE is one of
temperature, supply, startup and trim, and every figure is drawn when none is named. The trim
figure needs only the tt runs of the model, temp and temp_nominal benches.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from simrot.measure import MeasureError, clock_edges, read_wrdata, settled_clock  # noqa: E402
from simrot.model_fit import TARGETS, nominal_code  # noqa: E402

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
TEMPERATURES = ["-40", "-10", "27", "65", "105"]
SUPPLIES = ["1.08", "1.2", "1.32"]
NOMINAL = nominal_code(ROOT / "benches" / "nominal_code.sp")


def run_folder(runs, bench, corner):
    folder = runs / bench / corner / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder")
    return folder


def frequency(path, vdd):
    wave = read_wrdata(path)
    return settled_clock(clock_edges(wave["time"], wave["v(clk)"], vdd), periods=1)[0]


def deviation(curve, reference):
    return [100 * (value / curve[reference] - 1) for value in curve.values()]


def caption(figure, label):
    figure.text(0.01, 0.01, label, fontsize=7, color="0.3")


# ----------------------------------------------------------------------------
# Frequency against temperature
# ----------------------------------------------------------------------------

def plot_temperature(runs, doc, label):
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9.0, 3.4), dpi=100)
    for axis, (corner, vdd) in zip(axes, CORNERS.items()):
        fixed = run_folder(runs, "temp", corner)
        nominal = run_folder(runs, "temp_nominal", corner)
        curves = {
            "code 0": {t: frequency(fixed / f"temp_{t}_code0.txt", vdd) for t in TEMPERATURES},
            f"code {NOMINAL}": {t: frequency(nominal / f"temp_{t}_nominal.txt", vdd) for t in TEMPERATURES},
            "code 127": {t: frequency(fixed / f"temp_{t}_code127.txt", vdd) for t in TEMPERATURES},
        }
        for name, curve in curves.items():
            axis.plot([float(t) for t in curve], deviation(curve, "27"), marker="o", label=name)
        for limit in (-2, 2):
            axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}, {vdd} V", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency change from 27 C (%)")
    axes[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, label + ", temp and temp_nominal benches, every block extracted")
    figure.savefig(doc / "freq_temperature.png")
    plt.close(figure)


# ----------------------------------------------------------------------------
# Frequency against supply
# ----------------------------------------------------------------------------

def plot_supply(runs, doc, label):
    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = run_folder(runs, "supply", corner)
        for code in ("0", "127"):
            curve = {v: frequency(folder / f"supply_{v}_code{code}.txt", float(v)) for v in SUPPLIES}
            axis.plot([float(v) for v in curve], deviation(curve, "1.2"), marker="o", label=f"{corner}, code {code}")
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("frequency change from 1.2 V (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, label + ", supply bench, every block extracted")
    figure.savefig(doc / "freq_supply.png")
    plt.close(figure)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def plot_startup(runs, doc, label):
    folder = run_folder(runs, "startup", "tt")
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    cases = (("startup_a.txt", "EN step at 3 us"), ("startup_b.txt", "10 us supply ramp, EN high"))
    for axis, (name, title) in zip(axes, cases):
        wave = read_wrdata(folder / name)
        time = wave["time"] * 1e6
        axis.plot(time, wave["v(vdd)"], label="VDD", linewidth=0.9)
        axis.plot(time, wave["v(en)"], label="EN", linewidth=0.9)
        axis.plot(time, wave["v(xdut.rst)"], label="RST", linewidth=0.9)
        axis.plot(time, wave["v(clk)"], label="CLK", color="black", linewidth=1.0)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].set_xlabel("time (us)")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, label + ", startup bench at tt, code 58, every block extracted")
    figure.savefig(doc / "startup.png")
    plt.close(figure)


# ----------------------------------------------------------------------------
# Trim transfer
# ----------------------------------------------------------------------------

def model_transfer(parameters):
    """Frequency of the model at every code, from an Icarus run of model_transfer."""
    build = ROOT / "build" / "curves"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "model_transfer.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "model" / "model_transfer.sv"), str(ROOT / "model" / "simrot_model.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}"],
                            check=True, capture_output=True, text=True).stdout
    found = {int(code): float(hertz) for code, hertz in re.findall(r"^code (\d+) frequency_hz (\S+)", output, re.M)}
    if sorted(found) != list(range(128)):
        raise MeasureError("the model printed no frequency for some codes")
    return found


def plot_trim(runs, doc, label):
    model = model_transfer(run_folder(runs, "model", "tt") / "model_params.txt")
    fixed = run_folder(runs, "temp", "tt")
    nominal = run_folder(runs, "temp_nominal", "tt")
    points = {0: frequency(fixed / "temp_27_code0.txt", 1.2),
              NOMINAL: frequency(nominal / "temp_27_nominal.txt", 1.2),
              127: frequency(fixed / "temp_27_code127.txt", 1.2)}
    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    axis.plot(list(model), [f / 1e3 for f in model.values()], label="model", linewidth=1.2)
    axis.plot(list(points), [f / 1e3 for f in points.values()], "o", label="transistors")

    # each target with the model's nearest code, the lower label under its line
    targets = sorted(TARGETS.values())
    for target in targets:
        nearest = min(model, key=lambda code: abs(model[code] - target))
        axis.axhline(target / 1e3, color="0.5", linestyle="--", linewidth=0.8)
        axis.plot([nearest], [model[nearest] / 1e3], "x", color="black", markersize=6)
        axis.text(127, target / 1e3, f"{target / 1e3:.3f} kHz, nearest code {nearest}", fontsize=7,
                  ha="right", va="top" if target == targets[0] else "bottom")
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (kHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, label + ", model bench and temp bench at tt (27 C), every block extracted")
    figure.savefig(doc / "trim_transfer.png")
    plt.close(figure)


FIGURES = {"temperature": plot_temperature, "supply": plot_supply, "startup": plot_startup, "trim": plot_trim}


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    runs, doc, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    names = sys.argv[4:] or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        sys.exit(f"plot_curves: no figure {', '.join(unknown)}, expected {', '.join(FIGURES)}")
    for name in names:
        FIGURES[name](runs, doc, label)


if __name__ == "__main__":
    main()
