# ------------------------------------------------------------------------------
# test_11_sa_latch.py    sense amplifier layout, symmetry and ports
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

import shapes
from radiant_cells import geometry, kit, layout_check, primitives
from radiant_cells.cells import gc3t1d, sa_latch

PORTS = {
    "RBL":  "met2",
    "VREF": "met2",
    "SAE":  "met1",
    "Q":    "met2",
    "QB":   "met2",
    "VDD":  "met1",
    "VSS":  "met1",
}

# layers on which the latch is its own mirror image about its vertical centre line
MIRRORED = ("diff", "tap", "met2", "nwell", "psdm", "nsdm", "lvtn")

# layers mirrored below the pair, whose ABBA gate contacts lie at different heights on each side
MIRRORED_BELOW_PAIR = ("poly", "licon")


@pytest.fixture(scope="module")
def latch(cache, tmp_path_factory):
    layout = geometry.new_layout()
    cell, description = sa_latch.draw(layout, cache=cache)
    path = tmp_path_factory.mktemp("sa_latch") / "sa_latch.gds"
    geometry.write_layout(layout, cell, path)
    # A cell does not keep its layout alive, so the layout rides on the cell.
    cell.owned_layout = layout
    return cell, description, path


# ------------------------------------------------------------------------------
# Outline and ports
# ------------------------------------------------------------------------------

def test_width_is_two_bitcell_pitches(latch, cache):
    cell, description, _ = latch
    _, bitcell = gc3t1d.draw(geometry.new_layout(), cache=cache)
    box = cell.dbbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() == pytest.approx(2 * bitcell["width_um"], abs=1e-6)
    assert description["width_um"] == pytest.approx(box.width(), abs=1e-4)


def test_every_shape_lies_inside_outline(latch):
    cell, description, _ = latch
    assert not shapes.outside(cell.layout(), cell, description["width_um"], description["height_um"])


def test_npc_encloses_every_poly_contact(latch):
    cell = latch[0]
    assert shapes.poly_contacts_short_of_npc(cell, kit.RULES["npc_enclose_licon"]) == []


def test_every_port_is_labelled_once_on_its_metal(latch):
    cell, description, _ = latch
    found = primitives.ports(cell)
    assert sorted(found) == sorted(list(PORTS) + list(sa_latch.PROBES))
    for port, metal in PORTS.items():
        assert [placed for placed, _ in found[port]] == [metal], port
        assert description["ports"][port]["layer"] == metal


def test_inner_nets_are_labelled_on_their_wires(latch):
    # Benches force DA and DB by name, which a layout fault's extraction keeps only where labelled.
    cell, _, _ = latch
    for net in sa_latch.PROBES:
        [(_, covered)] = shapes.on_metal(cell, net)
        assert covered, net


def test_inputs_leave_at_the_top_and_outputs_at_the_bottom(latch):
    cell, description, _ = latch
    top = cell.dbbox().top
    for port in ("RBL", "VREF"):
        assert description["ports"][port]["box"][3] == pytest.approx(top, abs=1e-6), port
    for port in ("Q", "QB"):
        assert description["ports"][port]["box"][1] == pytest.approx(0, abs=1e-6), port
    for port in ("SAE", "VDD", "VSS"):
        box = description["ports"][port]["box"]
        assert (box[0], box[2]) == pytest.approx((0, cell.dbbox().width()), abs=1e-6), port


# ------------------------------------------------------------------------------
# Symmetry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", MIRRORED)
def test_layer_is_its_own_mirror_image(latch, name):
    # The RBL and VREF halves must load the latch equally, so everything but the
    # local wiring on li1 and met1 is mirrored exactly.
    cell, _, _ = latch
    width = round(cell.dbbox().width() / cell.layout().dbu)
    shapes = geometry.region(cell, name).merged()
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, width, 0)).merged()
    assert not shapes.is_empty()
    assert (shapes ^ mirrored).is_empty(), name


@pytest.mark.parametrize("name", MIRRORED_BELOW_PAIR)
def test_layer_below_the_pair_is_its_own_mirror_image(latch, name):
    cell, description, _ = latch
    dbu = cell.layout().dbu
    width = round(cell.dbbox().width() / dbu)
    below = db.Region(db.Box(0, 0, width, round(description["ports"]["VSS"]["box"][1] / dbu)))
    shapes = (geometry.region(cell, name) & below).merged()
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, width, 0)).merged()
    assert not shapes.is_empty()
    assert (shapes ^ mirrored).is_empty(), name


def test_pairs_are_found_with_their_rings_and_dummies(latch):
    # From the bottom: the input pair and the isolation devices.
    _, description, path = latch
    checked = layout_check.check(path, description)
    assert checked.passed, checked.line()
    results = sorted(checked.pairs, key=lambda result: result.y)
    assert [(result.device, result.ring, result.gates) for result in results] == [
        ("nfet", "ptap", 6), ("pfet", "ntap", 10)]
    for result in results:
        assert result.passed, result.line()
        assert result.dummies == (1, 1)
    sizes = sa_latch.Sizes()
    assert [(result.record.w, result.record.l) for result in results] == [
        (sizes.pair_w, sizes.pair_l), (sizes.isolation_w, sizes.isolation_l)]


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, words", [
    ({"pfet": "nfet_01v8_lvt"},  "pfet"),
    ({"pair": "pfet_01v8_lvt"},  "nfet"),
    ({"nfet": "nofet"},          "nofet"),
    ({"fingers": 6},             "multiple of 4"),
    ({"dummies": 0},             "dummies"),
    ({"tail_w": 0.41},           "0.41"),
])
def test_bad_sizes_are_refused(change, words):
    with pytest.raises(ValueError, match=words):
        dataclasses.replace(sa_latch.Sizes(), **change)
