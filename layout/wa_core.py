"""Layout of the write-assist core wa_core, drawn with klayout.db from its SPICE netlists as a fixed floorplan."""
import itertools
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ["macro/wa_core.sp", "macro/wdslice.sp", "macro/plate.sp", "macro/wselect.sp", "macro/firelatch.sp", "macro/platecmd.sp", "macro/release.sp", "macro/wbias.sp", "macro/reclamp.sp"]
BENCH = "benches/core.sp"  # inner nets it probes are labelled, so that they keep their names in the extraction
MOS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The floorplan. A row runs from the device named to the next row's, in netlist order.
SLICE_ROWS = [  # from the capacitors down
    "XMNNDb",   # Nd gate driver (PLATE, WS0), next to the plate bands
    "XMND",     # boost node pull-down
    "XMNgsu",   # upper segment gate driver (SU, SUB)
    "XMSU",     # bit switches and segment devices, sharing T, NBOOST and C
    "XMNgsl",   # lower segment gate driver (SL, SLB)
    "XMNgbt",   # true-side bit switch driver
    "XMNgbc",   # complement-side bit switch driver
    "XMPwd",    # decode: data inverter, true-side pull-up and inverter
    "XMPbta",   # decode: the devices gated by WE
    "XMPbcb",   # decode: complement-side pull-up and inverter
]
STACK = [  # from the plate bands down, beside the replica slice: [(block, first device or None for all of it)]
    [("plate", "XMPout")],      # plate line outputs
    [("plate", "XMPgp")],       # their gate drives
    [("plate", "XMPrg")],       # plate command and replica Nd detector
    [("platecmd", "XMPclr")],   # its delay chain
    [("platecmd", "XMPws1r")],  # and the NOR that drives WS1
    [("firelatch", None)],
    [("wselect", None)],
    [("reclamp", None)],
    [("release", None)],
    [("wbias", None)],
]
SHIELDED = {"wbias": ["wbias", "wbn"], "release": ["wbias", "rel_a", "rel"]}  # between ground tracks, and risers
TURNED = {"release"}  # rows drawn from right to left, so that their outputs lie nearest the array

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
              mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44),
              m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
              m1_label=(68, 5), m2_label=(69, 5), m3_label=(70, 5))

# dimensions in nm
COLUMN = 400           # terminal column pitch
TRACK = 420            # met2 track pitch
TRACK0 = -700          # track next to the devices
WMAX = 2000            # widest finger
GAP, WELL_GAP = 270, 520   # diffusion spacing, and across a well edge
NWELL_SPACE = 1270
TAP_EVERY = 12000      # Magic allows 15 um from diffusion to its tap
ROW_GAP = 200          # from a channel's last pad to the next row
SLOT = 700             # met3 riser pitch
PITCH_MAX = 8420
CAP_LIFT = 1500        # lowest plate band above the first slice row
BAND_GAP = 1300        # between plate bands: bottom plates 1.2 um apart
SUPPLY = 1000          # supply and plate riser width
FULL = 100             # tracks that cross the tile stop this far from its edges; the top cell bridges them


def read_spice(paths):
    """{subckt: (ports, [(name, nodes, params)])}, names and nets in lower case."""
    lines = []
    for path in paths:
        for raw in (ROOT / path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    circuits, items = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            items = []
            circuits[words[1]] = ([w for w in words[2:] if "=" not in w], items)
        elif words[0] == ".ends":
            items = None
        elif items is not None and words[0][0] in "xc":
            items.append((words[0], [w for w in words[1:] if "=" not in w], dict(w.split("=", 1) for w in words[1:] if "=" in w)))
    return circuits


def nm(text):
    return round(float(text) * 1000 / 5) * 5


def devices_of(items):
    """MOSFETs as dicts, in netlist order, and MIM capacitors as (top, bottom, w, l)."""
    mos, caps = [], []
    for name, nodes, params in items:
        if nodes[-1] in MOS:
            d, g, s, b = nodes[:4]
            mos.append(dict(name=name, kind=MOS[nodes[-1]], d=d, g=g, s=s, b=b, w=nm(params["w"]), l=nm(params["l"]),
                            m=int(float(params.get("m", 1)))))
        elif nodes[-1] == MIM:
            caps += [(nodes[0], nodes[1], nm(params["w"]), nm(params["l"]))] * int(float(params.get("m", 1)))
        else:
            raise SystemExit(f"{name}: this script draws MOSFETs and MIM capacitors only")
    return mos, caps


def cut(devs, firsts, what):
    """The runs of devices that start at the named devices, as {first: run}; every device falls in one."""
    names = [dev["name"] for dev in devs]
    missing = [f for f in firsts if f.lower() not in names]
    if missing or len(set(firsts)) != len(firsts):
        raise SystemExit(f"{what}: row starts {missing or firsts} are not devices of it, or repeat")
    at = sorted(names.index(f.lower()) for f in firsts)
    if at[0] != 0:
        raise SystemExit(f"{what}: devices {names[:at[0]]} come before the first row and would not be placed")
    return {names[a]: devs[a:b] for a, b in zip(at, at[1:] + [len(devs)])}


class Cell:
    """A cell with boxes in nm."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer + "_label"])).insert(db.Text(text, db.Trans(x, y)))

    def place(self, other, x=0, y=0):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(x, y)))

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y, width=300):
        """Via2 from a met2 track along x at y up to a met3 line of this width across it."""
        xs = [x] if width < 600 else [c + 100 for c in cuts(x - width // 2, x + width // 2, 200, 200, 0)]
        for c in xs:
            self.box("via2", c - 100, y - 100, c + 100, y + 100)
        self.box("m2", xs[0] - 185, y - 140, xs[-1] + 185, y + 140)
        self.box("m3", xs[0] - 165, y - 165, xs[-1] + 165, y + 165)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("m3", x - 190, y - 165, x + 190, y + 165)
        self.box("m4", x - 165, y - 165, x + 165, y + 165)

    def riser(self, x, ys, lo=None, hi=None, width=300):
        """A met3 line at x through the tracks at ys (a via2 on each), from lo to hi if they reach further."""
        ends, half = list(ys) + [v for v in (lo, hi) if v is not None], max(width // 2, 165)  # as wide as its pads
        y0, y1 = min(ends) - (165 if lo is None else 0), max(ends) + (165 if hi is None else 0)
        grow = max(0, 730 - (y1 - y0)) // 10 * 5 + 5  # met3's least area
        self.box("m3", x - half, y0 - grow, x + half, y1 + grow)
        for y in ys:
            self.via2(x, y, width)


def cuts(lo, hi, size, space, margin):
    """Lower edges of as many cuts as fit in [lo, hi], centred."""
    n = max(1, (hi - lo - 2 * margin + space) // (size + space))
    start = lo + (hi - lo - n * size - (n - 1) * space) // 10 * 5
    return [start + i * (size + space) for i in range(n)]


def fingers(w):
    """Equal finger widths, on the 5 nm grid, none over WMAX."""
    for n in range(-(-w // WMAX), w // 420 + 1):
        if w % (5 * n) == 0:
            return [w // n] * n
    raise ValueError(f"no finger split for w = {w} nm")


def step(length):
    """From a contact column to the centre of the next gate: 0.055 um from contact to gate, and the met1 pitch."""
    return max(COLUMN, -(-(140 + length // 2) // 5) * 5)


def sd_column(cell, x, w):
    """Contacts of a source, drain or tap column of height w; returns the extent its met1 must cover."""
    licons = cuts(0, w, 170, 170, 60)
    for y in licons:
        cell.box("licon", x - 85, y, x + 85, y + 170)
    y0, y1 = licons[0] - 80, licons[-1] + 250
    y0, y1 = (y0, y1) if y1 - y0 >= 350 else ((y0 + y1) // 10 * 5 - 175, (y0 + y1) // 10 * 5 + 175)
    cell.box("li", x - 85, y0, x + 85, y1)
    tops = [y + 170 for y in cuts(y0, y1, 170, 190, 0)]
    for top in tops:
        cell.box("mcon", x - 85, top - 170, x + 85, top)
    return tops[0] - 230, tops[-1] + 60


def gate_head(cell, x, w, length):
    """A gate over diffusion [0, w] with its contact below; returns the extent its met1 must cover."""
    half = max(135, length // 2)
    cell.box("poly", x - length // 2, -500, x + length - length // 2, w + 130)
    cell.box("poly", x - half, -500, x + half, -170)
    cell.box("licon", x - 85, -420, x + 85, -250)
    cell.box("mcon", x - 85, -420, x + 85, -250)
    cell.box("li", x - 85, -510, x + 85, -160)
    cell.box("npc", x - 185, -520, x + 185, -150)
    return -480, -190


def legs(dev, turned):
    """A device's fingers as (left, gate, right, l), its drain on the left unless turned."""
    widths = fingers(dev["w"])
    a, b = (dev["s"], dev["d"]) if turned else (dev["d"], dev["s"])
    return widths[0], [((a, dev["g"], b) if i % 2 == 0 else (b, dev["g"], a)) + (dev["l"],) for i in range(len(widths))]


def runs(devs):
    """Diffusion runs in netlist order: a device joins the run before it when it is of the same kind, body and
    finger width and has the run's last net at one end. A run starts drain left unless turning its first
    device lets the next one join, so series stacks keep one orientation; a device gated by the diode before it
    (a mirror) starts its own run, in the diode's orientation."""
    units = [dev for dev in devs for _ in range(dev["m"])]
    out = []
    for i, dev in enumerate(units):
        (w, plain), (_, turned) = legs(dev, False), legs(dev, True)
        key = (dev["kind"], dev["b"], w)
        mirror = i and units[i - 1]["d"] == units[i - 1]["g"] == dev["g"]
        if out and out[-1][0] == key and out[-1][1][-1][2] in (plain[0][0], turned[0][0]) and not mirror:
            out[-1][1].extend(plain if plain[0][0] == out[-1][1][-1][2] else turned)
            continue
        if i + 1 < len(units) and not units[i + 1]["g"] == dev["d"] == dev["g"]:
            wn, nxt = legs(units[i + 1], False)
            ends = (nxt[0][0], nxt[-1][2]) if (units[i + 1]["kind"], units[i + 1]["b"], wn) == key else ()
            if plain[-1][2] not in ends and turned[-1][2] in ends:
                plain = turned
        out.append((key, list(plain)))
    return out


def run_length(run):
    return 290 + 2 * sum(step(leg[3]) for leg in run)


class Row:
    """Devices in netlist order along x over diffusion y in [0, w], gate contacts below, and under them a channel
    with one met2 track per net. Positions in the row's own frame; dx, dy place it."""

    def __init__(self, layout, name, devs, lean=False, turned=False):
        """lean: the row's NMOS lean on the substrate taps of the rows beside it; turned: drawn right to left."""
        self.cell, self.devs, self.dx, self.dy, self.turned = Cell(layout, name), devs, 0, 0, turned
        cell, found = self.cell, runs(devs)
        self.height = height = max([key[2] for key, _ in found] + [410])
        self.terms, elements, x, ptap = [], [], 0, 0 if lean else None  # terms: (x, net, met1 bottom, met1 top)
        kinds = []

        def tap(x, kind, body):
            self.terms.append((x + 205, body) + sd_column(cell, x + 205, height))
            cell.box("tap", x, 0, x + 410, height)
            elements.append((x, x + 410, "nsdm" if kind == "p" else "psdm"))
            return x + 410 + GAP

        islands = [(key, list(group)) for key, group in itertools.groupby(found, key=lambda r: r[0][:2])]
        for n, ((kind, body), group) in enumerate(islands):
            x += WELL_GAP if n else 0
            first = x
            span = sum(run_length(run) for _, run in group) + GAP * (len(group) - 1)
            tapped = ptap if kind == "n" else None  # an island of NMOS may lean on the row's last substrate tap
            # the last island of a row has its tap at its far end, so that it meets the island before it
            late = n and n == len(islands) - 1 and (tapped is None or x + span - tapped > TAP_EVERY) and span <= TAP_EVERY
            if late:
                tapped = x + span + GAP
            elif tapped is None or x + span - tapped > TAP_EVERY:
                tapped, x = x, tap(x, kind, body)
            for (_, _, w), run in group:
                if x + run_length(run) - tapped > TAP_EVERY:
                    tapped, x = x, tap(x, kind, body)
                col = x + 145
                self.terms.append((col, run[0][0]) + sd_column(cell, col, w))
                for _, gate, right, length in run:
                    g = col + step(length)
                    self.terms.append((g, gate) + gate_head(cell, g, w, length))
                    col = g + step(length)
                    self.terms.append((col, right) + sd_column(cell, col, w))
                cell.box("diff", x, 0, col + 145, w)
                elements.append((x, col + 145, "nsdm" if kind == "n" else "psdm"))
                x = col + 145 + GAP
                if col + 145 - tapped > TAP_EVERY:  # a chain longer than the tap pitch gets a tap beyond it too
                    tapped, x = x, tap(x, kind, body)
            if late:
                x = tap(x, kind, body)
            x -= GAP
            if kind == "p":
                cell.box("nwell", first - 180, -180, x + 180, height + 180)
            else:
                ptap = tapped
            kinds += [kind]
        self.length, self.ends, self.elements = x, (kinds[0], kinds[-1]), elements
        self.top = height + 180

    def implants(self, period=None):
        """Implants between the elements; in a row repeated at this period they meet those of the next copy."""
        margin = (period - self.length) // 10 * 5 if period else 125
        elements = self.elements
        for (x0, x1, implant), before, after in zip(elements, [None] + elements[:-1], elements[1:] + [None]):
            lo = (before[1] + x0) // 10 * 5 if before else x0 - margin
            hi = (x1 + after[0]) // 10 * 5 if after else x1 + margin
            self.cell.box(implant, lo, -125, hi, self.height + 125)

    def wrap(self):
        """The least space from this row's end to its start in the next tile."""
        return 2 * 180 + NWELL_SPACE if self.ends == ("p", "p") else WELL_GAP

    def nets(self):
        return list(dict.fromkeys(net for _, net, _, _ in sorted(self.terms)))

    def at(self, x):
        """From the row's frame to its parent's."""
        return self.dx + (self.length - x if self.turned else x)

    def xs(self, net):
        return [self.at(x) for x, n, _, _ in self.terms if n == net]

    def place(self, parent):
        turn = db.Trans(db.Trans.M90, self.dx + self.length, self.dy) if self.turned else db.Trans(self.dx, self.dy)
        parent.cell.insert(db.CellInstArray(self.cell.cell.cell_index(), turn))

    @property
    def y(self):
        return {net: self.dy + TRACK0 - TRACK * i for i, net in enumerate(self.order) if net}

    def bottom(self):
        return self.dy + TRACK0 - TRACK * (len(self.order) - 1) - 165

    def wire(self, order, reach, wide):
        """Tracks in this order (None leaves one empty), each spanning its terminals and the x of reach[net] (in
        the parent's frame; a pair (x0, x1) spans that much); a drop from each terminal to its net's track."""
        self.order = order
        y_of = {net: TRACK0 - TRACK * i for i, net in enumerate(order) if net}
        for net, y in y_of.items():
            xs = [x + 160 * side for x in self.xs(net) for side in (-1, 1)] + [v for v in reach.get(net, ()) if v is not None]
            half, back = 140 if net in wide else 130, (lambda x: self.length - x + self.dx) if self.turned else (lambda x: x - self.dx)
            self.cell.box("m2", back(min(xs)), y - half, back(max(xs)), y + half)
        for x, net, lo, hi in self.terms:
            if net not in y_of:
                self.cell.box("m1", x - 130, min(lo, hi - 330), x + 130, hi)
                continue
            y = y_of[net]
            if net in wide or y + 160 + 140 > -520:
                self.cell.box("m1", x - 130, y - 160, x + 130, hi)
            else:  # minimum width between the pads halves a drop's coupling to its neighbours
                self.cell.box("m1", x - 70, y, x + 70, -520)
                self.cell.box("m1", x - 130, min(lo, -520), x + 130, hi)
                self.cell.box("m1", x - 130, y - 160, x + 130, y + 160)
            self.cell.via1(x, y)


def assign(risers, slots, margin, spaced=()):
    """Give each riser the free slot nearest the x it wants; risers in one slot keep margin between them, and
    the slots beside a spaced net's riser stay empty where they can."""
    taken = {s: [] for s in slots}
    apart = lambda r, lo, hi: r["hi"] + margin <= lo or r["lo"] >= hi + margin
    for r in sorted(risers, key=lambda r: (r.get("fixed") is None, r["net"] not in spaced, r["lo"] - r["hi"], r["want"])):
        guard = dict(r, lo=r["guard"][0], hi=r["guard"][1]) if "guard" in r else None  # ground risers on both sides
        free = [s for s in slots if all(apart(r, lo, hi) for lo, hi, _ in taken[s]) and r.get("fixed") in (None, s)]
        if guard:
            free = [s for s in free if all(t in taken and all(apart(guard, lo, hi) for lo, hi, _ in taken[t]) for t in (s - SLOT, s + SLOT))]
        if not free:
            raise SystemExit(f"no met3 slot left for the riser of {r['net']}")
        beside = lambda s: any(net in spaced and not apart(r, lo, hi) for t in (s - SLOT, s + SLOT) for lo, hi, net in taken.get(t, []))
        r["x"] = min(free, key=lambda s: (beside(s), abs(s - r["want"])))
        taken[r["x"]].append((r["lo"], r["hi"], r["net"]))
        for t in (r["x"] - SLOT, r["x"] + SLOT) if guard else ():
            taken[t].append((guard["lo"], guard["hi"], "(guard)"))


def top_plate(cell, x, y, w, length):
    """Via3 over a capacitor's top plate and met4 over them."""
    for vx in cuts(x + 140, x + w - 140, 200, 200, 0):
        for vy in cuts(y + 140, y + length - 140, 200, 200, 0):
            cell.box("via3", vx, vy, vx + 200, vy + 200)
    cell.box("m4", x, y, x + w, y + length)


def slice_tile(layout, name, circuits, slices, outside):
    """The slice tile, and where its nets, plate bands and access points lie. outside: the nets that the slices
    share with blocks beyond the array."""
    ports, items = circuits[name]
    mos, caps = devices_of(items)
    ground = next(dev["b"] for dev in mos if dev["kind"] == "n")
    power = next(dev["b"] for dev in mos if dev["kind"] == "p")
    supplies = {ground, power}
    runs_of = cut(mos, SLICE_ROWS, name)
    rows, tapped = [], False
    for i, first in enumerate(SLICE_ROWS):  # a row with no NMOS on ground leans on the taps of the row above
        devs = runs_of[first.lower()]
        lean = tapped and not any(dev["kind"] == "n" and ground in (dev["d"], dev["s"], dev["g"]) for dev in devs)
        rows.append(Row(layout, f"{name}_row{i}", devs, lean=lean))
        tapped = any(net == ground for _, net, _, _ in rows[-1].terms)
    boosted = {cap[0] for cap in caps}
    if len(boosted) != 1:
        raise SystemExit("the slice's capacitors have top plates on different nets; this script gives them one strap")
    nb = boosted.pop()
    bands = sorted(dict.fromkeys(cap[1] for cap in caps), key=lambda pin: not any(pin in row.nets() for row in rows))
    pitch = -(-max(row.length + row.wrap() for row in rows) // 20) * 20
    if pitch > PITCH_MAX:
        raise SystemExit(f"the slice rows need a pitch of {pitch} nm, more than {PITCH_MAX}")
    for row in rows:
        row.dx = (pitch - row.length) // 10 * 5
        row.implants(pitch)

    # Nets that follow the boost node down: those it reaches through NMOS channels. They take the tracks
    # next to the devices, since their wiring to anything static is boosted load.
    riding, grew = {nb}, True
    while grew:
        grew = False
        for dev in mos:
            if dev["kind"] == "n" and {dev["d"], dev["s"]} & riding and not {dev["d"], dev["s"]} <= riding | supplies:
                riding |= {dev["d"], dev["s"]} - supplies
                grew = True
    count = {}
    for row in rows:
        for _, net, _, _ in row.terms:
            count[net] = count.get(net, 0) + 1
    tracked = {net for net, n in count.items() if n > 1} | {pin for pin in bands if pin in count}

    # Pins: those joined between slices cross the tile; the others are reached where an instance ties them to a
    # supply or takes them out of the array (an access point, one slot for the pin).
    shared = {pin for pin in ports if pin in count and pin not in bands and any(a[pin] == b[pin] for (_, a), (_, b) in zip(slices, slices[1:]))}
    for pin in shared - supplies:
        if sum(pin in row.nets() for row in rows) != 1:
            raise SystemExit(f"the shared line on pin {pin} would enter the slice in several rows; its devices must share a row")
    access = {}
    for k, (inst, pins) in enumerate(slices):  # a pin that is only labelled needs no track
        for pin in set(ports) - supplies - set(bands):
            net = pins[pin]
            if net in (pins[ground], pins[power]):
                access.setdefault(pin, {})["tie"] = ground if net == pins[ground] else power
            elif net in outside or pin in shared:
                access.setdefault(pin, {}).setdefault("land", []).append(k)
    tracked |= set(access)
    in_rows = {net: [i for i, row in enumerate(rows) if net in row.nets()] for net in tracked}
    for pin, use in access.items():
        supply = use.get("tie")
        use["row"] = next((i for i in in_rows[pin] if supply in rows[i].nets()), in_rows[pin][-1])
        if supply:
            use["to"] = min((i for i in range(len(rows)) if supply in rows[i].nets()), key=lambda i: abs(i - use["row"]))

    # track order: the boost node, the lines from outside (each slice adds their drops) with a boosted net between
    # two of them, the other boosted nets, the other inner nets, the other pins, the supplies
    for row in rows:
        nets = [net for net in row.nets() if net in tracked]
        lines = [net for net in nets if "land" in access.get(net, {}) and net not in riding]
        others = [net for net in nets if net in riding and net != nb]
        row.order = [net for net in nets if net == nb]
        for k, net in enumerate(lines):
            row.order += [net] + (others[k:k + 1] if k < len(lines) - 1 else [])
        row.order += [net for net in others if net not in row.order]
        row.order += [net for net in nets if net not in row.order and net not in ports]
        row.order += [net for net in nets if net not in row.order and net not in supplies] + [net for net in nets if net in supplies]
    y = 0
    for row in rows:
        row.dy = y - row.top
        y = row.bottom() - ROW_GAP
    # the met4 lines of one row spread over its height, from its top to its foot, so that they couple little
    for i, row in enumerate(rows):
        mine = [pin for pin in row.order if "land" in access.get(pin, {}) and access[pin]["row"] == i]
        top_y, low_y = row.dy + row.height - 400, row.bottom() + 165
        for k, pin in enumerate(mine):  # a line alone in its row stays at its track
            access[pin]["y4"] = row.y[pin] if len(mine) == 1 else (top_y - (top_y - low_y) * k // (len(mine) - 1)) // 5 * 5

    # risers, by rows spanned; row -1 is the capacitors
    risers = []  # the supply tracks join at the ends of the array
    for net, where in in_rows.items():
        if net in supplies:
            continue
        lo, hi = min(where), max(where)
        if net == nb or net in bands:
            lo = -1
        if hi > lo:
            xs = [x for i in where for x in rows[i].xs(net)]
            risers.append(dict(net=net, lo=lo, hi=hi, want=sum(xs) // len(xs)))
    for pin, use in access.items():
        lo, hi = sorted((use["row"], use.get("to", use["row"])))
        xs = rows[use["row"]].xs(pin)
        risers.append(dict(net=pin, lo=lo, hi=hi, want=(min(xs) + max(xs)) // 2, access=True))
    width = max(sum(c[2] for c in caps if c[1] == pin) + 1500 * (sum(c[1] == pin for c in caps) - 1) for pin in bands)
    slots = list(range(SLOT // 2, pitch - SLOT // 2 + 1, SLOT))
    x_nb = min([s for s in slots if s >= width + 765 and s <= pitch - 600] or [None])
    if x_nb is None:
        raise SystemExit(f"the capacitors, {width} nm wide on one band, and their strap do not fit the pitch of {pitch} nm")
    next(r for r in risers if r["net"] == nb)["fixed"] = x_nb
    assign(risers, slots, 1, spaced=[nb])
    reach = {}
    for r in risers:
        for i in range(max(r["lo"], 0), r["hi"] + 1):
            reach.setdefault((i, r["net"]), []).append(r["x"])
        if r.get("access"):
            access[r["net"]]["x"] = r["x"]
    tile = Cell(layout, name)
    for i, row in enumerate(rows):
        full = {net: [FULL, pitch - FULL] for net in row.order if net in supplies}
        row.wire(row.order, {net: reach.get((i, net), []) + full.get(net, []) for net in row.order if net}, supplies)
        row.place(tile)

    # plate bands, the lowest first, with the capacitors and their straps
    band_y, y, caps_at = {}, CAP_LIFT, []
    for pin in bands:
        mine = [cap for cap in caps if cap[1] == pin]
        tall = max(cap[3] for cap in mine)
        band_y[pin] = (y, y + tall + 280)
        tile.box("m3", 0, y, pitch, y + tall + 280)
        x1 = x_nb - 465
        if x1 - sum(cap[2] + 1500 for cap in mine) + 1500 < 600:
            raise SystemExit(f"the capacitors on {pin} do not fit beside their strap in the pitch of {pitch} nm")
        for i, (_, _, w, length) in enumerate(mine):
            tile.box("capm", x1 - w, y + 140, x1, y + 140 + length)
            strap = Cell(layout, f"strap_{pin}{i}")
            top_plate(strap, x1 - w, y + 140, w, length)
            strap.box("m4", x1, y + 140 + length // 2 - 165, x_nb + 165, y + 140 + length // 2 + 165)
            tile.place(strap)
            caps_at.append(y + 140 + length // 2)
            x1 -= w + 1500
        y += tall + 280 + BAND_GAP
    land = CAP_LIFT - 1400  # the boost node's riser ends 1.2 um below the bottom plates
    tile.via3(x_nb, land)
    tile.box("m4", x_nb - 165, land - 165, x_nb + 165, max(caps_at) + 165)
    for r in risers:
        if r.get("access"):
            continue
        ys = [rows[i].y[r["net"]] for i in range(max(r["lo"], 0), r["hi"] + 1) if r["net"] in rows[i].y]
        tile.riser(r["x"], ys, hi=land if r["net"] == nb else band_y[r["net"]][0] if r["net"] in bands else None)
    return dict(cell=tile, pitch=pitch, rows=rows, bands=band_y, access=access, supplies=(ground, power))


def bench_probes():
    """Names the nets that the core bench probes keep in the extraction: INSTANCE_NET for v(xcore.INSTANCE.NET)
    and NET for v(xcore.NET)."""
    text = (ROOT / BENCH).read_text().lower() if (ROOT / BENCH).exists() else ""
    return sorted(set("_".join(m for m in found if m) for found in re.findall(r"v\(xcore\.(?:(x\w+)\.)?(\w+)\)", text)))


def draw():
    circuits = read_spice(SCHEMATIC)
    ports, items = circuits["wa_core"]
    instances = [(name, nodes[-1], dict(zip(circuits[nodes[-1]][0], nodes[:-1]))) for name, nodes, _ in items if nodes[-1] in circuits]
    _, dummies = devices_of([item for item in items if item[1][-1] not in circuits])
    kinds = {sub for _, sub, _ in instances}
    slice_name = next(sub for sub in kinds if devices_of(circuits[sub][1])[1])
    slices = [(name, pins) for name, sub, pins in instances if sub == slice_name]
    blocks = {sub: (name, pins) for name, sub, pins in instances if sub != slice_name}
    if len(blocks) != len(instances) - len(slices) or set(blocks) != {b for row in STACK for b, _ in row}:
        raise SystemExit(f"STACK must place each block once: the core holds {sorted(blocks)}")
    outside = {net for _, pins in blocks.values() for net in pins.values()}
    # the slice that the timing blocks take a net from alone (the boost replica) goes at the array's edge beside them
    alone = lambda pins: any(net in outside and sum(net in p.values() for _, p in slices) == 1 for net in pins.values())
    slices.sort(key=lambda item: alone(item[1]))
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "wa_core")
    tile = slice_tile(layout, slice_name, circuits, slices, outside)
    pitch, rows, ground, power = tile["pitch"], tile["rows"], *tile["supplies"]
    vss, vdd = slices[0][1][ground], slices[0][1][power]
    if len(dummies) != 2 or any(cap[:2] != (vss, vss) for cap in dummies):
        raise SystemExit("this script draws two dummy capacitors, both plates on ground, one at each end of the slices")
    for k, _ in enumerate(slices):
        top.place(tile["cell"], k * pitch, 0)
    n = len(slices)
    labelled = {}

    def label(layer, net, x, y):
        if net not in labelled:
            labelled[net] = (x, y)
            top.label(layer, net, x, y)

    # Timing stack: plate line risers and the stack's own supply risers beside the array, then the block rows.
    x_vss, x_vdd = [-2700, n * pitch + 1100], [-1000, n * pitch + 2600]
    x_plate = {pin: n * pitch + 4100 + 1500 * i for i, pin in enumerate(tile["bands"])}
    s_vdd, s_vss = n * pitch + 4100 + 1500 * len(x_plate), n * pitch + 5600 + 1500 * len(x_plate)
    x_stack = s_vss + 1000
    band_net = {slices[0][1][pin]: pin for pin in tile["bands"]}
    stack = []
    for i, segments in enumerate(STACK):
        devs = []
        for block, first in segments:
            inst, pins = blocks[block]
            mos, _ = devices_of(circuits[block][1])
            firsts = [f for row in STACK for b, f in row if b == block]
            seg = mos if firsts == [None] else cut(mos, firsts, block)[first.lower()]
            rename = lambda net: pins.get(net, f"{inst}_{net}")
            devs += [dict(dev, d=rename(dev["d"]), g=rename(dev["g"]), s=rename(dev["s"]), b=rename(dev["b"])) for dev in seg]
        row = Row(layout, f"stack_row{i}", devs, turned=any(b in TURNED for b, _ in segments))
        row.implants()
        row.dx = x_stack
        shielded = [blocks[b][1].get(net, f"{blocks[b][0]}_{net}") for b, _ in segments for net in SHIELDED.get(b, [])]
        shielded = [net for net in shielded if net in row.nets()]
        count = lambda net: sum(n == net for _, n, _, _ in row.terms)  # the nets with most drops nearest the devices
        order = sorted((net for net in row.nets() if net not in (vdd, vss) and net not in shielded), key=lambda net: -count(net))
        order += [net for net in (vdd, vss) if net in row.nets() or shielded and net == vss]
        for k, net in enumerate(shielded):
            order += [net, f"(shield){i}.{k}"]
        row.order, row.shielded = order, shielded
        stack.append(row)
    width = max(row.length for row in stack) + 1200
    yb0 = tile["bands"][next(iter(tile["bands"]))][0]
    y = yb0 - 1500
    for row in stack:
        row.dy = y - row.top
        y = row.bottom() - ROW_GAP

    # met4 lines along the array, each at its access points' track, dropping into every slice that takes it
    lines = {}
    for pin, use in tile["access"].items():
        for k in use.get("land", []):
            lines.setdefault(slices[k][1][pin], (use["y4"], rows[use["row"]].y[pin], []))[2].append(k * pitch + use["x"])
    lines = [(net, xs, y4, y2) for net, (y4, y2, xs) in lines.items()]
    risers = []
    for net in dict.fromkeys(net for row in stack for net in row.order):
        if net is None or net in (vdd, vss) or net in band_net or net.startswith("(shield)"):
            continue
        ys = [row.y[net] for row in stack if net in row.y] + [y4 for m, _, y4, _ in lines if m == net]
        xs = [x for row in stack for x in row.xs(net)]
        if len(ys) > 1:  # a line into the array rises at its block's end nearest the array
            want = min(xs) if any(m == net for m, *_ in lines) else sum(xs) // len(xs)
            risers.append(dict(net=net, lo=min(ys), hi=max(ys), want=want))
            if any(net in row.shielded for row in stack):
                grounds = [row.y[vss] for row in stack if net in row.y]
                risers[-1]["guard"] = (min(ys + grounds), max(ys + grounds))
    slots = list(range(x_stack + SLOT // 2, x_stack + width, SLOT))
    assign(risers, slots, SLOT)
    at = {r["net"]: r["x"] for r in risers}
    for i, row in enumerate(stack):
        reach = {net: [at[net]] for net in row.order if net in at}
        for net in row.order:
            if net in band_net:
                reach[net] = [x_plate[band_net[net]] - SUPPLY // 2]
            if net in (vdd, vss):
                reach[net] = [(s_vdd if net == vdd else s_vss) - SUPPLY // 2 - 100, x_stack + width]
        jumper = max([x for net in row.shielded for x in row.xs(net) + reach.get(net, [])] + [x_stack + row.length]) + 600
        for net in row.order:
            if net and net.startswith("(shield)"):
                reach[net] = [min(x for s in row.shielded for x in row.xs(s) + reach.get(s, [])) - 400, jumper + 200]
        row.wire(row.order, reach, {vdd, vss, *band_net})
        row.place(top)
        if row.shielded:  # the shield tracks join ground beyond the row's end
            shields = [row.y[net] for net in row.order if net and (net == vss or net.startswith("(shield)"))]
            top.box("m1", jumper - 130, min(shields) - 160, jumper + 130, max(shields) + 160)
            for y in shields:
                top.via1(jumper, y)
    for r in risers:
        for t in (r["x"] - SLOT, r["x"] + SLOT) if "guard" in r else ():
            top.riser(t, [row.y[vss] for row in stack if r["net"] in row.y], lo=r["guard"][0] - 165, hi=r["guard"][1] + 165)
        ys = [row.y[r["net"]] for row in stack if r["net"] in row.y]
        top.riser(r["x"], ys, lo=min([y4 - 165 for m, _, y4, _ in lines if m == r["net"]] + ys), hi=max([y4 + 165 for m, _, y4, _ in lines if m == r["net"]] + ys))
    for net, xs, y4, y2 in lines:
        for x in xs:
            top.via2(x, y2)
            top.riser(x, [], lo=min(y2, y4) - 165, hi=max(y2, y4) + 165)
            top.via3(x, y4)
        ends = xs + [at[net]] if net in at else xs
        top.box("m4", min(ends) - 165, y4 - 150, max(ends) + 165, y4 + 150)
        if net in at:
            top.via3(at[net], y4)

    # plate lines: bands across the array and on to their risers, down to every row that takes them
    for pin, (b0, b1) in tile["bands"].items():
        net, xp = slices[0][1][pin], x_plate[pin]
        ys = [row.y[net] for row in stack if net in row.y]
        top.box("m3", n * pitch, b0, xp + SUPPLY // 2, b1)
        top.riser(xp, ys[:1], hi=b0 + 10, width=SUPPLY)  # the driver's output; below it, a gate or two
        if ys[1:]:
            top.riser(xp, ys, hi=ys[0])
        label("m3", net, xp, b0 + 200)

    # ties and bridges between tiles, slice rails out to the supply risers
    for k, (inst, pins) in enumerate(slices):
        x0 = k * pitch
        for pin, use in tile["access"].items():
            if use.get("tie") and pins[pin] == pins[use["tie"]]:
                top.riser(x0 + use["x"], [rows[use["row"]].y[pin], rows[use["to"]].y[use["tie"]]])
        if k:
            for row in rows:
                for net in row.order:
                    if net in (ground, power):
                        top.box("m2", x0 - FULL - 10, row.y[net] - 140, x0 + FULL + 10, row.y[net] + 140)
    supply_ys = {vss: [], vdd: []}
    for row in rows:
        for net, pin in ((vss, ground), (vdd, power)):
            if pin in row.y:
                y = row.y[pin]
                supply_ys[net].append(y)
                xs = x_vss if net == vss else x_vdd
                top.box("m2", xs[0] - SUPPLY // 2 - 100, y - 140, FULL + 10, y + 140)
                top.box("m2", n * pitch - FULL - 10, y - 140, xs[1] + SUPPLY // 2 + 100, y + 140)

    # supply risers and the bars that join them under the core
    bottom = min([row.bottom() for row in rows + stack]) - 1500
    bars = {vss: bottom, vdd: bottom - 1500}
    left, right = x_vss[0] - SUPPLY, x_stack + width
    for net, y in bars.items():
        top.box("m2", left, y - 500, right, y + 500)
    s_ys = {net: [row.y[net] for row in stack if net in row.y] for net in (vss, vdd)}
    for net, xs, sx in ((vss, x_vss, s_vss), (vdd, x_vdd, s_vdd)):
        for x in xs:
            top.riser(x, supply_ys[net] + [bars[net]], width=SUPPLY, hi=yb0 if net == vss and x == xs[0] else None)
        top.riser(sx, s_ys[net] + [bars[net]], width=SUPPLY, hi=yb0 if net == vss else None)
        label("m3", net, xs[1], bars[net])

    # dummy capacitors on VSS over the ground risers at both ends, in line with the lowest band's capacitors
    for k, (_, _, w, length) in enumerate(dummies):
        cx = (x_vss[0] if k == 0 else s_vss) - w // 2
        cap_y = yb0 + 140
        dummy = Cell(layout, f"cbdummy{k}")
        dummy.box("capm", cx, cap_y, cx + w, cap_y + length)
        dummy.box("m3", cx - 140, yb0, cx + w + 140, cap_y + length + 140)
        top_plate(dummy, cx, cap_y, w, length)
        dummy.box("m4", cx + w // 2 - 165, cap_y - 800, cx + w // 2 + 165, cap_y + length // 2)
        dummy.box("via3", cx + w // 2 - 100, cap_y - 735, cx + w // 2 + 100, cap_y - 535)
        dummy.box("m3", cx + w // 2 - SUPPLY // 2, cap_y - 900, cx + w // 2 + SUPPLY // 2, yb0)
        top.place(dummy)

    # labels: every net of the stack and of the slices once, inner nets as INSTANCE_NET
    for row in stack:
        for net in row.order:
            if net and not net.startswith("(shield)") and net not in (vss, vdd):
                label("m2", net, row.xs(net)[0], row.y[net])
    for k, (inst, pins) in enumerate(slices):
        for row in rows:
            for net in row.order:
                if net and net not in (ground, power):
                    label("m2", pins.get(net, f"{inst}_{net}"), k * pitch + row.xs(net)[0], row.y[net])
            for x, net, lo, hi in row.terms:
                if net in pins and net not in row.y:
                    label("m1", pins[net], k * pitch + row.at(x), row.dy + (lo + hi) // 2)
    missing = [net for net in ports + bench_probes() if net not in labelled]
    if missing:
        raise SystemExit(f"not labelled: {missing}")

    box = top.cell.dbbox()
    transistors = sum(len(devices_of(circuits[sub][1])[0]) for sub in kinds)
    print(f"slice pitch {pitch / 1000:.2f} um, core {box.width():.1f} x {box.height():.1f} um, {n} slices, "
          f"{transistors} transistors in the blocks")
    return layout


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 600)


def main(argv):
    png = argv[argv.index("--png") + 1] if "--png" in argv else None
    words = [a for a in argv if a != "--png" and a != png]
    gds = ROOT / (words[0] if words else "build/gds/wa_core.gds")
    gds.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(gds))
    print(f"wrote {gds}")
    if png:
        (ROOT / png).parent.mkdir(parents=True, exist_ok=True)
        picture(gds, ROOT / png)
        print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
