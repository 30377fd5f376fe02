"""Read access time of the rw bench against the largest time step of its transient.

The whole-macro benches run with a largest step of 100 ps to keep CI inside its time. Each point
here runs a copy of the rw deck with its own largest step, so the access time that the sign-off
step gives can be set beside the one that a finer step converges to. The product's deck is not
changed; the copies live under the work folder.
"""
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import sweep

TRAN = re.compile(r"^\.tran 10p \{tstop\} 0 (\S+) uic$", re.MULTILINE)
BENCH = "rw_step"


class Point:
    def __init__(self, text):
        corner, vdd, lowrange, step = text.split(":")
        self.corner, self.vdd, self.lowrange, self.step_ps = corner, float(vdd), int(lowrange), float(step)
        self.name = f"{corner}_{vdd}V_lowrange{lowrange}_step{step}ps"
        self.access = self.errors = self.problem = None
        self.log = ""
        self.seconds = None

    def where(self):
        return f"{self.corner}, {self.vdd:.2f} V, lowrange={self.lowrange}"


def step_copy(folder, deck_text, step_ps, post):
    """A copy of the rw deck with its own largest step, and a configuration that adds it as a bench."""
    text = sweep.one_line(TRAN, f".tran 10p {{tstop}} 0 {step_ps:g}p uic", deck_text, "'.tran 10p {tstop} 0 STEP uic'")
    return sweep.deck_copy(folder, text, BENCH, post, "step.toml")


def run_point(point, work, deck_text, post):
    folder = work / point.name
    config = step_copy(folder, deck_text, point.step_ps, post)
    log = folder / "signoff.log"
    log.write_text("")
    begun = time.monotonic()
    text = sweep.simulate(config, [BENCH], [point.corner], folder / "out", samples=0, jobs=1, log=log,
                          at=[("vdd", [point.vdd]), ("lowrange", [point.lowrange])])
    point.seconds = time.monotonic() - begun
    point.log = text
    runs = sweep.collect(folder / "out", BENCH, [point.corner], text, has_post=True)
    if len(runs) != 1:
        point.problem = f"{len(runs)} run folders, not 1"
        return point
    run = runs[0]
    access = run.figures.get("t_access_ns")
    errors = run.figures.get("errors")
    point.problem = run.problem or (None if access and errors else "no t_access_ns or errors figure")
    point.access = max(access) if access else None
    point.errors = errors[0] if errors else None
    return point


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", required=True, help="CORNER:VDD:LOWRANGE:STEP_PS, spaces between")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)

    config, bench, deck_text = sweep.rw_bench()
    found = TRAN.findall(deck_text)
    if len(found) != 1:
        raise sweep.SweepError("the rw deck's .tran line is not the expected one")
    signoff_step = found[0]
    points = [Point(text) for text in args.points.split()]
    work, record = Path(args.work), Path(args.record)
    work.mkdir(parents=True, exist_ok=True)
    record.mkdir(parents=True, exist_ok=True)

    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_point, point, work, deck_text, bench["post"]) for point in points]
        for point, future in zip(points, futures):
            try:
                future.result()
            except sweep.SweepError as error:
                point.problem = str(error)
            if point.problem:
                failures.append(f"{point.name}: {point.problem}")

    (record / "access-step.log").write_text("".join(point.log for point in points))
    finest = {}
    for point in points:
        key = (point.corner, point.vdd, point.lowrange)
        if point.access is not None and (key not in finest or point.step_ps < finest[key].step_ps):
            finest[key] = point
    rows = []
    corners = list(dict.fromkeys(point.corner for point in points))
    for point in sorted(points, key=lambda p: (corners.index(p.corner), -p.vdd, -p.step_ps)):
        best = finest.get((point.corner, point.vdd, point.lowrange))
        late = "" if point.access is None or best is None else f"{point.access - best.access:+.3f}"
        rows.append([point.where(), f"{point.step_ps:g}", sweep.number(point.access),
                     "" if point.errors is None else f"{point.errors:g}", late,
                     "" if point.seconds is None else f"{point.seconds:.0f}", point.problem or ""])
    text = ["# Access time against the largest time step", "",
            f"{sweep.source(config)}, bench `rw` on copies of its deck that change only the largest step of "
            f"`.tran` (the sign-off deck uses {signoff_step}), from `make access-step` (signoff output in "
            "`access-step.log`). The access time is the slowest read of the run, CLK to Q at half the "
            "supply. 'Against the finest' is the difference from the finest step run at the same "
            "condition. The wall time is that of the point's signoff sim call, one ngspice run on one core "
            "with other points running beside it.", "",
            sweep.table(["condition", "largest step (ps)", "t_access (ns)", "errors", "against the finest (ns)",
                         "wall time (s)", "problem"], rows)]
    if failures:
        text += ["", "Points without a figure: " + "; ".join(failures), ""]
    (record / "access-step.md").write_text("\n".join(text))
    for row in rows:
        print("access-step: " + ", ".join(str(cell) for cell in row))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
