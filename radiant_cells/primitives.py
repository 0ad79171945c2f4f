# ------------------------------------------------------------------------------
# primitives.py    matched pairs, guard rings and abutted arrays
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import devices, geometry, kit
from .geometry import rect, snap

R = kit.RULES
PATTERNS = ("ABBA", "ABAB")
RINGS = ("ptap", "ntap")
# tile(): which neighbours are mirrored about their shared edge
MIRRORS = ("both", "rows", "columns", "none")
# ring kind around each kind of pair
RING_OF = {"nfet": "ptap", "pfet": "ntap"}
PAIR_PORTS = ("GA", "GB", "DA", "DB", "S", "B")
SOURCES = ("joined", "split")
# ports of a pair whose sides keep sources of their own, such as two matched switches
SPLIT_PORTS = ("GA", "GB", "DA", "DB", "SA", "SB", "B")

# GDS properties on every diffusion shape of a pair: the mark by which the
# layout check finds it, and the sizes that it was drawn with.
PAIR_PROPERTY = (1, "radiant_cells pair")
PAIR_SIZES = 2


# ------------------------------------------------------------------------------
# Pair record
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True, order=True)
class PairRecord:
    """The sizes of a drawn pair: device, finger W and L in um, active fingers and dummies at each end."""
    device: str
    w: float
    l: float
    fingers: int
    dummies: int

    @property
    def gates(self):
        return self.fingers + 2 * self.dummies

    def text(self):
        return f"{self.device} w={kit.number(self.w)} l={kit.number(self.l)} fingers={self.fingers} dummies={self.dummies}"

    def described(self):
        return {"device": self.device, "w_um": self.w, "l_um": self.l, "fingers": self.fingers,
                "dummies": self.dummies}

    @classmethod
    def parse(cls, text):
        """The record of a size text; ValueError for a garbled one."""
        words = str(text).split()
        keys = ("w", "l", "fingers", "dummies")
        if len(words) != 5 or [word.split("=")[0] for word in words[1:]] != list(keys):
            raise ValueError(f"garbled pair sizes {text!r}")
        values = dict(word.split("=", 1) for word in words[1:])
        try:
            return cls.checked(words[0], float(values["w"]), float(values["l"]), int(values["fingers"]),
                               int(values["dummies"]))
        except ValueError:
            raise ValueError(f"garbled pair sizes {text!r}") from None

    @classmethod
    def of_texts(cls, texts):
        """The one record among the size texts of a pair's shapes, as found_pairs() gives them.

        ValueError where a shape carries none, where they differ, or for a garbled one."""
        faults = []
        if "" in texts:
            faults.append("part of its diffusion carries no record of the pair's sizes")
        if len(texts - {""}) > 1:
            faults.append(f"its diffusion carries {len(texts - {''})} different records of the pair's sizes")
        if faults:
            raise ValueError("; ".join(faults))
        return cls.parse(next(iter(texts)))

    @classmethod
    def from_description(cls, entry):
        """The record of one entry of a description's pairs; ValueError for a garbled one."""
        keys = ("device", "w_um", "l_um", "fingers", "dummies")
        if not isinstance(entry, dict) or sorted(entry) != sorted(keys):
            raise ValueError(f"a pair is described by {', '.join(keys)}, not {entry!r}")
        numbers = [entry[key] for key in keys[1:]]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers) \
                or any(not isinstance(entry[key], int) for key in ("fingers", "dummies")):
            raise ValueError(f"garbled pair sizes {entry!r}")
        return cls.checked(entry["device"], *numbers)

    @classmethod
    def checked(cls, device, w, l, fingers, dummies):
        kit.check_device(device, w, l)
        if fingers < 2 or fingers % 2 or dummies < 1:
            raise ValueError(f"{fingers} fingers and {dummies} dummies make no pair")
        return cls(device, float(w), float(l), fingers, dummies)


# ------------------------------------------------------------------------------
# Finger order
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Finger:
    side: str       # "A", "B" or "dummy"
    left: str       # net of the diffusion on its left
    right: str      # net of the diffusion on its right


def order(fingers, pattern):
    """The active fingers from left to right, as a string of A and B."""
    if pattern not in PATTERNS:
        raise ValueError(f"unknown pattern {pattern!r}; known: {', '.join(PATTERNS)}")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers must be an even number of 2 or more, not {fingers}")
    if pattern == "ABBA":
        if fingers % 4:
            raise ValueError(f"ABBA needs a multiple of 4 fingers, so that each side has an even count; not {fingers}")
        return "ABBA" * (fingers // 4)
    return "AB" * (fingers // 2)


def segments(fingers, pattern, dummies, sources="joined"):
    """Fingers in runs of unbroken diffusion, dummies included.

    Neighbouring fingers share the diffusion between them where their nets
    agree, and the diffusion breaks where they do not. In ABBA every finger
    turns its drain to its one neighbour of the other side, so sources lie at
    both ends and between two fingers of one side, and every drain diffusion
    is the end of a run: DA and DB carry the same diffusion. In ABAB A and B
    share the source and a drain of B beside a drain of A breaks the run. A
    dummy shares the end diffusion of the row and repeats its net on its other
    side, so that it is shorted. With split sources each side's source is a
    net of its own (SA, SB), which ABBA allows because no source diffusion is
    touched by both sides."""
    if sources not in SOURCES:
        raise ValueError(f"unknown sources {sources!r}; known: {', '.join(SOURCES)}")
    if sources == "split" and pattern != "ABBA":
        raise ValueError(f"split sources need ABBA, because {pattern} shares a source between the sides")
    if dummies < 1:
        raise ValueError(f"dummies must be 1 or more, not {dummies}")
    letters = order(fingers, pattern)
    runs, run = [], []
    for index, side in enumerate(letters):
        drain = "D" + side
        previous = letters[index - 1] if index > 0 else None
        following = letters[index + 1] if index + 1 < len(letters) else None
        if pattern == "ABBA":
            left = drain if previous not in (None, side) else "S"
            right = drain if following not in (None, side) else "S"
        else:
            if run and run[-1].right in ("S", drain):
                left = run[-1].right
            else:
                # the right diffusion must suit the next finger
                left = "S" if following == side else drain
            right = drain if left == "S" else "S"
        if run and run[-1].right != left:
            runs.append(run)
            run = []
        run.append(Finger(side, left, right))
    runs.append(run)
    if sources == "split":
        own = lambda net, side: "S" + side if net == "S" else net
        runs = [[Finger(finger.side, own(finger.left, finger.side), own(finger.right, finger.side))
                 for finger in run] for run in runs]
    first, last = runs[0][0].left, runs[-1][-1].right
    runs[0] = [Finger("dummy", first, first)] * dummies + runs[0]
    runs[-1] = runs[-1] + [Finger("dummy", last, last)] * dummies
    return runs


def netlist(name, device, w, l, fingers=4, pattern="ABBA", dummies=1, sources="joined"):
    """The schematic of a pair as a SPICE subcircuit, from its parameters alone.

    Each side is one device of its fingers; each dummy is a device of its own,
    shorted on the end diffusion that it shares, with its gate on B."""
    kit.check_device(device, w, l)
    runs = segments(fingers, pattern, dummies, sources)
    model = kit.PREFIX + device
    size = lambda count: f"L={kit.number(l)} W={kit.number(w * count)} nf={count}"
    lines = [f".subckt {name} {' '.join(SPLIT_PORTS if sources == 'split' else PAIR_PORTS)}"]
    for side, gate in (("A", "GA"), ("B", "GB")):
        source = "S" + side if sources == "split" else "S"
        lines.append(f"X{side} D{side} {gate} {source} B {model} {size(fingers // 2)}")
    shorted = [finger.left for run in runs for finger in run if finger.side == "dummy"]
    for index, net in enumerate(shorted, 1):
        lines.append(f"XD{index} {net} B {net} B {model} {size(1)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Generator devices
# ------------------------------------------------------------------------------

class Unit:
    """One single-finger generator device, copied flat into a cell as often as needed.

    Copies one finger pitch apart overlap exactly on the diffusion between their
    gates, with its contacts, so a run of them is one unbroken diffusion. The
    generator's own multi-finger devices are not used, because below a least
    gate length it adds gate contacts to every finger."""

    def __init__(self, layout, device, cache):
        self.device = device
        self.dbu = layout.dbu
        self.drawing = devices.read(device, layout.dbu, cache)
        self.source = self.drawing.top_cell()
        gates = (geometry.region(self.source, "poly", False) & geometry.region(self.source, "diff", False)).merged()
        if gates.count() != 1:
            raise RuntimeError(f"{self.source.name} has {gates.count()} gates, expected one")
        self.gate = gates.bbox().to_dtype(self.dbu)
        self.diff = geometry.region(self.source, "diff", False).bbox().to_dtype(self.dbu)
        stripes = geometry.region(self.source, "li", False).merged()
        self.stripes = sorted((polygon.bbox().to_dtype(self.dbu) for polygon in stripes.each()),
                              key=lambda box: box.left)
        if len(self.stripes) != 2:
            raise RuntimeError(f"{self.source.name} has {len(self.stripes)} diffusion stripes, expected two")
        self.pitch = snap((self.diff.width() + self.gate.width()) / 2)

    def draw(self, cell, x, count, y=0.0):
        """Copy count fingers into cell with the run's diffusion starting at x, centred on y.

        Returns the gates and the count + 1 diffusion stripes, left to right."""
        gates, stripes = [], []
        for index in range(count):
            shift = db.DVector(snap(x - self.diff.left + index * self.pitch), snap(y - self.diff.center().y))
            geometry.copy_shapes(self.source, cell, db.Trans(round(shift.x / self.dbu), round(shift.y / self.dbu)))
            gates.append(self.gate.moved(shift))
            stripes += [stripe.moved(shift) for stripe in self.stripes[index > 0:]]
        return gates, stripes, x + self.diff.width() + (count - 1) * self.pitch


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def pair(device, w, l, fingers=4, pattern="ABBA", dummies=1, name=None, layout=None, cache=devices.CACHE,
         sources="joined"):
    """Draw a matched pair and return its cell, with ports GA, GB, DA, DB, S and B.

    With sources="split" (ABBA only) S becomes SA and SB, one for each side,
    for two matched switches or followers that share no terminal.

    Fingers run along x with their gates vertical. A's gates are joined by a
    poly bus above the row and B's by one below it, each contacted at every
    finger of its side and brought out on met1 at both ends. Drains and sources
    rise or fall on met1 stripes to met2 tracks: DA and S above, DB and S below,
    so that each side sees the mirror image of the other's wiring. The dummy
    gates rise and fall to poly heads at both ends, joined on met2 tracks
    labelled B, which a guard ring ties to its tap."""
    kit.check_device(device, w, l)
    runs = segments(fingers, pattern, dummies, sources)
    owned = layout is None
    if owned:
        layout = geometry.new_layout()
    if name is None:
        split = "_split" if sources == "split" else ""
        name = f"pair_{device}_w{_tag(w)}_l{_tag(l)}_f{fingers}_{pattern.lower()}_d{dummies}{split}"
    cell = layout.create_cell(name)
    record = PairRecord(device, float(w), float(l), fingers, dummies)
    property_id = layout.properties_id({PAIR_PROPERTY[0]: PAIR_PROPERTY[1], PAIR_SIZES: record.text()})

    # fingers and their diffusion stripes, left to right
    unit = Unit(layout, devices.Device(device, w, l, nf=1, topc=0, botc=0), cache)
    gates, stripes = [], []
    x = 0.0
    for run in runs:
        run_gates, run_stripes, right = unit.draw(cell, x, len(run))
        gates += list(zip(run, run_gates))
        nets = [run[0].left] + [finger.right for finger in run]
        for index, (net, stripe) in enumerate(zip(nets, run_stripes)):
            # a stripe is a dummy's outer diffusion unless an active finger touches it
            touches = [run[index - 1].side] if index > 0 else []
            touches += [run[index].side] if index < len(run) else []
            outer = all(side == "dummy" for side in touches)
            stripes.append((net, stripe, outer))
        x = right + R["diff_space"]
    _merge(cell, property_id)
    diff_top = w / 2
    diff_bottom = -w / 2

    active = [gate for finger, gate in gates if finger.side != "dummy"]
    left_dummies = [gate for finger, gate in gates[:dummies]]
    right_dummies = [gate for finger, gate in gates[-dummies:]]
    # the gate buses cover every active gate and the enclosure of its contact
    reach = R["licon"] / 2 + R["poly_enclose_licon"]
    span = (min(min(gate.left, gate.center().x - reach) for gate in active),
            max(max(gate.right, gate.center().x + reach) for gate in active))
    wired = [(net, stripe) for net, stripe, outer in stripes if not outer]
    track_span = (wired[0][1].center().x - _via_half_x(), wired[-1][1].center().x + _via_half_x())

    # outline of the wiring
    contact = R["licon"]
    half = contact / 2
    bus = contact + 2 * R["poly_enclose_licon_end"]
    bus_gap = R["poly_endcap"] + R["poly_space"]
    track = R["via"] + 2 * R["met2_enclose_via"]
    track_pitch = track + R["met2_space"]
    outer_x = (stripes[0][1].left - R["li_space"] - half - R["li_enclose_licon_end"],
               stripes[-1][1].right + R["li_space"] + half + R["li_enclose_licon_end"])
    heads_x = (outer_x[0] - _pad_met1() - R["met1_space"], outer_x[1] + _pad_met1() + R["met1_space"])

    ports, targets, dummy_tracks = {}, {}, []
    for sign, side, drain, gate_port in ((1, "A", "DA", "GA"), (-1, "B", "DB", "GB")):
        edge = diff_top if sign > 0 else diff_bottom
        bus_near = edge + sign * bus_gap
        bus_center = bus_near + sign * bus / 2
        bus_far = bus_near + sign * bus

        # gate bus over the active span, contacted at every finger of this side
        rect(cell, "poly", span[0], bus_near, span[1], bus_far)
        own = [gate for finger, gate in gates if finger.side == side]
        for gate in own:
            rect(cell, "poly", gate.left, edge, gate.right, bus_near)
            geometry.licon(cell, gate.center().x, bus_center)
        npc = R["npc_enclose_licon"] + half
        rect(cell, "npc", min(g.center().x for g in own) - npc, bus_center - npc,
             max(g.center().x for g in own) + npc, bus_center + npc)

        # gate strap on li out to met1 at both ends
        rect(cell, "li", outer_x[0] - half, bus_center - half, outer_x[1] + half, bus_center + half)
        for end_x in outer_x:
            _met1_pad(cell, end_x, bus_center)
        ports[gate_port] = ("met1", db.DBox(outer_x[0] - half, bus_center - half, outer_x[0] + half, bus_center + half))

        # met2 tracks: the drain, then the source, then the dummies
        drain_y = bus_far + sign * (R["met1_space"] + track / 2 + _via_pad_y() / 2)
        source_y = drain_y + sign * track_pitch
        dummy_y = source_y + sign * track_pitch
        source = "S" + side if sources == "split" else "S"
        for net, y in ((drain, drain_y), (source, source_y)):
            box = rect(cell, "met2", track_span[0], y - track / 2, track_span[1], y + track / 2)
            if net != "S" or sign > 0:
                ports[net] = ("met2", box)

        for net, stripe in wired:
            if net in (drain, source):
                targets.setdefault(stripe.center().x, (stripe, []))[1].append(drain_y if net == drain else source_y)

        # dummy heads at both ends, joined on their own track
        for group, head_x in ((left_dummies, heads_x[0]), (right_dummies, heads_x[1])):
            for gate in group:
                rect(cell, "poly", gate.left, edge, gate.right, dummy_y)
            head_reach = half + R["poly_enclose_licon_end"]
            low = min([head_x - head_reach] + [gate.left for gate in group])
            high = max([head_x + head_reach] + [gate.right for gate in group])
            rect(cell, "poly", low, dummy_y - bus / 2, high, dummy_y + bus / 2)
            geometry.licon(cell, head_x, dummy_y)
            rect(cell, "npc", head_x - npc, dummy_y - npc, head_x + npc, dummy_y + npc)
            rect(cell, "li", head_x - half, dummy_y - half - R["li_enclose_licon_end"], head_x + half,
                 dummy_y + half + R["li_enclose_licon_end"])
            geometry.mcon(cell, head_x, dummy_y)
            geometry.via(cell, head_x, dummy_y, vertical=True, vertical2=False)
            _met1_pad(cell, head_x, dummy_y)
        # both dummy tracks carry the label, so that a guard ring ties each
        dummy_tracks.append(rect(cell, "met2", heads_x[0] - _via_half_x(), dummy_y - track / 2,
                                 heads_x[1] + _via_half_x(), dummy_y + track / 2))

    # drain and source stripes up or down to their tracks
    for stripe, ys in targets.values():
        _stripe(cell, stripe, ys)

    # dummy diffusions shorted to the end diffusion of the row
    bridge = R["li_width"]
    for group in (stripes[:dummies + 1], stripes[-dummies - 1:]):
        low = min(stripe.left for _, stripe, _ in group)
        high = max(stripe.right for _, stripe, _ in group)
        top = max(stripe.top for _, stripe, _ in group)
        rect(cell, "li", low, top - bridge, high, top)

    # the pair's own implant and threshold layers, merged across diffusion breaks
    for implant in ("nsdm", "psdm", "lvtn", "nwell"):
        shapes = geometry.region(cell, implant, False)
        if not shapes.is_empty():
            geometry.replace(cell, implant, db.Region(shapes.bbox()))

    for port, (metal, box) in ports.items():
        geometry.label(cell, metal, port, box.center().x, box.center().y)
    for box in dummy_tracks:
        geometry.label(cell, "met2", "B", box.center().x, box.center().y)
    if owned:
        # A cell does not keep its layout alive, so the new layout rides on the cell.
        cell.owned_layout = layout
    return cell


def _merge(cell, property_id):
    """Merge the overlapping copies of every layer; the diffusion keeps the pair's property."""
    layout = cell.layout()
    for name in kit.LAYERS:
        index = geometry.layer(layout, name)
        shapes = db.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        for polygon in shapes.each():
            if name == "diff":
                cell.shapes(index).insert(polygon, property_id)
            else:
                cell.shapes(index).insert(polygon)


def _tag(value):
    return kit.number(value).replace(".", "p")


def _via_half_x():
    return R["via"] / 2 + R["met2_enclose_via_end"]


def _via_pad_y():
    return R["via"] + 2 * R["met1_enclose_via_end"]


def _pad_met1():
    return R["mcon"] / 2 + R["met1_enclose_mcon_end"]


def _met1_pad(cell, x, y):
    """An mcon with a met1 pad of at least the least met1 area."""
    geometry.square(cell, "mcon", x, y, R["mcon"])
    side = max(R["mcon"] + 2 * R["met1_enclose_mcon_end"], (R["met1_area"]) ** 0.5)
    half = snap(side / 2 + R["grid"])
    return rect(cell, "met1", x - half, y - half, x + half, y + half)


def _stripe(cell, stripe, targets):
    """mcons along one diffusion stripe, and a met1 stripe from it to a via at each target y."""
    x = stripe.center().x
    pitch = R["mcon"] + R["mcon_space"]
    length = stripe.height() - 2 * R["li_enclose_licon_end"]
    count = max(1, int((length - R["mcon"]) / pitch + 1e-9) + 1)
    first = stripe.center().y - (count - 1) * pitch / 2
    for index in range(count):
        geometry.square(cell, "mcon", x, first + index * pitch, R["mcon"])
    width = R["mcon"] + 2 * R["met1_enclose_mcon"]
    pad = _via_pad_y() / 2
    low = min([first - R["mcon"] / 2 - R["met1_enclose_mcon_end"]] + [y - pad for y in targets])
    high = max([first + (count - 1) * pitch + R["mcon"] / 2 + R["met1_enclose_mcon_end"]] + [y + pad for y in targets])
    rect(cell, "met1", x - width / 2, low, x + width / 2, high)
    for y in targets:
        geometry.via(cell, x, y, vertical=True, vertical2=False)


# ------------------------------------------------------------------------------
# Finding pairs and rings
# ------------------------------------------------------------------------------

def pair_diffusions(cell):
    """The diffusion of each pair in cell and its children, one merged region a pair."""
    return [diffusion for diffusion, _ in found_pairs(cell)]


def found_pairs(cell):
    """Each pair in cell and its children, as (merged diffusion, the set of size texts on its shapes).

    A pair is found by the property on its diffusion. Marked diffusion within
    the kit's diffusion spacing of other marked diffusion belongs to the same
    pair, because a pair's row breaks by exactly that spacing. A shape without
    a size text adds "" to the set."""
    layout = cell.layout()
    key, value = PAIR_PROPERTY
    marked, sized = db.Region(), []
    shapes = cell.begin_shapes_rec(geometry.layer(layout, "diff"))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.property(key) == value:
            polygon = shape.polygon.transformed(shapes.trans())
            marked.insert(polygon)
            sized.append((polygon, str(shape.property(PAIR_SIZES) or "")))
        shapes.next()
    marked.merge()
    reach = round(R["diff_space"] / layout.dbu / 2) + 1
    found = []
    for cluster in marked.sized(reach).merged().each():
        around = db.Region(cluster)
        texts = {text for polygon, text in sized if not (db.Region(polygon) & around).is_empty()}
        found.append((marked & around, texts))
    return found


def polarity(cell, diffusion):
    """"nfet" or "pfet" for diffusion wholly under n+ or p+ implant in cell, else ""."""
    for device, implant in (("nfet", "nsdm"), ("pfet", "psdm")):
        if (diffusion - geometry.region(cell, implant)).is_empty():
            return device
    return ""


def ring_around(tap, outline):
    """The polygons of a merged tap region with a hole that holds the box outline."""
    return [polygon for polygon in tap.each() if hole_around(polygon, outline) is not None]


def hole_around(ring, outline):
    """The bounding box of the polygon's hole that holds the box outline, or None."""
    for index in range(ring.holes()):
        hole = db.Polygon(list(ring.each_point_hole(index))).bbox()
        if outline.inside(hole):
            return hole
    return None


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def guard_ring(cell, kind, port="B"):
    """Draw a closed tap ring around everything in cell, in place, and return cell.

    ptap is a p+ tap in the substrate; ntap is an n+ tap in an n-well that also
    fills the inside when the cell holds n-well, so that its p devices share the
    ring's well. The ring carries met1 over its contacts, labelled port, and
    every met2 shape of the cell labelled port is tied to it by a met2 strap
    across to both sides and a via at each. A ring of the wrong kind for a
    pair in the cell, or a second ring around a pair, is refused."""
    if kind not in RINGS:
        raise ValueError(f"unknown ring kind {kind!r}; known: {', '.join(RINGS)}")
    tap = geometry.region(cell, "tap").merged()
    for diffusion in pair_diffusions(cell):
        device = polarity(cell, diffusion)
        if device and RING_OF[device] != kind:
            raise ValueError(f"{cell.name} holds a pair of {device}s, whose ring must be {RING_OF[device]}, not {kind}")
        if ring_around(tap, diffusion.bbox()):
            raise ValueError(f"{cell.name} already has a ring around its pair")
    layout = cell.layout()
    inner = _clearance(cell, kind)
    width = R["licon"] + 2 * R["tap_enclose_licon"]
    outer = inner.enlarged(width, width)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    grow = lambda size: (db.Region(outer.enlarged(size, size).to_itype(layout.dbu))
                         - db.Region(inner.enlarged(-size, -size).to_itype(layout.dbu)))
    implant = R["implant_enclose_diff"]

    ties = _ties(cell, port)
    _insert(cell, "tap", ring)
    _insert(cell, "psdm" if kind == "ptap" else "nsdm", grow(implant))
    if kind == "ntap":
        enclose = R["nwell_enclose_diff"]
        well = db.Region(outer.enlarged(enclose, enclose).to_itype(layout.dbu))
        if geometry.region(cell, "nwell").is_empty():
            well -= db.Region(inner.enlarged(-enclose, -enclose).to_itype(layout.dbu))
        _insert(cell, "nwell", well)

    # contacts along the middle of the ring
    middle = inner.enlarged(width / 2, width / 2)
    _contacts(cell, middle, "licon", R["licon"], R["licon_space"], R["tap_enclose_licon"])
    _contacts(cell, middle, "mcon", R["mcon"], R["mcon_space"], R["tap_enclose_licon"])
    li_half = R["licon"] / 2
    _insert(cell, "li", db.Region(middle.enlarged(li_half, li_half).to_itype(layout.dbu))
            - db.Region(middle.enlarged(-li_half, -li_half).to_itype(layout.dbu)))
    met_half = R["mcon"] / 2 + R["met1_enclose_mcon"]
    _insert(cell, "met1", db.Region(middle.enlarged(met_half, met_half).to_itype(layout.dbu))
            - db.Region(middle.enlarged(-met_half, -met_half).to_itype(layout.dbu)))

    # ties from the cell's port to the ring, on met2 down to the ring's met1
    via_half = _via_half_x()
    for box in ties:
        rect(cell, "met2", middle.left - via_half, box.bottom, middle.right + via_half, box.top)
        for x in (middle.left, middle.right):
            geometry.via(cell, x, box.center().y, vertical=True, vertical2=False)
    # Pads of neighbouring ties closer than the met1 spacing are joined, so no notch is left between them.
    pad = _via_pad_y() / 2
    centres = sorted(box.center().y for box in ties)
    for low, high in zip(centres, centres[1:]):
        if high - low < 2 * pad + R["met1_space"]:
            for x in (middle.left, middle.right):
                width = R["via"] / 2 + R["met1_enclose_via"]
                rect(cell, "met1", x - width, low - pad, x + width, high + pad)

    geometry.label(cell, "met1", port, middle.left, middle.center().y)
    return cell


def _clearance(cell, kind):
    """The ring's inner tap edge, clear of every layer of the cell by the kit's spacing.

    The ring's li and met1 lie inside the tap by their contacts' enclosures, so
    those layers need less."""
    li_inset = R["tap_enclose_licon"]
    met1_inset = R["tap_enclose_licon"] + R["licon"] / 2 - R["mcon"] / 2 - R["met1_enclose_mcon"]
    spacing = {
        "diff":  R["diff_space"],
        "tap":   R["diff_space"],
        "poly":  R["poly_space_diff"],
        "licon": R["poly_licon_space_pdiff"],
        "li":    R["li_space"] - li_inset,
        "met1":  R["met1_space"] - met1_inset,
        "nsdm":  R["implant_enclose_diff"] if kind == "ptap" else 0.0,
        "psdm":  R["implant_enclose_diff"] if kind == "ntap" else 0.0,
        "nwell": R["nwell_space_diff"] if kind == "ptap" else 0.0,
        "lvtn":  0.0,
        "npc":   0.0,
    }
    inner = db.DBox()
    for name, space in spacing.items():
        shapes = geometry.region(cell, name)
        if not shapes.is_empty():
            inner += shapes.bbox().to_dtype(cell.layout().dbu).enlarged(space, space)
    if inner.empty():
        raise ValueError(f"{cell.name} is empty; there is nothing to ring")
    return db.DBox(snap(inner.left - R["grid"] / 2), snap(inner.bottom - R["grid"] / 2),
                   snap(inner.right + R["grid"] / 2), snap(inner.top + R["grid"] / 2))


def _ties(cell, port):
    """The met2 shapes of cell under a label named port."""
    layout = cell.layout()
    index = layout.find_layer(*kit.LABELS["met2"])
    if index is None:
        return []
    metal = geometry.region(cell, "met2", False).merged()
    found = []
    for text in cell.shapes(index).each(db.Shapes.STexts):
        if text.text_string != port:
            continue
        point = db.Point(text.text.x, text.text.y)
        for polygon in metal.each():
            if polygon.inside(point):
                found.append(polygon.bbox().to_dtype(layout.dbu))
    return found


def _insert(cell, name, region):
    cell.shapes(geometry.layer(cell.layout(), name)).insert(region.merged())


def _contacts(cell, middle, name, size, space, end):
    """Cuts along each side of a rectangle's outline, clear of its corners by end."""
    pitch = size + space
    for (x1, y1), (x2, y2) in (((middle.left, middle.bottom), (middle.right, middle.bottom)),
                               ((middle.left, middle.top), (middle.right, middle.top)),
                               ((middle.left, middle.bottom), (middle.left, middle.top)),
                               ((middle.right, middle.bottom), (middle.right, middle.top))):
        length = abs(x2 - x1) + abs(y2 - y1)
        usable = length - 2 * (size / 2 + end) - (2 * (size + space) if y1 == y2 else 0)
        count = max(1, int(usable / pitch) + 1)
        start = snap((length - (count - 1) * pitch) / 2)
        for index in range(count):
            offset = start + index * pitch
            x = x1 + offset if y1 == y2 else x1
            y = y1 if y1 == y2 else y1 + offset
            geometry.square(cell, name, x, y, size)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def ports(cell):
    """Every port label of cell itself, as {name: [(metal, DPoint)]}."""
    layout = cell.layout()
    found = {}
    for metal, (number, datatype) in kit.LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append(
                (metal, db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)))
    return found


def port_shapes(cell):
    """Every port of cell itself, as {name: [(metal, DBox, DPoint)]}: the box of the merged metal under each label, and the label.

    A label that lies on no shape of its metal is refused."""
    shapes = {}
    merged = {}
    for name, places in sorted(ports(cell).items()):
        for metal, point in places:
            if metal not in merged:
                merged[metal] = geometry.region(cell, metal, False).merged()
            spot = db.Point(round(point.x / cell.layout().dbu), round(point.y / cell.layout().dbu))
            found = [polygon for polygon in merged[metal].each() if polygon.inside(spot)]
            if not found:
                raise ValueError(f"{cell.name}: port {name} is labelled at ({point.x:g}, {point.y:g}) on no {metal}")
            shapes.setdefault(name, []).append((metal, found[0].bbox().to_dtype(cell.layout().dbu), point))
    return shapes


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

def tile(cell, rows, cols, mirror="both", name=None, layout=None):
    """Abut rows x cols copies of cell into one flat cell and return it, with its ports.

    Row 0 and column 0 lie at the origin. With mirror="both", odd columns are
    mirrored about their vertical edge and odd rows about their horizontal edge,
    so that neighbours share what they draw at that edge ("rows" and "columns"
    mirror only one way, "none" neither). A port that spans the cell's width is
    joined along its row and named NAME_r, one that spans its height is joined
    along its column and named NAME_c, and any other port is named NAME_r_c. A
    port that spans the width or height along the cell's edge, such as a supply
    rail, is shared by neighbours and keeps its own name on every piece. The
    cell's own labels are not copied. Copies whose abutment joins two different
    ports are refused."""
    for what, count in (("rows", rows), ("cols", cols)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"tile {what} must be a whole number of 1 or more, not {count!r}")
    if mirror not in MIRRORS:
        raise ValueError(f"unknown mirror mode {mirror!r}; known: {', '.join(MIRRORS)}")
    if cell.child_instances():
        raise ValueError(f"{cell.name} holds {cell.child_instances()} cell instances; tile copies flat cells only")
    shapes = port_shapes(cell)
    if not shapes:
        raise ValueError(f"{cell.name} has no port labels, so its array would have no ports")
    frame = cell.dbbox()
    width, height = frame.width(), frame.height()
    owned = layout is None
    if owned:
        layout = geometry.new_layout()
    if abs(cell.layout().dbu - layout.dbu) > 1e-12:
        raise ValueError(f"{cell.name}: database unit {cell.layout().dbu:g} um, expected {layout.dbu:g}")
    array = layout.create_cell(name or f"{cell.name}_{rows}x{cols}")
    if owned:
        # A cell does not keep its layout alive, so the new layout rides on the cell.
        array.owned_layout = layout

    # mirror about the y axis, about the x axis, or both
    turns = {(False, False): db.DCplxTrans(), (True, False): db.DCplxTrans(1.0, 180.0, True, 0, 0),
             (False, True): db.DCplxTrans(1.0, 0.0, True, 0, 0), (True, True): db.DCplxTrans(1.0, 180.0, False, 0, 0)}

    def place(row, col):
        flip_x = mirror in ("both", "columns") and col % 2 == 1
        flip_y = mirror in ("both", "rows") and row % 2 == 1
        x = (col + 1) * width if flip_x else col * width
        y = (row + 1) * height if flip_y else row * height
        return db.DCplxTrans(x, y) * turns[(flip_x, flip_y)] * db.DCplxTrans(-frame.left, -frame.bottom)

    for row in range(rows):
        for col in range(cols):
            geometry.copy_shapes(cell, array, db.ICplxTrans(place(row, col), layout.dbu))

    labels = []
    for port, pieces in shapes.items():
        for metal, box, point in pieces:
            naming = _naming(box, frame)
            for row in range(rows):
                for col in range(cols):
                    if naming == "shared":
                        text = port
                    elif naming == "row":
                        if col:
                            continue
                        text = f"{port}_{row}"
                    elif naming == "column":
                        if row:
                            continue
                        text = f"{port}_{col}"
                    else:
                        text = f"{port}_{row}_{col}"
                    labels.append((metal, text, place(row, col) * point, f"port {port} of {cell.name} at row {row}, column {col}"))

    try:
        _label_pieces(array, labels)
    except ValueError:
        layout.delete_cell(array.cell_index())
        raise
    return array


def tile_names(cell):
    """How tile() names each port of cell in an array, as {port: kind}.

    "shared" keeps the port's name on every piece, "row" adds the row index,
    "column" the column index, and "cell" both. tile() names each piece by its
    own kind, so a port whose pieces differ is reported by its first piece."""
    frame = cell.dbbox()
    return {port: _naming(pieces[0][1], frame) for port, pieces in port_shapes(cell).items()}


def _naming(box, frame):
    """How a port's metal box within a cell's frame is named in an array."""
    across = box.left <= frame.left and box.right >= frame.right
    along = box.bottom <= frame.bottom and box.top >= frame.top
    if ((across and (box.bottom <= frame.bottom or box.top >= frame.top))
            or (along and (box.left <= frame.left or box.right >= frame.right))):
        return "shared"
    if across:
        return "row"
    if along:
        return "column"
    return "cell"


def _label_pieces(array, labels):
    """Label each piece of metal once, and refuse a piece that holds two ports.

    labels holds (metal, text, point, origin), where origin says which copy's port it is."""
    layout = array.layout()
    merged, named = {}, {}
    for metal, text, point, origin in labels:
        if metal not in merged:
            merged[metal] = geometry.region(array, metal, False).merged()
        spot = db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))
        [piece] = [index for index, polygon in enumerate(merged[metal].each()) if polygon.inside(spot)]
        if (metal, piece) in named:
            first, first_origin = named[(metal, piece)]
            if first != text:
                raise ValueError(f"tiling joins ports {first} and {text} on {metal} "
                                 f"({first_origin}, and {origin})")
            continue
        named[(metal, piece)] = (text, origin)
        geometry.label(array, metal, text, point.x, point.y)
