# ---------------------------------------------------------------------------
# test_post.py  post entry point on raw files written by ngspice
# ---------------------------------------------------------------------------

import math
import shutil
import struct
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def assert_failed(result, *words):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert not result.figures, result.stdout
    for word in words:
        assert word in lines[0], lines[0]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def tran_deck(gain=10.0, offset=0.05, linearize=True):
    return f"""tran bench stand-in
vpin in 0 dc {offset} sin({offset} 0.05 100k 0 0 20)
eamp out 0 in 0 {gain}
rload out 0 1k
.control
tran 10n 50u 0 10n
{"linearize" if linearize else ""}
let vout = v(out) - {offset * gain}
let vin = v(in)
write tran.raw vout vin
.endc
.end
"""


def ac_deck(pole=4e6, stop="1g", offset=0.05, with_op=True):
    capacitor = 1 / (2 * math.pi * 1e3 * pole)
    return f"""ac bench stand-in
vpin in 0 dc {offset} ac 0.1
eamp amp 0 in 0 10
rpole amp out 1k
cpole out 0 {capacitor:.6e}
.control
ac dec 20 1k {stop}
let vout = v(out)
let vin = v(in)
write ac.raw vout vin
{"op" if with_op else ""}
{"let vin = v(in)" if with_op else ""}
{"write ac_op.raw vin" if with_op else ""}
.endc
.end
"""


def hd3_deck(amplitude=1.2, hd2_dbc=-70.0, hd3_dbc=-66.0, stop="50u", offset=0.05,
             hd4_dbc=None):
    second = amplitude * 10 ** (hd2_dbc / 20)
    third = amplitude * 10 ** (hd3_dbc / 20)
    fourth = 0.0 if hd4_dbc is None else amplitude * 10 ** (hd4_dbc / 20)
    return f"""hd3 bench stand-in
vpin in 0 dc {offset} sin({offset} 0.12 200k)
vfirst a 0 sin(0 {amplitude} 200k 0 0 15)
vsecond b a sin(0 {second:.9e} 400k 0 0 70)
vthird c b sin(0 {third:.9e} 600k 0 0 30)
vfourth out c sin(0 {fourth:.9e} 800k 0 0 50)
rload out 0 1k
.control
tran 5n {stop} 0 5n
linearize
let vout = v(out)
let vin = v(in)
write hd3.raw vout vin
.endc
.end
"""


def stb_deck(name, gain=1000.0, second=10e6, stop="1g"):
    # gm 1 mS into 1 MOhm gives the dc gain, with 10 kHz and second as poles
    first_capacitor = 1 / (2 * math.pi * 1e6 * 10e3)
    second_capacitor = 1 / (2 * math.pi * 1e3 * second)
    return f"""stb bench stand-in
vprobe in 0 dc 0 ac 1
gfirst 0 first in 0 {gain / 1e6}
rfirst first 0 1meg
cfirst first 0 {first_capacitor:.6e}
ebuffer drive 0 first 0 1
rsecond drive second 1k
csecond second 0 {second_capacitor:.6e}
.control
ac dec 50 10 {stop}
let loopgain = v(second)
write {name}.raw loopgain
.endc
.end
"""


# T written from its formula, with s = j f in Hz
LOOPS = {
    "peak":     "500 / ((1 + s / 10e3) * (1 + s / 100e6))"
                " * (1 + s / 10e6 + s * s / 400e12) / (1 + s / 80e6 + s * s / 400e12)",
    "notch":    "1000 / ((1 + s / 10e3) * (1 + s / 20e6))"
                " * (1 + s / 8e6 + s * s / 4e12) / (1 + s / 1e6 + s * s / 4e12)",
    "gain_4":   "4 / ((1 + s / 1e6) * (1 + s / 1e6) * (1 + s / 1e6))",
    "gain_2":   "2 / ((1 + s / 1e6) * (1 + s / 1e6) * (1 + s / 1e6))",
    "unstable": "1000 / ((1 + s / 10e3) * (1 + s / 1e6) * (1 + s / 2e6))",
}


def formula_deck(name, loop, stop="1g"):
    return f"""stb formula stand-in
vprobe in 0 dc 0 ac 1
rload in 0 1k
.control
ac dec 100 10 {stop}
let s = j(frequency)
let loopgain = {LOOPS[loop]}
write {name}.raw loopgain
.endc
.end
"""


def startup_deck(name, tau=2e-6, level=0.5, latched=False, pins=50e-3,
                 step=20e-6, bias_end=20e-6, ready="20u", supply_end=10e-6):
    # vbias stands in for the ibias source, rising over the last 1 us to bias_end
    common_mode = "v(supply)" if latched else "v(mid)"
    supply = "3.3" if supply_end is None else f"pwl(0 0 {supply_end} 3.3)"
    bias = "1" if bias_end is None else f"pwl(0 0 {bias_end - 1e-6} 0 {bias_end} 1)"
    ready_line = "" if ready is None else f"let ready = 0 * vout + {ready}"
    ready_name = "" if ready is None else "ready"
    return f"""startup bench stand-in
vpins pins 0 {pins}
vsupply supply 0 {supply}
vbias bias 0 {bias}
rtop supply mid 10k
rbottom mid 0 10k
vstep drive 0 pwl(0 0 {step} 0 {step + 1e-9} {level})
rfilter drive out 1k
cfilter out 0 {tau / 1e3:.6e}
.control
tran 10n 100u 0 10n
linearize
let vout = v(out)
let vocm = {common_mode}
let vdd = v(supply)
let vin = v(pins)
let ibias = v(bias)
{ready_line}
write {name}.raw vout vocm vdd vin ibias {ready_name}
.endc
.end
"""


# ---------------------------------------------------------------------------
# tran
# ---------------------------------------------------------------------------

def test_tran_gain_and_offset(simulate, post):
    simulate(tran_deck())
    result = post("tran", "--frequency", "100e3")
    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert result.figures["pin_offset_mv"] == pytest.approx(50.0, abs=0.01)


def test_tran_reads_factor_of_two(simulate, post):
    simulate(tran_deck(gain=20.0))
    result = post("tran", "--frequency", "100e3")
    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(26.02, abs=0.01)


def test_tran_inverted_output_fails(simulate, post):
    simulate(tran_deck(gain=-10.0))
    assert_failed(post("tran", "--frequency", "100e3"), "inverted")


@pytest.mark.parametrize("offset_mv, passes", [
    (48.0, False), (49.6, True), (50.0, True), (50.4, True), (50.6, False),
])
def test_tran_offset_window(simulate, post, offset_mv, passes):
    simulate(tran_deck(offset=offset_mv / 1e3))
    result = post("tran", "--frequency", "100e3")
    if passes:
        assert result.returncode == 0, result.stderr
        assert result.figures["pin_offset_mv"] == pytest.approx(offset_mv, abs=0.01)
    else:
        assert_failed(result, "pin offset")


def test_tran_without_linearize_fails(simulate, post):
    simulate(tran_deck(linearize=False))
    assert_failed(post("tran", "--frequency", "100e3"), "tran.raw", "linearized")


def test_tran_missing_vector_fails(simulate, post):
    simulate(tran_deck().replace("write tran.raw vout vin", "write tran.raw vout"))
    assert_failed(post("tran", "--frequency", "100e3"), "no vector vin")


def test_tran_nan_fails(simulate, post, tmp_path):
    simulate(tran_deck())
    path = tmp_path / "tran.raw"
    data = bytearray(path.read_bytes())
    data[-8:] = struct.pack("<d", math.nan)
    path.write_bytes(bytes(data))
    assert_failed(post("tran", "--frequency", "100e3"), "not finite")


# ---------------------------------------------------------------------------
# ac
# ---------------------------------------------------------------------------

def test_ac_single_pole_bandwidth(simulate, post):
    simulate(ac_deck())
    result = post("ac", "--reference", "100e3")
    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert result.figures["bw_mhz"] == pytest.approx(4.0, rel=0.01)
    assert result.figures["pin_offset_mv"] == pytest.approx(50.0, abs=0.01)


def test_ac_without_bandwidth_fails(simulate, post):
    simulate(ac_deck(stop="1meg"))
    assert_failed(post("ac", "--reference", "100e3"), "never falls")


def test_ac_offset_outside_window_fails(simulate, post):
    simulate(ac_deck(offset=0.048))
    assert_failed(post("ac", "--reference", "100e3"), "pin offset")


def test_ac_missing_operating_point_fails(simulate, post):
    simulate(ac_deck(with_op=False))
    assert_failed(post("ac", "--reference", "100e3"), "ac_op.raw", "missing")


# ---------------------------------------------------------------------------
# hd3
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("hd3_dbc", [-60.0, -80.0])
def test_hd3_planted_harmonics(simulate, post, hd3_dbc):
    simulate(hd3_deck(hd3_dbc=hd3_dbc))
    result = post("hd3", "--frequency", "200e3")
    assert result.returncode == 0, result.stderr
    assert result.figures["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.1)
    assert result.figures["hd2_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert result.figures["hd5_dbc"] < -120.0
    assert result.figures["out_vpp"] == pytest.approx(2.4, abs=1e-3)
    assert result.figures["pin_offset_mv"] == pytest.approx(50.0, abs=0.01)


# HD2 -70, HD3 -60 and HD4 -76 dBc add in power to -59.488 dBc of THD
def test_hd3_total_distortion(simulate, post):
    simulate(hd3_deck(hd3_dbc=-60.0, hd4_dbc=-76.0))
    result = post("hd3", "--frequency", "200e3")
    assert result.returncode == 0, result.stderr
    assert result.figures["hd4_dbc"] == pytest.approx(-76.0, abs=0.1)
    assert result.figures["thd_dbc"] == pytest.approx(-59.488, abs=0.05)


def test_hd3_non_coherent_record_fails(simulate, post):
    simulate(hd3_deck(stop="51.5u"))
    assert_failed(post("hd3", "--frequency", "200e3"), "periods")


def test_hd3_small_swing_fails(simulate, post):
    simulate(hd3_deck(amplitude=0.99))
    assert_failed(post("hd3", "--frequency", "200e3"), "swing", "1.98")


def test_hd3_offset_outside_window_fails(simulate, post):
    simulate(hd3_deck(offset=0.048))
    assert_failed(post("hd3", "--frequency", "200e3"), "pin offset")


# ---------------------------------------------------------------------------
# stb
# ---------------------------------------------------------------------------

# Hand values for T = 1000 / ((1 + s/10 kHz)(1 + s/p2)), as in test_measure.py
def test_stb_worst_margin(simulate, post):
    simulate(stb_deck("stb_dc0_p", second=20e6), name="a.sp")
    simulate(stb_deck("stb_dc1_n", second=10e6), name="b.sp")
    result = post("stb")
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == pytest.approx(51.900, abs=0.5)
    assert result.figures["ugf_mhz"] == pytest.approx(7.8615, rel=0.01)

    lines = [line for line in result.stdout.splitlines() if line.startswith("stb_")]
    assert len(lines) == 2
    assert all("=" not in line for line in lines)
    margins = {line.split(":")[0]: float(line.split()[1]) for line in lines}
    assert margins["stb_dc0_p"] == pytest.approx(65.593, abs=0.5)


# Hand values of the formulas from test_measure.py. The peak loop is worst at
# its third crossing (33.0 deg) and the notch loop at its first (47.1 deg).
@pytest.mark.parametrize("names", [("stb_dc0_p", "stb_dc1_n"), ("stb_dc1_n", "stb_dc0_p")])
def test_stb_every_crossing_judged(simulate, post, names):
    simulate(formula_deck(names[0], "peak"), name="a.sp")
    simulate(formula_deck(names[1], "notch"), name="b.sp")
    result = post("stb")
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == pytest.approx(32.995, abs=0.5)
    assert result.figures["ugf_mhz"] == pytest.approx(23.624, rel=0.01)
    assert "gm_db" not in result.figures
    lines = [line for line in result.stdout.splitlines() if line.startswith("stb_")]
    margins = {line.split(":")[0]: float(line.split()[1]) for line in lines}
    assert margins[names[0]] == pytest.approx(32.995, abs=0.5)
    assert margins[names[1]] == pytest.approx(47.051, abs=0.5)
    assert all("worst of 3 unity crossings" in line for line in lines)


# Three poles at 1 MHz with a dc gain of 4 give 6.02 dB at 1.732 MHz, and
# with 2 they give 12.04 dB. The notch loop has no phase crossing.
@pytest.mark.parametrize("loops, margin, crossing, gain_margin", [
    (("gain_4", "gain_2"), 27.142, 1.23282, 6.0206),
    (("gain_2", "gain_4"), 27.142, 1.23282, 6.0206),
    (("notch", "gain_2"), 47.051, 1.7618, 12.0412),
    (("gain_2", "notch"), 47.051, 1.7618, 12.0412),
])
def test_stb_gain_margin(simulate, post, loops, margin, crossing, gain_margin):
    simulate(formula_deck("stb_dc0_p", loops[0]), name="a.sp")
    simulate(formula_deck("stb_dc1_n", loops[1]), name="b.sp")
    result = post("stb")
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result.figures["ugf_mhz"] == pytest.approx(crossing, rel=0.01)
    assert result.figures["gm_db"] == pytest.approx(gain_margin, abs=0.02)
    assert "gain margin 12.04 dB at 1.732 MHz" in result.stdout


@pytest.mark.parametrize("loop", ["two_pole", "unstable"])
def test_stb_without_gain_margin(simulate, post, loop):
    if loop == "two_pole":
        simulate(stb_deck("stb_dc0_p"))
    else:
        simulate(formula_deck("stb_dc0_p", loop))
    result = post("stb")
    assert result.returncode == 0, result.stderr
    assert "gm_db" not in result.figures
    assert "gm_db" not in result.stdout
    assert "no gain margin" in result.stdout
    assert "no phase crossing of -180 deg below unity gain" in result.stdout
    if loop == "unstable":
        assert result.figures["pm_deg"] == pytest.approx(-27.845, abs=0.5)


def test_stb_loop_above_one_at_the_end_fails(simulate, post):
    simulate(formula_deck("stb_dc0_p", "peak", stop="20meg"))
    assert_failed(post("stb"), "stb_dc0_p.raw", "still above 1")


def test_stb_file_without_crossing_fails(simulate, post):
    simulate(stb_deck("stb_dc0_p"), name="a.sp")
    simulate(stb_deck("stb_dc1_n", stop="100k"), name="b.sp")
    assert_failed(post("stb"), "stb_dc1_n.raw", "never falls")


def test_stb_loop_below_one_fails(simulate, post):
    simulate(stb_deck("stb_dc0_p", gain=0.5))
    assert_failed(post("stb"), "stb_dc0_p.raw", "below 1")


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------

def test_startup_known_settling(simulate, post):
    simulate(startup_deck("startup_fast", tau=2e-6), name="a.sp")
    simulate(startup_deck("startup_slow", tau=3e-6), name="b.sp")
    result = post("startup", "--band", "5e-3", "--expect", "0.5")
    assert result.returncode == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(3.0 * math.log(100), abs=0.02)
    assert "startup_fast: settled 9.2" in result.stdout
    assert "after its last stimulus at 20.000 us" in result.stdout
    assert result.figures["pin_offset_mv"] == pytest.approx(50.0)


# From t = 0 the late start is worst (29.2 us against 23.8 us), and from each
# start's own stimulus the early one is (13.8 us against 9.2 us).
@pytest.mark.parametrize("names", [("startup_a", "startup_b"), ("startup_b", "startup_a")])
def test_startup_counts_from_the_last_stimulus(simulate, post, names):
    simulate(startup_deck(names[0], tau=3e-6, step=10e-6, bias_end=10e-6, ready="10u"),
             name="a.sp")
    simulate(startup_deck(names[1], tau=2e-6), name="b.sp")
    result = post("startup", "--band", "5e-3", "--expect", "0.5")
    assert result.returncode == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(3.0 * math.log(100), abs=0.02)
    assert f"{names[1]}: settled 9.2" in result.stdout


def test_startup_steady_start_counts_from_zero(simulate, post):
    simulate(startup_deck("startup_preset", step=0.0, ready="0",
                          supply_end=None, bias_end=None))
    result = post("startup", "--band", "5e-3", "--expect", "0.5")
    assert result.returncode == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(2.0 * math.log(100), abs=0.02)


@pytest.mark.parametrize("options, words", [
    ({"ready": None}, ("no vector ready",)),
    ({"ready": "15u"}, ("20.000 us", "ready time 15.000 us")),
    ({"ready": "25u"}, ("20.000 us", "ready time 25.000 us")),
    ({"ready": "time"}, ("not one constant",)),
    ({"ready": "200u"}, ("outside the record",)),
    ({"supply_end": 30e-6}, ("30.000 us", "ready time 20.000 us")),
])
def test_startup_bad_ready_time_fails(simulate, post, options, words):
    simulate(startup_deck("startup_good"), name="a.sp")
    simulate(startup_deck("startup_bad", **options), name="b.sp")
    assert_failed(post("startup", "--band", "5e-3", "--expect", "0.5"),
                  "startup_bad.raw", *words)


def test_startup_nan_ready_time_fails(simulate, post, tmp_path):
    simulate(startup_deck("startup_bad"))
    path = tmp_path / "startup_bad.raw"
    data = bytearray(path.read_bytes())
    data[-8:] = struct.pack("<d", math.nan)
    path.write_bytes(bytes(data))
    assert_failed(post("startup", "--band", "5e-3", "--expect", "0.5"),
                  "startup_bad.raw", "ready", "not finite")


def test_startup_pin_offset_outside_window_fails(simulate, post):
    simulate(startup_deck("startup_good"), name="a.sp")
    simulate(startup_deck("startup_low", pins=49.0e-3), name="b.sp")
    assert_failed(post("startup", "--band", "5e-3", "--expect", "0.5"),
                  "startup_low.raw", "pin offset")


@pytest.mark.parametrize("latched, level, word", [
    (True, 0.5, "vocm"),
    (False, 0.0, "vout"),
])
def test_startup_latched_fails(simulate, post, latched, level, word):
    simulate(startup_deck("startup_good"), name="a.sp")
    simulate(startup_deck("startup_stuck", level=level, latched=latched), name="b.sp")
    assert_failed(post("startup", "--band", "5e-3", "--expect", "0.5"),
                  "startup_stuck.raw", "start failed", word)


# ---------------------------------------------------------------------------
# Missing and garbled files
# ---------------------------------------------------------------------------

BENCHES = {
    "tran":    ("tran.raw",      "tran.raw",      ("--frequency", "100e3")),
    "ac":      ("ac.raw",        "ac.raw",        ("--reference", "100e3")),
    "hd3":     ("hd3.raw",       "hd3.raw",       ("--frequency", "200e3")),
    "stb":     ("stb_dc0_p.raw", "stb_*.raw",     ()),
    "startup": ("startup_a.raw", "startup_*.raw", ("--band", "5e-3", "--expect", "0.5")),
}

GARBLED = ["truncated_binary.txt", "broken_header.txt", "not_a_raw_file.txt"]


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file_fails(post, bench):
    _, pattern, options = BENCHES[bench]
    assert_failed(post(bench, *options), pattern)


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_file_fails(post, tmp_path, bench, case):
    name, _, options = BENCHES[bench]
    shutil.copy(CASES / case, tmp_path / name)
    assert_failed(post(bench, *options), name)


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_operating_point_fails(simulate, post, tmp_path, case):
    simulate(ac_deck())
    shutil.copy(CASES / case, tmp_path / "ac_op.raw")
    assert_failed(post("ac", "--reference", "100e3"), "ac_op.raw")


def test_missing_run_folder_fails(post, tmp_path):
    assert_failed(post("tran", "--frequency", "100e3", folder=tmp_path / "absent"),
                  "does not exist")
