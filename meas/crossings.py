"""Each block's shortest bench at process, temperature and MIM crossings outside the locked corners."""
import argparse
import json
import sys
from pathlib import Path

from meas import sweep

# MIM capacitors at the corner opposite to the transistors; res follows the transistors, because
# the kit takes both keys and no resistor is in the macro.
OWN_CORNERS = {
    "ss_caplow": {"process": "ss", "vdd": 1.62, "temp": 0, "res": "high", "cap": "low"},
    "ff_caphigh": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "high"},
}

# The locked ss_cold and ff_hot already pair slow with 0 C and fast with 85 C, so crossings (a)
# and (b) are those corners moved to the low range.
CROSSINGS = [
    ("a", "ss_cold", 1.40, 1),
    ("b", "ff_hot", 1.40, 1),
    ("c", "ss_caplow", 1.40, 1),
    ("c", "ss_caplow", 1.98, 0),
    ("c", "ff_caphigh", 1.40, 1),
    ("c", "ff_caphigh", 1.98, 0),
]

FIGURES = {
    "core": {"boost_mv": ["core_boost_low", "boost_high"], "boost_replica_mv": [], "t_wdone_ns": []},
    "rsnm": {"rsnm_mv": ["rsnm_mean"]},
    "saoffset": {"offset_mv": [], "offset_pinned": ["bench"]},
    "startup": {"t_settle_ns": ["bias_startup"], "wbias_mv": []},
    "rw": {"errors": ["func_nom", "func_low"], "t_access_ns": ["read_access_nom", "read_access_low"],
           "split_mv": ["sense_split_nom", "sense_split_low"], "boost_mv": ["boost_low", "boost_high"]},
}

# The offset search of saoffset spans +-100 mV, and offset_pinned = 1 marks a search that hit its end.
SEARCH_BOUND = sweep.Bound("inside the search of saoffset", high=0)


def write_config(path):
    lines = [f"include = {json.dumps(sweep.CONFIG)}", ""]
    for name, corner in OWN_CORNERS.items():
        lines += ["[[corner]]", f"name = {json.dumps(name)}"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in corner.items()]
        lines += ["params = {lowrange = 0}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def describe(config, corner):
    for entry in config.get("corner", []):
        if entry["name"] == corner:
            return f"{entry['process']}, {entry['temp']} C, res {entry.get('res', 'typical')}, cap {entry.get('cap', 'typical')}"
    return corner


def bounds(config, bench, figure, vdd, lowrange, uses_range):
    found = []
    for row in FIGURES[bench][figure]:
        if row == "bench":
            found.append(SEARCH_BOUND)
            continue
        bound = sweep.row_bound(config, row, vdd, lowrange if uses_range else None)
        if bound is not None:
            found.append(bound)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)

    benches = args.benches.split()
    work, record = Path(args.work), Path(args.record)
    config_path = work / "crossings.toml"
    write_config(config_path)
    config = sweep.load_config(config_path)
    corners = sweep.corner_names(config)
    record.mkdir(parents=True, exist_ok=True)
    log = record / "crossings.log"
    log.write_text("")

    entries = {bench: sweep.bench_entry(config, bench) for bench in benches}
    uses_range = {bench: "lowrange" in Path(entry["deck"]).read_text() for bench, entry in entries.items()}

    # One call for each supply and for benches with and without the RANGE parameter.
    runs, broken = {bench: [] for bench in benches}, []
    for vdd, lowrange in sorted({(vdd, lowrange) for _, _, vdd, lowrange in CROSSINGS}):
        points = [corner for _, corner, supply, low in CROSSINGS if (supply, low) == (vdd, lowrange)]
        for ranged in (True, False):
            group = [bench for bench in benches if uses_range[bench] == ranged]
            if not group:
                continue
            out = work / f"vdd{vdd:.2f}_{'range' if ranged else 'plain'}"
            at = [("vdd", [vdd])] + ([("lowrange", [lowrange])] if ranged else [])
            text = ""
            try:
                text = sweep.simulate(config_path, group, points, out, samples=0, jobs=args.jobs, log=log, at=at)
            except sweep.SweepError as error:
                broken.append(str(error))
            for bench in group:
                runs[bench] += sweep.collect(out, bench, corners, text, has_post="post" in entries[bench])

    rows, failed = [], 0
    for bench in benches:
        for label, corner, vdd, lowrange in CROSSINGS:
            run = sweep.find_run(runs[bench], corner, vdd, lowrange if uses_range[bench] else None)
            where = [bench, label, f"{corner} ({describe(config, corner)})", f"{vdd:.2f}",
                     lowrange if uses_range[bench] else "not used"]
            if run is None or run.problem:
                failed += 1
                rows.append(where + ["", "", "", "", "", f"failed: {'not run' if run is None else run.problem}"])
                continue
            for figure in FIGURES[bench]:
                values = run.figures.get(figure)
                found = bounds(config, bench, figure, vdd, lowrange, uses_range[bench])
                if not values:
                    failed += 1
                    rows.append(where + [figure, "", "", "", "; ".join(b.text() for b in found), "failed: no figure"])
                    continue
                inside = ", ".join("yes" if all(b.holds(v) for v in values) else
                                   f"no, {sum(not b.holds(v) for v in values)} of {len(values)} outside"
                                   for b in found)
                rows.append(where + [figure, len(values), sweep.number(min(values)), sweep.number(max(values)),
                                     "; ".join(b.text() for b in found) or "no row", inside or ""])

    text = ["# Benches at the crossings", "",
            f"{sweep.source(config)}, each block's shortest bench once without mismatch, from `make crossings` (signoff output "
            "in `crossings.log`). Crossings (a) and (b) are the locked ss_cold and ff_hot corners at 1.40 V in the "
            "low range. Crossing (c) sets the MIM capacitors to the corner opposite to the transistors, at 1.40 V "
            "in the low range and at 1.98 V in the nominal range. A bound is listed where a row of the "
            "configuration sets one at that supply. Benches without the RANGE parameter (rsnm, startup) run at the "
            "supply alone.", "",
            sweep.table(["bench", "crossing", "corner", "VDD (V)", "lowrange", "figure", "values", "lowest",
                         "highest", "bound", "inside"], rows)]
    if broken:
        text += ["", "signoff sim could not run: " + "; ".join(broken), ""]
    (record / "crossings.md").write_text("\n".join(text))
    print(f"crossings: {len(rows)} lines, {failed} failed; table in {record / 'crossings.md'}")
    return 1 if failed or broken else 0


if __name__ == "__main__":
    sys.exit(main())
