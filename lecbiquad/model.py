"""Error and noise model of the composite source-follower biquad, on parameters from block runs.

Half circuit of the differential mode, nodes A (M1's source, M2's drain) and B (M2's source,
M0's drain, the output taken crosswise through the buffer):

    M1  i1 = gm1 (vA - vin) + gds1 vA            from A to VSS
    M2  i2 = gm2 (vB + vA) + gds2 (vB - vA)      from B to A, its gate on the other side's A
    M0  i0 = -gds0 vB                            from VDD into B

    (G + s C) [vA, vB] = -(G_in + s C_in) vin,   gm = ID / (n UT)

With gds = 0 and no floating capacitance this is H(s) = 1 / (s^2 C1 C2 / (gm1 gm2) + s C1 / gm2 + 1)
for gm1 = gm2, Q = sqrt(C2 / C1). C holds the node totals and the residues of the floating
capacitances (Cgs1 against CN1, Cgs2 against CN2, Cgd2 of the off segments); every entry moves
linearly with the code, since each unit of M2 takes its Cgd from A-to-A to A-to-B when its switch
opens. The buffer is A0 / (1 + s / wb), and its input conductance is read at B. gds is the
weak-inversion drain term with channel-length modulation, gds = ID (exp(-VSD / UT) / (UT (1 -
exp(-VSD / UT))) + 1 / VA).
"""
import dataclasses
import math

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 1e3  # each side of the testbenches' 2 kOhm source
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
    noise_density: float = math.nan  # differential output noise there, V^2/Hz

    @classmethod
    def from_runs(cls, code, iout, drain_current, buffer_current, vdd, v_a, v_b, v_in, responses, noise=None):
        """responses: half-circuit voltages for a current into A, a current into B, and the input driven;
        noise: (frequency, density) of the differential output noise with the inputs held."""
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
                   gain, pole, *(noise or (math.nan, math.nan)))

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
    flicker: dict = dataclasses.field(init=False)  # K of each core point, [range][code]

    def __post_init__(self):
        self.flicker = {bank: {point.code: flicker_coefficient(self, point) for point in points}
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
    flicker: float = 0.0  # input-referred differential flicker noise, K in K / f, V^2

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
    def noise_density(self, frequency, source=True, flicker=True):
        """Differential output noise in V^2/Hz: shot noise of M0, M1, M2 and the buffers, the source
        resistors, and the flicker noise referred to the input as K / f."""
        kt = BOLTZMANN * (self.temperature + 273.15)
        load = 1e-12
        output_conductance = 2 * math.pi * self.buffer_pole_hz * load
        density = np.zeros(len(frequency))
        for k, f in enumerate(frequency):
            impedance, _ = self.nodes(f)
            buffer = self.buffer(f)
            to_output = {
                "m1": buffer * impedance[1, 0],
                "m2": buffer * (impedance[1, 0] - impedance[1, 1]),
                "m0": buffer * impedance[1, 1],
            }
            core = sum(2 * CHARGE * self.drain_current * shot_factor(self.vsd[name], self.ut) * abs(gain) ** 2
                       for name, gain in to_output.items())
            gain = abs(self.response(f)[0]) ** 2
            resistors = 4 * kt * SOURCE_OHMS * gain if source else 0.0
            follower_and_sink = 2 * 2 * CHARGE * self.buffer_current / abs(output_conductance + 2j * math.pi * f * load) ** 2
            density[k] = 2 * (core + resistors + follower_and_sink) + (gain * self.flicker / f if flicker else 0.0)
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


def build(corner, points, iout, capacitance, input_capacitance, flicker=None):
    """The half circuit at IOUT, with the core points' parameters interpolated in log current;
    flicker holds K of each point by code, or None to leave flicker noise out."""
    points = sorted(points, key=lambda point: point.iout)
    logs = [math.log(point.iout) for point in points]

    def between(values):
        return float(np.interp(math.log(iout), logs, values))

    devices = [point.devices(corner.temperature) for point in points]
    drain_current = iout * between([p.drain_current / p.iout for p in points])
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
        flicker=math.exp(between([math.log(flicker[p.code]) for p in points])) if flicker else 0.0,
    )


def flicker_coefficient(corner, point):
    """K of the input-referred flicker noise K / f: what the core run's output noise holds beyond
    the model's shot noise, at a frequency far below the cutoff, referred through H."""
    if not math.isfinite(point.noise_density):
        raise ValueError(f"code {point.code}: the core point has no noise run")
    alone = build(corner, [point], point.iout, point.capacitance, point.input_capacitance)
    white = alone.noise_density([point.noise_hz], source=False, flicker=False)[0]
    if point.noise_density <= white:
        raise ValueError(f"code {point.code}: the output noise at {point.noise_hz:g} Hz is no more than the shot "
                         "noise, so it holds no flicker noise to read")
    gain = abs(alone.response(point.noise_hz)[0]) ** 2
    return (point.noise_density - white) * point.noise_hz / gain


def biquad(corner, bank, code):
    """The model at one code: IOUT from the DAC run, the rest interpolated in log current between the
    core points, and the capacitances linear in the code between codes 0 and 63."""
    ends = {point.code: point for point in corner.points[bank]}
    fraction = code / 63
    return build(corner, corner.points[bank], corner.iout[bank][code],
                 (1 - fraction) * ends[0].capacitance + fraction * ends[63].capacitance,
                 (1 - fraction) * ends[0].input_capacitance + fraction * ends[63].input_capacitance,
                 corner.flicker[bank])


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
        "flicker_v2": filter_.flicker,
    }


def sweep(corner, distortion_codes=None):
    """Every code of both ranges; HD3 only at distortion_codes (all codes when None)."""
    return {bank: [predict(corner, bank, code, distortion_codes is None or code in distortion_codes)
                   for code in range(64)] for bank in (0, 1)}


COLUMNS = ("range", "code", "iout_a", "id_a", "gm1_s", "gm2_s", "c1_f", "c2_f", "f0_hz", "q", "fc_hz",
           "dc_gain_db", "noise_uvrms", "hd3_dbc", "flicker_v2")


def write_table(path, table, corner_name):
    lines = [f"# lecbiquad model, corner {corner_name}, written by benches/model.py (lecbiquad/model.py)",
             "corner," + ",".join(COLUMNS)]
    for bank in (0, 1):
        for row in table[bank]:
            lines.append(corner_name + "," + ",".join(f"{row[column]:.6g}" for column in COLUMNS))
    path.write_text("\n".join(lines) + "\n")
