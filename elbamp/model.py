# ---------------------------------------------------------------------------
# model.py  channel model in the time domain, from block runs
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
from numpy.polynomial import chebyshev

from elbamp import measure


BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Fitted curves
# ---------------------------------------------------------------------------

class Curve:
    """Chebyshev series in one variable, valid only on its fitted range."""

    def __init__(self, name, domain, coefficients):
        low, high = (float(value) for value in domain)
        if not high > low:
            raise ModelError(f"{name}: fitted range {low:g} to {high:g} is empty")
        coefficients = np.asarray(coefficients, dtype=float)
        if coefficients.ndim != 1 or coefficients.size == 0:
            raise ModelError(f"{name}: no coefficients")
        if not np.all(np.isfinite(coefficients)):
            raise ModelError(f"{name}: coefficients are not finite")
        self.name = name
        self.low = low
        self.high = high
        self.coefficients = coefficients
        self.slope_coefficients = chebyshev.chebder(coefficients) * 2.0 / (high - low)

    @classmethod
    def fit(cls, name, x, y, degree):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.size != y.size or x.size <= degree:
            raise ModelError(f"{name}: {x.size} points cannot carry degree {degree}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"{name}: sweep holds values that are not finite")
        low, high = float(x.min()), float(x.max())
        series = chebyshev.Chebyshev.fit(x, y, degree, domain=[low, high])
        curve = cls(name, (low, high), series.coef)
        curve.residual = float(np.max(np.abs(curve.values(x) - y)))
        return curve

    def _unit(self, value):
        if not self.low - 1e-9 <= value <= self.high + 1e-9:
            raise ModelError(
                f"{self.name} asked at {value:.6g}, outside its fitted range "
                f"{self.low:.6g} to {self.high:.6g}")
        return (2.0 * value - self.low - self.high) / (self.high - self.low)

    def __call__(self, value):
        return float(chebyshev.chebval(self._unit(value), self.coefficients))

    def slope(self, value):
        return float(chebyshev.chebval(self._unit(value), self.slope_coefficients))

    def values(self, points):
        points = np.asarray(points, dtype=float)
        for point in (points.min(), points.max()):
            self._unit(point)
        unit = (2.0 * points - self.low - self.high) / (self.high - self.low)
        return chebyshev.chebval(unit, self.coefficients)

    def integral(self, name, origin):
        """Antiderivative that is zero at origin."""
        coefficients = chebyshev.chebint(self.coefficients) * (self.high - self.low) / 2.0
        coefficients[0] -= chebyshev.chebval(self._unit(origin), coefficients)
        return Curve(name, (self.low, self.high), coefficients)

    def to_dict(self):
        return {"domain": [self.low, self.high],
                "coefficients": self.coefficients.tolist()}

    @classmethod
    def from_dict(cls, name, data):
        try:
            return cls(name, data["domain"], data["coefficients"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"{name}: curve entry is incomplete ({error})") from None


class Density:
    """One-sided noise density against frequency, log-interpolated."""

    def __init__(self, name, frequency, density):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.size < 2 or frequency.size != density.size:
            raise ModelError(f"{name}: density needs matching frequency points")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ModelError(f"{name}: frequencies are not positive and rising")
        if np.any(~np.isfinite(density)) or np.any(density < 0):
            raise ModelError(f"{name}: density is negative or not finite")
        self.name = name
        self.frequency = frequency
        self.density = density

    def at(self, frequency):
        """Density at the given frequencies, flat beyond the run's ends."""
        log_f = np.log(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        return np.exp(np.interp(log_f, np.log(self.frequency),
                                np.log(np.maximum(self.density, 1e-30))))

    def to_dict(self):
        return {"frequency": self.frequency.tolist(), "density": self.density.tolist()}

    @classmethod
    def from_dict(cls, name, data):
        try:
            return cls(name, data["frequency"], data["density"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"{name}: density entry is incomplete ({error})") from None


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

class Network:
    """R1, R2 and C2 of one side, the summing node and the mixer source.

    i_R1(v) flows from the pin to the summing node and i_R2(v) from the
    output to the summing node, each a static curve of the voltage across.
    The noise current of each resistor flows across it, and the source's
    noise is a voltage in series with R_s.
    """

    def __init__(self, data):
        self.r1 = Curve.from_dict("network R1 current", data["r1"])
        self.r2 = Curve.from_dict("network R2 current", data["r2"])
        self.c2 = positive(data, "c2")
        self.c_sum = positive(data, "c_sum")
        self.r_source = positive(data, "r_source")
        self.c_pin = positive(data, "c_pin")
        self.r1_noise = Density.from_dict("R1 noise current", data["r1_noise"])
        self.r2_noise = Density.from_dict("R2 noise current", data["r2_noise"])
        self.source_noise = Density.from_dict("source noise voltage", data["source_noise"])


class Core:
    """Two-stage Miller OTA as a differential half circuit.

    The first stage's current i1(vd) leaves node a (C1, g1), Rz and Cc join
    a to the output o, and the second stage draws gm2 a from o (C_o, g_o).
    The output current i_o(o) of the second stages with their gates held
    adds its part beyond the tangent at o = 0, because g_o is the fitted
    slope there, and gm2 follows o as the held gm2(o) / gm2(0) does. The
    CMFB holds the outputs' common mode at vcm_out and loads the channel
    outputs with g_s and C_s.
    """

    def __init__(self, data):
        self.pair = Curve.from_dict("OTA pair current", data["pair"])
        self.sign = 1.0 if self.pair.slope(0.0) > 0 else -1.0
        self.output = Curve.from_dict("OTA output current", data["output"])
        self.output_rest = self.output(0.0)
        self.output_slope = self.output.slope(0.0)
        self.transconductance = Curve.from_dict("OTA second-stage gm",
                                                data["transconductance"])
        self.transconductance_rest = self.transconductance(0.0)
        if not self.transconductance_rest > 0:
            raise ModelError("OTA second-stage gm is not positive at o = 0")
        for key in ("c1", "g1", "rz", "cc", "gm2", "c_out", "g_out",
                    "g_sense", "c_sense"):
            setattr(self, key, positive(data, key))
        self.vcm_out = finite(data, "vcm_out")
        self.vcm_in = finite(data, "vcm_in")
        self.noise = Density.from_dict("OTA input noise", data["noise"])

    @property
    def gm1(self):
        return abs(self.pair.slope(0.0))

    def output_bend(self, level):
        """Output current beyond its tangent at o = 0, and its slope."""
        current = self.output(level) - self.output_rest - self.output_slope * level
        return current, self.output.slope(level) - self.output_slope

    def gm2_at(self, level):
        """gm2 at the output level o, and its slope against o."""
        scale = self.gm2 / self.transconductance_rest
        return (scale * self.transconductance(level),
                scale * self.transconductance.slope(level))

    def response(self, frequency, drive=1.0, injected=0.0):
        """Half-circuit output o for a small input vd and an injected current."""
        return miller_response(frequency, self.gm1, self.c1, self.g1, self.rz, self.cc,
                               self.gm2, self.c_out, self.g_out, drive, injected)


def miller_response(frequency, gm1, c1, g1, rz, cc, gm2, c_out, g_out, drive, injected):
    """Small-signal output of the Miller half circuit, nodes a, z and o."""
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = s * c1 + g1 + 1 / rz
    matrix[:, 0, 1] = -1 / rz
    matrix[:, 1, 0] = -1 / rz
    matrix[:, 1, 1] = s * cc + 1 / rz
    matrix[:, 1, 2] = -s * cc
    matrix[:, 2, 0] = gm2
    matrix[:, 2, 1] = -s * cc
    matrix[:, 2, 2] = s * (c_out + cc) + g_out
    rhs = np.zeros((s.size, 3, 1), dtype=complex)
    rhs[:, 0, 0] = -gm1 * drive
    rhs[:, 2, 0] = injected
    return np.linalg.solve(matrix, rhs)[:, 2, 0]


class Buffer:
    """Class-AB follower as a Miller integrator and a static output stage.

    dw/dt = omega_u(v_in) (v_in - v_out), where omega_u is the input stage's
    gm over its Miller capacitance, and the output stage delivers
    I(v_out - w) into the load. The input draws C_in(v_in) dv_in/dt.
    omega_u and C_in are read at each tone that the model runs.
    """

    def __init__(self, data):
        tones = data["tones"]
        if not isinstance(tones, list) or not tones:
            raise ModelError("buffer: no tone was read")
        self.tones = [FollowerTone(entry) for entry in tones]
        self.drive = Curve.from_dict("buffer output current", data["drive"])
        self.c_load = positive(data, "c_load")
        self.noise = Density.from_dict("buffer input noise", data["noise"])

    def at(self, frequency):
        for tone in self.tones:
            if math.isclose(tone.frequency, frequency, rel_tol=1e-9):
                return tone
        read = ", ".join(f"{tone.frequency:g}" for tone in self.tones)
        raise ModelError(f"buffer was not read at {frequency:g} Hz, only at {read} Hz")


class FollowerTone:
    """omega_u and C_in of the follower, read at one tone."""

    def __init__(self, data):
        self.frequency = positive(data, "frequency")
        name = f"at {self.frequency:g} Hz"
        self.omega_u = Curve.from_dict(f"buffer omega_u {name}", data["omega_u"])
        self.c_in = Curve.from_dict(f"buffer input capacitance {name}", data["c_in"])
        self.charge = self.c_in.integral(f"buffer input charge {name}", self.c_in.low)


def positive(data, key):
    value = finite(data, key)
    if value <= 0:
        raise ModelError(f"parameter {key} = {value:g} is not positive")
    return value


def finite(data, key):
    try:
        value = float(data[key])
    except KeyError:
        raise ModelError(f"parameter {key} is missing") from None
    except (TypeError, ValueError):
        raise ModelError(f"parameter {key} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {key} is not finite")
    return value


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"parameter file {path} is missing") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is garbled ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"parameter file {path} holds no table")
    try:
        return Channel(Network(data["network"]), Core(data["core"]),
                       Buffer(data["buffer"]), finite(data, "vdd"))
    except (KeyError, TypeError) as error:
        raise ModelError(f"parameter file {path} lacks {error}") from None


# ---------------------------------------------------------------------------
# Time-domain solution
# ---------------------------------------------------------------------------

def integrate(system, steps, step, start):
    """Solve dQ(x)/dt + F(x, n) = 0 by BDF2, Newton at every sample."""
    x_now = np.array(start, dtype=float)
    q_now, _ = system.charges(x_now)
    q_last = None
    trace = np.empty((steps, x_now.size))

    for index in range(steps):
        x_next = x_now.copy()
        for _ in range(12):
            q_next, dq = system.charges(x_next)
            f_next, df = system.currents(x_next, index + 1)
            if q_last is None:
                residual = (q_next - q_now) / step + f_next
                jacobian = dq / step + df
            else:
                residual = (3 * q_next - 4 * q_now + q_last) / (2 * step) + f_next
                jacobian = 1.5 * dq / step + df
            delta = np.linalg.solve(jacobian, -residual)
            x_next += delta
            if np.max(np.abs(delta)) < 1e-12:
                break
        else:
            raise ModelError(f"Newton did not converge at sample {index + 1}")
        q_last, q_now, x_now = q_now, system.charges(x_next)[0], x_next
        trace[index] = x_now
    return trace


def operating_point(system, guess):
    """DC solution, F(x, 0) = 0."""
    x = np.array(guess, dtype=float)
    for _ in range(100):
        f, df = system.currents(x, 0)
        delta = np.linalg.solve(df, -f)
        x += delta
        if np.max(np.abs(delta)) < 1e-13:
            return x
    raise ModelError("the model's operating point did not converge")


class Stimulus:
    """Coherent sine record: periods of the tone in 2^bits samples."""

    def __init__(self, frequency, periods, bits, settle_periods):
        self.frequency = frequency
        self.samples = 2 ** bits
        self.step = periods / (frequency * self.samples)
        self.periods = periods
        self.settle = int(round(settle_periods * self.samples / periods))
        self.steps = self.settle + self.samples

    def sine(self, index):
        return math.sin(2 * math.pi * self.frequency * index * self.step)


# unknowns of the channel
PIN_P, PIN_N, SUM_P, SUM_N, OUT_P, OUT_N, NODE_A, NODE_Z, NODE_O, W_P, W_N = range(11)


class Channel:
    """The whole channel: mixer source, network, core and two buffers."""

    def __init__(self, network, core, buffer, vdd):
        self.network = network
        self.core = core
        self.buffer = buffer
        self.vdd = vdd

    # stimulus and noise for one record
    def prepare(self, stimulus, offset, peak, noise=None):
        self.stimulus = stimulus
        self.offset = offset
        self.peak = peak
        self.vcm_source = self.vdd / 2
        self.follower = self.buffer.at(stimulus.frequency)
        net = self.network
        sources = {"ota": self.core.noise, "buffer_p": self.buffer.noise,
                   "buffer_n": self.buffer.noise, "r1_p": net.r1_noise, "r1_n": net.r1_noise,
                   "r2_p": net.r2_noise, "r2_n": net.r2_noise,
                   "source_p": net.source_noise, "source_n": net.source_noise}
        count = stimulus.steps + 1
        self.noise = {key: np.zeros(count) for key in sources}
        if noise is not None:
            for number, (key, density) in enumerate(sources.items()):
                record = noise_record(density, stimulus, noise, number, len(sources))
                self.noise[key] = np.resize(np.roll(record, stimulus.settle), count)

    def source(self, index):
        swing = self.offset / 2 + self.peak * self.stimulus.sine(index)
        return (self.vcm_source + swing + self.noise["source_p"][index],
                self.vcm_source - swing + self.noise["source_n"][index])

    def charges(self, x):
        net, core, follower = self.network, self.core, self.follower
        q = np.zeros(11)
        dq = np.zeros((11, 11))

        def capacitor(node, other, value):
            # charge of a capacitor into node, other may be ground (None)
            across = x[node] - (0.0 if other is None else x[other])
            q[node] += value * across
            dq[node, node] += value
            if other is not None:
                dq[node, other] -= value

        capacitor(PIN_P, None, net.c_pin)
        capacitor(PIN_N, None, net.c_pin)
        for summing, output in ((SUM_P, OUT_N), (SUM_N, OUT_P)):
            capacitor(summing, None, net.c_sum - net.c2)
            capacitor(summing, output, net.c2)
            capacitor(output, summing, net.c2)
            capacitor(output, None, self.buffer.c_load + core.c_sense)

        capacitor(NODE_A, None, core.c1)
        capacitor(NODE_Z, NODE_O, core.cc)
        capacitor(NODE_O, NODE_Z, core.cc)
        capacitor(NODE_O, None, core.c_out)

        # buffer inputs, differential half of their charge
        level = x[NODE_O]
        high, low = core.vcm_out + level, core.vcm_out - level
        q[NODE_O] += (follower.charge(high) - follower.charge(low)) / 2
        dq[NODE_O, NODE_O] += (follower.c_in(high) + follower.c_in(low)) / 2

        q[W_P] = x[W_P]
        q[W_N] = x[W_N]
        dq[W_P, W_P] = 1.0
        dq[W_N, W_N] = 1.0
        return q, dq

    def currents(self, x, index):
        net, core, buf, follower = self.network, self.core, self.buffer, self.follower
        f = np.zeros(11)
        df = np.zeros((11, 11))
        source_p, source_n = self.source(index)
        noise = {key: values[index] for key, values in self.noise.items()}

        # mixer source into the pins
        for pin, level in ((PIN_P, source_p), (PIN_N, source_n)):
            f[pin] += (x[pin] - level) / net.r_source
            df[pin, pin] += 1 / net.r_source

        # R1 from pin to summing node, R2 from output to summing node
        for start, end, curve, key in ((PIN_P, SUM_P, net.r1, "r1_p"),
                                       (PIN_N, SUM_N, net.r1, "r1_n"),
                                       (OUT_N, SUM_P, net.r2, "r2_p"),
                                       (OUT_P, SUM_N, net.r2, "r2_n")):
            current = curve(x[start] - x[end]) + noise[key]
            slope = curve.slope(x[start] - x[end])
            f[start] += current
            f[end] -= current
            df[start, start] += slope
            df[start, end] -= slope
            df[end, start] -= slope
            df[end, end] += slope

        # first stage into node a
        vd = x[SUM_P] - x[SUM_N] + noise["ota"]
        current = core.sign * core.pair(vd)
        slope = core.sign * core.pair.slope(vd)
        f[NODE_A] += current + core.g1 * x[NODE_A] + (x[NODE_A] - x[NODE_Z]) / core.rz
        df[NODE_A, SUM_P] += slope
        df[NODE_A, SUM_N] -= slope
        df[NODE_A, NODE_A] += core.g1 + 1 / core.rz
        df[NODE_A, NODE_Z] -= 1 / core.rz

        # nulling resistor and second stage
        f[NODE_Z] -= (x[NODE_A] - x[NODE_Z]) / core.rz
        df[NODE_Z, NODE_A] -= 1 / core.rz
        df[NODE_Z, NODE_Z] += 1 / core.rz
        gm2, gm2_slope = core.gm2_at(x[NODE_O])
        bend, bend_slope = core.output_bend(x[NODE_O])
        f[NODE_O] += gm2 * x[NODE_A] + core.g_out * x[NODE_O] + bend
        df[NODE_O, NODE_A] += gm2
        df[NODE_O, NODE_O] += gm2_slope * x[NODE_A] + core.g_out + bend_slope

        # buffers and their output stages, CMFB sense load
        for integrator, output, side in ((W_P, OUT_P, 1.0), (W_N, OUT_N, -1.0)):
            key = "buffer_p" if side > 0 else "buffer_n"
            v_in = core.vcm_out + side * x[NODE_O] + noise[key]
            rate = follower.omega_u(v_in)
            rate_slope = follower.omega_u.slope(v_in)
            error = v_in - x[output]
            f[integrator] -= rate * error
            df[integrator, NODE_O] -= side * (rate_slope * error + rate)
            df[integrator, output] += rate

            drive = buf.drive(x[output] - x[integrator])
            drive_slope = buf.drive.slope(x[output] - x[integrator])
            f[output] -= drive
            df[output, output] -= drive_slope
            df[output, integrator] += drive_slope

            f[output] += core.g_sense * (x[output] - core.vcm_out)
            df[output, output] += core.g_sense
        return f, df

    def guess(self):
        x = np.zeros(11)
        x[[PIN_P, PIN_N]] = self.vdd / 2
        x[[SUM_P, SUM_N]] = self.core.vcm_in
        x[[OUT_P, OUT_N, W_P, W_N]] = self.core.vcm_out
        return x

    def record(self, stimulus, offset, peak, noise=None):
        """Differential output over the coherent record."""
        self.prepare(stimulus, offset, peak, noise)
        start = operating_point(self, self.guess())
        trace = integrate(self, stimulus.steps, stimulus.step, start)
        output = trace[stimulus.settle:, OUT_P] - trace[stimulus.settle:, OUT_N]
        return output


def thermal_noise(resistance, kelvin):
    """Open-circuit noise density of a resistor, 4kTR, in V per root hertz."""
    if not (resistance > 0 and kelvin > 0):
        raise ModelError(f"no thermal noise for {resistance:g} Ohm at {kelvin:g} K")
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def noise_record(density, stimulus, seed, turn=0, turns=1):
    """Periodic noise of the given one-sided density, random in phase only.

    Every bin carries exactly its density, so one source's power in a band
    has no periodogram spread. Sources drawn with the same seed and turns
    other than each other's differ in bin k by 2 pi k (turn - other) / turns
    in phase, so the cross terms of any two cancel over every turns adjacent
    bins, and a band's total power has no spread either.
    """
    generator = np.random.default_rng(seed)
    count = stimulus.samples
    resolution = 1.0 / (count * stimulus.step)
    frequency = np.arange(count // 2 + 1) * resolution
    level = np.zeros(frequency.size)
    level[1:] = density.at(frequency[1:]) * math.sqrt(2 * resolution)
    turn_phase = turn * np.arange(frequency.size) / turns
    phase = np.exp(2j * math.pi * (generator.random(frequency.size) + turn_phase))
    spectrum = (count / 2) * level * phase
    spectrum[-1] = abs(spectrum[-1])
    return np.fft.irfft(spectrum, n=count)


# ---------------------------------------------------------------------------
# Buffer alone
# ---------------------------------------------------------------------------

class BufferAlone:
    """One follower driven by a sine on its own load."""

    def __init__(self, buffer, level, amplitude, stimulus):
        self.buffer = buffer
        self.follower = buffer.at(stimulus.frequency)
        self.level = level
        self.amplitude = amplitude
        self.stimulus = stimulus

    def input(self, index):
        return self.level + self.amplitude * self.stimulus.sine(index)

    def charges(self, x):
        q = np.array([self.buffer.c_load * x[0], x[1]])
        dq = np.diag([self.buffer.c_load, 1.0])
        return q, dq

    def currents(self, x, index):
        buf = self.buffer
        v_in = self.input(index)
        rate = self.follower.omega_u(v_in)
        drive = buf.drive(x[0] - x[1])
        drive_slope = buf.drive.slope(x[0] - x[1])
        f = np.array([-drive, -rate * (v_in - x[0])])
        df = np.array([[-drive_slope, drive_slope], [rate, 0.0]])
        return f, df

    def record(self):
        start = operating_point(self, [self.level, self.level])
        trace = integrate(self, self.stimulus.steps, self.stimulus.step, start)
        return trace[self.stimulus.settle:, 0]


# ---------------------------------------------------------------------------
# Figures from records
# ---------------------------------------------------------------------------

def third_harmonic(record, periods):
    """HD3 in dBc and the fundamental's peak."""
    amplitude = measure.harmonics(record, periods, (1, 3))
    return measure.decibels(abs(amplitude[3]) / abs(amplitude[1])), abs(amplitude[1])


def band_power(record, stimulus, low, high, skip=()):
    """Mean-square value of the bins from low to high, the skipped bins left out."""
    power = 2 * np.abs(np.fft.rfft(record) / record.size) ** 2
    first, last = band_edges(stimulus, low, high)
    if last >= power.size:
        raise ModelError(f"band {low:g} Hz to {high:g} Hz runs past the record's bins")
    keep = np.ones(power.size, dtype=bool)
    keep[list(skip)] = False
    return float(power[first:last + 1][keep[first:last + 1]].sum())


def band_edges(stimulus, low, high):
    """First and last bin of the record that lie from low to high."""
    resolution = 1.0 / (stimulus.samples * stimulus.step)
    first = max(1, int(math.ceil(low / resolution)))
    last = int(math.floor(high / resolution))
    if last < first:
        raise ModelError(f"band {low:g} Hz to {high:g} Hz holds no bin of the record")
    return first, last


def band_bins(stimulus, low, high):
    """Frequencies of the record's bins from low to high."""
    first, last = band_edges(stimulus, low, high)
    return np.arange(first, last + 1) / (stimulus.samples * stimulus.step)


def dynamic_range(record, stimulus, band, full_scale_peak):
    """Full-scale sine power over all else in the band, DC and tone left out."""
    rest = band_power(record, stimulus, 0.0, band, skip=(stimulus.periods,))
    if not rest > 0:
        raise ModelError("the record holds no noise or distortion in the band")
    return 10 * math.log10((full_scale_peak ** 2 / 2) / rest)
