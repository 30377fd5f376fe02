"""Access-time edge finder: clock rise to the first output crossing in the expected direction."""
import numpy as np

from meas.wavefile import crossings


class MissingEdge(Exception):
    pass


def access_time(time, output, clock_edge, window_end, level, rising):
    """Seconds from clock_edge to output crossing level upward (rising) or downward."""
    edges = crossings(time, output, level, 1 if rising else -1)
    inside = edges[(edges > clock_edge) & (edges <= window_end)]
    if len(inside) == 0:
        direction = "rising" if rising else "falling"
        raise MissingEdge(f"no {direction} edge between {clock_edge:.4g} s and {window_end:.4g} s")
    return float(inside[0] - clock_edge)


def level_at(time, wave, when):
    return float(np.interp(when, time, wave))
