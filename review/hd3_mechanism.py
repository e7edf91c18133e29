# ---------------------------------------------------------------------------
# hd3_mechanism.py  HD3 of the channel split into buffer and remainder
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from elbamp import measure
from elbamp.measure import MeasureError
from elbamp.rawfile import read_vectors

FREQUENCY = 200e3
CORNERS   = ("tt", "slow_hot")
GM_POINTS = 31
MILLER_CC = 4.34e-12    # both Miller capacitors, as read by the buffer_gm bench
HOLD_V    = 0.05        # gm held at its end value this far past the sweep
GM_ROW    = re.compile(r"^\d+\t(\S+)\t(\S+)\s*$", re.M)
VDD_PARAM = re.compile(r"^\.param vdd=(\S+)", re.M)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def tone(folder):
    """Return the fundamental and third-harmonic phasors and the mean of vout."""
    data = read_vectors(folder / "hd3.raw", ("time", "vout"))
    step = measure.uniform_step(data["time"])
    samples, periods = measure.coherent_samples(step, data["time"].size, FREQUENCY)
    amplitude = measure.harmonics(data["vout"][:samples], periods, (1, 3))
    return amplitude[1], amplitude[3], float(np.mean(data["vout"][:samples]))


def supply(folder):
    found = VDD_PARAM.findall((folder / "run.sp").read_text())
    if not found:
        raise MeasureError(f"{folder}/run.sp sets no vdd")
    return float(found[-1])


def gm_table(folder):
    rows = GM_ROW.findall((folder / "run.log").read_text())
    if len(rows) != GM_POINTS:
        raise MeasureError(f"{folder}/run.log holds {len(rows)} gm points, not {GM_POINTS}")
    level, gm = (np.array(column, dtype=float) for column in zip(*rows))
    return level, gm


def sweep_points(root, out, bench, corner):
    folders = sorted((root / out / "spec" / bench).glob(f"{corner}_vpeak_*"))
    if not folders:
        raise MeasureError(f"no {bench} runs at {corner} under {root}")
    return {folder.name.split("_vpeak_")[1]: folder for folder in folders}


# ---------------------------------------------------------------------------
# Buffer error from its gm
# ---------------------------------------------------------------------------

# Each buffer follows with an error of its Miller current over its input gm.
# Further than HOLD_V outside the swept levels the gm is unknown, and no
# figure is given.
def predicted_error(level, gm, vdd, offset, amplitude):
    samples = 4096
    time = np.arange(samples) / samples / FREQUENCY
    phase = 2.0 * np.pi * FREQUENCY * time
    sides = (vdd / 2 + offset / 2 + amplitude / 4 * np.sin(phase),
             vdd / 2 - offset / 2 - amplitude / 4 * np.sin(phase))
    if any(side.min() < level[0] - HOLD_V or side.max() > level[-1] + HOLD_V
           for side in sides):
        return None

    error = [MILLER_CC * np.gradient(side, time) / np.interp(side, level, gm)
             for side in sides]
    spectrum = np.fft.rfft(error[0] - error[1]) / samples * 2.0
    return abs(spectrum[3]) / (amplitude / 2.0)


def decibels_or_blank(ratio):
    return "" if ratio is None else f"{measure.decibels(ratio):.1f}"


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def report(root, corner):
    channel = sweep_points(root, "channel", "hd3_sweep", corner)
    ota = sweep_points(root, "ota", "hd3_ota", corner)
    if channel.keys() != ota.keys():
        raise MeasureError(f"channel and OTA runs at {corner} differ in amplitude")
    level, gm_ms = gm_table(root / "buffer_gm" / "spec" / "buffer_gm" / corner)

    points = []
    for name, folder in channel.items():
        first, third, mean = tone(folder)
        ota_first, ota_third, _ = tone(ota[name])
        points.append((2.0 * abs(first), third / first, (third - ota_third) / first,
                       ota_third / ota_first, mean, supply(folder)))
    points.sort()

    # loop factor from the smallest amplitude, where the buffers act alone
    loop = points[0][1] / points[0][2]
    print(f"{corner}: loop factor on the buffer error at 600 kHz "
          f"{measure.decibels(abs(loop)):.1f} dB, {np.degrees(np.angle(loop)):.0f} deg")
    print("| Output | Channel HD3 | OTA outputs | Buffer error | Buffer error from gm "
          "| Buffer share | Remainder |")
    print("|---|---|---|---|---|---|---|")
    for index, (vpp, channel_third, error_third, ota_third, mean, vdd) in enumerate(points):
        expected = predicted_error(level, gm_ms * 1e-3, vdd, mean, vpp)
        share = loop * error_third
        remainder = "reference" if index == 0 else \
            f"{measure.decibels(channel_third - share):.1f}"
        print(f"| {vpp:.2f} Vpp | {measure.decibels(channel_third):.1f} "
              f"| {measure.decibels(ota_third):.1f} | {measure.decibels(error_third):.1f} "
              f"| {decibels_or_blank(expected)} | {measure.decibels(share):.1f} "
              f"| {remainder} |")
    print()


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: hd3_mechanism.py FOLDER (the out folder of make hd3-sweep)\n")
        return 2
    try:
        for corner in CORNERS:
            report(Path(argv[1]), corner)
    except (MeasureError, OSError) as error:
        sys.stderr.write(f"hd3_mechanism: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
