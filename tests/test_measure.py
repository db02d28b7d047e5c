import math

import numpy as np
import pytest

from conftest import biquad
from lecbiquad.measure import (MeasurementError, attenuation_db, cutoff_hz, dc_gain_db, fit_biquad, fit_pole_pairs,
                               hd3_dbc,
                               integrated_noise_vrms, peaking_db, tone_amplitudes)

SWEEP = np.geomspace(1e3, 1e9, 6 * 100 + 1)  # 100 points per decade
F0 = 2.37e6  # off the sweep points


def half_power_ratio(q):
    """f(-3 dB) / f0 of the ideal biquad."""
    b = 2 - 1 / q ** 2
    return math.sqrt((b + math.sqrt(b ** 2 + 4)) / 2)


# ---- FREQUENCY RESPONSE ----

def test_butterworth_cutoff_is_f0():
    h = biquad(SWEEP, F0, 1 / math.sqrt(2))
    assert cutoff_hz(SWEEP, h) == pytest.approx(F0, rel=1e-3)
    assert dc_gain_db(SWEEP, h) == pytest.approx(0.0, abs=1e-3)
    assert peaking_db(SWEEP, h) == 0.0


def test_cutoff_of_rounded_q():
    h = biquad(SWEEP, F0, 0.7071)
    assert cutoff_hz(SWEEP, h) == pytest.approx(F0, rel=1e-3)


def test_dc_gain_and_cutoff_with_loss_and_inversion():
    h = biquad(SWEEP, F0, 1 / math.sqrt(2), gain=-0.8)
    assert dc_gain_db(SWEEP, h) == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert cutoff_hz(SWEEP, h) == pytest.approx(F0, rel=1e-3)


def test_peaking_biquad():
    q = 1.2
    h = biquad(SWEEP, F0, q, gain=0.9)
    expected_peak = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))
    assert peaking_db(SWEEP, h) == pytest.approx(expected_peak, abs=0.01)
    assert cutoff_hz(SWEEP, h) == pytest.approx(F0 * half_power_ratio(q), rel=1e-3)
    assert half_power_ratio(q) > 1.3


def test_butterworth_attenuation_at_ten_fc():
    h = biquad(SWEEP, F0, 1 / math.sqrt(2), gain=0.7)
    fc = cutoff_hz(SWEEP, h)
    assert attenuation_db(SWEEP, h, 10 * fc) == pytest.approx(40.0, abs=0.05)
    assert attenuation_db(SWEEP, h, fc) == pytest.approx(3.0103, abs=0.01)


def test_attenuation_outside_sweep_raises():
    h = biquad(SWEEP, F0, 1 / math.sqrt(2))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        attenuation_db(SWEEP, h, 2e9)


def test_cutoff_never_crossing_raises():
    freq = np.geomspace(1e3, 1e6, 301)
    with pytest.raises(MeasurementError, match="never falls"):
        cutoff_hz(freq, biquad(freq, F0, 1 / math.sqrt(2)))


@pytest.mark.parametrize("bumps", [(0.4, 1.1), (1.1, 0.4)])
def test_peaking_takes_the_higher_bump(bumps):
    freq = np.geomspace(1e3, 1e7, 9)
    gain_db = np.array([-1.0, -1.0 + bumps[0], -1.0, -1.0 + bumps[1], -1.0, -2.0, -5.0, -20.0, -40.0])
    assert peaking_db(freq, 10 ** (gain_db / 20)) == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("notch", [2, 4])
def test_cutoff_takes_the_first_crossing(notch):
    freq = np.geomspace(1e3, 1e7, 9)
    gain_db = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -10.0, -20.0, -40.0])
    gain_db[notch] = -4.0
    expected = math.exp(math.log(freq[notch - 1]) + 10 * math.log10(2) / 4.0 * math.log(10 ** 0.5))
    assert cutoff_hz(freq, 10 ** (gain_db / 20)) == pytest.approx(expected, rel=1e-9)


def test_response_with_nan_raises():
    h = biquad(SWEEP, F0, 1 / math.sqrt(2))
    h[10] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        cutoff_hz(SWEEP, h)


# ---- TONES ----

TONE_HZ = 1e6
STEP_S = 1e-9
START_S = 3e-6
PERIODS = 20


def harmonic_signal(time, hd3_dbc_value, fundamental=0.05):
    rng = np.random.default_rng(7)
    w = 2 * math.pi * TONE_HZ
    signal = (0.012
              + fundamental * np.sin(w * time + 0.3)
              + fundamental * 10 ** (-30 / 20) * np.sin(2 * w * time + 1.0)
              + fundamental * 10 ** (hd3_dbc_value / 20) * np.sin(3 * w * time - 0.7)
              + 0.02 * np.sin(2 * math.pi * 7.35e6 * time)
              + 1e-5 * rng.standard_normal(len(time)))
    signal[time < START_S - STEP_S / 2] += 0.3  # settling junk before the window
    return signal


def uniform_time():
    return np.arange(int(round((START_S + PERIODS / TONE_HZ) / STEP_S)) + 1) * STEP_S


@pytest.mark.parametrize("expected", [-47.0, -58.0])
def test_hd3_of_known_harmonic(expected):
    time = uniform_time()
    assert hd3_dbc(time, harmonic_signal(time, expected), TONE_HZ, start=START_S) == pytest.approx(expected, abs=0.05)


def test_hd3_sign_and_scale():
    time = uniform_time()
    signal = harmonic_signal(time, -47.0)
    assert hd3_dbc(time, -3 * signal, TONE_HZ, start=START_S) == pytest.approx(-47.0, abs=0.05)


def test_hd3_on_non_uniform_steps():
    rng = np.random.default_rng(3)
    fine = np.arange(int(round((START_S + PERIODS / TONE_HZ) / 0.25e-9)) + 1) * 0.25e-9
    inner = fine[1:-1] + rng.uniform(-0.1e-9, 0.1e-9, len(fine) - 2)
    time = np.concatenate([fine[:1], inner, fine[-1:]])
    w = 2 * math.pi * TONE_HZ
    signal = np.sin(w * time) + 10 ** (-47 / 20) * np.sin(3 * w * time + 0.2)
    assert hd3_dbc(time, signal, TONE_HZ, start=START_S) == pytest.approx(-47.0, abs=0.05)


def test_tone_amplitudes_of_two_tones():
    time = uniform_time()
    w = 2 * math.pi * TONE_HZ
    signal = 0.3 * np.sin(w * time) + 0.05 * np.cos(4 * w * time) + 0.1
    amplitudes = tone_amplitudes(time, signal, [TONE_HZ, 4 * TONE_HZ], start=START_S)
    assert amplitudes == pytest.approx([0.3, 0.05], rel=1e-6)


def test_incoherent_window_raises():
    time = uniform_time()
    with pytest.raises(MeasurementError, match="not a whole number"):
        hd3_dbc(time, harmonic_signal(time, -47.0), 1.03e6, start=START_S)


def test_window_outside_run_raises():
    time = uniform_time()
    with pytest.raises(MeasurementError, match="does not lie within"):
        tone_amplitudes(time, np.sin(time), [TONE_HZ], start=time[-1] + 1e-6)


def test_tone_above_half_sample_rate_raises():
    time = np.arange(101) * 1e-7
    with pytest.raises(MeasurementError, match="half the sample rate"):
        tone_amplitudes(time, np.sin(time), [6e6])


# ---- NOISE ----

NOISE_SWEEP = np.geomspace(1.0, 1e8, 8 * 10 + 1)  # 10 points per decade, as a coarse .noise sweep


def test_flat_noise():
    density = np.full(len(NOISE_SWEEP), 20e-9)
    expected = 20e-9 * math.sqrt(3.3e6 - 10)
    assert integrated_noise_vrms(NOISE_SWEEP, density, 10, 3.3e6) == pytest.approx(expected, rel=1e-4)


def test_flicker_noise():
    k = 1e-12  # V^2 at 1 Hz
    density = np.sqrt(k / NOISE_SWEEP)
    expected = math.sqrt(k * math.log(2.2e6 / 13.0))
    assert integrated_noise_vrms(NOISE_SWEEP, density, 13.0, 2.2e6) == pytest.approx(expected, rel=1e-4)


def test_flicker_and_flat_noise():
    k = 1e-12
    floor = 10e-9
    density = np.sqrt(k / NOISE_SWEEP + floor ** 2)
    expected = math.sqrt(k * math.log(1e6 / 10) + floor ** 2 * (1e6 - 10))
    assert integrated_noise_vrms(NOISE_SWEEP, density, 10, 1e6) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("band", [(0.5, 1e6), (10, 2e8), (1e6, 1e6)])
def test_noise_band_not_covered_raises(band):
    density = np.full(len(NOISE_SWEEP), 20e-9)
    with pytest.raises(MeasurementError):
        integrated_noise_vrms(NOISE_SWEEP, density, *band)


def test_pole_pairs_of_a_fourth_order_butterworth():
    freq = np.geomspace(1e3, 1e9, 121)
    s = 1j * freq / 10e6
    h = 1 / ((s ** 2 + s / 0.541 + 1) * (s ** 2 + s / 1.307 + 1)) * (1 + s / 20)
    (f0_a, q_a), (f0_b, q_b) = fit_pole_pairs(freq, h, 1e6, 30e6, 2)
    assert f0_a == pytest.approx(10e6, rel=1e-6) and f0_b == pytest.approx(10e6, rel=1e-6)
    assert q_a == pytest.approx(0.541, rel=1e-6) and q_b == pytest.approx(1.307, rel=1e-6)


def test_pole_pairs_of_real_poles_fail():
    freq = np.geomspace(1e3, 1e9, 121)
    s = 1j * freq / 10e6
    h = 1 / ((1 + s) * (1 + s / 2) * (1 + s / 3) * (1 + s / 4))
    with pytest.raises(MeasurementError):
        fit_pole_pairs(freq, h, 1e6, 30e6, 2)
