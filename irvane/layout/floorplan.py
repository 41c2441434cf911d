# ------------------------------------------------------------------------------
# floorplan.py: cells, rows, rails and tracks shared by the slice
# ------------------------------------------------------------------------------

from typing import NamedTuple


def box(left, bottom, right, top):
    # the drawing stack loads the whole PDK, so it is imported only when a helper draws;
    # the characteriser reads the cell records without it
    from .draw import box as draw_box
    return draw_box(left, bottom, right, top)


class Port(NamedTuple):
    name:      str
    direction: str
    use:       str


class Cell(NamedTuple):
    name:   str
    width:  float
    ports:  tuple
    height: float = 4.30


def _signals(direction, *names):
    return tuple(Port(name, direction, "SIGNAL") for name in names)


SUPPLIES = (Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND"))

# ------------------------------------------------------------------------------
# leaf cells
# ------------------------------------------------------------------------------

STCELL = Cell("rf_stcell", 4.92,
              _signals("INPUT", "WBL", "WBLB", "WWL") + _signals("OUTPUT", "Q", "QB") + SUPPLIES)
RPORT  = Cell("rf_rport", 3.81,
              _signals("INPUT", "QB", "RWL", "RWLB") + _signals("OUTPUT", "RBL") + SUPPLIES)

# comparison latch, a drop-in for rf_stcell
SIXTCELL = Cell("rf_6tcell", STCELL.width, STCELL.ports)

# one bit of a row, left to right, and the latches that can hold it
BIT     = (STCELL, RPORT)
STORAGE = (STCELL, SIXTCELL)

# ------------------------------------------------------------------------------
# periphery: driver column and control column, one width
# ------------------------------------------------------------------------------

DRIVER_WIDTH = 25.74

WLDRV = Cell("rf_wldrv", DRIVER_WIDTH,
             _signals("INPUT", "W0", "W1", "W2", "WCK", "R0", "R1", "R2", "RCK")
             + _signals("OUTPUT", "WWL", "RWL", "RWLB") + SUPPLIES)
ABUF  = Cell("rf_abuf", DRIVER_WIDTH,
             _signals("INPUT", "A", "CLK") + _signals("OUTPUT", "AT", "AF") + SUPPLIES)
CGATE = Cell("rf_cgate", DRIVER_WIDTH,
             _signals("INPUT", "EN", "CLK") + _signals("OUTPUT", "CK") + SUPPLIES)

# control column under the drivers, top first: WA[0:2], RA[0:2], then the two gates
CONTROL = (ABUF,) * 6 + (CGATE,) * 2

# ------------------------------------------------------------------------------
# periphery: column cells under the bits, one bit pair wide
# ------------------------------------------------------------------------------

COLUMN_WIDTH = round(STCELL.width + RPORT.width, 2)

WDRV   = Cell("rf_wdrv", COLUMN_WIDTH,
              _signals("INPUT", "WD") + _signals("OUTPUT", "WBL", "WBLB") + SUPPLIES)
# Three rows high: the top row as drawn, the middle one mirrored under the shared
# VSS rail and the bottom one as drawn on the shared VDD rail, so that the top edge
# is VDD and the bottom edge VSS. The control column beside it is eight rows high,
# so the extra rows cost the block no height.
OLATCH = Cell("rf_olatch", COLUMN_WIDTH,
              _signals("INPUT", "RBL0", "RBL1", "HALF", "RCK")
              + _signals("OUTPUT", "RD", "RBH0", "RBH1") + SUPPLIES, height=12.90)

# column stack under row 0, top first; rf_wdrv is mirrored to share the VSS rail of row 0
COLUMN = (WDRV, OLATCH)

# ------------------------------------------------------------------------------
# row
# ------------------------------------------------------------------------------

# row height and rails, um
HEIGHT     = 4.30
RAIL_WIDTH = 0.48

# taps under the rails
PTAP_Y = 0.26
NTAP_Y = 3.99

# wells and implants
NWELL_BOTTOM = 2.71
NSDM_BOTTOM  = 0.51
LVTN_TOP     = 2.53
NTAP_NSDM    = 3.73

# word line tracks on met3
WWL_TRACK_Y  = 0.995
RWL_TRACK_Y  = 1.81
RWLB_TRACK_Y = 3.17
TRACK_HALF   = 0.165

# Q and QB on met1 across the rf_stcell to rf_rport edge
Q_TRACK_Y  = 2.455
QB_TRACK_Y = 2.855
EDGE_HALF  = 0.115

# bit line columns on met2, from the left edge of their cell
WBL_X        = 0.685
WBLB_X       = 4.235
RBL_X        = 1.78
BITLINE_HALF = 0.07

# Columns of the column cells, from the left edge of the bit pair. RBL0 takes the
# rf_rport line of rows 0 to 3. RBL1 carries rows 4 to 7 down over rows 0 to 3 on a
# track of its own, which the tiler draws over the free left part of rf_rport. WD
# passes through rf_olatch to the bottom edge, where RD leaves too. The output
# inverter of rf_olatch has a supply node under WD, so RD is one gate pitch over.
RBL0_X = STCELL.width + RBL_X
RBL1_X = STCELL.width + 0.73
WD_X   = 2.46
RD_X   = round(WD_X + 0.43, 3)

# read clock and half select tracks on met3 across rf_olatch, each measured in
# its own row: RCK in the middle (mirrored) row, HALF in the top one. RCK runs
# near the VDD rail, clear of the xb line of the latch.
RCK_TRACK_Y  = 3.70
HALF_TRACK_Y = RWLB_TRACK_Y


def rails(d, width, ntap_row=True):
    # rails
    d.rect("m1", "VSS", box(0.0, 0.0, width, RAIL_WIDTH), pin=True)
    d.rect("m1", "VDD", box(0.0, HEIGHT - RAIL_WIDTH, width, HEIGHT), pin=True)

    # substrate and well taps
    taps = [("VSS", PTAP_Y)] + ([("VDD", NTAP_Y)] if ntap_row else [])
    for net, y in taps:
        d.tap_row(net, 0.18, width - 0.18, y)
        d.mcon_row(net, 0.45, width - 0.45, y)


def implants(d, width, psdm_bottom, psdm_box=None):
    d.rect("nwm", "VDD", box(0.0, NWELL_BOTTOM, width, HEIGHT))
    d.marker("psdm", box(0.0, 0.0, width, NSDM_BOTTOM))
    d.marker("nsdm", box(0.0, NSDM_BOTTOM, width, psdm_bottom))
    d.marker("lvtn", box(0.0, NSDM_BOTTOM, width, LVTN_TOP))
    if psdm_box is None:
        d.marker("psdm", box(0.0, psdm_bottom, width, NTAP_NSDM))
        d.marker("nsdm", box(0.0, NTAP_NSDM, width, HEIGHT))
    else:
        d.marker("psdm", psdm_box)


def track(d, net, y, width):
    d.rect("m3", net, box(0.0, y - TRACK_HALF, width, y + TRACK_HALF), pin=True)


def bitline(d, net, x):
    d.rect("m2", net, box(x - BITLINE_HALF, 0.0, x + BITLINE_HALF, HEIGHT), pin=True)


def edge_pin(d, net, y, left, right):
    d.rect("m1", net, box(left, y - EDGE_HALF, right, y + EDGE_HALF), pin=True)


# ------------------------------------------------------------------------------
# decode bus
# ------------------------------------------------------------------------------

# The tiler draws the bus as vertical met2 lines over the left of the driver and
# control columns. Inside that channel a cell has no met2 or via1 of its own, and
# its only met1 is the rails and one stripe per bus pin across the whole channel,
# so a via1 on any track reaches exactly one pin.
BUS_TRACKS   = 16
BUS_PITCH    = 0.40
BUS_FIRST_X  = 0.40
BUS_LINE_HALF = 0.07
CHANNEL_RIGHT = BUS_FIRST_X + (BUS_TRACKS - 1) * BUS_PITCH + 0.40
STRIPE_HALF  = 0.13

# stripe centre of every bus pin, unmirrored
BUS_PINS = {
    "rf_wldrv": {"W0": 0.75, "W1": 1.15, "W2": 1.55, "WCK": 1.95,
                 "R0": 2.35, "R1": 2.75, "R2": 3.15, "RCK": 3.55},
    "rf_abuf":  {"A": 2.24, "CLK": 1.40, "AT": 0.75, "AF": 3.10},
    "rf_cgate": {"EN": 3.55, "CLK": 1.40, "CK": 3.10},
}


def bus_x(track):
    return BUS_FIRST_X + track * BUS_PITCH


def bus_stripe(d, net, y, right):
    """Pin stripe of one bus pin, from the left edge across the channel to `right`."""
    d.rect("m1", net, box(0.0, y - STRIPE_HALF, max(right, CHANNEL_RIGHT), y + STRIPE_HALF),
           pin=True)
