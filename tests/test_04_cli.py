# ------------------------------------------------------------------------------
# test_04_cli.py    the radiant command, its outputs and its errors
# ------------------------------------------------------------------------------

import json
import os
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from radiant_cells import cli, kit, primitives

ROOT = Path(__file__).resolve().parents[1]

DEVICES = ["--write", "pfet_01v8", "--read", "nfet_01v8_lvt", "--diode", "nfet_01v8"]

# arguments, output path, message words
FAILURES = {
    "unknown_device":    (["cell", "3t1d", "--write", "pfet_bogus"], "out/absent/gc3t1d.gds", "pfet_bogus"),
    "below_minimum":     (["cell", "3t1d", "--read-w", "0.3"],       "out/gc3t1d.gds",        "0.3"),
    "unknown_kit":       (["--kit", "nokit", "cell", "3t1d"],        "out/gc3t1d.gds",        "nokit"),
    "file_as_folder":    (["cell", "3t1d"],                          "notes.txt/gc3t1d.gds",  "notes.txt"),
    "file_as_ancestor":  (["cell", "3t1d"],                          "notes.txt/a/gc3t1d.gds", "notes.txt"),
    "output_is_folder":  (["cell", "3t1d"],                          "taken.gds",             "taken.gds"),
    "json_is_folder":    (["cell", "3t1d"],                          "taken/gc3t1d.gds",      "gc3t1d.json"),
    "unknown_cell_kind": (["cell", "9t2"],                           "out/gc3t1d.gds",        "9t2"),
    "output_not_gds":    (["cell", "3t1d"],                          "out/gc3t1d.oas",        ".gds"),
    "bitcell_option":    (["cell", "sa_latch", "--write-w", "1"],    "out/sa_latch.gds",      "--write-w"),
    "bitcell_device":    (["cell", "precharge", "--read", "nfet_01v8"], "out/precharge.gds",  "--read"),
    "latch_size_kind":   (["cell", "precharge", "--size", "fingers=8"], "out/precharge.gds",  "--size"),
    "latch_size_name":   (["cell", "sa_latch", "--size", "finger=8"],   "out/sa_latch.gds",   "finger is no size"),
    "latch_size_type":   (["cell", "sa_latch", "--size", "fingers=8.5"], "out/sa_latch.gds",  "must be int"),
    "latch_size_bool":   (["cell", "sa_latch", "--size", "delay=yes"],  "out/sa_latch.gds",   "true or false"),
    "latch_size_form":   (["cell", "sa_latch", "--size", "fingers"],    "out/sa_latch.gds",   "NAME=VALUE"),
    "latch_size_pair":   (["cell", "sa_latch", "--size", "fingers=6"],  "out/sa_latch.gds",   "multiple of 4"),
    "latch_size_small":  (["cell", "sa_latch", "--size", "pair_w=0.3"], "out/sa_latch.gds",   "0.3"),
}

PAIR = ["--dev", "nfet_01v8_lvt", "--w", "1.0", "--l", "0.5"]

# arguments from a bare folder, output path, message words
PRIMITIVE_FAILURES = {
    "abba_with_six":     (["pair", *PAIR, "--fingers", "6", "--pattern", "ABBA"], "build/sa_pair.gds",    "multiple of 4"),
    "abab_with_three":   (["pair", *PAIR, "--fingers", "3", "--pattern", "ABAB"], "build/sa_pair.gds",    "even number"),
    "unknown_pattern":   (["pair", *PAIR, "--pattern", "AABB"],                   "build/sa_pair.gds",    "AABB"),
    "unknown_ring":      (["ring", "--kind", "deep", "--around", "pair.gds"],     "build/sa_pair_gr.gds", "deep"),
    "missing_around":    (["ring", "--kind", "ptap", "--around", "absent.gds"],   "build/sa_pair_gr.gds", "absent.gds"),
    "unreadable_around": (["ring", "--kind", "ptap", "--around", "x.gds"],        "build/sa_pair_gr.gds", "x.gds"),
    "ptap_around_pfets": (["ring", "--kind", "ptap", "--around", "pfet.gds"],     "build/pf_pair_gr.gds", "must be ntap"),
    "ntap_around_nfets": (["ring", "--kind", "ntap", "--around", "pair.gds"],     "build/sa_pair_gr.gds", "must be ptap"),
    "second_ring":       (["ring", "--kind", "ptap", "--around", "ringed.gds"],   "build/twice.gds",      "already has a ring"),
}

# the README's Python example, written out as one GDS
API_EXAMPLE = """
from radiant_cells import pair
sa = pair("nfet_01v8_lvt", w=1.0, l=0.5, pattern="ABBA", cache={cache!r})
sa.layout().write("x.gds")
"""


def radiant(cache, *arguments):
    command = [sys.executable, "-m", "radiant_cells.cli", "--cache", str(cache), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def radiant_in(folder, cache, *arguments):
    command = [sys.executable, "-m", "radiant_cells.cli", "--cache", str(cache), *arguments]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


def top_cells(path):
    layout = db.Layout()
    layout.read(str(path))
    return [cell.name for cell in layout.top_cells()]


# ------------------------------------------------------------------------------
# Success
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    done = radiant(cache, "cell", "3t1d", *DEVICES, "-o", str(folder / "gc3t1d.gds"))
    return folder, done


def test_cell_exits_zero(built):
    _, done = built
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


def test_cell_writes_gds_and_json(built):
    folder, _ = built
    assert sorted(os.listdir(folder)) == ["gc3t1d.gds", "gc3t1d.json"]
    layout = db.Layout()
    layout.read(str(folder / "gc3t1d.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["gc3t1d"]
    description = json.loads((folder / "gc3t1d.json").read_text())
    assert description["cell"] == "gc3t1d"
    assert description["kit"] == "sky130"
    assert [description["devices"][name]["model"] for name in ("T1", "D1", "T2", "T3")] == \
        ["pfet_01v8", "nfet_01v8", "nfet_01v8_lvt", "nfet_01v8_lvt"]


def test_cell_makes_missing_folders(cache, tmp_path):
    output = tmp_path / "build" / "nested" / "gc3t1d.gds"
    done = radiant(cache, "cell", "3t1d", *DEVICES, "-o", str(output))
    assert done.returncode == 0, done.stderr
    assert sorted(os.listdir(output.parent)) == ["gc3t1d.gds", "gc3t1d.json"]


def test_cell_writes_a_relative_path_from_a_bare_folder(cache, tmp_path):
    done = subprocess.run([sys.executable, "-m", "radiant_cells.cli", "--cache", str(cache),
                           "cell", "3t1d", *DEVICES, "-o", "build/gc3t1d.gds"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert sorted(os.listdir(tmp_path / "build")) == ["gc3t1d.gds", "gc3t1d.json"]


@pytest.mark.parametrize("kind, name", [("sa_latch", "sa_latch"), ("precharge", "precharge")])
def test_column_cells_are_drawn_by_kind(cache, tmp_path, kind, name):
    done = radiant(cache, "cell", kind, "-o", str(tmp_path / f"{name}.gds"))
    assert done.returncode == 0, done.stderr
    assert top_cells(tmp_path / f"{name}.gds") == [name]
    assert json.loads((tmp_path / f"{name}.json").read_text())["cell"] == name


def test_outputs_follow_umask(built, tmp_path):
    folder, _ = built
    plain = tmp_path / "plain.txt"
    plain.write_text("")
    expected = stat.S_IMODE(plain.stat().st_mode)
    modes = {name: stat.S_IMODE((folder / name).stat().st_mode) for name in ("gc3t1d.gds", "gc3t1d.json")}
    assert modes == {"gc3t1d.gds": expected, "gc3t1d.json": expected}


def test_latch_sizes_are_drawn_and_described(cache, tmp_path):
    output = tmp_path / "sa_latch.gds"
    done = radiant(cache, "cell", "sa_latch", "--size", "fingers=8", "--size", "pair_w=1.0",
                   "--size", "delay=true", "-o", str(output))
    assert done.returncode == 0, done.stderr
    sizes = json.loads(output.with_suffix(".json").read_text())["sizes"]
    assert (sizes["fingers"], sizes["pair_w"], sizes["delay"]) == (8, 1.0, True)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, output, words", FAILURES.values(), ids=FAILURES.keys())
def test_failure_reports_one_line_and_writes_nothing(cache, tmp_path, arguments, output, words):
    (tmp_path / "out").mkdir()
    # Use a regular file as a folder, since root writes into read-only folders.
    (tmp_path / "notes.txt").write_text("not a folder\n")
    (tmp_path / "taken.gds").mkdir()
    (tmp_path / "taken" / "gc3t1d.json").mkdir(parents=True)
    before = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*"))

    done = radiant(cache, *arguments, "-o", str(tmp_path / output))

    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("radiant:")
    assert words in lines[0]
    assert done.stdout == ""

    # nothing written anywhere
    assert os.listdir(tmp_path / "out") == []
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*")) == before
    assert (tmp_path / "notes.txt").read_text() == "not a folder\n"


# ------------------------------------------------------------------------------
# Pair, ring and check
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def readme_flow(cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("readme")
    drawn = radiant_in(folder, cache, "pair", *PAIR, "--fingers", "4", "--pattern", "ABBA", "--dummies", "1",
                       "-o", "build/sa_pair.gds")
    ringed = radiant_in(folder, cache, "ring", "--kind", "ptap", "--around", "build/sa_pair.gds",
                        "-o", "build/sa_pair_gr.gds")
    return folder, drawn, ringed


@pytest.fixture(scope="module")
def pfet_pair(cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pfet")
    done = radiant_in(folder, cache, "pair", "--dev", "pfet_01v8_lvt", "--w", "1.0", "--l", "0.5", "--pattern", "ABAB",
                      "-o", "pf_pair.gds")
    assert done.returncode == 0, done.stderr
    return folder / "pf_pair.gds"


def test_readme_pair_and_ring_exit_zero(readme_flow):
    _, drawn, ringed = readme_flow
    for done in (drawn, ringed):
        assert done.returncode == 0, done.stderr
        assert done.stderr == ""


def test_readme_outputs_take_their_file_names(readme_flow):
    folder, _, _ = readme_flow
    assert sorted(os.listdir(folder / "build")) == ["sa_pair.gds", "sa_pair.json", "sa_pair_gr.gds", "sa_pair_gr.json"]
    assert top_cells(folder / "build" / "sa_pair.gds") == ["sa_pair"]
    assert top_cells(folder / "build" / "sa_pair_gr.gds") == ["sa_pair_gr"]
    assert json.loads((folder / "build" / "sa_pair_gr.json").read_text())["around"] == "sa_pair"


def test_check_passes_the_ringed_pair(readme_flow, cache):
    folder, _, _ = readme_flow
    done = radiant_in(folder, cache, "check", "build/sa_pair_gr.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAIL" not in done.stdout
    assert done.stdout.splitlines()[-1].endswith("PASS")


def test_check_fails_the_bare_pair(readme_flow, cache):
    folder, _, _ = readme_flow
    done = radiant_in(folder, cache, "check", "build/sa_pair.gds")
    assert done.returncode == 1, done.stderr
    [line, count] = [line for line in done.stdout.splitlines() if line.startswith("build/sa_pair.gds")]
    assert line.endswith("FAIL: no closed ring around it")
    assert "nfet pair of 6 gates of 1 x 0.5 um, no closed ring, dummies not counted" in line
    assert count == "build/sa_pair.gds: 1 pair, as its description states: pass"


def test_api_example_gives_one_top_cell_that_the_command_rings(cache, tmp_path):
    written = subprocess.run([sys.executable, "-c", API_EXAMPLE.format(cache=str(cache))], cwd=tmp_path,
                             capture_output=True, text=True, timeout=300, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert written.returncode == 0, written.stderr
    assert top_cells(tmp_path / "x.gds") == ["pair_nfet_01v8_lvt_w1_l0p5_f4_abba_d1"]
    ringed = radiant_in(tmp_path, cache, "ring", "--kind", "ptap", "--around", "x.gds", "-o", "x_gr.gds")
    assert ringed.returncode == 0, ringed.stderr
    checked = radiant_in(tmp_path, cache, "check", "x_gr.gds")
    assert checked.returncode == 0, checked.stdout


@pytest.fixture(scope="module")
def bitcell_drawn(cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bitcell")
    done = radiant_in(folder, cache, "cell", "3t1d", "-o", "gc3t1d.gds")
    assert done.returncode == 0, done.stderr
    return folder / "gc3t1d.gds"


def copied(path, folder):
    """A GDS and its description copied into folder."""
    for source in (path, path.with_suffix(".json")):
        (folder / source.name).write_bytes(source.read_bytes())
    return folder / path.name


def test_check_passes_a_cell_without_pairs_whose_description_states_none(bitcell_drawn, cache, tmp_path):
    copied(bitcell_drawn, tmp_path)
    done = radiant_in(tmp_path, cache, "check", "gc3t1d.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == ["gc3t1d.gds: no pair, and its description states none: pass",
                                        "layout check: 1 items, 0 failed: PASS"]


def test_check_fails_a_cell_without_pairs_whose_description_states_one(bitcell_drawn, cache, tmp_path):
    path = copied(bitcell_drawn, tmp_path)
    description = json.loads(path.with_suffix(".json").read_text())
    description["pairs"] = [{"device": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.5, "fingers": 4, "dummies": 1}]
    path.with_suffix(".json").write_text(json.dumps(description))
    done = radiant_in(tmp_path, cache, "check", "gc3t1d.gds")
    assert done.returncode == 1
    assert done.stdout.splitlines()[0] == "gc3t1d.gds: 0 pairs: FAIL: its description states 1 pair"


def test_check_fails_a_gds_without_its_description(bitcell_drawn, cache, tmp_path):
    (tmp_path / "gc3t1d.gds").write_bytes(bitcell_drawn.read_bytes())
    done = radiant_in(tmp_path, cache, "check", "gc3t1d.gds")
    assert done.returncode == 1
    assert done.stdout.splitlines()[0] == "gc3t1d.gds: no description gc3t1d.json beside it: FAIL"


def test_ring_around_a_cell_without_pairs_says_so(bitcell_drawn, cache, tmp_path):
    copied(bitcell_drawn, tmp_path)
    done = radiant_in(tmp_path, cache, "ring", "--kind", "ptap", "--around", "gc3t1d.gds", "-o", "ringed.gds")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().endswith("gc3t1d holds no pair, so the ring guards no pair and stands on its own net B")
    assert json.loads((tmp_path / "ringed.json").read_text())["pairs"] == []


def test_ring_around_a_gds_without_description_takes_its_pairs_from_the_layout(readme_flow, cache, tmp_path):
    folder, _, _ = readme_flow
    (tmp_path / "bare.gds").write_bytes((folder / "build" / "sa_pair.gds").read_bytes())
    done = radiant_in(tmp_path, cache, "ring", "--kind", "ptap", "--around", "bare.gds", "-o", "bare_gr.gds")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().endswith("; pairs taken from the layout, as no bare.json lies beside it")
    assert json.loads((tmp_path / "bare_gr.json").read_text())["pairs"] == [
        {"device": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.5, "fingers": 4, "dummies": 1}]


@pytest.mark.parametrize("texts, words", [
    (("nfet_01v8_lvt w=1 l=0.5 fingers=4 dummies=1", ""), "carries no record of the pair's sizes"),
    (("nfet_01v8_lvt w=one l=0.5 fingers=4 dummies=1",), "garbled pair sizes"),
])
def test_ring_refuses_a_bare_gds_whose_pair_records_are_missing_or_garbled(readme_flow, cache, tmp_path, texts,
                                                                            words):
    folder, _, _ = readme_flow
    layout = db.Layout()
    layout.read(str(folder / "build" / "sa_pair.gds"))
    [top] = layout.top_cells()
    index = layout.find_layer(*kit.LAYERS["diff"])
    shapes = sorted(top.shapes(index).each(), key=lambda shape: shape.bbox().left)
    for number, shape in enumerate(shapes):
        text = texts[min(number, len(texts) - 1)]
        properties = {primitives.PAIR_PROPERTY[0]: primitives.PAIR_PROPERTY[1]}
        if text:
            properties[primitives.PAIR_SIZES] = text
        shape.prop_id = layout.properties_id(properties)
    layout.write(str(tmp_path / "bare.gds"))
    done = radiant_in(tmp_path, cache, "ring", "--kind", "ptap", "--around", "bare.gds", "-o", "ringed.gds")
    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("radiant: bare.gds: a pair in it:") and words in lines[0], done.stderr
    assert not (tmp_path / "ringed.gds").exists()


def test_ring_refuses_a_garbled_description_beside_its_input(readme_flow, cache, tmp_path):
    folder, _, _ = readme_flow
    (tmp_path / "pair.gds").write_bytes((folder / "build" / "sa_pair.gds").read_bytes())
    (tmp_path / "pair.json").write_text("{\"pairs\": 3}\n")
    done = radiant_in(tmp_path, cache, "ring", "--kind", "ptap", "--around", "pair.gds", "-o", "ringed.gds")
    assert done.returncode == 2
    assert done.stderr.strip() == "radiant: pair.gds: its description states no list of pairs"
    assert not (tmp_path / "ringed.gds").exists()


def test_check_fails_a_missing_file(cache, tmp_path):
    done = radiant_in(tmp_path, cache, "check", "absent.gds")
    assert done.returncode == 1, done.stderr
    assert [line for line in done.stdout.splitlines() if "absent.gds" in line and "FAIL" in line]


@pytest.mark.parametrize("arguments, output, words", PRIMITIVE_FAILURES.values(), ids=PRIMITIVE_FAILURES.keys())
def test_primitive_failure_reports_one_line_and_writes_nothing(readme_flow, pfet_pair, cache, tmp_path, arguments,
                                                               output, words):
    folder, _, _ = readme_flow
    (tmp_path / "pair.gds").write_bytes((folder / "build" / "sa_pair.gds").read_bytes())
    (tmp_path / "ringed.gds").write_bytes((folder / "build" / "sa_pair_gr.gds").read_bytes())
    (tmp_path / "pfet.gds").write_bytes(pfet_pair.read_bytes())
    (tmp_path / "x.gds").write_text("not a layout\n")
    before = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*"))

    done = radiant_in(tmp_path, cache, *arguments, "-o", output)

    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("radiant:")
    assert words in lines[0]
    assert done.stdout == ""
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*")) == before


# ------------------------------------------------------------------------------
# Outputs after a failed write
# ------------------------------------------------------------------------------

def fail(temporary):
    raise OSError("disk full")


def test_failed_write_removes_files_and_folders_it_made(tmp_path):
    first = tmp_path / "made" / "deeper" / "first.txt"
    second = tmp_path / "made" / "other" / "second.txt"

    with pytest.raises(OSError, match="disk full"):
        cli.write_outputs([(first, lambda temporary: Path(temporary).write_text("one")), (second, fail)])
    assert os.listdir(tmp_path) == []


def test_failed_write_replaces_no_earlier_file(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text("old")

    with pytest.raises(OSError):
        cli.write_outputs([(first, lambda temporary: Path(temporary).write_text("new")), (second, fail)])
    assert sorted(os.listdir(tmp_path)) == ["first.txt"]
    assert first.read_text() == "old"


def test_failed_write_keeps_folders_that_were_there(tmp_path):
    (tmp_path / "kept").mkdir()
    (tmp_path / "kept" / "old.txt").write_text("old")

    with pytest.raises(OSError):
        cli.write_outputs([(tmp_path / "kept" / "new" / "a.txt", fail)])
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*")) == ["kept", "kept/old.txt"]
