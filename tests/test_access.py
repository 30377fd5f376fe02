import numpy as np
import pytest

from meas.access import MissingEdge, access_time

TIME = np.linspace(0, 10e-9, 10001)


def ramp(start, rising, vdd=1.8, edge=100e-12):
    share = np.clip((TIME - start) / edge, 0, 1)
    return vdd * share if rising else vdd * (1 - share)


def test_known_rising_delay():
    delay = access_time(TIME, ramp(3.0e-9, True), 1.0e-9, 8e-9, 0.9, rising=True)
    assert delay == pytest.approx(2.05e-9, abs=2e-12)


def test_known_falling_delay():
    delay = access_time(TIME, ramp(2.5e-9, False), 1.0e-9, 8e-9, 0.9, rising=False)
    assert delay == pytest.approx(1.55e-9, abs=2e-12)


def test_swapped_edge_is_not_taken():
    with pytest.raises(MissingEdge):
        access_time(TIME, ramp(3.0e-9, False), 1.0e-9, 8e-9, 0.9, rising=True)


def test_missing_toggle_fails():
    with pytest.raises(MissingEdge):
        access_time(TIME, np.zeros_like(TIME), 1.0e-9, 8e-9, 0.9, rising=True)


def test_edge_before_clock_or_after_window_is_ignored():
    early = ramp(0.5e-9, True)
    with pytest.raises(MissingEdge):
        access_time(TIME, early, 1.0e-9, 8e-9, 0.9, rising=True)
    late = ramp(9.0e-9, True)
    with pytest.raises(MissingEdge):
        access_time(TIME, late, 1.0e-9, 8e-9, 0.9, rising=True)
