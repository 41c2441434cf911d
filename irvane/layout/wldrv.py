# ------------------------------------------------------------------------------
# wldrv.py: word-line driver generator for one row
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, PRIMS, box, centred, LICON
from . import floorplan as fp

# device sizes, um
DECODE_WIDTH = 1.00
WIDE_WIDTH   = 1.50
PFET_WIDTH   = 0.65

# cell outline
CELL  = fp.WLDRV
WIDTH = CELL.width

# rows
P_BOTTOM      = 2.89
P_TOP         = P_BOTTOM + PFET_WIDTH
P_Y           = P_BOTTOM + PFET_WIDTH / 2
N_TOP         = 2.23
WIDE_BOTTOM   = N_TOP - WIDE_WIDTH
DECODE_BOTTOM = N_TOP - DECODE_WIDTH
PSDM_BOTTOM   = P_BOTTOM - 0.125

# poly outside the rows
GAP_Y     = 2.56
GAP_BAR   = (2.33, 2.48)
TOP_BAR   = (3.615, 3.765)
LITERAL_Y = fp.BUS_PINS["rf_wldrv"]["W0"]
RD_PAD_Y  = 1.50
RCK_SHIFT = 0.10

# met1 lanes
P_LANE    = 3.215
LOW_LANE  = 0.95
WX_LANE   = 1.35
RY_LANE   = 1.35
RWLB_LANE = 1.95
RWLB_VIA  = 1.81
RD_JOG    = 1.95

# met2 lanes
WCK_LANE  = 1.60
WD_LANE   = 2.92
RD_LANE   = 2.15
RWLB_DROP = 1.60
R_LANES   = {"R0": 3.28, "R1": 3.57, "R2": 3.86, "RCK": 4.15}

# channel exits, one via1 column each, top stripe first
EXIT_X     = fp.CHANNEL_RIGHT + 0.16
EXIT_PITCH = 0.40
EXITS      = (("RCK", "WCK"), ("R2",), ("R1",), ("R0",))
EXIT_LANES = dict(R_LANES, WCK=WCK_LANE)

# column steps, um
HALF_PITCH   = 0.215
LITERAL_STEP = 0.24
VSS_STEP     = 0.34
NAND2_STEP   = 0.35
END_DIFF     = 0.145
ISLAND_GAP   = 0.56

# rf_stcell implant bands at the shared edge
EDGE_BAND   = 0.40
STCELL_PSDM = 3.05


# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------

def diffusion(d, left, right, bottom, top):
    d.layout.add_shape(layer=PRIMS["difftap"], net=None, shape=box(left, bottom, right, top))


def device(d, name, prim, drain, gate, source, width, x):
    bulk = "VSS" if prim is NFET else "VDD"
    y = P_Y if prim is PFET else N_TOP - width / 2
    d.place(d.mos(name, prim, drain, gate, source, bulk, width), x, y)


def contact(d, net, x, bottom, top, reach=None):
    """Licon column across one source/drain region, its li stretched to `reach`."""
    span = top - bottom - 2 * 0.06 - LICON
    count = int(span / 0.34 + 1e-9) + 1
    centre = (bottom + top) / 2
    ys = [centre + (i - (count - 1) / 2) * 0.34 for i in range(count)]
    for y in ys:
        d.cut("licon", net, x, y, LICON)
    low = ys[0] - LICON / 2 - 0.08
    high = ys[-1] + LICON / 2 + 0.08
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    d.rect("li", net, box(x - LICON / 2, low, x + LICON / 2, high))


def p_contact(d, net, x):
    contact(d, net, x, P_BOTTOM, P_TOP, fp.NTAP_Y if net == "VDD" else None)


def n_contact(d, net, x, bottom, reach=None):
    contact(d, net, x, bottom, N_TOP, fp.PTAP_Y if net == "VSS" else reach)


def pad(d, net, x, y, li_across=False):
    d.rect("poly", net, centred(x, y, LICON + 0.10, LICON + 0.20))
    d.cut("licon", net, x, y, LICON)
    if li_across:
        d.rect("li", net, centred(x, y, LICON + 0.16, LICON))
    else:
        d.rect("li", net, centred(x, y, LICON, LICON + 0.16))


def column(d, net, x, bottom, top):
    d.rect("poly", net, box(x - 0.075, bottom, x + 0.075, top))


def through(d, net, x):
    """Gate column joining an nfet and the pfet above it."""
    column(d, net, x, N_TOP - 0.03, P_BOTTOM + 0.03)


def bar(d, net, left, right, span):
    d.rect("poly", net, box(left - 0.075, span[0], right + 0.075, span[1]))


def hline(d, layer, net, left, right, y, half):
    d.rect(layer, net, box(left, y - half, right, y + half))


def vline(d, layer, net, x, bottom, top, half):
    d.rect(layer, net, box(x - half, bottom, x + half, top))


def track(d, net, y, left):
    d.rect("m3", net, box(left, y - fp.TRACK_HALF, WIDTH, y + fp.TRACK_HALF), pin=True)


def drop(d, net, x, y, vertical=False):
    d.mcon(net, x, y, m1_vertical=vertical)
    d.via1(net, x, y, m2_vertical=vertical)


def gap_pad(d, net, gate_x, via_x, vertical=False):
    """Gate pad in the gap, with li over to the column that takes the via."""
    pad(d, net, gate_x, GAP_Y, li_across=True)
    hline(d, "li", net, min(gate_x, via_x - LICON / 2), max(gate_x, via_x + LICON / 2),
          GAP_Y, LICON / 2)
    drop(d, net, via_x, GAP_Y, vertical)


def block_pad(d, net, left_gate, right_gate):
    """Pad filling the gap between two gates of one net, contacted midway."""
    bar(d, net, left_gate, right_gate, (GAP_BAR[0], GAP_Y + (LICON + 0.20) / 2))
    pad(d, net, (left_gate + right_gate) / 2, GAP_Y, li_across=True)


def columns(start, steps):
    """Contact and gate centres of one pfet row, from alternating steps."""
    contacts, gates = [start], []
    x = start
    for i, step in enumerate(steps):
        x += step
        (gates if i % 2 == 0 else contacts).append(x)
    return contacts, gates


DECODE_STEPS = [LITERAL_STEP] * 5 + [VSS_STEP] + [HALF_PITCH] * 4


# ------------------------------------------------------------------------------
# decode: literal NAND3 and its inverter
# ------------------------------------------------------------------------------

def decode(d, contacts, gates, prefix, literals, nand, out, stack):
    c, g = contacts, gates
    nodes = (nand, f"{stack}m1", f"{stack}m2", "VSS")

    # devices
    for i, literal in enumerate(literals):
        device(d, f"{prefix}P{i}", PFET, nand, literal, "VDD", PFET_WIDTH, g[i])
        device(d, f"{prefix}N{i}", NFET, nodes[i], literal, nodes[i + 1], DECODE_WIDTH, g[i])
    for i in (3, 4):
        device(d, f"{prefix}DP{i - 3}", PFET, out, nand, "VDD", PFET_WIDTH, g[i])
    device(d, f"{prefix}DN", NFET, out, nand, "VSS", DECODE_WIDTH, g[3])
    diffusion(d, c[0] - END_DIFF, c[4] + END_DIFF, DECODE_BOTTOM, N_TOP)

    # contacts
    for x, net in zip(c[:6], (nand, "VDD", nand, "VDD", out, "VDD")):
        p_contact(d, net, x)
    n_contact(d, nand, c[0], DECODE_BOTTOM, reach=P_BOTTOM)
    n_contact(d, "VSS", c[3], DECODE_BOTTOM)
    n_contact(d, out, c[4], DECODE_BOTTOM)

    # literal gates, padded under the stack
    for i, literal in enumerate(literals):
        column(d, literal, g[i], LITERAL_Y, P_BOTTOM + 0.03)
        pad(d, literal, g[i], LITERAL_Y)
        d.mcon(literal, g[i], LITERAL_Y, m1_vertical=False)

    # NAND3 output on li across the gap
    through(d, nand, g[3])
    bar(d, nand, g[3], g[4], TOP_BAR)
    pad(d, nand, g[3], GAP_Y, li_across=True)
    d.rect("li", nand, box(c[0] - LICON / 2, GAP_Y - LICON / 2, g[3], GAP_Y + LICON / 2))
    d.rect("li", nand, box(c[2] - LICON / 2, GAP_Y - LICON / 2, c[2] + LICON / 2, P_BOTTOM))

    # inverter output
    d.mcon(out, c[4], 1.90)
    d.mcon(out, c[4], P_LANE)
    vline(d, "m1", out, c[4], 1.90, P_LANE, 0.07)


# ------------------------------------------------------------------------------
# comb: the ten word-line pfets under one top bar
# ------------------------------------------------------------------------------

def comb(d, contacts, gates, prefix, gate, out):
    for i in range(10):
        device(d, f"{prefix}P{i}", PFET, out, gate, "VDD", PFET_WIDTH, gates[5 + i])
    for i in range(6, 16):
        p_contact(d, out if i % 2 == 0 else "VDD", contacts[i])
    bar(d, gate, gates[5], gates[14], TOP_BAR)

    # drains on the p lane
    for i in range(6, 15, 2):
        d.mcon(out, contacts[i], P_LANE, m1_vertical=False)
    hline(d, "m1", out, contacts[6] - 0.145, contacts[14] + 0.145, P_LANE, 0.115)


# ------------------------------------------------------------------------------
# write half
# ------------------------------------------------------------------------------

def write_half(d):
    c, g = columns(fp.CHANNEL_RIGHT + END_DIFF, DECODE_STEPS + [HALF_PITCH] * 24)
    last_x = c[17] + 2 * HALF_PITCH
    last_gate = c[17] + HALF_PITCH

    decode(d, c, g, "XW", ("W0", "W1", "W2"), "wn", "wd", "w")
    comb(d, c, g, "XWL", "wx", "WWL")

    # NAND2 pfets
    device(d, "XWCP", PFET, "wx", "WCK", "VDD", PFET_WIDTH, g[15])
    device(d, "XWEP", PFET, "wx", "wd", "VDD", PFET_WIDTH, g[16])
    p_contact(d, "wx", c[16])
    p_contact(d, "VDD", c[17])
    diffusion(d, c[0] - END_DIFF, c[17] + END_DIFF, P_BOTTOM, P_TOP)

    # WWL nfets under two comb fingers
    for i in (0, 1):
        device(d, f"XWLN{i}", NFET, "WWL", "wx", "VSS", WIDE_WIDTH, g[6 + i])
        through(d, "wx", g[6 + i])
    diffusion(d, c[6] - END_DIFF, c[8] + END_DIFF, WIDE_BOTTOM, N_TOP)
    n_contact(d, "WWL", c[6], WIDE_BOTTOM, reach=P_BOTTOM)
    n_contact(d, "VSS", c[7], WIDE_BOTTOM)
    n_contact(d, "WWL", c[8], WIDE_BOTTOM, reach=P_BOTTOM)

    # NAND2 nfets, WCK pair on wx and wd pair on VSS
    nfets = (("XWCN0", "wx", "WCK", "wxm", g[14]), ("XWCN1", "wx", "WCK", "wxm", g[15]),
             ("XWEN0", "wxm", "wd", "VSS", g[16]), ("XWEN1", "wxm", "wd", "VSS", last_gate))
    for name, drain, gate, source, x in nfets:
        device(d, name, NFET, drain, gate, source, WIDE_WIDTH, x)
    diffusion(d, c[14] - END_DIFF, last_x + END_DIFF, WIDE_BOTTOM, N_TOP)
    for x, net in ((c[14], "wxm"), (c[15], "wx"), (c[16], "wxm"), (c[17], "VSS"), (last_x, "wxm")):
        n_contact(d, net, x, WIDE_BOTTOM)

    # NAND2 gates
    # The nfets without a pfet above reach their partner on a gap bar, which
    # runs 0.28 um under the pfet end caps.
    through(d, "WCK", g[15])
    through(d, "wd", g[16])
    bar(d, "WCK", g[14], g[15], GAP_BAR)
    bar(d, "wd", g[16], last_gate, GAP_BAR)
    gap_pad(d, "WCK", g[15], c[15])
    gap_pad(d, "wd", last_gate, last_x)

    # comb gate, one finger down to a pad in the empty nfet row
    column(d, "wx", g[10], WX_LANE, P_BOTTOM + 0.03)
    pad(d, "wx", g[10], WX_LANE)
    d.mcon("wx", g[10], WX_LANE, m1_vertical=False)
    hline(d, "m1", "wx", g[10] - 0.145, c[16] + 0.07, WX_LANE, 0.115)
    d.mcon("wx", c[15], WX_LANE, m1_vertical=False)
    vline(d, "m1", "wx", c[16], WX_LANE, P_LANE, 0.07)
    d.mcon("wx", c[16], P_LANE, m1_vertical=False)

    # wxm
    for x in (c[14], c[16], last_x):
        d.mcon("wxm", x, LOW_LANE, m1_vertical=False)
    hline(d, "m1", "wxm", c[14] - 0.145, last_x + 0.145, LOW_LANE, 0.115)

    # WWL down to its track
    vline(d, "m1", "WWL", c[8], fp.WWL_TRACK_Y, P_LANE, 0.07)
    d.via1("WWL", c[8], fp.WWL_TRACK_Y)
    d.via2("WWL", c[8], fp.WWL_TRACK_Y)
    track(d, "WWL", fp.WWL_TRACK_Y, c[8] - fp.TRACK_HALF)

    # literal stripes, W1 and W2 bent down to the pad row
    literals = ("W0", "W1", "W2")
    fp.bus_stripe(d, "W0", fp.BUS_PINS["rf_wldrv"]["W0"], g[0] + 0.145)
    for i in (1, 2):
        y = fp.BUS_PINS["rf_wldrv"][literals[i]]
        fp.bus_stripe(d, literals[i], y, g[i] + 0.13)
        d.rect("m1", literals[i], box(g[i] - 0.13, LITERAL_Y - fp.STRIPE_HALF, g[i] + 0.13, y))

    # wd and WCK on met2
    d.via1("wd", c[4], WD_LANE, m2_vertical=False)
    d.rect("m1", "wd", box(c[4] - 0.16, WD_LANE, c[4] + 0.16, P_LANE))
    hline(d, "m2", "wd", c[4], last_x + 0.07, WD_LANE, 0.07)
    vline(d, "m2", "wd", last_x, GAP_Y, WD_LANE + 0.07, 0.07)
    hline(d, "m2", "WCK", EXIT_X, c[15] + 0.07, WCK_LANE, 0.07)
    vline(d, "m2", "WCK", c[15], WCK_LANE - 0.07, GAP_Y, 0.07)
    return last_x


# ------------------------------------------------------------------------------
# read half
# ------------------------------------------------------------------------------

def read_half(d, start):
    # The RWL NAND2 starts 0.35 um after the comb to keep its nfets 0.27 um
    # from the RWLB nfets under the comb.
    steps = DECODE_STEPS + [HALF_PITCH] * 20 + [NAND2_STEP] + [HALF_PITCH] * 13
    c, g = columns(start, steps)

    decode(d, c, g, "XR", ("R0", "R1", "R2"), "rn", "rd", "r")
    comb(d, c, g, "XRL", "ry", "RWL")

    # RWL and RWLB NAND2 pfets
    pfets = (("XRCP", "ry", "RCK"), ("XREP", "ry", "rd"), ("XBCP0", "RWLB", "RCK"),
             ("XBCP1", "RWLB", "RCK"), ("XBEP", "RWLB", "rd"))
    for i, (name, drain, gate) in enumerate(pfets):
        device(d, name, PFET, drain, gate, "VDD", PFET_WIDTH, g[15 + i])
    for i, net in zip(range(16, 21), ("ry", "VDD", "RWLB", "VDD", "RWLB")):
        p_contact(d, net, c[i])
    diffusion(d, c[0] - END_DIFF, c[20] + END_DIFF, P_BOTTOM, P_TOP)

    # RWLB NAND2 nfets under the comb, opened around the comb pad
    comb_pad = g[10]
    rwlb_contacts = [comb_pad - 0.635 - 0.43 * (3 - i) for i in range(4)] + [comb_pad]
    rwlb_contacts += [comb_pad + 0.635 + 0.43 * i for i in range(4)]
    rwlb_gates = [x + HALF_PITCH for x in rwlb_contacts[:3]] + [comb_pad - 0.42, comb_pad + 0.42]
    rwlb_gates += [x + HALF_PITCH for x in rwlb_contacts[5:8]]
    for i, x in enumerate(rwlb_gates):
        if i < 4:
            device(d, f"XBEN{i}", NFET, "rbm", "rd", "VSS", WIDE_WIDTH, x)
        else:
            device(d, f"XBCN{i - 4}", NFET, "RWLB", "RCK", "rbm", WIDE_WIDTH, x)
    diffusion(d, rwlb_contacts[0] - END_DIFF, rwlb_contacts[8] + END_DIFF, WIDE_BOTTOM, N_TOP)
    nodes = ("rbm", "VSS", "rbm", "VSS", "rbm", "RWLB", "rbm", "RWLB", "rbm")
    for x, net in zip(rwlb_contacts, nodes):
        n_contact(d, net, x, WIDE_BOTTOM)

    # RWL NAND2 nfets, each under a pfet of its own gate, then the RWL nfets
    # The NAND2 is ordered to end on VSS, which the RWL pair shares past the
    # end of the pfet row.
    nfets = (("XREN0", "rym", "rd", "VSS"), ("XRCN0", "ry", "RCK", "rym"),
             ("XRCN1", "ry", "RCK", "rym"), ("XREN1", "rym", "rd", "VSS"),
             ("XRLN0", "RWL", "ry", "VSS"), ("XRLN1", "RWL", "ry", "VSS"))
    for i, (name, drain, gate, source) in enumerate(nfets):
        device(d, name, NFET, drain, gate, source, WIDE_WIDTH, g[16 + i])
        if i < 4:
            through(d, gate, g[16 + i])
    diffusion(d, c[16] - END_DIFF, c[22] + END_DIFF, WIDE_BOTTOM, N_TOP)
    for i, net in zip(range(16, 23), ("VSS", "rym", "ry", "rym", "VSS", "RWL", "VSS")):
        n_contact(d, net, c[i], WIDE_BOTTOM)

    # rd
    rd_pad = (c[4] + rwlb_contacts[0]) / 2
    column(d, "rd", rd_pad, RD_PAD_Y, GAP_BAR[1])
    pad(d, "rd", rd_pad, RD_PAD_Y)
    bar(d, "rd", rd_pad, rwlb_gates[3], GAP_BAR)
    d.mcon("rd", rd_pad, RD_PAD_Y, m1_vertical=False)
    vline(d, "m1", "rd", c[4], RD_PAD_Y, 1.90, 0.07)
    hline(d, "m1", "rd", c[4] - 0.07, rd_pad, RD_PAD_Y, 0.115)
    gap_pad(d, "rd", g[16], c[17], vertical=True)
    d.via1("rd", c[4], RD_LANE, m2_vertical=False)
    hline(d, "m2", "rd", c[4], c[17] + 0.07, RD_LANE, 0.07)
    vline(d, "m2", "rd", c[17], RD_LANE - 0.07, GAP_Y, 0.07)

    # The second rd gate is fed on met1 under the RCK via, because the RWLB
    # riser at c[19] blocks the rd lane on met2.
    pad(d, "rd", g[19], GAP_Y, li_across=True)
    hline(d, "li", "rd", g[19], c[20] + LICON / 2, GAP_Y, LICON / 2)
    d.mcon("rd", c[20], GAP_Y)
    for x in (c[17], c[20]):
        vline(d, "m1", "rd", x, RD_JOG - 0.07, GAP_Y, 0.07)
    hline(d, "m1", "rd", c[17] - 0.07, c[20] + 0.07, RD_JOG, 0.07)

    # RCK
    # The pad of the comb-side gates sits left of g[15] to clear the rd pad.
    column(d, "RCK", g[15], GAP_BAR[0], P_BOTTOM + 0.03)
    bar(d, "RCK", rwlb_gates[4], g[15], GAP_BAR)
    gap_pad(d, "RCK", g[15] - RCK_SHIFT, c[15])
    block_pad(d, "RCK", g[17], g[18])
    drop(d, "RCK", c[18], GAP_Y, vertical=True)
    for x in (c[15], c[18]):
        vline(d, "m2", "RCK", x, GAP_Y, R_LANES["RCK"] + 0.07, 0.07)

    # ry, from the comb pad past the NAND2 to the RWL nfets
    column(d, "ry", comb_pad, GAP_Y, P_BOTTOM + 0.03)
    pad(d, "ry", comb_pad, GAP_Y, li_across=True)
    d.mcon("ry", comb_pad, GAP_Y, m1_vertical=False)
    riser_x = c[22]
    vline(d, "m1", "ry", comb_pad, RY_LANE, GAP_Y, 0.07)
    hline(d, "m1", "ry", comb_pad - 0.07, riser_x + 0.07, RY_LANE, 0.115)
    d.mcon("ry", c[18], RY_LANE, m1_vertical=False)
    vline(d, "m1", "ry", c[16], RY_LANE, P_LANE, 0.07)
    d.mcon("ry", c[16], P_LANE, m1_vertical=False)
    vline(d, "m1", "ry", riser_x, RY_LANE, GAP_Y, 0.07)
    block_pad(d, "ry", g[20], g[21])
    d.mcon("ry", c[21], GAP_Y, m1_vertical=False)
    hline(d, "m1", "ry", c[21] - 0.145, riser_x + 0.07, GAP_Y, 0.115)

    # rbm and rym
    for x in rwlb_contacts[0::2]:
        d.mcon("rbm", x, LOW_LANE, m1_vertical=False)
    hline(d, "m1", "rbm", rwlb_contacts[0] - 0.145, rwlb_contacts[8] + 0.145, LOW_LANE, 0.115)
    for i in (17, 19):
        d.mcon("rym", c[i], LOW_LANE, m1_vertical=False)
    hline(d, "m1", "rym", c[17] - 0.145, c[19] + 0.145, LOW_LANE, 0.115)

    # RWLB
    # The nfet drains take their via at 1.81 um, which keeps the pad 0.14 um
    # under the rd lane.
    for x in (rwlb_contacts[5], rwlb_contacts[7]):
        d.mcon("RWLB", x, RWLB_LANE, m1_vertical=False)
    hline(d, "m1", "RWLB", rwlb_contacts[5] - 0.145, rwlb_contacts[7] + 0.145, RWLB_LANE, 0.115)
    via_x = rwlb_contacts[7]
    d.via1("RWLB", via_x, RWLB_VIA, m2_vertical=False)
    d.rect("m2", "RWLB", box(via_x - 0.16, RWLB_DROP - 0.07, via_x + 0.16, RWLB_VIA))
    hline(d, "m2", "RWLB", via_x, c[19] + 0.07, RWLB_DROP, 0.07)
    vline(d, "m2", "RWLB", c[19], RWLB_DROP - 0.07, fp.RWLB_TRACK_Y, 0.07)
    for i in (18, 20):
        d.mcon("RWLB", c[i], P_LANE, m1_vertical=False)
    hline(d, "m1", "RWLB", c[18] - 0.145, c[20] + 0.145, P_LANE, 0.115)
    d.via1("RWLB", c[19], fp.RWLB_TRACK_Y)
    d.via2("RWLB", c[19], fp.RWLB_TRACK_Y)
    track(d, "RWLB", fp.RWLB_TRACK_Y, c[19] - fp.TRACK_HALF)

    # RWL
    # The comb drains reach the track through a met3 stub, because the rd
    # lane blocks met2 under the comb.
    stub_x = c[12]
    d.via1("RWL", stub_x, P_LANE)
    d.via2("RWL", stub_x, P_LANE)
    d.rect("m3", "RWL", box(stub_x - fp.TRACK_HALF, fp.RWL_TRACK_Y, stub_x + fp.TRACK_HALF,
                            P_LANE + fp.TRACK_HALF))
    d.mcon("RWL", c[21], fp.RWL_TRACK_Y)
    d.via1("RWL", c[21], fp.RWL_TRACK_Y)
    d.via2("RWL", c[21], fp.RWL_TRACK_Y)
    track(d, "RWL", fp.RWL_TRACK_Y, stub_x - fp.TRACK_HALF)

    # literals down from their lanes
    for x, literal in zip(g, ("R0", "R1", "R2")):
        d.via1(literal, x, LITERAL_Y, m2_vertical=False)
        vline(d, "m2", literal, x, LITERAL_Y, R_LANES[literal] + 0.07, 0.07)
    return {"R0": g[0], "R1": g[1], "R2": g[2], "RCK": c[18]}


# ------------------------------------------------------------------------------
# channel exits
# ------------------------------------------------------------------------------

def exits(d, ends):
    # WCK drops to a lane under the decode and shares the first via column
    # with RCK. The decode then starts at the channel edge.
    for i, nets in enumerate(EXITS):
        x = EXIT_X + i * EXIT_PITCH
        for net in nets:
            y = fp.BUS_PINS["rf_wldrv"][net]
            lane = EXIT_LANES[net]
            fp.bus_stripe(d, net, y, x + 0.16)
            d.via1(net, x, y, m2_vertical=False)
            vline(d, "m2", net, x, min(y, lane - 0.07), max(y, lane + 0.07), 0.07)
            if net in ends:
                hline(d, "m2", net, x - 0.07, ends[net] + 0.07, lane, 0.07)


# ------------------------------------------------------------------------------
# rails and implants
# ------------------------------------------------------------------------------

def supplies(d):
    fp.rails(d, WIDTH)
    edge = WIDTH - EDGE_BAND
    fp.implants(d, WIDTH, psdm_bottom=PSDM_BOTTOM,
                psdm_box=box(0.0, PSDM_BOTTOM, edge, fp.NTAP_NSDM))
    d.marker("nsdm", box(0.0, fp.NTAP_NSDM, WIDTH, fp.HEIGHT))

    # The last 0.4 um carries the rf_stcell bands, which start the p implant
    # higher, so the two cells abut without a notch.
    d.marker("nsdm", box(edge, PSDM_BOTTOM, WIDTH, STCELL_PSDM))
    d.marker("psdm", box(edge, STCELL_PSDM, WIDTH, fp.NTAP_NSDM))


def draw(library):
    d = Drawer(CELL, library)
    last_x = write_half(d)
    ends = read_half(d, last_x + ISLAND_GAP)
    exits(d, ends)
    supplies(d)
    return d
