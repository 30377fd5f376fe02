"""What the negative-bitline assist buys: the weakest accessed cell that still writes, with and without it."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import sweep  # noqa: E402

CORE_DECK = Path("benches/core.sp")
RECORDS = "benches/records.toml"
CORNER = "snfp_cold"
SLICES = 16
ACCESSED = "xc0u0 blu0 blbu0 wl vdd 0 bitcell"
GRID = [round(0.05 * step, 3) for step in range(15)]

OFFSET_CELL = """
* accessed cell with a gate offset dvt: the pass gates see their wordline dvt lower and the pull-ups
* their gate dvt lower, as a threshold shift of dvt against the write on each device would
.subckt offsetcell BL BLB WL VDD VSS
Vpg WL wlo {dvt}
Vput qb qbo {dvt}
Vpuc q qo {dvt}
XPGt BL wlo q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPDt q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPUt q qbo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGc BLB wlo qb VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPDc qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPUc qb qo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends offsetcell
"""

CONTROL = """.save v(wl) v(vdd) v(blu0) v(xc0u0.q) v(xc0u0.qb)
.tran 10p 7.3n

.control
run
let half = 0.5 * v(vdd)[0]
meas tran t_wl when v(wl)=$&half rise=1
meas tran t_wlf when v(wl)=$&half fall=1
* a cell that never flips leaves t_flip at zero
let t_flip = 0
meas tran t_flip when v(xc0u0.q)=v(xc0u0.qb) cross=1
meas tran q_end find v(xc0u0.q) at=7.2n
meas tran bl_min min v(blu0) from=$&t_wl to=$&t_wlf
let wl_ns = (t_wlf - t_wl) * 1e9
let flip_ns = (t_flip - t_wl) * 1e9
let q_end_mv = q_end * 1000
let bl_min_mv = bl_min * 1000
echo "wl_ns = $&wl_ns"
echo "flip_ns = $&flip_ns"
echo "q_end_mv = $&q_end_mv"
echo "bl_min_mv = $&bl_min_mv"
.endc
.end
"""

DEVICE = re.compile(r"^(X\S*)\s+(.*)$")


class GainError(Exception):
    pass


def bench_deck(core_text, noassist_netlist=None):
    """The core bench with its column-0 cell offset, and with the assist cut when a netlist is given."""
    if core_text.count(ACCESSED) != 1:
        raise GainError("the core bench has no single accessed cell line for column 0")
    head, found, _ = core_text.partition("\n.save ")
    if not found:
        raise GainError("the core bench has no .save line")
    head = head.replace(ACCESSED, ACCESSED.replace("bitcell", "offsetcell"))
    head = head.replace(".ends weakcell\n", ".ends weakcell\n" + OFFSET_CELL, 1)
    if "offsetcell\n.subckt" in head or ".subckt offsetcell" not in head:
        raise GainError("the core bench has no weakcell subcircuit to place the offset cell after")
    if noassist_netlist is not None:
        # the instance runs over continuation lines and names its subcircuit on the last
        instances = re.findall(r"^xcore\b(?:.*\n\+)*.*\bwa_core\s*$", head, flags=re.MULTILINE | re.IGNORECASE)
        if len(instances) != 1:
            raise GainError(f"{len(instances)} xcore instances of wa_core in the core bench")
        head = head.replace(instances[0], re.sub(r"\bwa_core(\s*)$", r"wa_core_noassist\1", instances[0]))
        head += f"\n.include {Path(noassist_netlist).resolve()}\n"
    return head + "\n" + CONTROL


def disable_assist(netlist_text, slices=SLICES):
    """wa_core_noassist from the extracted wa_core: each data slice's Nd held on and its Cboost plates
    tied to VDD, so its bitline is written to ground as a plain write driver would. The replica slice
    and the timing keep working, so the wordline pulse is the same as with the assist."""
    lines = netlist_text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt wa_core ")]
    if len(starts) != 1:
        raise GainError(f"{len(starts)} wa_core subcircuits in the netlist")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise GainError("wa_core has no .ends")
    gates = {f"ndg{k}" for k in range(slices)}
    nodes = {f"xslice{k}_nb" for k in range(slices)}
    held, tied = 0, 0
    body = []
    for line in lines[start + 1:end]:
        found = DEVICE.match(line)
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        if found and model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            drain, gate, source = words[1:4]
            if gate == "ws0" and (drain in gates or source in gates):
                words[2] = "VSS"
                held += 1
        elif found and model == "sky130_fd_pr__cap_mim_m3_1":
            one, two = words[1:3]
            if one in nodes and two in ("plate", "platel"):
                words[2] = "VDD"
                tied += 1
            elif two in nodes and one in ("plate", "platel"):
                words[1] = "VDD"
                tied += 1
        body.append(" ".join(words) if words != line.split() else line)
    if held != 3 * slices or tied != 2 * slices:
        raise GainError(f"held {held} Nd gate devices (want {3 * slices}) and tied {tied} boost "
                        f"capacitors (want {2 * slices})")
    header = lines[start].split()
    header[1] = "wa_core_noassist"
    return "\n".join(["* wa_core with the assist cut in every data slice; written by meas/assist_gain.py",
                      " ".join(header), *body, lines[end]]) + "\n"


def written(run):
    """Flip time in ns when the cell flipped before its wordline fell and stayed written, else None."""
    if run is None or run.problem:
        return None
    figures = {name: values[0] for name, values in run.figures.items()}
    for name in ("wl_ns", "flip_ns", "q_end_mv"):
        if name not in figures:
            raise GainError(f"{run.folder}: no {name}")
    if figures["flip_ns"] <= 0 or figures["flip_ns"] >= figures["wl_ns"]:
        return None
    half = 500.0 * (run.vdd() or 0.0)
    return figures["flip_ns"] if figures["q_end_mv"] < half else None


def boundary(results):
    """Largest offset that writes with every smaller grid offset writing too, and the first that fails."""
    passed, failed = None, None
    for offset in sorted(results):
        if results[offset] is None:
            failed = offset
            break
        passed = offset
    return passed, failed


def write_configuration(work):
    config = work / "assist.toml"
    config.write_text(f"""# written by meas/assist_gain.py
include = "signoff/sram16x16.toml"

[[bench]]
name = "assist"
deck = "{work / 'assist.sp'}"
may_fail = ["t_flip"]

[[bench]]
name = "noassist"
deck = "{work / 'noassist.sp'}"
may_fail = ["t_flip"]
""")
    return config


def run_points(config, bench, out, vdd, offsets, jobs, log):
    sweep.simulate(config, [bench], [CORNER], out, at=[("vdd", vdd), ("lowrange", [1]), ("dvt", offsets)],
                   jobs=jobs, log=log)
    return sweep.collect(out, bench, [CORNER], Path(log).read_text(), has_post=False)


def find_point(runs, vdd, offset):
    for run in runs:
        if math.isclose(run.vdd(), vdd) and math.isclose(run.params.get("dvt", -1), offset):
            return run
    return None


def pass_gate_sigma(out, samples, jobs, log):
    """Standard deviation of the pass gate's threshold over a fixed-seed mismatch run, in mV."""
    sweep.simulate(RECORDS, ["pgvt"], [CORNER], out, samples=samples, jobs=jobs, log=log)
    runs = sweep.collect(out, "pgvt", [CORNER], Path(log).read_text(), has_post=False)
    values = [run.figures["vt_mv"][0] for run in runs if not run.problem and "vt_mv" in run.figures]
    if len(values) != samples:
        raise GainError(f"pgvt gave {len(values)} thresholds of {samples} samples")
    return float(np.std(values, ddof=1))


def extracted_core(out):
    netlists = sorted(Path(out).glob("spec/*/*/cells.spice"))
    if not netlists:
        raise GainError(f"no cells.spice under {out}")
    return netlists[0].read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", default="1.40 1.30")
    parser.add_argument("--steps", type=int, default=2, help="bisection steps after the grid")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples of the pass gate")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/sweep-work/assist-gain")
    parser.add_argument("--record", default="build/sweep-work")
    args = parser.parse_args(argv)
    supplies = [float(word) for word in args.vdd.split()]
    try:
        work, record, log = sweep.folders(args, "assist-gain")
        work = work.resolve()
        config = write_configuration(work)
        sigma_mv = pass_gate_sigma(work / "pgvt", args.samples, args.jobs, log)
        core_text = CORE_DECK.read_text()
        (work / "assist.sp").write_text(bench_deck(core_text))
        results = {}

        grid_out = work / "grid-assist"
        runs = run_points(config, "assist", grid_out, supplies, GRID, args.jobs, log)
        netlist = work / "wa_core_noassist.spice"
        netlist.write_text(disable_assist(extracted_core(grid_out)))
        (work / "noassist.sp").write_text(bench_deck(core_text, netlist))
        other = run_points(config, "noassist", work / "grid-noassist", supplies, GRID, args.jobs, log)
        for bench, found in (("assist", runs), ("noassist", other)):
            for vdd in supplies:
                results[bench, vdd] = {offset: written(find_point(found, vdd, offset)) for offset in GRID}

        def refine(case):
            bench, vdd = case
            for step in range(args.steps):
                passed, failed = boundary(results[case])
                if passed is None or failed is None:
                    return
                middle = round((passed + failed) / 2, 4)
                out = work / f"refine-{bench}-{vdd:.2f}-{step}"
                found = run_points(config, bench, out, [vdd], [middle], 1, log)
                results[case][middle] = written(find_point(found, vdd, middle))

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(refine, list(results)))
    except (GainError, sweep.SweepError, OSError) as error:
        print(f"assist-gain: {error}", file=sys.stderr)
        return 1

    rows = []
    for (bench, vdd), found in sorted(results.items()):
        passed, failed = boundary(found)
        pass_text = "none" if passed is None else f"{1000 * passed:.1f}"
        sigma_text = "" if passed is None else f"{1000 * passed / sigma_mv:.2f}"
        fail_text = "beyond the grid" if failed is None else f"{1000 * failed:.1f}"
        rows.append([bench, f"{vdd:.2f}", pass_text, sigma_text, fail_text])
    pulses = []
    for bench, found in (("assist", runs), ("noassist", other)):
        for vdd in supplies:
            widths = [run.figures["wl_ns"][0] for run in found
                      if math.isclose(run.vdd(), vdd) and not run.problem and "wl_ns" in run.figures]
            if widths:
                pulses.append([("with assist" if bench == "assist" else "without assist"), f"{vdd:.2f}",
                               f"{min(widths):.3f}", f"{max(widths):.3f}"])
    points = []
    for (bench, vdd), found in sorted(results.items()):
        for offset in sorted(found):
            flip = found[offset]
            points.append([bench, f"{vdd:.2f}", f"{1000 * offset:.1f}",
                           "no write" if flip is None else f"{flip:.3f}"])
    text = [
        "# Write-assist gain at snfp_cold",
        "",
        "Extracted write-assist core (the rest schematic), bench `core` with the column-0 accessed cell "
        "given a gate offset on its pass gates and pull-ups (both against the write), low range, made by "
        "`make assist-gain` (signoff output in `assist-gain.log`). Without the assist, each data slice's Nd "
        "is held on and its boost capacitors are tied to VDD in a copy of the extracted core, so the bitline "
        "is written to ground by the same devices, with nearly the same wordline pulse. A write counts when "
        "the cell flips before its wordline falls and stays flipped. The grid is "
        f"{1000 * GRID[0]:.0f} to {1000 * GRID[-1]:.0f} mV in {1000 * (GRID[1] - GRID[0]):.0f} mV steps, "
        f"then {args.steps} bisection steps. One sigma is {sigma_mv:.1f} mV, the pass gate's threshold "
        "mismatch from a fixed-seed "
        f"{args.samples}-sample run of the `pgvt` bench at {CORNER}.",
        "",
        sweep.table(["core", "VDD (V)", "largest offset that writes (mV)", "in sigma", "first failing offset (mV)"],
                    [[("with assist" if row[0] == "assist" else "without assist"), *row[1:]] for row in rows]),
        "",
        "The wordline pulse is set by the replica slice, which keeps its boost capacitors in both copies. "
        "Without the data slices' capacitors on PLATE the plate falls sooner, and WDONE with it, so the pulse "
        f"is a little shorter there. {late_text(other)}",
        "",
        sweep.table(["core", "VDD (V)", "shortest pulse (ns)", "longest pulse (ns)"], pulses),
        "",
        "## Flip time against the offset",
        "",
        sweep.table(["core", "VDD (V)", "offset (mV)", "flip time after WL (ns)"], points),
    ]
    (record / "assist-gain.md").write_text("\n".join(text) + "\n")
    plot(results, record / "assist-gain.png")
    return 0


def late_text(runs):
    """Whether a cell that failed without the assist would have flipped with a longer pulse."""
    failed = [run for run in runs if written(run) is None and not run.problem]
    late = [run for run in failed if run.figures["q_end_mv"][0] < 500.0 * run.vdd()]
    if not failed:
        return "No grid point failed without the assist."
    if not late:
        return (f"None of the {len(failed)} grid points that fail without the assist has flipped by the end "
                "of the run, 7.2 ns, so the shorter pulse does not decide a failure.")
    return (f"{len(late)} of the {len(failed)} grid points that fail without the assist flip after the wordline "
            "falls, so there the shorter pulse may decide the result.")


def plot(results, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (bench, vdd), found in sorted(results.items()):
        offsets = [offset for offset in sorted(found) if found[offset] is not None]
        label = f"{'with' if bench == 'assist' else 'without'} assist, {vdd:.2f} V"
        axes.plot([1000 * offset for offset in offsets], [found[offset] for offset in offsets],
                  "o-" if bench == "assist" else "s--", label=label)
    axes.set_xlabel("gate offset on pass gates and pull-ups (mV)")
    axes.set_ylabel("flip time after WL rise (ns)")
    axes.set_title("Weakened cell at snfp_cold, low range (extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


if __name__ == "__main__":
    sys.exit(main())
