# ------------------------------------------------------------------------------
# test_wake_bench.py    wake bench figures and the cells they take
# ------------------------------------------------------------------------------

import re
import shutil

import pytest

from decks import CASES, ROOT, build_netlist, figure, ngspice, printed

TYPICAL   = CASES / "wake_tt_1v32_27c.sp"
ZERO_HIGH = CASES / "wake_zero_starts_high.sp"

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
    build_netlist()
    return ngspice(TYPICAL, tmp_path_factory.mktemp("typical"))


@pytest.fixture(scope="module")
def zero_high(tmp_path_factory):
    build_netlist()
    return ngspice(ZERO_HIGH, tmp_path_factory.mktemp("zero_high"))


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
# Missing input
# ------------------------------------------------------------------------------

def test_missing_cell_netlist_fails(tmp_path):
    # Copy the bench alone, so its include of the cell netlist finds nothing.
    bench = tmp_path / "benches" / "wake.sp"
    bench.parent.mkdir()
    shutil.copy(ROOT / "benches" / "wake.sp", bench)
    log = ngspice(bench, tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*gc3t1d\.spice", log), log[-3000:]
    for name in FIGURES:
        assert not printed(log, name)
