from pathlib import Path

import pytest

from meas import sweep
from meas.access_step import step_copy
from meas.min_period import bisect, trial_config

CASES = Path(__file__).parent / "cases"


def test_values_of_a_row_at_each_point():
    values = sweep.read_values(CASES / "values_core.csv")
    assert len(values) == 5
    assert sweep.values_at(values, "core_boost_low", "tt", 1.40, 1) == [-231.19, -231.75]
    assert sweep.values_at(values, "core_boost_low", "ss_cold", 1.98, 0) == [-48.2]
    assert sweep.values_at(values, "core_boost_low", "ss_cold", 1.98, 1) == []
    assert sweep.values_at(values, "core_boost_low", "ff_hot", 1.40, 1) == []


@pytest.mark.parametrize("name", ["values_truncated.csv", "values_garbled.csv"])
def test_broken_values_fail(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_values(CASES / name)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncore_boost_low,-231.19\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_values(path)


def test_bisection_finds_a_known_period():
    tried = []

    def passes(period):
        tried.append(period)
        return period >= 3.3

    shortest, longest_fail = bisect(passes, 2.0, 8.0, 5)
    assert len(tried) == 5
    assert longest_fail < 3.3 <= shortest
    assert shortest - longest_fail == pytest.approx(6.0 / 2 ** 5)


def test_bisection_with_no_pass():
    assert bisect(lambda period: False, 4.0, 12.0, 3) == (None, 11.0)


def test_run_folder_names():
    corners = ["ss", "ss_cold", "tt"]
    assert sweep.parse_folder("ss_cold_lowrange_1.0_vdd_1.4_sample_3", corners) == \
        ("ss_cold", {"lowrange": 1.0, "vdd": 1.4}, 3)
    assert sweep.parse_folder("tt_vdd_1.98", corners) == ("tt", {"vdd": 1.98}, None)
    with pytest.raises(sweep.SweepError):
        sweep.parse_folder("ff_hot_vdd_1.98", corners)


def test_voided_runs_from_the_log():
    log = ("core tt lowrange=0.0 vdd=1.98: the measure t_flip2 found nothing; "
           "see build/x/spec/core/tt_lowrange_0.0_vdd_1.98/run.log\n"
           "row core_boost_low, not measured: 1 of 1 runs gave no value: at tt lowrange=0.0 vdd=1.98, other; "
           "see build/x/spec/core/tt_lowrange_0.0_vdd_1.98/run.log\n"
           "core tt lowrange=1.0 vdd=1.4: boost_mv=-231.75..-231.19\n")
    assert sweep.voided_runs(log) == {("core", "tt_lowrange_0.0_vdd_1.98"): "the measure t_flip2 found nothing"}


def test_figures_skip_words_and_nan():
    text = "t_edge = 3.1e-09\nboost_mv = -231.19\nboost_mv = -231.75\nnote = pending\nsplit_mv = nan\n"
    assert sweep.read_figures(text) == {"t_edge": [3.1e-09], "boost_mv": [-231.19, -231.75]}


def test_trial_deck_gets_its_own_period(tmp_path):
    config = trial_config(tmp_path, "* rw\n.param tck={8n+4n*lowrange}\n.param t0=2n\n", 3.25, "python3 -m meas.rw")
    assert ".param tck=3.2500n\n" in (tmp_path / "rw.sp").read_text()
    assert 'post = "python3 -m meas.rw"' in config.read_text()
    with pytest.raises(sweep.SweepError):
        trial_config(tmp_path, "* rw\n.param t0=2n\n", 3.25, "python3 -m meas.rw")


def test_step_copy_changes_only_the_largest_step(tmp_path):
    deck = "* rw\n.param t0=2n\n.tran 10p {tstop} 0 100p uic\n.save v(clk)\n"
    config = step_copy(tmp_path, deck, 20, "python3 -m meas.rw")
    assert (tmp_path / "rw.sp").read_text() == deck.replace("0 100p uic", "0 20p uic")
    assert 'name = "rw_step"' in config.read_text()
    with pytest.raises(sweep.SweepError):
        step_copy(tmp_path, "* rw\n.tran 10p {tstop}\n", 20, "python3 -m meas.rw")


def test_source_follows_the_core_layout():
    drawn = {"cell": [{"name": "prech"}, {"name": "wa_core", "layout": "build/gds/wa_core.gds"}]}
    plain = {"cell": [{"name": "wa_core"}]}
    assert sweep.source(drawn).startswith("Extracted")
    assert sweep.source(plain) == "Schematic"


def test_source_without_the_core_fails():
    with pytest.raises(sweep.SweepError):
        sweep.source({"cell": [{"name": "prech"}]})
