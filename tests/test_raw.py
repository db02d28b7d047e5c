import math

import numpy as np
import pytest

from conftest import run_ngspice, write_raw
from lecbiquad.raw import RawFileError, read_noise_sources, read_raw

RC_S = 1e3 * 1e-9

RC_DECK = """* differential RC low-pass
vinp inp 0 dc 0.6 ac 0.5 sin(0.6 0.1 100k)
vinn inn 0 dc 0.6 ac -0.5 sin(0.6 -0.1 100k)
rp inp outp 1k
cp outp 0 1n
rn inn outn 1k
cn outn 0 1n
.control
ac dec 10 1k 10meg
write ac.raw v(outp) v(outn) v(inp) v(inn)
tran 0.1u 50u
linearize
write tran.raw v(outp) v(outn)
set filetype=ascii
setplot ac1
write ac_ascii.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice(folder, RC_DECK)
    return folder


# ---- FILES WRITTEN BY NGSPICE ----

@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_ac_file(ngspice_files, name):
    raw = read_raw(ngspice_files / name)
    assert raw.scale_name == "frequency"
    assert len(raw.scale) == 41
    assert raw.scale[0] == pytest.approx(1e3) and raw.scale[-1] == pytest.approx(1e7)
    assert raw.scale.dtype == float
    expected = 0.5 / (1 + 2j * math.pi * raw.scale * RC_S)
    assert np.allclose(raw["v(outp)"], expected, rtol=1e-6)
    assert np.allclose(raw["outn"], -expected, rtol=1e-6)
    assert np.allclose(raw["V(INP)"], 0.5)
    assert raw["frequency"] is raw.scale


def test_transient_file(ngspice_files):
    raw = read_raw(ngspice_files / "tran.raw")
    assert raw.scale_name == "time"
    assert np.allclose(np.diff(raw.scale), 0.1e-6, rtol=1e-6)
    assert raw.scale[-1] == pytest.approx(50e-6)
    assert set(raw) >= {"time", "v(outp)", "v(outn)", "outp", "outn"}
    assert raw["outp"][-200:].mean() == pytest.approx(0.6, abs=0.01)


def test_missing_vector(ngspice_files):
    raw = read_raw(ngspice_files / "tran.raw")
    assert "v(inp)" not in raw
    with pytest.raises(RawFileError, match=r"tran\.raw.*no vector 'v\(inp\)'"):
        raw["v(inp)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match=r"absent\.raw: file not found"):
        read_raw(tmp_path / "absent.raw")


def test_writer_matches_ngspice_layout(ngspice_files, tmp_path):
    original = ngspice_files / "ac.raw"
    raw = read_raw(original)
    copy = tmp_path / "copy.raw"
    names = ["frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    write_raw(copy, "AC Analysis", {name: raw[name] for name in names}, complex_values=True)
    data = original.read_bytes()
    assert copy.read_bytes().split(b"Binary:\n")[1] == data.split(b"Binary:\n")[1]


# ---- DAMAGED FILES ----

def damaged(content, kind):
    header, data = content.split(b"Binary:\n")
    if kind == "empty":
        return b""
    if kind == "header_cut":
        return header[:len(header) // 2]
    if kind == "data_cut_half":
        return content[:len(header) + 8 + len(data) // 2]
    if kind == "data_cut_byte":
        return content[:-1]
    if kind == "extra_bytes":
        return content + bytes(16)
    if kind == "points_more":
        return content.replace(b"No. Points: 41", b"No. Points: 42")
    if kind == "points_fewer":
        return content.replace(b"No. Points: 41", b"No. Points: 40")
    if kind == "points_junk":
        return content.replace(b"No. Points: 41", b"No. Points: 4x")
    if kind == "variables_more":
        return content.replace(b"No. Variables: 5", b"No. Variables: 6")
    if kind == "no_plotname":
        return content.replace(b"Plotname:", b"Plotxame:")
    if kind == "no_binary_line":
        return content.replace(b"Binary:\n", b"Bnary:\n")
    if kind == "nan_value":
        values = np.frombuffer(data, dtype="<f8").copy()
        values[37] = np.nan
        return header + b"Binary:\n" + values.tobytes()
    if kind == "random":
        return np.random.default_rng(1).integers(0, 256, len(content), dtype=np.uint8).tobytes()
    raise ValueError(kind)


BINARY_DAMAGE = {
    "empty": "empty",
    "header_cut": "no 'Binary:'",
    "data_cut_half": "truncated",
    "data_cut_byte": "truncated",
    "extra_bytes": "beyond",
    "points_more": "truncated",
    "points_fewer": "beyond",
    "points_junk": "not integers",
    "variables_more": "variables",
    "no_plotname": "no 'plotname'",
    "no_binary_line": "no 'Binary:'",
    "nan_value": "not finite",
    "random": "no 'Binary:'",
}


@pytest.mark.parametrize("kind", sorted(BINARY_DAMAGE))
def test_damaged_binary_file(ngspice_files, tmp_path, kind):
    path = tmp_path / "broken.raw"
    path.write_bytes(damaged((ngspice_files / "ac.raw").read_bytes(), kind))
    with pytest.raises(RawFileError, match=r"broken\.raw: .*" + BINARY_DAMAGE[kind]):
        read_raw(path)


ASCII_DAMAGE = {
    "cut": (lambda text: text[:len(text) // 2], "values where 41 points need"),
    "junk": (lambda text: text.replace("e-01,", "x-01,", 1), "unreadable"),
    "points_fewer": (lambda text: text.replace("No. Points: 41", "No. Points: 40"), "values where 40 points need"),
    "index_skipped": (lambda text: text.replace("\n 7\t", "\n 8\t", 1), "out of sequence"),
}


@pytest.mark.parametrize("kind", sorted(ASCII_DAMAGE))
def test_damaged_ascii_file(ngspice_files, tmp_path, kind):
    change, message = ASCII_DAMAGE[kind]
    path = tmp_path / "broken.raw"
    path.write_text(change((ngspice_files / "ac_ascii.raw").read_text()))
    with pytest.raises(RawFileError, match=r"broken\.raw: .*" + message):
        read_raw(path)


def test_scale_out_of_order(tmp_path):
    path = tmp_path / "order.raw"
    write_raw(path, "Transient Analysis", {"time": [0.0, 2e-9, 1e-9], "v(outp)": [0.0, 1.0, 2.0]})
    with pytest.raises(RawFileError, match="not strictly increasing"):
        read_raw(path)


def test_first_vector_not_a_scale(tmp_path):
    path = tmp_path / "scale.raw"
    write_raw(path, "Transient Analysis", {"v(outp)": [0.0, 1.0], "time": [0.0, 1e-9]})
    with pytest.raises(RawFileError, match="not a frequency or time scale"):
        read_raw(path)


# ---- NOISE SOURCES ----

NOISE_DECK = """* resistor noise of a differential RC low-pass, by source
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
rp inp outp 1k
cp outp 0 1n
rn inn outn 2k
cn outn 0 1n
.control
noise v(outp, outn) vinp dec 10 1k 1meg 1
setplot noise1
write noise.raw all
set filetype=ascii
write noise_ascii.raw all
.endc
.end
"""


@pytest.mark.parametrize("name", ["noise.raw", "noise_ascii.raw"])
def test_noise_sources_of_ngspice(tmp_path, name):
    run_ngspice(tmp_path, NOISE_DECK)
    frequency, sources = read_noise_sources(tmp_path / name)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e6)
    kt4 = 4 * 1.380649e-23 * 300.15
    for name, ohms in (("onoise_rp", 1e3), ("onoise_rn", 2e3)):
        expected = kt4 * ohms / (1 + (2 * math.pi * frequency * ohms * 1e-9) ** 2)
        assert np.allclose(sources[name], expected, rtol=1e-3, atol=0)
    assert np.allclose(sources["onoise_rp"] + sources["onoise_rn"], sources["onoise_spectrum"], rtol=1e-6, atol=0)


def test_noise_sources_sum_a_repeated_name(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, "Noise Spectral Density Curves", [
        ("frequency", [100.0, 1000.0]), ("onoise_spectrum", [5.0, 0.5]),
        ("onoise_m1_flicker", [3.0, 0.3]), ("onoise_m1_flicker", [4.0, 0.4])])
    frequency, sources = read_noise_sources(path)
    assert list(frequency) == [100.0, 1000.0]
    assert np.allclose(sources["onoise_m1_flicker"], [25.0, 0.25], atol=0)
    assert np.allclose(sources["onoise_spectrum"], [25.0, 0.25], atol=0)


@pytest.mark.parametrize("change, message", [
    (lambda data: data[:-8], "truncated"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: 3"), "truncated"),
    (lambda data: data.replace(b"\tfrequency\t", b"\ttime\t"), "not frequency"),
    (lambda data: b"", "empty"),
])
def test_noise_sources_of_a_damaged_file(tmp_path, change, message):
    path = tmp_path / "noise.raw"
    write_raw(path, "Noise Spectral Density Curves",
              [("frequency", [100.0, 1000.0]), ("onoise_spectrum", [5.0, 0.5]), ("onoise_rp", [5.0, 0.5])])
    path.write_bytes(change(path.read_bytes()))
    with pytest.raises(RawFileError, match=message):
        read_noise_sources(path)


def test_noise_sources_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="file not found"):
        read_noise_sources(tmp_path / "absent.raw")
