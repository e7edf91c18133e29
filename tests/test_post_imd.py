# ---------------------------------------------------------------------------
# test_post_imd.py  two-tone intermodulation figures of the post
# ---------------------------------------------------------------------------

import math

import pytest

from test_post import assert_failed

TONES = ("950e3", "1.05e6")

# products are planted against the stronger tone and read against the weaker
WEAKER_DB = 20 * math.log10(1 / 0.98)


def imd_deck(tone=0.5, below_dbc=-70.0, above_dbc=-80.0, offset=0.05, stop="24u",
             name="imd.raw"):
    below = tone * 10 ** (below_dbc / 20)
    above = tone * 10 ** (above_dbc / 20)
    return f"""imd bench stand-in
vpin in 0 dc {offset} sin({offset} 0.05 950k)
vlow a 0 sin(0 {tone} 950k 0 0 10)
vhigh b a sin(0 {tone * 0.98} 1.05meg 0 0 40)
vbelow c b sin(0 {below:.9e} 850k 0 0 70)
vabove out c sin(0 {above:.9e} 1.15meg 0 0 20)
rload out 0 1k
.control
tran 1n {stop} 4u 1n
linearize
let vout = v(out)
let vin = v(in)
write {name} vout vin
.endc
.end
"""


# ---------------------------------------------------------------------------
# Known products, larger one on either side
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("below, above", [(-70.0, -80.0), (-80.0, -70.0)])
def test_worst_product(simulate, post, below, above):
    simulate(imd_deck(below_dbc=below, above_dbc=above))
    result = post("imd", "--tones", *TONES, "--min-vpp", "0.9")
    assert result.returncode == 0, result.stderr
    assert result.figures["imd3_dbc"] == pytest.approx(-70.0 + WEAKER_DB, abs=0.05)
    assert result.figures["tone_vpp"] == pytest.approx(0.98, rel=1e-3)
    assert result.figures["pin_offset_mv"] == pytest.approx(50.0, abs=0.01)


def test_tones_in_either_order(simulate, post):
    simulate(imd_deck())
    result = post("imd", "--tones", "1.05e6", "950e3", "--min-vpp", "0.9")
    assert result.returncode == 0, result.stderr
    assert result.figures["imd3_dbc"] == pytest.approx(-70.0 + WEAKER_DB, abs=0.05)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_weak_tone_fails(simulate, post):
    simulate(imd_deck(tone=0.4))
    assert_failed(post("imd", "--tones", *TONES, "--min-vpp", "0.9"), "weaker tone", "0.7840")


def test_record_not_coherent_fails(simulate, post):
    simulate(imd_deck(stop="22u"))
    assert_failed(post("imd", "--tones", *TONES, "--min-vpp", "0.9"), "periods", "50000")


def test_missing_record_fails(simulate, post):
    simulate(imd_deck(name="other.raw"))
    assert_failed(post("imd", "--tones", *TONES, "--min-vpp", "0.9"), "imd.raw")


def test_garbled_record_fails(simulate, post, tmp_path):
    simulate(imd_deck())
    raw = tmp_path / "imd.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 3])
    assert_failed(post("imd", "--tones", *TONES, "--min-vpp", "0.9"), "imd.raw")


@pytest.mark.parametrize("tones", [("950e3", "950e3"), ("950000.5", "1.05e6"),
                                   ("950e3", "3e6")])
def test_bad_tones_fail(simulate, post, tones):
    simulate(imd_deck())
    result = post("imd", "--tones", *tones, "--min-vpp", "0.9")
    assert result.returncode != 0
    assert not result.figures
