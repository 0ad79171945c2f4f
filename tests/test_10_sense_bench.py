# ------------------------------------------------------------------------------
# test_10_sense_bench.py    sense bench figures on the stand-in latch
# ------------------------------------------------------------------------------

import re

import pytest

from decks import (CASES, ROOT, SENSE_PHASE_AFTER_SAE, figure, parameter, printed, run_on_stand_in,
                   run_without_netlist)

BENCH        = ROOT / "benches" / "sense.sp"
TYPICAL      = CASES / "sense_tt_1v08_85c.sp"
NOMINAL      = CASES / "sense_tt_1v2_27c.sp"
RBL_ABOVE    = CASES / "sense_rbl_above_vref.sp"
SLOW         = CASES / "sense_slow_decision.sp"
OUTPUTS_HIGH = CASES / "sense_outputs_high.sp"
FIGURES      = ["q_reset_v", "q_fired_fraction", "qb_fired_v", "sense_delay_ns", "sense_delay_5mv_ns",
                "firing_energy_fj", "sae_energy_fj", "sense_energy_fj"]
FIRED        = ["q_fired_fraction", "qb_fired_v"]

# error lines of a read that found no decision
NEITHER = "Error: neither Q nor QB is past 90% of VDD at the end of the sense phase"
BOTH    = "Error: Q and QB are both past 90% of VDD at the end of the sense phase"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    log, _ = run_on_stand_in(TYPICAL, tmp_path_factory.mktemp("typical"))
    return log


# ------------------------------------------------------------------------------
# RBL below VREF
# ------------------------------------------------------------------------------

def every_figure_printed(log, temperature):
    assert f"Doing analysis at TEMP = {temperature:.6f}" in log
    assert not re.search(r"(?m)^\s*Error", log), log[-3000:]
    for name in FIGURES:
        assert printed(log, name), name


def test_every_figure_is_printed_at_the_case_point(typical):
    every_figure_printed(typical, 85)


def test_q_is_low_in_reset(typical):
    assert 0 <= figure(typical, "q_reset_v") < 0.1


def test_q_rises_and_qb_stays_low_when_rbl_is_below_vref(typical):
    assert figure(typical, "q_fired_fraction") > 0.9
    assert abs(figure(typical, "qb_fired_v")) < 0.1


def test_sense_delays_are_inside_the_sense_phase(typical):
    # SAE reaches 50% at 0.525 ns, and Q is looked for until the sense phase ends 4.1 ns later.
    delay, delay_5mv = figure(typical, "sense_delay_ns"), figure(typical, "sense_delay_5mv_ns")
    assert 0.1 < delay < delay_5mv < 4.1


def test_fired_outputs_are_read_at_the_end_of_the_sense_phase():
    assert parameter(BENCH, "sense_end") >= SENSE_PHASE_AFTER_SAE - 1e-15
    # SAE's linear edge crosses 50% at fire + edge/2.
    assert re.search(r"(?m)^\.csparam read_at\s*=\s*\{fire \+ edge/2 \+ sense_end\}$", BENCH.read_text())
    assert re.search(r"(?m)^meas tran q_read\s+find v\(Q\)\s+at=\$&read_at$", BENCH.read_text())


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
# No decision at the end of the sense phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, line", [(SLOW, NEITHER), (OUTPUTS_HIGH, BOTH)],
                         ids=["slow_decision", "outputs_high"])
def test_undecided_read_prints_no_fired_figure(tmp_path, case, line):
    log, _ = run_on_stand_in(case, tmp_path)
    assert line in log.splitlines(), log[-3000:]
    for name in FIRED:
        assert not printed(log, name), name


# ------------------------------------------------------------------------------
# Energy a firing
# ------------------------------------------------------------------------------

SUPPLY = 1.2

# Capacitances in fF, read with ngspice from the schematic netlist at tt, 27 C,
# 1.2 V, RBL 30 mV below VREF. Each is a node's sum, over the devices on it, of
# the BSIM4 capacitances of the terminals on the node (cgg, cdd or css) and
# the junctions (capbd, capbs), as the mean of a reading in reset (an op, SAE
# low) and one 9.5 ns into a firing. A node's figure holds the gates it drives.
# A swing is the charge a node draws from VDD over the window over its
# capacitance: VDD for a node that falls to 0 V and is charged again. SAE's
# gates are charged by SAE's driver, and FA and FB from RBL and VREF, so none
# of them counts here.
HAND_COUNT = {
    # node  capacitance, swing   why the swing
    "DA":   (5.71, SUPPLY),    # the tail, on for all 10 ns, drains both inner nodes to 0 V
    "DB":   (6.16, SUPPLY),
    "OUTB": (6.98, SUPPLY),    # falls to 0 V when RBL is below VREF
    "OUTA": (6.30, 0.195),     # dips to 1.005 V before the latch decides, read from the run
    "TAIL": (10.42, 0.510),    # the level TAIL regains by the end of the window, read from the run
    "Q":    (1.42, SUPPLY),    # rises to VDD
}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    log, _ = run_on_stand_in(NOMINAL, tmp_path_factory.mktemp("nominal"))
    return log


def test_every_figure_is_printed_at_the_hand_count_point(nominal):
    every_figure_printed(nominal, 27)


def test_firing_energy_is_near_the_hand_count(nominal):
    # C V over the switched nodes, in fC, times VDD gives fJ.
    hand_fj = SUPPLY*sum(capacitance*swing for capacitance, swing in HAND_COUNT.values())
    assert 0.6 < figure(nominal, "firing_energy_fj")/hand_fj < 1.6


# Gate capacitances on SAE in fF, the BSIM4 cgg of each device read with
# ngspice from the schematic netlist at tt, 27 C, 1.2 V, in the reset and the
# firing of the readings above. The schematic has no wiring, so the gates are
# all that SAE drives. The charge to raise SAE is the mean of the two readings
# times VDD.
SAE_GATES = {
    # devices                     reset, fired
    "isolation, eight 1.0/0.35 um": (21.96, 5.84),
    "reset pfets, four 0.8/0.35 um": (9.04, 2.40),
    "tail 1.0/0.35 um":              (0.68, 2.35),
}


def test_sae_energy_is_near_the_hand_count(nominal):
    capacitance = sum((low + high)/2 for low, high in SAE_GATES.values())
    hand_fj = capacitance*SUPPLY*SUPPLY
    assert 0.75 < figure(nominal, "sae_energy_fj")/hand_fj < 1.33


def test_sense_energy_is_the_sum_of_both(nominal):
    total = figure(nominal, "firing_energy_fj") + figure(nominal, "sae_energy_fj")
    assert figure(nominal, "sense_energy_fj") == pytest.approx(total, rel=1e-4)


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_cell_netlist_fails(tmp_path):
    log = run_without_netlist("sense.sp", tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*sa_latch\.spice", log), log[-3000:]
    for name in FIGURES:
        assert not printed(log, name)
