"""Tests of the nominal-range boost order."""

import pathlib

import pytest

from meas import core_order
from meas.wavefile import WaveError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_order_signs():
    # 1.80 V is 5 mV deeper than 1.62 V, 1.98 V is 30 mV shallower than 1.80 V
    steps = core_order.order({1.62: -150.0, 1.80: -155.0, 1.98: -125.0})
    assert steps["deepening_180_mv"] == pytest.approx(5.0)
    assert steps["deepening_198_mv"] == pytest.approx(-30.0)


def test_order_swapped():
    steps = core_order.order({1.62: -155.0, 1.80: -150.0, 1.98: -180.0})
    assert steps["deepening_180_mv"] == pytest.approx(-5.0)
    assert steps["deepening_198_mv"] == pytest.approx(30.0)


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
