"""Core bench boost against VDD at every corner, as a table and a plot for runs/."""
import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import sweep  # noqa: E402

BENCH = "core"
WINDOWS = [("core_boost_low", 1.40, 1), ("boost_high", 1.98, 0)]


def column_extremes(run):
    columns = {name[len("boost_mv_"):]: values[0] for name, values in run.figures.items()
               if name.startswith("boost_mv_") and name not in ("boost_mv_deepest", "boost_mv_shallowest")}
    if not columns:
        return "", ""
    return min(columns, key=columns.get), max(columns, key=columns.get)


def window_for(config, vdd, lowrange):
    for row, supply, low in WINDOWS:
        if math.isclose(vdd, supply) and lowrange == low:
            return sweep.row_bound(config, row, vdd, lowrange)
    return None


def worst(config, deepest, shallowest, lowrange):
    """The extreme nearest to the range's bound, or past it."""
    if lowrange == 0:
        return deepest
    bound = sweep.row_bound(config, WINDOWS[0][0])
    return deepest if deepest - bound.low < bound.high - shallowest else shallowest


def summarise(config, points, runs):
    rows, curves, failed = [], {}, 0
    for corner, vdd, lowrange in points:
        run = sweep.find_run(runs, corner, vdd, lowrange)
        bound = window_for(config, vdd, lowrange)
        problem = "not run" if run is None else run.problem
        found = run.figures.get("boost_mv") if run else None
        if problem is None and not found:
            problem = "no boost_mv figure"
        if problem:
            failed += 1
            rows.append([corner, f"{vdd:.2f}", lowrange, "", "", "", "", "", f"failed: {problem}"])
            continue
        deepest, shallowest = min(found), max(found)
        deep_column, shallow_column = column_extremes(run)
        verdict = ""
        if bound is not None:
            verdict = "inside " if bound.holds(deepest) and bound.holds(shallowest) else "outside "
            verdict += bound.text()
        rows.append([corner, f"{vdd:.2f}", lowrange, f"{worst(config, deepest, shallowest, lowrange):.2f}",
                     f"{deepest:.2f}", deep_column, f"{shallowest:.2f}", shallow_column,
                     verdict])
        curves.setdefault((corner, lowrange), []).append((vdd, deepest, shallowest))
    return rows, curves, failed


def plot(config, curves, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {}
    for (corner, lowrange), points in sorted(curves.items(), key=lambda item: (item[0][0], item[0][1])):
        points.sort()
        supply = [point[0] for point in points]
        label = None if corner in colours else corner
        line, = axes.plot(supply, [point[1] for point in points], marker=".", label=label,
                          color=colours.get(corner))
        colours[corner] = line.get_color()
        axes.fill_between(supply, [point[1] for point in points], [point[2] for point in points],
                          color=colours[corner], alpha=0.2, linewidth=0)

    low = sweep.row_bound(config, "core_boost_low", 1.40, 1)
    high = sweep.row_bound(config, "boost_high", 1.98, 0)
    axes.plot([1.40, 1.40], [low.low, low.high], color="black", linewidth=4, alpha=0.5)
    axes.plot([1.98, 1.98], [high.low, 0], color="black", linewidth=4, alpha=0.5)
    axes.annotate("window", (1.40, low.high), textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.annotate("window", (1.98, high.low), textcoords="offset points", xytext=(-40, -12), fontsize=8)
    axes.axvline(1.60, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("boost (mV), deepest column, band to shallowest")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def range_text(low, nominal):
    parts = []
    for level, text in (("high (lowrange = 1)", low), ("low (lowrange = 0)", nominal)):
        supplies = sweep.volts(text)
        if supplies:
            parts.append(f"RANGE is {level} from {min(supplies):.2f} to {max(supplies):.2f} V.")
    return " ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--low", required=True, help="VDD points of the low range, RANGE high")
    parser.add_argument("--nominal", required=True, help="VDD points of the nominal range, RANGE low")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--name", default="boost-sweep", help="name of the record and its make target")
    args = parser.parse_args(argv)

    config = sweep.load_config()
    corners = args.corners.replace(",", " ").split()
    work, record, log = sweep.folders(args, args.name)

    runs, points = [], []
    for lowrange, supplies in ((1, sweep.volts(args.low)), (0, sweep.volts(args.nominal))):
        if not supplies:
            continue
        out = work / f"lowrange{lowrange}"
        text = ""
        try:
            text = sweep.simulate(sweep.CONFIG, [BENCH], corners, out, samples=0, jobs=args.jobs, log=log,
                                  at=[("vdd", supplies), ("lowrange", [lowrange])])
        except sweep.SweepError as error:
            print(f"boost-sweep: {error}", file=sys.stderr)
        runs += sweep.collect(out, BENCH, corners, text, has_post=True)
        points += [(corner, vdd, lowrange) for corner in corners for vdd in supplies]

    rows, curves, failed = summarise(config, sorted(points, key=lambda p: (corners.index(p[0]), p[1])), runs)
    header = ["corner", "VDD (V)", "lowrange", "worst (mV)", "deepest (mV)", "column", "shallowest (mV)",
              "column", "window"]
    text = ["# Core bench boost against VDD", "",
            f"{sweep.source(config)}, bench `{BENCH}`, every written bitline of the boosted write, from `make {args.name}` "
            f"(signoff output in `{args.name}.log`). {range_text(args.low, args.nominal)} "
            "The worst figure is the extreme nearest to the range's bound, which is -300 to -150 mV in the low range "
            "and -100 mV in the nominal range. The window is judged only where a row sets it.", "",
            sweep.table(header, rows)]
    if failed:
        text += ["", f"{failed} of {len(rows)} points gave no figure.", ""]
    (record / f"{args.name}.md").write_text("\n".join(text))
    if curves:
        plot(config, curves, record / f"{args.name}.png")
    print(f"{args.name}: {len(rows)} points, {failed} failed; table in {record / (args.name + '.md')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
