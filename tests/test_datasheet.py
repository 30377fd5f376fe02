from pathlib import Path

import pytest

from meas import datasheet, sweep

CASES = Path(__file__).parent / "cases"
SHEET = """# Datasheet

<!-- generated: access -->
stale line
<!-- end generated: access -->

Some text.

<!-- generated: boost -->
<!-- end generated: boost -->

<!-- generated: power -->
<!-- end generated: power -->

<!-- generated: flow -->
<!-- end generated: flow -->

<!-- generated: model -->
<!-- end generated: model -->
"""


def values():
    return sweep.read_values(CASES / "values_datasheet.csv")


def test_tables_take_the_worst_figure_in_both_orders():
    text = datasheet.fill(SHEET, values())
    assert "stale line" not in text and "Some text." in text
    # nominal worst listed first, low-range worst listed last
    assert "| tt | 1.80 | 2.70 |" in text
    assert "| fnsp_hot | 2.20 | 3.10 |" in text
    assert "| ss_cold | -220 to -260 | -16 to -18 | 2.00 |" in text
    assert "| write, 16 bits flipped | tt, 1.80 V | 17.0 | pJ |" in text
    assert "| cell leakage, per bit | ff_hot, 1.62 V | 0.25 | nA |" in text
    assert "| worst setup slack, slow | 0.766 | ns |" in text
    assert "| snfp_cold | 23.7 |" in text


def test_filling_twice_gives_the_same_sheet():
    once = datasheet.fill(SHEET, values())
    assert datasheet.fill(once, values()) == once


def test_missing_row_fails():
    short = [entry for entry in values() if entry["row"] != "read_energy"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(SHEET, short)


def test_missing_corner_fails():
    short = [entry for entry in values() if not entry["where"].startswith("snfp_cold")]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(SHEET, short)


def test_missing_block_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(SHEET.replace("<!-- generated: power -->\n<!-- end generated: power -->\n", ""), values())
