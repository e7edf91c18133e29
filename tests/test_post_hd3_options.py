# ---------------------------------------------------------------------------
# test_post_hd3_options.py  hd3 swing and offset options of the post
# ---------------------------------------------------------------------------

import pytest

from test_post import assert_failed, hd3_deck


# ---------------------------------------------------------------------------
# Defaults keep the sign-off checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, offset, passes, words", [
    (1.2,   0.050,  True,  ()),
    (0.99,  0.050,  False, ("swing", "1.98", "2.0 Vpp")),
    (1.2,   0.0494, False, ("pin offset", "49.5 mV to 50.5 mV")),
    (1.2,   0.0506, False, ("pin offset", "49.5 mV to 50.5 mV")),
    (1.2,   0.0,    False, ("pin offset",)),
])
def test_defaults(simulate, post, amplitude, offset, passes, words):
    simulate(hd3_deck(amplitude=amplitude, offset=offset))
    result = post("hd3", "--frequency", "200e3")
    if passes:
        assert result.returncode == 0, result.stderr
        assert result.figures["out_vpp"] == pytest.approx(2.4, abs=1e-3)
    else:
        assert_failed(result, *words)


# ---------------------------------------------------------------------------
# Least swing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, passes", [(0.11, True), (0.09, False)])
def test_min_vpp(simulate, post, amplitude, passes):
    simulate(hd3_deck(amplitude=amplitude, offset=0.05, hd3_dbc=-90.0))
    result = post("hd3", "--frequency", "200e3", "--min-vpp", "0.2")
    if passes:
        assert result.returncode == 0, result.stderr
        assert result.figures["out_vpp"] == pytest.approx(2 * amplitude, rel=1e-3)
        assert result.figures["hd3_dbc"] == pytest.approx(-90.0, abs=0.2)
    else:
        assert_failed(result, "swing", "0.1800", "0.2 Vpp")


def test_min_vpp_above_swing_fails(simulate, post):
    simulate(hd3_deck(amplitude=1.2, offset=0.05))
    assert_failed(post("hd3", "--frequency", "200e3", "--min-vpp", "3"),
                  "swing", "2.4000", "3.0 Vpp")


# ---------------------------------------------------------------------------
# Expected pin offset
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv, passes", [
    (-0.6, False), (-0.4, True), (0.0, True), (0.4, True), (0.6, False),
])
def test_offset_zero(simulate, post, offset_mv, passes):
    simulate(hd3_deck(amplitude=1.2, offset=offset_mv / 1e3))
    result = post("hd3", "--frequency", "200e3", "--offset-mv", "0")
    if passes:
        assert result.returncode == 0, result.stderr
        assert result.figures["pin_offset_mv"] == pytest.approx(offset_mv, abs=0.01)
    else:
        assert_failed(result, "pin offset", "-0.5 mV to 0.5 mV")


def test_offset_fifty_fails_at_zero(simulate, post):
    simulate(hd3_deck(amplitude=1.2, offset=0.05))
    assert_failed(post("hd3", "--frequency", "200e3", "--offset-mv", "0"),
                  "pin offset", "50.000 mV")


def test_both_options(simulate, post):
    simulate(hd3_deck(amplitude=0.5, offset=0.0, hd3_dbc=-70.0))
    result = post("hd3", "--frequency", "200e3", "--min-vpp", "0.9", "--offset-mv", "0")
    assert result.returncode == 0, result.stderr
    assert result.figures["out_vpp"] == pytest.approx(1.0, rel=1e-3)
    assert result.figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)


# ---------------------------------------------------------------------------
# Option values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("option, value", [
    ("--min-vpp", "0"),
    ("--min-vpp", "-1"),
    ("--min-vpp", "nan"),
    ("--offset-mv", "inf"),
    ("--offset-mv", "fifty"),
])
def test_bad_option_value(simulate, post, option, value):
    simulate(hd3_deck(amplitude=1.2, offset=0.05))
    result = post("hd3", "--frequency", "200e3", option, value)
    assert result.returncode == 2
    assert option in result.stderr
    assert not result.figures
