# ------------------------------------------------------------------------------
# gc_column.py    bitcell column with its precharge and sense amplifier
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import devices, geometry, kit, primitives
from ..geometry import rect, snap
from . import gc3t1d, sa_latch
from . import precharge as precharge_cell

R = kit.RULES
ROWS = 16
PORTS = (tuple(f"WWL_{row}" for row in range(ROWS)) + tuple(f"RWL_{row}" for row in range(ROWS))
         + ("WBL", "RBL", "PRE_B", "SAE", "VREF", "Q", "QB", "VDD", "VSS"))


@dataclasses.dataclass(frozen=True)
class Sizes:
    bitcell: gc3t1d.Sizes = gc3t1d.Sizes()
    precharge: precharge_cell.Sizes = precharge_cell.Sizes()
    sense: sa_latch.Sizes = sa_latch.Sizes()


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def _place(source, cell, x, y):
    """Copy a part flat into cell with its origin at (x, y); return the move."""
    move = db.DVector(snap(x), snap(y))
    geometry.copy_shapes(source, cell, db.ICplxTrans(db.DCplxTrans(move), cell.layout().dbu))
    return move


def _box(port, move):
    return db.DBox(*port["box"]).moved(move)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw(layout, sizes=Sizes(), name="gc_column", cache=devices.CACHE):
    """Draw one column of the slice into layout and return (cell, description).

    From the bottom: the sense amplifier, two bitcell pitches wide, the
    precharge cell and sixteen bitcells tiled with rows mirrored about their
    shared rails, all one pitch wide on the left. RBL runs on met2 through the
    bitcells and the precharge cell and jogs at the top edge of the sense
    amplifier to its RBL input. VSS rises on a met2 strap left of the column
    and VDD on one right of it, with a via at every rail end, so that every
    rail of the column is joined in metal. The n-well of the precharge cell
    is joined to the isolation ring's n-well under it. The origin is the
    lower-left corner, at the VSS strap's left edge."""
    parts = geometry.new_layout()
    bitcell, _ = gc3t1d.draw(parts, sizes.bitcell, cache=cache)
    array = primitives.tile(bitcell, ROWS, 1, mirror="both", name="gc_column_array", layout=parts)
    charge, charge_description = precharge_cell.draw(parts, sizes.precharge, cache=cache, bitcell=sizes.bitcell)
    sense, sense_description = sa_latch.draw(parts, sizes.sense, cache=cache)
    charge_ports, sense_ports = charge_description["ports"], sense_description["ports"]
    array_ports = primitives.port_shapes(array)

    # The VSS strap's widest shape, its met2 or a via's met1 pad, starts at x = 0,
    # and the parts lie one met2 spacing right of the strap.
    strap = R["via"] + 2 * R["met2_enclose_via"]
    pad_x = R["via"] / 2 + R["met1_enclose_via_end"]
    pad_y = R["via"] / 2 + R["met1_enclose_via"]
    vss_x = snap(max(strap / 2, pad_x))
    left = snap(vss_x + strap / 2 + R["met2_space"])
    cell = layout.create_cell(name)
    sense_move = _place(sense, cell, left, 0)
    charge_move = _place(charge, cell, left, sense.dbbox().top)
    array_move = _place(array, cell, left, charge_move.y + charge.dbbox().top)
    width = array.dbbox().width()

    # RBL jog from the column's track to the sense amplifier's input
    rbl_in = _box(sense_ports["RBL"], sense_move)
    rbl_track = _box(charge_ports["RBL"], charge_move)
    jog = R["via"] + 2 * R["met2_enclose_via"]
    rect(cell, "met2", min(rbl_in.left, rbl_track.left), rbl_in.top, max(rbl_in.right, rbl_track.right), rbl_in.top + jog)

    # The precharge cell's n-well is inset from its bottom edge, and the isolation
    # ring's n-well below reaches its own top edge; the inset is filled to join
    # them. The precharge cell carries its implants to its bottom edge, so the
    # sense amplifier's are carried up to meet them.
    above = db.DBox(left, charge_move.y, left + width, charge_move.y + charge.dbbox().top)
    geometry.extend_to_outline(cell, "nwell", above, R["nwell_space"], sides=("bottom",))
    below = sense.dbbox().moved(sense_move)
    for implant in ("nsdm", "psdm"):
        geometry.extend_to_outline(cell, implant, below, R["implant_space"], sides=("top",))

    # rail ends of the bitcells, the precharge cell and the sense amplifier, each as (edge x, centre y)
    charge_vdd = _box(charge_ports["VDD"], charge_move)
    sense_vss = _box(sense_ports["VSS"], sense_move)
    ends = {"VDD": [(charge_vdd.right, charge_vdd.center().y)], "VSS": [(sense_vss.left, sense_vss.center().y)]}
    for port, edge in (("VDD", left + width), ("VSS", left)):
        ends[port] += [(edge, point.y + array_move.y) for metal, _, point in array_ports[port] if metal == "met1"]

    def strap_to(x, bottom, port):
        """A met2 strap at x from bottom to the last rail end of port, with a via on each end."""
        top = max(y for _, y in ends[port])
        rect(cell, "met2", x - strap / 2, bottom, x + strap / 2, top)
        for edge, y in ends[port]:
            rect(cell, "met1", min(edge, x - pad_x), y - pad_y, max(edge, x + pad_x), y + pad_y)
            geometry.via(cell, x, y, vertical=False, vertical2=True)
        return db.DBox(x - strap / 2, bottom, x + strap / 2, top)

    # VSS strap left of the column
    vss_strap = strap_to(vss_x, sense_vss.center().y, "VSS")

    # VDD strap right of the column, from the isolation ring's VDD pad
    pads = [db.DPoint(x, y) + sense_move for x, y in sense_description["vdd_pads"]]
    pads = [pad for pad in pads if pad.x - strap / 2 > left + width + R["met2_space"]]
    if len(pads) != 1:
        raise RuntimeError(f"{len(pads)} VDD pads of the sense amplifier lie right of the column, expected one")
    vdd_strap = strap_to(pads[0].x, pads[0].y, "VDD")

    # ports
    drawn = {}
    for port, pieces in array_ports.items():
        if port.startswith(("WWL_", "RWL_")):
            [(metal, box, _)] = pieces
            drawn[port] = (metal, box.moved(array_move))
    [(_, wbl, _)] = array_ports["WBL_0"]
    [(_, rbl, _)] = array_ports["RBL_0"]
    drawn["WBL"] = ("met2", wbl.moved(array_move))
    drawn["RBL"] = ("met2", rbl.moved(array_move))
    drawn["PRE_B"] = ("met3", _box(charge_ports["PRE_B"], charge_move))
    for port in ("SAE", "VREF", "Q", "QB"):
        drawn[port] = (sense_ports[port]["layer"], _box(sense_ports[port], sense_move))
    drawn["VDD"] = ("met2", vdd_strap)
    drawn["VSS"] = ("met2", vss_strap)
    ports = geometry.label_ports(cell, drawn, PORTS)

    description = {
        "cell": name,
        "kit": kit.NAME,
        "rows": ROWS,
        **geometry.outline(cell),
        "parts": {"sense": [sense_move.x, sense_move.y], "precharge": [charge_move.x, charge_move.y],
                  "bitcells": [array_move.x, array_move.y]},
        "pairs": sense_description["pairs"],
        "ports": ports,
    }
    return cell, description
