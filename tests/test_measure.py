# ---------------------------------------------------------------------------
# test_measure.py  measurement functions on synthetic waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from elbamp import measure
from elbamp.measure import MeasureError


def linearized_time(stop, step):
    # both end points, as ngspice linearize writes them
    return np.arange(round(stop / step) + 1) * step


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


# ---------------------------------------------------------------------------
# Harmonic distortion
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("hd3_dbc", [-60.0, -80.0])
def test_planted_harmonics(hd3_dbc):
    frequency = 200e3
    time = linearized_time(10 / frequency, 5e-9)
    angle = 2 * math.pi * frequency * time
    amplitude = 1.2
    values = (0.25
              + amplitude * np.sin(angle + 0.3)
              + amplitude * 10 ** (-70 / 20) * np.sin(2 * angle + 1.1)
              + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * angle - 0.7))

    step = measure.uniform_step(time)
    samples, periods = measure.coherent_samples(step, time.size, frequency)
    assert (samples, periods) == (time.size - 1, 10)

    found = measure.harmonics(values[:samples], periods, (1, 2, 3, 5))
    fundamental = abs(found[1])
    assert fundamental == pytest.approx(amplitude, rel=1e-9)
    assert measure.decibels(abs(found[3]) / fundamental) == pytest.approx(hd3_dbc, abs=0.1)
    assert measure.decibels(abs(found[2]) / fundamental) == pytest.approx(-70.0, abs=0.1)
    assert measure.decibels(abs(found[5]) / fundamental) < -150.0


def test_record_of_whole_periods_without_end_point():
    frequency = 200e3
    time = np.arange(5000) * 10e-9
    samples, periods = measure.coherent_samples(10e-9, time.size, frequency)
    assert (samples, periods) == (5000, 10)


@pytest.mark.parametrize("stop", [50.5e-6, 51.5e-6, 49.9e-6])
def test_non_coherent_record_fails(stop):
    time = linearized_time(stop, 5e-9)
    with pytest.raises(MeasureError, match="periods"):
        measure.coherent_samples(5e-9, time.size, 200e3)


def test_harmonic_above_half_sample_rate_fails():
    values = np.sin(2 * math.pi * np.arange(40) / 8)
    with pytest.raises(MeasureError, match="half the sample rate"):
        measure.harmonics(values, 5, (1, 3, 5))


def test_zero_harmonic_has_no_level():
    with pytest.raises(MeasureError):
        measure.decibels(0.0)


# ---------------------------------------------------------------------------
# Transient gain
# ---------------------------------------------------------------------------

def tone_record(gain, offset=0.05, periods=5.3):
    frequency = 100e3
    time = linearized_time(periods / frequency, 10e-9)
    source = offset + 0.05 * np.sin(2 * math.pi * frequency * time + 0.4)
    return time, gain * (source - offset) + 1.65, source, frequency


def test_gain_reads_exactly():
    time, output, source, frequency = tone_record(10.0)
    gain_db, phase = measure.tone_gain(time, output, source, frequency)
    assert gain_db == pytest.approx(20.0, abs=1e-6)
    assert phase == pytest.approx(0.0, abs=1e-6)


def test_gain_catches_factor_of_two():
    time, output, source, frequency = tone_record(20.0)
    gain_db, _ = measure.tone_gain(time, output, source, frequency)
    assert gain_db == pytest.approx(26.0206, abs=1e-3)


def test_gain_sees_inverted_output():
    time, output, source, frequency = tone_record(-10.0)
    gain_db, phase = measure.tone_gain(time, output, source, frequency)
    assert gain_db == pytest.approx(20.0, abs=1e-6)
    assert abs(phase) == pytest.approx(180.0, abs=1e-6)


def test_sine_fit_separates_dc():
    time, _, source, frequency = tone_record(10.0, offset=0.048)
    phasor, dc = measure.sine_fit(time, source, frequency)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-9)
    assert dc == pytest.approx(0.048, abs=1e-12)


def test_record_shorter_than_a_period_fails():
    time, output, source, frequency = tone_record(10.0, periods=0.5)
    with pytest.raises(MeasureError, match="one period"):
        measure.tone_gain(time, output, source, frequency)


def test_uneven_step_fails():
    time = linearized_time(10e-6, 10e-9)
    time[500] += 1e-12
    with pytest.raises(MeasureError, match="linearized"):
        measure.uniform_step(time)


# ---------------------------------------------------------------------------
# Worst-of picking
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [
    [("stb_dc0_p", 62.1), ("stb_dc1_n", 57.4)],
    [("stb_dc1_n", 57.4), ("stb_dc0_p", 62.1)],
])
def test_worst_lowest_in_both_orders(pairs):
    assert measure.worst(pairs) == ("stb_dc1_n", 57.4)
    assert measure.worst(dict(pairs)) == ("stb_dc1_n", 57.4)


@pytest.mark.parametrize("pairs", [
    [("startup_a", 12.5), ("startup_b", 31.0)],
    [("startup_b", 31.0), ("startup_a", 12.5)],
])
def test_worst_highest_in_both_orders(pairs):
    assert measure.worst(pairs, highest=True) == ("startup_b", 31.0)


def test_worst_of_three_takes_the_middle_label():
    values = {"a": 3.0, "b": -1.0, "c": 2.0}
    assert measure.worst(values) == ("b", -1.0)
    assert measure.worst(values, highest=True) == ("a", 3.0)


@pytest.mark.parametrize("labelled", [{}, {"a": 1.0, "b": float("nan")}])
def test_worst_refuses_empty_or_nan(labelled):
    with pytest.raises(MeasureError):
        measure.worst(labelled)


# ---------------------------------------------------------------------------
# Bandwidth
# ---------------------------------------------------------------------------

def test_single_pole_bandwidth():
    frequency = np.logspace(3, 9, 121)
    response = 10 / (1 + 1j * frequency / 4e6)
    gain_db, corner = measure.bandwidth(
        frequency, 20 * np.log10(np.abs(response)), 100e3)
    assert gain_db == pytest.approx(20.0, abs=0.01)
    assert corner == pytest.approx(4e6, rel=0.01)


def test_bandwidth_beyond_sweep_fails():
    frequency = np.logspace(3, 6, 61)
    response = 10 / (1 + 1j * frequency / 4e6)
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth(frequency, 20 * np.log10(np.abs(response)), 100e3)


def test_reference_outside_sweep_fails():
    frequency = np.logspace(5.5, 9, 61)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.bandwidth(frequency, np.zeros(frequency.size), 100e3)


# ---------------------------------------------------------------------------
# Loop crossover and phase margin
# ---------------------------------------------------------------------------

def biquad(frequency, centre, q_zero, q_pole):
    s = 1j * frequency / centre
    return (1 + s / q_zero + s * s) / (1 + s / q_pole + s * s)


def three_pole(frequency, gain):
    return gain / (1 + 1j * frequency / 1e6) ** 3


def margins(loopgain, stop=1e9):
    frequency = np.logspace(1, math.log10(stop), 100 * round(math.log10(stop) - 1) + 1)
    return measure.loop_margins(frequency, loopgain(frequency))


def assert_points(found, expected, frequency_rel=0.01, value_abs=0.5):
    assert len(found) == len(expected), found
    for (frequency, value), (frequency_hand, value_hand) in zip(found, expected):
        assert frequency == pytest.approx(frequency_hand, rel=frequency_rel)
        assert value == pytest.approx(value_hand, abs=value_abs)


# Hand values for T = 1000 / ((1 + s/10 kHz)(1 + s/p2)): |T| = 1 is a
# quadratic in fc^2, and the margin is 180 - atan(fc/10k) - atan(fc/p2).
@pytest.mark.parametrize("second, crossing, margin", [
    (10e6, 7.8615e6, 51.900),
    (20e6, 9.1018e6, 65.593),
])
def test_two_pole_margin(second, crossing, margin):
    crossings, gain_margins = margins(lambda f: two_pole(f, 1000, 10e3, second))
    assert_points(crossings, [(crossing, margin)])
    assert gain_margins == []


# The peaking biquad at 20 MHz lifts |T| above 1 again, and the notch at
# 2 MHz pulls it below 1 early. Hand values from a root search on the exact T.
def test_every_crossing_with_worst_last():
    crossings, gain_margins = margins(
        lambda f: two_pole(f, 500, 10e3, 100e6) * biquad(f, 20e6, 0.5, 4))
    assert_points(crossings, [(5.9358e6, 115.109), (14.2473e6, 132.982),
                              (23.6240e6, 32.995)])
    assert measure.worst(crossings)[1] == pytest.approx(32.995, abs=0.5)
    assert gain_margins == []


def test_every_crossing_with_worst_first():
    crossings, _ = margins(
        lambda f: two_pole(f, 1000, 10e3, 20e6) * biquad(f, 2e6, 4, 0.5))
    assert_points(crossings, [(1.7618e6, 47.051), (2.5037e6, 131.439),
                              (8.2337e6, 91.307)])
    assert measure.worst(crossings)[1] == pytest.approx(47.051, abs=0.5)


def test_loop_above_one_at_the_end_fails():
    with pytest.raises(MeasureError, match="still above 1"):
        margins(lambda f: two_pole(f, 500, 10e3, 100e6) * biquad(f, 20e6, 0.5, 4),
                stop=20e6)


# Hand values for T = A / (1 + s/1 MHz)^3: the phase is -180 deg at
# sqrt(3) MHz, where |T| = A/8, and |T| = 1 at sqrt(A^(2/3) - 1) MHz.
@pytest.mark.parametrize("gain, crossing, margin, gain_margin", [
    (4.0, 1.23282e6, 27.142, 6.0206),
    (2.0, 0.76642e6, 67.598, 12.0412),
])
def test_known_gain_margin(gain, crossing, margin, gain_margin):
    crossings, gain_margins = margins(lambda f: three_pole(f, gain))
    assert_points(crossings, [(crossing, margin)])
    assert_points(gain_margins, [(math.sqrt(3) * 1e6, gain_margin)], value_abs=0.02)


# Three poles at 10 kHz, 1 MHz and 2 MHz: the phase passes -180 deg at
# 1.425 MHz with |T| above 1, which is no gain margin.
def test_unstable_loop_gives_negative_margin():
    crossings, gain_margins = margins(
        lambda f: two_pole(f, 1000, 10e3, 1e6) / (1 + 1j * f / 2e6))
    assert_points(crossings, [(2.42525e6, -27.845)])
    assert gain_margins == []


def test_loop_without_crossing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        margins(lambda f: two_pole(f, 1000, 10e3, 10e6), stop=1e5)


def test_loop_below_one_fails():
    with pytest.raises(MeasureError, match="below 1"):
        margins(lambda f: two_pole(f, 0.5, 10e3, 10e6))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not near 0"):
        margins(lambda f: -two_pole(f, 1000, 10e3, 10e6))


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def first_order(time, start, level, tau):
    return np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)


def test_known_settling_time():
    time = linearized_time(100e-6, 10e-9)
    vout = first_order(time, 20e-6, 0.5, 2e-6)
    vocm = 1.65 * np.minimum(time / 10e-6, 1.0)

    assert measure.tail_mean(time, vout) == pytest.approx(0.5, abs=1e-9)
    settle = measure.settling(time, (vout, vocm), 5e-3)
    assert settle == pytest.approx(20e-6 + 2e-6 * math.log(100), abs=1e-9)


def test_settling_is_the_later_trace():
    time = linearized_time(100e-6, 10e-9)
    vout = first_order(time, 20e-6, 0.5, 2e-6)
    vocm = 1.2 + first_order(time, 25e-6, 0.45, 3e-6)
    settle = measure.settling(time, (vout, vocm), 5e-3)
    assert settle == pytest.approx(25e-6 + 3e-6 * math.log(90), abs=1e-9)


def test_trace_still_moving_at_the_end_fails():
    time = linearized_time(100e-6, 10e-9)
    ramp = time * 1e4
    with pytest.raises(MeasureError, match="at the end"):
        measure.settling(time, (ramp,), 5e-3)


# A step at 20 us read from its stimulus at 20 us and from the start of the run
def test_settling_counted_from_start():
    time = linearized_time(100e-6, 10e-9)
    vout = first_order(time, 20e-6, 0.5, 2e-6)
    assert measure.settling(time, (vout,), 5e-3, start=20e-6) == pytest.approx(
        2e-6 * math.log(100), abs=1e-9)
    assert measure.settling(time, (vout,), 5e-3) == pytest.approx(
        20e-6 + 2e-6 * math.log(100), abs=1e-9)


def test_settled_before_start_gives_zero():
    time = linearized_time(100e-6, 10e-9)
    vout = first_order(time, 5e-6, 0.5, 2e-6)
    assert measure.settling(time, (vout,), 5e-3, start=40e-6) == 0.0


def test_final_value_follows_start():
    # the last 5 % of the 20 us after start is the last 1 us
    time = linearized_time(100e-6, 10e-9)
    vout = np.where(time > 98.5e-6, 0.5, 0.0)
    assert measure.tail_mean(time, vout, start=80e-6) == pytest.approx(0.5)
    assert measure.tail_mean(time, vout) == pytest.approx(0.5 * 150 / 501, rel=1e-6)


@pytest.mark.parametrize("start", [-1e-6, 100e-6, 150e-6])
def test_settling_start_outside_record_fails(start):
    time = linearized_time(100e-6, 10e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settling(time, (np.zeros(time.size),), 5e-3, start=start)


# ---------------------------------------------------------------------------
# Stimulus timing
# ---------------------------------------------------------------------------

def test_stimulus_end_is_the_later_source():
    time = linearized_time(100e-6, 20e-9)
    supply = 3.3 * np.minimum(time / 10e-6, 1.0)
    bias = 10e-6 * np.clip((time - 20e-6) / 1e-6, 0.0, 1.0)
    assert measure.stimulus_end(time, (supply, bias)) == pytest.approx(21e-6, abs=1e-12)
    assert measure.stimulus_end(time, (supply,)) == pytest.approx(10e-6, abs=1e-12)


def test_steady_stimulus_ends_at_the_first_sample():
    time = linearized_time(100e-6, 20e-9)
    assert measure.stimulus_end(time, (np.full(time.size, 3.3),)) == 0.0


def test_slow_ramp_end_is_resolved():
    # a 1 ms ramp is 2e-5 short of its final value one 20 ns step early
    time = linearized_time(1.1e-3, 20e-9)
    supply = 3.6 * np.minimum(time / 1e-3, 1.0)
    assert measure.stimulus_end(time, (supply,)) == pytest.approx(1e-3, abs=1e-12)


@pytest.mark.parametrize("trace, words", [
    (lambda time: time * 1e4, "still moving"),
    (lambda time: np.zeros(time.size), "zero"),
])
def test_bad_stimulus_fails(trace, words):
    time = linearized_time(100e-6, 20e-9)
    with pytest.raises(MeasureError, match=words):
        measure.stimulus_end(time, (trace(time),))
