# ------------------------------------------------------------------------------
# sa_latch.py    StrongARM latch sense amplifier layout
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import devices, geometry, kit, primitives
from ..geometry import rect, snap
from . import gc3t1d

R = kit.RULES
PORTS = ("RBL", "VREF", "SAE", "Q", "QB", "VDD", "VSS")

# inner nets labelled in the top cell, so that benches reach them by name in any extraction
PROBES = ("DA", "DB", "OUTA", "OUTB", "TAIL", "FA", "FB")
DELAY_PROBES = ("SAED",)


@dataclasses.dataclass(frozen=True)
class Sizes:
    pair: str = "nfet_01v8_lvt"
    nfet: str = "nfet_01v8_lvt"
    pfet: str = "pfet_01v8_lvt"
    pair_w: float = 1.5
    pair_l: float = 0.5
    fingers: int = 4
    dummies: int = 1
    tail_w: float = 1.0
    tail_l: float = 0.35
    latch_w: float = 1.5
    latch_l: float = 0.3
    pfet_w: float = 0.8
    pfet_l: float = 0.35
    output_w: float = 0.5
    output_l: float = 0.15
    isolation_w: float = 1.0
    isolation_l: float = 0.35
    isolation_fingers: int = 8
    delay_pfet_w: float = 2.0
    delay_nfet_w: float = 1.0
    delay_l: float = 0.35
    # True draws two inverters from SAE to SAED for the tail and the reset
    # devices, the earlier form that the sense document records.
    delay: bool = False

    def __post_init__(self):
        for role, model, kind in (("pair", self.pair, "n"), ("nfet", self.nfet, "n"), ("pfet", self.pfet, "p")):
            kit.check_model(role, model, kind)
        kit.check_device(self.pair, self.pair_w, self.pair_l)
        for w, l in ((self.tail_w, self.tail_l), (self.latch_w, self.latch_l), (self.output_w, self.output_l),
                     (self.delay_nfet_w, self.delay_l)):
            kit.check_device(self.nfet, w, l)
        for w, l in ((self.pfet_w, self.pfet_l), (self.isolation_w, self.isolation_l), (self.delay_pfet_w, self.delay_l)):
            kit.check_device(self.pfet, w, l)
        primitives.segments(self.fingers, "ABBA", self.dummies)
        primitives.segments(self.isolation_fingers, "ABBA", self.dummies, "split")


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

class Pair:
    """A pair in its tap ring, turned so that its fingers run along y.

    A (the RBL side) lies on the left and B (the VREF side) on the right."""

    def __init__(self, layout, device, w, l, fingers, dummies, name, cache, sources="joined"):
        self.cell = primitives.pair(device, w, l, fingers=fingers, pattern="ABBA", dummies=dummies, name=name,
                                    layout=layout, cache=cache, sources=sources)
        kind = "ntap" if kit.DEVICES[device]["type"] == "p" else "ptap"
        primitives.guard_ring(self.cell, kind)
        self.record = primitives.PairRecord(device, w, l, fingers, dummies)
        self.dbu = layout.dbu
        self.tap = geometry.region(self.cell, "tap", False).bbox().to_dtype(self.dbu)
        self.box = self.cell.dbbox()
        self.ports = primitives.ports(self.cell)
        self.tracks = geometry.region(self.cell, "met2", False).merged()

    def place(self, cell, x, tap_bottom):
        """Copy the pair into cell turned by 90 degrees, its ring centred on x with its tap bottom at tap_bottom."""
        turn = db.DTrans(db.DTrans.R90)
        turned = turn * self.tap
        self.trans = db.DTrans(snap(x - turned.center().x), snap(tap_bottom - turned.bottom)) * turn
        # The diffusion keeps the pair's property, by which the layout check finds it.
        geometry.copy_shapes(self.cell, cell, db.ICplxTrans(db.DCplxTrans(self.trans), self.dbu))
        self.box = self.trans * self.box
        self.tap = self.trans * self.tap

    def top_pad(self, port):
        """A gate port's met1 pad at the top end of the turned row, mirror of its labelled pad."""
        [(_, point)] = [place for place in self.ports[port] if place[0] == "met1"]
        row = geometry.region(self.cell, "diff", False).bbox().to_dtype(self.dbu)
        return self.trans * db.DPoint(2 * row.center().x - point.x, point.y)

    def bottom_pad(self, port):
        """A gate port's labelled met1 pad, at the bottom end of the turned row."""
        [(_, point)] = [place for place in self.ports[port] if place[0] == "met1"]
        return self.trans * point

    def track(self, port, mirrored=False):
        """The turned met2 track of a port; mirrored gives its copy on the other side of the row."""
        [(_, point)] = [place for place in self.ports[port] if place[0] == "met2"]
        if mirrored:
            point = db.DPoint(point.x, -point.y)
        found = [polygon.bbox() for polygon in self.tracks.each()
                 if polygon.inside(db.Point(round(point.x / self.dbu), round(point.y / self.dbu)))]
        if len(found) != 1:
            raise RuntimeError(f"{len(found)} met2 tracks under {port} of the pair, expected one")
        return self.trans * found[0].to_dtype(self.dbu)


# ------------------------------------------------------------------------------
# SAE delay
# ------------------------------------------------------------------------------

class _Delay:
    """Two inverters from SAE to SAED between the input pair and the isolation devices.

    From the bottom: a row of two nfets, a gap that holds the SAE rail and both
    gate contacts, and a row of two pfets in the isolation ring's n-well. Each
    inverter keeps its supply on the left and its output on the right, and each
    gate is contacted above its supply diffusion, where no li crosses the gap."""

    def __init__(self, layout, sizes, cache):
        self.nfet = primitives.Unit(layout, devices.Device(sizes.nfet, sizes.delay_nfet_w, sizes.delay_l,
                                                           topc=0, botc=0), cache)
        self.pfet = primitives.Unit(layout, devices.Device(sizes.pfet, sizes.delay_pfet_w, sizes.delay_l,
                                                           topc=0, botc=0), cache)
        if abs(self.nfet.pitch - self.pfet.pitch) > R["grid"] / 2:
            raise RuntimeError(f"delay nfet pitch {self.nfet.pitch} differs from the pfet's {self.pfet.pitch}")
        self.nfet_w, self.pfet_w = sizes.delay_nfet_w, sizes.delay_pfet_w
        # the pfet's own n-well reaches furthest into the gap
        well = geometry.region(self.pfet.source, "nwell", False).bbox().to_dtype(layout.dbu)
        self.gap = snap(max(2 * (R["poly_licon_space_pdiff"] + R["licon"]),
                            self.pfet.diff.bottom - well.bottom + R["nwell_space_diff"]) + R["grid"])
        self.margin = snap(R["diff_space"] + R["implant_enclose_diff"])
        self.height = snap(self.nfet_w + self.gap + self.pfet_w)
        self.jog_y = None

    def draw(self, cell, middle, bottom, width, ring_below, ring_above):
        """Draw the delay from y = bottom; returns the SAE rail and the point where SAED leaves on met1.

        ring_below and ring_above are the tap edges of the rings below and above."""
        half = R["licon"] / 2
        li = R["li_width"] / 2
        n_y = bottom + self.nfet_w / 2
        gap_bottom = bottom + self.nfet_w
        contact_y = snap(gap_bottom + self.gap / 2)
        p_y = gap_bottom + self.gap + self.pfet_w / 2
        self.jog_y = n_y
        run = self.nfet.diff.width()
        lefts = (snap(middle - R["diff_space"] / 2 - run), snap(middle + R["diff_space"] / 2))

        inverters = []
        for left in lefts:
            n_gates, n_stripes, _ = self.nfet.draw(cell, left, 1, n_y)
            _, p_stripes, _ = self.pfet.draw(cell, left, 1, p_y)
            gate = n_gates[0]
            supply, output = n_stripes[0].center().x, n_stripes[1].center().x
            rect(cell, "poly", gate.left, gap_bottom, gate.right, gap_bottom + self.gap)
            bar = R["licon"] + 2 * R["poly_enclose_licon_end"]
            rect(cell, "poly", supply - bar / 2, contact_y - bar / 2, gate.right, contact_y + bar / 2)
            geometry.licon(cell, supply, contact_y)
            npc = R["npc_enclose_licon"] + half
            rect(cell, "npc", supply - npc, contact_y - npc, supply + npc, contact_y + npc)
            reach = half + R["li_enclose_licon_end"]
            rect(cell, "li", supply - li, contact_y - reach, supply + li, contact_y + reach)
            # output across the gap, supplies to the rings
            rect(cell, "li", output - li, n_y, output + li, p_y)
            rect(cell, "li", supply - li, ring_below - (R["licon"] + 2 * R["tap_enclose_licon"]) / 2,
                 supply + li, n_stripes[0].bottom)
            rect(cell, "li", supply - li, p_stripes[0].top, supply + li,
                 ring_above + (R["licon"] + 2 * R["tap_enclose_licon"]) / 2)
            inverters.append((supply, output))
        (_, first_out), (second_supply, second_out) = inverters

        # first output to the second gate, under the SAE rail
        rect(cell, "li", first_out - li, contact_y - li, second_supply + li, contact_y + li)

        # SAE rail over the full width, contacted at the first gate
        reach = R["mcon"] / 2 + R["met1_enclose_mcon_end"]
        sae = rect(cell, "met1", 0, contact_y - reach, width, contact_y + reach)
        geometry.square(cell, "mcon", inverters[0][0], contact_y, R["mcon"])

        # SAED from the second output to the middle on met1
        geometry.mcon(cell, second_out, p_y)
        rect(cell, "met1", middle - R["via"] / 2 - R["met1_enclose_via_end"], p_y - reach,
             second_out + R["mcon"] / 2 + R["met1_enclose_mcon"], p_y + reach)

        # implants and threshold layer merged over the rows, one n-well with the ring above
        dbu = cell.layout().dbu
        left, right = lefts[0], lefts[1] + run
        rows = {"nsdm": db.DBox(left - 1, bottom - 0.2, right + 1, gap_bottom + 0.2),
                "psdm": db.DBox(left - 1, gap_bottom + self.gap - 0.2, right + 1, bottom + self.height + 0.2),
                "lvtn": db.DBox(left - 1, bottom - 0.25, right + 1, bottom + self.height + 0.25)}
        for name, box in rows.items():
            region = geometry.region(cell, name, False)
            inside = region & db.Region(box.to_itype(dbu))
            geometry.replace(cell, name, (region - inside) + db.Region(inside.bbox()))
        well = geometry.region(cell, "nwell", False) & db.Region(rows["psdm"].to_itype(dbu))
        box = well.bbox().to_dtype(dbu)
        rect(cell, "nwell", box.left, box.bottom, box.right, ring_above + R["licon"])
        return sae, db.DPoint(middle, p_y)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw(layout, sizes=Sizes(), name="sa_latch", cache=devices.CACHE):
    """Draw the sense amplifier into layout and return (cell, description).

    From the bottom: the VDD rail over an n-tap, two pfet strips in one n-well
    (A on the left, B mirrored on the right), a routing channel, the row of
    nfets, the VSS rail on the bottom side of the pair's ring, and the input
    pair turned upright in its ring. Wires that cross the channel are li1 and
    the channel's tracks are met1. Q and QB leave on met2 at the bottom edge,
    RBL and VREF on met2 at the top edge, and SAE runs on met1 over the full
    width, so that latches placed side by side share it."""
    cell = layout.create_cell(name)
    width = 2 * gc3t1d.pitch(cache=cache)
    middle = width / 2
    mirror = lambda x: snap(width - x)
    half = R["licon"] / 2
    li = R["li_width"] / 2
    implant = R["implant_enclose_diff"]
    bar = R["licon"] + 2 * R["poly_enclose_licon_end"]
    bar_gap = R["poly_endcap"] + R["poly_space"]
    track = R["mcon"] + 2 * R["met1_enclose_mcon_end"]
    track_pitch = track + R["met1_space"]
    via_pitch = R["via"] + 2 * R["met1_enclose_via_end"] + R["met1_space"]
    tap_height = R["licon"] + 2 * R["tap_enclose_licon"]

    # ------------------------------------------------------------------
    # pfet strips
    # ------------------------------------------------------------------

    pfet = primitives.Unit(layout, devices.Device(sizes.pfet, sizes.pfet_w, sizes.pfet_l, topc=0, botc=0), cache)
    tap_bottom = R["nwell_enclose_diff"]
    tap_y = tap_bottom + tap_height / 2
    pdiff_bottom = snap(tap_bottom + tap_height + max(R["diff_space"], 2 * implant))
    pdiff_top = pdiff_bottom + sizes.pfet_w
    strip = pfet.diff.width() + 3 * pfet.pitch
    strip_gap = 2 * (R["diff_space"] + R["li_width"])
    x0 = snap((width - 2 * strip - strip_gap) / 2)
    # A: Q | XQP | VDD | XPA | OUTA | XRA | VDD | XRC | DA
    gates_a, stripes_a, _ = pfet.draw(cell, x0, 4, pdiff_bottom + sizes.pfet_w / 2)
    gates_b, stripes_b, _ = pfet.draw(cell, snap(width - x0 - strip), 4, pdiff_bottom + sizes.pfet_w / 2)
    stripe_x = [stripe.center().x for stripe in stripes_a]
    bar_y = pdiff_top + bar_gap + bar / 2
    for gates in (gates_a, gates_b):
        for gate in gates:
            rect(cell, "poly", gate.left, pdiff_top, gate.right, bar_y)
        rect(cell, "poly", gates[0].left, bar_y - bar / 2, gates[1].right, bar_y + bar / 2)
        rect(cell, "poly", gates[2].left, bar_y - bar / 2, gates[3].right, bar_y + bar / 2)

    # ------------------------------------------------------------------
    # channel tracks and the nfet row
    # ------------------------------------------------------------------

    junction_y = snap(bar_y + track_pitch)
    low_y = junction_y + track_pitch
    high_y = low_y + track_pitch
    sae_y = high_y + track_pitch
    nbar_y = sae_y + track_pitch
    ndiff_bottom = snap(nbar_y + bar / 2 + bar_gap)

    latch = primitives.Unit(layout, devices.Device(sizes.nfet, sizes.latch_w, sizes.latch_l, topc=0, botc=0), cache)
    output = primitives.Unit(layout, devices.Device(sizes.nfet, sizes.output_w, sizes.output_l, topc=0, botc=0), cache)
    tail = primitives.Unit(layout, devices.Device(sizes.nfet, sizes.tail_w, sizes.tail_l, topc=0, botc=0), cache)
    nfets = {}
    for side, place in (("A", lambda x: x), ("B", mirror)):
        # output nfet drain under Q, latch nfet drain under OUTA, so both cross the channel straight
        for role, unit, drain_x in (("output", output, stripe_x[0]), ("latch", latch, stripe_x[2])):
            offset = unit.stripes[0].center().x - unit.diff.left
            left = place(drain_x) - offset if side == "A" else place(drain_x) - unit.diff.width() + offset
            gates, stripes, _ = unit.draw(cell, snap(left), 1, ndiff_bottom + unit.diff.height() / 2)
            nfets[side, role] = (gates[0], stripes)
    gates, stripes, _ = tail.draw(cell, snap(middle - tail.diff.width() / 2), 1, ndiff_bottom + sizes.tail_w / 2)
    nfets["tail"] = (gates[0], stripes)
    ndiff_top = ndiff_bottom + max(sizes.latch_w, sizes.output_w, sizes.tail_w)

    # gate bars of the nfets, joined per side, and the tail's gate head
    for side in ("A", "B"):
        joined = [nfets[side, "output"][0], nfets[side, "latch"][0]]
        for gate in joined:
            rect(cell, "poly", gate.left, nbar_y, gate.right, ndiff_bottom)
        rect(cell, "poly", min(g.left for g in joined), nbar_y - bar / 2, max(g.right for g in joined), nbar_y + bar / 2)
    tail_gate = nfets["tail"][0]
    rect(cell, "poly", tail_gate.left, nbar_y, tail_gate.right, ndiff_bottom)
    head = max(tail_gate.width(), bar) / 2
    rect(cell, "poly", middle - head, nbar_y - bar / 2, middle + head, nbar_y + bar / 2)

    # columns of the channel, left half; the right half mirrors them
    q_x = stripe_x[0]
    cross_x = stripe_x[1]
    outa_x = stripe_x[2]
    junction_nfet_x = nfets["A", "latch"][1][1].center().x
    junction_x = stripe_x[4]
    sae_x = snap((junction_nfet_x + junction_x) / 2)

    contacts = []
    for x, y in ((cross_x, bar_y), (sae_x, bar_y), (mirror(cross_x), bar_y), (mirror(sae_x), bar_y),
                 (cross_x, nbar_y), (middle, nbar_y), (mirror(cross_x), nbar_y)):
        geometry.licon(cell, x, y)
        contacts.append((x, y))
    npc = R["npc_enclose_licon"] + half
    for y in (bar_y, nbar_y):
        xs = [x for x, cy in contacts if cy == y]
        rect(cell, "npc", min(xs) - npc, y - npc, max(xs) + npc, y + npc)

    # li1 across the channel
    reach = half + R["li_enclose_licon_end"]
    for place in (lambda x: x, mirror):
        _li(cell, place(q_x), pdiff_top, ndiff_bottom)
        _li(cell, place(cross_x), bar_y - reach, nbar_y + reach)
        _li(cell, place(outa_x), pdiff_top, ndiff_bottom)
        _li(cell, place(junction_nfet_x), junction_y - half, ndiff_bottom)
        _li(cell, place(sae_x), bar_y - reach, sae_y + half)
        _li(cell, place(junction_x), pdiff_top, junction_y + half)
    _li(cell, middle, sae_y - half, nbar_y + reach)

    # met1 tracks: DA and DB junctions, then OUTA and OUTB twisted at the middle
    # so that each output lies low on its own side and high on the other, and
    # both see the same neighbours; SAE runs over the full width above them.
    for x1, x2 in ((junction_nfet_x, junction_x), (mirror(junction_x), mirror(junction_nfet_x))):
        _track(cell, x1, x2, junction_y, contacts=(x1, x2))
    twist = snap(R["mcon"] + 2 * R["met1_enclose_mcon_end"] + R["met1_space"])
    _track(cell, outa_x, middle - twist, low_y, contacts=(outa_x, middle - twist))
    rect(cell, "li", middle - twist - li, low_y - half, middle + twist + li, low_y + half)
    _li(cell, middle + twist, low_y - half, high_y + half)
    _track(cell, middle + twist, mirror(cross_x), high_y, contacts=(middle + twist, mirror(cross_x)))
    _track(cell, cross_x, middle, high_y, contacts=(cross_x,))
    _track(cell, middle, middle, low_y)
    rect(cell, "met1", middle - li - R["met1_enclose_mcon"], low_y, middle + li + R["met1_enclose_mcon"], high_y)
    _track(cell, middle, mirror(outa_x), low_y, contacts=(mirror(outa_x),))
    # SAED reaches the tail and the reset devices on a track that stops inside
    # the cell, so that latches placed side by side keep their own.
    reach = R["mcon"] / 2 + R["met1_enclose_mcon_end"]
    rect(cell, "met1", sae_x - reach, sae_y - reach, mirror(sae_x) + reach, sae_y + reach)
    for x in (sae_x, middle, mirror(sae_x)):
        geometry.square(cell, "mcon", x, sae_y, R["mcon"])
    for x in (q_x, mirror(q_x)):
        geometry.mcon(cell, x, junction_y)
        geometry.via(cell, x, junction_y, vertical=False, vertical2=True)

    # ------------------------------------------------------------------
    # n-tap, n-well and VDD
    # ------------------------------------------------------------------

    well_top = max(pdiff_top + R["nwell_enclose_diff"], geometry.region(cell, "nwell", False).bbox().top * layout.dbu)
    rect(cell, "nwell", 0, 0, width, well_top)
    tap_left, tap_right = R["nwell_enclose_diff"], width - R["nwell_enclose_diff"]
    rect(cell, "tap", tap_left, tap_bottom, tap_right, tap_bottom + tap_height)
    rect(cell, "nsdm", tap_left - implant, tap_bottom - implant, tap_right + implant, tap_bottom + tap_height + implant)
    _row_contacts(cell, tap_left + R["tap_enclose_licon"] + half, tap_right - R["tap_enclose_licon"] - half, tap_y)
    rect(cell, "li", tap_left + R["tap_enclose_licon"] - R["li_enclose_licon_end"], tap_y - li,
         tap_right - R["tap_enclose_licon"] + R["li_enclose_licon_end"], tap_y + li)
    for x in (stripe_x[1], stripe_x[3], mirror(stripe_x[1]), mirror(stripe_x[3])):
        _li(cell, x, tap_y, pdiff_top)
    vdd = rect(cell, "met1", 0, 0, width, tap_bottom + tap_height)

    # ------------------------------------------------------------------
    # input pair, its ring and VSS
    # ------------------------------------------------------------------

    pair = Pair(layout, sizes.pair, sizes.pair_w, sizes.pair_l, sizes.fingers, sizes.dummies, "sa_latch_pair", cache)
    drain_via_y = snap(ndiff_top + track / 2)
    tail_y = drain_via_y + via_pitch
    ring_met1 = tap_height / 2 - R["mcon"] / 2 - R["met1_enclose_mcon"]
    via_half = R["via"] / 2 + R["met1_enclose_via_end"]
    ring_bottom = snap(max(tail_y + via_half + R["met1_space"] - ring_met1, ndiff_top + R["diff_space"]))
    pair.place(cell, middle, ring_bottom)
    ring_li_y = ring_bottom + tap_height / 2
    vss = rect(cell, "met1", 0, ring_bottom + ring_met1, width, ring_bottom + tap_height - ring_met1)

    # nfet sources up to the ring's tap
    sources = [nfets["A", "output"][1][1], nfets["B", "output"][1][0], nfets["tail"][1][1]]
    for stripe in sources:
        _li(cell, stripe.center().x, stripe.bottom, ring_li_y + li)

    # DA and DB down to the latch nfets' sources
    probes = {"OUTA": ("met1", db.DPoint(outa_x, low_y)), "OUTB": ("met1", db.DPoint(cross_x, high_y))}
    for port, mirrored, stripe in (("DA", False, nfets["A", "latch"][1][1]), ("DB", False, nfets["B", "latch"][1][0])):
        column = pair.track(port, mirrored)
        x = column.center().x
        rect(cell, "met2", column.left, drain_via_y, column.right, column.bottom)
        geometry.via(cell, x, drain_via_y)
        probes[port] = ("met2", db.DPoint(x, (drain_via_y + column.bottom) / 2))
        sx = stripe.center().x
        _li(cell, sx, stripe.bottom, drain_via_y + half)
        _track(cell, min(x, sx), max(x, sx), drain_via_y, contacts=(sx,))

    # both source tracks down to the tail's drain
    columns = [pair.track("S"), pair.track("S", mirrored=True)]
    for column in columns:
        rect(cell, "met2", column.left, tail_y, column.right, column.bottom)
        geometry.via(cell, column.center().x, tail_y)
    tail_drain = nfets["tail"][1][0]
    _li(cell, tail_drain.center().x, tail_drain.bottom, tail_y + half)
    _track(cell, min(c.center().x for c in columns), max(c.center().x for c in columns), tail_y,
           contacts=(tail_drain.center().x,))
    probes["TAIL"] = ("met1", db.DPoint(tail_drain.center().x, tail_y))

    # ------------------------------------------------------------------
    # SAE delay and isolation devices
    # ------------------------------------------------------------------

    isolation = Pair(layout, sizes.pfet, sizes.isolation_w, sizes.isolation_l, sizes.isolation_fingers,
                     sizes.dummies, "sa_latch_isolation", cache, sources="split")
    if sizes.delay:
        delay = _Delay(layout, sizes, cache)
        delay_bottom = pair.tap.top + delay.margin
        isolation.place(cell, middle, snap(delay_bottom + delay.height + delay.margin))
        sae, saed_point = delay.draw(cell, middle, delay_bottom, width, pair.tap.top, isolation.tap.bottom)
        jog_y, feed_y = delay.jog_y, saed_point.y
    else:
        # Above the pair's ring: the FA and FB jogs on met2, then the SAE rail on
        # met1, then the isolation devices' ring, whose n-well keeps its distance
        # from the pair's p-tap.
        met1_reach = R["mcon"] / 2 + R["met1_enclose_mcon_end"]
        met2_half = R["via"] / 2 + R["met2_enclose_via"]
        met2_reach = R["via"] / 2 + R["met2_enclose_via_end"]
        # the ring's met1, or the pad of a via that ties the ring
        ring_met1_inset = tap_height / 2 - max(R["mcon"] / 2 + R["met1_enclose_mcon"],
                                               R["via"] / 2 + R["met1_enclose_via_end"])
        jog_y = snap(pair.tap.top + met2_half + R["grid"])
        feed_y = snap(max(jog_y + met2_half + R["met2_space"] + met2_reach,
                          pair.tap.top - ring_met1_inset + R["met1_space"] + met1_reach))
        isolation.place(cell, middle, snap(max(feed_y + met1_reach + R["met1_space"] - ring_met1_inset,
                                               pair.tap.top + R["nwell_space_diff"] + R["nwell_enclose_diff"])))
        sae = rect(cell, "met1", 0, feed_y - met1_reach, width, feed_y + met1_reach)

    # FA and FB from the pair's gates to the isolation drains
    half = R["via"] / 2 + R["met2_enclose_via"]
    for port, drain in (("GA", "DA"), ("GB", "DB")):
        low = pair.top_pad(port)
        geometry.via(cell, low.x, low.y)
        _column(cell, low.x, low.y, jog_y)
        track = isolation.track(drain)
        x = track.center().x
        rect(cell, "met2", min(low.x, x) - half, jog_y - half, max(low.x, x) + half, jog_y + half)
        rect(cell, "met2", x - half, jog_y - half, x + half, track.bottom + half)
        probes["FA" if port == "GA" else "FB"] = ("met2", db.DPoint(low.x, (low.y + jog_y) / 2))

    # isolation gates down to the SAE rail
    for port in ("GA", "GB"):
        point = isolation.bottom_pad(port)
        geometry.via(cell, point.x, point.y)
        geometry.via(cell, point.x, sae.center().y, vertical=False, vertical2=True)
        _column(cell, point.x, point.y, sae.center().y)

    # SAED from the delay, or SAE from its rail, on met3 down to the channel track
    via2 = R["via2"] / 2 + R["met3_enclose_via2"]
    for y in (feed_y, sae_y):
        geometry.via(cell, middle, y, vertical=False, vertical2=True)
        geometry.via2(cell, middle, y)
    rect(cell, "met3", middle - via2, sae_y - via2, middle + via2, feed_y + via2)
    if sizes.delay:
        probes["SAED"] = ("met1", db.DPoint(sae_x, sae_y))

    # VDD on met3 from the bottom rail to the isolation ring's top side, one column on each side of the feed
    ring_top = isolation.tap.top - tap_height / 2
    vdd_pads = []
    reach = snap(2 * via2 + R["met3_space"] + R["grid"])
    if not sizes.delay:
        # halfway between the SAE column and the input column, so that SAE sees less of VDD
        reach = snap((middle - isolation.track("SA").center().x) / 2)
    for vdd_x in (snap(middle + reach), snap(middle - reach)):
        for y in (vdd.center().y, ring_top):
            geometry.via(cell, vdd_x, y, vertical=False, vertical2=True)
            geometry.via2(cell, vdd_x, y)
        rect(cell, "met3", vdd_x - via2, vdd.center().y - via2, vdd_x + via2, ring_top + via2)
        vdd_pads.append([vdd_x, ring_top])

    # RBL and VREF from the isolation sources to the top edge
    top = snap(isolation.box.top)
    inputs = {}
    for port, net in (("SA", "RBL"), ("SB", "VREF")):
        track = isolation.track(port)
        inputs[net] = _column(cell, track.center().x, track.top - R["via"], top)

    # ------------------------------------------------------------------
    # implants and threshold layers, merged per row
    # ------------------------------------------------------------------

    rows = {"pfet": db.DBox(0, 0, width, well_top), "nfet": db.DBox(0, well_top, width, ring_bottom)}
    for implant_layer, row in (("psdm", "pfet"), ("lvtn", "pfet"), ("nsdm", "nfet"), ("lvtn", "nfet")):
        region = geometry.region(cell, implant_layer, False)
        inside = region & db.Region(rows[row].to_itype(layout.dbu))
        if not inside.is_empty():
            geometry.replace(cell, implant_layer, (region - inside) + db.Region(inside.bbox()))

    # ------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------

    outputs = {net: _column(cell, x, junction_y, 0) for net, x in (("Q", q_x), ("QB", mirror(q_x)))}
    drawn = {"RBL": ("met2", inputs["RBL"]), "VREF": ("met2", inputs["VREF"]), "SAE": ("met1", sae),
             "Q": ("met2", outputs["Q"]), "QB": ("met2", outputs["QB"]), "VDD": ("met1", vdd), "VSS": ("met1", vss)}
    ports = geometry.label_ports(cell, drawn, PORTS)
    for net in PROBES + (DELAY_PROBES if sizes.delay else ()):
        metal, point = probes[net]
        geometry.label(cell, metal, net, point.x, point.y)

    description = {"cell": name, "kit": kit.NAME, **geometry.outline(cell), "ports": ports,
                   "pairs": [pair.record.described(), isolation.record.described()], "vdd_pads": sorted(vdd_pads)}
    return cell, description


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def _li(cell, x, y1, y2):
    half = R["li_width"] / 2
    return rect(cell, "li", x - half, y1, x + half, y2)


def _track(cell, x1, x2, y, contacts=()):
    """A met1 track from x1 to x2, room for a cut at each end, and mcons at contacts."""
    reach = R["mcon"] / 2 + R["met1_enclose_mcon_end"]
    rect(cell, "met1", x1 - reach, y - reach, x2 + reach, y + reach)
    for x in contacts:
        geometry.square(cell, "mcon", x, y, R["mcon"])


def _column(cell, x, y, end):
    """A met2 column from a via at (x, y) to the cell edge at end."""
    half = R["via"] / 2 + R["met2_enclose_via"]
    return rect(cell, "met2", x - half, min(y, end), x + half, max(y, end))


def _row_contacts(cell, x1, x2, y):
    """licons and mcons along a horizontal tap from x1 to x2, placed symmetrically about its middle."""
    middle = (x1 + x2) / 2
    for name, space in (("licon", R["licon_space"]), ("mcon", R["mcon_space"])):
        size = R[name]
        pitch = size + space
        count = int((x2 - x1) / pitch) + 1
        for index in range(count):
            offset = snap((index - (count - 1) / 2) * pitch)
            geometry.square(cell, name, middle + offset, y, size)
