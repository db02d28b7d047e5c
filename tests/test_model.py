import math

import numpy as np
import pytest

from lecbiquad import model

UT = model.thermal_volts(27.0)


def ideal(capacitance=((1e-12, 0.0), (0.0, 0.5e-12)), current=1e-6, n=1.35):
    return model.Biquad(
        temperature=27.0, vdd=1.2, drain_current=current, n1=n, n2=n, early={"m1": 1e9, "m2": 1e9}, load=0.0,
        v_a=0.6, v_b=0.9, v_in=0.25, capacitance=np.array(capacitance), input_capacitance=np.zeros(2),
        buffer_current=1e-6, buffer_gain=1.0, buffer_pole_hz=1e15)


def test_ideal_biquad_is_butterworth():
    biquad = ideal()
    gm = 1e-6 / (1.35 * UT)
    f0, q = biquad.natural()
    assert f0 == pytest.approx(gm / (2 * math.pi * math.sqrt(0.5e-24)), rel=1e-4)
    assert q == pytest.approx(math.sqrt(0.5), rel=1e-4)
    assert biquad.cutoff_hz() == pytest.approx(f0, rel=1e-3)
    assert biquad.dc_gain_db() == pytest.approx(0.0, abs=1e-3)


def test_larger_c2_raises_q():
    _, q = ideal(capacitance=((1e-12, 0.0), (0.0, 1e-12))).natural()
    assert q == pytest.approx(1.0, rel=1e-4)


def synthetic_responses(conductance, capacitance, input_admittance, buffer_gain, buffer_pole, frequency):
    frequencies = np.array([frequency / 100, frequency / 2, frequency])
    responses = {name: {"frequency": frequencies} for name in ("a", "b", "in")}
    for name in responses:
        for key in ("a", "b", "out", "in"):
            responses[name][key] = np.zeros(3, dtype=complex)
    for k, f in enumerate(frequencies):
        impedance = np.linalg.inv(conductance + 2j * math.pi * f * capacitance)
        buffer = buffer_gain / (1 + 1j * f / buffer_pole)
        for name, column in (("a", 0), ("b", 1)):
            responses[name]["a"][k], responses[name]["b"][k] = impedance[:, column]
        nodes = -impedance @ input_admittance(f)
        responses["in"]["a"][k], responses["in"]["b"][k] = nodes
        responses["in"]["in"][k] = 1.0
        responses["in"]["out"][k] = -buffer * nodes[1]
    return responses


def test_core_point_reads_back_its_network():
    gm1, gm2, gds1, gds2 = 30e-6, 28e-6, 0.4e-6, 0.5e-6
    conductance = np.array([[gm1 + gds1 - gm2 + gds2, -gm2 - gds2], [gm2 - gds2, gm2 + gds2 + 0.1e-6]])
    capacitance = np.array([[0.9e-12, -20e-15], [-25e-15, 0.5e-12]])
    input_capacitance = np.array([-30e-15, 0.0])

    def input_admittance(f):
        return np.array([-gm1, 0.0]) + 2j * math.pi * f * input_capacitance

    responses = synthetic_responses(conductance, capacitance, input_admittance, 0.97, 40e6, 5e6)
    point = model.CorePoint.from_runs(63, 1e-6, 1.05e-6, 9e-6, 1.2, 0.6, 0.9, 0.25, responses)
    assert np.allclose(point.conductance, conductance, rtol=1e-9, atol=1e-15)
    assert np.allclose(point.capacitance, capacitance, rtol=1e-9, atol=1e-20)
    assert np.allclose(point.input_capacitance, input_capacitance, rtol=1e-9, atol=1e-20)
    assert point.buffer_gain == pytest.approx(0.97, rel=1e-3)
    assert point.buffer_pole_hz == pytest.approx(40e6, rel=1e-3)
    devices = point.devices(27.0)
    assert devices["n1"] == pytest.approx(1.05e-6 / (gm1 * UT))
    assert devices["n2"] == pytest.approx(1.05e-6 / (gm2 * UT))


def test_capacitance_moves_linearly_with_the_code():
    points = []
    for code, total in ((0, 0.8e-12), (63, 1.0e-12)):
        gm = 1e-6 * (code + 1) / (1.35 * UT)
        conductance = np.array([[gm + 1e-9, -gm - 1e-9], [gm - 1e-9, gm + 2e-9]])
        capacitance = np.array([[total, 0.0], [0.0, 0.5e-12]])

        def input_admittance(f, gm=gm):
            return np.array([-gm, 0.0])

        responses = synthetic_responses(conductance, capacitance, input_admittance, 0.97, 1e9, 1e6)
        points.append(model.CorePoint.from_runs(code, 1e-6 * (code + 1), 1e-6 * (code + 1), 9e-6 * (code + 1),
                                                1.2, 0.6, 0.9, 0.25, responses, (100.0, 1e-12)))
    iout = np.tile(1e-6 * np.arange(1, 65), (2, 1))
    corner = model.Corner(27.0, 1.2, iout, {0: points, 1: points})
    assert model.biquad(corner, 0, 0).capacitance[0, 0] == pytest.approx(0.8e-12)
    assert model.biquad(corner, 0, 63).capacitance[0, 0] == pytest.approx(1.0e-12)
    assert model.biquad(corner, 0, 21).capacitance[0, 0] == pytest.approx(0.8e-12 + 0.2e-12 / 3)


def test_flicker_is_read_back_from_the_output_noise():
    biquad = ideal()
    flicker = 4e-9
    biquad.flicker = flicker
    density = biquad.noise_density([100.0], source=False)[0]
    biquad.flicker = 0.0
    assert density > biquad.noise_density([100.0], source=False)[0]
    gm = 1e-6 / (1.35 * UT)
    conductance = np.array([[0.0, -gm], [gm, gm]])
    capacitance = np.array([[1e-12, 0.0], [0.0, 0.5e-12]])

    def input_admittance(f):
        return np.array([-gm, 0.0])

    responses = synthetic_responses(conductance, capacitance, input_admittance, 1.0, 1e15, 1e6)
    point = model.CorePoint.from_runs(63, 1e-6, 1e-6, 1e-6, 1.2, 0.6, 0.9, 0.25, responses, (100.0, density))
    corner = model.Corner(27.0, 1.2, np.full((2, 64), 1e-6), {0: [point], 1: [point]})
    assert model.flicker_coefficient(corner, point) == pytest.approx(flicker, rel=0.02)
