# ------------------------------------------------------------------------------
# estimates.py    sense offset from a DC sweep, against the bisection
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

# sweep file of the offset bench, in its run folder
SWEEP_FILE   = "offset_sweep.txt"
SWEEP_NAMES  = ("vd", "da_current", "db_current")
LEAST_POINTS = 3

# figures of one offset run, from its deck and its post script
BISECTION = "offset_mv"
ESTIMATE  = "offset_dc_mv"
LOGS      = ("run.log", "post.log")
SAMPLE    = re.compile(r"(?P<point>.+)_sample_(?P<number>\d+)")


class Agreement(NamedTuple):
    """Band of the least-squares slope of offset_mv on offset_dc_mv over one point's samples."""
    low: float
    high: float
    least_samples: int


# The sweep sees the input pair alone, so the latch's own share scatters the
# bisection about the estimate. In the sign-off of the extracted latch the slope
# lay between 1.03 and 1.13 at the four offset points. An estimate at twice,
# half or minus the true offset moves the slope by a factor of 0.5, 2 or -1,
# outside the band.
AGREEMENT = Agreement(low=0.7, high=1.4, least_samples=10)


class EstimateError(Exception):
    """An estimate or comparison could not be made: a missing or garbled input."""


class Sample(NamedTuple):
    folder: Path
    point: str
    number: int
    offset_mv: float
    offset_dc_mv: float


# ------------------------------------------------------------------------------
# DC sweep
# ------------------------------------------------------------------------------

def read_sweep(path):
    """The columns vd, da_current and db_current of a sweep written by wrdata, as lists of floats."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise EstimateError(f"{path}: cannot be read: {error.strerror}") from None
    if not lines:
        raise EstimateError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in SWEEP_NAMES if name not in header]
    if missing:
        raise EstimateError(f"{path}: no column {', '.join(missing)} in its first line")
    table = []
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise EstimateError(f"{path}: line {number} is not {len(header)} numbers: {' '.join(row)[:80]}")
        table.append(values)
    if len(table) < LEAST_POINTS:
        raise EstimateError(f"{path}: {len(table)} points, fewer than {LEAST_POINTS}")
    columns = {name: [values[header.index(name)] for values in table] for name in SWEEP_NAMES}
    if any(later <= earlier for earlier, later in zip(columns["vd"], columns["vd"][1:])):
        raise EstimateError(f"{path}: vd does not rise from line to line")
    return columns["vd"], columns["da_current"], columns["db_current"]


def dc_offset_mv(path):
    """The input difference at which the pair's drain currents are equal, in mV.

    Positive where the RBL side carries less current at equal inputs, the sign of offset_mv."""
    vd, da, db = read_sweep(path)
    difference = [a - b for a, b in zip(da, db)]
    crossings = []
    for i in range(len(vd) - 1):
        here, there = difference[i], difference[i + 1]
        if here == 0:
            crossings.append((vd[i], i))
        elif here*there < 0:
            crossings.append((vd[i] + here*(vd[i + 1] - vd[i])/(here - there), i))
    if difference[-1] == 0:
        crossings.append((vd[-1], len(vd) - 2))
    if not crossings:
        raise EstimateError(f"{path}: the drain currents do not cross between vd = "
                            f"{1000*vd[0]:g} and {1000*vd[-1]:g} mV")
    if len(crossings) > 1:
        where = ", ".join(f"{1000*value:.2f}" for value, _ in crossings)
        raise EstimateError(f"{path}: the drain currents cross {len(crossings)} times, at vd = {where} mV")
    value, i = crossings[0]
    if difference[i + 1] <= difference[i]:
        raise EstimateError(f"{path}: the RBL side's current falls through the VREF side's at "
                            f"vd = {1000*value:.2f} mV, so the inputs or drains are swapped")
    return 1000*value


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def figure(text, name, where):
    """The one value printed as 'name = number' in a log."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise EstimateError(f"{where}: no {name}")
    if len(found) > 1:
        raise EstimateError(f"{where}: {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise EstimateError(f"{where}: {name} = {found[0]} is not a number")
    return value


def read_sample(folder):
    """One sample's run folder, named POINT_sample_N, with offset_mv and offset_dc_mv in its logs."""
    folder = Path(folder)
    named = SAMPLE.fullmatch(folder.name)
    if not named:
        raise EstimateError(f"{folder}: not a sample's run folder (POINT_sample_N)")
    if not (folder / LOGS[0]).is_file():
        raise EstimateError(f"{folder}: no {LOGS[0]}")
    text = "\n".join((folder / log).read_text(errors="replace") for log in LOGS if (folder / log).is_file())
    return Sample(folder, named["point"], int(named["number"]),
                  figure(text, BISECTION, folder), figure(text, ESTIMATE, folder))


def read_samples(paths):
    """Every sample of one point, from sample run folders or folders that hold them."""
    folders = []
    for path in map(Path, paths):
        if not path.is_dir():
            raise EstimateError(f"{path}: no such folder")
        if SAMPLE.fullmatch(path.name):
            folders.append(path)
        else:
            folders += sorted(child for child in path.iterdir() if child.is_dir() and SAMPLE.fullmatch(child.name))
    folders = list(dict.fromkeys(folder.resolve() for folder in folders))
    if not folders:
        raise EstimateError(f"no sample run folders in {', '.join(map(str, paths)) or 'no folder'}")
    samples = sorted(map(read_sample, folders), key=lambda sample: sample.number)
    points = sorted({sample.point for sample in samples})
    if len(points) > 1:
        raise EstimateError(f"samples of {len(points)} points ({', '.join(points)}); give one point's")
    numbers = [sample.number for sample in samples]
    if len(set(numbers)) != len(numbers):
        raise EstimateError(f"{points[0]}: a sample number appears twice")
    return samples


def slope(samples):
    """Least-squares slope of offset_mv on offset_dc_mv, and their correlation."""
    estimate = [sample.offset_dc_mv for sample in samples]
    bisection = [sample.offset_mv for sample in samples]
    mean_e, mean_b = sum(estimate)/len(estimate), sum(bisection)/len(bisection)
    spread_e = sum((e - mean_e)**2 for e in estimate)
    spread_b = sum((b - mean_b)**2 for b in bisection)
    joint = sum((e - mean_e)*(b - mean_b) for e, b in zip(estimate, bisection))
    if spread_e == 0 or spread_b == 0:
        raise EstimateError(f"{samples[0].point}: the {'estimates' if spread_e == 0 else 'offsets'} "
                            f"of all {len(samples)} samples are equal, so no slope can be fitted")
    return joint/spread_e, joint/math.sqrt(spread_e*spread_b)


def compare(samples, agreement=AGREEMENT):
    """Hold one point's bisections against their estimates. Returns (passed, one line)."""
    if len(samples) < agreement.least_samples:
        raise EstimateError(f"{len(samples)} samples, fewer than {agreement.least_samples}")
    fitted, correlation = slope(samples)
    found = (f"offset estimate at {samples[0].point}: {len(samples)} samples, slope of offset_mv on "
             f"offset_dc_mv {fitted:.3f}, correlation {correlation:.2f}, band {agreement.low:g} to {agreement.high:g}")
    if agreement.low <= fitted <= agreement.high:
        return True, f"{found}: PASS"
    return False, f"{found}: FAIL"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise EstimateError(message)


def parser():
    top = Parser(prog="python3 -m radiant_cells.estimates", description="Sense offset estimate from a DC sweep.")
    commands = top.add_subparsers(dest="command", parser_class=Parser, required=True)
    sweep = commands.add_parser("sweep", help="print offset_dc_mv from one run's sweep file")
    sweep.add_argument("file", nargs="?", help=f"sweep file (default $SIGNOFF_DIR/{SWEEP_FILE})")
    against = commands.add_parser("compare", help="hold one point's bisections against their estimates")
    against.add_argument("folders", nargs="*", help="sample run folders, or folders that hold one point's")
    return top


def main(argv=None):
    try:
        options = parser().parse_args(argv)
        if options.command == "sweep":
            path = options.file
            if path is None:
                if not os.environ.get("SIGNOFF_DIR"):
                    raise EstimateError("no sweep file given and SIGNOFF_DIR is not set")
                path = Path(os.environ["SIGNOFF_DIR"]) / SWEEP_FILE
            print(f"{ESTIMATE} = {dc_offset_mv(path):.3f}")
            return 0
        passed, line = compare(read_samples(options.folders))
        print(line)
        return 0 if passed else 1
    except EstimateError as error:
        print(f"offset estimate: {error}: FAIL", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
