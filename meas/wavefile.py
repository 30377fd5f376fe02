"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import numpy as np


class WaveError(Exception):
    pass


def read(path, need=()):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise WaveError(f"{path}: no header or no data")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path}: a line has the wrong number of columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: value not finite")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time is not increasing")
    waves = {vector_name(name): data[:, k] for k, name in enumerate(header) if k > 0}
    missing = [name for name in need if name.lower() not in waves]
    if missing:
        raise WaveError(f"{path}: missing vectors {missing}")
    return time, waves


def vector_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(time, wave, level, direction):
    """Times where wave crosses level going up (+1) or down (-1), linearly interpolated."""
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
