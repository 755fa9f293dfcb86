#!/usr/bin/env python3
# ============================================================================
# gen_rref_trim.py  --  writes the segmented RREF trim netlist
# ============================================================================
"""Types out circuits/rref_trim.sp, whose segments, decode and reset load are too regular to write by hand."""

import sys
from pathlib import Path

# Unit and fixed part
# A segment of n units is one rppd of n strips joined by n - 1 bends, the
# kit's serpentine (parameter b). Each strip is shortened so that the
# segment is n units at 27 C on typical passives: a bend adds about 1.27 um
# of strip, and one segment has two heads instead of 2 n. The lengths below
# came from ngspice operating points of the kit's rppd. At five points from
# -40 to 105 C on the three resistor corners each segment stayed within
# 0.08 % of n units, under 0.02 LSB for a thermometer segment. Every length
# lies on the 5 nm drawing grid, or the kit's PCell draws the serpentine off
# the grid.
SEGMENT = {                                # strip length of an n-unit serpentine, w=1u
    1: "30.95u",                           # the unit, 8.02 kOhm, one LSB
    2: "30.45u", 4: "30.205u", 8: "30.08u",
}
HALF_UNIT = "rppd w=2u l=30.765u b=0"      # 4.01 kOhm, one strip twice as wide
DUMMY = "rppd w=1u l=30.95u b=0"           # unit strip, both heads on VSS

# The fixed part is drawn in strips of the unit's length: twenty rppd
# serpentines of six strips and two single rhigh strips (87 kOhm together,
# the first-order TC null). The strip lengths keep the part within 360 Ohm
# (0.05 LSB) of one 8-strip rppd of 461.129 um and one 61 um rhigh strip in
# ngspice operating points at -40, 27 and 105 C on the three resistor
# corners, so the code's figures stay where they were.
FIXED_PPD = ("rppd w=1u l=29.715u b=5", 20)
FIXED_HIGH = ("rhigh w=1u l=30.44u b=0", 2)
RESET_FIXED = 4                            # reset load units, plus half a unit
# Reset switch: 159, 185 and 169 Ohm on at tt, ss_cold and ff_hot (ngspice
# operating points at 10 mV), 4 to 5 % of the half unit that it shorts
RESET_SWITCH = "sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u"

# Shorting switches
SWITCH = "sg13_lv_pmos w=12u l=0.13u ng=3 as=1.2p ad=1.2p ps=14.4u pd=14.4u"

# Thermometer decode of TRIM[6:4]: segment k is in the path when the code's MSBs are at least k
DECODE = {
    1: ("or3", "T4 T5 T6"),
    2: ("or2", "T5 T6"),
    3: ("ao21", "T5 T4 T6"),
    4: ("buf", "T6"),
    5: ("oa21", "T4 T5 T6"),
    6: ("and2", "T5 T6"),
    7: ("and3", "T4 T5 T6"),
}

# The narrowest nMOS of the gates is 0.3 um. The kit's PCell draws 0.15 um
# with dog-bone contacts that the drawn rows can't reach, and the gates only
# hold a static code.
GATES = """\
* ----------------------------------------------------------------------------
* Decode gates
* ----------------------------------------------------------------------------

.subckt rref_trim_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rref_trim_inv

.subckt rref_trim_nor2 VDD VSS A B Y
XMP1 N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMP2 Y B N1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rref_trim_nor2

.subckt rref_trim_nor3 VDD VSS A B C Y
XMP1 N1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u
XMP2 N2 B N1 VDD sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u
XMP3 Y C N2 VDD sg13_lv_pmos w=0.9u l=0.13u as=0.27p ad=0.27p ps=2.4u pd=2.4u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rref_trim_nor3

.subckt rref_trim_nand2 VDD VSS A B Y
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN1 Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2 N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rref_trim_nand2

.subckt rref_trim_nand3 VDD VSS A B C Y
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP3 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN1 Y A N1 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u
XMN2 N1 B N2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u
XMN3 N2 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u
.ends rref_trim_nand3

* A AND B, OR C
.subckt rref_trim_aoi21 VDD VSS A B C Y
XMP1 N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMP2 N1 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMP3 Y C N1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN1 Y A N2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2 N2 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rref_trim_aoi21

* A OR B, AND C
.subckt rref_trim_oai21 VDD VSS A B C Y
XMP1 N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMP2 Y B N1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMP3 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN1 Y A N2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2 Y B N2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN3 N2 C VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rref_trim_oai21
"""

# Each decoded function as a gate and an inverter
FUNCTION = {
    "or3": "nor3", "or2": "nor2", "ao21": "aoi21", "oa21": "oai21", "and2": "nand2", "and3": "nand3",
}


def lines():
    out = [
        "* ============================================================================",
        "* rref_trim.sp  --  7-bit segmented reference resistor",
        "* ============================================================================",
        "* Generated by scripts/gen_rref_trim.py; edit the script, not this file.",
        "",
        GATES,
        "* ----------------------------------------------------------------------------",
        "* Reference resistor",
        "* ----------------------------------------------------------------------------",
        "",
        ".subckt rref_trim VDD VSS ENI T0 T1 T2 T3 T4 T5 T6 VC VZ",
        "",
        "* Enable",
        "XINV_EN VDD VSS ENI ENB rref_trim_inv",
        f"XMEN VDD ENB N0 VDD {SWITCH}  $ under 0.1 LSB on, cut at ENI low",
        "",
    ]
    node = 0

    def segment(count, first, last, name):
        return f"{name} {first} {last} VSS rppd w=1u l={SEGMENT[count]} b={count - 1}"

    # Thermometer MSBs, 16 units each
    # Each segment is two 8-unit halves in series, drawn at mirrored places
    # about the middle of the array, so that its centroid is the array's.
    out.append("* Thermometer segments, 16 LSB each in two halves")
    for k in range(1, 8):
        kind, inputs = DECODE[k]
        top, bottom = f"N{node}", f"N{node + 1}"
        if kind == "buf":
            out.append(f"XDI{k} VDD VSS {inputs} DN{k} rref_trim_inv")
            out.append(f"XDB{k} VDD VSS DN{k} D{k} rref_trim_inv")
        else:
            out.append(f"XDG{k} VDD VSS {inputs} DN{k} rref_trim_{FUNCTION[kind]}")
            out.append(f"XDB{k} VDD VSS DN{k} D{k} rref_trim_inv")
        out.append(segment(8, top, f"M{k}", f"XRT{k}A"))
        out.append(segment(8, f"M{k}", bottom, f"XRT{k}B"))
        out.append(f"XMS{k} {top} D{k} {bottom} {top} {SWITCH}  $ well on the segment's top node")
        out.append("")
        node += 1

    # Binary LSBs
    out.append("* Binary segments")
    for bit in range(4):
        top, bottom = f"N{node}", f"N{node + 1}"
        out.append(segment(2 ** bit, top, bottom, f"XRB{bit}"))
        out.append(f"XMB{bit} {top} T{bit} {bottom} {top} {SWITCH}  $ off includes the segment")
        out.append("")
        node += 1

    # Fixed part
    # Half of the rppd strips, the two rhigh strips, then the other half, in
    # the order in which they are joined across the array
    out.append("* Fixed part, rppd with the rhigh in the middle")
    ppd, ppd_count = FIXED_PPD
    high, high_count = FIXED_HIGH
    parts = ([("XRF", ppd)] * (ppd_count // 2) + [("XRH", high)] * high_count +
             [("XRF", ppd)] * (ppd_count - ppd_count // 2))
    nodes = [f"N{node}"] + [f"P{k}" for k in range(1, len(parts))] + ["VC"]
    counts = {}
    for k, (prefix, model) in enumerate(parts):
        number = counts.get(prefix, 0)
        counts[prefix] = number + 1
        out.append(f"{prefix}{number} {nodes[k]} {nodes[k + 1]} VSS {model}")

    # Reset load
    # While RST holds VC on VZ, RREF runs into these units, so VC rests near
    # the restart voltage V0 of the settled cycle and the distributed
    # capacitance of RREF is already charged when the first ramp starts.
    # Half a unit for each thermometer segment in the path keeps the rest
    # level between 3.0 and 3.6 % of VDD at every code. A fixed load of six
    # units gave 4.3 to 4.5 % at code 0 and 2.3 % at code 127, and the first
    # half-period at code 127 came out 2.3 % long at ff_hot.
    out += ["", "* Reset load, about 3.2 % of RREF at every code"]
    out.append(segment(RESET_FIXED, "VZ", "Z0", "XRZ0"))
    out.append(f"XRZH Z0 Z1 VSS {HALF_UNIT}")
    for k in range(1, 8):
        top, bottom = f"Z{k}", "VSS" if k == 7 else f"Z{k + 1}"
        out.append(f"XRZ{k} {top} {bottom} VSS {HALF_UNIT}")
        out.append(f"XMZ{k} {top} DN{k} {bottom} VSS {RESET_SWITCH}  $ on shorts the half unit")
    out += ["", "* Dummy strips at both ends of the array"]
    out += [f"XRD{k} VSS VSS VSS {DUMMY}" for k in range(2)]
    out += ["", ".ends rref_trim", ""]
    return out


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "circuits" / "rref_trim.sp"
    target.write_text("\n".join(lines()))
