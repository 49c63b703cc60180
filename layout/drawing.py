import os

import klayout.db as db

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
VIA = 0.19  # V1.a, V2.a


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

    def label(self, layer, text, x, y, pin_box=None):
        if pin_box:
            self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.Box(*[grid(v) for v in pin_box]))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def write_png(gds, png, width=900, height=700):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
