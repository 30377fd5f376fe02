"""Access time and boost against VDD from the real-number model, with each corner's fitted coefficients.

The coefficients are read from the model bench's output (command.log under SIGNOFF_OUT/spec/model/CORNER)
of a signoff run; the transistor access times of the same run, from its values.csv, are drawn beside.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import sweep  # noqa: E402
from meas.model_fit import FitError, run_model  # noqa: E402

COEFFICIENT = re.compile(r"^coefficient (\w+): (\S+)$")
LOW = [round(1.30 + 0.02 * step, 2) for step in range(16)]
NOMINAL = [round(1.62 + 0.02 * step, 2) for step in range(19)]
TABLE_SUPPLIES = [(1.30, 1), (1.40, 1), (1.50, 1), (1.60, 1), (1.62, 0), (1.80, 0), (1.98, 0)]


def coefficients(log_text):
    found = {}
    for line in log_text.splitlines():
        match = COEFFICIENT.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"coefficient {match.group(1)} is {match.group(2)!r}") from None
    if not found:
        raise FitError("no coefficients in the model bench's log")
    return found


def transistor_access(values, corner):
    """Worst rw access at 1.62 V and at 1.40 V in the low range, where the run has them."""
    points = []
    for row, vdd, low in (("read_access_nom", 1.62, 0), ("read_access_low", 1.40, 1)):
        found = sweep.values_at(values, row, corner, vdd, low if low else None)
        if found:
            points.append((vdd, max(found)))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run's output folder, e.g. build/signoff/sram16x16")
    parser.add_argument("--source", required=True, help="which run this is, for the record")
    parser.add_argument("--corners", default="tt ss_cold ff_hot snfp_cold fnsp_hot")
    parser.add_argument("--work", default="build/sweep-work/model-curves")
    parser.add_argument("--record", default="build/sweep-work")
    args = parser.parse_args(argv)
    corners = args.corners.split()
    run = Path(args.run)
    work, record = Path(args.work), Path(args.record)
    work.mkdir(parents=True, exist_ok=True)
    record.mkdir(parents=True, exist_ok=True)
    points = [(vdd, 1) for vdd in LOW] + [(vdd, 0) for vdd in NOMINAL]
    curves, measured = {}, {}
    try:
        values = sweep.read_values(run / "spec" / "values.csv")
        for corner in corners:
            log = run / "spec" / "model" / corner / "command.log"
            folder = work / corner
            folder.mkdir(exist_ok=True)
            curves[corner] = run_model(folder, coefficients(log.read_text()), points)
            measured[corner] = transistor_access(values, corner)
            if len(measured[corner]) != 2:
                raise FitError(f"the run has no rw access times at {corner}")
    except (FitError, sweep.SweepError, OSError) as error:
        print(f"model-curves: {error}", file=sys.stderr)
        return 1

    rows = []
    for corner in corners:
        by_point = {(point["vdd"], point["low"]): point for point in curves[corner]}
        for vdd, low in TABLE_SUPPLIES:
            point = by_point[min(by_point, key=lambda key: abs(key[0] - vdd) + 10 * abs(key[1] - low))]
            rows.append([corner, f"{vdd:.2f}", low, f"{point['t_access_ns']:.3f}", f"{point['boost_mv']:.1f}",
                         point["write_ok"]])
    text = ["# The real-number model against VDD", "",
            f"Model, `model/sram16x16_rnm.sv` with the coefficients that the `model` bench fitted at each corner in "
            f"{args.source}, from `make model-curves`. RANGE is high (lowrange = 1) from 1.30 to 1.60 V and low "
            "from 1.62 V. The plot draws the same run's transistor access times (`rw`, extracted write-assist "
            "core, the rest schematic) as points.", "",
            sweep.table(["corner", "VDD (V)", "lowrange", "access (ns)", "boost (mV)", "write succeeds"], rows)]
    (record / "model-curves.md").write_text("\n".join(text))
    plot(curves, measured, record / "access-vdd.png")
    return 0


def plot(curves, measured, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, points in curves.items():
        line = None
        for low in (1, 0):
            part = [point for point in points if point["low"] == low]
            line, = axes.plot([point["vdd"] for point in part], [point["t_access_ns"] for point in part],
                              color=None if line is None else line.get_color(),
                              label=corner if low == 1 else None)
        axes.plot([vdd for vdd, _ in measured[corner]], [t for _, t in measured[corner]], "o",
                  color=line.get_color())
    axes.axvline(1.61, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("Model (lines) and transistors with the extracted core (points)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
