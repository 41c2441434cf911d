# ------------------------------------------------------------------------------
# sixtcell.py: cross-coupled 6T comparison cell generator
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, box, LICON
from . import floorplan as fp
from .stcell import (ACCESS_WIDTH, CORE_WIDTH, MARGIN, HALF_SPAN, OUT_NODE, IN_GATES, MID_NODE,
                     RAIL_NODE, ACCESS_Y, Q_ROW_Y, N_ROW_Y, P_ROW_Y, QPIN_X, access, outputs,
                     supplies)

# cell outline
CELL = fp.SIXTCELL

# columns of one half, from its output end
GATE        = IN_GATES[0]
SUPPLY_NODE = MID_NODE
VSS_DROP    = RAIL_NODE

# rows
Q_TRACK_Y  = fp.Q_TRACK_Y
QB_TRACK_Y = fp.QB_TRACK_Y
VSS_JOG_Y  = 1.55

# halves: (output, input, mirrored)
HALVES = (("Q", "QB", False), ("QB", "Q", True))


def draw(library):
    d = Drawer(CELL, library)

    def x(offset, mirrored=False):
        return MARGIN + (HALF_SPAN - offset if mirrored else offset)

    # one inverter per half
    for out, inp, mirrored in HALVES:
        side = "Q" if out == "Q" else "B"
        for name, prim, supply, row_y in ((f"N{side}", NFET, "VSS", N_ROW_Y),
                                          (f"P{side}", PFET, "VDD", P_ROW_Y)):
            left, right = (supply, out) if mirrored else (out, supply)
            inst = d.mos(name, prim, right, inp, left, supply, CORE_WIDTH)
            d.place(inst, x(GATE, mirrored), row_y, sd_width=0.265)

    # write access, gates along x
    for name, drain, source, centre in (("AQ", "Q", "WBL", 1.0), ("AB", "QB", "WBLB", 3.55)):
        inst = d.mos(name, NFET, drain, "WWL", source, "VSS", ACCESS_WIDTH)
        d.place(inst, MARGIN + centre, ACCESS_Y, rotated=True, sd_width=0.265)

    _wire(d, x)
    access(d, x)
    supplies(d)
    return d


def _wire(d, x):
    half = LICON / 2

    # ----------------------------------------------------------------------
    # inverters, one half at a time
    # ----------------------------------------------------------------------
    for out, inp, mirrored in HALVES:
        out_x = x(OUT_NODE, mirrored)
        supply_x = x(SUPPLY_NODE, mirrored)
        drop_x = x(VSS_DROP, mirrored)
        gate_x = x(GATE, mirrored)

        # diffusion contacts
        for net, cy in ((out, N_ROW_Y), (out, P_ROW_Y)):
            d.licon(net, out_x, cy)
        d.licon("VSS", supply_x, N_ROW_Y)
        d.licon("VDD", supply_x, P_ROW_Y)

        # p source up to the tap
        d.rect("li", "VDD", box(supply_x - half, P_ROW_Y, supply_x + half, fp.NTAP_Y))

        # The n source steps over to the VSS column of rf_stcell before it drops, because
        # the bit line contact sits below it on met1.
        d.mcon("VSS", supply_x, N_ROW_Y)
        d.rect("m1", "VSS", box(supply_x - 0.115, VSS_JOG_Y - 0.115, supply_x + 0.115, N_ROW_Y))
        d.rect("m1", "VSS", box(min(supply_x, drop_x) - 0.115, VSS_JOG_Y - 0.115,
                                max(supply_x, drop_x) + 0.115, VSS_JOG_Y + 0.115))
        d.rect("m1", "VSS", box(drop_x - 0.115, fp.RAIL_WIDTH / 2, drop_x + 0.115, VSS_JOG_Y))

        # gate joined across the n-p gap, contacted on the input track
        in_track = QB_TRACK_Y if inp == "QB" else Q_TRACK_Y
        d.rect("poly", inp, box(gate_x - 0.075, N_ROW_Y + 0.21, gate_x + 0.075, P_ROW_Y - 0.21))
        d.rect("poly", inp, box(gate_x - 0.165, in_track - 0.135, gate_x + 0.165, in_track + 0.135))
        d.licon(inp, gate_x, in_track, li_vertical=False)

        # output node to the access device
        d.rect("li", out, box(out_x - half, Q_ROW_Y, out_x + half, N_ROW_Y))

    # ----------------------------------------------------------------------
    # cross-coupling tracks
    # ----------------------------------------------------------------------
    q_left = x(OUT_NODE)
    qb_right = x(OUT_NODE, True)
    d.rect("li", "Q", box(q_left - half, Q_TRACK_Y - half, x(QPIN_X) + half + 0.08, Q_TRACK_Y + half))
    d.rect("li", "QB", box(x(GATE) - half - 0.08, QB_TRACK_Y - half, qb_right + half, QB_TRACK_Y + half))

    # Q joins its n and p nodes on met1 at the left end
    for cy in (N_ROW_Y, P_ROW_Y, Q_TRACK_Y):
        d.mcon("Q", q_left, cy)
    d.rect("m1", "Q", box(q_left - 0.115, N_ROW_Y, q_left + 0.115, P_ROW_Y))

    outputs(d, x)
