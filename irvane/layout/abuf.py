# ------------------------------------------------------------------------------
# abuf.py: address latch and decode-bus buffer generator
# ------------------------------------------------------------------------------

from typing import NamedTuple

from .draw import Drawer, NFET, PFET, box, LICON
from . import floorplan as fp

CELL  = fp.ABUF
WIDTH = CELL.width

# device sizes, um
LATCH_N_WIDTH  = 0.42
BUFFER_N_WIDTH = 1.00
PFET_WIDTH     = 0.65
SD_WIDTH       = 0.265

# rows
N_BOTTOM  = 0.69
N_CONTACT = 0.90
P_BOTTOM  = 2.935
P_CONTACT = 3.10
POLY_HALF = 0.075
LI_HALF   = LICON / 2

# clock-gate latch: gate pitches
LATCH_PITCHES = (0.43, 0.48, 0.48, 0.43, 0.43)

# address latch: gate pitches, nfet width of the input and storage stages, clkb via offset
ADDRESS_PITCHES = (0.43, 0.62, 0.48, 0.62, 0.48, 0.48, 0.43, 0.95)
WIDE_N_WIDTH    = 1.00
CLKB_SHIFT      = 0.12

# heights of the latch gate contacts and joins
LOW_Y         = 1.40
CROSS_Y       = 1.85
CLKB_Y        = 1.82
UPPER_Y       = 2.40
DATA_Y        = 2.24
N1_Y          = 2.64
HIGH_PAD_Y    = 2.60
WIDE_PAD_Y    = 1.97
IA_Y          = 3.515

# buffers: gate pitch and the gaps to the channel and to the latch
PITCH       = 0.43
FIRST_GATE  = 0.50
LATCH_GAP   = 0.95
AF_CONTACT  = 1.19
Q_BUFFER_Y  = 1.84
Q_PAD_SHIFT = 0.30

PINS = fp.BUS_PINS[CELL.name]


# ------------------------------------------------------------------------------
# drawing helpers, shared with cgate.py
# ------------------------------------------------------------------------------

def device(d, name, prim, x, bottom, width, left, gate, right):
    bulk = "VSS" if prim is NFET else "VDD"
    inst = d.mos(name, prim, right, gate, left, bulk, width)
    d.place(inst, x, bottom + width / 2, sd_width=SD_WIDTH)


def column(d, net, x, bottom, top):
    d.rect("poly", net, box(x - POLY_HALF, bottom, x + POLY_HALF, top))


def poly_bar(d, net, left, right, y):
    d.rect("poly", net, box(left - POLY_HALF, y - POLY_HALF, right + POLY_HALF, y + POLY_HALF))


def li_line(d, net, x0, y0, x1, y1):
    d.rect("li", net, box(min(x0, x1) - LI_HALF, min(y0, y1) - LI_HALF,
                          max(x0, x1) + LI_HALF, max(y0, y1) + LI_HALF))


def high_gate_contact(d, net, x, metal_y):
    """Poly contact just under the p row, with its mcon a little higher.

    Magic keeps a poly licon 0.235 um from p diffusion, so the licon sits at
    HIGH_PAD_Y, under the met1 track, and its li is laid flat to clear the p
    contacts above it.
    """
    y = HIGH_PAD_Y
    d.rect("poly", net, box(x - 0.135, y - 0.165, x + 0.135, y + 0.165))
    d.cut("licon", net, x, y, LICON)
    d.rect("li", net, box(x - 0.165, y - LI_HALF, x + 0.165, y + LI_HALF))
    d.rect("li", net, box(x - LI_HALF, y - LI_HALF, x + LI_HALF, metal_y + LI_HALF))
    d.mcon(net, x, metal_y, m1_vertical=False)


def to_rail(d, net, x, y):
    """Diffusion contact tied by li to the tap row under its rail."""
    d.licon(net, x, y)
    tap_y = fp.PTAP_Y if net == "VSS" else fp.NTAP_Y
    li_line(d, net, x, y, x, tap_y)


def stack(d, net, x, y, vertical=True):
    d.mcon(net, x, y, m1_vertical=vertical)
    d.via1(net, x, y, m2_vertical=vertical)


def strap(d, net, x, bottom, top):
    """n and p drain contacts joined on met2."""
    for y in (bottom, top):
        d.licon(net, x, y)
        stack(d, net, x, y)
    d.rect("m2", net, box(x - 0.07, bottom, x + 0.07, top))


def m1_line(d, net, x0, x1, y, half=0.13):
    d.rect("m1", net, box(min(x0, x1), y - half, max(x0, x1), y + half))


# ------------------------------------------------------------------------------
# clock-gate latch, drawn by cgate.py
# ------------------------------------------------------------------------------

class Latch(NamedTuple):
    gates: tuple
    nodes: tuple


def latch(d, left, data):
    """Latch transparent while CLK is low, from its left diffusion edge at `left`.

    The q, n1 and clkb nodes are joined across the rows on met2. The caller
    draws the CLK and data stripes, and takes q off its strap with a via1.
    """
    gates = [left + 0.34]
    for pitch in LATCH_PITCHES:
        gates.append(gates[-1] + pitch)
    nodes = ([gates[0] - 0.215]
             + [(a + b) / 2 for a, b in zip(gates, gates[1:])]
             + [gates[-1] + 0.215])
    g1, g2, g3, g4, g5, g6 = gates
    q_x, _, _, n1_x, _, _, clkb_x = nodes
    n_top = N_BOTTOM + LATCH_N_WIDTH

    # devices, left to right
    p_nodes = ("q", "VDD", "fa", "n1", "ia", "VDD", "clkb")
    n_nodes = ("q", "VSS", "fb", "n1", "ib", "VSS", "clkb")
    p_gates = (("QP", "n1"), ("FP0", "q"), ("FP1", "clkb"),
               ("IP1", "CLK"), ("IP0", data), ("KP", "CLK"))
    n_gates = (("QN", "n1"), ("FN0", "q"), ("FN1", "CLK"),
               ("IN1", "clkb"), ("IN0", data), ("KN", "CLK"))
    for i, x in enumerate(gates):
        name, gate = p_gates[i]
        device(d, name, PFET, x, P_BOTTOM, PFET_WIDTH, p_nodes[i], gate, p_nodes[i + 1])
        name, gate = n_gates[i]
        device(d, name, NFET, x, N_BOTTOM, LATCH_N_WIDTH, n_nodes[i], gate, n_nodes[i + 1])

    # supply nodes
    for x in (nodes[1], nodes[5]):
        to_rail(d, "VSS", x, N_CONTACT)
        to_rail(d, "VDD", x, P_CONTACT)

    # q, n1 and clkb across the rows
    for net, x in (("q", q_x), ("n1", n1_x), ("clkb", clkb_x)):
        strap(d, net, x, N_CONTACT, P_CONTACT)

    # gates that run straight across
    for net, x in (("n1", g1), ("q", g2), (data, g5), ("CLK", g6)):
        column(d, net, x, n_top, P_BOTTOM)

    # The clocked gates of FP1/FN1 and IP1/IN1 swap between the rows: CLK
    # crosses in poly, clkb joins its two gates in li around the crossing.
    column(d, "CLK", g3, n_top, CROSS_Y)
    poly_bar(d, "CLK", g3, g4, CROSS_Y)
    column(d, "CLK", g4, CROSS_Y, P_BOTTOM)
    column(d, "clkb", g4, n_top, LOW_Y)
    column(d, "clkb", g3, UPPER_Y, P_BOTTOM)

    # gate contacts
    high_gate_contact(d, "n1", g1, N1_Y)
    for net, x, y in (("q", g2, LOW_Y), ("CLK", g3, LOW_Y), ("clkb", g4, LOW_Y),
                      ("clkb", g3, UPPER_Y), (data, g5, DATA_Y), ("CLK", g6, LOW_Y)):
        d.poly_contact(net, x, y, pad_vertical=True)
    for net, x, y in (("CLK", g3, LOW_Y), (data, g5, DATA_Y), ("CLK", g6, LOW_Y)):
        d.mcon(net, x, y, m1_vertical=False)

    # q to the FP0/FN0 gate
    li_line(d, "q", q_x, N_CONTACT, q_x, LOW_Y)
    li_line(d, "q", q_x, LOW_Y, g2, LOW_Y)

    # clkb around the crossing and over to its strap
    li_line(d, "clkb", g4, LOW_Y, g4, CLKB_Y)
    li_line(d, "clkb", g3, CLKB_Y, clkb_x, CLKB_Y)
    li_line(d, "clkb", g3, CLKB_Y, g3, UPPER_Y)
    stack(d, "clkb", clkb_x, CLKB_Y, vertical=False)

    # n1 to the QP/QN gate
    d.via1("n1", n1_x, N1_Y, m2_vertical=False)
    m1_line(d, "n1", g1 - 0.145, n1_x + 0.16, N1_Y)

    return Latch(tuple(gates), tuple(nodes))


# ------------------------------------------------------------------------------
# address latch
# ------------------------------------------------------------------------------

def address_latch(d, left):
    """Latch with 1.0 um input and storage nfets, from its left diffusion edge at `left`.

    The p row carries two fingers of QP, IP0 and IP1, so it does not line up
    with the n row. Across the n1 node the columns pair CLK with CLK and clkb
    with clkb, which leaves A over q on one side and q over A on the other;
    those two columns are cut and contacted apart. The caller draws the n1
    poly from the buffers and its contact, the q line to the buffers, and the
    CLK and A stripes.
    """
    gates = [left + 0.34]
    for pitch in ADDRESS_PITCHES:
        gates.append(gates[-1] + pitch)
    c0, c1, c2, c3, c4, c5, c6, c7, c8 = gates
    q_x = (c0 + c1) / 2
    ia_x, n1_x, ia2_x = (c2 + c3) / 2, (c3 + c4) / 2, (c6 + c7) / 2
    n1b_x, clkb_x = c7 + 0.215, c8 + 0.215
    narrow_top = N_BOTTOM + LATCH_N_WIDTH
    wide_top = N_BOTTOM + WIDE_N_WIDTH

    # p row
    for name, x, left_net, gate, right_net in (
            ("QP0", c0, "VDD", "n1", "q"), ("QP1", c1, "q", "n1", "VDD"),
            ("IP0A", c2, "VDD", "A", "ia"), ("IP1A", c3, "ia", "CLK", "n1"),
            ("FP1", c4, "n1", "clkb", "fa"), ("FP0", c5, "fa", "q", "VDD"),
            ("IP0B", c6, "VDD", "A", "ia"), ("IP1B", c7, "ia", "CLK", "n1"),
            ("KP", c8, "VDD", "CLK", "clkb")):
        device(d, name, PFET, x, P_BOTTOM, PFET_WIDTH, left_net, gate, right_net)

    # n row
    for name, x, width, left_net, gate, right_net in (
            ("QN", c1, WIDE_N_WIDTH, "q", "n1", "VSS"),
            ("FN0", c2, LATCH_N_WIDTH, "VSS", "q", "fb"),
            ("FN1", c3, LATCH_N_WIDTH, "fb", "CLK", "n1"),
            ("IN1", c4, WIDE_N_WIDTH, "n1", "clkb", "ib"),
            ("IN0", c5, WIDE_N_WIDTH, "ib", "A", "VSS"),
            ("KN", c8, LATCH_N_WIDTH, "VSS", "CLK", "clkb")):
        device(d, name, NFET, x, N_BOTTOM, width, left_net, gate, right_net)

    # supply nodes
    for x in (c0 - 0.215, (c1 + c2) / 2, (c5 + c6) / 2, c8 - 0.215):
        to_rail(d, "VDD", x, P_CONTACT)
    for x in ((c1 + c2) / 2, c5 + 0.215, c8 - 0.215):
        to_rail(d, "VSS", x, N_CONTACT)

    # q, n1 and clkb across the rows
    for net, x in (("q", q_x), ("n1", n1_x), ("clkb", clkb_x)):
        strap(d, net, x, N_CONTACT, P_CONTACT)

    # second n1 and ia nodes of the p row
    d.licon("n1", n1b_x, P_CONTACT)
    stack(d, "n1", n1b_x, P_CONTACT)
    d.rect("m2", "n1", box(n1_x, P_CONTACT - 0.07, n1b_x, P_CONTACT + 0.07))
    for x in (ia_x, ia2_x):
        d.licon("ia", x, P_CONTACT)
        li_line(d, "ia", x, P_CONTACT, x, IA_Y)
        d.mcon("ia", x, IA_Y, m1_vertical=False)
    m1_line(d, "ia", ia_x - 0.145, ia2_x + 0.145, IA_Y, half=0.115)

    # straight gate columns
    column(d, "n1", c0, HIGH_PAD_Y, P_BOTTOM)
    column(d, "n1", c1, wide_top, P_BOTTOM)
    column(d, "CLK", c3, narrow_top, P_BOTTOM)
    column(d, "clkb", c4, wide_top, P_BOTTOM)
    column(d, "CLK", c8, narrow_top, P_BOTTOM)

    # A over q, cut between the stripes
    column(d, "q", c2, narrow_top, LOW_Y)
    column(d, "A", c2, DATA_Y, P_BOTTOM)
    d.poly_contact("q", c2, LOW_Y, pad_vertical=True)
    d.poly_contact("A", c2, DATA_Y)
    d.mcon("A", c2, DATA_Y, m1_vertical=False)

    # q over A, the IN0 gate joined in poly to IP0B
    column(d, "A", c5, wide_top, WIDE_PAD_Y)
    poly_bar(d, "A", c5, c6, WIDE_PAD_Y)
    column(d, "q", c5, HIGH_PAD_Y, P_BOTTOM)
    d.poly_contact("q", c5, HIGH_PAD_Y, pad_vertical=True)

    # IP0B and IP1B stand over the empty n row. The A contact sits level with
    # the q contact beside it, so that their npc merges without a diagonal fill
    # that would reach the IN0 gate.
    column(d, "A", c6, WIDE_PAD_Y, P_BOTTOM)
    column(d, "CLK", c7, LOW_Y, P_BOTTOM)
    d.poly_contact("A", c6, HIGH_PAD_Y, pad_vertical=True)
    li_line(d, "A", c6, DATA_Y, c6, HIGH_PAD_Y)
    d.mcon("A", c6, DATA_Y, m1_vertical=False)

    # CLK gates on the stripe
    for x in (c3, c7, c8):
        d.poly_contact("CLK", x, LOW_Y, pad_vertical=True)
        d.mcon("CLK", x, LOW_Y, m1_vertical=False)

    # q gates: FN0 from the n row, FP0 from the p row
    li_line(d, "q", q_x, N_CONTACT, q_x, LOW_Y)
    li_line(d, "q", q_x, LOW_Y, c2, LOW_Y)
    li_line(d, "q", q_x, HIGH_PAD_Y, q_x, P_CONTACT)
    li_line(d, "q", q_x, HIGH_PAD_Y, c5, HIGH_PAD_Y)

    # The clkb via stands right of the IN1 gate to keep met2 spacing to the n1 strap.
    via_x = c4 + CLKB_SHIFT
    d.poly_contact("clkb", c4, WIDE_PAD_Y, pad_vertical=True)
    li_line(d, "clkb", c4, WIDE_PAD_Y, c4, CLKB_Y)
    li_line(d, "clkb", c4, CLKB_Y, via_x, CLKB_Y)
    stack(d, "clkb", via_x, CLKB_Y, vertical=False)
    d.rect("m2", "clkb", box(via_x, CLKB_Y - 0.07, clkb_x, CLKB_Y + 0.07))

    return Latch(tuple(gates), (q_x, n1_x, clkb_x))


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------

def draw(library):
    d = Drawer(CELL, library)

    b1 = fp.CHANNEL_RIGHT + FIRST_GATE
    b2, b3, b4 = (b1 + k * PITCH for k in (1, 2, 3))
    af_x, vss_x, at_x = ((a + b) / 2 for a, b in ((b1, b2), (b2, b3), (b3, b4)))
    n_top = N_BOTTOM + BUFFER_N_WIDTH

    # buffer devices: AF from q, AT from n1
    p_nodes = ("VDD", "AF", "VDD", "AT", "VDD")
    for i, (name, x, gate) in enumerate((("AP0", b1, "q"), ("AP1", b2, "q"),
                                         ("TP0", b3, "n1"), ("TP1", b4, "n1"))):
        device(d, name, PFET, x, P_BOTTOM, PFET_WIDTH, p_nodes[i], gate, p_nodes[i + 1])
    device(d, "AN", NFET, b2, N_BOTTOM, BUFFER_N_WIDTH, "AF", "q", "VSS")
    device(d, "TN", NFET, b3, N_BOTTOM, BUFFER_N_WIDTH, "VSS", "n1", "AT")

    held = address_latch(d, b4 + LATCH_GAP - 0.34)
    c0, c1 = held.gates[:2]
    a_x, clk_x = held.gates[6], held.gates[8]
    q_x, n1_x, _ = held.nodes

    # buffer supply nodes
    for x in (b1 - 0.215, vss_x, b4 + 0.215):
        to_rail(d, "VDD", x, P_CONTACT)
    to_rail(d, "VSS", vss_x, N_CONTACT)

    # outputs across the rows: AF in li, AT on met2
    d.licon("AF", af_x, AF_CONTACT)
    d.licon("AF", af_x, P_CONTACT)
    li_line(d, "AF", af_x, AF_CONTACT, af_x, P_CONTACT)
    d.mcon("AF", af_x, P_CONTACT, m1_vertical=False)
    strap(d, "AT", at_x, N_CONTACT, P_CONTACT)

    # q gates, contacted left of AP0
    pad_x = b1 - Q_PAD_SHIFT
    column(d, "q", b1, Q_BUFFER_Y, P_BOTTOM)
    column(d, "q", b2, n_top, P_BOTTOM)
    poly_bar(d, "q", pad_x, b2, Q_BUFFER_Y)
    d.rect("poly", "q", box(pad_x, Q_BUFFER_Y - POLY_HALF, b1 + POLY_HALF, Q_BUFFER_Y + 0.165))
    d.poly_contact("q", pad_x, Q_BUFFER_Y, pad_vertical=True)
    d.mcon("q", pad_x, Q_BUFFER_Y, m1_vertical=False)
    d.via1("q", q_x, Q_BUFFER_Y, m2_vertical=False)
    m1_line(d, "q", pad_x - 0.145, q_x + 0.16, Q_BUFFER_Y)

    # n1 gates, joined in poly to QP and QN and contacted between buffers and latch
    column(d, "n1", b3, n_top, P_BOTTOM)
    column(d, "n1", b4, HIGH_PAD_Y, P_BOTTOM)
    poly_bar(d, "n1", b3, c1, HIGH_PAD_Y)
    n1_pad_x = (b4 + c0) / 2
    high_gate_contact(d, "n1", n1_pad_x, N1_Y)
    d.via1("n1", n1_x, N1_Y, m2_vertical=False)
    m1_line(d, "n1", n1_pad_x - 0.145, n1_x + 0.16, N1_Y)

    # bus pins
    fp.bus_stripe(d, "AT", PINS["AT"], at_x + 0.16)
    fp.bus_stripe(d, "AF", PINS["AF"], af_x + 0.145)
    fp.bus_stripe(d, "CLK", PINS["CLK"], clk_x + 0.145)
    fp.bus_stripe(d, "A", PINS["A"], a_x + 0.145)

    fp.rails(d, WIDTH)
    fp.implants(d, WIDTH, psdm_bottom=fp.NWELL_BOTTOM)
    return d
