"""Error and noise model of the composite source-follower biquad, on parameters from block runs.

Half circuit of the differential mode, nodes A (M1's source, M2's drain) and B (M2's source,
M0's drain, the output taken crosswise through the buffer):

    M1  i1 = gm1 (vA - vin) + gds1 vA            from A to VSS
    M2  i2 = gm2 (vB + vA) + gds2 (vB - vA)      from B to A, its gate on the other side's A
    M0  i0 = -gds0 vB                            from VDD into B

    (G + s C) [vA, vB] = -(G_in + s C_in) vin,   gm = ID / (n UT)

With gds = 0 and no floating capacitance this is H(s) = 1 / (s^2 C1 C2 / (gm1 gm2) + s C1 / gm2 + 1)
for gm1 = gm2, Q = sqrt(C2 / C1). C holds the node totals and the residues of the floating
capacitances (Cgs1 against CN1, Cgs2 and Cgd2 of M2, and the complementary dummies). Each
entry is taken linear in the code: an open segment's Cgd2 moves from A-to-A to A-to-B, and its
dummy moves as much back, so what is left moves little and in step with the weights. The buffer
is A0 / (1 + s / wb), and its input conductance is read at B. gds is the weak-inversion drain
term with channel-length modulation, gds = ID (exp(-VSD / UT) / (UT (1 - exp(-VSD / UT))) + 1 / VA).

The noise parameters come from the core run's output noise, split by source. The channel noise
of M0, M1 and M2 is their shot noise times one factor, since the kit's PMOS gives well above
2 q ID in weak inversion. The buffers' channel noise is the shot noise of their current in both
follower and sink, times a factor of its own. Flicker noise is K / f in M2's drain current and
in the current into each buffer's output.

The fourth-order cascade (lecbiquad4) drives section b, the NMOS complement of the core, from
section a's B nodes, and takes its outputs through PMOS followers on section b's B. Section b's
half circuit, its input vi on section a's B of the same side:

    M1  i1 = gm1 (vi - vA) - gds1 vA            from VDD into A
    M2  i2 = -gm2 (vB + vA) + gds2 (vA - vB)     from A to B, its gate on the other side's A
    M0  i0 = gds0 vB                             from B into VSS

which gives the core's G again. With gm1 = k gm2, gds = 0 and no floating capacitance,
w0^2 = gm1 gm2 / (C1 C2) and w0 / Q = (gm1 - gm2) / C1 + gm2 / C2, so at Q 1.307 a change of k
moves Q about as much. Both sections invert, so the cascade keeps the sign and each output
follows section b's B on its own side.

Each section is taken as a three-port (input, A, B) whose admittance G + sC is read from its
block run, the input row included: section b's row (Cgs1 against CN1, Cgd1 to VDD) loads
section a's B, and section a's row carries the input pins' capacitance. The cascade's half
circuit has the nodes (input pin, A and B of section a, A and B of section b), with the source
resistor at the input pin and the buffer's input admittance at section b's B. The output is
the buffer's A0 / (1 + s / wb) times section b's B. Its two pairs of poles are those of
det(G + sC), the four of least magnitude; the source's real pole lies far above them.
"""
import dataclasses
import functools
import math

import numpy as np
from scipy import integrate, linalg, optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 1e3  # each side of the testbenches' 2 kOhm source
LOAD_FARADS = 1e-12  # each output's load in the testbenches
NOISE_LOW_HZ = 10.0
TONE_VOLTS = 25e-3  # each side of a 100 mVpp differential tone
LAW_HZ = {0: 34e3, 1: 360e3}  # cutoff per unit of code at tt, to place the probe frequency


def thermal_volts(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def drain_term(vsd, ut):
    """Weak-inversion drain conductance per ampere of drain current."""
    return math.exp(-vsd / ut) / (ut * (1 - math.exp(-vsd / ut)))


def drain_factor(vsd, ut, early):
    """ID against its saturated value, (1 - exp(-VSD / UT)) exp(VSD / VA), whose log slope is gds / ID."""
    return (1 - math.exp(-vsd / ut)) * math.exp(vsd / early)


def shot_factor(vsd, ut):
    """Forward and reverse shot noise against 2 q ID."""
    return (1 + math.exp(-vsd / ut)) / (1 - math.exp(-vsd / ut))


# ---- PARAMETERS FROM THE BLOCK RUNS ----

@dataclasses.dataclass
class CorePoint:
    """The core at one code and its IOUT, read from its operating point and three small-signal runs."""
    code: int
    iout: float
    drain_current: float  # ID of each side
    buffer_current: float  # supply current of each buffer
    vdd: float
    v_a: float
    v_b: float
    v_in: float
    frequency: float
    conductance: np.ndarray  # G, 2 x 2
    capacitance: np.ndarray  # C, 2 x 2
    input_conductance: np.ndarray  # G_in
    input_capacitance: np.ndarray  # C_in
    buffer_gain: float
    buffer_pole_hz: float
    noise_hz: float = math.nan  # where the output noise was read, in the flicker region
    noise: dict = None  # differential output noise there by NOISE_GROUPS, V^2/Hz

    @classmethod
    def from_runs(cls, code, iout, drain_current, buffer_current, vdd, v_a, v_b, v_in, responses, noise=None):
        """responses: half-circuit voltages for a current into A, a current into B, and the input driven;
        noise: (frequency, {group: density}) of the differential output noise with the inputs held, each
        of NOISE_GROUPS summed over its devices."""
        probe = -1  # the last point of each run, at the probe frequency
        frequency = responses["a"]["frequency"][probe]
        impedance = np.array([[responses["a"]["a"][probe], responses["b"]["a"][probe]],
                              [responses["a"]["b"][probe], responses["b"]["b"][probe]]])
        admittance = np.linalg.inv(impedance)
        driven = responses["in"]
        input_admittance = -admittance @ np.array([driven["a"][probe], driven["b"][probe]]) / driven["in"][probe]
        omega = 2 * math.pi * frequency

        # BUFFER
        buffer = -driven["out"] / driven["b"]
        gain = abs(buffer[0])
        pole = frequency / (gain / buffer[probe]).imag

        return cls(code, iout, drain_current, buffer_current, vdd, v_a, v_b, v_in, frequency,
                   admittance.real, admittance.imag / omega, input_admittance.real, input_admittance.imag / omega,
                   gain, pole, *(noise or (math.nan, None)))

    def devices(self, temperature):
        """n, VSD and VA of M1 and M2 and the conductance left at B, from G.

        M0's drain term is the weak-inversion one alone: its channel-length modulation falls in
        with the buffer's input conductance, which is read as what is left of G at B."""
        g, g_in = self.conductance, self.input_conductance
        ut = thermal_volts(temperature)
        gm1 = -g_in[0]
        gm2 = (g[1, 0] - g[0, 1]) / 2
        gds2 = -(g[0, 1] + g[1, 0]) / 2
        gds1 = g[0, 0] - gm1 + gm2 - gds2
        vsd = {"m0": self.vdd - self.v_b, "m1": self.v_a, "m2": self.v_b - self.v_a}
        gds0 = self.drain_current * drain_term(vsd["m0"], ut)
        return {
            "n1": self.drain_current / (gm1 * ut),
            "n2": self.drain_current / (gm2 * ut),
            "vsd": vsd,
            "early": {"m1": 1 / (gds1 / self.drain_current - drain_term(vsd["m1"], ut)),
                      "m2": 1 / (gds2 / self.drain_current - drain_term(vsd["m2"], ut))},
            "load": g[1, 1] - gm2 - gds2 - gds0,
        }


@dataclasses.dataclass
class Corner:
    temperature: float
    vdd: float
    iout: np.ndarray  # DAC output current, [range][code]
    points: dict  # CorePoint list for each range
    noise: dict = dataclasses.field(init=False)  # noise parameters of each core point, [range][code]

    def __post_init__(self):
        self.noise = {bank: {point.code: noise_parameters(self, point) for point in points}
                      for bank, points in self.points.items()}


# ---- ONE CODE ----

@dataclasses.dataclass
class Biquad:
    """The half circuit at one code, with the buffer."""
    temperature: float
    vdd: float
    drain_current: float
    n1: float
    n2: float
    early: dict  # VA of M1 and M2
    load: float  # conductance at B besides the devices, mainly the buffer's input
    v_a: float
    v_b: float
    v_in: float
    capacitance: np.ndarray
    input_capacitance: np.ndarray
    buffer_current: float
    buffer_gain: float
    buffer_pole_hz: float
    channel_factor: float = 1.0  # channel noise of M0, M1 and M2 against their shot noise
    buffer_factor: float = 1.0  # each buffer's channel noise against 2 x 2 q of its current
    flicker: float = 0.0  # K of M2's flicker current noise K / f, each side, A^2
    buffer_flicker: float = 0.0  # K of each buffer's flicker current noise into its output, A^2

    @property
    def ut(self):
        return thermal_volts(self.temperature)

    @property
    def gm1(self):
        return self.drain_current / (self.n1 * self.ut)

    @property
    def gm2(self):
        return self.drain_current / (self.n2 * self.ut)

    @property
    def vsd(self):
        return {"m0": self.vdd - self.v_b, "m1": self.v_a, "m2": self.v_b - self.v_a}

    @property
    def gds(self):
        vsd, ut = self.vsd, self.ut
        return {"m0": self.drain_current * drain_term(vsd["m0"], ut),
                "m1": self.drain_current * (drain_term(vsd["m1"], ut) + 1 / self.early["m1"]),
                "m2": self.drain_current * (drain_term(vsd["m2"], ut) + 1 / self.early["m2"])}

    def conductance(self):
        gm1, gm2, gds = self.gm1, self.gm2, self.gds
        return np.array([[gm1 + gds["m1"] - gm2 + gds["m2"], -gm2 - gds["m2"]],
                         [gm2 - gds["m2"], gm2 + gds["m2"] + gds["m0"] + self.load]])

    def input_conductance(self):
        return np.array([-self.gm1, 0.0])

    def buffer(self, frequency):
        return self.buffer_gain / (1 + 1j * frequency / self.buffer_pole_hz)

    def nodes(self, frequency):
        """Half-circuit impedance matrix Z = (G + sC)^-1 and the node voltages for vin = 1."""
        s = 2j * math.pi * frequency
        impedance = np.linalg.inv(self.conductance() + s * self.capacitance)
        voltages = -impedance @ (self.input_conductance() + s * self.input_capacitance)
        return impedance, voltages

    def response(self, frequency):
        """Differential output against differential input; the outputs are taken crosswise."""
        return np.array([-self.buffer(f) * self.nodes(f)[1][1] for f in np.atleast_1d(frequency)])

    def dc_gain_db(self):
        return 20 * math.log10(abs(self.response(1e-3)[0]))

    def natural(self):
        """f0 and Q of det(G + sC) = a0 + a1 s + a2 s^2."""
        g, c = self.conductance(), self.capacitance
        a0 = g[0, 0] * g[1, 1] - g[0, 1] * g[1, 0]
        a1 = g[0, 0] * c[1, 1] + c[0, 0] * g[1, 1] - g[0, 1] * c[1, 0] - c[0, 1] * g[1, 0]
        a2 = c[0, 0] * c[1, 1] - c[0, 1] * c[1, 0]
        return math.sqrt(a0 / a2) / (2 * math.pi), math.sqrt(a0 * a2) / a1

    def cutoff_hz(self):
        f0, _ = self.natural()
        level = abs(self.response(1e-3)[0]) / math.sqrt(2)
        grid = f0 * np.logspace(-1, 1, 401)
        gain = np.abs(self.response(grid))
        below = np.nonzero(gain < level)[0]
        if not below.size:
            raise ValueError("the response does not fall 3 dB within ten times f0")
        k = below[0]
        return optimize.brentq(lambda f: abs(self.response(f)[0]) - level, grid[k - 1], grid[k], xtol=1e-6 * f0)

    # NOISE
    def noise_gains(self, frequency):
        """Squared gains to the differential output from a current of one side: M1's and M2's drain
        current, M0's, the current into one buffer's output, and from the differential input."""
        impedance, _ = self.nodes(frequency)
        buffer = self.buffer(frequency)
        output_admittance = 2 * math.pi * (self.buffer_pole_hz + 1j * frequency) * LOAD_FARADS
        return {"m1": abs(buffer * impedance[1, 0]) ** 2,
                "m2": abs(buffer * (impedance[1, 0] - impedance[1, 1])) ** 2,
                "m0": abs(buffer * impedance[1, 1]) ** 2,
                "buffer": 1 / abs(output_admittance) ** 2,
                "input": abs(self.response(frequency)[0]) ** 2}

    def shot_density(self, gains):
        """Shot noise of M0, M1 and M2 of both sides at the output, V^2/Hz."""
        return 2 * sum(2 * CHARGE * self.drain_current * shot_factor(self.vsd[name], self.ut) * gains[name]
                       for name in ("m0", "m1", "m2"))

    def buffer_shot_density(self, gains):
        """Shot noise of both buffers' current, follower and sink, at the output, V^2/Hz."""
        return 2 * 2 * 2 * CHARGE * self.buffer_current * gains["buffer"]

    def noise_density(self, frequency, source=True, flicker=True):
        """Differential output noise in V^2/Hz: channel noise of M0, M1, M2 and the buffers, the source
        resistors, and the flicker noise of M2 and the buffers."""
        kt = BOLTZMANN * (self.temperature + 273.15)
        density = np.zeros(len(frequency))
        for k, f in enumerate(frequency):
            gains = self.noise_gains(f)
            channel = self.channel_factor * self.shot_density(gains) + self.buffer_factor * self.buffer_shot_density(gains)
            resistors = 2 * 4 * kt * SOURCE_OHMS * gains["input"] if source else 0.0
            low = 2 * (self.flicker * gains["m2"] + self.buffer_flicker * gains["buffer"]) / f if flicker else 0.0
            density[k] = channel + resistors + low
        return density

    def noise_uvrms(self, f_high):
        grid = np.logspace(math.log10(NOISE_LOW_HZ), math.log10(f_high), 300)
        return 1e6 * math.sqrt(integrate.trapezoid(self.noise_density(grid), grid))

    # DISTORTION
    def hd3_dbc(self, tone_hz, periods=10, window=4, samples=64):
        """HD3 at the output for a differential tone of 2 x 25 mV peak, from both sides in time.

        Each device follows ID exp((VSG - VSG0) / (n UT)) times its drain factor about the operating
        point, each side's nodes carry the half-circuit capacitances, and the buffer is linear."""
        ut, current = self.ut, self.drain_current
        rest = self.vsd
        vsg1, vsg2 = self.v_a - self.v_in, rest["m2"]
        early = {"m0": math.inf, **self.early}
        saturated = {name: drain_factor(rest[name], ut, early[name]) for name in rest}
        inverse = np.linalg.inv(self.capacitance)
        omega = 2 * math.pi * tone_hz

        def device(name, vsd):
            return drain_factor(vsd, ut, early[name]) / saturated[name]

        def slope(t, v):
            a = (v[0], v[2])
            b = (v[1], v[3])
            derivative = np.empty(4)
            for side, sign in ((0, 1), (1, -1)):
                other = 1 - side
                vin = self.v_in + sign * TONE_VOLTS * math.sin(omega * t)
                dvin = sign * TONE_VOLTS * omega * math.cos(omega * t)
                i1 = current * math.exp((a[side] - vin - vsg1) / (self.n1 * ut)) * device("m1", a[side])
                i2 = (current * math.exp((b[side] - a[other] - vsg2) / (self.n2 * ut))
                      * device("m2", b[side] - a[side]))
                i0 = current * device("m0", self.vdd - b[side]) - self.load * (b[side] - self.v_b)
                into = np.array([i2 - i1, i0 - i2]) - self.input_capacitance * dvin
                derivative[2 * side:2 * side + 2] = inverse @ into
            return derivative

        period = 1 / tone_hz
        start = np.array([self.v_a, self.v_b, self.v_a, self.v_b])
        times = (periods - window) * period + np.arange(window * samples) * period / samples
        solution = integrate.solve_ivp(slope, (0, periods * period), start, method="DOP853", t_eval=times,
                                       rtol=1e-10, atol=1e-13, max_step=period / samples)
        if not solution.success:
            raise RuntimeError(f"distortion run failed: {solution.message}")
        difference = solution.y[1] - solution.y[3]
        spectrum = np.fft.rfft(difference) / len(difference)
        fundamental = abs(self.buffer(tone_hz) * spectrum[window])
        third = abs(self.buffer(3 * tone_hz) * spectrum[3 * window])
        return 20 * math.log10(third / fundamental)


def build(corner, points, iout, capacitance, input_capacitance, noise=None):
    """The half circuit at IOUT, with the core points' parameters interpolated in log current;
    noise holds each point's noise parameters by code, or None for shot noise alone."""
    points = sorted(points, key=lambda point: point.iout)
    logs = [math.log(point.iout) for point in points]

    def between(values):
        return float(np.interp(math.log(iout), logs, values))

    devices = [point.devices(corner.temperature) for point in points]
    drain_current = iout * between([p.drain_current / p.iout for p in points])
    noise_values = {}
    if noise:
        values = [noise[p.code] for p in points]
        noise_values = {"channel_factor": between([v["channel_factor"] for v in values]),
                        "buffer_factor": between([v["buffer_factor"] for v in values]),
                        "flicker": math.exp(between([math.log(v["flicker"]) for v in values])),
                        "buffer_flicker": math.exp(between([math.log(v["buffer_flicker"]) for v in values]))}
    return Biquad(
        temperature=corner.temperature,
        vdd=corner.vdd,
        drain_current=drain_current,
        n1=between([d["n1"] for d in devices]),
        n2=between([d["n2"] for d in devices]),
        early={name: 1 / between([1 / d["early"][name] for d in devices]) for name in ("m1", "m2")},
        load=drain_current * between([d["load"] / p.drain_current for d, p in zip(devices, points)]),
        v_a=between([p.v_a for p in points]),
        v_b=between([p.v_b for p in points]),
        v_in=between([p.v_in for p in points]),
        capacitance=capacitance,
        input_capacitance=input_capacitance,
        buffer_current=iout * between([p.buffer_current / p.iout for p in points]),
        buffer_gain=between([p.buffer_gain for p in points]),
        buffer_pole_hz=iout * between([p.buffer_pole_hz / p.iout for p in points]),
        **noise_values,
    )


NOISE_GROUPS = ("core_channel", "core_flicker", "buffer_channel", "buffer_flicker")


def noise_parameters(corner, point):
    """Noise factors and flicker K of one core point: each group of the core run's output noise,
    read far below the cutoff, over its gain in the model's half circuit at that frequency.

    Nearly all of the core's flicker noise is M2's, the smallest device, so the core's flicker
    is taken as M2's drain current noise, whose gain rises towards the cutoff faster than H."""
    if not isinstance(point.noise, dict):
        raise ValueError(f"code {point.code}: the core point has no noise by group")
    for group in NOISE_GROUPS:
        value = point.noise.get(group, math.nan)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"code {point.code}: the core run's {group.replace('_', ' ')} noise at "
                             f"{point.noise_hz:g} Hz is {value:g}")
    alone = build(corner, [point], point.iout, point.capacitance, point.input_capacitance)
    gains = alone.noise_gains(point.noise_hz)
    return {
        "channel_factor": point.noise["core_channel"] / alone.shot_density(gains),
        "buffer_factor": point.noise["buffer_channel"] / alone.buffer_shot_density(gains),
        "flicker": point.noise["core_flicker"] * point.noise_hz / (2 * gains["m2"]),
        "buffer_flicker": point.noise["buffer_flicker"] * point.noise_hz / (2 * gains["buffer"]),
    }


def biquad(corner, bank, code):
    """The model at one code: IOUT from the DAC run, the rest interpolated in log current between the
    core points, and the capacitances linear in the code between codes 0 and 63."""
    ends = {point.code: point for point in corner.points[bank]}
    fraction = code / 63
    return build(corner, corner.points[bank], corner.iout[bank][code],
                 (1 - fraction) * ends[0].capacitance + fraction * ends[63].capacitance,
                 (1 - fraction) * ends[0].input_capacitance + fraction * ends[63].input_capacitance,
                 corner.noise[bank])


def predict(corner, bank, code, distortion=True):
    filter_ = biquad(corner, bank, code)
    fc = filter_.cutoff_hz()
    f0, q = filter_.natural()
    return {
        "range": bank, "code": code, "iout_a": corner.iout[bank][code], "id_a": filter_.drain_current,
        "gm1_s": filter_.gm1, "gm2_s": filter_.gm2,
        "c1_f": filter_.capacitance[0, 0], "c2_f": filter_.capacitance[1, 1],
        "f0_hz": f0, "q": q, "fc_hz": fc, "dc_gain_db": filter_.dc_gain_db(),
        "noise_uvrms": filter_.noise_uvrms(fc),
        "hd3_dbc": filter_.hd3_dbc(math.floor(fc / 5 / 100) * 100) if distortion else math.nan,
        "channel_factor": filter_.channel_factor, "buffer_factor": filter_.buffer_factor,
        "flicker_a2": filter_.flicker,
    }


def sweep(corner, distortion_codes=None, mapper=map):
    """Every code of both ranges; HD3 only at distortion_codes (all codes when None). mapper
    applies predict to the codes, as map does, or a pool's map to share them among processes."""
    codes = range(64)
    distortion = [distortion_codes is None or code in distortion_codes for code in codes]
    return {bank: list(mapper(functools.partial(predict, corner, bank), codes, distortion)) for bank in (0, 1)}


COLUMNS = ("range", "code", "iout_a", "id_a", "gm1_s", "gm2_s", "c1_f", "c2_f", "f0_hz", "q", "fc_hz",
           "dc_gain_db", "noise_uvrms", "hd3_dbc", "channel_factor", "buffer_factor", "flicker_a2")


def write_table(path, table, corner_name):
    lines = [f"# lecbiquad model, corner {corner_name}, written by benches/model.py (lecbiquad/model.py)",
             "corner," + ",".join(COLUMNS)]
    for bank in (0, 1):
        for row in table[bank]:
            lines.append(corner_name + "," + ",".join(f"{row[column]:.6g}" for column in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


# ---- FOURTH-ORDER CASCADE ----

PORTS = ("in", "a", "b")  # a section's three ports, in the order of its admittance's rows
CASCADE_NODES = ("in", "a_a", "b_a", "a_b", "b_b")  # input pin, then A and B of sections a and b


@dataclasses.dataclass
class Section:
    """One section's three-port admittance G + sC over its input, A and B, read at one frequency."""
    frequency: float
    conductance: np.ndarray  # 3 x 3
    capacitance: np.ndarray  # 3 x 3

    @classmethod
    def from_runs(cls, responses, probe=-1):
        """responses: half-circuit voltages at the input, A and B and the current into the input, for a
        current into A, a current into B and the input driven, as {excitation: {port or "current": values}}."""
        excitations = ("a", "b", "in")
        voltages = np.array([[responses[name][port][probe] for name in excitations] for port in PORTS])
        currents = np.array([[responses[name]["current"][probe] for name in excitations],
                             [1.0, 0.0, 0.0], [0.0, 1.0, 0.0]])
        admittance = currents @ np.linalg.inv(voltages)
        frequency = responses["in"]["frequency"][probe]
        return cls(frequency, admittance.real, admittance.imag / (2 * math.pi * frequency))

    def devices(self):
        """gm1, gm2 and gds2 from G, as CorePoint.devices reads them from the core's."""
        g = self.conductance
        return {"gm1": -g[1, 0], "gm2": (g[2, 1] - g[1, 2]) / 2, "gds2": -(g[1, 2] + g[2, 1]) / 2}


@dataclasses.dataclass
class Buffer:
    """A follower as A0 / (1 + s / wb), with its input admittance G + sC."""
    gain: float
    pole_hz: float
    input_conductance: float
    input_capacitance: float

    @classmethod
    def from_run(cls, response, probe=-1):
        """response: half-circuit voltages at the input and the output and the current into the input,
        with the input driven, the first point far below the pole."""
        transfer = response["out"] / response["in"]
        gain = abs(transfer[0])
        frequency = response["frequency"][probe]
        admittance = response["current"][probe] / response["in"][probe]
        return cls(gain, frequency / (gain / transfer[probe]).imag, admittance.real,
                   admittance.imag / (2 * math.pi * frequency))

    def __call__(self, frequency):
        return self.gain / (1 + 1j * frequency / self.pole_hz)


@dataclasses.dataclass
class CascadePoint:
    """The blocks of one range at one code and its IOUT, and the operating point they were read at."""
    code: int
    iout: float
    section_a: Section
    section_b: Section
    buffer: Buffer
    levels: dict = None  # node voltages of the operating point, V


@dataclasses.dataclass
class Corner4:
    temperature: float
    vdd: float
    iout: np.ndarray  # DAC output current, [range][code], NaN where it was not read
    points: dict  # CascadePoint list for each range


@dataclasses.dataclass
class Cascade:
    """The cascade's half circuit at one code, with the source and the buffer."""
    section_a: Section
    section_b: Section
    buffer: Buffer
    source_ohms: float = SOURCE_OHMS  # 0 for an ideal source

    def __post_init__(self):
        for name in ("section_a", "section_b"):
            section = getattr(self, name)
            for part in ("conductance", "capacitance"):
                value = np.asarray(getattr(section, part), dtype=float)
                if value.shape != (3, 3) or not np.all(np.isfinite(value)):
                    raise ValueError(f"{name}: {part} must be a finite 3 x 3 matrix, not {value!r}")
                setattr(section, part, value)
            for port in (1, 2):
                if not section.capacitance[port, port] > 0:
                    raise ValueError(f"{name}: node {PORTS[port].upper()} has a capacitance of "
                                     f"{section.capacitance[port, port]:g} F")
        buffer = self.buffer
        values = (buffer.gain, buffer.pole_hz, buffer.input_conductance, buffer.input_capacitance)
        if not all(math.isfinite(value) for value in values) or not (buffer.gain > 0 and buffer.pole_hz > 0):
            raise ValueError(f"buffer: gain {buffer.gain:g} and pole {buffer.pole_hz:g} Hz must be finite and "
                             "positive")
        if not self.source_ohms >= 0:
            raise ValueError(f"source of {self.source_ohms:g} Ohm")

    def matrices(self):
        """G and C over CASCADE_NODES: section a on the first three, section b from section a's B on."""
        size = len(CASCADE_NODES)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
        for first, section in ((0, self.section_a), (2, self.section_b)):
            conductance[first:first + 3, first:first + 3] += section.conductance
            capacitance[first:first + 3, first:first + 3] += section.capacitance
        conductance[4, 4] += self.buffer.input_conductance
        capacitance[4, 4] += self.buffer.input_capacitance
        if self.source_ohms > 0:
            conductance[0, 0] += 1 / self.source_ohms
        return conductance, capacitance

    def nodes(self, frequency):
        """Node voltages of CASCADE_NODES for a source of 1 V; an ideal source holds the input pin."""
        conductance, capacitance = self.matrices()
        admittance = conductance + 2j * math.pi * frequency * capacitance
        if self.source_ohms > 0:
            drive = np.zeros(len(CASCADE_NODES))
            drive[0] = 1 / self.source_ohms
            return np.linalg.solve(admittance, drive)
        return np.concatenate([[1.0], np.linalg.solve(admittance[1:, 1:], -admittance[1:, 0])])

    def response(self, frequency):
        """Differential output against the source's differential voltage."""
        return np.array([self.buffer(f) * self.nodes(f)[4] for f in np.atleast_1d(frequency)])

    def dc_gain_db(self):
        return 20 * math.log10(abs(self.response(0.0)[0]))

    def poles(self):
        """The roots of det(G + sC) in rad/s, least magnitude first."""
        conductance, capacitance = self.matrices()
        if self.source_ohms == 0:
            conductance, capacitance = conductance[1:, 1:], capacitance[1:, 1:]
        roots = linalg.eigvals(conductance, -capacitance)
        roots = roots[np.isfinite(roots)]
        return roots[np.argsort(abs(roots))]

    def pole_pairs(self):
        """f0 and Q of the two pairs of poles, lowest Q first. Of the four poles of least magnitude the
        complex ones pair with their conjugates and the real ones with each other."""
        poles = self.poles()
        if len(poles) < 4:
            raise ValueError(f"det(G + sC) has {len(poles)} finite roots where four are expected")
        lowest = poles[:4]
        real = np.sort(lowest[abs(lowest.imag) <= 1e-9 * abs(lowest)].real)
        pairs = [(abs(pole), -pole.real) for pole in lowest if pole.imag > 1e-9 * abs(pole)]
        pairs += [(math.sqrt(real[k] * real[k + 1]), -(real[k] + real[k + 1]) / 2) for k in range(0, len(real) - 1, 2)]
        if len(pairs) != 2 or any(damping <= 0 for _, damping in pairs):
            raise ValueError(f"the poles {np.array2string(lowest, precision=4)} rad/s are not two stable pairs")
        found = [(omega / (2 * math.pi), omega / (2 * damping)) for omega, damping in pairs]
        return sorted(found, key=lambda pair: pair[1])

    def cutoff_hz(self):
        """-3 dB against DC."""
        f0 = [pair[0] for pair in self.pole_pairs()]
        level = abs(self.response(0.0)[0]) / math.sqrt(2)
        grid = np.logspace(math.log10(min(f0) / 10), math.log10(max(f0) * 10), 801)
        gain = np.abs(self.response(grid))
        below = np.nonzero(gain < level)[0]
        if not below.size or below[0] == 0:
            raise ValueError("the response does not fall 3 dB within the grid around its poles")
        k = below[0]
        return optimize.brentq(lambda f: abs(self.response(f)[0]) - level, grid[k - 1], grid[k],
                               xtol=1e-7 * grid[k])


def cascade(corner, bank, code):
    """The cascade at one code: the blocks' G in proportion to IOUT, interpolated in log current between
    the points of the range, C linear in the code, and the buffer's gain in log current."""
    points = sorted(corner.points[bank], key=lambda point: point.iout)
    if not points:
        raise ValueError(f"range {bank} has no block points")
    for point in points:
        if point.code == code:
            return Cascade(copy_section(point.section_a), copy_section(point.section_b),
                           dataclasses.replace(point.buffer))
    if len(points) < 2:
        raise ValueError(f"range {bank}: code {code} lies beyond the one block point")
    iout = corner.iout[bank][code]
    if not iout > 0:
        raise ValueError(f"range {bank}: no IOUT at code {code}")
    logs = [math.log(point.iout) for point in points]
    codes = [point.code for point in points]

    def scaled(values):
        return iout * np.array([np.interp(math.log(iout), logs, [v / p.iout for v, p in zip(column, points)])
                                for column in zip(*[np.ravel(value) for value in values])])

    def linear(values):
        order = np.argsort(codes)
        flat = np.array([np.ravel(value) for value in values])[order]
        return np.array([np.interp(code, np.array(codes)[order], column) for column in flat.T])

    def section(name):
        sections = [getattr(point, name) for point in points]
        return Section(math.nan, scaled([s.conductance for s in sections]).reshape(3, 3),
                       linear([s.capacitance for s in sections]).reshape(3, 3))

    buffers = [point.buffer for point in points]
    buffer = Buffer(float(np.interp(math.log(iout), logs, [b.gain for b in buffers])),
                    float(scaled([b.pole_hz for b in buffers])[0]),
                    float(scaled([b.input_conductance for b in buffers])[0]),
                    float(linear([b.input_capacitance for b in buffers])[0]))
    return Cascade(section("section_a"), section("section_b"), buffer)


def copy_section(section):
    return Section(section.frequency, np.array(section.conductance, dtype=float),
                   np.array(section.capacitance, dtype=float))


def predict4(corner, bank, code):
    filter_ = cascade(corner, bank, code)
    (f0_a, q_a), (f0_b, q_b) = filter_.pole_pairs()
    devices = {name: getattr(filter_, name).devices() for name in ("section_a", "section_b")}
    return {
        "range": bank, "code": code, "iout_a": corner.iout[bank][code], "fc_hz": filter_.cutoff_hz(),
        "dc_gain_db": filter_.dc_gain_db(), "f0_a_hz": f0_a, "q_a": q_a, "f0_b_hz": f0_b, "q_b": q_b,
        "k_a": devices["section_a"]["gm1"] / devices["section_a"]["gm2"],
        "k_b": devices["section_b"]["gm1"] / devices["section_b"]["gm2"],
        "buffer_gain": filter_.buffer.gain, "buffer_pole_hz": filter_.buffer.pole_hz,
    }
