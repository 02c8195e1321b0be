# Ring stages of the comparator: the starved inverter and the NAND injector, at one pitch
#
# Both stages are 2.61 um wide and 10.48 um tall, pull-up on top. The lvt implant over the pull-up
# limiter is not part of the cells: the top level draws it beside each placed stage (LVT_BOX).

PITCH = 2.61
HEIGHT = 10.48
EDGE = 0.18                       # n-well overlap of pdiff and the n-tap at the cell edge

# columns
SOURCE_X = (EDGE + 0.06, EDGE + 0.23)
LIM_X = EDGE + 0.285              # licon.11: 0.055 between contact and gate
START_X = EDGE + 1.12             # lvtn.3b: 0.415 from the lvt gate to a plain gate
SHIFT = 0.545                     # poly.2: 0.21 from the start column to the in contact pad

# rows
NDIFF_Y = (0.73, 2.73)            # nl, 2 um
NS_Y = (1.73, 2.73)               # ns (and nt), 1 um, top-aligned with nl
IN_CONTACT_Y = 2.92               # licon.14: poly contact 0.19 from diffusion
LIM_CONTACT_Y = 3.34
PDIFF_Y = (3.75, 9.75)            # pl, 6 um
PS_Y = (3.75, 5.25)               # ps, 1.5 um, bottom-aligned with pl
PR_Y = (PS_Y[1] + 0.27, PS_Y[1] + 0.99)
PR_GATE_Y = PR_Y[0] + 0.285

# connection points for the top level (via1 centres) and the implant
PIN_Y = IN_CONTACT_Y + 0.085
IN_PIN = (0.40, PIN_Y)
OUT_PIN = (PITCH - 0.40, PIN_Y)
LIM_VIA = (1.00, LIM_CONTACT_Y + 0.085)
START_VIA = (1.90, PR_GATE_Y + 0.075)
LVT_BOX = (0.0, PDIFF_Y[0] - 0.18, LIM_X + 0.35 + 0.18, PDIFF_Y[1] + 0.18)
METAL_MARGIN = 0.20               # signal met1 keeps this far from the cell edges


def ring_stage(layout, kit, injector):
    """epc_cell (injector False) or epc_injector, with no labels and no lvt implant."""
    cell = layout.create_cell("epc_injector" if injector else "epc_cell")
    width = PITCH
    in_x = START_X + (SHIFT if injector else 0.0)
    drain_x = (in_x + 0.355, in_x + 0.525)
    diff_right = drain_x[1] + 0.06

    def box(layer, x1, y1, x2, y2):
        kit.box(cell, layer, x1, y1, x2, y2)

    def transistor(gate_x, length, y1, y2):
        box("poly", gate_x, y1 - 0.13, gate_x + length, y2 + 0.13)

    # substrate tap and vss rail
    box("tap", EDGE, 0.18, width - EDGE, 0.46)
    box("psdm", 0, 0, width, 0.595)
    kit.contacts(cell, "licon", EDGE + 0.12, 0.235, width - EDGE - 0.12, 0.405)
    box("li1", 0, 0.15, width, 0.49)
    kit.contacts(cell, "mcon", EDGE, 0.235, width - EDGE, 0.405, space=0.19)
    box("met1", 0, 0, width, 0.48)

    # n-well tap and vdd rail
    box("nwell", 0, 3.3, width, HEIGHT)
    box("tap", EDGE, HEIGHT - 0.46, width - EDGE, HEIGHT - 0.18)
    box("nsdm", 0, HEIGHT - 0.595, width, HEIGHT)
    kit.contacts(cell, "licon", EDGE + 0.12, HEIGHT - 0.405, width - EDGE - 0.12, HEIGHT - 0.235)
    box("li1", 0, HEIGHT - 0.49, width, HEIGHT - 0.15)
    kit.contacts(cell, "mcon", EDGE, HEIGHT - 0.405, width - EDGE, HEIGHT - 0.235, space=0.19)
    box("met1", 0, HEIGHT - 0.48, width, HEIGHT)

    # pull-down: nl (lim), nt (start, injector only) and ns (in) in series
    # The strip narrows after nl, keeping 0.25 of full-width diffusion past its gate (poly.7).
    box("diff", EDGE, NDIFF_Y[0], LIM_X + 0.75, NDIFF_Y[1])
    box("diff", LIM_X + 0.75, NS_Y[0], diff_right, NS_Y[1])
    box("nsdm", 0, 0.595, width, NDIFF_Y[1] + 0.14)
    transistor(LIM_X, 0.5, *NDIFF_Y)
    if injector:
        transistor(START_X, 0.3, *NS_Y)
    transistor(in_x, 0.3, *NS_Y)
    nl_source = kit.contacts(cell, "licon", SOURCE_X[0], NDIFF_Y[0] + 0.06, SOURCE_X[1], NDIFF_Y[1] - 0.06)
    ns_drain = kit.contacts(cell, "licon", drain_x[0], NS_Y[0] + 0.06, drain_x[1], NS_Y[1] - 0.06)

    # pull-up: pl (lim) in series with ps (in)
    box("diff", EDGE, PDIFF_Y[0], LIM_X + 0.6, PDIFF_Y[1])
    box("diff", LIM_X + 0.6, PS_Y[0], diff_right, PS_Y[1])
    box("psdm", 0, PDIFF_Y[0] - 0.13, width, HEIGHT - 0.595)
    transistor(LIM_X, 0.35, *PDIFF_Y)
    transistor(in_x, 0.3, *PS_Y)
    pl_source = kit.contacts(cell, "licon", SOURCE_X[0], PDIFF_Y[0] + 0.06, SOURCE_X[1], PDIFF_Y[1] - 0.06)
    ps_drain = kit.contacts(cell, "licon", drain_x[0], PS_Y[0] + 0.06, drain_x[1], PS_Y[1] - 0.06)

    # source straps to the rails
    box("li1", SOURCE_X[0], 0.3, SOURCE_X[1], nl_source[3] + 0.08)
    box("li1", SOURCE_X[0], pl_source[1] - 0.08, SOURCE_X[1], HEIGHT - 0.3)

    # lim: one poly column joins both limiters, contacted in the gap
    box("poly", LIM_X, NDIFF_Y[1], LIM_X + 0.35, PDIFF_Y[0])
    box("licon", LIM_X + 0.09, LIM_CONTACT_Y, LIM_X + 0.26, LIM_CONTACT_Y + 0.17)
    box("li1", LIM_X + 0.01, LIM_CONTACT_Y, LIM_X + 0.34, LIM_CONTACT_Y + 0.17)
    box("mcon", LIM_X + 0.09, LIM_CONTACT_Y, LIM_X + 0.26, LIM_CONTACT_Y + 0.17)
    box("met1", METAL_MARGIN, LIM_CONTACT_Y - 0.03, width - METAL_MARGIN, LIM_CONTACT_Y + 0.2)
    box("met1", LIM_VIA[0] - 0.16, LIM_VIA[1] - 0.13, LIM_VIA[0] + 0.16, LIM_VIA[1] + 0.13)

    # in: the contact sits off-centre on its column to clear the out strap
    box("poly", in_x, NS_Y[1], in_x + 0.3, PS_Y[0])
    box("poly", in_x - 0.035, IN_CONTACT_Y - 0.05, in_x + 0.3, IN_CONTACT_Y + 0.22)
    box("licon", in_x + 0.015, IN_CONTACT_Y, in_x + 0.185, IN_CONTACT_Y + 0.17)
    box("li1", in_x - 0.3, IN_CONTACT_Y - 0.08, in_x + 0.185, IN_CONTACT_Y + 0.25)
    box("mcon", in_x - 0.3, IN_CONTACT_Y, in_x - 0.13, IN_CONTACT_Y + 0.17)
    box("met1", METAL_MARGIN, IN_CONTACT_Y - 0.03, in_x - 0.07, IN_CONTACT_Y + 0.2)
    box("met1", IN_PIN[0] - 0.16, IN_PIN[1] - 0.13, IN_PIN[0] + 0.16, IN_PIN[1] + 0.13)
    box("npc", LIM_X - 0.01, IN_CONTACT_Y - 0.1, in_x + 0.285, LIM_CONTACT_Y + 0.27)

    # out strap joins the drains and leaves on met1 level with in
    top = PR_Y[0] + 0.31 if injector else ps_drain[3] + 0.08
    box("li1", drain_x[0], ns_drain[1] - 0.08, drain_x[1], top)
    box("mcon", drain_x[0], IN_CONTACT_Y, drain_x[1], IN_CONTACT_Y + 0.17)
    right = max(width - METAL_MARGIN, drain_x[1] + 0.06)      # met1.5 around the drain mcon
    box("met1", drain_x[0] - 0.06, IN_CONTACT_Y - 0.03, right, IN_CONTACT_Y + 0.2)
    box("met1", OUT_PIN[0] - 0.16, OUT_PIN[1] - 0.13, OUT_PIN[0] + 0.16, OUT_PIN[1] + 0.13)

    if injector:
        # pr: vertical strip above ps with a horizontal gate, out below and vdd above
        pr_contact_x = diff_right - 0.83   # licon.9 with psdm.5a: 0.235 from the pr diffusion
        box("diff", diff_right - 0.42, PR_Y[0], diff_right, PR_Y[1])
        box("poly", pr_contact_x, PR_GATE_Y, diff_right + 0.13, PR_GATE_Y + 0.15)
        box("licon", drain_x[0], PR_Y[0] + 0.06, drain_x[1], PR_Y[0] + 0.23)
        box("licon", drain_x[0], PR_Y[1] - 0.23, drain_x[1], PR_Y[1] - 0.06)
        box("li1", drain_x[0] - 0.08, PR_Y[1] - 0.23, drain_x[1] + 0.08, PR_Y[1] - 0.06)
        box("li1", drain_x[0], PR_Y[1] - 0.23, drain_x[1], HEIGHT - 0.3)

        # start: nt column contacted in the gap, li1 up over pu to the pr gate contact
        # The li1 crosses pu without a contact, which adds a little coupling from start onto pu.
        start_contact_x = START_X + 0.065
        box("poly", START_X, NS_Y[1], START_X + 0.3, LIM_CONTACT_Y + 0.25)
        box("licon", start_contact_x, LIM_CONTACT_Y, start_contact_x + 0.17, LIM_CONTACT_Y + 0.17)
        box("li1", START_X - 0.015, LIM_CONTACT_Y, START_X + 0.315, LIM_CONTACT_Y + 0.17)
        box("li1", start_contact_x, LIM_CONTACT_Y, start_contact_x + 0.17, PR_GATE_Y + 0.16)
        box("poly", pr_contact_x - 0.08, PR_GATE_Y - 0.06, pr_contact_x + 0.25, PR_GATE_Y + 0.21)
        box("licon", pr_contact_x, PR_GATE_Y - 0.01, pr_contact_x + 0.17, PR_GATE_Y + 0.16)
        box("li1", start_contact_x, PR_GATE_Y - 0.01, pr_contact_x + 0.25, PR_GATE_Y + 0.16)
        box("npc", pr_contact_x - 0.1, PR_GATE_Y - 0.11, pr_contact_x + 0.27, PR_GATE_Y + 0.26)
        box("mcon", pr_contact_x, PR_GATE_Y - 0.01, pr_contact_x + 0.17, PR_GATE_Y + 0.16)
        box("met1", METAL_MARGIN, PR_GATE_Y - 0.04, width - METAL_MARGIN, PR_GATE_Y + 0.19)
        box("met1", START_VIA[0] - 0.16, START_VIA[1] - 0.13, START_VIA[0] + 0.16, START_VIA[1] + 0.13)

    box("boundary", 0, 0, width, HEIGHT)
    return cell
