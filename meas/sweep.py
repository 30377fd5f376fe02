"""Shared steps of the recorded sweeps: signoff sim calls, run folders, figures and rows."""
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VOIDED = re.compile(r"^(?!row )\S+ [^:]+: (.*); see (\S+)/(?:run|post)\.log\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CONFIG = "signoff/sram16x16.toml"


class SweepError(Exception):
    pass


# values.csv

def read_values(path):
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise SweepError(f"{path}: truncated last line")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise SweepError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise SweepError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise SweepError(f"{path}:{number}: value {fields[2]!r} is no number") from None
        values.append(dict(zip(VALUES_HEADER, fields), value=value))
    return values


def values_at(values, row, corner, vdd, lowrange=None):
    """The row's values at one point; the where reads like "ss_cold lowrange=1.0 vdd=1.4"."""
    found = []
    for entry in values:
        words = entry["where"].split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if entry["row"] != row or words[0] != corner or not math.isclose(float(params.get("vdd", "nan")), vdd):
            continue
        if lowrange is None or int(float(params.get("lowrange", 0))) == lowrange:
            found.append(entry["value"])
    return found


# logs of one run

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures.setdefault(found.group(1), []).append(value)
    return figures


def voided_runs(log_text):
    """Run folders that signoff sim reported as voided, with its reason."""
    voided = {}
    for line in log_text.splitlines():
        found = VOIDED.match(line)
        if found:
            folder = Path(found.group(2))
            voided[(folder.parent.name, folder.name)] = found.group(1)
    return voided


def parse_folder(name, corners):
    """Split a run folder's name (ss_cold_lowrange_1.0_vdd_1.4_sample_3) into its parts."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise SweepError(f"run folder {name}: no known corner")
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(words) % 2:
        raise SweepError(f"run folder {name}: odd parameter list")
    params = {words[k]: float(words[k + 1]) for k in range(0, len(words), 2)}
    sample = params.pop("sample", None)
    return corner, params, None if sample is None else int(sample)


class Run:
    def __init__(self, folder, corner, params, sample, figures, problem):
        self.folder = folder
        self.corner = corner
        self.params = params
        self.sample = sample
        self.figures = figures
        self.problem = problem

    def vdd(self):
        return self.params.get("vdd")

    def lowrange(self):
        return int(self.params.get("lowrange", 0))


def collect(out, bench, corners, log_text, has_post):
    """Every run folder of a bench under a signoff sim --out folder, with its figures."""
    voided = voided_runs(log_text)
    runs = []
    folders = sorted((Path(out) / "spec" / bench).glob("*")) if (Path(out) / "spec" / bench).is_dir() else []
    for folder in folders:
        if not folder.is_dir():
            continue
        corner, params, sample = parse_folder(folder.name, corners)
        run_log = folder / "run.log"
        post_log = folder / "post.log"
        problem = None
        if (bench, folder.name) in voided:
            problem = f"voided: {voided[bench, folder.name]}"
        elif not run_log.is_file():
            problem = "no run.log"
        elif has_post and not post_log.is_file():
            problem = "no post.log"
        text = run_log.read_text(errors="replace") if run_log.is_file() else ""
        if post_log.is_file():
            text += "\n" + post_log.read_text(errors="replace")
        runs.append(Run(folder, corner, params, sample, read_figures(text), problem))
    return runs


def find_run(runs, corner, vdd, lowrange=None, sample=None):
    for run in runs:
        if run.corner != corner or run.sample != sample or not math.isclose(run.vdd(), vdd):
            continue
        if lowrange is None or run.lowrange() == lowrange:
            return run
    return None


# signoff sim

def simulate(config, benches, corners, out, at=(), samples=None, jobs=2, log=None, schematic=False):
    """One signoff sim call; returns its output. Exit 1 (a missed row) is a result, not an error."""
    command = ["signoff", "sim", "-j", str(jobs), str(config), *benches,
               "--corner", ",".join(corners), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    for name, values in at:
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = "$ " + " ".join(command) + "\n" + done.stdout
    sys.stdout.write(done.stdout)
    if log is not None:
        with open(log, "a") as handle:
            handle.write(text)
    if done.returncode not in (0, 1):
        raise SweepError(f"signoff sim exited with {done.returncode}")
    return text


TCK = re.compile(r"^\.param tck=.*$", re.MULTILINE)


def one_line(pattern, replacement, text, what):
    """text with the one line that pattern matches replaced; SweepError unless exactly one matches."""
    text, count = pattern.subn(replacement, text)
    if count != 1:
        raise SweepError(f"the rw deck has {count} {what} lines, not 1")
    return text


def deck_copy(folder, text, bench, post, config_name):
    """A deck written into folder, and a configuration that adds it to the macro's as a bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rw.sp").write_text(text)
    config = folder / config_name
    config.write_text(f"include = {json.dumps(CONFIG)}\n\n[[bench]]\nname = {json.dumps(bench)}\n"
                      f"deck = {json.dumps(str(folder / 'rw.sp'))}\npost = {json.dumps(post)}\n")
    return config


# configuration

def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list):
            into.setdefault(key, []).extend(value)
        else:
            into.setdefault(key, value)


def folders(args, name):
    """The run's work and record folders, made, and its emptied signoff log."""
    work, record = Path(args.work), Path(args.record)
    work.mkdir(parents=True, exist_ok=True)
    record.mkdir(parents=True, exist_ok=True)
    log = record / f"{name}.log"
    log.write_text("")
    return work, record, log


def load_config(path=CONFIG):
    """The configuration with its includes merged, lists of tables joined."""
    data = tomllib.loads(Path(path).read_text())
    merged = {}
    includes = data.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        merge(merged, load_config(name))
    merge(merged, data)
    return merged


def source(config):
    """How the macro's benches see the write-assist core: from its drawn layout or its schematic."""
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == "wa_core"]
    if not cells:
        raise SweepError("no wa_core cell in the configuration")
    return "Extracted write-assist core (the rest schematic)" if cells[0].get("layout") else "Schematic"


def rw_bench():
    """The macro's configuration, its rw bench entry and the rw deck's text."""
    config = load_config()
    bench = bench_entry(config, "rw")
    return config, bench, Path(bench["deck"]).read_text()


def bench_entry(config, name):
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench
    raise SweepError(f"no bench {name}")


def corner_names(config):
    return [corner["name"] for corner in config.get("corner", [])]


class Bound:
    def __init__(self, row, low=None, high=None):
        self.row = row
        self.low = low
        self.high = high

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts) + f" ({self.row})"


def row_bound(config, name, vdd=None, lowrange=None):
    """The bound of a row where its at covers the point, else None."""
    for row in config.get("spec", []):
        if row["name"] != name:
            continue
        at = row.get("at", {})
        supplies = at.get("vdd")
        if supplies is not None and vdd is not None:
            supplies = supplies if isinstance(supplies, list) else [supplies]
            if not any(math.isclose(vdd, supply) for supply in supplies):
                return None
        if lowrange is not None and supplies is not None and int(at.get("lowrange", 0)) != lowrange:
            return None
        return Bound(name, row.get("min"), row.get("max"))
    raise SweepError(f"no row {name}")


# Markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def volts(text):
    return [float(word) for word in text.replace(",", " ").split()]
