"""Tests of the real-number model's calibration."""

import math
import pathlib

import numpy as np
import pytest

from meas import model_fit
from meas.wavefile import WaveError

CASES = pathlib.Path(__file__).resolve().parent / "cases"

KNOWN = {"c_plate_ff": 14.58, "c_platel_ff": 18.36, "c_load_ff": 190.0, "v_pre_low_mv": 24.0,
         "v_pre_nom_mv": 32.0, "g_res_mv": 8.3, "v_knee": 1.71, "v_slope": 0.05, "f_floor": 0.15,
         "t_rel_ns": 0.25, "t_lead_ns": 0.62, "lag_low_ns": -0.45, "t_fall_ns": 0.21, "v_tp": 0.7,
         "v_ov": 0.45}


def synthetic(points, coefficients=KNOWN):
    """Core and read-column figures made by the model's own equations."""
    core = []
    for vdd, low in points:
        lag = float(model_fit.release_lag(np.array(vdd), np.array(low, dtype=bool), coefficients))
        share = model_fit.share(vdd, coefficients["v_knee"], coefficients["v_slope"])
        wbias = vdd if low else vdd - (coefficients["v_tp"] + coefficients["v_ov"] * math.sqrt(share))
        level = float(model_fit.boost(np.array(vdd), np.array(low, dtype=bool), coefficients))
        point = {"vdd": vdd, "low": low, "boost_mv": np.array([level - 0.5, level + 0.5]),
                 "plate_fall_ns": coefficients["t_fall_ns"] * model_fit.EDGE_SHARE,
                 "wl_pulse_ns": 1.6 / (vdd - 0.85), "t_flip_ns": 0.19 / (vdd - 0.75), "wbias_v": wbias}
        if lag < 0.3:
            point["release_lag_ns"] = lag
        core.append(point)
    read = [{"vdd": vdd, "low": low, "t_wl_sae_ns": 0.36 / (vdd - 0.55) ** model_fit.ALPHA,
             "t_sae_q_ns": 3 * 0.03 / (vdd - 0.45)} for vdd, low in model_fit.ACCESS_POINTS]
    return core, read


def test_fit_recovers_known_model():
    core, read = synthetic(model_fit.FIT_POINTS)
    cboost = {"c_plate_ff": KNOWN["c_plate_ff"], "c_platel_ff": KNOWN["c_platel_ff"]}
    fitted = model_fit.calibrate(core, read, cboost)
    assert fitted["c_load_ff"] == pytest.approx(190.0, rel=0.02)
    assert fitted["t_fall_ns"] == pytest.approx(0.21, rel=1e-6)
    assert fitted["tau_cell"] == pytest.approx(0.36, rel=0.01)
    assert fitted["v_t_flip"] == pytest.approx(0.75, abs=0.01)
    assert fitted["v_pre_low_mv"] == pytest.approx(24.0, abs=0.5)
    assert fitted["g_res_mv"] == pytest.approx(8.3, abs=0.1)
    # The Wbias law is seen at only two supplies above its threshold, so the knee itself is loose
    # and a held-out point next to the step may land part-way down it.
    judged, _ = synthetic(model_fit.JUDGED_POINTS)
    for point in judged:
        level = model_fit.boost(np.array(point["vdd"]), np.array(point["low"], dtype=bool), fitted)
        assert float(level) == pytest.approx(float(np.mean(point["boost_mv"])), abs=10.0)


def test_points_held_out():
    assert not set(model_fit.FIT_POINTS) & set(model_fit.JUDGED_POINTS)
    assert {low for _, low in model_fit.JUDGED_POINTS} == {0, 1}
    core, _ = synthetic(model_fit.FIT_POINTS + model_fit.JUDGED_POINTS)
    kept = model_fit.fit_part(core)
    assert [(p["vdd"], p["low"]) for p in kept] == list(model_fit.FIT_POINTS)


def test_judged_points_do_not_move_the_fit():
    core, read = synthetic(model_fit.FIT_POINTS + model_fit.JUDGED_POINTS)
    cboost = {"c_plate_ff": KNOWN["c_plate_ff"], "c_platel_ff": KNOWN["c_platel_ff"]}
    first = model_fit.calibrate(model_fit.fit_part(core), read, cboost)
    for point in core[len(model_fit.FIT_POINTS):]:
        point["boost_mv"] = point["boost_mv"] - 80.0
    second = model_fit.calibrate(model_fit.fit_part(core), read, cboost)
    assert first == second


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
