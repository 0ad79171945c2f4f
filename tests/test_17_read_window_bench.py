# ------------------------------------------------------------------------------
# test_17_read_window_bench.py    read window bench against hand figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from decks import CASES, ROOT, figure, parameter, run_on_netlist

BENCH = ROOT / "benches" / "read_window.sp"
HAND = CASES / "read_window_hand.sp"

SCRIPT = ROOT / "studies" / "read_window.py"
SPEC = importlib.util.spec_from_file_location("read_window", SCRIPT)
read_window = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(read_window)

STEP_PS = 50


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The bench on the schematic netlists at tt, 27 C, 1.2 V."""
    return run_on_netlist(BENCH, tmp_path_factory.mktemp("typical"), cells=("gc_column",))


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return run_on_netlist(HAND, tmp_path_factory.mktemp("hand"), cells=("gc_column",))


def crossing(fall, level):
    """Time in ps at which a fall first reaches level, between samples."""
    index = int(np.argmax(fall >= level))
    assert index > 0, f"the fall never reaches {level} V"
    return (index - 1 + (level - fall[index - 1]) / (fall[index] - fall[index - 1])) * STEP_PS


def test_every_step_is_printed_for_both_reads(typical):
    zero, one = read_window.parse_log(typical)
    assert len(zero) == len(one) == 5000 // STEP_PS + 1


def test_a_one_falls_further_than_a_zero(typical):
    zero, one = (np.asarray(fall) for fall in read_window.parse_log(typical))
    # from 0.3 ns on, when the '1' has passed the precharge device's turn-off kick
    late = slice(300 // STEP_PS, None)
    assert np.all(one[late] - zero[late] > 0.1)
    assert figure(typical, "zero_hold_v") < 0.5 < figure(typical, "one_hold_v")


def test_one_slope_is_stack_current_over_rbl_capacitance(typical, hand):
    """The '1' falls through 0.2 V at the read stack's current over RBL's capacitance, within 15%."""
    _, one = (np.asarray(fall) for fall in read_window.parse_log(typical))
    storage = parameter(HAND, "storage_level")
    assert figure(typical, "one_read_peak_v") == pytest.approx(storage, abs=0.03)
    assert 1.2 - parameter(HAND, "rbl_level") == pytest.approx(0.2)

    slope = 0.2 / (crossing(one, 0.3) - crossing(one, 0.1)) * 1e3
    current = figure(hand, "stack_current_ua") * 1e-6
    capacitance = figure(hand, "rbl_capacitance_ff") * 1e-15
    assert 20e-15 < capacitance < 60e-15
    assert slope == pytest.approx(current / capacitance * 1e-9, rel=0.15)
