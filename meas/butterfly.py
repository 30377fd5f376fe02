"""Read static noise margin from the two halves of a bitcell butterfly."""

import os
import sys

import numpy as np

from meas.wavefile import WaveError, read

MIN_POINTS = 50


def read_curve(path):
    """Return (sweep, output) from an ngspice wrdata file with one header line."""
    sweep, waves = read(path)
    if len(waves) != 1:
        raise WaveError(f"{path}: {len(waves) + 1} columns, need 2")
    if len(sweep) < MIN_POINTS:
        raise WaveError(f"{path}: {len(sweep)} points, need {MIN_POINTS}")
    output = next(iter(waves.values()))

    # The output at zero input sits at the supply, so a sweep that stops short of it was cut off.
    high = output[0]
    if high <= 0 or abs(sweep[0]) > 0.01 * high or abs(sweep[-1] - high) > 0.02 * high:
        raise WaveError(f"{path}: sweep runs {sweep[0]:.4g}..{sweep[-1]:.4g} V, output starts at {high:.4g} V")
    if output[-1] > 0.5 * high:
        raise WaveError(f"{path}: output does not fall, not an inverter curve")
    return sweep, output


def lobe_margins(true_curve, comp_curve):
    """Largest square in each lobe, in volts, by rotating the plane through 45 degrees.

    The plane has qb on x and q on y. The true side gives q against qb, the complement side
    gives qb against q. Along the rotated axis u = (x - y) / sqrt(2) both curves are single
    valued, and the square's diagonal runs along v = (x + y) / sqrt(2).
    Returns (lobe where q is high, lobe where q is low).
    """
    sweep_t, q = true_curve
    sweep_c, qb = comp_curve
    root2 = np.sqrt(2.0)

    u_true = (sweep_t - q) / root2
    v_true = (sweep_t + q) / root2
    u_comp = (qb - sweep_c) / root2
    v_comp = (qb + sweep_c) / root2
    order = np.argsort(u_comp)
    u_comp, v_comp = u_comp[order], v_comp[order]

    low = max(u_true[0], u_comp[0])
    high = min(u_true[-1], u_comp[-1])
    if high <= low:
        raise WaveError("curves share no range along the diagonal")
    grid = np.linspace(low, high, 20001)
    gap = np.interp(grid, u_true, v_true) - np.interp(grid, u_comp, v_comp)

    # The true curve lies above the complement in the q-high lobe and below it in the other.
    # A side of a square is its diagonal over sqrt(2).
    q_high = max(gap.max(), 0.0) / root2
    q_low = max(-gap.min(), 0.0) / root2
    return q_high, q_low


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) == 3:
        paths = argv[1:]
    elif len(argv) == 1:
        paths = [os.path.join(folder, "curve_true.txt"), os.path.join(folder, "curve_comp.txt")]
    else:
        print("usage: butterfly.py [curve_true.txt curve_comp.txt]", file=sys.stderr)
        return 2
    try:
        true_curve = read_curve(paths[0])
        comp_curve = read_curve(paths[1])
        q_high, q_low = lobe_margins(true_curve, comp_curve)
    except WaveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_q1_mv = {1000 * q_high:.2f}")
    print(f"rsnm_q0_mv = {1000 * q_low:.2f}")
    print(f"rsnm_mv = {1000 * min(q_high, q_low):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
