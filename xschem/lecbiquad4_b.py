#!/usr/bin/env python3
"""Writes lecbiquad4_b.sch, section b of the cascade (NMOS, Q 1.307), from the size table below."""
import math
import pathlib

from lecbiquad_core import MIM_UNIT, SECTION_A, SEGMENTS, Sheet, draw_inverters, draw_ports

# SIZES
# Each entry: (w um, l um, ng, reason). Widths of M1, M2 and their switches are per unit.
# M1 and M2 are both segmented, so both run at one current density at every code: their gm
# must match within about 1 %, since Q moves by 1.2 % for each 1 % of gm1 / gm2 at Q 1.307.
BANKS = {
    "H": {
        "range": "RANGE = 1",
        "select": ("RANGE", "RANGEB"),
        "copy_share": (0.25, "a quarter of section a's M0"),
        "diode": (9, 2, 1, "thick oxide: its VGS stays above 4 UT at fast_hot"),
        "m0": (20, 2, 3, "2.2 x the diode: 0.55 x section a's current for its w0"),
        "m1": (0.295, 0.5, 1, "58 nA per unit at code 63, 100 nA per square; L 0.5 um for a small Cgs1 on section a's B"),
        "m2": (0.59, 1.0, 1, "the density of M1, so gm2 = gm1; L 1 um keeps VGS2 low"),
        "switch": (0.15, 0.13, 1, "under 1 mV at 66 nA per unit"),
        "supply_switch": (0.3, 0.45, 1, "thick oxide: a thin one leaked as much as code 0 carries at fast_hot"),
        "dummy": (0.15, 0.13, 1, "least size: an open segment moves under 0.2 fF"),
        "c1": (2, "A is mostly Cgs1, Cgs2 and its well"),
        "c2": (29, "B = 1.707 A for Q 1.307"),
        "cn1": (2, "cancels Cgs1 across, so section a sees a plain load"),
        "well_a": (10, 8, "M1 segments on A"),
        "well_b": (12, 10, "M2 segments, switches and dummies on B"),
    },
    "L": {
        "range": "RANGE = 0",
        "select": ("RANGEB", "RANGE"),
        "copy_share": (1, "as section a's M0"),
        "diode": (12, 2, 2, "thick oxide, as bank H's"),
        "m0": (30, 2, 4, "2.5 x the diode: w0 of section a"),
        "m1": (0.15, 1.5, 1, "least width, 210 nA per square at code 63: its low threshold keeps VGS1 small"),
        "m2": (0.3, 3.0, 1, "M1's density; twice the width for a threshold that holds VDS2 at 4 UT, fast_hot"),
        "switch": (0.15, 0.13, 1, "least size"),
        "supply_switch": (0.3, 0.45, 1, "as bank H's"),
        "dummy": (0.15, 0.13, 1, "least size"),
        "c1": (45, "A near 1.9 pF"),
        "c2": (114, "B = 1.707 A for Q 1.307"),
        "cn1": (1, "cancels Cgs1 across"),
        "well_a": (8, 6, "M1 segments on A"),
        "well_b": (10, 8, "M2 segments, switches and dummies on B"),
    },
}
FINGER = 4.0  # um, segments are drawn in few wide fingers: only their unit count matters
PULL_DOWN = (0.3, 0.45)
CLAMP = (0.3, 0.45)

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBL"), ("ipin", "VBH"), ("ipin", "RANGE"),
         ("ipin", "D5"), ("ipin", "D4"), ("ipin", "D3"), ("ipin", "D2"), ("ipin", "D1"), ("ipin", "D0"),
         ("ipin", "INLP"), ("ipin", "INLN"), ("ipin", "INHP"), ("ipin", "INHN"),
         ("opin", "BLP"), ("opin", "BLN"), ("opin", "BHP"), ("opin", "BHN"),
         ("iopin", "ALP"), ("iopin", "ALN"), ("iopin", "AHP"), ("iopin", "AHN")]


def units(size, count):
    """A segment of count units, in fingers of at most FINGER um."""
    w, l, _, *_ = size
    return (w * count, l, math.ceil(w * count / FINGER - 1e-9))


def isolbox(sheet, x, y, name, size, well):
    length, width, note = size
    sheet.lines.append(f"C {{sg13g2_pr/isolbox.sym}} {x} {y} 0 0 {{name={name} model=isolbox l={length:g}u "
                       f"w={width:g}u spiceprefix=X}}")
    sheet.label(x, y - 60, well)
    sheet.label(x, y, "VDD")
    sheet.label(x, y + 60, "VSS")
    sheet.text(x + 40, y - 10, note)


def draw_side(sheet, bank, side, x, y):
    spec = BANKS[bank]
    other = "N" if side == "P" else "P"
    a, b, a_other = f"A{bank}{side}", f"B{bank}{side}", f"A{bank}{other}"
    into = f"IN{bank}{side}"
    into_other = f"IN{bank}{other}"
    first = side == "P"

    sheet.mos(x, y, "hv_nmos", f"M0{bank}{side}", spec["m0"], f"G{bank}", b, "VSS", "VSS",
              spec["m0"][3] if first else f"as M0{bank}P")

    # M1 SEGMENTS
    for k, count in enumerate(SEGMENTS):
        column = x + 300 + 200 * k
        drain = "VDD" if k == 0 else f"E{bank}{side}{k}"
        note = (spec["m1"][3] if first else "") if k == 0 else ""
        sheet.mos(column, y, "lv_nmos", f"M1{bank}{side}{k}", units(spec["m1"], count), into, drain, a, a, note)
        if k:
            sheet.mos(column, y - 150, "hv_pmos", f"SWE{bank}{side}{k}", units(spec["supply_switch"], count),
                      f"DB{k - 1}", "VDD", "VDD", drain,
                      spec["supply_switch"][3] if first and k == 1 else "")

    # M2 SEGMENTS
    for k, count in enumerate(SEGMENTS):
        column = x + 300 + 200 * k
        drain = a if k == 0 else f"D{bank}{side}{k}"
        note = (spec["m2"][3] if first else "") if k == 0 else ""
        sheet.mos(column, y + 150, "lv_nmos", f"M2{bank}{side}{k}", units(spec["m2"], count), a_other, drain, b, b,
                  note)
        if k:
            sheet.mos(column, y + 270, "lv_nmos", f"SW{bank}{side}{k}", units(spec["switch"], count),
                      f"D{k - 1}", a, b, drain, spec["switch"][3] if first and k == 1 else "")

    # COMPLEMENTARY DUMMIES
    for k, count in enumerate(SEGMENTS[1:], start=1):
        column = x + 300 + 200 * k
        node = f"X{bank}{side}{k}"
        sheet.mos(column, y + 390, "lv_nmos", f"M2D{bank}{side}{k}", units(spec["dummy"], count), a_other,
                  node, b, node, spec["dummy"][3] if first and k == 1 else "")
        sheet.mos(column, y + 510, "lv_nmos", f"SWA{bank}{side}{k}", units(spec["switch"], count),
                  f"DB{k - 1}", a, b, node, "closed while the bit is 0" if first and k == 1 else "")
        sheet.mos(column, y + 630, "lv_nmos", f"SWB{bank}{side}{k}", units(spec["switch"], count),
                  f"D{k - 1}", node, b, b, "closed while the bit is 1" if first and k == 1 else "")

    # WELLS AND CAPACITORS
    column = x + 1800
    isolbox(sheet, column, y, f"DA{bank}{side}", spec["well_a"], a)
    isolbox(sheet, column, y + 200, f"DB{bank}{side}", spec["well_b"], b)
    sheet.mim(column + 300, y, f"C1{bank}{side}", spec["c1"][0], a, "VSS", spec["c1"][1] if first else "")
    sheet.mim(column + 300, y + 150, f"C2{bank}{side}", spec["c2"][0], b, "VSS", spec["c2"][1] if first else "")
    sheet.mim(column + 300, y + 300, f"CN1{bank}{side}", spec["cn1"][0], a, into_other, spec["cn1"][1] if first else "")


def schematic():
    sheet = Sheet()
    draw_ports(sheet, PORTS)
    sheet.text(-400, 340, "A ports only carry the wire estimate of the level above")
    sheet.text(-400, 370, "Written by lecbiquad4_b.py from its size table: edit the script, not this file")

    for row, bank in enumerate(BANKS):
        top = -200 + 1700 * row
        sheet.text(100, top - 320, f"BANK {bank} ({BANKS[bank]['range']})", 0.4)
        draw_side(sheet, bank, "P", 100, top)
        draw_side(sheet, bank, "N", 100, top + 850)
    sheet.text(1900, -420, f"MIM unit {MIM_UNIT[0]:g} x {MIM_UNIT[0]:g} um: {MIM_UNIT[1]}")

    x = 2900
    y = draw_inverters(sheet, x, "BIT INVERTERS, BANK SELECT AND IDLE CLAMPS")

    # SINK BIAS
    # Each bank's sinks copy section a's M0 through a PMOS copy on the same VB line and an NMOS
    # diode, so both sections carry the same copy error of the replica (up to +37 % at code 0,
    # fast_hot) and their w0 stay together. The idle bank's diode is pulled to VSS.
    for number, bank in enumerate(BANKS):
        spec = BANKS[bank]
        y_bias = y + 300 + 400 * number
        gate = f"G{bank}"
        share, note = spec["copy_share"]
        width, length, _, _ = SECTION_A[bank]["m0"]
        copy = (width * share, length, math.ceil(width * share / 10 - 1e-9))
        sheet.mos(x, y_bias, "lv_pmos", f"MC{bank}", copy, f"VB{bank}", "VDD", "VDD", gate, note)
        sheet.mos(x, y_bias + 120, "hv_nmos", f"MD{bank}", spec["diode"], gate, gate, "VSS", "VSS", spec["diode"][3])
        sheet.mos(x, y_bias + 240, "hv_nmos", f"MPD{bank}", (*PULL_DOWN, 1), spec["select"][1], gate, "VSS", "VSS",
                  "thick oxide: leaks pA at fast_hot" if number == 0 else "")

    # IDLE CLAMPS
    # The idle bank's A and B go to VDD, which keeps its M2 junctions off and the PMOS
    # buffer's follower on that bank off.
    clamps = [(node, bank, side) for node in "BA" for bank in BANKS for side in "PN"]
    for number, (node, bank, side) in enumerate(clamps):
        y_clamp = y + 1200 + 150 * number
        sheet.mos(x, y_clamp, "hv_pmos", f"MCLAMP{node}{bank}{side}", (*CLAMP, 1), BANKS[bank]["select"][0],
                  f"{node}{bank}{side}", "VDD", "VDD")
    sheet.text(x + 40, y + 1170, "thick oxide: off leakage in pA at fast_hot")

    return "\n".join(sheet.lines) + "\n"


def main():
    pathlib.Path(__file__).with_suffix(".sch").write_text(schematic())


if __name__ == "__main__":
    main()
