"""Nominal-range boost against VDD: the core bench from 1.62 to 1.98 V in 60 mV steps, in one run."""

import math
import os
import subprocess
import sys
from pathlib import Path

from meas.boost import boosts, read_signals
from meas.wavefile import WaveError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core.sp"
SUPPLIES = (1.62, 1.68, 1.74, 1.80, 1.86, 1.92, 1.98)
ORDERED = ((1.62, 1.80), (1.80, 1.98))
HARNESS = ["macro/halfcell.sp", "macro/bitcell.sp", "macro/rcell.sp", "macro/prech.sp", "macro/senseamp.sp"]
END = 7.3e-9
STOP = 5.6e-9


def deck_text(header, netlist, vdd):
    """The core bench at one supply, on the netlist and corner that signoff hands over."""
    body = []
    for line in DECK.read_text().splitlines()[1:]:
        if line.lower().startswith(".include"):
            continue
        body.append(line)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = [f"* core bench at {vdd} V, nominal range", f".include {header}",
             f".param vdd={vdd}", ".param lowrange=0", f".include {kit}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in HARNESS]
    return "\n".join(lines + body) + "\n"


def deepest_mv(path):
    _, time, signals = read_signals(path)
    if time[-1] < END * (1 - 1e-6):
        raise WaveError(f"{path}: ends at {time[-1]:.4g} s, before {END:.4g} s")
    return 1000.0 * boosts(time, signals, None, STOP).min()


def checked(depths, supplies):
    """The depths at the given supplies, or ValueError if one is missing or not a number."""
    values = []
    for vdd in supplies:
        value = depths.get(vdd)
        if value is None or not math.isfinite(value):
            raise ValueError(f"no boost at {vdd} V")
        values.append(value)
    return values


def order(depths):
    """How much deeper the boost is at the upper supply of each ordered pair, in mV (positive = deeper)."""
    figures = {}
    for low, high in ORDERED:
        at_low, at_high = checked(depths, (low, high))
        figures[f"deepening_{round(high * 100)}_mv"] = at_low - at_high
    return figures


def max_step(depths, supplies=SUPPLIES):
    """Largest change of the boost between neighbouring supplies, in mV, either way."""
    values = checked(depths, supplies)
    if len(values) < 2:
        raise ValueError("fewer than two supplies")
    return max(abs(high - low) for low, high in zip(values, values[1:]))


def main():
    try:
        header, netlist, work = (os.environ[name] for name in
                                 ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"core_order.py: {missing} is not set", file=sys.stderr)
        return 1
    work = Path(work)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    depths = {}
    for vdd in SUPPLIES:
        run = work / f"vdd_{vdd:.2f}"
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text((work / ".spiceinit").read_text())
        (run / "core.sp").write_text(deck_text(header, netlist, vdd))
        result = subprocess.run(["ngspice", "-b", "core.sp"], cwd=run, capture_output=True, text=True)
        (run / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"core_order.py: ngspice failed at {vdd} V, see {run / 'run.log'}", file=sys.stderr)
            return 1
        try:
            depths[vdd] = deepest_mv(run / "written.txt")
        except WaveError as error:
            print(f"core_order.py: {error}", file=sys.stderr)
            return 1
        print(f"boost_{round(vdd * 100)}_mv = {depths[vdd]:.2f}")

    for name, value in order(depths).items():
        print(f"{name} = {value:.2f}")
    print(f"max_step_mv = {max_step(depths):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
