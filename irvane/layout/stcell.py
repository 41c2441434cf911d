# ------------------------------------------------------------------------------
# stcell.py: Schmitt-trigger storage cell generator
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, box, centred, LICON
from . import floorplan as fp

# device sizes, um
CORE_WIDTH   = 0.42
ACCESS_WIDTH = 2.00

# cell outline
CELL   = fp.STCELL
WIDTH  = CELL.width
MARGIN = 0.185

# gate and node columns of one half, from its output end
OUT_NODE = 0.125
IN_GATES = (0.34, 0.77)
MID_NODE = 0.555
RAIL_NODE = 0.985
SECOND_NODES = (1.505, 1.935)
OUT_GATE = 1.72
HALF_SPAN = 4.55

# rows
ACCESS_Y   = 0.995
WBL_ROW_Y  = 0.78
Q_ROW_Y    = 1.21
VX_TRACK_Y = 1.55
N_ROW_Y    = 1.97
Q_TRACK_Y  = fp.Q_TRACK_Y
QB_TRACK_Y = fp.QB_TRACK_Y
VSS_LINK_Y = 2.655
P_ROW_Y    = 3.385

# word line contact and Q pin columns
WWL_X  = 2.275
QPIN_X = 4.425


def draw(library):
    d = Drawer(CELL, library)

    def x(offset, mirrored=False):
        return MARGIN + (HALF_SPAN - offset if mirrored else offset)

    # devices, by half: (output, input, vx, vy, mirrored)
    halves = (("Q", "QB", "vxq", "vyq", False), ("QB", "Q", "vxb", "vyb", True))
    for out, inp, vx, vy, mirrored in halves:
        side = "Q" if out == "Q" else "B"
        g1, g2 = (x(g, mirrored) for g in IN_GATES)
        g3 = x(OUT_GATE, mirrored)

        # nets on the left and right of each gate, as drawn
        def pair(left, right):
            return (right, left) if mirrored else (left, right)

        # first strip: out | in | mid | in | rail
        for gate_x, name, prim, left, right, row_y in (
            (g1, f"N1{side}", NFET, out, vx, N_ROW_Y),
            (g2, f"N0{side}", NFET, vx, "VSS", N_ROW_Y),
            (g1, f"P1{side}", PFET, out, vy, P_ROW_Y),
            (g2, f"P0{side}", PFET, vy, "VDD", P_ROW_Y),
        ):
            left, right = pair(left, right)
            bulk = "VSS" if prim is NFET else "VDD"
            inst = d.mos(name, prim, right, inp, left, bulk, CORE_WIDTH)
            d.place(inst, gate_x, row_y, sd_width=0.265)

        # second strip: feedback devices gated by the output
        for name, prim, left, right, row_y in (
            (f"N2{side}", NFET, "VDD", vx, N_ROW_Y),
            (f"P2{side}", PFET, vy, "VSS", P_ROW_Y),
        ):
            left, right = pair(left, right)
            bulk = "VSS" if prim is NFET else "VDD"
            inst = d.mos(name, prim, right, out, left, bulk, CORE_WIDTH)
            d.place(inst, g3, row_y, sd_width=0.265)

    # write access, gates along x
    for name, drain, source, centre in (("AQ", "Q", "WBL", 1.0), ("AB", "QB", "WBLB", 3.55)):
        inst = d.mos(name, NFET, drain, "WWL", source, "VSS", ACCESS_WIDTH)
        d.place(inst, MARGIN + centre, ACCESS_Y, rotated=True, sd_width=0.265)

    _wire(d, x)
    supplies(d)
    return d


def _wire(d, x):
    # ----------------------------------------------------------------------
    # core wiring, one half at a time
    # ----------------------------------------------------------------------
    for out, inp, vx, vy, mirrored in (("Q", "QB", "vxq", "vyq", False),
                                        ("QB", "Q", "vxb", "vyb", True)):
        out_x = x(OUT_NODE, mirrored)
        mid_x = x(MID_NODE, mirrored)
        rail_x = x(RAIL_NODE, mirrored)
        second_a = x(SECOND_NODES[0], mirrored)
        second_b = x(SECOND_NODES[1], mirrored)
        g1, g2 = (x(g, mirrored) for g in IN_GATES)
        g3 = x(OUT_GATE, mirrored)

        # diffusion contacts
        for net, cx, cy in (
            (out, out_x, N_ROW_Y), (vx, mid_x, N_ROW_Y), ("VSS", rail_x, N_ROW_Y),
            ("VDD", second_a, N_ROW_Y), (vx, second_b, N_ROW_Y),
            (out, out_x, P_ROW_Y), (vy, mid_x, P_ROW_Y), ("VDD", rail_x, P_ROW_Y),
            (vy, second_a, P_ROW_Y), ("VSS", second_b, P_ROW_Y),
        ):
            d.licon(net, cx, cy)

        # vx link below the n row
        half = LICON / 2
        d.rect("li", vx, box(min(mid_x, second_b) - half, VX_TRACK_Y - half,
                             max(mid_x, second_b) + half, VX_TRACK_Y + half))
        for cx in (mid_x, second_b):
            d.rect("li", vx, box(cx - half, VX_TRACK_Y - half, cx + half, N_ROW_Y))

        # vy link over the p row on met1
        for cx in (mid_x, second_a):
            d.mcon(vy, cx, P_ROW_Y, m1_vertical=False)
        d.rect("m1", vy, box(min(mid_x, second_a) - 0.115, P_ROW_Y - 0.115,
                             max(mid_x, second_a) + 0.115, P_ROW_Y + 0.115))

        # p-stack VDD node up to the tap
        d.rect("li", "VDD", box(rail_x - half, P_ROW_Y, rail_x + half, fp.NTAP_Y))

        # n-stack VSS node down to the rail, and the P2 source over to it
        d.mcon("VSS", rail_x, N_ROW_Y)
        d.mcon("VSS", second_b, P_ROW_Y)
        d.rect("m1", "VSS", box(rail_x - 0.115, fp.RAIL_WIDTH / 2, rail_x + 0.115, VSS_LINK_Y + 0.07))
        d.rect("m1", "VSS", box(min(rail_x, second_b) - 0.115, VSS_LINK_Y - 0.07,
                                max(rail_x, second_b) + 0.115, VSS_LINK_Y + 0.07))
        d.rect("m1", "VSS", box(second_b - 0.115, VSS_LINK_Y - 0.07, second_b + 0.115, P_ROW_Y))

        # N2 drain up to the VDD rail on met2
        d.mcon("VDD", second_a, N_ROW_Y)
        d.via1("VDD", second_a, N_ROW_Y)
        d.via1("VDD", second_a, fp.HEIGHT - fp.RAIL_WIDTH / 2)
        d.rect("m2", "VDD", box(second_a - 0.07, N_ROW_Y, second_a + 0.07, fp.HEIGHT - fp.RAIL_WIDTH / 2))

        # gate columns joined across the n-p gap
        for gx in (g1, g2, g3):
            d.rect("poly", inp if gx != g3 else out,
                   box(gx - 0.075, N_ROW_Y + 0.21, gx + 0.075, P_ROW_Y - 0.21))

        # input gates on their track, output gate on the other
        in_track = QB_TRACK_Y if inp == "QB" else Q_TRACK_Y
        out_track = Q_TRACK_Y if out == "Q" else QB_TRACK_Y
        d.rect("poly", inp, box(min(g1, g2) - 0.165, in_track - 0.135, max(g1, g2) + 0.165, in_track + 0.135))
        for gx in (g1, g2):
            d.licon(inp, gx, in_track, li_vertical=False)
        d.poly_contact(out, g3, out_track)

        # output node to the access device
        d.rect("li", out, box(out_x - half, Q_ROW_Y, out_x + half, N_ROW_Y))

    # ----------------------------------------------------------------------
    # cross-coupling tracks
    # ----------------------------------------------------------------------
    half = LICON / 2
    q_left = x(OUT_NODE)
    qb_right = x(OUT_NODE, True)
    d.rect("li", "Q", box(q_left - half, Q_TRACK_Y - half, x(QPIN_X) + half + 0.08, Q_TRACK_Y + half))
    d.rect("li", "QB", box(x(IN_GATES[0]) - half - 0.08, QB_TRACK_Y - half, qb_right + half, QB_TRACK_Y + half))

    # Q joins its n and p nodes on met1 at the left end
    d.mcon("Q", q_left, N_ROW_Y)
    d.mcon("Q", q_left, P_ROW_Y)
    d.mcon("Q", q_left, Q_TRACK_Y)
    d.rect("m1", "Q", box(q_left - 0.115, N_ROW_Y, q_left + 0.115, P_ROW_Y))

    outputs(d, x)
    access(d, x)


def outputs(d, x):
    """QB join and the Q and QB edge pins, shared with rf_6tcell."""
    qb_right = x(OUT_NODE, True)

    # QB joins its n and p nodes on met2 at the right end, clear of the Q pin
    for cy in (N_ROW_Y, P_ROW_Y):
        d.mcon("QB", qb_right, cy)
        d.via1("QB", qb_right, cy)
    d.mcon("QB", qb_right, QB_TRACK_Y, m1_vertical=False)
    d.via1("QB", qb_right, QB_TRACK_Y, m2_vertical=False)
    d.rect("m2", "QB", box(qb_right - 0.13, N_ROW_Y, qb_right + 0.13, P_ROW_Y))

    # output pins on the edge shared with rf_rport
    d.mcon("Q", x(QPIN_X), Q_TRACK_Y, m1_vertical=False)
    fp.edge_pin(d, "Q", Q_TRACK_Y, x(QPIN_X) - 0.145, WIDTH)
    fp.edge_pin(d, "QB", QB_TRACK_Y, qb_right - 0.16, WIDTH)


def access(d, x):
    """Access device rows, bit lines and word line, shared with rf_6tcell."""
    for source, drain, left in (("WBL", "Q", MARGIN), ("WBLB", "QB", MARGIN + 2.55)):
        right = left + 2.0
        d.licon_row(source, left + 0.06, right - 0.06, WBL_ROW_Y)
        d.licon_row(drain, left + 0.06, right - 0.06, Q_ROW_Y)

    for net, bx in (("WBL", fp.WBL_X), ("WBLB", fp.WBLB_X)):
        d.mcon(net, bx, WBL_ROW_Y, m1_vertical=False)
        d.via1(net, bx, WBL_ROW_Y, m2_vertical=False)
        fp.bitline(d, net, bx)

    # word line: one poly across both devices, up to met3
    d.rect("poly", "WWL", box(MARGIN + 2.0, ACCESS_Y - 0.075, MARGIN + 2.55, ACCESS_Y + 0.075))
    d.poly_contact("WWL", x(WWL_X), ACCESS_Y, pad_vertical=True)
    d.mcon("WWL", x(WWL_X), ACCESS_Y)
    d.via1("WWL", x(WWL_X), ACCESS_Y)
    d.via2("WWL", x(WWL_X), ACCESS_Y)
    fp.track(d, "WWL", fp.WWL_TRACK_Y, WIDTH)


def supplies(d):
    fp.rails(d, WIDTH)
    fp.implants(d, WIDTH, psdm_bottom=3.05)
