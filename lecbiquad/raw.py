"""Checked reading of ngspice raw files written by the write command."""
import pathlib
import re

import numpy as np
from spicelib import RawRead

BINARY_MARK = b"\nBinary:\n"
ASCII_MARK = b"\nValues:\n"
SCALE_NAMES = ("frequency", "time")


class RawFileError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


class RawData(dict):
    """Vectors by lower-case name; a missing name raises RawFileError."""

    def __init__(self, path, plot_name, scale_name, vectors):
        super().__init__(vectors)
        self.path = path
        self.plot_name = plot_name
        self.scale_name = scale_name

    @property
    def scale(self):
        return self[self.scale_name]

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __contains__(self, name):
        return super().__contains__(name.lower())

    def __missing__(self, name):
        raise RawFileError(self.path, f"no vector {name!r}; the file holds {', '.join(sorted(self))}")


def checked_plot(path, repeats=False):
    """Header fields, vector names, data format, data and whether it is complex, of a raw file whose
    data section holds as many values as its header says."""
    if not path.is_file():
        raise RawFileError(path, "file not found")
    content = path.read_bytes()
    if not content:
        raise RawFileError(path, "file is empty")

    header, data_format, data = split_header(path, content)
    fields, names = parse_header(path, header, repeats=repeats)
    is_complex = "complex" in fields["flags"].lower()
    check_data_size(path, data_format, data, fields["points"], len(names), is_complex)
    return fields, names, data_format, data, is_complex


def read_raw(path):
    path = pathlib.Path(path)
    fields, names, data_format, data, is_complex = checked_plot(path)
    points = fields["points"]

    # spicelib reads the values; the checks above and below catch what it lets through
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if raw.get_nr_plots() != 1:
            raise RawFileError(path, f"holds {raw.get_nr_plots()} plots where one is expected")
        waves = {name.lower(): np.asarray(raw.get_wave(name)) for name in raw.get_trace_names()}
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(path, f"unreadable ({type(error).__name__}: {error})") from error

    vectors = {}
    for name in names:
        if name not in waves:
            raise RawFileError(path, f"vector {name!r} of the header was not read")
        values = waves[name]
        if len(values) != points:
            raise RawFileError(path, f"vector {name!r} has {len(values)} points, the header says {points}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(path, f"vector {name!r} holds values that are not finite")
        vectors[name] = values

    # scale
    scale_name = names[0]
    if scale_name not in SCALE_NAMES:
        raise RawFileError(path, f"first vector is {scale_name!r}, not a frequency or time scale")
    scale = vectors[scale_name].real
    if np.any(np.diff(scale) <= 0):
        raise RawFileError(path, f"{scale_name} is not strictly increasing")
    vectors[scale_name] = scale

    # node names without v()
    for name in names:
        match = re.fullmatch(r"v\((\w+)\)", name)
        if match and match.group(1) not in vectors:
            vectors[match.group(1)] = vectors[name]
    return RawData(path, fields["plotname"], scale_name, vectors)


def read_noise_sources(path):
    """Frequency and the power density of every source in a noise plot written with 'write FILE all'
    after a noise run with pts_per_summary, by lower-case name. ngspice gives two sources of one
    device the same name where the model labels them alike (PSP's channel and edge flicker noise),
    so a repeated name holds the sum of their power."""
    path = pathlib.Path(path)
    fields, names, data_format, data, is_complex = checked_plot(path, repeats=True)
    points = fields["points"]
    if names[0] != "frequency":
        raise RawFileError(path, f"first vector is {names[0]!r}, not frequency")
    if data_format == "binary":
        values = np.frombuffer(data, dtype="<c16" if is_complex else "<f8").reshape(points, len(names))
    else:
        rows = data.decode("ascii").split()
        rows = [rows[point * (len(names) + 1) + 1:(point + 1) * (len(names) + 1)] for point in range(points)]
        try:
            values = np.array([[complex(*map(float, token.split(","))) if is_complex else float(token)
                                for token in row] for row in rows])
        except (TypeError, ValueError):
            raise RawFileError(path, "values section holds a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise RawFileError(path, "holds values that are not finite")

    frequency = values[:, 0].real
    if np.any(np.diff(frequency) <= 0):
        raise RawFileError(path, "frequency is not strictly increasing")
    power = {}
    for index, name in enumerate(names[1:], start=1):
        power[name] = power.get(name, 0.0) + np.abs(values[:, index]) ** 2
    return frequency, power


def split_header(path, content):
    marks = [(content.find(mark), mark) for mark in (BINARY_MARK, ASCII_MARK)]
    marks = [(position, mark) for position, mark in marks if position >= 0]
    if not marks:
        raise RawFileError(path, "no 'Binary:' or 'Values:' line; header is truncated or garbled")
    position, mark = min(marks)
    data_format = "binary" if mark == BINARY_MARK else "ascii"
    try:
        header = content[:position].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(path, "header is not ASCII text") from None
    return header, data_format, content[position + len(mark):]


def parse_header(path, header, repeats=False):
    lines = header.splitlines()
    fields = {}
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [variable_name(path, entry, number) for number, entry in enumerate(lines[index + 1:])]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(path, f"header line {line!r} is not 'key: value'")
        fields[key.strip().lower()] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(path, f"header has no '{key}' line")
    try:
        fields["variables"] = int(fields["no. variables"])
        fields["points"] = int(fields["no. points"])
    except ValueError:
        raise RawFileError(path, "header counts of variables or points are not integers") from None
    if fields["points"] < 1:
        raise RawFileError(path, "header says the file holds no points")
    if len(names) != fields["variables"] or len(names) < 2:
        raise RawFileError(path, f"header lists {len(names)} variables but says {fields['variables']}")
    if not repeats and len(set(names)) != len(names):
        raise RawFileError(path, "header lists a variable twice")
    return fields, names


def variable_name(path, entry, number):
    parts = entry.split()
    if len(parts) < 3 or parts[0] != str(number):
        raise RawFileError(path, f"variable line {entry.strip()!r} is not 'index name type'")
    return parts[1].lower()


def check_data_size(path, data_format, data, points, variables, is_complex):
    if data_format == "binary":
        expected = points * variables * (16 if is_complex else 8)
        if len(data) < expected:
            raise RawFileError(path, f"truncated: {len(data)} data bytes where {points} points need {expected}")
        if len(data) > expected:
            raise RawFileError(path, f"{len(data) - expected} bytes beyond the {points} points of the header")
        return

    # ascii: one index and the values of every variable per point
    try:
        tokens = data.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(path, "values section is not ASCII text") from None
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise RawFileError(path, f"{len(tokens)} values where {points} points need {expected}")
    indices = tokens[::variables + 1]
    if indices != [str(point) for point in range(points)]:
        raise RawFileError(path, "point indices of the values section are out of sequence")
