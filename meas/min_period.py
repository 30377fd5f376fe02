"""Shortest clock period with no rw error, by bisection over tck on copies of the rw deck."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import sweep

TRIAL_BENCH = "rw_trial"


def bisect(passes, low, high, steps):
    """Shortest passing and longest failing period seen after a fixed number of midpoint trials.

    The search assumes that a period passes whenever a shorter one does."""
    shortest_pass, longest_fail = None, None
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            shortest_pass, high = middle, middle
        else:
            longest_fail, low = middle, middle
    return shortest_pass, longest_fail


def trial_config(folder, deck_text, period_ns, post):
    """A copy of the rw deck with its own tck, and a configuration that adds it as a bench."""
    text = sweep.one_line(sweep.TCK, f".param tck={period_ns:.4f}n", deck_text, "'.param tck='")
    return sweep.deck_copy(folder, text, TRIAL_BENCH, post, "trial.toml")


class Condition:
    def __init__(self, text):
        corner, vdd, lowrange, low, high = text.split(":")
        self.corner, self.vdd, self.lowrange = corner, float(vdd), int(lowrange)
        self.low, self.high = float(low), float(high)
        self.name = f"{corner}_{vdd}V_lowrange{lowrange}"
        self.trials = []
        self.log = ""

    def where(self):
        return f"{self.corner}, {self.vdd:.2f} V, lowrange={self.lowrange}"


def run_trial(condition, period_ns, work, deck_text, post, jobs):
    folder = work / condition.name / f"tck_{period_ns * 1000:.0f}ps"
    config = trial_config(folder, deck_text, period_ns, post)
    log = folder / "signoff.log"
    log.write_text("")
    text = sweep.simulate(config, [TRIAL_BENCH], [condition.corner], folder / "out", samples=0, jobs=jobs, log=log,
                          at=[("vdd", [condition.vdd]), ("lowrange", [condition.lowrange])])
    condition.log += text
    runs = sweep.collect(folder / "out", TRIAL_BENCH, [condition.corner], text, has_post=True)
    if len(runs) != 1:
        raise sweep.SweepError(f"{folder}: {len(runs)} run folders, not 1")
    run = runs[0]
    errors = run.figures.get("errors")
    access = run.figures.get("t_access_ns")
    problem = run.problem or (None if errors else "no errors figure")
    passed = problem is None and errors[0] == 0
    condition.trials.append((period_ns, errors[0] if errors else None, max(access) if access else None,
                             passed, problem))
    return passed


def search(condition, steps, work, deck_text, post, jobs):
    condition.result = bisect(lambda period: run_trial(condition, period, work, deck_text, post, jobs),
                              condition.low, condition.high, steps)
    return condition


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conditions", required=True, help="CORNER:VDD:LOWRANGE:LOW_NS:HIGH_NS, spaces between")
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)

    config, bench, deck_text = sweep.rw_bench()
    conditions = [Condition(text) for text in args.conditions.split()]
    work, record = Path(args.work), Path(args.record)
    record.mkdir(parents=True, exist_ok=True)

    # Each condition's bisection runs one simulation at a time, so the conditions share the cores.
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(search, condition, args.steps, work, deck_text, bench["post"], 1)
                   for condition in conditions]
        failures = []
        for future in futures:
            try:
                future.result()
            except sweep.SweepError as error:
                failures.append(str(error))

    (record / "min-period.log").write_text("".join(condition.log for condition in conditions))
    results, trials = [], []
    for condition in conditions:
        shortest, longest_fail = getattr(condition, "result", (None, None))
        span = (condition.high - condition.low) / 2 ** args.steps
        results.append([condition.where(), f"{condition.low:g} to {condition.high:g}", len(condition.trials),
                        f"{shortest:.3f}" if shortest else "none passed", sweep.number(longest_fail),
                        f"{span:.3f}"])
        for period, errors, access, passed, problem in condition.trials:
            trials.append([condition.where(), f"{period:.3f}", "" if errors is None else f"{errors:g}",
                           sweep.number(access), "pass" if passed else "fail", problem or ""])

    text = ["# Shortest clock period of the rw bench", "",
            f"{sweep.source(config)}, bench `rw` with its `tck` changed on a copy of the deck, from `make min-period` "
            f"(signoff output in `min-period.log`). Each condition is bisected over {args.steps} trials. "
            "A trial passes with 0 errors, and a trial that gave no figure counts as failed. "
            "The access time is the slowest read of the trial.", "",
            sweep.table(["condition", "searched (ns)", "trials", "shortest pass (ns)", "longest fail (ns)",
                         "resolution (ns)"], results), "",
            "## Trials", "",
            sweep.table(["condition", "tck (ns)", "errors", "t_access (ns)", "result", "problem"], trials)]
    if failures:
        text += ["", "Searches stopped early: " + "; ".join(failures), ""]
    (record / "min-period.md").write_text("\n".join(text))
    for row in results:
        print("min-period: " + ", ".join(str(cell) for cell in row))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
