# ------------------------------------------------------------------------------
# test_08_precharge.py    precharge cell layout, description and bench
# ------------------------------------------------------------------------------

import re
import shutil

import klayout.db as db
import pytest

from decks import CASES, ROOT, build_netlists, figure, ngspice, printed, run_on_netlist
import shapes
from radiant_cells import geometry, kit, primitives
from radiant_cells.cells import gc3t1d, precharge

BENCH = ROOT / "benches" / "precharge.sp"

STARTS_AT_VDD       = CASES / "precharge_starts_at_vdd.sp"
HEAVY_AT_VDD        = CASES / "precharge_heavy_starts_at_vdd.sp"
ENDS_INSIDE_BAND    = CASES / "precharge_slow_ends_inside_band.sp"
ENDS_OUTSIDE_BAND   = CASES / "precharge_slow_ends_outside_band.sp"
PRE_B_STAYS_HIGH    = CASES / "precharge_pre_b_stays_high.sp"
PHASE_PAST_RUN_END  = CASES / "precharge_phase_past_run_end.sp"

NOT_RESTORED = "no rbl_restore_ns: RBL ends the run more than 10 mV below VDD"
NO_PHASE     = "Error: PRE_B stays above VDD/2 through the run"
CUT_SHORT    = "Error: the run ends before the precharge phase does"

PORTS = {
    "RBL":   "met2",
    "PRE_B": "met3",
    "VDD":   "met1",
}

# cells of the bench, each from its own netlist
NETLISTS = ("gc3t1d", "sa_latch", "precharge")


@pytest.fixture(scope="module")
def drawn(cache):
    layout = geometry.new_layout()
    cell, description = precharge.draw(layout, cache=cache)
    _, bitcell = gc3t1d.draw(geometry.new_layout(), cache=cache)
    return layout, cell, description, bitcell


def region(cell, name):
    return geometry.region(cell, name).merged()


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"fingers": 3}, {"fingers": 0}, {"device": "nfet_01v8_lvt"},
                                    {"device": "nokit_pfet"}, {"l": 0.15}, {"w": 0.6}],
                         ids=["odd_fingers", "no_fingers", "nfet", "unknown", "below_lvt_length", "narrow_finger"])
def test_bad_sizes_are_refused(change):
    with pytest.raises(ValueError):
        precharge.Sizes(**change)


def test_finger_too_narrow_for_drain_contact_is_refused(cache):
    with pytest.raises(ValueError, match="no room for the drain contact"):
        precharge.draw(geometry.new_layout(), precharge.Sizes(w=0.84), cache=cache)


# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------

def test_width_is_the_bitcell_pitch(drawn):
    _, cell, description, bitcell = drawn
    box = cell.dbbox()
    assert box.left == 0 and box.bottom == 0
    assert description["width_um"] == pytest.approx(box.width(), abs=1e-4)
    assert description["height_um"] == pytest.approx(box.height(), abs=1e-4)
    assert description["width_um"] == bitcell["width_um"]


def test_width_follows_a_wider_bitcell(drawn, cache):
    _, _, description, _ = drawn
    wider = gc3t1d.Sizes(diode_w=1.2)
    _, bitcell = gc3t1d.draw(geometry.new_layout(), wider, cache=cache)
    _, widened = precharge.draw(geometry.new_layout(), cache=cache, bitcell=wider)
    assert bitcell["width_um"] > description["width_um"]
    assert widened["width_um"] == bitcell["width_um"]


def test_every_shape_lies_inside_outline(drawn):
    layout, cell, description, _ = drawn
    assert not shapes.outside(layout, cell, description["width_um"], description["height_um"])


def test_npc_encloses_every_poly_contact(drawn):
    layout, cell, description, _ = drawn
    assert shapes.poly_contacts_short_of_npc(cell, kit.RULES["npc_enclose_licon"]) == []


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_three_port_labels_in_top_cell(drawn):
    _, cell, description, _ = drawn
    assert sorted(primitives.ports(cell)) == sorted(PORTS)
    assert sorted(description["ports"]) == sorted(PORTS)


@pytest.mark.parametrize("port, metal", PORTS.items())
def test_port_label_sits_on_its_metal(drawn, port, metal):
    layout, cell, description, _ = drawn
    assert metal in kit.ROUTING
    assert description["ports"][port]["layer"] == metal
    assert shapes.on_metal(cell, port) == [(metal, True)]


def test_rbl_runs_through_on_the_bitcell_track(drawn):
    _, _, description, bitcell = drawn
    left, bottom, right, top = description["ports"]["RBL"]["box"]
    assert (left, right) == (bitcell["ports"]["RBL"]["box"][0], bitcell["ports"]["RBL"]["box"][2])
    assert (bottom, top) == (0, description["height_um"])


@pytest.mark.parametrize("port", ["PRE_B", "VDD"])
def test_horizontal_port_spans_the_width(drawn, port):
    _, _, description, _ = drawn
    left, _, right, _ = description["ports"][port]["box"]
    assert (left, right) == (0, description["width_um"])


# ------------------------------------------------------------------------------
# Device and well
# ------------------------------------------------------------------------------

def test_one_device_of_the_design_size(drawn):
    _, _, description, _ = drawn
    assert list(description["devices"]) == ["P1"]
    record = description["devices"]["P1"]
    assert record["model"] == "pfet_01v8_lvt"
    assert (record["w"], record["l"], record["nf"]) == (pytest.approx(4.0), pytest.approx(0.35), 2)
    assert record["finger_w"] * record["nf"] == pytest.approx(record["w"])


def test_gates_in_layout_match_description(drawn):
    layout, cell, description, _ = drawn
    record = description["devices"]["P1"]
    gates = (region(cell, "poly") & region(cell, "diff")).merged()
    assert gates.count() == record["nf"]
    found = {polygon.bbox() for polygon in gates.each()}
    for box in record["gates"]:
        gate = db.DBox(*box)
        assert gate.to_itype(layout.dbu) in found
        # L along x, finger width along y
        assert (gate.width(), gate.height()) == pytest.approx((record["l"], record["finger_w"]), abs=0.001)


def test_well_and_tap_are_inside_the_cell(drawn):
    _, cell, description, _ = drawn
    well = region(cell, "nwell")
    taps = region(cell, "tap")
    assert well.count() == 1
    assert taps.count() == 1
    assert (taps - well).is_empty()
    assert (region(cell, "diff") - well).is_empty()
    # tap contact under the VDD rail
    rail = db.Region(db.DBox(*description["ports"]["VDD"]["box"]).to_itype(cell.layout().dbu))
    assert not (region(cell, "licon") & taps & rail).is_empty()


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def run(deck, folder):
    return run_on_netlist(deck, folder, cells=NETLISTS)


def clean(log):
    return not re.search(r"(?m)^\s*Error", log)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run(BENCH, tmp_path_factory.mktemp("typical"))


@pytest.fixture(scope="module")
def at_vdd(tmp_path_factory):
    return run(STARTS_AT_VDD, tmp_path_factory.mktemp("at_vdd"))


# ------------------------------------------------------------------------------
# Restore
# ------------------------------------------------------------------------------

def test_restore_from_zero_at_tt_1v2_27c(typical):
    assert clean(typical), typical[-3000:]
    assert "Doing analysis at TEMP = 27.000000" in typical
    assert figure(typical, "supply") == pytest.approx(1.2)
    # The 4 um device conducts before PRE_B reaches VDD/2, and lifts RBL by about 50 mV by then.
    assert abs(figure(typical, "rbl_at_start")) < 0.1
    assert 0 <= figure(typical, "rbl_deficit_mv") < 10
    assert 0.05 < figure(typical, "rbl_restore_ns") < 2


def test_start_at_vdd_leaves_no_deficit(at_vdd):
    assert clean(at_vdd), at_vdd[-3000:]
    assert figure(at_vdd, "rbl_at_start") > 1.1
    assert figure(at_vdd, "rbl_deficit_mv") == pytest.approx(0, abs=0.01)


# ------------------------------------------------------------------------------
# Restore time at the 10 mV band
# ------------------------------------------------------------------------------

def test_kick_kept_inside_band_gives_zero_restore_time(tmp_path):
    log = run(HEAVY_AT_VDD, tmp_path)
    assert clean(log), log[-3000:]
    assert figure(log, "rbl_lowest") > 1.2 - 0.01
    assert figure(log, "rbl_restore_ns") == 0


def test_kick_out_of_band_is_timed(at_vdd):
    # Without the heavy load, PRE_B's fall kicks RBL more than 10 mV below VDD.
    assert figure(at_vdd, "rbl_lowest") < 1.2 - 0.01
    assert 0 < figure(at_vdd, "rbl_restore_ns") < 2


def test_run_ending_just_inside_band_is_timed(tmp_path):
    log = run(ENDS_INSIDE_BAND, tmp_path)
    assert clean(log), log[-3000:]
    assert 8 < figure(log, "final_deficit_mv") < 10
    assert 5 < figure(log, "rbl_restore_ns") < 6
    assert figure(log, "rbl_deficit_mv") > 10


def test_run_ending_just_outside_band_keeps_the_deficit(tmp_path):
    log = run(ENDS_OUTSIDE_BAND, tmp_path)
    assert clean(log), log[-3000:]
    assert 10 < figure(log, "final_deficit_mv") < 12
    assert NOT_RESTORED in log.splitlines()
    assert not printed(log, "rbl_restore_ns")
    assert figure(log, "rbl_deficit_mv") > 10


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, message", [(PRE_B_STAYS_HIGH, NO_PHASE), (PHASE_PAST_RUN_END, CUT_SHORT)],
                         ids=["pre_b_stays_high", "phase_past_run_end"])
def test_unmeasurable_phase_voids_the_run(tmp_path, deck, message):
    log = run(deck, tmp_path)
    assert message in log.splitlines()
    assert not printed(log, "rbl_deficit_mv")
    assert not printed(log, "rbl_restore_ns")


@pytest.mark.parametrize("missing", NETLISTS)
def test_missing_cell_netlist_fails(tmp_path, missing):
    build_netlists(*NETLISTS)
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for name in NETLISTS:
        if name != missing:
            shutil.copy(ROOT / "build" / "netlist" / f"{name}.spice", tmp_path / "build" / "netlist")
    log = ngspice(tmp_path / "benches" / "precharge.sp", tmp_path)
    assert re.search(rf"(?m)^Error: Could not find include file \S*{missing}\.spice", log), log[-3000:]
    assert not printed(log, "rbl_deficit_mv")
