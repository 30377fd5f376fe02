"""Bitline boost extractor: the lowest voltage of each written bitline in an ngspice wrdata file."""

import argparse
import sys

import numpy as np

from meas.wavefile import WaveError, read


def read_signals(path):
    """Return (names, time, signals) from a wrdata file written with wr_singlescale and wr_vecnames."""
    time, waves = read(path)
    if len(time) < 3:
        raise WaveError(f"{path}: too few lines")
    names = list(waves)
    return names, time, np.column_stack([waves[name] for name in names])


def boosts(time, signals, start=None, stop=None):
    """Lowest voltage of each signal inside [start, stop], in volts."""
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if not np.any(keep):
        raise WaveError("no samples inside the window")
    return signals[keep].min(axis=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--end", type=float, required=True,
                        help="simulation stop time in s; a file that ends earlier is truncated")
    parser.add_argument("--start", type=float, help="window start in s")
    parser.add_argument("--stop", type=float, help="window stop in s")
    parser.add_argument("--name", default="boost_mv", help="figure name")
    args = parser.parse_args(argv)

    try:
        names, time, signals = read_signals(args.file)
        # ngspice may stop a few femtoseconds short of the requested time
        if time[-1] < args.end * (1 - 1e-6):
            raise WaveError(f"{args.file}: ends at {time[-1]:.4g} s, before {args.end:.4g} s")
        lowest = boosts(time, signals, args.start, args.stop)
    except WaveError as error:
        print(f"boost.py: {error}", file=sys.stderr)
        return 1

    millivolts = lowest * 1000.0
    for name, value in zip(names, millivolts):
        print(f"{args.name} = {value:.2f}")
        print(f"{args.name}_{name} = {value:.2f}")
    if len(names) > 1:
        print(f"{args.name}_deepest = {millivolts.min():.2f}")
        print(f"{args.name}_shallowest = {millivolts.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
