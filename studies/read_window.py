#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# read_window.py    read bit line falls and the fixed VREF window
# ------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from radiant_cells import geometry

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("build") / "signoff" / "gc16x16.sim.read_window" / "spec" / "read_window"
SIGNOFF = ["signoff", "sim", "signoff/gc16x16.toml", "read_window",
           "--corner", "tt,ss,ff,sf,fs", "--at", "temp=-40,85", "--at", "vdd=1.08,1.32"]

STEP_PS       = 50
RECORD_PS     = 5000
TABLE_STEP_PS = 250
TIMES_PS      = np.arange(0, RECORD_PS + STEP_PS, STEP_PS)

CORNERS      = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 85)
SUPPLIES     = (1.08, 1.32)
LEVELS       = (0.2, 0.3, 0.4)

# latch offset limit
OFFSET_MV   = 30
# 3 sigma of nfet_01v8_lvt threshold mismatch at 0.42/0.15
MISMATCH_MV = 66
NEEDED_MV   = 2 * (OFFSET_MV + MISMATCH_MV)

CROSSING_TITLE = "Table 2. '0' fall at the moment each point's '1' has fallen by 0.2, 0.3 and 0.4 V."
ENVELOPE_TITLE = "Table 3. Largest '0' fall and smallest '1' fall over the 20 points."

NUMBER   = r"[-+]?(?:(?i:nan|inf(?:inity)?)|(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FALL     = re.compile(rf"rbl_fall_(zero|one)_(\d+)ps\s*=\s*({NUMBER})")
POINTISH = re.compile(r"[a-z]+_temp_[^_]+_vdd_[^_]+")


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp:   float
    vdd:    float

    @property
    def name(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:.2f} V"

    @property
    def key(self):
        return f"{self.corner}_{self.temp:g}_{self.vdd:.2f}".replace("-", "m").replace(".", "v")

    @property
    def folder(self):
        return f"{self.corner}_temp_{float(self.temp)}_vdd_{float(self.vdd)}"


POINTS = tuple(Point(corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES)


@dataclass(frozen=True)
class Window:
    time_ps:    int
    zero_mv:    float
    zero_point: Point
    one_mv:     float
    one_point:  Point
    width_mv:   float

    @property
    def delta_mv(self):
        return (self.zero_mv + self.one_mv) / 2

    @property
    def exists(self):
        return self.width_mv > 0

    @property
    def enough(self):
        return self.width_mv >= NEEDED_MV


@dataclass(frozen=True)
class Crossing:
    point:   Point
    level:   float
    time_ps: float
    zero_mv: float


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def parse_log(text):
    """The '0' and '1' falls (V) at every step of one run's log."""
    falls = {"zero": {}, "one": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("rbl_fall_"):
            continue
        found = FALL.fullmatch(line)
        if not found:
            raise WindowError(f"unparsed line {line!r}")
        level, step, value = found.group(1), int(found.group(2)), float(found.group(3))
        if step in falls[level]:
            raise WindowError(f"rbl_fall_{level}_{step}ps is given twice")
        if not math.isfinite(value):
            raise WindowError(f"rbl_fall_{level}_{step}ps is {found.group(3)}")
        falls[level][step] = value

    if not falls["zero"] and not falls["one"]:
        raise WindowError("no rbl_fall_ lines")
    steps = [int(step) for step in TIMES_PS]
    for level in ("zero", "one"):
        for step in steps:
            if step not in falls[level]:
                raise WindowError(f"no rbl_fall_{level}_{step}ps")
        extra = sorted(set(falls[level]) - set(steps))
        if extra:
            raise WindowError(f"rbl_fall_{level}_{extra[0]}ps is not a {STEP_PS} ps step of 0 to {RECORD_PS} ps")
    return (np.array([falls["zero"][step] for step in steps]),
            np.array([falls["one"][step] for step in steps]))


def read_runs(folder):
    """Falls of the 20 points from their run folders, in the order of POINTS."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WindowError(f"no run folder {folder}")
    known = {point.folder for point in POINTS}
    for entry in sorted(folder.iterdir()):
        if POINTISH.fullmatch(entry.name) and entry.name not in known:
            raise WindowError(f"{entry} is not one of the {len(POINTS)} points")

    table = {}
    for point in POINTS:
        log = folder / point.folder / "run.log"
        if not (folder / point.folder).is_dir():
            raise WindowError(f"no run of {point.name} ({folder / point.folder})")
        if not log.is_file():
            raise WindowError(f"no {log}")
        try:
            table[point] = parse_log(log.read_text(errors="replace"))
        except WindowError as error:
            raise WindowError(f"{log}: {error}") from None
    return table


def simulate():
    done = subprocess.run(SIGNOFF, cwd=ROOT)
    if done.returncode != 0:
        raise WindowError(f"signoff sim exited with status {done.returncode}")


# ------------------------------------------------------------------------------
# Window and crossings
# ------------------------------------------------------------------------------

def envelope(table):
    """Per step: the largest '0' fall and the smallest '1' fall over the points."""
    if not table:
        raise WindowError("no points")
    points = list(table)
    zeros = np.array([table[point][0] for point in points])
    ones  = np.array([table[point][1] for point in points])
    steps = []
    for index, time in enumerate(TIMES_PS):
        zero_at = int(np.argmax(zeros[:, index]))
        one_at  = int(np.argmin(ones[:, index]))
        zero, one = zeros[zero_at, index], ones[one_at, index]

        # Rounded to the microvolt, so that float noise cannot carry a width across 0 mV or the 192 mV needed.
        width = round(1000 * (one - zero), 3) + 0.0
        steps.append(Window(int(time), 1000 * zero, points[zero_at], 1000 * one, points[one_at], width))
    return steps


def widest_window(table):
    return max(envelope(table), key=lambda window: window.width_mv)


def crossing_time(one, level):
    """First time (ps) the fall reaches level, between steps on a straight line; None if never."""
    reached = np.nonzero(one >= level)[0]
    if len(reached) == 0:
        return None
    index = int(reached[0])
    if index == 0:
        return 0.0
    before, after = one[index - 1], one[index]
    return float(TIMES_PS[index - 1] + STEP_PS * (level - before) / (after - before))


def crossings(table):
    """For each point and level, in that order: when its '1' fall reaches the level, and its '0' fall then."""
    found = []
    for point, (zero, one) in table.items():
        for level in LEVELS:
            time = crossing_time(np.asarray(one), level)
            if time is None:
                raise WindowError(f"the '1' fall of {point.name} never reaches {level} V in {RECORD_PS} ps")
            found.append(Crossing(point, level, time, 1000 * float(np.interp(time, TIMES_PS, zero))))
    return found


def worst(found, level):
    """The crossing at level with the largest '0' fall, the earlier listed on a tie."""
    return max((crossing for crossing in found if crossing.level == level), key=lambda crossing: crossing.zero_mv)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def widest_line(window):
    return (f"widest window = {window.width_mv:.1f} mV at {window.time_ps} ps after RWL rises, "
            f"VREF = VDD - {window.delta_mv:.1f} mV "
            f"(largest '0' fall {window.zero_mv:.1f} mV at {window.zero_point.name}, "
            f"smallest '1' fall {window.one_mv:.1f} mV at {window.one_point.name})")


def verdict(window):
    if not window.exists:
        return "fixed window: none"
    if window.enough:
        return (f"fixed window: {window.width_mv:.1f} mV, "
                f"enough for {OFFSET_MV} mV offset and {MISMATCH_MV} mV mismatch on each side")
    return f"fixed window: {window.width_mv:.1f} mV, short of the {NEEDED_MV} mV that offset and mismatch need"


def worst_line(crossing):
    return (f"worst point at a '1' fall of {crossing.level} V: {crossing.point.name}, "
            f"'0' fall {crossing.zero_mv:.1f} mV at {crossing.time_ps:.0f} ps")


def columns(rows, align):
    """Rows of text cells in columns, aligned as align says per column: l left, r right."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(align))]
    lines = []
    for row in rows:
        cells = [value.ljust(width) if side == "l" else value.rjust(width)
                 for value, width, side in zip(row, widths, align)]
        lines.append("  ".join(cells).rstrip())
    return lines


def crossing_rows(table, found, header):
    """Per point: its name, then the time and '0' fall at each level."""
    rows = [header]
    for point in table:
        row = [point.name]
        for crossing in found:
            if crossing.point == point:
                row += [f"{crossing.time_ps:.0f}", f"{crossing.zero_mv:.1f}"]
        rows.append(row)
    return rows


def envelope_rows(steps, header):
    rows = [header]
    for step in steps:
        rows.append([str(step.time_ps), f"{step.zero_mv:.1f}", step.zero_point.name,
                     f"{step.one_mv:.1f}", step.one_point.name, f"{step.width_mv:.1f}"])
    return rows


def report(table, shown):
    """The whole stdout report."""
    steps = envelope(table)
    found = crossings(table)
    widest = widest_window(table)
    lines = [f"read window of {len(table)} points from {shown}", ""]

    header = ["time (ps)", "largest '0' fall (mV)", "at", "smallest '1' fall (mV)", "at", "window (mV)"]
    lines += columns(envelope_rows(steps, header), "rrlrlr") + [""]

    header = ["point"]
    for level in LEVELS:
        header += [f"time at {level} V (ps)", "'0' fall (mV)"]
    lines += columns(crossing_rows(table, found, header), "l" + "rr" * len(LEVELS)) + [""]

    lines += [widest_line(widest), verdict(widest)]
    lines += [worst_line(worst(found, level)) for level in LEVELS]
    return "\n".join(lines) + "\n"


def list_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def tables(table, shown):
    """The reStructuredText include: crossings per point, then the envelope every TABLE_STEP_PS."""
    header = ["Point"]
    for level in LEVELS:
        header += [f"Time at {level} V (ps)", f"'0' fall at {level} V (mV)"]
    per_point = crossing_rows(table, crossings(table), header)

    steps = [step for step in envelope(table) if step.time_ps % TABLE_STEP_PS == 0]
    header = ["Time (ps)", "Largest '0' fall (mV)", "At", "Smallest '1' fall (mV)", "At", "Window (mV)"]
    over_points = envelope_rows(steps, header)

    lines = [f".. Generated by studies/read_window.py from {shown}; do not edit.", ""]
    lines += list_table(CROSSING_TITLE, per_point) + [""]
    lines += list_table(ENVELOPE_TITLE, over_points)
    return "\n".join(lines) + "\n"


def fall_csv(table, shown):
    """Every fall of every point at every step, in volts."""
    header = ["time_ps"]
    for point in table:
        header += [f"{point.key}_zero_v", f"{point.key}_one_v"]
    lines = [f"# generated by studies/read_window.py from {shown}", ",".join(header)]
    for index, time in enumerate(TIMES_PS):
        row = [str(int(time))]
        for zero, one in table.values():
            row += [f"{zero[index]:.4f}", f"{one[index]:.4f}"]
        lines.append(",".join(row))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Read bit line falls over corners and the widest fixed VREF window.")
    parser.add_argument("--runs", help="run folder to read instead of running signoff first")
    parser.add_argument("--table", help="reStructuredText include to write the two tables to")
    parser.add_argument("--csv", help="CSV file to write every fall to")
    arguments = parser.parse_args(argv)

    try:
        if arguments.runs:
            folder, shown = Path(arguments.runs), arguments.runs
        else:
            simulate()
            folder, shown = ROOT / RUNS, str(RUNS)
        table = read_runs(folder)
        text = report(table, shown)
        texts = {}
        if arguments.table:
            texts[Path(arguments.table)] = tables(table, shown)
        if arguments.csv:
            texts[Path(arguments.csv)] = fall_csv(table, shown)
    except WindowError as error:
        print(f"read_window: {error}", file=sys.stderr)
        return 2

    print(text, end="")
    geometry.write_atomically([(target, lambda temporary, text=text: Path(temporary).write_text(text))
                               for target, text in texts.items()])
    return 0


if __name__ == "__main__":
    sys.exit(main())
