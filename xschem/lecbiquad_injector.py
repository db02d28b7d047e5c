#!/usr/bin/env python3
"""Writes lecbiquad_injector.sch, the tone injector, from the size table below."""
import pathlib

from lecbiquad_core import Sheet

# SIZES
# Each entry: (w um, l um, reason). An empty reason draws no note.
PMOS_UNIT = (1, 2)
NMOS_UNIT = (1, 8)
DROP = (8, 0.5)
SIZES = {
    "driver_p": (1, 0.13, "1 x 0.13 um: strobe driver size"),
    "driver_n": (0.5, 0.13, "0.5 x 0.13 um: strobe driver size"),
    "gate_p": (1, 0.13, "1 x 0.13 um: fast edge"),
    "nand_n": (1, 0.13, "1 x 0.13 um: twice the inverter for the stack"),
    "inverter_n": (0.5, 0.13, "0.5 x 0.13 um: fast edge"),

    "MCOPY": (1, 30, "1 x 30 um, exactly the DAC unit: smaller sizes spread 10 to 40 % over corners in weak "
                     "inversion. Puts 220 fF on REFN."),
    "MENABLE": (0.5, 0.13, "0.5 x 0.13 um: series switch, leaves REFN a gate only"),
    "MPDIODE": (*PMOS_UNIT, "1 x 2 um PMOS unit"),
    "MPHOLD": (0.5, 0.13, "0.5 x 0.13 um: BIAS_P to VDD at EN low"),
    "MPFEED": (*PMOS_UNIT, "16 PMOS units: about 1 uA into the NMOS diode"),
    "MNDIODE": (*NMOS_UNIT, "1 x 8 um NMOS unit: long L for less DIBL"),
    "MNDROP": (*DROP, "8 x 0.5 um: low VGS, sets the diode drain near the sink drain (0.17 to 0.25 V)"),
    "MNHOLD": (0.5, 0.13, "0.5 x 0.13 um: BIAS_N to VSS at EN low"),
    "MSINK": (*NMOS_UNIT, "10 NMOS units: 10 uA at tt"),
    "MNFEED": (*NMOS_UNIT, "NMOS unit"),
    "MNCASCODE": (*DROP, "as MNDROP: MNFEED sees the diode drain voltage"),
    "MPSDIODE": (*PMOS_UNIT, "1 x 2 um PMOS unit"),
    "MPSHOLD": (0.5, 0.13, "0.5 x 0.13 um: BIAS_S to VDD at EN low"),
    "MSOURCE": (*PMOS_UNIT, "10 PMOS units: 10 uA at tt"),

    "MPINP": (1, 0.13, "1 x 0.13 um: saturated into 0.25 V and into VSS, so SOURCE holds its level"),
    "MPINN": (1, 0.13, "as MPINP"),
    "MPDUMP": (1, 0.13, "as MPINP"),
    "MNINN": (0.6, 0.13, "0.6 x 0.13 um: 20 mV drop at 10 uA"),
    "MNINP": (0.6, 0.13, "as MNINN"),
    "MNDUMP": (0.15, 1, "0.15 x 1 um: weak on purpose"),
}
UNITS = {"MPFEED": 16, "MSINK": 10, "MSOURCE": 10}

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "REFN"), ("ipin", "EN"), ("ipin", "TP"), ("ipin", "TN"),
         ("iopin", "INP"), ("iopin", "INN")]


class CellSheet(Sheet):
    TEXT_SIZE = 0.25

    def mos(self, kind, x, y, name, size, drain, gate, source, bulk):
        w, l, reason = size
        self.lv_mos(x, y, kind, name, w, l, drain, gate, source, bulk)
        if reason:
            self.text(x + 90, y - 20, reason)

    def device(self, kind, x, y, name, drain, gate, source):
        bulk = "VDD" if kind == "p" else "VSS"
        array = f"[{UNITS[name] - 1}:0]" if name in UNITS else ""
        self.mos(kind, x, y, name + array, SIZES[name], drain, gate, source, bulk)


def nand(sheet, x, y, name, first, second, out):
    sheet.mos("p", x, y, f"MP{name}A", SIZES["gate_p"], out, first, "VDD", "VDD")
    sheet.mos("p", x + 300, y, f"MP{name}B", SIZES["gate_p"], out, second, "VDD", "VDD")
    sheet.mos("n", x, y + 100, f"MN{name}A", SIZES["nand_n"], out, first, f"{out}_STACK", "VSS")
    sheet.mos("n", x, y + 200, f"MN{name}B", SIZES["nand_n"], f"{out}_STACK", second, "VSS", "VSS")


def inverter(sheet, x, y, name, gate, out):
    sheet.mos("p", x, y, f"MP{name}", SIZES["gate_p"], out, gate, "VDD", "VDD")
    sheet.mos("n", x, y + 100, f"MN{name}", SIZES["inverter_n"], out, gate, "VSS", "VSS")


def schematic():
    sheet = CellSheet()
    for number, (kind, net) in enumerate(PORTS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -1300 {-400 + 30 * number} 0 0 {{name=p{number + 1} lab={net}}}")
    sheet.text(-1300, -130, "Written by lecbiquad_injector.py from its size table: edit the script, not this file")

    # INPUT DRIVERS
    sheet.text(-1000, -720, "INPUT DRIVERS", 0.3)
    sheet.text(-1000, -690, "The comparator clock passes through exactly this two-inverter driver, "
                            "so the tone and the strobe match.")
    for column, pin in enumerate(["EN", "TP", "TN"]):
        x = -1000 + 500 * column
        middle, buffered = f"{pin}_MID", f"{pin}_BUF"
        sheet.mos("p", x, -600, f"MP1{pin}", SIZES["driver_p"], middle, pin, "VDD", "VDD")
        sheet.mos("n", x, -500, f"MN1{pin}", SIZES["driver_n"], middle, pin, "VSS", "VSS")
        sheet.mos("p", x, -380, f"MP2{pin}", SIZES["driver_p"], buffered, middle, "VDD", "VDD")
        sheet.mos("n", x, -280, f"MN2{pin}", SIZES["driver_n"], buffered, middle, "VSS", "VSS")

    # SWITCH GATES
    sheet.text(-1000, -170, "SWITCH GATES", 0.3)
    nand(sheet, -1000, -50, "TPB", "TP_BUF", "EN_BUF", "TP_B")
    sheet.text(-1000, -110, "TP_BUF and TN_BUF drive the top NMOS of their NAND, which gives the shorter path.")
    nand(sheet, -300, -50, "TNB", "TN_BUF", "EN_BUF", "TN_B")
    nand(sheet, 400, -50, "ACTIVE", "TP_B", "TN_B", "ACTIVE")
    inverter(sheet, -1000, 300, "TPON", "TP_B", "TP_ON")
    inverter(sheet, -600, 300, "TNON", "TN_B", "TN_ON")
    inverter(sheet, -200, 300, "ZERO", "ACTIVE", "ZERO")
    inverter(sheet, 200, 300, "ENB", "EN_BUF", "EN_B")

    # BIAS
    sheet.text(1200, -720, "BIAS", 0.3)
    sheet.text(1200, -690, "REFN is copied once, PMOS x16 into an NMOS diode, x10 into the sink and x1, x10 into "
                           "the source. BIAS_P carries")
    sheet.text(1200, -665, "only IREF/18, so the currents need about 2 us after EN rises to settle within 0.1 %.")
    sheet.device("n", 1300, -580, "MCOPY", "COPY", "REFN", "VSS")
    sheet.device("n", 1300, -460, "MENABLE", "BIAS_P", "EN_BUF", "COPY")
    sheet.device("p", 1300, -340, "MPDIODE", "BIAS_P", "BIAS_P", "VDD")
    sheet.device("p", 1300, -220, "MPHOLD", "BIAS_P", "EN_BUF", "VDD")
    sheet.device("p", 1300, -100, "MPFEED", "BIAS_N", "BIAS_P", "VDD")
    sheet.device("n", 1300, 20, "MNDIODE", "DIODE_LOW", "BIAS_N", "VSS")
    sheet.device("n", 800, 20, "MNDROP", "BIAS_N", "BIAS_N", "DIODE_LOW")
    sheet.device("n", 1300, 140, "MNHOLD", "BIAS_N", "EN_B", "VSS")
    sheet.device("n", 1300, 260, "MSINK", "SINK", "BIAS_N", "VSS")
    sheet.device("n", 1300, 380, "MNFEED", "FEED_LOW", "BIAS_N", "VSS")
    sheet.device("n", 800, 380, "MNCASCODE", "BIAS_S", "BIAS_N", "FEED_LOW")
    sheet.device("p", 1300, 500, "MPSDIODE", "BIAS_S", "BIAS_S", "VDD")
    sheet.device("p", 1300, 620, "MPSHOLD", "BIAS_S", "EN_BUF", "VDD")
    sheet.device("p", 1300, 740, "MSOURCE", "SOURCE", "BIAS_S", "VDD")

    # STEERING
    sheet.text(2300, -720, "STEERING", 0.3)
    sheet.device("p", 2400, -600, "MPINP", "INP", "TP_B", "SOURCE")
    sheet.device("p", 2400, -480, "MPINN", "INN", "TN_B", "SOURCE")
    sheet.device("p", 2400, -360, "MPDUMP", "VSS", "ACTIVE", "SOURCE")
    sheet.device("n", 2400, -240, "MNINN", "INN", "TP_ON", "SINK")
    sheet.device("n", 2400, -120, "MNINP", "INP", "TN_ON", "SINK")
    sheet.device("n", 2400, 0, "MNDUMP", "VDD", "ZERO", "SINK")
    sheet.text(2400, 60, "A strong dump lifts SINK to VDD - VT at the zero level, and its return kicks BIAS_N "
                         "through the sink")
    sheet.text(2400, 85, "overlap and dumps a 60 uA spike into the input. The weak one holds SINK within 0.15 V "
                         "of its injecting level.")

    return "\n".join(sheet.lines) + "\n"


def main():
    pathlib.Path(__file__).with_suffix(".sch").write_text(schematic())


if __name__ == "__main__":
    main()
