# ------------------------------------------------------------------------------
# test_16_gc_column.py    column layout, its wiring and its schematic
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from radiant_cells import geometry, kit, layout_check, primitives
from radiant_cells.cells import gc_column

from decks import build_netlists
from shapes import drawn, poly_contacts_short_of_npc

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def column(cache):
    return drawn(gc_column, cache)


def pieces(cell, name):
    return list(geometry.region(cell, name, False).merged().each())


def piece_at(cell, name, point):
    spot = db.Point(round(point.x / cell.layout().dbu), round(point.y / cell.layout().dbu))
    [found] = [polygon for polygon in pieces(cell, name) if polygon.inside(spot)]
    return found


def centre(description, port):
    left, bottom, right, top = description["ports"][port]["box"]
    return db.DPoint((left + right) / 2, (bottom + top) / 2)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_every_port_is_labelled_once(column):
    cell, _ = column
    found = primitives.ports(cell)
    assert set(found) == set(gc_column.PORTS)
    assert all(len(places) == 1 for places in found.values())


def test_npc_encloses_every_poly_contact(column):
    # the bitcells have no mirrored neighbour on their right in a column
    cell, _ = column
    assert poly_contacts_short_of_npc(cell, kit.RULES["npc_enclose_licon"]) == []


def test_sense_amplifier_precharge_and_bitcells_from_the_bottom(column):
    _, description = column
    parts = description["parts"]
    assert parts["sense"][1] < parts["precharge"][1] < parts["bitcells"][1]


def test_rbl_runs_on_one_met2_piece_from_the_bitcells_to_the_latch_input(column):
    cell, description = column
    rbl = piece_at(cell, "met2", centre(description, "RBL"))
    box = rbl.bbox().to_dtype(cell.layout().dbu)
    sense_top = description["parts"]["precharge"][1]
    # down into the sense amplifier, where its input leaves the isolation pair
    assert box.bottom < sense_top - 1.0
    assert box.top == pytest.approx(description["height_um"], abs=0.2)
    vref = piece_at(cell, "met2", centre(description, "VREF"))
    assert vref != rbl


def test_every_rail_meets_its_strap_through_a_via(column):
    cell, description = column
    dbu = cell.layout().dbu
    vias = [polygon.bbox().to_dtype(dbu) for polygon in pieces(cell, "via")]
    # VDD: 8 bitcell rails, the precharge rail and the isolation ring's pad;
    # VSS: 9 bitcell rails and the sense amplifier's rail
    for port, rails in (("VDD", 8 + 1 + 1), ("VSS", 9 + 1)):
        strap = db.DBox(*description["ports"][port]["box"])
        on_strap = [via for via in vias if strap.left <= via.center().x <= strap.right
                    and strap.bottom - 0.2 <= via.center().y <= strap.top + 0.2]
        assert len(on_strap) == rails, port


def test_supplies_are_not_joined_to_each_other(column):
    cell, description = column
    assert piece_at(cell, "met2", centre(description, "VDD")) != piece_at(cell, "met2", centre(description, "VSS"))


def test_pairs_of_the_latch_keep_their_rings_and_dummies(column, tmp_path):
    cell, description = column
    path = tmp_path / "gc_column.gds"
    geometry.write_layout(cell.layout(), cell, path)
    path.with_suffix(".json").write_text(json.dumps(description))
    lines, passed = layout_check.report([str(path)])
    assert passed, "\n".join(lines)
    assert sum("pair at" in line for line in lines) == 2
    assert f"{path}: 2 pairs, as its description states: pass" in lines


def test_origin_is_the_lower_left_corner(column):
    cell, description = column
    box = cell.dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (description["width_um"], description["height_um"]) == (round(box.width(), 4), round(box.height(), 4))


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_schematic_holds_sixteen_rows_a_precharge_and_a_latch():
    build_netlists("gc_column")
    text = (ROOT / "build" / "netlist" / "gc_column.spice").read_text()
    body = text.split(".subckt gc_column", 1)[1].split(".ends", 1)[0]
    rows = re.findall(r"(?m)^xrow(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) gc3t1d$", body)
    assert sorted(int(row[0]) for row in rows) == list(range(gc_column.ROWS))
    for row, wwl, wbl, rwl, rbl, vdd, vss in rows:
        assert (wwl, wbl, rwl, rbl, vdd, vss) == (f"WWL_{row}", "WBL", f"RWL_{row}", "RBL", "VDD", "VSS")
    assert re.search(r"(?m)^xprecharge RBL PRE_B VDD precharge$", body)
    assert re.search(r"(?m)^xsense RBL VREF SAE Q QB VDD VSS sa_latch$", body)


def test_outline_extension_keeps_to_the_sides_given():
    layout = geometry.new_layout()
    cell = layout.create_cell("sides")
    geometry.rect(cell, "nsdm", 1.0, 1.0, 2.0, 2.0)
    outline = db.DBox(0.9, 0.9, 2.1, 2.1)
    geometry.extend_to_outline(cell, "nsdm", outline, 0.2, sides=("top",))
    assert geometry.region(cell, "nsdm", False).bbox().to_dtype(layout.dbu) == db.DBox(1.0, 1.0, 2.0, 2.1)
    geometry.extend_to_outline(cell, "nsdm", outline, 0.2)
    assert geometry.region(cell, "nsdm", False).bbox().to_dtype(layout.dbu) == outline
