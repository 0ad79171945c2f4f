# ------------------------------------------------------------------------------
# precharge.py    read bit line precharge device of one column
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import devices, geometry, kit
from ..geometry import rect, snap
from . import gc3t1d

R = kit.RULES
PORTS = ("RBL", "PRE_B", "VDD")

# layers kept half their spacing from the top and bottom edges
EDGE_SPACES = (
    ("poly", "poly_space"),
    ("li",   "li_space"),
    ("met1", "met1_space"),
    ("met2", "met2_space"),
    ("met3", "met3_space"),
    ("npc",  "npc_space"),
)


@dataclasses.dataclass(frozen=True)
class Sizes:
    device: str = "pfet_01v8_lvt"
    w: float = 4.0
    l: float = 0.35
    fingers: int = 2

    def __post_init__(self):
        kit.check_model("precharge", self.device, "p")
        # An even count puts a source at both ends, so every drain is shared by two fingers.
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"fingers must be an even number of 2 or more, not {self.fingers}")
        kit.check_device(self.device, self.finger_w, self.l)

    @property
    def finger_w(self):
        return round(self.w / self.fingers, 6)


# ------------------------------------------------------------------------------
# Column of the bitcell
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Column:
    """What the precharge cell takes from the bitcell above it: pitch, RBL track and n-well strip."""
    width: float
    rbl: db.DBox
    strip: db.DBox

    @classmethod
    def of(cls, bitcell=gc3t1d.Sizes(), cache=devices.CACHE):
        """Draw the bitcell on a scratch layout and read its column."""
        layout = geometry.new_layout()
        cell, description = gc3t1d.draw(layout, bitcell, cache=cache)
        rbl = description["ports"]["RBL"]
        if rbl["layer"] != "met2":
            raise RuntimeError(f"the bitcell's RBL is on {rbl['layer']}, expected met2")
        strip = geometry.region(cell, "nwell").merged()
        if strip.count() != 1:
            raise RuntimeError(f"the bitcell has {strip.count()} n-wells, expected one strip")
        return cls(description["width_um"], db.DBox(*rbl["box"]), strip.bbox().to_dtype(layout.dbu))


# ------------------------------------------------------------------------------
# Device
# ------------------------------------------------------------------------------

class Placed:
    """The generator's multi-finger device, gates vertical, copied flat into a cell."""

    def __init__(self, layout, device, cache):
        self.device = device
        self.dbu = layout.dbu
        self.drawing = devices.read(device, layout.dbu, cache)
        self.source = self.drawing.top_cell()
        gates = (geometry.region(self.source, "poly", False) & geometry.region(self.source, "diff", False)).merged()
        if gates.count() != device.nf:
            raise RuntimeError(f"{self.source.name} has {gates.count()} gates, expected {device.nf}")
        self.gates = sorted((polygon.bbox().to_dtype(self.dbu) for polygon in gates.each()), key=lambda box: box.left)
        self.diff = geometry.region(self.source, "diff", False).bbox().to_dtype(self.dbu)
        stripes = geometry.region(self.source, "li", False).merged()
        self.stripes = sorted((polygon.bbox().to_dtype(self.dbu) for polygon in stripes.each()), key=lambda box: box.left)
        if len(self.stripes) != device.nf + 1:
            raise RuntimeError(f"{self.source.name} has {len(self.stripes)} diffusion stripes, expected {device.nf + 1}")

    def draw(self, cell, right, bottom):
        """Copy the device into cell with its diffusion's lower right corner at (right, bottom)."""
        shift = db.DVector(snap(right - self.diff.right), snap(bottom - self.diff.bottom))
        geometry.copy_shapes(self.source, cell, db.Trans(round(shift.x / self.dbu), round(shift.y / self.dbu)))
        self.gates = [gate.moved(shift) for gate in self.gates]
        self.stripes = [stripe.moved(shift) for stripe in self.stripes]
        self.diff = self.diff.moved(shift)
        self.record = {"model": self.device.model, "w": round(self.device.w * self.device.nf, 6),
                       "l": self.device.l, "nf": self.device.nf, "finger_w": self.device.w,
                       "key": self.device.key(),
                       "gates": [[round(v, 4) for v in (gate.left, gate.bottom, gate.right, gate.top)] for gate in self.gates]}
        return self


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw(layout, sizes=Sizes(), name="precharge", cache=devices.CACHE, bitcell=gc3t1d.Sizes()):
    """Draw the precharge cell of one column into layout and return (cell, description).

    The cell is one bitcell pitch wide. The device's gates are vertical, with
    its diffusion at the right edge and the n-tap to its left. From the bottom:
    the VDD rail over the source and tap contacts, the drains joined on met1 and
    carried to the RBL track, and the poly bar over the gates with its contact
    stack up to PRE_B. Every layer keeps half its spacing from the top and
    bottom edges, and the n-well keeps clear of a neighbour's n-diffusion there,
    except for the bitcell's n-well strip, which runs through the full height."""
    column = Column.of(bitcell, cache)
    width = column.width
    cell = layout.create_cell(name)
    contact = R["licon"]
    half = contact / 2

    # n-well inset, so that a neighbour's n-diffusion at half the diffusion spacing clears it
    well_inset = R["nwell_space_diff"] - R["diff_space"] / 2
    diff_bottom = well_inset + R["nwell_enclose_diff"]
    rail_y = snap(diff_bottom + R["diff_enclose_licon_end"] + half)

    # device at the right edge, inside the n-well that ends there
    device = devices.Device(sizes.device, sizes.finger_w, sizes.l, nf=sizes.fingers, topc=0, botc=0)
    pfet = Placed(layout, device, cache).draw(cell, width - R["nwell_enclose_diff"], diff_bottom)
    sources = pfet.stripes[0::2]
    drains = pfet.stripes[1::2]

    # n-tap left of the device
    tap_width = contact + 2 * R["tap_enclose_licon"]
    tap_right = snap(pfet.diff.left - R["diff_space"])
    tap_x = snap(tap_right - tap_width / 2)
    tap_bottom = diff_bottom
    tap_top = snap(rail_y + half + R["diff_enclose_licon_end"])
    if tap_right - tap_width < R["nwell_enclose_diff"]:
        raise ValueError(f"the precharge device of {sizes.fingers} fingers leaves no room for its n-tap")
    rect(cell, "tap", tap_right - tap_width, tap_bottom, tap_right, tap_top)
    implant = R["implant_enclose_diff"]
    rect(cell, "nsdm", tap_right - tap_width - implant, tap_bottom - implant, tap_right + implant, tap_top + implant)
    geometry.licon(cell, tap_x, rail_y)
    rect(cell, "li", tap_x - half - R["li_enclose_licon_end"], rail_y - half, tap_x + half + R["li_enclose_licon_end"], rail_y + half)

    # VDD rail over the tap and source contacts
    pads = [geometry.mcon(cell, tap_x, rail_y, vertical=False)]
    pads += [geometry.mcon(cell, stripe.center().x, rail_y, vertical=False) for stripe in sources]
    rail_half = max(R["met1_width"], max(pad.height() for pad in pads)) / 2
    vdd = rect(cell, "met1", 0, rail_y - rail_half, width, rail_y + rail_half)

    # drains joined on met1 and carried to RBL
    rbl_x = column.rbl.center().x
    drain_half = max(R["via"] / 2 + R["met1_enclose_via"], R["mcon"] / 2 + R["met1_enclose_mcon"])
    drain_y = snap(vdd.top + R["met1_space"] + drain_half)
    if min(stripe.top for stripe in drains) < drain_y + R["mcon"] / 2:
        raise ValueError(f"a finger of {sizes.finger_w:g} um leaves no room for the drain contact above the VDD rail")
    bus = [geometry.mcon(cell, stripe.center().x, drain_y, vertical=False) for stripe in drains]
    bus.append(geometry.via(cell, rbl_x, drain_y, vertical=False, vertical2=True))
    rect(cell, "met1", min(box.left for box in bus), drain_y - drain_half, max(box.right for box in bus), drain_y + drain_half)

    # poly bar over the gates
    gate_y = snap(pfet.diff.top + R["poly_licon_space_pdiff"] + half)
    met2_half = max(R["via"] / 2 + R["met2_enclose_via"], R["via2"] / 2 + R["met2_enclose_via2"])
    gate_x = snap(min(sum(gate.center().x for gate in pfet.gates) / len(pfet.gates),
                      column.rbl.left - R["met2_space"] - met2_half))
    bar_left = min(pfet.gates[0].left, gate_x - half - R["poly_enclose_licon_end"])
    rect(cell, "poly", bar_left, pfet.diff.top + R["poly_space_diff"], pfet.gates[-1].right, gate_y + half + R["poly_enclose_licon"])

    # gate contact stack up to PRE_B
    geometry.licon(cell, gate_x, gate_y)
    npc = R["npc_enclose_licon"]
    rect(cell, "npc", gate_x - half - npc, gate_y - half - npc, gate_x + half + npc, gate_y + half + npc)
    rect(cell, "li", gate_x - half - R["li_enclose_licon_end"], gate_y - half, gate_x + half + R["li_enclose_licon_end"], gate_y + half)
    geometry.mcon(cell, gate_x, gate_y, vertical=True)
    geometry.via(cell, gate_x, gate_y, vertical=True)
    geometry.via2(cell, gate_x, gate_y, vertical=True)
    enclose3 = R["via2"] / 2 + R["met3_enclose_via2"]
    pre_b = rect(cell, "met3", 0, gate_y - enclose3, width, gate_y + enclose3)

    # outline: every layer half its spacing below the top edge
    tops = [geometry.region(cell, layer_name, False).bbox().to_dtype(layout.dbu).top + R[space] / 2
            for layer_name, space in EDGE_SPACES]
    height = snap(max(tops + [pfet.diff.top + R["nwell_enclose_diff"] + well_inset]))

    # n-well: the body inset from the top and bottom edges, the bitcell's strip through them
    geometry.replace(cell, "nwell", db.Region())
    rect(cell, "nwell", 0, well_inset, width, height - well_inset)
    rect(cell, "nwell", column.strip.left, 0, column.strip.right, height)
    geometry.replace(cell, "nwell", geometry.region(cell, "nwell", False).merged())

    # RBL through the full height
    rbl = rect(cell, "met2", column.rbl.left, 0, column.rbl.right, height)

    # implants carried to the outline, where neighbours meet
    outline = db.DBox(0, 0, width, height)
    # Reach the full implant spacing, because the bitcell carries its own implants
    # to its edge and one left short of the edge would then be too close.
    # A second pass fills the corners that the first pass leaves between two sides.
    for _ in range(2):
        for implant_layer in ("nsdm", "psdm", "lvtn"):
            geometry.extend_to_outline(cell, implant_layer, outline, R["implant_space"])
        geometry.extend_to_outline(cell, "npc", outline, R["npc_space"] / 2)

    # ports
    drawn = {"RBL": ("met2", rbl), "PRE_B": ("met3", pre_b), "VDD": ("met1", vdd)}
    ports = geometry.label_ports(cell, drawn, PORTS)

    description = {
        "cell": name,
        "kit": kit.NAME,
        "pitch_of": "gc3t1d",
        **geometry.outline(cell),
        "devices": {"P1": pfet.record},
        "pairs": [],
        "ports": ports,
    }
    return cell, description
