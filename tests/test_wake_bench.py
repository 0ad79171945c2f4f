# ------------------------------------------------------------------------------
# test_wake_bench.py    wake bench figures and the cells they take
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

NETLIST = "build/netlist/gc3t1d.spice"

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

def build_netlist():
    if not (ROOT / NETLIST).is_file():
        assert shutil.which("make"), "make is not on PATH"
        done = subprocess.run(["make", "-f", "xschem/netlist.mk", NETLIST], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    assert (ROOT / NETLIST).is_file(), f"{NETLIST} was not built"


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert deck.is_file(), f"{deck} is missing"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"no {name} in the log:\n{log[-3000:]}"
    return float(found[1])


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
