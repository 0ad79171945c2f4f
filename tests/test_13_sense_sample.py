# ------------------------------------------------------------------------------
# test_13_sense_sample.py    sampling bench figures on the stand-in latch
# ------------------------------------------------------------------------------

import math
import re
import shutil

import pytest

from decks import CASES, ROOT, STAND_IN, build_netlists, figure, ngspice, parameter, printed, run_on_stand_in

BENCH      = ROOT / "benches" / "sense_sample.sp"
TYPICAL    = CASES / "sense_sample_tt_1v2_27c.sp"
HELD_VREF  = CASES / "sense_sample_held_vref.sp"
RBL_AT_REF = CASES / "sense_sample_rbl_equals_vref.sp"
EARLY_END  = CASES / "sense_sample_early_end.sp"
BOTH_HIGH  = CASES / "sense_sample_outputs_high.sp"
NO_FREEZE  = CASES / "sense_sample_no_freeze.sp"

# cells the bench includes beside the latch
CELLS = ("precharge",)

TRANSIENTS    = ["one_opposite", "one_same", "zero_opposite", "zero_same"]
PER_TRANSIENT = ["sample_error_{}_mv", "sample_error_from_start_{}_mv", "held_difference_{}_mv",
                 "rbl_minus_vref_{}_mv", "rbl_minus_vref_start_{}_mv", "fb_lift_{}_mv", "vref_kick_{}_mv"]
WORST         = ["sample_error_mv", "sample_error_from_start_mv", "vref_kick_mv"]

MISREAD  = "Error: no sample_error_mv or sample_error_from_start_mv: x0 misread"
UNFROZEN = "Error: no sample errors and no vref_kick_mv: 4 of 4 transients have no freeze moment"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run(case, folder, netlist=None):
    return run_on_stand_in(case, folder, netlist, cells=CELLS)[0]


def per_transient(log, name):
    return {transient: figure(log, name.format(transient)) for transient in TRANSIENTS}


def worst(values):
    return max(values, key=abs)


def stand_in_devices(pattern):
    """The stand-in's instances named by pattern, each as its numeric parameters (um, um2)."""
    found = []
    for line in STAND_IN.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0]):
            found.append({key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)})
    return found


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run(TYPICAL, tmp_path_factory.mktemp("typical"))


@pytest.fixture(scope="module")
def held_vref(tmp_path_factory):
    return run(HELD_VREF, tmp_path_factory.mktemp("held_vref"))


# ------------------------------------------------------------------------------
# Figures at the case point
# ------------------------------------------------------------------------------

def test_every_figure_is_printed_at_the_case_point(typical):
    assert typical.count("Doing analysis at TEMP = 27.000000") == 4
    assert not re.search(r"(?m)^\s*(Error|Warning)", typical), typical[-3000:]
    for transient in TRANSIENTS:
        assert figure(typical, f"x0_decided_{transient}") == 1
        for name in PER_TRANSIENT:
            assert printed(typical, name.format(transient)), name.format(transient)
    assert figure(typical, "x0_decided") == 1
    for name in WORST:
        assert printed(typical, name), name


def test_inputs_as_sae_starts_to_rise_stand_either_side_of_vref(typical):
    # With SAE held low, the stand-in's RBL stands 0.42 V and 0.16 V below VDD
    # at SAE 50%; 25 ps earlier, as the edge starts, that is about 0.1 V either
    # side of VREF.
    start = per_transient(typical, "rbl_minus_vref_start_{}_mv")
    for transient, value in start.items():
        low, high = (-125, -95) if transient.startswith("one") else (90, 115)
        assert low < value < high, (transient, value)


def test_each_error_is_the_held_difference_less_the_input(typical):
    held = per_transient(typical, "held_difference_{}_mv")
    for input_name, error_name in [("rbl_minus_vref_{}_mv", "sample_error_{}_mv"),
                                   ("rbl_minus_vref_start_{}_mv", "sample_error_from_start_{}_mv")]:
        inputs, errors = per_transient(typical, input_name), per_transient(typical, error_name)
        for transient in TRANSIENTS:
            assert errors[transient] == pytest.approx(held[transient] - inputs[transient], abs=0.01)


@pytest.mark.parametrize("name", WORST)
def test_worst_figure_is_the_largest_of_the_four_with_its_sign(typical, name):
    values = per_transient(typical, name.replace("_mv", "_{}_mv"))
    assert figure(typical, name) == pytest.approx(worst(values.values()), abs=1e-4)


def test_vref_kick_is_upward_and_within_the_isolation_channels_charge(typical):
    # SAE's rising edge pushes channel charge of the 64 isolation fingers on
    # VREF onto its decoupling: about half of it, with 500 fF or with 5 pF.
    kick = figure(typical, "vref_kick_mv")/1000
    fingers = LATCHES*len(stand_in_devices(r"XIB\d"))
    channel = fingers*FINGER_W*ISOLATION_L*EPSILON_OX/TOXE_PFET*(VREF - pfet_threshold(VREF))
    assert 0.25 < kick*parameter(BENCH, "vref_decoupling")/channel < 1


# ------------------------------------------------------------------------------
# Figure past the limit
# ------------------------------------------------------------------------------

def probed(shift_one, shift_zero):
    """The stand-in latch with x0.fa read through an ideal source above the held node.

    The source stands shift_one mV in the transients where x0 reads a '1' and
    shift_zero mV in the others, and carries no current, so the circuit is unchanged."""
    text = STAND_IN.read_text()
    # four isolation drains and two pair gates
    assert len(re.findall(r"(?<= )FA(?= )", text)) == 6
    text = re.sub(r"(?<= )FA(?= )", "FA_HELD", text)
    shift = f"{{({shift_one}*x0_reads_one + ({shift_zero})*(1 - x0_reads_one))/1000}}"
    return text.replace(".ends", f"vprobe FA FA_HELD {shift}\n.ends")


@pytest.mark.parametrize("side, larger", [(1, "one"), (-1, "one"), (1, "zero"), (-1, "zero")],
                         ids=["above_one", "below_one", "above_zero", "below_zero"])
def test_error_just_past_10_mv_is_printed_with_its_sign(typical, tmp_path, side, larger):
    # The larger data's transients land 10.5 mV past zero and the other's 5 mV,
    # so the worst is taken from the '1' in one order and from the '0' in the other.
    errors = per_transient(typical, "sample_error_{}_mv")
    past, inside = (10.5, 5.0) if larger == "one" else (5.0, 10.5)
    shift_one  = side*past - errors["one_opposite"]
    shift_zero = side*inside - errors["zero_opposite"]
    log = run(TYPICAL, tmp_path, probed(shift_one, shift_zero))
    shifted = per_transient(log, "sample_error_{}_mv")
    for transient in TRANSIENTS:
        moved = shift_one if transient.startswith("one") else shift_zero
        assert shifted[transient] == pytest.approx(errors[transient] + moved, abs=0.5)
    assert figure(log, "x0_decided") == 1
    value = figure(log, "sample_error_mv")
    assert value == pytest.approx(worst(shifted.values()), abs=1e-4)
    assert 10 < side*value < 11
    assert value == pytest.approx(max((shifted[larger + "_opposite"], shifted[larger + "_same"]), key=abs), abs=1e-4)


# ------------------------------------------------------------------------------
# No decision
# ------------------------------------------------------------------------------

def test_rbl_at_vref_prints_no_sample_error(tmp_path):
    log = run(RBL_AT_REF, tmp_path)
    start = per_transient(log, "rbl_minus_vref_start_{}_mv")
    assert all(abs(value) < 5 for value in start.values()), start
    # The four transients are alike, so x0 reads one value in all of them and
    # misreads at least the two of the other data.
    decided = per_transient(log, "x0_decided_{}")
    assert sum(decided.values()) <= 2, decided
    assert decided["one_opposite"] == decided["one_same"] and decided["zero_opposite"] == decided["zero_same"]
    assert figure(log, "x0_decided") == 0
    assert MISREAD in log
    assert not printed(log, "sample_error_mv")
    assert not printed(log, "sample_error_from_start_mv")


def test_run_ending_before_the_decision_prints_no_sample_error(tmp_path):
    log = run(EARLY_END, tmp_path)
    for transient in TRANSIENTS:
        assert figure(log, f"x0_decided_{transient}") == 0
        assert f"Error: {transient}: x0 did not read its data by the end of the sense phase" in log
    assert f"{MISREAD} 4 of 4 transients" in log
    assert not printed(log, "sample_error_mv")
    assert printed(log, "vref_kick_mv")


def test_both_outputs_high_count_as_no_reading(tmp_path):
    log = run(BOTH_HIGH, tmp_path)
    for transient in TRANSIENTS:
        assert figure(log, f"x0_decided_{transient}") == 0
    assert f"{MISREAD} 4 of 4 transients" in log
    assert not printed(log, "sample_error_mv")


def test_run_ending_before_the_freeze_prints_no_figure(tmp_path):
    log = run(NO_FREEZE, tmp_path)
    for transient in TRANSIENTS:
        assert f"Error: {transient}: no freeze moment after SAE at 50%" in log
        assert not printed(log, f"sample_error_{transient}_mv")
    assert UNFROZEN in log
    for name in WORST:
        assert not printed(log, name)


@pytest.mark.parametrize("missing", ["sa_latch", "precharge"])
def test_missing_cell_netlist_fails(tmp_path, missing):
    build_netlists(*CELLS)
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    netlists = tmp_path / "build" / "netlist"
    netlists.mkdir(parents=True)
    if missing != "sa_latch":
        (netlists / "sa_latch.spice").write_text(STAND_IN.read_text())
    for cell in CELLS:
        if cell != missing:
            shutil.copy(ROOT / "build" / "netlist" / f"{cell}.spice", netlists)
    log = ngspice(tmp_path / "benches" / "sense_sample.sp", tmp_path)
    assert re.search(rf"(?m)^Error: Could not find include file \S*{missing}\.spice", log), log[-3000:]
    for name in WORST:
        assert not printed(log, name)


# ------------------------------------------------------------------------------
# Hand count
# ------------------------------------------------------------------------------

# kit, tt: plowvt_model.28 (L 0.35 to 0.5, W 1 to 3) and nlowvt_model.29 (L 0.5
# to 1, W 1 to 3) in sky130A/libs.tech/combined/continuous/models_fet.spice,
# the bins that ngspice's showmod names for XIA1 and XA1; tt sets delvto and
# the oxide ratio to their nominal 0 and 1 in parameters_fet_tt.spice
EPSILON_OX   = 3.9*8.854e-12                   # epsrox of both models, F/m
TOXE_PFET    = 4.23e-9                         # toxe, plowvt_model.28, m
VTH0_PFET    = -0.545833552299904              # vth0, plowvt_model.28, V
LVTH0_PFET   = 4.787631223368058e-8            # lvth0, V m (binunit 2)
WVTH0_PFET   = 2.27209580137852e-7             # wvth0, V m
PVTH0_PFET   = -6.876015069004617e-14          # pvth0, V m2
LINT_PFET    = 2.8e-9                          # lint, m
WINT_PFET    = 7.476e-9                        # wint, m
K1_PFET      = 0.64774                         # k1, V^0.5
K2_PFET      = -0.092880852834961              # k2
NDEP_PFET    = 1.7e17                          # ndep, cm-3
U0_PFET      = 3.487838784315712e-3            # u0, m2/Vs
UA_PFET      = -2.321180996399998e-9           # ua, m/V
UB_PFET      = 2.016844243702399e-18           # ub, (m/V)2
UC_PFET      = 1.17494276833792e-10            # uc, m/V2
RDSW_PFET    = 484.7                           # rdsw, ohm um
CGDO_PFET    = 2e-11                           # cgdo, F/m
PSD_CJ       = 0.0007408/7.3802e-4             # sw_func_psd_nw_cj at tt, models_global.spice
CJ_PFET      = 7.682e-4*PSD_CJ                 # cjs, F/m2
CJSW_PFET    = 9.160236799999998e-11*PSD_CJ    # cjsws, F/m
CJSWG_PFET   = 2.39155046e-10*PSD_CJ           # cjswgs, F/m, the gate edge inside pd
CGO_NFET     = 2.392894381e-10 + 2.310725e-11  # cgso plus cgsl, nlowvt_model.29, F/m

# latch, tests/cases/offset_sa_latch.spice
ISOLATION    = stand_in_devices(r"XIA\d")      # RBL to FA, drains on FA
PAIR         = stand_in_devices(r"XA\d")       # gates on FA, off while SAE is low
FINGER_W     = 1e-6                            # the bins' W, m
ISOLATION_L  = 0.35e-6
PAIR_W       = 1.5e-6
PAIR_L       = 0.5e-6

# bench, benches/sense_sample.sp and the case deck
LATCHES      = 16
VDD          = parameter(HELD_VREF, "vdd")
VREF         = VDD - parameter(BENCH, "vref_offset")
RBL_AT_SAE   = VDD - 0.12                      # the '0' develop target
ZERO_RATE    = parameter(BENCH, "zero_rate")*1e9
COLUMN_CAP   = parameter(BENCH, "column_capacitance")

# silicon
THERMAL_V    = 0.02585                         # kT/q at 27 C
SILICON_NI   = 1.45e10                         # cm-3


def pfet_threshold(source):
    """|VT| of one isolation finger with its source at source volts and its body at VDD."""
    length, width = ISOLATION_L - 2*LINT_PFET, FINGER_W - 2*WINT_PFET
    binned = VTH0_PFET + LVTH0_PFET/length + WVTH0_PFET/width + PVTH0_PFET/(length*width)
    surface = 0.4 + THERMAL_V*math.log(NDEP_PFET/SILICON_NI)
    reverse = VDD - source
    return -binned + K1_PFET*(math.sqrt(surface + reverse) - math.sqrt(surface)) + K2_PFET*reverse


def held_capacitance():
    """FA's capacitance while SAE is low: the pair's overlap, the isolation drains and their overlap, in F."""
    pair = sum(2*device["W"]*1e-6*CGO_NFET for device in PAIR)
    drains = sum(device["ad"]*1e-12*CJ_PFET + (device["pd"] - device["W"])*1e-6*CJSW_PFET
                 + device["W"]*1e-6*CJSWG_PFET for device in ISOLATION)
    overlap = sum(device["W"] for device in ISOLATION)*1e-6*CGDO_PFET
    return pair + drains + overlap


def hand_count_mv():
    """(FA - FB) at the freeze less (RBL - VREF) as SAE starts to rise, with VREF held, in mV."""
    pfet_cox = EPSILON_OX/TOXE_PFET
    width = sum(device["W"] for device in ISOLATION)*1e-6
    held = held_capacitance()

    # half the channel charge and the overlap, onto each held node
    def injected(source):
        overdrive = source - pfet_threshold(source)
        return width*ISOLATION_L*pfet_cox*overdrive/2 + width*CGDO_PFET*VDD

    injection = (injected(RBL_AT_SAE) - injected(VREF))/held

    # FA behind RBL, whose fall is shared with the held node through the isolation devices
    overdrive = RBL_AT_SAE - pfet_threshold(RBL_AT_SAE)
    field = (overdrive + 2*pfet_threshold(RBL_AT_SAE))/TOXE_PFET
    reverse = VDD - RBL_AT_SAE
    mobility = U0_PFET/(1 + (UA_PFET - UC_PFET*reverse)*field + UB_PFET*field**2)
    resistance = 1/(mobility*pfet_cox*width/ISOLATION_L*overdrive) + RDSW_PFET/(width*1e6)
    slope = ZERO_RATE*COLUMN_CAP/(COLUMN_CAP + held)
    lag = slope*resistance*held

    return 1000*(injection + lag)


def test_hand_count_reads_the_binned_sizes():
    assert [(device["W"], device["L"]) for device in ISOLATION] == [(FINGER_W*1e6, ISOLATION_L*1e6)]*4
    assert [(device["W"], device["L"]) for device in PAIR] == [(PAIR_W*1e6, PAIR_L*1e6)]*2


def test_hand_count_is_about_231_mv():
    assert hand_count_mv() == pytest.approx(231, abs=10)


@pytest.mark.xfail(strict=True, reason="misses:sample_error_hand_count in signoff/pending")
def test_hand_count_agrees_with_the_bench_within_a_factor_of_2(held_vref):
    # Read from the start of SAE's edge, as the hand count is: by SAE 50% the
    # edge has lifted RBL by about 0.11 V, which the hand count leaves out.
    bench = figure(held_vref, "sample_error_from_start_zero_opposite_mv")
    assert 0.5 < bench/hand_count_mv() < 2
