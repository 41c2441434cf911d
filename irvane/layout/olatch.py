# ------------------------------------------------------------------------------
# olatch.py: column output latch generator, three rows high
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, box
from . import floorplan as fp
from .abuf import SD_WIDTH, column, li_line, m1_line, poly_bar, stack, strap, to_rail

CELL   = fp.OLATCH
WIDTH  = CELL.width
HEIGHT = CELL.height
ROW    = fp.HEIGHT

# device sizes, um (the holder nfets are two fingers of HOLDER_WIDTH)
N_WIDTH        = 0.42
P_WIDTH        = 0.65
FEEDBACK_WIDTH = 1.26
OUTPUT_N_WIDTH = 0.84
INPUT_N_WIDTH  = 0.63
HOLDER_WIDTH   = 1.00

# A 1.95 um pfet is split into fingers of 0.98 and 0.97 um, because a 0.975 um
# finger cannot be centred on grid. The two widths meet only where the gate pitch
# is STEP.
WIDE_P   = 0.98
NARROW_P = 0.97

# rows, in the coordinates of an unmirrored row
N_BOTTOM  = 0.69
N_CONTACT = 0.90
P_BOTTOM  = 2.935
P_CONTACT = 3.10
RAIL_Y    = 4.06

# gate pitches and the gate to node distance
PITCH = 0.43
STEP  = 0.50
NODE  = PITCH / 2

# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------

# Middle row: feedback inverter, output inverter with RD under the RD line, then
# the RBL1 and RBL0 input inverters, all in one strip. STEP stands wherever the
# diffusion changes height, so that the taller diffusion keeps 0.075 um from the
# gate beside it.
OUTPUT_X         = (fp.RD_X - STEP / 2, fp.RD_X + STEP / 2)
OUTPUT_XB_X      = OUTPUT_X[1] - 0.04
FEEDBACK_RD_X    = OUTPUT_X[0] - STEP
FEEDBACK_CLOCK_X = FEEDBACK_RD_X - PITCH
FEEDBACK_XB_X    = FEEDBACK_CLOCK_X - NODE
INPUT_X          = OUTPUT_X[1] + STEP

# Met2 drops of the enables and clocks. E0 stands left of RBL0 by a via pad and a
# space, and each enable block of the top row is lined up on its drops. The RCK
# drops to the top row stand apart from the eb drops to cut their coupling. The
# clock contacts of the feedback inverter sit on the RCK drop that goes on down
# to the RCK inverter of the bottom row.
E1_X        = INPUT_X + NODE
E0_X        = fp.RBL0_X - 0.35
E1_RCK_X    = 5.30
E0_RCK_X    = 7.75
CLOCK_PAD_X = 1.09
RCKB_X      = 0.65

# top row: HALF inverter left of the two enable blocks
HALFB_X       = 2.85
HALFB_RIGHT_X = 8.15

# bottom row: RCK and RD inverters, well tap, holders with RBH1 under RBL1
NTAP_X       = 2.10
HOLDER_LEFT  = fp.RBL1_X - NODE - PITCH
CLOCK_DROP_X = (fp.RBL1_X + fp.RBL0_X) / 2

# supply joins between the rails
VSS_X = 0.25
VDD_X = 8.55

# ------------------------------------------------------------------------------
# heights
# ------------------------------------------------------------------------------

# top row gate contacts
LOW_Y  = 1.45
MID_Y  = 1.95
HIGH_Y = 2.45

# middle row: xb contacts on the n side, gate contacts, joins and RD contacts
XB_N_Y        = 1.19
E_Y           = 1.62
RBL_Y         = 2.10
EB_Y          = 2.60
N_JOIN_Y      = 0.61
P_JOIN_Y      = 3.70
OUTPUT_XB_Y   = 1.85
RD_N_Y        = 0.835
RD_P_Y        = 3.50
FEEDBACK_RD_Y = 2.45
RCKB_Y        = 1.80
RCKB_BAR_Y    = 2.11
RCK_Y         = 2.60
RCK_BAR_Y     = 2.78

# bottom row: inverter gate contacts, holder bars, contacts, li and m3 heights
K_Y              = 1.45
R_Y              = 2.10
HOLDER_BAR_Y     = 1.84
HOLDER_CONTACT_Y = 2.00
HOLDER_HIGH_Y    = 2.60
HOLDER_P_BAR_Y   = 2.70
HB_Y             = 1.45
RDB_LI_Y         = 2.43
RCKB_LINE_Y      = 1.50
RDB_LINE_Y       = 2.30

# The inner rdb contact stands right of centre to keep li spacing to the RCK contact.
RDB_SHIFT = 0.01


# ------------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------------

class Row(Drawer):
    """Drawer of one row, in the coordinates of an unmirrored row at `base`."""

    def __init__(self, cell, base, mirrored):
        self.outer = cell
        self.base = base
        self.mirrored = mirrored
        self.nets = cell.nets
        self.circuit = cell.circuit

    def y(self, y):
        return self.base - y if self.mirrored else self.base + y

    def shape(self, rect):
        low, high = sorted((self.y(rect.bottom), self.y(rect.top)))
        return box(rect.left, low, rect.right, high)

    def net(self, name, external=False):
        return self.outer.net(name, external)

    def mos(self, name, prim, drain, gate, source, bulk, w, l=0.15):
        return self.outer.mos(name, prim, drain, gate, source, bulk, w, l)

    def place(self, inst, x, y, rotated=False, sd_width=None):
        return self.outer.place(inst, x, self.y(y), rotated, sd_width)

    def rect(self, layer, net, shape, pin=False):
        return self.outer.rect(layer, net, self.shape(shape), pin)

    def marker(self, layer, shape):
        self.outer.marker(layer, self.shape(shape))

    def cut(self, layer, net, x, y, size):
        self.outer.cut(layer, net, x, self.y(y), size)

    @property
    def layout(self):
        return _Layout(self)


class _Layout:
    def __init__(self, row):
        self.row = row

    def add_shape(self, layer, net, shape):
        self.row.outer.layout.add_shape(layer=layer, net=net, shape=self.row.shape(shape))


def finger(d, name, prim, x, width, left, gate, right):
    bottom, bulk = (N_BOTTOM, "VSS") if prim is NFET else (P_BOTTOM, "VDD")
    inst = d.mos(name, prim, right, gate, left, bulk, width)
    d.place(inst, x, bottom + width / 2, sd_width=SD_WIDTH)


def contact(d, net, x, y, metal=False):
    d.poly_contact(net, x, y, pad_vertical=True)
    if metal:
        d.mcon(net, x, y, m1_vertical=False)


def supply_node(d, x):
    to_rail(d, "VSS", x, N_CONTACT)
    to_rail(d, "VDD", x, P_CONTACT)


def rail_contact(d, x):
    """p supply node of a row without a tap row, up into the VDD rail."""
    d.licon("VDD", x, P_CONTACT)
    li_line(d, "VDD", x, P_CONTACT, x, RAIL_Y)
    d.mcon("VDD", x, RAIL_Y, m1_vertical=False)


def lower_node(d, x):
    to_rail(d, "VSS", x, N_CONTACT)
    rail_contact(d, x)


def flat_stack(d, net, x, y):
    d.licon(net, x, y, li_vertical=False)
    stack(d, net, x, y, vertical=False)


def drop(d, net, x, y):
    d.mcon(net, x, y, m1_vertical=False)
    d.via1(net, x, y)


def pad_bridge(d, net, left, right, y):
    """Poly over the whole span of a pad between two gates, to leave no notch."""
    d.rect("poly", net, box(left - 0.075, y - 0.165, right + 0.075, y + 0.165))


# ------------------------------------------------------------------------------
# top row: HALF inverter and the two enable blocks
# ------------------------------------------------------------------------------

def gate_row(t):
    h = HALFB_X + NODE
    supply = h + NODE
    n_top = N_BOTTOM + N_WIDTH

    # halfb [H] supply
    finger(t, "HP", PFET, h, P_WIDTH, "halfb", "HALF", "VDD")
    finger(t, "HN", NFET, h, N_WIDTH, "halfb", "HALF", "VSS")
    supply_node(t, supply)
    strap(t, "halfb", HALFB_X, N_CONTACT, P_CONTACT)
    t.via2("halfb", HALFB_X, MID_Y)

    # HALF from its track, beside the supply node
    column(t, "HALF", h, n_top, P_BOTTOM)
    contact(t, "HALF", h, HIGH_Y)
    li_line(t, "HALF", h, HIGH_Y, supply, HIGH_Y)
    drop(t, "HALF", supply, HIGH_Y)
    t.rect("m2", "HALF", box(supply - 0.07, HIGH_Y, supply + 0.07, fp.HALF_TRACK_Y))
    t.via2("HALF", supply, fp.HALF_TRACK_Y)

    # halfb across to the RBL0 enable block on met3
    t.rect("m3", "halfb", box(HALFB_X - 0.165, MID_Y - 0.15, HALFB_RIGHT_X + 0.165,
                              MID_Y + 0.15))

    enable_block(t, "1", E1_X, E1_RCK_X, "HALF", "e1", "e1b", "e1m")
    enable_block(t, "0", E0_X, E0_RCK_X, "halfb", "e0", "e0b", "e0m")


def enable_block(t, side, left, rck_x, select, out, outb, middle):
    """e [INV] supply [select] eb or em [RCK] VDD or eb, from the e node at `left`.

    The e node is joined across the rows by its drop. The eb node of the p row
    carries the eb drop, and the eb node of the n row reaches it on met1.
    """
    nodes = [left + k * PITCH for k in range(4)]
    gates = [x + NODE for x in nodes[:3]]
    n_top = N_BOTTOM + N_WIDTH

    # devices
    for kind, prim, width, nets in (
            ("P", PFET, P_WIDTH, (out, "VDD", outb, "VDD")),
            ("N", NFET, N_WIDTH, (out, "VSS", middle, outb))):
        finger(t, f"E{side}{kind}", prim, gates[0], width, nets[0], outb, nets[1])
        finger(t, f"E{side}{kind}B", prim, gates[1], width, nets[1], select, nets[2])
        finger(t, f"E{side}{kind}A", prim, gates[2], width, nets[2], "RCK", nets[3])

    # nodes
    strap(t, out, nodes[0], N_CONTACT, P_CONTACT)
    supply_node(t, nodes[1])
    to_rail(t, "VDD", nodes[3], P_CONTACT)
    t.licon(outb, nodes[2], P_CONTACT)
    stack(t, outb, nodes[2], P_CONTACT)
    t.licon(outb, nodes[3], N_CONTACT)
    t.mcon(outb, nodes[3], N_CONTACT, m1_vertical=False)
    m1_line(t, outb, nodes[2] - 0.16, nodes[3] + 0.145, N_CONTACT, half=0.115)
    t.via1(outb, nodes[2], N_CONTACT, m2_vertical=False)

    for net, x in zip((outb, select, "RCK"), gates):
        column(t, net, x, n_top, P_BOTTOM)

    # eb gate over to its drop
    contact(t, outb, gates[0], HIGH_Y)
    li_line(t, outb, gates[0], HIGH_Y, nodes[2], HIGH_Y)
    drop(t, outb, nodes[2], HIGH_Y)

    # RCK gate to its drop beyond the end node
    contact(t, "RCK", gates[2], LOW_Y, metal=True)
    m1_line(t, "RCK", gates[2] - 0.145, rck_x, LOW_Y, half=0.115)
    t.via1("RCK", rck_x, LOW_Y)

    # HALF comes down from its track over the supply node. halfb leaves on met1
    # right of the block, where the met2 of its via stack clears RBL0 and the drops.
    contact(t, select, gates[1], MID_Y)
    if select == "HALF":
        li_line(t, select, gates[1], MID_Y, nodes[1], MID_Y)
        drop(t, select, nodes[1], MID_Y)
        t.rect("m2", select, box(nodes[1] - 0.07, MID_Y, nodes[1] + 0.07, fp.HALF_TRACK_Y))
        t.via2(select, nodes[1], fp.HALF_TRACK_Y)
    else:
        t.mcon(select, gates[1], MID_Y, m1_vertical=False)
        m1_line(t, select, gates[1] - 0.145, HALFB_RIGHT_X, MID_Y, half=0.115)
        t.via1(select, HALFB_RIGHT_X, MID_Y)
        t.via2(select, HALFB_RIGHT_X, MID_Y)


# ------------------------------------------------------------------------------
# middle row: feedback, output and input inverters around xb
# ------------------------------------------------------------------------------

def latch_row(m):
    feedback(m)
    output(m)
    first = inputs(m, "1", INPUT_X, "RBL1", "e1", "e1b", "i1a", "i1b")
    second = inputs(m, "0", INPUT_X + 3 * PITCH + STEP, "RBL0", "e0", "e0b", "i0a", "i0b")

    # xb along the n row from the feedback node to the second input block, along
    # the p row between the input blocks, and across on met2 in the first block
    m1_line(m, "xb", FEEDBACK_XB_X, second, XB_N_Y, half=0.07)
    m1_line(m, "xb", first, second, P_CONTACT, half=0.07)
    m.via1("xb", first, XB_N_Y, m2_vertical=False)
    m.via1("xb", first, P_CONTACT, m2_vertical=False)
    m.rect("m2", "xb", box(first - 0.07, XB_N_Y, first + 0.07, P_CONTACT))


def feedback(m):
    clock, rd = FEEDBACK_CLOCK_X, FEEDBACK_RD_X
    n_top = N_BOTTOM + FEEDBACK_WIDTH

    # xb [RCK|rckb] f [RD] supply, the supply node shared with the output inverter
    finger(m, "FP1", PFET, clock, P_WIDTH, "xb", "RCK", "fa")
    finger(m, "FP0", PFET, rd, P_WIDTH, "fa", "RD", "VDD")
    finger(m, "FN1", NFET, clock, FEEDBACK_WIDTH, "xb", "rckb", "fb")
    finger(m, "FN0", NFET, rd, FEEDBACK_WIDTH, "fb", "RD", "VSS")

    # xb node, joined across the rows in li
    m.licon("xb", FEEDBACK_XB_X, XB_N_Y, li_vertical=False)
    m.mcon("xb", FEEDBACK_XB_X, XB_N_Y, m1_vertical=False)
    m.licon("xb", FEEDBACK_XB_X, P_CONTACT, li_vertical=False)
    li_line(m, "xb", FEEDBACK_XB_X, XB_N_Y, FEEDBACK_XB_X, P_CONTACT)

    # RD gate to the RD line
    column(m, "RD", rd, n_top, P_BOTTOM)
    contact(m, "RD", rd, FEEDBACK_RD_Y, metal=True)
    m1_line(m, "RD", rd - 0.145, fp.RD_X, FEEDBACK_RD_Y, half=0.115)
    m.via1("RD", fp.RD_X, FEEDBACK_RD_Y, m2_vertical=False)

    # The clocks of FP1 and FN1 are cut apart and each taken left of the strip
    # end, because the tall FN1 diffusion leaves no room for two contacts on one
    # column. rckb leaves on met1 to its drop, RCK drops straight onto the track.
    column(m, "rckb", clock, n_top, RCKB_BAR_Y)
    poly_bar(m, "rckb", CLOCK_PAD_X, clock, RCKB_BAR_Y)
    m.rect("poly", "rckb", box(CLOCK_PAD_X - 0.135, RCKB_Y, CLOCK_PAD_X + 0.135,
                               RCKB_BAR_Y + 0.075))
    contact(m, "rckb", CLOCK_PAD_X, RCKB_Y, metal=True)
    m1_line(m, "rckb", RCKB_X, CLOCK_PAD_X, RCKB_Y, half=0.115)
    m.via1("rckb", RCKB_X, RCKB_Y)

    column(m, "RCK", clock, RCK_BAR_Y, P_BOTTOM)
    poly_bar(m, "RCK", CLOCK_PAD_X, clock, RCK_BAR_Y)
    contact(m, "RCK", CLOCK_PAD_X, RCK_Y)
    stack(m, "RCK", CLOCK_PAD_X, RCK_Y)


def output(m):
    left, right = OUTPUT_X
    n_top = N_BOTTOM + OUTPUT_N_WIDTH

    # supply [O] RD [O] supply
    finger(m, "OP0", PFET, left, WIDE_P, "VDD", "xb", "RD")
    finger(m, "OP1", PFET, right, NARROW_P, "RD", "xb", "VDD")
    finger(m, "ON0", NFET, left, OUTPUT_N_WIDTH, "VSS", "xb", "RD")
    finger(m, "ON1", NFET, right, OUTPUT_N_WIDTH, "RD", "xb", "VSS")
    for x in ((FEEDBACK_RD_X + left) / 2, (right + INPUT_X) / 2):
        lower_node(m, x)

    # RD is joined across the rows by the RD line
    for y in (RD_N_Y, RD_P_Y):
        flat_stack(m, "RD", fp.RD_X, y)

    # xb gates, contacted beside the RD line to keep xb out from under it
    for x in OUTPUT_X:
        column(m, "xb", x, n_top, P_BOTTOM)
    pad_bridge(m, "xb", left, right, OUTPUT_XB_Y)
    contact(m, "xb", OUTPUT_XB_X, OUTPUT_XB_Y, metal=True)
    m.rect("m1", "xb", box(OUTPUT_XB_X - 0.07, XB_N_Y, OUTPUT_XB_X + 0.07, OUTPUT_XB_Y))


def inputs(m, side, left, rbl, enable, enable_b, p_inner, n_inner):
    """One input inverter, two fingers each side around its xb node.

    p row: VDD [rbl] ia [eb] xb [eb] ia [rbl] VDD, n row the same with e. The
    inner gates are cut between the rows and joined in pairs by bars, each bar
    contacted over the xb node. Returns the x of the xb node.
    """
    gates = [left, left + PITCH, left + PITCH + STEP, left + 2 * PITCH + STEP]
    nodes = ([gates[0] - NODE] + [(a + b) / 2 for a, b in zip(gates, gates[1:])]
             + [gates[-1] + NODE])
    xb = nodes[2]
    n_top = N_BOTTOM + INPUT_N_WIDTH

    # devices, the wide pfet fingers towards the node shared by the two blocks
    p_nets = ("VDD", p_inner, "xb", p_inner, "VDD")
    n_nets = ("VSS", n_inner, "xb", n_inner, "VSS")
    p_gates = (rbl, enable_b, enable_b, rbl)
    n_gates = (rbl, enable, enable, rbl)
    names = ("0A", "1A", "1B", "0B")
    for k, x in enumerate(gates):
        wide = (k >= 2) == (side == "1")
        finger(m, f"I{side}P{names[k]}", PFET, x, WIDE_P if wide else NARROW_P,
               p_nets[k], p_gates[k], p_nets[k + 1])
        finger(m, f"I{side}N{names[k]}", NFET, x, INPUT_N_WIDTH,
               n_nets[k], n_gates[k], n_nets[k + 1])
    lower_node(m, nodes[4])

    # inner nodes of each stack, joined on the rail side of their diffusion
    for x in (nodes[1], nodes[3]):
        m.licon(n_inner, x, N_CONTACT)
        li_line(m, n_inner, x, N_CONTACT, x, N_JOIN_Y)
        m.licon(p_inner, x, P_JOIN_Y)
    li_line(m, n_inner, nodes[1], N_JOIN_Y, nodes[3], N_JOIN_Y)
    li_line(m, p_inner, nodes[1], P_JOIN_Y, nodes[3], P_JOIN_Y)

    # xb node
    for y in (XB_N_Y, P_CONTACT):
        m.licon("xb", xb, y, li_vertical=False)
        m.mcon("xb", xb, y, m1_vertical=False)

    # bit line gates on one bar through the cut between the inner gates
    for x in (gates[0], gates[3]):
        column(m, rbl, x, n_top, P_BOTTOM)
    for x in gates[1:3]:
        column(m, enable, x, n_top, E_Y)
        column(m, enable_b, x, EB_Y, P_BOTTOM)
    for net, y in ((enable, E_Y), (enable_b, EB_Y)):
        pad_bridge(m, net, gates[1], gates[2], y)
        contact(m, net, xb, y, metal=True)

    # enables out on met1 to their drops
    e_drop = E1_X if side == "1" else E0_X
    for net, x, y in ((enable, e_drop, E_Y), (enable_b, e_drop + 2 * PITCH, EB_Y)):
        m1_line(m, net, xb, x, y, half=0.115)
        m.via1(net, x, y)

    # RBL1 is contacted on its last gate and reaches its line on met1. RBL0 runs
    # on to a contact just right of its line, clear of the corner of the e0 bar.
    bit_x = gates[3] if side == "1" else fp.RBL0_X + 0.05
    line_x = fp.RBL1_X if side == "1" else fp.RBL0_X
    poly_bar(m, rbl, gates[0], bit_x, RBL_Y)
    contact(m, rbl, bit_x, RBL_Y, metal=True)
    if line_x != bit_x:
        m1_line(m, rbl, bit_x, line_x, RBL_Y, half=0.115)
    m.via1(rbl, line_x, RBL_Y, m2_vertical=side == "1")
    return xb


# ------------------------------------------------------------------------------
# bottom row: RCK and RD inverters, well tap and holders
# ------------------------------------------------------------------------------

def hold_row(b):
    k = RCKB_X + NODE
    r = k + PITCH
    supply, rdb_x = k + NODE, r + NODE
    n_top = N_BOTTOM + N_WIDTH

    # rckb [K] supply [R] rdb
    finger(b, "KP", PFET, k, P_WIDTH, "rckb", "RCK", "VDD")
    finger(b, "KN", NFET, k, N_WIDTH, "rckb", "RCK", "VSS")
    finger(b, "RP", PFET, r, P_WIDTH, "VDD", "RD", "rdb")
    finger(b, "RN", NFET, r, N_WIDTH, "VSS", "RD", "rdb")
    lower_node(b, supply)
    for net, x in (("rckb", RCKB_X), ("rdb", rdb_x)):
        strap(b, net, x, N_CONTACT, P_CONTACT)
    for net, x in (("RCK", k), ("RD", r)):
        column(b, net, x, n_top, P_BOTTOM)

    # K gate from the RCK drop, R gate from the RD line
    contact(b, "RCK", k, K_Y, metal=True)
    m1_line(b, "RCK", k - 0.145, CLOCK_PAD_X, K_Y, half=0.115)
    b.via1("RCK", CLOCK_PAD_X, K_Y)
    contact(b, "RD", r, R_Y, metal=True)
    m1_line(b, "RD", r - 0.145, fp.RD_X, R_Y, half=0.115)
    b.via1("RD", fp.RD_X, R_Y, m2_vertical=False)

    rdb_end = holders(b)

    # rdb and rckb on met3 to the holders
    b.via2("rdb", rdb_x, RDB_LINE_Y)
    b.via2("rckb", RCKB_X, RCKB_LINE_Y)
    line_end = 0.165
    b.rect("m3", "rdb", box(rdb_x - line_end, RDB_LINE_Y - 0.15,
                            rdb_end + line_end, RDB_LINE_Y + 0.15))
    b.rect("m3", "rckb", box(RCKB_X - line_end, RCKB_LINE_Y - 0.15,
                             CLOCK_DROP_X + line_end, RCKB_LINE_Y + 0.15))

    # well tap of the n-well shared with the middle row
    ys = b.tap_column("VDD", NTAP_X, 2.96, 3.76)
    li_line(b, "VDD", NTAP_X, ys[-1], NTAP_X, RAIL_Y)
    b.mcon("VDD", NTAP_X, RAIL_Y, m1_vertical=False)


def holders(b):
    """Both holders in one n strip, mirrored about their RBH nodes, over their pfets.

    n row: VSS [rdb] hb1 [rckb] RBH1 [rckb] hb1 [rdb] VSS [rdb] hb0 [rckb] RBH0
    [rckb] hb0 [rdb] VSS, two fingers for each holder nfet. p row: VDD [rdb] ha1
    [RCK] RBH1 under the first two gates, RBH0 [RCK] ha0 [rdb] VDD under the last two.
    """
    gates = [HOLDER_LEFT + k * PITCH for k in range(8)]
    nodes = [gates[0] - NODE] + [x + NODE for x in gates]
    rbh1_x, rbh0_x = nodes[2], nodes[6]
    assert abs(rbh1_x - fp.RBL1_X) < 1e-9
    n_top = N_BOTTOM + HOLDER_WIDTH

    # devices
    n_nets = ("VSS", "hb1", "RBH1", "hb1", "VSS", "hb0", "RBH0", "hb0", "VSS")
    n_gates = ("rdb", "rckb", "rckb", "rdb", "rdb", "rckb", "rckb", "rdb")
    n_names = ("A1N0A", "A1N1A", "A1N1B", "A1N0B", "A0N0B", "A0N1B", "A0N1A", "A0N0A")
    for i, x in enumerate(gates):
        finger(b, n_names[i], NFET, x, HOLDER_WIDTH, n_nets[i], n_gates[i], n_nets[i + 1])
    for name, i, left, gate, right in (("A1P0", 0, "VDD", "rdb", "ha1"),
                                       ("A1P1", 1, "ha1", "RCK", "RBH1"),
                                       ("A0P1", 6, "RBH0", "RCK", "ha0"),
                                       ("A0P0", 7, "ha0", "rdb", "VDD")):
        finger(b, name, PFET, gates[i], HOLDER_WIDTH, left, gate, right)

    # supplies, RBH straps and pins
    for x in (nodes[0], nodes[8]):
        lower_node(b, x)
    to_rail(b, "VSS", nodes[4], N_CONTACT)
    for net, x in (("RBH1", rbh1_x), ("RBH0", rbh0_x)):
        strap(b, net, x, N_CONTACT, P_CONTACT)
    for net, x in (("RBH1", fp.RBL1_X), ("RBH0", fp.RBL0_X)):
        b.rect("m2", net, box(x - fp.BITLINE_HALF, N_CONTACT, x + fp.BITLINE_HALF, P_CONTACT),
               pin=True)

    # RBH0 stands right of its pin, so a met2 stub joins the two at the pin end
    b.rect("m2", "RBH0", box(fp.RBL0_X - fp.BITLINE_HALF, N_CONTACT - 0.07, rbh0_x,
                             N_CONTACT + 0.07))

    # the two hb nodes of each holder, joined over its RBH node
    for net, left, right in (("hb1", nodes[1], nodes[3]), ("hb0", nodes[5], nodes[7])):
        for x in (left, right):
            b.licon(net, x, HB_Y, li_vertical=False)
        li_line(b, net, left, HB_Y, right, HB_Y)

    # outer rdb gates run through both rows, each up to the rdb line
    for x in (gates[0], gates[7]):
        column(b, "rdb", x, n_top, P_BOTTOM)
        contact(b, "rdb", x, HOLDER_HIGH_Y, metal=True)
        b.via1("rdb", x, HOLDER_HIGH_Y)
        b.rect("m2", "rdb", box(x - 0.07, RDB_LINE_Y, x + 0.07, HOLDER_HIGH_Y))
        b.via2("rdb", x, RDB_LINE_Y)

    # inner n gates, joined in pairs by bars above the n row
    for net, i in (("rckb", 1), ("rdb", 3), ("rckb", 5)):
        for x in gates[i:i + 2]:
            column(b, net, x, n_top, HOLDER_BAR_Y)
        poly_bar(b, net, gates[i], gates[i + 1], HOLDER_BAR_Y)

    # inner rdb pair in li to the right outer rdb contact
    inner_x = nodes[4] + RDB_SHIFT
    contact(b, "rdb", inner_x, HOLDER_CONTACT_Y)
    li_line(b, "rdb", inner_x, HOLDER_CONTACT_Y, inner_x, RDB_LI_Y)
    li_line(b, "rdb", inner_x, RDB_LI_Y, gates[7], RDB_LI_Y)
    li_line(b, "rdb", gates[7], RDB_LI_Y, gates[7], HOLDER_HIGH_Y)

    # rckb pairs on met1 to the clock drop
    for x in (rbh1_x, rbh0_x):
        contact(b, "rckb", x, HOLDER_CONTACT_Y, metal=True)
    m1_line(b, "rckb", rbh1_x - 0.145, rbh0_x + 0.145, HOLDER_CONTACT_Y, half=0.07)
    b.via1("rckb", CLOCK_DROP_X, HOLDER_CONTACT_Y)
    b.rect("m2", "rckb", box(CLOCK_DROP_X - 0.07, RCKB_LINE_Y, CLOCK_DROP_X + 0.07,
                             HOLDER_CONTACT_Y))
    b.via2("rckb", CLOCK_DROP_X, RCKB_LINE_Y)

    # RCK gates of the pfets, on one bar over the gap between the p strips
    for x in (gates[1], gates[6]):
        column(b, "RCK", x, HOLDER_P_BAR_Y, P_BOTTOM)
    poly_bar(b, "RCK", gates[1], gates[6], HOLDER_P_BAR_Y)
    contact(b, "RCK", CLOCK_DROP_X, HOLDER_HIGH_Y)
    stack(b, "RCK", CLOCK_DROP_X, HOLDER_HIGH_Y)
    return gates[7]


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------

def draw(library):
    d = Drawer(CELL, library)
    top = Row(d, 2 * ROW, mirrored=False)
    middle = Row(d, 2 * ROW, mirrored=True)
    bottom = Row(d, 0.0, mirrored=False)

    gate_row(top)
    latch_row(middle)
    hold_row(bottom)

    # met2 between the rows
    track = middle.y(fp.RCK_TRACK_Y)
    for net, x, low, high in (
            ("e1",   E1_X,          middle.y(E_Y),            top.y(P_CONTACT)),
            ("e1b",  E1_X + 2 * PITCH, middle.y(EB_Y),        top.y(P_CONTACT)),
            ("e0",   E0_X,          middle.y(E_Y),            top.y(P_CONTACT)),
            ("e0b",  E0_X + 2 * PITCH, middle.y(EB_Y),        top.y(P_CONTACT)),
            ("RCK",  E1_RCK_X,      track,                    top.y(LOW_Y)),
            ("RCK",  E0_RCK_X,      track,                    top.y(LOW_Y)),
            ("RCK",  CLOCK_PAD_X,         bottom.y(K_Y),            middle.y(RCK_Y)),
            ("RCK",  CLOCK_DROP_X,  bottom.y(HOLDER_HIGH_Y),  track),
            ("rckb", RCKB_X,        bottom.y(N_CONTACT),      middle.y(RCKB_Y))):
        d.rect("m2", net, box(x - 0.07, low, x + 0.07, high))
    for x in (CLOCK_PAD_X, E1_RCK_X, E0_RCK_X, CLOCK_DROP_X):
        middle.via2("RCK", x, fp.RCK_TRACK_Y)

    # edge lines
    half = fp.BITLINE_HALF
    d.rect("m2", "WD", box(fp.WD_X - half, 0.0, fp.WD_X + half, HEIGHT))
    d.rect("m2", "RD", box(fp.RD_X - half, 0.0, fp.RD_X + half, middle.y(RD_N_Y)), pin=True)
    for net, x in (("RBL0", fp.RBL0_X), ("RBL1", fp.RBL1_X)):
        d.rect("m2", net, box(x - half, middle.y(RBL_Y), x + half, HEIGHT), pin=True)

    # The rails of each supply are joined on met2 inside the cell, so that only
    # the shared lines meet its edges.
    rail = fp.RAIL_WIDTH / 2
    for net, x, low, high in (("VSS", VSS_X, rail, 2 * ROW),
                              ("VDD", VDD_X, ROW, HEIGHT - rail)):
        d.rect("m2", net, box(x - 0.07, low, x + 0.07, high))
        for y in (low, high):
            d.via1(net, x, y)

    # tracks
    fp.track(top, "HALF", fp.HALF_TRACK_Y, WIDTH)
    fp.track(middle, "RCK", fp.RCK_TRACK_Y, WIDTH)

    # rails, taps and implants
    fp.rails(top, WIDTH)
    fp.implants(top, WIDTH, psdm_bottom=fp.NWELL_BOTTOM)
    fp.rails(middle, WIDTH, ntap_row=False)
    fp.implants(middle, WIDTH, psdm_bottom=fp.NWELL_BOTTOM,
                psdm_box=box(0.0, fp.NWELL_BOTTOM, WIDTH, ROW))
    fp.rails(bottom, WIDTH, ntap_row=False)
    tap_left, tap_right = NTAP_X - 0.25, NTAP_X + 0.25
    fp.implants(bottom, WIDTH, psdm_bottom=fp.NWELL_BOTTOM,
                psdm_box=box(tap_right, fp.NWELL_BOTTOM, WIDTH, ROW))
    bottom.marker("psdm", box(0.0, fp.NWELL_BOTTOM, tap_left, ROW))
    bottom.marker("nsdm", box(tap_left, fp.NWELL_BOTTOM, tap_right, ROW))
    return d
