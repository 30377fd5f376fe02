"""Tests of the bitline boost extractor."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(case, *options):
    result = subprocess.run([sys.executable, "-m", "meas.boost", str(CASES / case), *options],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def test_known_dips():
    # blu0 dips to -215 mV and blbu1 to -120 mV
    code, figures = run("boost_two_dips.txt", "--end", "10e-9")
    assert code == 0
    assert figures["boost_mv_blu0"] == [pytest.approx(-215.0, abs=1.0)]
    assert figures["boost_mv_blbu1"] == [pytest.approx(-120.0, abs=1.0)]
    assert sorted(figures["boost_mv"]) == [pytest.approx(-215.0, abs=1.0), pytest.approx(-120.0, abs=1.0)]


@pytest.mark.parametrize("case", ["boost_two_dips.txt", "boost_two_dips_swapped.txt"])
def test_worst_in_either_order(case):
    code, figures = run(case, "--end", "10e-9")
    assert code == 0
    assert figures["boost_mv_deepest"] == [pytest.approx(-215.0, abs=1.0)]
    assert figures["boost_mv_shallowest"] == [pytest.approx(-120.0, abs=1.0)]


def test_window_excludes_the_dip():
    # the window closes before either dip, so the lowest value is the discharged bitline near 0 V
    code, figures = run("boost_two_dips.txt", "--end", "10e-9", "--start", "3e-9", "--stop", "3.3e-9")
    assert code == 0
    assert all(abs(value) < 5.0 for value in figures["boost_mv"])


def test_figure_name():
    code, figures = run("boost_two_dips.txt", "--end", "10e-9", "--name", "boost_replica_mv")
    assert code == 0
    assert "boost_replica_mv" in figures and "boost_mv" not in figures


@pytest.mark.parametrize("case", ["boost_truncated.txt", "boost_garbled.txt", "boost_missing.txt"])
def test_bad_file_fails(case):
    code, figures = run(case, "--end", "10e-9")
    assert code != 0
    assert figures == {}


def test_short_run_fails():
    # whole lines, but the run stops at 6 ns of 10 ns
    code, figures = run("boost_short.txt", "--end", "10e-9")
    assert code != 0
    assert figures == {}
