#!/usr/bin/env python3
"""Writes lecbiquad_core.sch, the biquad core, and lecbiquad4_a.sch, section a of the cascade, from
the size tables below."""
import pathlib

# SIZES
# Each entry: (w um, l um, ng, reason). Widths of M2 and the switches are per unit finger.
CORE = {
    "H": {
        "range": "RANGE = 1",
        "clamp_gate": "RANGEB",
        "m0": (200, 0.5, 20, "L 0.5 um: weak inversion at code 63, VSDsat 4 UT"),
        "m1": (380, 0.18, 38, "width goes to M1: VSG1 + VSG2 hangs on W1 W2, Cgs1 is neutralised"),
        "m2": (2.2, 0.18, 1, "64 units of 2.2 um: VSG2 near 6 UT at fast_hot, every code"),
        "switch": (0.5, 0.13, 1, "a few mV at 64 nA per unit, fast_hot"),
        "dummy": (0.54, 0.18, 1, "a quarter unit: with the wire of X, it returns the Cgd2 that an open segment moves"),
        "dummy_fingers": ([1, 2, 4, 8, 16, 43], "the MSB's dummy a third larger: the X wires of bits 0 to 4 do not scale with their weight"),
        "c1": (1, "devices fill A, and one unit takes Q to 0.71"),
        "c2": (0, "B carries its devices, the dummies at B and its well: Q near 0.71 with no MIM"),
        "cn1": (4, "cancels Cgs1, bottom plate on the opposite input"),
        "cn2": (0, "none: the stopband at 10 fc holds 37 dB without it, and it cost Q"),
    },
    "L": {
        "range": "RANGE = 0",
        "clamp_gate": "RANGE",
        "m0": (20, 0.5, 2, "a tenth of bank H: same density at a tenth of the current"),
        "m1": (60, 0.18, 6, "twice a tenth of M1H: headroom, MIM pays for it"),
        "m2": (0.3, 0.18, 1, "64 units of 0.3 um, near the least width"),
        "switch": (0.15, 0.13, 1, "least size, 6 nA per unit"),
        "dummy": (0.15, 0.18, 1, "half a unit, the least width"),
        "dummy_fingers": ([1, 2, 4, 8, 16, 48], "the MSB's dummy half again its weight: the X wires of bits 0 to 4 do not scale"),
        "c1": (24, "A total near 1.0 pF with wires and wells"),
        "c2": (9, "B total near 0.5 pF with wires, wells and dummies"),
        "cn1": (0, "Cgs1 is 1 % of the node"),
        "cn2": (0, "Cgs2 is 1 % of the node"),
    },
}
# Section a of the fourth-order cascade (Q 0.541). B carries section b's input as well as its
# own devices, so C1 = 3.4 C2 leaves A near 2.3 pF in bank H. Bank H runs 1.8 times the core's
# current to keep w0, and its M1 takes that capacitance: 2.9 times the core's width, which
# keeps VSG1 + VSG2 at the core's. Bank L does the same.
SECTION_A = {
    "H": {
        **CORE["H"],
        "m0": (365, 0.5, 37, "1.8 x the core's M0: w0 of the core at C1 = 3.4 C2"),
        "m1": (1100, 0.18, 110, "2.9 x the core's M1: VSG1 + VSG2 below the core's at 1.8 x the current"),
        "c1": (19, "A near 2.5 pF for Q 0.541"),
        "c2": (0, "B carries its devices and section b's inputs"),
        "cn1": (12, "cancels half of Cgs1, bottom plate on the opposite input"),
    },
    "L": {
        **CORE["L"],
        "m0": (28.5, 0.5, 3, "1.4 x the core's M0: w0 of the core"),
        "m1": (190, 0.18, 19, "3.2 x the core's M1: VSG1 + VSG2 below the core's"),
        "c1": (54, "A near 1.8 pF for Q 0.541"),
        "c2": (7, "B near 0.46 pF with section b's inputs"),
    },
}
MIM_UNIT = (4.2, "26.5 fF, one unit for every MIM of the core")
INVERTER = {"p": (0.3, 0.13), "n": (0.15, 0.13)}
SEGMENTS = [1, 1, 2, 4, 8, 16, 32]  # base segment, then bits 0 to 5

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBL"), ("ipin", "VBH"), ("ipin", "RANGE"),
         ("ipin", "D5"), ("ipin", "D4"), ("ipin", "D3"), ("ipin", "D2"), ("ipin", "D1"), ("ipin", "D0"),
         ("ipin", "INP"), ("ipin", "INN"), ("opin", "BLP"), ("opin", "BLN"), ("opin", "BHP"), ("opin", "BHN"),
         ("iopin", "ALP"), ("iopin", "ALN"), ("iopin", "AHP"), ("iopin", "AHN")]


class Sheet:
    TEXT_SIZE = 0.2

    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=None):
        size = size or self.TEXT_SIZE
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} 0 {{name=l{self.labels} lab={net}}}")

    def mos(self, x, y, kind, name, size, gate, top, bulk, bottom, note=""):
        w, l, ng = size[:3]
        model = f"sg13_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l:g}u w={w:g}u ng={ng} "
                          f"m=1 model={model} spiceprefix=X}}")
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y, bulk)
        self.label(x + 20, y + 30, bottom)
        if note:
            self.text(x + 40, y - 30, note)

    def lv_mos(self, x, y, kind, name, w, l, drain, gate, source, bulk):
        """One thin-oxide device ("n" or "p") with its labels on the right, source below for NMOS."""
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l:g}u w={w:g}u ng=1 m=1 "
                          f"model={model} spiceprefix=X}}")
        self.label(x + 20, y - 30, top, 2)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom, 2)
        self.label(x + 20, y, bulk, 2)

    def mim(self, x, y, name, count, plus, minus, note=""):
        if count == 0:
            return
        side = MIM_UNIT[0]
        array = f"[{count - 1}:0]" if count > 1 else ""
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}{array} model=cap_cmim "
                          f"w={side:g}e-6 l={side:g}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if note:
            self.text(x + 20, y - 10, note)


def pmos_units(size, units):
    w, l, _, *_ = size
    return (w * units, l, units)


def draw_side(sheet, banks, bank, side, x, y):
    spec = banks[bank]
    other = "N" if side == "P" else "P"
    a, b, a_other = f"A{bank}{side}", f"B{bank}{side}", f"A{bank}{other}"
    into = f"IN{side}"
    into_other = f"IN{other}"
    first = side == "P"

    sheet.mos(x, y, "lv_pmos", f"M0{bank}{side}", spec["m0"], f"VB{bank}", "VDD", "VDD", b,
              spec["m0"][3] if first else f"as M0{bank}P")
    sheet.mos(x, y + 150, "lv_pmos", f"M1{bank}{side}", spec["m1"], into, a, a, "VSS",
              spec["m1"][3] if first else f"as M1{bank}P")

    # M2 SEGMENTS
    for k, units in enumerate(SEGMENTS):
        column = x + 300 + 200 * k
        drain = a if k == 0 else f"D{bank}{side}{k}"
        note = (spec["m2"][3] if first else "") if k == 0 else ""
        sheet.mos(column, y, "lv_pmos", f"M2{bank}{side}{k}", pmos_units(spec["m2"], units), a_other, b, b,
                  drain, note)
        if k:
            sheet.mos(column, y + 150, "lv_pmos", f"SW{bank}{side}{k}", pmos_units(spec["switch"], units),
                      f"DB{k - 1}", drain, drain, a, (spec["switch"][3] if first and k == 1 else ""))

    # COMPLEMENTARY DUMMIES
    # Each dummy's joined source and drain sit on its own A while its segment is open and on
    # B while the segment conducts, so the capacitance that the segment's drain moves between
    # A and B is moved back.
    for k, units in enumerate(SEGMENTS[1:], start=1):
        column = x + 300 + 200 * k
        node = f"X{bank}{side}{k}"
        note = (spec["dummy"][3] if k == 1 else spec["dummy_fingers"][1] if k == 6 else "") if first else ""
        fingers = spec["dummy_fingers"][0][k - 1]
        sheet.mos(column, y + 300, "lv_pmos", f"M2D{bank}{side}{k}", pmos_units(spec["dummy"], fingers), a_other,
                  node, b, node, note)
        sheet.mos(column, y + 420, "lv_pmos", f"SWA{bank}{side}{k}", pmos_units(spec["switch"], units),
                  f"D{k - 1}", node, node, a, "as its segment's switch, closed while the bit is 0" if first and k == 1 else "")
        sheet.mos(column, y + 540, "lv_pmos", f"SWB{bank}{side}{k}", pmos_units(spec["switch"], units),
                  f"DB{k - 1}", b, b, node, "closed while the bit is 1, bulk on B" if first and k == 1 else "")

    # CAPACITORS
    column = x + 1800
    sheet.mim(column, y, f"C1{bank}{side}", spec["c1"][0], a, "VSS", spec["c1"][1] if first else "")
    sheet.mim(column, y + 150, f"C2{bank}{side}", spec["c2"][0], b, "VSS", spec["c2"][1] if first else "")
    sheet.mim(column, y + 300, f"CN1{bank}{side}", spec["cn1"][0], a, into_other, spec["cn1"][1] if first else "")
    sheet.mim(column, y + 450, f"CN2{bank}{side}", spec["cn2"][0], b, a, spec["cn2"][1] if first else "")


def draw_inverters(sheet, x, title):
    """The code bits' inverters and RANGEB, under a heading; returns the row below them."""
    sheet.text(x, -420, title, 0.4)
    for bit in range(6):
        y = -300 + 300 * bit
        sheet.mos(x, y, "lv_pmos", f"MBP{bit}", (*INVERTER["p"], 1), f"D{bit}", "VDD", "VDD", f"DB{bit}",
                  "least size: static" if bit == 0 else "")
        sheet.mos(x, y + 120, "lv_nmos", f"MBN{bit}", (*INVERTER["n"], 1), f"D{bit}", f"DB{bit}", "VSS", "VSS")

    # BANK SELECT
    y = 1600
    sheet.mos(x, y, "lv_pmos", "MSELP", (0.5, 0.13, 1), "RANGE", "VDD", "VDD", "RANGEB", "static inverter, least size")
    sheet.mos(x, y + 120, "lv_nmos", "MSELN", (0.3, 0.13, 1), "RANGE", "RANGEB", "VSS", "VSS")
    return y


def draw_ports(sheet, ports):
    sheet.text(-400, -420, "PORTS", 0.4)
    for number, (kind, net) in enumerate(ports):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -380 {-360 + 30 * number} 0 0 {{name=p{number + 1} lab={net}}}")


def schematic(banks):
    sheet = Sheet()
    draw_ports(sheet, PORTS)
    sheet.text(-400, 280, "A ports only carry the n-well estimate of the level above")
    sheet.text(-400, 310, f"Written by lecbiquad_core.py from its size table: edit the script, not this file")

    for row, bank in enumerate(banks):
        top = -300 + 1400 * row
        sheet.text(100, top - 120, f"BANK {bank} ({banks[bank]['range']})", 0.4)
        draw_side(sheet, banks, bank, "P", 100, top)
        draw_side(sheet, banks, bank, "N", 100, top + 650)
    sheet.text(1900, -420, f"MIM unit {MIM_UNIT[0]:g} x {MIM_UNIT[0]:g} um: {MIM_UNIT[1]}")

    x = 2700
    y = draw_inverters(sheet, x, "BIT INVERTERS AND BANK SELECT")
    clamps = [(node, bank, side) for node in "BA" for bank in "HL" for side in "PN"]
    for number, (node, bank, side) in enumerate(clamps):
        y_clamp = y + 300 + 150 * number
        name = f"MCLAMP{bank}{side}" if node == "B" else f"MCLAMPA{bank}{side}"
        sheet.lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y_clamp} 0 0 "
                           f"{{name={name} l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}}")
        sheet.label(x - 20, y_clamp, banks[bank]["clamp_gate"])
        sheet.label(x + 20, y_clamp - 30, f"{node}{bank}{side}")
        sheet.label(x + 20, y_clamp, "VSS")
        sheet.label(x + 20, y_clamp + 30, "VSS")
    sheet.text(x + 40, y + 270, "thick oxide: 2 pA off at fast_hot against 0.2 nA thin, beside 6 nA of code 0")
    sheet.text(x + 40, y + 870, "A clamps: the idle bank's A nodes would float on leakage alone")

    return "\n".join(sheet.lines) + "\n"


CELLS = {"lecbiquad_core": CORE, "lecbiquad4_a": SECTION_A}


def main():
    for cell, banks in CELLS.items():
        pathlib.Path(__file__).with_name(f"{cell}.sch").write_text(schematic(banks))


if __name__ == "__main__":
    main()
