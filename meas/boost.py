#!/usr/bin/env python3
"""Bitline boost extractor: the lowest voltage of each written bitline in an ngspice wrdata file."""

import argparse
import math
import sys

import numpy as np


class FormatError(Exception):
    pass


def read_wrdata(path):
    """Return (names, time, signals) from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FormatError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise FormatError(f"{path}: too few lines")

    names = lines[0]
    if names[0] != "time" or len(names) < 2:
        raise FormatError(f"{path}: header must be time and at least one signal")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FormatError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FormatError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise FormatError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise FormatError(f"{path}: time does not increase")
    return names[1:], time, data[:, 1:]


def boosts(time, signals, start=None, stop=None):
    """Lowest voltage of each signal inside [start, stop], in volts."""
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if not np.any(keep):
        raise FormatError("no samples inside the window")
    return signals[keep].min(axis=0)


def label(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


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
        names, time, signals = read_wrdata(args.file)
        # ngspice may stop a few femtoseconds short of the requested time
        if time[-1] < args.end * (1 - 1e-6):
            raise FormatError(f"{args.file}: ends at {time[-1]:.4g} s, before {args.end:.4g} s")
        lowest = boosts(time, signals, args.start, args.stop)
    except FormatError as error:
        print(f"boost.py: {error}", file=sys.stderr)
        return 1

    millivolts = lowest * 1000.0
    for name, value in zip(names, millivolts):
        print(f"{args.name} = {value:.2f}")
        print(f"{args.name}_{label(name)} = {value:.2f}")
    if len(names) > 1:
        print(f"{args.name}_deepest = {millivolts.min():.2f}")
        print(f"{args.name}_shallowest = {millivolts.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
