"""Where a write cycle's time goes, on the drawn write-assist core and on its schematic.

A copy of the rw deck also saves the write path's nets: the controller's WE, the core's select,
the replica bitline, the fire latch, the plate command and plate, the re-clamp and WDONE, and the
controller's done. It runs once on the extracted core and once with --schematic, at one
condition, and each segment of the slowest write cycle (CLK to WDONE) is timed at half the supply.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from meas import sweep
from meas.rw import clock_rises
from meas.wavefile import WaveError, crossings, read

BENCH = "rw_write"
WAVES = "rw.txt"
# (label, net, direction, the edge it follows); each edge is the first one after that edge
SEGMENTS = (
    ("CLK rises", "clk", 1, None),
    ("WE rises", "xm.we", 1, 0),
    ("select (WEI) rises", "xm.xwa.wei", 1, 1),
    ("replica bitline RBLW falls", "xm.rblw", -1, 2),
    ("fire latch (FIRE) rises", "xm.xwa.fire", 1, 3),
    ("plate command (WS1) rises", "xm.xwa.ws1", 1, 4),
    ("PLATE falls", "xm.xwa.plate", -1, 5),
    ("re-clamp (REC) rises", "xm.xwa.rec", 1, 6),
    ("WDONE rises", "xm.wdone", 1, 7),
    ("WE falls", "xm.we", -1, 8),
    ("controller's done falls", "xm.xctrl.done", -1, 9),
    ("FIRE falls", "xm.xwa.fire", -1, 9),
    ("WS1 falls", "xm.xwa.ws1", -1, 11),
    ("PLATE rises", "xm.xwa.plate", 1, 12),
    ("REC falls", "xm.xwa.rec", -1, 13),
)
WDONE = 8
SAVE = re.compile(r"^\.save (.*)$", re.MULTILINE)
WORD = 16
WRDATA = re.compile(rf"^(linearize|wrdata {WAVES}) (.*)$", re.MULTILINE)


def traced_copy(folder, deck_text, post, period_ns=None):
    """A copy of the rw deck that also saves and writes the write path's nets, and its configuration."""
    if period_ns is not None:
        deck_text = sweep.one_line(sweep.TCK, f".param tck={period_ns:g}n", deck_text, "'.param tck='")
    saved = SAVE.search(deck_text)
    saved = saved.group(1).split() if saved else []
    nets = dict.fromkeys(net for _, net, _, _ in SEGMENTS if net != "clk" and f"v({net})" not in saved)
    extra = " " + " ".join(f"v({net})" for net in nets)
    text, saves = SAVE.subn(lambda found: found.group(0) + extra, deck_text)
    text, writes = WRDATA.subn(lambda found: found.group(0) + extra, text)
    if saves != 1 or writes != 2:
        raise sweep.SweepError(f"the rw deck has {saves} .save and {writes} linearize/wrdata lines, not 1 and 2")
    return sweep.deck_copy(folder, text, BENCH, post, "write.toml")


def write_cycles(time, waves, vdd):
    """Edge times of each write cycle (CEN and WEN low at the clock), relative to its CLK edge."""
    half = vdd / 2
    rises = clock_rises(time, waves["clk"], vdd)
    edges_of = {(net, direction): crossings(time, waves[net], half, direction) for _, net, direction, _ in SEGMENTS}
    cycles = []
    for index, start in enumerate(rises):
        if start < 1e-9 or index + 1 >= len(rises):
            continue
        sample = np.searchsorted(time, start + 0.05e-9)
        if waves["cen"][sample] > half or waves["wen"][sample] > half:
            continue
        edges, missing = [], None
        for label, net, direction, anchor in SEGMENTS:
            after = start if anchor is None else edges[anchor]
            found = edges_of[net, direction]
            found = found[(found >= after) & (found < start + 3 * (rises[index + 1] - start))]
            if not len(found):
                missing = label
                break
            edges.append(found[0])
        cycles.append((start * 1e9, [(edge - start) * 1e9 for edge in edges], missing))
    if not any(missing is None for _, _, missing in cycles):
        raise WaveError("no write cycle with every edge")
    return cycles


def run_one(name, work, deck_text, post, corner, vdd, lowrange, schematic, period_ns):
    folder = work / name.replace(" ", "_")
    config = traced_copy(folder, deck_text, post, period_ns)
    log = folder / "signoff.log"
    log.write_text("")
    text = sweep.simulate(config, [BENCH], [corner], folder / "out", samples=0, jobs=1, log=log,
                          at=[("vdd", [vdd]), ("lowrange", [lowrange])], schematic=schematic)
    runs = sweep.collect(folder / "out", BENCH, [corner], text, has_post=True)
    if len(runs) != 1 or runs[0].problem:
        raise sweep.SweepError(f"{name}: {runs[0].problem if runs else 'no run folder'}")
    errors = runs[0].figures.get("errors")
    boosts = runs[0].figures.get("boost_mv", [])
    deepest = [min(boosts[start:start + WORD]) for start in range(0, len(boosts), WORD)]
    time, waves = read(runs[0].folder / WAVES, need=["clk", "cen", "wen"] + [net for _, net, _, _ in SEGMENTS])
    return text, errors[0] if errors else None, write_cycles(time, waves, vdd), deepest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--lowrange", type=int, required=True)
    parser.add_argument("--period", type=float, required=True, help="a longer clock period for a third run, ns")
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)

    config, bench, deck_text = sweep.rw_bench()
    work, record = Path(args.work), Path(args.record)
    work.mkdir(parents=True, exist_ok=True)
    record.mkdir(parents=True, exist_ok=True)

    results, logs = {}, []
    longer = f"extracted at {args.period:g} ns"
    for name, schematic, period in (("extracted", False, None), ("schematic", True, None), (longer, False, args.period)):
        text, errors, cycles, deepest = run_one(name, work, deck_text, bench["post"], args.corner, args.vdd,
                                                args.lowrange, schematic, period)
        logs.append(text)
        complete = [cycle for cycle in cycles if cycle[2] is None]
        slowest = max(complete, key=lambda cycle: cycle[1][WDONE])
        results[name] = (errors, slowest, cycles, deepest)
    (record / "write-cycle.log").write_text("".join(logs))

    rows = []
    drawn, plain = results["extracted"][1][1], results["schematic"][1][1]
    for index, (label, _, _, anchor) in enumerate(SEGMENTS):
        step_drawn = 0.0 if anchor is None else drawn[index] - drawn[anchor]
        step_plain = 0.0 if anchor is None else plain[index] - plain[anchor]
        rows.append([label, "" if anchor is None else SEGMENTS[anchor][0], f"{plain[index]:.2f}", f"{drawn[index]:.2f}",
                     f"{step_plain:.2f}", f"{step_drawn:.2f}", f"{step_drawn - step_plain:+.2f}"])
    where = f"{args.corner}, {args.vdd:.2f} V, lowrange={args.lowrange}"
    notes = []
    for name in ("schematic", "extracted", longer):
        errors, slowest, cycles, deepest = results[name]
        clock = "the deck's clock" if name != longer else f"a {args.period:g} ns clock"
        notes.append(f"{name}, {clock}: {len(cycles)} timed write cycles, {errors:g} errors; the deepest boost of each "
                     "write in order: " + ", ".join(f"{value:.1f}" for value in deepest) + " mV.")
        for start, edges, missing in cycles:
            if missing is None:
                notes.append(f"{name}, write at {start:.2f} ns: WDONE at {edges[WDONE]:.2f} ns, "
                             f"REC back at {edges[-1]:.2f} ns.")
            else:
                notes.append(f"{name}, write at {start:.2f} ns: no edge '{missing}' after the one it follows.")
    text = ["# Where the write cycle's time goes", "",
            f"Bench `rw` at {where}, on a copy of its deck that also saves the write path's nets, from "
            "`make write-cycle` (signoff output in `write-cycle.log`): once with the extracted write-assist core "
            "(the rest schematic), once on the schematic (`--schematic`), both at the deck's clock, and once more "
            f"with the extracted core and a {args.period:g} ns clock, listed below the table. Each edge is taken at half the "
            "supply, in the write cycle with the latest WDONE, as the first edge after the one in its 'after' column, and "
            "its step is the time from that edge. A write that follows a write gets its boost only once REC has "
            "fallen, so the last line bounds the clock for back-to-back boosted writes. The "
            "whole-macro deck's largest time step is 100 ps (`doc/notes/rw-time-step.md`), so every time is "
            "slightly late in both columns.", "",
            sweep.table(["edge", "after", "schematic, from CLK (ns)", "extracted, from CLK (ns)", "schematic, step (ns)",
                         "extracted, step (ns)", "extracted less schematic (ns)"], rows), "",
            *[f"- {note}" for note in notes], ""]
    (record / "write-cycle.md").write_text("\n".join(text))
    for row in rows:
        print("write-cycle: " + ", ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
