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
