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
NETLIST = "build/netlist/gc3t1d.spice"


def build_netlist():
    if not (ROOT / NETLIST).is_file():
        assert shutil.which("make"), "make is not on PATH"
        done = subprocess.run(["make", "-f", "xschem/netlist.mk", NETLIST], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    assert (ROOT / NETLIST).is_file(), f"{NETLIST} was not built"


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert deck.is_file(), f"{deck} is missing"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def run_on_netlist(deck, folder):
    """Build the cell netlist if needed and run deck in folder."""
    build_netlist()
    return ngspice(deck, folder)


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
