# ------------------------------------------------------------------------------
# test_05_primitives.py    matched pairs and guard rings
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from radiant_cells import geometry, guard_ring, kit, layout_check, pair, primitives
from radiant_cells.primitives import segments

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

W, L = 1.0, 0.5

# device, pattern
SAMPLES = {
    "nfet_abba": ("nfet_01v8_lvt", "ABBA"),
    "nfet_abab": ("nfet_01v8_lvt", "ABAB"),
    "pfet_abab": ("pfet_01v8_lvt", "ABAB"),
}

# device, pattern, implant
RINGED = {
    "ptap": ("nfet_01v8_lvt", "ABBA", "psdm"),
    "ntap": ("pfet_01v8_lvt", "ABAB", "nsdm"),
}

PORTS = {
    "GA": "met1",
    "GB": "met1",
    "DA": "met2",
    "DB": "met2",
    "S":  "met2",
    "B":  "met2",
}

# arguments of pair, message words
BAD_INPUTS = {
    "odd_fingers_abba":  (("nfet_01v8_lvt", W,    L, 3, "ABBA", 1), "even number"),
    "odd_fingers_abab":  (("nfet_01v8_lvt", W,    L, 3, "ABAB", 1), "even number"),
    "abba_with_six":     (("nfet_01v8_lvt", W,    L, 6, "ABBA", 1), "multiple of 4"),
    "unknown_pattern":   (("nfet_01v8_lvt", W,    L, 4, "AABB", 1), "AABB"),
    "no_dummies":        (("nfet_01v8_lvt", W,    L, 4, "ABBA", 0), "dummies"),
    "unknown_device":    (("nofet",         W,    L, 4, "ABBA", 1), "nofet"),
    "w_below_minimum":   (("nfet_01v8_lvt", 0.41, L, 4, "ABBA", 1), "0.41"),
}


@pytest.fixture(scope="module", params=SAMPLES.values(), ids=SAMPLES.keys())
def sample(request, cache):
    device, pattern = request.param
    return pattern, pair(device, w=W, l=L, pattern=pattern, cache=cache)


@pytest.fixture(scope="module")
def rings(cache):
    """Each ring kind around its sample pair, as kind: (cell, outline of the pair)."""
    drawn = {}
    for kind, (device, pattern, _) in RINGED.items():
        cell = pair(device, w=W, l=L, pattern=pattern, cache=cache)
        outline = (region(cell, "diff") + region(cell, "poly")).bbox()
        drawn[kind] = (guard_ring(cell, kind), outline)
    return drawn


def region(cell, name):
    return geometry.region(cell, name).merged()


def nets(run):
    """Nets of a run's diffusions, left to right."""
    return [run[0].left] + [finger.right for finger in run]


def sides(runs):
    return [finger.side for run in runs for finger in run]


def gates(cell):
    """Gate boxes in um, left to right."""
    found = (region(cell, "poly") & region(cell, "diff")).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in found.each()), key=lambda box: box.left)


def metal_under(cell, port):
    """The merged metal polygons under a port's labels, in database units."""
    found = []
    for metal, point in primitives.ports(cell)[port]:
        probe = db.DBox(point, point).enlarged(0.001, 0.001).to_itype(cell.layout().dbu)
        found += list(region(cell, metal).interacting(db.Region(probe)).each())
    return found


def only_hole(tap):
    """The one hole of a merged tap with one polygon, as a polygon."""
    assert tap.count() == 1
    [ring] = list(tap.each())
    assert ring.holes() == 1
    return db.Polygon(list(ring.each_point_hole(0)))


# ------------------------------------------------------------------------------
# Finger order
# ------------------------------------------------------------------------------

def test_abba_four_turns_every_drain_to_a_break():
    runs = segments(4, "ABBA", 1)
    assert [nets(run) for run in runs] == [["S", "S", "DA"], ["DB", "S", "DB"], ["DA", "S", "S"]]
    assert sides(runs) == ["dummy", "A", "B", "B", "A", "dummy"]


def test_abab_four_breaks_between_drains_of_b_and_a():
    runs = segments(4, "ABAB", 1)
    assert len(runs) == 2
    assert nets(runs[0]) == ["DA", "DA", "S", "DB"]
    assert nets(runs[1]) == ["DA", "S", "DB", "DB"]
    assert sides(runs) == ["dummy", "A", "B", "A", "B", "dummy"]


def test_abba_eight_shares_sources_between_fingers_of_one_side():
    runs = segments(8, "ABBA", 1)
    assert sides(runs) == ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]
    assert [nets(run) for run in runs] == [["S", "S", "DA"], ["DB", "S", "DB"], ["DA", "S", "DA"],
                                           ["DB", "S", "DB"], ["DA", "S", "S"]]


def test_abab_two_is_one_run_of_four():
    runs = segments(2, "ABAB", 1)
    assert len(runs) == 1
    assert sides(runs) == ["dummy", "A", "B", "dummy"]
    assert nets(runs[0]) == ["DA", "DA", "S", "DB", "DB"]


@pytest.mark.parametrize("fingers, pattern, dummies", [(4, "ABBA", 1), (4, "ABAB", 1), (8, "ABBA", 2), (2, "ABAB", 3)])
def test_dummies_are_shorted_on_the_end_net(fingers, pattern, dummies):
    runs = segments(fingers, pattern, dummies)
    assert sides(runs)[:dummies] == ["dummy"] * dummies
    assert sides(runs)[-dummies:] == ["dummy"] * dummies
    for finger in (finger for run in runs for finger in run if finger.side == "dummy"):
        assert finger.left == finger.right
    assert runs[0][0].left == runs[0][dummies].left
    assert runs[-1][-1].right == runs[-1][-dummies - 1].right


@pytest.mark.parametrize("arguments, words", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_raises_value_error(cache, arguments, words):
    with pytest.raises(ValueError, match=words):
        pair(*arguments, cache=cache)


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def test_gate_count_is_fingers_and_dummies(sample):
    _, cell = sample
    assert len(gates(cell)) == 4 + 2 * 1


def test_every_gate_is_w_by_l(sample):
    _, cell = sample
    found = (region(cell, "poly") & region(cell, "diff")).merged()
    assert all(polygon.is_box() for polygon in found.each())
    for gate in gates(cell):
        assert (gate.height(), gate.width()) == pytest.approx((W, L), abs=0.0005)


def test_six_ports_on_their_metals(sample):
    _, cell = sample
    found = primitives.ports(cell)
    assert sorted(found) == sorted(PORTS)
    for port, metal in PORTS.items():
        # both dummy tracks carry B
        count = 2 if port == "B" else 1
        assert [placed for placed, _ in found[port]] == [metal] * count, port
        assert len(metal_under(cell, port)) == count, port


def test_gate_centroids_of_a_and_b(sample):
    pattern, cell = sample
    order = sides(segments(4, pattern, 1))
    drawn = gates(cell)
    assert len(drawn) == len(order)
    centres = {side: [gate.center().x for gate, placed in zip(drawn, order) if placed == side] for side in "AB"}
    mean = {side: sum(xs) / len(xs) for side, xs in centres.items()}
    if pattern == "ABBA":
        assert mean["A"] == pytest.approx(mean["B"], abs=0.005)
    else:
        pitch = drawn[1].left - drawn[0].left
        assert mean["B"] - mean["A"] == pytest.approx(pitch, abs=0.005)


def test_drain_tracks_have_equal_length(sample):
    _, cell = sample
    [drain_a] = metal_under(cell, "DA")
    [drain_b] = metal_under(cell, "DB")
    assert drain_a.is_box() and drain_b.is_box()
    assert drain_a.bbox().width() == drain_b.bbox().width()
    assert drain_a.bbox().height() == drain_b.bbox().height()
    assert drain_a.bbox().width() > drain_a.bbox().height()


def test_own_layout_holds_the_pair_alone(cache):
    cell = pair("nfet_01v8_lvt", w=W, l=L, pattern="ABBA", cache=cache)
    layout = cell.layout()
    assert [top.name for top in layout.top_cells()] == [cell.name]
    assert layout.cells() == 1
    guard_ring(cell, "ptap")
    assert layout.cells() == 1


def test_shared_layout_gains_the_pair_alone(cache):
    layout = geometry.new_layout()
    first = pair("nfet_01v8_lvt", w=W, l=L, pattern="ABBA", name="first", layout=layout, cache=cache)
    second = pair("pfet_01v8_lvt", w=W, l=L, pattern="ABAB", name="second", layout=layout, cache=cache)
    assert sorted(top.name for top in layout.top_cells()) == sorted([first.name, second.name])
    assert layout.cells() == 2


# ------------------------------------------------------------------------------
# Gate contacts
# ------------------------------------------------------------------------------

# device, W, L, fingers, pattern, dummies
CONTACTED = {
    "nfet_abba_4":  ("nfet_01v8_lvt", 1.0,  0.5,  4, "ABBA", 1),
    "nfet_abba_8":  ("nfet_01v8_lvt", 0.42, 0.15, 8, "ABBA", 2),
    "pfet_abab_6":  ("pfet_01v8_lvt", 2.0,  0.35, 6, "ABAB", 1),
}

DRAW_CONTACTED = """
import sys
from radiant_cells import geometry, pair
device, w, l, fingers, pattern, dummies, path, cache = sys.argv[1:]
cell = pair(device, float(w), float(l), int(fingers), pattern, int(dummies), cache=cache)
geometry.write_layout(cell.layout(), cell, path)
"""


def uncontacted_fingers(path, dummies):
    """The active fingers of a pair's GDS, left to right, that have no poly contact of their own.

    A finger's own contact is a licon whose centre lies over the finger's gate
    in x, wholly on poly and off the diffusion, on the poly that holds the gate."""
    layout, top = layout_check.read(path)
    poly, diff = region(top, "poly"), region(top, "diff")
    contacts = [polygon.bbox() for polygon in region(top, "licon").each()]
    fingers = sorted((polygon.bbox() for polygon in (poly & diff).merged().each()), key=lambda box: box.left)
    missing = []
    for index, gate in enumerate(fingers[dummies:len(fingers) - dummies]):
        strip = poly.interacting(db.Region(gate))
        own = [cut for cut in contacts
               if gate.left <= cut.center().x <= gate.right
               and (db.Region(cut) - strip).is_empty() and (db.Region(cut) & diff).is_empty()]
        if not own:
            missing.append(index)
    return missing


def draw_contacted(package, name, tmp_path, cache):
    device, w, l, fingers, pattern, dummies = CONTACTED[name]
    path = tmp_path / f"{name}.gds"
    # The folder of the run comes first on python's path, so the run starts outside the repository.
    done = subprocess.run([sys.executable, "-c", DRAW_CONTACTED, device, str(w), str(l), str(fingers), pattern,
                           str(dummies), str(path), str(cache)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env={**os.environ, "PYTHONPATH": str(package)})
    assert done.returncode == 0, done.stderr
    return path, dummies


@pytest.fixture(scope="module")
def contact_deleted(tmp_path_factory):
    """A copy of the package with the planted gate-contact deletion applied."""
    copy = tmp_path_factory.mktemp("contact_deleted")
    shutil.copytree(ROOT / "radiant_cells", copy / "radiant_cells")
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / "gate_contact_deleted.patch")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


@pytest.mark.parametrize("name", CONTACTED)
def test_every_active_finger_has_its_own_gate_contact(cache, tmp_path, name):
    path, dummies = draw_contacted(ROOT, name, tmp_path, cache)
    assert uncontacted_fingers(path, dummies) == []


@pytest.mark.parametrize("name", CONTACTED)
def test_deleted_gate_contact_is_found(contact_deleted, cache, tmp_path, name):
    path, dummies = draw_contacted(contact_deleted, name, tmp_path, cache)
    # the first finger of A is the leftmost active finger in both patterns
    assert uncontacted_fingers(path, dummies) == [0]


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", RINGED)
def test_ring_tap_is_one_polygon_with_one_hole_around_the_pair(rings, kind):
    cell, outline = rings[kind]
    hole = only_hole(region(cell, "tap"))
    assert (db.Region(outline) - db.Region(hole)).is_empty()


@pytest.mark.parametrize("kind, implant", [(kind, implant) for kind, (_, _, implant) in RINGED.items()])
def test_ring_implant_covers_the_tap(rings, kind, implant):
    cell, _ = rings[kind]
    assert (region(cell, "tap") - region(cell, implant)).is_empty()


@pytest.mark.parametrize("kind", RINGED)
def test_ring_is_clear_of_pair_diffusion(rings, kind):
    cell, _ = rings[kind]
    dbu = cell.layout().dbu
    hole = only_hole(region(cell, "tap"))
    assert hole.is_box()
    inside, diffusion = hole.bbox().to_dtype(dbu), region(cell, "diff").bbox().to_dtype(dbu)
    least = min(diffusion.left - inside.left, inside.right - diffusion.right,
                diffusion.bottom - inside.bottom, inside.top - diffusion.top)
    assert least >= kit.RULES["diff_space"] - 1e-9


def test_ntap_ring_and_pfet_diffusion_lie_in_nwell(rings):
    cell, _ = rings["ntap"]
    well = region(cell, "nwell")
    assert not region(cell, "diff").is_empty()
    assert (region(cell, "tap") - well).is_empty()
    assert (region(cell, "diff") - well).is_empty()


def test_unknown_ring_kind_raises_and_draws_nothing(cache):
    cell = pair("nfet_01v8_lvt", w=W, l=L, cache=cache)
    with pytest.raises(ValueError, match="deep"):
        guard_ring(cell, "deep")
    assert region(cell, "tap").is_empty()


@pytest.mark.parametrize("device, pattern, kind, words", [("pfet_01v8_lvt", "ABAB", "ptap", "must be ntap"),
                                                          ("nfet_01v8_lvt", "ABBA", "ntap", "must be ptap")])
def test_wrong_ring_kind_raises_and_draws_nothing(cache, device, pattern, kind, words):
    cell = pair(device, w=W, l=L, pattern=pattern, cache=cache)
    with pytest.raises(ValueError, match=words):
        guard_ring(cell, kind)
    assert region(cell, "tap").is_empty()


def test_second_ring_raises_and_draws_nothing(cache):
    cell = guard_ring(pair("nfet_01v8_lvt", w=W, l=L, cache=cache), "ptap")
    before = region(cell, "tap")
    with pytest.raises(ValueError, match="already has a ring"):
        guard_ring(cell, "ptap")
    assert (region(cell, "tap") ^ before).is_empty()


def test_readme_usage_draws_a_pair_that_passes_the_check(cache, tmp_path):
    sa = pair("nfet_01v8_lvt", w=1.0, l=0.5, pattern="ABBA", cache=cache)
    assert guard_ring(sa, kind="ptap") is sa
    path = tmp_path / "sa.gds"
    geometry.write_layout(sa.layout(), sa, path)
    stated = {"pairs": [{"device": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.5, "fingers": 4, "dummies": 1}]}
    checked = layout_check.check(path, stated)
    [result] = checked.pairs
    assert checked.passed, (checked.faults, result.faults)
    assert result.ring == "ptap"


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

def test_row_length_is_the_hand_figure(cache):
    # Three runs of two fingers of L = 0.5 at a pitch of L + 0.29, each with 0.29 um
    # of end diffusion beyond its outer gate, 2 x 0.79 + 0.29 = 1.87 um, and two
    # breaks of 0.27 um between them: 3 x 1.87 + 2 x 0.27 = 6.15 um.
    cell = pair("nfet_01v8_lvt", w=W, l=L, pattern="ABBA", cache=cache)
    row = region(cell, "diff").bbox().to_dtype(cell.layout().dbu)
    assert row.width() == pytest.approx(6.15, abs=1e-6)
    assert row.height() == pytest.approx(W, abs=1e-6)


@pytest.mark.parametrize("pattern, expected", [("ABBA", {"DA": 0.58, "DB": 0.58, "S": 1.45}),
                                               ("ABAB", {"DA": 0.87, "DB": 0.87, "S": 0.58})])
def test_drain_diffusion_is_the_hand_figure(cache, tmp_path, pattern, expected):
    # Each diffusion between or beyond gates is 0.29 um by W. ABBA gives each
    # drain two run ends, 0.58 um2, and the source both row ends, both shorted
    # dummies' outer diffusions and the one between the B fingers: 1.45 um2.
    # ABAB's two runs give each drain one end, one break side and one dummy's: 0.87 um2.
    cell = pair("nfet_01v8_lvt", w=W, l=L, pattern=pattern, cache=cache)
    guard_ring(cell, "ptap")
    path = tmp_path / "pair.gds"
    geometry.write_layout(cell.layout(), cell, path)
    layout, top = layout_check.read(path)
    found = layout_check.Nets(layout, top)
    areas = {}
    for polygon in found.layers["sd"].merged().each():
        point = polygon.bbox().center().to_dtype(layout.dbu)
        net = found.at("sd", point)
        areas[net] = areas.get(net, 0) + polygon.area() * layout.dbu ** 2
    by_port = {}
    for port in expected:
        [(metal, point)] = [place for place in primitives.ports(top)[port] if place[0] == "met2"][:1]
        by_port[port] = areas[found.at(metal, point)]
    assert by_port == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def devices_of(text):
    """Device lines of a SPICE subcircuit as (name, nodes, model, L, W, nf), in name order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if word.split("=", 1)[0] in ("L", "W", "nf"))
        found.append((words[0], tuple(words[1:5]), words[5], float(values["L"]), float(values["W"]), int(values["nf"])))
    return sorted(found)


@pytest.mark.parametrize("cell, arguments", [("sa_pair_gr", ("nfet_01v8_lvt", 1.0, 0.5, 4, "ABBA", 1)),
                                             ("pf_pair_gr", ("pfet_01v8_lvt", 1.0, 0.5, 4, "ABAB", 1))])
def test_sample_schematic_equals_the_generated_netlist(cell, arguments):
    netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not netlist.is_file():
        done = subprocess.run(["make", "-f", "xschem/netlist.mk", str(netlist.relative_to(ROOT))], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    drawn = devices_of(netlist.read_text())
    generated = devices_of(primitives.netlist(cell, *arguments))
    assert len(drawn) == 4
    assert drawn == generated


# ------------------------------------------------------------------------------
# Split sources
# ------------------------------------------------------------------------------

def test_split_abba_gives_each_side_its_own_source():
    runs = segments(4, "ABBA", 1, "split")
    assert [nets(run) for run in runs] == [["SA", "SA", "DA"], ["DB", "SB", "DB"], ["DA", "SA", "SA"]]
    for finger in (finger for run in runs for finger in run if finger.side in "AB"):
        assert {finger.left, finger.right} == {"D" + finger.side, "S" + finger.side}


def test_split_sources_refuse_abab_and_an_unknown_kind(cache):
    with pytest.raises(ValueError, match="split sources need ABBA"):
        segments(4, "ABAB", 1, "split")
    with pytest.raises(ValueError, match="unknown sources 'shared'"):
        pair("pfet_01v8_lvt", w=1.0, l=0.35, sources="shared", cache=cache)


def test_split_netlist_names_both_sources():
    text = primitives.netlist("switches", "pfet_01v8_lvt", 1.0, 0.35, 4, "ABBA", 1, "split")
    lines = text.splitlines()
    assert lines[0] == ".subckt switches GA GB DA DB SA SB B"
    assert lines[1].startswith("XA DA GA SA B sky130_fd_pr__pfet_01v8_lvt")
    assert lines[2].startswith("XB DB GB SB B sky130_fd_pr__pfet_01v8_lvt")
    assert all(line.split()[1] == line.split()[3] == "SA" for line in lines[3:-1])


def test_split_pair_has_seven_ports_and_separate_source_tracks(cache):
    cell = pair("pfet_01v8_lvt", w=1.0, l=0.35, sources="split", cache=cache)
    found = primitives.ports(cell)
    assert sorted(found) == sorted(primitives.SPLIT_PORTS)
    for port in ("SA", "SB", "DA", "DB"):
        assert [metal for metal, _ in found[port]] == ["met2"], port
        assert len(metal_under(cell, port)) == 1, port
    assert metal_under(cell, "SA") != metal_under(cell, "SB")


def test_close_ties_share_one_met1_pad_on_the_ring(cache):
    # Three tracks tied to the ring lie one track pitch apart, so their via pads
    # would leave met1 notches narrower than the spacing rule without the joint.
    cell = pair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=8, cache=cache)
    for port in ("DA", "S"):
        [(_, point)] = [place for place in primitives.ports(cell)[port] if place[0] == "met2"]
        geometry.label(cell, "met2", "B", point.x, point.y)
    guard_ring(cell, "ptap")
    metal = region(cell, "met1")
    dbu = cell.layout().dbu
    space = round(kit.RULES["met1_space"] / dbu)
    assert metal.space_check(space).is_empty()
    assert metal.notch_check(space).is_empty()
