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
TONES = (10e3, 100e3, 200e3)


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
                    "r1_noise": density(0.0), "r2_noise": density(0.0),
                    "source_noise": density(0.0)},
        "core": {"pair": line(1e-3, -0.02, 0.02), "output": line(1e-7, -1.5, 1.5),
                 "transconductance": flat(1e-3, -1.5, 1.5), "c1": 0.1e-12, "g1": 1e-7,
                 "rz": 100.0, "cc": 1e-12, "gm2": 10e-3, "c_out": 0.1e-12,
                 "g_out": 1e-7, "g_sense": 1e-9, "c_sense": 1e-15,
                 "vcm_out": VCM, "vcm_in": VCM, "noise": density(0.0)},
        "buffer": {"tones": [follower(tone) for tone in TONES],
                   "drive": line(-10e-3, -1.0, 1.0), "c_load": 1e-12,
                   "noise": density(0.0)},
    }


def follower(tone):
    return {"frequency": tone, "omega_u": flat(2e9, 0.0, 3.3),
            "c_in": flat(0.1e-12, 0.0, 3.3)}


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
# OTA output current
# ---------------------------------------------------------------------------

def cubic_output(slope, cubic, span=1.5):
    points = np.linspace(-span, span, 61)
    return Curve.fit("output", points, slope * points + cubic * points ** 3, 5).to_dict()


def test_output_bend_is_the_curve_beyond_its_tangent():
    parameters = linear_parameters()["core"]
    parameters["output"] = cubic_output(20e-6, -2e-6)
    core = model.Core(parameters)
    current, slope = core.output_bend(0.5)
    assert current == pytest.approx(-2e-6 * 0.5 ** 3, rel=1e-6)
    assert slope == pytest.approx(-3 * 2e-6 * 0.5 ** 2, rel=1e-6)
    assert core.output_bend(0.0) == pytest.approx((0.0, 0.0), abs=1e-15)


def channel_with(tmp_path, **core):
    """The linear channel with gm2 1 mS, g_o 10 uS and the given core entries."""
    parameters = linear_parameters()
    parameters["core"].update({"gm2": 1e-3, "g_out": 1e-5, **core})
    return model.load(write(tmp_path, parameters))


def dc_point(tmp_path, **core):
    channel = channel_with(tmp_path, **core)
    channel.prepare(model.Stimulus(10e3, 7, 10, 3), 50e-3, 0.0)
    return model.operating_point(channel, channel.guess())


def output_h3(tmp_path, cubic):
    channel = channel_with(tmp_path, output=cubic_output(1e-5, cubic))
    stimulus = model.Stimulus(10e3, 7, 10, 3)
    record = channel.record(stimulus, 50e-3, 50e-3)
    return model.measure.harmonics(record, stimulus.periods, (3,))[3]


def test_output_bend_scales_and_turns_with_its_cubic(tmp_path):
    single, double, turned = (output_h3(tmp_path, cubic) for cubic in (2e-6, 4e-6, -2e-6))
    assert 20 * math.log10(abs(double / single)) == pytest.approx(6.02, abs=0.05)
    assert turned / single == pytest.approx(-1.0, abs=0.01)


def test_output_bend_is_drawn_from_the_output(tmp_path):
    # at DC nothing else loads o, so gm2 a + g_o o + k o^3 = 0
    levels = {cubic: dc_point(tmp_path, output=cubic_output(1e-5, cubic))
              for cubic in (0.0, 4e-6)}
    level = levels[4e-6][model.NODE_O]
    shift = levels[4e-6][model.NODE_A] - levels[0.0][model.NODE_A]
    assert level == pytest.approx(0.25, rel=0.01)
    assert shift == pytest.approx(-4e-6 * level ** 3 / 1e-3, rel=0.01)


def sloped(gm2, slope, span=1.5):
    return Curve.fit("gm2", [-span, span], [gm2 * (1 - slope * span),
                                            gm2 * (1 + slope * span)], 1).to_dict()


def test_gm2_follows_the_held_curve_at_its_own_scale():
    parameters = linear_parameters()["core"]
    parameters.update({"gm2": 3e-3, "transconductance": sloped(1.5e-3, -0.2)})
    gm2, slope = model.Core(parameters).gm2_at(0.5)
    assert gm2 == pytest.approx(3e-3 * (1 - 0.2 * 0.5), rel=1e-9)
    assert slope == pytest.approx(-3e-3 * 0.2, rel=1e-9)


def test_gm2_against_o_sets_the_dc_gate_drive(tmp_path):
    # at DC gm2(o) a + g_o o = 0, so a scales as 1 / gm2(o)
    levels = {slope: dc_point(tmp_path, transconductance=sloped(2e-3, slope))
              for slope in (0.0, -0.2)}
    level = levels[-0.2][model.NODE_O]
    ratio = levels[-0.2][model.NODE_A] / levels[0.0][model.NODE_A]
    assert ratio == pytest.approx(1 / (1 - 0.2 * level), rel=1e-3)


def test_straight_output_curve_adds_no_third_harmonic(tmp_path):
    assert abs(output_h3(tmp_path, 0.0)) < 1e-3 * abs(output_h3(tmp_path, 2e-6))


def output_rows(level, conductance=1e-5, gm2=1.5e-3, steps=(-1e-3, 0.0, 1e-3)):
    """core_output.txt rows: o, current, o, gate step, one sweep a step."""
    return np.array([(value, conductance * value + gm2 * step, value, step)
                     for step in steps for value in level])


OUTPUT_LEVEL = np.linspace(-1.1, 1.1, 45)


def test_output_sweep_gives_conductance_and_gm2():
    output, transconductance = model_bench.output_curves(output_rows(OUTPUT_LEVEL))
    assert output.slope(0.3) == pytest.approx(1e-5, rel=1e-6)
    assert transconductance(0.3) == pytest.approx(1.5e-3, rel=1e-6)


@pytest.mark.parametrize("rows, message", [
    (output_rows(np.linspace(0.1, 1.1, 21)), "not the operating point"),
    (output_rows(OUTPUT_LEVEL, conductance=-1e-5), "output conductance"),
    (output_rows(OUTPUT_LEVEL, gm2=-1.5e-3), "second-stage gm"),
    (output_rows(OUTPUT_LEVEL, steps=(0.0, 1e-3)), "gate steps"),
    (output_rows(OUTPUT_LEVEL)[:-1], "other points"),
])
def test_output_sweep_garbled_fails(rows, message):
    with pytest.raises(ModelError, match=message):
        model_bench.output_curves(rows)


def test_output_sweep_missing_fails(tmp_path):
    with pytest.raises(ModelError, match="core_output.txt is missing"):
        model_bench.table(tmp_path / "core_output.txt", 2)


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
    ("core", "output", None),
    ("core", "output", {"domain": [-1.0, 1.0]}),
    ("core", "transconductance", None),
    ("core", "transconductance", flat(-1e-3, -1.5, 1.5)),
    ("core", "gm2", "fast"),
    ("network", "c2", -1e-12),
    ("network", "source_noise", None),
    ("network", "r1_noise", {"frequency": [1.0], "density": [1e-9]}),
    ("buffer", "tones", []),
    ("buffer", "tones", [{"frequency": 200e3, "omega_u": flat(2e9, 0.0, 3.3)}]),
    ("buffer", "tones", [{**follower(200e3),
                          "omega_u": {"domain": [1.0, 1.0], "coefficients": [1.0]}}]),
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

    def __init__(self, folder, rows):
        self.folder = folder
        self.log = "".join(f"row {level:.2f} {tone:g} {rate:.6g} 1.6E-13 -3E-06\n"
                           for level, tone, rate in rows)

    def path(self, name):
        return self.folder / name

    def deck(self, name):
        if name != "buffer_input":
            raise LookupError(name)
        return self.log


LEVELS = np.round(np.arange(0.45, 2.7501, 0.01), 2)


def test_buffer_rows_without_a_gap_are_taken(tmp_path):
    rows = [(level, tone, 1.14e8) for level in LEVELS for tone in (40e3, 200e3)]
    with pytest.raises(LookupError, match="buffer_output"):
        model_bench.buffer_parameters(InputRows(tmp_path, rows), (40e3, 200e3))
    assert "set tones = ( 40000 200000 )" in (tmp_path / "buffer_tones.inc").read_text()


def test_buffer_row_lost_from_the_log_fails(tmp_path):
    rows = [(level, 200e3, 1.14e8) for level in LEVELS if level != 1.09]
    with pytest.raises(ModelError, match="no row between 1.08 V and 1.1 V"):
        model_bench.buffer_parameters(InputRows(tmp_path, rows), (200e3,))


def test_buffer_tone_without_rows_fails(tmp_path):
    rows = [(level, 200e3, 1.14e8) for level in LEVELS]
    with pytest.raises(ModelError, match="at 40000 Hz printed 0 rows"):
        model_bench.buffer_parameters(InputRows(tmp_path, rows), (200e3, 40e3))


def test_each_tone_gets_its_own_omega_u(tmp_path):
    rows = [(level, tone, rate) for level in LEVELS
            for tone, rate in ((40e3, 1.0e8), (200e3, 1.2e8))]
    found = {}

    def keep(name, x, y, degree):
        found[name] = float(np.mean(y))
        return fit(name, x, y, 1)

    fit = Curve.fit
    try:
        Curve.fit = keep
        with pytest.raises(LookupError):
            model_bench.buffer_parameters(InputRows(tmp_path, rows), (40e3, 200e3))
    finally:
        Curve.fit = fit
    assert found["buffer omega_u at 40000 Hz"] == pytest.approx(1.0e8)
    assert found["buffer omega_u at 200000 Hz"] == pytest.approx(1.2e8)


def test_record_at_a_tone_not_read_fails(tmp_path):
    channel = model.load(write(tmp_path, linear_parameters()))
    with pytest.raises(ModelError, match="not read at 400000 Hz"):
        channel.record(model.Stimulus(400e3, 3, 10, 3), 0.0, 1e-3)


# ---------------------------------------------------------------------------
# Noise sources of the network and the mixer source
# ---------------------------------------------------------------------------

def test_thermal_noise_of_one_kilohm():
    # 4kTR at 300 K and 1 kOhm is 4.07 nV per root hertz
    assert model.thermal_noise(1e3, 300.0) == pytest.approx(4.070e-9, rel=1e-3)
    assert model.thermal_noise(1e3, 358.15) / model.thermal_noise(1e3, 300.15) == \
        pytest.approx(math.sqrt(358.15 / 300.15))
    with pytest.raises(ModelError):
        model.thermal_noise(-1e3, 300.0)


R_SOURCE = 1e3
LEVEL    = 1e-12       # A or V per root hertz
C2_FAST  = 0.5e-12     # R2 C2 pole at 10.6 MHz, above the band


@pytest.mark.parametrize("key, per_side", [
    # R1's current splits between the source and the virtual ground
    ("r1_noise", lambda z2: LEVEL * R1 / (R1 + R_SOURCE) * z2),
    ("r2_noise", lambda z2: LEVEL * z2),
    ("source_noise", lambda z2: LEVEL / (R1 + R_SOURCE) * z2),
])
def test_network_noise_reaches_the_output(tmp_path, key, per_side):
    parameters = linear_parameters()
    parameters["network"].update({"r_source": R_SOURCE, "c2": C2_FAST,
                                  "c_sum": C2_FAST + 0.1e-12, key: density(LEVEL)})
    channel = model.load(write(tmp_path, parameters))

    stimulus = model.Stimulus(10e3, 5, 12, 1)
    power = model.band_power(channel.record(stimulus, 0.0, 0.0, noise=7), stimulus,
                             10e3, 200e3)

    bins = model.band_bins(stimulus, 10e3, 200e3)
    z2 = R2 / np.abs(1 + 2j * math.pi * bins * R2 * C2_FAST)
    resolution = bins[1] - bins[0]
    expected = float(np.sum(2 * per_side(z2) ** 2 * resolution))
    assert 10 * math.log10(power / expected) == pytest.approx(0.0, abs=0.2)


def test_noise_sources_add_without_spread():
    stimulus = model.Stimulus(200e3, 127, 12, 0)
    white = model.Density("white", [1.0, 1e9], [1e-9, 1e-9])
    records = [model.noise_record(white, stimulus, 3, turn, 9) for turn in range(9)]

    # bins 9 to 1268, 140 whole groups of 9, where the cross terms cancel exactly
    resolution = 1 / (stimulus.samples * stimulus.step)
    band = (9 * resolution, 1268 * resolution)
    single = model.band_power(records[0], stimulus, *band)
    total = model.band_power(sum(records), stimulus, *band)
    assert total / single == pytest.approx(9.0, rel=1e-9)


def test_band_bins_lie_inside_the_band():
    stimulus = model.Stimulus(200e3, 127, 16, 0)
    bins = model.band_bins(stimulus, 10e3, 2e6)
    assert bins[0] >= 10e3 and bins[0] - 10e3 < bins[1] - bins[0]
    assert bins[-1] <= 2e6 and 2e6 - bins[-1] < bins[1] - bins[0]


# ---------------------------------------------------------------------------
# Temperatures
# ---------------------------------------------------------------------------

def test_header_is_moved_to_another_temperature():
    header = ".lib models mos_tt\n.temp 27\n.param vdd=3.3\n"
    assert ".temp 85\n" in model_bench.header_at(header, 85.0)
    assert model_bench.header_at(header, None) == header
    with pytest.raises(ModelError, match="no single .temp"):
        model_bench.header_at(".param vdd=3.3\n", 85.0)


def test_noise_row_temperature_is_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_uvrms"\n'
                    'at = { temp = 85 }\n')
    assert model_bench.noise_temperature(path) == 85.0
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_uvrms"\n')
    with pytest.raises(ModelError, match="no temperature for the noise row"):
        model_bench.noise_temperature(path)
    path.write_text('[[spec]\nname = ')
    with pytest.raises(ModelError, match="no temperature for the noise row"):
        model_bench.noise_temperature(path)
