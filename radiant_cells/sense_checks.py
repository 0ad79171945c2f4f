# ------------------------------------------------------------------------------
# sense_checks.py    sense amplifier figures from files its benches write
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NoReturn

# trip points file of the carry-over bench, in its run folder
CARRY_OVER_FILE = "carry_over.txt"
TRIP_NAMES      = ("fresh", "plus_2ns", "minus_2ns", "plus_1ns", "minus_1ns")


class CheckError(Exception):
    """A figure could not be made: a missing or garbled input."""


# ------------------------------------------------------------------------------
# Carry-over
# ------------------------------------------------------------------------------

def read_trip_points(path: str | Path) -> dict[str, float]:
    """The five trip points of a carry-over file, in mV, one 'name number' line each."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot be read: {error.strerror}") from None
    trips: dict[str, float] = {}
    lines: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in TRIP_NAMES:
            raise CheckError(f"{path}: line {number} is not a trip point name and a number: {line.strip()[:80]}")
        name = words[0]
        if name in trips:
            raise CheckError(f"{path}: {name} is given twice, on lines {lines[name]} and {number}")
        try:
            value = float(words[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"{path}: line {number}: {name} = {words[1]} is not a number")
        trips[name], lines[name] = value, number
    missing = [name for name in TRIP_NAMES if name not in trips]
    if missing:
        raise CheckError(f"{path}: no line for {', '.join(missing)}")
    return trips


def carry_over(trips: dict[str, float]) -> dict[str, float]:
    """Shifts of the trip point after a previous decision, against the fresh one, in mV."""
    shifts = {name: trips[name] - trips["fresh"] for name in TRIP_NAMES[1:]}
    return {
        "carry_over_mv":       max(abs(shifts["plus_2ns"]), abs(shifts["minus_2ns"])),
        "carry_over_plus_mv":  shifts["plus_2ns"],
        "carry_over_minus_mv": shifts["minus_2ns"],
        "carry_over_1ns_mv":   max(abs(shifts["plus_1ns"]), abs(shifts["minus_1ns"])),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message: str) -> NoReturn:
        raise CheckError(message)


def parser() -> Parser:
    top = Parser(prog="python3 -m radiant_cells.sense_checks", description="Sense amplifier figures from bench files.")
    commands = top.add_subparsers(dest="command", parser_class=Parser, required=True)
    shifts = commands.add_parser("carry_over", help="print the carry-over figures of one run's trip points")
    shifts.add_argument("file", nargs="?",
                        help=f"trip points file (default $SIGNOFF_DIR/{CARRY_OVER_FILE}, else ./{CARRY_OVER_FILE})")
    return top


def main(argv: list[str] | None = None) -> int:
    try:
        options = parser().parse_args(argv)
        path = options.file or Path(os.environ.get("SIGNOFF_DIR") or ".") / CARRY_OVER_FILE
        for name, value in carry_over(read_trip_points(path)).items():
            print(f"{name} = {value:.4f}")
        return 0
    except CheckError as error:
        print(f"sense check: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
