# ---------------------------------------------------------------------------
# test_model.py  channel model on cases with known answers
# ---------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

from elbamp import model, model_bench
from elbamp.model import Curve, ModelError

R1    = 3e3
R2    = 30e3
C2    = 53.05e-12     # R2 C2 pole at 100 kHz
VCM   = 1.65


def line(slope, low, high):
    """Curve.to_dict of a straight line through zero."""
    return Curve.fit("line", [low, high, 0.0], [slope * low, slope * high, 0.0], 1).to_dict()


def flat(value, low, high):
    return {"domain": [low, high], "coefficients": [value]}


def density(value):
    return {"frequency": [1.0, 1e9], "density": [value, value]}


def linear_parameters():
    """A channel with straight curves, a fast OTA and fast buffers."""
    return {
        "vdd": 2 * VCM,
        "network": {"r1": line(1 / R1, -1.0, 1.0), "r2": line(1 / R2, -3.0, 3.0),
                    "c2": C2, "c_sum": C2 + 0.1e-12, "r_source": 1.0, "c_pin": 1e-15,
                    "noise": density(0.0)},
        "core": {"pair": line(1e-3, -0.02, 0.02), "c1": 0.1e-12, "g1": 1e-7,
                 "rz": 100.0, "cc": 1e-12, "gm2": 10e-3, "c_out": 0.1e-12,
                 "g_out": 1e-7, "g_sense": 1e-9, "c_sense": 1e-15,
                 "vcm_out": VCM, "vcm_in": VCM, "noise": density(0.0)},
        "buffer": {"omega_u": flat(2e9, 0.0, 3.3), "c_in": flat(0.1e-12, 0.0, 3.3),
                   "drive": line(-10e-3, -1.0, 1.0), "c_load": 1e-12,
                   "noise": density(0.0)},
    }


def write(tmp_path, parameters):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    return path


def tone(record, periods):
    return model.measure.harmonics(record, periods, (1,))[1]


# ---------------------------------------------------------------------------
# Linear loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, gain_db, phase_deg", [
    (10e3, 20 * math.log10(R2 / R1) - 0.043, -5.7),
    (100e3, 20 * math.log10(R2 / R1) - 3.01, -45.0),
])
def test_linear_loop_gives_its_gain_and_pole(tmp_path, frequency, gain_db, phase_deg):
    channel = model.load(write(tmp_path, linear_parameters()))
    stimulus = model.Stimulus(frequency, 5, 11, 3)
    peak = 10e-3
    record = channel.record(stimulus, 0.0, peak)

    # the source difference is 2 peak sin(wt), sampled from step settle + 1
    moments = np.arange(stimulus.settle + 1, stimulus.steps + 1)
    source = 2 * peak * np.sin(2 * math.pi * frequency * moments * stimulus.step)
    ratio = tone(record, stimulus.periods) / tone(source, stimulus.periods)

    assert 20 * math.log10(abs(ratio)) == pytest.approx(gain_db, abs=0.05)
    assert math.degrees(np.angle(ratio)) == pytest.approx(phase_deg, abs=1.0)


def test_linear_loop_holds_the_offset_gain(tmp_path):
    channel = model.load(write(tmp_path, linear_parameters()))
    stimulus = model.Stimulus(100e3, 3, 10, 3)
    record = channel.record(stimulus, 50e-3, 1e-3)
    assert float(np.mean(record)) == pytest.approx(0.5, rel=2e-3)


# ---------------------------------------------------------------------------
# Cubic curve
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cubic, amplitude", [(0.01, 1.0), (-0.002, 2.0)])
def test_cubic_curve_gives_its_third_harmonic(cubic, amplitude):
    points = np.linspace(-2.5, 2.5, 101)
    curve = Curve.fit("cubic", points, points + cubic * points ** 3, 5)
    periods, count = 7, 4096
    sine = amplitude * np.sin(2 * math.pi * periods * np.arange(count) / count)
    hd3_dbc, _ = model.third_harmonic(curve.values(sine), periods)

    # y = x + a x^3 at amplitude A: third harmonic a A^3 / 4 over A + 3 a A^3 / 4
    expected = abs(cubic * amplitude ** 2 / 4) / (1 + 3 * cubic * amplitude ** 2 / 4)
    assert hd3_dbc == pytest.approx(20 * math.log10(expected), abs=0.1)


# ---------------------------------------------------------------------------
# Fitted ranges
# ---------------------------------------------------------------------------

def test_curve_outside_its_range_fails():
    curve = Curve.fit("pair", [-0.02, 0.0, 0.02], [-2e-5, 0.0, 2e-5], 1)
    assert curve(0.019) == pytest.approx(1.9e-5)
    with pytest.raises(ModelError, match="outside its fitted range"):
        curve(0.021)
    with pytest.raises(ModelError, match="outside its fitted range"):
        curve.slope(-0.03)


def test_swing_beyond_a_fitted_range_stops_the_record(tmp_path):
    parameters = linear_parameters()
    parameters["core"]["pair"] = line(1e-3, -1e-6, 1e-6)
    channel = model.load(write(tmp_path, parameters))
    with pytest.raises(ModelError, match="OTA pair current asked at"):
        channel.record(model.Stimulus(100e3, 3, 10, 3), 0.0, 10e-3)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vdd": 3.3, "network": {"r1": ')
    with pytest.raises(ModelError, match="garbled"):
        model.load(path)


@pytest.mark.parametrize("block, key, value", [
    ("core", "cc", None),
    ("core", "gm2", "fast"),
    ("network", "c2", -1e-12),
    ("buffer", "omega_u", {"domain": [1.0, 1.0], "coefficients": [1.0]}),
])
def test_bad_parameter_fails(tmp_path, block, key, value):
    parameters = copy.deepcopy(linear_parameters())
    if value is None:
        del parameters[block][key]
    else:
        parameters[block][key] = value
    with pytest.raises(ModelError):
        model.load(write(tmp_path, parameters))


# ---------------------------------------------------------------------------
# Noise and dynamic range
# ---------------------------------------------------------------------------

def test_noise_record_carries_its_density():
    stimulus = model.Stimulus(200e3, 127, 14, 0)
    level = 100e-9
    record = model.noise_record(model.Density("white", [1.0, 1e9], [level, level]),
                                stimulus, seed=3)
    bandwidth = 1 / (2 * stimulus.step)
    assert float(np.std(record)) == pytest.approx(level * math.sqrt(bandwidth), rel=0.03)


@pytest.mark.parametrize("noise_rms", [1e-4, 1e-3])
def test_dynamic_range_of_a_sine_in_known_noise(noise_rms):
    stimulus = model.Stimulus(200e3, 127, 16, 0)
    count = stimulus.samples
    generator = np.random.default_rng(5)
    sine = np.sin(2 * math.pi * stimulus.periods * np.arange(count) / count)
    noise = noise_rms * generator.standard_normal(count)
    bandwidth = 1 / (2 * stimulus.step)

    # white noise leaves band / (fs / 2) of its power inside 2 MHz
    in_band = noise_rms ** 2 * 2e6 / bandwidth
    expected = 10 * math.log10(0.5 / in_band)
    assert model.dynamic_range(sine + noise, stimulus, 2e6, 1.0) == pytest.approx(
        expected, abs=0.3)


# ---------------------------------------------------------------------------
# Buffer input rows
# ---------------------------------------------------------------------------

class InputRows:
    """Stands in for the bench's runner, giving buffer_input.sp rows only."""

    def __init__(self, levels):
        self.log = "".join(f"row {level:.2f} 1.14E+08 1.6E-13 -3E-06\n" for level in levels)

    def deck(self, name):
        if name != "buffer_input":
            raise LookupError(name)
        return self.log


def test_buffer_rows_without_a_gap_are_taken():
    levels = np.round(np.arange(0.45, 2.7501, 0.01), 2)
    with pytest.raises(LookupError, match="buffer_output"):
        model_bench.buffer_parameters(InputRows(levels))


def test_buffer_row_lost_from_the_log_fails():
    levels = [level for level in np.round(np.arange(0.45, 2.7501, 0.01), 2) if level != 1.09]
    with pytest.raises(ModelError, match="no row between 1.08 V and 1.1 V"):
        model_bench.buffer_parameters(InputRows(levels))
