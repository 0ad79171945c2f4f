# ------------------------------------------------------------------------------
# cli.py    the radiant command
# ------------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from . import devices, geometry, kit
from .cells import gc3t1d

CELLS = {"3t1d": "gc3t1d"}


class Failure(Exception):
    """A user error, reported in one line."""


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


def parser():
    top = Parser(prog="radiant", description="Layout primitives for gain-cell memory on SKY130.")
    top.add_argument("--kit", default=kit.NAME, help="process kit (default %(default)s)")
    top.add_argument("--cache", default=str(devices.CACHE), help="device cache folder (default %(default)s)")
    commands = top.add_subparsers(dest="command", parser_class=Parser, required=True)

    cell = commands.add_parser("cell", help="draw a bitcell")
    cell.add_argument("kind", help="bitcell kind: " + ", ".join(CELLS))
    defaults = gc3t1d.Sizes()
    cell.add_argument("--write", default=defaults.write, help="write device (default %(default)s)")
    cell.add_argument("--read", default=defaults.read, help="read devices (default %(default)s)")
    cell.add_argument("--diode", default=defaults.diode, help="gated diode (default %(default)s)")
    for name in ("write_w", "write_l", "diode_w", "diode_l", "read_w", "read_l"):
        cell.add_argument("--" + name.replace("_", "-"), type=float, default=getattr(defaults, name),
                          help=f"{name.replace('_', ' ')} in um (default %(default)s)")
    cell.add_argument("-o", "--output", required=True, help="GDS to write; a JSON description goes beside it")
    return top


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def check_outputs(*paths):
    """Refuse, before any drawing, an output that is a folder or lies under a file."""
    for path in paths:
        if path.is_dir():
            raise Failure(f"{path}: is a folder, not a file")
        existing = next(parent for parent in path.parents if parent.exists())
        if not existing.is_dir():
            raise Failure(f"{path}: {existing} is not a folder")
        if not os.access(existing, os.W_OK | os.X_OK):
            raise Failure(f"{path}: cannot write into {existing}")


def make_folders(folder):
    """Create folder and its missing parents, and return those created, deepest first."""
    missing = []
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    for created in reversed(missing):
        created.mkdir()
    return missing


def write_outputs(outputs):
    """Write every (path, writer) atomically, making missing folders; on an error remove those folders."""
    created = []
    try:
        for path, _ in outputs:
            created = make_folders(path.parent) + created
        geometry.write_atomically(outputs)
    except BaseException:
        for folder in created:
            try:
                folder.rmdir()
            except OSError:
                pass
        raise


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def draw_cell(arguments):
    if arguments.kind not in CELLS:
        raise Failure(f"unknown cell kind {arguments.kind!r}; known: {', '.join(CELLS)}")
    output = Path(arguments.output)
    if output.suffix.lower() != ".gds":
        raise Failure(f"{output}: the output must end in .gds")
    described = output.with_suffix(".json")
    check_outputs(output, described)
    sizes = gc3t1d.Sizes(write=arguments.write, read=arguments.read, diode=arguments.diode,
                         write_w=arguments.write_w, write_l=arguments.write_l,
                         diode_w=arguments.diode_w, diode_l=arguments.diode_l,
                         read_w=arguments.read_w, read_l=arguments.read_l)
    layout = geometry.new_layout()
    cell, description = gc3t1d.draw(layout, sizes, name=CELLS[arguments.kind], cache=arguments.cache)
    description["sizes"] = {key: getattr(sizes, key) for key in sizes.__dataclass_fields__}
    text = json.dumps(description, indent=2, sort_keys=True) + "\n"
    write_outputs([(output, lambda temporary: geometry.write_layout(layout, cell, temporary)),
                   (described, lambda temporary: Path(temporary).write_text(text))])
    return f"{output}: {cell.name}, {description['width_um']:g} x {description['height_um']:g} um"


COMMANDS = {"cell": draw_cell}


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        kit.check_kit(arguments.kit)
        print(COMMANDS[arguments.command](arguments))
        return 0
    except (Failure, ValueError, RuntimeError, OSError) as error:
        print(f"radiant: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
