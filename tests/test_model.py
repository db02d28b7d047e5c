import math

import numpy as np
import pytest

from lecbiquad import model

UT = model.thermal_volts(27.0)


def near(value, rel=1e-3):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any small figure."""
    return pytest.approx(value, rel=rel, abs=0)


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
                                                1.2, 0.6, 0.9, 0.25, responses, (100.0, GOOD_GROUPS)))
    iout = np.tile(1e-6 * np.arange(1, 65), (2, 1))
    corner = model.Corner(27.0, 1.2, iout, {0: points, 1: points})
    assert model.biquad(corner, 0, 0).capacitance[0, 0] == near(0.8e-12, rel=1e-6)
    assert model.biquad(corner, 0, 63).capacitance[0, 0] == near(1.0e-12, rel=1e-6)
    assert model.biquad(corner, 0, 21).capacitance[0, 0] == near(0.8e-12 + 0.2e-12 / 3, rel=1e-6)


# ---- NOISE ----

def test_noise_gains_far_below_the_cutoff():
    # M0's current flows on through M2 and M1, so with gm1 = gm2 it leaves B where it was
    biquad = ideal()
    gm = 1e-6 / (1.35 * UT)
    gains = biquad.noise_gains(1.0)
    assert gains["m1"] == near(1 / gm ** 2, rel=1e-3)
    assert gains["m2"] == near(1 / gm ** 2, rel=1e-3)
    assert gains["m0"] < 1e-6 / gm ** 2
    assert gains["input"] == near(1.0, rel=1e-3)
    assert gains["buffer"] == near(1 / (2 * math.pi * 1e15 * 1e-12) ** 2)


def test_noise_gains_at_the_natural_frequency():
    # vB = -i g / D for M1, -i (s C1 + g) / D for M2 and i s C1 / D for M0, D = g^2 + g s C1 + s^2 C1 C2
    biquad = ideal()
    gm = 1e-6 / (1.35 * UT)
    f0, _ = biquad.natural()
    omega_c1 = 2 * math.pi * f0 * 1e-12
    gains = biquad.noise_gains(f0)
    assert gains["m1"] == near(1 / omega_c1 ** 2)
    assert gains["m2"] == near((gm ** 2 + omega_c1 ** 2) / (gm * omega_c1) ** 2)
    assert gains["m0"] == near(1 / gm ** 2)


def test_noise_gain_of_m2_runs_from_b_to_a():
    # M1's channel-length modulation makes the direction count; the half circuit's KCL with a
    # noise current from B to A, written from the device equations
    biquad = ideal()
    biquad.early = {"m1": 0.1, "m2": 1e9}
    gm1 = gm2 = 1e-6 / (1.35 * UT)
    gds1 = 1e-6 / 0.1
    f0, _ = biquad.natural()
    s = 2j * math.pi * f0
    nodes = np.array([[s * 1e-12 + gm1 + gds1 - gm2, -gm2], [gm2, s * 0.5e-12 + gm2]])
    v_b = np.linalg.solve(nodes, [1.0, -1.0])[1]
    assert biquad.noise_gains(f0)["m2"] == near(abs(v_b) ** 2, rel=1e-3)


def test_noise_density_by_source():
    biquad = ideal()
    biquad.buffer_pole_hz = 1e8
    gm = 1e-6 / (1.35 * UT)
    output_conductance = 2 * math.pi * 1e8 * 1e-12
    q = model.CHARGE

    def density(frequency=1.0, source=False, low=True, **values):
        for name in ("channel_factor", "buffer_factor", "flicker", "buffer_flicker"):
            setattr(biquad, name, values.get(name, 0.0))
        return biquad.noise_density([frequency], source=source, flicker=low)[0]

    # both sides' M1 and M2, both buffers' follower and sink
    assert density(channel_factor=1.7) == near(1.7 * 2 * 2 * (2 * q * 1e-6) / gm ** 2, rel=1e-3)
    assert density(buffer_factor=0.6) == near(0.6 * 2 * 2 * (2 * q * 1e-6) / output_conductance ** 2,
                                                       rel=1e-6)
    assert density(10.0, flicker=3e-21) == near(2 * 3e-21 / gm ** 2 / 10.0, rel=1e-3)
    assert density(10.0, buffer_flicker=2e-20) == near(2 * 2e-20 / output_conductance ** 2 / 10.0, rel=1e-6)
    assert density(10.0, low=False, flicker=3e-21, buffer_flicker=2e-20) == 0.0
    kt = model.BOLTZMANN * 300.15
    assert density(source=True) == near(2 * 4 * kt * model.SOURCE_OHMS, rel=1e-3)


def noise_point(groups, gm=1e-6 / UT, buffer_pole=1e8):
    conductance = np.array([[0.0, -gm], [gm, gm]])
    capacitance = np.array([[1e-12, 0.0], [0.0, 0.5e-12]])

    def input_admittance(f):
        return np.array([-gm, 0.0])

    responses = synthetic_responses(conductance, capacitance, input_admittance, 1.0, buffer_pole, 1e6)
    return model.CorePoint.from_runs(63, 1e-6, 1e-6, 2e-6, 1.2, 0.6, 0.9, 0.25, responses, (100.0, groups))


def test_noise_parameters_are_read_back():
    gm = 1e-6 / UT
    q = model.CHARGE
    output_conductance = 2 * math.pi * 1e8 * 1e-12
    groups = {
        "core_channel": 1.7 * 2 * 2 * (2 * q * 1e-6) / gm ** 2,
        "core_flicker": 2 * 3e-21 / gm ** 2 / 100.0,
        "buffer_channel": 0.6 * 2 * 2 * (2 * q * 2e-6) / output_conductance ** 2,
        "buffer_flicker": 2 * 2e-20 / output_conductance ** 2 / 100.0,
    }
    point = noise_point(groups)
    corner = model.Corner(27.0, 1.2, np.full((2, 64), 1e-6), {0: [point], 1: [point]})
    read = corner.noise[0][63]
    assert read["channel_factor"] == near(1.7, rel=1e-3)
    assert read["buffer_factor"] == near(0.6, rel=1e-3)
    assert read["flicker"] == near(3e-21, rel=1e-3)
    assert read["buffer_flicker"] == near(2e-20, rel=1e-3)
    filter_ = model.build(corner, [point], 1e-6, point.capacitance, point.input_capacitance, corner.noise[0])
    assert filter_.channel_factor == near(1.7, rel=1e-3)
    assert filter_.flicker == near(3e-21, rel=1e-3)


GOOD_GROUPS = {"core_channel": 1e-15, "core_flicker": 1e-13, "buffer_channel": 1e-17, "buffer_flicker": 1e-16}


@pytest.mark.parametrize("groups, message", [
    (None, "no noise by group"),
    (1e-12, "no noise by group"),
    ({name: value for name, value in GOOD_GROUPS.items() if name != "buffer_flicker"}, "buffer flicker noise"),
    ({**GOOD_GROUPS, "core_channel": -1e-15}, "core channel noise"),
    ({**GOOD_GROUPS, "core_flicker": math.nan}, "core flicker noise"),
])
def test_noise_parameters_need_every_group(groups, message):
    point = noise_point(groups)
    with pytest.raises(ValueError, match=message):
        model.Corner(27.0, 1.2, np.full((2, 64), 1e-6), {0: [point], 1: [point]})


# ---- CASCADE ----

def ideal_section(c1, c2, gm=1e-6 / (1.35 * UT)):
    """Over input, A and B: M1 and M2 at one gm, no gds, no floating capacitance."""
    conductance = np.array([[0.0, 0.0, 0.0], [-gm, 0.0, -gm], [0.0, gm, gm]])
    capacitance = np.diag([0.0, c1, c2])
    return model.Section(math.nan, conductance, capacitance)


def butterworth_cascade(w0=2 * math.pi * 1e6, gm=1e-6 / (1.35 * UT), source_ohms=0.0):
    """Section a at Q 0.541 and section b at Q 1.307, both at w0: Q = sqrt(C2 / C1), w0 = gm / sqrt(C1 C2)."""
    sections = []
    for q in (1 / (2 * math.cos(math.pi / 8)), 1 / (2 * math.cos(3 * math.pi / 8))):
        product = (gm / w0) ** 2
        sections.append(ideal_section(math.sqrt(product) / q, math.sqrt(product) * q, gm))
    return model.Cascade(*sections, model.Buffer(1.0, 1e15, 0.0, 0.0), source_ohms=source_ohms)


def test_ideal_cascade_is_butterworth():
    cascade = butterworth_cascade()
    (f0_a, q_a), (f0_b, q_b) = cascade.pole_pairs()
    assert f0_a == near(1e6, rel=1e-6)
    assert f0_b == near(1e6, rel=1e-6)
    assert q_a == near(0.5412, rel=1e-4)
    assert q_b == near(1.3066, rel=1e-4)
    assert cascade.cutoff_hz() == near(1e6)
    assert cascade.dc_gain_db() == pytest.approx(0.0, abs=1e-6)
    for f in (0.5e6, 2e6, 4e6):
        assert abs(cascade.response(f)[0]) == near(1 / math.sqrt(1 + (f / 1e6) ** 8), rel=1e-6)


def test_source_resistor_alone_leaves_the_ideal_cascade():
    # with no input admittance no current flows in the source
    assert butterworth_cascade(source_ohms=1e3).cutoff_hz() == near(1e6)


def test_section_b_input_loads_section_a():
    # section b's input capacitance adds to section a's C2 (2.47 pF here), which raises Q_a and
    # lowers its f0
    cascade = butterworth_cascade()
    cascade.section_b.capacitance[0, 0] = 1e-12
    (f0_a, q_a), _ = cascade.pole_pairs()
    assert f0_a == near(1e6 / math.sqrt(1 + 1e-12 / 2.466e-12), rel=1e-3)
    assert q_a == near(0.5412 * math.sqrt(1 + 1e-12 / 2.466e-12), rel=1e-3)


def test_section_reads_back_its_three_port():
    gm1, gm2 = 30e-6, 28e-6
    conductance = np.array([[1e-9, 0.0, 0.0], [-gm1, gm1 - gm2 + 1e-6, -gm2 - 0.5e-6], [0.0, gm2 - 0.5e-6, gm2 + 1e-6]])
    capacitance = np.array([[60e-15, -20e-15, 0.0], [-20e-15, 0.9e-12, -25e-15], [-3e-15, -25e-15, 0.5e-12]])
    frequencies = np.array([1e4, 5e5, 1e6])
    responses = {name: {"frequency": frequencies} for name in ("a", "b", "in")}
    for name, drive in (("a", [0, 1, 0]), ("b", [0, 0, 1]), ("in", [1, 0, 0])):
        for key in ("in", "a", "b", "current"):
            responses[name][key] = np.zeros(3, dtype=complex)
        for k, f in enumerate(frequencies):
            admittance = conductance + 2j * math.pi * f * capacitance
            # the input is held at its drive, A and B take the injected currents
            voltages = np.zeros(3, dtype=complex)
            voltages[0] = drive[0]
            voltages[1:] = np.linalg.solve(admittance[1:, 1:], np.array(drive[1:]) - admittance[1:, 0] * drive[0])
            responses[name]["in"][k], responses[name]["a"][k], responses[name]["b"][k] = voltages
            responses[name]["current"][k] = admittance[0] @ voltages
    section = model.Section.from_runs(responses)
    assert np.allclose(section.conductance, conductance, rtol=1e-9, atol=1e-15)
    assert np.allclose(section.capacitance, capacitance, rtol=1e-9, atol=1e-20)
    assert section.devices()["gm1"] == near(gm1, rel=1e-9)
    assert section.devices()["gm2"] == near(gm2, rel=1e-9)


def test_cascade_refuses_a_negative_capacitance():
    section = ideal_section(-1e-12, 1e-12)
    with pytest.raises(ValueError, match="node A has a capacitance of -1e-12 F"):
        model.Cascade(section, ideal_section(1e-12, 1e-12), model.Buffer(1.0, 1e15, 0.0, 0.0))


def test_cascade_needs_every_block():
    with pytest.raises(TypeError):
        model.Cascade(ideal_section(1e-12, 1e-12), ideal_section(1e-12, 1e-12))


def test_cascade_between_points():
    # G in proportion to IOUT and C linear in the code: a code between the points keeps Q and
    # moves f0 with IOUT
    iout = np.tile(1e-8 * np.arange(1, 65), (2, 1))
    points = []
    for code in (0, 63):
        cascade = butterworth_cascade(w0=2 * math.pi * 1e4 * (code + 1), gm=iout[0][code] / (1.35 * UT))
        points.append(model.CascadePoint(code, iout[0][code], cascade.section_a, cascade.section_b, cascade.buffer))
    corner = model.Corner4(27.0, 1.2, iout, {0: points, 1: points})
    assert model.cascade(corner, 0, 63).cutoff_hz() == near(1e4 * 64, rel=1e-3)
    (f0_a, q_a), (f0_b, q_b) = model.cascade(corner, 0, 31).pole_pairs()
    assert f0_a == near(32e4, rel=1e-6)
    assert f0_b == near(32e4, rel=1e-6)
    assert q_a == near(0.5412, rel=1e-3)
    assert q_b == near(1.3066, rel=1e-3)
