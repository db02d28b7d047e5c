#!/usr/bin/env python3
"""The cascade's model from block runs at the judged corner, against the whole cascade's AC."""
import pathlib
import re
import sys
import threading

import numpy as np

from lecbiquad import model
from lecbiquad.measure import MeasurementError, fit_pole_pairs
from lecbiquad.post import Q_BAND, output_response
from lecbiquad.raw import read_raw
from model import DAC_DECK, alter_pins, bench_environment, echoed, header_text, pin_sources, run_decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = (0, 63)
BANKS = {0: "l", 1: "h"}
SIDES = ("p", "n")

# EXCITATIONS
# Each drives its pair of sources differentially, +1 and -1. In the block deck, aa and ba are
# section a's A and B, ab and bb section b's, ib the copy of section a's B at section b's input
# and ob the copy of section b's B at the buffers' inputs.
EXCITATIONS = {
    "a_a": ("iaa{k}p", "iaa{k}n"),
    "a_b": ("iba{k}p", "iba{k}n"),
    "a_in": ("vinp", "vinn"),
    "b_a": ("iab{k}p", "iab{k}n"),
    "b_b": ("ibb{k}p", "ibb{k}n"),
    "b_in": ("vdriveb{k}p", "vdriveb{k}n"),
    "buffer_in": ("vdriveo{k}p", "vdriveo{k}n"),
}

# Every block at the cascade's own operating point, each read alone: section b's inputs and the
# buffers' inputs are ideal copies of the nodes that drive them in the cascade, with a source in
# series for the drive. IOUT is ideal and equal to the DAC's.
BLOCK_DECK = """lecbiquad model4: admittances of the cascade's blocks, range {bank}
{header}
.include {netlist}
.include {root}/spice/lecbiquad4.spice
vdd vdd 0 {vdd}
iiout vdd iout 1n
{pins}
xreplica vdd 0 iout range vbl vbh lecbiquad_replica
xa vdd 0 vbl vbh range d5 d4 d3 d2 d1 d0 inp inn bal_p bal_n bah_p bah_n aal_p aal_n aah_p aah_n lecbiquad4_a
xb vdd 0 vbl vbh range d5 d4 d3 d2 d1 d0 ibl_p ibl_n ibh_p ibh_n bbl_p bbl_n bbh_p bbh_n abl_p abl_n abh_p abh_n
+ lecbiquad4_b
xbufp vdd 0 obl_p obh_p outp iout lecbiquad4_buffer
xbufn vdd 0 obl_n obh_n outn iout lecbiquad4_buffer
xwells 0 aal_p aal_n aah_p aah_n bal_p bal_n bah_p bah_n lecbiquad4_wells
xwires 0 aal_p aal_n aah_p aah_n bal_p bal_n bah_p bah_n abl_p abl_n abh_p abh_n bbl_p bbl_n bbh_p bbh_n
+ lecbiquad4_wires
{pin_capacitors}
clp outp 0 {load}
cln outn 0 {load}
vinp inp 0 dc {vcm} ac 0
vinn inn 0 dc {vcm} ac 0
{copies}
{injections}
.control
set num_threads=1
{steps}
.endc
.end
"""

CASCADE_DECK = """lecbiquad model4: the whole cascade at the ends of both ranges
{header}
.param code=0 range=0 ramp=1u
.include {root}/spice/lecbiquad4.spice
.include {root}/benches/common4.sp
.include {netlist}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
.control
set num_threads=1
{steps}
.endc
.end
"""


# ---- DECKS ----

def node(name, bank, side):
    return f"{name}{BANKS[bank]}_{side}"


def copies():
    lines = []
    for bank in BANKS:
        for side in SIDES:
            for kind, copy, source in (("b", "ib", "ba"), ("o", "ob", "bb")):
                held = node("x" + copy, bank, side)
                lines += [f"ecopy{kind}{BANKS[bank]}{side} {held} 0 {node(source, bank, side)} 0 1",
                          f"vdrive{kind}{BANKS[bank]}{side} {node(copy, bank, side)} {held} dc 0 ac 0"]
    return "\n".join(lines)


def injections(bank):
    lines = []
    for name in ("aa", "ba", "ab", "bb"):
        for side in SIDES:
            lines.append(f"i{name}{BANKS[bank]}{side} 0 {node(name, bank, side)} dc 0 ac 0")
    return "\n".join(lines)


def pin_capacitors():
    """The top level's capacitors on its pins, as lines of the block deck."""
    text = (ROOT / "spice" / "lecbiquad4.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+lecbiquad4\s.*?^\.ends", text)
    if not body:
        raise RuntimeError("no lecbiquad4 subcircuit in spice/lecbiquad4.spice")
    pins = {"inp", "inn", "outp", "outn"}
    lines = []
    for line in body.group(0).lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("c") and len(fields) == 4 and fields[1] in pins and fields[2] == "vss":
            lines.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    if not lines:
        raise RuntimeError("no pin capacitors in spice/lecbiquad4.spice")
    return "\n".join(lines)


def common_mode():
    match = re.search(r"(?im)^\.param\s+vcm\s*=\s*(\S+)", (ROOT / "benches" / "source.sp").read_text())
    if not match:
        raise RuntimeError("no vcm in benches/source.sp")
    return float(match.group(1))


def probed(bank):
    """Vectors written for every excitation: the half circuit's nodes and the drive currents."""
    names = ["inp", "inn", "outp", "outn"]
    names += [node(name, bank, side) for name in ("aa", "ba", "ib", "ab", "bb", "ob") for side in SIDES]
    currents = ["vinp", "vinn"] + [f"vdrive{kind}{BANKS[bank]}{side}" for kind in "bo" for side in SIDES]
    return " ".join([f"v({name})" for name in names] + [f"i({name})" for name in currents])


def block_steps(bank, currents, vdd):
    k = BANKS[bank]
    lines = []
    for code in CODES:
        frequency = model.LAW_HZ[bank] * (code + 1)
        names = ("aa", "ba", "ab", "bb")
        lines += alter_pins(code, bank, vdd)
        lines += [f"alter iiout dc = {currents[code]:.9g}", "op"]
        lines += [f"let level_{name} = v({node(name, bank, 'p')})" for name in names] + ["let level_out = v(outp)"]
        lines.append(f'echo "op {code} ' + " ".join(f"$&level_{name}" for name in names + ("out",)) + '"')
        for excitation, sources in EXCITATIONS.items():
            plus, minus = (source.format(k=k) for source in sources)
            lines += [f"alter {plus} acmag = 1", f"alter {minus} acmag = -1",
                      f"ac lin 3 {frequency / 100:.6g} {frequency:.6g}",
                      f"write block_r{bank}_c{code}_{excitation}.raw {probed(bank)}", "destroy all",
                      f"alter {plus} acmag = 0", f"alter {minus} acmag = 0"]
    return "\n".join(lines)


def block_deck(bank, currents, vdd, netlist, header):
    return BLOCK_DECK.format(bank=bank, header=header, netlist=netlist, root=ROOT, vdd=vdd, pins=pin_sources(vdd),
                             pin_capacitors=pin_capacitors(), load=model.LOAD_FARADS, vcm=common_mode(),
                             copies=copies(), injections=injections(bank), steps=block_steps(bank, currents, vdd))


def dac_deck(vdd, netlist, header):
    """IOUT at the range ends only; the DAC bench of benches/model.py takes a minute for all 64 codes."""
    lines = []
    for bank in BANKS:
        for code in CODES:
            lines += alter_pins(code, bank, vdd)
            lines += ["op", "let current = i(vsense)", f'echo "iout {bank} {code} $&current"']
    return DAC_DECK.format(header=header, netlist=netlist, vdd=vdd, pins=pin_sources(vdd), steps="\n".join(lines))


def cascade_steps():
    lines = []
    for bank in BANKS:
        lines.append(f"alter erange gain = {bank}")
        outputs = " ".join(f"v(xdut.{node('bb', bank, side).replace('_', '')})" for side in SIDES)
        for code in CODES:
            lines += [f"alter ed{bit} gain = {(code >> bit) & 1}" for bit in range(6)]
            lines += ["ac dec 50 100 1e9",
                      f"write cascade_r{bank}_c{code}.raw v(outp) v(outn) v(inp) v(inn) v(gp) v(gn) {outputs}",
                      "destroy all"]
    return "\n".join(lines)


# ---- READING ----

def dac_currents(log):
    """IOUT by [range][code], NaN at the codes not run."""
    currents = np.full((2, 64), np.nan)
    for bank, code, current in echoed(log, "iout", len(BANKS) * len(CODES), "DAC run"):
        currents[int(bank), int(code)] = current
    return currents


def half(raw, name, bank):
    return (raw[f"v({node(name, bank, 'p')})"] - raw[f"v({node(name, bank, 'n')})"]) / 2


def into(raw, plus, minus):
    """Half-circuit current into the circuit from a pair of voltage sources."""
    return (raw[f"i({minus})"] - raw[f"i({plus})"]) / 2


def block_point(folder, bank, code, iout, levels):
    k = BANKS[bank]
    raws = {excitation: read_raw(folder / f"block_r{bank}_c{code}_{excitation}.raw") for excitation in EXCITATIONS}

    def section(prefix, input_name, source):
        responses = {}
        for name in ("a", "b", "in"):
            raw = raws[f"{prefix}_{name}"]
            responses[name] = {
                "in": (raw["v(inp)"] - raw["v(inn)"]) / 2 if input_name is None else half(raw, input_name, bank),
                "a": half(raw, "a" + prefix, bank),
                "b": half(raw, "b" + prefix, bank),
                "current": into(raw, *(s.format(k=k) for s in source)),
                "frequency": raw.scale.real,
            }
        return model.Section.from_runs(responses)

    raw = raws["buffer_in"]
    buffer = model.Buffer.from_run({"in": half(raw, "ob", bank), "out": (raw["v(outp)"] - raw["v(outn)"]) / 2,
                                    "current": into(raw, f"vdriveo{k}p", f"vdriveo{k}n"),
                                    "frequency": raw.scale.real})
    return model.CascadePoint(code, iout, section("a", None, EXCITATIONS["a_in"]),
                              section("b", "ib", EXCITATIONS["b_in"]), buffer, levels)


def block_points(folder, bank, currents, log):
    rows = echoed(log, "op", len(CODES), f"block run, range {bank}")
    points = []
    for code, *levels in rows:
        code = int(code)
        names = ("v_a_a", "v_b_a", "v_a_b", "v_b_b", "v_out")
        points.append(block_point(folder, bank, code, currents[code], dict(zip(names, levels))))
    return points


def cascade_figures(folder):
    figures = {}
    for bank in BANKS:
        for code in CODES:
            raw = read_raw(folder / f"cascade_r{bank}_c{code}.raw")
            freq, _, fc = output_response(raw)
            nodes = [raw[f"v(xdut.{node('bb', bank, side).replace('_', '')})"] for side in SIDES]
            inner = (nodes[0] - nodes[1]) / (raw["v(gp)"] - raw["v(gn)"])
            # The fitted pairs are only shown beside the model's, so a fit that finds no two
            # complex pairs leaves them out rather than failing the bench.
            try:
                pairs = fit_pole_pairs(freq, inner, Q_BAND[0] * fc, Q_BAND[1] * fc, 2)
            except MeasurementError as error:
                print(f"model4: range {bank}, code {code}: {error}", file=sys.stderr)
                pairs = None
            figures[bank, code] = {"fc_hz": fc, "pairs": pairs}
    return figures


# ---- RUN ----

def main():
    folder, vdd, temperature, netlist = bench_environment()
    try:
        header = header_text()

        # The whole cascade runs beside the DAC and then the blocks, three decks at most at once.
        failures = []

        def run_cascade():
            try:
                run_decks(folder, {"cascade": CASCADE_DECK.format(header=header, netlist=netlist, root=ROOT,
                                                                  steps=cascade_steps())})
            except Exception as error:
                failures.append(error)

        thread = threading.Thread(target=run_cascade)
        thread.start()
        try:
            currents = dac_currents(run_decks(folder, {"dac": dac_deck(vdd, netlist, header)})["dac"])
            logs = run_decks(folder, {f"block_r{bank}": block_deck(bank, currents[bank], vdd, netlist, header)
                                      for bank in BANKS})
        finally:
            thread.join()
        if failures:
            raise failures[0]

        corner = model.Corner4(temperature, vdd, currents,
                               {bank: block_points(folder, bank, currents[bank], logs[f"block_r{bank}"])
                                for bank in BANKS})
        simulated = cascade_figures(folder)
        predicted = {(bank, code): model.predict4(corner, bank, code) for bank in BANKS for code in CODES}
    except Exception as error:
        print(f"model4: {error}", file=sys.stderr)
        return 1

    errors = []
    for (bank, code), sim in sorted(simulated.items()):
        row = predicted[bank, code]
        error = 100 * (row["fc_hz"] / sim["fc_hz"] - 1)
        errors.append(error)
        name = f"fc4_r{bank}_c{code}"
        print(f"{name}_sim_hz = {sim['fc_hz']:.6g}")
        print(f"{name}_model_hz = {row['fc_hz']:.6g}")
        print(f"{name}_err_pct = {error:.4g}")
        for pair, fitted in zip("ab", sim["pairs"] or [None, None]):
            if fitted:
                print(f"f0_{pair}_r{bank}_c{code}_sim_hz = {fitted[0]:.6g}")
                print(f"q_{pair}_r{bank}_c{code}_sim = {fitted[1]:.4g}")
            print(f"f0_{pair}_r{bank}_c{code}_model_hz = {row[f'f0_{pair}_hz']:.6g}")
            print(f"q_{pair}_r{bank}_c{code}_model = {row[f'q_{pair}']:.4g}")
        print(f"k_b_r{bank}_c{code} = {row['k_b']:.4g}")

        # NODE TOTALS AND LEVELS
        # Half-circuit capacitance of each section's A and B from its block run, floating parts
        # included, with the transconductances and the operating point it was read at.
        point = next(point for point in corner.points[bank] if point.code == code)
        for pair, section in (("a", point.section_a), ("b", point.section_b)):
            devices = section.devices()
            print(f"c_a_{pair}_r{bank}_c{code}_pf = {section.capacitance[1, 1] * 1e12:.4g}")
            print(f"c_b_{pair}_r{bank}_c{code}_pf = {section.capacitance[2, 2] * 1e12:.4g}")
            print(f"gm1_{pair}_r{bank}_c{code}_us = {devices['gm1'] * 1e6:.4g}")
            print(f"gm2_{pair}_r{bank}_c{code}_us = {devices['gm2'] * 1e6:.4g}")
        for name, level in (point.levels or {}).items():
            print(f"{name}_r{bank}_c{code} = {level:.4g}")
    print(f"fc4_err_pct = {max(abs(error) for error in errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
