"""Layout of the write-assist core wa_core, drawn with klayout.db from its SPICE netlists."""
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
SHIELDED = "wbias"  # coupling from the plate upsets it, so its track runs between two ground tracks

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
              mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44),
              m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
              m1_label=(68, 5), m2_label=(69, 5), m3_label=(70, 5))

# dimensions in nm
COLUMN = 400           # terminal column pitch
TRACK = 420            # met2 track pitch
TRACK0 = -800          # track next to the devices
WMAX = 2000            # widest finger
GAP, WELL_GAP = 270, 520   # diffusion spacing, and across a well edge
TAP_EVERY = 12000      # Magic allows 15 um from diffusion to its tap
GROUP = 10             # devices per n and p half
EXIT = 700             # met3 exit pitch
LANE = 1600            # met3 lane pitch across the slices
BUS_SIGNAL, BUS_SUPPLY, BUS_SPACE = 280, 800, 220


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
    """MOSFETs as dicts and MIM capacitors as (top, bottom, w, l); ideal elements are left to the schematic."""
    mos, caps = [], []
    for name, nodes, params in items:
        if nodes[-1] in MOS:
            d, g, s, b = nodes[:4]
            mos.append(dict(name=name, kind=MOS[nodes[-1]], d=d, g=g, s=s, b=b, w=nm(params["w"]), l=nm(params["l"]),
                            m=int(float(params.get("m", 1)))))
        elif nodes[-1] == MIM:
            caps += [(nodes[0], nodes[1], nm(params["w"]), nm(params["l"]))] * int(float(params.get("m", 1)))
        elif name[0] == "c":
            print(f"note: {name} is an ideal capacitor; it is not drawn")
    return mos, caps


class Cell:
    """A cell with boxes in nm."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer + "_label"])).insert(db.Text(text, db.Trans(x, y)))

    def place(self, other, trans):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)

    def via2_on_track(self, x, y):
        """From a met2 track along y up to met3."""
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 140, y - 185, x + 140, y + 185)
        self.box("m3", x - 165, y - 165, x + 165, y + 165)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("m4", x - 165, y - 165, x + 165, y + 165)

    def stack(self, x, y):
        """From a met3 line ending at y down to a met1 line through y."""
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 185, y - 140, x + 185, y + 140)
        self.box("m3", x - 165, y - 165, x + 165, y + 165)
        self.via1(x, y)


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


class Unit:
    """A device, or one copy of it, as a run of equal fingers that share their diffusion: legs [(left, gate, right)]."""

    def __init__(self, dev):
        widths = fingers(dev["w"])
        self.kind, self.body, self.w = dev["kind"], dev["b"], widths[0]
        self.legs = [(dev["s"], dev["g"], dev["d"]) if i % 2 == 0 else (dev["d"], dev["g"], dev["s"]) for i in range(len(widths))]
        self.l = dev["l"]

    def ends(self):
        return self.legs[0][0], self.legs[-1][2]

    def flip(self):
        self.legs = [(r, g, left) for left, g, r in reversed(self.legs)]


def chains(units):
    """Greedy diffusion sharing: each chain takes the first later unit of its width that shares its right net."""
    left, out = list(units), []
    while left:
        chain = [left.pop(0)]
        fits = [v for v in left if v.w == chain[0].w]
        if any(chain[0].ends()[0] in v.ends() for v in fits) and not any(chain[0].ends()[1] in v.ends() for v in fits):
            chain[0].flip()
        while nxt := next((v for v in left if v.w == chain[0].w and chain[-1].ends()[1] in v.ends()), None):
            left.remove(nxt)
            if nxt.ends()[0] != chain[-1].ends()[1]:
                nxt.flip()
            chain.append(nxt)
        out.append(chain)
    return out


def by_connection(mos, first=0, gather=()):
    """Devices in signal order, those on the gather nets first, each next to the last three it shares most nets with."""
    supplies = {dev["b"] for dev in mos}
    left = list(mos)
    out = [left.pop(first)]
    while left:
        recent = set().union(*({dev["d"], dev["g"], dev["s"]} for dev in out[-3:])) - supplies
        out.append(max(left, key=lambda dev: (bool({dev["d"], dev["s"]} & set(gather)), len({dev["d"], dev["g"], dev["s"]} & recent),
                                              dev["kind"] == out[-1]["kind"], -left.index(dev))))
        left.remove(out[-1])
    return out


def shortest(layout, name, mos, weights=None, seeds=(0,), groups=(GROUP,), gather=(), reach=10, **settings):
    """The block in the device order of least weighted wire length.

    We start from the best of the netlist order and the signal orders from each seed, then move one device at a
    time by up to reach places while that shortens the wire. Both tracks and drops count, because the drops of a
    deep channel run side by side and weigh as much as the tracks."""
    supplies = {dev["b"] for dev in mos}
    weights = weights or {}

    def cost(order, group):
        found = block(None, name, order, group=group, **settings)
        spans = sum(weights.get(net, 1) * (hi - lo) for net, (lo, hi) in found["spans"].items() if net not in supplies)
        drops = sum(weights.get(net, 1) * (TRACK0 - found["y"][net]) for _, net, _ in found["terminals"] if net not in supplies)
        return spans + drops

    def improve(order, group):
        value, better = cost(order, group), True
        while better:
            better = False
            for i in range(len(order)):
                for j in range(max(0, i - reach), min(len(order), i + reach + 1)):
                    moved = list(order)
                    moved.insert(j, moved.pop(i))
                    if j != i and (found := cost(moved, group)) < value:
                        order, value, better = moved, found, True
        return value, order, group

    tries = [(order, group) for order in [mos] + [by_connection(mos, k, gather) for k in seeds] for group in groups]
    value, order, group = improve(*min(tries, key=lambda t: cost(*t)))
    return block(layout, name, order, group=group, **settings)


class Sketch(Cell):
    """A cell that draws nothing, for trial placements."""

    def __init__(self):
        pass

    def box(self, *args):
        pass


def block(layout, name, mos, *, group=GROUP, end=(), start=(), spaced=(), x_start=0, bus_len=0, exits=None, slots=None, slot_end=-500, lanes=()):
    """One row of devices over its channel (y < 0), and where its nets lie.

    Tracks of end nets run on past the devices by bus_len and those of start nets begin at x_start. Exits are
    met3 stubs to the channel's outer edge on the slots, and lanes are x positions where a met3 line can cross
    the block onto a net's track. Spaced nets take the tracks next to the devices with an empty track beyond
    each, so that their wiring couples little to the static tracks."""
    cell = Cell(layout, name) if layout else Sketch()
    ground = next(dev["b"] for dev in mos if dev["kind"] == "n")
    power = next(dev["b"] for dev in mos if dev["kind"] == "p")
    units = [Unit(dev) for dev in mos for _ in range(dev["m"])]
    shielded = [u for u in units if any(SHIELDED in leg for leg in u.legs)]
    units = [u for u in units if u not in shielded] + shielded
    order = []
    for at in range(0, len(units), group or len(units)):
        for kind in ("np" if at // (group or 1) % 2 == 0 else "pn") if group else "*":
            order += [u for u in units[at:at + (group or len(units))] if kind in (u.kind, "*")]
    height = max([u.w for u in units] + [410])
    terminals, elements, x = [], [], 0  # terminals: (x, net, top of its met1); elements: (x0, x1, implant)
    for n, (key, island) in enumerate(itertools.groupby(order, key=lambda u: (u.kind, u.body))):
        kind, body = key
        x += WELL_GAP if n else 0
        first, tapped = x, None
        for chain in chains(island):
            if tapped is None or x + 290 + 2 * sum(step(unit.l) for unit in chain for _ in unit.legs) - tapped > TAP_EVERY:
                tapped = x
                terminals.append((x + 205, body, sd_column(cell, x + 205, height)))
                cell.box("tap", x, 0, x + 410, height)
                elements.append((x, x + 410, "nsdm" if kind == "p" else "psdm"))
                x += 410 + GAP
            w, col = chain[0].w, x + 145
            terminals.append((col, chain[0].ends()[0], sd_column(cell, col, w)))
            for unit in chain:
                for _, gate, right in unit.legs:
                    g = col + step(unit.l)
                    terminals.append((g, gate, gate_head(cell, g, w, unit.l)))
                    col = g + step(unit.l)
                    terminals.append((col, right, sd_column(cell, col, w)))
            cell.box("diff", x, 0, col + 145, w)
            elements.append((x, col + 145, "nsdm" if kind == "n" else "psdm"))
            x = col + 145 + GAP
            # A chain longer than the tap pitch (a long-channel device) gets a tap on its far side too.
            if col + 145 - tapped > TAP_EVERY:
                tapped = x
                terminals.append((x + 205, body, sd_column(cell, x + 205, height)))
                cell.box("tap", x, 0, x + 410, height)
                elements.append((x, x + 410, "nsdm" if kind == "p" else "psdm"))
                x += 410 + GAP
        x -= GAP
        if kind == "p":
            cell.box("nwell", first - 180, -180, x + 180, height + 180)
    x_dev = x
    for (x0, x1, implant), before, after in zip(elements, [None] + elements[:-1], elements[1:] + [None]):
        lo = (before[1] + x0) // 10 * 5 if before else x0 - 125
        hi = (x1 + after[0]) // 10 * 5 if after else x1 + 125
        cell.box(implant, lo, -125, hi, height + 125)

    # tracks by left-edge assignment
    spans = {}
    for x, net, _ in terminals:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    chosen, slots = [], range(500, x_dev + slot_end, EXIT) if slots is None else slots
    for net, count in sorted((exits or {}).items(), key=lambda item: sum(spans[item[0]]) / 2):
        lo, hi = spans[net]
        for k in range(count):
            want = lo + (hi - lo) * (2 * k + 1) // (2 * count)
            free = [s for s in slots if all(abs(s - c) >= EXIT for _, c in chosen)]
            chosen.append((net, min(free, key=lambda s: abs(s - want))))
    for net, x in chosen:
        spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    lane_x = {}
    for net in sorted(lanes, key=lambda net: sum(spans[net])):
        lane_x[net] = max(sum(spans[net]) // 10 * 5, max(lane_x.values(), default=-LANE) + LANE)
        spans[net] = (min(spans[net][0], lane_x[net] - 40), max(spans[net][1], lane_x[net] + 40))
    for net in (ground, power) if lanes else ():
        spans[net] = (min(spans[net][0], min(lane_x.values()) - 40), spans[net][1])
    x_end = x_dev + 600 + bus_len
    spans = {net: (x_start if net in start else lo - 160, x_end if net in end else hi + 160) for net, (lo, hi) in spans.items()}
    track, reserved, jumper = {}, 0, None
    if SHIELDED in spans:
        jumper = x_dev + 400
        lo, hi = spans[SHIELDED]
        spans[ground] = (spans[ground][0], max(spans[ground][1], jumper + 160))
        spans["(shield)"] = (lo - 1000, max(hi + 1000, jumper + 160))
        track, reserved = {ground: 0, SHIELDED: 1, "(shield)": 2}, 3
    for net in spaced:
        track[net] = reserved
        reserved += 2
    ends = []
    for net in sorted(set(spans) - set(track), key=lambda net: (spans[net][0], net)):
        t = next((t for t, last in enumerate(ends) if last + 140 <= spans[net][0]), len(ends))
        ends[t:t + 1] = [spans[net][1]]
        track[net] = reserved + t
    y_of = {net: TRACK0 - TRACK * t for net, t in track.items()}
    # Signal drops are drawn at minimum width between their pads, which halves their coupling to the
    # neighbouring drops at the 0.4 um pitch.
    wide = {ground, power, SHIELDED, "(shield)", *end}
    for net, (lo, hi) in spans.items():
        half = 140 if net in wide else 130
        cell.box("m2", lo, y_of[net] - half, hi, y_of[net] + half)
    for x, net, top in terminals:
        y = y_of[net]
        if net in wide or y + 160 + 140 > -520:
            cell.box("m1", x - 130, y - 160, x + 130, top)
        else:
            cell.box("m1", x - 70, y, x + 70, -520)
            cell.box("m1", x - 130, min(top, -520), x + 130, top)
            cell.box("m1", x - 130, y - 160, x + 130, y + 160)
        cell.via1(x, y)
    if jumper:
        cell.box("m1", jumper - 130, y_of["(shield)"] - 160, jumper + 130, y_of[ground] + 160)
        cell.via1(jumper, y_of["(shield)"])
        cell.via1(jumper, y_of[ground])
    y_bot = TRACK0 - TRACK * (max(track.values()) + 1) - 200
    for net, x in chosen:
        cell.box("via2", x - 100, y_of[net] - 100, x + 100, y_of[net] + 100)
        cell.box("m2", x - 185, y_of[net] - 140, x + 185, y_of[net] + 140)
        cell.box("m3", x - 165, y_bot, x + 165, y_of[net] + 165)
    return dict(cell=cell, y=y_of, spans=spans, terminals=terminals, exits=chosen, lanes=lane_x, x_dev=x_dev, x_end=x_end, y_bot=y_bot,
                y_top=height + 180)


def step(length):
    """From a contact column to the centre of the next gate: 0.055 um from contact to gate, and the met1 pitch."""
    return max(COLUMN, -(-(140 + length // 2) // 5) * 5)


def sd_column(cell, x, w):
    """Contacts of a source, drain or tap column of height w; returns the top of its met1."""
    licons = cuts(0, w, 170, 170, 60)
    for y in licons:
        cell.box("licon", x - 85, y, x + 85, y + 170)
    y0, y1 = licons[0] - 80, licons[-1] + 250
    y0, y1 = (y0, y1) if y1 - y0 >= 350 else ((y0 + y1) // 10 * 5 - 175, (y0 + y1) // 10 * 5 + 175)
    cell.box("li", x - 85, y0, x + 85, y1)
    tops = [y + 170 for y in cuts(y0, y1, 170, 190, 0)]
    for top in tops:
        cell.box("mcon", x - 85, top - 170, x + 85, top)
    return tops[-1] + 60


def gate_head(cell, x, w, length):
    """A gate over diffusion [0, w] with its contact below; returns the top of its met1."""
    half = max(135, length // 2)
    cell.box("poly", x - length // 2, -500, x + length - length // 2, w + 130)
    cell.box("poly", x - half, -500, x + half, -170)
    cell.box("licon", x - 85, -420, x + 85, -250)
    cell.box("mcon", x - 85, -420, x + 85, -250)
    cell.box("li", x - 85, -510, x + 85, -160)
    cell.box("npc", x - 185, -520, x + 185, -150)
    return -190


def bench_probes():
    """(instance, net) of the inner nets that the core bench probes, as v(xcore.INSTANCE.NET)."""
    text = (ROOT / BENCH).read_text().lower() if (ROOT / BENCH).exists() else ""
    return sorted(set(re.findall(r"v\(xcore\.(x\w+)\.(\w+)\)", text)))


def draw():
    circuits = read_spice(SCHEMATIC)
    ports, items = circuits["wa_core"]
    kinds = {nodes[-1]: devices_of(circuits[nodes[-1]][1]) for _, nodes, _ in items if nodes[-1] in circuits}
    instances = [(name, nodes[-1], dict(zip(circuits[nodes[-1]][0], nodes[:-1]))) for name, nodes, _ in items if nodes[-1] in circuits]
    loose = [item for item in items if item[1][-1] not in circuits]
    if [name for name, nodes, _ in loose if nodes[-1] != MIM and name[0] != "c"]:
        raise SystemExit(f"wa_core holds devices that this script does not draw: {[item[0] for item in loose]}")
    _, dummies = devices_of(loose)
    slice_name = next(sub for sub, (_, caps) in kinds.items() if caps)
    slices = [(name, pins) for name, sub, pins in instances if sub == slice_name]
    others = {sub: (name, pins) for name, sub, pins in instances if sub != slice_name}
    slice_mos, slice_caps = kinds[slice_name]
    ground = next(dev["b"] for dev in slice_mos if dev["kind"] == "n")
    power = next(dev["b"] for dev in slice_mos if dev["kind"] == "p")
    supplies = [slices[0][1][ground], slices[0][1][power]]
    bands = list(dict.fromkeys(cap[1] for cap in slice_caps))  # the slice's plate pins, the top line first
    plate_nets = [slices[0][1][pin] for pin in bands]
    driver = next(sub for sub, (_, pins) in others.items() if set(plate_nets) & set(pins.values()))
    if len(others) != 2 or any(cap[:2] != (supplies[0],) * 2 for cap in dummies):
        raise SystemExit("this script draws one plate driver, one timing block and dummy capacitors tied to ground")
    timing = next(sub for sub in others if sub != driver)

    # shared nets: met3 lanes across the slices, met1 bus lines under them
    users = {}
    for name, pins in slices + list(others.values()):
        for pin, net in pins.items():
            if net not in plate_nets:
                users.setdefault(net, set()).add(name)
    shared = [net for net in users if len(users[net]) > 1 and net not in supplies]
    lane_nets = [net for net in shared if users[net] & {name for name, _ in slices}]
    buses = supplies + [net for net in shared if net not in lane_nets]
    bus_y, y = {}, 0
    for net in buses:
        width = BUS_SUPPLY if net in supplies else BUS_SIGNAL
        bus_y[net] = (y - width // 2, width)
        y -= width + BUS_SPACE
    bus_len = -y

    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "wa_core")

    # slice tile, row turned upright under the plate lines
    used = {net for dev in slice_mos for net in (dev["d"], dev["g"], dev["s"])}
    boosted = {cap[0] for cap in slice_caps}
    # Nets that follow the boost node down: those it reaches through NMOS channels (the bit switch's side,
    # the gate drivers' pull-downs and what they hold low). Their wiring to anything static is boosted load.
    riding, grew = set(boosted), True
    while grew:
        grew = False
        for dev in slice_mos:
            if dev["kind"] == "n" and dev["b"] == ground and {dev["d"], dev["s"]} & riding:
                new = {dev["d"], dev["s"]} - riding - set(circuits[slice_name][0])
                riding |= new
                grew = grew or bool(new)
    row = shortest(layout, slice_name + "_row", slice_mos, end=[ground, power], start=boosted, spaced=boosted,
                   weights={**{p: 2 for p in circuits[slice_name][0]}, **{net: 4 for net in riding}},
                   seeds=[k for k, dev in enumerate(slice_mos) if boosted & {dev["d"], dev["s"]}], groups=(0, 6, 8, 10, 12, 16, 24), gather=boosted,
                x_start=-485, bus_len=bus_len + 600,
                lanes=[p for p in circuits[slice_name][0] if p in used and p not in (ground, power)
                       and any(pins[p] in [*lane_nets, *supplies] for _, pins in slices)])
    x_off = 100 - row["y_bot"]
    pitch = x_off + row["y_top"] + 100
    tile = Cell(layout, slice_name)
    tile.place(row["cell"], db.Trans(db.Trans.R270, x_off, 0))
    lines, y = {}, 300 + 450 + 1340 + 60  # the lowest capacitor lies 1.34 um above the landing pads of its top plate
    for pin in reversed(bands):
        caps = [cap for cap in slice_caps if cap[1] == pin]
        span = sum(cap[2] for cap in caps) + 1500 * (len(caps) - 1)
        if span > pitch - 2400:  # strap column and met4 spacing
            raise SystemExit(f"the capacitors on {pin} are {span} nm wide together, more than the slice pitch allows")
        lines[pin] = (y, (pitch - span) // 2, caps)
        tile.box("m3", 0, y - 140, pitch, y + max(cap[3] for cap in caps) + 140)
        y += max(cap[3] for cap in caps) + 140 + 1300 + 140
    plate_top = y - 1440
    # capacitor straps down a met4 column to the boosted track
    if len({cap[0] for cap in slice_caps}) > 1:
        raise SystemExit("the slice's capacitors have top plates on different nets; this script gives them one strap column")
    column = min(cx for _, cx, _ in lines.values()) - 600
    for pin, (cap_y, x0, caps) in lines.items():
        for i, (top_net, _, w, length) in enumerate(caps):
            cx = x0 + sum(cap[2] + 1500 for cap in caps[:i])
            tile.box("capm", cx, cap_y, cx + w, cap_y + length)
            strap = Cell(layout, f"strap_{pin}{i}")
            nx, mid = x_off + row["y"][top_net], cap_y + length // 2
            top_plate(strap, cx, cap_y, w, length)
            strap.box("m4", column - 165, 395, column + 165, mid + 165)
            strap.box("m4", column - 165, mid - 165, cx + w, mid + 165)
            strap.box("m4", min(nx, column) - 165, 395, max(nx, column) + 165, 725)
            strap.box("via3", nx - 100, 460, nx + 100, 660)
            strap.box("m3", nx - 190, 110, nx + 190, 750)
            strap.box("via2", nx - 100, 200, nx + 100, 400)
            strap.box("m2", nx - 140, 115, nx + 140, 485)
            tile.place(strap, db.Trans(0, 0))
    for k, _ in enumerate(slices):
        top.place(tile, db.Trans(k * pitch, 0))

    def at_slice(k, net):  # a point on a slice net's track
        return k * pitch + x_off + row["y"][net], -(row["spans"][net][0] + row["spans"][net][1]) // 2

    y_bus0 = -(row["x_dev"] + 600)
    risers = 1000 * len(bands) + 500 * (len(bands) - 1)
    reach = {net: [] for net in [*buses, *lane_nets]}

    # dummy capacitors on VSS
    dummy_x, sides = [], {}
    for n, (_, _, w, length) in enumerate(dummies):
        pin = next((pin for pin in bands if any(cap[2:] == (w, length) for cap in lines[pin][2])), bands[0])
        cap_y, cx, _ = lines[pin]
        sides[pin] = sides.get(pin, -1) + 1
        if sides[pin] > 1:
            raise SystemExit(f"more than two dummy capacitors copy those on {pin}")
        dx = len(slices) * pitch + cx if sides[pin] else min(cx - pitch, -risers - 1540 - w)
        dummy = Cell(layout, f"cbdummy{n}")
        yb = y_bus0 + bus_y[supplies[0]][0]
        dummy.box("capm", dx, cap_y, dx + w, cap_y + length)
        dummy.box("m3", dx - 140, cap_y - 140, dx + w + 140, cap_y + length + 140)
        dummy.box("m3", dx + w // 2 - 250, yb, dx + w // 2 + 250, cap_y)
        top_plate(dummy, dx, cap_y, w, length)
        dummy.box("m4", dx + w // 2 - 165, cap_y - 800, dx + w // 2 + 165, cap_y + length // 2)
        dummy.box("via3", dx + w // 2 - 100, cap_y - 735, dx + w // 2 + 100, cap_y - 535)
        dummy.stack(dx + w // 2, yb)
        top.place(dummy, db.Trans(0, 0))
        reach[supplies[0]].append(dx + w // 2)
        dummy_x.append(dx)

    # plate driver and its risers
    name, pins = others[driver]
    d_mos, _ = kinds[driver]
    d_plates = [next(p for p, net in pins.items() if net == plate) for plate in plate_nets]
    d_exits = {p: (3 if net in supplies else 1) for p, net in pins.items() if net in buses}
    limit = min(dummy_x + [-risers - 1540]) - 1505 + risers + 300  # exits pass the left dummy 1.34 um away
    drv = shortest(layout, driver, d_mos, end=d_plates, bus_len=risers - 300, exits=d_exits, slot_end=limit)
    x_drv = -(risers + 300 + drv["x_dev"])
    y_drv = plate_top + 2000 - drv["y_bot"]
    top.place(drv["cell"], db.Trans(x_drv, y_drv))
    for n, (pin, plate) in enumerate(zip(bands, plate_nets)):
        rx1 = -1500 * n
        yt = y_drv + drv["y"][d_plates[n]]
        for vx in cuts(rx1 - 1000, rx1, 200, 200, 100):
            top.box("via2", vx, yt - 100, vx + 200, yt + 100)
        top.box("m3", rx1 - 1000, lines[pin][0] - 140, rx1, yt + 165)
        top.box("m3", rx1 - 1000, lines[pin][0] - 140, 0, lines[pin][0] + max(c[3] for c in lines[pin][2]) + 140)
        top.label("m3", plate, rx1 - 500, lines[pin][0])

    # slice pins onto lanes, replica pins onto supplies
    lane_y, typical = {}, slices[len(slices) // 2][1]  # the edge slices may differ
    for k, (_, pins) in enumerate(slices):
        for pin, net in pins.items():
            x = k * pitch + x_off + row["y"].get(pin, 0)
            if pin in row["lanes"]:
                y = -row["lanes"][pin]
                if net in lane_nets and lane_y.setdefault(net, y) != y:
                    raise SystemExit(f"{net} meets the slices on two different pins")
                if net in lane_nets or net in supplies:
                    top.via2_on_track(x, y)
                if net in lane_nets:
                    reach[net].append(x)
                if net in supplies:
                    supply = k * pitch + x_off + row["y"][ground if net == supplies[0] else power]
                    top.via2_on_track(supply, y)
                    top.box("m3", min(x, supply) - 200, y - 200, max(x, supply) + 200, y + 200)
            elif net in bus_y:
                reach[net].append(x)
                top.via1(x, y_bus0 + bus_y[net][0])

    # Timing block under the bus lines. Its exits climb only in slices whose pins all meet the usual nets, to
    # keep them clear of the replica's supply jumpers.
    name, pins = others[timing]
    usual = [k for k, (_, p) in enumerate(slices) if all(p[q] == typical[q] for q in p if typical[q] in lane_nets)]
    free = [k * pitch + x_off + s for k in usual for s in range(-200, pitch - x_off - 300, EXIT)]
    t_exits = {p: (4 if net in supplies else 1) for p, net in pins.items() if net in [*buses, *lane_nets]}
    tim = shortest(layout, timing, kinds[timing][0], exits=t_exits, slots=free)
    y_tim = y_bus0 - bus_len - 1500 + tim["y_bot"]
    top.place(tim["cell"], db.Trans(db.Trans.M0, 0, y_tim))

    # bus lines and lanes
    for found, pins, spot in ((drv, others[driver][1], lambda x, y: (x_drv + x, y_drv + y)),
                              (tim, others[timing][1], lambda x, y: (x, y_tim - y))):
        for pin, x in found["exits"]:
            net = pins[pin]
            x, y = spot(x, found["y_bot"])
            reach[net].append(x)
            if net in lane_nets:
                top.box("m3", x - 190, y, x + 190, y + 790)
                top.via3(x, y + 600)
                top.box("m4", x - 165, y + 435, x + 165, lane_y[net] + 165)
                top.via3(x, lane_y[net])
                top.box("m3", x - 200, lane_y[net] - 200, x + 200, lane_y[net] + 200)
                continue
            yb = y_bus0 + bus_y[net][0]
            top.box("m3", x - 165, min(y, yb), x + 165, max(y, yb))
            top.stack(x, yb)
    for net, y in lane_y.items():
        top.box("m3", min(reach[net]) - 300, y - 150, max(reach[net]) + 300, y + 150)
        top.label("m3", net, min(reach[net]), y)
    for net, (yc, width) in bus_y.items():
        top.box("m1", min(reach[net]) - 300, yc - width // 2 + y_bus0, max(reach[net]) + 300, yc + width // 2 + y_bus0)
        top.label("m1", net, min(reach[net]), yc + y_bus0)

    # labels
    tim_spot = lambda pin: (sum(tim["spans"][pin]) // 2, y_tim - tim["y"][pin])
    drv_spot = lambda pin: (x_drv + sum(drv["spans"][pin]) // 2, y_drv + drv["y"][pin])
    targets = [(row, pins, lambda pin, k=k: at_slice(k, pin)) for k, (_, pins) in enumerate(slices)]
    for found, pins, spot in targets + [(tim, others[timing][1], tim_spot), (drv, others[driver][1], drv_spot)]:
        for pin, net in pins.items():
            if pin in found["y"] and net not in [*bus_y, *lane_nets, *plate_nets] and (net in ports or found is not row):
                top.label("m2", net, *spot(pin))
    names = [name for name, _ in slices]
    for inst, net in bench_probes():
        if inst in names and net in row["y"]:
            top.label("m2", f"{inst}_{net}", *at_slice(names.index(inst), net))
        elif inst == others[timing][0] and net in tim["y"]:
            top.label("m2", f"{inst}_{net}", *tim_spot(net))
    box = top.cell.dbbox()
    print(f"slice pitch {pitch / 1000:.2f} um, core {box.width():.1f} x {box.height():.1f} um, {len(slices)} slices, "
          f"{sum(len(mos) for mos, _ in kinds.values())} transistors in the blocks")
    return layout


def top_plate(cell, x, y, w, length):
    """Via3 over a capacitor's top plate and met4 over them."""
    for vx in cuts(x + 140, x + w - 140, 200, 200, 0):
        for vy in cuts(y + 140, y + length - 140, 200, 200, 0):
            cell.box("via3", vx, vy, vx + 200, vy + 200)
    cell.box("m4", x, y, x + w, y + length)


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1800, 900)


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
