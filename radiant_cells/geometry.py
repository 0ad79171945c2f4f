# ------------------------------------------------------------------------------
# geometry.py    klayout.db helpers for shapes, contacts and vias
# ------------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit

DBU = 0.001
R = kit.RULES


def snap(value):
    """Round a length in um to the kit's manufacturing grid."""
    grid = R["grid"]
    return round(round(value / grid) * grid, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*kit.LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer and return it as a DBox."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty rectangle on {name}: {box}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def square(cell, name, x, y, size):
    half = size / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def label(cell, metal, text, x, y):
    """A port label on a metal's label layer, in the given cell."""
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.LABELS[metal])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def label_ports(cell, drawn, order):
    """Label each port of order at the centre of its (metal, DBox) in drawn, and describe them."""
    described = {}
    for port in order:
        metal, box = drawn[port]
        label(cell, metal, port, box.center().x, box.center().y)
        described[port] = {"layer": metal, "box": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)]}
    return described


def outline(cell):
    """The cell's bounding box as width, height and area in um."""
    box = cell.dbbox()
    return {"width_um": round(box.width(), 4), "height_um": round(box.height(), 4),
            "area_um2": round(box.width() * box.height(), 4)}


def region(cell, name, recursive=True):
    index = layer(cell.layout(), name)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


# ------------------------------------------------------------------------------
# Cuts and their metal
# ------------------------------------------------------------------------------

def pad(x, y, size, enclose, enclose_end, vertical):
    """Box around a cut of given size: enclose on two sides, enclose_end on the other two."""
    half = size / 2
    ex, ey = (enclose, enclose_end) if vertical else (enclose_end, enclose)
    return (x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def mcon(cell, x, y, vertical=True):
    """li1 to met1 contact with its met1 pad."""
    square(cell, "mcon", x, y, R["mcon"])
    return rect(cell, "met1", *pad(x, y, R["mcon"], R["met1_enclose_mcon"], R["met1_enclose_mcon_end"], vertical))


def via(cell, x, y, vertical=True, vertical2=None):
    """met1 to met2 via with pads on both metals; vertical2 turns the met2 pad apart."""
    square(cell, "via", x, y, R["via"])
    rect(cell, "met1", *pad(x, y, R["via"], R["met1_enclose_via"], R["met1_enclose_via_end"], vertical))
    vertical2 = vertical if vertical2 is None else vertical2
    return rect(cell, "met2", *pad(x, y, R["via"], R["met2_enclose_via"], R["met2_enclose_via_end"], vertical2))


def via2(cell, x, y, vertical=True):
    """met2 to met3 via with pads on both metals."""
    square(cell, "via2", x, y, R["via2"])
    rect(cell, "met2", *pad(x, y, R["via2"], R["met2_enclose_via2"], R["met2_enclose_via2_end"], vertical))
    enclose = R["met3_enclose_via2"]
    return rect(cell, "met3", *pad(x, y, R["via2"], enclose, enclose, vertical))


SIDES = ("bottom", "top", "left", "right")


def extend_to_outline(cell, name, outline, reach, sides=SIDES):
    """Carry each edge of a layer that faces one of the outline's sides within reach out to it.

    A mirrored neighbour's copy then merges with it instead of breaking a spacing rule."""
    layout = cell.layout()
    frame = outline.to_itype(layout.dbu)
    reach = round(reach / layout.dbu)
    shapes = region(cell, name, False).merged()
    fills = db.Region()
    # Edges run clockwise around the shapes, so the inside lies to the right of each edge.
    for edge in shapes.edges().each():
        low_x, high_x = sorted((edge.p1.x, edge.p2.x))
        low_y, high_y = sorted((edge.p1.y, edge.p2.y))
        if "bottom" in sides and edge.dy() == 0 and edge.dx() < 0 and 0 < low_y - frame.bottom < reach:
            fills.insert(db.Box(low_x, frame.bottom, high_x, low_y))
        elif "top" in sides and edge.dy() == 0 and edge.dx() > 0 and 0 < frame.top - low_y < reach:
            fills.insert(db.Box(low_x, low_y, high_x, frame.top))
        elif "left" in sides and edge.dx() == 0 and edge.dy() > 0 and 0 < low_x - frame.left < reach:
            fills.insert(db.Box(frame.left, low_y, low_x, high_y))
        elif "right" in sides and edge.dx() == 0 and edge.dy() < 0 and 0 < frame.right - low_x < reach:
            fills.insert(db.Box(low_x, low_y, frame.right, high_y))
    replace(cell, name, (shapes + fills).merged())


def replace(cell, name, shapes):
    """Replace every shape of one layer in cell by a region."""
    index = layer(cell.layout(), name)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def licon(cell, x, y):
    square(cell, "licon", x, y, R["licon"])


def copy_shapes(source, cell, trans):
    """Copy every drawn shape of source on the kit's layers into cell, transformed, with its properties.

    The source may belong to another layout."""
    layout = cell.layout()
    origin = source.layout()
    for name in kit.LAYERS:
        source_index = origin.find_layer(*kit.LAYERS[name])
        if source_index is None:
            continue
        index = layer(layout, name)
        for shape in source.shapes(source_index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(trans)
                if shape.prop_id:
                    cell.shapes(index).insert(polygon, layout.properties_id(origin.properties(shape.prop_id)))
                else:
                    cell.shapes(index).insert(polygon)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

class LayoutError(ValueError):
    """A layout file that is missing, unreadable or not of one top cell."""


def read_top(path):
    """Read a layout file and return (layout, its one top cell)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def public_mode():
    """The mode that an ordinary new file gets under the current umask."""
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def write_atomically(outputs):
    """Call write(temporary) beside each (path, write) of outputs, then rename every result.

    Nothing is renamed until every write has succeeded, so a failure leaves no
    partial file and no earlier file replaced. Each file gets the umask's ordinary mode."""
    temporaries = []
    try:
        for path, write in outputs:
            path = Path(path)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
            os.close(handle)
            temporaries.append((temporary, path))
            write(temporary)
            os.chmod(temporary, public_mode())
        for temporary, path in temporaries:
            os.replace(temporary, path)
    finally:
        for temporary, _ in temporaries:
            if os.path.exists(temporary):
                os.unlink(temporary)


def write_layout(layout, cell, path):
    """Write one cell and its children as GDS with no time stamps, so builds compare byte for byte."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = cell.name
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
