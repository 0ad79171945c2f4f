# ------------------------------------------------------------------------------
# test_09_offset.py    offset bench, DC estimate and their comparison
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys

import pytest

import decks
import stand_in
from decks import (CASES, ROOT, SENSE_PHASE_AFTER_SAE, STAND_IN, figure, parameter, printed, run_on_stand_in,
                   run_without_netlist)
from radiant_cells import estimates
from radiant_cells.estimates import AGREEMENT, EstimateError

BENCH        = ROOT / "benches" / "offset.sp"
SAMPLE       = CASES / "offset_tt_1v32_85c_seed28.sp"
NOMINAL      = CASES / "offset_tt_1v2_27c.sp"
SLOW         = CASES / "offset_slow_decision.sp"
TAIL_HELD    = CASES / "offset_tail_held_below_50mv.sp"
OUTPUTS_HIGH = CASES / "offset_outputs_high.sp"

# error lines of a step that did not decide
NEITHER = "Error: step {step} at vd = {vd} mV: neither Q nor QB is past 90% of VDD at the end of the sense phase"
BOTH    = "Error: step {step} at vd = {vd} mV: Q and QB are both past 90% of VDD at the end of the sense phase"

# sweep case, the reason it must fail
BAD_SWEEPS = {
    "offset_sweep_garbled.txt":        "line 5 is not 4 numbers",
    "offset_sweep_no_header.txt":      "no column vd, da_current, db_current",
    "offset_sweep_short.txt":          "2 points, fewer than 3",
    "offset_sweep_no_crossing.txt":    "do not cross between vd = -2 and 2 mV",
    "offset_sweep_two_crossings.txt":  "cross 2 times",
    "offset_sweep_swapped.txt":        "inputs or drains are swapped",
}

POINT = "tt_temp_85_vdd_1.32"

# sample run logs as signoff leaves them
RUN_LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
offset_mv = {offset}
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
"""
POST_LOG = "offset_dc_mv = {estimate}\n"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def shifted(shift):
    """The stand-in latch with the RBL fingers' gates at FA + shift, in volts."""
    text = STAND_IN.read_text()
    assert text.count(" FA   TAIL ") == 2
    text = text.replace(" FA   TAIL ", " FA_SEEN TAIL ")
    return text.replace("* tail\n", f"vshift FA_SEEN FA {shift}\n\n* tail\n")


def samples(folder, values, point=POINT):
    """One run folder for each (number, offset, estimate); None leaves a figure out."""
    folder.mkdir(exist_ok=True)
    for number, offset, estimate in values:
        run = folder / f"{point}_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(RUN_LOG.format(offset=offset) if offset is not None else RUN_LOG.split("\n")[0])
        if estimate is not None:
            (run / "post.log").write_text(POST_LOG.format(estimate=estimate))
    return folder


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "radiant_cells.estimates", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Stand-in latch
# ------------------------------------------------------------------------------

# one device as xschem netlists it
SCHEMATIC = """** sch_path: xschem/sa_latch.sch
.subckt sa_latch RBL VREF SAE Q QB VDD VSS
*.PININFO RBL:I VREF:I SAE:I Q:O QB:O VDD:B VSS:B
XT TAIL SAED VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""


def test_stand_in_names_its_generator():
    lines = STAND_IN.read_text().splitlines()
    assert lines[:3] == stand_in.BANNER[:3]
    assert lines[3] == f"* Generated from the xschem schematic's netlist by {stand_in.COMMAND}"


def test_stand_in_is_the_generator_output_of_the_present_schematic():
    decks.build_netlists("sa_latch")
    schematic = ROOT / "build" / "netlist" / "sa_latch.spice"
    assert STAND_IN.read_text() == stand_in.stand_in(schematic.read_text())


def test_generator_evaluates_the_areas_and_keeps_the_sizes():
    lines = stand_in.stand_in(SCHEMATIC).splitlines()
    assert lines[4:] == ["", ".subckt sa_latch RBL VREF SAE Q QB VDD VSS", "", "* tail",
                         "XT TAIL SAED VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 "
                         "pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476", "", ".ends"]


@pytest.mark.parametrize("old, new, reason", [("XT ", "XZ ", "no group for XZ"),
                                              (" m=1", " m=2", "XT: m=2 is not carried"),
                                              (".ends", "", "no .subckt sa_latch")],
                         ids=["unknown_device", "multiplier", "no_ends"])
def test_generator_refuses_what_it_cannot_carry(old, new, reason):
    with pytest.raises(stand_in.StandInError, match=re.escape(reason)):
        stand_in.stand_in(SCHEMATIC.replace(old, new))


def test_stand_in_holds_the_inner_nets_benches_reach():
    devices = [line.split() for line in STAND_IN.read_text().splitlines() if line.startswith("X")]
    nets = {net for words in devices for net in words[1:5]}
    assert {"DA", "DB", "OUTA", "OUTB", "TAIL", "FA", "FB"} <= nets


# ------------------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------------------

def test_crossing_is_interpolated_between_points():
    # da - db = 1e-3 (vd - 0.5 mV), between the points at 0 and 1 mV
    assert estimates.dc_offset_mv(CASES / "offset_sweep_linear.txt") == pytest.approx(0.5, abs=1e-9)


def test_bench_sweep_gives_the_crossing_of_its_currents():
    vd, da, db = estimates.read_sweep(CASES / "offset_sweep_seed28.txt")
    assert len(vd) == 257
    assert (vd[0], vd[-1]) == (pytest.approx(-0.128), pytest.approx(0.128))
    crossing = estimates.dc_offset_mv(CASES / "offset_sweep_seed28.txt")
    assert crossing == pytest.approx(14.175, abs=1e-3)
    i = next(i for i, value in enumerate(vd) if 1000*value > crossing)
    assert da[i - 1] < db[i - 1] and da[i] > db[i]


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(EstimateError, match="cannot be read"):
        estimates.dc_offset_mv(tmp_path / "offset_sweep.txt")


@pytest.mark.parametrize("name, reason", BAD_SWEEPS.items(), ids=BAD_SWEEPS.keys())
def test_bad_sweep_fails(name, reason):
    with pytest.raises(EstimateError, match=re.escape(reason)):
        estimates.dc_offset_mv(CASES / name)


def test_sweep_command_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "offset_sweep_linear.txt", tmp_path / estimates.SWEEP_FILE)
    done = subprocess.run([sys.executable, "-m", "radiant_cells.estimates", "sweep"], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "offset_dc_mv = 0.500\n"


@pytest.mark.parametrize("name", ["offset_sweep_garbled.txt", "offset_sweep_no_crossing.txt", "absent.txt"])
def test_sweep_command_fails_without_a_crossing(name):
    done = command("sweep", CASES / name)
    assert done.returncode != 0
    assert "offset_dc_mv" not in done.stdout


def test_sweep_command_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert estimates.main(["sweep"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def line_of(slope, count=40):
    """Samples whose offsets lie on offset_mv = slope * offset_dc_mv, about a spread of estimates."""
    return [(n, round(slope*(n - 20.5), 6), n - 20.5) for n in range(1, count + 1)]


@pytest.mark.parametrize("bound, step, passes", [("low", 0.01, True), ("low", -0.01, False),
                                                 ("high", -0.01, True), ("high", 0.01, False)],
                         ids=["just_above_low", "just_below_low", "just_below_high", "just_above_high"])
def test_band_just_inside_passes_and_just_past_fails(tmp_path, bound, step, passes):
    slope = getattr(AGREEMENT, bound) + step
    assert estimates.compare(estimates.read_samples([samples(tmp_path, line_of(slope))]))[0] is passes


def test_band_holds_one():
    assert AGREEMENT.low < 1 < AGREEMENT.high
    assert AGREEMENT.high < 2 and AGREEMENT.low > 0.5


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0], ids=["doubled", "halved", "swapped"])
def test_wrong_estimate_fails(tmp_path, scale):
    # The offsets scatter about the estimates with a slope of 1.1, as in the
    # extracted latch; the estimates are then scaled.
    values = [(n, round(1.1*(n - 20.5) + (1.5 if n % 3 else -3.0), 6), scale*(n - 20.5)) for n in range(1, 41)]
    assert estimates.compare(estimates.read_samples([samples(tmp_path / "right", line_of(1.1))]))[0]
    passed, line = estimates.compare(estimates.read_samples([samples(tmp_path / "wrong", values)]))
    assert not passed
    assert line.endswith("FAIL")


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_slope_does_not_depend_on_the_order_of_samples(tmp_path, order):
    values = [(n, 0.9*(n - 5) + (0.5 if n % 2 else -0.5), n - 5) for n in range(1, 12)]
    if order == "falling":
        values = [(12 - n, offset, estimate) for n, offset, estimate in values]
    fitted, correlation = estimates.slope(estimates.read_samples([samples(tmp_path, values)]))
    assert fitted == pytest.approx(0.9, abs=0.01) and correlation > 0.95


def test_too_few_samples_fail(tmp_path):
    folder = samples(tmp_path, line_of(1.0, count=AGREEMENT.least_samples - 1))
    with pytest.raises(EstimateError, match="fewer than"):
        estimates.compare(estimates.read_samples([folder]))


def test_equal_estimates_fail(tmp_path):
    folder = samples(tmp_path, [(n, float(n), 4.0) for n in range(1, 41)])
    with pytest.raises(EstimateError, match="estimates of all 40 samples are equal"):
        estimates.compare(estimates.read_samples([folder]))


def test_compare_command_passes_with_one_line(tmp_path):
    samples(tmp_path, line_of(1.05))
    done = command("compare", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("\n") == 1
    assert f"at {POINT}: 40 samples, slope of offset_mv on offset_dc_mv 1.050" in done.stdout
    assert done.stdout.endswith("PASS\n")


def test_compare_command_takes_sample_folders(tmp_path):
    samples(tmp_path, line_of(0.5))
    done = command("compare", *sorted(tmp_path.glob(f"{POINT}_sample_*")))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "slope of offset_mv on offset_dc_mv 0.500" in done.stdout and done.stdout.endswith("FAIL\n")


@pytest.mark.parametrize("case", ["no_folders", "no_estimate", "no_bisection", "two_bisections",
                                  "not_a_number", "two_points", "not_a_folder"])
def test_compare_command_fails_on_missing_or_garbled_input(tmp_path, case):
    folder = tmp_path / "runs"
    folder.mkdir()
    if case == "no_estimate":
        samples(folder, [(1, 3.5, 3.0), (2, 4.5, None)])
    elif case == "no_bisection":
        samples(folder, [(1, 3.5, 3.0), (2, None, 4.0)])
    elif case == "two_bisections":
        samples(folder, [(1, 3.5, 3.0)])
        log = folder / f"{POINT}_sample_1" / "run.log"
        log.write_text(log.read_text() + "offset_mv = 2.5\n")
    elif case == "not_a_number":
        samples(folder, [(1, "nan", 3.0)])
    elif case == "two_points":
        samples(folder, [(1, 3.5, 3.0)])
        samples(folder, [(2, 3.5, 3.0)], point="tt_temp_-40_vdd_1.08")
    elif case == "not_a_folder":
        folder = tmp_path / "absent"
    done = command("compare", folder)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout == "" and done.stderr.endswith("FAIL\n")


def test_compare_command_fails_without_arguments():
    assert command("compare").returncode == 2


# ------------------------------------------------------------------------------
# Bench on the stand-in latch
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    return run_on_stand_in(SAMPLE, tmp_path_factory.mktemp("sample"))


def test_bench_ran_every_step_at_the_sample_point(sample):
    log, run = sample
    assert not re.search(r"(?m)^\s*Error", log), log[-3000:]
    # eight transients and the DC sweep
    assert log.count("Doing analysis at TEMP = 85.000000") == 9
    assert (run / estimates.SWEEP_FILE).is_file()


def test_vref_sits_250_mv_below_vdd(sample):
    log, _ = sample
    levels = re.findall(r"(?m)^vref\s+(\S+)$", log)
    assert levels and all(float(level) == pytest.approx(1.32 - 0.25) for level in levels)


@pytest.mark.xfail(strict=True, reason="misses:offset_estimate_sample_28 in signoff/pending")
def test_bisection_and_estimate_agree_on_a_mismatch_sample(sample):
    # Sample 28 gave the largest offset of 40 at this point in the sign-off of the
    # latch before its inputs were isolated, and the pair alone accounted for most
    # of it. On this stand-in it gives -9.5 mV.
    log, run = sample
    offset = figure(log, "offset_mv")
    estimate = estimates.dc_offset_mv(run / estimates.SWEEP_FILE)
    assert offset == pytest.approx(-9.5)
    assert estimate*offset > 0
    assert 0.7*abs(offset) < abs(estimate) < abs(offset)


@pytest.fixture(scope="module", params=[(-0.02, 20.0), (0.02, -20.0)], ids=["rbl_seen_low", "rbl_seen_high"])
def shifted_run(request, tmp_path_factory):
    """The nominal case on the stand-in with a known shift, and the offset the shift should give."""
    shift, expected = request.param
    log, run = run_on_stand_in(NOMINAL, tmp_path_factory.mktemp("shifted"), shifted(shift))
    return log, run, expected


@pytest.mark.xfail(strict=True, reason="misses:offset_known_gate_shift in signoff/pending")
def test_bisection_and_estimate_follow_a_known_input_shift(shifted_run):
    # Without mismatch the trip point lies within 1 mV of the shift, and the pair is exactly symmetric.
    log, run, expected = shifted_run
    assert not re.search(r"(?m)^\s*Error", log), log[-3000:]
    assert abs(figure(log, "offset_mv") - expected) <= 1.0
    assert estimates.dc_offset_mv(run / estimates.SWEEP_FILE) == pytest.approx(expected, abs=0.05)


def test_estimate_follows_a_known_input_shift_through_the_held_gates(shifted_run):
    # The sweep forces FA and FB, so the shift between FA and the pair's gates is all it sees.
    log, run, expected = shifted_run
    assert printed(log, "offset_mv")
    assert estimates.dc_offset_mv(run / estimates.SWEEP_FILE) == pytest.approx(expected, abs=0.05)


@pytest.fixture(scope="module")
def slow_cold(tmp_path_factory):
    """The bench with the ss models on the nominal stand-in latch at -40 C and 1.08 V."""
    folder = tmp_path_factory.mktemp("slow_cold")
    (folder / "build" / "netlist").mkdir(parents=True)
    (folder / "build" / "netlist" / "sa_latch.spice").write_text(STAND_IN.read_text())
    run = folder / "run"
    run.mkdir()
    text = BENCH.read_text()
    assert text.count('sky130.lib.spice" tt') == 1
    (run / "offset_ss.sp").write_text(text.replace('sky130.lib.spice" tt', 'sky130.lib.spice" ss'))
    shutil.copy(CASES / "offset_ss_1v08_m40c.sp", run)
    (run / ".spiceinit").write_text(decks.SPICEINIT)
    return decks.ngspice(run / "offset_ss_1v08_m40c.sp", run)


def test_slow_cold_case_runs_at_its_point(slow_cold):
    assert "Doing analysis at TEMP = -40.000000" in slow_cold
    assert not re.search(r"(?mi)could not find|unknown subckt|no such file", slow_cold), slow_cold[-3000:]


@pytest.mark.xfail(strict=True, reason="misses:offset_undecided_ss_cold in signoff/pending")
def test_bisection_decides_every_step_at_ss_cold(slow_cold):
    # At ss, -40 C, 1.08 V the nominal latch leaves its first step, 0 mV, undecided
    # 4.1 ns after SAE, and every one of the rows' 40 samples stopped at a step
    # between 0 and 6 mV on the extracted latch.
    assert not re.search(r"(?m)^\s*Error", slow_cold), slow_cold[-3000:]
    assert printed(slow_cold, "offset_mv")


# ------------------------------------------------------------------------------
# Undecided steps
# ------------------------------------------------------------------------------

def test_decision_is_read_at_the_end_of_the_sense_phase():
    assert parameter(BENCH, "sense_end") >= SENSE_PHASE_AFTER_SAE - 1e-15
    text = BENCH.read_text()
    # SAE's linear edge crosses 50% at fire + edge/2, and each step's transient ends at read_at.
    assert re.search(r"(?m)^\.csparam read_at\s*=\s*\{fire \+ edge/2 \+ sense_end\}$", text)
    assert re.search(r"(?m)^\s*tran 5p \$&read_at$", text)


@pytest.mark.parametrize("case, line, transients", [(SLOW, NEITHER.format(step=1, vd=0), 1),
                                                    (TAIL_HELD, NEITHER.format(step=2, vd=-64), 2),
                                                    (OUTPUTS_HIGH, BOTH.format(step=1, vd=0), 1)],
                         ids=["slow_decision", "tail_held_at_minus_64_mv", "outputs_high"])
def test_undecided_step_fails_the_run(tmp_path, case, line, transients):
    log, run = run_on_stand_in(case, tmp_path)
    assert line in log.splitlines(), log[-3000:]
    assert log.count("Doing analysis at TEMP") == transients
    assert not printed(log, "offset_mv")
    assert not (run / estimates.SWEEP_FILE).exists()


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_cell_netlist_fails(tmp_path):
    log = run_without_netlist("offset.sp", tmp_path)
    assert re.search(r"(?m)^Error: Could not find include file \S*sa_latch\.spice", log), log[-3000:]
    assert not printed(log, "offset_mv")
    assert not (tmp_path / estimates.SWEEP_FILE).exists()
