#!/usr/bin/env python3
"""The model's parameters from block runs at the judged corner, and the model against the filter."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from lecbiquad import model
from lecbiquad.measure import cutoff_hz
from lecbiquad.post import mono_figures, noise_groups, transfer
from lecbiquad.raw import read_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE_CODES = (0, 7, 31, 63)
FILTER_CODES = (0, 7, 31, 63)
JUDGED_CODES = (0, 63)
NOISE_HZ = 100.0  # far below every cutoff, where flicker noise rules the output
BANK_NODES = {0: ("alp", "aln", "blp", "bln"), 1: ("ahp", "ahn", "bhp", "bhn")}
NOISE_BLOCKS = {"xcore": "core", "xbufp": "buffer", "xbufn": "buffer"}  # instances of the core deck
WORKERS = 3  # processes that share the model's sweep; the decks, one thread each, run at most three at once


# ---- DECKS ----

def code_levels(code, vdd):
    return {f"d{bit}": vdd * ((code >> bit) & 1) for bit in range(6)}


DAC_DECK = """lecbiquad model: DAC output current at every code
{header}
.include {netlist}
* IOUT is read to 1e-4: at the default tolerance one operating point of the DAC bench stopped 2.5 % off.
.options reltol=1e-6
vdd vdd 0 {vdd}
bref vdd iref i = 1u * (temper + 273.15) / 300.15
rref vdd iref 50meg
{pins}
xdac vdd 0 iref d5 d4 d3 d2 d1 d0 range 0 iout_dac refn lecbiquad_dac
vsense iout_dac iout 0
xreplica vdd 0 iout range vbl vbh lecbiquad_replica
.control
set num_threads=1
{steps}
.endc
.end
"""

# The core with its wells and idle comparators, biased through the replica from an ideal IOUT, and the two buffers
# on their load. The inputs are ideal, so that the core's admittances are read without the
# source resistors. ID is read from a copy of the active bank's M0 with its drain held at B:
# the core's own supply also carries the idle bank's leakage, up to five times IOUT at code 0
# of the low range, fast_hot.
CORE_DECK = """lecbiquad model: core admittances at a few currents
{header}
.include {netlist}
.include {root}/spice/lecbiquad.spice
vdd vdd 0 {vdd}
vddbuffer vddbuffer 0 {vdd}
iiout vdd iout 1n
{pins}
xreplica vdd 0 iout range vbl vbh lecbiquad_replica
xcore vdd 0 vbl vbh range d5 d4 d3 d2 d1 d0 inp inn blp bln bhp bhn alp aln ahp ahn lecbiquad_core
ecopy copydrain 0 {b_p} 0 1
xcopy copydrain {bias} vdd vdd sg13_lv_pmos {m0_size}
xwells 0 alp aln ahp ahn blp bln bhp bhn lecbiquad_wells
xcompareh vdd 0 0 bhp bhn 0 cmph lecbiquad_comparator
xcomparel vdd 0 0 blp bln 0 cmpl lecbiquad_comparator
xbufp vddbuffer 0 bln bhn outp iout lecbiquad_buffer
xbufn vddbuffer 0 blp bhp outn iout lecbiquad_buffer
clp outp 0 1.005p
cln outn 0 1.005p
vinp inp 0 dc 0.25 ac 0
vinn inn 0 dc 0.25 ac 0
iap 0 {a_p} dc 0 ac 0
ian 0 {a_n} dc 0 ac 0
ibp 0 {b_p} dc 0 ac 0
ibn 0 {b_n} dc 0 ac 0
.control
set num_threads=1
{steps}
.endc
.end
"""

FILTER_DECK = """lecbiquad model: the whole filter at the judged codes
{header}
.param code=0 range=0 ramp=1u
.include {root}/spice/lecbiquad.spice
.include {root}/benches/common.sp
.include {netlist}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
{steps}
.endc
.end
"""


def pin_sources(vdd):
    lines = [f"v{pin} {pin} 0 0" for pin in code_levels(0, vdd)]
    return "\n".join(lines + ["vrange range 0 0"])


def alter_pins(code, bank, vdd):
    lines = [f"alter v{pin} dc = {level:g}" for pin, level in code_levels(code, vdd).items()]
    return lines + [f"alter vrange dc = {vdd * bank:g}"]


def dac_steps(vdd, bank):
    lines = []
    for code in range(64):
        lines += alter_pins(code, bank, vdd)
        lines += ["op", "let current = i(vsense)", f'echo "iout {bank} {code} $&current"']
    return "\n".join(lines)


def core_steps(bank, currents, vdd):
    a_p, a_n, b_p, b_n = BANK_NODES[bank]
    lines = []
    for code in CORE_CODES:
        frequency = model.LAW_HZ[bank] * (code + 1)
        sweep = f"ac lin 3 {frequency / 100:.6g} {frequency:.6g}"
        nodes = f"v({a_p}) v({a_n}) v({b_p}) v({b_n}) v(outp) v(outn) v(inp) v(inn)"
        lines += alter_pins(code, bank, vdd)
        lines += [f"alter iiout dc = {currents[code]:.9g}", "op",
                  "let core = i(ecopy)", "let buffer = -i(vddbuffer)",
                  f"let va = v({a_p})", f"let vb = v({b_p})", "let vin = v(inp)",
                  f'echo "op {code} $&core $&buffer $&va $&vb $&vin"']
        for excitation, sources in (("a", ("iap", "ian")), ("b", ("ibp", "ibn")), ("in", ("vinp", "vinn"))):
            lines += [f"alter {sources[0]} acmag = 1", f"alter {sources[1]} acmag = -1", sweep,
                      f"write core_r{bank}_c{code}_{excitation}.raw {nodes}", "destroy all",
                      f"alter {sources[0]} acmag = 0", f"alter {sources[1]} acmag = 0"]
        lines += ["alter vinp acmag = 1", "alter vinn acmag = -1", f"noise v(outp, outn) vinp dec 1 {NOISE_HZ:g} "
                  f"{10 * NOISE_HZ:g} 1", "setplot noise1", f"write core_r{bank}_c{code}_noise.raw all",
                  "destroy all", "alter vinp acmag = 0", "alter vinn acmag = 0"]
    return "\n".join(lines)


def filter_steps():
    lines = []
    for bank in (0, 1):
        lines.append(f"alter erange gain = {bank}")
        for code in FILTER_CODES:
            lines += [f"alter ed{bit} gain = {(code >> bit) & 1}" for bit in range(6)]
            lines += ["ac dec 50 100 1e9", f"write filter_r{bank}_c{code}.raw v(outp) v(outn) v(inp) v(inn)",
                      "destroy all"]
    return "\n".join(lines)


# ---- RUNS ----

def header_text():
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return re.sub(r"(?im)^\.param\s+(code|range)\b.*$", "", header)


def run_decks(folder, decks):
    """Runs each deck of {name: text} in its own ngspice, all at once, and returns {name: log}."""
    runs = {}
    for name, text in decks.items():
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = (folder / f"{name}.log").open("w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, text=True), log)
    logs, failed = {}, []
    for name, (process, log) in runs.items():
        process.wait()
        log.close()
        logs[name] = (folder / f"{name}.log").read_text()
        if process.returncode != 0 or re.search(r"(?m)^Error|doAnalyses|simulation\(s\) aborted", logs[name]):
            failed.append(name)
    if failed:
        raise RuntimeError(f"ngspice failed on {', '.join(failed)}, see {', '.join(str(folder / (name + '.log')) for name in failed)}")
    return logs


def echoed(log, tag, count, what):
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise RuntimeError(f"{what}: unreadable line {line!r}") from None
    if len(rows) != count:
        raise RuntimeError(f"{what}: {len(rows)} '{tag}' lines where {count} are expected")
    return rows


def dac_decks(vdd, netlist, header):
    return {f"dac_r{bank}": DAC_DECK.format(header=header, netlist=netlist, vdd=vdd, pins=pin_sources(vdd),
                                            steps=dac_steps(vdd, bank)) for bank in (0, 1)}


def dac_currents(logs):
    currents = np.zeros((2, 64))
    for bank in (0, 1):
        for row_bank, code, current in echoed(logs[f"dac_r{bank}"], "iout", 64, f"DAC run, range {bank}"):
            if int(row_bank) != bank:
                raise RuntimeError(f"DAC run, range {bank}: a line of range {int(row_bank)}")
            currents[bank, int(code)] = current
    return currents


def half_response(folder, code, excitation, bank):
    raw = read_raw(folder / f"core_r{bank}_c{code}_{excitation}.raw")
    a_p, a_n, b_p, b_n = BANK_NODES[bank]
    return {
        "a": (raw[f"v({a_p})"] - raw[f"v({a_n})"]) / 2,
        "b": (raw[f"v({b_p})"] - raw[f"v({b_n})"]) / 2,
        "out": (raw["v(outp)"] - raw["v(outn)"]) / 2,
        "in": (raw["v(inp)"] - raw["v(inn)"]) / 2,
        "frequency": raw.scale.real,
    }


def m0_size(bank):
    """w, l and ng of the bank's M0, from the core's schematic netlist."""
    netlist = ROOT / "build" / "netlist" / "lecbiquad_core.spice"
    name = f"XM0{'LH'[bank]}P"
    match = re.search(rf"(?m)^{name} .* sg13_lv_pmos (w=\S+ l=\S+ ng=\S+)", netlist.read_text())
    if not match:
        raise RuntimeError(f"no {name} in {netlist}")
    return match.group(1)


def core_deck(bank, currents, vdd, netlist, header):
    a_p, a_n, b_p, b_n = BANK_NODES[bank]
    return CORE_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, pins=pin_sources(vdd),
                            a_p=a_p, a_n=a_n, b_p=b_p, b_n=b_n, bias=("vbl", "vbh")[bank], m0_size=m0_size(bank),
                            steps=core_steps(bank, currents, vdd))


def core_points(folder, bank, currents, vdd, log):
    rows = echoed(log, "op", len(CORE_CODES), f"core run, range {bank}")
    points = []
    for code, core, buffer, v_a, v_b, v_in in rows:
        code = int(code)
        if core <= 0:
            raise RuntimeError(f"range {bank}, code {code}: the copy of M0 carries {core:g} A")
        responses = {name: half_response(folder, code, name, bank) for name in ("a", "b", "in")}
        noise = noise_groups(folder / f"core_r{bank}_c{code}_noise.raw", NOISE_HZ, NOISE_BLOCKS)
        points.append(model.CorePoint.from_runs(code, currents[code], core, buffer / 2, vdd, v_a, v_b, v_in,
                                                responses, (NOISE_HZ, noise)))
    return points


def filter_deck(netlist, header):
    return FILTER_DECK.format(header=header, netlist=netlist, root=ROOT, steps=filter_steps())


def filter_cutoffs(folder):
    cutoffs = {}
    for bank in (0, 1):
        for code in FILTER_CODES:
            cutoffs[bank, code] = cutoff_hz(*transfer(folder, f"filter_r{bank}_c{code}.raw"))
    return cutoffs


def bench_environment():
    """Run folder, supply, temperature and netlist of the sign-off's run."""
    return (pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_NETLIST"])


def main():
    folder, vdd, temperature, netlist = bench_environment()
    try:
        header = header_text()
        # The DAC's two ranges and the whole filter first, then the core at the DAC's currents.
        logs = run_decks(folder, {**dac_decks(vdd, netlist, header), "filter": filter_deck(netlist, header)})
        currents = dac_currents(logs)
        logs = run_decks(folder, {f"core_r{bank}": core_deck(bank, currents[bank], vdd, netlist, header)
                                  for bank in (0, 1)})
        corner = model.Corner(temperature, vdd, currents,
                              {bank: core_points(folder, bank, currents[bank], vdd, logs[f"core_r{bank}"])
                               for bank in (0, 1)})
        extracted = filter_cutoffs(folder)
        with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
            table = model.sweep(corner, mapper=pool.map)
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model.write_table(folder / "model_table.csv", table, os.environ.get("SIGNOFF_CORNER", "?"))
    errors = []
    for (bank, code), fc in sorted(extracted.items()):
        predicted = table[bank][code]["fc_hz"]
        error = 100 * (predicted / fc - 1)
        if code in JUDGED_CODES:
            errors.append(error)
        print(f"fc_r{bank}_c{code}_extracted_hz = {fc:.6g}")
        print(f"fc_r{bank}_c{code}_model_hz = {predicted:.6g}")
        print(f"fc_r{bank}_c{code}_err_pct = {error:.4g}")
    for bank in (0, 1):
        for code in JUDGED_CODES:
            row = table[bank][code]
            print(f"q_r{bank}_c{code} = {row['q']:.4g}")
            print(f"dc_gain_r{bank}_c{code}_db = {row['dc_gain_db']:.4g}")
            print(f"noise_r{bank}_c{code}_uvrms = {row['noise_uvrms']:.4g}")
            print(f"hd3_r{bank}_c{code}_dbc = {row['hd3_dbc']:.4g}")
    # LAW OF THE CODE
    cutoffs = [[row["fc_hz"] for row in table[bank]] for bank in (0, 1)]
    law = mono_figures(cutoffs, cutoffs[0][31])
    high = cutoffs[1]
    print(f"reversals = {law['reversals']}")
    print(f"msb_step_lsb = {law['msb_step_lsb']:.4g}")
    print(f"msb_step_high_lsb = {(high[32] - high[31]) / ((high[63] - high[0]) / 63):.4g}")
    print(f"fc_err_pct = {max(abs(error) for error in errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
