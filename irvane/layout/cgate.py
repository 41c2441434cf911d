# ------------------------------------------------------------------------------
# cgate.py: clock gate generator
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, PRIMS, box
from . import floorplan as fp
from .abuf import (
    DATA_Y, HIGH_PAD_Y, N_BOTTOM, N_CONTACT, P_BOTTOM, P_CONTACT, PFET_WIDTH, SD_WIDTH,
    column, device, high_gate_contact, latch, li_line, m1_line, poly_bar, stack, to_rail,
)

CELL  = fp.CGATE
WIDTH = CELL.width

# device size, um
GATE_N_WIDTH = 1.50

# p row: the clock-line pfets, then the three NAND pfets
PITCH       = 0.43
FIRST_EDGE  = 0.10
CLOCK_PFETS = 24
CLOCK_NFETS = 4
LATCH_GAP   = 0.95

# Eight of the NAND nfets that have no pfet above them are turned, gates along x,
# in GE over GC stacks under the clock-line pfets, where the n row is otherwise
# empty. The stacks start 0.40 um into the row, right of the CLK pad.
TURNED_STACKS = 4
TURNED_LEFT   = 0.40
TURNED_GAP    = 0.27
VSS_ROW_Y     = 0.78
Q_ROW_Y       = 0.995
GM_ROW_Y      = 1.21
CLK_ROW_Y     = 1.425
CKB_ROW_Y     = 1.64
ROW_EDGE      = 0.06

# joins and gate contacts
GM_Y         = 0.85
CKB_N_Y      = 1.82
Q_PAD_Y      = 1.84
Q_Y          = 2.24
COMB_Y       = 2.50
COMB_TOOTH   = 3
GATE_PAD_Y   = 2.50
CLK_VIA_Y    = 2.64
GM_JOG_SHIFT = 0.26

# The q column stands 0.45 um out to keep poly spacing to the CLK gate end of the last stack.
Q_PAD_SHIFT = 0.45

# GE1, the ninth, stands alone right of GC1, 0.72 um out so that its q contact
# clears the CLK contact. Its gm diffusion is filled across to GC1.
OUTER_SHIFT = 0.72

PINS = fp.BUS_PINS[CELL.name]


def draw(library):
    d = Drawer(CELL, library)

    left = fp.CHANNEL_RIGHT + FIRST_EDGE

    def gate(j):
        return left + 0.34 + (j - 1) * PITCH

    def node(j):
        return gate(j) + PITCH / 2

    n_top = N_BOTTOM + GATE_N_WIDTH

    # ----------------------------------------------------------------------
    # p row
    # ----------------------------------------------------------------------

    p_nodes = ["VDD"]
    for j in range(1, CLOCK_PFETS + 1):
        out = "CK" if j % 2 else "VDD"
        device(d, f"CP{j - 1}", PFET, gate(j), P_BOTTOM, PFET_WIDTH, p_nodes[-1], "ckb", out)
        p_nodes.append(out)
    nand = CLOCK_PFETS
    for j, name, net, right in ((nand + 1, "GP2", "q", "ckb"), (nand + 2, "GP0", "CLK", "VDD"),
                                (nand + 3, "GP1", "CLK", "ckb")):
        device(d, name, PFET, gate(j), P_BOTTOM, PFET_WIDTH, p_nodes[-1], net, right)
        p_nodes.append(right)

    for j, net in enumerate(p_nodes):
        x = node(j)
        if net == "VDD":
            to_rail(d, "VDD", x, P_CONTACT)
        else:
            d.licon(net, x, P_CONTACT)
            d.mcon(net, x, P_CONTACT, m1_vertical=False)
    m1_line(d, "ckb", node(nand + 1) - 0.145, node(nand + 3) + 0.145, P_CONTACT)

    # ----------------------------------------------------------------------
    # upright nfets under the last seven pfets
    # ----------------------------------------------------------------------

    first_cn = CLOCK_PFETS - CLOCK_NFETS + 1
    for k in range(CLOCK_NFETS):
        left_net, right_net = ("VSS", "CK") if k % 2 == 0 else ("CK", "VSS")
        device(d, f"CN{CLOCK_NFETS - 1 - k}", NFET, gate(first_cn + k), N_BOTTOM, GATE_N_WIDTH,
               left_net, "ckb", right_net)
    device(d, "GE0", NFET, gate(nand + 1), N_BOTTOM, GATE_N_WIDTH, "VSS", "q", "gm")
    device(d, "GC0", NFET, gate(nand + 2), N_BOTTOM, GATE_N_WIDTH, "gm", "CLK", "ckb")
    device(d, "GC1", NFET, gate(nand + 3), N_BOTTOM, GATE_N_WIDTH, "ckb", "CLK", "gm")

    # CK from the CN fingers up to the pfets
    for j in range(first_cn, CLOCK_PFETS, 2):
        d.licon("CK", node(j), N_CONTACT)
        li_line(d, "CK", node(j), N_CONTACT, node(j), P_CONTACT)
    for j in range(first_cn - 1, CLOCK_PFETS + 1, 2):
        to_rail(d, "VSS", node(j), N_CONTACT)

    # gm between the stacks
    for j in (nand + 1, nand + 3):
        d.licon("gm", node(j), GM_Y)
    li_line(d, "gm", node(nand + 1), GM_Y, node(nand + 3), GM_Y)
    d.mcon("gm", node(nand + 1), GM_Y, m1_vertical=False)

    # ckb of the n row up to the p row
    ckb_x = node(nand + 2)
    d.licon("ckb", ckb_x, CKB_N_Y)
    stack(d, "ckb", ckb_x, CKB_N_Y, vertical=False)
    d.via1("ckb", ckb_x, P_CONTACT)
    d.rect("m2", "ckb", box(ckb_x - 0.07, CKB_N_Y, ckb_x + 0.07, P_CONTACT))

    # GE1 on its own gate
    outer = gate(nand + 3) + OUTER_SHIFT
    device(d, "GE1", NFET, outer, N_BOTTOM, GATE_N_WIDTH, "gm", "q", "VSS")
    d.layout.add_shape(layer=PRIMS["difftap"], net=d.net("gm"),
                       shape=box(node(nand + 3), N_BOTTOM, outer - 0.215, n_top))
    to_rail(d, "VSS", outer + 0.215, N_CONTACT)

    # ----------------------------------------------------------------------
    # turned nfets
    # ----------------------------------------------------------------------

    stacks = []
    for k in range(TURNED_STACKS):
        low = left + TURNED_LEFT + k * (GATE_N_WIDTH + TURNED_GAP)
        stacks.append((low, low + GATE_N_WIDTH))
    stack_left, stack_right = stacks[0]
    last_left, last_right = stacks[-1]

    for k, (low, high) in enumerate(stacks):
        x = (low + high) / 2
        for name, net, bottom, top, y in ((f"GE{k + 2}", "q", "VSS", "gm", Q_ROW_Y),
                                          (f"GC{k + 2}", "CLK", "gm", "ckb", CLK_ROW_Y)):
            inst = d.mos(name, NFET, top, net, bottom, "VSS", GATE_N_WIDTH)
            d.place(inst, x, y, rotated=True, sd_width=SD_WIDTH)

    # diffusion rows
    for low, high in stacks:
        for net, y in (("VSS", VSS_ROW_Y), ("gm", GM_ROW_Y), ("ckb", CKB_ROW_Y)):
            d.licon_row(net, low + ROW_EDGE, high - ROW_EDGE, y)
        d.rect("li", "VSS", box(low + 0.2, fp.PTAP_Y, high - 0.2, VSS_ROW_Y))
    li_line(d, "ckb", stack_right - 0.2, CKB_ROW_Y, last_left + 0.2, CKB_ROW_Y)

    # gm over to the upright stacks on met1
    jog_x = last_right + GM_JOG_SHIFT
    li_line(d, "gm", stack_right - 0.2, GM_ROW_Y, jog_x, GM_ROW_Y)
    li_line(d, "gm", jog_x, GM_ROW_Y, jog_x, GM_Y)
    d.mcon("gm", jog_x, GM_Y, m1_vertical=False)
    m1_line(d, "gm", jog_x - 0.145, node(nand + 1) + 0.145, GM_Y, half=0.115)

    # CLK gate, contacted on the left under the CLK stripe
    clk_pad_x = stack_left - 0.275
    poly_bar(d, "CLK", clk_pad_x, last_left, CLK_ROW_Y)
    d.poly_contact("CLK", clk_pad_x, CLK_ROW_Y)
    d.mcon("CLK", clk_pad_x, CLK_ROW_Y, m1_vertical=False)

    # q gates, through all stacks and up on the right
    q_pad_x = last_right + Q_PAD_SHIFT
    poly_bar(d, "q", stack_left - 0.055, q_pad_x, Q_ROW_Y)
    column(d, "q", q_pad_x, Q_ROW_Y, Q_PAD_Y)
    d.poly_contact("q", q_pad_x, Q_PAD_Y, pad_vertical=True)
    d.mcon("q", q_pad_x, Q_PAD_Y, m1_vertical=False)
    d.rect("m1", "q", box(q_pad_x - 0.13, Q_PAD_Y, q_pad_x + 0.13, Q_Y))

    # ----------------------------------------------------------------------
    # gates of the upright devices
    # ----------------------------------------------------------------------

    # ckb comb over the clock-line pfets, the CN fingers under its last teeth
    for j in range(1, first_cn):
        column(d, "ckb", gate(j), COMB_Y, P_BOTTOM)
    for j in range(first_cn, CLOCK_PFETS + 1):
        column(d, "ckb", gate(j), n_top, P_BOTTOM)
    poly_bar(d, "ckb", gate(1), gate(CLOCK_PFETS), COMB_Y)
    comb_x = gate(COMB_TOOTH)
    d.poly_contact("ckb", comb_x, COMB_Y, pad_vertical=True)
    li_line(d, "ckb", comb_x, CKB_ROW_Y, comb_x, COMB_Y)
    stack(d, "ckb", comb_x, COMB_Y)
    d.rect("m2", "ckb", box(comb_x, COMB_Y - 0.07, ckb_x + 0.07, COMB_Y + 0.07))

    # q and CLK gates of the NAND
    for j, net in ((nand + 1, "q"), (nand + 2, "CLK"), (nand + 3, "CLK")):
        column(d, net, gate(j), n_top, P_BOTTOM)
    for x in (gate(nand + 1), outer):
        d.poly_contact("q", x, GATE_PAD_Y, pad_vertical=True)
        d.mcon("q", x, GATE_PAD_Y)
        d.rect("m1", "q", box(x - 0.115, Q_Y, x + 0.115, GATE_PAD_Y))
    column(d, "q", outer, n_top, GATE_PAD_Y)

    # CLK reaches these two gates on met2, under the q track
    clk_x = node(nand + 3)
    poly_bar(d, "CLK", gate(nand + 2), clk_x, HIGH_PAD_Y)
    d.rect("poly", "CLK", box(gate(nand + 3) - 0.075, HIGH_PAD_Y - 0.165, clk_x,
                              HIGH_PAD_Y + 0.165))
    high_gate_contact(d, "CLK", clk_x, CLK_VIA_Y)
    d.via1("CLK", clk_x, CLK_VIA_Y, m2_vertical=False)
    d.via1("CLK", clk_x, PINS["CLK"], m2_vertical=False)
    d.rect("m2", "CLK", box(clk_x - 0.07, PINS["CLK"], clk_x + 0.07, CLK_VIA_Y))

    # ----------------------------------------------------------------------
    # latch and pins
    # ----------------------------------------------------------------------

    held = latch(d, outer + LATCH_GAP - 0.34, "EN")
    g5, g6 = held.gates[4:]
    q_x = held.nodes[0]

    # q back to the NAND
    d.via1("q", q_x, Q_Y, m2_vertical=False)
    m1_line(d, "q", q_pad_x - 0.13, q_x + 0.16, Q_Y)

    # EN comes in over the p row and drops between the latch straps
    drop_x = g5 + 0.23
    d.rect("m1", "EN", box(drop_x - 0.07, DATA_Y, drop_x + 0.07, PINS["EN"]))
    m1_line(d, "EN", g5, drop_x + 0.07, DATA_Y)

    fp.bus_stripe(d, "CK", PINS["CK"], node(CLOCK_PFETS - 1) + 0.145)
    fp.bus_stripe(d, "CLK", PINS["CLK"], g6 + 0.145)
    fp.bus_stripe(d, "EN", PINS["EN"], drop_x + 0.07)

    fp.rails(d, WIDTH)
    fp.implants(d, WIDTH, psdm_bottom=fp.NWELL_BOTTOM)
    return d
