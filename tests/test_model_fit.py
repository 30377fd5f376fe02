"""Tests of the real-number model's calibration."""

import math
import pathlib

import numpy as np
import pytest

from meas import model_fit
from meas.wavefile import WaveError

CASES = pathlib.Path(__file__).resolve().parent / "cases"

KNOWN = {"c_plate_ff": 14.58, "c_platel_ff": 18.36, "c_load_ff": 190.0, "v_pre_low_mv": 24.0,
         "v_pre_nom_mv": 32.0, "g_res_mv": 8.3, "v_tp": 0.81, "n_ut": 0.0362, "k_stack": 6600.0,
         "v_on": 1.39, "f_floor": 0.02, "t_rel_ns": 0.05, "t_lead_ns": 0.45, "lag_low_ns": -0.45,
         "t_fall_ns": 0.21}
TEMP = 27.0
CBOOST = {"c_plate_ff": KNOWN["c_plate_ff"], "c_platel_ff": KNOWN["c_platel_ff"]}


def synthetic(points, coefficients=KNOWN):
    """Core, read-column and control figures made by the model's own equations."""
    core = []
    for vdd, low in points:
        lag = float(model_fit.release_lag(np.array(vdd), np.array(low, dtype=bool), coefficients))
        wbias = vdd if low else vdd - float(model_fit.source_gate(np.array([vdd]), coefficients)[0])
        level = float(model_fit.boost(np.array(vdd), np.array(low, dtype=bool), coefficients))
        point = {"vdd": vdd, "low": low, "boost_mv": np.array([level - 0.5, level + 0.5]),
                 "plate_fall_ns": coefficients["t_fall_ns"] * model_fit.EDGE_SHARE,
                 "wl_pulse_ns": 1.6 / (vdd - 0.85), "t_flip_ns": 0.19 / (vdd - 0.75), "wbias_v": wbias}
        if lag < 0.3:
            point["release_lag_ns"] = lag
        core.append(point)
    read = [{"vdd": vdd, "low": low, "t_wl_sae_ns": 0.36 / (vdd - 0.55) ** model_fit.ALPHA,
             "t_sae_q_ns": 3 * 0.03 / (vdd - 0.45), "t_clk_wl_ns": 0.8 / (vdd - 1.02)}
            for vdd, low in model_fit.ACCESS_POINTS]
    return core, read


@pytest.fixture(scope="module")
def fitted():
    # a third of the Wbias law's starting points, by count, keeps the shared fit short
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model_fit, "BIAS_STARTS", model_fit.BIAS_STARTS[::3])
        core, read = synthetic(model_fit.FIT_POINTS)
        return model_fit.calibrate(core, read, CBOOST, TEMP)


def test_fit_recovers_known_model(fitted):
    assert fitted["c_load_ff"] == pytest.approx(190.0, rel=0.02)
    assert fitted["t_fall_ns"] == pytest.approx(0.21, rel=1e-6)
    assert fitted["tau_cell"] == pytest.approx(0.36, rel=0.01)
    assert fitted["v_t_flip"] == pytest.approx(0.75, abs=0.01)
    assert fitted["v_pre_low_mv"] == pytest.approx(24.0, abs=0.5)
    assert fitted["g_res_mv"] == pytest.approx(8.3, abs=0.1)
    assert fitted["n_ut"] == pytest.approx(model_fit.SLOPE_FACTOR * model_fit.BOLTZMANN_V * 300.15)


def test_wbias_law_recovered(fitted):
    # Three fit points sit above the step, as many as the law has unknowns, so the threshold and
    # the stack law are not unique; the node voltage they give is what must come back.
    vdd = np.array([vdd for vdd, low in model_fit.FIT_POINTS if not low])
    assert model_fit.source_gate(vdd, fitted) == pytest.approx(model_fit.source_gate(vdd, KNOWN), abs=0.002)
    # at the judged supplies where the diode still conducts, the node follows from the fit points;
    # in the pull-up's tail the release is far behind the plate either way
    vdd = np.array([vdd for vdd, low in model_fit.JUDGED_POINTS if not low])
    known = model_fit.source_gate(vdd, KNOWN)
    conducting = known > KNOWN["v_tp"]
    assert np.count_nonzero(conducting) >= 1
    assert model_fit.source_gate(vdd, fitted)[conducting] == pytest.approx(known[conducting], abs=0.01)


def test_step_placed_between_fit_points(fitted):
    judged, _ = synthetic(model_fit.JUDGED_POINTS)
    for point in judged:
        level = model_fit.boost(np.array(point["vdd"]), np.array(point["low"], dtype=bool), fitted)
        assert float(level) == pytest.approx(float(np.mean(point["boost_mv"])), abs=5.0)


def test_control_delay_recovered(fitted):
    assert fitted["tau_ctrl"] == pytest.approx(0.8, rel=0.01)
    assert fitted["v_t_ctrl"] == pytest.approx(1.02, abs=0.005)


def test_source_gate_balances_node():
    vdd = np.array([1.62, 1.70, 1.74, 1.98])
    v_sg = model_fit.source_gate(vdd, KNOWN)
    node = model_fit.node_current(v_sg, vdd, KNOWN["v_tp"], KNOWN["n_ut"])
    assert node == pytest.approx(model_fit.reference_left(vdd, KNOWN), rel=1e-6, abs=1e-6)
    assert np.all(np.diff(v_sg) < 0)
    # past the step the stack takes the whole reference and the pull-up holds WBIAS at VDD
    assert v_sg[-1] == pytest.approx(0.0, abs=1e-9)


def test_points_held_out():
    assert not set(model_fit.FIT_POINTS) & set(model_fit.JUDGED_POINTS)
    assert {low for _, low in model_fit.JUDGED_POINTS} == {0, 1}
    core, _ = synthetic(model_fit.FIT_POINTS + model_fit.JUDGED_POINTS)
    kept = model_fit.fit_part(core)
    assert [(p["vdd"], p["low"]) for p in kept] == list(model_fit.FIT_POINTS)


def test_judged_points_do_not_move_the_fit(monkeypatch):
    # one start of each multi-start fit keeps this test short; the fits see the same points
    monkeypatch.setattr(model_fit, "BIAS_STARTS", model_fit.BIAS_STARTS[-4:-3])
    monkeypatch.setattr(model_fit, "BOOST_STARTS", model_fit.BOOST_STARTS[:1])
    core, read = synthetic(model_fit.FIT_POINTS + model_fit.JUDGED_POINTS)
    first = model_fit.calibrate(model_fit.fit_part(core), read, CBOOST, TEMP)
    for point in core[len(model_fit.FIT_POINTS):]:
        point["boost_mv"] = point["boost_mv"] - 80.0
        point["wbias_v"] = point["wbias_v"] - 0.2
    second = model_fit.calibrate(model_fit.fit_part(core), read, CBOOST, TEMP)
    assert first == second


def test_ctrl_figures_parsed():
    text = "point = 0\nt_clk_wl_ns = 2.137\npoint = 1\nt_clk_wl_ns = 1.410\n"
    points = model_fit.parse_points(text, 2, model_fit.CTRL_FIGURES)
    assert [point["t_clk_wl_ns"] for point in points] == [2.137, 1.410]


def test_ctrl_failed_measure_fails():
    # a failed meas leaves the echo empty
    text = "point = 0\nt_clk_wl_ns = 2.137\npoint = 1\nt_clk_wl_ns = \n"
    with pytest.raises(model_fit.FitError):
        model_fit.parse_points(text, 2, model_fit.CTRL_FIGURES)


def test_missing_ctrl_log_fails(tmp_path):
    with pytest.raises(OSError):
        model_fit.results(tmp_path)


def test_ctrl_deck_measures_second_cycle():
    deck = model_fit.ctrl_deck("header.spice", "cells.spice", model_fit.ACCESS_POINTS)
    assert deck.startswith("* ")
    assert deck.count("meas tran t_wl when v(wl0)=$&half rise=1 td=") == len(model_fit.ACCESS_POINTS)
    assert "td=14n" in deck and "td=10n" in deck
    for cell in ("ctrl", "inreg", "decoder", "wldriver", "bitcell"):
        assert f" {cell}\n" in deck


def test_no_temperature_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert model_fit.main() == 1


def test_parse_points():
    text = (CASES / "model_core_ok.txt").read_text()
    points = model_fit.parse_points(text, 2, model_fit.CORE_FIGURES)
    assert points[0]["release_lag_ns"] == pytest.approx(-0.378)
    assert "release_lag_ns" not in points[1]
    assert points[1]["wbias_v"] == pytest.approx(1.2105)


def test_missing_figure_fails():
    text = (CASES / "model_core_missing.txt").read_text()
    with pytest.raises(model_fit.FitError):
        model_fit.parse_points(text, 2, model_fit.CORE_FIGURES)


def test_garbled_figure_fails():
    text = (CASES / "model_core_garbled.txt").read_text()
    with pytest.raises(model_fit.FitError):
        model_fit.parse_points(text, 2, model_fit.CORE_FIGURES)


def test_missing_point_fails():
    text = (CASES / "model_core_ok.txt").read_text()
    with pytest.raises(model_fit.FitError):
        model_fit.parse_points(text, 3, model_fit.CORE_FIGURES)


def test_truncated_waveform_fails():
    with pytest.raises(WaveError):
        model_fit.written_boosts(CASES / "boost_truncated.txt")


def test_garbled_waveform_fails():
    with pytest.raises(WaveError):
        model_fit.written_boosts(CASES / "boost_garbled.txt")


def test_drawn_cboost():
    cboost = model_fit.drawn_cboost(CASES / "model_cboost.spice")
    assert cboost["c_plate_ff"] == pytest.approx(2.7 * 2.7 * 2.0)
    assert cboost["c_platel_ff"] == pytest.approx(2.7 * 3.4 * 2.0)


def test_no_cboost_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt wa_core A B\n.ends\n")
    with pytest.raises(model_fit.FitError):
        model_fit.drawn_cboost(netlist)
