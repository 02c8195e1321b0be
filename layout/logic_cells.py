# Minimum-size logic cells of the comparator (3.64 um rows): epc_inv and epc_tg
import klayout.db as db

# rows, bottom to top
HEIGHT = 3.64
EDGE = 0.18                       # n-well overlap of pdiff and the n-tap at the cell edge
NDIFF = (0.73, 1.15)              # w = 0.42
PDIFF = (2.49, 2.91)
NWELL_Y = 1.90
CONTACT_Y = {"n": 0.94, "p": 2.70}

# Gate contacts sit on three tracks in the gap. The lowest licon is 0.19 above ndiff (licon.14),
# and the highest is 0.235 below pdiff (licon.9 plus the psdm enclosure). The 0.37 pitch fits a
# 0.23 met1 pad and a space.
TRACKS = (1.425, 1.795, 2.165)

# Contact and gate columns alternate at 0.34 um. A contact centre is then 0.18 from the gate,
# which leaves 0.17 of li1 space between a drain strap and a gate pad on the next column.
COLUMN = 0.34
CUT = 0.17
FULL_GATE = (NDIFF[0] - 0.13, PDIFF[1] + 0.13)
INV_WIDTH = 4 * COLUMN


class LogicCells:
    def __init__(self, kit):
        self.kit = kit

    def pad(self, cell, x, y, tall=False):
        """mcon with a met1 pad of 0.085 um2, long along the track unless tall."""
        self.kit.square(cell, "mcon", x, y, CUT)
        w, h = (0.115, 0.185) if tall else (0.185, 0.115)
        self.kit.box(cell, "met1", x - w, y - h, x + w, y + h)

    def transistor(self, cell, x, y1, y2):
        """Vertical 0.15 um poly gate centred on x."""
        self.kit.box(cell, "poly", x - 0.075, y1, x + 0.075, y2)

    def gate_contact(self, cell, x, track):
        """Poly pad, licon, li1 and mcon stacked on one track of the gap."""
        y = TRACKS[track]
        self.kit.box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.kit.square(cell, "licon", x, y, CUT)
        self.kit.box(cell, "li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.pad(cell, x, y)

    def diff_contact(self, cell, x, row, strap_to=None):
        """licon and li1 on a diffusion column, strapped to the rail or to a height when asked."""
        y = CONTACT_Y[row]
        self.kit.square(cell, "licon", x, y, CUT)
        self.kit.box(cell, "li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        if strap_to == "rail":
            strap_to = 0.3 if row == "n" else HEIGHT - 0.3
        if strap_to is not None:
            self.kit.box(cell, "li1", x - 0.085, min(y, strap_to), x + 0.085, max(y, strap_to))

    def rails(self, cell, x1, x2):
        """Taps, implants, n-well and vdd/vss rails over one stretch of the row."""
        box = self.kit.box
        box(cell, "psdm", x1, 0, x2, 0.595)
        box(cell, "nsdm", x1, HEIGHT - 0.595, x2, HEIGHT)
        box(cell, "tap", x1 + EDGE, 0.18, x2 - EDGE, 0.46)
        box(cell, "tap", x1 + EDGE, HEIGHT - 0.46, x2 - EDGE, HEIGHT - 0.18)
        box(cell, "nsdm", x1, 0.595, x2, NDIFF[1] + 0.125)
        box(cell, "psdm", x1, PDIFF[0] - 0.125, x2, HEIGHT - 0.595)
        box(cell, "nwell", x1, NWELL_Y, x2, HEIGHT)
        box(cell, "npc", x1, NDIFF[1] + 0.04, x2, PDIFF[0] - 0.09)
        for y in (0.32, HEIGHT - 0.32):
            self.kit.contacts(cell, "licon", x1 + EDGE + 0.12, y - 0.085, x2 - EDGE - 0.12, y + 0.085)
            box(cell, "li1", x1, y - 0.17, x2, y + 0.17)
            self.kit.contacts(cell, "mcon", x1 + EDGE, y - 0.085, x2 - EDGE, y + 0.085, space=0.19)
        box(cell, "met1", x1, 0, x2, 0.48)
        box(cell, "met1", x1, HEIGHT - 0.48, x2, HEIGHT)

    def diffusion(self, cell, x1, x2):
        self.kit.box(cell, "diff", x1 + EDGE, NDIFF[0], x2 - EDGE, NDIFF[1])
        self.kit.box(cell, "diff", x1 + EDGE, PDIFF[0], x2 - EDGE, PDIFF[1])

    def inverter(self, layout):
        """epc_inv: sources on the left, drain strap on the right; a at (0.68, 1.425), y at (1.02, 1.795)"""
        cell = layout.create_cell("epc_inv")
        self.rails(cell, 0, INV_WIDTH)
        self.diffusion(cell, 0, INV_WIDTH)
        self.transistor(cell, 2 * COLUMN, *FULL_GATE)
        self.gate_contact(cell, 2 * COLUMN, 0)
        self.diff_contact(cell, COLUMN, "n", "rail")
        self.diff_contact(cell, COLUMN, "p", "rail")
        self.diff_contact(cell, 3 * COLUMN, "n", CONTACT_Y["p"])
        self.diff_contact(cell, 3 * COLUMN, "p")
        self.pad(cell, 3 * COLUMN, TRACKS[1])
        self.kit.box(cell, "boundary", 0, 0, INV_WIDTH, HEIGHT)
        return cell

    def transmission_gate(self, layout):
        """epc_tg: split gate, en on the bottom track and enb on the top one; a, y on the middle track"""
        cell = layout.create_cell("epc_tg")
        self.rails(cell, 0, INV_WIDTH)
        self.diffusion(cell, 0, INV_WIDTH)
        self.transistor(cell, 2 * COLUMN, FULL_GATE[0], TRACKS[0])
        self.transistor(cell, 2 * COLUMN, TRACKS[2], FULL_GATE[1])
        self.gate_contact(cell, 2 * COLUMN, 0)
        self.gate_contact(cell, 2 * COLUMN, 2)
        for x in (COLUMN, 3 * COLUMN):
            self.diff_contact(cell, x, "n", CONTACT_Y["p"])
            self.diff_contact(cell, x, "p")
            self.pad(cell, x, TRACKS[1])
        self.kit.box(cell, "boundary", 0, 0, INV_WIDTH, HEIGHT)
        return cell
