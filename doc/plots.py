# ---------------------------------------------------------------------------
# plots.py  datasheet curves from the bench run folders
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from elbamp import measure
from elbamp.measure import MeasureError
from elbamp.post import (RUN_DECK, SETTLE_SHARE, STEP_SHARES, bench_hd3, deck_parameter,
                         step_edges)
from elbamp.rawfile import read_vectors

CORNERS       = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SWEEP         = ("tt", "slow_hot")
NOISE_RUNS    = {"tt, 27 C": "tt_temp_27.0", "tt, 85 C": "tt_temp_85.0"}
LOOPS         = {"stb_differential": ("differential", "stb_differential_0.raw"),
                 "stb_common_mode":  ("common mode",  "stb_common_mode_0.raw"),
                 "stb_buffer":       ("buffer p",     "stb_buffer_p_0.raw")}
GAIN          = 10.0
MIN_STEP      = 1.9      # V, as the step bench's post
SWEEP_MIN_VPP = 0.15     # Vpp, as the hd3_sweep bench's post
HD3_LIMIT     = -66.0    # dBc
WIDE          = (6.0, 3.5)
TALL          = (6.0, 4.5)
DPI           = 100
EDGE_SPAN     = (-0.2e-6, 0.8e-6)    # window around each step edge


# ---------------------------------------------------------------------------
# Run folders and files
# ---------------------------------------------------------------------------

def run_folder(root, bench, name):
    folder = root / "spec" / bench / name
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} is missing")
    return folder


def run_folders(root, bench, prefix):
    parent = root / "spec" / bench
    folders = sorted(parent.glob(f"{prefix}_*")) if parent.is_dir() else []
    if not folders:
        raise MeasureError(f"no run folder {parent}/{prefix}_*")
    return folders


def read_model(folder, name, columns):
    path = folder / name
    if not path.is_file():
        raise MeasureError(f"model curve {path} is missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows or [cell.strip() for cell in rows[0]] != list(columns):
        raise MeasureError(f"{path} does not start with the header {','.join(columns)}")

    points = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            point = [float(cell) for cell in row]
        except ValueError:
            point = []
        if len(point) != len(columns) or not all(map(math.isfinite, point)):
            raise MeasureError(f"{path} line {number} is not {len(columns)} finite numbers")
        points.append(point)
    if len(points) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return np.array(sorted(points)).T


def third_harmonic(folder):
    """Tone, output swing (Vpp) and HD3 (dBc) of one hd3 run, by the hd3 post."""
    options = argparse.Namespace(frequency=None, frequency_param="fsig",
                                 min_vpp=SWEEP_MIN_VPP, offset_mv=None,
                                 buffer_error=False)
    try:
        frequency = deck_parameter(folder / RUN_DECK, "fsig")
        figures = bench_hd3(options, folder, lambda text: None)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None
    return frequency, figures["out_vpp"], figures["hd3_dbc"]


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def load_gain(runs):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(runs / "ac", "ac", corner)
        sweep = read_vectors(folder / "ac.raw", ("frequency", "vout", "vin"),
                             complex_values=("vout", "vin"))
        response = sweep["vout"] / sweep["vin"]
        curves[corner] = (sweep["frequency"], 20.0 * np.log10(np.abs(response)),
                          np.degrees(np.unwrap(np.angle(response))))
    return curves


def draw_gain(curves, path):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=TALL)
    for corner, (frequency, level, angle) in curves.items():
        gain.semilogx(frequency, level, label=corner)
        phase.semilogx(frequency, angle, label=corner)
    gain.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Differential gain, input pins to output, 50 pF")
    gain.legend(fontsize=8)
    save(figure, path, (gain, phase))
    return "ac at " + ", ".join(curves)


def load_noise(runs):
    curves = {}
    for label, name in NOISE_RUNS.items():
        folder = run_folder(runs / "noise", "noise", name)
        data = read_vectors(folder / "noise.raw", ("frequency", "noise1.inoise_spectrum"))
        curves[label] = (data["frequency"], data["noise1.inoise_spectrum"])
    return curves


def draw_noise(curves, path):
    figure, axes = plt.subplots(figsize=WIDE)
    for label, (frequency, density) in curves.items():
        axes.semilogx(frequency, density * 1e9, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise (nV/rtHz)")
    axes.set_title("Input-referred noise density")
    axes.legend(fontsize=8)
    save(figure, path, (axes,))
    return "noise at " + " and ".join(curves)


def load_loops(runs):
    curves = {}
    for bench, (label, name) in LOOPS.items():
        for folder in run_folders(runs / "stb", bench, "tt_cload"):
            value = folder.name.split("_cload_")[1]
            load = f"{value[:-1]} {value[-1]}F"
            data = read_vectors(folder / name, ("frequency", "loopgain"),
                                complex_values=("loopgain",))
            try:
                crossings, _ = measure.loop_margins(data["frequency"], data["loopgain"])
            except MeasureError as error:
                raise MeasureError(f"{folder / name}: {error}") from None
            _, margin = measure.worst(crossings)
            curves[(label, load)] = (data["frequency"], data["loopgain"], margin)
    return curves


def draw_loops(curves, path):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=TALL)
    colours = {}
    styles = {}
    for (label, load), (frequency, loopgain, margin) in curves.items():
        colour = colours.setdefault(label, f"C{len(colours)}")
        style = styles.setdefault(load, ("-", "--", ":")[len(styles) % 3])
        text = f"{label}, {load}, PM {margin:.0f} deg"
        gain.semilogx(frequency, 20.0 * np.log10(np.abs(loopgain)),
                      color=colour, linestyle=style, label=text)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loopgain))),
                       color=colour, linestyle=style)
    gain.axhline(0.0, color="grey", linewidth=0.8)
    phase.axhline(-180.0, color="grey", linewidth=0.8)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Return ratios at tt, no input offset")
    gain.legend(fontsize=7, ncol=2)
    save(figure, path, (gain, phase))
    return "stb at tt, " + ", ".join(f"{label} {load}" for label, load in curves)


def load_step(runs):
    folder = run_folder(runs / "step", "step", "tt")
    data = read_vectors(folder / "step.raw", ("time", "vout", "vin"))
    try:
        edges = step_edges(data["time"], data["vin"], data["vout"], MIN_STEP)
    except MeasureError as error:
        raise MeasureError(f"{folder / 'step.raw'}: {error}") from None
    return data, edges


def draw_step(loaded, path):
    data, edges = loaded
    slowest = min(edges, key=lambda edge: edge["slew"])
    figure, panels = plt.subplots(1, len(edges), sharey=True, figsize=WIDE)
    panels = np.atleast_1d(panels)
    for axes, edge in zip(panels, edges):
        shown = ((data["time"] >= edge["moment"] + EDGE_SPAN[0])
                 & (data["time"] <= edge["moment"] + EDGE_SPAN[1]))
        offset = (data["time"][shown] - edge["moment"]) * 1e9
        axes.plot(offset, data["vout"][shown], label="output")
        axes.plot(offset, GAIN * data["vin"][shown], color="grey", linestyle="--",
                  linewidth=0.8, label=f"{GAIN:g} x input")

        step = edge["final"] - edge["initial"]
        marks = [edge["low"], edge["high"]]
        levels = [edge["initial"] + share * step for share in STEP_SHARES]
        axes.plot([(mark - edge["moment"]) * 1e9 for mark in marks], levels, "o",
                  color="C3", markersize=4)
        axes.set_title(f"{edge['direction']}, {edge['slew'] * 1e-6:.1f} V/us, "
                       f"{edge['settle'] * 1e9:.0f} ns to {SETTLE_SHARE:.0%}", fontsize=9)
        axes.set_xlabel("Time from input edge (ns)")
    panels[0].set_ylabel("Differential output (V)")
    panels[0].legend(fontsize=8, loc="center right")
    figure.suptitle(f"2 V step on 50 pF at tt, slew rate {slowest['slew'] * 1e-6:.1f} V/us "
                    f"({STEP_SHARES[0]:.0%} to {STEP_SHARES[1]:.0%})", fontsize=10)
    save(figure, path, panels)
    return "step at tt"


def load_amplitude(sweep, model):
    curves = {}
    tones = set()
    for corner in SWEEP:
        points = [third_harmonic(folder)
                  for folder in run_folders(sweep, "hd3_sweep", f"{corner}_vpeak")]
        tones |= {point[0] for point in points}
        curves[corner] = np.array(sorted(point[1:] for point in points)).T
    if len(tones) != 1:
        raise MeasureError(f"the amplitude sweep under {sweep} holds more than one tone")
    for corner in SWEEP:
        curves[f"model, {corner}"] = read_model(run_folder(model, "model_sweep", corner),
                                                "model_hd3_amplitude.csv", ("vpp", "hd3_dbc"))
    return tones.pop(), curves


def draw_hd3(curves, path, xlabel, title, logarithmic):
    figure, axes = plt.subplots(figsize=WIDE)
    colours = {corner: f"C{number}" for number, corner in enumerate(SWEEP)}
    for label, (x, hd3) in curves.items():
        corner = label.split(", ")[-1]
        style = "--" if label.startswith("model") else "o-"
        (axes.semilogx if logarithmic else axes.plot)(x, hd3, style, markersize=3, label=label,
                                                      color=colours.get(corner))
    axes.axhline(HD3_LIMIT, color="grey", linewidth=0.8, label="limit")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title(title)
    axes.legend(fontsize=8)
    show_limit(axes)
    save(figure, path, (axes,))


def draw_amplitude(loaded, path):
    tone, curves = loaded
    draw_hd3(curves, path, "Differential output (Vpp)",
             f"HD3 at {tone / 1e3:g} kHz against output swing, 50 mV input offset", False)
    return "hd3_sweep and the model at " + ", ".join(SWEEP)


def load_frequency(runs, model):
    curves = {}
    for corner in SWEEP:
        points = [third_harmonic(folder)
                  for folder in run_folders(runs, "hd3_band", f"{corner}_fsig")]
        frequency, _, hd3 = np.array(sorted(points)).T
        curves[corner] = (frequency, hd3)
    for corner in SWEEP:
        curves[f"model, {corner}"] = read_model(run_folder(model, "model_sweep", corner),
                                                "model_hd3_frequency.csv",
                                                ("frequency_hz", "hd3_dbc"))
    return curves


def draw_frequency(curves, path):
    draw_hd3(curves, path, "Frequency (Hz)",
             "HD3 against frequency, 2.05 Vpp output, 50 mV input offset", True)
    frequencies = ", ".join(f"{value / 1e3:g}k" for value in curves["tt"][0])
    return f"hd3_band ({frequencies} Hz) and the model at {', '.join(SWEEP)}"


def show_limit(axes):
    low, high = axes.get_ylim()
    axes.set_ylim(low, max(high, HD3_LIMIT + 4.0))


def save(figure, path, panels):
    for axes in panels:
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves.")
    parser.add_argument("--runs", type=Path, default=Path("build/plots"),
                        help="folder of the datasheet runs (default build/plots)")
    parser.add_argument("--sweep", type=Path, default=Path("build/hd3_sweep/channel"),
                        help="HD3 amplitude sweep of make hd3-sweep")
    parser.add_argument("--frequency", type=Path, default=Path("build/hd3_frequency"),
                        help="HD3 frequency sweep of make hd3-frequency")
    parser.add_argument("--model", type=Path, required=True,
                        help="output folder of the model_sweep bench, with one run folder a "
                             "corner of model_hd3_amplitude.csv and model_hd3_frequency.csv")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"),
                        help="folder of the PNG files (default doc/plots)")
    args = parser.parse_args(argv)

    # every input is read before the first picture is drawn
    try:
        plots = {
            "gain_phase.png":    (draw_gain,      load_gain(args.runs)),
            "noise.png":         (draw_noise,     load_noise(args.runs)),
            "return_ratio.png":  (draw_loops,     load_loops(args.runs)),
            "step.png":          (draw_step,      load_step(args.runs)),
            "hd3_amplitude.png": (draw_amplitude, load_amplitude(args.sweep, args.model)),
            "hd3_frequency.png": (draw_frequency, load_frequency(args.frequency, args.model)),
        }
    except MeasureError as error:
        sys.stderr.write(f"plots.py: {' '.join(str(error).split())}\n")
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, (draw, curves) in plots.items():
        path = args.out / name
        print(f"{path}: {draw(curves, path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
