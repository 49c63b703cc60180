import argparse
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# CUT SIZES
CONTACT = 0.16  # Cnt.a
CONTACT_SPACE = 0.18  # Cnt.b
CONTACT_ENCLOSURE = 0.07  # Cnt.c
VIA = 0.19  # V1.a, V2.a

# COLUMN FRAME
# The array's column pitch, which every column leaf keeps; odd columns are mirrored.
COLUMN_PITCH = 3.79


def column_x(column, x):
    """x of a point at x in the frame of an unmirrored column."""
    return (column + 1) * COLUMN_PITCH - x if column % 2 else column * COLUMN_PITCH + x


def grid(value):
    return int(round(value * 1000))


class Drawing:
    """Boxes in um on one cell, each also drawn point-mirrored about mirror_point when it is set."""

    def __init__(self, layout, cell, mirror_point=None):
        self.layout = layout
        self.cell = cell
        self.mirror_point = mirror_point

    def box(self, layer, x0, y0, x1, y1):
        boxes = [(x0, y0, x1, y1)]
        if self.mirror_point:
            cx, cy = self.mirror_point
            boxes.append((cx - x1, cy - y1, cx - x0, cy - y0))
        index = self.layout.layer(*layer)
        for left, bottom, right, top in boxes:
            self.cell.shapes(index).insert(db.Box(grid(left), grid(bottom), grid(right), grid(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, CONTACT)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def contact_column(self, x, bottom, width):
        """As many contacts as fit up a diffusion of this width; returns their centres."""
        count = int((width - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
        pitch = CONTACT + CONTACT_SPACE
        first = bottom + width / 2 - (count - 1) * pitch / 2
        centres = [first + k * pitch for k in range(count)]
        for y in centres:
            self.contact(x, y)
        return centres

    def tie_row(self, x0, x1, y, substrate):
        """A strip of substrate (pSD) or well tie from x0 to x1, contacted every 0.68 um."""
        half = CONTACT / 2 + CONTACT_ENCLOSURE
        self.box(ACTIV, x0, y - half, x1, y + half)
        if substrate:
            self.box(PSD, x0 - 0.03, y - half - 0.03, x1 + 0.03, y + half + 0.03)
        count = int((x1 - x0 - 2 * half) / 0.68) + 1
        span = (count - 1) * 0.68
        start = (x0 + x1) / 2 - span / 2
        for index in range(count):
            self.contact(start + index * 0.68, y)

    def label(self, layer, text, x, y, pin_box=None):
        if pin_box:
            self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.Box(*[grid(v) for v in pin_box]))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def write_png(gds, png, width=900, height=700, box=None):
    """A picture of the whole layout, or of box (a DBox in um) at width pixels wide."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
        height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


def draw_leaf(name, description, draw, png_size=(900, 700), png_box=None):
    """Command line of a leaf's drawing script: draw(layout) writes build/gds/NAME.gds, and --png a picture."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "gds"), help="folder for the GDS")
    parser.add_argument("--png", help="also write a picture here")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    gds = os.path.join(arguments.output, f"{name}.gds")
    layout.write(gds)
    if arguments.png:
        write_png(gds, arguments.png, *png_size, box=png_box)
