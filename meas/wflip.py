"""Write-flip finder: share of the wordline pulse left when the slowest cell of the row flips.

Reads wmargin.txt (wordline and both storage nodes of each cell) from $SIGNOFF_DIR.
A cell flips where its two storage nodes cross. A cell that has not flipped by the end of
the run counts as the whole pulse late (-100 %).
"""
import os
import re
import sys

import numpy as np

from meas.wavefile import WaveError, crossings, read


def pulse(time, wordline, level):
    rises = crossings(time, wordline, level, 1)
    falls = crossings(time, wordline, level, -1)
    if len(rises) == 0:
        raise WaveError("the wordline never rises")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise WaveError("the wordline never falls")
    return float(rises[0]), float(falls[0])


def flip_time(time, node, partner, after):
    difference = node - partner
    flips = np.concatenate([crossings(time, difference, 0.0, 1), crossings(time, difference, 0.0, -1)])
    flips = np.sort(flips[flips > after])
    return float(flips[0]) if len(flips) else None


def left_percent(time, wordline, cells, level):
    """Percent of the pulse left after the slowest flip; cells maps a name to (q, qb)."""
    start, end = pulse(time, wordline, level)
    width = end - start
    worst = None
    for name, (node, partner) in cells.items():
        when = flip_time(time, node, partner, start)
        left = -100.0 if when is None else 100.0 * (end - when) / width
        worst = left if worst is None else min(worst, left)
    if worst is None:
        raise WaveError("no cells to judge")
    return worst


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wmargin.txt")
    try:
        time, waves = read(path, need=["xm.wl0"])
        pairs = {}
        for name in waves:
            found = re.fullmatch(r"(.*\.xc\d+)\.q", name)
            if found:
                partner = found.group(1) + ".qb"
                if partner not in waves:
                    raise WaveError(f"{path}: {partner} missing")
                pairs[found.group(1)] = (waves[name], waves[partner])
        if len(pairs) != 16:
            raise WaveError(f"{path}: {len(pairs)} cells, expected 16")
        level = 0.5 * float(np.max(waves["xm.wl0"]))
        print(f"left_pct = {left_percent(time, waves['xm.wl0'], pairs, level):.2f}")
    except WaveError as error:
        print(f"wflip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
