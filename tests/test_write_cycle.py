import pytest

from meas import sweep
from meas.write_cycle import traced_copy

DECK = """* rw
.tran 10p {tstop} 0 100p uic
.save v(clk) v(cen)
.control
run
linearize v(clk) v(cen)
wrdata rw.txt v(clk) v(cen)
.endc
"""


def test_traced_copy_adds_the_write_path_to_saves_and_waves(tmp_path):
    config = traced_copy(tmp_path, DECK, "python3 -m meas.rw")
    text = (tmp_path / "rw.sp").read_text()
    for line in text.splitlines():
        if line.startswith((".save", "linearize", "wrdata")):
            assert "v(xm.xwa.plate)" in line and "v(xm.wdone)" in line
            assert line.count("v(xm.we)") == 1
    assert 'name = "rw_write"' in config.read_text()


def test_traced_copy_needs_the_rw_deck_lines(tmp_path):
    with pytest.raises(sweep.SweepError):
        traced_copy(tmp_path, DECK.replace("wrdata rw.txt", "wrdata other.txt"), "python3 -m meas.rw")


def test_traced_copy_takes_its_own_period(tmp_path):
    traced_copy(tmp_path, ".param tck={8n+4n*lowrange}\n" + DECK, "python3 -m meas.rw", period_ns=10)
    assert ".param tck=10n\n" in (tmp_path / "rw.sp").read_text()
    with pytest.raises(sweep.SweepError):
        traced_copy(tmp_path, DECK, "python3 -m meas.rw", period_ns=10)


def test_traced_copy_keeps_a_net_the_deck_saves_once(tmp_path):
    deck = DECK.replace("v(clk) v(cen)", "v(clk) v(cen) v(xm.we)")
    traced_copy(tmp_path, deck, "python3 -m meas.rw")
    for line in (tmp_path / "rw.sp").read_text().splitlines():
        if line.startswith(".save"):
            assert line.count("v(xm.we)") == 1


def test_a_clock_edge_that_wiggles_at_half_swing_is_one_cycle():
    import numpy as np
    from meas.write_cycle import SEGMENTS, write_cycles

    vdd, period = 1.8, 8e-9
    time = np.arange(0, 3 * period + 2e-9, 5e-12)
    phase = (time - 2e-9) % period
    clock = np.where((time >= 2e-9) & (phase < period / 2), vdd, 0.0)
    # the first edge crosses half swing several times
    wiggle = (time > 2e-9) & (time < 2.02e-9)
    clock[wiggle] = np.where(np.arange(np.count_nonzero(wiggle)) % 2 == 0, 0.95, 0.85)
    waves = {"clk": clock, "cen": np.zeros_like(time), "wen": np.zeros_like(time)}
    # each write-path net toggles at the times its edges ask for, in every cycle
    toggles = {}
    for order, (_, net, direction, _) in enumerate(SEGMENTS[1:], start=1):
        toggles.setdefault(net, []).append((order * 0.25e-9, direction))
    for net, steps in toggles.items():
        start_level = vdd if steps[0][1] < 0 else 0.0
        wave = np.full_like(time, start_level)
        for cycle in range(3):
            begin = 2e-9 + cycle * period
            for offset, direction in steps:
                wave[time > begin + offset] = vdd if direction > 0 else 0.0
            wave[time > begin + 7.9e-9] = start_level
        waves[net] = wave
    starts = np.array([start for start, _, _ in write_cycles(time, waves, vdd)])
    assert len(starts) == 2
    assert np.all(np.diff(starts) > 1.0)
