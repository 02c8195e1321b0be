# Comparator logic block: pair XORs, collapse detector, hand-off filter, ready gate and output sampler
import klayout.db as db

try:
    from . import logic_cells as lc
except ImportError:
    import logic_cells as lc

H = lc.HEIGHT
T1, T2, T3 = lc.TRACKS
COL = lc.COLUMN
INV = lc.INV_WIDTH
XOR_WIDTH = 2 * INV + 10 * COL
DET_WIDTH = 12 * COL
READY_WIDTH = 10 * COL
FILTER_WIDTH = 10 * COL

# block frame: connection column, cell area, rows
COLUMN_EDGE = 2.0
WIDTH = COLUMN_EDGE + 2 * XOR_WIDTH
TOP = 26.80
VSS_STRAP = (0.20, 0.60)
VDD_STRAP = (1.00, 1.40)

# rows: bottom, flipped
# They abut at a 3.64 um pitch instead of sharing a 0.48 um rail like the ring's gap rows, because the
# tap contacts of epc_inv sit 0.32 um from its edge and two overlapping rows would half-overlap them.
# The XOR rows 3 and 4 meet at y 13.40, the middle of the input lines; rows 2 and 5 mirror each other.
ROWS = {1: (2.48, False), 2: (6.12, True), 3: (9.76, False), 4: (13.40, True), 5: (17.04, False),
        6: (20.68, True)}

# local heights of the access vias, below the lowest and above the highest track
DOWN, UP = 0.80, 2.84

# input lines (block y), top-level tracks 0.30 wide ending at x 0.60
LINE = {"n0": 16.47, "n1": 15.87, "n2": 15.27, "n3": 14.67, "n4": 14.07,
        "n5": 10.33, "n6": 10.93, "n7": 11.53, "n8": 12.13, "n9": 12.73}
START_Y = 13.40
LINE_START = 0.60

# met3 lines of the sampler (row 2) and of the dummy latch (row 5), mirror images about y 13.40
READYB_LINE, READY_LINE = 8.30, 7.50
READYB_LINE_5, READY_LINE_5 = 2 * START_Y - READYB_LINE, 2 * START_Y - READY_LINE

# met4 columns that cross the rows
READYB_M4, START_M4, READY_M4, QUIET_M4 = 5.90, 6.76, 7.82, 12.60

# ready gate in row 1
READY_X = 5.44

# MIM cap of the hand-off filter, 3 x 3 um, above the filter in row 6
CAPM = (7.00, 23.66, 10.00, 26.66)


# cells

def _get(layout, name, build):
    cell = layout.cell(name)
    return cell if cell is not None else build()


def _track(kit, cell, x1, x2, y):
    kit.box(cell, "met1", min(x1, x2) - 0.115, y - 0.115, max(x1, x2) + 0.115, y + 0.115)


def _riser(kit, cell, x, y1, y2):
    kit.box(cell, "met1", x - 0.115, min(y1, y2) - 0.115, x + 0.115, max(y1, y2) + 0.115)


def _xor(kit, cells, layout, inv):
    """epc_pair without its input inverters ia and ib: ja, the complex gate, jb mirrored"""
    cell = layout.create_cell("epc_logic_xor")
    cell.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(XOR_WIDTH, 0))))
    core = INV
    cells.rails(cell, core, core + 10 * COL)
    cells.diffusion(cell, core, core + 10 * COL)

    # gate order bc ac ab bb, one diffusion strip for both stacks:
    # nmos  vss | bc | s1 | ac | x | ab | s2 | bb | vss
    # pmos  t   | bc | vdd | ac | t | ab | x  | bb | t
    gate_x = [core + 2 * COL * (k + 1) for k in range(4)]
    contact_x = [core + COL + 2 * COL * k for k in range(5)]
    for x, level in zip(gate_x, (2, 1, 0, 0)):
        cells.transistor(cell, x, *lc.FULL_GATE)
        cells.gate_contact(cell, x, level)
    cells.diff_contact(cell, contact_x[0], "n", "rail")
    cells.diff_contact(cell, contact_x[4], "n", "rail")
    cells.diff_contact(cell, contact_x[1], "p", "rail")

    # x: nmos drain up to the top track, jog past the ab gate, pmos drain down; pin on the nmos contact
    cells.diff_contact(cell, contact_x[2], "n", T3)
    cells.diff_contact(cell, contact_x[3], "p", T3)
    kit.box(cell, "li1", contact_x[2] - 0.085, T3 - 0.085, contact_x[3] + 0.085, T3 + 0.085)
    cells.pad(cell, contact_x[2], lc.CONTACT_Y["n"], tall=True)

    # t: met1 along the pmos contacts
    for x in contact_x[0::2]:
        cells.diff_contact(cell, x, "p")
        cells.pad(cell, x, lc.CONTACT_Y["p"])
    kit.box(cell, "met1", contact_x[0] - 0.185, lc.CONTACT_Y["p"] - 0.115, contact_x[4] + 0.185,
            lc.CONTACT_Y["p"] + 0.115)

    # ab and bb on the bottom track, from the source column of ja or jb through its input pad
    _track(kit, cell, COL, gate_x[2], T1)
    _track(kit, cell, gate_x[3], XOR_WIDTH - COL, T1)
    # ac on the middle track, bc rises to the top track to pass over it
    _track(kit, cell, 3 * COL, gate_x[1], T2)
    _riser(kit, cell, XOR_WIDTH - 3 * COL, T2, T3)
    _track(kit, cell, gate_x[0], XOR_WIDTH - 3 * COL, T3)
    kit.box(cell, "boundary", 0, 0, XOR_WIDTH, H)
    return cell


def _det(kit, cells, layout):
    """collapse detector: five parallel pfets to edge, five series nfets from edge to vss"""
    cell = layout.create_cell("epc_logic_det")
    cells.rails(cell, 0, DET_WIDTH)
    cells.diffusion(cell, 0, DET_WIDTH)
    # nmos  edge | x0 | e1 | x1 | e2 | x2 | e3 | x3 | e4 | x4 | vss
    # pmos  edge | x0 | vdd | x1 | edge | x2 | vdd | x3 | edge | x4 | vdd
    for k in range(5):
        cells.transistor(cell, 2 * COL * (k + 1), *lc.FULL_GATE)
        cells.gate_contact(cell, 2 * COL * (k + 1), 0)
    contact_x = [COL + 2 * COL * k for k in range(6)]
    cells.diff_contact(cell, contact_x[0], "n", lc.CONTACT_Y["p"])
    cells.diff_contact(cell, contact_x[5], "n", "rail")
    for x in contact_x[1::2]:
        cells.diff_contact(cell, x, "p", "rail")
    for x in contact_x[0::2]:
        cells.diff_contact(cell, x, "p")
        cells.pad(cell, x, lc.CONTACT_Y["p"])
    # edge strap along the pmos contacts, out to the right edge towards xf1
    kit.box(cell, "met1", contact_x[0] - 0.185, lc.CONTACT_Y["p"] - 0.115, DET_WIDTH,
            lc.CONTACT_Y["p"] + 0.115)
    kit.box(cell, "boundary", 0, 0, DET_WIDTH, H)
    return cell


def _ready(kit, cells, layout):
    """ready gate: NAND of start and quiet into readyb, and the ready driver"""
    cell = layout.create_cell("epc_logic_ready")
    box = kit.box
    cells.rails(cell, 0, READY_WIDTH)
    # The driver has W 0.5 nmos and two W 0.5 pmos fingers (W 1 in all); its diffusion is taller
    # than the row's, from column 5 on, so the implants reach further into the gap there.
    step = 5 * COL
    box(cell, "nsdm", step - 0.3, 0.595, READY_WIDTH, 1.355)
    box(cell, "psdm", step - 0.3, 2.285, READY_WIDTH, H - 0.595)
    box(cell, "diff", lc.EDGE, lc.NDIFF[0], step + 0.16, lc.NDIFF[1])
    box(cell, "diff", step, lc.NDIFF[0], 7 * COL + 0.16, 1.23)
    box(cell, "diff", lc.EDGE, lc.PDIFF[0], step + 0.16, lc.PDIFF[1])
    box(cell, "diff", step, 2.41, READY_WIDTH - lc.EDGE, lc.PDIFF[1])

    # nmos  readyb | start | r1n | quiet | vss | readyb | ready
    # pmos  vdd | start | readyb | quiet | vdd | readyb | ready | readyb | vdd
    for x in (2 * COL, 4 * COL, 6 * COL):
        cells.transistor(cell, x, *lc.FULL_GATE)
    cells.transistor(cell, 8 * COL, T2, lc.FULL_GATE[1])
    cells.gate_contact(cell, 2 * COL, 2)         # start
    cells.gate_contact(cell, 4 * COL, 0)         # quiet
    cells.gate_contact(cell, 6 * COL, 1)         # readyb, both driver gates
    box(cell, "poly", 6 * COL, T2 - 0.165, 8 * COL + 0.075, T2 + 0.165)

    # readyb: nmos drain up to the bottom track, jog, pmos drain down; met1 to the driver gates
    cells.diff_contact(cell, COL, "n", T1)
    cells.diff_contact(cell, 3 * COL, "p", T1)
    box(cell, "li1", COL - 0.085, T1 - 0.085, 3 * COL + 0.085, T1 + 0.085)
    cells.pad(cell, 3 * COL, T2)
    _track(kit, cell, 3 * COL, 6 * COL, T2)
    cells.diff_contact(cell, COL, "p", "rail")
    cells.diff_contact(cell, 5 * COL, "n", "rail")
    cells.diff_contact(cell, 5 * COL, "p", "rail")
    cells.diff_contact(cell, 9 * COL, "p", "rail")
    # ready: drain strap with a pad on the top track
    cells.diff_contact(cell, 7 * COL, "n", lc.CONTACT_Y["p"])
    cells.diff_contact(cell, 7 * COL, "p")
    cells.pad(cell, 7 * COL, T3)
    box(cell, "boundary", 0, 0, READY_WIDTH, H)
    return cell


def _filter(kit, cells, layout):
    """xf2 and xf3: pfet W/L 0.42/0.15 and nfet W/L 0.42/2 from hold, gated by edgeb"""
    cell = layout.create_cell("epc_logic_filter")
    box = kit.box
    cells.rails(cell, 0, FILTER_WIDTH)
    box(cell, "diff", lc.EDGE, lc.NDIFF[0], FILTER_WIDTH - lc.EDGE, lc.NDIFF[1])
    box(cell, "diff", lc.EDGE, lc.PDIFF[0], 3 * COL + 0.18, lc.PDIFF[1])
    # nmos  vss | edgeb, L 2 | hold;  pmos  vdd | edgeb | hold
    gate = 2 * COL - 0.075
    box(cell, "poly", gate, lc.FULL_GATE[0], gate + 2.0, lc.NDIFF[1] + 0.13)
    cells.transistor(cell, 2 * COL, T1, lc.FULL_GATE[1])
    cells.gate_contact(cell, 2 * COL, 0)
    cells.diff_contact(cell, COL, "n", "rail")
    cells.diff_contact(cell, COL, "p", "rail")
    # hold: pmos drain down to the top track, jog, nmos drain up; pad on the bottom track
    cells.diff_contact(cell, 3 * COL, "p", T3)
    cells.diff_contact(cell, 9 * COL, "n", T3)
    box(cell, "li1", 3 * COL - 0.085, T3 - 0.085, 9 * COL + 0.085, T3 + 0.085)
    cells.pad(cell, 9 * COL, T1)
    box(cell, "boundary", 0, 0, FILTER_WIDTH, H)
    return cell


def _fill(cells, layout, width):
    """rails, taps and wells only, over the spare end of a row"""
    name = "epc_logic_fill_%d" % round(width * 100)
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cells.rails(cell, 0, width)
        cells.kit.box(cell, "boundary", 0, 0, width, H)
    return cell


# placement and drawing in block coordinates

class _Place:
    """One instance in a row; g() maps cell coordinates to block coordinates."""

    def __init__(self, x, row, width, mirror=False):
        self.x, self.width, self.mirror = x, width, mirror
        self.base, self.flip = ROWS[row]

    def g(self, u, v):
        x = self.x + (self.width - u if self.mirror else u)
        y = self.base + (H - v if self.flip else v)
        return x, y

    def trans(self, x0, y0):
        rot = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
               (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(self.flip, self.mirror)]
        dx = self.x + (self.width if self.mirror else 0)
        dy = self.base + (H if self.flip else 0)
        return db.DTrans(rot, db.DVector(x0 + dx, y0 + dy))


class _Draw:
    def __init__(self, kit, top, x0, y0):
        self.kit, self.top, self.x0, self.y0 = kit, top, x0, y0

    def box(self, layer, x1, y1, x2, y2):
        self.kit.box(self.top, layer, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2)

    def wire(self, layer, points, width):
        self.kit.wire(self.top, layer, [(self.x0 + x, self.y0 + y) for x, y in points], width)

    def via1(self, x, y, vertical=True):
        self.kit.via1(self.top, self.x0 + x, self.y0 + y, vertical)

    def via2(self, x, y, vertical=True):
        self.kit.via2(self.top, self.x0 + x, self.y0 + y, vertical)

    def via3(self, x, y, vertical=True):
        self.kit.via3(self.top, self.x0 + x, self.y0 + y, vertical)

    def m2(self, *points):
        self.wire("met2", points, 0.14)

    def m4(self, *points):
        self.wire("met4", points, 0.30)

    def stub(self, xa, xb, y):
        """met3 between two via pads on one height, 0.34 um tall so that the pads do not stick out"""
        self.box("met3", min(xa, xb) - 0.17, y - 0.17, max(xa, xb) + 0.17, y + 0.17)

    def stack(self, x, y2, y3, y_low, y_high):
        """via2 at (x, y2) and via3 at (x, y3) on a 0.34 um met3 landing from y_low to y_high"""
        self.via2(x, y2)
        self.via3(x, y3)
        self.box("met3", x - 0.17, y_low, x + 0.17, y_high)

    def access(self, place, u_pad, v_pad, u_via, v_via):
        """Pin access: along the pad's track to u_via, a met1 riser to v_via, and via1 there."""
        if abs(u_via - u_pad) > 1e-6:
            xa, y = place.g(u_pad, v_pad)
            xb, _ = place.g(u_via, v_pad)
            self.box("met1", min(xa, xb) - 0.115, y - 0.115, max(xa, xb) + 0.115, y + 0.115)
        x, ya = place.g(u_via, v_pad)
        _, yb = place.g(u_via, v_via)
        self.box("met1", x - 0.115, min(ya, yb) - 0.115, x + 0.115, max(ya, yb) + 0.115)
        self.via1(x, yb)
        return x, yb

    def line_via2(self, x, y, shift):
        """via2 on a 0.30 um input line. The 0.33 um met3 pad grows only on the side given
        (+1 up, -1 down), where the neighbouring line has already ended or lies further off."""
        c = y + 0.015 * shift
        self.box("met3", x - 0.165, c - 0.165, x + 0.165, c + 0.165)
        self.kit.square(self.top, "via2", self.x0 + x, self.y0 + c, 0.2)
        self.box("met2", x - 0.14, c - 0.185, x + 0.14, c + 0.185)
        return c


def draw_logic(kit, cells, top, x0, y0):
    """The comparator's logic block with its lower-left corner at (x0, y0), drawn into top.
    Pins: n0..n9 on met3 lines from the left, start on the met3 pad at x 0.30 to 0.90,
    ready (met3) and comp (met2) at the right edge, vdd and vss on the met2 straps."""
    layout = top.layout()
    inv = _get(layout, "epc_inv", lambda: cells.inverter(layout))
    tg = _get(layout, "epc_tg", lambda: cells.transmission_gate(layout))
    xor = _get(layout, "epc_logic_xor", lambda: _xor(kit, cells, layout, inv))
    det = _get(layout, "epc_logic_det", lambda: _det(kit, cells, layout))
    ready = _get(layout, "epc_logic_ready", lambda: _ready(kit, cells, layout))
    filt = _get(layout, "epc_logic_filter", lambda: _filter(kit, cells, layout))
    d = _Draw(kit, top, x0, y0)

    def row(number, *items):
        """cells left to right from the column edge (None: filler), the rest of the row filled"""
        x, placed = COLUMN_EDGE, []
        for cell, width, mirror in items:
            cell = cell or _fill(cells, layout, width)
            place = _Place(x, number, width, mirror)
            top.insert(db.DCellInstArray(cell.cell_index(), place.trans(x0, y0)))
            placed.append(place)
            x += width
        if WIDTH - x > 0.8:
            fill = _fill(cells, layout, WIDTH - x)
            top.insert(db.DCellInstArray(fill.cell_index(), _Place(x, number, WIDTH - x).trans(x0, y0)))
        return placed

    inv_, tg_ = (inv, INV, False), (tg, INV, False)
    # row 1: ready gate, below the sampler it clocks
    _, rd = row(1, (None, READY_X - COLUMN_EDGE, False), (ready, READY_WIDTH, False))
    # row 2: output sampler, master then slave
    xm1, xm2, xm3, xm4, xl1, xl2, xl3, xl4, xo1 = row(2, tg_, inv_, inv_, tg_, tg_, inv_, inv_, tg_, inv_)
    # rows 3 and 4: four pair XORs, the right ones mirrored
    xor4, xor3 = row(3, (xor, XOR_WIDTH, False), (xor, XOR_WIDTH, True))
    xor0, xor1 = row(4, (xor, XOR_WIDTH, False), (xor, XOR_WIDTH, True))
    # row 5: dummy master latch on n0, the mirror image of the sampler's master, and the fifth XOR
    xy1, xy2, xy3, xy4, xor2 = row(5, tg_, inv_, inv_, tg_, (xor, XOR_WIDTH, True))
    # row 6: collapse detector and hand-off filter; the MIM cap sits above the filter
    dt, xf1, xf, xf4 = row(6, (det, DET_WIDTH, False), inv_, (filt, FILTER_WIDTH, False), inv_)

    _supply(d)
    _inputs(d, xm1, xy1, xor0, xor1, xor2, xor3, xor4)
    _latch(d, 2, (xm2, xm4), 9.60)
    _slave(d, xl1, xl2, xl4, xo1)
    _latch(d, 5, (xy2, xy4), 2 * START_Y - 9.60)
    _clocks(d, rd, xm1, xm4, xl1, xl4, xy1, xy4)
    _detector(d, dt, xor0, xor1, xor2, xor3, xor4)
    _filter_routes(d, xf1, xf, xf4)


def _in_row(d, row, out, riser=True):
    """met1 from an output pad on track 2 to the next input: the epc_pair style of ab"""
    place = _Place(COLUMN_EDGE, row, WIDTH - COLUMN_EDGE)
    xa, y2 = place.g(out, T2)
    xb, _ = place.g(out + 2 * COL, T2)
    d.box("met1", xa - 0.115, y2 - 0.115, xb + 0.115, y2 + 0.115)
    if riser:
        _, y1 = place.g(out, T1)
        xc, _ = place.g(out + 3 * COL, T1)
        d.box("met1", xb - 0.115, min(y1, y2) - 0.115, xb + 0.115, max(y1, y2) + 0.115)
        d.box("met1", xb - 0.115, y1 - 0.115, xc + 0.115, y1 + 0.115)


def _supply(d):
    # straps in the connection column
    d.box("met2", VSS_STRAP[0], 0, VSS_STRAP[1], TOP)
    d.box("met2", VDD_STRAP[0], 0, VDD_STRAP[1], TOP)
    # vdd rails: via1 at the row start, met2 to the strap
    for y in (6.12, 13.40, 20.68):
        d.via1(COLUMN_EDGE + 0.20, y, vertical=False)
        d.box("met2", VDD_STRAP[0], y - 0.13, COLUMN_EDGE + 0.36, y + 0.13)
    # vss rails run on into the column on met1, the two that straddle the ring's vss bands only in
    # their part at least 0.14 um clear of the band
    for y1, y2 in ((2.48, 2.96), (9.28, 9.86), (16.94, 17.52), (23.84, 24.32)):
        d.box("met1", VSS_STRAP[0], y1, COLUMN_EDGE, y2)
        d.via1(0.40, (y1 + y2) / 2, vertical=False)


def _inputs(d, xm1, xy1, xor0, xor1, xor2, xor3, xor4):
    # input lines on met3, each ending at its last via
    # A via's 0.33 um pad is wider than the 0.30 um line, so it may grow only towards a neighbour
    # that has already ended (or towards start, 0.37 away); the lines therefore end in order from
    # n0, n5, n4 and n9 inwards to n2 and n7.
    ends = {"n0": 2.335, "n5": 7.66, "n4": 5.30, "n9": 6.30, "n1": 13.78, "n6": 9.94,
            "n3": 10.94, "n8": 8.58, "n2": 13.10, "n7": 9.26}
    for name, y in LINE.items():
        d.box("met3", LINE_START, y - 0.15, ends[name] + 0.165, y + 0.15)

    # drops to the XOR inputs on track 1: ab at 0.46 or 3.30 and bb at 4.30 or 5.66 (XOR coordinates),
    # the spots clear of the track-2 pads
    def drop(name, x, shift, place, u):
        y = d.line_via2(x, LINE[name], shift)
        xv, yv = place.g(u, T1)
        d.via1(xv, yv)
        d.m2((x, y), (x, yv))

    # n0: dummy latch input and XOR0 ab, from one via; n5: sampler input and XOR0 bb
    c = d.line_via2(2.335, LINE["n0"], +1)
    d.box("met2", 2.14, c - 0.185, 2.53, c + 0.185)
    xa, ya = d.access(xy1, COL, T2, 0.21, DOWN)
    d.m2((xa, c), (xa, ya))
    xb, yb = xor0.g(0.46, T1)
    d.via1(xb, yb)
    d.m2((xb, c), (xb, yb))
    c = d.line_via2(2.21, LINE["n5"], -1)
    xa, ya = d.access(xm1, COL, T2, 0.21, DOWN)
    d.m2((xa, c), (xa, ya))
    drop("n5", 7.66, -1, xor0, XOR_WIDTH - 0.46)
    drop("n4", 5.30, -1, xor4, 3.30)
    drop("n9", 6.30, +1, xor4, 4.30)
    drop("n1", 13.78, +1, xor1, 0.46)
    drop("n6", 9.94, -1, xor1, 4.30)
    drop("n3", 10.94, -1, xor3, 3.30)
    drop("n8", 8.58, +1, xor3, XOR_WIDTH - 0.46)
    drop("n2", 13.10, -1, xor2, 0.46)
    drop("n7", 9.26, +1, xor2, 4.30)

    # start: the pin pad, then met3 on to its met4 column
    d.box("met3", 0.30, START_Y - 0.15, START_M4 + 0.19, START_Y + 0.15)
    d.via3(START_M4, START_Y, vertical=False)


def _latch(d, row, places, jumper_y):
    """master latch of the sampler (row 2) or the dummy (row 5): in-row met1, and the jumper from
    the second tg's output back to the first inverter's input over the rail outside the row"""
    _in_row(d, row, 1.02)
    _in_row(d, row, 2.38)
    _in_row(d, row, 3.74, riser=False)
    inv2, tg4 = places
    a = d.access(inv2, 2 * COL, T1, 2 * COL, DOWN)
    b = d.access(tg4, 3 * COL, T2, 1.15, DOWN)
    d.m2(a, (a[0], jumper_y), (b[0], jumper_y), b)


def _slave(d, xl1, xl2, xl4, xo1):
    _in_row(d, 2, 6.46)
    _in_row(d, 2, 7.82)
    _in_row(d, 2, 9.18, riser=False)
    top_y, bottom_y = 9.60, 6.40
    # s: xl4 output back to the xl2 input over the rail above the row
    a = d.access(xl2, 2 * COL, T1, 2 * COL, DOWN)
    b = d.access(xl4, 3 * COL, T2, 1.15, DOWN)
    d.m2(a, (a[0], top_y), (b[0], top_y), b)
    # mb: from the riser between xm2 and xm3, carried up to the access height, to the xl1 input
    place = _Place(COLUMN_EDGE, 2, WIDTH - COLUMN_EDGE)
    xr, y1 = place.g(3.06, T1)
    _, yu = place.g(3.06, UP)
    d.box("met1", xr - 0.115, min(y1, yu) - 0.115, xr + 0.115, max(y1, yu) + 0.115)
    d.via1(xr, yu)
    b = d.access(xl1, COL, T2, 0.21, UP)
    d.m2((xr, yu), (xr, bottom_y), (b[0], bottom_y), b)
    # sb: xl2 output to the xo1 input, over the rail below the row
    a = d.access(xl2, 3 * COL, T2, 3 * COL, UP)
    b = d.access(xo1, 2 * COL, T1, COL, UP)
    d.m2(a, (a[0], bottom_y), (b[0], bottom_y), b)
    # comp: xo1 output, met2 to the right edge
    c = d.access(xo1, 3 * COL, T2, 3 * COL, UP)
    d.box("met2", c[0] - 0.13, c[1] - 0.14, WIDTH, c[1] + 0.14)
    d.kit.label(d.top, "met2", "comp", d.x0 + WIDTH - 0.30, d.y0 + c[1] - 0.14, d.x0 + WIDTH,
                d.y0 + c[1] + 0.14)


def _tg_gates(d, place, en_u, enb_u, en_line, enb_line):
    """en from below the bottom track, enb from above the top track, each down to its met3 line"""
    a = d.access(place, 2 * COL, T1, en_u, DOWN)
    d.via2(a[0], en_line)
    d.m2(a, (a[0], en_line))
    b = d.access(place, 2 * COL, T3, enb_u, UP)
    d.via2(b[0], enb_line)
    d.m2(b, (b[0], enb_line))


def _clocks(d, rd, xm1, xm4, xl1, xl4, xy1, xy4):
    # readyb and ready lines over the sampler (row 2) and the dummy latch (row 5), 0.34 um wide so
    # that the via pads stay inside them
    left = xm1.g(2 * COL, 0)[0] - 0.165

    def line(y, x2):
        d.box("met3", left, y - 0.17, x2, y + 0.17)

    line(READYB_LINE, xl4.g(2 * COL, 0)[0] + 0.165)
    line(READY_LINE, WIDTH)
    d.kit.label(d.top, "met3", "ready", d.x0 + WIDTH - 0.30, d.y0 + READY_LINE - 0.15, d.x0 + WIDTH,
                d.y0 + READY_LINE + 0.15)
    line(READYB_LINE_5, xy4.g(0.21, 0)[0] + 0.165)
    line(READY_LINE_5, READY_M4 + 0.19)
    _tg_gates(d, xm1, 2 * COL, 2 * COL, READYB_LINE, READY_LINE)
    _tg_gates(d, xm4, 2 * COL, 0.21, READY_LINE, READYB_LINE)
    _tg_gates(d, xl1, 2 * COL, 1.15, READY_LINE, READYB_LINE)
    _tg_gates(d, xl4, 2 * COL, 2 * COL, READYB_LINE, READY_LINE)
    _tg_gates(d, xy1, 2 * COL, 2 * COL, READYB_LINE_5, READY_LINE_5)
    _tg_gates(d, xy4, 2 * COL, 0.21, READY_LINE_5, READYB_LINE_5)

    # ready gate pins in row 1, each on a met3 stub to its met4 column
    s = d.access(rd, 2 * COL, T3, 2 * COL, UP)
    q = d.access(rd, 4 * COL, T1, 4 * COL, DOWN)
    rb = d.access(rd, 3 * COL, T2, 5.5 * COL, T2)
    r = d.access(rd, 7 * COL, T3, 7 * COL, UP)
    for (x, y), y_stub, column in ((rb, 4.05, READYB_M4), (s, 4.75, START_M4), (q, 3.35, QUIET_M4)):
        d.via2(x, y_stub)
        d.m2((x, y), (x, y_stub))
        d.stub(x, column, y_stub)
        d.via3(column, y_stub, vertical=False)
    d.stack(r[0], r[1], r[1] + 0.30, r[1] - 0.165, r[1] + 0.58)

    # met4 columns: readyb and ready up to the sampler and dummy lines, start down from its line
    d.m4((READYB_M4, 4.05), (READYB_M4, READYB_LINE_5))
    d.m4((READY_M4, r[1] + 0.30), (READY_M4, READY_LINE_5))
    d.m4((START_M4, 4.75), (START_M4, START_Y))
    for x, y in ((READYB_M4, READYB_LINE), (READYB_M4, READYB_LINE_5), (READY_M4, READY_LINE),
                 (READY_M4, READY_LINE_5)):
        d.via3(x, y, vertical=False)


def _detector(d, dt, xor0, xor1, xor2, xor3, xor4):
    # x0..x4 from the XOR pins to the detector gates (x0 at the edge end of the nmos chain)
    gate = [d.access(dt, 2 * COL * (k + 1), T1, 2 * COL * (k + 1), DOWN) for k in range(5)]
    y_x4, y_x0, y_x2, y_x1, y_x3 = 20.50, 21.20, 21.55, 22.20, 22.85

    def pin(place):
        x, y = place.g(9 * COL, lc.CONTACT_Y["n"])
        d.via1(x, y, vertical=False)
        return x, y

    # x0 and x4: met2 to x 3.40, out of the input band onto met4 (mirror images of each other)
    p = pin(xor0)
    y = 2 * START_Y - 9.40
    d.m2(p, (3.40, p[1]), (3.40, y))
    d.stack(3.40, y, y, y - 0.36, y + 0.36)
    d.m4((3.40, y), (3.40, y_x0))
    d.via3(3.40, y_x0)
    d.stub(3.40, gate[0][0], y_x0)
    d.via2(gate[0][0], y_x0)
    d.m2((gate[0][0], y_x0), gate[0])

    p = pin(xor4)
    d.m2(p, (3.40, p[1]), (3.40, 9.40))
    d.via2(3.40, 9.40, vertical=False)
    d.stub(3.40, 2.70, 9.40)
    d.via3(2.70, 9.40, vertical=False)
    d.m4((2.70, 9.40), (2.70, y_x4))
    d.via3(2.70, y_x4, vertical=False)
    d.stub(2.70, gate[4][0], y_x4)
    d.via2(gate[4][0], y_x4)
    d.m2((gate[4][0], y_x4), gate[4])

    # x1, x2, x3: met4 up the right side, then met4 across row 6 to their gates
    p = pin(xor1)
    d.box("met2", p[0] - 0.16, p[1], p[0] + 0.16, 16.50)
    d.stack(p[0], 16.50, 16.80, 16.335, 17.06)
    d.m4((p[0], 16.80), (p[0], y_x1), (gate[1][0], y_x1))
    d.stack(gate[1][0], y_x1, y_x1, y_x1 - 0.36, y_x1 + 0.36)
    d.m2((gate[1][0], y_x1), gate[1])

    p = pin(xor2)
    d.stack(p[0], p[1], p[1] + 0.30, p[1] - 0.165, p[1] + 0.56)
    d.m4((p[0], p[1] + 0.30), (p[0], y_x2), (gate[2][0], y_x2))
    d.stack(gate[2][0], y_x2, y_x2, y_x2 - 0.36, y_x2 + 0.36)
    d.m2((gate[2][0], y_x2), gate[2])

    p = pin(xor3)
    d.via2(p[0], p[1], vertical=False)
    d.stub(p[0], 11.86, p[1])
    d.via3(11.86, p[1], vertical=False)
    d.m4((11.86, p[1]), (11.86, y_x3), (gate[3][0], y_x3))
    d.stack(gate[3][0], y_x3, y_x3, y_x3 - 0.36, y_x3 + 0.36)
    d.m2((gate[3][0], y_x3), gate[3])


def _filter_routes(d, xf1, xf, xf4):
    place = _Place(COLUMN_EDGE, 6, WIDTH - COLUMN_EDGE)
    # edge: the detector's pmos strap runs on into xf1, down its source column to the input
    xa, yp = xf1.g(0, lc.CONTACT_Y["p"])
    xb, y1 = xf1.g(COL, T1)
    xc, _ = xf1.g(2 * COL, T1)
    d.box("met1", xa, yp - 0.115, xb + 0.115, yp + 0.115)
    d.box("met1", xb - 0.115, min(y1, yp) - 0.115, xb + 0.115, max(y1, yp) + 0.115)
    d.box("met1", xb - 0.115, y1 - 0.115, xc + 0.115, y1 + 0.115)
    # edgeb: xf1 output to the filter gate; hold: filter drain pad to the xf4 input
    _in_row(d, 6, xf1.x - COLUMN_EDGE + 3 * COL)
    xa, y1 = xf.g(9 * COL, T1)
    xb, _ = xf4.g(2 * COL, T1)
    d.box("met1", xa - 0.115, y1 - 0.115, xb + 0.115, y1 + 0.115)

    # quiet: xf4 output, met4 column down to the ready gate in row 1
    q = d.access(xf4, 3 * COL, T2, 3 * COL, UP)
    d.via2(q[0], q[1], vertical=False)
    d.stub(q[0], QUIET_M4, q[1])
    d.via3(QUIET_M4, q[1], vertical=False)
    d.m4((QUIET_M4, q[1]), (QUIET_M4, 3.35))

    # hold to the MIM top plate: via stack on the xf4 input, met4 across to the cap
    h = d.access(xf4, 2 * COL, T1, 2 * COL, DOWN)
    d.stack(h[0], h[1], h[1], h[1] - 0.36, h[1] + 0.36)
    x1, y1, x2, y2 = CAPM
    d.box("met4", x2 - 0.1, h[1] - 0.12, h[0] + 0.17, h[1] + 0.48)

    # MIM: capm on a met3 bottom plate (vss), via3 array to the met4 top plate (hold)
    # Other met3 must stay 1.2 um from the bottom plate (capm.2b), so the cap sits above the filter,
    # clear of the detector's landings, and its vss vias sit on a tongue of the plate below it.
    d.box("capm", x1, y1, x2, y2)
    d.box("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    d.box("met4", x1, y1, x2, y2)
    d.kit.contacts(d.top, "via3", d.x0 + x1 + 0.2, d.y0 + y1 + 0.2, d.x0 + x2 - 0.2, d.y0 + y2 - 0.2,
                   size=0.2, space=0.2)
    d.box("met3", x1 + 0.1, y1 - 0.68, x2 - 0.1, y1)
    _, rail = place.g(0, 0.24)
    for k in range(4):
        x = x1 + 0.4 + k * 0.7
        d.via2(x, y1 - 0.41, vertical=False)
        d.via1(x, rail, vertical=False)
        d.m2((x, y1 - 0.41), (x, rail))
