#!/usr/bin/env python3
"""Writes lecbiquad_comparator.sch, the auto-zeroed comparator, from the size table below."""
import pathlib

from lecbiquad_core import Sheet

# SIZES
# Each device: (kind, name, drain, gate, source, w um, l um, reason) for "n" and "p", or
# ("c", name, top, bottom, w um, l um, reason) for a MIM. An empty reason draws no note.
SETTLING_LENGTH = 3.5  # um, the three DELAY stages
REGENERATION_LENGTH = 1.5  # um, the two DELAY2 stages
WINDOW_GATE = (0.3, 0.15, 2)  # um, PMOS w, NMOS w and l of the GATE_N and GATE_P inverters
LATCH_INPUT = (1, 0.4)

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"),
         ("opin", "OUT")]


def inverter(p_name, n_name, gate, out, p_width, n_width, length, p_reason, n_reason):
    return [("p", p_name, out, gate, "VDD", p_width, length, p_reason),
            ("n", n_name, out, gate, "VSS", n_width, length, n_reason)]


def delay_stage(number, gate, out, length, reason):
    return inverter(f"MPDLY{number}", f"MNDLY{number}", gate, out, 0.15, 0.15, length,
                    f"0.15 x {length:g} um: {reason}", f"0.15 x {length:g} um")


def sampling(side, into, sample, gate, zero, drain):
    return [("n", f"MNTG{side}", into, "GATE_N", sample, 0.15, 0.13, "0.15 x 0.13 um: minimum, fF-level load on B"),
            ("p", f"MPTG{side}", sample, "GATE_P", into, 0.15, 0.13, "0.15 x 0.13 um: conducts at B near 0.95 V"),
            ("c", f"CS{side}", sample, gate, 2, 2, "2 x 2 um, 6 fF: input load under 10 fF with the switch at cap_wcs"),
            ("p", f"MPAZG{side}", gate, "DELAY2", zero, 0.15, 0.13, "0.15 x 0.13 um: G stays floating until DELAY2 falls"),
            ("p", f"MPAZD{side}", zero, "CLKD", drain, 0.15, 0.13, "0.15 x 0.13 um: opens at CLKD rising, the sample")]


def coupling(side, first, gate, zero, drain):
    return [("c", f"CC{side}", first, gate, 2.5, 2.5, "2.5 x 2.5 um, 10 fF: stores the first stage's output offset"),
            ("p", f"MPAZH{side}", gate, "DELAY2", zero, 0.15, 0.13, "0.15 x 0.13 um: as on G"),
            ("p", f"MPAZC{side}", zero, "CLKD", drain, 0.15, 0.13, "0.15 x 0.13 um: opens with the G side")]


def stage(tail, minus, plus, gate_minus, gate_plus, pair, pair_reason, gain):
    return [("n", f"MNBIAS{tail}", f"TAIL{tail}", "EN", "VSS", 0.15, 12, "0.15 x 12 um: long-channel tail, about 1 uA"),
            ("n", f"{pair}P", minus, gate_minus, f"TAIL{tail}", *pair_reason),
            ("n", f"{pair}N", plus, gate_plus, f"TAIL{tail}", *pair_reason[:2], ""),
            ("p", f"MPLOAD{minus}", minus, minus, "VDD", 0.6, 0.3, "0.6 x 0.3 um: diode load"),
            ("p", f"MPLOAD{plus}", plus, plus, "VDD", 0.6, 0.3, ""),
            ("p", f"MPPOS{minus}", minus, plus, "VDD", 0.5, 0.3, f"0.5 x 0.3 um: 5/6 of the diode, gain about {gain}"),
            ("p", f"MPPOS{plus}", plus, minus, "VDD", 0.5, 0.3, ""),
            ("p", f"MPOFF{minus}", minus, "EN", "VDD", 0.15, 0.13, "minimum: holds the node with EN low"),
            ("p", f"MPOFF{plus}", plus, "EN", "VDD", 0.15, 0.13, "")]


def nand(name, out, middle, first, second):
    return [("p", f"MP{name}A", out, first, "VDD", 0.3, 0.13, "0.3 x 0.13 um: minimum NAND"),
            ("p", f"MP{name}B", out, second, "VDD", 0.3, 0.13, ""),
            ("n", f"MN{name}A", out, first, middle, 0.3, 0.13, ""),
            ("n", f"MN{name}B", middle, second, "VSS", 0.3, 0.13, "")]


DRIVER_COPY = "injector driver copy"
SECTIONS = [
    ("CLOCK DRIVER",
     ["Same two inverters as the tone injector's phase driver, so that the strobe and the tone",
      "see equal delays. CLKD drives the sampling switches and one small inverter."],
     inverter("MPDRV1", "MNDRV1", "CLK", "CLKB", 1, 0.5, 0.13,
              f"1 x 0.13 um: {DRIVER_COPY}", f"0.5 x 0.13 um: {DRIVER_COPY}")
     + inverter("MPDRV2", "MNDRV2", "CLKB", "CLKD", 1, 0.5, 0.13,
                f"1 x 0.13 um: {DRIVER_COPY}", f"0.5 x 0.13 um: {DRIVER_COPY}")
     + inverter("MPCLK", "MNCLK", "CLKD", "CLKDB", 0.3, 0.15, 0.13,
                "0.3 x 0.13 um: light load on CLKD", "0.15 x 0.13 um: minimum")),

    ("DECISION DELAY",
     ["DELAY falls when the preamplifier has settled on the held G nodes, and the latch fires then.",
      "DELAY2 falls after the decision and ends the window. Long channels set both delays without",
      "static current."],
     delay_stage(1, "CLKDB", "DLY1", SETTLING_LENGTH, "sets the settling time")
     + delay_stage(2, "DLY1", "DLY2", SETTLING_LENGTH, "sets the settling time")
     + delay_stage(3, "DLY2", "DELAY", SETTLING_LENGTH, "sets the settling time")
     + inverter("MPDLYB", "MNDLYB", "DELAY", "DELAY_B", 0.3, 0.15, 0.13, "minimum", "minimum")
     + delay_stage(4, "DELAY", "DLY4", REGENERATION_LENGTH, "regeneration time")
     + delay_stage(5, "DLY4", "DELAY2", REGENERATION_LENGTH, "regeneration time")),

    ("WINDOW LOGIC",
     ["WINDOW opens the input switches at CLK falling, and FIRE starts the latch when DELAY falls.",
      "GATE_N and GATE_P ramp together and slowly, so that the input switches turn off with S on B."],
     nand("WIN", "WINDOW_B", "WINMID", "CLKDB", "DELAY2")
     + inverter("MPWIN", "MNWIN", "WINDOW_B", "WINDOW", 0.3, 0.15, 0.13, "minimum", "minimum")
     + inverter("MPGATEN", "MNGATEN", "WINDOW", "GATE_N", *WINDOW_GATE,
                "slow edge on the NMOS input switches", "")
     + inverter("MPGATEP", "MNGATEP", "WINDOW_B", "GATE_P", *WINDOW_GATE,
                "slow edge on the PMOS input switches, starts with GATE_N", "")
     + nand("FIRE", "FIRE_B", "FIREMID", "WINDOW", "DELAY_B")
     + inverter("MPFIRE", "MNFIRE", "FIRE_B", "FIRE", 2, 1, 0.13, "2 x 0.13 um: latch tail and precharge", "1 x 0.13 um")),

    ("SAMPLING P",
     ["G follows the preamplifier's own drain while CLK is low and floats from CLKD rising",
      "until DELAY2 falls after the decision. Both sides are identical, so the switch charge is common mode."],
     sampling("P", "INP", "SP", "GP", "AZP", "AM")),

    ("SAMPLING N", [], sampling("N", "INN", "SN", "GN", "AZN", "AP")),

    ("FIRST STAGE",
     ["Pair and loads in weak inversion. While CLK is low GP and GN sit on AM and AP, and Cs stores",
      "B against this stage's own offset. EN low turns the tail off and pulls both stages and,",
      "through the auto-zero switches, the G and H nodes to VDD."],
     stage(1, "AM", "AP", "GP", "GN", "MNFIRST", (1, 0.2, "1 x 0.2 um: small Miller load on G"), 6)),

    ("SECOND STAGE",
     ["AM and AP reach the second stage through CC, and HP and HN sit on the second stage's own",
      "outputs while CLK is low. The latch then sees only this stage's offset divided by both gains."],
     coupling("P", "AM", "HP", "AZHP", "CP") + coupling("N", "AP", "HN", "AZHN", "CN")
     + stage(2, "CP", "CN", "HP", "HN", "MNSECOND", (2, 0.3, "2 x 0.3 um: offset divided by the first gain"), 7)),

    ("STRONGARM LATCH",
     ["Fires on the preamplifier's outputs, so that its offset and kickback are divided by both gains."],
     [("n", "MNTAIL", "TAIL", "FIRE", "VSS", 2, 0.13, "2 x 0.13 um: fast tail"),
      ("n", "MNINP", "XP", "CP", "TAIL", *LATCH_INPUT, f"{LATCH_INPUT[0]:g} x {LATCH_INPUT[1]:g} um: input pair"),
      ("n", "MNINN", "XN", "CN", "TAIL", *LATCH_INPUT, ""),
      ("n", "MNCROSSP", "OM", "OP", "XP", 1, 0.3, "1 x 0.3 um: regeneration"),
      ("n", "MNCROSSN", "OP", "OM", "XN", 1, 0.3, ""),
      ("p", "MPCROSSP", "OM", "OP", "VDD", 1, 0.3, "1 x 0.3 um: regeneration"),
      ("p", "MPCROSSN", "OP", "OM", "VDD", 1, 0.3, ""),
      ("p", "MPPREOM", "OM", "FIRE", "VDD", 0.3, 0.13, "0.3 x 0.13 um: precharge"),
      ("p", "MPPREOP", "OP", "FIRE", "VDD", 0.3, 0.13, ""),
      ("p", "MPPREXP", "XP", "FIRE", "VDD", 0.3, 0.13, ""),
      ("p", "MPPREXN", "XN", "FIRE", "VDD", 0.3, 0.13, "")]),

    ("OUTPUT LATCH",
     ["Equal inverters load OM and OP, so that the latch state does not bias the decision.",
      "OUT holds the last decision while OM and OP are precharged high."],
     inverter("MPSET", "MNSET", "OM", "SET", 0.3, 0.15, 0.13, "minimum, equal loads", "minimum")
     + inverter("MPCLEAR", "MNCLEAR", "OP", "CLEAR", 0.3, 0.15, 0.13, "", "")
     + [("p", "MPQBA", "QBMID", "SET", "VDD", 0.6, 0.13, "0.6 x 0.13 um: NOR pull-up pair"),
        ("p", "MPQBB", "QB", "Q", "QBMID", 0.6, 0.13, ""),
        ("n", "MNQBA", "QB", "SET", "VSS", 0.15, 0.13, ""),
        ("n", "MNQBB", "QB", "Q", "VSS", 0.15, 0.13, ""),
        ("p", "MPQA", "QMID", "CLEAR", "VDD", 0.6, 0.13, ""),
        ("p", "MPQB", "Q", "QB", "QMID", 0.6, 0.13, ""),
        ("n", "MNQA", "Q", "CLEAR", "VSS", 0.15, 0.13, ""),
        ("n", "MNQB", "Q", "QB", "VSS", 0.15, 0.13, ""),
        ("p", "MPIDLE", "QB", "EN", "VDD", 0.6, 0.13,
         "0.6 x 0.13 um: holds QB high with EN low, so the latch has one state at rest and an operating point")]
     + inverter("MPOUT", "MNOUT", "QB", "OUT", 1, 0.5, 0.13, "1 x 0.13 um: drives the logic", "0.5 x 0.13 um")),
]


class CellSheet(Sheet):
    def mos(self, x, y, kind, name, drain, gate, source, w, l):
        self.lv_mos(x, y, kind, name, w, l, drain, gate, source, "VSS" if kind == "n" else "VDD")

    def mim(self, x, y, name, top, bottom, w, l):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w:g}u "
                          f"l={l:g}u m=1 spiceprefix=X}}")
        self.label(x, y - 30, top, 2)
        self.label(x, y + 30, bottom, 2)


def schematic():
    sheet = CellSheet()
    for number, (kind, net) in enumerate(PORTS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -400 {-200 + 30 * number} 0 0 {{name=p{number + 1} lab={net}}}")
    sheet.text(-400, 40, "Written by lecbiquad_comparator.py from its size table: edit the script, not this file")

    # ONE COLUMN PER SECTION
    for column, (title, notes, devices) in enumerate(SECTIONS):
        x = 600 * column
        sheet.text(x - 60, -420, title, 0.3)
        for row, line in enumerate(notes):
            sheet.text(x - 60, -390 + 20 * row, line)
        y = -300 + 20 * max(0, len(notes) - 2)
        for kind, name, *pins, w, l, reason in devices:
            if kind == "c":
                sheet.mim(x, y, name, *pins, w, l)
            else:
                sheet.mos(x, y, kind, name, *pins, w, l)
            if reason:
                sheet.text(x + 90, y - 20, reason)
            y += 120

    return "\n".join(sheet.lines) + "\n"


def main():
    pathlib.Path(__file__).with_suffix(".sch").write_text(schematic())


if __name__ == "__main__":
    main()
