#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pair_sweep.py    DRC and LVS of ringed pairs over sizes
# ------------------------------------------------------------------------------

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from radiant_cells import geometry, layout_check, primitives

ROOT = Path(__file__).resolve().parents[1]
WORK = Path("build") / "sweep"
CONFIG = WORK / "pairs.toml"
REPORT = Path("build") / "signoff" / "pairs" / "report.json"
SIGNOFF_MINUTES = 30

RINGS = {"n": "ptap", "p": "ntap"}

# device, W (um), L (um), fingers, pattern, dummies
COMBINATIONS = [
    ("nfet_01v8_lvt", 0.42, 0.15, 2, "ABAB", 1),
    ("nfet_01v8_lvt", 0.42, 0.15, 4, "ABBA", 1),
    ("nfet_01v8_lvt", 1.00, 0.50, 4, "ABBA", 1),
    ("nfet_01v8_lvt", 1.00, 0.50, 8, "ABBA", 1),
    ("nfet_01v8_lvt", 2.00, 0.15, 6, "ABAB", 1),
    ("nfet_01v8_lvt", 4.00, 1.00, 8, "ABBA", 2),
    ("nfet_01v8_lvt", 0.50, 1.00, 4, "ABAB", 2),
    ("nfet_01v8_lvt", 4.00, 0.25, 2, "ABAB", 1),
    ("nfet_01v8_lvt", 1.50, 0.35, 8, "ABAB", 1),
    ("nfet_01v8_lvt", 0.42, 1.00, 8, "ABBA", 1),
    ("nfet_01v8",     0.42, 0.15, 8, "ABBA", 1),
    ("nfet_01v8",     3.00, 0.50, 4, "ABAB", 1),
    ("pfet_01v8_lvt", 1.00, 0.50, 4, "ABAB", 1),
    ("pfet_01v8_lvt", 0.42, 0.35, 2, "ABAB", 1),
    ("pfet_01v8_lvt", 0.42, 0.35, 4, "ABBA", 1),
    ("pfet_01v8_lvt", 2.00, 1.00, 8, "ABBA", 1),
    ("pfet_01v8_lvt", 4.00, 0.35, 6, "ABAB", 2),
    ("pfet_01v8_lvt", 1.00, 0.50, 8, "ABBA", 2),
    ("pfet_01v8",     0.42, 0.15, 4, "ABBA", 1),
    ("pfet_01v8",     4.00, 0.15, 8, "ABAB", 1),
    ("pfet_01v8",     1.00, 1.00, 2, "ABAB", 1),
    ("pfet_01v8",     2.50, 0.15, 4, "ABBA", 2),
]


# ------------------------------------------------------------------------------
# Cells and configuration
# ------------------------------------------------------------------------------

def name_of(index):
    return f"sweep_{index:02d}"


def draw(cache):
    """Draw every ringed pair and its schematic; return [(name, combination, kind)]."""
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "gds").mkdir(parents=True)
    (WORK / "netlist").mkdir(parents=True)
    drawn = []
    for index, (device, w, l, fingers, pattern, dummies) in enumerate(COMBINATIONS, 1):
        name = name_of(index)
        kind = RINGS[device[0]]
        layout = geometry.new_layout()
        cell = primitives.pair(device, w, l, fingers, pattern, dummies, name=name, layout=layout, cache=cache)
        primitives.guard_ring(cell, kind)
        geometry.write_layout(layout, cell, WORK / "gds" / f"{name}.gds")
        text = primitives.netlist(name, device, w, l, fingers, pattern, dummies)
        (WORK / "netlist" / f"{name}.spice").write_text(text)
        drawn.append((name, (device, w, l, fingers, pattern, dummies), kind))
    return drawn


def configuration(drawn):
    cells = ", ".join(f'"{name}"' for name, _, _ in drawn)
    lines = [
        "# pairs.toml    sign-off configuration of the pair sweep, written by studies/pair_sweep.py",
        'kind = "analog"',
        'kit  = "sky130"',
        "",
        "[library]",
        f"cells     = [{cells}]",
        f'layout    = "{WORK}/gds/{{cell}}.gds"',
        f'schematic = "{WORK}/netlist/{{cell}}.spice"',
    ]
    for name, _, _ in drawn:
        lines += ["", "[[cell]]", f'name  = "{name}"', f'ports = "{" ".join(primitives.PAIR_PORTS)}"']
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def results(report, drawn, layouts=WORK / "gds"):
    """Per cell: DRC and LVS verdicts, area, and the layout check's verdict."""
    checks = report["checks"]
    for needed in ("drc", "lvs"):
        if needed not in checks:
            raise RuntimeError(f"{REPORT} has no {needed} check")
    rows = []
    for name, combination, kind in drawn:
        verdicts = {}
        for check in ("drc", "lvs"):
            items = [item for item in checks[check]["items"]
                     if item["name"] == name or item["name"].startswith(name + "/")]
            if not items:
                raise RuntimeError(f"{REPORT} has no {check} item for {name}")
            failed = [item for item in items if item["status"] != "pass"]
            verdicts[check] = "pass" if not failed else "FAIL: " + "; ".join(item["text"] for item in failed)
        area = report["figures"].get(f"{name}.area_um2")
        if area is None:
            raise RuntimeError(f"{REPORT} has no area of {name}")
        device, w, l, fingers, _, dummies = combination
        stated = {"pairs": [primitives.PairRecord(device, w, l, fingers, dummies).described()]}
        found = layout_check.check(Path(layouts) / f"{name}.gds", stated)
        verdicts["layout check"] = "pass" if found.passed else "FAIL"
        rows.append((name, combination, kind, area, verdicts))
    return rows


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("git describe failed: " + done.stderr.strip())
    return done.stdout.strip()


def table(rows, made_on):
    """The result table as reStructuredText."""
    header = ("Cell", "Device", "W (um)", "L (um)", "Fingers", "Pattern", "Dummies", "Ring",
              "Area (um2)", "DRC", "LVS", "Layout check")
    body = []
    for name, (device, w, l, fingers, pattern, dummies), kind, area, verdicts in rows:
        body.append((name, device, f"{w:.2f}", f"{l:.2f}", str(fingers), pattern, str(dummies), kind,
                     f"{area:.2f}", verdicts["drc"], verdicts["lvs"], verdicts["layout check"]))
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    render = lambda row: "  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip()
    table_rows = [rule, render(header), rule] + [render(row) for row in body] + [rule]
    lines = [f".. Generated by studies/pair_sweep.py (make pair-sweep) on commit {made_on}; do not edit.", "",
             f".. table:: Table 5. Pair sweep, ``make pair-sweep`` on commit {made_on}.", ""]
    lines += ["   " + row for row in table_rows]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC and LVS of ringed pairs over sizes, patterns and rings.")
    parser.add_argument("--cache", default="build/devices", help="device cache folder")
    parser.add_argument("--table", help="reStructuredText file to write the result table to")
    arguments = parser.parse_args(argv)

    made_on = commit()
    drawn = draw(arguments.cache)
    CONFIG.write_text(configuration(drawn))
    if REPORT.exists():
        REPORT.unlink()
    done = subprocess.run(["signoff", "run", str(CONFIG), "--only", "drc,lvs"], timeout=SIGNOFF_MINUTES * 60)
    if not REPORT.is_file():
        print(f"pair_sweep: signoff wrote no {REPORT} (exit {done.returncode})", file=sys.stderr)
        return 1
    rows = results(json.loads(REPORT.read_text()), drawn)
    text = table(rows, made_on)
    print(text)
    if arguments.table:
        Path(arguments.table).write_text(text)
    failed = [row[0] for row in rows if any(verdict != "pass" for verdict in row[4].values())]
    print(f"pair sweep: {len(rows)} cells, {len(failed)} failed{': ' + ', '.join(failed) if failed else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
