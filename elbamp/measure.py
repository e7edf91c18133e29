# ---------------------------------------------------------------------------
# measure.py  figures from simulated waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Shared helpers
# ---------------------------------------------------------------------------

def decibels(ratio):
    ratio = abs(ratio)
    if not math.isfinite(ratio) or ratio <= 0.0:
        raise MeasureError(f"ratio {ratio:g} has no level in dB")
    return 20.0 * math.log10(ratio)


def worst(labelled, highest=False):
    """Return (label, value) of the lowest value, or of the highest one."""
    pairs = list(labelled.items() if hasattr(labelled, "items") else labelled)
    if not pairs:
        raise MeasureError("nothing to pick the worst from")
    for label, value in pairs:
        if not math.isfinite(value):
            raise MeasureError(f"{label} has no finite value")

    chosen = pairs[0]
    for label, value in pairs[1:]:
        if (value > chosen[1]) if highest else (value < chosen[1]):
            chosen = (label, value)
    return chosen


def _log_interpolate(f0, f1, y0, y1, y):
    # frequency at which y is reached on a straight line in log f
    share = (y - y0) / (y1 - y0)
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))


def _value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(
            f"{target:g} Hz lies outside the sweep "
            f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    return float(np.interp(math.log(target), np.log(frequency), values))


def _check_sweep(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise MeasureError("sweep holds fewer than two points")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError("sweep frequencies are not positive and rising")
    return frequency


# ---------------------------------------------------------------------------
# Transient records
# ---------------------------------------------------------------------------

def uniform_step(time, tolerance=1e-6):
    time = np.asarray(time, dtype=float)
    if time.size < 3:
        raise MeasureError(f"record holds only {time.size} samples")

    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0.0:
        raise MeasureError("time does not advance")

    spread = float(np.max(np.abs(np.diff(time) - step))) / step
    if spread > tolerance:
        raise MeasureError(
            f"time step varies by {spread:.2e} of the step, more than "
            f"{tolerance:g}, so the record was not linearized")
    return step


def sine_fit(time, values, frequency):
    """Least-squares fit of a sine and a DC term, returned as (phasor, dc).

    The phasor is the complex peak amplitude P with values = Re(P exp(jwt)) + dc,
    taking t from the first sample.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if (time[-1] - time[0]) * frequency < 1.0:
        raise MeasureError(
            f"record is shorter than one period of {frequency:g} Hz")

    angle = 2.0 * math.pi * frequency * (time - time[0])
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones_like(angle)))
    (cosine, sine, dc), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine), float(dc)


def tone_gain(time, output, source, frequency):
    """Return (gain in dB, phase in degrees) of output against source."""
    output_phasor, _ = sine_fit(time, output, frequency)
    source_phasor, _ = sine_fit(time, source, frequency)
    if abs(source_phasor) == 0.0:
        raise MeasureError(f"input carries no tone at {frequency:g} Hz")

    ratio = output_phasor / source_phasor
    return decibels(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))


def coherent_samples(step, count, frequency, tolerance=1e-3):
    """Return (samples, periods) of the coherent part of a uniform record.

    A linearized record includes both of its end points, so the last sample
    repeats the phase of the first. Both lengths are tried and the one
    nearest a whole number of periods is kept.
    """
    best = None
    for samples in (count - 1, count):
        periods = samples * step * frequency
        error = abs(periods - round(periods))
        if best is None or error < best[2]:
            best = (samples, periods, error)

    samples, periods, error = best
    if error > tolerance or round(periods) < 1:
        raise MeasureError(
            f"record holds {periods:.4f} periods of {frequency:g} Hz, "
            f"not a whole number within {tolerance:g}")
    return samples, int(round(periods))


def harmonics(values, periods, orders):
    """Complex peak amplitudes of the given harmonics of a coherent record."""
    values = np.asarray(values, dtype=float)
    spectrum = np.fft.rfft(values) * (2.0 / values.size)

    amplitudes = {}
    for order in orders:
        index = order * periods
        if index >= values.size // 2:
            raise MeasureError(
                f"harmonic {order} lies above half the sample rate")
        amplitudes[order] = complex(spectrum[index])
    return amplitudes


def tail_mean(time, trace, tail=0.05, start=None):
    """Mean over the last share (tail) of the record from start to its end."""
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    window = time >= time[-1] - tail * (time[-1] - start)
    if np.count_nonzero(window) < 2:
        raise MeasureError("final window holds fewer than two samples")
    return float(np.mean(np.asarray(trace, dtype=float)[window]))


def settling(time, traces, band, tail=0.05, start=None):
    """Time from start until every trace stays within +-band of its final value.

    The final value is the mean over the last share (tail) of the record after
    start, and the moment is interpolated between the samples either side of
    the edge. A trace that stays inside its band from start on gives 0.
    """
    time = np.asarray(time, dtype=float)
    start = float(time[0] if start is None else start)
    if not time[0] <= start < time[-1]:
        raise MeasureError(
            f"settling start {start:g} s lies outside the record "
            f"({time[0]:g} s to {time[-1]:g} s)")

    settle = start
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        error = trace - tail_mean(time, trace, tail, start)
        outside = np.flatnonzero(np.abs(error) > band)
        if outside.size == 0:
            continue

        last = int(outside[-1])
        if last == time.size - 1:
            raise MeasureError("a trace is still outside its band at the end")
        edge = math.copysign(band, error[last])
        share = (error[last] - edge) / (error[last] - error[last + 1])
        settle = max(settle, time[last] + share * (time[last + 1] - time[last]))
    return float(settle - start)


def stimulus_end(time, traces, tolerance=1e-6):
    """First sample from which every trace holds its final value.

    A trace departs from its final (last) value where the difference exceeds
    tolerance times its largest magnitude. Meant for ideal bench sources.
    """
    time = np.asarray(time, dtype=float)
    end = 0
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        scale = float(np.max(np.abs(trace)))
        if scale == 0.0:
            raise MeasureError("a stimulus stays at zero over the whole record")
        departs = np.flatnonzero(np.abs(trace - trace[-1]) > tolerance * scale)
        if departs.size:
            end = max(end, int(departs[-1]) + 1)
    if end == time.size - 1:
        raise MeasureError("a stimulus is still moving at the end of the record")
    return float(time[end])


# ---------------------------------------------------------------------------
# Frequency sweeps
# ---------------------------------------------------------------------------

def bandwidth(frequency, gain_db, reference, drop_db=3.01):
    """Return (gain at reference, first frequency above it drop_db lower)."""
    frequency = _check_sweep(frequency)
    gain_db = np.asarray(gain_db, dtype=float)
    reference_db = _value_at(frequency, gain_db, reference)
    limit = reference_db - drop_db

    previous = (reference, reference_db)
    for point, level in zip(frequency, gain_db):
        if point <= reference:
            continue
        if level < limit:
            corner = _log_interpolate(previous[0], point, previous[1], level, limit)
            return reference_db, corner
        previous = (point, level)

    raise MeasureError(
        f"gain never falls {drop_db:g} dB below its value at {reference:g} Hz "
        f"up to {frequency[-1]:g} Hz")


def loop_margins(frequency, loopgain):
    """Return (crossings, gain_margins) of a return ratio T.

    crossings lists (frequency, phase margin in deg) at every frequency where
    |T| passes through 1, either way. gain_margins lists (frequency, margin in
    dB) at every frequency where the phase of T passes through -180 deg,
    modulo 360, with |T| below 1. Both are interpolated linearly in log f.
    """
    frequency = _check_sweep(frequency)
    loopgain = np.asarray(loopgain, dtype=complex)
    if np.any(loopgain == 0.0):
        raise MeasureError("T is zero at a point of the sweep")
    level = 20.0 * np.log10(np.abs(loopgain))
    phase = np.degrees(np.unwrap(np.angle(loopgain)))
    logf = np.log(frequency)

    # A phase near 180 deg at the start means the probe sees positive
    # feedback or the opposite sign convention, and no margin follows from it.
    if level[0] < 0.0:
        raise MeasureError(
            f"|T| is {10 ** (level[0] / 20):.3g} at {frequency[0]:g} Hz, below 1")
    if abs(phase[0]) > 120.0:
        raise MeasureError(
            f"phase of T is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not near 0")

    def between(index, share, values):
        return values[index] + share * (values[index + 1] - values[index])

    # unity crossings
    crossings = []
    above = level >= 0.0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = level[index] / (level[index] - level[index + 1])
        crossings.append((float(np.exp(between(index, share, logf))),
                          float(180.0 + between(index, share, phase))))

    if not crossings:
        raise MeasureError(
            f"|T| never falls through 1 up to {frequency[-1]:g} Hz")
    if above[-1]:
        raise MeasureError(
            f"|T| rises through 1 again at {crossings[-1][0]:g} Hz and is still "
            f"above 1 at {frequency[-1]:g} Hz, the end of the sweep")

    # phase crossings of -180 deg modulo 360
    gain_margins = []
    branch = np.floor((phase + 180.0) / 360.0).astype(int)
    for index in np.flatnonzero(branch[:-1] != branch[1:]):
        low, high = sorted((branch[index], branch[index + 1]))
        for turn in range(low + 1, high + 1):
            share = ((360.0 * turn - 180.0 - phase[index])
                     / (phase[index + 1] - phase[index]))
            margin = -between(index, share, level)
            if margin > 0.0:
                gain_margins.append((float(np.exp(between(index, share, logf))),
                                     float(margin)))
    return crossings, gain_margins
