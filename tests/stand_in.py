# ------------------------------------------------------------------------------
# stand_in.py    stand-in sa_latch netlist from the schematic's
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCE  = ROOT / "build" / "netlist" / "sa_latch.spice"
TARGET  = Path(__file__).resolve().parent / "cases" / "offset_sa_latch.spice"
COMMAND = "python3 tests/stand_in.py"

RULE   = "* " + "-"*78
BANNER = [RULE, "* offset_sa_latch.spice    sa_latch stand-in netlist for bench tests", RULE,
          f"* Generated from the xschem schematic's netlist by {COMMAND}"]

# group label, instance names
GROUPS = [
    ("isolation pair, four fingers a side",        r"XI[AB]\d"),
    ("isolation dummies",                         r"XID\d"),
    ("hold capacitors, four fingers a side",      r"XH[AB]\d"),
    ("hold dummies",                              r"XHD\d"),
    ("tail",                                      r"XT"),
    ("input pair, two fingers a side",            r"X[AB]\d"),
    ("dummy fingers",                             r"XD\d"),
    ("cross-coupled pair",                        r"X[NP][AB]"),
    ("reset",                                     r"XR[A-D]"),
    ("output inverters, Q from OUTB",             r"XQB?[PN]"),
]

# parameters carried, and those left out at the kit's defaults
KEPT     = ("L", "W", "nf", "ad", "as", "pd", "ps", "nrd", "nrs")
DEFAULTS = {"sa": 0, "sb": 0, "sd": 0, "mult": 1, "m": 1}


class StandInError(Exception):
    """The schematic netlist holds something the stand-in cannot carry."""


def devices(text):
    """Instance lines of the sa_latch subcircuit, continuations joined, in netlist order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    if not lines or lines[0].split()[:2] != [".subckt", "sa_latch"] or lines[-1] != ".ends":
        raise StandInError("no .subckt sa_latch ... .ends in the netlist")
    return lines[0], lines[1:-1]


def value(text, sizes):
    """A parameter's value: a number, or a quoted expression in W, L and nf."""
    text = text.strip("'")
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise StandInError(f"cannot evaluate {text!r}")
    return float(eval(text, {"__builtins__": {}, "int": int}, sizes))


def device(line):
    """One instance as (name, four nodes, model, kept parameters as text)."""
    words = line.split()
    name, nodes, model = words[0], words[1:5], words[5]
    if not model.startswith("sky130_fd_pr__"):
        raise StandInError(f"{name}: {model} is not a kit device")
    given = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
    sizes = {key: float(given[key]) for key in ("W", "L", "nf")}
    for key, text in given.items():
        if key not in KEPT and DEFAULTS.get(key) != value(text, sizes):
            raise StandInError(f"{name}: {key}={text} is not carried by the stand-in")
    kept = [f"{key}={value(given[key], sizes):.6g}" for key in KEPT if key in given]
    return name, nodes, model, kept


def stand_in(text):
    """The stand-in netlist from the text of build/netlist/sa_latch.spice."""
    header, lines = devices(text)
    found = [device(line) for line in lines]
    grouped = []
    for label, pattern in GROUPS:
        members = [entry for entry in found if re.fullmatch(pattern, entry[0])]
        if members:
            grouped.append((label, members))
    placed = [entry[0] for _, members in grouped for entry in members]
    left = [entry[0] for entry in found if entry[0] not in placed]
    if left:
        raise StandInError(f"no group for {', '.join(left)}")
    if len(placed) != len(set(placed)):
        raise StandInError("a device falls in two groups")

    # columns aligned over the whole netlist
    rows = [[name, *nodes, model, *kept] for _, members in grouped for name, nodes, model, kept in members]
    widths = [max(len(row[i]) for row in rows if i < len(row)) for i in range(max(map(len, rows)))]
    out = BANNER + ["", header]
    for label, members in grouped:
        out += ["", f"* {label}"]
        for name, nodes, model, kept in members:
            row = [name, *nodes, model, *kept]
            out.append(" ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip())
    return "\n".join(out + ["", ".ends", ""])


def main(argv):
    source = Path(argv[0]) if argv else SOURCE
    try:
        text = stand_in(source.read_text())
    except (OSError, StandInError) as error:
        print(f"stand_in: {source}: {error}", file=sys.stderr)
        return 1
    TARGET.write_text(text)
    print(f"stand_in: wrote {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
