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


def hd3_deck(amplitude=1.2, hd2_dbc=-70.0, hd3_dbc=-66.0, stop="50u", offset=0.05):
    second = amplitude * 10 ** (hd2_dbc / 20)
    third = amplitude * 10 ** (hd3_dbc / 20)
    return f"""hd3 bench stand-in
vpin in 0 dc {offset} sin({offset} 0.12 200k)
vfirst a 0 sin(0 {amplitude} 200k 0 0 15)
vsecond b a sin(0 {second:.9e} 400k 0 0 70)
vthird out b sin(0 {third:.9e} 600k 0 0 30)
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


def startup_deck(name, tau=2e-6, level=0.5, latched=False, pins=50e-3):
    common_mode = "v(supply)" if latched else "v(mid)"
    return f"""startup bench stand-in
vpins pins 0 {pins}
vsupply supply 0 pwl(0 0 10u 3.3)
rtop supply mid 10k
rbottom mid 0 10k
vstep drive 0 pwl(0 0 20u 0 20.001u {level})
rfilter drive out 1k
cfilter out 0 {tau / 1e3:.6e}
.control
tran 10n 100u 0 10n
linearize
let vout = v(out)
let vocm = {common_mode}
let vdd = v(supply)
let vin = v(pins)
write {name}.raw vout vocm vdd vin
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
    assert result.figures["settle_us"] == pytest.approx(20.0 + 3.0 * math.log(100), abs=0.02)
    assert "startup_fast: settled at 29.2" in result.stdout
    assert result.figures["pin_offset_mv"] == pytest.approx(50.0)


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
