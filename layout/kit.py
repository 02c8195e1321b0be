# sky130A layer numbers and drawing primitives shared by the layout scripts
import klayout.db as db

# numbers from sky130A.lyp (the .map file lists routing layers only)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "li1_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16),
    "met4_pin": (71, 16), "boundary": (235, 4),
}

GRID = 0.005


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, cell, layer, x1, y1, x2, y2, size=0.17, space=0.17):
        """Centred array of square cuts inside the given box."""
        pitch = size + space
        nx = max(1, int((x2 - x1 + space + 1e-6) // pitch))
        ny = max(1, int((y2 - y1 + space + 1e-6) // pitch))
        x0 = round((x1 + x2 - nx * pitch + space) / 2 / GRID) * GRID
        y0 = round((y1 + y2 - ny * pitch + space) / 2 / GRID) * GRID
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(cell, layer, x, y, x + size, y + size)
        return x0, y0, x0 + nx * pitch - space, y0 + ny * pitch - space

    def label(self, cell, layer, name, x1, y1, x2, y2):
        """Pin shape and text on a metal layer, read by Magic as a port."""
        self.box(cell, layer + "_pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        cell.shapes(self.index[layer + "_pin"]).insert(text)

    # via stacks, centred on (x, y); the pads meet each layer's enclosure rules

    def via(self, cell, cut, lower, upper, x, y, size, lower_short, lower_long, upper_rule, vertical):
        """Cut with its lower pad (the long enclosures along the given direction) and its upper pad."""
        self.square(cell, cut, x, y, size)
        long, short = size / 2 + lower_long, size / 2 + lower_short
        w, h = (short, long) if vertical else (long, short)
        self.box(cell, lower, x - w, y - h, x + w, y + h)
        if upper_rule is None:
            self.box(cell, upper, x - w, y - h, x + w, y + h)
        else:
            self.square(cell, upper, x, y, size + 2 * upper_rule)

    def via1(self, cell, x, y, vertical=True):
        """met1 to met2, both pads alike"""
        self.via(cell, "via", "met1", "met2", x, y, 0.15, 0.055, 0.085, None, vertical)

    def via2(self, cell, x, y, vertical=True):
        """met2 to met3"""
        self.via(cell, "via2", "met2", "met3", x, y, 0.2, 0.04, 0.085, 0.065, vertical)

    def via3(self, cell, x, y, vertical=True):
        """met3 to met4"""
        self.via(cell, "via3", "met3", "met4", x, y, 0.2, 0.06, 0.09, 0.065, vertical)

    def wire(self, cell, layer, points, width):
        """Manhattan path of rectangles with square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def box_t(self, cell, layer, trans, x1, y1, x2, y2):
        """Box given in a placed cell's own coordinates"""
        cell.shapes(self.index[layer]).insert(trans * db.DBox(x1, y1, x2, y2))
