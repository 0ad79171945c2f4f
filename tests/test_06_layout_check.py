# ------------------------------------------------------------------------------
# test_06_layout_check.py    guard-ring and dummy layout check
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from radiant_cells import geometry, kit, layout_check, primitives
from radiant_cells.layout_check import CheckError

ROOT = Path(__file__).resolve().parents[1]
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
        record = primitives.PairRecord(device, 1.0, 0.5, 4, dummies)
        written[name].with_suffix(".json").write_text(json.dumps({"pairs": [record.described()]}))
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


def written(layout, cell, path, pairs=None):
    """Write a GDS and its description, whose pairs are given or else those that the layout records."""
    geometry.write_layout(layout, cell, path)
    if pairs is None:
        pairs = [primitives.PairRecord.parse(text).described()
                 for _, texts in primitives.found_pairs(cell) for text in sorted(texts)]
    path.with_suffix(".json").write_text(json.dumps({"pairs": pairs}))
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
    [result] = layout_check.check(path).pairs
    return result


# ------------------------------------------------------------------------------
# Clean pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, dummies", [("ptap_abba", (1, 1)), ("ntap_abab", (1, 1)), ("ptap_abba_d2", (2, 2))])
def test_clean_pair_passes(clean, name, dummies):
    checked = layout_check.check(clean[name])
    [result] = checked.pairs
    assert checked.passed, (checked.faults, result.faults)
    assert checked.line() == f"{clean[name]}: 1 pair, as its description states: pass"
    assert result.line().endswith(f"dummies {dummies[0]} left and {dummies[1]} right: pass")
    assert f"pair of {4 + 2 * dummies[0]} gates of 1 x 0.5 um," in result.line()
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
    assert result.line().endswith("nfet pair of 6 gates of 1 x 0.5 um, no closed ring, dummies not counted: "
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
# Sizes
# ------------------------------------------------------------------------------

def gate_boxes(cell):
    """The gates of a pair left to right, in um."""
    gates = (geometry.region(cell, "poly") & geometry.region(cell, "diff")).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in gates.each()), key=lambda box: box.left)


def widen_diffusion(cell, gate, more):
    """Grow the diffusion above one gate by more um, keeping the pair's properties on it."""
    index = geometry.layer(cell.layout(), "diff")
    grown = db.Region(db.DBox(gate.left, gate.top, gate.right, gate.top + more).to_itype(cell.layout().dbu))
    for shape in list(cell.shapes(index).each()):
        if not (db.Region(shape.polygon) & db.Region(gate.enlarged(0, 0.01).to_itype(cell.layout().dbu))).is_empty():
            polygon, properties = shape.polygon, shape.prop_id
            cell.shapes(index).erase(shape)
            for piece in (db.Region(polygon) + grown).merged().each():
                cell.shapes(index).insert(piece, properties)
            return
    raise AssertionError("no diffusion under the gate")


def lengthen_gate(cell, gate, more):
    """Lengthen one gate to the right by more um over the diffusion."""
    edit(cell, "poly", db.DBox(gate.right, gate.bottom, gate.right + more, gate.top), add=True)


# The check allows half a database unit, so one unit (1 nm) is just past its limit.

def test_dummy_one_database_unit_wider_fails_at_its_size(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    widen_diffusion(cell, gate_boxes(cell)[0], 0.001)
    result = only(written(layout, cell, tmp_path / "wide_dummy.gds"))
    assert result.faults == ["gate 1 of 6 is 1.001 x 0.5 um, where the pair's W x L is 1 x 0.5 um"]


def test_finger_one_database_unit_longer_fails_at_its_size(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    lengthen_gate(cell, gate_boxes(cell)[2], 0.001)
    result = only(written(layout, cell, tmp_path / "long_finger.gds"))
    assert result.faults == ["gate 3 of 6 is 1 x 0.501 um, where the pair's W x L is 1 x 0.5 um"]


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_every_gate_of_other_size_is_named(clean, tmp_path, first, second):
    layout, cell = opened(clean["ptap_abba"])
    boxes = gate_boxes(cell)
    lengthen_gate(cell, boxes[first], 0.25)
    lengthen_gate(cell, boxes[second], 0.001)
    result = only(written(layout, cell, tmp_path / "two_long.gds"))
    lengths = {first: 0.75, second: 0.501}
    assert result.faults == [f"gate {index + 1} of 6 is 1 x {lengths[index]:g} um, where the pair's W x L is 1 x 0.5 um"
                             for index in sorted(lengths)]


def test_lost_end_gate_fails_the_gate_count(clean, tmp_path):
    layout, cell = opened(clean["ptap_abba"])
    cut_end_gate(cell, "right")
    result = only(written(layout, cell, tmp_path / "five_gates.gds"))
    assert "5 gates in its row, where 4 fingers and 1 dummies at each end make 6" in result.faults


def set_records(cell, texts):
    """Give each diffusion shape of cell, left to right, the pair mark and the next size text ("" for none)."""
    layout = cell.layout()
    index = geometry.layer(layout, "diff")
    shapes = sorted(cell.shapes(index).each(), key=lambda shape: shape.bbox().left)
    assert len(shapes) == len(texts)
    for shape, text in zip(shapes, texts):
        properties = {primitives.PAIR_PROPERTY[0]: primitives.PAIR_PROPERTY[1]}
        if text:
            properties[primitives.PAIR_SIZES] = text
        shape.prop_id = layout.properties_id(properties)


RECORD = "nfet_01v8_lvt w=1 l=0.5 fingers=4 dummies=1"


@pytest.mark.parametrize("texts, fault", [
    ((RECORD, "", RECORD),   "part of its diffusion carries no record of the pair's sizes"),
    (("", "", ""),           "part of its diffusion carries no record of the pair's sizes"),
    ((RECORD, RECORD.replace("w=1", "w=2"), RECORD), "its diffusion carries 2 different records of the pair's sizes"),
    ((RECORD.replace("w=1", "w=one"),) * 3, "garbled pair sizes 'nfet_01v8_lvt w=one l=0.5 fingers=4 dummies=1'"),
    (("nfet_01v8_lvt w=1 l=0.5",) * 3,      "garbled pair sizes 'nfet_01v8_lvt w=1 l=0.5'"),
])
def test_missing_or_garbled_size_record_fails(clean, tmp_path, texts, fault):
    layout, cell = opened(clean["ptap_abba"])
    set_records(cell, texts)
    stated = [primitives.PairRecord.parse(RECORD).described()]
    result = only(written(layout, cell, tmp_path / "records.gds", stated))
    assert fault in result.faults


# ------------------------------------------------------------------------------
# Pairs against the description
# ------------------------------------------------------------------------------

STATED = {"device": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.5, "fingers": 4, "dummies": 1}


@pytest.mark.parametrize("stated, fault", [
    ([],                 "its description states 0 pairs"),
    ([STATED, STATED],   "its description states 2 pairs"),
    ([{**STATED, "w_um": 2.0}], "its pairs are nfet_01v8_lvt w=1 l=0.5 fingers=4 dummies=1; "
                                "its description states nfet_01v8_lvt w=2 l=0.5 fingers=4 dummies=1"),
])
def test_pairs_other_than_the_description_states_fail(clean, tmp_path, stated, fault):
    layout, cell = opened(clean["ptap_abba"])
    checked = layout_check.check(written(layout, cell, tmp_path / "counted.gds", stated))
    assert checked.faults == [fault]
    assert not checked.passed
    assert checked.line() == f"{tmp_path / 'counted.gds'}: 1 pair: FAIL: {fault}"
    _, passed = layout_check.report([tmp_path / "counted.gds"])
    assert not passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_pairs_of_other_sizes_pass_in_either_order_of_the_description(cache, tmp_path, order):
    layout = geometry.new_layout()
    top = layout.create_cell("two_sizes")
    stated = []
    for shift, (device, kind, w) in enumerate((("nfet_01v8_lvt", "ptap", 1.0), ("pfet_01v8_lvt", "ntap", 2.0))):
        cell = primitives.pair(device, w=w, l=0.5, pattern="ABAB", layout=layout, cache=cache)
        primitives.guard_ring(cell, kind)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift * 20.0, 0)))
        stated.append(primitives.PairRecord(device, w, 0.5, 4, 1).described())
    checked = layout_check.check(written(layout, top, tmp_path / "two_sizes.gds", [stated[i] for i in order]))
    assert checked.passed, (checked.faults, [pair.faults for pair in checked.pairs])
    assert len(checked.pairs) == 2


def plain(tmp_path, pairs):
    layout = geometry.new_layout()
    cell = layout.create_cell("plain")
    geometry.rect(cell, "met1", 0, 0, 1, 1)
    return written(layout, cell, tmp_path / "plain.gds", pairs)


def test_cell_without_pairs_passes_when_its_description_states_none(tmp_path):
    path = plain(tmp_path, [])
    lines, passed = layout_check.report([path])
    assert passed
    assert lines == [f"{path}: no pair, and its description states none: pass",
                     "layout check: 1 items, 0 failed: PASS"]


def test_cell_without_pairs_fails_when_its_description_states_one(tmp_path):
    path = plain(tmp_path, [STATED])
    lines, passed = layout_check.report([path])
    assert not passed
    assert lines[0] == f"{path}: 0 pairs: FAIL: its description states 1 pair"


@pytest.mark.parametrize("text, words", [
    (None,                                   "no description plain.json beside it"),
    ("{\"pairs\": [",                         "not readable JSON"),
    ("{\"cell\": \"plain\"}",                  "states no list of pairs"),
    ("{\"pairs\": 1}",                          "states no list of pairs"),
    ("{\"pairs\": [{\"device\": \"nfet_01v8_lvt\"}]}", "a pair is described by"),
    (json.dumps({"pairs": [{**STATED, "w_um": "1"}]}), "garbled pair sizes"),
    (json.dumps({"pairs": [{**STATED, "fingers": 4.0}]}), "garbled pair sizes"),
    (json.dumps({"pairs": [{**STATED, "device": "nokit_nfet"}]}), "unknown device 'nokit_nfet'"),
    (json.dumps({"pairs": [{**STATED, "dummies": 0}]}), "make no pair"),
])
def test_missing_or_garbled_description_raises(tmp_path, text, words):
    path = plain(tmp_path, [])
    if text is None:
        path.with_suffix(".json").unlink()
    else:
        path.with_suffix(".json").write_text(text)
    with pytest.raises(CheckError, match=words):
        layout_check.check(path)
    lines, passed = layout_check.report([path])
    assert not passed and words.split("'")[0] in lines[0]


# ------------------------------------------------------------------------------
# Planted cases on the latch
# ------------------------------------------------------------------------------

# patch: the kind of pair it damages, that pair's faults and the cell's
PLANTED = {
    "sa_latch_dummy_widened":     ("nfet", ["gate 1 of 6 is 2.25 x 0.5 um, where the pair's W x L is 1.5 x 0.5 um"], []),
    "sa_latch_finger_lengthened": ("nfet", ["gate 2 of 6 is 1.5 x 0.75 um, where the pair's W x L is 1.5 x 0.5 um"], []),
    "sa_latch_isolation_removed": (None, [], ["its description states 2 pairs"]),
}

DRAW_LATCH = "import sys\nfrom radiant_cells import cli\nsys.exit(cli.main(sys.argv[1:]))\n"


@pytest.fixture(scope="module")
def planted(cache, tmp_path_factory):
    """Each planted case drawn by a patched copy of the package, as (GDS, its description)."""
    drawn = {}
    for name in PLANTED:
        copy = tmp_path_factory.mktemp(name)
        shutil.copytree(ROOT / "radiant_cells", copy / "radiant_cells")
        done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / f"{name}.patch")],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
        path = copy / "sa_latch.gds"
        # The copy's folder leads python's path, so the patched package draws.
        done = subprocess.run([sys.executable, "-c", DRAW_LATCH, "--cache", str(cache), "cell", "sa_latch",
                               "-o", str(path)], cwd=copy, capture_output=True, text=True, timeout=600,
                              env={**os.environ, "PYTHONPATH": str(copy)})
        assert done.returncode == 0, done.stderr
        drawn[name] = path
    return drawn


@pytest.mark.parametrize("name", PLANTED)
def test_planted_case_patch_says_it_is_a_test_bug(name):
    assert (CASES / f"{name}.patch").read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("name", PLANTED)
def test_planted_case_fails_the_latch(planted, name):
    device, pair_faults, cell_faults = PLANTED[name]
    checked = layout_check.check(planted[name])
    assert not checked.passed
    assert checked.faults == cell_faults
    for pair in checked.pairs:
        expected = pair_faults if pair.device == device else []
        assert pair.faults == expected, pair.line()
    lines, passed = layout_check.report([planted[name]])
    assert not passed
    assert lines[-1].endswith("FAIL")


# ------------------------------------------------------------------------------
# Several pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad_side", ["left", "right"])
def test_only_the_bad_one_of_two_pairs_fails(clean, tmp_path, bad_side):
    path = side_by_side(clean["ptap_abba"], bad_side, tmp_path)
    results = layout_check.check(path).pairs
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
