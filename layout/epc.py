# Edge-pursuit comparator core: ring, detector taps and logic, drawn into build/gds/epc.gds
#
# The ring is folded into two rows of five stages. Row B is row A turned by 180 degrees about the
# centre of the array, which maps position i onto position i + 5 and the inp limiters onto the inm
# ones, so the two edges that race each other see the same devices and wiring. Between the rows lie
# two rows of detector inverters, one for the nodes of each ring row, and the logic block sits to the
# right.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit as kitmodule          # noqa: E402
import logic                     # noqa: E402
import logic_cells               # noqa: E402
import stages                    # noqa: E402

P = stages.PITCH
ROW = stages.HEIGHT
TAP_ROW = logic_cells.HEIGHT
STAGES = 5

# Row A spans y 0 to ROW, the detector rows y -2 TAP_ROW to 0, row B below them.
CENTRE = (STAGES * P / 2, -TAP_ROW)
TURN = db.DCplxTrans(1, 180, False, 2 * CENTRE[0], 2 * CENTRE[1])
PIN_A = stages.PIN_Y
PIN_B = 2 * CENTRE[1] - PIN_A
LINK_LENGTH = PIN_A - PIN_B                   # the turn from one row to the other
SPREAD = stages.IN_PIN[0]                     # pins sit this far from the boundary between stages
U_BOTTOM = PIN_A - (LINK_LENGTH - 2 * SPREAD) / 2
LINK_WIDTH = 0.14

# detector inverter pins in the flipped tap row
TAP_A_Y = -logic_cells.TRACKS[0] + 0.02       # via on the input pad, nudged clear of the output pad
TAP_Y_Y = -logic_cells.TRACKS[1] - 0.085      # via on the output pad, below it
# met3 lines for the inverter outputs, 0.63 um apart so that a line clears the via2 pads of the risers
# it passes. Between tracks 1 and 2 lies the input tap's via, which a via2 pad must clear; tracks 0 to 3
# also stay above the bottoms of the U links, while node 4 has no U below its riser.
TRACKS = (0.0, -0.63, -1.90, -2.53, -3.16)

LINE_REACH = 1.0                              # past the lim verticals at both ends

# lim buses over the pull-up half of each row, met3
BUS_INNER = 7.0
BUS_OUTER = 8.2
BUS_REACH = 0.8                               # past the dummies to the verticals that join the rows
BUS_WIDTH = 0.4
DROP_WIDTH = 0.2

# logic block to the right; its pins are fixed in its own coordinates
BLOCK_X = (STAGES + 1) * P + 7.6
BLOCK_Y = -16.67
BLOCK_N_Y = (16.47, 15.87, 15.27, 14.67, 14.07, 10.33, 10.93, 11.53, 12.13, 12.73)
BLOCK_START = (0.60, 13.40)
BLOCK_VSS_X, BLOCK_VDD_X = 0.40, 1.20
BLOCK_BANDS = {"vdd": (0.0, 13.16, 26.32), "vss": (10.0, 16.32)}


def boundary(k):
    """x of the boundary after stage k - 1 in row A"""
    return k * P


def node_track(j):
    return TRACKS[j]


def draw_half(layout, kit, cells, ring_cell, injector_cell, inverter):
    """Row A with its detector row, links, lim drops and buses; row B is this cell turned."""
    half = layout.create_cell("epc_half")

    def place(cell, trans):
        half.insert(db.DCellInstArray(cell.cell_index(), trans))

    # stages 0 to 4 with a dummy at each end
    for slot in range(-1, STAGES + 1):
        cell = injector_cell if slot == 0 else ring_cell
        place(cell, db.DTrans(slot * P, 0))

    # Dummies have in and lim strapped to vss at their left edge.
    for slot in (-1, STAGES):
        x = slot * P + stages.METAL_MARGIN
        kit.box(half, "met1", x, 0, x + 0.14, stages.LIM_CONTACT_Y + 0.2)

    # detector row, flipped under row A; filler rails between the inverters
    inverter_x = [boundary(k) - SPREAD - 2 * logic_cells.COLUMN for k in range(1, STAGES + 1)]
    edges = [-P] + [x for x0 in inverter_x for x in (x0, x0 + logic_cells.INV_WIDTH)] + [(STAGES + 1) * P]
    filler = layout.create_cell("epc_tap_filler")
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        cells.rails(filler, x1, x2)
    half.insert(db.DCellInstArray(filler.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, 0))))
    for x0 in inverter_x:
        place(inverter, db.DTrans(db.DTrans.M0, db.DVector(x0, 0)))

    # stage pins
    for slot in range(STAGES):
        x = slot * P
        kit.via1(half, x + stages.IN_PIN[0], PIN_A)
        kit.via1(half, x + stages.OUT_PIN[0], PIN_A)

    # Every link is 0.14 um met2 of the same length, LINK_LENGTH plus the two pin pads. A link inside
    # the row dips into the detector rows as a U, and the link from stage 4 runs straight down to stage
    # 5 in row B. Each one taps its detector inverter on the leg that leaves the driving stage.
    for k in range(1, STAGES + 1):
        out_x = boundary(k) - SPREAD
        if k < STAGES:
            in_x = boundary(k) + SPREAD
            kit.wire(half, "met2", [(out_x, PIN_A), (out_x, U_BOTTOM), (in_x, U_BOTTOM), (in_x, PIN_A)],
                     LINK_WIDTH)
        else:
            kit.wire(half, "met2", [(out_x, PIN_A), (out_x, PIN_B)], LINK_WIDTH)
        kit.via1(half, out_x, TAP_A_Y, vertical=False)

        # inverter output up or down to its met3 line
        riser_x = boundary(k) - 0.005
        track = node_track(k - 1)
        kit.via1(half, riser_x, TAP_Y_Y)
        kit.wire(half, "met2", [(riser_x, TAP_Y_Y), (riser_x, track)], 0.14)
        kit.via2(half, riser_x, track)

        # Each line runs the whole width of the array, so that every link crosses the five lines of its
        # own row, and the two lim verticals cross all ten.
        kit.box(half, "met3", -P - LINE_REACH, track - 0.15, (STAGES + 1) * P + LINE_REACH, track + 0.15)

    # lim drops: even stages on the outer bus, odd stages on the inner one
    for slot in range(STAGES):
        x = slot * P + stages.LIM_VIA[0]
        bus = BUS_OUTER if slot % 2 == 0 else BUS_INNER
        kit.via1(half, x, stages.LIM_VIA[1], vertical=False)
        kit.wire(half, "met2", [(x, stages.LIM_VIA[1]), (x, bus)], DROP_WIDTH)
        kit.via2(half, x, bus)
    left, right = -P - BUS_REACH, (STAGES + 1) * P + BUS_REACH
    for bus in (BUS_INNER, BUS_OUTER):
        kit.box(half, "met3", left, bus - BUS_WIDTH / 2, right, bus + BUS_WIDTH / 2)

    # Outer bus of this row to the inner bus of the other, down the left side. Turned, the same
    # shape joins the other pair on the right.
    x = left + 0.3
    other_inner = 2 * CENTRE[1] - BUS_INNER
    kit.via2(half, x, BUS_OUTER)
    kit.wire(half, "met2", [(x, BUS_OUTER), (x, other_inner)], 0.3)
    kit.via2(half, x, other_inner)

    # start, from the injector's bus up to met4 and over to the centre of the array
    sx, sy = stages.START_VIA
    kit.via1(half, sx, sy, vertical=False)
    kit.via2(half, sx, sy)
    kit.via3(half, sx, sy)
    kit.square(half, "met3", sx, sy, 0.5)
    kit.wire(half, "met4", [(sx, sy), (CENTRE[0], sy), (CENTRE[0], CENTRE[1])], 0.3)
    return half


def stage_trans(position):
    """Placement of ring position 0 to 9; -1 and 10 are the dummies left and right of row A."""
    if position in (-1, 10):
        return db.DCplxTrans(1, 0, False, (STAGES if position == 10 else -1) * P, 0)
    row = db.DCplxTrans() if position < STAGES else TURN
    return row * db.DCplxTrans(1, 0, False, (position % STAGES) * P, 0)


def draw_lvt(kit, top):
    """lvt implant over the pull-up limiter of every stage, ring positions first, then the dummies"""
    x1, y1, x2, y2 = stages.LVT_BOX
    for position in range(2 * STAGES):
        kit.box_t(top, "lvtn", stage_trans(position), x1, y1, x2, y2)
    for dummy in (stage_trans(-1), stage_trans(10)):
        for row in (db.DCplxTrans(), TURN):
            kit.box_t(top, "lvtn", row * dummy, x1, y1, x2, y2)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    kit = kitmodule.Kit(layout)
    cells = logic_cells.LogicCells(kit)
    top = layout.create_cell("epc")

    ring_cell = stages.ring_stage(layout, kit, injector=False)
    injector_cell = stages.ring_stage(layout, kit, injector=True)
    inverter = cells.inverter(layout)
    half = draw_half(layout, kit, cells, ring_cell, injector_cell, inverter)
    top.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), TURN))

    draw_lvt(kit, top)

    logic.draw_logic(kit, cells, top, BLOCK_X, BLOCK_Y)
    draw_block_links(kit, top)
    return layout, top


def draw_block_links(kit, top):
    """n lines, start, rails and port labels between the array and the logic block"""
    # n lines: the array's tracks step onto the block's pins. The lines step one at a time, in an order
    # that keeps 0.3 um from the neighbours: those that move down from the bottom up, those that move up
    # from the top down.
    array_right = (STAGES + 1) * P
    steps = (1, 0, 2, 3, 4, 9, 8, 7, 6, 5)
    for j in range(10):
        k = j % STAGES
        y = node_track(k) if j < STAGES else 2 * CENTRE[1] - node_track(k)
        target = BLOCK_Y + BLOCK_N_Y[j]
        x = array_right + 1.2 + 0.6 * steps.index(j)
        kit.box(top, "met3", array_right, y - 0.15, x + 0.15, y + 0.15)
        kit.box(top, "met3", x - 0.15, min(y, target) - 0.15, x + 0.15, max(y, target) + 0.15)
        kit.box(top, "met3", x - 0.15, target - 0.15, BLOCK_X + 0.6, target + 0.15)

    # start: from the centre of the array along its axis, then to the block's pin
    pin_x, pin_y = BLOCK_X + BLOCK_START[0], BLOCK_Y + BLOCK_START[1]
    kit.wire(top, "met4", [CENTRE, (pin_x - 1.0, CENTRE[1]), (pin_x - 1.0, pin_y), (pin_x, pin_y)], 0.3)
    kit.via3(top, pin_x, pin_y, vertical=False)
    kit.box(top, "met3", pin_x - 0.35, pin_y - 0.2, pin_x + 0.35, pin_y + 0.2)

    # rails: every row rail of the array runs right and steps onto the block's straps
    rails = {
        "vdd": [(ROW - 0.48, ROW), (-TAP_ROW - 0.48, -TAP_ROW + 0.48), (-2 * TAP_ROW - ROW, -2 * TAP_ROW - ROW + 0.48)],
        "vss": [(-0.48, 0.48), (-2 * TAP_ROW - 0.48, -2 * TAP_ROW + 0.48)],
    }
    for net, spans in rails.items():
        bands = sorted(BLOCK_Y + band for band in BLOCK_BANDS[net])
        strap_x = BLOCK_X + (BLOCK_VDD_X if net == "vdd" else BLOCK_VSS_X)
        step_x = array_right + (0.3 if net == "vdd" else 0.9)
        for (y1, y2), band in zip(sorted(spans), bands):
            kit.box(top, "met1", -P, y1, step_x + 0.24, y2)
            kit.box(top, "met1", step_x - 0.24, min(y1, band), step_x + 0.24, max(y2, band + 0.48))
            kit.box(top, "met1", step_x - 0.24, band, strap_x + 0.2, band + 0.48)
            kit.via1(top, strap_x, band + 0.24, vertical=False)
        kit.label(top, "met1", net, -P + 0.2, spans[0][0] + 0.1, -P + 1.0, spans[0][1] - 0.1)

    # inp on the outer bus of row A, inm on its inner bus
    left = -P - BUS_REACH
    kit.label(top, "met3", "inp", left + 0.6, BUS_OUTER - 0.15, left + 1.2, BUS_OUTER + 0.15)
    kit.label(top, "met3", "inm", left + 0.6, BUS_INNER - 0.15, left + 1.2, BUS_INNER + 0.15)
    kit.label(top, "met4", "start", CENTRE[0] - 0.15, CENTRE[1] - 0.15, CENTRE[0] + 0.15, CENTRE[1] + 0.15)


def kit_layer(layout, name):
    return layout.layer(*kitmodule.LAYERS[name])


def main():
    layout, top = build()

    # Magic forms device types cell by cell, so an implant drawn over a placed stage only counts
    # once the layout is flat.
    top.flatten(-1, True)
    outline = top.dbbox()
    top.shapes(kit_layer(layout, "boundary")).clear()
    top.shapes(kit_layer(layout, "boundary")).insert(outline)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "gds", "epc.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"epc {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2: {out}")


if __name__ == "__main__":
    main()
