# ------------------------------------------------------------------------------
# gc3t1d.py    3T1D gain-cell bitcell layout
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import devices, geometry, kit
from ..geometry import rect, snap

R = kit.RULES
PORTS = ("WWL", "WBL", "RWL", "RBL", "VDD", "VSS")


@dataclasses.dataclass(frozen=True)
class Sizes:
    write: str = "pfet_01v8"
    read: str = "nfet_01v8_lvt"
    diode: str = "nfet_01v8"
    write_w: float = 0.42
    write_l: float = 0.5
    diode_w: float = 1.0
    diode_l: float = 1.0
    read_w: float = 0.42
    read_l: float = 0.15

    def __post_init__(self):
        for role, model, kind in (("write", self.write, "p"), ("read", self.read, "n"), ("diode", self.diode, "n")):
            kit.check_model(role, model, kind)
        kit.check_device(self.write, self.write_w, self.write_l)
        kit.check_device(self.diode, self.diode_w, self.diode_l)
        kit.check_device(self.read, self.read_w, self.read_l)


# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------

class Placed:
    """One generator device, turned so that its gate poly runs along x, copied flat into a cell."""

    TURN = 1

    def __init__(self, layout, device, cache):
        self.device = device
        self.dbu = layout.dbu
        self.drawing = devices.read(device, layout.dbu, cache)
        self.source = self.drawing.top_cell()
        region = geometry.region(self.source, "poly", False) & geometry.region(self.source, "diff", False)
        if region.count() != 1:
            raise RuntimeError(f"{self.source.name} has {region.count()} gates, expected one")
        turned = db.Trans(self.TURN, False, 0, 0)
        center = turned * region.bbox().center()
        self.trans = db.Trans(self.TURN, False, -center.x, -center.y)
        self.gate = self._box(region.bbox())
        self.diff = self._box(_box(self.source, "diff"))
        self.well = self._box(_box(self.source, "nwell"))
        self.li = self._box(_box(self.source, "li"))
        # contacted source or drain, from the diffusion edge to the gate
        self.sd = (self.diff.height() - self.gate.height()) / 2

    def _box(self, box):
        return (self.trans * box).to_dtype(self.dbu)

    def draw(self, cell, x, y):
        """Copy the device into cell with its gate centred on (x, y)."""
        shift = db.Trans(round(x / self.dbu), round(y / self.dbu))
        geometry.copy_shapes(self.source, cell, shift * self.trans)
        self.trans = shift * self.trans
        move = db.DVector(x, y)
        self.gate, self.diff, self.well, self.li = (box.moved(move) for box in (self.gate, self.diff, self.well, self.li))
        self.record = {"model": self.device.model, "w": self.device.w, "l": self.device.l, "nf": self.device.nf,
                       "key": self.device.key(), "gate": [round(v, 4) for v in (self.gate.left, self.gate.bottom, self.gate.right, self.gate.top)]}
        return self


def _trim_drain(cell, device):
    """Cut the top (drain) diffusion of a placed device to the least that its contact allows.

    The drain of T1 is the storage node, and its junction area and perimeter set the
    retention, so the generator's contacted diffusion is shortened to the rules' minimum.
    Returns the new contact centre."""
    layout = cell.layout()
    half = R["licon"] / 2
    contact_y = snap(device.gate.top + R["licon_space_gate"] + half)
    top = snap(contact_y + half + R["diff_enclose_licon"])
    drain = db.DBox(device.diff.left, device.gate.top, device.diff.right, device.diff.top)
    trimmed = db.DBox(device.diff.left, device.diff.bottom, device.diff.right, top)
    for name in ("diff", "licon", "li"):
        index = geometry.layer(layout, name)
        found = [shape for shape in cell.shapes(index).each_overlapping(drain.to_itype(layout.dbu))
                 if drain.contains(shape.dbbox().center()) or shape.dbbox() == device.diff]
        if len(found) != 1:
            raise RuntimeError(f"the drain of {device.device.model} has {len(found)} shapes on {name}, expected one")
        cell.shapes(index).erase(found[0])
    cell.shapes(geometry.layer(layout, "diff")).insert(trimmed.to_itype(layout.dbu))
    geometry.licon(cell, device.gate.center().x, contact_y)
    rect(cell, "li", device.li.left, contact_y - half, device.li.right, contact_y + half)
    device.diff = trimmed
    return contact_y


def _box(cell, name):
    return geometry.region(cell, name, False).bbox()


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def pitch(sizes=Sizes(), cache=devices.CACHE):
    """The bitcell's width, which is the column pitch, from a drawing on a scratch layout."""
    _, description = draw(geometry.new_layout(), sizes, cache=cache)
    return description["width_um"]


def draw(layout, sizes=Sizes(), name="gc3t1d", cache=devices.CACHE):
    """Draw the bitcell into layout and return (cell, description).

    From the left edge: the n-well strip with T1 and its tap, the gate contacts
    of T1 and of the storage node, the gated diode D1, and the read stack of T2
    below T3 with T3's gate contact on the right edge. VSS and VDD are met1
    rails on the bottom and top edges. Rows are mirrored about their horizontal
    edges and columns about their vertical edges."""
    cell = layout.create_cell(name)
    contact = R["licon"]
    half = contact / 2
    rail = R["met1_width"]
    edge_diff = R["diff_space"] / 2
    via_pad = R["via"] / 2 + R["met1_enclose_via"]

    # write device in the n-well strip, its source contact clear of the VSS rail
    t1 = Placed(layout, devices.Device(sizes.write, sizes.write_w, sizes.write_l, topc=0, botc=0), cache)
    source_y = rail + R["met1_space"] + via_pad
    t1.draw(cell, -t1.well.left, source_y + t1.sd / 2 + sizes.write_l / 2)
    well = t1.well
    write_x = t1.gate.center().x
    drain_y = _trim_drain(cell, t1)
    head_x = snap(t1.diff.right + R["poly_licon_space_pdiff"] + half)

    # gated diode
    head_poly_right = head_x + half + R["poly_enclose_licon"]
    diode_left = snap(max(well.right + R["nwell_space_diff"], head_x + half + R["poly_licon_space_diff"],
                          head_poly_right + R["poly_space"] + R["poly_endcap"]))
    d1 = Placed(layout, devices.Device(sizes.diode, sizes.diode_w, sizes.diode_l, topc=0, botc=0), cache)
    d1.draw(cell, diode_left + sizes.diode_w / 2, edge_diff + d1.sd + sizes.diode_l / 2)

    # read stack, T2 below T3 sharing the diffusion of X, above a butted p-tap
    read = devices.Device(sizes.read, sizes.read_w, sizes.read_l, topc=0, botc=0)
    t2, t3 = Placed(layout, read, cache), Placed(layout, read, cache)
    stack_x = snap(d1.diff.right + 2 * R["poly_endcap"] + R["poly_space"] + sizes.read_w / 2)
    ptap_y = edge_diff + R["diff_enclose_licon_end"] + half
    source2_y = ptap_y + contact + R["licon_space"]
    read_gate_y = snap(max(source2_y + t2.sd / 2, d1.gate.bottom) + sizes.read_l / 2)
    if read_gate_y + sizes.read_l / 2 > d1.gate.top:
        raise ValueError("the gate of T2 does not fit beside the gate of D1; widen D1")
    t2.draw(cell, stack_x, read_gate_y)
    t3.draw(cell, stack_x, read_gate_y + t2.sd + sizes.read_l)
    head3_x = snap(t3.diff.right + R["poly_licon_space_diff"] + half)
    head3_y = t3.gate.center().y
    rbl_y = t3.diff.top - t3.sd / 2

    # outline: half a cut spacing beyond T3's gate contact, for its mirrored
    # neighbour, and the whole npc enclosure of that contact, for a cell with none
    cuts = (size / 2 + R[f"{cut}_space"] / 2 for cut, size in (("licon", contact), ("mcon", R["mcon"]), ("via", R["via"])))
    width = snap(head3_x + max(half + R["npc_enclose_licon"], *cuts))
    store_y = snap(t1.gate.top + R["poly_space"] + half + R["poly_enclose_licon_end"])
    tap_y = snap(max(t1.diff.top + R["diff_space"] + R["diff_enclose_licon_end"] + half, store_y + contact + R["li_space"]))
    tap_bottom = tap_y - half - R["diff_enclose_licon_end"]
    tap_top = tap_y + half + R["diff_enclose_licon_end"]
    height = snap(max(tap_top + R["nwell_enclose_diff"], d1.diff.top + edge_diff,
                      rbl_y + via_pad + R["met1_space"] + rail))

    # n-well strip and its tap
    rect(cell, "nwell", 0, 0, well.right, height)
    rect(cell, "tap", t1.diff.left, tap_bottom, t1.diff.right, tap_top)
    implant = R["implant_enclose_diff"]
    rect(cell, "nsdm", t1.diff.left - implant, tap_bottom - implant, t1.diff.right + implant, tap_top + implant)
    geometry.licon(cell, write_x, tap_y)
    rect(cell, "li", write_x - half - R["li_enclose_licon_end"], tap_y - half, write_x + half + R["li_enclose_licon_end"], tap_y + half)
    geometry.mcon(cell, write_x, tap_y, vertical=False)
    rect(cell, "met1", write_x - half - R["met1_enclose_mcon_end"], tap_y, write_x + half + R["met1_enclose_mcon_end"], height)

    # p-tap butted to the source of T2, which is lengthened to keep the tap off the gate
    ptap_top = snap(min(t2.diff.bottom, t2.gate.bottom - R["tap_butt_space_gate"]))
    if ptap_top < t2.diff.bottom:
        rect(cell, "diff", t2.diff.left, ptap_top, t2.diff.right, t2.diff.bottom)
    ptap_bottom = ptap_y - half - R["diff_enclose_licon_end"]
    rect(cell, "tap", t2.diff.left, ptap_bottom, t2.diff.right, ptap_top)
    psdm = rect(cell, "psdm", t2.diff.left - implant, min(ptap_bottom - implant, ptap_top - R["implant_width"]),
                t2.diff.right + implant, ptap_top)
    geometry.licon(cell, stack_x, ptap_y)
    rect(cell, "li", t2.li.left, ptap_y - half, t2.li.right, t2.diff.bottom + t2.sd / 2)
    geometry.mcon(cell, stack_x, ptap_y, vertical=False)
    end = R["met1_enclose_mcon_end"]
    rect(cell, "met1", stack_x - half - end, 0, stack_x + half + end, ptap_y)

    # implants between the diode and the stack, cut back at the butted tap
    nsdm = geometry.region(cell, "nsdm", False)
    low, high = ptap_top, min(d1.diff.top, t3.diff.top) + implant
    nsdm.insert(db.DBox(d1.diff.right, low, t2.diff.left, high).to_itype(layout.dbu))
    nsdm = nsdm.merged() - db.Region(psdm.to_itype(layout.dbu))
    geometry.replace(cell, "nsdm", nsdm)

    # storage node: T1 drain, diode gate and T2 gate
    poly_end = R["poly_enclose_licon_end"]
    poly_side = R["poly_enclose_licon"]
    rect(cell, "poly", head_x - half - poly_side, store_y - half - poly_end, head_poly_right, store_y + half + poly_end)
    rect(cell, "poly", head_x, store_y - half - poly_end, d1.diff.left - R["poly_space_diff"],
         min(store_y + half + poly_end, d1.gate.top))
    geometry.licon(cell, head_x, store_y)
    rect(cell, "li", t1.gate.center().x, drain_y - half, head_x + half + R["li_enclose_licon_end"], store_y + half)
    rect(cell, "poly", d1.gate.right, read_gate_y - sizes.read_l / 2, t2.gate.left, read_gate_y + sizes.read_l / 2)

    # write word line: T1 gate head up to met3
    write_gate_y = t1.gate.center().y
    rect(cell, "poly", t1.gate.right, write_gate_y - half - poly_end, head_poly_right, write_gate_y + half + poly_end)
    geometry.licon(cell, head_x, write_gate_y)
    rect(cell, "li", head_x - half - R["li_enclose_licon_end"], write_gate_y - half, head_x + half + R["li_enclose_licon_end"], write_gate_y + half)
    rect(cell, "npc", head_x - half - R["npc_enclose_licon"], write_gate_y - half - R["npc_enclose_licon"],
         head_x + half + R["npc_enclose_licon"], store_y + half + R["npc_enclose_licon"])
    geometry.mcon(cell, head_x, write_gate_y, vertical=False)
    geometry.via(cell, head_x, write_gate_y, vertical=False)
    geometry.via2(cell, head_x, write_gate_y, vertical=False)
    enclose3 = R["met3_enclose_via2"] + R["via2"] / 2
    wwl = rect(cell, "met3", 0, write_gate_y - enclose3, width, write_gate_y + enclose3)

    # read word line: diode terminals and T3 gate up to met3
    rwl_y = snap(max(wwl.top + R["met3_space"] + enclose3, t3.gate.center().y))
    strip_x = snap(t2.li.left - R["li_space"] - half)
    terminals = (d1.diff.bottom + d1.sd / 2, d1.diff.top - d1.sd / 2)
    for y in terminals:
        rect(cell, "li", d1.li.left, y - half, strip_x + half, y + half)
    rect(cell, "li", strip_x - half, terminals[0] - half, strip_x + half, terminals[1] + half)
    geometry.mcon(cell, strip_x, rwl_y)
    geometry.via(cell, strip_x, rwl_y)
    geometry.via2(cell, strip_x, rwl_y)
    rect(cell, "poly", t3.diff.right + R["poly_space_diff"], head3_y - half - poly_side, width, head3_y + half + poly_side)
    geometry.licon(cell, head3_x, head3_y)
    npc = R["npc_enclose_licon"]
    rect(cell, "npc", head3_x - half - npc, head3_y - half - npc, width, head3_y + half + npc)
    rect(cell, "li", head3_x - half, head3_y - half - R["li_enclose_licon_end"], width, head3_y + half + R["li_enclose_licon_end"])
    pads1 = [geometry.mcon(cell, head3_x, head3_y, vertical=False)]
    pads2 = [geometry.via(cell, head3_x, head3_y, vertical=False)]
    pads1.append(db.DBox(*geometry.pad(head3_x, head3_y, R["via"], R["met1_enclose_via"], R["met1_enclose_via_end"], False)))
    via2_x = width - R["via2"] / 2 - R["via2_space"] / 2
    geometry.via2(cell, via2_x, rwl_y, vertical=True)
    pads2.append(db.DBox(*geometry.pad(via2_x, rwl_y, R["via2"], R["met2_enclose_via2"], R["met2_enclose_via2_end"], True)))
    for metal, pads in (("met1", pads1), ("met2", pads2)):
        box = pads[0] + pads[1]
        rect(cell, metal, box.left, box.bottom, width, box.top)
    rwl = rect(cell, "met3", 0, rwl_y - enclose3, width, rwl_y + enclose3)

    # write bit line
    wide = R["via"] + 2 * R["met2_enclose_via"]
    geometry.mcon(cell, write_x, source_y, vertical=False)
    geometry.via(cell, write_x, source_y, vertical=False, vertical2=True)
    wbl = rect(cell, "met2", write_x - wide / 2, 0, write_x + wide / 2, height)

    # read bit line
    geometry.mcon(cell, stack_x, rbl_y, vertical=False)
    geometry.via(cell, stack_x, rbl_y, vertical=False, vertical2=True)
    rbl = rect(cell, "met2", stack_x - wide / 2, 0, stack_x + wide / 2, height)

    # implants carried to the outline, where mirrored neighbours meet
    outline = db.DBox(0, 0, width, height)
    # A second pass fills the corners that the first pass leaves between two sides.
    for _ in range(2):
        for implant_layer in ("nsdm", "psdm", "lvtn"):
            geometry.extend_to_outline(cell, implant_layer, outline, R["implant_space"] / 2)
        geometry.extend_to_outline(cell, "npc", outline, R["npc_space"] / 2)

    # supply rails
    vss = rect(cell, "met1", 0, 0, width, rail)
    vdd = rect(cell, "met1", 0, height - rail, width, height)

    # ports
    drawn = {"WWL": ("met3", wwl), "WBL": ("met2", wbl), "RWL": ("met3", rwl),
             "RBL": ("met2", rbl), "VDD": ("met1", vdd), "VSS": ("met1", vss)}
    ports = geometry.label_ports(cell, drawn, PORTS)

    description = {
        "cell": name,
        "kit": kit.NAME,
        **geometry.outline(cell),
        "devices": {"T1": t1.record, "D1": d1.record, "T2": t2.record, "T3": t3.record},
        "pairs": [],
        "ports": ports,
    }
    return cell, description
