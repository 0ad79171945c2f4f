# ------------------------------------------------------------------------------
# test_18_pending_benches.py    benches behind pending rows still print figures
# ------------------------------------------------------------------------------

import math
import os
import re
import shlex
import subprocess
import tomllib
from pathlib import Path
from typing import NamedTuple

import pytest

from decks import ROOT, run_on_stand_in

CONFIG  = ROOT / "signoff" / "gc16x16.toml"
PENDING = ROOT / "signoff" / "pending"
PREFIX  = f"{CONFIG.stem}:spec:"

# ngspice's error lines and the benches' own "Error: ..." echoes
ERROR_LINE = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small")
NUMBER     = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
LIB_LINE   = re.compile(r'(?mi)^\.lib\s+("[^"]*"|\S+)\s+(\w+)\s*$')
CELL_LINE  = re.compile(r'(?mi)^\.include\s+"?\.\./build/netlist/(\w+)\.spice"?\s*$')

# the point of every run
PROCESS = "tt"
TEMP    = 27
VDD     = 1.2


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

class Pending(NamedTuple):
    row: str
    reason: str
    bench: str
    name: str
    deck: str | None
    post: str | None = None


def error_lines(log):
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]


def figure_problems(log, name):
    """What keeps log from standing as a clean run that printed name as a finite number; empty if nothing."""
    problems = [f"error line: {line}" for line in error_lines(log)]
    values = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=[ \t]*(\S*)", log)
    if not values:
        problems.append(f"{name} is not printed")
    for value in values:
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            problems.append(f"{name} = {value!r} is not a finite number")
    return problems


def by_name(tables, key):
    """{name: entry} over the [[key]] lists of the configuration files; a name given twice is refused."""
    named = {}
    for table in tables:
        for entry in table.get(key, []):
            if entry["name"] in named:
                raise ValueError(f"[[{key}]] {entry['name']} is written twice")
            named[entry["name"]] = entry
    return named


def configuration():
    """The spec rows and benches of the project file and the limits file that it includes."""
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    return by_name((project, limits), "spec"), by_name((project, limits), "bench")


def pending_benches(pending, rows, benches, prefix=PREFIX):
    """Each pending spec row under prefix, with its bench, figure name and the bench's deck, or None if not configured.

    Raises ValueError for a line without a reason, a row in neither file, a
    figure not of the form BENCH.NAME, a configured bench without a deck, and
    an unconfigured bench whose reason does not say that it is not built."""
    found = []
    for line in pending.splitlines():
        if not line.strip():
            continue
        parts = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not parts:
            raise ValueError(f"pending line without a reason: {line!r}")
        key, reason = parts[1], parts[2]
        if not key.startswith(prefix):
            continue

        row = key[len(prefix):]
        if row not in rows:
            raise ValueError(f"pending row {row} is in neither configuration file")
        figure = re.fullmatch(r"(\w+)\.(\w+)", rows[row].get("figure", ""))
        if not figure:
            raise ValueError(f"row {row}: figure {rows[row].get('figure')!r} is not BENCH.NAME")
        bench, name = figure[1], figure[2]

        if bench in benches:
            if "deck" not in benches[bench]:
                raise ValueError(f"row {row}: bench {bench} has no deck")
            found.append(Pending(row, reason, bench, name, benches[bench]["deck"], benches[bench].get("post")))
        elif re.search(r"\bbench\b", reason) and "not built" in reason:
            found.append(Pending(row, reason, bench, name, None))
        else:
            raise ValueError(f"row {row}: bench {bench} is not configured, and the reason does not say it is not built")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(deck, folder, post=None):
    """The bench deck at tt, 27 C and 1.2 V on the stand-in latch and its other cells' schematic netlists.

    A bench's post script runs after it in the run folder, as signoff runs it,
    and its output and a non-zero exit are added to the log."""
    text = (ROOT / deck).read_text()
    sections = [section.lower() for _, section in LIB_LINE.findall(text)]
    assert sections == [PROCESS], f"{deck}: .lib sections {sections}, not one {PROCESS}"
    cells = [cell for cell in CELL_LINE.findall(text) if cell != "sa_latch"]

    case = folder / "case" / f"pending_{Path(deck).stem}_{PROCESS}_1v2_27c.sp"
    case.parent.mkdir()
    case.write_text(f"* {deck} at {PROCESS}, {TEMP} C and {VDD} V\n"
                    f".include ../../{deck}\n\n"
                    f".temp {TEMP}\n"
                    f".param vdd = {VDD}\n\n"
                    ".end\n")
    log, run = run_on_stand_in(case, folder / "stand_in", cells=cells)
    if post:
        done = subprocess.run(shlex.split(post), cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(run)},
                              capture_output=True, text=True, timeout=300)
        log += done.stdout + done.stderr
        if done.returncode:
            log += f"\nError: post script {post!r} exited {done.returncode}\n"
    return log


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One run per bench, made when a row first asks for it."""
    logs = {}

    def log(entry):
        if entry.bench not in logs:
            logs[entry.bench] = run_bench(entry.deck, tmp_path_factory.mktemp(entry.bench), entry.post)
        return logs[entry.bench]

    return log


def pending():
    rows, benches = configuration()
    return {entry.row: entry for entry in pending_benches(PENDING.read_text(), rows, benches)}


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

PENDING_ROWS = re.findall(rf"(?m)^{re.escape(PREFIX)}(\S+)", PENDING.read_text())


def test_pending_file_maps_every_spec_row_to_a_bench():
    assert sorted(pending()) == sorted(PENDING_ROWS)


@pytest.mark.parametrize("row", PENDING_ROWS)
def test_pending_row_prints_its_figure_or_its_bench_is_not_built(row, runs):
    entry = pending()[row]
    if entry.deck is None:
        # Each configured deck is benches/NAME.sp, so a deck of that name must be configured.
        deck = ROOT / "benches" / f"{entry.bench}.sp"
        assert not deck.exists(), f"{deck.name} exists, but bench {entry.bench} is not configured"
    else:
        log = runs(entry)
        problems = figure_problems(log, entry.name)
        assert not problems, "\n".join(problems) + "\n" + log[-3000:]


# ------------------------------------------------------------------------------
# Judging a log
# ------------------------------------------------------------------------------

CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsample_error_mv = 9.812345e+01\n"


def test_clean_log_with_its_figure_passes():
    assert figure_problems(CLEAN, "sample_error_mv") == []


# lines that ngspice 45 printed, and the sampling bench's own
@pytest.mark.parametrize("line", ["Error: Could not find include file ../build/netlist/precharge.spice",
                                  "Error: unknown subckt: x1 a b nosub",
                                  "ERROR: fatal error in ngspice, exit(1)",
                                  "    Simulation interrupted due to error!",
                                  'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b"',
                                  "run simulation(s) aborted",
                                  "Error: no sample_error_mv or sample_error_from_start_mv: x0 misread 4 of 4 transients"])
def test_log_with_an_error_line_fails(line):
    assert figure_problems(line + "\n" + CLEAN, "sample_error_mv") == [f"error line: {line.strip()}"]


def test_log_without_the_figure_fails():
    assert figure_problems(CLEAN, "sample_error_from_start_mv") == ["sample_error_from_start_mv is not printed"]


@pytest.mark.parametrize("value", ["nan", "1.2.3", "", "inf", "1e999"])
def test_garbled_value_fails(value):
    log = f"sample_error_mv = {value}\n"
    assert figure_problems(log, "sample_error_mv") == [f"sample_error_mv = {value!r} is not a finite number"]


def test_one_garbled_value_of_two_fails():
    log = CLEAN + "sample_error_mv = nan\n"
    assert figure_problems(log, "sample_error_mv") == ["sample_error_mv = 'nan' is not a finite number"]


# ------------------------------------------------------------------------------
# Reading the pending file
# ------------------------------------------------------------------------------

ROWS    = {"sense_sample_error": {"figure": "sense_sample.sample_error_mv"},
           "pattern_errors":     {"figure": "pattern.errors"},
           "bitcell_area":       {"figure": "area_um2"}}
BENCHES = {"sense_sample": {"deck": "benches/sense_sample.sp"},
           "margin":       {"name": "margin"}}


def test_rows_map_to_configured_decks_or_unbuilt_benches():
    text = ("gc16x16:spec:sense_sample_error   unmet and out of reach\n"
            "\n"
            "gc16x16:spec:pattern_errors       slice and pattern bench not built\n"
            "studies:sizing                    sweep not built\n")
    assert pending_benches(text, ROWS, BENCHES) == [
        Pending("sense_sample_error", "unmet and out of reach",            "sense_sample", "sample_error_mv", "benches/sense_sample.sp"),
        Pending("pattern_errors",     "slice and pattern bench not built", "pattern",      "errors",          None)]


@pytest.mark.parametrize("line", ["gc16x16:spec:sense_sample_error", "gc16x16:spec:sense_sample_error   ",
                                  "faults:storage_node_short"])
def test_line_without_a_reason_fails(line):
    with pytest.raises(ValueError, match="without a reason"):
        pending_benches(line + "\n", ROWS, BENCHES)


def test_row_in_neither_configuration_file_fails():
    rows, benches = configuration()
    with pytest.raises(ValueError, match="sense_sample_eror is in neither"):
        pending_benches("gc16x16:spec:sense_sample_eror   unmet\n", rows, benches)


def test_unconfigured_bench_whose_reason_does_not_say_not_built_fails():
    with pytest.raises(ValueError, match="pattern is not configured"):
        pending_benches("gc16x16:spec:pattern_errors   slice not built\n", ROWS, BENCHES)


def test_figure_not_naming_a_bench_fails():
    with pytest.raises(ValueError, match="not BENCH.NAME"):
        pending_benches("gc16x16:spec:bitcell_area   layout bench not built\n", ROWS, BENCHES)


def test_configured_bench_without_a_deck_fails():
    rows = {"read_margin": {"figure": "margin.margin_mv"}}
    with pytest.raises(ValueError, match="has no deck"):
        pending_benches("gc16x16:spec:read_margin   unmet\n", rows, BENCHES)


def test_row_written_in_both_files_fails():
    row = {"name": "sense_sample_error", "figure": "sense_sample.sample_error_mv"}
    with pytest.raises(ValueError, match="written twice"):
        by_name(({"spec": [row]}, {"spec": [row]}), "spec")
