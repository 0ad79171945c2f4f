# ------------------------------------------------------------------------------
# test_10_sense_bench.py    sense bench figures on the stand-in latch
# ------------------------------------------------------------------------------

import re

import pytest

from decks import CASES, figure, printed, run_on_stand_in, run_without_netlist

TYPICAL   = CASES / "sense_tt_1v08_85c.sp"
RBL_ABOVE = CASES / "sense_rbl_above_vref.sp"
FIGURES   = ["q_reset_v", "q_fired_fraction", "qb_fired_v", "sense_delay_ns"]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    log, _ = run_on_stand_in(TYPICAL, tmp_path_factory.mktemp("typical"))
    return log


# ------------------------------------------------------------------------------
# RBL below VREF
# ------------------------------------------------------------------------------

def test_every_figure_is_printed_at_the_case_point(typical):
    assert "Doing analysis at TEMP = 85.000000" in typical
    assert not re.search(r"(?m)^\s*Error", typical), typical[-3000:]
    for name in FIGURES:
        assert printed(typical, name), name


def test_q_is_low_in_reset(typical):
    assert 0 <= figure(typical, "q_reset_v") < 0.1


def test_q_rises_and_qb_stays_low_when_rbl_is_below_vref(typical):
    assert figure(typical, "q_fired_fraction") > 0.9
    assert abs(figure(typical, "qb_fired_v")) < 0.1


def test_sense_delay_is_inside_the_run(typical):
    # SAE reaches 50% at 0.525 ns and the run ends at 3.5 ns.
    assert 0.1 < figure(typical, "sense_delay_ns") < 3.0


# ------------------------------------------------------------------------------
# RBL above VREF
# ------------------------------------------------------------------------------

def test_q_stays_low_and_no_delay_is_printed_when_rbl_is_above_vref(tmp_path):
    log, _ = run_on_stand_in(RBL_ABOVE, tmp_path)
    assert figure(log, "q_fired_fraction") < 0.1
    assert figure(log, "qb_fired_v") > 0.9*1.08
    assert re.search(r"(?m)^Error: measure\s+q_risen\b", log), log[-3000:]
    assert not printed(log, "sense_delay_ns")


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_cell_netlist_fails(tmp_path):
    log = run_without_netlist("sense.sp", tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*sa_latch\.spice", log), log[-3000:]
    for name in FIGURES:
        assert not printed(log, name)
