# ------------------------------------------------------------------------------
# test_20_latch_forms.py    latch forms study: run logs, offset statistics, input load
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

import decks
from decks import CASES, STAND_IN

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "latch_forms.py"
SPEC = importlib.util.spec_from_file_location("latch_forms", SCRIPT)
latch_forms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latch_forms)

FormError = latch_forms.FormError
Offsets   = latch_forms.Offsets
Point     = latch_forms.Point

SENSE           = CASES / "latch_forms_sense.txt"
SENSE_GARBLED   = CASES / "latch_forms_sense_garbled.txt"
SENSE_NO_SAE    = CASES / "latch_forms_sense_no_sae.txt"
SENSE_UNDECIDED = CASES / "latch_forms_sense_undecided.txt"
OFFSET          = CASES / "latch_forms_offset.txt"
OFFSET_STEP     = CASES / "latch_forms_offset_undecided.txt"
OFFSET_CRASHED  = CASES / "latch_forms_offset_crashed.txt"
VALUES          = CASES / "latch_forms_values.csv"
VALUES_GARBLED  = CASES / "latch_forms_values_garbled.csv"

COLD = Point("tt", -40, 1.08)
HOT  = Point("tt", 85, 1.32)

# five offsets of mean -3 mV and sample sigma 2 mV (deviations -2, -2, 0, 2, 2)
FIVE = (-5.0, -5.0, -3.0, -1.0, -1.0)

# model cards of the kit's core devices, and the permittivity of vacuum (F/m)
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
VACUUM = 8.854e-12


def one_line(error):
    text = str(error.value)
    assert text and "\n" not in text
    return text


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_sense_log_gives_the_three_energies():
    assert latch_forms.energy(SENSE) == {"firing_energy_fj": 163.1737, "sae_energy_fj": 52.073366400,
                                         "sense_energy_fj": 215.2470664}


def test_sense_log_gives_the_5mv_decision():
    assert latch_forms.decision(SENSE) == pytest.approx(1.113703)


@pytest.mark.parametrize("read", [latch_forms.energy, latch_forms.decision, latch_forms.offset,
                                  latch_forms.input_load])
def test_missing_log_fails(tmp_path, read):
    with pytest.raises(FormError) as error:
        read(tmp_path / "run.log")
    assert "no " in one_line(error)


def test_garbled_number_fails():
    with pytest.raises(FormError) as error:
        latch_forms.energy(SENSE_GARBLED)
    assert re.search(r"sense_energy_fj is '2\.15x\+02', not a number", one_line(error))


def test_missing_figure_fails():
    with pytest.raises(FormError) as error:
        latch_forms.energy(SENSE_NO_SAE)
    assert one_line(error).endswith("no sae_energy_fj")


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SENSE.read_text() + "sense_energy_fj = 1.0\n")
    with pytest.raises(FormError) as error:
        latch_forms.energy(log)
    assert "printed twice" in one_line(error)


def test_decision_with_an_error_and_no_value_is_undecided():
    assert latch_forms.decision(SENSE_UNDECIDED) is None


def test_decision_without_value_or_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in SENSE.read_text().splitlines() if "5mv" not in line))
    with pytest.raises(FormError) as error:
        latch_forms.decision(log)
    assert "no sense_delay_5mv_ns and no error" in one_line(error)


def test_offset_log_gives_the_bisection():
    assert latch_forms.offset(OFFSET) == 2.5


def test_undecided_step_gives_no_offset():
    assert latch_forms.offset(OFFSET_STEP) is None


def test_offset_log_without_value_or_undecided_step_fails():
    with pytest.raises(FormError) as error:
        latch_forms.offset(OFFSET_CRASHED)
    assert "no offset_mv and no undecided step" in one_line(error)


def test_offset_after_an_undecided_step_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(OFFSET_STEP.read_text() + "offset_mv = 2.5\n")
    with pytest.raises(FormError) as error:
        latch_forms.offset(log)
    assert "after an undecided step" in one_line(error)


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def test_values_are_read_with_their_rows():
    values = latch_forms.read_values(VALUES)
    assert [value.row for value in values] == ["sense_offset_3sigma"] * 2 + ["sense_offset_every_sample"] * 5
    assert values[0].value == -9.0 and values[1].value == 3.0
    assert values[0].where == "tt temp=-40.0 vdd=1.08, 3sigma of 5 samples"


def test_missing_values_fail(tmp_path):
    with pytest.raises(FormError) as error:
        latch_forms.read_values(tmp_path / "values.csv")
    assert one_line(error).startswith("no ")


def test_garbled_value_fails():
    with pytest.raises(FormError) as error:
        latch_forms.read_values(VALUES_GARBLED)
    assert "line 3: sense_offset_3sigma is '3.0.1', not a number" in one_line(error)


def test_values_without_their_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(VALUES.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(FormError) as error:
        latch_forms.read_values(path)
    assert "header" in one_line(error)


def test_locked_row_agrees_with_the_run_logs():
    latch_forms.check_three_sigma(latch_forms.read_values(VALUES), [Offsets(COLD, FIVE)], VALUES)


def test_locked_row_off_the_run_logs_fails():
    shifted = Offsets(COLD, FIVE[:-1] + (0.0,))
    with pytest.raises(FormError) as error:
        latch_forms.check_three_sigma(latch_forms.read_values(VALUES), [shifted], VALUES)
    assert "the run logs give" in one_line(error)


def test_locked_row_is_not_compared_after_an_undecided_sample():
    spreads = [Offsets(COLD, FIVE), Offsets(HOT, FIVE[:-1] + (None,))]
    latch_forms.check_three_sigma(latch_forms.read_values(VALUES), spreads, VALUES)


def test_locked_row_missing_at_a_decided_point_fails():
    with pytest.raises(FormError) as error:
        latch_forms.check_three_sigma(latch_forms.read_values(VALUES), [Offsets(HOT, FIVE)], VALUES)
    assert "no sense_offset_3sigma at tt temp=85.0 vdd=1.32" in one_line(error)


# ------------------------------------------------------------------------------
# Offset statistics
# ------------------------------------------------------------------------------

def test_three_sigma_figure_by_hand():
    # mean -3, sample sigma sqrt(16/4) = 2, so mean - 3 sigma = -9 and mean + 3 sigma = 3
    spread = Offsets(COLD, FIVE)
    assert spread.mean == pytest.approx(-3.0)
    assert spread.sigma == pytest.approx(2.0)
    assert spread.figure == pytest.approx(9.0)


def test_three_sigma_figure_takes_the_larger_side():
    assert Offsets(COLD, tuple(-value for value in FIVE)).figure == pytest.approx(9.0)


@pytest.mark.parametrize("samples, worst", [
    ((-7.5, 1.0, 6.5),  -7.5),
    ((6.5, 1.0, -7.5),  -7.5),
    ((7.5, 1.0, -6.5),   7.5),
    ((-6.5, 1.0, 7.5),   7.5),
    ((None, -7.5, 6.5), -7.5),
])
def test_worst_sample_has_the_larger_magnitude_and_its_sign(samples, worst):
    assert Offsets(COLD, samples).worst == worst


def test_worst_sample_over_points_keeps_its_point():
    spreads = [Offsets(COLD, (-7.5, 2.0)), Offsets(HOT, (3.0, 8.5))]
    assert latch_forms.worst_sample(spreads) == (8.5, HOT)
    spreads = [Offsets(COLD, (-9.5, 2.0)), Offsets(HOT, (3.0, 8.5))]
    assert latch_forms.worst_sample(spreads) == (-9.5, COLD)


def test_undecided_sample_is_counted_and_never_a_number():
    spread = Offsets(COLD, (1.0, None, 3.0, None))
    assert spread.undecided == 2
    assert spread.decided == [1.0, 3.0]
    assert spread.mean == pytest.approx(2.0)
    assert spread.worst == 3.0


def test_point_of_undecided_samples_only_has_no_figure():
    spreads = [Offsets(COLD, FIVE), Offsets(HOT, (None, None))]
    spread = spreads[1]
    assert spread.mean is None and spread.figure is None and spread.worst is None
    assert latch_forms.worst_figure(spreads) == (None, HOT)


def test_worst_figure_is_the_largest_point():
    spreads = [Offsets(COLD, FIVE), Offsets(HOT, tuple(2 * value for value in FIVE))]
    figure, point = latch_forms.worst_figure(spreads)
    assert figure == pytest.approx(18.0) and point == HOT


def test_undecided_decision_stays_a_word_in_the_table():
    form = latch_forms.FORMS[0]
    result = latch_forms.Result(form, {"pair_w": 1.0, "pair_l": 0.5, "fingers": 8},
                                {"width_um": 7.74, "height_um": 37.14, "area_um2": 287.46},
                                {"firing_energy_fj": 163.2, "sae_energy_fj": 52.1, "sense_energy_fj": 215.3},
                                None, (Offsets(COLD, FIVE), Offsets(HOT, (2.0, None, 4.0))), 33.2)
    row = latch_forms.table_row(result)
    assert row[9] == "undecided"
    assert row[2] == "9.00 at -40 C, 1.08 V"
    assert row[4] == "1"
    text = latch_forms.figures_csv([result])
    assert ",undecided," in text
    assert text.startswith("# generated by `make latch-forms` (studies/latch_forms.py)")
    assert latch_forms.table([result]).startswith(".. Generated by `make latch-forms` (studies/latch_forms.py)")


def test_forms_are_chosen_by_name_in_the_study_order():
    assert [form.name for form in latch_forms.chosen("lean,earlier")] == ["earlier", "lean"]
    with pytest.raises(FormError) as error:
        latch_forms.chosen("earlier,leaner")
    assert "no form 'leaner'" in one_line(error)


def test_drawn_sizes_must_be_the_forms(tmp_path):
    form = latch_forms.FORMS[1]
    json_path = tmp_path / latch_forms.GDS.with_suffix(".json")
    json_path.parent.mkdir(parents=True)
    outline = {"width_um": 7.74, "height_um": 37.14, "area_um2": 287.46}
    json_path.write_text(latch_forms.json.dumps({**outline, "sizes": form.sizes}))
    assert latch_forms.described(tmp_path, form) == (form.sizes, outline)
    json_path.write_text(latch_forms.json.dumps({**outline, "sizes": {**form.sizes, "fingers": 4}}))
    with pytest.raises(FormError) as error:
        latch_forms.described(tmp_path, form)
    assert "fingers is drawn as 4, the form gives 8" in one_line(error)


# ------------------------------------------------------------------------------
# RBL input capacitance
# ------------------------------------------------------------------------------

def oxide_capacitance(model):
    """Cox (fF/um2) of a model from its toxe and epsrox, which every bin must share."""
    assert MODELS.is_file(), f"{MODELS} is missing; is PDK_ROOT set?"
    text = MODELS.read_text()
    found = set()
    for block in re.split(r"\n(?=\.model )", text):
        if re.match(rf"\.model {model}\.\d+ ", block):
            found.add((float(re.search(r"epsrox\s*=\s*([0-9.eE+-]+)", block).group(1)),
                       float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", block).group(1))))
    assert len(found) == 1, f"{model}: {sorted(found)}"
    [(epsrox, toxe)] = found
    return epsrox * VACUUM / toxe * 1e3


def test_kit_oxide_capacitance():
    # toxe 4.148 nm and 4.23 nm at epsrox 3.9
    assert oxide_capacitance("nlowvt_model") == pytest.approx(8.325, abs=0.01)
    assert oxide_capacitance("plowvt_model") == pytest.approx(8.163, abs=0.01)


def rbl_side_devices(netlist):
    """(model, W, L) of the RBL-side pair fingers (gate FA) and isolation devices (RBL to FA) of a netlist."""
    pair, isolation = [], []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        drain, gate, source = fields[1:4]
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        device = (fields[5], float(sizes["W"]), float(sizes["L"]))
        if gate == "FA" and "nfet" in fields[5]:
            pair.append(device)
        elif {drain, source} == {"FA", "RBL"}:
            isolation.append(device)
    return pair, isolation


def test_input_load_of_the_stand_in_matches_a_hand_count(tmp_path):
    shutil.copy(STAND_IN, tmp_path / "sa_latch.spice")
    (tmp_path / ".spiceinit").write_text(latch_forms.SPICEINIT)
    (tmp_path / "run.log").write_text(decks.ngspice(latch_forms.CAP_DECK, tmp_path))
    measured = latch_forms.input_load(tmp_path / "run.log")

    # The stand-in holds four pair fingers of 1.0 by 0.5 um and four isolation
    # devices of 1.0 by 0.35 um on the RBL side, 28.1 fF of gate at the kit's Cox.
    # Junctions and the closed devices' overlap are left out of the count.
    pair, isolation = rbl_side_devices(STAND_IN.read_text())
    assert pair and isolation
    cox = {"sky130_fd_pr__nfet_01v8_lvt": oxide_capacitance("nlowvt_model"),
           "sky130_fd_pr__pfet_01v8_lvt": oxide_capacitance("plowvt_model")}
    counted = sum(w * l * cox[model] for model, w, l in pair + isolation)
    assert counted / 1.5 < measured < counted * 1.5, f"{measured:.2f} fF against {counted:.2f} fF counted"
