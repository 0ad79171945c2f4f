# ------------------------------------------------------------------------------
# test_06_layout_check.py    guard-ring and dummy layout check
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from radiant_cells import geometry, kit, layout_check, primitives
from radiant_cells.layout_check import CheckError

CASES = Path(__file__).resolve().parent / "cases"

SPACE = kit.RULES["diff_space"]

# device, pattern, ring, dummies
CLEAN = {
    "ptap_abba":    ("nfet_01v8_lvt", "ABBA", "ptap", 1),
    "ntap_abab":    ("pfet_01v8_lvt", "ABAB", "ntap", 1),
    "ptap_abba_d2": ("nfet_01v8_lvt", "ABBA", "ptap", 2),
}


@pytest.fixture(scope="module")
def clean(cache, tmp_path_factory):
    """Each clean ringed pair as a GDS, by name."""
    folder = tmp_path_factory.mktemp("clean")
    written = {}
    for name, (device, pattern, kind, dummies) in CLEAN.items():
        cell = primitives.pair(device, w=1.0, l=0.5, pattern=pattern, dummies=dummies, name=name, cache=cache)
        primitives.guard_ring(cell, kind)
        written[name] = folder / f"{name}.gds"
        geometry.write_layout(cell.layout(), cell, written[name])
    return written


# ------------------------------------------------------------------------------
# Builders
# ------------------------------------------------------------------------------

def opened(path):
    """A fresh layout read from a GDS, and its top cell."""
    layout = geometry.new_layout()
    layout.read(str(path))
    [top] = layout.top_cells()
    return layout, top


def written(layout, cell, path):
    geometry.write_layout(layout, cell, path)
    return path


def box(cell, name):
    return geometry.region(cell, name).merged().bbox().to_dtype(cell.layout().dbu)


def ring_edges(cell):
    """The ring tap's outer box and its hole's box, in um."""
    [ring] = list(geometry.region(cell, "tap").merged().each())
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return box(cell, "tap"), hole.to_dtype(cell.layout().dbu)


def edit(cell, name, dbox, add=False):
    """Add a box in um to a layer, or cut it out of the layer."""
    shape = db.Region(dbox.to_itype(cell.layout().dbu))
    shapes = geometry.region(cell, name, False)
    geometry.replace(cell, name, (shapes + shape if add else shapes - shape).merged())


def cut_gap(cell):
    """A slot just wider than the least diffusion spacing across the ring's top side."""
    outer, hole = ring_edges(cell)
    width = SPACE + 0.005
    left = geometry.snap(outer.center().x - width / 2)
    edit(cell, "tap", db.DBox(left, hole.top - 0.1, left + width, outer.top + 0.1))


def tongue(cell, side, clearance):
    """A p-tap tongue from the ring's left or right side to clearance from the pair's diffusion.

    A negative clearance reaches into the diffusion."""
    _, hole = ring_edges(cell)
    diffusion = box(cell, "diff")
    low, high = diffusion.center().y - diffusion.height() / 4, diffusion.center().y + diffusion.height() / 4
    if side == "left":
        reach = db.DBox(hole.left - 0.1, low, diffusion.left - clearance, high)
    else:
        reach = db.DBox(diffusion.right + clearance, low, hole.right + 0.1, high)
    for name in ("tap", "psdm"):
        edit(cell, name, reach, add=True)


def cut_end_gate(cell, side):
    """Remove the poly over the outermost gate at one end of the row."""
    gates = (geometry.region(cell, "poly") & geometry.region(cell, "diff")).merged()
    ends = sorted((polygon.bbox() for polygon in gates.each()), key=lambda found: found.left)
    gate = (ends[0] if side == "left" else ends[-1]).to_dtype(cell.layout().dbu)
    outer = cell.dbbox()
    edit(cell, "poly", db.DBox(gate.left, outer.bottom, gate.right, outer.top))


def side_by_side(path, bad_side, folder):
    """Two copies of a ringed pair in one top cell, the one on bad_side with a ring gap."""
    layout, good = opened(path)
    bad = layout.create_cell("bad")
    bad.copy_tree(good)
    cut_gap(bad)
    top = layout.create_cell("two")
    left, right = (bad, good) if bad_side == "left" else (good, bad)
    top.insert(db.DCellInstArray(left.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(right.cell_index(), db.DTrans(good.dbbox().width() + 2.0, 0)))
    return written(layout, top, folder / f"two_bad_{bad_side}.gds")


def only(path):
    [result] = layout_check.check(path)
    return result


# ------------------------------------------------------------------------------
# Clean pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, dummies", [("ptap_abba", (1, 1)), ("ntap_abab", (1, 1)), ("ptap_abba_d2", (2, 2))])
def test_clean_pair_passes(clean, name, dummies):
    result = only(clean[name])
    assert result.passed, result.faults
    assert result.line().endswith(f"dummies {dummies[0]} left and {dummies[1]} right: pass")
    assert result.ring == CLEAN[name][2]
    assert result.dummies == dummies
    assert result.clearance >= SPACE


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def cut_right_side(cell):
    outer, hole = ring_edges(cell)
    edit(cell, "tap", db.DBox(hole.right, outer.bottom - 0.1, outer.right + 0.1, outer.top + 0.1))


@pytest.mark.parametrize("damage", [cut_gap, cut_right_side], ids=["gap_just_past_spacing", "right_side_missing"])
def test_open_ring_fails(clean, tmp_path, damage):
    layout, cell = opened(clean["ptap_abba"])
    damage(cell)
    result = only(written(layout, cell, tmp_path / "open.gds"))
    assert not result.passed
    assert result.faults == ["no closed ring around it"]


def test_ring_without_implant_fails(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    outer, hole = ring_edges(cell)
    edit(cell, "psdm", outer.enlarged(0.2, 0.2))
    result = only(written(layout, cell, tmp_path / "bare.gds"))
    assert result.ring == "tap"
    assert "its ring's tap is not wholly under one implant" in result.faults


def test_ntap_ring_partly_outside_the_well_fails(clean, tmp_path):
    layout, cell = opened(clean["ntap_abab"])
    outer, hole = ring_edges(cell)
    edit(cell, "nwell", db.DBox(hole.right, outer.bottom - 0.5, outer.right + 0.5, outer.top + 0.5))
    result = only(written(layout, cell, tmp_path / "dry.gds"))
    assert result.ring == "ntap"
    assert "its n-tap ring lies partly outside the n-well" in result.faults


@pytest.fixture
def wrong_ring(cache, tmp_path, monkeypatch):
    """Draw a pair in a ring of the given kind, past guard_ring's refusal of a wrong kind."""
    def draw(device, pattern, kind):
        cell = primitives.pair(device, w=1.0, l=0.5, pattern=pattern, cache=cache)
        with monkeypatch.context() as patched:
            patched.setattr(primitives, "pair_diffusions", lambda cell: [])
            primitives.guard_ring(cell, kind)
        return written(cell.layout(), cell, tmp_path / f"{device}_in_{kind}.gds")
    return draw


@pytest.mark.parametrize("device, pattern, kind, fault", [
    ("pfet_01v8_lvt", "ABAB", "ptap", "ptap ring around a pair of pfets, which needs ntap"),
    ("nfet_01v8_lvt", "ABBA", "ntap", "ntap ring around a pair of nfets, which needs ptap"),
])
def test_ring_of_the_wrong_kind_fails(wrong_ring, device, pattern, kind, fault):
    result = only(wrong_ring(device, pattern, kind))
    assert result.ring == kind
    assert fault in result.faults


@pytest.mark.parametrize("name, device", [("ptap_abba", "nfet"), ("ntap_abab", "pfet")])
def test_pair_kind_is_read_from_its_implant(clean, name, device):
    assert only(clean[name]).device == device


def test_pair_under_both_implants_fails(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    diffusion = box(cell, "diff")
    edit(cell, "psdm", db.DBox(diffusion.left, diffusion.bottom, diffusion.left + 0.2, diffusion.top), add=True)
    edit(cell, "nsdm", db.DBox(diffusion.left, diffusion.bottom, diffusion.left + 0.2, diffusion.top))
    result = only(written(layout, cell, tmp_path / "mixed.gds"))
    assert result.device == ""
    assert "its diffusion is not wholly under one implant" in result.faults


def test_pfet_pair_partly_outside_the_well_fails(clean, tmp_path):
    layout, cell = opened(clean["ntap_abab"])
    diffusion = box(cell, "diff")
    edit(cell, "nwell", db.DBox(diffusion.left - 0.1, diffusion.bottom - 0.1, diffusion.left + 0.2, diffusion.top + 0.1))
    result = only(written(layout, cell, tmp_path / "dry_pair.gds"))
    assert result.device == "pfet"
    assert "its p diffusion lies partly outside the n-well" in result.faults


def test_line_without_ring_counts_no_dummies(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    cut_gap(cell)
    result = only(written(layout, cell, tmp_path / "open.gds"))
    assert result.line().endswith("nfet pair of 6 gates, no closed ring, dummies not counted: "
                                  "FAIL: no closed ring around it")


# ------------------------------------------------------------------------------
# Clearance
# ------------------------------------------------------------------------------

def test_tongue_just_inside_spacing_fails_at_its_distance(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    tongue(cell, "left", 0.265)
    result = only(written(layout, cell, tmp_path / "close.gds"))
    assert result.faults == ["its ring is 0.265 um from it, closer than 0.27 um"]
    assert result.clearance == pytest.approx(0.265, abs=1e-6)


def test_tongue_at_spacing_passes_at_its_distance(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    tongue(cell, "left", 0.270)
    result = only(written(layout, cell, tmp_path / "limit.gds"))
    assert result.passed, result.faults
    assert result.clearance == pytest.approx(0.270, abs=1e-6)


def test_tongue_over_the_diffusion_fails_at_zero(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    tongue(cell, "left", -0.1)
    result = only(written(layout, cell, tmp_path / "overlap.gds"))
    assert result.clearance == 0
    assert not result.passed


@pytest.mark.parametrize("left, right", [(0.300, 0.265), (0.265, 0.300)])
def test_least_of_two_tongues_is_reported(clean, tmp_path, left, right):
    layout, cell = opened(clean["ptap_abba"])
    tongue(cell, "left", left)
    tongue(cell, "right", right)
    result = only(written(layout, cell, tmp_path / "two_tongues.gds"))
    assert result.faults == ["its ring is 0.265 um from it, closer than 0.27 um"]
    assert result.clearance == pytest.approx(0.265, abs=1e-6)


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, dummies", [("right", (1, 0)), ("left", (0, 1))])
def test_pair_without_dummy_at_one_end_fails(clean, tmp_path, side, dummies):
    layout, cell = opened(clean["ptap_abba"])
    cut_end_gate(cell, side)
    result = only(written(layout, cell, tmp_path / f"no_{side}_dummy.gds"))
    assert not result.passed
    assert f"no dummy finger at its {side} end" in result.faults
    assert result.dummies == dummies


def test_dummies_not_tied_to_the_ring_are_no_dummies(clean, tmp_path):
    # The ties are vias from the B strap down to the ring's met1 on both sides.
    layout, cell = opened(clean["ptap_abba"])
    outer, hole = ring_edges(cell)
    for side in (db.DBox(outer.left - 0.1, outer.bottom, hole.left, outer.top),
                 db.DBox(hole.right, outer.bottom, outer.right + 0.1, outer.top)):
        edit(cell, "via", side)
    result = only(written(layout, cell, tmp_path / "untied.gds"))
    assert result.dummies == (0, 0)
    assert "no dummy finger at its left end" in result.faults
    assert "no dummy finger at its right end" in result.faults


# ------------------------------------------------------------------------------
# Several pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad_side", ["left", "right"])
def test_only_the_bad_one_of_two_pairs_fails(clean, tmp_path, bad_side):
    path = side_by_side(clean["ptap_abba"], bad_side, tmp_path)
    results = layout_check.check(path)
    assert len(results) == 2
    assert [result.passed for result in results] == ([False, True] if bad_side == "left" else [True, False])
    _, passed = layout_check.report([path])
    assert not passed


# ------------------------------------------------------------------------------
# Unreadable layouts
# ------------------------------------------------------------------------------

def test_missing_gds_raises(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        layout_check.check(tmp_path / "absent.gds")


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "garbled_layout.txt").read_bytes())
    with pytest.raises(CheckError, match="not a readable layout"):
        layout_check.check(path)


def test_truncated_gds_raises(clean, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(clean["ptap_abba"].read_bytes()[:200])
    with pytest.raises(CheckError, match="not a readable layout"):
        layout_check.check(path)


def test_gds_without_pair_raises(tmp_path):
    layout = geometry.new_layout()
    cell = layout.create_cell("plain")
    geometry.rect(cell, "met1", 0, 0, 1, 1)
    with pytest.raises(CheckError, match="no pair"):
        layout_check.check(written(layout, cell, tmp_path / "plain.gds"))


def test_gds_with_two_top_cells_raises(clean, tmp_path):
    layout, _ = opened(clean["ptap_abba"])
    geometry.rect(layout.create_cell("stray"), "met1", 0, 0, 1, 1)
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="2 top cells"):
        layout_check.check(path)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_fails_on_a_missing_file(clean, tmp_path):
    missing = tmp_path / "absent.gds"
    lines, passed = layout_check.report([clean["ptap_abba"], missing])
    assert not passed
    assert any(str(clean["ptap_abba"]) in line and line.endswith("pass") for line in lines)
    assert [line for line in lines if str(missing) in line and "FAIL" in line]
    assert lines[-1].endswith("FAIL")
