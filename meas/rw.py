"""Checks a whole-macro run against a reference memory and prints its figures.

The reference starts from the deck's own .ic lines for the cells and from Q at the first
clock edge, follows the pins sampled at each clock rise, and expects every read to leave the
addressed word on Q.
Figures: t_access_ns (each read; a read whose expected edge is missing prints the cycle
length, a bound it has not met), split_mv (smallest split of the sense nodes SA and SAB as
SAE starts to rise, signed by the data), boost_mv (lowest level of each written bitline),
boost_repeat_mv (the same, for writes that follow a write by one clock), after_we_mv (lowest
level of each written bitline from WE's fall to the next clock), errors (bit errors, plus one
for each write whose WE does not fall before the next clock).
"""
import os
import re
import sys

import numpy as np

from meas.access import MissingEdge, access_time, level_at
from meas.boost import boosts
from meas.wavefile import WaveError, crossings, read

# The split is taken as SAE passes this fraction of VDD, before the latch's tail conducts, so
# it holds no regeneration.
SAE_START = 0.1
CELL = re.compile(r"v\(x\w+\.xarr\.x(lo|up)\.xr(\d+)\.xc(\d+)\.q\)=\{([01])\*vdd\}")


def initial_state(deck_text):
    memory = {word: 0 for word in range(16)}
    seen = set()
    for line in deck_text.splitlines():
        if not line.lower().startswith(".ic"):
            continue
        for half, row, column, bit in CELL.findall(line.lower()):
            word = int(row) + (8 if half == "up" else 0)
            memory[word] |= int(bit) << int(column)
            seen.add((word, int(column)))
    if len(seen) != 256:
        raise WaveError(f"the deck sets {len(seen)} of 256 cells")
    return memory


def word_at(time, waves, prefix, when, vdd, bits=16):
    value = 0
    for bit in range(bits):
        if level_at(time, waves[f"{prefix}{bit}"], when) > vdd / 2:
            value |= 1 << bit
    return value


def clock_rises(time, clock, vdd, settle=1e-9):
    """Rising clock edges preceded by at least settle of low clock (skips the start-up)."""
    rises = crossings(time, clock, vdd / 2, 1)
    kept = []
    for edge in rises:
        before = (time >= edge - settle) & (time < edge)
        if edge - time[0] >= settle and np.all(clock[before] < vdd / 2):
            kept.append(edge)
    return np.array(kept)


def check(time, waves, memory):
    vdd = float(np.median(waves["clk"][waves["clk"] > 0.5 * np.max(waves["clk"])]))
    rises = clock_rises(time, waves["clk"], vdd)
    if len(rises) == 0:
        raise WaveError("no clock edge")
    q_state = word_at(time, waves, "q", rises[0] - 0.05e-9, vdd)
    figures = {"t_access_ns": [], "split_mv": [], "boost_mv": [], "boost_repeat_mv": [], "after_we_mv": []}
    errors = 0
    wrote = False
    for index, start in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        sample = start + 0.02e-9
        cen = level_at(time, waves["cen"], sample) > vdd / 2
        wen = level_at(time, waves["wen"], sample) > vdd / 2
        address = word_at(time, waves, "a", sample, vdd, bits=4)
        data = word_at(time, waves, "d", sample, vdd)
        window = (time > start) & (time <= end)
        follows_write, wrote = wrote, not cen and not wen
        if cen or not wen:
            # Q must hold through idle and write cycles.
            for bit in range(16):
                q = waves[f"q{bit}"][window]
                held = vdd if (q_state >> bit) & 1 else 0.0
                if np.max(np.abs(q - held)) > vdd / 2:
                    errors += 1
            if not cen:
                memory[address] = data
                half = "u" if address >= 8 else "l"
                we_falls = crossings(time, waves["xm.we"], vdd / 2, -1)
                we_falls = we_falls[(we_falls > start) & (we_falls < end)]
                if len(we_falls) == 0:
                    errors += 1
                for bit in range(16):
                    line = f"xm.bl{half}{bit}" if not (data >> bit) & 1 else f"xm.blb{half}{bit}"
                    lowest = 1000.0 * float(boosts(time, waves[line][:, None], start, end)[0])
                    figures["boost_mv"].append(lowest)
                    if follows_write:
                        figures["boost_repeat_mv"].append(lowest)
                    if len(we_falls):
                        after = boosts(time, waves[line][:, None], we_falls[0], end)
                        figures["after_we_mv"].append(1000.0 * float(after[0]))
            continue
        expected = memory[address]
        worst = None
        for bit in range(16):
            want = (expected >> bit) & 1
            if want == (q_state >> bit) & 1:
                continue
            try:
                delay = access_time(time, waves[f"q{bit}"], start, end, vdd / 2, rising=bool(want))
            except MissingEdge:
                errors += 1
                delay = end - start
            worst = delay if worst is None else max(worst, delay)
        if worst is not None:
            figures["t_access_ns"].append(worst * 1e9)
        got = word_at(time, waves, "q", end - 0.05e-9, vdd)
        errors += bin(got ^ expected).count("1")
        q_state = got
        fired = crossings(time, waves["xm.sae"], SAE_START * vdd, 1)
        fired = fired[(fired > start) & (fired < end)]
        if len(fired) == 0:
            errors += 16
            continue
        splits = []
        for bit in range(16):
            true = level_at(time, waves[f"xm.sa{bit}"], fired[0])
            comp = level_at(time, waves[f"xm.sab{bit}"], fired[0])
            splits.append((true - comp) if (expected >> bit) & 1 else (comp - true))
        figures["split_mv"].append(1000.0 * min(splits))
    return figures, errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            memory = initial_state(handle.read())
        need = ["clk", "cen", "wen", "xm.sae", "xm.we"] + [f"a{k}" for k in range(4)]
        need += [f"d{k}" for k in range(16)] + [f"q{k}" for k in range(16)]
        need += [f"xm.sa{k}" for k in range(16)] + [f"xm.sab{k}" for k in range(16)]
        time, waves = read(os.path.join(folder, "rw.txt"), need=need)
        figures, errors = check(time, waves, memory)
    except (OSError, WaveError) as error:
        print(f"rw: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.4f}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
