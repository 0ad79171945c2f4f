# ------------------------------------------------------------------------------
# layout_check.py    guard rings and dummy fingers of every pair
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import geometry, kit
from .primitives import PAIR_PROPERTY

R = kit.RULES

# Marked diffusion closer than this belongs to one pair (its diffusion breaks).
GROUPING = R["diff_space"]


class CheckError(Exception):
    """The check could not run: a missing or unreadable layout."""


@dataclasses.dataclass
class Pair:
    """What the check found for one pair, in um."""
    x: float
    y: float
    ring: str = ""                  # "ptap", "ntap", "tap" for neither, "" for none
    clearance: float = 0.0          # pair diffusion to the ring's tap
    dummies: tuple = (0, 0)         # gates on the ring's net at each end of the row
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def line(self):
        where = f"pair at ({self.x:.3f}, {self.y:.3f}) um"
        found = (f"{self.ring or 'no'} ring, {self.clearance:.3f} um clear, "
                 f"dummies {self.dummies[0]} left and {self.dummies[1]} right")
        verdict = "pass" if self.passed else "FAIL: " + "; ".join(self.faults)
        return f"{where}: {found}: {verdict}"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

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

def check(path):
    """Check every pair of one GDS; return the list of Pair results.

    Raises CheckError if the file is missing or unreadable, or holds no pair."""
    layout, top = read(path)
    dbu = layout.dbu
    groups = _pairs(layout, top)
    if not groups:
        raise CheckError(f"{path}: no pair found; a pair's diffusion carries the property {PAIR_PROPERTY[1]!r}")
    poly = geometry.region(top, "poly").merged()
    tap = geometry.region(top, "tap").merged()
    psdm = geometry.region(top, "psdm").merged()
    nsdm = geometry.region(top, "nsdm").merged()
    nwell = geometry.region(top, "nwell").merged()
    nets = Nets(layout, top)
    results = []
    for diffusion in groups:
        box = diffusion.bbox()
        result = Pair(round(box.center().x * dbu, 4), round(box.center().y * dbu, 4))
        gates = (poly & diffusion).merged()
        outline = (diffusion + gates).bbox()

        # closed ring: a tap polygon with a hole around the whole pair
        rings = [polygon for polygon in tap.each() if _hole_around(polygon, outline) is not None]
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
        result.clearance = round(_clearance(diffusion, ring_region, _hole_around(ring, outline)) * dbu, 4)
        if result.clearance < R["diff_space"] - 1e-9:
            result.faults.append(f"its ring is {result.clearance:.3f} um from it, closer than {R['diff_space']:g} um")

        # dummies: the gates at each end of the row that sit on the ring's net
        ring_net = nets.at("tap", _point_on(ring, dbu))
        row = _row(gates, dbu)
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
    return sorted(results, key=lambda result: (result.x, result.y))


def _pairs(layout, top):
    """Marked diffusion, grouped into one region for each pair."""
    index = geometry.layer(layout, "diff")
    marked = db.Region()
    key, value = PAIR_PROPERTY
    for shape in top.shapes(index).each():
        if shape.property(key) == value:
            marked.insert(shape.polygon)
    marked.merge()
    reach = round(GROUPING / layout.dbu / 2) + 1
    groups = []
    for cluster in marked.sized(reach).merged().each():
        groups.append(marked & db.Region(cluster))
    return groups


def _hole_around(ring, outline):
    """The bounding box of the ring's hole that holds outline, or None."""
    for index in range(ring.holes()):
        hole = db.Polygon(list(ring.each_point_hole(index))).bbox()
        if outline.inside(hole):
            return hole
    return None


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


def _row(gates, dbu):
    """One point inside each gate, in order along the row."""
    boxes = [polygon.bbox() for polygon in gates.each()]
    if not boxes:
        return []
    spread_x = max(box.center().x for box in boxes) - min(box.center().x for box in boxes)
    spread_y = max(box.center().y for box in boxes) - min(box.center().y for box in boxes)
    along = (lambda box: box.center().x) if spread_x >= spread_y else (lambda box: box.center().y)
    return [db.DPoint(box.center().x * dbu, box.center().y * dbu) for box in sorted(boxes, key=along)]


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
    """Check each GDS and return (lines, passed): one line for each pair or unreadable file, then a total."""
    lines, failed = [], 0
    for path in paths:
        try:
            results = check(path)
        except CheckError as error:
            lines.append(f"{error}: FAIL")
            failed += 1
            continue
        for result in results:
            lines.append(f"{path}: {result.line()}")
            failed += not result.passed
    verdict = "PASS" if failed == 0 else "FAIL"
    lines.append(f"layout check: {len(lines)} items, {failed} failed: {verdict}")
    return lines, failed == 0
