# ------------------------------------------------------------------------------
# test_write_bench.py    write bench start guard and typical access time
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

NETLIST = "build/netlist/gc3t1d.spice"
BENCH = ROOT / "benches" / "write.sp"
STARTS_HIGH = CASES / "write_storage_starts_high.sp"

CROSSED = "Error: the storage node crossed 0.9 VDD before WWL fell through VDD/2"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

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


def figure(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"no {name} in the log:\n{log[-3000:]}"
    return float(found[1])


# ------------------------------------------------------------------------------
# Start guard
# ------------------------------------------------------------------------------

def test_storage_starting_above_target_voids_the_run(tmp_path):
    build_netlist()
    log = ngspice(STARTS_HIGH, tmp_path)
    assert figure(log, "storage_at_start") > 0.9 * 1.2
    assert CROSSED in log.splitlines()
    assert not re.search(r"(?m)^wat_ns\s*=", log)


# ------------------------------------------------------------------------------
# Typical write access
# ------------------------------------------------------------------------------

def test_write_access_at_tt_1v2_27c(tmp_path):
    build_netlist()
    log = ngspice(BENCH, tmp_path)
    assert "Doing analysis at TEMP = 27.000000" in log
    assert not re.search(r"(?m)^\s*Error", log), log[-3000:]
    assert 0.05 < figure(log, "wat_ns") < 2
