#!/usr/bin/env python3
"""Writes doc/datasheet.rst and its plots from a whole sign-off run and the sweep tables."""
import argparse
import csv
import io
import json
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lecbiquad.measure import cutoff_hz, dc_gain_db, peaking_db  # noqa: E402
from lecbiquad.post import transfer  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_WORDS = {"tt": "tt, 1.2 V, 27 C", "slow_cold": "ss, 1.08 V, 0 C, wcs passives",
                "fast_hot": "ff, 1.32 V, 70 C, bcs passives"}
RANGE_WORDS = {0: "low range (RANGE = 0)", 1: "high range (RANGE = 1)"}
RESPONSE_CODES = (0, 31, 63)
Q_CODES = (0, 7, 31, 63)
ITEM = re.compile(r"(?P<value>\S+) ?(?P<unit>\S*) \((?P<limit>[^)]*)\) at (?P<where>[^;]*)"
                  r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+))?")
PLOT = {"dpi": 100}


class DatasheetError(Exception):
    pass


# ---- INPUTS ----

def read_csv(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(io.StringIO("\n".join(lines))))


def sweep_comment(path):
    return [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]


def load_rows():
    rows = []
    for name in ("signoff/lecbiquad.limits.toml", "signoff/lecbiquad.toml"):
        with open(ROOT / name, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return {row["name"]: row for row in rows}


def spec_items(report_path):
    """Each row's item of the report; a stretch row is reported as a note of the spec check."""
    report = json.loads(report_path.read_text())
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        match = re.fullmatch(r"stretch row (\w+), (met|missed)[^:]*: (.*)", note)
        if match:
            items[match[1]] = {"name": match[1], "status": "pass" if match[2] == "met" else "fail", "text": match[3]}
    return report["verdict"], items


def fitted_q(signoff):
    """Q fitted at the core's B nodes by the ac bench: (corner, range, code) to Q, from the run's values."""
    path = signoff / "lecbiquad" / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    values = {}
    for row in csv.DictReader(io.StringIO(path.read_text())):
        if row["row"] != "q_fit":
            continue
        match = re.fullmatch(r"(\w+) code=([\d.]+) range=([\d.]+)", row["where"])
        if not match:
            raise DatasheetError(f"{path}: unread place {row['where']!r} of q_fit")
        values[match[1], int(float(match[3])), int(float(match[2]))] = float(row["value"])
    expected = {(corner, bank, code) for corner in CORNERS for bank in (0, 1) for code in Q_CODES}
    if set(values) != expected:
        raise DatasheetError(f"{path}: q_fit is not given at every corner, range and code {Q_CODES}")
    return values


def model_tables(signoff):
    tables = {}
    for corner in CORNERS:
        rows = read_csv(signoff / "lecbiquad" / "spec" / "model" / corner / "model_table.csv")
        tables[corner] = {(int(float(row["range"])), int(float(row["code"]))): row for row in rows}
        if len(tables[corner]) != 128:
            raise DatasheetError(f"model table of {corner} holds {len(tables[corner])} codes, not 128")
    return tables


def model_figures(signoff):
    figures = {}
    for corner in CORNERS:
        log = signoff / "lecbiquad" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: file not found")
        figures[corner] = {match[1]: float(match[2])
                           for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    return figures


# ---- FORMATTING ----

def si(value, unit):
    if value is None or not math.isfinite(value):
        return "n/a"
    for factor, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= factor:
            return f"{value / factor:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def table(header, rows, title=None):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [f".. table:: {title}", ""] if title else []
    indent = "   " if title else ""
    lines += [indent + rule, indent + " ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), indent + rule]
    lines += [indent + " ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines += [indent + rule, ""]
    return lines


def quantity(value, unit, digits=4):
    if unit == "Hz":
        return si(value, unit)
    return f"{value:.{digits}g} {unit}".strip()


def limit_words(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {quantity(row['min'], unit)}"
    return f"at most {quantity(row['max'], unit)}"


def margin_words(row, item):
    match = ITEM.fullmatch(item["text"])
    if not match:
        raise DatasheetError(f"row {row['name']}: unread text {item['text']!r}")
    worst = float(match["value"])
    least = float(match["least"]) if match["least"] else worst
    greatest = float(match["greatest"]) if match["greatest"] else worst
    margins = []
    if "min" in row:
        margins.append(least - row["min"] if row.get("statistic") is None else worst - row["min"])
    if "max" in row:
        margins.append(row["max"] - greatest if row.get("statistic") is None else row["max"] - worst)
    return match, min(margins)


# ---- PLOTS ----

def plot_cutoff(path, models, sweep):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), **PLOT)
    codes = np.arange(64)
    for bank, axis in zip((0, 1), axes):
        for corner, style in zip(CORNERS, ("-", "--", ":")):
            axis.semilogy(codes, [float(models[corner][bank, code]["fc_hz"]) for code in codes], "k" + style,
                          linewidth=1, label=f"model, {corner}")
            points = [(int(row["code"]), float(row["fc_hz"])) for row in sweep
                      if row["corner"] == corner and int(row["range"]) == bank and row["status"] == "ok"]
            if points:
                axis.semilogy(*zip(*points[::3]), "o", markersize=2.5, label=f"extracted, {corner}")
        axis.set_xlabel("code")
        axis.set_title(RANGE_WORDS[bank], fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("cutoff (Hz)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_response(path, responses):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0), **PLOT)
    for bank, axis in zip((0, 1), axes):
        for code in RESPONSE_CODES:
            frequency, gain = responses[bank, code]
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=f"code {code}")
        axis.set_ylim(-60, 5)
        axis.set_xlim(1e3, 1e9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(RANGE_WORDS[bank] + ", tt", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_codes(path, models, hd3, noise, power):
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.8), **PLOT)
    codes = np.arange(64)
    for bank, colour in ((0, "tab:blue"), (1, "tab:red")):
        for column, measured, axis, rows in (("hd3_dbc", "hd3_dbc", axes[0], hd3),
                                             ("noise_uvrms", "vn_uvrms", axes[1], noise)):
            axis.plot(codes, [float(models["tt"][bank, code][column]) for code in codes], color=colour,
                      linewidth=1, label=f"model, range {bank}")
            points = [(int(row["code"]), float(row[measured])) for row in rows
                      if row["corner"] == "tt" and int(row["range"]) == bank and row["status"] == "ok"]
            if points:
                axis.plot(*zip(*points), "o", color=colour, markersize=3, label=f"extracted, range {bank}")
        points = [(int(row["code"]), float(row["p_uw"])) for row in power
                  if row["corner"] == "tt" and int(row["range"]) == bank and row["status"] == "ok"]
        if points:
            axes[2].plot(*zip(*points), "o-", color=colour, markersize=3, linewidth=1, label=f"extracted, range {bank}")
    for axis, label in zip(axes, ("HD3 at fc/5 (dBc)", "noise to fc (uVrms)", "power (uW)")):
        axis.set_xlabel("code")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6)
    axes[2].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---- SECTIONS ----

def cutoff_table(models, sweep):
    extracted = {(row["corner"], int(row["range"]), int(row["code"])): row for row in sweep}
    header = ["code"]
    for bank in (0, 1):
        header += [f"{'low' if bank == 0 else 'high'}, {corner}" for corner in CORNERS] + [
            f"{'low' if bank == 0 else 'high'}, model tt"]
    rows = []
    for code in range(64):
        cells = [str(code)]
        for bank in (0, 1):
            for corner in CORNERS:
                row = extracted.get((corner, bank, code))
                if row is None:
                    raise DatasheetError(f"sweep table has no code {code}, range {bank}, {corner}")
                cells.append(f"{float(row['fc_hz']) / 1e3:.1f}" if row["status"] == "ok" else row["status"])
            cells.append(f"{float(models['tt'][bank, code]['fc_hz']) / 1e3:.1f}")
        rows.append(cells)
    return header, rows


def common_mode_holds(rows, cm):
    """Each level of the input common mode with the worst of each row there, and whether all hold."""
    ends = {(0, 0): "fc_low_code0", (0, 63): "fc_low_code63", (1, 0): "fc_high_code0", (1, 63): "fc_high_code63"}
    levels = sorted({float(row["vcm_v"]) for row in cm})
    summary = []
    for level in levels:
        here = [row for row in cm if float(row["vcm_v"]) == level]
        if any(row["status"] != "ok" for row in here):
            raise DatasheetError(f"input_cm.csv: a point at {level:g} V is not ok")
        held = True
        for row in here:
            limit = rows[ends[int(row["range"]), int(row["code"])]]
            fc = float(row["fc_hz"])
            held &= fc <= limit.get("max", math.inf) and fc >= limit.get("min", -math.inf)
        gains = [float(row["dc_gain_db"]) for row in here]
        peaks = [float(row["peak_db"]) for row in here]
        margins = [float(row["margin_mv"]) for row in here if row["margin_mv"]]
        held &= rows["dc_gain"]["min"] <= min(gains) and max(gains) <= rows["dc_gain"]["max"]
        held &= max(peaks) <= rows["peaking"]["max"]
        held &= min(margins) >= rows["saturation"]["min"]
        summary.append((level, min(gains), max(gains), max(peaks), min(margins), held))
    return summary


def sweep_rows(rows, column, scale=1.0, digits=3):
    cells = {}
    for row in rows:
        key = (row["corner"], int(row["range"]), int(row["code"]))
        cells[key] = f"{float(row[column]) * scale:.{digits}g}" if row["status"] == "ok" else row["status"]
    return cells


def write(args):
    signoff = pathlib.Path(args.signoff)
    sweeps = pathlib.Path(args.sweeps)
    out = pathlib.Path(args.out)
    rows = load_rows()
    verdict, items = spec_items(signoff / "lecbiquad" / "report.json")
    core_report = json.loads((signoff / "lecbiquad_core" / "report.json").read_text())
    area = core_report["figures"]["lecbiquad_core.area_um2"]
    models = model_tables(signoff)
    figures = model_figures(signoff)
    q_fit = fitted_q(signoff)
    sweep = read_csv(sweeps / "cutoff.csv")
    hd3 = read_csv(sweeps / "hd3.csv")
    noise = read_csv(sweeps / "noise.csv")
    power = read_csv(sweeps / "power.csv")
    step = read_csv(sweeps / "step.csv")
    cm = common_mode_holds(rows, read_csv(sweeps / "input_cm.csv"))
    holding = [level for level, *_, held in cm if held]
    if not holding:
        raise DatasheetError("the rows hold at no input common mode of input_cm.csv")
    responses = {}
    for bank in (0, 1):
        for code in RESPONSE_CODES:
            responses[bank, code] = transfer(signoff / "lecbiquad" / "spec" / "model" / "tt", f"filter_r{bank}_c{code}.raw")

    plot_cutoff(out / "datasheet_cutoff.png", models, sweep)
    plot_response(out / "datasheet_response.png", responses)
    plot_codes(out / "datasheet_codes.png", models, hd3, noise, power)

    run = args.run
    text = ["lecbiquad datasheet", "===================", "",
            ".. Generated by doc/datasheet.py (make datasheet): edit the script, not this file.", ""]
    text += [
        "lecbiquad is a receive baseband low-pass filter for a zero-IF radio on IHP SG13G2 at 1.2 V: a fully",
        "differential second-order Butterworth composite source-follower biquad of ``sg13_lv_pmos`` devices",
        "in weak inversion, each with its bulk on its source. A 6-bit current-steering DAC tunes the cutoff",
        "on two ranges, 150 kHz to 2 MHz and 1.5 MHz to 20 MHz, from a 1 uA PTAT reference.",
        "",
        "Every figure names where it comes from:",
        "",
        f"- *extracted*: ngspice on the drawn core as Magic extracts it (capacitance only, with the",
        "  n-well junctions of its drawn wells), with the DAC, replica and buffers as schematic;",
        f"- *model*: ``lecbiquad/model.py`` on the parameters that the ``model`` bench reads from block",
        "  runs of the same corner (the DAC's IOUT at every code, and the extracted core's admittances,",
        "  operating point and buffer at codes 0, 7, 31 and 63).",
        "",
        f"Unless a table says otherwise, the rows and the model come from {run}, and the sweeps over the",
        f"code from {args.sweeps_run} (tables in ``doc/sweeps/``, each naming its configuration and",
        "benches). The three corners are:",
        "",
    ]
    text += table(["corner", "process, supply, temperature, passives"],
                  [[corner, CORNER_WORDS[corner]] for corner in CORNERS])

    # PINS
    text += ["Pins", "----", ""]
    text += table(["pin", "direction", "function"], [
        ["VDD, VSS", "supply", "1.08 to 1.32 V"],
        ["INP, INN", "in", "differential input, 0.25 V common mode, from a 2 kOhm differential source"],
        ["OUTP, OUTN", "out", "differential output, 1 pF load on each"],
        ["IREF", "in", "1 uA PTAT reference current at 27 C, into the pin"],
        ["D5..D0", "in", "static code, 0 to 63, at VDD or VSS"],
        ["RANGE", "in", "static, 0 for 150 kHz to 2 MHz, 1 for 1.5 to 20 MHz"],
        ["CLK", "in", "reference clock up to 80 MHz, 40 MHz in every bench (``lecbiquad``)"],
        ["RSTN", "in", "calibration logic reset, active low, asserted without a clock. It must be low while the "
         "supply comes up, also with CAL low, or CLK must run for three cycles. Until then the code, HALF and "
         "the tone injector are unknown (``lecbiquad``)"],
        ["CAL", "in", "1: the code comes from the search, which starts when RSTN or CAL rises; 0: from D5..D0 "
         "(``lecbiquad``)"],
        ["NDIV7..NDIV0", "in", "static target: the calibration tone is f_CLK / (4 NDIV) (``lecbiquad``)"],
        ["DONE", "out", "the search has ended and holds its code (``lecbiquad``)"],
        ["CALERR", "out", "with DONE: the tone lies beyond code 0 or code 63 of the range (``lecbiquad``)"],
        ["CODE5..CODE0", "out", "the code in use (``lecbiquad``)"],
    ])

    # CONDITIONS
    text += ["Operating conditions", "--------------------", ""]
    text += table(["quantity", "value", "how it is held"], [
        ["supply", "1.08 to 1.32 V", "rows at 1.08 V (slow_cold), 1.2 V (tt) and 1.32 V (fast_hot)"],
        ["temperature", "0 to 70 C", "rows at 0, 27 and 70 C; drift at 0 and 70 C"],
        ["input common mode", f"0.25 V ({min(holding):g} to {max(holding):g} V)",
         "rows at 0.25 V; cutoff, gain, peaking and saturation over a grid (below)"],
        ["input swing", "100 mVpp differential", "the HD3 and saturation rows"],
        ["reference", "1 uA at 27 C, PTAT", "with 50 MOhm of output resistance in every bench"],
        ["load", "1 pF on each output", "every bench"],
    ])
    text += [
        "Every row is judged at an input common mode of 0.25 V. ``make sweeps`` runs the ``ac`` and",
        "``sat`` benches at codes 0 and 63 of both ranges over a grid of common modes, at the three",
        "corners (saturation at slow_cold, the specification's saturation corner), extracted. The",
        "cutoff rows at both ends of each range, DC gain, peaking and saturation all hold from",
        f"{min(holding):g} to {max(holding):g} V of that grid. HD3 and noise were not run away from 0.25 V.",
        "",
    ]
    text += table(["vcm", "DC gain, dB", "peaking, dB", "saturation margin, mV", "all rows hold"],
                  [[f"{level:g} V", f"{low:.2f} to {high:.2f}", f"{peak:.2f}", f"{margin:.1f}", "yes" if held else "no"]
                   for level, low, high, peak, margin, held in cm], "Input common mode, extracted (make sweeps)")

    # LOCKED ROWS
    text += ["Rows of the specification", "-------------------------", ""]
    text += [f"From {run}, every row judged by ``signoff run signoff/lecbiquad.toml`` (verdict "
             f"{verdict.upper()}). Worst is the value nearest its limit over the corners (for the mismatch",
             "rows, the sample or statistic named), and the margin is its distance to that limit.", ""]
    lines = []
    for name, row in rows.items():
        item = items.get(name)
        if item is None:
            raise DatasheetError(f"row {name} is not in the run's report")
        if item["status"] != "pass":
            lines.append([name, limit_words(row), "not met", item.get("pending", item["text"]), "", item["status"]])
            continue
        match, margin = margin_words(row, item)
        where = match["where"]
        stretch = " (stretch)" if row.get("stretch") else ""
        source = {"model_fc": "model against extracted", "model_msb_step": "model"}.get(name, "extracted")
        if row.get("samples"):
            source += f", {row['samples']} mismatch samples"
        unit = row.get("unit", "")
        lines.append([name + stretch, limit_words(row), quantity(float(match["value"]), unit), where,
                      quantity(margin, "dB" if unit == "dBc" else unit, 3), source])
    text += table(["row", "limit", "worst", "where", "margin", "source"], lines)

    # CUTOFF
    text += ["Cutoff against the code", "-----------------------", ""]
    text += ["The -3 dB cutoff in kHz at every code, extracted at the three corners (``make sweeps``,",
             "nominal, no mismatch) and from the model at tt. The plot shows the model at every corner",
             "as lines and every third extracted code as points.", ""]
    header, cells = cutoff_table(models, sweep)
    text += table(header, cells, "Cutoff in kHz, extracted and model")
    text += [".. image:: datasheet_cutoff.png", "   :width: 90%", ""]
    text += [f"The model agrees with the extracted filter within the row model_fc. At codes 0, 7, 31 and 63",
             "of both ranges the model bench ran the whole extracted filter as well:", ""]
    agreement = []
    for corner in CORNERS:
        for bank in (0, 1):
            cells = [corner, RANGE_WORDS[bank].split(" (")[0]]
            for code in (0, 7, 31, 63):
                cells.append(f"{figures[corner][f'fc_r{bank}_c{code}_err_pct']:+.2f} %")
            agreement.append(cells)
    text += table(["corner", "range", "code 0", "code 7", "code 31", "code 63"], agreement,
                  "Model fc against extracted fc, model bench")

    # RESPONSE
    text += ["Frequency response", "------------------", ""]
    text += ["Extracted, tt, from the whole filter that the model bench runs at codes 0, 31 and 63.", ""]
    lines = []
    for bank in (0, 1):
        for code in RESPONSE_CODES:
            frequency, gain = responses[bank, code]
            lines.append([RANGE_WORDS[bank].split(" (")[0], code, si(cutoff_hz(frequency, gain), "Hz"),
                          f"{dc_gain_db(frequency, gain):.2f} dB", f"{peaking_db(frequency, gain):.2f} dB",
                          f"{q_fit['tt', bank, code]:.3f}", f"{float(models['tt'][bank, code]['q']):.3f}"])
    text += table(["range", "code", "cutoff", "DC gain", "peaking", "Q (fitted)", "Q (model)"], lines)
    text += [".. image:: datasheet_response.png", "   :width: 90%", ""]
    text += ["Q is fitted by the ``ac`` bench to the response at the active bank's B nodes, from 0.1 to 3 fc,",
             "with a numerator that takes up the feed-forward zeros, so it is the Q of the core's poles",
             f"(extracted, {run}). Complementary dummies on the M2 segments hold it over the code.", ""]
    lines = []
    for corner in CORNERS:
        for bank in (0, 1):
            lines.append([corner, RANGE_WORDS[bank].split(" (")[0]] + [f"{q_fit[corner, bank, code]:.3f}" for code in Q_CODES])
    text += table(["corner", "range"] + [f"code {code}" for code in Q_CODES], lines, "Q of the core's poles, extracted")

    # CODE
    text += ["Distortion, noise and power against the code", "--------------------------------------------", ""]
    text += ["HD3 is for a 100 mVpp differential tone at fc/5, noise is differential at the output from",
             "10 Hz to fc, both extracted (``make sweeps``) with the model beside them. The model reads its",
             "noise from the core's output noise at 100 Hz in the model bench, split by source into the",
             "channel and flicker noise of the core and of the buffers. Power is from VDD, averaged at the",
             "end of the bias settling after a supply ramp. The sweeps ran HD3 and power at codes 0, 15, 31,",
             "47 and 63 and noise at code 7 as well (n/a where a code was not in the sweep). The plot is at",
             "tt.", ""]
    hd3_cells, noise_cells = sweep_rows(hd3, "hd3_dbc"), sweep_rows(noise, "vn_uvrms")
    power_cells = sweep_rows(power, "p_uw")
    lines = []
    for corner in CORNERS:
        for bank in (0, 1):
            for code in sorted({int(row["code"]) for row in hd3 + noise + power}):
                model_row = models[corner][bank, code]
                lines.append([corner, bank, code,
                              hd3_cells.get((corner, bank, code), "n/a"), f"{float(model_row['hd3_dbc']):.1f}",
                              noise_cells.get((corner, bank, code), "n/a"),
                              f"{float(model_row['noise_uvrms']):.0f}",
                              power_cells.get((corner, bank, code), "n/a")])
    text += table(["corner", "range", "code", "HD3 dBc", "HD3 model", "noise uVrms", "noise model", "power uW"],
                  lines, "HD3, noise and power, extracted and model")
    text += [".. image:: datasheet_codes.png", "   :width: 95%", ""]

    # START-UP
    text += ["Start-up and step response", "--------------------------", ""]
    text += ["From the start of a 1 us supply ramp until the outputs' common mode stays within 1 mV, then",
             "a 50 mV differential input step with 10 ns edges (``make sweeps``, extracted).", ""]
    lines = [[row["corner"], row["range"], row["code"],
              *(f"{float(row[column]):.3g}" if row["status"] == "ok" else row["status"]
                for column in ("startup_us", "overshoot_pct", "settle_us"))] for row in step]
    text += table(["corner", "range", "code", "start-up us", "overshoot %", "1 % settling us"], lines)

    # LAYOUT
    text += ["Layout", "------", ""]
    text += [f"The core is drawn in Magic (``layout/lecbiquad_core.tcl``) and covers {area:,.0f} um2, from",
             f"{run} (``signoff/lecbiquad_core.toml``, which also runs DRC and LVS on it). The DAC, replica",
             "and buffers are simulated as schematics and are not drawn.", "",
             ".. image:: lecbiquad_core_layout.png", "   :width: 45%", ""]

    # SOURCES
    text += ["Sources of the sweep tables", "---------------------------", ""]
    for name in ("cutoff", "hd3", "noise", "power", "step", "input_cm"):
        text += [f"``doc/sweeps/{name}.csv``:", ""] + [f"   {line}" for line in sweep_comment(sweeps / f"{name}.csv")]
        text += [""]

    (out / "datasheet.rst").write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="build/signoff of a whole run of every configuration")
    parser.add_argument("--run", required=True, help="words naming that run, e.g. 'the CI run of abc1234'")
    parser.add_argument("--sweeps", default=str(ROOT / "doc" / "sweeps"))
    parser.add_argument("--sweeps-run", default="``make sweeps``", help="words naming the run of the sweep tables")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        write(args)
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
