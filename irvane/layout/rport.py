# ------------------------------------------------------------------------------
# rport.py: decoupled three-state read port generator
# ------------------------------------------------------------------------------

from .draw import Drawer, NFET, PFET, box, LICON
from . import floorplan as fp

# device size, um
PORT_WIDTH = 2.00

# cell outline and columns
CELL      = fp.RPORT
WIDTH     = CELL.width
QB_X      = 0.30
DIFF_LEFT = 0.78
ENABLE_X  = 3.10
NTAP_X    = 3.50
RBL_X     = fp.RBL_X

# n stack: VSS row, QB gate, RWL gate, RBL row
N_VSS_Y  = 0.78
ND_Y     = 0.995
NE_Y     = 1.355
N_RBL_Y  = 1.57
RWL_CONTACT_Y = 1.45

# p stack: RBL row, RWLB gate, QB gate, VDD row
P_RBL_Y  = 3.015
PE_Y     = 3.23
PD_Y     = 3.59
P_VDD_Y  = 3.805
RWLB_CONTACT_Y = 3.135
QB_UPPER_Y     = 3.36
QB_LOWER_Y     = 0.895


def draw(library):
    d = Drawer(CELL, library)

    centre = DIFF_LEFT + PORT_WIDTH / 2
    right = DIFF_LEFT + PORT_WIDTH

    # devices, gates along x, bottom node first
    for name, prim, bottom, gate, top, y in (
        ("XND", NFET, "VSS", "QB", "nm", ND_Y),
        ("XNE", NFET, "nm", "RWL", "RBL", NE_Y),
        ("XPE", PFET, "RBL", "RWLB", "pm", PE_Y),
        ("XPD", PFET, "pm", "QB", "VDD", PD_Y),
    ):
        bulk = "VSS" if prim is NFET else "VDD"
        inst = d.mos(name[1:], prim, top, gate, bottom, bulk, PORT_WIDTH)
        d.place(inst, centre, y, rotated=True, sd_width=0.265)

    # diffusion rows
    for net, y in (("VSS", N_VSS_Y), ("RBL", N_RBL_Y), ("RBL", P_RBL_Y), ("VDD", P_VDD_Y)):
        d.licon_row(net, DIFF_LEFT + 0.15, right - 0.15, y)

    # supply rows to the rails
    d.mcon_row("VSS", DIFF_LEFT + 0.10, right - 0.10, N_VSS_Y)
    d.rect("m1", "VSS", box(DIFF_LEFT + 0.10, fp.RAIL_WIDTH / 2, right - 0.10, N_VSS_Y))
    d.mcon_row("VDD", DIFF_LEFT + 0.10, right - 0.10, P_VDD_Y)

    # read bit line on met2
    for y in (N_RBL_Y, P_RBL_Y):
        d.mcon("RBL", RBL_X, y, m1_vertical=False)
        d.via1("RBL", RBL_X, y, m2_vertical=False)
    fp.bitline(d, "RBL", RBL_X)

    # QB gates: poly out to the left, joined on met1
    for gate_y, contact_y in ((ND_Y, QB_LOWER_Y), (PD_Y, QB_UPPER_Y)):
        d.rect("poly", "QB", box(QB_X - 0.135, gate_y - 0.075, DIFF_LEFT, gate_y + 0.075))
        d.rect("poly", "QB", box(QB_X - 0.135, min(gate_y - 0.075, contact_y - 0.165),
                                 QB_X + 0.135, max(gate_y + 0.075, contact_y + 0.165)))
        d.licon("QB", QB_X, contact_y)
        d.mcon("QB", QB_X, contact_y)
    d.rect("m1", "QB", box(QB_X - 0.115, QB_LOWER_Y, QB_X + 0.115, QB_UPPER_Y))
    fp.edge_pin(d, "QB", fp.QB_TRACK_Y, 0.0, QB_X + 0.115)

    # enables: poly out to the right, up to the met3 tracks
    for net, gate_y, contact_y, track_y in (
        ("RWL", NE_Y, RWL_CONTACT_Y, fp.RWL_TRACK_Y),
        ("RWLB", PE_Y, RWLB_CONTACT_Y, fp.RWLB_TRACK_Y),
    ):
        d.rect("poly", net, box(right, gate_y - 0.075, ENABLE_X, gate_y + 0.075))
        d.poly_contact(net, ENABLE_X, contact_y, pad_vertical=True)
        d.mcon(net, ENABLE_X, contact_y)
        d.via1(net, ENABLE_X, contact_y)
        d.via2(net, ENABLE_X, track_y)
        if contact_y != track_y:
            d.rect("m2", net, box(ENABLE_X - 0.14, min(contact_y, track_y),
                                  ENABLE_X + 0.14, max(contact_y, track_y)))
        fp.track(d, net, track_y, WIDTH)

    # well tap beside the p stack
    ys = d.tap_column("VDD", NTAP_X, 2.96, 3.76)
    d.mcon("VDD", NTAP_X, ys[-1])
    d.rect("m1", "VDD", box(NTAP_X - 0.115, ys[-1], NTAP_X + 0.115, fp.HEIGHT - fp.RAIL_WIDTH / 2))
    d.marker("nsdm", box(NTAP_X - 0.25, fp.NWELL_BOTTOM, WIDTH, fp.HEIGHT))

    fp.rails(d, WIDTH, ntap_row=False)
    fp.implants(d, WIDTH, psdm_bottom=fp.NWELL_BOTTOM,
                psdm_box=box(DIFF_LEFT - 0.125, 2.765, right + 0.125, fp.HEIGHT))
    return d
