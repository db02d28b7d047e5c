import math
import pathlib
import subprocess

import numpy as np

VECTOR_TYPES = {"frequency": "frequency", "time": "time", "onoise_spectrum": "voltage-density"}


# ---- WRITER OF NGSPICE BINARY RAW FILES ----

def write_raw(path, plot_name, vectors, complex_values=False):
    """Write vectors, the scale first, as ngspice's write command does in binary; vectors is a dict
    or a list of (name, values) pairs, which may repeat a name as ngspice's noise plots do."""
    pairs = list(vectors.items()) if isinstance(vectors, dict) else list(vectors)
    names = [name for name, _ in pairs]
    points = len(pairs[0][1])
    lines = [
        "Title: lecbiquad test vectors",
        f"Plotname: {plot_name}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{VECTOR_TYPES.get(name, 'voltage')}" for index, name in enumerate(names)]
    lines.append("Binary:")

    # one record per point, each variable as one double or a real and imaginary pair
    dtype = "<c16" if complex_values else "<f8"
    records = np.column_stack([np.asarray(values, dtype=dtype) for _, values in pairs])
    pathlib.Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + records.tobytes())


def write_ac(path, freq, h, source=1.0, core=None):
    """AC raw file whose differential transfer is h, split evenly over both sides, with the
    core's B nodes carrying core (h where not given), inverted as the core inverts."""
    core = h if core is None else core
    write_raw(path, "AC Analysis", {
        "frequency": freq,
        "v(outp)": h * source / 2,
        "v(outn)": -h * source / 2,
        "v(inp)": np.full(len(freq), source / 2, dtype=complex),
        "v(inn)": np.full(len(freq), -source / 2, dtype=complex),
        "v(gp)": np.full(len(freq), source / 2, dtype=complex),
        "v(gn)": np.full(len(freq), -source / 2, dtype=complex),
        "corep": -core * source / 2,
        "coren": core * source / 2,
    }, complex_values=True)


def write_transient(path, time, output, source):
    write_raw(path, "Transient Analysis", {
        "time": time,
        "v(outp)": output / 2 + 0.6,
        "v(outn)": -output / 2 + 0.6,
        "v(inp)": source / 2 + 0.6,
        "v(inn)": -source / 2 + 0.6,
    })


def biquad(freq, f0, q, gain=1.0):
    s = 2j * math.pi * np.asarray(freq) / (2 * math.pi * f0)
    return gain / (s ** 2 + s / q + 1)


def run_ngspice(folder, deck):
    """Run a deck in batch mode; a missing ngspice or a failed run fails the test."""
    path = pathlib.Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in log, log[-2000:]
    return log
