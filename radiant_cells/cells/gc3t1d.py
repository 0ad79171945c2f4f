# ------------------------------------------------------------------------------
# gc3t1d.py    3T1D gain-cell bitcell layout
# ------------------------------------------------------------------------------
#
# Floorplan, origin at the lower left, n-well strip on the left edge:
#
#   | n-well strip | heads | D1 (gated diode) | gap | T2/T3 stack | T3 head |
#
# Every device is rotated so that its gate poly runs along x.  VSS and VDD are
# met1 rails on the bottom and top edges, so rows are mirrored about their
# horizontal edges and columns about their vertical edges.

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
            if model not in kit.DEVICES:
                raise ValueError(f"unknown {role} device {model!r}; known: {', '.join(kit.DEVICES)}")
            if kit.DEVICES[model]["type"] != kind:
                raise ValueError(f"the {role} device must be a {kind}fet, not {model}")
        kit.check_device(self.write, self.write_w, self.write_l)
        kit.check_device(self.diode, self.diode_w, self.diode_l)
        kit.check_device(self.read, self.read_w, self.read_l)


# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------

class Placed:
    """One generator device copied flat into a cell, gate along x."""

    TURN = 1

    def __init__(self, cell, device, x, y, cache):
        self.device = device
        layout = cell.layout()
        source = devices.place(layout, device, cache)
        gate = self._gate(source)
        turned = db.Trans(self.TURN, False, 0, 0)
        center = turned * gate.center()
        shift = db.Vector(round(x / layout.dbu) - center.x, round(y / layout.dbu) - center.y)
        self.trans = db.Trans(self.TURN, False, shift)
        for name in kit.LAYERS:
            index = geometry.layer(layout, name)
            for shape in source.shapes(index).each():
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    cell.shapes(index).insert(shape.polygon.transformed(self.trans))
        self.gate = (self.trans * gate).to_dtype(layout.dbu)
        self.diff = (self.trans * _box(source, "diff")).to_dtype(layout.dbu)
        self.record = {"model": device.model, "w": device.w, "l": device.l, "nf": device.nf,
                       "key": device.key(), "gate": [round(v, 4) for v in (self.gate.left, self.gate.bottom, self.gate.right, self.gate.top)]}

    @staticmethod
    def _gate(source):
        region = geometry.region(source, "poly", False) & geometry.region(source, "diff", False)
        if region.count() != 1:
            raise RuntimeError(f"{source.name} has {region.count()} gates, expected one")
        return region.bbox()


def _box(cell, name):
    return geometry.region(cell, name, False).bbox()


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw(layout, sizes=Sizes(), name="gc3t1d", cache=devices.CACHE):
    """Draw the bitcell into layout and return (cell, description)."""
    cell = layout.create_cell(name)
    contact = R["licon"]
    half = contact / 2
    sd = R["diff_enclose_licon_end"] + contact + 0.06
    rail = R["met1_width"]
    edge_diff = R["diff_space"] / 2

    # write device in the n-well strip
    write_left = 0.31
    write_bottom = 0.27
    t1 = Placed(cell, devices.Device(sizes.write, sizes.write_w, sizes.write_l, topc=0, botc=0),
                write_left + sizes.write_w / 2, write_bottom + sd + sizes.write_l / 2, cache)
    well = _box(cell, "nwell").to_dtype(layout.dbu)
    write_x = t1.gate.center().x
    source_y = t1.diff.bottom + sd / 2
    drain_y = t1.diff.top - sd / 2
    head_x = snap(t1.diff.right + R["poly_licon_space_pdiff"] + half)

    # gated diode
    head_poly_right = head_x + half + R["poly_enclose_licon"]
    diode_left = snap(max(well.right + R["nwell_space_diff"], head_x + half + R["poly_licon_space_diff"],
                          head_poly_right + R["poly_space"] + R["poly_endcap"]))
    diode_bottom = edge_diff + 0.01
    d1 = Placed(cell, devices.Device(sizes.diode, sizes.diode_w, sizes.diode_l, topc=0, botc=0),
                diode_left + sizes.diode_w / 2, diode_bottom + sd + sizes.diode_l / 2, cache)

    # read stack, T2 below T3, sharing the diffusion of X
    stack_left = snap(d1.diff.right + 2 * R["poly_endcap"] + R["poly_space"])
    stack_x = stack_left + sizes.read_w / 2
    pitch = sd + sizes.read_l
    read_gate_y = snap(d1.gate.bottom + 0.42 + sizes.read_l / 2)
    t2 = Placed(cell, devices.Device(sizes.read, sizes.read_w, sizes.read_l, topc=0, botc=0), stack_x, read_gate_y, cache)
    t3 = Placed(cell, devices.Device(sizes.read, sizes.read_w, sizes.read_l, topc=0, botc=0), stack_x, read_gate_y + pitch, cache)
    head3_x = snap(t3.diff.right + R["poly_licon_space_diff"] + half)
    head3_y = t3.gate.center().y
    rbl_y = t3.diff.top - sd / 2

    # outline
    width = snap(head3_x + max(size / 2 + R[f"{cut}_space"] / 2 for cut, size in (("licon", contact), ("mcon", R["mcon"]), ("via", R["via"]))))
    store_y = snap(t1.gate.top + R["poly_space"] + half + R["poly_enclose_licon_end"])
    tap_y = snap(max(t1.diff.top + R["diff_space"] + R["diff_enclose_licon_end"] + half, store_y + contact + R["li_space"]))
    tap_bottom = tap_y - half - R["diff_enclose_licon_end"]
    tap_top = tap_y + half + R["diff_enclose_licon_end"]
    height = snap(max(tap_top + R["nwell_enclose_diff"], d1.diff.top + edge_diff,
                      rbl_y + R["via"] / 2 + R["met1_enclose_via"] + R["met1_space"] + rail))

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
    ptap_y = t2.diff.bottom + sd / 2 - contact - R["licon_space"]
    ptap_bottom = ptap_y - half - R["diff_enclose_licon_end"]
    rect(cell, "tap", t2.diff.left, ptap_bottom, t2.diff.right, ptap_top)
    psdm = rect(cell, "psdm", t2.diff.left - implant, min(ptap_bottom - implant, ptap_top - R["implant_width"]),
                t2.diff.right + implant, ptap_top)
    geometry.licon(cell, stack_x, ptap_y)
    rect(cell, "li", t2.diff.left - 0.02, ptap_y - half, t2.diff.right + 0.02, t2.diff.bottom + sd / 2)
    geometry.mcon(cell, stack_x, ptap_y, vertical=False)
    rect(cell, "met1", stack_x - half - 0.06, 0, stack_x + half + 0.06, ptap_y)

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
    rect(cell, "poly", head_x, store_y - half - poly_end, d1.diff.left - R["poly_space_diff"] - 0.005,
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
    strip_x = snap(d1.diff.right + (t2.diff.left - d1.diff.right) / 2 - 0.05)
    for y in (d1.diff.bottom + sd / 2, d1.diff.top - sd / 2):
        rect(cell, "li", d1.diff.left - 0.02, y - half, strip_x + half, y + half)
    rect(cell, "li", strip_x - half, d1.diff.bottom + sd / 2 - half, strip_x + half, d1.diff.top - sd / 2 + half)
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
    ports = {"WWL": ("met3", wwl), "WBL": ("met2", wbl), "RWL": ("met3", rwl),
             "RBL": ("met2", rbl), "VDD": ("met1", vdd), "VSS": ("met1", vss)}
    for port, (metal, box) in ports.items():
        geometry.label(cell, metal, port, box.center().x, box.center().y)

    outline = cell.dbbox()
    description = {
        "cell": name,
        "kit": kit.NAME,
        "width_um": round(outline.width(), 4),
        "height_um": round(outline.height(), 4),
        "area_um2": round(outline.width() * outline.height(), 4),
        "devices": {"T1": t1.record, "D1": d1.record, "T2": t2.record, "T3": t3.record},
        "ports": {port: {"layer": metal, "box": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)]}
                  for port, (metal, box) in ports.items()},
    }
    return cell, description
