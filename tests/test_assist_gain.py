from pathlib import Path

import pytest

from meas import assist_gain
from meas.sweep import Run

CASES = Path(__file__).parent / "cases"
CORE = Path(__file__).parent.parent / "benches" / "core.sp"


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_assist_cut_in_data_slices_only():
    text = assist_gain.disable_assist((CASES / "wa_core_two_slices.spice").read_text(), slices=2)
    assert ".subckt wa_core_noassist " in text
    # Nd's gate driver: the PMOS always on, the release pair and the keeper always off
    for name in ("X1", "X2", "X3", "X7", "X8", "X9"):
        assert device(text, name)[2] == "VSS"
    assert device(text, "X4")[2] == "ndg0"
    assert device(text, "X5")[1:3] == ["xslice0_nb", "VDD"]
    assert device(text, "X6")[1:3] == ["VDD", "xslice0_nb"]
    assert device(text, "X11")[1:3] == ["xslice1_nb", "VDD"]
    # the replica slice keeps its release and its plate, so the timing is unchanged
    assert device(text, "X12")[2] == "ws0"
    assert device(text, "X13")[1:3] == ["xreplica_nb", "plate"]
    assert "Cw1 ndg0 ws0" in text


def test_missing_slice_fails():
    # the netlist holds two slices, so asking for three must fail
    with pytest.raises(assist_gain.GainError):
        assist_gain.disable_assist((CASES / "wa_core_two_slices.spice").read_text(), slices=3)


def test_truncated_netlist_fails():
    text = (CASES / "wa_core_two_slices.spice").read_text().replace(".ends\n", "")
    with pytest.raises(assist_gain.GainError):
        assist_gain.disable_assist(text, slices=2)


def test_bench_deck_offsets_the_accessed_cell(tmp_path):
    core = CORE.read_text()
    deck = assist_gain.bench_deck(core)
    assert "xc0u0 blu0 blbu0 wl vdd 0 offsetcell" in deck
    assert deck.count(".subckt offsetcell") == 1
    assert "wa_core_noassist" not in deck
    netlist = tmp_path / "noassist.spice"
    cut = assist_gain.bench_deck(core, netlist)
    assert str(netlist.resolve()) in cut
    assert cut.count("+ wa_core_noassist\n") == 1
    assert "+ wa_core\n" not in cut


def test_bench_deck_without_accessed_cell_fails():
    with pytest.raises(assist_gain.GainError):
        assist_gain.bench_deck(CORE.read_text().replace(assist_gain.ACCESSED, "* gone"))


def run(flip, wl=2.0, q_end=0.0, vdd=1.4):
    return Run(Path("x"), "snfp_cold", {"vdd": vdd, "dvt": 0.1}, None,
               {"flip_ns": [flip], "wl_ns": [wl], "q_end_mv": [q_end]}, None)


def test_write_counts_only_before_the_wordline_falls():
    assert assist_gain.written(run(1.2)) == pytest.approx(1.2)
    assert assist_gain.written(run(2.3)) is None
    assert assist_gain.written(run(-3.0)) is None
    assert assist_gain.written(run(1.2, q_end=1300.0)) is None


def test_missing_figure_fails():
    broken = Run(Path("x"), "snfp_cold", {"vdd": 1.4}, None, {"flip_ns": [1.0]}, None)
    with pytest.raises(assist_gain.GainError):
        assist_gain.written(broken)


def test_boundary_in_both_orders():
    results = {0.0: 1.0, 0.05: 1.2, 0.1: 1.5, 0.15: None, 0.2: None}
    assert assist_gain.boundary(results) == (0.1, 0.15)
    assert assist_gain.boundary(dict(reversed(list(results.items())))) == (0.1, 0.15)
    # a pass beyond the first failure does not count
    assert assist_gain.boundary({0.0: 1.0, 0.05: None, 0.1: 1.4}) == (0.0, 0.05)
    assert assist_gain.boundary({0.0: None}) == (None, 0.0)
