#!/usr/bin/env python3
# ============================================================================
# core.py  --  layout of the integrator and comparator core
# ============================================================================

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS  = ROOT / "build/gds"

# ============================================================================
# Devices
# ============================================================================
# Rows run from the bottom, devices from the left. Sources and drains are
# wired in the channel below their row and gates in the channel above it,
# or the other way round where a row is wired "above". The nets of the
# spine lists run on vertical Metal2 spines left of the rows. Any other net
# on several tracks, OUT and STG1 among them, gets a short Metal4 jumper.

#   name    kind     drain   gate    source  w      l      ng
INTEGRATOR_ROWS = [
    ("below",
     [("T1",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("G1A",  "nmos",  "VC2",  "P1S",  "G1M",  1.0,   0.13,  1),
      ("G1B",  "nmos",  "VSS",  "P1S",  "G1M",  1.0,   0.13,  1),
      ("F1B",  "nmos",  "VC1",  "P1S",  "F1M",  1.2,   0.13,  1),
      ("F1A",  "nmos",  "VC",   "P1S",  "F1M",  1.2,   0.13,  1),
      ("R1",   "nmos",  "VC",   "RST",  "NR",   0.5,   0.13,  1),
      ("R2",   "nmos",  "VZ",   "RST",  "NR",   0.5,   0.13,  1),
      ("F2A",  "nmos",  "VC",   "P2S",  "F2M",  1.2,   0.13,  1),
      ("F2B",  "nmos",  "VC2",  "P2S",  "F2M",  1.2,   0.13,  1),
      ("G2B",  "nmos",  "VSS",  "P2S",  "G2M",  1.0,   0.13,  1),
      ("G2A",  "nmos",  "VC1",  "P2S",  "G2M",  1.0,   0.13,  1),
      ("T2",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T3",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("S1N1", "nmos",  "VC1",  "P1A",  "S1M",  6.0,   0.13,  6),
      ("S1N2", "nmos",  "VC",   "P1A",  "S1M",  6.0,   0.13,  6),
      ("S2N2", "nmos",  "VC",   "P2A",  "S2M",  6.0,   0.13,  6),
      ("S2N1", "nmos",  "VC2",  "P2A",  "S2M",  6.0,   0.13,  6),
      ("T4",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T5",   "ntap1", "VDD",  "",     "",     1.0,   1.0,   1),
      ("S1P",  "pmos",  "VC1",  "P1AB", "VC",   16.0,  0.13,  2),
      ("S2P",  "pmos",  "VC2",  "P2AB", "VC",   16.0,  0.13,  2),
      ("T6",   "ntap1", "VDD",  "",     "",     1.0,   1.0,   1)]),
]

# The input pair is drawn as two halves each (A and B), crossed over the rows
# below and above the load, so that STG1 meets the load in two channels.
#   name    kind     drain   gate    source  w      l      ng
COMPARATOR_ROWS = [
    ("below",
     [("T1",   "ntap1", "VDD",  "",     "",     1.0,   1.0,   1),
      ("MP1",  "pmos",  "VC",   "P1CB", "INP",  0.6,   0.5,   1),
      ("MP3",  "pmos",  "VREF", "P2CB", "INP",  0.6,   0.5,   1),
      ("MP4",  "pmos",  "VC",   "P2CB", "INN",  0.6,   0.5,   1),
      ("MP2",  "pmos",  "VREF", "P1CB", "INN",  0.6,   0.5,   1),
      ("ME2",  "pmos",  "ENIB", "ENI",  "VDD",  0.6,   0.13,  1),
      ("T2",   "ntap1", "VDD",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T3",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("MN1",  "nmos",  "VC",   "P1C",  "INP",  0.3,   0.5,   1),
      ("MN3",  "nmos",  "VREF", "P2C",  "INP",  0.3,   0.5,   1),
      ("MN4",  "nmos",  "VC",   "P2C",  "INN",  0.3,   0.5,   1),
      ("MN2",  "nmos",  "VREF", "P1C",  "INN",  0.3,   0.5,   1),
      ("ME1",  "nmos",  "ENIB", "ENI",  "VSS",  0.3,   0.13,  1),
      ("T4",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T5",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("MT1",  "nmos",  "TAIL", "IBN",  "VSS",  1.0,   2.0,   1),
      ("MT2",  "nmos",  "TAIL", "IBN",  "VSS",  1.0,   2.0,   1),
      ("MT3",  "nmos",  "TAIL", "IBN",  "VSS",  1.0,   2.0,   1),
      ("MD1",  "nmos",  "IBN",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MT4",  "nmos",  "TAIL", "IBN",  "VSS",  1.0,   2.0,   1),
      ("MT5",  "nmos",  "TAIL", "IBN",  "VSS",  1.0,   2.0,   1),
      ("MT6",  "nmos",  "TAIL", "IBN",  "VSS",  1.0,   2.0,   1),
      ("ME3",  "nmos",  "IBN",  "ENIB", "VSS",  0.3,   0.13,  1),
      ("T6",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
    ("above",
     [("T7",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("MI2B", "nmos",  "STG1", "INP",  "TAIL", 2.0,   1.5,   1),
      ("MI1B", "nmos",  "MIR",  "INN",  "TAIL", 2.0,   1.5,   1),
      ("T8",   "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T9",   "ntap1", "VDD",  "",     "",     1.0,   1.0,   1),
      ("ME4",  "pmos",  "STG1", "ENI",  "VDD",  0.3,   0.13,  1),
      ("MO1",  "pmos",  "OUT",  "STG1", "VDD",  0.5,   0.5,   1),
      ("ML2",  "pmos",  "STG1", "MIR",  "VDD",  0.5,   0.5,   1),
      ("MO2",  "pmos",  "OUT",  "STG1", "VDD",  0.5,   0.5,   1),
      ("ML1",  "pmos",  "MIR",  "MIR",  "VDD",  0.5,   0.5,   1),
      ("T10",  "ntap1", "VDD",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T11",  "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("MI1A", "nmos",  "MIR",  "INN",  "TAIL", 2.0,   1.5,   1),
      ("MI2A", "nmos",  "STG1", "INP",  "TAIL", 2.0,   1.5,   1),
      ("T12",  "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
    ("below",
     [("T13",  "ptap1", "VSS",  "",     "",     1.0,   1.0,   1),
      ("MS1",  "nmos",  "OUT",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MS2",  "nmos",  "OUT",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MS3",  "nmos",  "OUT",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MD2",  "nmos",  "IBN",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MS4",  "nmos",  "OUT",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MS5",  "nmos",  "OUT",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("MS6",  "nmos",  "OUT",  "IBN",  "VSS",  1.0,   2.0,   1),
      ("ME5",  "nmos",  "OUT",  "ENIB", "VSS",  0.3,   0.13,  1),
      ("T14",  "ptap1", "VSS",  "",     "",     1.0,   1.0,   1)]),
]

# Spines from the left, where an empty name leaves a slot free. VC1 and VC2
# both have VC on one side and a free slot on the other.
INTEGRATOR_SPINES = ["VSS", "", "VC1", "VC", "VC2", "", "VDD", "VZ", "RST",
                     "P1A", "P1AB", "P1S", "P2A", "P2AB", "P2S"]
COMPARATOR_SPINES = ["VC", "VREF", "P1C", "P1CB", "P2C", "P2CB", "INP", "INN",
                     "ENI", "IBN", "VSS", "VDD"]
COMPARATOR_LABELS = COMPARATOR_SPINES + ["OUT", "STG1"]

# Tracks in a channel from the bottom. The fast nodes of the first and
# second stage and the plates of CA get an empty track on either side.
TRACK_ORDER   = ["VSS", "VDD", "VC1", "VC", "VC2", "STG1", "ENI", "MIR", "IBN", "OUT"]
ISOLATED_NETS = ["STG1", "OUT", "VC1", "VC2"]

# ============================================================================
# Capacitor array
# ============================================================================
# Units by column and row. CB sits at the corners, and the two halves of CA
# (top plate first) cross in the middle.

#   name    column  row  top    bottom
CAPACITORS = [
    ("XCB2",  0,      0,   "VC",  "VSS"),
    ("XCA3",  1,      0,   "VC2", "VC1"),
    ("XCA1",  2,      0,   "VC1", "VC2"),
    ("XCB3",  3,      0,   "VC",  "VSS"),
    ("XCB0",  0,      1,   "VC",  "VSS"),
    ("XCA0",  1,      1,   "VC1", "VC2"),
    ("XCA2",  2,      1,   "VC2", "VC1"),
    ("XCB1",  3,      1,   "VC",  "VSS"),
]

UNIT          = 28.87   # MIM side, 1.25 pF
PLATE_MARGIN  = 0.60    # Metal5 beyond the MIM
UNIT_GAP      = 2.00    # between bottom plates
CHANNEL       = 6.00    # between the rows of units
RING_GAP      = 2.00
RING_WIDTH    = 3.00
TONGUE_WIDTH  = 2.00
TOP_PAD       = 1.64    # TopMetal1 of a via stack

# Buses in the channel, from its lower edge
BUS = {"SHIELD_LOW": 1.2, "VC1": 2.4, "VC2": 3.6, "SHIELD_HIGH": 4.8}
BUS_WIDTH = 0.6

# Tongue offsets from the left edge of a unit, by row and plate
TONGUE = {(1, "top"): 4.0, (0, "bottom"): 11.0, (1, "bottom"): 18.0, (0, "top"): 25.0}

# ============================================================================
# Pitches
# ============================================================================

DEVICE_GAP    = 0.80    # between device outlines in a row
TRACK_PITCH   = 0.50
TRACK_WIDTH   = 0.24
STUB_WIDTH    = 0.20
SPINE_PITCH   = 0.70
SPINE_WIDTH   = 0.30
GATE_LIFT     = 0.37    # gate contact above the active edge
POLY_BAR      = (0.22, 0.52)
PAD_HEIGHT    = 0.15    # source and drain vias above the active edge
NARROW        = 0.3     # narrower single fingers are drawn as dog-bones
WELL_MARGIN   = 1.50    # row well beyond its devices

LAYER = {
    "GatPoly":   (5, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
}
LABEL = {"Metal2": (10, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
pcells = {}


# ============================================================================
# Drawing helpers
# ============================================================================

def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            sys.exit(f"core.py: PCell {name} {params} was not drawn")
        pcells[key] = cell
    return pcells[key]


def place(top, cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(top, layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vline(top, layer, x, y1, y2, width):
    box(top, layer, x - width / 2, y1, x + width / 2, y2)


def hline(top, layer, y, x1, x2, width):
    box(top, layer, x1, y - width / 2, x2, y + width / 2)


def via(top, x, y, bottom, upper, count=1):
    place(top, pcell("via_stack", b_layer=bottom, t_layer=upper,
                     vn_columns=count, vn_rows=count), x, y)


def label(top, layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(pya.DText(text, x, y))


def um(value):
    return f"{value:g}u"


# ============================================================================
# Transistor rows
# ============================================================================

def device_cell(device):
    name, kind, drain, gate, source, w, l, ng = device
    if kind in ("ptap1", "ntap1"):
        return pcell(kind, w=um(w), l=um(l))
    return pcell(kind, w=um(w), l=um(l), ng=ng)


def draw_device(top, device, x, y, flipped):
    """Places one device with its active corner at (x, y); returns the stubs
    that leave it downwards and those that leave it upwards. A flipped device
    has its gate contact below and its sources and drains wired above."""
    name, kind, drain, gate, source, w, l, ng = device
    if kind in ("nmos", "pmos") and w < NARROW and ng == 1:
        return draw_narrow(top, device, x, y, flipped)
    place(top, device_cell(device), x, y)
    if kind in ("ptap1", "ntap1"):
        via(top, x + w / 2, y + w / 2, "Metal1", "Metal2")
        tie = [(drain, x + w / 2, y + w / 2)]
        return ([], tie) if flipped else (tie, [])

    finger = w / ng
    pitch  = l + 0.38
    side   = -1 if flipped else 1

    # sources and drains
    pad_y = y + finger - PAD_HEIGHT if flipped else y + PAD_HEIGHT
    strips = []
    for strip in range(ng + 1):
        strip_x = x + 0.15 + strip * pitch
        net = drain if strip % 2 == 0 else source
        via(top, strip_x, pad_y, "Metal1", "Metal2")
        box(top, "Metal1", strip_x - 0.145, pad_y - 0.105 * side, strip_x + 0.145, pad_y + 0.245 * -side)
        strips.append((net, strip_x, pad_y))

    # gate contact beyond the fingers
    edge = y if flipped else y + finger
    gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
    for gate_x in gates:
        box(top, "GatPoly", gate_x - l / 2, edge, gate_x + l / 2, edge + (POLY_BAR[0] + 0.01) * side)
    box(top, "GatPoly", gates[0] - max(l, 0.3) / 2, edge + POLY_BAR[0] * side,
        gates[-1] + max(l, 0.3) / 2, edge + POLY_BAR[1] * side)
    gate_x = (gates[0] + gates[-1]) / 2
    gate_y = edge + GATE_LIFT * side
    via(top, gate_x, gate_y, "GatPoly", "Metal2")
    box(top, "Metal1", gate_x - 0.145, gate_y - 0.105 * side, gate_x + 0.145, gate_y + 0.25 * side)
    contact = [(gate, gate_x, gate_y)]
    return (contact, strips) if flipped else (strips, contact)


# Below 0.3 um the kit's PCell draws a dog-bone, with square contact heads
# wider than the channel, so a narrow device takes its contacts from the
# heads and its gate beyond them.
def draw_narrow(top, device, x, y, flipped):
    name, kind, drain, gate, source, w, l, ng = device
    place(top, device_cell(device), x, y)
    side = -1 if flipped else 1

    # contacts in the heads
    pad_y = y + PAD_HEIGHT
    strips = []
    for net, strip_x in ((drain, x + 0.15), (source, x + l + 0.59)):
        via(top, strip_x, pad_y, "Metal1", "Metal2")
        box(top, "Metal1", strip_x - 0.145, pad_y - 0.105 * side, strip_x + 0.145, pad_y - 0.245 * side)
        strips.append((net, strip_x, pad_y))

    # gate neck beyond the heads, then the usual bar
    edge = y if flipped else y + 0.3
    gate_x = x + 0.37 + l / 2
    box(top, "GatPoly", gate_x - l / 2, edge - 0.1 * side, gate_x + l / 2, edge + (POLY_BAR[0] + 0.01) * side)
    box(top, "GatPoly", gate_x - max(l, 0.3) / 2, edge + POLY_BAR[0] * side,
        gate_x + max(l, 0.3) / 2, edge + POLY_BAR[1] * side)
    gate_y = edge + GATE_LIFT * side
    via(top, gate_x, gate_y, "GatPoly", "Metal2")
    box(top, "Metal1", gate_x - 0.145, gate_y - 0.105 * side, gate_x + 0.145, gate_y + 0.25 * side)
    contact = [(gate, gate_x, gate_y)]
    return (contact, strips) if flipped else (strips, contact)


def track_rank(net):
    return (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)), net


def stack_tracks(y, rising, falling):
    """Stacks the tracks of one channel from y: first the nets that rise from
    the row below, then those that fall from the row above. The first
    isolated net in both shares one track at the seam."""
    shared = [net for net in ISOLATED_NETS if net in rising and net in falling][:1]
    lower  = sorted(rising - set(shared), key=track_rank)
    upper  = sorted(falling - set(shared), key=track_rank)
    rise, fall = {}, {}
    for net, parts in ([(net, (rise,)) for net in lower] + [(net, (rise, fall)) for net in shared] +
                       [(net, (fall,)) for net in upper]):
        if net in ISOLATED_NETS:
            y += TRACK_PITCH
        for part in parts:
            part[net] = y
        y += TRACK_PITCH * (2 if net in ISOLATED_NETS else 1)
    return rise, fall, y


def draw_rows(top, rows, x0, y0):
    """Draws the rows and their channels; returns the tracks by net."""
    placed = []
    for wiring, row in rows:
        x, entries = x0, []
        for device in row:
            outline = device_cell(device).dbbox()
            entries.append((device, x - outline.left))
            x += outline.width() + DEVICE_GAP
        placed.append((wiring == "above", entries))

    tracks = {}
    y = y0
    rising = []
    for index in range(len(placed) + 1):
        flipped, entries = placed[index] if index < len(placed) else (False, [])

        # channel: stubs rising from the row below and falling from this one
        falling_nets = set()
        for device, _ in entries:
            falling_nets |= {device[3]} if flipped else {device[2], device[4]}
        falling_nets.discard("")
        rise, fall, y = stack_tracks(y + (0.9 if index else 0.4),
                                     {net for net, _, _ in rising}, falling_nets)
        connections = [(net, x, pin_y, rise[net]) for net, x, pin_y in rising]
        base = y - TRACK_PITCH + (1.0 if flipped else 0.4)
        rising = []
        for device, x in entries:
            falling, up = draw_device(top, device, x, base, flipped)
            connections += [(net, x, pin_y, fall[net]) for net, x, pin_y in falling]
            rising += up
        add_tracks(top, tracks, connections)
        if not entries:
            break

        # one well over every pMOS of the row
        # The well reaches well past the ties, so that the buried layer that
        # the rule deck derives from a wide well covers their own nBuLay.
        wells = [(device, x) for device, x in entries if device[1] in ("pmos", "ntap1")]
        if wells:
            outline = pya.DBox()
            for device, x in wells:
                outline += device_cell(device).dbbox().moved(x, base)
            outline = outline.enlarged(WELL_MARGIN, WELL_MARGIN)
            box(top, "NWell", outline.left, outline.bottom, outline.right, outline.top)
        y = base + max(device[5] / device[7] for device, _ in entries)
    return tracks


def add_tracks(top, tracks, connections):
    """Draws the stubs of one channel; collects the stubs on each track."""
    for net, x, pin_y, track_y in connections:
        vline(top, "Metal2", x, pin_y, track_y, STUB_WIDTH)
        via(top, x, track_y, "Metal2", "Metal3")
        tracks.setdefault(net, {}).setdefault(track_y, []).append(x)


def spine_positions(spines, x0):
    return {net: x0 + index * SPINE_PITCH for index, net in enumerate(spines) if net}


def draw_tracks(top, tracks, spines, x0, labels):
    """Draws the tracks, joined on a Metal2 spine at the left or on a Metal4
    jumper among their own stubs."""
    spine_x = spine_positions(spines, x0)
    jumpers = []
    for net, spans in sorted(tracks.items()):
        heights = sorted(spans)
        low, high = heights[0], max(heights[-1], heights[0] + 0.5)
        if net in spine_x:
            x, layer, via_layers = spine_x[net], "Metal2", ("Metal2", "Metal3")
        elif len(spans) > 1:
            stubs = sorted(x for pads in spans.values() for x in pads)
            x, layer, via_layers = stubs[len(stubs) // 2], "Metal4", ("Metal3", "Metal4")
            while any(abs(x - other) < 1.0 and low <= top_y and high >= bottom_y
                      for other, bottom_y, top_y in jumpers):
                x += 1.0
            jumpers.append((x, low, high))
        else:
            x = None

        for track_y, pads in spans.items():
            pads = sorted(pads)
            left, right = pads[0], pads[-1]

            # close pads of one net would leave a notch in Metal2
            for first, second in zip(pads, pads[1:]):
                if second - first < 0.6:
                    hline(top, "Metal2", track_y, first, second, 0.2)
            if x is not None:
                left, right = min(left, x), max(right, x)
                via(top, x, track_y, *via_layers)
            middle, half = (left + right) / 2, max((right - left) / 2 + 0.145, 0.3)
            hline(top, "Metal3", track_y, middle - half, middle + half, TRACK_WIDTH)

        if x is not None:
            vline(top, layer, x, low - 0.1, high + 0.1, SPINE_WIDTH)
        if net in labels:
            if x is None:
                sys.exit(f"core.py: net {net} has no spine or jumper to carry its label")
            label(top, layer, net, x, high)


# ============================================================================
# Rotating integrator
# ============================================================================

def draw_capacitors(top):
    """Draws the array with its rings; returns the buses and the ring box."""
    plate = UNIT + 2 * PLATE_MARGIN
    step_x = plate + UNIT_GAP
    step_y = plate + CHANNEL
    channel_low = plate - PLATE_MARGIN
    unit = pcell("cmim", w=um(UNIT), l=um(UNIT))

    # ring: VC on TopMetal1 over VSS on Metal5
    inner = pya.DBox(-PLATE_MARGIN - RING_GAP, -PLATE_MARGIN - RING_GAP,
                     3 * step_x + plate - PLATE_MARGIN + RING_GAP,
                     step_y + plate - PLATE_MARGIN + RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    for layer in ("Metal5", "TopMetal1"):
        box(top, layer, outer.left, outer.bottom, inner.left, outer.top)
        box(top, layer, inner.right, outer.bottom, outer.right, outer.top)
        box(top, layer, outer.left, outer.bottom, outer.right, inner.bottom)
        box(top, layer, outer.left, inner.top, outer.right, outer.top)

    bus_y = {net: channel_low + height for net, height in BUS.items()}
    for name, column, row, top_net, bottom_net in CAPACITORS:
        x, y = column * step_x, row * step_y
        place(top, unit, x, y)
        if top_net == "VC":
            # corner unit: both plates reach the ring on their two outer sides
            left = inner.left if column == 0 else x - PLATE_MARGIN
            right = inner.right if column == 3 else x + UNIT + PLATE_MARGIN
            bottom = inner.bottom if row == 0 else y - PLATE_MARGIN
            upper = inner.top if row == 1 else y + UNIT + PLATE_MARGIN
            box(top, "Metal5", left, bottom, right, upper)
            box(top, "TopMetal1", left, bottom, right, upper)
            continue

        # inner unit: one tongue from each plate to its bus in the channel
        for plate_name, net in (("top", top_net), ("bottom", bottom_net)):
            tongue_x = x + TONGUE[(row, plate_name)]
            edge = y + UNIT if row == 0 else y
            if plate_name == "top":
                reach = bus_y[net] + (TOP_PAD / 2 if row == 0 else -TOP_PAD / 2)
                vline(top, "TopMetal1", tongue_x, edge, reach, TONGUE_WIDTH)
                via(top, tongue_x, bus_y[net], "Metal3", "TopMetal1", 2)
            else:
                reach = bus_y[net] + (BUS_WIDTH if row == 0 else -BUS_WIDTH)
                vline(top, "Metal5", tongue_x, edge, reach, TONGUE_WIDTH)
                via(top, tongue_x, bus_y[net], "Metal3", "Metal5", 2)

    # shields reach the Metal5 ring at both sides
    ring_left = (outer.left + inner.left) / 2
    ring_right = (outer.right + inner.right) / 2
    for net in ("SHIELD_LOW", "SHIELD_HIGH"):
        via(top, ring_left, bus_y[net], "Metal3", "Metal5", 2)
        via(top, ring_right, bus_y[net], "Metal3", "Metal5", 2)
    buses = {
        "VC1": [(bus_y["VC1"], step_x + TONGUE[(1, "top")] - 1.0)],
        "VC2": [(bus_y["VC2"], step_x + TONGUE[(1, "top")] - 1.0)],
        "VSS": [(bus_y["SHIELD_LOW"], ring_left), (bus_y["SHIELD_HIGH"], ring_left)],
    }
    return buses, outer


def draw_integrator():
    top = layout.create_cell("rotating_integrator")
    buses, ring = draw_capacitors(top)

    # switch rows right of the spines, above the buses
    spine_left = ring.right + 1.5
    rows_left = spine_left + len(INTEGRATOR_SPINES) * SPINE_PITCH + 1.0
    rows_bottom = max(y for spans in buses.values() for y, _ in spans) + 1.0
    tracks = draw_rows(top, INTEGRATOR_ROWS, rows_left, rows_bottom)

    # array buses join the spines from the left
    spine_x = spine_positions(INTEGRATOR_SPINES, spine_left)
    for net, spans in buses.items():
        for y, left in spans:
            hline(top, "Metal3", y, left, spine_x[net] + 0.35, BUS_WIDTH)
            tracks[net][y] = [spine_x[net]]

    # VC leaves the ring on TopMetal1 above the switch rows
    strap_y = max(y for spans in tracks.values() for y in spans) + 2.5
    right = top.dbbox().right + 1.0
    hline(top, "TopMetal1", strap_y, ring.right - RING_WIDTH, right, RING_WIDTH)
    via(top, spine_x["VC"], strap_y, "Metal3", "TopMetal1", 2)
    tracks["VC"][strap_y] = [spine_x["VC"]]

    labels = [net for net in INTEGRATOR_SPINES if net]
    draw_tracks(top, tracks, INTEGRATOR_SPINES, spine_left, labels)
    return top, strap_y


# ============================================================================
# Chopped comparator
# ============================================================================

def draw_comparator():
    top = layout.create_cell("chopped_comparator")
    rows_left = len(COMPARATOR_SPINES) * SPINE_PITCH + 1.0
    tracks = draw_rows(top, COMPARATOR_ROWS, rows_left, 0.0)
    draw_tracks(top, tracks, COMPARATOR_SPINES, 0.0, COMPARATOR_LABELS)
    return top


# ============================================================================
# Output
# ============================================================================

def write(cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    print(f"{Path(sys.argv[0]).name}: {path.relative_to(ROOT)}  {cell.name}  "
          f"{cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    integrator, strap_y = draw_integrator()
    comparator = draw_comparator()

    # The comparator is mirrored, so that its VC spine at the bottom of the
    # chopper rows faces the end of the VC strap.
    core = layout.create_cell("core")
    place(core, integrator, 0.0, 0.0)
    offset = integrator.dbbox().right - comparator.dbbox().left + 2.0
    mirror = pya.DTrans(pya.DTrans.M0, pya.DVector(offset, strap_y + RING_WIDTH / 2))
    core.insert(pya.DCellInstArray(comparator.cell_index(), mirror))

    write(integrator, GDS / "rotating_integrator.gds")
    write(comparator, GDS / "chopped_comparator.gds")
    write(core, GDS / "core.gds")


if __name__ == "__main__":
    main()
