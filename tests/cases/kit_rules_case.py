"""Small layouts with known answers for the kit rule measurements."""

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
TOPMETAL2 = (134, 0)
METAL_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
                "TopMetal2": (134, 0)}


def write(path, shapes):
    """Shapes are (layer, x0, y0, x1, y1) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    """A 0.3 um square substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 0.3, y + 0.3), (PSD, x - 0.1, y - 0.1, x + 0.4, y + 0.4)]


def n_active(x, y, length=0.3):
    return [(ACTIV, x, y, x + length, y + 0.3)]


def wide_line(layer, width, length, neighbours):
    """A line of the given width along x from 0, and neighbours above it as (space, width, run)."""
    shapes = [(layer, 0, 0, length, width)]
    bottom = width
    for space, neighbour_width, run in neighbours:
        shapes.append((layer, 0, bottom + space, run, bottom + space + neighbour_width))
        bottom += space + neighbour_width
    return shapes
