"""Setup and hold of the macro's inputs from the setuphold bench's sweep of the data edge.

Each run file sh_RISE_OFFSET.txt holds one data edge, sent OFFSET from the second clock edge;
times are taken at the macro's pins (the kit buffers' outputs), as the a0 pin against the clock pin.
An input meets setup at an offset when every flop of its group has reached its new level by
10 % later than with the earliest edge and stays there; it meets hold when every flop keeps its
old level within 10 % of VDD until the run ends. The setup time is the latest passing edge before
the clock with every earlier offset passing too; the hold time is the earliest passing edge after
it, with every later offset passing.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import sweep
from meas.wavefile import WaveError, crossings, read

GROUPS = {
    "a": ["a0q", "a1q", "a2q", "hsel"],
    "d": [f"wd{k}" for k in range(16)],
    "wen": ["wenq"],
    "cen": ["xctrl.cyc"],
}
NAME = re.compile(r"^sh_([01])_(-?\d+)p\.txt$")
PUSH_OUT = 1.10
GLITCH = 0.10
CLOCK_EDGE = 2


def runs_in(folder):
    found = {}
    for path in Path(folder).iterdir():
        match = NAME.match(path.name)
        if match:
            found[int(match.group(1)), int(match.group(2))] = path
    if not found:
        raise WaveError(f"{folder}: no sh_*.txt runs")
    for rise in (0, 1):
        if not any(key[0] == rise for key in found):
            raise WaveError(f"{folder}: no runs with rise = {rise}")
    return found


def test_edge(time, clock, vdd):
    rises = crossings(time, clock, vdd / 2, 1)
    if len(rises) < CLOCK_EDGE:
        raise WaveError(f"{len(rises)} clock edges, {CLOCK_EDGE} needed")
    return rises[CLOCK_EDGE - 1]


def outcome(time, waves, outputs, vdd, edge):
    """Per output: (clock-to-output delay or None, old level kept)."""
    result = {}
    before = time < edge
    after = time >= edge
    for name in outputs:
        wave = waves[name]
        old_high = wave[before][-1] > vdd / 2
        moved = crossings(time[after], wave[after], vdd / 2, -1 if old_high else 1)
        final_new = (wave[-1] > vdd / 2) != old_high
        delay = moved[0] - edge if len(moved) and final_new else None
        level = vdd if old_high else 0.0
        kept = bool(np.max(np.abs(wave[after] - level)) <= GLITCH * vdd)
        result[name] = (delay, kept)
    return result


def analyse(folder):
    files = runs_in(folder)
    needed = ["clk", "a0"] + [name for names in GROUPS.values() for name in names]
    table, pins = {}, {}
    for (rise, offset), path in files.items():
        time, waves = read(path, need=needed)
        vdd = float(np.max(waves["clk"]))
        edge = test_edge(time, waves["clk"], vdd)
        moved = crossings(time, waves["a0"], vdd / 2, 1 if rise else -1)
        if len(moved) != 1:
            raise WaveError(f"{path.name}: {len(moved)} data edges at the a0 pin")
        pins[rise, offset] = round(1e12 * (moved[0] - edge))
        table[rise, offset] = outcome(time, waves, needed[2:], vdd, edge)
    figures = {}
    for group, outputs in GROUPS.items():
        setups, holds = [], []
        for rise in (0, 1):
            offsets = sorted(offset for key_rise, offset in table if key_rise == rise)
            setups.append(-pins[rise, setup_offset(table, rise, offsets, outputs)])
            holds.append(pins[rise, hold_offset(table, rise, offsets, outputs)])
        figures[f"setup_{group}_ps"] = max(setups)
        figures[f"hold_{group}_ps"] = max(holds)
    return figures


def setup_offset(table, rise, offsets, outputs):
    reference = table[rise, offsets[0]]
    limits = {}
    for name in outputs:
        delay = reference[name][0]
        if delay is None:
            raise WaveError(f"{name} does not capture the earliest edge (rise = {rise}, {offsets[0]} ps)")
        limits[name] = PUSH_OUT * delay
    passed = None
    for offset in offsets:
        run = table[rise, offset]
        if not all(run[name][0] is not None and run[name][0] <= limits[name] for name in outputs):
            break
        passed = offset
    if passed is None or passed == offsets[-1]:
        raise WaveError(f"setup of {outputs[0]} not bracketed by the sweep (rise = {rise})")
    return passed


def hold_offset(table, rise, offsets, outputs):
    passed = None
    for offset in reversed(offsets):
        run = table[rise, offset]
        if not all(run[name][1] for name in outputs):
            break
        passed = offset
    if passed is None or passed == offsets[0]:
        raise WaveError(f"hold of {outputs[0]} not bracketed by the sweep (rise = {rise})")
    return passed


def record(out, path):
    """A table for runs/ from the post.log of every run folder under a signoff sim --out folder."""
    rows = []
    for folder in sorted((Path(out) / "spec" / "setuphold").iterdir()):
        log = folder / "post.log"
        if not log.is_file():
            raise WaveError(f"{folder}: no post.log")
        figures = sweep.read_figures(log.read_text())
        corner, _, vdd = folder.name.partition("_vdd_")
        try:
            cells = [f"{figures[f'{kind}_{group}_ps'][0]:.0f}" for group in GROUPS for kind in ("setup", "hold")]
        except KeyError as error:
            raise WaveError(f"{log}: figure {error} missing or garbled") from None
        rows.append([corner, vdd] + cells)
    if not rows:
        raise WaveError(f"no run folders under {out}")
    header = ["corner", "VDD (V)"] + [f"{kind} {group.upper()} (ps)" for group in GROUPS for kind in ("setup", "hold")]
    text = ["# Setup and hold of the macro's inputs", "",
            "Schematic input flops (inreg) and controller (ctrl) with their clock buffer, bench `setuphold`, "
            "from `make setup-hold` (signoff output in `setup-hold.log`). One data edge on all 22 inputs at "
            "once is sent -300 to +700 ps from the clock edge in 25 ps steps, in both directions; times are "
            "taken at the pins. Setup holds when every flop of the group takes the new value no more than "
            "10 % later than with the earliest edge, hold when it keeps the old value within 10 % of VDD. "
            "A negative setup time means that the data may come after the clock edge. RANGE plays no part "
            "in these flops, so each supply is run with RANGE low.", "", sweep.table(header, rows)]
    Path(path).write_text("\n".join(text))


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--record":
        try:
            record(sys.argv[2], sys.argv[3])
        except (OSError, WaveError) as error:
            print(f"setup_hold: {error}", file=sys.stderr)
            return 1
        return 0
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(folder)
    except (OSError, WaveError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
