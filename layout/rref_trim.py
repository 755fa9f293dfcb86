#!/usr/bin/env python3
# ============================================================================
# rref_trim.py  --  layout of the segmented reference resistor
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core import (GDS, SPINE_PITCH, TRACK_WIDTH, WELL_MARGIN, add_tracks, box, device_cell,  # noqa: E402
                  draw_device, draw_rows, draw_tracks, hline, label, layout, pcell, place,
                  pya, via, vline, write)

# ============================================================================
# Resistor array
# ============================================================================
# One row of strips of one width. Each thermometer segment is two 8-strip
# halves (A and B) at mirrored places about the binary segments in the
# middle, the fixed rppd fills both sides with one rhigh strip beyond each
# half, and the reset load is split between both ends, inside the dummies,
# so that the row's middle stays within 0.2 um of the binary segments'.

HALF  = ("rppd",  {"w": "1u", "l": "30.08u",  "b": 7})    # 8 units
FOUR  = ("rppd",  {"w": "1u", "l": "30.205u", "b": 3})
TWO   = ("rppd",  {"w": "1u", "l": "30.45u",  "b": 1})
UNIT  = ("rppd",  {"w": "1u", "l": "30.95u",  "b": 0})
FIXED = ("rppd",  {"w": "1u", "l": "29.715u", "b": 5})
HIGH  = ("rhigh", {"w": "1u", "l": "30.44u",  "b": 0})
WIDE  = ("rppd",  {"w": "2u", "l": "30.765u", "b": 0})    # half a unit

# Heads are named left then right, or bottom then top for a single strip.
#   name     section  first    second
ARRAY = [
    ("XRD0",   UNIT,    "VSS",   "VSS"),
    ("XRZ0",   FOUR,    "VZ",    "Z0"),
    ("XRZH",   WIDE,    "Z0",    "Z1"),
    ("XRZ1",   WIDE,    "Z2",    "Z1"),
    ("XRZ2",   WIDE,    "Z2",    "Z3"),
    ("XRH0",   HIGH,    "P10",   "P11"),
    ("XRF9",   FIXED,   "P10",   "P9"),
    ("XRF8",   FIXED,   "P9",    "P8"),
    ("XRF7",   FIXED,   "P8",    "P7"),
    ("XRF6",   FIXED,   "P7",    "P6"),
    ("XRF5",   FIXED,   "P6",    "P5"),
    ("XRF4",   FIXED,   "P5",    "P4"),
    ("XRF3",   FIXED,   "P4",    "P3"),
    ("XRF2",   FIXED,   "P3",    "P2"),
    ("XRF1",   FIXED,   "P2",    "P1"),
    ("XRF0",   FIXED,   "P1",    "N11"),
    ("XRT7A",  HALF,    "M7",    "N6"),
    ("XRT6A",  HALF,    "M6",    "N5"),
    ("XRT5A",  HALF,    "M5",    "N4"),
    ("XRT4A",  HALF,    "M4",    "N3"),
    ("XRT3A",  HALF,    "M3",    "N2"),
    ("XRT2A",  HALF,    "M2",    "N1"),
    ("XRT1A",  HALF,    "M1",    "N0"),
    ("XRB2",   FOUR,    "N9",    "N10"),
    ("XRB3",   HALF,    "N10",   "N11"),
    ("XRB0",   UNIT,    "N7",    "N8"),
    ("XRB1",   TWO,     "N8",    "N9"),
    ("XRT1B",  HALF,    "M1",    "N1"),
    ("XRT2B",  HALF,    "M2",    "N2"),
    ("XRT3B",  HALF,    "M3",    "N3"),
    ("XRT4B",  HALF,    "M4",    "N4"),
    ("XRT5B",  HALF,    "M5",    "N5"),
    ("XRT6B",  HALF,    "M6",    "N6"),
    ("XRT7B",  HALF,    "M7",    "N7"),
    ("XRF19",  FIXED,   "VC",    "P21"),
    ("XRF18",  FIXED,   "P21",   "P20"),
    ("XRF17",  FIXED,   "P20",   "P19"),
    ("XRF16",  FIXED,   "P19",   "P18"),
    ("XRF15",  FIXED,   "P18",   "P17"),
    ("XRF14",  FIXED,   "P17",   "P16"),
    ("XRF13",  FIXED,   "P16",   "P15"),
    ("XRF12",  FIXED,   "P15",   "P14"),
    ("XRF11",  FIXED,   "P14",   "P13"),
    ("XRF10",  FIXED,   "P13",   "P12"),
    ("XRH1",   HIGH,    "P12",   "P11"),
    ("XRZ3",   WIDE,    "Z4",    "Z3"),
    ("XRZ4",   WIDE,    "Z4",    "Z5"),
    ("XRZ5",   WIDE,    "Z6",    "Z5"),
    ("XRZ6",   WIDE,    "Z6",    "Z7"),
    ("XRZ7",   WIDE,    "VSS",   "Z7"),
    ("XRD1",   UNIT,    "VSS",   "VSS"),
]

# Neighbouring sections keep their implant and block layers apart, and the
# rhigh strips, whose pSD and nSD must be equal, keep a wider gap.
POLY_GAP  = 0.90
HIGH_GAP  = 1.50

# ============================================================================
# Switches
# ============================================================================
# One row under the array, right of the decoder. Each shorting pMOS has a
# well of its own on its segment's top node.

#   name    kind    drain   gate   source  w     l     ng   well
SWITCHES = [
    ("XMEN", "pmos", "VDD",  "ENB", "N0",  12.0, 0.13, 3,  "VDD"),
    ("XMS1", "pmos", "N0",   "D1",  "N1",  12.0, 0.13, 3,  "N0"),
    ("XMS2", "pmos", "N1",   "D2",  "N2",  12.0, 0.13, 3,  "N1"),
    ("XMS3", "pmos", "N2",   "D3",  "N3",  12.0, 0.13, 3,  "N2"),
    ("XMS4", "pmos", "N3",   "D4",  "N4",  12.0, 0.13, 3,  "N3"),
    ("XMS5", "pmos", "N4",   "D5",  "N5",  12.0, 0.13, 3,  "N4"),
    ("XMS6", "pmos", "N5",   "D6",  "N6",  12.0, 0.13, 3,  "N5"),
    ("XMS7", "pmos", "N6",   "D7",  "N7",  12.0, 0.13, 3,  "N6"),
    ("XMB0", "pmos", "N7",   "T0",  "N8",  12.0, 0.13, 3,  "N7"),
    ("XMB1", "pmos", "N8",   "T1",  "N9",  12.0, 0.13, 3,  "N8"),
    ("XMB2", "pmos", "N9",   "T2",  "N10", 12.0, 0.13, 3,  "N9"),
    ("XMB3", "pmos", "N10",  "T3",  "N11", 12.0, 0.13, 3,  "N10"),
]

#   name    kind    drain   gate   source  w     l     ng
RESET_SWITCHES = [
    ("XMZ1", "nmos", "Z1",   "DN1", "Z2",  4.0,  0.13, 1),
    ("XMZ2", "nmos", "Z2",   "DN2", "Z3",  4.0,  0.13, 1),
    ("XMZ3", "nmos", "Z3",   "DN3", "Z4",  4.0,  0.13, 1),
    ("XMZ4", "nmos", "Z4",   "DN4", "Z5",  4.0,  0.13, 1),
    ("XMZ5", "nmos", "Z5",   "DN5", "Z6",  4.0,  0.13, 1),
    ("XMZ6", "nmos", "Z6",   "DN6", "Z7",  4.0,  0.13, 1),
    ("XMZ7", "nmos", "Z7",   "DN7", "VSS", 4.0,  0.13, 1),
]

SWITCH_GAP = 0.80       # tie to device
WELL_GAP   = 2.50       # between the wells of two switches
TIE        = 1.0        # tap side

# ============================================================================
# Decoder
# ============================================================================
# The gates of the schematic, flattened into an nMOS row and a pMOS row.

#   cell     pmos (name, drain, gate, source, w)               nmos
GATE_DEVICES = {
    "inv":   ([("P",  "Y",  "A", "VDD", 0.3)],
              [("N",  "Y",  "A", "VSS", 0.3)]),
    "nor2":  ([("P1", "N1", "A", "VDD", 0.6), ("P2", "Y",  "B", "N1",  0.6)],
              [("N1", "Y",  "A", "VSS", 0.3), ("N2", "Y",  "B", "VSS", 0.3)]),
    "nor3":  ([("P1", "N1", "A", "VDD", 0.9), ("P2", "N2", "B", "N1",  0.9),
               ("P3", "Y",  "C", "N2",  0.9)],
              [("N1", "Y",  "A", "VSS", 0.3), ("N2", "Y",  "B", "VSS", 0.3),
               ("N3", "Y",  "C", "VSS", 0.3)]),
    "nand2": ([("P1", "Y",  "A", "VDD", 0.3), ("P2", "Y",  "B", "VDD", 0.3)],
              [("N1", "Y",  "A", "N1",  0.3), ("N2", "N1", "B", "VSS", 0.3)]),
    "nand3": ([("P1", "Y",  "A", "VDD", 0.3), ("P2", "Y",  "B", "VDD", 0.3),
               ("P3", "Y",  "C", "VDD", 0.3)],
              [("N1", "Y",  "A", "N1",  0.45), ("N2", "N1", "B", "N2",  0.45),
               ("N3", "N2", "C", "VSS", 0.45)]),
    "aoi21": ([("P1", "N1", "A", "VDD", 0.6), ("P2", "N1", "B", "VDD", 0.6),
               ("P3", "Y",  "C", "N1",  0.6)],
              [("N1", "Y",  "A", "N2",  0.3), ("N2", "N2", "B", "VSS", 0.3),
               ("N3", "Y",  "C", "VSS", 0.3)]),
    "oai21": ([("P1", "N1", "A", "VDD", 0.6), ("P2", "Y",  "B", "N1",  0.6),
               ("P3", "Y",  "C", "VDD", 0.3)],
              [("N1", "Y",  "A", "N2",  0.3), ("N2", "Y",  "B", "N2",  0.3),
               ("N3", "N2", "C", "VSS", 0.3)]),
}

#   name       cell     inputs                output
DECODER = [
    ("XINV_EN", "inv",   ["ENI"],              "ENB"),
    ("XDG1",    "nor3",  ["T4", "T5", "T6"],   "DN1"),
    ("XDB1",    "inv",   ["DN1"],              "D1"),
    ("XDG2",    "nor2",  ["T5", "T6"],         "DN2"),
    ("XDB2",    "inv",   ["DN2"],              "D2"),
    ("XDG3",    "aoi21", ["T5", "T4", "T6"],   "DN3"),
    ("XDB3",    "inv",   ["DN3"],              "D3"),
    ("XDI4",    "inv",   ["T6"],               "DN4"),
    ("XDB4",    "inv",   ["DN4"],              "D4"),
    ("XDG5",    "oai21", ["T4", "T5", "T6"],   "DN5"),
    ("XDB5",    "inv",   ["DN5"],              "D5"),
    ("XDG6",    "nand2", ["T5", "T6"],         "DN6"),
    ("XDB6",    "inv",   ["DN6"],              "D6"),
    ("XDG7",    "nand3", ["T4", "T5", "T6"],   "DN7"),
    ("XDB7",    "inv",   ["DN7"],              "D7"),
]

TIE_EVERY = 8           # devices between row ties, well inside LU.a and LU.b

# ============================================================================
# Wiring
# ============================================================================

DECODER_SPINES = ["VSS", "VDD", "ENI", "T4", "T5", "T6", "ENB", "D1", "D2", "D3", "D4",
                  "D5", "D6", "D7", "DN1", "DN2", "DN3", "DN4", "DN5", "DN6", "DN7"]
DECODER_PORTS  = ["VSS", "VDD", "ENI", "T4", "T5", "T6"]
PORT_SPINES    = ["VC", "VZ"]
GATE_PORTS     = ["T0", "T1", "T2", "T3"]

ARRAY_TRACKS = ["VDD", "N0", "N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "N9", "N10",
                "N11", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "P11", "VC", "VZ",
                "Z1", "Z2", "Z3", "Z4", "Z5", "Z6", "Z7", "VSS"]
TRACK_PITCH    = 0.50
STUB_WIDTH     = 0.20
LANDING        = 0.50   # length of a 0.29 um via pad, 0.145 um2
CHANNEL_GAP    = 1.20   # from a row or the array to its first track
GATE_CLEARANCE = 1.00   # switch row bottom to the highest gate line


# ============================================================================
# Drawing
# ============================================================================

def decoder_rows():
    pmos, nmos = [], []
    for name, cell, inputs, output in DECODER:
        pins = dict(zip("ABC", inputs), Y=output, VDD="VDD", VSS="VSS")
        for devices, kind, row in ((GATE_DEVICES[cell][0], "pmos", pmos),
                                   (GATE_DEVICES[cell][1], "nmos", nmos)):
            for device, drain, gate, source, w in devices:
                nets = [pins.get(net, f"{name}_{net}") for net in (drain, gate, source)]
                row.append((f"{name}_{device}", kind, *nets, w, 0.13, 1))

    rows = []
    for devices, tie, net in ((nmos, "ptap1", "VSS"), (pmos, "ntap1", "VDD")):
        row = []
        for start in range(0, len(devices), TIE_EVERY):
            row.append((f"T{len(row)}", tie, net, "", "", TIE, TIE, 1))
            row += devices[start:start + TIE_EVERY]
        row.append((f"T{len(row)}", tie, net, "", "", TIE, TIE, 1))
        rows.append(("below", row))
    return rows


def heads(cell):
    """Metal1 heads of a resistor PCell: left then right, or bottom then top."""
    index = layout.layer(8, 0)
    pads = [shape.dbbox() for shape in cell.shapes(index).each()]
    return sorted(pads, key=lambda pad: (pad.center().y > 1.0, pad.center().x))


def landing(top, x, y, layers):
    """Pads the inner metals of a via stack to their minimum area."""
    for layer in layers:
        box(top, layer, x - 0.145, y - LANDING / 2, x + 0.145, y + LANDING / 2)


def drop(top, pins, gate_y, gates):
    """Takes gate contacts down to their Metal4 tracks, or labels a trim pin."""
    for net, x, y in pins:
        if net in GATE_PORTS:
            vline(top, "Metal2", x, y - 1.0, y, STUB_WIDTH)
            label(top, "Metal2", net, x, y - 0.8)
            continue
        vline(top, "Metal2", x, gate_y[net], y, STUB_WIDTH)
        via(top, x, gate_y[net], "Metal2", "Metal4")
        landing(top, x, gate_y[net], ("Metal3",))
        gates.setdefault(net, []).append(x)


def draw_switches(top, x, y, tracks, gate_y, array_y, gates):
    """Draws the switch row with its active bottom at y; returns its right end.
    Gates drop to their Metal4 lines beside the decoder, sources, drains and
    ties rise to the Metal3 channel under the array."""
    connections = []

    for name, kind, drain, gate, source, w, l, ng, well in SWITCHES:
        tie = ("T", "ntap1", well, "", "", TIE, TIE, 1)
        start = x + WELL_MARGIN
        outline = pya.DBox()
        for device in (tie, (name, kind, drain, gate, source, w, l, ng)):
            cell_box = device_cell(device).dbbox()
            left = start - cell_box.left
            down, up = draw_device(top, device, left, y, True)
            connections += [(net, pin_x, pin_y, array_y[net]) for net, pin_x, pin_y in up]
            drop(top, down, gate_y, gates)
            outline += cell_box.moved(left, y)
            start += cell_box.width() + SWITCH_GAP
        well_box = outline.enlarged(WELL_MARGIN, WELL_MARGIN)
        box(top, "NWell", well_box.left, well_box.bottom, well_box.right, well_box.top)
        x = well_box.right + WELL_GAP

    # reset switches between substrate ties
    tie = ("T", "ptap1", "VSS", "", "", TIE, TIE, 1)
    for device in [tie] + RESET_SWITCHES + [tie]:
        cell_box = device_cell(device).dbbox()
        down, up = draw_device(top, device, x - cell_box.left, y, True)
        connections += [(net, pin_x, pin_y, array_y[net]) for net, pin_x, pin_y in up]
        drop(top, down, gate_y, gates)
        x += cell_box.width() + SWITCH_GAP

    add_tracks(top, tracks, connections)
    return x


def draw_array(top, x, y, tracks, array_y):
    """Draws the resistor row with its strips starting at y; returns its right end."""
    sections = []
    previous = None
    for _, (kind, params), first, second in ARRAY:
        cell = pcell(kind, **params)
        if previous is not None:
            x += HIGH_GAP if "rhigh" in (kind, previous) else POLY_GAP
        place(top, cell, x, y)
        width = float(params["w"].rstrip("u"))
        sections.append([(net, pad.moved(x, y), width) for pad, net in zip(heads(cell), (first, second))])
        x += cell.dbbox().width() - 0.4
        previous = kind

    # series joints between level heads of one net in neighbouring sections
    for left_heads, right_heads in zip(sections, sections[1:]):
        for net, pad, _ in left_heads:
            for other, other_pad, _ in right_heads:
                if net == other and abs(pad.center().y - other_pad.center().y) < 1.0:
                    bottom, upper = max(pad.bottom, other_pad.bottom), min(pad.top, other_pad.top)
                    box(top, "Metal1", pad.right - 0.1, bottom, other_pad.left + 0.1, upper)

    # remaining heads down to their tracks in Metal5
    # A strip with heads at both ends takes its two stubs apart from its
    # middle, so that they pass each other.
    for section in sections:
        single = section[0][1].center().x == section[1][1].center().x
        for net, pad, width in section:
            if net not in array_y:
                continue
            center = pad.center()
            shift = 0.0
            if single and section[0][0] != section[1][0]:
                shift = 0.3 * width * (-1 if center.y > section[0][1].center().y else 1)
            stub_x = center.x + shift
            via(top, stub_x, center.y, "Metal1", "Metal5")
            landing(top, stub_x, center.y, ("Metal2", "Metal3", "Metal4"))
            vline(top, "Metal5", stub_x, array_y[net], center.y, STUB_WIDTH)
            via(top, stub_x, array_y[net], "Metal3", "Metal5")
            landing(top, stub_x, array_y[net], ("Metal4",))
            tracks.setdefault(net, {}).setdefault(array_y[net], []).append(stub_x)
    return x


def draw():
    top = layout.create_cell("rref_trim")

    # decoder rows at the bottom left, joined on spines at their right
    decoder_tracks = draw_rows(top, decoder_rows(), 0.0, 0.0)
    decoder_top = max(y for spans in decoder_tracks.values() for y in spans)
    decoder_spines = top.dbbox().right + 1.0
    spine_x = {net: decoder_spines + SPINE_PITCH * k for k, net in enumerate(DECODER_SPINES)}
    port_spines = decoder_spines + SPINE_PITCH * len(DECODER_SPINES)
    switches_x = port_spines + SPINE_PITCH * len(PORT_SPINES) + 1.0

    # array channel above the decoder, switch row beside it
    array_bottom = decoder_top + CHANNEL_GAP
    array_y = {net: array_bottom + TRACK_PITCH * k for k, net in enumerate(ARRAY_TRACKS)}
    strips_y = max(array_y.values()) + CHANNEL_GAP + 0.6
    finger = max(device[5] / device[7] for device in SWITCHES + RESET_SWITCHES)
    switch_y = array_bottom - CHANNEL_GAP - WELL_MARGIN - finger

    # Each switch gate meets its decoder output in Metal4 at the height of
    # the highest decoder track of that net below the switch row, where the
    # track already ends on its spine. Metal4 is free over the decoder, whose
    # nets all join on spines, so no jumper of the row wiring crosses these
    # lines.
    below = switch_y - GATE_CLEARANCE
    driven = {device[3] for device in SWITCHES + RESET_SWITCHES} - set(GATE_PORTS)
    gate_y = {net: max(y for y in decoder_tracks[net] if y < below) for net in driven}

    tracks, gates = {}, {}
    draw_switches(top, switches_x, switch_y, tracks, gate_y, array_y, gates)
    draw_array(top, 0.0, strips_y, tracks, array_y)

    # decoder outputs to the switch gates, supplies up to the array channel
    for net, x in spine_x.items():
        if net in gates:
            via(top, x, gate_y[net], "Metal3", "Metal4")
            xs = gates[net] + [x]
            hline(top, "Metal4", gate_y[net], min(xs) - 0.145, max(xs) + 0.145, TRACK_WIDTH)
        elif net in array_y:
            add_tracks(top, tracks, [(net, x, max(decoder_tracks[net]), array_y[net])])
    draw_tracks(top, decoder_tracks, DECODER_SPINES, decoder_spines, DECODER_PORTS)
    draw_tracks(top, tracks, PORT_SPINES, port_spines, PORT_SPINES)
    return top


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    write(draw(), GDS / "rref_trim.gds")


if __name__ == "__main__":
    main()
