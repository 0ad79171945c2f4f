# ------------------------------------------------------------------------------
# __init__.py    layout primitives for gain-cell memory on SKY130
# ------------------------------------------------------------------------------

from .primitives import guard_ring, pair, tile

__all__ = ["pair", "guard_ring", "tile"]
