#!/usr/bin/env python3
# ============================================================================
# post_osc.py  --  figures of the osc bench
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrot.measure import (clock_edges, mean_between, read_wrdata, restart_level, settled_clock,  # noqa: E402
                            shortest_pulse)
from simrot.stress import device_stress, mosfets, read_netlists  # noqa: E402

CHOPPER_GATES = ("P1C", "P1CB", "P2C", "P2CB")


def main():
    # The whole drawn macro is one flat netlist with no block subcircuits,
    # so its run gives only the figures seen at the macro's own nets.
    pins_only = sys.argv[1:] == ["--pins"]
    if sys.argv[1:] and not pins_only:
        sys.exit(f"post_osc.py: unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "osc.txt")
    time, clock = wave["time"], wave["v(clk)"]
    edges = clock_edges(time, clock, vdd)
    frequency, duty = settled_clock(edges, periods=1)
    rises = [t for t, rising in edges if rising]
    idd = -mean_between(time, wave["i(vdd)"], rises[-2], rises[-1])
    vc = wave["v(xdut.vc)"]

    print(f"freq_khz = {frequency / 1e3:.5f}")
    print(f"duty_pct = {duty:.4f}")
    print(f"idd_ua = {idd * 1e6:.5f}")
    print(f"v0_mv = {restart_level(time, vc, edges) * 1e3:.3f}")
    print(f"clk_min_pulse_ns = {shortest_pulse(edges) * 1e9:.2f}")
    if pins_only:
        return

    # plate lag and plate minimum over the settled period
    vc1, vc2 = wave["v(xdut.xint.vc1)"], wave["v(xdut.xint.vc2)"]
    lag, lowest = 0.0, float("inf")
    settled = [(t, rising) for t, rising in edges if t >= rises[-2]]
    for (start, rising), (stop, _) in zip(settled, settled[1:]):
        ramp = (time > start + 0.5e-6) & (time < stop - 0.3e-6)
        plate = vc2 if rising else vc1
        lag = max(lag, float(abs(vc[ramp] - plate[ramp]).max()))
        whole = (time >= start) & (time <= stop)
        lowest = min(lowest, float(vc1[whole].min()), float(vc2[whole].min()))

    # device stress over one period, both flips included
    cells, top = read_netlists(folder / "cells.spice", folder / "run.sp")
    devices = mosfets(cells, top, "xdut.xint") + mosfets(cells, top, "xdut.xcmp", gates=CHOPPER_GATES)
    terminals = read_wrdata(folder / "terminals.txt")
    stress = device_stress(devices, terminals, rises[-2] - 0.5e-6, rises[-1] - 0.5e-6)
    print(f"largest voltage at {stress.volts_where}, largest forward bias at {stress.forward_where}", file=sys.stderr)

    print(f"plate_lag_mv = {lag * 1e3:.4f}")
    print(f"plate_min_mv = {lowest * 1e3:.3f}")
    print(f"device_max_v = {stress.volts:.4f}")
    print(f"junction_forward_mv = {stress.forward * 1e3:.2f}")


if __name__ == "__main__":
    main()
