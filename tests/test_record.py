import pytest

from meas import record


def test_summary_of_figures():
    figures = record.summarise("t_access_ns = 1.5\nnoise\nt_access_ns = 2.5\nerrors = 0\n")
    assert figures == {"t_access_ns": [1.5, 2.5], "errors": [0.0]}
    text = record.table(figures, "title", "source")
    assert "| t_access_ns | 2 | 1.5 | 2.5 |" in text


def test_no_figures_fails():
    with pytest.raises(ValueError):
        record.summarise("nothing here\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        record.summarise("errors = zero\n")


def test_missing_file_fails(tmp_path):
    assert record.main(["record", str(tmp_path / "none.log"), str(tmp_path / "out.md"), "t", "s"]) == 1
