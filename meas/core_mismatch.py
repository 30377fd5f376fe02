"""Boost of every mismatch sample of the core bench at both supply edges, as a table for runs/."""
import argparse
import sys

from meas import sweep

POINTS = [(1.40, 1, "core_boost_low"), (1.98, 0, "boost_high")]


def sample_row(run, bound):
    boosts = run.figures.get("boost_mv", []) if run.problem is None else []
    if not boosts:
        return None, [run.corner, f"{run.vdd():.2f}", run.sample or "none", "", "", "",
                      f"failed: {run.problem or 'no boost_mv figure'}"]
    outside = sum(not bound.holds(value) for value in boosts)
    return boosts, [run.corner, f"{run.vdd():.2f}", run.sample or "none", f"{min(boosts):.2f}",
                    f"{max(boosts):.2f}", f"{outside} of {len(boosts)}", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)

    config = sweep.load_config()
    corners = args.corners.replace(",", " ").split()
    work, record, log = sweep.folders(args, "core-mismatch")

    summary, samples, failed = [], [], 0
    for vdd, lowrange, row in POINTS:
        bound = sweep.row_bound(config, row, vdd, lowrange)
        out = work / f"vdd{vdd:.2f}"
        text = ""
        try:
            text = sweep.simulate(sweep.CONFIG, [args.bench], corners, out, samples=args.samples, jobs=args.jobs,
                                  log=log, at=[("vdd", [vdd]), ("lowrange", [lowrange])])
        except sweep.SweepError as error:
            print(f"core-mismatch: {error}", file=sys.stderr)
        runs = sweep.collect(out, args.bench, corners, text, has_post=True)
        for corner in corners:
            drawn = [sweep.find_run(runs, corner, vdd, lowrange, sample) for sample in range(1, args.samples + 1)]
            everything = [sweep.find_run(runs, corner, vdd, lowrange)] + drawn
            values, outside_samples, measured, missing = [], 0, 0, 0
            for sample, run in zip([None] + list(range(1, args.samples + 1)), everything):
                if run is None:
                    samples.append([corner, f"{vdd:.2f}", sample or "none", "", "", "", "failed: not run"])
                    missing += 1
                    continue
                boosts, line = sample_row(run, bound)
                samples.append(line)
                if boosts is None:
                    missing += 1
                elif sample is not None:
                    measured += 1
                    values += boosts
                    outside_samples += any(not bound.holds(value) for value in boosts)
            failed += missing
            summary.append([corner, f"{vdd:.2f}", lowrange, bound.text(), sum(run is not None for run in drawn),
                            sweep.number(min(values) if values else None),
                            sweep.number(max(values) if values else None),
                            f"{outside_samples} of {measured}", sum(not bound.holds(value) for value in values),
                            missing or ""])

    text = ["# Core bench boost under mismatch", "",
            f"{sweep.source(config)}, bench `{args.bench}`, {args.samples} fixed-seed mismatch samples at each corner and supply, "
            f"from `make core-mismatch` (signoff output in `core-mismatch.log`). Lowest and highest are taken over "
            "the samples and every written bitline. A sample is outside when any of its bitlines is, and the run "
            "without mismatch is listed as sample none but left out of the counts.", "",
            sweep.table(["corner", "VDD (V)", "lowrange", "window", "samples", "lowest (mV)", "highest (mV)",
                         "samples outside, of measured", "bitline values outside", "runs failed"], summary), "",
            "## Every sample", "",
            sweep.table(["corner", "VDD (V)", "sample", "deepest (mV)", "shallowest (mV)", "bitlines outside",
                         "problem"], samples)]
    (record / "core-mismatch.md").write_text("\n".join(text))
    for line in summary:
        print("core-mismatch: " + ", ".join(str(cell) for cell in line))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
