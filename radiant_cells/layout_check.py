# ------------------------------------------------------------------------------
# layout_check.py    guard rings and dummy fingers of every pair
# ------------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import klayout.db as db

from . import geometry, kit, primitives

R = kit.RULES


class CheckError(Exception):
    """The check could not run: a missing or unreadable layout or description."""


@dataclasses.dataclass
class Pair:
    """What the check found for one pair, in um."""
    x: float
    y: float
    device: str = ""                # "nfet", "pfet", "" for a mixed implant
    gates: int = 0                  # gates in its row, dummies included
    ring: str = ""                  # "ptap", "ntap", "tap" for neither, "" for none
    clearance: float = 0.0          # pair diffusion to the ring's tap
    dummies: tuple = (0, 0)         # gates on the ring's net at each end of the row
    record: object = None           # the sizes that its diffusion records, a PairRecord
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def line(self):
        where = f"pair at ({self.x:.3f}, {self.y:.3f}) um"
        device = f"{self.device or 'mixed-implant'} pair of {self.gates} gates"
        if self.record:
            device += f" of {self.record.w:g} x {self.record.l:g} um"
        if self.ring:
            found = (f"{device}, {self.ring} ring, {self.clearance:.3f} um clear, "
                     f"dummies {self.dummies[0]} left and {self.dummies[1]} right")
        else:
            # A dummy is a gate on the ring's net, so none is counted without a ring.
            found = f"{device}, no closed ring, dummies not counted"
        verdict = "pass" if self.passed else "FAIL: " + "; ".join(self.faults)
        return f"{where}: {found}: {verdict}"


@dataclasses.dataclass
class Cell:
    """What the check found in one GDS: its pairs, and its pairs against its description."""
    path: str
    pairs: list
    described: list                 # PairRecords of the description
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.faults and all(pair.passed for pair in self.pairs)

    def line(self):
        """The cell's own line: its count of pairs against its description's."""
        if not self.pairs and not self.described and not self.faults:
            return f"{self.path}: no pair, and its description states none: pass"
        count = f"{len(self.pairs)} pair{'s' * (len(self.pairs) != 1)}"
        if self.faults:
            return f"{self.path}: {count}: FAIL: " + "; ".join(self.faults)
        return f"{self.path}: {count}, as its description states: pass"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def described_pairs(path, description=None):
    """The PairRecords that a cell's description states: description, or the JSON beside the GDS."""
    if description is None:
        beside = Path(path).with_suffix(".json")
        if not beside.is_file():
            raise CheckError(f"{path}: no description {beside.name} beside it")
        try:
            description = json.loads(beside.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise CheckError(f"{path}: description {beside.name} is not readable JSON ({error})") from None
    if not isinstance(description, dict) or not isinstance(description.get("pairs"), list):
        raise CheckError(f"{path}: its description states no list of pairs")
    try:
        return [primitives.PairRecord.from_description(entry) for entry in description["pairs"]]
    except ValueError as error:
        raise CheckError(f"{path}: its description: {error}") from None


def read(path):
    """The layout's one top cell, flattened, in a layout of its own."""
    try:
        layout, top = geometry.read_top(path)
    except geometry.LayoutError as error:
        raise CheckError(str(error)) from None
    top.flatten(-1, True)
    return layout, top


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

class Nets:
    """Connectivity from diffusion and poly up to met3, for probing points."""

    STACK = (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"):
            self.layers[name] = self.l2n.make_layer(geometry.layer(layout, name), name)
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        for name in self.layers:
            if name != "diff":
                self.l2n.connect(self.layers[name])
        for lower, upper in self.STACK:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def at(self, name, point):
        """The net id of the named layer's shape at a point in um, or None."""
        net = self.l2n.probe_net(self.layers[name], point)
        return None if net is None else net.cluster_id


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(path, description=None):
    """Check every pair of one GDS against its description; return a Cell result.

    The description (by default the JSON beside the GDS) states the pairs that
    the cell holds. Raises CheckError if the layout or the description is
    missing or unreadable."""
    layout, top = read(path)
    described = described_pairs(path, description)
    dbu = layout.dbu
    groups = primitives.found_pairs(top)
    poly = geometry.region(top, "poly").merged()
    tap = geometry.region(top, "tap").merged()
    psdm = geometry.region(top, "psdm").merged()
    nsdm = geometry.region(top, "nsdm").merged()
    nwell = geometry.region(top, "nwell").merged()
    nets = Nets(layout, top)
    results = []
    for diffusion, texts in groups:
        box = diffusion.bbox()
        result = Pair(round(box.center().x * dbu, 4), round(box.center().y * dbu, 4))
        gates = (poly & diffusion).merged()
        outline = (diffusion + gates).bbox()
        row = _row(gates, dbu)
        result.gates = len(row)

        # sizes: every gate, dummies included, has the W and L that the pair records
        result.record = _record(texts, result.faults)
        if result.record:
            result.faults += _size_faults(gates, result.record, dbu)

        # device kind from the implant over its diffusion
        result.device = primitives.polarity(top, diffusion)
        if not result.device:
            result.faults.append("its diffusion is not wholly under one implant")
        elif result.device == "pfet" and not (diffusion - nwell).is_empty():
            result.faults.append("its p diffusion lies partly outside the n-well")

        # closed ring: a tap polygon with a hole around the whole pair
        rings = primitives.ring_around(tap, outline)
        if not rings:
            result.faults.append("no closed ring around it")
            results.append(result)
            continue
        ring = min(rings, key=lambda polygon: polygon.bbox().area())
        ring_region = db.Region(ring)
        if (ring_region - psdm).is_empty():
            result.ring = "ptap"
        elif (ring_region - nsdm).is_empty():
            result.ring = "ntap"
            if not (ring_region - nwell).is_empty():
                result.faults.append("its n-tap ring lies partly outside the n-well")
        else:
            result.ring = "tap"
            result.faults.append("its ring's tap is not wholly under one implant")
        needed = primitives.RING_OF.get(result.device)
        if needed and result.ring in primitives.RINGS and result.ring != needed:
            result.faults.append(f"{result.ring} ring around a pair of {result.device}s, which needs {needed}")
        result.clearance = round(_clearance(diffusion, ring_region, primitives.hole_around(ring, outline)) * dbu, 4)
        if result.clearance < R["diff_space"] - 1e-9:
            result.faults.append(f"its ring is {result.clearance:.3f} um from it, closer than {R['diff_space']:g} um")

        # dummies: the gates at each end of the row that sit on the ring's net
        ring_net = nets.at("tap", _point_on(ring, dbu))
        if len(row) < 2:
            result.faults.append(f"{len(row)} gate in its row")
        on_ring = [nets.at("poly", point) == ring_net and ring_net is not None for point in row]
        left = _leading(on_ring)
        right = _leading(list(reversed(on_ring)))
        if left == len(on_ring):
            result.faults.append("every gate sits on the ring's net")
            left = right = 0
        result.dummies = (left, right)
        for side, count in (("left", left), ("right", right)):
            if count == 0:
                result.faults.append(f"no dummy finger at its {side} end")
        results.append(result)
    results.sort(key=lambda result: (result.x, result.y))
    cell = Cell(str(path), results, described)
    found = sorted(result.record for result in results if result.record)
    if len(results) != len(described):
        cell.faults.append(f"its description states {len(described)} pair{'s' * (len(described) != 1)}")
    elif len(found) == len(results) and found != sorted(described):
        cell.faults.append("its pairs are " + ", ".join(record.text() for record in found)
                           + "; its description states " + ", ".join(record.text() for record in sorted(described)))
    return cell


def _record(texts, faults):
    """The one PairRecord that a pair's diffusion carries, or None with its faults."""
    try:
        return primitives.PairRecord.of_texts(texts)
    except ValueError as error:
        faults += str(error).split("; ")
        return None


def _size_faults(gates, record, dbu):
    """A fault for a gate count other than the record's, and for each gate of other W or L."""
    faults = []
    boxes = _row_boxes(gates)
    if len(boxes) != record.gates:
        faults.append(f"{len(boxes)} gates in its row, where {record.fingers} fingers and {record.dummies} "
                      f"dummies at each end make {record.gates}")
    spread_x, spread_y = _spread(boxes)
    for index, (polygon, box) in enumerate(boxes, 1):
        along, across = (box.width(), box.height()) if spread_x >= spread_y else (box.height(), box.width())
        w, l = across * dbu, along * dbu
        if not polygon.is_box() or abs(w - record.w) > dbu / 2 or abs(l - record.l) > dbu / 2:
            shape = "" if polygon.is_box() else ", not a rectangle"
            faults.append(f"gate {index} of {len(boxes)} is {w:g} x {l:g} um{shape}, "
                          f"where the pair's W x L is {record.w:g} x {record.l:g} um")
    return faults


def _clearance(diffusion, ring, hole):
    """The least distance from the pair's diffusion to its ring, in database units."""
    if not (diffusion & ring).is_empty():
        return 0
    reach = max(hole.width(), hole.height())
    distances = [pair.distance() for pair in diffusion.separation_check(ring, reach).each()]
    if not distances:
        raise CheckError("the ring's distance from its pair could not be measured")
    return min(distances)


def _point_on(polygon, dbu):
    """A point inside a polygon, in um: the middle of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    center = piece.bbox().center()
    return db.DPoint(center.x * dbu, center.y * dbu)


def _spread(boxes):
    """How far the centres of (polygon, box) pairs spread in x and in y."""
    if not boxes:
        return 0, 0
    xs = [box.center().x for _, box in boxes]
    ys = [box.center().y for _, box in boxes]
    return max(xs) - min(xs), max(ys) - min(ys)


def _row_boxes(gates):
    """Each gate as (polygon, bounding box), in order along the row."""
    boxes = [(polygon, polygon.bbox()) for polygon in gates.each()]
    spread_x, spread_y = _spread(boxes)
    along = (lambda item: item[1].center().x) if spread_x >= spread_y else (lambda item: item[1].center().y)
    return sorted(boxes, key=along)


def _row(gates, dbu):
    """One point inside each gate, in order along the row."""
    return [db.DPoint(box.center().x * dbu, box.center().y * dbu) for _, box in _row_boxes(gates)]


def _leading(flags):
    count = 0
    for flag in flags:
        if not flag:
            break
        count += 1
    return count


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(paths):
    """Check each GDS and return (lines, passed).

    One line for each pair, one for each file's count of pairs against its
    description or for an unreadable file, then a total."""
    lines, failed = [], 0
    for path in paths:
        try:
            cell = check(path)
        except CheckError as error:
            lines.append(f"{error}: FAIL")
            failed += 1
            continue
        for result in cell.pairs:
            lines.append(f"{path}: {result.line()}")
            failed += not result.passed
        lines.append(cell.line())
        failed += bool(cell.faults)
    verdict = "PASS" if failed == 0 else "FAIL"
    lines.append(f"layout check: {len(lines)} items, {failed} failed: {verdict}")
    return lines, failed == 0
