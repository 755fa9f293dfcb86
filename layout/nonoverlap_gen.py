#!/usr/bin/env python3
# ============================================================================
# nonoverlap_gen.py  --  layout of the phase generator
# ============================================================================

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402
from core import (GDS, ROOT, box, hline, label, layout, place, pya, via, vline)  # noqa: E402

# ============================================================================
# Gates
# ============================================================================
# Each gate expands into its nMOS and pMOS as rows of the core drawer, with
# the sizes of its subcircuit. Widths and lengths are in um.

def mos(name, kind, drain, gate, source, w, l=0.13):
    return (name, kind, drain, gate, source, w, l, 1)


def inv(name, a, y, wn=0.15, wp=0.3, lenn=0.13, lenp=0.13):
    return ([mos(f"{name}n", "nmos", y, a, "VSS", wn, lenn)],
            [mos(f"{name}p", "pmos", y, a, "VDD", wp, lenp)])


def nand2(name, a, b, y):
    mid = f"{name}_mid"
    return ([mos(f"{name}na", "nmos", y, a, mid, 0.3),
             mos(f"{name}nb", "nmos", mid, b, "VSS", 0.3)],
            [mos(f"{name}pa", "pmos", y, a, "VDD", 0.3),
             mos(f"{name}pb", "pmos", y, b, "VDD", 0.3)])


def nand3(name, a, b, c, y):
    mid1, mid2 = f"{name}_mid1", f"{name}_mid2"
    return ([mos(f"{name}na", "nmos", y, a, mid1, 0.45),
             mos(f"{name}nb", "nmos", mid1, b, mid2, 0.45),
             mos(f"{name}nc", "nmos", mid2, c, "VSS", 0.45)],
            [mos(f"{name}pa", "pmos", y, a, "VDD", 0.3),
             mos(f"{name}pb", "pmos", y, b, "VDD", 0.3),
             mos(f"{name}pc", "pmos", y, c, "VDD", 0.3)])


def nor2(name, a, b, y):
    mid = f"{name}_mid"
    return ([mos(f"{name}na", "nmos", y, a, "VSS", 0.15),
             mos(f"{name}nb", "nmos", y, b, "VSS", 0.15)],
            [mos(f"{name}pa", "pmos", y, a, mid, 0.6),
             mos(f"{name}pb", "pmos", mid, b, "VDD", 0.6)])


def nor3(name, a, b, c, y):
    mid1, mid2 = f"{name}_mid1", f"{name}_mid2"
    return ([mos(f"{name}na", "nmos", y, a, "VSS", 0.15),
             mos(f"{name}nb", "nmos", y, b, "VSS", 0.15),
             mos(f"{name}nc", "nmos", y, c, "VSS", 0.15)],
            [mos(f"{name}pa", "pmos", y, a, mid1, 0.9),
             mos(f"{name}pb", "pmos", mid1, b, mid2, 0.9),
             mos(f"{name}pc", "pmos", mid2, c, "VDD", 0.9)])


# The output stage comes first, so that both of its drains sit at the left
# end of the delay, beside the gate that it drives. Its long device is
# weak, and every femtofarad of wire on the output adds to the delay.
def delay(name, a, y, lenn, lenp, wcap, lcap):
    mid = f"{name}_mid"
    fall_n, fall_p = inv(f"{name}_fall", a, mid, wn=0.15, wp=0.3, lenn=lenn)
    rise_n, rise_p = inv(f"{name}_rise", mid, y, wn=0.3, wp=0.15, lenp=lenp)
    cap = mos(f"{name}_cap", "nmos", "VSS", mid, "VSS", wcap, lcap)
    return rise_n + [cap] + fall_n, rise_p + fall_p


GATES = {"inv": inv, "nand2": nand2, "nand3": nand3, "nor2": nor2, "nor3": nor3, "delay": delay}

# ============================================================================
# Gate instances
# ============================================================================
# One line per instance of the schematic, with the sizes that it passes.

#   name      gate     pins                              sizes
PHASE = [
    ("Xgap",   "delay", ("GO", "gapd"),                   dict(lenn=3,  lenp=3,  wcap=1,   lcap=2)),
    ("Xstn",   "nand2", ("GO", "gapd", "staten"),         {}),
    ("Xst",    "inv",   ("staten", "STATE"),              dict(wn=0.3, wp=0.6)),
    ("Xs",     "inv",   ("staten", "S"),                  dict(wn=0.3, wp=0.6)),
    ("Xdela",  "delay", ("S", "dela"),                    dict(lenn=10, lenp=10, wcap=1,   lcap=7)),
    ("Xena",   "nand2", ("STATE", "dela", "enan"),        {}),
    ("Xa",     "inv",   ("enan", "A"),                    dict(wn=0.6, wp=1.2)),
    ("Xabpre", "inv",   ("enan", "abd"),                  dict(wn=0.15, wp=0.3)),
    ("Xab",    "inv",   ("abd", "AB"),                    dict(wn=0.6, wp=1.2)),
    ("Xdelc",  "delay", ("A", "delC"),                    dict(lenn=2,  lenp=2,  wcap=0.5, lcap=1)),
    ("Xenc",   "nand2", ("STATE", "delC", "encn"),        {}),
    ("Xc",     "inv",   ("encn", "C"),                    dict(wn=0.3, wp=0.6)),
    ("Xcbpre", "inv",   ("encn", "cbd"),                  dict(wn=0.15, wp=0.3)),
    ("Xcb",    "inv",   ("cbd", "CB"),                    dict(wn=0.3, wp=0.6)),
    ("Xoff",   "nor3",  ("A", "S", "C", "alloff"),        {}),
    ("Xbusy",  "nand3", ("alloff", "AB", "CB", "BUSY"),   {}),
]
PHASE_PORTS = ["GO", "A", "AB", "S", "C", "CB", "STATE", "BUSY"]

COMMON = [
    ("Xcmps",  "inv",   ("CMP", "cmpn"),                  dict(lenn=0.5, lenp=0.5)),
    ("Xcmp",   "inv",   ("cmpn", "cmpq"),                 {}),
    ("Xenn",   "inv",   ("EN", "enn"),                    {}),
    ("Xls",    "nand2", ("EN", "go1", "setn"),            {}),
    ("Xlr",    "nand2", ("enn", "go1", "resetn"),         {}),
    ("Xlq",    "nand2", ("setn", "runn", "run"),          {}),
    ("Xlqn",   "nand2", ("resetn", "run", "runn"),        {}),
    ("Xchop",  "nand2", ("P1CB", "P2CB", "chopper"),      {}),
    ("Xblank", "delay", ("chopper", "armed"),             dict(lenn=10, lenp=10, wcap=2, lcap=9)),
    ("Xrs",    "nand2", ("cmpq", "armed", "cmpset"),      {}),
    ("Xrr",    "nand2", ("cmpn", "armed", "cmpreset"),    {}),
    ("Xrq",    "nand2", ("cmpset", "heldn", "held"),      {}),
    ("Xrqn",   "nand2", ("cmpreset", "held", "heldn"),    {}),
    ("Xreqn",  "nand3", ("held", "READY", "run", "reqn"), {}),
    ("Xreq",   "inv",   ("reqn", "req"),                  {}),
    ("Xgo1",   "nor2",  ("req", "busy2", "go1"),          {}),
    ("Xgo2",   "nor2",  ("reqn", "busy1", "go2"),         {}),
    ("Xenib",  "inv",   ("run", "enib"),                  {}),
    ("Xeni",   "inv",   ("enib", "ENI"),                  dict(wn=0.6, wp=1.2)),
    ("Xrstn",  "nand2", ("READY", "run", "rstd"),         {}),
    ("Xrstb",  "inv",   ("rstd", "rstb"),                 {}),
    ("Xrst",   "inv",   ("rstb", "RST"),                  dict(wn=0.3, wp=0.6)),
    ("Xclkb",  "inv",   ("state2", "clkb"),               dict(wn=0.3, wp=0.6)),
    ("Xclk",   "inv",   ("clkb", "CLK"),                  dict(wn=1, wp=2)),
]

# Phase instances and the block nets on their ports
HALVES = {
    "Xph1": ("go1", "P1A", "P1AB", "P1S", "P1C", "P1CB", "state1", "busy1"),
    "Xph2": ("go2", "P2A", "P2AB", "P2S", "P2C", "P2CB", "state2", "busy2"),
}

PORTS = ["VDD", "VSS", "EN", "READY", "CMP", "ENI", "P1A", "P1AB", "P1S", "P1C", "P1CB",
         "P2A", "P2AB", "P2S", "P2C", "P2CB", "RST", "CLK"]

# ============================================================================
# Floorplan
# ============================================================================
# Each band is an nMOS row with its pMOS row above, both fed from one gate
# channel between them. The two phases meet at the vertical middle line,
# phase 1 on the left and phase 2 as its mirror image on the right, gates
# listed from the outer edge inwards. The common gates fill the two bands
# in the middle, with the arbitration and the chopper gate on the centre
# line, so that the nets between the phases and the common part are short
# and alike for both phases. The S, A and AB drivers of a phase sit side by
# side.

#   phase gates, outer edge first                common gates, left to right
BANDS = [
    (["Xena", "Xdela"],
     []),
    (["Xabpre", "Xab", "Xa", "Xs", "Xst", "Xstn", "Xgap"],
     []),
    ([],
     ["Xcmps", "Xcmp", "Xrs", "Xrr", "Xrstn", "Xrstb", "Xrst", "Xrq", "Xreqn", "Xgo1", "Xgo2",
      "Xreq", "Xrqn", "Xclkb", "Xclk", "Xenib", "Xeni"]),
    ([],
     ["Xblank", "Xchop", "Xls", "Xlr", "Xlq", "Xlqn", "Xenn"]),
    (["Xenc", "Xdelc", "Xc", "Xcbpre", "Xcb", "Xoff", "Xbusy"],
     []),
]

TIE_REACH = 17.0      # row length between ties, within LU.b with margin
TIE       = 1.0       # ptap1 and ntap1 side


# ============================================================================
# Netlist expansion
# ============================================================================

def expand(entry, prefix, nets):
    """Devices of one gate instance, its pins renamed by nets and its own
    nodes kept apart by prefix."""
    name, gate, pins, sizes = entry
    actual = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
    return GATES[gate](f"{prefix}{name}", *actual, **sizes)


def tie(kind, index):
    net = "VSS" if kind == "ptap1" else "VDD"
    return (f"T{index}", kind, net, "", "", TIE, TIE, 1)


def footprint(device):
    """Active area of a device. Rows space devices by their active areas,
    because a pMOS outline holds a well margin that its neighbour shares."""
    return core.device_cell(device).dbbox_per_layer(layout.layer(1, 0))


def width(device):
    return footprint(device).width() + core.DEVICE_GAP


def with_ties(gates, kind, counter):
    """Flattens a list of gates into one row, with a tie at the start and
    another wherever the row has run TIE_REACH since the last one."""
    row = [tie(kind, next(counter))]
    run = 0.0
    for devices in gates:
        span = sum(width(device) for device in devices)
        if run and run + span > TIE_REACH:
            row.append(tie(kind, next(counter)))
            run = 0.0
        row += devices
        run += span
    return row


def band_rows(phase_gates, common_gates, counter):
    phase = {entry[0]: entry for entry in PHASE}
    common = {entry[0]: entry for entry in COMMON}
    rows = []
    for side in (0, 1):
        kind = ("ptap1", "ntap1")[side]
        halves = []
        for instance, nets in HALVES.items():
            block_nets = dict(zip(PHASE_PORTS, nets))
            gates = [expand(phase[name], f"{instance}_", block_nets)[side] for name in phase_gates]
            halves.append(gates)
        middle = [expand(common[name], "", {})[side] for name in common_gates]

        # phase 2 mirrors phase 1 device for device
        left = with_ties(halves[0], kind, counter) if phase_gates else []
        centre = with_ties(middle, kind, counter) + [tie(kind, next(counter))] if common_gates else []
        right = with_ties(halves[1], kind, counter) if phase_gates else []
        rows.append((left, centre, list(reversed(right))))
    return rows


# ============================================================================
# Channels
# ============================================================================
# Rows and channels follow the core drawer, with its stubs, tracks and
# jumpers, but nets whose spans don't overlap share a track. A net that
# enters a channel from both rows keeps one track between the two groups,
# unless a stub of another net would then cross one of its own.

TRACK_GAP   = 0.40     # between two nets on one track
STUB_CLEAR  = 0.60     # stubs of two nets closer than this must not overlap
JUMPER_STEP = 1.00
VIA_CLEAR   = 0.45     # Via2 pitch


def place_rows(rows):
    """Device positions of every row, each row centred on the middle line of
    the widest, so that phase 2 mirrors phase 1 in every row."""
    gap = core.DEVICE_GAP
    lengths = [sum(width(device) for section in sections for device in section) - gap
               for _, sections in rows]
    middle = max(lengths) / 2
    placed = []
    for (wiring, sections), length in zip(rows, lengths):
        x = round((middle - length / 2) * 200) / 200
        entries = []
        for section, mirrored in zip(sections, (False, False, True)):
            for device in section:
                outline = footprint(device)
                origin = x + outline.right if mirrored else x - outline.left
                entries.append((device, origin, mirrored))
                x += outline.width() + gap
        placed.append((wiring == "above", entries))
    return placed


def draw_entry(top, entry, y, flipped):
    """Draws one placed device; a mirrored one is drawn at the origin in a
    scratch cell and copied across x = 0 to its place."""
    device, x, mirrored = entry
    if not mirrored:
        return core.draw_device(top, device, x, y, flipped)
    scratch = layout.create_cell("mirror")
    down, up = core.draw_device(scratch, device, 0.0, y, flipped)
    instance = top.insert(pya.DCellInstArray(scratch.cell_index(), pya.DTrans(pya.DTrans.M90, x, 0.0)))
    instance.flatten(1)
    layout.delete_cell(scratch.cell_index())
    return ([(net, x - pin_x, pin_y) for net, pin_x, pin_y in down],
            [(net, x - pin_x, pin_y) for net, pin_x, pin_y in up])


def row_pins(placed):
    """Pins of every row drawn at height zero, going down and up."""
    scratch = layout.create_cell("scratch")
    pins = []
    for flipped, entries in placed:
        down, up = [], []
        for entry in entries:
            lower, upper = draw_entry(scratch, entry, 0.0, flipped)
            down += lower
            up += upper
        pins.append((down, up))
    layout.delete_cell(scratch.cell_index())
    return pins


def channel_stubs(pins):
    """Stubs of each channel as {net: (rising x, falling x)}."""
    channels = []
    for index in range(len(pins) + 1):
        stubs = {}
        if index:
            for net, x, _ in pins[index - 1][1]:
                stubs.setdefault(net, ([], []))[0].append(x)
        if index < len(pins):
            for net, x, _ in pins[index][0]:
                stubs.setdefault(net, ([], []))[1].append(x)
        channels.append(stubs)
    return channels


def choose_jumpers(channels, centre):
    """Jumper x of every net that needs one, at the median of its stubs and
    clear of the jumpers whose channel ranges overlap its own. The nets of
    the two phases take turns and move away from the middle alike, so their
    jumpers stay mirrored."""
    spans, points = {}, {}
    for index, stubs in enumerate(channels):
        for net, (rising, falling) in stubs.items():
            spans.setdefault(net, []).append(index)
            points.setdefault(net, []).extend(rising + falling)
    jumpers, taken = {}, []
    for net in sorted(spans, key=lambda net: (net.replace("2", "1"), net)):
        low, high = min(spans[net]), max(spans[net])
        segments = sum(bool(part) for index in spans[net] for part in channels[index][net])
        if segments < 2 and net not in PORTS:
            continue
        xs = sorted(points[net])
        middle = round((xs[(len(xs) - 1) // 2] + xs[len(xs) // 2]) / 2, 2)
        outward = 1 if middle >= centre else -1
        for step in itertools.count():
            x = middle + JUMPER_STEP * ((step + 1) // 2) * (outward if step % 2 else -outward)
            if not any(abs(x - other) < JUMPER_STEP and low <= top and high >= bottom
                       for other, bottom, top in taken):
                break
        jumpers[net] = x
        taken.append((x, low, high))
    return jumpers


def extent(xs):
    left, right = min(xs), max(xs)
    middle, half = (left + right) / 2, max((right - left) / 2 + 0.145, 0.3)
    return middle - half, middle + half


def near(first, second):
    return any(abs(a - b) < STUB_CLEAR for a in first for b in second)


def pack(segments, tracks, fits=lambda track, segment: True):
    """Left-edge packing of (net, left, right, ...) onto tracks."""
    leftover = []
    for segment in sorted(segments, key=lambda segment: segment[1]):
        for track in tracks:
            if all(segment[1] > other[2] + TRACK_GAP or segment[2] < other[1] - TRACK_GAP
                   for other in track) and fits(track, segment):
                track.append(segment)
                break
        else:
            leftover.append(segment)
    return leftover


def stack_channel(stubs, jumpers):
    """Tracks of one channel from the bottom, each a list of segments
    (net, left, right, rising x, falling x)."""
    rising, falling, both = [], [], []
    for net, (up, down) in stubs.items():
        extra = [jumpers[net]] if net in jumpers else []
        if up and down:
            both.append((net, *extent(up + down + extra), up, down))
            continue
        if up:
            rising.append((net, *extent(up + extra), up, []))
        if down:
            falling.append((net, *extent(down + extra), [], down))

    # shared nets between the groups, in an order that no stub crosses
    middle = []

    def fits_at(level, segment):
        below, above = middle[:level], middle[level + 1:]
        return (not any(near(other[4], segment[3]) for track in below for other in track) and
                not any(near(segment[4], other[3]) for track in above for other in track))

    for segment in sorted(both, key=lambda segment: segment[1]):
        for level, track in enumerate(middle):
            if pack([segment], [track], lambda track, segment, level=level: fits_at(level, segment)) == []:
                break
        else:
            if not any(near(other[4], segment[3]) for track in middle for other in track):
                middle.append([segment])
            elif not any(near(segment[4], other[3]) for track in middle for other in track):
                middle.insert(0, [segment])
            else:
                net, _, _, up, down = segment
                extra = [jumpers[net]]
                rising.append((net, *extent(up + extra), up, []))
                falling.append((net, *extent(down + extra), [], down))

    lower, upper = [], []
    for group, tracks in ((rising, lower), (falling, upper)):
        leftover = group
        while leftover:
            tracks.append([])
            leftover = pack(leftover, tracks)
    return lower + middle + upper


def draw_block(top, rows):
    placed = place_rows(rows)
    pins = row_pins(placed)
    channels = channel_stubs(pins)
    centre = max(x for _, entries in placed for _, x, _ in entries) / 2
    jumpers = choose_jumpers(channels, centre)

    heights = {}
    y, base = 0.0, 0.0
    for index, stubs in enumerate(channels):
        tracks = stack_channel(stubs, jumpers)
        start = y + (0.9 if index else 0.4)

        # tracks, with their vias to the stubs and jumpers
        level = {}
        for rank, track in enumerate(tracks):
            height = start + core.TRACK_PITCH * rank
            for net, left, right, up, down in track:
                heights.setdefault(net, []).append(height)
                level.update({(net, x, "up"): height for x in up})
                level.update({(net, x, "down"): height for x in down})

                # A pad from below and one from above can nearly meet, so the
                # second of two close pads takes no via of its own.
                pads = sorted(up + down)
                last = None
                for x in pads:
                    if last is None or x - last > VIA_CLEAR:
                        via(top, x, height, "Metal2", "Metal3")
                        last = x

                # close pads of one net would leave a notch in Metal2
                for first, second in zip(pads, pads[1:]):
                    if second - first < 0.6:
                        hline(top, "Metal2", height, first - 0.1, second + 0.1, 0.2)
                if net in jumpers:
                    via(top, jumpers[net], height, "Metal3", "Metal4")
                hline(top, "Metal3", height, left, right, core.TRACK_WIDTH)

        # stubs rising from the row below
        if index:
            for net, x, pin in pins[index - 1][1]:
                vline(top, "Metal2", x, base + pin, level[(net, x, "up")], core.STUB_WIDTH)
        y = start + core.TRACK_PITCH * (len(tracks) - 1)
        if index == len(placed):
            break

        # row above the channel and its stubs falling to the tracks
        flipped, entries = placed[index]
        base = y + (1.0 if flipped else 0.4)
        for entry in entries:
            draw_entry(top, entry, base, flipped)
        for net, x, pin in pins[index][0]:
            vline(top, "Metal2", x, level[(net, x, "down")], base + pin, core.STUB_WIDTH)

        # one well over every pMOS of the row
        # The well reaches well past the ties, so that the buried layer that
        # the rule deck derives from a wide well covers their own nBuLay.
        wells = [(device, x, mirrored) for device, x, mirrored in entries if device[1] in ("pmos", "ntap1")]
        if wells:
            outline = pya.DBox()
            for device, x, mirrored in wells:
                shape = core.device_cell(device).dbbox()
                if mirrored:
                    shape = shape.transformed(pya.DTrans(pya.DTrans.M90))
                outline += shape.moved(x, base)
            outline = outline.enlarged(core.WELL_MARGIN, core.WELL_MARGIN)
            box(top, "NWell", outline.left, outline.bottom, outline.right, outline.top)
        y = base + max(device[5] / device[7] for device, _, _ in entries)

    # jumpers and port labels
    for net, x in sorted(jumpers.items()):
        low, high = min(heights[net]), max(heights[net])
        high = max(high, low + 0.5)
        vline(top, "Metal4", x, low - 0.1, high + 0.1, core.SPINE_WIDTH)
        if net in PORTS:
            label(top, "Metal4", net, x, high)


# ============================================================================
# Block
# ============================================================================

def draw():
    top = layout.create_cell("nonoverlap_gen")
    counter = itertools.count(1)
    rows = []
    for phase_gates, common_gates in BANDS:
        nmos_row, pmos_row = band_rows(phase_gates, common_gates, counter)
        rows += [("below", nmos_row), ("above", pmos_row)]
    draw_block(top, rows)
    snap(top)
    return top, rows


def snap(top):
    """Grows every box of the routing layers out to the 5 nm grid. Two stubs
    of one net closer than a track end centre their track between them,
    which can fall off the grid."""
    grid = 5
    for layer in ("Metal2", "Metal3", "Metal4"):
        shapes = top.shapes(layout.layer(*core.LAYER[layer]))
        for shape in list(shapes.each()):
            if not shape.is_box():
                continue
            edges = shape.box
            shape.box = pya.Box(edges.left // grid * grid, edges.bottom // grid * grid,
                                -(-edges.right // grid) * grid, -(-edges.top // grid) * grid)


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    top, rows = draw()
    path = GDS / "nonoverlap_gen.gds"
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    devices = sum(1 for _, sections in rows for section in sections for device in section
                  if device[1] in ("nmos", "pmos"))
    print(f"nonoverlap_gen.py: {path.relative_to(ROOT)}  {top.name}  {devices} MOSFETs  "
          f"{top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
