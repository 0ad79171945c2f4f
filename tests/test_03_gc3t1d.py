# ------------------------------------------------------------------------------
# test_03_gc3t1d.py    3T1D bitcell layout, ports, gates and tiling
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import shapes
from radiant_cells import geometry, kit, primitives
from radiant_cells.cells import gc3t1d

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "WWL": "met3",
    "WBL": "met2",
    "RWL": "met3",
    "RBL": "met2",
    "VDD": "met1",
    "VSS": "met1",
}

# W along x, L along y
GATES = {
    "T1": (0.42, 0.50),
    "D1": (1.00, 1.00),
    "T2": (0.42, 0.15),
    "T3": (0.42, 0.15),
}


@pytest.fixture(scope="module")
def bitcell(cache):
    layout = geometry.new_layout()
    cell, description = gc3t1d.draw(layout, cache=cache)
    return layout, cell, description


def region(cell, name):
    return geometry.region(cell, name).merged()


# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------

def test_area_is_bounding_box_under_ten_um2(bitcell):
    _, cell, description = bitcell
    box = cell.dbbox()
    assert box.left == 0 and box.bottom == 0
    assert description["width_um"] == pytest.approx(box.width(), abs=1e-4)
    assert description["height_um"] == pytest.approx(box.height(), abs=1e-4)
    assert description["area_um2"] == pytest.approx(box.width() * box.height(), abs=1e-4)
    assert description["area_um2"] < 10


def test_layout_holds_the_bitcell_alone(bitcell):
    layout, cell, _ = bitcell
    assert [top.name for top in layout.top_cells()] == [cell.name]
    assert layout.cells() == 1


def test_every_shape_lies_inside_outline(bitcell):
    layout, cell, description = bitcell
    assert not shapes.outside(layout, cell, description["width_um"], description["height_um"])


def test_npc_encloses_every_poly_contact_in_the_cell_alone(bitcell):
    # the kit's licon.15, with no mirrored neighbour to carry the npc on
    _, cell, _ = bitcell
    assert shapes.poly_contacts_short_of_npc(cell, kit.RULES["npc_enclose_licon"]) == []


def npc_case(left, right):
    """A poly contact whose npc reaches left and right um beyond it, and 0.1 um above and below."""
    layout = geometry.new_layout()
    cell = layout.create_cell("npc_case")
    geometry.rect(cell, "poly", -0.2, -0.2, 0.37, 0.37)
    geometry.rect(cell, "licon", 0, 0, 0.17, 0.17)
    geometry.rect(cell, "npc", -left, -0.1, 0.17 + right, 0.27)
    cell.owned_layout = layout
    return cell


def test_npc_query_passes_the_rule_enclosure():
    assert shapes.poly_contacts_short_of_npc(npc_case(0.1, 0.1), 0.1) == []


@pytest.mark.parametrize("left, right, edge_x", [(0.1, 0.095, 0.17), (0.095, 0.1, 0.0), (0.1, 0.0, 0.17)])
def test_npc_query_finds_an_enclosure_just_short_on_either_side(left, right, edge_x):
    found = shapes.poly_contacts_short_of_npc(npc_case(left, right), 0.1)
    assert len(found) == 1
    assert edge_x in (round(found[0].left, 4), round(found[0].right, 4))


def test_npc_query_finds_a_poly_contact_without_npc():
    cell = npc_case(0.1, 0.1)
    cell.shapes(geometry.layer(cell.layout(), "npc")).clear()
    assert len(shapes.poly_contacts_short_of_npc(cell, 0.1)) == 1


def test_npc_query_refuses_a_cell_without_poly_contacts():
    cell = npc_case(0.1, 0.1)
    cell.shapes(geometry.layer(cell.layout(), "licon")).clear()
    with pytest.raises(ValueError, match="no poly contact"):
        shapes.poly_contacts_short_of_npc(cell, 0.1)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_six_port_labels_in_top_cell(bitcell):
    _, cell, description = bitcell
    assert sorted(primitives.ports(cell)) == sorted(PORTS)
    assert sorted(description["ports"]) == sorted(PORTS)


@pytest.mark.parametrize("port, metal", PORTS.items())
def test_port_label_sits_on_its_metal(bitcell, port, metal):
    layout, cell, description = bitcell
    assert metal in kit.ROUTING
    assert description["ports"][port]["layer"] == metal
    assert shapes.on_metal(cell, port) == [(metal, True)]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, size", GATES.items())
def test_gate_size_in_description(bitcell, name, size):
    _, _, description = bitcell
    record = description["devices"][name]
    left, bottom, right, top = record["gate"]
    assert (record["w"], record["l"]) == pytest.approx(size)
    assert (right - left, top - bottom) == pytest.approx(size, abs=0.001)


def test_gates_in_layout_match_description(bitcell):
    layout, cell, description = bitcell
    gates = (region(cell, "poly") & region(cell, "diff")).merged()
    assert gates.count() == len(GATES)
    assert all(polygon.is_box() for polygon in gates.each())
    found = {polygon.bbox() for polygon in gates.each()}
    for name, (width, length) in GATES.items():
        gate = db.DBox(*description["devices"][name]["gate"]).to_itype(layout.dbu)
        assert gate in found, name
        drawn = gate.to_dtype(layout.dbu)
        assert (drawn.width(), drawn.height()) == pytest.approx((width, length), abs=0.001), name


def test_write_drain_is_rule_minimum(bitcell, cache):
    layout, cell, description = bitcell
    record = description["devices"]["T1"]
    # T1 source and drain
    gate_top = round(record["gate"][3] / layout.dbu)
    pieces = (region(cell, "diff") & region(cell, "nwell")) - region(cell, "poly")
    assert pieces.count() == 2
    drains = [polygon for polygon in pieces.each() if polygon.bbox().bottom >= gate_top]
    sources = db.Region([polygon for polygon in pieces.each() if polygon.bbox().top < gate_top])
    assert len(drains) == 1
    assert sources.interacting(region(cell, "via")).count() == 1

    # contact, gate spacing and enclosure
    rules = kit.RULES
    length = rules["licon_space_gate"] + rules["licon"] + rules["diff_enclose_licon"]
    drain = drains[0].bbox().to_dtype(layout.dbu)
    assert drain.height() == pytest.approx(length, abs=0.0005)
    assert drain.width() == pytest.approx(record["w"], abs=0.0005)
    assert drain.width() * drain.height() == pytest.approx(0.42 * 0.265, abs=1e-4)

    # shorter than the generator's contacted diffusion
    # the layout is kept while its cell is read
    drawing, generator = geometry.read_top(Path(cache) / f"{record['model']}_{record['key'][:8]}.gds")
    contacted = geometry.region(generator, "diff") - geometry.region(generator, "poly")
    assert contacted.count() == 2
    assert drains[0].area() < min(polygon.area() for polygon in contacted.each())


# ------------------------------------------------------------------------------
# Tiling
# ------------------------------------------------------------------------------

def test_mirrored_tile_has_two_nwell_strips(bitcell):
    _, cell, _ = bitcell
    layout = geometry.new_layout()
    bit = layout.create_cell(cell.name)
    bit.copy_tree(cell)
    width, height = bit.bbox().width(), bit.bbox().height()
    # four mirrored copies
    tile = layout.create_cell("tile")
    for placement in (db.Trans(db.Trans.R0,   0,         0),
                      db.Trans(db.Trans.M90,  2 * width, 0),
                      db.Trans(db.Trans.M0,   0,         2 * height),
                      db.Trans(db.Trans.R180, 2 * width, 2 * height)):
        tile.insert(db.CellInstArray(bit.cell_index(), placement))
    assert tile.bbox() == db.Box(0, 0, 2 * width, 2 * height)

    # one strip per outer edge
    strips = sorted((polygon.bbox() for polygon in region(tile, "nwell").each()), key=lambda box: box.left)
    assert len(strips) == 2
    assert all(box.bottom == 0 and box.top == 2 * height and box.height() > box.width() for box in strips)
    assert strips[0].left == 0 and strips[1].right == 2 * width
    assert region(tile, "nwell").area() == sum(box.area() for box in strips)


# ------------------------------------------------------------------------------
# Repeatable builds
# ------------------------------------------------------------------------------

def test_two_cli_builds_are_byte_identical(cache, tmp_path):
    built = []
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        output = tmp_path / folder / "gc3t1d.gds"
        done = subprocess.run([sys.executable, "-m", "radiant_cells.cli", "--cache", str(cache), "cell", "3t1d",
                               "-o", str(output)], cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stderr
        built.append(output.read_bytes())
    assert built[0] == built[1]
