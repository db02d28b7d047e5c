import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

from lecbiquad.measure import MeasurementError, cutoff_hz, dc_gain_db, peaking_db
from lecbiquad.post import BenchFileError, bench_hd3, bench_noise, read_parameters, transfer
from lecbiquad.raw import RawFileError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "sweeps/lecbiquad_sweeps.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = (0, 1)
CODES = range(64)
DEFAULT_MINUTES = 30  # signoff's time limit of a bench without minutes
POWER_AGREEMENT = 0.01  # power deck against the settled power of the step bench

END_OF_RUN = "Simulation executed from .control section"
FOLDER = re.compile(r"(?P<corner>\w+?)(?:_code_(?P<code>\d+)(?:\.0)?_range_(?P<range>\d)(?:\.0)?)?")
COMMON_MODE_FOLDER = re.compile(r"(?P<corner>\w+?)_code_(?P<code>\d+)(?:\.0)?_range_(?P<range>\d)(?:\.0)?"
                                r"_vcm_(?P<vcm>[\d.]+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SIGNOFF_FAULT = re.compile(r"at \w+[^,;]*, (.+?); see (\S+/run\.log)")

READ_ERRORS = (RawFileError, MeasurementError, BenchFileError, OSError)


class RunFailed(Exception):
    pass


# ---- CONFIGURATION ----

def load_config(path):
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    benches = {bench["name"]: bench for bench in config["bench"]}
    codes = {}
    for row in config.get("spec", []):
        bench = row["figure"].partition(".")[0]
        at = row.get("at", {})
        values = at.get("code", [])
        codes.setdefault(bench, set()).update(values if isinstance(values, list) else [values])
    return benches, {bench: sorted(values) for bench, values in codes.items()}


# ---- RUN FOLDERS ----

def run_folders(out, bench):
    """{(corner, range, code): folder}; the mono runs, which sweep every code, have range and code None."""
    found = {}
    for folder in sorted((out / "spec" / bench).glob("*/")):
        match = FOLDER.fullmatch(folder.name)
        if not match:
            continue
        code = match["code"] and int(match["code"])
        range_ = match["range"] and int(match["range"])
        found[(match["corner"], range_, code)] = folder
    return found


def signoff_faults(out):
    """Faults that signoff's report names with the run.log of their run: {log path: text}."""
    report = out / "report.json"
    if not report.is_file():
        return {}
    faults = {}
    for text in strings(json.loads(report.read_text())):
        for match in SIGNOFF_FAULT.finditer(text):
            faults.setdefault(str((ROOT / match[2]).resolve()), match[1])
    return faults


def strings(value):
    if isinstance(value, str):
        yield value
    elif isinstance(value, (dict, list)):
        for inner in value.values() if isinstance(value, dict) else value:
            yield from strings(inner)


def check_run(folder, bench, minutes, faults):
    """The run's log text, or RunFailed saying what happened to the run."""
    if folder is None:
        raise RunFailed("not run (no run folder)")
    log = folder / "run.log"
    if not log.is_file():
        raise RunFailed("not run (no run.log)")
    text = log.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines()]
    errors = [line for line in lines if line.startswith("Error")]
    known = faults.get(str(log.resolve()))

    # A deck that gives up says why in lines of its own, after ngspice's errors.
    if END_OF_RUN not in text:
        messages = [line for line in lines if line.startswith(f"{bench}: ")] + errors
        if known and "not finished" in known:
            raise RunFailed(f"timed out ({known})")
        if known and not messages:
            raise RunFailed(f"failed ({known})")
        if messages:
            raise RunFailed(f"failed ({messages[0]})")
        raise RunFailed(f"stopped before the end of its run (time-out at {minutes} minutes, or killed)")
    if errors or known:
        raise RunFailed(f"failed ({(errors + [known])[0]})")
    return text


def printed(text, names):
    values = {}
    for name, value in FIGURE.findall(text):
        values[name.lower()] = value
    figures = {}
    for name in names:
        if name not in values:
            raise RunFailed(f"failed (no line '{name} = number' in run.log)")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise RunFailed(f"failed ({name} = {values[name]} is not a number)") from None
        if not math.isfinite(figures[name]):
            raise RunFailed(f"failed ({name} is not finite)")
    return figures


def number(value):
    return "" if value is None else f"{value:.6g}"


# ---- TABLES ----

class Sweeps:
    def __init__(self, out, config):
        self.out = out
        self.config = config
        self.benches, self.codes = load_config(ROOT / config)
        self.faults = signoff_faults(out)

    def minutes(self, bench):
        return self.benches[bench].get("minutes", DEFAULT_MINUTES)

    def points(self, bench):
        folders = run_folders(self.out, bench)
        for corner in CORNERS:
            for range_ in RANGES:
                for code in self.codes[bench]:
                    yield corner, range_, code, folders.get((corner, range_, code))

    def header(self, bench, lines):
        deck = self.benches[bench]["deck"]
        return [
            "Generated by sweeps/tables.py from make sweeps. Do not edit.",
            f"Configuration {self.config}, bench {bench} ({deck}), at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}.",
            "The core is the drawn one, extracted by Magic with capacitance only. "
            "The DAC, replica and buffers are schematic.",
            "Nominal devices, with no mismatch sample.",
            *lines,
            "The status is ok where the point was measured, and otherwise says what happened to its run.",
        ]

    def cutoff(self):
        folders = run_folders(self.out, "mono")
        rows = []
        for corner in CORNERS:
            folder = folders.get((corner, None, None))
            try:
                check_run(folder, "mono", self.minutes("mono"), self.faults)
                failure = ""
            except RunFailed as error:
                failure = str(error)
            for range_ in RANGES:
                for code in CODES:
                    figures, status = [None] * 3, failure or "ok"
                    if not failure:
                        try:
                            freq, h = transfer(folder, f"mono_r{range_}_c{code}.raw")
                            figures = [cutoff_hz(freq, h), dc_gain_db(freq, h), peaking_db(freq, h)]
                        except READ_ERRORS as error:
                            status = f"failed ({error})"
                    rows.append([corner, range_, code, *map(number, figures), status])
        lines = ["Cutoff at -3 dB from the DC gain, DC gain and peaking above it, "
                 "from the AC sweep of each code (50 points a decade)."]
        return self.header("mono", lines), ["corner", "range", "code", "fc_hz", "dc_gain_db", "peak_db", "status"], rows

    def collect(self, bench, read):
        """A row for each point of the bench: read(folder, key) gives its figures and status."""
        rows = []
        for corner, range_, code, folder in self.points(bench):
            try:
                figures, status = read(folder, (corner, range_, code))
            except RunFailed as error:
                figures, status = [], str(error)
            except READ_ERRORS as error:
                figures, status = [], f"failed ({error})"
            rows.append([corner, range_, code, *map(number, figures), status])
        return rows

    def hd3(self):
        def read(folder, key):
            check_run(folder, "hd3", self.minutes("hd3"), self.faults)
            return [read_parameters(folder, ["tone_hz"])["tone_hz"], bench_hd3(folder)["hd3_dbc"]], "ok"

        lines = ["HD3 of a 100 mVpp differential tone at fc/5 (fc from the deck's own AC run), "
                 "by FFT over the last 8 periods after the hold of benches/common.sp."]
        return (self.header("hd3", lines), ["corner", "range", "code", "tone_hz", "hd3_dbc", "status"],
                self.collect("hd3", read))

    def noise(self):
        def read(folder, key):
            check_run(folder, "noise", self.minutes("noise"), self.faults)
            return [bench_noise(folder)["vn_uvrms"]], "ok"

        lines = ["Differential output noise by .noise, integrated from 10 Hz to the cutoff of the same run."]
        return self.header("noise", lines), ["corner", "range", "code", "vn_uvrms", "status"], self.collect("noise", read)

    def step_figures(self, folder):
        text = check_run(folder, "step", self.minutes("step"), self.faults)
        return printed(text, ["startup_us", "overshoot_pct", "settle_us", "p_hold_uw", "idd_hold_ua"])

    def step(self):
        def read(folder, key):
            found = self.step_figures(folder)
            return [found["startup_us"], found["overshoot_pct"], found["settle_us"]], "ok"

        lines = [
            "Start-up runs from the start of the supply ramp until the outputs' common mode stays within "
            "1 mV of its level at the end of the hold of benches/common.sp.",
            "A 50 mV differential step (10 ns edges) follows the hold. Overshoot is a share of the final "
            "output step, and settling is to 1 % of it, from the start of the step.",
        ]
        return (self.header("step", lines),
                ["corner", "range", "code", "startup_us", "overshoot_pct", "settle_us", "status"],
                self.collect("step", read))

    def power(self):
        steps = run_folders(self.out, "step")

        def read(folder, key):
            found = printed(check_run(folder, "power", self.minutes("power"), self.faults), ["p_uw", "idd_ua"])
            return [found["p_uw"], found["idd_ua"]], self.settled(steps.get(key), found["p_uw"])

        lines = [
            "Supply power and current of the power deck, averaged over the last tenth of the hold of "
            "benches/common.sp after the supply ramp, no signal.",
            "Each point is compared with the power of the step bench at the end of its hold (benches/common.sp, "
            f"1.5 times the slow_cold settling). Past {100 * POWER_AGREEMENT:g} % apart the status says unsettled "
            "and gives that settled power.",
        ]
        return (self.header("power", lines), ["corner", "range", "code", "p_uw", "idd_ua", "status"],
                self.collect("power", read))

    def settled(self, folder, power):
        try:
            reference = self.step_figures(folder)["p_hold_uw"]
        except RunFailed as error:
            return f"measured, not compared (no settled power from the step bench, {error})"
        if abs(power / reference - 1) <= POWER_AGREEMENT:
            return "ok"
        return f"unsettled (the step bench reads {reference:.4g} uW at the end of its hold)"


def common_mode_folders(out, bench):
    """{(corner, range, code, vcm): folder} of the runs over the input common mode."""
    found = {}
    for folder in sorted((out / "spec" / bench).glob("*_vcm_*/")):
        match = COMMON_MODE_FOLDER.fullmatch(folder.name)
        if match:
            found[(match["corner"], int(match["range"]), int(match["code"]), float(match["vcm"]))] = folder
    return found


def common_mode(sweeps):
    with open(ROOT / sweeps.config, "rb") as stream:
        rows_of_config = {row["name"]: row for row in tomllib.load(stream)["spec"]}
    levels = rows_of_config["cm_dc_gain"]["at"]["vcm"]
    codes = rows_of_config["cm_dc_gain"]["at"]["code"]
    ac_runs, sat_runs = common_mode_folders(sweeps.out, "ac"), common_mode_folders(sweeps.out, "sat")
    rows = []
    for corner in CORNERS:
        for range_ in RANGES:
            for code in codes:
                for level in levels:
                    figures, status = [None] * 4, "ok"
                    try:
                        folder = ac_runs.get((corner, range_, code, float(level)))
                        check_run(folder, "ac", sweeps.minutes("ac"), sweeps.faults)
                        freq, h = transfer(folder, "ac.raw")
                        figures[:3] = [cutoff_hz(freq, h), dc_gain_db(freq, h), peaking_db(freq, h)]
                        if corner in rows_of_config["cm_saturation"].get("corners", CORNERS):
                            folder = sat_runs.get((corner, range_, code, float(level)))
                            text = check_run(folder, "sat", sweeps.minutes("sat"), sweeps.faults)
                            figures[3] = printed(text, ["margin_mv"])["margin_mv"]
                    except RunFailed as error:
                        status = str(error)
                    except READ_ERRORS as error:
                        status = f"failed ({error})"
                    rows.append([corner, range_, code, f"{level:g}", *map(number, figures), status])
    lines = ["Benches ac and sat over the input common mode vcm (benches/common.sp), at codes 0 and 63.",
             "The saturation margin is run at slow_cold only, the specification's saturation corner; "
             "elsewhere it is empty."]
    header = sweeps.header("ac", lines)
    header[1] = f"Configuration {sweeps.config}, benches ac (benches/ac.sp) and sat (benches/sat.sp), rows cm_*."
    return header, ["corner", "range", "code", "vcm_v", "fc_hz", "dc_gain_db", "peak_db", "margin_mv", "status"], rows


def write_table(path, comments, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.writelines(f"# {line}\n" for line in comments)
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(columns)
        table.writerows(rows)
    measured = sum(row[-1] == "ok" for row in rows)
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {len(rows)} rows, {measured} ok")
    return len(rows) - measured


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of doc/sweeps/ from the run folders of make sweeps.")
    parser.add_argument("out", nargs="?", default="build/sweeps", help="signoff's --out folder of the sweeps")
    parser.add_argument("tables", nargs="?", default="doc/sweeps", help="folder for the CSV tables")
    arguments = parser.parse_args(argv)
    out = (ROOT / arguments.out).resolve()
    tables = ROOT / arguments.tables
    if not (out / "spec").is_dir():
        print(f"{out}: no spec folder; run make sweeps first", file=sys.stderr)
        return 1

    sweeps = Sweeps(out, CONFIG)
    others = 0
    for name in ("cutoff", "hd3", "noise", "power", "step"):
        others += write_table(tables / f"{name}.csv", *getattr(sweeps, name)())
    others += write_table(tables / "input_cm.csv", *common_mode(sweeps))
    if others:
        print(f"{others} points are not ok; their status says why")
    return 0


if __name__ == "__main__":
    sys.exit(main())
