"""Tests of the nominal-range boost order and step."""

import math
import pathlib

import pytest

from meas import core_order
from meas.wavefile import WaveError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def sweep(*values):
    return dict(zip(core_order.SUPPLIES, values))


def test_order_signs():
    # 1.80 V is 5 mV deeper than 1.62 V, 1.98 V is 30 mV shallower than 1.80 V
    steps = core_order.order({1.62: -150.0, 1.80: -155.0, 1.98: -125.0})
    assert steps["deepening_180_mv"] == pytest.approx(5.0)
    assert steps["deepening_198_mv"] == pytest.approx(-30.0)


def test_order_swapped():
    steps = core_order.order({1.62: -155.0, 1.80: -150.0, 1.98: -180.0})
    assert steps["deepening_180_mv"] == pytest.approx(-5.0)
    assert steps["deepening_198_mv"] == pytest.approx(30.0)


def test_order_ignores_the_points_between():
    steps = core_order.order(sweep(-150.0, -20.0, -20.0, -140.0, -20.0, -20.0, -100.0))
    assert steps["deepening_180_mv"] == pytest.approx(-10.0)
    assert steps["deepening_198_mv"] == pytest.approx(-40.0)


def test_max_step_graded():
    # 20 mV a step, then one of 35 mV
    assert core_order.max_step(sweep(-140.0, -120.0, -100.0, -80.0, -60.0, -40.0, -5.0)) == pytest.approx(35.0)


def test_max_step_first_and_last():
    # the largest step first, then last, and one that deepens
    assert core_order.max_step(sweep(-150.0, -30.0, -25.0, -20.0, -18.0, -16.0, -15.0)) == pytest.approx(120.0)
    assert core_order.max_step(sweep(-15.0, -16.0, -18.0, -20.0, -25.0, -30.0, -150.0)) == pytest.approx(120.0)
    assert core_order.max_step(sweep(-100.0, -101.0, -140.0, -141.0, -142.0, -143.0, -144.0)) == pytest.approx(39.0)


def test_max_step_step_not_span():
    # a staircase: the span is 120 mV but no step exceeds 20 mV
    assert core_order.max_step(sweep(-140.0, -120.0, -100.0, -80.0, -60.0, -40.0, -20.0)) == pytest.approx(20.0)


def test_missing_point_fails():
    depths = sweep(-140.0, -120.0, -100.0, -80.0, -60.0, -40.0, -20.0)
    del depths[1.74]
    with pytest.raises(ValueError):
        core_order.max_step(depths)
    with pytest.raises(ValueError):
        core_order.order({1.62: -150.0, 1.98: -20.0})


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        core_order.max_step(sweep(-140.0, -120.0, math.nan, -80.0, -60.0, -40.0, -20.0))


def test_deepest_of_the_columns(monkeypatch):
    monkeypatch.setattr(core_order, "END", 10e-9)
    monkeypatch.setattr(core_order, "STOP", 10e-9)
    assert core_order.deepest_mv(CASES / "boost_two_dips.txt") == pytest.approx(-215.0, abs=1.0)


def test_truncated_file_fails():
    with pytest.raises(WaveError):
        core_order.deepest_mv(CASES / "boost_truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        core_order.deepest_mv(CASES / "boost_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(WaveError):
        core_order.deepest_mv(CASES / "no_such_file.txt")


def test_no_run_without_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert core_order.main() != 0
