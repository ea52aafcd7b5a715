import argparse
import dataclasses
import math
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
IP = ROOT / "ip"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
LVTN = (125, 44)
HVTP = (78, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# RULES, in um
CUT = 0.17  # licon and mcon
CUT_PITCH = 0.36
GATE_TO_CUT = 0.055
DIFF_GAP = 0.27
POLY_END = 0.14
IMPLANT = 0.125
WELL = 0.18
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.46
LINE_WIDTH = 0.14  # firing and equaliser lines
STUB = 0.26  # met1 stubs, wide enough for a via on top
RISER = 0.37
RISER_PITCH = 0.70
BL_RISER = 0.33  # met4
BL_RISER_X = 2.1  # bitline risers from the column's centre, far from each other in met4

FLAVOURS = {
    "nfet_01v8": ("n", None, 0.29),
    "nfet_01v8_lvt": ("n", LVTN, 0.29),
    "pfet_01v8": ("p", None, 0.29),
    "pfet_01v8_lvt": ("p", LVTN, 0.29),
    "pfet_01v8_hvt": ("p", HVTP, 0.29),
    "nfet_g5v0d10v5": ("n", HVI, 0.30),
    "pfet_g5v0d10v5": ("p", HVI, 0.30),
}


def snap(value):
    return round(value / GRID) * GRID


def up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


# SCHEMATIC
@dataclasses.dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict

    def size(self, key):
        value = number(self.params[key])
        return value * 1e6 if 0 < value < 1e-3 else value  # the kit's models take um

    @property
    def count(self):
        return int(number(self.params.get("m", "1")))


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    elements: list

    def element(self, name):
        for element in self.elements:
            if element.name.lower() == name.lower():
                return element
        raise KeyError(f"{self.name} has no element {name}")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_spice(path):
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subckt(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            subckts[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xmc":
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [w.lower() for w in words[1:] if "=" not in w]
            current.elements.append(Element(head, plain[:-1], plain[-1], params))
    return subckts


def load(name):
    subckts = read_spice(IP / f"{name}.spice")
    if name not in subckts:
        raise ValueError(f"ip/{name}.spice holds no .subckt {name}")
    return subckts[name]


def flavour(element):
    model = element.model.removeprefix("sky130_fd_pr__")
    if model not in FLAVOURS:
        raise ValueError(f"{element.name}: no drawing for {element.model}")
    return model, FLAVOURS[model]


# SHAPES
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.075)
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect(MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.10)
        self.rect(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.rect(MET3, x - RISER / 2, y - 0.185, x + RISER / 2, y + 0.185)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.10)
        self.rect(MET3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


class Flipped:
    """A canvas seen moved right by shift and with y mirrored about base where flip is set,
    so that a P row is drawn with the code of an N row."""

    def __init__(self, canvas, base, flip, shift=0.0):
        self.canvas, self.base, self.sign, self.shift = canvas, base, -1 if flip else 1, shift

    def y(self, y):
        return self.base + self.sign * y

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0 + self.shift, self.y(y0), x1 + self.shift, self.y(y1))

    def square(self, layer, x, y, half):
        self.canvas.square(layer, x + self.shift, self.y(y), half)


def cuts(low, high, pitch=CUT_PITCH, cut=CUT, margin=0.0):
    """Centres of cuts in a column from low to high."""
    span = high - low - 2 * margin
    count = max(1, int((span - cut) / pitch + 1e-6) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + k * pitch) for k in range(count)]


# ROWS OF DEVICES
# A row is drawn in its own frame: gate contacts below at GATE_Y, source and drain stubs
# leaving upward, and each device's diffusion against the row's upper edge, so that a narrow
# device beside a wide one keeps its stubs short. A row with its gates on top is the same
# drawing mirrored.
GATE_Y = -0.40
PAD_LOW = -0.565
PAD_HIGH = -0.235


@dataclasses.dataclass
class Pin:
    net: str
    x: float
    side: str  # "sd" or "gate"
    low: float = 0.0  # where the diffusion under an sd pin begins


@dataclasses.dataclass
class Finger:
    element: Element
    width: float
    length: float


def fingers(element, count=1):
    """The device as count fingers of equal width, for each of its m copies."""
    return [Finger(element, snap(element.size("w") / count), element.size("l")) for _ in range(count * element.count)]


def single(sub, name, flip=False):
    """One device; flip puts its drain on the left."""
    return {"fingers": fingers(sub.element(name)), "dummies": False, "flip": flip}


def matched(sub, names):
    """One run with dummy poly at both ends: ABBA where every device can be halved, else in order."""
    elements = [sub.element(n) for n in names]
    if len(elements) == 2 and all(e.size("w") / 2 >= 0.42 for e in elements):
        a, b = (fingers(e, 2) for e in elements)
        order = [a[0], b[0], b[1], a[1]]
    else:
        order = [f for e in elements for f in fingers(e)]
    return {"fingers": order, "dummies": True}


class Row:
    """Devices of one polarity side by side, with a tap at each end."""

    def __init__(self, kind, items, body, gates_up=None):
        self.kind, self.items, self.body = kind, items, body
        self.gates_up = kind == "p" if gates_up is None else gates_up

    def layout(self, net):
        self.pins, self.shapes = [], []
        self.height = max([f.width for item in self.items for f in item["fingers"]] + [0.42])
        tap = 0.45
        self.pins.append(Pin(net(self.body), tap, "sd"))
        self.shapes.append(("tap", tap))
        x, last = tap + 0.15 + 0.34, None
        for item in self.items:
            models = [flavour(f.element)[0] for f in item["fingers"]]
            if last is not None and FLAVOURS[models[0]][1] != FLAVOURS[last][1]:
                x += 0.55  # unlike threshold markers apart
            last = models[-1]
            run = item["fingers"]
            slots = ([None] if item["dummies"] else []) + run + ([None] if item["dummies"] else [])
            for k, f in enumerate(slots):
                if f is None:
                    near = run[0] if k == 0 else run[-1]
                    extension = FLAVOURS[flavour(near.element)[0]][2]
                    self.shapes.append(("dummy", x + extension, near.length))
                    x += 2 * extension + near.length + DIFF_GAP
                    continue
                model = flavour(f.element)[0]
                extension = FLAVOURS[model][2]
                drain, gate, source = (net(n) for n in f.element.nets[:3])
                if item.get("flip"):
                    drain, source = source, drain
                low = self.height - f.width
                self.pins.append(Pin(source, x + extension - GATE_TO_CUT - CUT / 2, "sd", low))
                self.pins.append(Pin(drain, x + extension + f.length + GATE_TO_CUT + CUT / 2, "sd", low))
                self.pins.append(Pin(gate, x + extension + f.length / 2, "gate"))
                self.shapes.append(("mos", x, f.width, f.length, extension, model))
                x += 2 * extension + f.length + DIFF_GAP
        tap = x - DIFF_GAP + 0.34 + 0.15
        self.pins.append(Pin(net(self.body), tap, "sd"))
        self.shapes.append(("tap", tap))
        self.width = tap + 0.45
        return self.pins

    def draw(self, c):
        implant = NSDM if self.kind == "n" else PSDM
        tap_implant = PSDM if self.kind == "n" else NSDM
        h, tall = self.height, max(self.height, 0.41)
        right, runs = None, []
        for shape in self.shapes:
            if shape[0] == "tap":
                x = shape[1]
                c.rect(TAP, x - 0.15, 0, x + 0.15, tall)
                contact_column(c, x, 0, tall, 0.12)
                if right is None:
                    c.rect(tap_implant, x - 0.15 - IMPLANT, -IMPLANT, x + 0.32, tall + IMPLANT)
                    start = x + 0.32
                else:
                    c.rect(tap_implant, x - 0.32, -IMPLANT, x + 0.15 + IMPLANT, tall + IMPLANT)
                    c.rect(implant, start, -IMPLANT, x - 0.32, h + IMPLANT)
            elif shape[0] == "mos":
                _, x, width, length, extension, model = shape
                right = x + 2 * extension + length
                low = h - width
                c.rect(DIFF, x, low, right, h)
                gx = x + extension + length / 2
                c.rect(POLY, gx - length / 2, PAD_LOW, gx + length / 2, h + POLY_END)
                pad = max(0.135, length / 2)
                c.rect(POLY, gx - pad, PAD_LOW, gx + pad, PAD_HIGH)
                c.square(LICON, gx, GATE_Y, CUT / 2)
                c.square(NPC, gx, GATE_Y, 0.185)
                c.rect(LI, gx - CUT / 2, PAD_LOW, gx + CUT / 2, PAD_HIGH)
                c.square(MCON, gx, GATE_Y, CUT / 2)
                for cx in (x + extension - GATE_TO_CUT - CUT / 2, right - extension + GATE_TO_CUT + CUT / 2):
                    contact_column(c, cx, low, h, 0.04)
                marker = FLAVOURS[model][1]
                if marker is not None:
                    if runs and runs[-1][0] == marker and x - runs[-1][2] < 1.2:
                        runs[-1][2] = right
                    else:
                        runs.append([marker, x, right, h])
            elif shape[0] == "dummy":
                _, x0, length = shape
                c.rect(POLY, x0, -0.3, x0 + length, h + POLY_END)
        for layer, x0, x1, width in runs:
            grow = 0.18
            c.rect(layer, x0 - grow, PAD_LOW - 0.1, x1 + grow, width + POLY_END + grow)
        self.extent = sorted((c.y(PAD_LOW - 0.2), c.y(tall + 0.4)))


def contact_column(c, x, low, high, enclosure):
    """licon, li and mcon over a strip of diffusion or tap from low to high."""
    centres = cuts(low, high, margin=enclosure)
    for y in centres:
        c.square(LICON, x, y, CUT / 2)
        c.square(MCON, x, y, CUT / 2)
    c.rect(LI, x - CUT / 2, centres[0] - CUT / 2 - 0.08, x + CUT / 2, centres[-1] + CUT / 2 + 0.08)


# BLOCKS
@dataclasses.dataclass
class Segment:
    net: str
    y: float
    x0: float
    x1: float
    channel: tuple


# Firing and equaliser lines, top to bottom of the one channel each pair of rows shares. The
# lines are drawn at met2's least width with an empty track (~) beside each, so that no two are
# closer than 0.7 um. A rail runs between each line and its complement, and beside nbias. Each
# line lies next to the row that holds most of its gates, so that fewer stubs cross the channel.
LINE_TRACKS = [
    ["sae", "~", "sae2", "~", "vdd", "~", "sae_b", "~", "sae2_b", "~", "full", "~", "eq", "~", "vss", "nbias"],
    ["eq_b", "~", "vdd", "~", "eq"],
]
LINES = {net for plan in LINE_TRACKS for net in plan} - {"~", "vdd", "vss"}


def channel_order(nets, shared, above=False):
    """Tracks of a channel, top to bottom: shared nets, then others. Where a channel holds a
    bitline, both bitlines get a track, with a VSS track between them and an empty one outside
    each, so that both see alike. Sense lines take the end next to their row, which lies below
    the channel where above is set."""
    nets = set(nets)
    if nets & LINES:
        plans = [plan for plan in LINE_TRACKS if nets & LINES <= set(plan)]
        stray = nets - set(plans[0]) if plans else nets & LINES
        if stray:
            raise ValueError(f"{', '.join(sorted(stray))} in a channel of firing lines")
        return [f"~{k}" if net == "~" else net for k, net in enumerate(plans[0])]
    sense = [net for net in SENSE_ORDER if net in nets]
    others = sorted(nets - SENSE - {"blt", "blb", "vss"}, key=lambda n: (n not in shared, n))
    if {"xamp_up1", "xamp_up2", "vsl"} <= nets:  # VSL between the UP lines, so both see alike
        sense[sense.index("xamp_up1"):sense.index("xamp_up2")] = ["~4", "xamp_up1", "vsl"]
        sense.append("~5")
        others.remove("vsl")
    if nets & {"blt", "blb"}:  # the other bitline gets a track of the same length as well
        rest = others + ["~1", "blt", "vss", "blb", "~2"]
    elif sense:
        rest = others + sorted(nets & {"vss"})
    else:
        return sorted(nets & {"vss"}) + others
    return rest + sense if above else sense + rest


class Block:
    """Rows of devices, each with a channel of met2 tracks for its gates and one for its sources
    and drains. Every net has its own track in a channel; met3 risers join a net's tracks."""

    def __init__(self, instance, sub, connections, rows, merge=()):
        if len(connections) != len(sub.ports):
            raise ValueError(f"{instance}: {len(connections)} nets for the {len(sub.ports)} ports of {sub.name}")
        drawn = [f.element.name for row in rows for item in row.items for f in item["fingers"]]
        missing = [e.name for e in sub.elements if e.name not in drawn]
        if missing:
            raise ValueError(f"{sub.name}: {', '.join(missing)} in no row; the block's drawing function needs them")
        self.instance, self.sub, self.rows, self.merge = instance, sub, rows, merge
        self.connections = dict(zip(sub.ports, connections))

    def net(self, local):
        return self.connections.get(local, f"{self.instance}_{local}")

    def place(self, top, shared):
        """Stacks the rows downward from top; returns the block's lowest y. A row whose index
        is in merge shares its upper channel with the lower channel of the row above, which must
        hold the same side."""
        sides, channels, tops = [], [], set()
        for k, row in enumerate(self.rows):
            pins = row.layout(self.net)
            upper, lower = ("gate", "sd") if row.gates_up else ("sd", "gate")
            nets = {side: {p.net for p in pins if p.side == side} for side in (upper, lower)}
            if k in self.merge:
                if not channels or channels[-1][0] != upper:
                    raise ValueError(f"{self.instance}: row {k} cannot share a channel with the row above")
                channels[-1][1].update(nets[upper])
            else:
                tops.add(len(channels))
                channels.append((upper, set(nets[upper])))
            channels.append((lower, set(nets[lower])))
            sides.append(((upper, len(channels) - 2), (lower, len(channels) - 1)))
        orders = [channel_order(nets, shared, k in tops) for k, (_, nets) in enumerate(channels)]

        self.frames, y, placed = [], top, {}
        for row, ((upper, above), (lower, below)) in zip(self.rows, sides):
            if above not in placed:
                placed[above] = [y - 0.15 - k * TRACK_PITCH for k in range(len(orders[above]))]
                bottom = y - len(orders[above]) * TRACK_PITCH
            edge = bottom - 0.1
            if row.gates_up:
                base = edge + PAD_LOW - 0.1  # frame y = base - local y
                low = base - max(row.height, 0.41) - 0.4
            else:
                base = edge - max(row.height, 0.41) - 0.4
                low = base + PAD_LOW - 0.1
            placed[below] = [low - 0.15 - k * TRACK_PITCH for k in range(len(orders[below]))]
            bottom = low - len(orders[below]) * TRACK_PITCH
            y = bottom - 0.25
            tracks, channel = {}, {}
            for side, index in ((upper, above), (lower, below)):
                for net, ty in zip(orders[index], placed[index]):
                    tracks[net, side] = ty
                channel[side] = (self.instance, index)
            self.frames.append((row, base, tracks, channel))
        self.bottom = y
        self.width = max(row.width for row in self.rows)
        return y

    def shifts(self, width):
        """Each row centred in width, unless one of its stubs would meet a stub of another net
        from the row on the other side of a shared channel. Then the row moves to the nearest
        offset where none does, working outward from the widest row, which stays centred."""
        frames = self.frames
        shifts = [snap((width - row.width) / 2) for row, *_ in frames]

        def stubs(k, side):
            row, _, tracks, _ = frames[k]
            return [(p.net, p.x + shifts[k], tracks[p.net, p.side]) for p in row.pins if p.side == side]

        def clash(upper, lower):
            side = "sd" if frames[upper][0].gates_up else "gate"
            if frames[upper][3][side] != frames[lower][3].get(side):
                return False
            # Stubs of one net that reach the same track either merge or keep the spacing of
            # their via pads.
            return any(abs(xa - xb) < STUB + 0.14 and ya <= yb + 1e-6 if a != b else
                       STUB - 0.05 < abs(xa - xb) < 0.46 and abs(ya - yb) < 1e-6
                       for a, xa, ya in stubs(upper, side) for b, xb, yb in stubs(lower, side))

        widest = max(range(len(frames)), key=lambda k: frames[k][0].width)
        for k in [*range(widest - 1, -1, -1), *range(widest + 1, len(frames))]:
            room = width - frames[k][0].width
            offsets = sorted((snap(j * 0.05) for j in range(int(room / 0.05 + 1e-6) + 1)),
                             key=lambda x: abs(x - room / 2))
            for shifts[k] in offsets:
                if not clash(*sorted((k, k + 1 if k < widest else k - 1))):
                    break
            else:
                raise ValueError(f"{self.instance}: row {k} has no offset that clears its neighbour")
        return shifts

    def draw(self, canvas, width):
        """Draws the rows in width; returns the tracks that their pins reach."""
        spans, channels, bare = {}, {}, []
        for (row, base, tracks, channel), shift in zip(self.frames, self.shifts(width)):
            frame = Flipped(canvas, base, row.gates_up, shift)
            row.draw(frame)
            for pin in row.pins:
                ty, x = tracks[pin.net, pin.side], pin.x + shift
                start = frame.y(pin.low - 0.02 if pin.side == "sd" else GATE_Y + 0.16)
                end = ty + math.copysign(0.16, ty - start)
                canvas.rect(MET1, x - STUB / 2, start, x + STUB / 2, end)
                canvas.via1(x, ty)
                low, high = spans.get((pin.net, ty), (x, x))
                spans[pin.net, ty] = (min(low, x), max(high, x))
                channels[pin.net, ty] = channel[pin.side]
            for (net, side), ty in tracks.items():
                if not net.startswith("~"):
                    bare.append((net, ty, channel[side]))
        for net, ty, where in bare:
            if (net, ty) not in spans:  # a shield, or a bitline's twin track
                spans[net, ty] = (0.0, 0.0)
                channels[net, ty] = where
        # one well over each run of PMOS rows
        wells = []
        for row, *_ in self.frames:
            if row.kind == "p" and wells and wells[-1][2]:
                wells[-1][0:2] = [min(wells[-1][0], row.extent[0]), max(wells[-1][1], row.extent[1])]
            elif row.kind == "p":
                wells.append([*row.extent, True])
            elif wells:
                wells[-1][2] = False
        for low, high, _ in wells:
            canvas.rect(NWELL, 0.1, low, width - 0.1, high)
        return [Segment(net, ty, low, high, channels[net, ty]) for (net, ty), (low, high) in spans.items()]


# PERIPHERY BLOCKS
def merged(parts):
    """Several instances as one subcircuit, each device renamed instance.device and each net
    named as in the column, so that a row may hold devices of more than one block."""
    elements, nets = [], set()
    for instance, sub, connections in parts:
        mapping = dict(zip(sub.ports, connections))
        for e in sub.elements:
            wired = [mapping.get(n, f"{instance}_{n}") for n in e.nets]
            elements.append(Element(f"{instance}.{e.name}", wired, e.model, e.params))
            nets.update(wired)
    return Subckt("+".join(sub.name for _, sub, _ in parts), sorted(nets), elements)


def precharge_run(sub, instance, kind):
    """One polarity of the precharge in one run, mirrored about its middle: BLT's devices to the
    left and BLB's to the right."""
    names = [e.name for e in sub.elements if e.name.startswith(instance + ".") and flavour(e)[1][0] == kind]
    left = sorted(n for n in names if n.endswith("t"))
    right = sorted((n for n in names if n.endswith("b")), reverse=True)
    return matched(sub, left + sorted(set(names) - set(left) - set(right)) + right)


def draw_precharge_and_amp(precharge, amp):
    """The precharge and the sense amplifier as one block whose rows share their channels, so
    that every firing and equaliser line is one track across the column, reached from the rows
    on both sides of it."""
    sub = merged([(precharge[0], load("precharge"), precharge[1]), (amp[0], load("sense_amp"), amp[1])])
    pre, sa = precharge[0], amp[0]

    def ones(*names):
        return [single(sub, f"{sa}.{n}") for n in names]

    def mirrored(*names):
        """The devices of the first inverter, then those of the second in mirror image."""
        return ones(*names) + [single(sub, f"{sa}.{n[:-1]}2", flip=True) for n in reversed(names)]

    def pair(*names):
        return matched(sub, [f"{sa}.{n}" for n in names])

    rows = [
        Row("p", [precharge_run(sub, pre, "p")], "vdd", gates_up=False),
        Row("n", [precharge_run(sub, pre, "n")], "vss", gates_up=True),
        Row("p", mirrored("xhead1", "xkick_up1"), "vdd", gates_up=False),
        Row("n", mirrored("xfoot1", "xfire1", "xkick_dn1", "xfull_n1", "xlink1", "xrest_n1"), "vss", gates_up=True),
        Row("n", [pair("xmn1", "xmn2")], "vss", gates_up=False),
        Row("p", [pair("xmp1", "xmp2")], "vdd", gates_up=True),
    ]
    return Block(f"{pre}+{sa}", sub, sub.ports, rows, merge={1, 3, 5})


def draw_column_io(instance, connections):
    sub = load("column_io")
    pmos = Row("p", [single(sub, n) for n in ("xread_p", "xread_copy_p", "xcsel_p", "xdata_p")], "vdd")
    nmos = Row("n", [single(sub, n) for n in ("xwrite_t", "xwrite_en_t", "xwrite_sel_t", "xwrite_sel_b",
                                              "xwrite_en_b", "xwrite_b", "xread_n", "xread_copy_n",
                                              "xcsel_n", "xdata_n")], "vss")
    return Block(instance, sub, connections, [pmos, nmos])


BLOCKS = {"column_io": draw_column_io}


# BITCELLS
@dataclasses.dataclass
class Cell:
    width: float  # access device, across the column
    length: float
    cap_width: float
    cap_length: float

    @property
    def pitch(self):
        return snap(self.cap_length + 1.1)


def bitcell_sizes():
    sub = load("bitcell")
    access = next(e for e in sub.elements if "g5v0d10v5" in e.model)
    store = next(e for e in sub.elements if "cap_mim" in e.model)
    dummy = load("dummy").elements[0]
    if (dummy.size("w"), dummy.size("l")) != (access.size("w"), access.size("l")):
        raise ValueError("the dummy must be drawn like the access device")
    return Cell(access.size("w"), access.size("l"), store.size("w"), store.size("l"))


BL_X = 1.4  # BLT at -BL_X, BLB at +BL_X from the column's centre
SHIELDS = (0.0,)  # VSS line between the bitlines
VSS_RISER_X = 2.8  # outer VSS risers below the array
BL_FOOT = -1.9  # bitlines turn to met3 here, 1.2 um under the MIM's bottom plate
PITCH = 14.41  # the macro's column pitch, the least width the column is drawn at


def draw_bitcells(canvas, xc, cell, wordlines, dummies, column_width):
    """Cells on BLT at the left, dummies on BLB mirrored at the right, one row per wordline."""
    pitch, half = cell.pitch, cell.cap_width / 2
    device_x = half + 1.54  # store island clear of the MIM (1.34) and of its bottom plate (1.2)
    extension = FLAVOURS["nfet_g5v0d10v5"][2]
    rows = max(len(wordlines), dummies)
    top = rows * pitch
    labels = []
    for k in range(rows):
        y0 = k * pitch
        diff_low = y0 + snap(pitch / 2 - extension - cell.length / 2 + 0.3)
        source_y = diff_low + extension / 2
        gate_low = diff_low + extension
        gate_y = gate_low + cell.length / 2
        drain_y = gate_low + cell.length + extension / 2
        diff_high = gate_low + cell.length + extension
        stack_y = source_y - 0.25
        for side in (-1, 1):
            is_cell = side < 0 and k < len(wordlines)
            if side > 0 and k >= dummies or side < 0 and not is_cell:
                continue
            x = xc + side * device_x
            w = cell.width
            canvas.rect(DIFF, x - w / 2, diff_low, x + w / 2, diff_high)
            canvas.rect(NSDM, x - w / 2 - IMPLANT, diff_low - IMPLANT, x + w / 2 + IMPLANT, diff_high + IMPLANT)
            for y in (source_y, drain_y):
                canvas.square(LICON, x, y, CUT / 2)
            # gate strip out to its contact
            contact_x = x + side * (w / 2 + 0.35)
            canvas.rect(POLY, contact_x + side * 0.135, gate_low, x - side * (w / 2 + POLY_END), gate_low + cell.length)
            canvas.square(LICON, contact_x, gate_y, CUT / 2)
            canvas.square(NPC, contact_x, gate_y, 0.185)
            # drain to the bitline
            bl = xc + side * BL_X
            canvas.rect(LI, min(x, bl) - CUT / 2, drain_y - 0.165, max(x, bl) + CUT / 2, drain_y + 0.165)
            canvas.square(MCON, bl, drain_y, CUT / 2)
            canvas.rect(MET1, bl - 0.13, drain_y - 0.145, bl + 0.13, drain_y + 0.145)
            # source stack: store island on BLT's side, the VSS plate on BLB's
            canvas.rect(LI, x - CUT / 2, stack_y - 0.165, x + CUT / 2, source_y + 0.165)
            canvas.square(MCON, x, stack_y, CUT / 2)
            canvas.via1(x, stack_y)
            canvas.rect(MET2, x - 0.16, stack_y - 0.85, x + 0.16, stack_y + 0.15)
            canvas.via2(x, stack_y - 0.5)
            if is_cell:
                canvas.square(LI, contact_x, gate_y, 0.165)
                canvas.square(MCON, contact_x, gate_y, CUT / 2)
                canvas.via1(contact_x, gate_y)
                island = (stack_y - 0.9, stack_y - 0.1)
                canvas.rect(MET3, x - 0.2, island[0], x + 0.2, island[1])
                canvas.via3(x, stack_y - 0.7)
                canvas.rect(MET4, x - 0.165, stack_y - 0.865, xc - half + 0.4, stack_y - 0.535)
            else:
                # gate and source of the dummy to VSS, with the substrate tap below
                tap_y = y0 + 0.85
                canvas.rect(LI, contact_x - CUT / 2, tap_y - 0.165, contact_x + CUT / 2, gate_y + 0.165)
                canvas.rect(LI, x - CUT / 2, stack_y - 0.165, contact_x + CUT / 2, stack_y + 0.005)
                canvas.rect(TAP, contact_x - 0.15, tap_y - 0.25, contact_x + 0.15, tap_y + 0.25)
                canvas.square(LICON, contact_x, tap_y, CUT / 2)
                canvas.rect(PSDM, contact_x - 0.275, tap_y - 0.375, contact_x + 0.275, tap_y + 0.375)
        if k < len(wordlines):
            canvas.rect(MET2, 0, gate_y - 0.15, column_width, gate_y + 0.15)
            labels.append((wordlines[k], gate_y))
        if k < len(wordlines):
            # store: MIM over the column's centre, top plate reached through via3
            cap_low = y0 + 0.55
            canvas.rect(CAPM, xc - half, cap_low, xc + half, cap_low + cell.cap_length)
            canvas.rect(MET4, xc - half + 0.05, cap_low + 0.05, xc + half - 0.05, cap_low + cell.cap_length - 0.05)
            for vx in cuts(xc - half, xc + half, pitch=0.8, cut=0.2, margin=0.3):
                for vy in cuts(cap_low, cap_low + cell.cap_length, pitch=0.8, cut=0.2, margin=0.3):
                    canvas.square(VIA3, vx, vy, 0.1)

    # bottom plate, and bitlines and the shield in met1, as far from the plate as they can be
    canvas.rect(MET3, xc - half - 0.14, -0.3, xc + device_x + 0.25, top - 0.3)
    for side in (-1, 1):
        canvas.rect(MET1, xc + side * BL_X - 0.07, BL_FOOT - 0.2, xc + side * BL_X + 0.07, top - 0.2)
        canvas.via1(xc + side * BL_X, BL_FOOT + 0.3)
        canvas.rect(MET2, xc + side * BL_X - 0.16, BL_FOOT - 0.15, xc + side * BL_X + 0.16, BL_FOOT + 0.45)
        canvas.via2(xc + side * BL_X, BL_FOOT)
    for offset in SHIELDS:
        shield = xc + offset
        canvas.rect(MET1, shield - 0.07, BL_FOOT - 0.2, shield + 0.07, top - 0.2)
        for k in range(rows):
            canvas.via1(shield, k * pitch - 0.25)
            canvas.rect(MET2, shield - 0.16, k * pitch - 0.4, shield + 0.16, k * pitch + 0.25)
            canvas.via2(shield, k * pitch + 0.1)
    edge = device_x + cell.width / 2 + 0.6
    canvas.rect(HVI, xc - edge - 0.2, -0.1, xc + edge + 0.2, top - 0.1)
    for net, y in labels:
        canvas.label(MET2, net, 0.2, y)


# COLUMN
def plan_risers(segments, xc, width):
    """A met3 riser for every net with tracks in more than one channel, in slots across the
    column; None where they do not fit."""
    by_net = {}
    for segment in segments:
        by_net.setdefault(segment.net, []).append(segment)

    # fixed risers: the bitlines in met4, equal in length, and VSS in met3
    bl_low = min(s.y for s in segments if s.net in ("blt", "blb")) - 0.2
    vss_low = min([s.y for s in by_net.get("vss", [])] + [bl_low]) - 0.2
    risers = {("blt", xc - BL_RISER_X): (bl_low, BL_FOOT), ("blb", xc + BL_RISER_X): (bl_low, BL_FOOT)}
    # No met3 riser may run under a bitline riser or its foot, so their slots stay empty.
    risers |= {("vss", xc): (vss_low, 0.0), ("vss", xc - VSS_RISER_X): (vss_low, BL_FOOT),
               ("vss", xc + VSS_RISER_X): (vss_low, BL_FOOT)}
    fixed = [x for _, x in risers] + [xc + offset for offset in SHIELDS] + [xc - BL_X, xc + BL_X]
    slots = sorted({snap(xc + sign * k * RISER_PITCH) for k in range(int(width / RISER_PITCH) + 1) for sign in (-1, 1)})
    slots = [x for x in slots if 0.5 - 1e-6 <= x <= width - 0.5 + 1e-6
             and all(abs(x - f) >= RISER_PITCH - 1e-6 for f in fixed)]
    taken = {x: [] for x in slots}
    spans = {}
    for net, group in by_net.items():
        if net not in ("blt", "blb", "vss") and len(group) > 1:
            spans[net] = (min(s.y for s in group) - 0.2, max(s.y for s in group) + 0.2)

    def clear(x, low, high):
        return all(high + 0.4 < a or low - 0.4 > b for a, b in taken.get(x, []))

    # The two nets of a mirror pair take mirrored slots, one on each side of the bitlines, with
    # the same span and the slots beside them empty, so that both carry the same wiring. A
    # sense line's riser keeps clear of the fixed risers as well. VDD and eq are their own
    # mirrors and get a riser on each side. eq falls just as the rest devices let go of the
    # sense lines, and a single eq riser nearer one half moved the offset by up to 3.2 mV
    # (offset bench, tt, extracted). Other risers keep two slots from a sense line's riser
    # where they can.
    sides = ([x for x in slots if x < xc][::-1], [x for x in slots if x > xc])
    quiet = {x: [] for x in slots}

    def calm(x, low, high):
        return all(high + 0.4 < a or low - 0.4 > b for a, b in quiet.get(x, []))

    for pair in MIRRORS + [("vdd", "vdd"), ("eq", "eq")]:
        if not any(net in spans for net in pair):
            continue
        if not all(net in spans for net in pair):
            raise ValueError(f"{' and '.join(pair)} need risers alike")
        low, high = min(spans[n][0] for n in pair), max(spans[n][1] for n in pair)
        free = [k for k in range(min(map(len, sides))) if all(clear(side[k], low, high) for side in sides)]
        if pair[0] in SENSE:
            free = [k for k in free if all(abs(side[k] - f) > RISER_PITCH + 1e-6 for side in sides for f in fixed)]
        else:
            free = [k for k in free if all(calm(side[k], low, high) for side in sides)] or free
        if not free:
            return None
        own = {net: spans.pop(net) for net in set(pair)}
        for net, side in zip(pair, sides):
            x = side[free[0]]
            for near in (x - RISER_PITCH, x, x + RISER_PITCH):
                taken.setdefault(snap(near), []).append((low, high))
            if net in SENSE:
                for near in (x - 2 * RISER_PITCH, x + 2 * RISER_PITCH):
                    quiet.setdefault(snap(near), []).append((low, high))
            risers[net, x] = own[net] if net not in SENSE else (low, high)

    for net in sorted(spans, key=lambda n: -len(by_net[n])):
        low, high = spans[net]
        centre = sum((s.x0 + s.x1) / 2 for s in by_net[net]) / len(by_net[net])
        free = [x for x in slots if clear(x, low, high)]
        free = [x for x in free if calm(x, low, high)] or free
        if not free:
            return None
        x = min(free, key=lambda x: abs(x - centre))
        taken[x].append((low, high))
        risers[net, x] = (low, high)
    return risers


MIRRORS = [("xamp_up1", "xamp_up2"), ("xamp_dn1", "xamp_dn2"), ("xamp_foot1", "xamp_foot2")]
SENSE_ORDER = ["xamp_dn1", "xamp_dn2", "xamp_foot1", "xamp_foot2", "xamp_up1", "xamp_up2"]  # from the row out
SENSE = set(SENSE_ORDER)
OWN_PORTS = {"csel", "wdata", "dl"}  # differ from column to column, so kept off the column's edges


def draw_column(out):
    column = load("column")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("column")
    canvas = Canvas(top)

    wordlines, dummies, blocks, core = [], 0, [], {}
    for element in column.elements:
        if element.model == "bitcell":
            if element.nets[0] != "blt":
                raise ValueError(f"{element.name}: every cell hangs on BLT")
            wordlines.append(element.nets[1])
        elif element.model == "dummy":
            dummies += sum(e.count for e in load("dummy").elements)
        elif "g5v0d10v5" in element.model:
            dummies += int(number(element.params.get("m", "1")))
        elif element.model in ("precharge", "sense_amp"):
            core[element.model] = (element.name, element.nets)
        elif element.model in BLOCKS:
            blocks.append(BLOCKS[element.model](element.name, element.nets))
        else:
            raise ValueError(f"column: no drawing for {element.name} ({element.model})")
    if len(core) != 2:
        raise ValueError("column: the drawing needs one precharge and one sense_amp")
    blocks.insert(0, draw_precharge_and_amp(core["precharge"], core["sense_amp"]))
    cell = bitcell_sizes()

    shared = set(column.ports) - OWN_PORTS
    y = BL_FOOT - 0.5
    for block in blocks:
        y = block.place(y, shared)
    width = up(max([PITCH] + [block.width for block in blocks] + [2 * (cell.cap_width / 2 + 1.54 + cell.width / 2 + 1.3)]))
    while True:
        scratch = Canvas(gdstk.Cell("scratch"))
        segments = [segment for block in blocks for segment in block.draw(scratch, width)]
        risers = plan_risers(segments, snap(width / 2), width)
        if risers is not None:
            break
        width = snap(width + RISER_PITCH)
    xc = snap(width / 2)
    draw_bitcells(canvas, xc, cell, wordlines, dummies, width)
    segments = [segment for block in blocks for segment in block.draw(canvas, width)]
    by_net = {}
    for segment in segments:
        by_net.setdefault(segment.net, []).append(segment)

    # tracks, extended to their risers; BLT and BLB tracks of a channel alike
    extent = {}
    for s in segments:
        xs = [x for (n, x) in risers if n == s.net]
        key = (s.channel, "bitline") if s.net in ("blt", "blb") else (s.channel, s.net)
        low, high = extent.get(key, (math.inf, -math.inf))
        extent[key] = (min([low, s.x0] + xs), max([high, s.x1] + xs))

    # the shorter track of a mirror pair in a channel grown outward to the other's length
    for pair in MIRRORS:
        for channel in {c for c, n in extent if n == pair[0]} & {c for c, n in extent if n == pair[1]}:
            spans = {n: extent[channel, n] for n in pair}
            short, longer = sorted(pair, key=lambda n: spans[n][1] - spans[n][0])
            length = spans[longer][1] - spans[longer][0]
            low, high = spans[short]
            if (low + high) / 2 < xc:
                low = max(0.2, high - length)
                extent[channel, short] = (low, low + length)
            else:
                high = min(width - 0.2, low + length)
                extent[channel, short] = (high - length, high)
    for net, group in by_net.items():
        xs = [x for (n, x) in risers if n == net]
        highest = max(s.y for s in group)
        for s in group:
            # a line that also reaches a lower channel spans the column in its top one alone
            if net in shared and (net not in LINES or s.y == highest):
                low, high = 0.0, width
            else:
                low, high = extent[(s.channel, "bitline") if net in ("blt", "blb") else (s.channel, net)]
                low, high = low - 0.2, high + 0.2
            half = LINE_WIDTH / 2 if net in LINES else TRACK_WIDTH / 2
            canvas.rect(MET2, low, s.y - half, high, s.y + half)
            for x in xs:
                if risers[net, x][0] <= s.y <= risers[net, x][1]:
                    canvas.via2(x, s.y)
    for (net, x), (low, high) in risers.items():
        if net not in ("blt", "blb"):
            canvas.rect(MET3, x - RISER / 2, low, x + RISER / 2, high)
            continue
        # Bitline risers run in met4, which has no other wire outside the array, and step down
        # to met3 only at their tracks and their foot.
        canvas.rect(MET4, x - BL_RISER / 2, low, x + BL_RISER / 2, high)
        for y in [s.y for s in by_net[net] if low <= s.y <= high]:
            canvas.via3(x, y)
            canvas.rect(MET3, x - 0.19, y - 0.33, x + 0.19, y + 0.33)  # met3 minimum area
        foot = xc + math.copysign(BL_X, x - xc)
        canvas.via3(foot, BL_FOOT)
        canvas.rect(MET3, foot - 0.19, BL_FOOT - 0.33, foot + 0.19, BL_FOOT + 0.33)
        canvas.rect(MET4, min(x, foot) - BL_RISER / 2, BL_FOOT - BL_RISER / 2, max(x, foot) + BL_RISER / 2, BL_FOOT + BL_RISER / 2)

    # port labels
    for port in column.ports:
        if port in wordlines:
            continue
        if port not in by_net:
            raise ValueError(f"column port {port} reaches no block")
        s = max(by_net[port], key=lambda s: s.y)
        canvas.label(MET2, port, s.x0 + 0.25 if port in shared else (s.x0 + s.x1) / 2, s.y)

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draws the column of ip/column.spice as GDS.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/column.gds"))
    args = parser.parse_args()
    cell = draw_column(args.gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.gds}: column {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
