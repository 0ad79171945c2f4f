# ------------------------------------------------------------------------------
# devices.py    Magic Tcl writer and device cache
# ------------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit

CACHE = Path("build") / "devices"
MAGIC_MINUTES = 2

# Generator options fixed for every device: no guard ring, no metal1 over the
# contacts and no vias, because the package draws its own wiring above li1.
FIXED = (
    ("guard",      0),
    ("full_metal", 0),
    ("viasrc",     0),
    ("viadrn",     0),
    ("viagate",    0),
    ("diffcov",    100),
    ("polycov",    100),
)


# ------------------------------------------------------------------------------
# Device description
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    nf: int = 1
    topc: int = 1
    botc: int = 1

    def __post_init__(self):
        kit.check_device(self.model, self.w, self.l)
        if self.nf < 1:
            raise ValueError(f"{self.model}: nf must be 1 or more, not {self.nf}")
        for name in ("topc", "botc"):
            if getattr(self, name) not in (0, 1):
                raise ValueError(f"{self.model}: {name} takes 0 or 1")

    def parameters(self):
        """The generator's parameters as ordered (key, value) pairs."""
        return (("w", kit.number(self.w)), ("l", kit.number(self.l)), ("nf", self.nf),
                ("topc", self.topc), ("botc", self.botc), *FIXED)

    def key(self):
        """Cache key: a hash of the model and every generator parameter."""
        text = json.dumps([kit.VARIANT, self.model, [list(pair) for pair in self.parameters()]])
        return hashlib.sha256(text.encode()).hexdigest()[:16]

    def cell_name(self):
        return f"{self.model}_{self.key()[:8]}"


# ------------------------------------------------------------------------------
# Tcl writer
# ------------------------------------------------------------------------------

def tcl(device, gds_path):
    """Magic Tcl that draws one device with the kit's generator and writes its GDS."""
    words = " ".join(f"{key} {value}" for key, value in device.parameters())
    return "\n".join([
        "box 0 0 0 0",
        "load radiant_device -silent",
        "box 0 0 0 0",
        f"magic::gencell sky130::{kit.PREFIX}{device.model} xdevice {words}",
        "set children [cellname list children radiant_device]",
        "if {[llength $children] != 1} { puts stderr \"generator drew [llength $children] cells\"; exit 1 }",
        "load [lindex $children 0]",
        "select top cell",
        f"gds write {{{gds_path}}}",
        "quit -noprompt",
        "",
    ])


# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------

def cached(device, cache=CACHE):
    """The GDS of one device, drawn by Magic once and then read from the cache."""
    cache = Path(cache)
    path = cache / f"{device.cell_name()}.gds"
    if path.is_file():
        return path
    cache.mkdir(parents=True, exist_ok=True)
    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on PATH")
    with tempfile.TemporaryDirectory(dir=cache) as work:
        work = Path(work)
        script = work / "device.tcl"
        drawn = work / "device.gds"
        script.write_text(tcl(device, drawn.resolve()))
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script.resolve())]
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=MAGIC_MINUTES * 60,
                              env={**os.environ, "HOME": str(work)})
        if done.returncode != 0 or not drawn.is_file():
            tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
            raise RuntimeError(f"magic failed to draw {device.model}: {' / '.join(tail)}")
        drawn.replace(path)
    return path


def read(device, dbu, cache=CACHE):
    """The generator's drawing of one device, flat, as the one top cell of a layout of its own.

    Drawing code copies the device's shapes into its own cells, so the device
    never becomes a second top cell of the caller's layout. Keep the returned
    layout while its top cell is in use."""
    layout = db.Layout()
    layout.read(str(cached(device, cache)))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"the cached GDS of {device.cell_name()} holds {len(tops)} top cells")
    if abs(layout.dbu - dbu) > 1e-12:
        raise RuntimeError(f"the cached GDS of {device.cell_name()} has a database unit of {layout.dbu}")
    tops[0].name = device.cell_name()
    tops[0].flatten(-1, True)
    return layout
