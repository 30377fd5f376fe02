"""Write-energy ledger: every block of the macro on its own 0 V supply source, extracted core against schematic."""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import sweep
from meas.wavefile import WaveError, crossings, read

ROW = "write_energy"
BENCH = "energy"
TOP = "sram16x16"
CORE = "wa_core"
BITCELL = "bitcell"
FLOP = "inreg"
SUPPLY = "vdd"
GROUNDS = ("vss", "0")
WORD = 16
ROOT = Path(__file__).resolve().parent.parent

# Supply groups in ledger order: (group, what it holds, subcircuit, a pattern that one of the
# instance's nets must match, or None). An instance must fall in exactly one group.
PLACES = (
    ("wa_core", "write-assist core", "wa_core", None),
    ("prech_data", "precharge and keepers, data columns", "prech", r"blb?[ul]\d+"),
    ("prech_replica", "precharge of the replica columns, RBLW's isolation dummy", "prech", r"rbl[rw]b?"),
    ("prech_replica", "precharge of the replica columns, RBLW's isolation dummy", "sky130_fd_pr__pfet_01v8",
     r"rbl[rw]b?"),
    ("ctrl", "controller", "ctrl", None),
    ("array", "array and replica cells", "array", None),
    ("flops", "input flops", "inreg", None),
    ("decoder", "decoder", "decoder", None),
    ("wordline", "wordline drivers", "wldriver", r"wl\d+"),
    ("replica_wordline", "replica wordline drivers", "wldriver", r"rwl\w+"),
    ("senseamp", "sense amplifiers", "senseamp", None),
    ("outlatch", "output latches", "outlatch", None),
    ("replica_sae", "replica SAE", "replica_sae", None),
)
LABELS = dict((group, label) for group, label, _, _ in PLACES)

# Budgets per write at the row's corner and supply, pJ, together within the row's limit. A first
# proposal: the periphery close to its floor share or to its schematic figure, the core the rest.
BUDGETS = {
    "wa_core": 3.80,
    "prech_data": 0.90,
    "prech_replica": 0.10,
    "ctrl": 0.90,
    "array": 0.30,
    "flops": 0.60,
    "decoder": 0.01,
    "wordline": 0.22,
    "replica_wordline": 0.10,
    "senseamp": 0.01,
    "outlatch": 0.01,
    "replica_sae": 0.01,
}

# Device constants of the kit at tt, named once.
# sky130_fd_pr__nfet_01v8__tt.pm3.spice and sky130_fd_pr__pfet_01v8__tt.pm3.spice, the same in every
# bin: toxe, dlc, cgdo (= cgso), and cjs, cjsws, cjswgs with their grading mj* and built-in pb*.
EPSILON_OX = 3.9 * 8.854e-12
FETS = {
    "nfet": dict(toxe=4.148e-9, dlc=9.87908e-9, cgdo=2.449068e-10, area=(1.339749237e-3, 0.44, 0.729),
                 side=(3.67354204e-11, 0.0009, 0.2), gate_side=(2.38232788e-10, 0.8, 0.95578)),
    "pfet": dict(toxe=4.23e-9, dlc=-3.0e-9, cgdo=5.248925e-11, area=(7.380194454e-4, 0.34629, 0.6587),
                 side=(9.888892e-11, 0.29781, 0.7418), gate_side=(2.39155046e-10, 0.9274, 1.4338)),
}
# sky130_fd_pr__cap_mim_m3_1.model.spice: camimc and cpmimc of parameters/montecarlo.spice at mim = 0,
# both sides shrunk by m3_dw of sky130_fd_pr__model__r+c.model.spice (tol_m3 is 0 at typical cap)
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15
MIM_SHRINK = -0.025
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__cap_mim_m3_1": "mim"}

# Nets of the core in the floor, as the extraction names them.
PLATE = "plate"
ND_GATE = r"ndg\d+|ndr"
SLICE = r"xslice\d+|xreplica"
SEGMENT_GATES = ("gsu", "gsl")
BIT_GATES = ("gbt", "gbc")
SLICE_LINES = ("wei", "ws0")
SELECT_PAIRS = (("su", "sub"), ("sl", "slb"))
FLOP_CLOCK = "clkb"
# nets of the top that mark the phases, with the wordlines and the data half-bitlines
PHASE_NETS = {"clock": "clk", "we": "we", "enable": "wlen", "precharge": "pchbl", "sae": "sae"}
DATA_PORT = r"d\d+"
# with random data, half of the data flops change
DATA_ACTIVITY = 0.5

# levels as fractions of VDD
EDGE = 0.5
GROUNDED = 0.1
RESTORED = 0.9
SWITCHING = 0.1
BAND = (0.25, 0.75)
DWELL_NS = 0.3
# block totals against the deck's own figure
BALANCE = 0.01

WRITE_PHASES = ("clock to WE rise", "WE rise to wordline rise", "wordline rise to PLATE fall",
                "boost, PLATE fall to WE fall", "WE fall to bitline restored", "after the restore")
READ_PHASES = ("clock to wordline rise", "wordline rise to SAE rise", "SAE high", "after SAE falls")
SUPPLY_WAVES = "ledger_supply.txt"
CORE_WAVES = "ledger_core_{}.txt"
CHUNK = 80
# The idle blocks' 0 V sources carry a few nA, and at ngspice's default abstol of 1 pA their branch
# currents, not the node voltages, set how many Newton iterations a time point takes.
ABSTOL = "1e-10"
WINDOW = re.compile(r"^meas tran charge_(write|read) integ (i\(\w+\)) from=(\S+) to=(\S+)\s*$", re.MULTILINE)
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LedgerError(Exception):
    pass


# netlists

def logical_lines(lines):
    """(first, last, words) of every element and dot line, continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        text = line.split(";")[0].strip()
        if text.startswith("+") and found:
            first, _, words = found[-1]
            found[-1] = (first, index, words + text[1:].split())
        elif text and not text.startswith("*"):
            found.append((index, index, text.split()))
    return found


def terminals(words):
    """An element's nets, and for an instance its subcircuit."""
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise LedgerError(f"{words[0]}: no nets or no subcircuit")
        return positional[:-1], positional[-1].lower()
    if kind in "crlvi":
        return words[1:3], None
    if kind == "m":
        return words[1:5], None
    raise LedgerError(f"{words[0]}: element kind not handled")


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise LedgerError(f"value {text!r} not understood")
    return float(found.group(1)) * SI.get(found.group(2), 1.0)


def subcircuits(texts):
    """{name: (ports, [(name, nets, subcircuit or kind, params)])} of every subcircuit in the texts."""
    circuits, body = {}, None
    for text in texts:
        for _, _, words in logical_lines(text.splitlines()):
            head = words[0].lower()
            if head == ".subckt":
                body = []
                circuits[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], body)
            elif head == ".ends":
                body = None
            elif body is not None and not head.startswith("."):
                nets, subcircuit = terminals(words)
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                kind = subcircuit or head[0]
                if kind == "c":
                    params["value"] = words[3]
                body.append((head, [net.lower() for net in nets], kind, params))
    return circuits


@dataclass
class Device:
    kind: str
    nets: list
    params: dict
    owner: str

    def size(self, name):
        """A size parameter times the device's multiplier; mf alone gives the multiplier."""
        count = value(self.params.get("m", "1"))
        return count if name == "mf" else value(self.params[name]) * count


def flatten(circuits, name, nets=None, prefix="", owners=None):
    """Flat devices under one subcircuit, nets named by their path, and {instance path: subcircuit}."""
    ports, body = circuits[name]
    mapping = dict(zip(ports, nets if nets is not None else ports))
    owners = {} if owners is None else owners
    devices = []
    for instance, local, kind, params in body:
        flat = [net if net in GROUNDS else mapping.get(net, prefix + net) for net in local]
        if kind in circuits:
            owners[prefix + instance] = kind
            devices += flatten(circuits, kind, flat, prefix + instance + ".", owners)[0]
        elif kind in MODELS or kind == "c":
            devices.append(Device(MODELS.get(kind, kind), flat, params, prefix))
        elif kind != "v":
            raise LedgerError(f"{prefix}{instance}: {kind} is no subcircuit or device that the ledger knows")
    return devices, owners


def graded(capacitance, grading, built_in, vdd):
    """Zero-bias junction capacitance averaged over a reverse bias from 0 to vdd."""
    return capacitance * built_in / (vdd * (1 - grading)) * ((1 + vdd / built_in) ** (1 - grading) - 1)


def capacitances(devices, vdd):
    """{net: {wiring, gate, junction, mim}} in F, from the devices' sizes and the netlist's capacitors. A gate
    overlap counts on the gate and again on its drain or source, under junction."""
    nets = {}

    def add(net, part, amount):
        nets.setdefault(net, dict(wiring=0.0, gate=0.0, junction=0.0, mim=0.0))[part] += amount

    for device in devices:
        if device.kind == "c":
            one, two = device.nets
            if one != two:
                add(one, "wiring", value(device.params["value"]))
                add(two, "wiring", value(device.params["value"]))
        elif device.kind == "mim":
            width = value(device.params["w"]) + MIM_SHRINK
            length = value(device.params["l"]) + MIM_SHRINK
            amount = (MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)) * device.size("mf")
            for net in device.nets:
                add(net, "mim", amount)
        else:
            fet = FETS[device.kind]
            width, length = device.size("w") * 1e-6, value(device.params["l"]) * 1e-6
            drain, gate, source = device.nets[:3]
            add(gate, "gate", EPSILON_OX / fet["toxe"] * width * (length - 2 * fet["dlc"]) + 2 * fet["cgdo"] * width)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                amount = fet["cgdo"] * width
                if area in device.params:
                    side = max(device.size(perimeter) * 1e-6 - width, 0.0)
                    amount += (graded(fet["area"][0], *fet["area"][1:], vdd) * device.size(area) * 1e-12
                               + graded(fet["side"][0], *fet["side"][1:], vdd) * side
                               + graded(fet["gate_side"][0], *fet["gate_side"][1:], vdd) * width)
                add(net, "junction", amount)
    return nets


def total(parts):
    return sum(parts.values()) if parts else 0.0


def static(net):
    return net in (SUPPLY, *GROUNDS) or net.startswith(SUPPLY + "_")


# the patched top

@dataclass
class Instance:
    name: str
    subcircuit: str
    nets: list
    group: str

    def matched(self):
        """The instance's nets that its group's pattern names (its bitlines or its wordline)."""
        patterns = [pattern for group, _, block, pattern in PLACES
                    if group == self.group and block == self.subcircuit and pattern]
        return [net for net in self.nets if any(re.fullmatch(pattern, net) for pattern in patterns)]


def place(name, subcircuit, nets):
    found = {group for group, _, block, pattern in PLACES
             if block == subcircuit and (pattern is None or any(re.fullmatch(pattern, net) for net in nets))}
    if len(found) != 1:
        raise LedgerError(f"instance {name} of {subcircuit} on {' '.join(nets)}: "
                          + ("no supply group takes it" if not found else f"groups {sorted(found)} all take it"))
    return found.pop()


def patch_top(text):
    """The top netlist with the supply of every block on its group's own net, fed by one 0 V source per
    group, and its instances."""
    lines = text.splitlines()
    logical = logical_lines(lines)
    heads = [k for k, (_, _, words) in enumerate(logical) if [w.lower() for w in words[:2]] == [".subckt", TOP]]
    if len(heads) != 1:
        raise LedgerError(f"{len(heads)} definitions of {TOP}")
    ports = [word for word in logical[heads[0]][2][2:] if "=" not in word]
    supply = next((port for port in ports if port.lower() == SUPPLY), None)
    if supply is None:
        raise LedgerError(f"{TOP} has no {SUPPLY} port")
    ends = next((k for k in range(heads[0] + 1, len(logical)) if logical[k][2][0].lower() == ".ends"), None)
    if ends is None:
        raise LedgerError(f"{TOP} has no .ends")
    every_net = {word.lower() for _, _, words in logical[heads[0]:ends] for word in words}

    instances, replaced = [], {}
    for first, last, words in logical[heads[0] + 1:ends]:
        if words[0].startswith("."):
            continue
        nets, subcircuit = terminals(words)
        lowered = [net.lower() for net in nets]
        if subcircuit is None:
            if SUPPLY in lowered:
                raise LedgerError(f"{words[0]} sits on {supply} outside any block")
            continue
        group = place(words[0], subcircuit, lowered)
        if SUPPLY not in lowered:
            raise LedgerError(f"instance {words[0]} has no {supply} net")
        net = f"{SUPPLY}_{group}"
        if net in every_net:
            raise LedgerError(f"{TOP} already has a net {net}")
        positions = [k for k, word in enumerate(words) if k and "=" not in word][:len(nets)]
        changed = list(words)
        for position in positions:
            if changed[position].lower() == SUPPLY:
                changed[position] = net
        replaced[first] = (last, " ".join(changed))
        instances.append(Instance(words[0].lower(), subcircuit, lowered, group))

    groups = [group for group in dict.fromkeys(group for group, _, _, _ in PLACES)
              if any(instance.group == group for instance in instances)]
    sources = ["* each block's supply through its own 0 V source"]
    sources += [f"Vsup_{group} {supply} {SUPPLY}_{group} 0" for group in groups]
    out, index = [], 0
    ends_line = logical[ends][0]
    while index < len(lines):
        if index in replaced:
            last, line = replaced[index]
            out.append(line)
            index = last + 1
            continue
        if index == ends_line:
            out += sources
        out.append(lines[index])
        index += 1
    return "\n".join(out) + "\n", instances, groups


# the patched deck

def included(deck_text):
    """The project files that the deck includes, as (line, path)."""
    found = []
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("$"):
            found.append((line, ROOT / words[1]))
    return found


def top_file(deck_text):
    tops = [(line, path) for line, path in included(deck_text)
            if re.search(rf"^\.subckt\s+{TOP}\s", path.read_text(), re.MULTILINE | re.IGNORECASE)]
    if len(tops) != 1:
        raise LedgerError(f"the deck includes {len(tops)} files that define {TOP}")
    return tops[0]


def macro_instance(deck_text, top_text):
    """The macro's instance name in the deck, and {port of the top: the deck's net on it}."""
    found = [words for _, _, words in logical_lines(deck_text.splitlines())
             if words[0][0].lower() == "x" and terminals(words)[1] == TOP]
    if len(found) != 1:
        raise LedgerError(f"the deck has {len(found)} instances of {TOP}")
    ports, _ = subcircuits([top_text])[TOP]
    nets = [net.lower() for net in terminals(found[0])[0]]
    return found[0][0].lower(), dict(zip(ports, nets))


def windows(deck_text):
    """{write, read: (supply current vector, start, stop)} from the deck's own measures."""
    found = {name: (vector.lower(), value(start), value(stop)) for name, vector, start, stop in WINDOW.findall(deck_text)}
    if set(found) != {"write", "read"}:
        raise LedgerError("the deck has no charge_write and charge_read measures")
    return found


def supply_vectors(macro, groups):
    return [f"i(v.{macro}.vsup_{group})" for group in groups]


def patch_deck(deck_text, top_line, top_copy, supply_waves, core_waves):
    """The deck on the patched top, saving the supply waves in one file and the core's nets in others."""
    lines = deck_text.splitlines()
    saves = [k for k, line in enumerate(lines) if line.lower().startswith(".save")]
    endc = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not saves or len(endc) != 1:
        raise LedgerError(f"the deck has {len(saves)} .save and {len(endc)} .endc lines")
    every = supply_waves + [vector for chunk in core_waves for vector in chunk]
    save_lines = [".save " + " ".join(every[k:k + CHUNK]) for k in range(0, len(every), CHUNK)]
    control = ["set wr_singlescale", "set wr_vecnames", f"wrdata {SUPPLY_WAVES} " + " ".join(supply_waves)]
    control += [f"wrdata {CORE_WAVES.format(k)} " + " ".join(chunk) for k, chunk in enumerate(core_waves)]
    out = [lines[0], f".option abstol={ABSTOL}"]
    for index, line in enumerate(lines[1:], 1):
        if index == endc[0]:
            out += control
        out.append(f".include {top_copy}" if line == top_line else line)
        if index == saves[-1]:
            out += save_lines
    return "\n".join(out) + "\n"


def config_copy(path, deck):
    """A copy of the macro's configuration with the energy bench on the patched deck."""
    text = (ROOT / sweep.CONFIG).read_text()
    original = sweep.bench_entry(sweep.load_config(), BENCH)["deck"]
    pattern = re.compile(rf'^deck = "{re.escape(original)}"$', re.MULTILINE)
    text, count = pattern.subn(f'deck = "{deck}"', text)
    if count != 1:
        raise LedgerError(f"{sweep.CONFIG} names {original} in {count} deck lines, not 1")
    path.write_text(text)
    return path


def core_schematic_names():
    """{extracted name: the schematic's hierarchical name} of the core's inner nets."""
    config = sweep.load_config()
    cell = next(cell for cell in config["cell"] if cell["name"] == CORE)
    files = cell["schematic"] if isinstance(cell["schematic"], list) else [cell["schematic"]]
    circuits = subcircuits([(ROOT / name).read_text() for name in files])
    devices, _ = flatten(circuits, CORE)
    names = {net for device in devices for net in device.nets}
    return {name.replace(".", "_"): name for name in names}


def extracted_core():
    """The core's extracted subcircuit text, from signoff extract."""
    done = subprocess.run(["signoff", "extract", sweep.CONFIG, CORE], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    netlist = ROOT / "build" / "extracted" / f"{CORE}.spice"
    if done.returncode or not netlist.is_file():
        raise LedgerError(f"signoff extract failed:\n{done.stdout}")
    return netlist.read_text()


def core_nets(core_text, core_instance):
    """{net of the extracted core: (its name in the top as extracted, and on the schematic)}."""
    circuits = subcircuits([core_text])
    ports, body = circuits[CORE]
    outer = dict(zip(ports, core_instance.nets))
    names = core_schematic_names()
    probes = {}
    for _, nets, _, _ in body:
        for net in nets:
            if net in (SUPPLY, *GROUNDS) or net in probes:
                continue
            if net in outer:
                probes[net] = (outer[net], outer[net])
            elif net in names:
                probes[net] = (f"{core_instance.name}.{net}", f"{core_instance.name}.{names[net]}")
            else:
                raise LedgerError(f"the extraction's net {net} has no name in the core's schematic")
    return probes


# waves

def canonical(name, core_prefix):
    """A saved vector's name, with the core's inner hierarchy written as the extraction writes it."""
    if name.startswith(core_prefix):
        return core_prefix + name[len(core_prefix):].replace(".", "_")
    return name


def read_run(folder, files, core_prefix):
    """Time and every wave of one run, keyed by canonical names, from {file name: vectors it must hold}."""
    time, merged = None, {}
    for name, vectors in files.items():
        found, waves = read(folder / name)
        waves = {canonical(vector, core_prefix): wave for vector, wave in waves.items()}
        missing = [vector for vector in vectors if canonical(vector_key(vector), core_prefix) not in waves]
        if missing:
            raise WaveError(f"{folder / name}: missing vectors {missing[:5]}")
        if time is None:
            time = found
        elif len(found) != len(time) or np.any(found != time):
            raise WaveError(f"{folder / name}: its time points differ from the other wave files'")
        merged.update(waves)
    return time, merged


def vector_key(vector):
    vector = vector.lower()
    return vector[2:-1] if vector.startswith("v(") else vector


def charge(time, wave, start, stop):
    """Integral of a wave from start to stop, trapezoids on its own points."""
    slack = 1e-6 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise WaveError(f"window {start:g} to {stop:g} s is outside the wave")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def first_edge(time, wave, level, direction, after, before, what):
    found = crossings(time, wave, level, direction)
    found = found[(found > after) & (found < before)]
    if not len(found):
        raise WaveError(f"no {what} between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(found[0])


def extreme(time, waves, names, start, stop, largest):
    """The net of names that reaches the largest maximum (or the lowest minimum) between start and stop."""
    inside = (time >= start) & (time <= stop)
    if largest:
        return max(names, key=lambda name: float(np.max(waves[name][inside])))
    return min(names, key=lambda name: float(np.min(waves[name][inside])))


def write_edges(time, waves, window, vdd, nets):
    """Phase edges of the write cycle, s: the window's start, WE rise, wordline rise, PLATE fall, WE fall,
    written bitline restored, the window's end; and when the written bitline reached ground."""
    start, stop = window
    we = waves[nets["we"]]
    wordline = waves[extreme(time, waves, nets["wordlines"], start, stop, largest=True)]
    bitline = waves[extreme(time, waves, nets["bitlines"], start, stop, largest=False)]
    rise = first_edge(time, we, EDGE * vdd, 1, start, stop, "WE rise")
    selected = first_edge(time, wordline, EDGE * vdd, 1, rise, stop, "wordline rise after WE")
    boost = first_edge(time, waves[nets["plate"]], EDGE * vdd, -1, selected, stop, "PLATE fall after the wordline")
    fall = first_edge(time, we, EDGE * vdd, -1, boost, stop, "WE fall after PLATE")
    restored = first_edge(time, bitline, RESTORED * vdd, 1, fall, stop, "bitline restore after WE")
    grounded = first_edge(time, bitline, GROUNDED * vdd, -1, rise, stop, "written bitline at ground")
    return [start, rise, selected, boost, fall, restored, stop], grounded


def read_edges(time, waves, window, vdd, nets):
    start, stop = window
    wordline = waves[extreme(time, waves, nets["wordlines"], start, stop, largest=True)]
    sae = waves[nets["sae"]]
    selected = first_edge(time, wordline, EDGE * vdd, 1, start, stop, "wordline rise")
    fired = first_edge(time, sae, EDGE * vdd, 1, selected, stop, "SAE rise")
    reset = first_edge(time, sae, EDGE * vdd, -1, fired, stop, "SAE fall")
    return [start, selected, fired, reset, stop]


def unwritten_dip(time, waves, pairs, window, vdd):
    """The lowest voltage that the other half-bitline of a written column reaches in the window, and on
    how many columns it falls below the restore level, or None when no column is written."""
    inside = (time >= window[0]) & (time <= window[1])
    others = []
    for pair in pairs:
        lows = [float(np.min(waves[net][inside])) for net in pair]
        if min(lows) < GROUNDED * vdd:
            others.append(max(lows))
    if not others:
        return None
    return min(others), sum(low < RESTORED * vdd for low in others)


def phase_energies(time, waves, currents, edges, vdd):
    """{group: [pJ per phase]}."""
    return {group: [charge(time, waves[vector], one, two) * vdd * 1e12 for one, two in zip(edges, edges[1:])]
            for group, vector in currents.items()}


def longest_stay(time, wave, low, high, start, stop):
    """The longest (enter, leave) of the wave between low and high inside start..stop, or None."""
    stays = band_stays(time, wave, low, high, start, stop)
    return max(stays, key=lambda stay: stay[1] - stay[0]) if stays else None


def band_stays(time, wave, low, high, start, stop):
    """(enter, leave) of every stay of the wave strictly between low and high inside start..stop."""
    inside = (wave > low) & (wave < high)
    stays = []
    index = 0
    while index < len(wave):
        if not inside[index]:
            index += 1
            continue
        begin = index
        while index < len(wave) and inside[index]:
            index += 1
        enter = time[0] if begin == 0 else boundary(time, wave, begin - 1, low, high)
        leave = time[-1] if index == len(wave) else boundary(time, wave, index - 1, low, high)
        enter, leave = max(enter, start), min(leave, stop)
        if leave > enter:
            stays.append((enter, leave))
    return stays


def boundary(time, wave, index, low, high):
    """Where the wave crosses the band's edge between points index and index + 1."""
    v0, v1 = wave[index], wave[index + 1]
    edge = low if min(v0, v1) <= low else high
    return time[index] + (edge - v0) * (time[index + 1] - time[index]) / (v1 - v0)


# the ledger

def floor_items(devices, owners, circuits, instances, core_name, vdd):
    """(item, group, capacitance per swing in F, swings per write, its nets) of what a write must swing."""
    caps = capacitances(devices, vdd)

    def c(net):
        if net not in caps:
            raise LedgerError(f"the floor's net {net} is not in the netlist")
        return total(caps[net])

    def mean(nets):
        if not nets:
            raise LedgerError("a floor item has no nets")
        return sum(c(net) for net in nets) / len(nets)

    core = core_name + "."
    by_group = {}
    for instance in instances:
        by_group.setdefault(instance.group, []).append(instance)
    bitlines = [net for instance in by_group["prech_data"] for net in instance.matched()]
    wordlines = [net for instance in by_group["wordline"] for net in instance.matched()]
    cell_paths = {path for path, kind in owners.items() if kind == BITCELL}
    cells = [net for net in caps if net.rpartition(".")[0] in cell_paths]
    slices = sorted({found.group(0) for net in caps if net.startswith(core)
                     for found in [re.match(SLICE, net[len(core):])] if found})
    nd_gates = [net for net in caps if net.startswith(core) and re.fullmatch(ND_GATE, net[len(core):])]

    def slice_net(name, leaf):
        return f"{core}{name}_{leaf}"

    gates = [[slice_net(name, gate) for gate in SEGMENT_GATES] for name in slices]
    gates += [[slice_net(name, gate) for gate in BIT_GATES] for name in slices]
    selects = [[core + net for net in pair] for pair in SELECT_PAIRS]

    ports = circuits[FLOP][0]
    flops = by_group["flops"]
    clocks = {instance.nets[ports.index("clk")] for instance in flops}
    if len(clocks) != 1:
        raise LedgerError(f"the input flops take {len(clocks)} clocks")
    clock = clocks.pop()
    data = [instance for instance in flops if re.fullmatch(DATA_PORT, instance.nets[ports.index("d")])]
    local = [f"{instance.name}.{FLOP_CLOCK}" for instance in flops if f"{instance.name}.{FLOP_CLOCK}" in caps]
    toggling = [instance.nets[ports.index("q")] for instance in data]
    toggling += [net for instance in data for net in caps
                 if net.startswith(instance.name + ".") and net != f"{instance.name}.{FLOP_CLOCK}"]
    items = [
        (f"{WORD} half-bitlines to ground and back", "prech_data", mean(bitlines), WORD, bitlines),
        ("one wordline", "wordline", mean(wordlines), 1, wordlines),
        (f"{WORD} cells flipped, one node each", "array", mean(cells), WORD, cells),
        ("PLATE with its boost capacitors", "wa_core", c(core + PLATE), 1, [core + PLATE]),
        (f"{len(nd_gates)} Nd gates", "wa_core", sum(c(net) for net in nd_gates), 1, nd_gates),
        (f"one segment device gate and one bit switch gate in each of {len(slices)} slices", "wa_core",
         sum(mean(pair) for pair in gates), 1, [net for pair in gates for net in pair]),
    ]
    items += [(f"{net.upper()} across the slices", "wa_core", c(core + net), 1, [core + net]) for net in SLICE_LINES]
    items += [
        ("one pair of segment select lines (" + " or ".join("/".join(n.upper() for n in pair) for pair in SELECT_PAIRS)
         + ")", "wa_core", sum(sum(c(net) for net in pair) for pair in selects) / len(selects), 1,
         [net for pair in selects for net in pair]),
        ("clock line " + clock.upper(), "ctrl", c(clock), 1, [clock]),
        (f"local clock inverse of {len(local)} flops", "flops", mean(local), len(local), local),
        (f"{len(data)} data flops and their outputs, half of them changing", "flops",
         sum(c(net) for net in toggling), DATA_ACTIVITY, toggling),
    ]
    return items


def core_table(devices, core_name, time, waves, window, vdd, key):
    """Rows (net, parts in F, swing, charge) of every switching net of the core, largest charge first."""
    core = core_name + "."
    own = [device for device in devices if device.owner.startswith(core)]
    caps = capacitances(own, vdd)
    inside = (time >= window[0]) & (time <= window[1])
    rows = []
    for net, parts in caps.items():
        if static(net):
            continue
        if key(net) not in waves:
            raise WaveError(f"no wave of the core's net {net}")
        wave = waves[key(net)][inside]
        swing = float(np.max(wave) - np.min(wave))
        if swing >= SWITCHING * vdd:
            rows.append((net, parts, swing, total(parts) * swing))
    return sorted(rows, key=lambda row: -row[3])


def gate_kinds(devices, net):
    return {device.kind for device in devices if device.kind in FETS and device.nets[1] == net}


def slow_stages(devices, core_name, time, waves, window, vdd, key, core_current):
    """(both, apart, ungated): core nets that stay in the band for longer than DWELL_NS with their longest
    stay, those that drive both kinds of gate apart from those that drive one kind, and how many drive no
    gate in the core."""
    core = core_name + "."
    own = [device for device in devices if device.owner.startswith(core)]
    nets = sorted({net for device in own for net in device.nets if not static(net)})
    both, apart, ungated = [], [], 0
    for net in nets:
        stay = longest_stay(time, waves[key(net)], BAND[0] * vdd, BAND[1] * vdd, *window)
        if stay is None:
            continue
        enter, leave = stay
        if (leave - enter) * 1e9 <= DWELL_NS:
            continue
        kinds = gate_kinds(own, net)
        if not kinds:
            ungated += 1
            continue
        row = (net, enter, leave, charge(time, core_current, enter, leave), kinds)
        (both if kinds == {"nfet", "pfet"} else apart).append(row)
    return both, apart, ungated


def balance(energies, figure, what):
    summed = sum(sum(values) for values in energies.values())
    if abs(summed - figure) > BALANCE * abs(figure):
        raise LedgerError(f"{what}: the blocks add up to {summed:.4f} pJ against the deck's {figure:.4f} pJ")
    return summed


def revision():
    """The checkout's branch and revision, and whether tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, stdout=subprocess.PIPE, text=True).stdout.strip()

    text = f"revision {git('rev-parse', '--short', 'HEAD')} of branch {git('rev-parse', '--abbrev-ref', 'HEAD')}"
    return text + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def pj(value):
    return f"{value:.3f}"


def ns(value):
    return f"{value * 1e9:.2f}"


def fmt_ff(value):
    return f"{value * 1e15:.1f}"


def counted(swing, vdd):
    """Whether a floor item counts at the row's supply: its nets swing in the run, or were not saved."""
    return swing is None or swing >= EDGE * vdd


def floor_section(floor, vdd, limit):
    rows, summed = [], 0.0
    for item, group, c, count, swing in floor:
        energy = c * count * vdd ** 2 * 1e12
        summed += energy if counted(swing, vdd) else 0.0
        rows.append([item, LABELS[group], fmt_ff(c), f"{count:g}", "not saved" if swing is None else f"{swing:.2f}",
                     pj(energy) if counted(swing, vdd) else f"({pj(energy)})"])
    rows.append(["floor at this supply", "", "", "", "", pj(summed)])
    left_out = [item for item, _, _, _, swing in floor if not counted(swing, vdd)]
    text = ["## Floor", "",
            "What a write must swing at today's device sizes, each item charged once from VDD per write "
            "(C V^2). Capacitances come from the extracted core's wiring where it has them and from device sizes "
            "elsewhere: gates with their overlaps, junctions averaged over a swing from 0 to VDD, MIM capacitors "
            "with their perimeter, and coupling capacitors in full on each of their nets. The swing column is the "
            "largest swing of the item's nets in the extracted run's write window; an item whose nets move by less "
            "than half of VDD there is shown in parentheses and left out of the sum.", "",
            sweep.table(["item", "block", "capacitance (fF)", "times per write", "largest swing (V)", "pJ"], rows)]
    if left_out:
        text.append("Left out because their nets do not swing in this run: " + ", ".join(left_out) + ".")
        text.append("")
    room = limit - summed
    text.append(f"The floor is {summed:.2f} pJ against the row's {limit:g} pJ. "
                + (f"That leaves {room:.2f} pJ for everything else a write draws: the decoder, the controller's own "
                   "lines, the replica columns, the sense amplifiers and the idle current."
                   if room > 0 else f"It leaves no room: these items alone exceed the row by {-room:.2f} pJ, so the "
                   "row cannot be met at today's device sizes without removing some of them."))
    text.append("")
    return text, summed


def phase_section(cycle, phases, edge_names, results, groups):
    runs = list(results)
    text = [f"## Blocks and phases, {cycle} cycle", "",
            sweep.table(["edge"] + [f"{run} (ns)" for run in runs],
                        [[name] + [ns(results[run][cycle + "_edges"][k]) for run in runs]
                         for k, name in enumerate(edge_names)])]
    header = ["block"] + [f"{phase}, {run[:3]}." for phase in phases for run in runs]
    header += [f"total, {run[:3]}." for run in runs]
    rows = []
    for group in groups:
        row = [LABELS[group]]
        for k in range(len(phases)):
            row += [pj(results[run][cycle][group][k]) for run in runs]
        rows.append(row + [pj(sum(results[run][cycle][group])) for run in runs])
    sums = ["sum of the blocks"]
    for k in range(len(phases)):
        sums += [pj(sum(results[run][cycle][group][k] for group in groups)) for run in runs]
    rows.append(sums + [pj(results[run][cycle + "_sum"]) for run in runs])
    rows.append([f"deck's e_{cycle}_pj"] + [""] * (len(phases) * len(runs))
                + [pj(results[run][cycle + "_deck"]) for run in runs])
    text += [sweep.table(header, rows),
             "Columns marked sch. are the schematic run and ext. the extracted core. The phases are integrated with "
             "trapezoids on the saved points, and the blocks must add up to the deck's own figure within "
             f"{BALANCE:.0%}, or the script stops.", ""]
    return text


def ledger(where, results, floor, core_rows, slow, vdd):
    """The ledger's text."""
    runs = list(results)
    extracted = runs[-1]
    groups = list(results[extracted]["write"])
    limit = sweep.row_bound(sweep.load_config(), ROW).high
    text = ["# Write-energy ledger", "",
            f"Bench `{BENCH}` at {where}, on a copy of its deck and of `{TOP}` in which every block of the "
            f"macro takes its supply through its own 0 V source, from `make energy-ledger` at {revision()} "
            "(signoff output in `energy-ledger.log`). It ran once with the extracted write-assist "
            "core (the rest schematic) and once on the schematic (`--schematic`). Each block's energy is its "
            "source's charge times the supply.", ""]
    floor_text, floor_total = floor_section(floor, vdd, limit)
    text += floor_text

    text += phase_section("write", WRITE_PHASES, ["window start", "WE rise", "wordline rise", "PLATE fall", "WE fall",
                                                  "bitline restored", "window end"], results, groups)
    for run in runs:
        grounded, edges, dip = results[run]["grounded"], results[run]["write_edges"], results[run]["dip"]
        lead = (edges[2] - grounded) * 1e9
        line = (f"In the {run} run the written half-bitline is at {GROUNDED:.0%} of VDD at {ns(grounded)} ns, "
                + (f"{abs(lead):.2f} ns {'before' if lead > 0 else 'after'} its wordline rises."
                   if round(lead, 2) else "as its wordline rises."))
        if dip is not None:
            line += (f" The other half-bitline of a written column falls as low as {dip[0]:.2f} V, below "
                     f"{RESTORED:.0%} of VDD on {dip[1]} columns, and its precharge pays for that as well.")
        text.append(line)
    text.append("")
    text += phase_section("read", READ_PHASES, ["window start", "wordline rise", "SAE rise", "SAE fall", "window end"],
                          results, groups)

    rows = [[net, fmt_ff(parts["wiring"]), fmt_ff(parts["gate"]), fmt_ff(parts["junction"]), fmt_ff(parts["mim"]),
             f"{swing:.2f}", f"{q * 1e15:.1f}"] for net, parts, swing, q in core_rows]
    core_charge = sum(row[3] for row in core_rows)
    text += ["## Core nets", "",
             f"Every net of the extracted core that swings by more than {SWITCHING:.0%} of VDD in the write window, "
             "with the core's own share of its capacitance (wiring from the extraction, gates, junctions and "
             "overlaps from device sizes) and its charge, C times its swing (highest less lowest voltage in the "
             "window). Nets that leave the core, such as the bitlines, carry only the core's part, and their charge "
             "is drawn by whichever block drives them.", "",
             sweep.table(["net", "wiring (fF)", "gates (fF)", "junctions and overlaps (fF)", "MIM (fF)", "swing (V)",
                          "charge (fC)"], rows),
             f"Together {core_charge * 1e15:.0f} fC, {core_charge * vdd * 1e12:.2f} pJ at VDD, against the "
             f"{sum(results[extracted]['write'][CORE]):.2f} pJ that the core's own source delivered in the write "
             "window. The sum counts a coupling capacitor on both of its nets and a net charged from another block "
             "as well, so it is an upper bound.", ""]

    both, apart, ungated = slow
    text += ["## Slow stages", "",
             f"Core nets that stay between {BAND[0]:g} VDD and {BAND[1]:g} VDD for more than {DWELL_NS:g} ns at a "
             "time in the write window of the extracted run, with their longest stay and the core supply's charge "
             "over it. These drive both a PMOS and an NMOS gate, so the stage they feed can conduct from rail to "
             "rail while they dwell.", ""]
    text += [sweep.table(["net", "enters (ns)", "leaves (ns)", "dwell (ns)", "core charge over it (fC)"],
                         [[net, ns(enter), ns(leave), f"{(leave - enter) * 1e9:.2f}", f"{q * 1e15:.1f}"]
                          for net, enter, leave, q, _ in both]) if both else "No such net.", ""]
    kinds = {frozenset({"nfet"}): "NMOS only, harmless", frozenset({"pfet"}): "PMOS only"}
    text += [f"Slow nets that drive one kind of gate only ({ungated} more slow nets, mostly series nodes of stacks "
             "and the bitlines, drive no gate in the core):", "",
             sweep.table(["net", "gates", "enters (ns)", "leaves (ns)", "dwell (ns)"],
                         [[net, kinds[frozenset(k)], ns(enter), ns(leave), f"{(leave - enter) * 1e9:.2f}"]
                          for net, enter, leave, _, k in apart]) if apart else "None.", ""]

    shares = {}
    for _, group, c, count, swing in floor:
        if counted(swing, vdd):
            shares[group] = shares.get(group, 0.0) + c * count * vdd ** 2 * 1e12
    missing = sorted(set(groups) - set(BUDGETS))
    if missing or sum(BUDGETS.values()) > limit:
        raise LedgerError(f"the budgets leave out {missing} or add up to more than {limit:g} pJ")
    rows = []
    for group in groups:
        measured = sum(results[extracted]["write"][group])
        rows.append([LABELS[group], pj(shares.get(group, 0.0)), pj(BUDGETS[group]), pj(measured),
                     pj(measured - BUDGETS[group])])
    rows.append(["sum", pj(floor_total), pj(sum(BUDGETS[group] for group in groups)),
                 pj(results[extracted]["write_sum"]),
                 pj(results[extracted]["write_sum"] - sum(BUDGETS[group] for group in groups))])
    text += ["## Budgets", "",
             f"A first proposal of a budget per block within the row's {limit:g} pJ, set against each block's share "
             "of the floor and its figure on the extracted core. The last column is what each block must save to "
             "meet its budget; a negative figure is a block already within it.", "",
             sweep.table(["block", "floor share (pJ)", "budget (pJ)", "extracted (pJ)", "to save (pJ)"], rows)]
    above = [LABELS[group] for group in groups if shares.get(group, 0.0) > sum(results[extracted]["write"][group])]
    if above:
        text.append("A floor share above the block's measured figure (" + ", ".join(above) + ") means that the bench "
                    "swings part of the item outside the write window, or less of it than the item assumes.")
        text.append("")
    under = [LABELS[group] for group in groups if BUDGETS[group] < shares.get(group, 0.0)]
    if under:
        text.append("Budgets below their block's floor share, which the floor's own items must shrink (smaller "
                    "gates, wiring or capacitors) or go to meet: " + ", ".join(under) + ".")
        text.append("")
    return "\n".join(text)


class Setup:
    """The patched top, the nets the ledger reads, and one deck and configuration per run."""

    def __init__(self, work, deck_text):
        self.work = work
        top_line, top_path = top_file(deck_text)
        top_text = top_path.read_text()
        patched, self.instances, self.groups = patch_top(top_text)
        self.macro, self.outside = macro_instance(deck_text, top_text)
        self.windows = windows(deck_text)
        core = [instance for instance in self.instances if instance.subcircuit == CORE]
        if len(core) != 1:
            raise LedgerError(f"{TOP} has {len(core)} instances of {CORE}")
        self.core = core[0]
        self.core_prefix = f"{self.macro}.{self.core.name}."
        self.probes = core_nets(extracted_core(), self.core)
        self.currents = dict(zip(self.groups, supply_vectors(self.macro, self.groups)))

        self.nets = {name: self.deck_name(net) for name, net in PHASE_NETS.items()}
        self.nets["plate"] = self.core_prefix + PLATE
        self.nets["wordlines"] = [self.deck_name(net) for net in self.matched("wordline")]
        self.nets["bitlines"] = [self.deck_name(net) for net in self.matched("prech_data")]
        self.pairs = [[self.deck_name(net) for net in instance.matched()] for instance in self.instances
                      if instance.group == "prech_data"]
        phase_nets = [self.nets[name] for name in PHASE_NETS] + [self.nets["plate"], *self.nets["wordlines"],
                                                                 *self.nets["bitlines"]]
        self.supply_waves = [f"v({self.deck_name(SUPPLY)})", self.windows["write"][0], *self.currents.values(),
                             *[f"v({net})" for net in phase_nets]]

        work.mkdir(parents=True, exist_ok=True)
        self.top_copy = work / f"{TOP}.sp"
        self.top_copy.write_text(patched)
        self.deck_text, self.top_line = deck_text, top_line

    def deck_name(self, net):
        return self.outside.get(net, f"{self.macro}.{net}")

    def key(self, net):
        """The wave of a net of the top, as read_run keys it."""
        return canonical(self.deck_name(net), self.core_prefix)

    def matched(self, group):
        return [net for instance in self.instances if instance.group == group for net in instance.matched()]

    def run_files(self, name, schematic):
        """The configuration of one run, and {wave file: vectors it must hold}. The core's inner nets are
        probed by the names of the netlist that the run simulates, because signoff does not rename a probe
        into the extracted core below the macro's instance."""
        vectors = sorted({f"v({self.deck_name(pair[schematic])})" for pair in self.probes.values()})
        core_waves = [vectors[k:k + CHUNK] for k in range(0, len(vectors), CHUNK)]
        deck = self.work / f"energy-{name}.sp"
        deck.write_text(patch_deck(self.deck_text, self.top_line, self.top_copy.resolve(), self.supply_waves, core_waves))
        config = config_copy(self.work / f"energy-ledger-{name}.toml", deck.resolve())
        return config, {SUPPLY_WAVES: self.supply_waves, **{CORE_WAVES.format(k): chunk for k, chunk in enumerate(core_waves)}}


def run_one(setup, name, schematic, corner, vdd, log):
    """One signoff run of the patched deck: its folder, figures, time and waves."""
    config, files = setup.run_files(name, schematic)
    text = sweep.simulate(config, [BENCH], [corner], setup.work / name, at=[("vdd", [vdd])], samples=0, jobs=1,
                          log=log, schematic=schematic)
    runs = sweep.collect(setup.work / name, BENCH, [corner], text, has_post=False)
    if len(runs) != 1 or runs[0].problem:
        raise LedgerError(f"{name}: {runs[0].problem if runs else 'no run folder'}")
    figures = runs[0].figures
    missing = [figure for figure in ("e_write_pj", "e_read_pj") if figure not in figures]
    if missing:
        raise LedgerError(f"{name}: no figure {', '.join(missing)} in {runs[0].folder / 'run.log'}")
    time, waves = read_run(runs[0].folder, files, setup.core_prefix)
    return runs[0].folder, figures, time, waves


def cycles(setup, name, figures, time, waves):
    """Per cycle: the phase edges and {group: pJ per phase}, checked against the deck's own figures."""
    keyed = {group: vector_key(vector) for group, vector in setup.currents.items()}
    result = {"currents": keyed}
    for cycle, edges_of in (("write", write_edges), ("read", read_edges)):
        _, start, stop = setup.windows[cycle]
        supply = charge(time, waves[setup.key(SUPPLY)], start, stop) / (stop - start)
        edges = edges_of(time, waves, (start, stop), supply, setup.nets)
        if cycle == "write":
            edges, result["grounded"] = edges
            result["supply"] = supply
            result["dip"] = unwritten_dip(time, waves, setup.pairs, (start, stop), supply)
        energies = phase_energies(time, waves, keyed, edges, supply)
        result[cycle] = energies
        result[cycle + "_edges"] = edges
        result[cycle + "_deck"] = figures[f"e_{cycle}_pj"][0]
        result[cycle + "_sum"] = balance(energies, result[cycle + "_deck"], f"{name}, {cycle} cycle")
        print(f"energy-ledger: {name}, {cycle}: blocks {result[cycle + '_sum']:.3f} pJ, deck "
              f"{result[cycle + '_deck']:.3f} pJ", flush=True)
    return result


def core_report(setup, folder, time, waves, result):
    """The floor, the core's nets and its slow stages, from the netlist that the extracted run simulated."""
    circuits = subcircuits([(folder / "run.sp").read_text(), (folder / "cells.spice").read_text()])
    simulated = {net for _, found, _, _ in circuits[CORE][1] for net in found} - {SUPPLY, *GROUNDS}
    if simulated != set(setup.probes):
        raise LedgerError("the run's extracted core has other nets than the extraction the deck saves")
    devices, owners = flatten(circuits, TOP)
    window = setup.windows["write"][1:]
    supply = result["supply"]
    inside = (time >= window[0]) & (time <= window[1])
    floor = []
    for item, group, c, count, nets in floor_items(devices, owners, circuits, setup.instances, setup.core.name, supply):
        swings = [float(np.ptp(waves[setup.key(net)][inside])) for net in nets if setup.key(net) in waves]
        floor.append((item, group, c, count, max(swings) if swings else None))
    rows = core_table(devices, setup.core.name, time, waves, window, supply, setup.key)
    slow = slow_stages(devices, setup.core.name, time, waves, window, supply, setup.key,
                       waves[result["currents"][CORE]])
    return floor, rows, slow


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)

    config = sweep.load_config()
    row = next(row for row in config["spec"] if row["name"] == ROW)
    corner, vdd = row["corners"][0], float(row["at"]["vdd"])
    work, record, log = sweep.folders(args, "energy-ledger")
    setup = Setup(work, (ROOT / sweep.bench_entry(config, BENCH)["deck"]).read_text())

    results = {}
    for name, schematic in (("schematic", True), ("extracted", False)):
        folder, figures, time, waves = run_one(setup, name, schematic, corner, vdd, log)
        results[name] = cycles(setup, name, figures, time, waves)
        if not schematic:
            floor, rows, slow = core_report(setup, folder, time, waves, results[name])

    text = ledger(f"{corner}, {vdd:.2f} V", results, floor, rows, slow, results["extracted"]["supply"])
    (record / "energy-ledger.md").write_text(text)
    print(f"energy-ledger: wrote {record / 'energy-ledger.md'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LedgerError, WaveError, sweep.SweepError) as error:
        sys.exit(f"energy-ledger: {error}")
