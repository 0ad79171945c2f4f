# ------------------------------------------------------------------------------
# cli.py    the radiant command
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

from . import devices, geometry, kit, layout_check, primitives
from .cells import gc3t1d, gc_column, precharge, sa_latch

# cell kind: its drawing module and the name of the cell it draws
CELLS = {"3t1d": (gc3t1d, "gc3t1d"), "sa_latch": (sa_latch, "sa_latch"), "precharge": (precharge, "precharge"),
         "gc_column": (gc_column, "gc_column")}
BITCELL_OPTIONS = ("write", "read", "diode", "write_w", "write_l", "diode_w", "diode_l", "read_w", "read_l")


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

    cell = commands.add_parser("cell", help="draw a bitcell or a column cell")
    cell.add_argument("kind", help="cell kind: " + ", ".join(CELLS))
    defaults = gc3t1d.Sizes()
    cell.add_argument("--write", help=f"bitcell write device (default {defaults.write})")
    cell.add_argument("--read", help=f"bitcell read devices (default {defaults.read})")
    cell.add_argument("--diode", help=f"bitcell gated diode (default {defaults.diode})")
    for name in BITCELL_OPTIONS[3:]:
        cell.add_argument("--" + name.replace("_", "-"), type=float,
                          help=f"bitcell {name.replace('_', ' ')} in um (default {getattr(defaults, name)})")
    cell.add_argument("--size", action="append", default=[], metavar="NAME=VALUE",
                      help="one size of the sense amplifier, by its name in sa_latch.Sizes (repeatable)")
    cell.add_argument("-o", "--output", required=True, help="GDS to write; a JSON description goes beside it")

    pair = commands.add_parser("pair", help="draw a matched pair")
    pair.add_argument("--dev", required=True, help="device: " + ", ".join(kit.DEVICES))
    pair.add_argument("--w", type=float, required=True, help="finger width in um")
    pair.add_argument("--l", type=float, required=True, help="gate length in um")
    pair.add_argument("--fingers", type=int, default=4, help="active fingers of both sides (default %(default)s)")
    pair.add_argument("--pattern", default="ABBA", help="ABBA or ABAB (default %(default)s)")
    pair.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end (default %(default)s)")
    pair.add_argument("--sources", default="joined",
                      help="joined, one source S, or split, SA and SB for two matched switches (default %(default)s)")
    pair.add_argument("-o", "--output", required=True, help="GDS to write; its top cell takes the file's name")

    ring = commands.add_parser("ring", help="draw a guard ring around the top cell of a GDS")
    ring.add_argument("--kind", required=True, help="ptap or ntap")
    ring.add_argument("--around", required=True, help="GDS whose top cell the ring closes around")
    ring.add_argument("--port", default="B", help="the ring's port, tied to the cell's met2 of that name (default %(default)s)")
    ring.add_argument("-o", "--output", required=True, help="GDS to write; its top cell takes the file's name")

    array = commands.add_parser("tile", help="abut copies of the top cell of a GDS into an array")
    array.add_argument("--of", required=True, help="GDS whose top cell is tiled")
    array.add_argument("--rows", type=int, required=True, help="rows of the array")
    array.add_argument("--cols", type=int, required=True, help="columns of the array")
    array.add_argument("--mirror", default="both",
                       help="neighbours mirrored about their shared edge: " + ", ".join(primitives.MIRRORS)
                       + " (default %(default)s)")
    array.add_argument("-o", "--output", required=True, help="GDS to write; its top cell takes the file's name")

    check = commands.add_parser("check", help="check that every pair has a closed ring and dummy fingers")
    check.add_argument("layouts", nargs="+", help="GDS files")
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

def gds_output(arguments):
    """The GDS output and its JSON description, refused before any drawing if unwritable."""
    output = Path(arguments.output)
    if output.suffix.lower() != ".gds":
        raise Failure(f"{output}: the output must end in .gds")
    described = output.with_suffix(".json")
    check_outputs(output, described)
    return output, described


def read_cell(path):
    """The one top cell of a GDS, refused unless drawn in the package's database unit."""
    layout, cell = geometry.read_top(path)
    if abs(layout.dbu - geometry.DBU) > 1e-12:
        raise Failure(f"{path}: database unit {layout.dbu:g} um, expected {geometry.DBU:g}")
    return layout, cell


def write_cell(layout, cell, output, described, description):
    text = json.dumps(description, indent=2, sort_keys=True) + "\n"
    write_outputs([(output, lambda temporary: geometry.write_layout(layout, cell, temporary)),
                   (described, lambda temporary: Path(temporary).write_text(text))])


def pairs_of(path, cell):
    """The pairs that the description beside a GDS states, or else those its layout records, and a note.

    A GDS written from the Python API has no description, so the records on its
    pairs' diffusion stand in, and the note says so."""
    beside = path.with_suffix(".json")
    if beside.is_file():
        try:
            return [record.described() for record in layout_check.described_pairs(path)], ""
        except layout_check.CheckError as error:
            raise Failure(str(error)) from None
    try:
        records = [primitives.PairRecord.of_texts(texts).described() for _, texts in primitives.found_pairs(cell)]
    except ValueError as error:
        raise Failure(f"{path}: a pair in it: {error}") from None
    return records, f"; pairs taken from the layout, as no {beside.name} lies beside it"


def port_table(cell):
    return {name: [{"layer": metal, "at": [round(point.x, 4), round(point.y, 4)]} for metal, point in places]
            for name, places in sorted(primitives.ports(cell).items())}


def draw_cell(arguments):
    if arguments.kind not in CELLS:
        raise Failure(f"unknown cell kind {arguments.kind!r}; known: {', '.join(CELLS)}")
    given = {name: getattr(arguments, name) for name in BITCELL_OPTIONS if getattr(arguments, name) is not None}
    if given and arguments.kind != "3t1d":
        option = "--" + next(iter(given)).replace("_", "-")
        raise Failure(f"{option} sizes the bitcell and does not apply to {arguments.kind}")
    if arguments.size and arguments.kind != "sa_latch":
        raise Failure(f"--size sizes the sense amplifier and does not apply to {arguments.kind}")
    given.update(latch_sizes(arguments.size))
    output, described = gds_output(arguments)
    module, name = CELLS[arguments.kind]
    try:
        sizes = module.Sizes(**given)
    except ValueError as error:
        raise Failure(str(error)) from None
    layout = geometry.new_layout()
    cell, description = module.draw(layout, sizes, name=name, cache=arguments.cache)
    description["sizes"] = dataclasses.asdict(sizes)
    write_cell(layout, cell, output, described, description)
    return f"{output}: {cell.name}, {description['width_um']:g} x {description['height_um']:g} um", 0


def latch_sizes(pairs):
    """Sizes of the sense amplifier from NAME=VALUE texts, each typed as its field."""
    fields = {field.name: field.type for field in dataclasses.fields(sa_latch.Sizes)}
    sizes = {}
    for text in pairs:
        name, equals, value = text.partition("=")
        if not equals or not value:
            raise Failure(f"--size {text!r} is not NAME=VALUE")
        if name not in fields:
            raise Failure(f"--size {name} is no size of sa_latch; known: {', '.join(fields)}")
        kind = fields[name] if isinstance(fields[name], type) else {"float": float, "int": int, "bool": bool,
                                                                     "str": str}[fields[name]]
        if kind is bool:
            if value not in ("true", "false"):
                raise Failure(f"--size {name} takes true or false, not {value!r}")
            sizes[name] = value == "true"
            continue
        try:
            sizes[name] = kind(value)
        except ValueError:
            raise Failure(f"--size {name} must be {kind.__name__}, not {value!r}") from None
    return sizes


def draw_pair(arguments):
    output, described = gds_output(arguments)
    layout = geometry.new_layout()
    cell = primitives.pair(arguments.dev, arguments.w, arguments.l, fingers=arguments.fingers,
                           pattern=arguments.pattern, dummies=arguments.dummies, name=output.stem,
                           layout=layout, cache=arguments.cache, sources=arguments.sources)
    record = primitives.PairRecord(arguments.dev, arguments.w, arguments.l, arguments.fingers, arguments.dummies)
    description = {"cell": cell.name, "kit": kit.NAME, "primitive": "pair", "device": arguments.dev,
                   "w_um": arguments.w, "l_um": arguments.l, "fingers": arguments.fingers,
                   "pattern": arguments.pattern, "dummies": arguments.dummies, "sources": arguments.sources,
                   **geometry.outline(cell), "pairs": [record.described()],
                   "ports": port_table(cell)}
    write_cell(layout, cell, output, described, description)
    return f"{output}: {cell.name}, {description['width_um']:g} x {description['height_um']:g} um", 0


def draw_ring(arguments):
    if arguments.kind not in primitives.RINGS:
        raise Failure(f"unknown ring kind {arguments.kind!r}; known: {', '.join(primitives.RINGS)}")
    output, described = gds_output(arguments)
    around = Path(arguments.around)
    layout, cell = read_cell(around)
    pairs, note = pairs_of(around, cell)
    inner = cell.name
    primitives.guard_ring(cell, arguments.kind, port=arguments.port)
    cell.name = output.stem
    description = {"cell": cell.name, "kit": kit.NAME, "primitive": "guard_ring", "kind": arguments.kind,
                   "around": inner, "port": arguments.port, **geometry.outline(cell), "pairs": pairs,
                   "ports": port_table(cell)}
    write_cell(layout, cell, output, described, description)
    if not pairs:
        note += f"; {inner} holds no pair, so the ring guards no pair and stands on its own net {arguments.port}"
    return f"{output}: {cell.name}, {arguments.kind} ring, {description['width_um']:g} x {description['height_um']:g} um{note}", 0


def draw_tile(arguments):
    output, described = gds_output(arguments)
    source = Path(arguments.of)
    layout, cell = read_cell(source)
    pairs, note = pairs_of(source, cell)
    array = primitives.tile(cell, arguments.rows, arguments.cols, mirror=arguments.mirror, name=output.stem)
    naming = primitives.tile_names(cell)
    description = {"cell": array.name, "kit": kit.NAME, "primitive": "tile", "of": cell.name,
                   "rows": arguments.rows, "cols": arguments.cols, "mirror": arguments.mirror,
                   **geometry.outline(array), "pairs": pairs * (arguments.rows * arguments.cols),
                   "port_names": naming, "ports": port_table(array)}
    write_cell(array.layout(), array, output, described, description)
    lines = [f"{output}: {array.name}, {arguments.rows} x {arguments.cols} of {cell.name}, "
             f"{description['width_um']:g} x {description['height_um']:g} um{note}"]
    # A port that spans neither the width nor the height gets a name that the user never gave.
    own = [port for port, how in naming.items() if how == "cell"]
    if own:
        lines.append(f"{cell.name}'s {', '.join(own)} span{'s' * (len(own) == 1)} neither its width nor its "
                     f"height, so each copy's is named PORT_ROW_COL ({own[0]}_0_0 is {own[0]} of row 0, column 0)")
    return "\n".join(lines), 0


def check_layouts(arguments):
    lines, passed = layout_check.report(arguments.layouts)
    return "\n".join(lines), 0 if passed else 1


COMMANDS = {"cell": draw_cell, "pair": draw_pair, "ring": draw_ring, "tile": draw_tile, "check": check_layouts}


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        kit.check_kit(arguments.kit)
        text, status = COMMANDS[arguments.command](arguments)
        print(text)
        return status
    except (Failure, ValueError, RuntimeError, OSError) as error:
        print(f"radiant: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
