# ------------------------------------------------------------------------------
# decks.py    ngspice runs of bench and case decks for tests
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "offset_sa_latch.spice"

# The kit's start-up settings, without which a mismatch sample differs from signoff's.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# The read cycle's sense phase ends 5 ns after RWL rises, and SAE fires up to
# 0.9 ns after RWL at ss, so a latch bench may read no earlier than this after SAE.
SENSE_PHASE_AFTER_SAE = 5e-9 - 0.9e-9

# SPICE scale suffixes
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def build_netlists(*cells):
    """Build each cell's schematic netlist with the project's rule, where it is missing."""
    for cell in cells or ("gc3t1d",):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            assert shutil.which("make"), "make is not on PATH"
            done = subprocess.run(["make", "-f", "xschem/netlist.mk", f"build/netlist/{cell}.spice"], cwd=ROOT,
                                  capture_output=True, text=True, timeout=300)
            assert done.returncode == 0, done.stdout + done.stderr
        assert path.is_file(), f"{path} was not built"


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert deck.is_file(), f"{deck} is missing"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def run_on_netlist(deck, folder, cells=("gc3t1d",)):
    """Build the cells' netlists if needed and run deck in folder."""
    build_netlists(*cells)
    return ngspice(deck, folder)


def run_on_stand_in(case, folder, netlist=None, cells=()):
    """Run a case deck on a copy of the benches with the stand-in latch as the cell netlist.

    The schematic netlists of cells, built if missing, are copied beside the
    latch. Returns the log and the run folder, which holds what the deck wrote."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "build" / "netlist").mkdir(parents=True)
    (folder / "build" / "netlist" / "sa_latch.spice").write_text(netlist or STAND_IN.read_text())
    if cells:
        build_netlists(*cells)
    for cell in cells:
        shutil.copy(ROOT / "build" / "netlist" / f"{cell}.spice", folder / "build" / "netlist")
    (folder / "tests" / "cases").mkdir(parents=True)
    shutil.copy(case, folder / "tests" / "cases" / case.name)
    run = folder / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)
    return ngspice(folder / "tests" / "cases" / case.name, run), run


def run_without_netlist(deck_name, folder):
    """Run a bench from a copy of the benches alone, whose cell netlist include finds nothing."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    return ngspice(folder / "benches" / deck_name, folder)


def figure(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"no {name} in the log:\n{log[-3000:]}"
    return float(found[1])


def printed(log, name):
    return re.search(rf"(?m)^{name}\s*=", log) is not None


def parameter(deck, name):
    """A plain number given to name by a .param line of deck, scale suffix applied."""
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*([-+\d.e]+)([fpnum]?)\s*$", deck.read_text())
    assert len(found) == 1, f"{deck.name}: {len(found)} numeric .param lines for {name}"
    number, scale = found[0]
    return float(number)*SCALES[scale.lower()]
