import numpy as np
import pytest

from conftest import CASES
from meas import wflip
from test_wavefile import write_waves

TIME = np.linspace(0, 10e-9, 5001)
VDD = 1.4


def wordline(rise=2e-9, fall=6e-9):
    return VDD * ((TIME >= rise) & (TIME < fall)).astype(float)


def cell(flip):
    """Storage nodes of a cell that flips from q = VDD to q = 0 at flip (None: never)."""
    if flip is None:
        return VDD * np.ones_like(TIME), np.zeros_like(TIME)
    share = np.clip((TIME - flip + 100e-12) / 200e-12, 0, 1)
    return VDD * (1 - share), VDD * share


def cells(flips):
    return {f"xc{k}": cell(flip) for k, flip in enumerate(flips)}


def test_known_margin():
    flips = [3e-9] * 15 + [4e-9]
    left = wflip.left_percent(TIME, wordline(), cells(flips), VDD / 2)
    assert left == pytest.approx(50.0, abs=0.2)


def test_slowest_picked_in_both_orders():
    early_first = [3e-9, 5e-9] + [2.5e-9] * 14
    late_first = [5e-9, 3e-9] + [2.5e-9] * 14
    for flips in (early_first, late_first):
        assert wflip.left_percent(TIME, wordline(), cells(flips), VDD / 2) == pytest.approx(25.0, abs=0.2)


def test_cell_that_never_flips():
    flips = [3e-9] * 15 + [None]
    assert wflip.left_percent(TIME, wordline(), cells(flips), VDD / 2) == -100.0


def test_flip_after_wordline_is_negative():
    flips = [7e-9] + [3e-9] * 15
    assert wflip.left_percent(TIME, wordline(), cells(flips), VDD / 2) == pytest.approx(-25.0, abs=0.2)


def run_main(tmp_path, monkeypatch, capsys, waves):
    write_waves(tmp_path / "wmargin.txt", TIME, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = wflip.main()
    return status, capsys.readouterr().out


def test_main_prints_margin(tmp_path, monkeypatch, capsys):
    waves = {"xm.wl0": wordline()}
    for k, flip in enumerate([3e-9] * 15 + [4e-9]):
        q, qb = cell(flip)
        waves[f"xm.xarr.xlo.xr0.xc{k}.q"] = q
        waves[f"xm.xarr.xlo.xr0.xc{k}.qb"] = qb
    status, out = run_main(tmp_path, monkeypatch, capsys, waves)
    assert status == 0
    assert float(out.split("=")[1]) == pytest.approx(50.0, abs=0.2)


def test_main_fails_on_missing_cells(tmp_path, monkeypatch, capsys):
    q, qb = cell(3e-9)
    status, _ = run_main(tmp_path, monkeypatch, capsys, {"xm.wl0": wordline(), "xm.xc0.q": q, "xm.xc0.qb": qb})
    assert status == 1


@pytest.mark.parametrize("name", ["wave_truncated.txt", "wave_garbled.txt"])
def test_main_fails_on_damaged_file(tmp_path, monkeypatch, name):
    (tmp_path / "wmargin.txt").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wflip.main() == 1
