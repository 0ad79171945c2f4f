# ------------------------------------------------------------------------------
# test_19_flip_and_carry.py    flip point and carry-over benches, their check
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from decks import (CASES, ROOT, SENSE_PHASE_AFTER_SAE, STAND_IN, figure, parameter, printed, run_on_stand_in,
                   run_without_netlist)
from radiant_cells import sense_checks
from radiant_cells.sense_checks import CARRY_OVER_FILE, TRIP_NAMES

FLIP_BENCH     = ROOT / "benches" / "flip_floating.sp"
FLIP_NOMINAL   = CASES / "flip_floating_tt_1v2_27c.sp"
FLIP_SLOW_SAE  = CASES / "flip_floating_sae_rise_350p.sp"
FLIP_SLOW = CASES / "flip_floating_slow_decision.sp"
FLIP_HIGH      = CASES / "flip_floating_outputs_high.sp"
FLIP_VREF_LOW  = CASES / "flip_floating_vref_pulled_low.sp"

CARRY_BENCH     = ROOT / "benches" / "carry_over.sp"
CARRY_NOMINAL   = CASES / "carry_over_tt_1v2_27c.sp"
CARRY_HELD      = CASES / "carry_over_held_inputs.sp"
CARRY_SLOW = CASES / "carry_over_slow_decision.sp"
CROSS_CHECK     = CASES / "carry_over_cross_check.sp"

FLIP_FIGURES  = ["flip_mv", "sae_rise_ps"]
CARRY_FIGURES = ["carry_over_mv", "carry_over_plus_mv", "carry_over_minus_mv", "carry_over_1ns_mv"]

# error lines of a step that did not decide
NEITHER = "Error: step {step} at vd = {vd} mV: neither Q nor QB is past 90% of VDD at the end of the sense phase"
BOTH    = "Error: step {step} at vd = {vd} mV: Q and QB are both past 90% of VDD at the end of the sense phase"
NO_FLIP = "Error: no flip between vd = -256 and 256 mV: every step read {decision}"

# The stand-in latch is exactly symmetric, so its fresh trip point lies on the
# carry-over bisection's first step, 0 mV, which it leaves undecided, as the
# offset bench does. A 5 mV shift at the RBL fingers' gates moves it off.
SHIFT = 0.005

# The same shift at 150 mV puts every trip point past the range and makes the
# first firing misread the previous input of -50 mV.
FAR_SHIFT = 0.15

# carry-over file, its printed figures
CHECKS = {
    "carry_over_past_3mv.txt":        ["carry_over_mv = 3.1250", "carry_over_plus_mv = 3.1250",
                                       "carry_over_minus_mv = -1.8750", "carry_over_1ns_mv = 4.3750"],
    "carry_over_inside_3mv.txt":      ["carry_over_mv = 2.8750", "carry_over_plus_mv = 0.6250",
                                       "carry_over_minus_mv = -2.8750", "carry_over_1ns_mv = 1.1250"],
    "carry_over_shifts_negative.txt": ["carry_over_mv = 1.5000", "carry_over_plus_mv = -1.5000",
                                       "carry_over_minus_mv = -0.5000", "carry_over_1ns_mv = 3.5000"],
}

# carry-over file, the reason it must fail
BAD_CHECKS = {
    "carry_over_no_minus_1ns.txt": "no line for minus_1ns",
    "carry_over_repeated.txt":     "plus_2ns is given twice, on lines 2 and 4",
    "carry_over_garbled.txt":      "line 3: minus_2ns = -6.06.25 is not a number",
    "carry_over_unparsed.txt":     "line 3 is not a trip point name and a number",
    "absent.txt":                  "cannot be read",
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def shifted(shift):
    """The stand-in latch with the RBL fingers' gates at FA + shift, in volts."""
    text = STAND_IN.read_text()
    assert text.count(" FA   TAIL ") == 2
    text = text.replace(" FA   TAIL ", " FA_SEEN TAIL ")
    return text.replace("* tail\n", f"vshift FA_SEEN FA {shift}\n\n* tail\n")


def transients(log):
    return log.count("Doing analysis at TEMP")


def no_error(log):
    assert not re.search(r"(?m)^\s*Error", log), log[-3000:]


def start_inputs_mv(log):
    """RBL - VREF at the start of each transient, from the initial solutions, in mV."""
    rbl = [float(value) for value in re.findall(r"(?m)^rbl\s+(\S+)$", log)]
    vref = [float(value) for value in re.findall(r"(?m)^vref\s+(\S+)$", log)]
    assert rbl and len(rbl) == len(vref), log[-3000:]
    return [1000*(a - b) for a, b in zip(rbl, vref)]


def trip_points(run):
    """Names of the carry-over file in the order written, and its trip points."""
    path = run / CARRY_OVER_FILE
    names = [line.split()[0] for line in path.read_text().splitlines()]
    return names, sense_checks.read_trip_points(path)


def check(*arguments, cwd=ROOT, **environment):
    return subprocess.run([sys.executable, "-m", "radiant_cells.sense_checks", *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True, timeout=60,
                          env={"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT), **environment})


# ------------------------------------------------------------------------------
# Flip point, RBL floating
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flip(tmp_path_factory):
    log, _ = run_on_stand_in(FLIP_NOMINAL, tmp_path_factory.mktemp("flip"))
    return log


def test_flip_bench_prints_every_figure_at_the_case_point(flip):
    assert "Doing analysis at TEMP = 27.000000" in flip
    no_error(flip)
    assert transients(flip) == 10
    for name in FLIP_FIGURES:
        assert printed(flip, name), name


def test_flip_lies_inside_the_range(flip):
    assert abs(figure(flip, "flip_mv")) < 256
    assert figure(flip, "sae_rise_ps") == pytest.approx(50, abs=0.5)


def test_rbl_starts_at_each_step_input(flip):
    # The initial solutions show the .ic level set again by each step's vd.
    inputs = start_inputs_mv(flip)
    assert len(inputs) == 10 and len({round(value, 3) for value in inputs}) == 10
    assert inputs[0] == pytest.approx(0, abs=1e-3)
    assert abs(inputs[1]) == pytest.approx(128, abs=1e-3)
    assert inputs[-1] == pytest.approx(figure(flip, "flip_mv"), abs=0.25 + 1e-3)


def test_sae_rise_follows_its_parameter(tmp_path):
    log, _ = run_on_stand_in(FLIP_SLOW_SAE, tmp_path)
    no_error(log)
    assert figure(log, "sae_rise_ps") == pytest.approx(350, abs=0.5)
    assert abs(figure(log, "flip_mv")) < 256


def test_flip_decision_is_read_at_the_end_of_the_sense_phase():
    assert parameter(FLIP_BENCH, "sense_end") >= SENSE_PHASE_AFTER_SAE - 1e-15
    text = FLIP_BENCH.read_text()
    # SAE's linear edge spans 0 to 100% in sae_rise/0.8 and crosses 50% halfway.
    assert re.search(r"(?m)^\.param sae_edge\s*=\s*\{sae_rise/0\.8\}$", text)
    assert re.search(r"(?m)^\.csparam read_at\s*=\s*\{fire \+ sae_edge/2 \+ sense_end\}$", text)
    assert re.search(r"(?m)^\s*tran 5p \$&read_at$", text)


@pytest.mark.parametrize("case, line", [(FLIP_SLOW, NEITHER.format(step=1, vd=0)),
                                        (FLIP_HIGH, BOTH.format(step=1, vd=0))],
                         ids=["slow_decision", "outputs_high"])
def test_undecided_flip_step_fails_the_run(tmp_path, case, line):
    log, _ = run_on_stand_in(case, tmp_path)
    assert line in log.splitlines(), log[-3000:]
    assert transients(log) == 1
    for name in FLIP_FIGURES:
        assert not printed(log, name), name


def test_flip_past_the_range_fails_the_run(tmp_path):
    log, _ = run_on_stand_in(FLIP_VREF_LOW, tmp_path)
    assert NO_FLIP.format(decision=0) in log.splitlines(), log[-3000:]
    assert transients(log) == 10
    for name in FLIP_FIGURES:
        assert not printed(log, name), name


def test_flip_bench_fails_without_the_cell_netlist(tmp_path):
    log = run_without_netlist("flip_floating.sp", tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*sa_latch\.spice", log), log[-3000:]
    for name in FLIP_FIGURES:
        assert not printed(log, name)


# ------------------------------------------------------------------------------
# Carry-over bench
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def carry(tmp_path_factory):
    return run_on_stand_in(CARRY_NOMINAL, tmp_path_factory.mktemp("carry"), shifted(SHIFT))


def test_carry_over_bench_writes_every_trip_point(carry):
    log, run = carry
    assert "Doing analysis at TEMP = 27.000000" in log
    no_error(log)
    assert transients(log) == 50
    names, trips = trip_points(run)
    assert names == list(TRIP_NAMES)
    assert all(abs(value) < 64 for value in trips.values())


def test_check_prints_every_figure_from_the_run_folder(carry):
    _, run = carry
    done = check("carry_over", SIGNOFF_DIR=str(run))
    assert done.returncode == 0, done.stderr
    for name in CARRY_FIGURES:
        assert printed(done.stdout, name), name
    assert figure(done.stdout, "carry_over_mv") >= 0
    assert figure(done.stdout, "carry_over_1ns_mv") >= 0


def test_carry_over_decisions_are_read_at_the_end_of_the_sense_phase():
    assert parameter(CARRY_BENCH, "sense_end") >= SENSE_PHASE_AFTER_SAE - 1e-15
    text = CARRY_BENCH.read_text()
    # SAE's edges are equal, so each crosses 50% edge/2 after it starts.
    assert re.search(r"(?m)^\.param first_read\s*=\s*\{fire \+ edge/2 \+ sense_end\}$", text)
    assert re.search(r"(?m)^\.param second_rise\s*=\s*\{first_fall \+ sae_low\}$", text)
    assert re.search(r"(?m)^\.param second_read\s*=\s*\{second_rise \+ edge/2 \+ sense_end\}$", text)
    assert re.search(r"(?m)^\s*tran 5p \$&second_read$", text)


def test_undecided_carry_over_step_stops_its_bisection(tmp_path):
    log, run = run_on_stand_in(CARRY_SLOW, tmp_path)
    lines = log.splitlines()
    first = "neither Q nor QB is past 90% of VDD at the end of the first sense phase"
    second = "neither Q nor QB is past 90% of VDD at the end of the sense phase"
    assert f"Error: fresh step 1 at vd = -0.0625 mV: {second}" in lines, log[-3000:]
    for name in TRIP_NAMES[1:]:
        assert f"Error: {name} step 1 at vd = -0.0625 mV: {first}" in lines, name
    assert transients(log) == 5
    assert (run / CARRY_OVER_FILE).read_text() == ""


def test_misread_first_firing_and_trip_past_the_range_fail(tmp_path):
    log, run = run_on_stand_in(CARRY_NOMINAL, tmp_path, shifted(FAR_SHIFT))
    lines = log.splitlines()
    for name in ("fresh", "plus_2ns", "plus_1ns"):
        assert f"Error: {name}: no trip point between vd = -64 and 64 mV: every step read 0" in lines, name
    for name in ("minus_2ns", "minus_1ns"):
        assert f"Error: {name} step 1 at vd = -0.0625 mV: the first firing misread previous = -50 mV" in lines, name
    assert (run / CARRY_OVER_FILE).read_text() == ""


def test_carry_over_bench_fails_without_the_cell_netlist(tmp_path):
    log = run_without_netlist("carry_over.sp", tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*sa_latch\.spice", log), log[-3000:]
    assert not (tmp_path / CARRY_OVER_FILE).exists()


# ------------------------------------------------------------------------------
# Carry-over against single reads
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """Trip points of the stand-in with FA and FB loaded, whose inputs reset slowly."""
    log, run = run_on_stand_in(CARRY_HELD, tmp_path_factory.mktemp("held"), shifted(SHIFT))
    no_error(log)
    return trip_points(run)[1]


def test_held_inputs_carry_over_less_after_the_longer_reset(held):
    figures = sense_checks.carry_over(held)
    assert figures["carry_over_1ns_mv"] > figures["carry_over_mv"] >= 1.0


def test_single_reads_agree_with_the_bisected_carry_over(held, tmp_path):
    # Two reads after a '0' on 50 mV and a 2 ns reset, at 0.6 and 1.4 of the shift
    # from the fresh trip point, lie 0.4 of the shift either side of the shifted
    # one, at least 0.4 mV against the bisection's 0.0625 mV. A shift at half,
    # twice or minus the true one puts one of them on the wrong side.
    fresh, shift = held["fresh"], sense_checks.carry_over(held)["carry_over_plus_mv"]
    assert abs(shift) >= 1.0
    text = CROSS_CHECK.read_text()
    for name, factor in (("vd_inside ", 0.6), ("vd_outside", 1.4)):
        assert text.count(f".param {name} = 0\n") == 1
        text = text.replace(f".param {name} = 0\n", f".param {name} = {fresh + factor*shift:.4f}m\n")
    deck = tmp_path / CROSS_CHECK.name
    deck.write_text(text)
    log, _ = run_on_stand_in(deck, tmp_path / "run", shifted(SHIFT))
    assert figure(log, "fresh_inside_reads_one") == (shift < 0)
    assert figure(log, "after_inside_reads_one") == (shift > 0)
    assert figure(log, "after_outside_reads_one") == (shift < 0)


# ------------------------------------------------------------------------------
# Carry-over check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CHECKS.keys())
def test_check_prints_the_larger_shift_exactly(name, capsys):
    assert sense_checks.main(["carry_over", str(CASES / name)]) == 0
    assert capsys.readouterr().out.splitlines() == CHECKS[name]


@pytest.mark.parametrize("name, reason", BAD_CHECKS.items(), ids=BAD_CHECKS.keys())
def test_check_fails_on_a_missing_or_garbled_file(name, reason):
    done = check("carry_over", CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and reason in done.stderr, done.stderr


def test_check_reads_the_working_folder_without_a_run_folder(tmp_path):
    (tmp_path / CARRY_OVER_FILE).write_text((CASES / "carry_over_inside_3mv.txt").read_text())
    done = check("carry_over", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == CHECKS["carry_over_inside_3mv.txt"]
