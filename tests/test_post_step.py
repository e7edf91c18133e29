# ---------------------------------------------------------------------------
# test_post_step.py  step post and the hd3 tone read from the deck
# ---------------------------------------------------------------------------

import shutil

import pytest

from test_post import CASES, GARBLED, assert_failed, hd3_deck

MIN_STEP = ("--min-step", "1.9")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def step_deck(first="rising", rising=10e6, falling=10e6, swing=2.0, edges=2,
              start=2e-6, width=5e-6):
    # vin steps by 0.2 V over 2 ns, and vout ramps at the given slew (V/s)
    # from the input's midpoint crossing over the whole swing
    levels = (0.0, 0.2) if first == "rising" else (0.2, 0.0)
    outputs = (-0.5, -0.5 + swing) if first == "rising" else (-0.5 + swing, -0.5)
    inputs = [(0.0, levels[0])]
    ramps = [(0.0, outputs[0])]
    for number in range(edges):
        moment = start + number * width
        before, after = (levels[number % 2], levels[(number + 1) % 2])
        inputs += [(moment, before), (moment + 2e-9, after)]

        low, high = (outputs[number % 2], outputs[(number + 1) % 2])
        slew = rising if after > before else falling
        ramps += [(moment + 1e-9, low), (moment + 1e-9 + abs(swing) / slew, high)]

    def pwl(points):
        return " ".join(f"{time:.9e} {value:.6f}" for time, value in points)

    return f"""step bench stand-in
vpin in 0 pwl({pwl(inputs)})
vamp out 0 pwl({pwl(ramps)})
.control
tran 1n 12u 0 1n
linearize
let vout = v(out)
let vin = v(in)
write step.raw vout vin
.endc
.end
"""


def tone_deck(*values):
    title, rest = hd3_deck().split("\n", 1)
    lines = "".join(f".param fsig = {value}\n" for value in values)
    return f"{title}\n{lines}{rest}"


# ---------------------------------------------------------------------------
# Slew rate and settling
# ---------------------------------------------------------------------------

# A 2 V ramp at 10 V/us takes 200 ns and is inside 1 % after 198 ns.
def test_step_known_slew(simulate, post):
    simulate(step_deck())
    result = post("step", *MIN_STEP)
    assert result.returncode == 0, result.stderr
    assert result.figures["slew_vus"] == pytest.approx(10.0, rel=0.01)
    assert result.figures["settle_ns"] == pytest.approx(198.0, abs=1.0)
    assert "rising edge at 2.001 us: -0.5000 V to 1.5000 V" in result.stdout
    assert "falling edge at 7.001 us: 1.5000 V to -0.5000 V" in result.stdout


@pytest.mark.parametrize("first", ["rising", "falling"])
@pytest.mark.parametrize("rising, falling", [(10e6, 5e6), (5e6, 10e6)])
def test_step_slower_edge_wins(simulate, post, first, rising, falling):
    simulate(step_deck(first=first, rising=rising, falling=falling))
    result = post("step", *MIN_STEP)
    assert result.returncode == 0, result.stderr
    assert result.figures["slew_vus"] == pytest.approx(5.0, rel=0.01)
    assert result.figures["settle_ns"] == pytest.approx(396.0, abs=1.0)
    assert "10.000 V/us" in result.stdout
    assert "5.000 V/us" in result.stdout


# ---------------------------------------------------------------------------
# Edges that fail
# ---------------------------------------------------------------------------

# The slow ramp steps 1.46 V by the falling edge and is still moving there.
@pytest.mark.parametrize("options, min_step, words", [
    ({"swing": 0.0}, "1.9", ("rising edge", "0.0000 V", "less than 1.9 V")),
    ({"swing": 1.0}, "1.9", ("rising edge", "1.0000 V", "less than 1.9 V")),
    ({"swing": -2.0}, "1.9", ("rising edge", "against the input")),
    ({"rising": 0.3e6}, "1.0", ("rising edge", "outside its band at the end")),
    ({"edges": 1}, "1.9", ("no falling edge",)),
    ({"edges": 0}, "1.9", ("vin never steps",)),
])
def test_step_bad_edge_fails(simulate, post, options, min_step, words):
    simulate(step_deck(**options))
    assert_failed(post("step", "--min-step", min_step), *words)


def test_step_missing_file_fails(post):
    assert_failed(post("step", *MIN_STEP), "step.raw", "missing")


@pytest.mark.parametrize("case", GARBLED)
def test_step_garbled_file_fails(post, tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "step.raw")
    assert_failed(post("step", *MIN_STEP), "step.raw")


def test_step_needs_min_step(simulate, post):
    simulate(step_deck())
    result = post("step")
    assert result.returncode == 2
    assert "--min-step" in result.stderr


# ---------------------------------------------------------------------------
# hd3 tone from the run's deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [("200k",), ("0.2Meg",), ("100k", "200k")])
def test_hd3_tone_from_deck(simulate, post, values):
    simulate(tone_deck(*values), name="run.sp")
    result = post("hd3", "--frequency-param", "fsig")
    assert result.returncode == 0, result.stderr
    assert result.figures["hd3_dbc"] == pytest.approx(-66.0, abs=0.1)
    assert "tone 200000 Hz from .param fsig in run.sp" in result.stdout


@pytest.mark.parametrize("values, name, words", [
    (("200k", "100k"), "run.sp", ("swing",)),
    ((), "run.sp", ("sets no .param fsig",)),
    (("{2*100k}",), "run.sp", ("not a plain SPICE number",)),
    (("200k",), "deck.sp", ("run.sp is missing",)),
])
def test_hd3_tone_from_deck_fails(simulate, post, values, name, words):
    simulate(tone_deck(*values), name=name)
    assert_failed(post("hd3", "--frequency-param", "fsig"), *words)


def test_hd3_one_tone_option_only(simulate, post):
    simulate(tone_deck("200k"), name="run.sp")
    result = post("hd3", "--frequency", "200e3", "--frequency-param", "fsig")
    assert result.returncode == 2
    assert "not allowed with" in result.stderr
