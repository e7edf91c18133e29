# ---------------------------------------------------------------------------
# post.py  bench figures from a run folder
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from elbamp import measure
from elbamp.measure import MeasureError
from elbamp.rawfile import find_files, read_vectors

OFFSET_MIN_MV     = 49.5
OFFSET_MAX_MV     = 50.5
SWING_MIN_VPP     = 2.0
COMMON_MODE_LIMIT = 0.1    # V from vdd/2
AMPLITUDE_LIMIT   = 0.2    # share of the expected output
HARMONICS         = (1, 2, 3, 4, 5)
THD_ORDERS        = (2, 3, 4, 5)
STEP_SHARES       = (0.1, 0.9)
SETTLE_SHARE      = 0.01
LEVEL_TAIL        = 0.05   # share of each level averaged for its value
RUN_DECK          = "run.sp"
SPICE_NUMBER      = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
SPICE_SCALE       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                     "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ---------------------------------------------------------------------------
# Shared checks
# ---------------------------------------------------------------------------

def check_offset(offset_mv, expected_mv=None):
    """Fail outside the pin-offset window, moved to expected_mv if given."""
    low, high = OFFSET_MIN_MV, OFFSET_MAX_MV
    if expected_mv is not None:
        half_window = (OFFSET_MAX_MV - OFFSET_MIN_MV) / 2.0
        low, high = expected_mv - half_window, expected_mv + half_window
    if not low <= offset_mv <= high:
        raise MeasureError(
            f"pin offset {offset_mv:.3f} mV lies outside {low:g} mV to {high:g} mV")


def check_swing(what, vpp, least_vpp):
    """Fail where a swing lies below its least value."""
    if vpp < least_vpp:
        raise MeasureError(f"{what} {vpp:.4f} Vpp is below {least_vpp} Vpp")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{text} is not a plain SPICE number")
    scale = SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def deck_parameter(path, name):
    """Value of the last .param assignment of name in a deck, as ngspice takes it."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {path.parent}")
    assignment = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", re.I)
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            found += assignment.findall(line[len(".param"):])
    if not found:
        raise MeasureError(f"{path.name} sets no .param {name}")
    try:
        return spice_number(found[-1])
    except MeasureError as error:
        raise MeasureError(f"{path.name}: .param {name}: {error}") from None


def read_transient(path, names):
    data = read_vectors(path, ("time",) + names)
    try:
        step = measure.uniform_step(data["time"])
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    return data, step


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def bench_tran(args, folder, note):
    data, _ = read_transient(folder / "tran.raw", ("vout", "vin"))
    gain_db, phase = measure.tone_gain(
        data["time"], data["vout"], data["vin"], args.frequency)

    if abs(phase) >= 90.0:
        raise MeasureError(
            f"output is inverted, {phase:.1f} deg from the input "
            f"at {args.frequency:g} Hz")

    offset_mv = 1e3 * float(np.mean(data["vin"]))
    check_offset(offset_mv)
    return {"gain_db": gain_db, "pin_offset_mv": offset_mv}


def bench_ac(args, folder, note):
    sweep = read_vectors(folder / "ac.raw", ("frequency", "vout", "vin"),
                         complex_values=("vout", "vin"))
    point = read_vectors(folder / "ac_op.raw", ("vin",))

    magnitude = np.abs(sweep["vout"]) / np.abs(sweep["vin"])
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0.0):
        raise MeasureError("ac.raw has a point where vout or vin is zero")
    gain_db, corner = measure.bandwidth(
        sweep["frequency"], 20.0 * np.log10(magnitude), args.reference)

    if point["vin"].size != 1:
        raise MeasureError(
            f"ac_op.raw holds {point['vin'].size} points, not one operating point")
    offset_mv = 1e3 * float(point["vin"][0])
    check_offset(offset_mv)
    return {"gain_db": gain_db, "bw_mhz": corner / 1e6, "pin_offset_mv": offset_mv}


def bench_hd3(args, folder, note):
    frequency = args.frequency
    if frequency is None:
        frequency = deck_parameter(folder / RUN_DECK, args.frequency_param)
        if not math.isfinite(frequency) or frequency <= 0.0:
            raise MeasureError(
                f".param {args.frequency_param} in {RUN_DECK} is not a positive frequency")
        note(f"tone {frequency:g} Hz from .param {args.frequency_param} in {RUN_DECK}")

    data, step = read_transient(folder / "hd3.raw", ("vout", "vin"))
    samples, periods = measure.coherent_samples(
        step, data["time"].size, frequency)

    amplitude = measure.harmonics(data["vout"][:samples], periods, HARMONICS)
    fundamental = abs(amplitude[1])
    distortion = math.sqrt(sum(abs(amplitude[order]) ** 2 for order in THD_ORDERS))
    figures = {
        "hd3_dbc":       measure.decibels(abs(amplitude[3]) / fundamental),
        "hd2_dbc":       measure.decibels(abs(amplitude[2]) / fundamental),
        "hd4_dbc":       measure.decibels(abs(amplitude[4]) / fundamental),
        "hd5_dbc":       measure.decibels(abs(amplitude[5]) / fundamental),
        "thd_dbc":       measure.decibels(distortion / fundamental),
        "out_vpp":       2.0 * fundamental,
        "pin_offset_mv": 1e3 * float(np.mean(data["vin"][:samples])),
    }

    check_swing("output swing", figures["out_vpp"], args.min_vpp)
    check_offset(figures["pin_offset_mv"], args.offset_mv)
    if args.buffer_error:
        figures.update(buffer_error(folder / "buffer.raw", step, samples, periods))
    return figures


def buffer_error(path, step, samples, periods):
    """Worst buffer's error (input minus output) and its third harmonic.

    The third harmonic is given against the fundamental of the same buffer's
    output, so it reads on the scale of the channel's HD3.
    """
    sides = (("errp", "outp"), ("errn", "outn"))
    data, error_step = read_transient(path, tuple(name for side in sides for name in side))
    if not math.isclose(error_step, step, rel_tol=1e-9) or data["time"].size < samples:
        raise MeasureError(f"{path.name} does not hold the record of hd3.raw")

    error_mv, error_h3_dbc = [], []
    for error_name, output_name in sides:
        error = measure.harmonics(data[error_name][:samples], periods, (1, 3))
        output = measure.harmonics(data[output_name][:samples], periods, (1,))
        if abs(output[1]) == 0.0:
            raise MeasureError(f"{path.name}: {output_name} carries no tone")
        error_mv.append(1e3 * abs(error[1]))
        error_h3_dbc.append(measure.decibels(abs(error[3]) / abs(output[1])))
    return {"buffer_error_mv": max(error_mv), "buffer_error_h3_dbc": max(error_h3_dbc)}


def bench_imd(args, folder, note):
    """Third-order intermodulation of two tones against the weaker tone."""
    low, high = sorted(args.tones)
    if low == high:
        raise MeasureError("the two tones are equal")
    if abs(low - round(low)) > 1e-6 or abs(high - round(high)) > 1e-6:
        raise MeasureError("tones must be whole numbers of hertz")
    spacing = math.gcd(round(low), round(high))

    data, step = read_transient(folder / "imd.raw", ("vout", "vin"))
    samples, periods = measure.coherent_samples(step, data["time"].size, spacing)
    orders = {name: round(frequency / spacing) for name, frequency in (
        ("low", low), ("high", high),
        ("below", 2 * low - high), ("above", 2 * high - low))}
    if orders["below"] < 1:
        raise MeasureError("the lower product 2 f1 - f2 lies at or below 0 Hz")
    amplitude = measure.harmonics(data["vout"][:samples], periods, orders.values())

    tone = min(abs(amplitude[orders["low"]]), abs(amplitude[orders["high"]]))
    product = max(abs(amplitude[orders["below"]]), abs(amplitude[orders["above"]]))
    figures = {
        "imd3_dbc":      measure.decibels(product / tone),
        "tone_vpp":      2.0 * tone,
        "pin_offset_mv": 1e3 * float(np.mean(data["vin"][:samples])),
    }
    check_swing("weaker tone", figures["tone_vpp"], args.min_vpp)
    check_offset(figures["pin_offset_mv"])
    return figures


def bench_stb(args, folder, note):
    crossings = []
    gain_margins = []
    for path in find_files(folder, "stb_*.raw"):
        data = read_vectors(path, ("frequency", "loopgain"),
                            complex_values=("loopgain",))
        try:
            file_crossings, file_margins = measure.loop_margins(
                data["frequency"], data["loopgain"])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None

        crossings += [((path.stem, point), margin) for point, margin in file_crossings]
        gain_margins += [((path.stem, point), margin) for point, margin in file_margins]

        point, margin = measure.worst(file_crossings)
        text = f"{path.stem}: {margin:.2f} deg at {point / 1e6:.4g} MHz"
        if len(file_crossings) > 1:
            text += f", worst of {len(file_crossings)} unity crossings"
        if file_margins:
            point, margin = measure.worst(file_margins)
            text += f", gain margin {margin:.2f} dB at {point / 1e6:.4g} MHz"
        else:
            text += ", no phase crossing of -180 deg below unity gain"
        note(text)

    (_, point), margin = measure.worst(crossings)
    figures = {"pm_deg": margin, "ugf_mhz": point / 1e6}
    if gain_margins:
        _, figures["gm_db"] = measure.worst(gain_margins)
    else:
        note("no gain margin, because in no file does the phase of T pass "
             "through -180 deg with |T| below 1")
    return figures


def stimulus_ready(data, step, stimuli=("vdd", "ibias")):
    """End of the last stimulus as the deck states it, checked against the stimuli."""
    ready = data["ready"]
    if np.any(ready != ready[0]):
        raise MeasureError("ready is not one constant over the record")
    ready = float(ready[0])

    time = data["time"]
    if not time[0] <= ready < time[-1]:
        raise MeasureError(
            f"ready time {ready * 1e6:.3f} us lies outside the record "
            f"({time[0] * 1e6:.3f} us to {time[-1] * 1e6:.3f} us)")

    complete = measure.stimulus_end(time, tuple(data[name] for name in stimuli))
    if not ready - 1e-3 * step <= complete <= ready + 1.001 * step:
        raise MeasureError(
            f"{' and '.join(stimuli)} reach their final values at {complete * 1e6:.3f} us, "
            f"not at the ready time {ready * 1e6:.3f} us")
    return ready


def settle_records(args, folder, note, pattern, stimuli):
    """Settling of each record in folder after its last stimulus, and its pin offset."""
    settle_times = {}
    offsets = {}
    for path in find_files(folder, pattern):
        data, step = read_transient(
            path, ("vout", "vocm", "vdd", "vin", "ready") + tuple(
                name for name in stimuli if name != "vdd"))
        time = data["time"]
        try:
            ready = stimulus_ready(data, step, stimuli)
            vout, vocm, vdd, vin = (measure.tail_mean(time, data[name], start=ready)
                                    for name in ("vout", "vocm", "vdd", "vin"))
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None

        if abs(vocm - vdd / 2.0) > COMMON_MODE_LIMIT:
            raise MeasureError(
                f"{path.name}: start failed, final vocm {vocm:.3f} V is more than "
                f"{COMMON_MODE_LIMIT} V from vdd/2 ({vdd / 2.0:.3f} V)")
        if abs(abs(vout) - args.expect) > AMPLITUDE_LIMIT * args.expect:
            raise MeasureError(
                f"{path.name}: start failed, final vout {vout:.3f} V is not "
                f"within {AMPLITUDE_LIMIT:.0%} of {args.expect:g} V")

        # counted from the last stimulus, not from the start of the run
        try:
            check_offset(vin * 1e3)
            settle = measure.settling(
                time, (data["vout"], data["vocm"]), args.band, start=ready)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None

        settle_times[path.stem] = settle * 1e6
        offsets[path.stem] = vin * 1e3
        note(f"{path.stem}: settled {settle * 1e6:.3f} us after its last stimulus "
             f"at {ready * 1e6:.3f} us, vout {vout:.4f} V, vocm {vocm:.4f} V, "
             f"pins {vin * 1e3:.3f} mV")

    return settle_times, offsets


def bench_startup(args, folder, note):
    settle_times, offsets = settle_records(args, folder, note, "startup_*.raw",
                                           ("vdd", "ibias"))
    label, settle_us = measure.worst(settle_times, highest=True)
    return {"settle_us": settle_us, "pin_offset_mv": offsets[label]}


def bench_wake(args, folder, note):
    """Worst wake from en rising, and each wake apart."""
    settle_times, offsets = settle_records(args, folder, note, "wake_*.raw", ("vdd", "en"))
    label, wake_us = measure.worst(settle_times, highest=True)
    figures = {"wake_us": wake_us, "pin_offset_mv": offsets[label]}
    for name, value in sorted(settle_times.items()):
        figures[f"{name}_us"] = value
    return figures


def bench_power_down(args, folder, note):
    """Supply current with en low, the reference's apart, and its fall after en falls."""
    data, step = read_transient(folder / "power_down.raw",
                                ("isupply", "ireference", "vdd", "en", "sleep"))
    time = data["time"]
    sleep = float(data["sleep"][0])
    if not time[0] < sleep < time[-1]:
        raise MeasureError(f"en falls at {sleep * 1e6:.3f} us, outside the record")

    # en must be low from its edge to the end, and high before it
    low = time > sleep + args.edge
    high = time < sleep
    vdd = float(np.mean(data["vdd"]))
    if np.any(data["en"][low] > 0.01 * vdd) or np.any(data["en"][high] < 0.99 * vdd):
        raise MeasureError("en does not fall once at the stated time")

    window = time >= time[-1] - args.window
    on = high & (time >= sleep - args.window)
    if np.count_nonzero(window) < 2 or np.count_nonzero(on) < 2:
        raise MeasureError("the record holds too few samples to average")
    off_ua = 1e6 * float(np.mean(data["isupply"][window]))
    reference_ua = 1e6 * float(np.mean(data["ireference"][window]))
    on_ma = 1e3 * float(np.mean(data["isupply"][on]))

    figures = {"pd_current_ua": off_ua, "reference_ua": reference_ua, "on_current_ma": on_ma}
    above = np.flatnonzero(data["isupply"] > args.level)
    if above.size and time[above[-1]] > sleep and above[-1] < time.size - 1:
        figures["pd_fall_us"] = 1e6 * (float(time[above[-1] + 1]) - sleep)
    elif above.size and above[-1] == time.size - 1:
        note(f"the supply current is above {args.level * 1e6:g} uA at the end of the record, "
             "so no fall time is given")
    note(f"supply {on_ma:.3f} mA with en high, {off_ua:.4f} uA with en low, "
         f"reference {reference_ua:.3f} uA")
    return figures


def crossing_time(time, values, level):
    """First time at which values reach level from their start, or None."""
    sign = math.copysign(1.0, level - values[0])
    beyond = np.flatnonzero(sign * (values - level) >= 0.0)
    if beyond.size == 0:
        return None
    index = int(beyond[0])
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def step_edges(time, vin, vout, min_step):
    """Figures of every edge of a pulsed record, found where vin crosses its midpoint.

    Each edge gets its levels from the tails of the output either side of it,
    its slew rate between 10 % and 90 % of the output step, and its settling
    to 1 % of the step, counted from the input crossing.
    """
    time, vin, vout = (np.asarray(values, dtype=float) for values in (time, vin, vout))
    middle = (float(np.max(vin)) + float(np.min(vin))) / 2.0
    above = vin > middle
    starts = np.flatnonzero(above[:-1] != above[1:])
    if starts.size == 0:
        raise MeasureError("vin never steps")

    bounds = [0] + [int(index) for index in starts] + [time.size - 1]
    edges = []
    for number, index in enumerate(starts):
        index = int(index)
        direction = "rising" if above[index + 1] else "falling"
        fraction = (middle - vin[index]) / (vin[index + 1] - vin[index])
        moment = float(time[index] + fraction * (time[index + 1] - time[index]))
        label = f"{direction} edge at {moment * 1e6:.3f} us"

        before = slice(bounds[number], index + 1)
        after = slice(index, bounds[number + 2] + 1)
        try:
            initial = measure.tail_mean(time[before], vout[before], LEVEL_TAIL)
            final = measure.tail_mean(time[after], vout[after], LEVEL_TAIL, start=moment)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None

        step = final - initial
        if abs(step) < min_step:
            raise MeasureError(
                f"{label}: output steps {abs(step):.4f} V, less than {min_step:g} V")
        if (step > 0.0) != (direction == "rising"):
            raise MeasureError(f"{label}: output steps {step:.4f} V, against the input")

        low, high = (crossing_time(time[after], vout[after], initial + share * step)
                     for share in STEP_SHARES)
        if low is None or high is None:
            raise MeasureError(
                f"{label}: output never crosses {STEP_SHARES[0]:.0%} and "
                f"{STEP_SHARES[1]:.0%} of its step")
        if high <= low:
            raise MeasureError(
                f"{label}: output reaches {STEP_SHARES[1]:.0%} of its step "
                f"no later than {STEP_SHARES[0]:.0%}")

        try:
            settle = measure.settling(time[after], (vout[after],),
                                      SETTLE_SHARE * abs(step), LEVEL_TAIL, start=moment)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None

        edges.append({
            "label":     label,
            "direction": direction,
            "moment":    moment,
            "initial":   initial,
            "final":     final,
            "low":       low,
            "high":      high,
            "slew":      (STEP_SHARES[1] - STEP_SHARES[0]) * abs(step) / (high - low),
            "settle":    settle,
        })

    for direction in ("rising", "falling"):
        if not any(edge["direction"] == direction for edge in edges):
            raise MeasureError(f"record holds no {direction} edge")
    return edges


def bench_step(args, folder, note):
    data, _ = read_transient(folder / "step.raw", ("vout", "vin"))
    edges = step_edges(data["time"], data["vin"], data["vout"], args.min_step)
    for edge in edges:
        note(f"{edge['label']}: {edge['initial']:.4f} V to {edge['final']:.4f} V, "
             f"{edge['slew'] * 1e-6:.3f} V/us, settled to "
             f"{SETTLE_SHARE:.0%} in {edge['settle'] * 1e9:.1f} ns")

    _, slew = measure.worst({edge["label"]: edge["slew"] for edge in edges})
    _, settle = measure.worst({edge["label"]: edge["settle"] for edge in edges},
                              highest=True)
    return {"slew_vus": slew * 1e-6, "settle_ns": settle * 1e9}


BENCHES = {
    "tran":    bench_tran,
    "ac":      bench_ac,
    "hd3":     bench_hd3,
    "imd":     bench_imd,
    "stb":     bench_stb,
    "startup": bench_startup,
    "wake":    bench_wake,
    "power_down": bench_power_down,
    "step":    bench_step,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("--dir", type=Path,
                        help="run folder (default $SIGNOFF_DIR)")

    parser = Parser(prog="elbamp.post",
                    description="Print bench figures from the raw files of one run.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    tran = benches.add_parser("tran", parents=[common], help="transient gain")
    tran.add_argument("--frequency", type=positive, required=True, help="tone (Hz)")

    ac = benches.add_parser("ac", parents=[common], help="gain and bandwidth")
    ac.add_argument("--reference", type=positive, required=True,
                    help="gain reference frequency (Hz)")

    hd3 = benches.add_parser("hd3", parents=[common], help="harmonic distortion")
    tone = hd3.add_mutually_exclusive_group(required=True)
    tone.add_argument("--frequency", type=positive, help="tone (Hz)")
    tone.add_argument("--frequency-param", metavar="NAME",
                      help=f"read the tone from the last .param NAME of {RUN_DECK}")
    hd3.add_argument("--min-vpp", type=positive, default=SWING_MIN_VPP,
                     help=f"least output swing (Vpp, default {SWING_MIN_VPP})")
    hd3.add_argument("--offset-mv", type=finite,
                     default=(OFFSET_MIN_MV + OFFSET_MAX_MV) / 2.0,
                     help="expected pin offset, held to the same window width "
                          f"(mV, default {(OFFSET_MIN_MV + OFFSET_MAX_MV) / 2.0:g})")
    hd3.add_argument("--buffer-error", action="store_true",
                     help="also read buffer.raw (errp, errn, outp, outn) and print "
                          "the worst buffer's error and its third harmonic")

    imd = benches.add_parser("imd", parents=[common], help="two-tone intermodulation")
    imd.add_argument("--tones", type=positive, nargs=2, required=True, metavar="HZ",
                     help="the two tones (Hz), whole numbers of hertz")
    imd.add_argument("--min-vpp", type=positive, required=True,
                     help="least swing of the weaker tone (Vpp)")

    benches.add_parser("stb", parents=[common], help="worst phase and gain margins")

    startup = benches.add_parser("startup", parents=[common], help="worst settling")
    startup.add_argument("--band", type=positive, required=True,
                         help="settling band (V)")
    startup.add_argument("--expect", type=positive, required=True,
                         help="expected final |vout| (V)")

    wake = benches.add_parser("wake", parents=[common], help="worst wake from en")
    wake.add_argument("--band", type=positive, required=True,
                      help="settling band (V)")
    wake.add_argument("--expect", type=positive, required=True,
                      help="expected final |vout| (V)")

    down = benches.add_parser("power_down", parents=[common],
                              help="supply current with en low")
    down.add_argument("--edge", type=positive, required=True,
                      help="fall time of en (s)")
    down.add_argument("--window", type=positive, required=True,
                      help="averaging window at the end of each state (s)")
    down.add_argument("--level", type=positive, required=True,
                      help="supply current that ends the fall (A)")

    step = benches.add_parser("step", parents=[common], help="slew rate and settling")
    step.add_argument("--min-step", type=positive, required=True,
                      help="least output step of every edge (V)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)

    def fail(message):
        text = " ".join(str(message).split())
        sys.stderr.write(f"elbamp.post {args.bench}: {text}\n")
        return 1

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail("no run folder, set SIGNOFF_DIR or give --dir")
    folder = Path(folder)
    if not folder.is_dir():
        return fail(f"run folder {folder} does not exist")

    # figures are printed only once every check has passed
    try:
        figures = BENCHES[args.bench](args, folder, print)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        return fail(error)
    except Exception as error:
        return fail(f"internal error, {type(error).__name__}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
