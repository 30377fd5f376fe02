"""Fills the datasheet's tables of sign-off figures from a signoff run's values.csv.

The tables sit between `<!-- generated: NAME -->` and `<!-- end generated: NAME -->` in
doc/datasheet.md; everything else in the datasheet is written by hand.
"""
import argparse
import re
import sys
from pathlib import Path

from meas import sweep

CORNERS = ["tt", "ss_cold", "ff_hot", "snfp_cold", "fnsp_hot"]
BLOCK = re.compile(r"(<!-- generated: (\w+) -->\n).*?(<!-- end generated: \2 -->)", re.DOTALL)


class DatasheetError(Exception):
    pass


def at(values, row, corner, vdd, lowrange=None):
    found = sweep.values_at(values, row, corner, vdd, lowrange)
    if not found:
        raise DatasheetError(f"no {row} figure at {corner}, {vdd} V")
    return found


def access_table(values):
    rows = []
    for corner in CORNERS:
        nominal = max(at(values, "read_access_nom", corner, 1.62))
        low = max(at(values, "read_access_low", corner, 1.40, 1))
        rows.append([corner, f"{nominal:.2f}", f"{low:.2f}"])
    return sweep.table(["corner", "1.62 V, RANGE = 0 (ns)", "1.40 V, RANGE = 1 (ns)"], rows)


def boost_table(values):
    rows = []
    for corner in CORNERS:
        low = at(values, "boost_low", corner, 1.40, 1)
        high = at(values, "boost_high", corner, 1.98)
        rows.append([corner, f"{max(low):.0f} to {min(low):.0f}", f"{max(high):.0f} to {min(high):.0f}",
                     f"{1.98 + abs(min(high)) / 1000:.2f}"])
    return sweep.table(["corner", "1.40 V, RANGE = 1 (mV)", "1.98 V, RANGE = 0 (mV)",
                        "gate stress at 1.98 V (V)"], rows)


def power_table(values):
    entries = [
        ("write, 16 bits flipped", "write_energy", "tt", 1.80, "pJ", "{:.1f}"),
        ("read, 16 bits", "read_energy", "tt", 1.80, "pJ", "{:.1f}"),
        ("idle cycle, clock running", "idle_current", "tt", 1.80, "uA", "{:.1f}"),
        ("cell leakage, per bit", "cell_leakage", "ff_hot", 1.62, "nA", "{:.2f}"),
    ]
    rows = []
    for label, row, corner, vdd, unit, form in entries:
        value = max(at(values, row, corner, vdd))
        rows.append([label, f"{corner}, {vdd:.2f} V", form.format(value), unit])
    return sweep.table(["figure", "condition", "value", "unit"], rows)


def flow_table(values):
    entries = [
        ("DRC and routing violations", "flow_violations", "", "{:.0f}"),
        ("derate, early and late", "flow_derate", "%", "{:.0f}"),
        ("worst setup slack, slow", "flow_setup_slow", "ns", "{:.3f}"),
        ("worst hold slack, slow", "flow_hold_slow", "ns", "{:.3f}"),
        ("worst setup slack, fast", "flow_setup_fast", "ns", "{:.3f}"),
        ("worst hold slack, fast", "flow_hold_fast", "ns", "{:.3f}"),
    ]
    rows = []
    for label, row, unit, form in entries:
        found = [entry["value"] for entry in values if entry["row"] == row]
        if len(found) != 1:
            raise DatasheetError(f"{len(found)} {row} figures, not 1")
        rows.append([label, form.format(found[0]), unit])
    return sweep.table(["figure", "value", "unit"], rows)


def model_table(values):
    rows = []
    for corner in CORNERS:
        found = [entry["value"] for entry in values
                 if entry["row"] == "model_boost" and entry["where"].split()[0] == corner]
        if len(found) != 1:
            raise DatasheetError(f"{len(found)} model_boost figures at {corner}, not 1")
        rows.append([corner, f"{found[0]:.1f}"])
    return sweep.table(["corner", "largest boost error at the judged points (mV)"], rows)


TABLES = {"access": access_table, "boost": boost_table, "power": power_table, "flow": flow_table,
          "model": model_table}


def fill(text, values):
    names = [match.group(2) for match in BLOCK.finditer(text)]
    if sorted(names) != sorted(TABLES):
        raise DatasheetError(f"the datasheet's generated blocks are {names}, not {sorted(TABLES)}")
    return BLOCK.sub(lambda match: match.group(1) + TABLES[match.group(2)](values) + match.group(3), text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a whole signoff run of signoff/sram16x16.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        values = sweep.read_values(args.values)
        path = Path(args.datasheet)
        path.write_text(fill(path.read_text(), values))
    except (OSError, sweep.SweepError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
