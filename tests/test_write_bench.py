# ------------------------------------------------------------------------------
# test_write_bench.py    write bench guards, picks and failures
# ------------------------------------------------------------------------------

import re

import pytest

from decks import CASES, ROOT, figure, printed, run_on_netlist, run_without_netlist

BENCH = ROOT / "benches" / "write.sp"

STARTS_HIGH          = CASES / "write_storage_starts_high.sp"
STARTS_CLEAR         = CASES / "write_storage_starts_clear_of_guard.sp"
STARTS_INSIDE        = CASES / "write_storage_starts_inside_guard.sp"
HOT_LOW_SUPPLY       = CASES / "write_tt_1v08_85c.sp"
FRESH_ONE_AT_VDD     = CASES / "write_fresh_one_at_vdd.sp"
LONG_HOLD_ONE_AT_VDD = CASES / "write_long_hold_one_at_vdd.sp"
ZERO_STARTS_LOW      = CASES / "write_zero_starts_below_target.sp"
SHARP_1V32           = CASES / "write_sharp_tt_1v32_27c.sp"
SHARP_LONG_AT_VDD    = CASES / "write_sharp_long_hold_one_at_vdd.sp"

CROSSED     = "Error: the storage node crossed 0.9 VDD before WWL fell through VDD/2"
INSIDE      = "Error: the storage node starts less than 50 mV below 0.9 VDD"
ZERO_INSIDE = "Error: the cell written with a zero starts less than 50 mV above 0.6 V"

# start guard at 1.2 V: 50 mV below 0.9 VDD
GUARD = 0.9 * 1.2 - 0.05

# written cells of the bench
CELLS = ["dut", "zero", "fresh", "long_hold"]


# ------------------------------------------------------------------------------
# Shared run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run_on_netlist(BENCH, tmp_path_factory.mktemp("typical"))


# ------------------------------------------------------------------------------
# Start guard
# ------------------------------------------------------------------------------

def test_storage_starting_above_target_voids_the_run(tmp_path):
    log = run_on_netlist(STARTS_HIGH, tmp_path)
    assert figure(log, "storage_at_start") > 0.9 * 1.2
    assert CROSSED in log.splitlines()
    assert not printed(log, "wat_ns")


def test_storage_just_clear_of_the_guard_runs(tmp_path):
    log = run_on_netlist(STARTS_CLEAR, tmp_path)
    assert GUARD - 0.005 < figure(log, "storage_at_start") < GUARD
    assert not re.search(r"(?m)^\s*Error", log), log[-3000:]
    assert printed(log, "wat_ns")


def test_storage_just_inside_the_guard_voids_the_run(tmp_path):
    log = run_on_netlist(STARTS_INSIDE, tmp_path)
    assert GUARD < figure(log, "storage_at_start") < GUARD + 0.005
    assert INSIDE in log.splitlines()
    assert not printed(log, "wat_ns")


# ------------------------------------------------------------------------------
# Typical write access
# ------------------------------------------------------------------------------

def test_write_access_at_tt_1v2_27c(typical):
    assert "Doing analysis at TEMP = 27.000000" in typical
    assert not re.search(r"(?m)^\s*Error", typical), typical[-3000:]
    assert 0.05 < figure(typical, "wat_ns") < 2


# ------------------------------------------------------------------------------
# Full write time
# ------------------------------------------------------------------------------

def test_full_write_time_takes_a_later_zero(typical):
    zero = figure(typical, "wat_zero_ns")
    assert zero > figure(typical, "wat_ns")
    assert figure(typical, "wat_full_ns") == zero


def test_full_write_time_takes_a_later_one(tmp_path):
    log = run_on_netlist(HOT_LOW_SUPPLY, tmp_path)
    assert "Doing analysis at TEMP = 85.000000" in log
    assert figure(log, "supply") == pytest.approx(1.08)
    one = figure(log, "wat_ns")
    assert one > figure(log, "wat_zero_ns")
    assert figure(log, "wat_full_ns") == one


def test_zero_starting_below_target_voids_the_run(tmp_path):
    log = run_on_netlist(ZERO_STARTS_LOW, tmp_path)
    assert figure(log, "zero_at_start") < 0.6
    assert ZERO_INSIDE in log.splitlines()
    assert not printed(log, "wat_zero_ns")
    assert not printed(log, "wat_full_ns")


# ------------------------------------------------------------------------------
# T1 oxide peak
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, holder", [(FRESH_ONE_AT_VDD, "fresh"), (LONG_HOLD_ONE_AT_VDD, "long_hold"),
                                          (SHARP_LONG_AT_VDD, "long_hold")],
                         ids=["fresh", "long_hold", "sharp_long_hold"])
def test_oxide_peak_is_the_highest_cell(tmp_path, deck, holder):
    log = run_on_netlist(deck, tmp_path)
    peaks = {cell: figure(log, f"{cell}_t1_oxide_peak") for cell in CELLS}
    highest, runner_up = sorted(peaks.values(), reverse=True)[:2]
    assert peaks[holder] == highest
    assert highest - runner_up > 0.05
    assert figure(log, "t1_oxide_peak_v") == pytest.approx(highest, abs=1e-5)


# ------------------------------------------------------------------------------
# Sharpest edges
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sharp(tmp_path_factory):
    return run_on_netlist(SHARP_1V32, tmp_path_factory.mktemp("sharp"))


def test_sharp_clear_is_the_least_clear(sharp):
    # The ramps are linear, so WWL spends exactly clear_least within 10% of VWLN.
    assert not re.search(r"(?m)^\s*Error", sharp), sharp[-3000:]
    assert figure(sharp, "clear_ns") == pytest.approx(0.3, abs=1e-3)


def test_sharp_oxide_peak_is_a_written_one_against_vwln(sharp):
    # A written '1' sits at WBL = VDD while WWL is at VWLN: 1.32 V + 0.6 V.
    supply, negative = figure(sharp, "supply"), figure(sharp, "negative_rail")
    assert (supply, negative) == (pytest.approx(1.32), pytest.approx(-0.6))
    assert figure(sharp, "t1_oxide_peak_v") == pytest.approx(supply - negative, abs=2e-3)


def test_driver_clear_is_shorter_than_the_least(typical):
    # The testbench drivers give a harsher clear than the datasheet's least.
    assert 0.2 < figure(typical, "clear_ns") < 0.3


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["write.sp", "write_sharp.sp"])
def test_missing_cell_netlist_fails(tmp_path, deck):
    log = run_without_netlist(deck, tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*gc3t1d\.spice", log), log[-3000:]
    assert not printed(log, "wat_ns")
    assert not printed(log, "t1_oxide_peak_v")
