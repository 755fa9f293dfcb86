#!/usr/bin/env python3
# ============================================================================
# simrot_osc.py  --  top cell of the clock macro
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402
from core import GDS, box, layout, pya, via, write  # noqa: E402

core.LAYER["TopMetal2"] = (134, 0)
core.LABEL.update({"Metal5": (67, 25), "TopMetal2": (134, 25)})

METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
WIDTH  = {"Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.26,
          "TopMetal1": 1.64, "TopMetal2": 2.0}

# ============================================================================
# Floorplan
# ============================================================================
# Coordinates are those of the integrator's own cell, moved as a whole so
# that the macro's lower left corner is the origin. The integrator and the
# comparator sit as in the drawn core, the comparator mirrored so that its
# VC spine meets the end of the integrator's VC strap. RREF lies below
# them, the phase generator right of the comparator with its switch nets
# entering from the left on one Metal5 level each, the bias right of it,
# and the divider above the integrator with its VREF plate over the
# comparator's VREF spine.

#   cell                   x        y       mirrored
PLACEMENT = {
    "rotating_integrator": (0.0,     0.0,    False),
    "chopped_comparator":  (166.39,  71.27,  True),
    "nonoverlap_gen":      (207.0,   6.7,    False),
    "beta_bias":           (268.6,   0.0,    False),
    "divider_ref":         (98.0,    87.6,   False),
    "rref_trim":           (-4.27,  -96.3,   False),
}

CELL_BOX   = (-5.77, -96.02, 352.74, 106.8)   # union of the placed cells
RING_GAP   = 4.0                              # cells to the VDD ring
RING_WIDTH = 3.0
RING_SPACE = 3.0
OUTER      = RING_GAP + 2 * RING_WIDTH + RING_SPACE
ORIGIN     = (OUTER - CELL_BOX[0], OUTER - CELL_BOX[1])


def at(x, y):
    return x + ORIGIN[0], y + ORIGIN[1]


def port(cell, x, y):
    """A point of a placed cell, from its own coordinates."""
    left, bottom, mirrored = PLACEMENT[cell]
    return left + x, (bottom - y) if mirrored else (bottom + y)


# ============================================================================
# Wiring
# ============================================================================

def stack(top, x, y, first, second, patch=("Metal4",)):
    """Via stack; a Metal3 or Metal4 pad passed through on its own gets the
    layer's minimum area."""
    lower, upper = sorted((first, second), key=METALS.index)
    via(top, *at(x, y), lower, upper)
    for layer in METALS[METALS.index(lower) + 1:METALS.index(upper)]:
        if layer in patch:
            box(top, layer, *at(x - 0.15, y - 0.3), *at(x + 0.15, y + 0.3))


def wire(top, layer, x1, y1, x2, y2, width=None):
    half = (width or WIDTH[layer]) / 2
    (ax, ay), (bx, by) = at(x1, y1), at(x2, y2)
    if ax != bx and ay != by:
        sys.exit(f"simrot_osc.py: {layer} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    box(top, layer, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half)


def route(top, points, patch=("Metal4",)):
    """Joins (layer, x, y) points in order: a wire where the layer stays, a
    via stack where it changes at one place."""
    for (layer, x, y), (next_layer, next_x, next_y) in zip(points, points[1:]):
        if layer == next_layer:
            wire(top, layer, x, y, next_x, next_y)
        elif (x, y) == (next_x, next_y):
            stack(top, x, y, layer, next_layer, patch)
        else:
            sys.exit(f"simrot_osc.py: layer change from {layer} to {next_layer} moves")


def label(top, layer, text, x, y):
    top.shapes(layout.layer(*core.LABEL[layer])).insert(pya.DText(text, *at(x, y)))


# ============================================================================
# Cells
# ============================================================================

CELLS = ["rotating_integrator", "chopped_comparator", "nonoverlap_gen", "beta_bias",
         "divider_ref", "rref_trim"]


def place_cells(top):
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in CELLS:
        path = GDS / f"{name}.gds"
        if not path.exists():
            sys.exit(f"simrot_osc.py: {path} is missing, draw the blocks first")
        layout.read(str(path), options)
        x, y, mirrored = PLACEMENT[name]
        turn = pya.DTrans.M0 if mirrored else pya.DTrans.R0
        top.insert(pya.DCellInstArray(layout.cell(name).cell_index(), pya.DTrans(turn, pya.DVector(*at(x, y)))))


# ============================================================================
# Nets between blocks
# ============================================================================
# Points on each block's own port metal, in the block's coordinates. A
# stack onto a Metal2 spine sits on the block's own Via2 to its Metal3
# track, so that no new via crowds the block's.

INTEGRATOR = {"VC": (134.28, 37.67), "VZ": (137.08, 42.17), "RST": (137.78, 45.67),
              "P1A": (138.48, 52.97), "P1AB": (139.18, 66.77), "P1S": (139.88, 44.67),
              "P2A": (140.58, 53.47), "P2AB": (141.28, 67.27), "P2S": (141.98, 45.17),
              "VDD": (136.38, 53.97), "VSS": (132.18, 30.67)}
COMPARATOR = {"VC": (0.0, 0.9), "VREF": (0.7, 9.2), "P1C": (1.4, 12.0), "P1CB": (2.1, 5.7),
              "P2C": (2.8, 12.5), "P2CB": (3.5, 6.2), "ENI": (5.6, 29.0), "IBN": (6.3, 41.1),
              "VSS": (7.0, 36.8), "VDD": (7.7, 0.4), "OUT": (19.57, 37.52)}
PHASE = {"CMP": 6.73, "P1A": 12.51, "P1C": 17.08, "P1AB": 19.04, "RST": 20.23, "P1S": 21.49,
         "READY": 23.19, "P1CB": 27.19, "VDD": 29.33, "VSS": 30.81, "P2CB": 31.86, "P2S": 36.07,
         "P2AB": 38.52, "EN": 40.02, "P2C": 40.48, "P2A": 45.05, "CLK": 47.52, "ENI": 50.77}
BIAS = {"ENI": (0.0, 38.6), "IBN": (1.4, 12.7), "VSS": (2.8, 0.4), "VDD": (4.2, 12.2),
        "READY": (39.17, 33.25)}
DIVIDER = {"ENI": (34.18, -14.4), "VSS": (37.27, -8.6), "VDD": (9.85, -2.3), "VREF": (72.5, -11.1)}
RREF = {"VC": (83.55, 47.2), "VZ": (84.25, 47.7), "ENI": (70.25, 30.5), "VDD": (69.55, 18.2),
        "VSS": (68.85, 0.4), "T0": (172.795, 28.8), "T1": (183.025, 28.8), "T2": (193.255, 28.8),
        "T3": (203.485, 28.8), "T4": (70.95, 16.7), "T5": (71.65, 17.2), "T6": (72.35, 17.7)}


def phase_x(net):
    return PLACEMENT["nonoverlap_gen"][0] + PHASE[net]


# Metal5 levels: the switch nets cross the integrator's switches and the
# comparator to the phase generator, each on a level that lands on its port
# there; the gap between RREF and the integrator carries VC, ENI, VZ and VSS.
LEVEL = {"RST": 40.2, "P1S": 41.1, "P2S": 42.0, "P1A": 42.9, "P2A": 43.8, "P1AB": 44.7,
         "P2AB": 45.6, "ENI": 38.0, "CMP": 33.75, "READY": 33.25, "IBN": 2.0,
         "VC_GAP": -6.4, "ENI_GAP": -7.2, "VZ_GAP": -8.0, "VSS_GAP": -9.0, "ENI_TOP": 72.6}


def switch_nets(top):
    # integrator: down on Metal4 to the net's level
    for net in ("RST", "P1S", "P2S", "P1A", "P2A", "P1AB", "P2AB"):
        x, y = port("rotating_integrator", *INTEGRATOR[net])
        level = LEVEL[net]
        route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level),
                    ("Metal5", phase_x(net), level), ("Metal4", phase_x(net), level)])

    # comparator: each chopper net leaves on its own port's level
    for net in ("P1C", "P1CB", "P2C", "P2CB"):
        x, y = port("chopped_comparator", *COMPARATOR[net])
        route(top, [("Metal2", x, y), ("Metal5", x, y), ("Metal5", phase_x(net), y),
                    ("Metal4", phase_x(net), y)])

    # comparator output
    x, y = port("chopped_comparator", *COMPARATOR["OUT"])
    level = LEVEL["CMP"]
    route(top, [("Metal4", x, level), ("Metal5", x, level), ("Metal5", phase_x("CMP"), level),
                ("Metal4", phase_x("CMP"), level)])


def analog_nets(top):
    # VC: integrator strap to the comparator, integrator spine to RREF
    strap_end = PLACEMENT["rotating_integrator"][0] + 164.24
    x, y = port("chopped_comparator", *COMPARATOR["VC"])
    box(top, "TopMetal1", *at(strap_end - 1.0, 68.27), *at(x + 0.95, 71.27))
    route(top, [("TopMetal1", x, y), ("Metal2", x, y)])

    # VC and VZ from the integrator's spines along the gap to RREF
    for net in ("VC", "VZ"):
        x, y = port("rotating_integrator", *INTEGRATOR[net])
        rx, ry = port("rref_trim", *RREF[net])
        level = LEVEL[f"{net}_GAP"]
        route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level),
                    ("Metal5", rx, level), ("Metal4", rx, level), ("Metal4", rx, ry), ("Metal2", rx, ry)])

    # VREF: up on TopMetal2 over the VC strap to the divider's plate
    x, y = port("chopped_comparator", *COMPARATOR["VREF"])
    px, py = port("divider_ref", *DIVIDER["VREF"])
    route(top, [("Metal2", x, y), ("TopMetal2", x, y), ("TopMetal2", x, py), ("TopMetal2", px, py),
                ("TopMetal1", px, py)])

    # IBN: down out of the comparator and under the phase generator to the bias
    x, y = port("chopped_comparator", *COMPARATOR["IBN"])
    bx, by = port("beta_bias", *BIAS["IBN"])
    level = LEVEL["IBN"]
    route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level),
                ("Metal5", bx, level), ("Metal5", bx, by), ("Metal2", bx, by)])


def control_nets(top):
    # ENI from the comparator's spine: right to the phase generator and the
    # bias, down to RREF, up to the divider
    x, y = port("chopped_comparator", *COMPARATOR["ENI"])
    bx, by = port("beta_bias", *BIAS["ENI"])
    level = LEVEL["ENI"]
    route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level),
                ("Metal5", bx, level), ("Metal5", bx, by), ("Metal2", bx, by)])
    stack(top, phase_x("ENI"), level, "Metal4", "Metal5")

    rx, ry = port("rref_trim", *RREF["ENI"])
    level = LEVEL["ENI_GAP"]
    route(top, [("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level), ("Metal5", rx, level),
                ("Metal4", rx, level), ("Metal4", rx, ry), ("Metal2", rx, ry)])

    dx, dy = port("divider_ref", *DIVIDER["ENI"])
    level = LEVEL["ENI_TOP"]
    route(top, [("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level), ("Metal5", dx, level),
                ("Metal4", dx, level), ("Metal4", dx, dy), ("Metal2", dx, dy)], ("Metal3",))

    # READY from the bias
    x, y = port("beta_bias", *BIAS["READY"])
    level = LEVEL["READY"]
    route(top, [("Metal4", x, level), ("Metal5", x, level), ("Metal5", phase_x("READY"), level),
                ("Metal4", phase_x("READY"), level)])


# ============================================================================
# Supply ring, straps and pins
# ============================================================================
# VDD is the inner ring and VSS the outer one, both on TopMetal2. A strap
# leaves each block's supply spine on Metal4 or Metal5 and rises to its
# ring by a via stack, so a VSS strap passes under the VDD ring.

def ring_line(side, ring):
    """Centre of one side of a ring, 0 for VDD and 1 for VSS."""
    offset = RING_GAP + RING_WIDTH / 2 + ring * (RING_WIDTH + RING_SPACE)
    left, bottom, right, top = CELL_BOX
    return {"left": left - offset, "bottom": bottom - offset,
            "right": right + offset, "top": top + offset}[side]


def rings(top):
    for ring in (0, 1):
        left, bottom = ring_line("left", ring), ring_line("bottom", ring)
        right, upper = ring_line("right", ring), ring_line("top", ring)
        for x1, y1, x2, y2 in ((left, bottom, right, bottom), (left, upper, right, upper),
                               (left, bottom, left, upper), (right, bottom, right, upper)):
            wire(top, "TopMetal2", x1, y1, x2, y2, RING_WIDTH)


def supply_straps(top):
    vdd_top, vss_top = ring_line("top", 0), ring_line("top", 1)

    # up to the top rings through the divider
    for cell, points in (("rotating_integrator", INTEGRATOR), ("chopped_comparator", COMPARATOR),
                         ("divider_ref", DIVIDER)):
        x, y = port(cell, *points["VDD"])
        route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, vdd_top), ("TopMetal2", x, vdd_top)])
    x, y = port("divider_ref", *DIVIDER["VSS"])
    route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, vss_top), ("TopMetal2", x, vss_top)])

    # phase generator VDD on TopMetal1 over its switch net landings
    x, y = phase_x("VDD"), 60.0
    route(top, [("Metal4", x, y), ("TopMetal1", x, y), ("TopMetal1", x, vdd_top),
                ("TopMetal2", x, vdd_top)])

    # VSS of the integrator, comparator, phase generator and bias along the gap
    level = LEVEL["VSS_GAP"]
    vss_right = ring_line("right", 1)
    for cell, points in (("rotating_integrator", INTEGRATOR), ("chopped_comparator", COMPARATOR),
                         ("beta_bias", BIAS)):
        x, y = port(cell, *points["VSS"])
        route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, level), ("Metal5", x, level)])
    x = phase_x("VSS")
    route(top, [("Metal4", x, PLACEMENT["nonoverlap_gen"][1] + 1.0), ("Metal4", x, level),
                ("Metal5", x, level)])
    x = port("rotating_integrator", *INTEGRATOR["VSS"])[0]
    route(top, [("Metal5", x, level), ("Metal5", vss_right, level), ("TopMetal2", vss_right, level)])

    # bias VDD to the right ring
    x, y = port("beta_bias", *BIAS["VDD"])
    vdd_right = ring_line("right", 0)
    route(top, [("Metal2", x, y), ("Metal5", x, y), ("Metal5", vdd_right, y), ("TopMetal2", vdd_right, y)])

    # RREF down to the bottom rings
    for net, ring in (("VDD", ring_line("bottom", 0)), ("VSS", ring_line("bottom", 1))):
        x, y = port("rref_trim", *RREF[net])
        route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, ring), ("TopMetal2", x, ring)])


def pins(top):
    """Each pin wire ends flush with the macro's edge."""
    left = CELL_BOX[0]
    edge_bottom = ring_line("bottom", 1) - RING_WIDTH / 2
    edge_top = ring_line("top", 1) + RING_WIDTH / 2

    # trim code at the bottom edge
    for net in ("T0", "T1", "T2", "T3"):
        x, y = port("rref_trim", *RREF[net])
        route(top, [("Metal2", x, y), ("Metal5", x, y), ("Metal5", x, edge_bottom + WIDTH["Metal5"] / 2)],
              ("Metal3", "Metal4"))
        label(top, "Metal5", net, x, edge_bottom + 0.5)
    for net in ("T4", "T5", "T6"):
        x, y = port("rref_trim", *RREF[net])
        route(top, [("Metal2", x, y), ("Metal4", x, y), ("Metal4", x, edge_bottom + WIDTH["Metal4"] / 2)])
        label(top, "Metal4", net, x, edge_bottom + 0.5)

    # EN and CLK at the top edge
    x, y = phase_x("EN"), PLACEMENT["nonoverlap_gen"][1] + 42.25
    route(top, [("Metal4", x, y), ("TopMetal1", x, y), ("TopMetal1", x, edge_top - WIDTH["TopMetal1"] / 2)])
    label(top, "TopMetal1", "EN", x, edge_top - 0.5)
    x, y = phase_x("CLK"), PLACEMENT["nonoverlap_gen"][1] + 33.1
    route(top, [("Metal4", x, y), ("Metal5", x, y), ("Metal5", x, edge_top - WIDTH["Metal5"] / 2)])
    label(top, "Metal5", "CLK", x, edge_top - 0.5)

    # supplies at the top edge, VDD from its ring under the VSS ring
    x = left + 20.0
    route(top, [("TopMetal2", x, ring_line("top", 0)), ("TopMetal1", x, ring_line("top", 0)),
                ("TopMetal1", x, edge_top - WIDTH["TopMetal1"] / 2)])
    label(top, "TopMetal1", "VDD", x, edge_top - 0.5)
    label(top, "TopMetal2", "VSS", left + 40.0, ring_line("top", 1))


# ============================================================================
# Top cell
# ============================================================================

def main():
    GDS.mkdir(parents=True, exist_ok=True)
    top = layout.create_cell("simrot_osc")
    place_cells(top)
    switch_nets(top)
    analog_nets(top)
    control_nets(top)
    rings(top)
    supply_straps(top)
    pins(top)
    write(top, GDS / "simrot_osc.gds")


if __name__ == "__main__":
    main()
