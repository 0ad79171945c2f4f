# ------------------------------------------------------------------------------
# test_15_tile.py    abutted arrays, their ports and their errors
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from radiant_cells import geometry, primitives, tile
from radiant_cells.cells import gc3t1d

from decks import build_netlists
from shapes import drawn

ROOT = Path(__file__).resolve().parents[1]

ROWS = COLS = 4


@pytest.fixture(scope="module")
def bitcell(cache):
    return drawn(gc3t1d, cache)


@pytest.fixture(scope="module")
def array(bitcell):
    cell, _ = bitcell
    return tile(cell, ROWS, COLS)


def merged(cell, name):
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in geometry.region(cell, name, False).merged().each()]


def label_points(cell):
    return {name: [point for _, point in places] for name, places in primitives.ports(cell).items()}


def radiant(cache, *arguments, cwd=ROOT):
    command = [sys.executable, "-m", "radiant_cells.cli", "--cache", str(cache), *arguments]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def test_ports_take_their_row_and_column_indices(array):
    expected = ({f"{port}_{row}" for port in ("WWL", "RWL") for row in range(ROWS)}
                | {f"{port}_{col}" for port in ("WBL", "RBL") for col in range(COLS)} | {"VDD", "VSS"})
    points = label_points(array)
    assert set(points) == expected
    assert all(len(points[name]) == 1 for name in expected - {"VDD", "VSS"})


def test_shared_rails_keep_their_names_on_every_piece(array, bitcell):
    _, description = bitcell
    height = description["height_um"]
    points = label_points(array)
    # Rows 0 and 1 share a VDD rail, rows 1 and 2 a VSS rail, and so on.
    assert sorted(round(point.y / height) for point in points["VDD"]) == [1, 3]
    assert sorted(round(point.y / height) for point in points["VSS"]) == [0, 2, 4]


def test_odd_columns_and_rows_are_mirrored(array, bitcell):
    _, description = bitcell
    width, height = description["width_um"], description["height_um"]
    wbl = (description["ports"]["WBL"]["box"][0] + description["ports"]["WBL"]["box"][2]) / 2
    wwl = (description["ports"]["WWL"]["box"][1] + description["ports"]["WWL"]["box"][3]) / 2
    points = label_points(array)
    assert points["WBL_0"][0].x == pytest.approx(wbl, abs=1e-3)
    assert points["WBL_1"][0].x == pytest.approx(2 * width - wbl, abs=1e-3)
    assert points["WBL_2"][0].x == pytest.approx(2 * width + wbl, abs=1e-3)
    assert points["WWL_0"][0].y == pytest.approx(wwl, abs=1e-3)
    assert points["WWL_1"][0].y == pytest.approx(2 * height - wwl, abs=1e-3)
    assert points["WWL_2"][0].y == pytest.approx(2 * height + wwl, abs=1e-3)


def test_neighbouring_columns_share_one_nwell_strip(array, bitcell):
    _, description = bitcell
    wells = merged(array, "nwell")
    # strips on the left edge, between columns 1 and 2, and on the right edge
    assert len(wells) == 3
    assert all(box.height() == pytest.approx(ROWS * description["height_um"]) for box in wells)
    assert sorted(round(box.center().x / description["width_um"]) for box in wells) == [0, 2, 4]


def test_word_lines_join_across_columns_and_bit_lines_down_rows(array, bitcell):
    _, description = bitcell
    width, height = description["width_um"], description["height_um"]
    lines = merged(array, "met3")
    assert len(lines) == 2 * ROWS
    assert all(box.width() == pytest.approx(COLS * width) for box in lines)
    tracks = [box for box in merged(array, "met2") if box.height() == pytest.approx(ROWS * height)]
    assert len(tracks) == 2 * COLS


def test_one_by_one_is_the_cell_with_indexed_ports(bitcell):
    cell, description = bitcell
    single = tile(cell, 1, 1)
    for name in ("diff", "poly", "li", "met1", "met2", "met3", "nwell"):
        assert (geometry.region(single, name, False) ^ geometry.region(cell, name, False)).is_empty(), name
    assert set(label_points(single)) == {"WWL_0", "RWL_0", "WBL_0", "RBL_0", "VDD", "VSS"}


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

# rows, cols, mirror, message words
BAD_INPUTS = {
    "no_rows":        (0, 4, "both", "rows must be"),
    "negative_cols":  (4, -1, "both", "cols must be"),
    "fractional":     (2.5, 4, "both", "rows must be"),
    "boolean":        (True, 4, "both", "rows must be"),
    "unknown_mirror": (4, 4, "diagonal", "unknown mirror mode 'diagonal'"),
}


@pytest.mark.parametrize("rows, cols, mirror, words", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_raises_one_line_and_draws_nothing(bitcell, rows, cols, mirror, words):
    cell, _ = bitcell
    layout = geometry.new_layout()
    with pytest.raises(ValueError) as raised:
        tile(cell, rows, cols, mirror=mirror, layout=layout)
    assert words in str(raised.value)
    assert "\n" not in str(raised.value)
    assert [cell.name for cell in layout.each_cell()] == []


def test_cell_without_ports_is_refused(bitcell):
    cell, _ = bitcell
    layout = geometry.new_layout()
    bare = layout.create_cell("bare")
    geometry.copy_shapes(cell, bare, db.ICplxTrans())
    with pytest.raises(ValueError, match="bare has no port labels"):
        tile(bare, 2, 2, layout=layout)
    assert [cell.name for cell in layout.each_cell()] == ["bare"]


def test_cell_with_instances_is_refused(bitcell):
    cell, _ = bitcell
    layout = geometry.new_layout()
    inner = layout.create_cell("inner")
    geometry.copy_shapes(cell, inner, db.ICplxTrans())
    outer = layout.create_cell("outer")
    outer.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    geometry.label(outer, "met1", "VSS", 1.0, 0.07)
    with pytest.raises(ValueError, match="outer holds 1 cell instances; tile copies flat cells only"):
        tile(outer, 2, 2, layout=layout)
    assert sorted(cell.name for cell in layout.each_cell()) == ["inner", "outer"]


def test_label_on_no_metal_is_refused(bitcell):
    cell, _ = bitcell
    layout = geometry.new_layout()
    stray = layout.create_cell("stray")
    geometry.copy_shapes(cell, stray, db.ICplxTrans())
    geometry.label(stray, "met3", "WWL", 1.0, 0.2)
    with pytest.raises(ValueError, match="port WWL is labelled at .* on no met3"):
        tile(stray, 2, 2, layout=layout)


@pytest.mark.parametrize("mirror", ["none", "columns"])
def test_abutment_that_joins_two_ports_is_refused(bitcell, mirror):
    cell, _ = bitcell
    layout = geometry.new_layout()
    with pytest.raises(ValueError, match="joins ports (VDD and VSS|VSS and VDD) on met1"):
        tile(cell, 2, 2, mirror=mirror, layout=layout)
    assert [cell.name for cell in layout.each_cell()] == []


def test_rows_mirrored_alone_keep_the_rails_apart(bitcell):
    cell, _ = bitcell
    array = tile(cell, 2, 2, mirror="rows")
    assert set(label_points(array)) >= {"VDD", "VSS", "WBL_0", "WBL_1"}


# ------------------------------------------------------------------------------
# Command and sample
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bitcell_gds(bitcell, tmp_path_factory):
    cell, _ = bitcell
    path = tmp_path_factory.mktemp("bitcell") / "gc3t1d.gds"
    geometry.write_layout(cell.layout(), cell, path)
    return path


def test_command_writes_the_sample_and_its_description(cache, bitcell_gds, tmp_path):
    output = tmp_path / "gc_tile4x4.gds"
    done = radiant(cache, "tile", "--of", str(bitcell_gds), "--rows", "4", "--cols", "4", "-o", str(output))
    assert done.returncode == 0, done.stderr
    layout, cell = geometry.read_top(output)
    assert cell.name == "gc_tile4x4"
    description = json.loads(output.with_suffix(".json").read_text())
    assert (description["rows"], description["cols"], description["mirror"], description["of"]) == (4, 4, "both", "gc3t1d")
    assert set(description["ports"]) == set(label_points(cell))


def test_command_takes_the_pairs_of_the_description_beside_its_cell(cache, tmp_path):
    record = {"device": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.5, "fingers": 4, "dummies": 1}
    for step in (["pair", "--dev", "nfet_01v8_lvt", "--w", "1.0", "--l", "0.5", "-o", "pair.gds"],
                 ["ring", "--kind", "ptap", "--around", "pair.gds", "-o", "ringed.gds"],
                 ["tile", "--of", "ringed.gds", "--rows", "1", "--cols", "2", "-o", "two.gds"]):
        done = radiant(cache, *step, cwd=tmp_path)
        assert done.returncode == 0, done.stderr
    description = json.loads((tmp_path / "two.json").read_text())
    assert description["pairs"] == [record, record]
    assert description["port_names"] == {port: "cell" for port in ("B", "DA", "DB", "GA", "GB", "S")}
    assert done.stdout.splitlines()[1] == ("ringed's B, DA, DB, GA, GB, S span neither its width nor its height, "
                                           "so each copy's is named PORT_ROW_COL (B_0_0 is B of row 0, column 0)")
    checked = radiant(cache, "check", "two.gds", cwd=tmp_path)
    assert checked.returncode == 0, checked.stdout
    assert "two.gds: 2 pairs, as its description states: pass" in checked.stdout.splitlines()


def test_command_without_a_description_takes_the_pairs_of_the_layout(cache, bitcell_gds, tmp_path):
    done = radiant(cache, "tile", "--of", str(bitcell_gds), "--rows", "2", "--cols", "2", "-o", "out.gds", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "out.gds: out, 2 x 2 of gc3t1d, 7.75 x 4.19 um; pairs taken from the layout, as no gc3t1d.json lies beside it"]
    description = json.loads((tmp_path / "out.json").read_text())
    assert description["pairs"] == []
    assert set(description["port_names"].values()) == {"shared", "row", "column"}


def test_joined_ports_are_named_with_the_cell_port_and_copies(bitcell):
    cell, _ = bitcell
    with pytest.raises(ValueError, match=r"\(port (VDD|VSS) of gc3t1d at row \d, column \d, and port (VDD|VSS) "
                                         r"of gc3t1d at row \d, column \d\)"):
        tile(cell, 2, 2, mirror="none", layout=geometry.new_layout())


# arguments after tile, message words
COMMAND_FAILURES = {
    "no_rows":        (["--rows", "0", "--cols", "4"], "rows must be"),
    "unknown_mirror": (["--rows", "4", "--cols", "4", "--mirror", "diagonal"], "diagonal"),
    "joined_rails":   (["--rows", "2", "--cols", "2", "--mirror", "none"], "joins ports"),
    "missing_cell":   (["--rows", "4", "--cols", "4", "--of", "absent.gds"], "absent.gds"),
}


@pytest.mark.parametrize("arguments, words", COMMAND_FAILURES.values(), ids=COMMAND_FAILURES.keys())
def test_command_failure_reports_one_line_and_writes_nothing(cache, bitcell_gds, tmp_path, arguments, words):
    source = [] if "--of" in arguments else ["--of", str(bitcell_gds)]
    done = radiant(cache, "tile", *source, *arguments, "-o", "out/gc_tile.gds", cwd=tmp_path)
    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("radiant:") and words in lines[0], done.stderr
    assert list(tmp_path.iterdir()) == []


def test_sample_schematic_joins_rows_and_columns_by_index():
    build_netlists("gc_tile4x4")
    text = (ROOT / "build" / "netlist" / "gc_tile4x4.spice").read_text()
    instances = re.findall(r"(?m)^xr(\d)c(\d) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) gc3t1d$", text)
    assert len(instances) == ROWS * COLS
    for row, col, wwl, wbl, rwl, rbl, vdd, vss in instances:
        assert (wwl, wbl, rwl, rbl, vdd, vss) == (f"WWL_{row}", f"WBL_{col}", f"RWL_{row}", f"RBL_{col}", "VDD", "VSS")
