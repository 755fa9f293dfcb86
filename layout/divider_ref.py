#!/usr/bin/env python3
# ============================================================================
# divider_ref.py  --  layout of the divider reference
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core import (GDS, draw_device, hline, label, layout, pcell, place, pya, um, via, vline,  # noqa: E402
                  write)

# ============================================================================
# Resistor row
# ============================================================================
# The two strings alternate in one row, lower sections (L) at both ends and
# in the middle, so that the row reads the same from either side and a
# linear gradient moves both strings alike. Every section keeps the
# orientation of its PCell.

UPPER = ("rhigh", {"w": "0.5u", "l": "9.535u", "b": 7})     # 8 units, both heads below
LOWER = ("rhigh", {"w": "0.5u", "l": "9.515u", "b": 10})    # 11 units, heads at opposite corners
DUMMY = ("rhigh", {"w": "0.5u", "l": "10.5u", "b": 0})      # one strip, both heads on VSS

#   name     section  first    second
ROW = [
    ("XRD0",  DUMMY,   "VSS",   "VSS"),
    ("XRL0",  LOWER,   "VREF",  "L1"),
    ("XRU0",  UPPER,   "VDD",   "U1"),
    ("XRL1",  LOWER,   "L1",    "L2"),
    ("XRU1",  UPPER,   "U1",    "U2"),
    ("XRL2",  LOWER,   "L2",    "L3"),
    ("XRU2",  UPPER,   "U2",    "U3"),
    ("XRL3",  LOWER,   "L3",    "L4"),
    ("XRU3",  UPPER,   "U3",    "VREF"),
    ("XRL4",  LOWER,   "L4",    "FOOT"),
    ("XRD1",  DUMMY,   "VSS",   "VSS"),
]

# Neighbouring sections keep their implant and block layers apart, because
# merged layers would bring one section's SalBlock too close to the heads
# of the next.
POLY_GAP = 0.90

# Tracks below the row, from the top
TRACKS = ["VREF", "VDD", "U1", "U2", "U3", "L1", "L2", "L3", "L4", "FOOT", "VSS"]
TRACK_TOP    = -1.60
TRACK_PITCH  = 0.70
TRACK_WIDTH  = 0.30
STUB_WIDTH   = 0.20

# ============================================================================
# Enable switch, tie and capacitor
# ============================================================================

#          name    kind    drain   gate   source  w     l      ng
SWITCH = ("XMEN", "nmos", "FOOT", "ENI", "VSS",  2.0,  0.13,  1)
DEVICE_Y     = -13.0    # active bottom of the switch and the tie
TIE_OFFSET   = 3.0      # tie right of the switch

CAP_SIDE     = 31.6     # 1.5 pF
CAP_GAP      = 3.0      # row to capacitor
CAP_BOTTOM   = DEVICE_Y


def heads(cell):
    """Metal1 heads of a resistor PCell, ordered left to right and bottom to top."""
    index = layout.layer(8, 0)
    pads = [shape.dbbox().center() for shape in cell.shapes(index).each()]
    return sorted(pads, key=lambda point: (point.x, point.y))


def track_y(net):
    return TRACK_TOP - TRACK_PITCH * TRACKS.index(net)


def stub(top, net, x, y, pads):
    """Metal2 from a Metal1 pad at (x, y) down to the net's track."""
    via(top, x, y, "Metal1", "Metal2")
    vline(top, "Metal2", x, track_y(net), y + 0.1, STUB_WIDTH)
    via(top, x, track_y(net), "Metal2", "Metal3")
    pads.setdefault(net, []).append(x)


def draw():
    top = layout.create_cell("divider_ref")
    pads = {}

    # resistor row
    x = 0.0
    for _, (kind, params), first, second in ROW:
        cell = pcell(kind, **params)
        place(top, cell, x, 0.0)
        ends = [pya.DPoint(point.x + x, point.y) for point in heads(cell)]
        for net, point in zip((first, second), ends):
            stub(top, net, point.x, point.y, pads)
        x += cell.dbbox().width() - 0.4 + POLY_GAP
    row_right = x - POLY_GAP

    # enable switch and its tie below the tracks
    switch_x = row_right / 2
    gates, strips = draw_device(top, SWITCH, switch_x, DEVICE_Y, True)
    for net, strip_x, strip_y in strips:
        vline(top, "Metal2", strip_x, track_y(net), strip_y + 0.1, STUB_WIDTH)
        via(top, strip_x, track_y(net), "Metal2", "Metal3")
        pads[net].append(strip_x)
    _, gate_x, gate_y = gates[0]
    vline(top, "Metal2", gate_x, gate_y - 1.2, gate_y, STUB_WIDTH)
    label(top, "Metal2", "ENI", gate_x, gate_y - 1.0)

    tie_x = switch_x + TIE_OFFSET
    place(top, pcell("ptap1", w=um(1.0), l=um(1.0)), tie_x, DEVICE_Y)
    via(top, tie_x + 0.5, DEVICE_Y + 0.5, "Metal1", "Metal2")
    vline(top, "Metal2", tie_x + 0.5, track_y("VSS"), DEVICE_Y + 0.6, STUB_WIDTH)
    via(top, tie_x + 0.5, track_y("VSS"), "Metal2", "Metal3")
    pads["VSS"].append(tie_x + 0.5)
    label(top, "Metal2", "VSS", tie_x + 0.5, DEVICE_Y + 0.5)

    # decoupling capacitor right of the row
    cap_x = row_right + CAP_GAP
    place(top, pcell("cmim", w=um(CAP_SIDE), l=um(CAP_SIDE)), cap_x, CAP_BOTTOM)

    # top plate on VREF through a TopMetal1 tongue from the left
    vref_x = cap_x - 2.2
    via(top, vref_x, track_y("VREF"), "Metal3", "TopMetal1", 2)
    hline(top, "TopMetal1", track_y("VREF"), vref_x - 0.82, cap_x + 3.0, 1.64)
    pads["VREF"].append(vref_x)

    # bottom plate on VSS through its Metal5 margin
    vss_x = cap_x - 0.35
    via(top, vss_x, track_y("VSS"), "Metal3", "Metal5", 2)
    pads["VSS"].append(vss_x)

    # tracks
    for net, xs in pads.items():
        middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.145, 0.5)
        hline(top, "Metal3", track_y(net), middle - half, middle + half, TRACK_WIDTH)

    # port labels on the stub of the upper string's top and on the plate tongue
    label(top, "Metal2", "VDD", pads["VDD"][0], track_y("VDD") + 0.5)
    label(top, "TopMetal1", "VREF", cap_x + 1.0, track_y("VREF"))
    return top


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    write(draw(), GDS / "divider_ref.gds")


if __name__ == "__main__":
    main()
