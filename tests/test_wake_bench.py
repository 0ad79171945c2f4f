# ------------------------------------------------------------------------------
# test_wake_bench.py    wake bench figures and the cells they take
# ------------------------------------------------------------------------------

import re

import pytest

from decks import CASES, figure, printed, run_on_netlist, run_without_netlist

TYPICAL   = CASES / "wake_tt_1v32_27c.sp"
ZERO_HIGH = CASES / "wake_zero_starts_high.sp"
SHARP     = CASES / "wake_sharp_tt_1v32_27c.sp"

# bench figure, per-cell figure of the case decks
FIGURES = {
    "wake_cleared_v":       "cleared",
    "wake_storage_peak_v":  "storage_peak",
    "wake_t1_oxide_peak_v": "t1_oxide_peak",
}

# watched cells of the bench
CELLS = ["dut", "zero", "rest"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def per_cell(log, quantity):
    return {cell: figure(log, f"{cell}_{quantity}") for cell in CELLS}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run_on_netlist(TYPICAL, tmp_path_factory.mktemp("typical"))


@pytest.fixture(scope="module")
def zero_high(tmp_path_factory):
    return run_on_netlist(ZERO_HIGH, tmp_path_factory.mktemp("zero_high"))


# ------------------------------------------------------------------------------
# Typical wake
# ------------------------------------------------------------------------------

def test_wake_figures_at_tt_1v32_27c(typical):
    assert "Doing analysis at TEMP = 27.000000" in typical
    assert not re.search(r"(?m)^\s*Error", typical), typical[-3000:]
    assert figure(typical, "supply") == pytest.approx(1.32)
    assert 0 < figure(typical, "wake_cleared_v") < 1.32
    assert 1.32 < figure(typical, "wake_storage_peak_v") < 1.8
    assert 1.8 < figure(typical, "wake_t1_oxide_peak_v") < 1.98


# ------------------------------------------------------------------------------
# Highest cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench_figure, quantity", FIGURES.items(), ids=FIGURES.keys())
def test_figure_is_the_highest_cell(typical, zero_high, bench_figure, quantity):
    for log in (typical, zero_high):
        assert figure(log, bench_figure) == pytest.approx(max(per_cell(log, quantity).values()), abs=1e-5)


def test_written_one_holds_the_peaks_of_a_typical_wake(typical):
    for quantity in ("storage_peak", "t1_oxide_peak"):
        values = per_cell(typical, quantity)
        assert max(values, key=values.get) == "dut", values


def test_zero_cell_starting_high_holds_every_figure(zero_high):
    for quantity in FIGURES.values():
        values = per_cell(zero_high, quantity)
        highest, runner_up = sorted(values.values(), reverse=True)[:2]
        assert values["zero"] == highest, values
        assert highest - runner_up > 0.01, values


# ------------------------------------------------------------------------------
# Sharpest edges
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sharp(tmp_path_factory):
    return run_on_netlist(SHARP, tmp_path_factory.mktemp("sharp"))


def test_sharp_clears_are_the_least_clears(sharp):
    # The ramps are linear, so WWL spends exactly the least times within 10% of VWLN.
    assert not re.search(r"(?m)^\s*Error", sharp), sharp[-3000:]
    assert figure(sharp, "wake_clear_ns") == pytest.approx(1.0, abs=1e-3)
    assert figure(sharp, "clear_ns") == pytest.approx(0.3, abs=1e-3)


def test_sharp_oxide_peak_is_a_written_one_against_vwln(sharp):
    # A written '1' sits at WBL = VDD while WWL is at VWLN: 1.32 V + 0.6 V.
    supply, negative = figure(sharp, "supply"), figure(sharp, "negative_rail")
    assert (supply, negative) == (pytest.approx(1.32), pytest.approx(-0.6))
    assert figure(sharp, "wake_t1_oxide_peak_v") == pytest.approx(supply - negative, abs=2e-3)
    assert 1.32 < figure(sharp, "wake_storage_peak_v") < 1.8


def test_driver_clears_are_shorter_than_the_least(typical):
    # The testbench drivers give harsher clears than the datasheet's least.
    assert 0.9 < figure(typical, "wake_clear_ns") < 1.0
    assert 0.2 < figure(typical, "clear_ns") < 0.3


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["wake.sp", "wake_sharp.sp"])
def test_missing_cell_netlist_fails(tmp_path, deck):
    log = run_without_netlist(deck, tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*gc3t1d\.spice", log), log[-3000:]
    for name in FIGURES:
        assert not printed(log, name)
