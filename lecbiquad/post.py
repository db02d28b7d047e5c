"""Figures of one bench run, printed as name = number lines."""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from .measure import (MeasurementError, attenuation_db, cutoff_hz, dc_gain_db, fit_biquad, fit_pole_pairs,
                      hd3_dbc, integrated_noise_vrms, peaking_db, tone_amplitudes)
from .raw import RawFileError, read_noise_sources, read_raw

CODES = 64
RANGES = 2
MSB_CODE = 32
REPEAT_CODE = 31
NOISE_LOW_HZ = 10.0
Q_BAND = (0.1, 3.0)  # band of the core's biquad fit, in fc

# Noise sources by the deck's instance and the device model's label. PSP labels its channel noise
# idid and igig (the part carried with the induced gate noise) and its flicker noise flicker.
NOISE_SOURCE = re.compile(r"onoise_\w\.([^.]+)\..*_(idid|igig|ididedge|flicker)")
NOISE_LEFT = 0.01  # share of the output noise that may lie outside the groups


class BenchFileError(Exception):
    pass


# ---- RUN FOLDER ----

def read_parameters(folder, keys):
    path = folder / "bench.txt"
    if not path.is_file():
        raise BenchFileError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchFileError(f"{path}:{number}: line {line!r} is not 'key = value'")
        values[match.group(1).lower()] = match.group(2)

    parameters = {}
    for key in keys:
        if key not in values:
            raise BenchFileError(f"{path}: no '{key}' line")
        try:
            parameters[key] = float(values[key])
        except ValueError:
            raise BenchFileError(f"{path}: {key} = {values[key]!r} is not a number") from None
        if not math.isfinite(parameters[key]):
            raise BenchFileError(f"{path}: {key} is not finite")
    return parameters


def transfer(folder, name):
    raw = read_raw(folder / name)
    return raw.scale, (raw["v(outp)"] - raw["v(outn)"]) / (raw["v(inp)"] - raw["v(inn)"])


def waveforms(folder, name):
    raw = read_raw(folder / name)
    return raw.scale, raw["v(outp)"] - raw["v(outn)"], raw["v(inp)"] - raw["v(inn)"]


# ---- BENCHES ----

def output_response(raw):
    """Frequency, response from the input pins to the outputs, and its cutoff."""
    freq = raw.scale
    h = (raw["v(outp)"] - raw["v(outn)"]) / (raw["v(inp)"] - raw["v(inn)"])
    return freq, h, cutoff_hz(freq, h)


def bench_ac(folder):
    raw = read_raw(folder / "ac.raw")
    freq, h, fc = output_response(raw)

    # The core's response from its input pins to the active bank's B nodes, which the outputs
    # follow crosswise
    core = (raw["coren"] - raw["corep"]) / (raw["v(gp)"] - raw["v(gn)"])
    f0, q, _ = fit_biquad(freq, core, Q_BAND[0] * fc, Q_BAND[1] * fc)
    return {
        "fc_hz": fc,
        "gain_db": dc_gain_db(freq, h),
        "peak_db": peaking_db(freq, h),
        "atten10_db": attenuation_db(freq, h, 10 * fc),
        "q_fit": q,
        "f0_fit_hz": f0,
    }


def bench_ac4(folder):
    raw = read_raw(folder / "ac4.raw")
    freq, h, fc = output_response(raw)

    # The cascade's two pairs of poles, from its input pins to section b's active B nodes: section
    # b loads section a through Cgs1, so neither section alone is a biquad. The pair of lower Q
    # is section a's.
    cascade = (raw["bp"] - raw["bn"]) / (raw["v(gp)"] - raw["v(gn)"])
    (f0_a, q_a), (f0_b, q_b) = fit_pole_pairs(freq, cascade, Q_BAND[0] * fc, Q_BAND[1] * fc, 2)
    return {
        "fc_hz": fc,
        "gain_db": dc_gain_db(freq, h),
        "peak_db": peaking_db(freq, h),
        "atten4_db": attenuation_db(freq, h, 4 * fc),
        "q_a": q_a,
        "q_b": q_b,
        "f0_a_hz": f0_a,
        "f0_b_hz": f0_b,
        "f0_ratio_pct": 100 * (f0_b / f0_a - 1),
    }


def window_start(time, periods, frequency):
    """The window holds the last whole number of periods of the given tone."""
    if periods < 1 or periods != int(periods):
        raise MeasurementError(f"window_periods = {periods:g} is not a whole number of periods")
    return time[-1] - periods / frequency


def bench_hd3(folder):
    parameters = read_parameters(folder, ["tone_hz", "window_periods"])
    time, output, _ = waveforms(folder, "hd3.raw")
    start = window_start(time, parameters["window_periods"], parameters["tone_hz"])
    return {"hd3_dbc": hd3_dbc(time, output, parameters["tone_hz"], start=start)}


def bench_tran(folder):
    parameters = read_parameters(folder, ["pass_hz", "reject_hz", "window_periods"])
    time, output, source = waveforms(folder, "tran.raw")
    tones = [parameters["pass_hz"], parameters["reject_hz"]]
    start = window_start(time, parameters["window_periods"], parameters["pass_hz"])
    gain_db = 20 * np.log10(tone_amplitudes(time, output, tones, start) / tone_amplitudes(time, source, tones, start))
    return {"pass_db": gain_db[0], "reject_db": gain_db[0] - gain_db[1]}


def bench_noise(folder):
    freq, h = transfer(folder, "ac.raw")
    noise = read_raw(folder / "noise.raw")
    fc = cutoff_hz(freq, h)
    vrms = integrated_noise_vrms(noise.scale, noise["onoise_spectrum"], NOISE_LOW_HZ, fc)
    return {"vn_uvrms": vrms * 1e6}


def noise_groups(path, frequency, blocks):
    """Output noise density at one frequency of each block's channel and flicker noise, V^2/Hz, as
    {block_channel, block_flicker}, from a noise plot written with every source. blocks maps the
    deck's instance names to block names. Every group must hold noise, and the groups together
    must hold the whole output noise."""
    scale, sources = read_noise_sources(path)
    at = np.flatnonzero(np.isclose(scale, frequency, rtol=1e-6))
    if at.size != 1:
        raise MeasurementError(f"{path}: no noise point at {frequency:g} Hz")
    if "onoise_spectrum" not in sources:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    groups = {f"{block}_{kind}": 0.0 for block in blocks.values() for kind in ("channel", "flicker")}
    for name, power in sources.items():
        match = NOISE_SOURCE.fullmatch(name)
        if match and match.group(1) in blocks:
            kind = "flicker" if match.group(2) == "flicker" else "channel"
            groups[f"{blocks[match.group(1)]}_{kind}"] += float(power[at[0]])
    empty = [group for group, value in groups.items() if not value > 0]
    if empty:
        raise MeasurementError(f"{path}: no {', '.join(empty)} noise at {frequency:g} Hz")
    left = 1 - sum(groups.values()) / float(sources["onoise_spectrum"][at[0]])
    if abs(left) > NOISE_LEFT:
        raise MeasurementError(f"{path}: {100 * left:.3g} % of the output noise at {frequency:g} Hz lies outside "
                               "the groups")
    return groups


def bench_mono(folder):
    cutoffs = [[file_cutoff(folder, f"mono_r{range_}_c{code}.raw") for code in range(CODES)]
               for range_ in range(RANGES)]
    return mono_figures(cutoffs, file_cutoff(folder, "mono_repeat.raw"))


def file_cutoff(folder, name):
    try:
        return cutoff_hz(*transfer(folder, name))
    except MeasurementError as error:
        raise MeasurementError(f"{folder / name}: {error}") from error


def mono_figures(cutoffs, repeat):
    steps = np.concatenate([np.diff(fc) / fc[:-1] for fc in np.asarray(cutoffs, dtype=float)])
    low = cutoffs[0]
    mean_step = (low[-1] - low[0]) / (len(low) - 1)
    if mean_step <= 0:
        raise MeasurementError("low range cutoff does not rise from the first code to the last")
    return {
        "reversals": int(np.count_nonzero(steps <= 0)),
        "min_step_pct": 100 * steps.min(),
        "msb_step_lsb": (low[MSB_CODE] - low[MSB_CODE - 1]) / mean_step,
        "repeat_pct": 100 * (repeat / low[REPEAT_CODE] - 1),
    }


BENCHES = {
    "ac": bench_ac,
    "ac4": bench_ac4,
    "hd3": bench_hd3,
    "tran": bench_tran,
    "noise": bench_noise,
    "mono": bench_mono,
}


# ---- COMMAND LINE ----

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return f"{name} = {float(value):.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lecbiquad.post",
                                     description="Print the figures of a bench run in $SIGNOFF_DIR or here.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()

    # Every figure is formatted before any is printed, so a failure leaves stdout empty.
    try:
        lines = [format_figure(name, value) for name, value in BENCHES[arguments.bench](folder).items()]
    except (RawFileError, MeasurementError, BenchFileError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
