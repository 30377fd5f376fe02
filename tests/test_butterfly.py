import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(*paths, env=None):
    result = subprocess.run(
        [sys.executable, "-m", "meas.butterfly", *map(str, paths)],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# Piecewise-linear curves on a 1 V supply. The true side falls from 1 V at 0.2 V to 0 at 0.6 V,
# the complement side from 1 V at 0.45 V to 0 at 0.55 V. By hand the largest squares are
# 19/70 V in the q-high lobe and 29/70 V in the q-low lobe.
Q_HIGH_MV = 1000 * 19 / 70
Q_LOW_MV = 1000 * 29 / 70


def test_known_lobes():
    code, figures = run(CASES / "butterfly_true.txt", CASES / "butterfly_comp.txt")
    assert code == 0
    assert figures["rsnm_q1_mv"] == pytest.approx(Q_HIGH_MV, abs=0.5)
    assert figures["rsnm_q0_mv"] == pytest.approx(Q_LOW_MV, abs=0.5)
    assert figures["rsnm_mv"] == pytest.approx(Q_HIGH_MV, abs=0.5)


def test_swapped_curves_swap_the_lobes():
    code, figures = run(CASES / "butterfly_comp.txt", CASES / "butterfly_true.txt")
    assert code == 0
    assert figures["rsnm_q1_mv"] == pytest.approx(Q_LOW_MV, abs=0.5)
    assert figures["rsnm_q0_mv"] == pytest.approx(Q_HIGH_MV, abs=0.5)
    assert figures["rsnm_mv"] == pytest.approx(Q_HIGH_MV, abs=0.5)


def test_symmetric_cell():
    code, figures = run(CASES / "butterfly_true.txt", CASES / "butterfly_true.txt")
    assert code == 0
    assert figures["rsnm_q1_mv"] == pytest.approx(figures["rsnm_q0_mv"], abs=0.1)


def test_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "butterfly_true.txt", tmp_path / "curve_true.txt")
    shutil.copy(CASES / "butterfly_comp.txt", tmp_path / "curve_comp.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures = run(env=env)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(Q_HIGH_MV, abs=0.5)


@pytest.mark.parametrize("bad", ["butterfly_truncated.txt", "butterfly_garbled.txt", "butterfly_cutline.txt", "missing.txt"])
@pytest.mark.parametrize("side", [0, 1])
def test_bad_file_fails(bad, side):
    paths = [CASES / "butterfly_true.txt", CASES / "butterfly_comp.txt"]
    paths[side] = CASES / bad
    code, figures = run(*paths)
    assert code != 0
    assert "rsnm_mv" not in figures
