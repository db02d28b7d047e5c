import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy.integrate import quad

from conftest import biquad, run_ngspice, write_ac, write_raw, write_transient
from lecbiquad.measure import MeasurementError
from lecbiquad.post import main, mono_figures, noise_groups

ROOT = pathlib.Path(__file__).resolve().parent.parent
SWEEP = np.geomspace(10, 1e9, 8 * 50 + 1)
FIGURE_LINE = re.compile(r"\w+\s*=\s*[-+]?(\d|\.\d|nan|inf)", re.IGNORECASE)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def run_main(capsys, monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main([bench])
    output = capsys.readouterr()
    return status, output.out, output.err


def post(capsys, monkeypatch, folder, bench):
    status, out, err = run_main(capsys, monkeypatch, folder, bench)
    assert status == 0, err
    return figures(out)


def assert_fails(capsys, monkeypatch, folder, bench, message):
    status, out, err = run_main(capsys, monkeypatch, folder, bench)
    assert status != 0
    assert not any(FIGURE_LINE.search(line) for line in out.splitlines()), out
    assert re.search(message, err), err


def cli_environment(folder):
    search_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=search_path)


def write_parameters(folder, **values):
    (folder / "bench.txt").write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))


# ---- AC ----

def test_ac(capsys, monkeypatch, tmp_path):
    write_ac(tmp_path / "ac.raw", SWEEP, biquad(SWEEP, 4.1e6, 1 / math.sqrt(2), gain=0.85), source=0.2)
    result = post(capsys, monkeypatch, tmp_path, "ac")
    assert set(result) == {"fc_hz", "gain_db", "peak_db", "atten10_db", "q_fit", "f0_fit_hz"}
    assert result["q_fit"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert result["f0_fit_hz"] == pytest.approx(4.1e6, rel=1e-3)
    assert result["fc_hz"] == pytest.approx(4.1e6, rel=1e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.85), abs=0.01)
    assert result["peak_db"] == pytest.approx(0.0, abs=0.01)
    assert result["atten10_db"] == pytest.approx(40.0, abs=0.05)


def test_ac_in_current_folder(capsys, monkeypatch, tmp_path):
    q = 1.2
    write_ac(tmp_path / "ac.raw", SWEEP, biquad(SWEEP, 300e3, q))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert main(["ac"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["peak_db"] == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2))), abs=0.01)


def test_ac_q_is_the_cores(capsys, monkeypatch, tmp_path):
    # A buffer pole at 4 fc behind a Butterworth core: the fit reads the core's B nodes
    core = biquad(SWEEP, 2e6, 1 / math.sqrt(2), gain=0.95)
    output = core / (1 + 1j * SWEEP / 8e6)
    write_ac(tmp_path / "ac.raw", SWEEP, output, core=core)
    result = post(capsys, monkeypatch, tmp_path, "ac")
    assert result["q_fit"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert result["f0_fit_hz"] == pytest.approx(2e6, rel=1e-3)


def test_ac_missing_core_vector(capsys, monkeypatch, tmp_path):
    h = biquad(SWEEP, 1e6, 0.7)
    write_raw(tmp_path / "ac.raw", "AC Analysis", {"frequency": SWEEP, "v(outp)": h / 2, "v(outn)": -h / 2,
                                                    "v(inp)": np.full(len(SWEEP), 0.5), "v(inn)": np.full(len(SWEEP), -0.5)},
              complex_values=True)
    assert_fails(capsys, monkeypatch, tmp_path, "ac", r"ac\.raw: no vector 'core[pn]'")


def test_ac_missing_input_vector(capsys, monkeypatch, tmp_path):
    write_raw(tmp_path / "ac.raw", "AC Analysis", {"frequency": SWEEP, "v(outp)": biquad(SWEEP, 1e6, 0.7),
                                                    "v(outn)": -biquad(SWEEP, 1e6, 0.7), "v(inp)": np.ones(len(SWEEP))},
              complex_values=True)
    assert_fails(capsys, monkeypatch, tmp_path, "ac", r"ac\.raw: no vector 'v\(inn\)'")


def test_ac_never_crossing(capsys, monkeypatch, tmp_path):
    write_ac(tmp_path / "ac.raw", SWEEP, biquad(SWEEP, 5e9, 1 / math.sqrt(2)))
    assert_fails(capsys, monkeypatch, tmp_path, "ac", "never falls")


@pytest.mark.parametrize("cut", [100, -1])
def test_ac_truncated_file(capsys, monkeypatch, tmp_path, cut):
    path = tmp_path / "ac.raw"
    write_ac(path, SWEEP, biquad(SWEEP, 1e6, 1 / math.sqrt(2)))
    path.write_bytes(path.read_bytes()[:cut])
    assert_fails(capsys, monkeypatch, tmp_path, "ac", r"ac\.raw: ")


def test_ac_missing_file(capsys, monkeypatch, tmp_path):
    assert_fails(capsys, monkeypatch, tmp_path, "ac", r"ac\.raw: file not found")


def test_cli_exit_status(tmp_path):
    path = tmp_path / "ac.raw"
    write_ac(path, SWEEP, biquad(SWEEP, 1e6, 1 / math.sqrt(2)))
    command = [sys.executable, "-m", "lecbiquad.post", "ac"]
    environment = cli_environment(tmp_path)

    good = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)["fc_hz"] == pytest.approx(1e6, rel=1e-3)

    path.write_bytes(path.read_bytes()[:-8])
    bad = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0
    assert not FIGURE_LINE.search(bad.stdout)
    assert "ac.raw" in bad.stderr and "truncated" in bad.stderr


# ---- HD3 AND TRAN ----

TONE_HZ = 2e6
STEP_S = 2e-9
START_S = 5e-6


def tone_time(periods):
    return np.arange(int(round((START_S + periods / TONE_HZ) / STEP_S)) + 1) * STEP_S


def test_hd3(capsys, monkeypatch, tmp_path):
    time = tone_time(10)
    w = 2 * math.pi * TONE_HZ
    source = 0.1 * np.sin(w * time)
    output = 0.09 * np.sin(w * time - 0.4) + 0.09 * 10 ** (-47 / 20) * np.sin(3 * w * time + 1.1)
    write_transient(tmp_path / "hd3.raw", time, output, source)
    write_parameters(tmp_path, tone_hz=TONE_HZ, window_periods=10)
    assert post(capsys, monkeypatch, tmp_path, "hd3") == {"hd3_dbc": pytest.approx(-47.0, abs=0.05)}


def test_hd3_incoherent_window(capsys, monkeypatch, tmp_path):
    time = tone_time(10)
    write_transient(tmp_path / "hd3.raw", time, np.sin(time * 1e6), np.sin(time * 1e6))
    write_parameters(tmp_path, tone_hz=TONE_HZ, window_periods=9.87)
    assert_fails(capsys, monkeypatch, tmp_path, "hd3", "not a whole number")


@pytest.mark.parametrize("text, message", [
    ("tone_hz = 2e6\n", "no 'window_periods' line"),
    ("tone_hz = 2e6\nwindow_periods = soon\n", "is not a number"),
    ("tone_hz = 2e6\nwindow_periods 8\n", r"bench\.txt:2: line"),
])
def test_hd3_bad_parameters(capsys, monkeypatch, tmp_path, text, message):
    time = tone_time(10)
    write_transient(tmp_path / "hd3.raw", time, np.sin(time * 1e6), np.sin(time * 1e6))
    (tmp_path / "bench.txt").write_text(text)
    assert_fails(capsys, monkeypatch, tmp_path, "hd3", message)


def test_hd3_missing_parameters_file(capsys, monkeypatch, tmp_path):
    time = tone_time(10)
    write_transient(tmp_path / "hd3.raw", time, np.sin(time * 1e6), np.sin(time * 1e6))
    assert_fails(capsys, monkeypatch, tmp_path, "hd3", r"bench\.txt: file not found")


def test_tran_two_tones(capsys, monkeypatch, tmp_path):
    pass_hz, reject_hz = TONE_HZ, 8 * TONE_HZ
    time = tone_time(8)
    wp, wr = 2 * math.pi * pass_hz, 2 * math.pi * reject_hz
    source = 0.05 * np.sin(wp * time) + 0.2 * np.sin(wr * time + 0.5)
    output = (0.05 * 10 ** (-0.7 / 20) * np.sin(wp * time - 0.3)
              + 0.2 * 10 ** (-22.0 / 20) * np.sin(wr * time - 2.0))
    write_transient(tmp_path / "tran.raw", time, output, source)
    write_parameters(tmp_path, pass_hz=pass_hz, reject_hz=reject_hz, window_periods=8)
    result = post(capsys, monkeypatch, tmp_path, "tran")
    assert result == {"pass_db": pytest.approx(-0.7, abs=0.01), "reject_db": pytest.approx(21.3, abs=0.01)}


# ---- NOISE ----

def test_noise(capsys, monkeypatch, tmp_path):
    fc = 1.7e6
    write_ac(tmp_path / "ac.raw", SWEEP, biquad(SWEEP, fc, 1 / math.sqrt(2)))
    freq = np.geomspace(1, 1e9, 9 * 10 + 1)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": freq, "onoise_spectrum": np.full(len(freq), 100e-9)})
    result = post(capsys, monkeypatch, tmp_path, "noise")
    assert result == {"vn_uvrms": pytest.approx(100e-9 * math.sqrt(fc - 10) * 1e6, rel=2e-3)}


def test_noise_band_not_covered(capsys, monkeypatch, tmp_path):
    write_ac(tmp_path / "ac.raw", SWEEP, biquad(SWEEP, 1.7e6, 1 / math.sqrt(2)))
    freq = np.geomspace(100, 1e9, 7 * 10 + 1)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": freq, "onoise_spectrum": np.full(len(freq), 100e-9)})
    assert_fails(capsys, monkeypatch, tmp_path, "noise", "not covered")


# ---- NOISE BY SOURCE ----

BLOCKS = {"xcore": "core", "xbufp": "buffer", "xbufn": "buffer"}


def write_sources(path, sources, left=0.0):
    """A noise plot at 100 Hz and 1 kHz from (name, density at 100 Hz) pairs, V/rtHz, falling as 1/f,
    with each device's total ahead of its parts as ngspice writes it. left adds to onoise_spectrum
    a share of power from no listed source."""
    scale = np.array([1.0, 0.1])
    total = sum(value ** 2 for _, value in sources) / (1 - left)
    devices = {}
    for name, value in sources:
        device = name.rsplit("_", 1)[0]
        devices[device] = devices.get(device, 0.0) + value ** 2
    pairs = [(device, math.sqrt(power) * scale) for device, power in devices.items()]
    pairs += [(name, value * scale) for name, value in sources]
    write_raw(path, "Noise Spectral Density Curves",
              [("frequency", [100.0, 1000.0]), ("onoise_spectrum", math.sqrt(total) * scale)] + pairs)


SOURCES = [
    ("onoise_n.xcore.xm7.nsg13_lv_pmos_idid", 3e-8),
    ("onoise_n.xcore.xm7.nsg13_lv_pmos_igig", 2e-8),
    ("onoise_n.xcore.xm7.nsg13_lv_pmos_flicker", 4e-7),
    ("onoise_n.xcore.xm7.nsg13_lv_pmos_flicker", 3e-7),  # PSP's edge flicker has the same label
    ("onoise_n.xcore.xm7.nsg13_lv_pmos_rgate", 1e-9),
    ("onoise_n.xbufp.xms[0].nsg13_hv_nmos_idid", 1e-8),
    ("onoise_n.xbufn.xmfh.nsg13_lv_nmos_flicker", 5e-8),
    ("onoise_n.xreplica.xmd.nsg13_hv_nmos_idid", 1e-9),
]


def test_noise_groups(tmp_path):
    path = tmp_path / "noise.raw"
    write_sources(path, SOURCES)
    groups = noise_groups(path, 100.0, BLOCKS)
    assert groups == {
        "core_channel": pytest.approx(3e-8 ** 2 + 2e-8 ** 2, rel=1e-9, abs=0),
        "core_flicker": pytest.approx(4e-7 ** 2 + 3e-7 ** 2, rel=1e-9, abs=0),
        "buffer_channel": pytest.approx(1e-8 ** 2, rel=1e-9, abs=0),
        "buffer_flicker": pytest.approx(5e-8 ** 2, rel=1e-9, abs=0),
    }
    assert noise_groups(path, 1000.0, BLOCKS)["core_flicker"] == pytest.approx((4e-7 ** 2 + 3e-7 ** 2) / 100, rel=1e-9, abs=0)


@pytest.mark.parametrize("sources, left, frequency, message", [
    ([source for source in SOURCES if "xbufn" not in source[0]], 0.0, 100.0, "no buffer_flicker noise"),
    (SOURCES, 0.02, 100.0, "outside the groups"),
    (SOURCES, 0.0, 150.0, "no noise point at 150 Hz"),
])
def test_noise_groups_fail(tmp_path, sources, left, frequency, message):
    path = tmp_path / "noise.raw"
    write_sources(path, sources, left)
    with pytest.raises(MeasurementError, match=message):
        noise_groups(path, frequency, BLOCKS)


# ---- MONO ----

def mono_cutoffs():
    low = 150e3 * (2.1e6 / 150e3) ** (np.arange(64) / 63)
    return [low, 10 * low]


@pytest.mark.parametrize("range_", [0, 1])
def test_mono_reversal(range_):
    cutoffs = mono_cutoffs()
    cutoffs[range_][40] = cutoffs[range_][39] * 0.99
    result = mono_figures(cutoffs, cutoffs[0][31])
    assert result["reversals"] == 1
    assert result["min_step_pct"] == pytest.approx(-1.0, rel=1e-9)


def test_mono_flat_step_is_a_reversal():
    cutoffs = mono_cutoffs()
    cutoffs[0][5] = cutoffs[0][4]
    result = mono_figures(cutoffs, cutoffs[0][31])
    assert result["reversals"] == 1
    assert result["min_step_pct"] == 0.0


@pytest.mark.parametrize("smaller_first", [True, False])
def test_mono_smallest_step(smaller_first):
    cutoffs = mono_cutoffs()
    small, larger = (1.002, 1.005) if smaller_first else (1.005, 1.002)
    cutoffs[0][10] = cutoffs[0][9] * small
    cutoffs[1][50] = cutoffs[1][49] * larger
    result = mono_figures(cutoffs, cutoffs[0][31])
    assert result["reversals"] == 0
    assert result["min_step_pct"] == pytest.approx(0.2, rel=1e-6)


def test_mono_msb_and_repeat():
    low = 1e6 + 20e3 * np.arange(64)
    low[32:] += 10e3  # the MSB step is 1.5 mean steps before the offset is spread
    result = mono_figures([low, 10 * low], low[31] * 1.004)
    assert result["msb_step_lsb"] == pytest.approx(30e3 / ((low[63] - low[0]) / 63), rel=1e-9)
    assert result["repeat_pct"] == pytest.approx(0.4, rel=1e-6)
    assert result["reversals"] == 0


def write_mono(folder, cutoffs, repeat):
    freq = np.geomspace(1e3, 1e9, 6 * 40 + 1)
    for range_, fcs in enumerate(cutoffs):
        for code, fc in enumerate(fcs):
            write_ac(folder / f"mono_r{range_}_c{code}.raw", freq, biquad(freq, fc, 1 / math.sqrt(2)))
    write_ac(folder / "mono_repeat.raw", freq, biquad(freq, repeat, 1 / math.sqrt(2)))


def test_mono_files(capsys, monkeypatch, tmp_path):
    cutoffs = mono_cutoffs()
    cutoffs[1][20] = cutoffs[1][19] * 0.98
    write_mono(tmp_path, cutoffs, cutoffs[0][31] * 1.01)
    result = post(capsys, monkeypatch, tmp_path, "mono")
    assert set(result) == {"reversals", "min_step_pct", "msb_step_lsb", "repeat_pct"}
    assert result["reversals"] == 1
    assert result["min_step_pct"] == pytest.approx(-2.0, abs=0.05)
    assert result["msb_step_lsb"] == pytest.approx(
        (cutoffs[0][32] - cutoffs[0][31]) / ((cutoffs[0][63] - cutoffs[0][0]) / 63), rel=0.01)
    assert result["repeat_pct"] == pytest.approx(1.0, abs=0.05)


def test_mono_missing_code(capsys, monkeypatch, tmp_path):
    cutoffs = mono_cutoffs()
    write_mono(tmp_path, cutoffs, cutoffs[0][31])
    (tmp_path / "mono_r1_c17.raw").unlink()
    assert_fails(capsys, monkeypatch, tmp_path, "mono", r"mono_r1_c17\.raw: file not found")


# ---- REAL NGSPICE RUNS ----

# Each side is a series RLC behind the 1 kOhm source resistor, a Butterworth low-pass at 1 MHz.
# The second source of each side adds the reject tone, so v(inp) and v(inn) carry both.
RLC_DECK = """* differential RLC Butterworth
.param fc=1meg q=0.70710678 rs=1k twopi=6.283185307179586
.param ind={rs*q/(twopi*fc)} cap={1/(rs*q*twopi*fc)}
vgp gp inp 0
vgn gn inn 0
vpassp emfp 0 dc 0 ac 0.5 sin(0 0.05 100k)
vpassn emfn 0 dc 0 ac -0.5 sin(0 -0.05 100k)
vrejectp inp emfp sin(0 0.05 4meg)
vrejectn inn emfn sin(0 -0.05 4meg)
rp inp midp {rs}
lp midp outp {ind}
cp outp 0 {cap}
rn inn midn {rs}
ln midn outn {ind}
cn outn 0 {cap}
.control
ac dec 50 10 100meg
let corep = v(outn)
let coren = v(outp)
write ac.raw v(outp) v(outn) v(inp) v(inn) v(gp) v(gn) corep coren
noise v(outp,outn) vpassp dec 20 10 10meg
setplot noise1
write noise.raw onoise_spectrum
tran 1n 30u 0 1n
linearize
write tran.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
"""


def test_ngspice_ac_noise_tran(tmp_path):
    run_ngspice(tmp_path, RLC_DECK)
    write_parameters(tmp_path, pass_hz=100e3, reject_hz=4e6, window_periods=2)
    environment = cli_environment(tmp_path)
    results = {}
    for bench in ["ac", "noise", "tran"]:
        run = subprocess.run([sys.executable, "-m", "lecbiquad.post", bench], env=environment,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr
        results.update(figures(run.stdout))

    assert results["fc_hz"] == pytest.approx(1e6, rel=2e-3)
    assert results["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert results["peak_db"] == pytest.approx(0.0, abs=0.01)
    assert results["atten10_db"] == pytest.approx(40.0, abs=0.05)
    assert results["q_fit"] == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert results["f0_fit_hz"] == pytest.approx(1e6, rel=2e-3)

    # thermal noise of both source resistors shaped by |H|^2 up to fc
    boltzmann_4kt = 4 * 1.380649e-23 * 300.15 * 1e3
    band, _ = quad(lambda f: 1 / (1 + (f / 1e6) ** 4), 10, 1e6)
    assert results["vn_uvrms"] == pytest.approx(math.sqrt(2 * boltzmann_4kt * band) * 1e6, rel=5e-3)

    assert results["pass_db"] == pytest.approx(-10 * math.log10(1 + 0.1 ** 4), abs=0.05)
    assert results["reject_db"] == pytest.approx(10 * math.log10(1 + 4 ** 4), abs=0.05)


# ---- AC OF THE CASCADE ----

def write_ac4(path, freq, section_a, section_b, buffer=1.0):
    half = np.full(len(freq), 0.5, dtype=complex)
    a = section_a * 0.9 / 2
    b = section_a * section_b * 0.9 / 2
    vectors = {"frequency": freq, "v(outp)": b * buffer, "v(outn)": -b * buffer, "v(inp)": half, "v(inn)": -half,
               "v(gp)": 0.9 * half, "v(gn)": -0.9 * half, "ap": -a, "an": a, "bp": b, "bn": -b}
    write_raw(path, "AC Analysis", vectors, complex_values=True)


def test_ac4_butterworth(capsys, monkeypatch, tmp_path):
    section_a = biquad(SWEEP, 5e6, 0.541)
    section_b = biquad(SWEEP, 5e6, 1.307)
    write_ac4(tmp_path / "ac4.raw", SWEEP, section_a, section_b)
    result = post(capsys, monkeypatch, tmp_path, "ac4")
    assert result["q_a"] == pytest.approx(0.541, rel=1e-3)
    assert result["q_b"] == pytest.approx(1.307, rel=1e-3)
    assert result["f0_ratio_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["fc_hz"] == pytest.approx(5e6, rel=1e-3)
    assert result["atten4_db"] == pytest.approx(10 * math.log10(1 + 4 ** 8), abs=0.05)


def test_ac4_missing_section_vector(capsys, monkeypatch, tmp_path):
    h = biquad(SWEEP, 1e6, 0.7)
    write_ac(tmp_path / "ac4.raw", SWEEP, h)
    assert_fails(capsys, monkeypatch, tmp_path, "ac4", r"ac4\.raw: no vector '[ab][pn]'")
