# ------------------------------------------------------------------------------
# test_07_pair_sweep.py    verdicts and table of the pair sweep
# ------------------------------------------------------------------------------

import copy
import importlib.util
from pathlib import Path

import pytest

from radiant_cells import geometry, primitives
from radiant_cells.layout_check import CheckError

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "pair_sweep.py"
SPEC = importlib.util.spec_from_file_location("pair_sweep", SCRIPT)
pair_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pair_sweep)

COMBINATION = ("nfet_01v8_lvt", 1.0, 0.5, 4, "ABBA", 1)

REPORT = {
    "figures": {"sweep_01.area_um2": 51.1686},
    "checks": {
        "drc": {"items": [{"name": "sweep_01", "status": "pass", "text": "no violation"}]},
        "lvs": {"items": [{"name": "sweep_01", "status": "pass", "text": "4 devices and 6 ports match"},
                          {"name": "sweep_01/port_order", "status": "pass", "text": "as the configuration's ports"}]},
    },
}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """A ringed pair written as the sweep's first cell."""
    folder = tmp_path_factory.mktemp("gds")
    cell = primitives.pair(*COMBINATION, name="sweep_01", cache=tmp_path_factory.getbasetemp() / "devices")
    primitives.guard_ring(cell, "ptap")
    geometry.write_layout(cell.layout(), cell, folder / "sweep_01.gds")
    return folder


def verdicts(report, layouts):
    [(_, _, _, area, found)] = pair_sweep.results(report, [("sweep_01", COMBINATION, "ptap")], layouts)
    return area, found


def test_clean_report_passes(layouts):
    area, found = verdicts(REPORT, layouts)
    assert area == 51.1686
    assert found == {"drc": "pass", "lvs": "pass", "layout check": "pass"}


def test_failing_drc_item_of_the_cell_fails_it(layouts):
    report = copy.deepcopy(REPORT)
    report["checks"]["drc"]["items"].append({"name": "sweep_01/licon.1", "status": "fail", "text": "2 of licon.1"})
    _, found = verdicts(report, layouts)
    assert found["drc"] == "FAIL: 2 of licon.1"
    assert found["lvs"] == "pass"


def test_failing_item_of_another_cell_is_not_counted(layouts):
    report = copy.deepcopy(REPORT)
    report["checks"]["lvs"]["items"].append({"name": "sweep_011", "status": "fail", "text": "mismatch"})
    _, found = verdicts(report, layouts)
    assert found["lvs"] == "pass"


@pytest.mark.parametrize("damage", ["no_drc_check", "no_lvs_item", "no_area"])
def test_missing_part_of_the_report_fails(layouts, damage):
    report = copy.deepcopy(REPORT)
    if damage == "no_drc_check":
        del report["checks"]["drc"]
    elif damage == "no_lvs_item":
        report["checks"]["lvs"]["items"] = []
    else:
        report["figures"] = {}
    with pytest.raises(RuntimeError):
        verdicts(report, layouts)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        verdicts(REPORT, tmp_path)


def test_table_names_its_commit_and_every_cell(layouts):
    rows = pair_sweep.results(REPORT, [("sweep_01", COMBINATION, "ptap")], layouts)
    text = pair_sweep.table(rows, "abc1234")
    assert "on commit abc1234" in text
    assert "sweep_01  nfet_01v8_lvt  1.00    0.50    4        ABBA     1        ptap  51.17" in text


def test_combinations_cover_the_ranges():
    devices, widths, lengths, fingers, patterns, _ = zip(*pair_sweep.COMBINATIONS)
    assert len(pair_sweep.COMBINATIONS) >= 20
    assert (min(widths), max(widths)) == (0.42, 4.0)
    assert (min(lengths), max(lengths)) == (0.15, 1.0)
    assert (min(fingers), max(fingers)) == (2, 8)
    assert set(patterns) == {"ABBA", "ABAB"}
    assert {pair_sweep.RINGS[device[0]] for device in devices} == {"ptap", "ntap"}
