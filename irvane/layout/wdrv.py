# ------------------------------------------------------------------------------
# wdrv.py: column write driver generator
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, box
from . import floorplan as fp
from .abuf import m1_line, stack

CELL  = fp.WDRV
WIDTH = CELL.width

# device sizes, um
NFET_WIDTH = 2.00
PFET_WIDTH = 2.00
SD_WIDTH   = 0.265

# n rows around the shared output row
N_VSS_LOW_Y   = 0.78
N_GATE_LOW_Y  = 0.995
N_OUT_Y       = 1.21
N_GATE_HIGH_Y = 1.425
N_VSS_HIGH_Y  = 1.64

# p rows
P_OUT_Y  = 3.015
P_GATE_Y = 3.23
P_VDD_Y  = 3.445

# gate contacts between the n and p rows
WD_GATE_Y   = 2.06
WBLB_GATE_Y = 2.52

# inverter columns, um
WBL_LEFT    = 0.30
WBLB_LEFT   = 3.05
GATE_OFFSET = 0.275
ROW_EDGE    = 0.06

# VSS straps of the upper n row
WBL_STRAPS  = (1.30, 2.05)
WBLB_STRAPS = (3.35, 4.80)


# ------------------------------------------------------------------------------
# one inverter
# ------------------------------------------------------------------------------

def inverter(d, side, left, gate, out, out_x, straps, contact_y):
    """Two turned n fingers and one turned p finger from the left diffusion edge.

    Returns the x of the gate column, which stands right of the diffusion.
    """
    right = left + NFET_WIDTH
    centre = (left + right) / 2
    column_x = right + GATE_OFFSET

    # devices, gates along x, bottom node first
    for name, prim, bottom, top, y, width in (
        (f"{side}N0", NFET, "VSS", out, N_GATE_LOW_Y, NFET_WIDTH),
        (f"{side}N1", NFET, out, "VSS", N_GATE_HIGH_Y, NFET_WIDTH),
        (f"{side}P0", PFET, out, "VDD", P_GATE_Y, PFET_WIDTH),
    ):
        bulk = "VSS" if prim is NFET else "VDD"
        inst = d.mos(name, prim, top, gate, bottom, bulk, width)
        d.place(inst, centre, y, rotated=True, sd_width=SD_WIDTH)

    # diffusion rows
    for net, y in (("VSS", N_VSS_LOW_Y), (out, N_OUT_Y), ("VSS", N_VSS_HIGH_Y),
                   (out, P_OUT_Y), ("VDD", P_VDD_Y)):
        d.licon_row(net, left + ROW_EDGE, right - ROW_EDGE, y)

    # supplies to the rails
    d.mcon_row("VSS", left + 0.10, right - 0.10, N_VSS_LOW_Y)
    d.rect("m1", "VSS", box(left + 0.10, fp.RAIL_WIDTH / 2, right - 0.10, N_VSS_LOW_Y))
    for x in straps:
        d.mcon("VSS", x, N_VSS_HIGH_Y)
        d.rect("m1", "VSS", box(x - 0.115, N_VSS_LOW_Y, x + 0.115, N_VSS_HIGH_Y))
    d.mcon_row("VDD", left + 0.10, right - 0.10, P_VDD_Y)
    d.rect("m1", "VDD", box(left + 0.10, P_VDD_Y, right - 0.10, fp.HEIGHT - fp.RAIL_WIDTH / 2))

    # output rows up to their bit line
    for y in (N_OUT_Y, P_OUT_Y):
        stack(d, out, out_x, y)

    # gates joined in a poly column on the right
    for y in (N_GATE_LOW_Y, N_GATE_HIGH_Y, P_GATE_Y):
        d.rect("poly", gate, box(right, y - 0.075, column_x + 0.075, y + 0.075))
    d.rect("poly", gate, box(column_x - 0.075, N_GATE_LOW_Y - 0.075,
                             column_x + 0.075, P_GATE_Y + 0.075))
    d.poly_contact(gate, column_x, contact_y, pad_vertical=True)
    d.mcon(gate, column_x, contact_y, m1_vertical=False)
    return column_x


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------

def draw(library):
    d = Drawer(CELL, library)

    # WBLB from WD, WBL from WBLB
    wd_column = inverter(d, "B", WBLB_LEFT, "WD", "WBLB", fp.WBLB_X, WBLB_STRAPS, WD_GATE_Y)
    wblb_column = inverter(d, "T", WBL_LEFT, "WBLB", "WBL", fp.WBL_X, WBL_STRAPS, WBLB_GATE_Y)

    # gate inputs from their met2 lines
    d.via1("WD", fp.WD_X, WD_GATE_Y)
    m1_line(d, "WD", fp.WD_X - 0.13, wd_column + 0.145, WD_GATE_Y)
    d.via1("WBLB", fp.WBLB_X, WBLB_GATE_Y)
    m1_line(d, "WBLB", wblb_column - 0.145, fp.WBLB_X + 0.13, WBLB_GATE_Y)

    # column lines
    for net, x in (("WBL", fp.WBL_X), ("WBLB", fp.WBLB_X), ("WD", fp.WD_X)):
        fp.bitline(d, net, x)

    # The read bit lines only pass through, so they are drawn without a pin and
    # the LEF lists them as obstruction.
    for net, x in (("RBL0", fp.RBL0_X), ("RBL1", fp.RBL1_X)):
        d.rect("m2", net, box(x - fp.BITLINE_HALF, 0.0, x + fp.BITLINE_HALF, fp.HEIGHT))

    fp.rails(d, WIDTH)
    fp.implants(d, WIDTH, psdm_bottom=fp.NWELL_BOTTOM)
    return d
