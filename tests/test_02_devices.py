# ------------------------------------------------------------------------------
# test_02_devices.py    device generator, Tcl writer and cache
# ------------------------------------------------------------------------------

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from radiant_cells import devices, geometry

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

KNOWN = devices.Device("nfet_01v8_lvt", 0.42, 0.15, nf=1, topc=0, botc=1)

CHANGES = [
    ("model", "nfet_01v8"),
    ("w",     0.5),
    ("l",     0.18),
    ("nf",    2),
    ("topc",  1),
    ("botc",  0),
]


# ------------------------------------------------------------------------------
# Tcl writer
# ------------------------------------------------------------------------------

def test_tcl_matches_expected_text():
    expected = (CASES / "device_nfet_01v8_lvt.tcl").read_text()
    assert devices.tcl(KNOWN, "device.gds") == expected


# ------------------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", CHANGES, ids=[field for field, _ in CHANGES])
def test_key_changes_with_each_parameter(field, value):
    changed = dataclasses.replace(KNOWN, **{field: value})
    assert changed.key() != KNOWN.key()
    assert changed.cell_name() != KNOWN.cell_name()


def test_key_is_stable_for_equal_devices():
    again = devices.Device("nfet_01v8_lvt", 0.420, 0.150, nf=1, topc=0, botc=1)
    assert again.key() == KNOWN.key()
    assert again.cell_name() == KNOWN.cell_name()


def test_key_is_stable_across_processes():
    # Run under another hash seed, so a key built on Python's salted hash() would show.
    program = ("from radiant_cells import devices; "
               "print(devices.Device('nfet_01v8_lvt', 0.42, 0.15, nf=1, topc=0, botc=1).key())")
    done = subprocess.run([sys.executable, "-c", program], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONHASHSEED": "12345"}, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == KNOWN.key()


# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cache = tmp_path_factory.mktemp("devices")
    path = devices.cached(KNOWN, cache)
    return cache, path, path.stat().st_mtime_ns


def test_cached_gds_appears(drawn):
    cache, path, _ = drawn
    assert path == cache / f"{KNOWN.cell_name()}.gds"
    assert path.is_file() and path.stat().st_size > 0
    assert sorted(os.listdir(cache)) == [path.name]


def test_second_call_reads_cache(drawn, monkeypatch):
    cache, path, stamp = drawn

    def refuse(*arguments, **options):
        raise AssertionError("magic ran for a device already in the cache")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert devices.cached(KNOWN, cache) == path
    assert path.stat().st_mtime_ns == stamp


def test_read_device_has_one_gate_of_w_by_l(drawn):
    cache, _, _ = drawn
    drawing = devices.read(KNOWN, geometry.DBU, cache)
    [cell] = drawing.top_cells()
    assert cell.name == KNOWN.cell_name()
    assert drawing.cells() == 1
    gates = (geometry.region(cell, "poly") & geometry.region(cell, "diff")).merged()
    assert gates.count() == 1
    assert gates.area() == gates.bbox().area()
    # Compare W with the height, as the generator draws its gate poly vertical.
    gate = gates.bbox().to_dtype(drawing.dbu)
    assert gate.height() == pytest.approx(KNOWN.w, abs=0.001)
    assert gate.width() == pytest.approx(KNOWN.l, abs=0.001)


def test_read_device_of_another_database_unit_raises(drawn):
    cache, _, _ = drawn
    with pytest.raises(RuntimeError, match="database unit"):
        devices.read(KNOWN, geometry.DBU / 2, cache)


# ------------------------------------------------------------------------------
# Missing tools
# ------------------------------------------------------------------------------

def test_missing_magic_raises(tmp_path, monkeypatch):
    # PATH without magic
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RuntimeError, match="magic is not on PATH"):
        devices.cached(KNOWN, tmp_path / "devices")
    assert not list((tmp_path / "devices").glob("*"))


@pytest.mark.parametrize("setting, message", [
    ("unset",        "PDK_ROOT is not set"),
    ("empty_folder", "sky130A does not exist"),
])
def test_missing_pdk_root_raises(tmp_path, monkeypatch, setting, message):
    if setting == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match=message):
        devices.cached(KNOWN, tmp_path / "devices")
    assert not list((tmp_path / "devices").glob("*"))
