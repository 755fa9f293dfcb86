#!/usr/bin/env python3
# ============================================================================
# beta_bias.py  --  layout of the bias reference
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402
from core import (GDS, SPINE_PITCH, draw_rows, draw_tracks, layout, pcell, place, um, via,  # noqa: E402
                  vline, write)

# ============================================================================
# Transistor rows
# ============================================================================
# The core nMOS sit at the bottom with their sources towards the resistor
# on the right. The mirror units above them alternate so that the output
# pair straddles the core diode, with a dummy unit at each end. Two well
# ties flank the diode, because the row is longer than the 20 um that LU.a
# allows from a tie. Start-up and READY devices fill the two rows on top,
# nMOS below pMOS.

#   name      kind     drain    gate     source   w      l      ng
CORE_ROW = [
    ("T1",     "ptap1", "VSS",   "",      "",      1.0,   1.0,   1),
    ("XMND",   "nmos",  "NB",    "ENB",   "VSS",   0.3,   0.13,  1),
    ("XMN1",   "nmos",  "NB",    "NB",    "VSS",   1.0,   1.0,   1),
    ("XMN2",   "nmos",  "PB",    "NB",    "SRC",   4.0,   4.0,   1),
    ("XMNE",   "nmos",  "BOT",   "ENI",   "VSS",   0.3,   0.13,  1),
    ("T2",     "ptap1", "VSS",   "",      "",      1.0,   1.0,   1),
]

MIRROR_ROW = [
    ("T3",     "ntap1", "VDD",   "",      "",      1.0,   1.0,   1),
    ("XMPX1",  "pmos",  "VDD",   "VDD",   "VDD",   2.0,   4.0,   1),
    ("XMPO1",  "pmos",  "IBN",   "PB",    "VDD",   2.0,   4.0,   1),
    ("XMP2",   "pmos",  "NB",    "PB",    "VDD",   2.0,   4.0,   1),
    ("T4",     "ntap1", "VDD",   "",      "",      1.0,   1.0,   1),
    ("XMP1",   "pmos",  "PB",    "PB",    "VDD",   2.0,   4.0,   1),
    ("T5",     "ntap1", "VDD",   "",      "",      1.0,   1.0,   1),
    ("XMPS",   "pmos",  "STARTED", "PB",  "VDD",   2.0,   4.0,   1),
    ("XMPO2",  "pmos",  "IBN",   "PB",    "VDD",   2.0,   4.0,   1),
    ("XMPX2",  "pmos",  "VDD",   "VDD",   "VDD",   2.0,   4.0,   1),
    ("T6",     "ntap1", "VDD",   "",      "",      1.0,   1.0,   1),
]

# Inverter stacks keep their middle nodes apart by name.
READY_NMOS_ROW = [
    ("T7",     "ptap1", "VSS",   "",      "",      1.0,   1.0,   1),
    ("XMNSR",  "nmos",  "STARTED", "ENB", "VSS",   0.15,  0.13,  1),
    ("XENB1",  "nmos",  "ENB",   "ENI",   "ENBM",  0.15,  0.13,  1),
    ("XENB2",  "nmos",  "ENBM",  "ENI",   "VSS",   0.15,  0.13,  1),
    ("XMNRR",  "nmos",  "DONE",  "ENB",   "VSS",   0.15,  0.13,  1),
    ("XMNR1",  "nmos",  "DONE",  "NB",    "RS1",   0.15,  1.0,   1),
    ("XMNR2",  "nmos",  "RS1",   "NB",    "RS2",   0.15,  1.0,   1),
    ("XMNR3",  "nmos",  "RS2",   "NB",    "VSS",   0.15,  1.0,   1),
    ("T8",     "ptap1", "VSS",   "",      "",      1.0,   1.0,   1),
    ("XMSG",   "nmos",  "DONE",  "DONEB", "SR",    0.3,   0.13,  1),
    ("XMSR1",  "nmos",  "SR",    "SLEW",  "VSS",   0.3,   0.13,  1),
    ("XMSR2",  "nmos",  "SR",    "SLEW",  "VSS",   0.3,   0.13,  1),
    ("XMSD",   "nmos",  "SLEW",  "SLEW",  "VSS",   0.3,   0.13,  1),
    ("XMSR3",  "nmos",  "SR",    "SLEW",  "VSS",   0.3,   0.13,  1),
    ("XMSR4",  "nmos",  "SR",    "SLEW",  "VSS",   0.3,   0.13,  1),
    ("XINV11", "nmos",  "DONEB", "DONE",  "INV1M", 0.15,  0.13,  1),
    ("XINV12", "nmos",  "INV1M", "DONE",  "VSS",   0.15,  0.13,  1),
    ("XINV21", "nmos",  "READY", "DONEB", "INV2M", 0.15,  0.13,  1),
    ("XINV22", "nmos",  "INV2M", "DONEB", "VSS",   0.15,  0.13,  1),
    ("T9",     "ptap1", "VSS",   "",      "",      1.0,   1.0,   1),
]

READY_PMOS_ROW = [
    ("T10",    "ntap1", "VDD",   "",      "",      1.0,   1.0,   1),
    ("XMPD",   "pmos",  "PB",    "ENI",   "VDD",   0.3,   0.13,  1),
    ("XENBP",  "pmos",  "ENB",   "ENI",   "VDD",   0.3,   0.5,   1),
    ("XMPK1",  "pmos",  "KICK",  "STARTED", "VDD", 0.15,  10.0,  1),
    ("XMPK2",  "pmos",  "NB",    "ENB",   "KICK",  0.15,  0.5,   1),
    ("XMPR",   "pmos",  "DONE",  "PB",    "VDD",   0.6,   1.2,   1),
    ("XINV1P", "pmos",  "DONEB", "DONE",  "VDD",   0.3,   0.5,   1),
    ("XINV2P", "pmos",  "READY", "DONEB", "VDD",   0.3,   0.5,   1),
    ("T11",    "ntap1", "VDD",   "",      "",      1.0,   1.0,   1),
]

ROWS = [("below", CORE_ROW), ("below", MIRROR_ROW),
        ("below", READY_NMOS_ROW), ("below", READY_PMOS_ROW)]

# PB sets the output current at about 2.5 % per mV, and 0.3 fF from READY
# to PB dipped the drawn cell's current by 2 % as READY rose. PB and NB
# therefore sit between supply spines with a free track on either side in
# every channel, and READY and DONEB take short jumpers beside their
# inverters instead of spines.
SPINES = ["ENI", "ENB", "IBN", "NB", "VSS", "PB", "VDD", "STARTED", "DONE", "SLEW"]
PORTS  = ["VDD", "VSS", "ENI", "IBN", "READY"]
core.ISOLATED_NETS = core.ISOLATED_NETS + ["PB", "NB"]

# ============================================================================
# Capacitors and resistor
# ============================================================================
# The MIM units stand in a row above the transistors. Each plate leaves its
# lower edge on a tongue and meets its own Metal3 bus, which runs left to
# the spine of its net. Units further right take lower buses, so that no
# bus passes under another unit's tongue.

#   name    side   top        bottom
CAPACITORS = [
    ("XCPB",  5.0,   "PB",      "VDD"),
    ("XCST",  6.0,   "STARTED", "VSS"),
    ("XCRD",  18.0,  "SLEW",    "VDD"),
    ("XCR",   13.0,  "DONE",    "VSS"),
]

RESISTOR = ("rppd", {"w": "0.5u", "l": "62.765u", "b": 29})    # 30 strips, both heads below

CAP_GAP      = 2.0      # between plates of neighbouring units
BUS_PITCH    = 1.0
BUS_CLEAR    = 1.5      # above the last channel
TONGUE_DROP  = 1.2      # bus below the plate edge, beyond the via stack
TOP_WIDTH    = 1.64     # TopMetal1 tongue, the rule's minimum width
BOTTOM_WIDTH = 1.0      # Metal5 tongue
PLATE_MARGIN = 0.6      # Metal5 of the PCell beyond its MIM
RESISTOR_GAP = 3.0      # right of the widest row
HEAD_WIDTH   = 0.3
HEAD_RISE    = 1.2      # resistor heads above the highest track they meet


# ============================================================================
# Cell
# ============================================================================

def draw():
    top = layout.create_cell("beta_bias")
    rows_left = len(SPINES) * SPINE_PITCH + 1.0
    tracks = draw_rows(top, ROWS, rows_left, 0.0)
    rows_box = top.dbbox()

    # resistor heads drop to their tracks under the core row
    resistor = pcell(RESISTOR[0], **RESISTOR[1])
    outline = resistor.dbbox()
    heads = sorted((shape.dbbox() for shape in resistor.shapes(layout.layer(8, 0)).each()),
                   key=lambda pad: pad.center().x)
    track_top = max(max(tracks[net]) for net in ("SRC", "BOT"))
    x = rows_box.right + RESISTOR_GAP - outline.left
    y = track_top + HEAD_RISE - heads[0].center().y
    place(top, resistor, x, y)
    for net, head in zip(("SRC", "BOT"), heads):
        center = head.center()
        head_x, head_y = x + center.x, y + center.y
        track_y = min(tracks[net])
        via(top, head_x, head_y, "Metal1", "Metal2")
        vline(top, "Metal2", head_x, track_y, head_y, HEAD_WIDTH)
        via(top, head_x, track_y, "Metal2", "Metal3")
        tracks[net][track_y].append(head_x)

    # capacitor row and its buses
    bus_top = rows_box.top + BUS_CLEAR + BUS_PITCH * (2 * len(CAPACITORS) - 1)
    plate_bottom = bus_top + TONGUE_DROP + PLATE_MARGIN
    cap_x = rows_left
    bus_y = bus_top
    for name, side, top_net, bottom_net in CAPACITORS:
        unit = pcell("cmim", w=um(side), l=um(side))
        place(top, unit, cap_x, plate_bottom)
        plate = {layer: next(unit.shapes(layout.layer(*core.LAYER[layer])).each()).dbbox().moved(cap_x, plate_bottom)
                 for layer in ("TopMetal1", "Metal5")}

        # top plate on the left, bottom plate on the right
        # The TopMetal1 inset of the PCell changes with its size, so the
        # tongue is aligned to the plate as drawn.
        for net, tongue_x, layers, width in (
                (top_net, plate["TopMetal1"].left + TOP_WIDTH / 2, ("Metal3", "TopMetal1"), TOP_WIDTH),
                (bottom_net, plate["Metal5"].right - BOTTOM_WIDTH / 2, ("Metal3", "Metal5"), BOTTOM_WIDTH)):
            edge = plate[layers[1]].bottom
            vline(top, layers[1], tongue_x, bus_y - 0.8, edge + 0.5, width)
            via(top, tongue_x, bus_y, *layers, 2)
            tracks.setdefault(net, {})[bus_y] = [tongue_x]
            bus_y -= BUS_PITCH
        cap_x += side + 2 * PLATE_MARGIN + CAP_GAP

    draw_tracks(top, tracks, SPINES, 0.0, PORTS)
    return top


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    write(draw(), GDS / "beta_bias.gds")


if __name__ == "__main__":
    main()
