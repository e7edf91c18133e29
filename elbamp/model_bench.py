# ---------------------------------------------------------------------------
# model_bench.py  block runs, model fit and model figures
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

from elbamp import measure, model, post
from elbamp.measure import MeasureError
from elbamp.model import Curve, Density, ModelError
from elbamp.rawfile import RawFileError, read_vectors

ROOT        = Path(__file__).resolve().parents[1]
DECKS       = ROOT / "benches" / "model"
TONE        = 200e3
PERIODS     = 127          # coherent record, prime to 2^16
RECORD_BITS = 16
SETTLE      = 4            # periods before the record, as in the hd3 bench
BAND        = 2e6
FULL_SCALE  = 1.0          # V peak, 2 Vpp differential
LOAD        = 50e-12
NOISE_SEED  = 1
NOISE_BAND  = (10e3, 2e6)  # the noise row's band, input-referred by the nominal gain
GAIN        = 10.0
ZERO_C      = 273.15
LIMITS      = ROOT / "signoff" / "elbamp.limits.toml"
CHECK_VPP   = 1.3          # second agreement figure, off the buffers' HD3 null
HD3_VPP     = 2.05         # V, the hd3 bench's output swing at its own vpeak
FIT_BAND    = (100.0, 300e6)
OSDI        = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ROW         = re.compile(r"^row\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
PRINTED     = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
WORKERS     = 4            # ngspice runs at once, one thread each
RECORDS     = 5            # model records at once, one process each: every record of a run
INPUT_STEP  = 0.01         # V between the rows of buffer_input.sp
GATE_STEP   = 1e-3         # V, second-stage gate step of core_output.sp

# datasheet sweeps, the amplitudes of make hd3-sweep and the tones of make plots
SWEEP_PEAKS = (6.68e-3, 16.7e-3, 26.7e-3, 33.4e-3, 43.4e-3, 53.5e-3, 68.5e-3, 80.2e-3,
               90.2e-3, 100.2e-3)
SWEEP_TONES = (40e3, 100e3, 200e3, 400e3, 700e3, 1e6)
SWEEP_BITS  = 14
SWEEP_STEP  = 9.7e-9       # about the sample spacing of the long record

# curve degrees, each checked against its sweep by the printed residual
DEGREE = {"pair": 9, "output": 15, "r1": 5, "r2": 5, "source": 1, "omega_u": 40,
          "c_in": 40, "drive": 9}


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

class Runner:
    """Runs the block decks in the bench's own folder."""

    def __init__(self, folder, netlist, header, temperature=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        cells = Path(netlist).read_text()
        self.extracted = "xota_drvp" in cells
        (self.folder / "cells.spice").write_text(cells)
        (self.folder / "header.spice").write_text(
            header_at(Path(header).read_text(), temperature))
        for source, name in ((ROOT / "benches" / "mixer.inc", "mixer.inc"),
                             (ROOT / "spice" / "elbamp.spice", "channel.spice")):
            (self.folder / name).write_text(source.read_text())
        self.write_spiceinit()

    def write_spiceinit(self):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise ModelError("PDK_ROOT is not set, so the kit's device models cannot load")
        osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for name in OSDI:
            if not (osdi / name).is_file():
                raise ModelError(f"{osdi / name} is missing")
            lines.append(f"osdi {osdi / name}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, name, text=None):
        """Run one deck and return its log."""
        text = (DECKS / f"{name}.sp").read_text() if text is None else text
        if self.extracted:
            # the drawn core names its inner nets by their path, joined by _
            text = text.replace("xcore.xota.drv", "xcore.xota_drv")
        (self.folder / f"{name}.sp").write_text(text)
        # ngspice writes its notes to stderr unbuffered, which can split a
        # printed line of stdout, so the two streams go to their own files
        log = self.folder / f"{name}.log"
        notes = self.folder / f"{name}.err"
        with open(log, "w") as output_file, open(notes, "w") as notes_file:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    stdout=output_file, stderr=notes_file)
        output = log.read_text(errors="replace")
        failed = [line for text in (output, notes.read_text(errors="replace"))
                  for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
        if result.returncode != 0 or failed:
            raise ModelError(f"{name}.sp failed in {self.folder}: "
                             f"{failed[0] if failed else 'exit ' + str(result.returncode)}")
        return output

    def path(self, name):
        return self.folder / name


def header_at(text, temperature):
    """The corner's header, at another temperature if one is given."""
    if temperature is None:
        return text
    line = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)
    if len(line.findall(text)) != 1:
        raise ModelError("the corner's header holds no single .temp line to change")
    return line.sub(f".temp {temperature:g}", text)


def printed(log, names, deck):
    values = {key.lower(): value for key, value in PRINTED.findall(log)}
    found = {}
    for name in names:
        if name not in values:
            raise ModelError(f"{deck} printed no {name}")
        try:
            found[name] = float(values[name])
        except ValueError:
            raise ModelError(f"{deck} printed {name} = {values[name]}, not a number") from None
    return found


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{Path(path).name} is missing or garbled ({error})") from None
    if data.shape[1] < columns or data.shape[0] < 3:
        raise ModelError(f"{Path(path).name} holds {data.shape} values")
    return data


def spectrum(path, name):
    data = read_vectors(path, ("frequency", name))
    return data["frequency"], data[name]


# ---------------------------------------------------------------------------
# Parameters from the runs
# ---------------------------------------------------------------------------

def core_point(runner):
    """Run core_ac, which also sets the operating point of the other decks."""
    log = runner.deck("core_ac")
    point = printed(log, ("vcm_out", "vcm_in", "drvp_op", "drvn_op"), "core_ac")
    runner.path("core_op.inc").write_text(
        "".join(f".param {key} = {value:.10g}\n" for key, value in point.items()))
    return point


def core_parameters(runner):
    point = core_point(runner)

    runner.deck("core_pair")
    sweep = table(runner.path("core_pair.txt"), 2)
    pair = Curve.fit("OTA pair current", sweep[:, 0], sweep[:, 1], DEGREE["pair"])

    runner.deck("core_output")
    output, transconductance = output_curves(table(runner.path("core_output.txt"), 4))

    sense = printed(runner.deck("core_sense"), ("sense_g", "sense_c"), "core_sense")

    gain = read_vectors(runner.path("core_gain.raw"), ("frequency", "gain"),
                        complex_values=("gain",))
    impedance = read_vectors(runner.path("core_impedance.raw"), ("frequency", "impedance"),
                             complex_values=("impedance",))
    linear, error_db = fit_core(abs(pair.slope(0.0)), gain, impedance)

    parameters = {"pair": pair.to_dict(), "output": output.to_dict(),
                  "transconductance": transconductance.to_dict(), **linear,
                  "g_sense": sense["sense_g"], "c_sense": sense["sense_c"],
                  "vcm_out": point["vcm_out"], "vcm_in": point["vcm_in"],
                  "noise": ota_noise(runner)}
    return parameters, {"pair_residual_ua": 1e6 * pair.residual,
                        "output_residual_na": 1e9 * output.residual,
                        "output_slope_us": 1e6 * output.slope(0.0),
                        "gm2_held_ms": 1e3 * transconductance(0.0),
                        "core_fit_db": error_db}


def output_curves(rows):
    """Output current and gm2 of the second stages against o.

    core_output.txt holds one sweep of o for each gate step of the
    differential half, -1 mV, 0 and +1 mV.
    """
    steps = np.unique(rows[:, 3])
    if steps.size != 3 or not np.allclose(steps, (-GATE_STEP, 0.0, GATE_STEP),
                                          atol=GATE_STEP / 100):
        raise ModelError(f"core_output.txt holds gate steps {steps.tolist()}, "
                         f"not -{GATE_STEP:g}, 0 and {GATE_STEP:g} V")
    below, held, above = (rows[np.isclose(rows[:, 3], step, atol=GATE_STEP / 100)]
                          for step in (-GATE_STEP, 0.0, GATE_STEP))
    level = held[:, 0]
    if not (below.shape == held.shape == above.shape
            and np.array_equal(below[:, 0], level) and np.array_equal(above[:, 0], level)):
        raise ModelError("core_output.txt sweeps o over other points at each gate step")
    if not (level.min() < 0 < level.max()):
        raise ModelError(f"core_output.txt spans {level.min():g} V to {level.max():g} V, "
                         "not the operating point")

    output = Curve.fit("OTA output current", level, held[:, 1], DEGREE["output"])
    if not output.slope(0.0) > 0:
        raise ModelError(f"core_output.txt gives an output conductance of "
                         f"{output.slope(0.0):g} S at the operating point")
    transconductance = Curve.fit("OTA second-stage gm", level,
                                 (above[:, 1] - below[:, 1]) / (2 * GATE_STEP),
                                 DEGREE["output"])
    if not transconductance(0.0) > 0:
        raise ModelError(f"core_output.txt gives a second-stage gm of "
                         f"{transconductance(0.0):g} S at the operating point")
    return output, transconductance


def ota_noise(runner):
    gain = read_vectors(runner.path("core_gain.raw"), ("frequency", "gain"),
                        complex_values=("gain",))
    frequency, output_noise = spectrum(runner.path("core_noise.raw"), "onoise_spectrum")
    magnitude = np.interp(np.log(frequency), np.log(gain["frequency"]), np.abs(gain["gain"]))
    return Density("OTA input noise", frequency, output_noise / magnitude).to_dict()


CORE_KEYS = ("c1", "g1", "rz", "cc", "gm2", "c_out", "g_out")
CORE_START = (0.3e-12, 2e-6, 1e3, 2.5e-12, 2e-3, 0.3e-12, 20e-6)


def fit_core(gm1, gain, impedance):
    """Half-circuit values that match the gain and output impedance runs."""
    keep = (gain["frequency"] >= FIT_BAND[0]) & (gain["frequency"] <= FIT_BAND[1])
    frequency = gain["frequency"][keep]
    measured_gain = gain["gain"][keep]
    measured_impedance = impedance["impedance"][keep]
    if frequency.size < 20:
        raise ModelError("core_ac gave too few points to fit the OTA")

    def responses(logs):
        values = np.exp(logs)
        return (2 * model.miller_response(frequency, gm1, *values, 1.0, 0.0),
                model.miller_response(frequency, gm1, *values, 0.0, 1.0))

    def residual(logs):
        model_gain, model_impedance = responses(logs)
        return np.concatenate([np.log(model_gain / measured_gain).view(float),
                               np.log(model_impedance / measured_impedance).view(float)])

    start = np.log(CORE_START)
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12,
                                    max_nfev=4000)
    if not result.success:
        raise ModelError(f"OTA fit did not converge ({result.message})")
    model_gain, model_impedance = responses(result.x)
    error_db = max(float(np.max(np.abs(20 * np.log10(np.abs(model_gain / measured_gain))))),
                   float(np.max(np.abs(20 * np.log10(np.abs(model_impedance
                                                             / measured_impedance))))))
    return dict(zip(CORE_KEYS, np.exp(result.x).tolist())), error_db


def network_parameters(runner, vcm_in, vcm_out, kelvin):
    log = runner.deck("network")
    capacitors = printed(log, ("c2", "csum", "cpin"), "network")
    r1 = table(runner.path("network_r1.txt"), 2)
    r2 = table(runner.path("network_r2.txt"), 2)

    r1_curve = Curve.fit("network R1 current", r1[:, 0], r1[:, 1], DEGREE["r1"])
    r2_curve = Curve.fit("network R2 current", r2[:, 0] + vcm_out - vcm_in, r2[:, 1],
                         DEGREE["r2"])
    resistance = source_resistance(runner)
    return {"r1": r1_curve.to_dict(), "r2": r2_curve.to_dict(),
            "c2": capacitors["c2"], "c_sum": capacitors["csum"],
            "r_source": resistance, "c_pin": capacitors["cpin"],
            **network_noise(runner, kelvin, resistance)}


def source_resistance(runner):
    source = table(runner.path("network_source.txt"), 2)
    slope = np.polyfit(source[:, 0], source[:, 1], DEGREE["source"])[0]
    if not slope > 0:
        raise ModelError(f"network_source.txt gives a source conductance of {slope:g} S")
    return 1.0 / slope


def network_noise(runner, kelvin, resistance):
    """Noise currents of R1 and R2, and the mixer source's 4kTR."""
    densities = {}
    for name in ("r1_noise", "r2_noise"):
        frequency, density = spectrum(runner.path(f"network_{name}.raw"), name)
        densities[name] = Density(name, frequency, density).to_dict()
    level = model.thermal_noise(resistance, kelvin)
    densities["source_noise"] = Density("source noise", frequency,
                                        np.full(frequency.size, level)).to_dict()
    return densities


def buffer_parameters(runner, tones):
    followers, residuals = follower_parameters(runner, tones)
    return drive_parameters(runner, followers, residuals)


def follower_parameters(runner, tones):
    """omega_u and C_in of the follower at each tone, from buffer_input.sp."""
    runner.path("buffer_tones.inc").write_text(
        ".control\nset tones = ( " + " ".join(f"{tone:.10g}" for tone in tones)
        + " )\n.endc\n")
    log = runner.deck("buffer_input")
    rows = np.array(ROW.findall(log), dtype=float)
    followers, residuals = [], {}
    for tone in tones:
        own = rows[np.isclose(rows[:, 1], tone, rtol=1e-9)] if rows.size else rows
        omega_u, c_in = follower_curves(own, tone)
        followers.append({"frequency": tone, "omega_u": omega_u.to_dict(),
                          "c_in": c_in.to_dict()})
        if tone == TONE:
            residuals = {"omega_u_residual_pct": 100 * omega_u.residual
                         / float(np.mean(own[:, 2])),
                         "c_in_residual_ff": 1e15 * c_in.residual}
    return followers, residuals


def drive_parameters(runner, followers, residuals):
    """The output stage's drive from buffer_output.sp, after core_ac's operating point."""
    runner.deck("buffer_output")
    sweep = table(runner.path("buffer_output.txt"), 4)
    load, gate = sweep[:, 0], sweep[:, 1]
    gate_at_rest = float(np.interp(0.0, load, gate))
    drive = Curve.fit("buffer output current", gate - gate_at_rest, load, DEGREE["drive"])

    parameters = {"tones": followers, "drive": drive.to_dict(), "c_load": LOAD,
                  "noise": buffer_noise(runner)}
    return parameters, {**residuals, "drive_residual_ua": 1e6 * drive.residual}


def follower_curves(rows, tone):
    """omega_u and C_in over the input level, from one tone's rows."""
    name = f"buffer_input at {tone:g} Hz"
    if rows.shape[0] < 200:
        raise ModelError(f"{name} printed {rows.shape[0]} rows, fewer than 200")
    gaps = np.flatnonzero(np.abs(np.diff(rows[:, 0]) - INPUT_STEP) > INPUT_STEP / 10)
    if gaps.size:
        raise ModelError(f"{name} has no row between {rows[gaps[0], 0]} V and "
                         f"{rows[gaps[0] + 1, 0]} V")
    unsettled = np.abs(rows[:, 4]) > 50e-3
    if np.any(unsettled):
        raise ModelError(f"{name}: no settled point at {rows[unsettled, 0]} V")
    omega_u = Curve.fit(f"buffer omega_u at {tone:g} Hz", rows[:, 0], rows[:, 2],
                        DEGREE["omega_u"])
    c_in = Curve.fit(f"buffer input capacitance at {tone:g} Hz", rows[:, 0], rows[:, 3],
                     DEGREE["c_in"])
    return omega_u, c_in


def buffer_noise(runner):
    frequency, density = spectrum(runner.path("buffer_noise.raw"), "onoise_spectrum")
    return Density("buffer input noise", frequency, density).to_dict()


def noise_parameters(runner, kelvin):
    """Every block's noise from runs at the runner's own temperature."""
    core_point(runner)
    runner.deck("network")
    runner.deck("buffer_output")
    return {"core": {"noise": ota_noise(runner)},
            "network": network_noise(runner, kelvin, source_resistance(runner)),
            "buffer": {"noise": buffer_noise(runner)}}


# ---------------------------------------------------------------------------
# Transistor runs compared with the model
# ---------------------------------------------------------------------------

def buffer_check(runner, buffer, vcm_out, side_offset, amplitude):
    """HD3 of one follower, transistors against the model."""
    runner.path("buffer_tone.inc").write_text(
        f".param level = {vcm_out + side_offset:.10g}\n"
        f".param amplitude = {amplitude:.10g}\n"
        f".param frequency = {TONE:.10g}\n")
    runner.deck("buffer_tran")
    data, step = post.read_transient(runner.path("buffer_tran.raw"), ("vout", "vin"))
    samples, periods = measure.coherent_samples(step, data["time"].size, TONE)
    transistor_dbc, _ = model.third_harmonic(data["vout"][:samples], periods)

    stimulus = model.Stimulus(TONE, 7, 12, SETTLE)
    alone = model.BufferAlone(buffer, vcm_out + side_offset, amplitude, stimulus)
    model_dbc, _ = model.third_harmonic(alone.record(), stimulus.periods)
    return transistor_dbc, model_dbc


def hd3_deck(runner, peak=None):
    """Write the hd3 bench's own deck on the netlists of this run.

    Returns the offset and source peak that the deck applies, read back from it.
    """
    deck = (ROOT / "benches" / "hd3.sp").read_text()
    deck = deck.replace(".include ../spice/elbamp.spice",
                        ".include header.spice\n.include cells.spice\n"
                        ".include channel.spice")
    if peak is not None:
        # ngspice takes the last assignment of a parameter
        deck = deck.replace("\n.control", f"\n.param vpeak = {peak:.10g}\n.control", 1)
    runner.path("run.sp").write_text(deck)
    return (post.deck_parameter(runner.path("run.sp"), "voff"),
            post.deck_parameter(runner.path("run.sp"), "vpeak"))


def run_hd3(runner, min_vpp=2.0):
    """Run the deck that hd3_deck wrote and return the hd3 bench's figures."""
    runner.deck("run", runner.path("run.sp").read_text())
    options = argparse.Namespace(frequency=TONE, frequency_param=None, min_vpp=min_vpp,
                                 offset_mv=None, buffer_error=False)
    return post.bench_hd3(options, runner.folder, lambda text: None)


def channel_hd3(runner, peak=None, min_vpp=2.0):
    """The hd3 bench's own deck and figures, on the netlists of this run."""
    hd3_deck(runner, peak)
    return run_hd3(runner, min_vpp)


def transistor_noise(runner, offset, stimulus):
    """Output noise of the channel's .noise run over the model's own bins."""
    runner.path("noise_point.inc").write_text(f".param voff = {offset:.10g}\n")
    runner.deck("channel_noise")
    frequency, density = spectrum(runner.path("channel_noise.raw"), "onoise_spectrum")
    bins = model.band_bins(stimulus, *NOISE_BAND)
    if bins[0] < frequency[0] or bins[-1] > frequency[-1]:
        raise ModelError("channel_noise.sp does not span the noise band")
    power = np.exp(np.interp(np.log(bins), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(float(power.sum()) / (stimulus.samples * stimulus.step))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def sweep(parameters, folder, offset, peak, records):
    """HD3 against amplitude and frequency on shorter coherent records.

    Each record runs in a process of records, a process pool.
    """
    stimulus = model.Stimulus(TONE, odd_periods(TONE), SWEEP_BITS, SETTLE)
    levels = [records.submit(model_record, parameters, stimulus, offset, level)
              for level in SWEEP_PEAKS]
    stimuli = [model.Stimulus(tone, odd_periods(tone), SWEEP_BITS, SETTLE)
               for tone in SWEEP_TONES]
    tones = [records.submit(model_record, parameters, each, offset, peak) for each in stimuli]

    rows = ["vpp,hd3_dbc"]
    for level in levels:
        hd3_dbc, fundamental = model.third_harmonic(level.result(), stimulus.periods)
        rows.append(f"{2 * fundamental:.5f},{hd3_dbc:.3f}")
    (folder / "model_hd3_amplitude.csv").write_text("\n".join(rows) + "\n")

    rows = ["frequency_hz,hd3_dbc"]
    for tone, each, record in zip(SWEEP_TONES, stimuli, tones):
        hd3_dbc, _ = model.third_harmonic(record.result(), each.periods)
        rows.append(f"{tone:.6g},{hd3_dbc:.3f}")
    (folder / "model_hd3_frequency.csv").write_text("\n".join(rows) + "\n")


def odd_periods(tone):
    # an odd count keeps every harmonic off the bins of the others' aliases
    periods = int(round(tone * 2 ** SWEEP_BITS * SWEEP_STEP))
    return max(3, periods | 1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def noise_temperature(path=LIMITS):
    """Temperature of the specification's noise row."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        rows = [row for row in limits["spec"] if row.get("name") == "noise"]
        return float(rows[0]["at"]["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, IndexError, TypeError,
            ValueError) as error:
        raise ModelError(f"{Path(path).name} gives no temperature for the noise row "
                         f"({error!r})") from None


def build_parameters(runner, vdd, kelvin, followers):
    """Every block's parameters into parameters.json.

    followers returns the follower_parameters result of a run in another
    folder when called (a future's result method), so that buffer_input.sp
    runs beside the core's decks and is waited for only when the drive
    needs it.
    """
    core, core_figures = core_parameters(runner)
    network = network_parameters(runner, core["vcm_in"], core["vcm_out"], kelvin)
    follower, residuals = followers()
    buffer, buffer_figures = drive_parameters(runner, follower, residuals)
    parameters = {"vdd": vdd, "network": network, "core": core, "buffer": buffer}
    runner.path("parameters.json").write_text(json.dumps(parameters, indent=1))
    return {**core_figures, **buffer_figures}


def noise_runs_at(runner, celsius):
    """Every block's noise from block runs at celsius, in a folder of their own."""
    rerun = Runner(runner.path(f"noise_{label(celsius)}"), environment("SIGNOFF_NETLIST"),
                   environment("SIGNOFF_HEADER"), temperature=celsius)
    return rerun, noise_parameters(rerun, celsius + ZERO_C)


def channel_at(runner, rerun, noise):
    """parameters.json of the channel with the noise densities of another temperature.

    The curves stay those of the corner's own runs.
    """
    parameters = json.loads(runner.path("parameters.json").read_text())
    for block, values in noise.items():
        parameters[block].update(values)
    rerun.path("parameters.json").write_text(json.dumps(parameters, indent=1))
    return rerun.path("parameters.json")


def model_record(parameters, stimulus, offset, peak, noise=None):
    """One long record of the model, in a worker process of its own."""
    return model.load(parameters).record(stimulus, offset, peak, noise=noise)


def label(celsius):
    return f"{celsius:g}c".replace("-", "m")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elbamp.model_bench")
    parser.add_argument("--sweep", action="store_true",
                        help="also write HD3 against amplitude and frequency")
    args = parser.parse_args(argv)

    # The ngspice runs that do not wait on each other run at once, each in
    # its own folder with one thread, and so do the model's long records,
    # each in a process of its own. Every figure is the one of a serial run.
    runs = concurrent.futures.ThreadPoolExecutor(WORKERS)
    # one thread for each record process too; they inherit this at spawn
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    records = concurrent.futures.ProcessPoolExecutor(
        RECORDS, mp_context=multiprocessing.get_context("spawn"))
    try:
        runner = Runner(environment("SIGNOFF_DIR"), environment("SIGNOFF_NETLIST"),
                        environment("SIGNOFF_HEADER"))
        netlist, header = environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER")
        vdd = float(environment("SIGNOFF_VDD"))
        celsius = float(environment("SIGNOFF_TEMP"))
        noise_celsius = noise_temperature()
        tones = (TONE,) + tuple(tone for tone in SWEEP_TONES if args.sweep and tone != TONE)
        stimulus = model.Stimulus(TONE, PERIODS, RECORD_BITS, SETTLE)

        # transistor runs that need no model: the hd3 row's condition, the
        # channel's .noise at its offset, the follower's input sweeps and the
        # block noise at the noise row's temperature
        hd3_runner = Runner(runner.path("hd3"), netlist, header)
        offset, peak = hd3_deck(hd3_runner)
        hd3_run = runs.submit(run_hd3, hd3_runner)
        # HD3 off the buffers' null: the hd3 bench's source scaled from its
        # 2.05 Vpp to CHECK_VPP, the same peak in the transistors and the model
        check_peak = peak * CHECK_VPP / HD3_VPP
        check_run = runs.submit(channel_hd3, Runner(runner.path("hd3_check"), netlist, header),
                                check_peak, 0.95 * CHECK_VPP)
        noise_run = runs.submit(transistor_noise, Runner(runner.path("channel_noise"),
                                                         netlist, header), offset, stimulus)
        follower_run = runs.submit(follower_parameters,
                                   Runner(runner.path("buffer_input"), netlist, header), tones)
        rerun = (runs.submit(noise_runs_at, runner, noise_celsius)
                 if noise_celsius != celsius else None)
        figures = build_parameters(runner, vdd, celsius + ZERO_C, follower_run.result)
        parameters = runner.path("parameters.json")

        # the model's records: HD3 at the hd3 row's condition, at rest for
        # the noise row, and with noise at the corner and the noise row's
        # temperature for the dynamic range
        hd3_record = records.submit(model_record, parameters, stimulus, offset, peak)
        rest_record = records.submit(model_record, parameters, stimulus, offset, 0.0,
                                     NOISE_SEED)
        noisy_records = {celsius: records.submit(model_record, parameters, stimulus, offset,
                                                 peak, NOISE_SEED)}
        check_record = records.submit(model_record, parameters, stimulus, offset, check_peak)
        if rerun:
            noisy_records[noise_celsius] = records.submit(
                model_record, channel_at(runner, *rerun.result()), stimulus, offset, peak,
                NOISE_SEED)

        # HD3 at the hd3 row's condition
        record = hd3_record.result()
        hd3_dbc, fundamental = model.third_harmonic(record, stimulus.periods)

        # one follower on its own
        channel = model.load(parameters)
        side_offset = float(np.mean(record)) / 2
        buffer_transistor, buffer_model = buffer_check(
            runner, channel.buffer, channel.core.vcm_out, side_offset, fundamental / 2)

        transistors = hd3_run.result()
        figures.update({
            "hd3_dbc": hd3_dbc,
            "hd3_transistor_dbc": transistors["hd3_dbc"],
            "hd3_error_db": abs(hd3_dbc - transistors["hd3_dbc"]),
            "out_vpp": 2 * fundamental,
            "buffer_hd3_dbc": buffer_model,
            "buffer_transistor_hd3_dbc": buffer_transistor,
            "buffer_error_db": abs(buffer_model - buffer_transistor),
        })

        check_dbc, check_fundamental = model.third_harmonic(check_record.result(),
                                                            stimulus.periods)
        check_transistors = check_run.result()
        name = f"{CHECK_VPP:g}".replace(".", "v")
        figures.update({
            f"hd3_{name}_dbc": check_dbc,
            f"hd3_transistor_{name}_dbc": check_transistors["hd3_dbc"],
            f"hd3_error_{name}_db": abs(check_dbc - check_transistors["hd3_dbc"]),
            f"out_{name}_vpp": 2 * check_fundamental,
            f"out_transistor_{name}_vpp": check_transistors["out_vpp"],
        })

        # noise at the offset, tone off, against the transistors' .noise run
        model_noise = math.sqrt(model.band_power(rest_record.result(), stimulus, *NOISE_BAND))
        transistor_output = noise_run.result()
        figures.update({
            "noise_model_uvrms": 1e6 * model_noise / GAIN,
            "noise_transistor_uvrms": 1e6 * transistor_output / GAIN,
            "noise_error_db": abs(20 * math.log10(model_noise / transistor_output)),
        })

        # dynamic range at the corner and at the noise row's temperature
        ranges = {}
        for temperature, noisy_record in noisy_records.items():
            noisy = noisy_record.result()
            ranges[temperature] = model.dynamic_range(noisy, stimulus, BAND, FULL_SCALE)
            figures[f"dr_{label(temperature)}_db"] = ranges[temperature]
            noise_rms = math.sqrt(model.band_power(noisy - record, stimulus, *NOISE_BAND))
            figures[f"noise_{label(temperature)}_uvrms"] = 1e6 * noise_rms / GAIN
        figures["dr_db"] = min(ranges.values())
        figures["noise_uvrms"] = figures[f"noise_{label(celsius)}_uvrms"]

        if args.sweep:
            sweep(parameters, runner.folder, offset, peak, records)
    except (ModelError, MeasureError, RawFileError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        runs.shutdown(cancel_futures=True)
        records.shutdown(cancel_futures=True)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
