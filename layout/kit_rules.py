#!/usr/bin/env python3
# ============================================================================
# kit_rules.py  --  measures LU.b and wide-metal spacing on a GDS
# ============================================================================
"""Measures the kit's LU.b and wide-metal spacing rules on GDS files."""

import argparse
import math
import sys

import klayout.db as db

# ============================================================================
# Layers and rules
# ============================================================================

# Drawing layers of sg13g2.lyp
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
INDUCTOR    = (27, 0)
METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

LU_B_LIMIT = 20.0   # um

# Wide-metal rules: figure, kit rule, layer, space, width over, run over (um)
WIDE_RULES = [
    ("wide_space_metal1",      "M1.e",   "metal1",    0.22,  0.30,  1.0),
    ("wide10_space_metal1",    "M1.f",   "metal1",    0.60, 10.0,  10.0),
    ("wide_space_metal2",      "M2.e",   "metal2",    0.24,  0.39,  1.0),
    ("wide10_space_metal2",    "M2.f",   "metal2",    0.60, 10.0,  10.0),
    ("wide_space_metal3",      "M3.e",   "metal3",    0.24,  0.39,  1.0),
    ("wide10_space_metal3",    "M3.f",   "metal3",    0.60, 10.0,  10.0),
    ("wide_space_metal4",      "M4.e",   "metal4",    0.24,  0.39,  1.0),
    ("wide10_space_metal4",    "M4.f",   "metal4",    0.60, 10.0,  10.0),
    ("wide_space_metal5",      "M5.e",   "metal5",    0.24,  0.39,  1.0),
    ("wide10_space_metal5",    "M5.f",   "metal5",    0.60, 10.0,  10.0),
    ("wide_space_topmetal2",   "TM2.bR", "topmetal2", 5.00,  5.0,  50.0),
]

# Spaces up to twice the rule are searched, so a passing layout still shows its margin
WINDOW = 2.0

# The tie reach is a 256-gon inscribed in the circle, so a distance reads at
# most 1.5 nm high at 20 um. Bisection on the radius stops at 1 nm.
DISK_SIDES = 256

NEED_CHOICES = ["lu_b"] + list(METALS)


class InputError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_top(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise InputError(f"{path} has several top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# ============================================================================
# LU.b
# ============================================================================

def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def beyond_reach(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def lu_b(layout, cell):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)

    # Regions as the kit's deck derives them
    digisub = flat_region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell_out = nwell + flat_region(layout, cell, PWELL_BLOCK) + digisub_gap
    nactiv = activ - (psd + flat_region(layout, cell, NSD_BLOCK))
    nplus = (nactiv - pwell_out).merged()
    ties = ((activ & psd) - pwell_out).merged()

    if nplus.is_empty():
        return "none", "no N+ area outside NWell", [], False
    if ties.is_empty():
        places = [f"LU.b no substrate tie for N+ at {place(p.bbox(), dbu)}" for p in nplus.each()]
        return "inf", "no substrate tie", places, True

    limit = round(LU_B_LIMIT / dbu)
    places = [f"LU.b N+ beyond {LU_B_LIMIT:g} um of a tie at {place(p.bbox(), dbu)}"
              for p in beyond_reach(nplus, ties, limit).merged().each()]

    # Worst distance by bisection on the reach
    span = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(span.width(), span.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return f"{high * dbu:.3f}", "", places, True


# ============================================================================
# Wide-metal spacing
# ============================================================================

def wide_space(layout, cell, rule):
    figure, kit_name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = flat_region(layout, cell, METALS[layer])

    # Lines wider than the rule's width survive the opening
    candidates = metal - flat_region(layout, cell, INDUCTOR) if layer == "topmetal2" else metal
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return "none", f"no line wider than {width:g} um", [], False

    # Shielding is off, because the edges of a wide line lie on its own metal
    # edges and hide it from a second wide line. With shielding on, as in the
    # kit's deck, two wide lines facing each other are not reported.
    window = round(WINDOW * space / dbu)
    pairs = metal.separation_check(wide, window, metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    if pairs.is_empty():
        return "none", f"no space under {WINDOW * space:g} um", [], True

    smallest = min(pair.distance() for pair in pairs.each())
    failing = [pair for pair in pairs.each() if pair.distance() < round(space / dbu)]

    # Both lines of a wide pair report it, so markers are merged before counting
    markers = db.Region([pair.polygon(0) for pair in failing]).merged()
    places = []
    for marker in markers.each():
        inside = [pair.distance() for pair in failing if pair.bbox().inside(marker.bbox())]
        places.append(f"{kit_name} space {min(inside) * dbu:.3f} um at {place(marker.bbox(), dbu)}")
    return f"{smallest * dbu:.3f}", "", places, True


# ============================================================================
# Report
# ============================================================================

def check_file(path, top_name, need):
    layout, cell = read_top(path, top_name)
    checked = [ACTIV] + list(METALS.values())
    if all(flat_region(layout, cell, layer).is_empty() for layer in checked):
        raise InputError(f"{path} has no shape on Activ or on any checked metal")

    print(f"== {path}, top cell {cell.name}")
    failed = False
    judged = set()

    results = [("lu_b", "lu_b", LU_B_LIMIT, lu_b(layout, cell))]
    results += [(rule[0], rule[2], rule[3], wide_space(layout, cell, rule)) for rule in WIDE_RULES]
    for figure, key, limit, (value, note, places, has_subject) in results:
        print(f"{figure + '_worst_um':<31} = {value:<8} limit {limit:<5g} {note}".rstrip())
        print(f"{figure + '_violations':<31} = {len(places)}")
        for line in places:
            print(f"  violation {line}")
        failed = failed or bool(places)
        if has_subject:
            judged.add(key)

    missing = [key for key in need if key not in judged]
    if missing:
        raise InputError(f"{path} gives nothing to judge for {', '.join(missing)}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     epilog="exit status: 0 every rule holds, 1 violation, 2 file not judged")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell name, where a file has several")
    parser.add_argument("--need", default="",
                        help=f"comma list of rules that must find something to judge: {', '.join(NEED_CHOICES)}")
    args = parser.parse_args()

    need = [key for key in args.need.split(",") if key]
    unknown = [key for key in need if key not in NEED_CHOICES]
    if unknown:
        parser.error(f"unknown rule in --need: {', '.join(unknown)}")

    status = 0
    for path in args.gds:
        try:
            status = max(status, check_file(path, args.top, need))
        except InputError as error:
            print(f"error: {error}")
            status = 2
    sys.exit(status)


if __name__ == "__main__":
    main()
