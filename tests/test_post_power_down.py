# ---------------------------------------------------------------------------
# test_post_power_down.py  wake and power-down figures from stand-in records
# ---------------------------------------------------------------------------

import math

import pytest

from test_post import assert_failed


def wake_deck(name, tau=0.5e-6, on=5e-6, edge=10e-9, ready=None, level=0.5,
              settled=True, pins=50e-3):
    # The output settles with tau once en has risen, and its common mode sits
    # at vdd/2. The deck states ready as the end of the en edge unless told.
    ready = on + edge if ready is None else ready
    stop = "30u" if settled else f"{on + 0.5e-6:.6e}"
    return f"""wake bench stand-in
vpins pins 0 {pins}
vsupply supply 0 3.3
rtop supply mid 10k
rbottom mid 0 10k
ven en 0 pwl(0 0 {on} 0 {on + edge} 3.3)
vstep drive 0 pwl(0 0 {on + edge} 0 {on + edge + 1e-9} {level})
rfilter drive out 1k
cfilter out 0 {tau / 1e3:.6e}
.control
tran 10n {stop} 0 10n
linearize
let vout = v(out)
let vocm = v(mid)
let vdd = v(supply)
let vin = v(pins)
let en = v(en)
let ready = 0 * vout + {ready}
write {name}.raw vout vocm vdd vin en ready
.endc
.end
"""


def power_down_deck(off=5e-9, sleep=2e-6, tau=0.2e-6, edge=10e-9, rises=False):
    # The supply current steps from 3 mA to off when en falls, with tau.
    en = (f"pwl(0 3.3 {sleep} 3.3 {sleep + edge} 0 {sleep + 5e-6} 0 {sleep + 5e-6 + edge} 3.3)"
          if rises else f"pwl(0 3.3 {sleep} 3.3 {sleep + edge} 0)")
    return f"""power-down bench stand-in
ven en 0 {en}
vsupply supply 0 3.3
vcurrent drive 0 pwl(0 3m {sleep} 3m {sleep + edge} {off})
rfilter drive current 1k
cfilter current 0 {tau / 1e3:.6e}
.control
tran 10n 30u 0 10n
linearize
let isupply = v(current)
let ireference = 0 * isupply + 10u
let vdd = v(supply)
let en = v(en)
let sleep = 0 * en + {sleep}
write power_down.raw isupply ireference vdd en sleep
.endc
.end
"""


POWER_DOWN = ("--edge", "10e-9", "--window", "2e-6", "--level", "1e-6")


# ---------------------------------------------------------------------------
# wake
# ---------------------------------------------------------------------------

def test_wake_worst_and_each(simulate, post):
    simulate(wake_deck("wake_short", tau=0.5e-6), name="a.sp")
    simulate(wake_deck("wake_long", tau=1e-6, on=2e-6), name="b.sp")
    result = post("wake", "--band", "5e-3", "--expect", "0.5")
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_us"] == pytest.approx(1.0 * math.log(100), abs=0.02)
    assert result.figures["wake_short_us"] == pytest.approx(0.5 * math.log(100), abs=0.02)
    assert result.figures["wake_long_us"] == pytest.approx(1.0 * math.log(100), abs=0.02)


def test_wake_ready_before_en_fails(simulate, post):
    simulate(wake_deck("wake_early", ready=4e-6))
    assert_failed(post("wake", "--band", "5e-3", "--expect", "0.5"),
                  "wake_early.raw", "en reach their final values")


def test_wake_still_moving_at_the_end_fails(simulate, post):
    simulate(wake_deck("wake_cut", tau=2e-6, settled=False))
    assert_failed(post("wake", "--band", "5e-3", "--expect", "0.5"), "wake_cut.raw")


def test_wake_wrong_final_output_fails(simulate, post):
    simulate(wake_deck("wake_stuck", level=0.0))
    assert_failed(post("wake", "--band", "5e-3", "--expect", "0.5"),
                  "wake_stuck.raw", "vout")


# ---------------------------------------------------------------------------
# power_down
# ---------------------------------------------------------------------------

def test_power_down_current_and_fall(simulate, post):
    simulate(power_down_deck())
    result = post("power_down", *POWER_DOWN)
    assert result.returncode == 0, result.stderr
    assert result.figures["pd_current_ua"] == pytest.approx(0.005, abs=1e-4)
    assert result.figures["reference_ua"] == pytest.approx(10.0)
    assert result.figures["on_current_ma"] == pytest.approx(3.0, rel=1e-3)
    # 3 mA falls to 1 uA after tau ln(3000)
    assert result.figures["pd_fall_us"] == pytest.approx(0.2 * math.log(3000), abs=0.03)


def test_power_down_current_that_stays_gives_no_fall(simulate, post):
    simulate(power_down_deck(off=30e-6))
    result = post("power_down", *POWER_DOWN)
    assert result.returncode == 0, result.stderr
    assert result.figures["pd_current_ua"] == pytest.approx(30.0, rel=1e-3)
    assert "pd_fall_us" not in result.figures
    assert "no fall time" in result.stdout


def test_power_down_en_that_rises_again_fails(simulate, post):
    simulate(power_down_deck(rises=True))
    assert_failed(post("power_down", *POWER_DOWN), "en does not fall once")
