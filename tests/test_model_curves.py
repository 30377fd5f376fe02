from pathlib import Path

import pytest

from meas import model_curves, sweep
from meas.model_fit import FitError

CASES = Path(__file__).parent / "cases"


def test_coefficients_read_back():
    text = "coefficient c_load_ff: 185.817\nfit 1.40 V lowrange=1: core -232.86\ncoefficient v_knee: 1.71239\n"
    assert model_curves.coefficients(text) == {"c_load_ff": 185.817, "v_knee": 1.71239}


@pytest.mark.parametrize("text", ["", "boost_err_mv = 2.5\n", "coefficient v_knee: nan-ish\n"])
def test_missing_or_garbled_coefficients_fail(text):
    with pytest.raises(FitError):
        model_curves.coefficients(text)


def test_transistor_access_is_the_worst_read():
    values = sweep.read_values(CASES / "values_datasheet.csv")
    assert model_curves.transistor_access(values, "ss_cold") == [(1.62, pytest.approx(1.90)), (1.40, pytest.approx(2.80))]
    assert model_curves.transistor_access(values, "no_such_corner") == []
