# ---------------------------------------------------------------------------
# post.py  bench figures from a run folder
# ---------------------------------------------------------------------------

import argparse
import math
import os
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
HARMONICS         = (1, 2, 3, 5)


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
    data, step = read_transient(folder / "hd3.raw", ("vout", "vin"))
    samples, periods = measure.coherent_samples(
        step, data["time"].size, args.frequency)

    amplitude = measure.harmonics(data["vout"][:samples], periods, HARMONICS)
    fundamental = abs(amplitude[1])
    figures = {
        "hd3_dbc":       measure.decibels(abs(amplitude[3]) / fundamental),
        "hd2_dbc":       measure.decibels(abs(amplitude[2]) / fundamental),
        "hd5_dbc":       measure.decibels(abs(amplitude[5]) / fundamental),
        "out_vpp":       2.0 * fundamental,
        "pin_offset_mv": 1e3 * float(np.mean(data["vin"][:samples])),
    }

    if figures["out_vpp"] < args.min_vpp:
        raise MeasureError(
            f"output swing {figures['out_vpp']:.4f} Vpp is below {args.min_vpp} Vpp")
    check_offset(figures["pin_offset_mv"], args.offset_mv)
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


def stimulus_ready(data, step):
    """End of the last stimulus as the deck states it, checked against vdd and ibias."""
    ready = data["ready"]
    if np.any(ready != ready[0]):
        raise MeasureError("ready is not one constant over the record")
    ready = float(ready[0])

    time = data["time"]
    if not time[0] <= ready < time[-1]:
        raise MeasureError(
            f"ready time {ready * 1e6:.3f} us lies outside the record "
            f"({time[0] * 1e6:.3f} us to {time[-1] * 1e6:.3f} us)")

    complete = measure.stimulus_end(time, (data["vdd"], data["ibias"]))
    if not ready - 1e-3 * step <= complete <= ready + 1.001 * step:
        raise MeasureError(
            f"vdd and ibias reach their final values at {complete * 1e6:.3f} us, "
            f"not at the ready time {ready * 1e6:.3f} us")
    return ready


def bench_startup(args, folder, note):
    settle_times = {}
    offsets = {}
    for path in find_files(folder, "startup_*.raw"):
        data, step = read_transient(
            path, ("vout", "vocm", "vdd", "vin", "ibias", "ready"))
        time = data["time"]
        try:
            ready = stimulus_ready(data, step)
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

    label, settle_us = measure.worst(settle_times, highest=True)
    return {"settle_us": settle_us, "pin_offset_mv": offsets[label]}


BENCHES = {
    "tran":    bench_tran,
    "ac":      bench_ac,
    "hd3":     bench_hd3,
    "stb":     bench_stb,
    "startup": bench_startup,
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
    hd3.add_argument("--frequency", type=positive, required=True, help="tone (Hz)")
    hd3.add_argument("--min-vpp", type=positive, default=SWING_MIN_VPP,
                     help=f"least output swing (Vpp, default {SWING_MIN_VPP})")
    hd3.add_argument("--offset-mv", type=finite,
                     default=(OFFSET_MIN_MV + OFFSET_MAX_MV) / 2.0,
                     help="expected pin offset, held to the same window width "
                          f"(mV, default {(OFFSET_MIN_MV + OFFSET_MAX_MV) / 2.0:g})")

    benches.add_parser("stb", parents=[common], help="worst phase and gain margins")

    startup = benches.add_parser("startup", parents=[common], help="worst settling")
    startup.add_argument("--band", type=positive, required=True,
                         help="settling band (V)")
    startup.add_argument("--expect", type=positive, required=True,
                         help="expected final |vout| (V)")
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
