# ------------------------------------------------------------------------------
# shapes.py    layout queries shared by the cell tests
# ------------------------------------------------------------------------------

import klayout.db as db

from radiant_cells import geometry, primitives


def outside(layout, cell, width, height):
    """Every shape of cell and its children that reaches past the outline (0, 0, width, height)."""
    outline = db.DBox(0, 0, width, height).to_itype(layout.dbu)
    found = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            if not box.inside(outline):
                found.append((str(layout.get_info(index)), box.to_dtype(layout.dbu)))
            shapes.next()
    return found


def on_metal(cell, name):
    """(metal, covered) for each label of name in cell, covered when its metal lies under the label."""
    found = []
    for metal, point in primitives.ports(cell).get(name, []):
        probe = db.Region(db.DBox(point, point).enlarged(0.001, 0.001).to_itype(cell.layout().dbu))
        found.append((metal, (probe - geometry.region(cell, metal)).is_empty()))
    return found


def drawn(module, cache):
    """A cell module's default drawing in a layout of its own, as (cell, description)."""
    layout = geometry.new_layout()
    cell, description = module.draw(layout, cache=cache)
    cell.owned_layout = layout
    return cell, description


def poly_contacts_short_of_npc(cell, enclosure):
    """Boxes where npc encloses a poly contact of cell or its children by less than enclosure (um), or leaves it out.

    This is the kit's KLayout rule licon.15 on one cell, the cell's own npc alone."""
    dbu = cell.layout().dbu
    contacts = (geometry.region(cell, "licon") & geometry.region(cell, "poly")).merged()
    if contacts.is_empty():
        raise ValueError(f"{cell.name} has no poly contact, so the npc enclosure has nothing to judge")
    npc = geometry.region(cell, "npc").merged()
    found = [pair.bbox().to_dtype(dbu)
             for pair in npc.enclosing_check(contacts, round(enclosure / dbu), metrics=db.Metrics.Euclidian).each()]
    found += [polygon.bbox().to_dtype(dbu) for polygon in (contacts - npc).each()]
    return found
