# ------------------------------------------------------------------------------
# test_column_cells.py: write driver and output latch column edges
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import edited_copy, read_gds, region, um
from test_generators import _drawn, _layers, edge_profile

from irvane.layout import floorplan as fp
from irvane.layout.layers import BOUNDARY, DIFF, LI, MET1, MET2, MET2_PIN, MET3, NWELL, POLY, VIA

COLUMN_CELLS = (fp.WDRV,)
SOURCES      = (fp.STCELL, fp.RPORT) + COLUMN_CELLS

# met2 lines of rf_wdrv by net and column, with the cell whose line sets the width
WDRV_LINES = (
    ("WBL",  fp.WBL_X,  fp.STCELL),
    ("WD",   fp.WD_X,   fp.STCELL),
    ("WBLB", fp.WBLB_X, fp.STCELL),
    ("RBL1", fp.RBL1_X, fp.RPORT),
    ("RBL0", fp.RBL0_X, fp.RPORT),
)

# the read bit lines pass through without a pin
UNPINNED = ("RBL0", "RBL1")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from irvane.layout import build

    out = tmp_path_factory.mktemp("column")
    for record in SOURCES:
        build.build(record.name, out)
    return out


@pytest.fixture(scope="module")
def cells(built):
    return {record.name: _layers(built, record) for record in SOURCES}


# ------------------------------------------------------------------------------
# line check
# ------------------------------------------------------------------------------

def line_widths(cells):
    """Width in nm of the met2 bit lines of rf_stcell and rf_rport, at their bottom edge."""
    widths = {}
    for record in (fp.STCELL, fp.RPORT):
        pieces = edge_profile(cells[record.name], record, "bottom")[MET2]
        found = {high - low for low, high, _ in pieces}
        assert len(found) == 1, (record.name, pieces)
        widths[record.name] = found.pop()
    return widths


def expected_lines(widths):
    """(low, high, net) of every rf_wdrv line along x, in nm, as edge_profile reports it."""
    lines = []
    for net, x, source in WDRV_LINES:
        half = widths[source.name] // 2
        lines.append((um(x) - half, um(x) + half, None if net in UNPINNED else net))
    return sorted(lines)


def line_faults(layers, record, lines):
    """Places where the met2 lines of a column cell differ from `lines`."""
    faults = []
    height = um(fp.HEIGHT)
    metal = _drawn(layers, MET2)

    # exact lines at both row edges
    for side in ("bottom", "top"):
        found = edge_profile(layers, record, side)[MET2]
        if found != lines:
            faults.append(f"{side} edge: met2 {found}, expected {lines}")

    # unbroken over the full height
    boxes = [kdb.Region(kdb.Box(low, 0, high, height)) for low, high, _ in lines]
    for (low, high, net), line in zip(lines, boxes):
        if not (line - metal).is_empty():
            faults.append(f"line at {low}..{high} ({net or 'no pin'}) is broken or short")

    # other met2 and via1 only on a line
    for shape in metal.each():
        touched = [line for line in boxes if not (line & kdb.Region(shape)).is_empty()]
        if len(touched) != 1:
            faults.append(f"met2 {shape.bbox()} touches {len(touched)} lines")
    for cut in _drawn(layers, VIA).each():
        if not any(cut.bbox().overlaps(line.bbox()) for line in boxes):
            faults.append(f"via1 {cut.bbox()} off the lines")
    return faults


# ------------------------------------------------------------------------------
# outline
# ------------------------------------------------------------------------------

def test_column_is_one_bit_pair_wide():
    assert fp.COLUMN_WIDTH == pytest.approx(fp.STCELL.width + fp.RPORT.width, abs=1e-9)
    assert {record.width for record in fp.COLUMN} == {fp.COLUMN_WIDTH}


@pytest.mark.parametrize("record", COLUMN_CELLS, ids=lambda record: record.name)
def test_outline(cells, built, record):
    outline = region(cells[record.name], BOUNDARY)
    assert (outline ^ kdb.Region(kdb.Box(0, 0, um(fp.COLUMN_WIDTH), um(fp.HEIGHT)))).is_empty()

    text = (built / "lef" / f"{record.name}.lef").read_text()
    assert f"SIZE {fp.COLUMN_WIDTH:.3f} BY {fp.HEIGHT:.3f} ;" in text


@pytest.mark.parametrize("record", COLUMN_CELLS, ids=lambda record: record.name)
def test_lef_pins_follow_the_record(built, record):
    text = (built / "lef" / f"{record.name}.lef").read_text()
    for port in record.ports:
        block = text.split(f"  PIN {port.name}\n", 1)[1].split(f"  END {port.name}\n", 1)[0]
        assert f"DIRECTION {port.direction} ;" in block
        assert f"USE {port.use} ;" in block
    assert text.count("  PIN ") == len(record.ports)


# ------------------------------------------------------------------------------
# write driver lines
# ------------------------------------------------------------------------------

def test_driver_lines_run_the_full_height(cells):
    lines = expected_lines(line_widths(cells))
    assert line_faults(cells["rf_wdrv"], fp.WDRV, lines) == []


def test_driver_lines_meet_row_zero(cells):
    # mirrored under row 0, the drawn bottom edge of rf_wdrv meets the bottom of the bit pair
    driver = edge_profile(cells["rf_wdrv"], fp.WDRV, "bottom")
    stcell = edge_profile(cells["rf_stcell"], fp.STCELL, "bottom")
    rport = edge_profile(cells["rf_rport"], fp.RPORT, "bottom")
    offset = um(fp.STCELL.width)
    row = [(low, high) for low, high, _ in stcell[MET2]]
    row += [(low + offset, high + offset) for low, high, _ in rport[MET2]]
    assert set(row) <= {(low, high) for low, high, _ in driver[MET2]}
    assert [net for _, _, net in stcell[MET2]] == ["WBL", "WBLB"]
    assert driver[MET1] == [(0, um(fp.COLUMN_WIDTH), "VSS")]


@pytest.mark.parametrize("side, rail", [("top", "VDD"), ("bottom", "VSS")])
def test_driver_row_edges(cells, side, rail):
    profile = edge_profile(cells["rf_wdrv"], fp.WDRV, side)
    assert profile[LI] == [] and profile[MET3] == []
    assert profile[MET1] == [(0, um(fp.COLUMN_WIDTH), rail)]


def test_driver_has_no_met3(cells):
    assert _drawn(cells["rf_wdrv"], MET3).is_empty()


def test_driver_well_reaches_the_top_edge_only(cells):
    well = _drawn(cells["rf_wdrv"], NWELL)
    width, height = um(fp.COLUMN_WIDTH), um(fp.HEIGHT)
    assert (kdb.Region(kdb.Box(0, height - 1, width, height)) - well).is_empty()
    assert (well & kdb.Region(kdb.Box(0, 0, width, 1))).is_empty()


def test_driver_gate_count(cells):
    gates = region(cells["rf_wdrv"], DIFF) & region(cells["rf_wdrv"], POLY)
    assert gates.merged().count() == 6


# ------------------------------------------------------------------------------
# the line check on drawn mistakes
# ------------------------------------------------------------------------------

def _line_box(net, low=0.0, high=fp.HEIGHT, shift=0.0):
    x = dict((name, column) for name, column, _ in WDRV_LINES)[net] + shift
    return kdb.Region(kdb.Box(um(x - fp.BITLINE_HALF), um(low), um(x + fp.BITLINE_HALF), um(high)))


MISTAKES = {
    "WBLB shifted 0.005 um": lambda metal: metal - _line_box("WBLB") + _line_box("WBLB", shift=0.005),
    "RBL0 short at the top": lambda metal: metal - _line_box("RBL0", fp.HEIGHT - 0.005),
    "WD cut in the middle":  lambda metal: metal - _line_box("WD", 2.60, 2.80),
}


@pytest.mark.parametrize("mistake", sorted(MISTAKES))
def test_line_check_refuses_a_mistake(cells, built, tmp_path, mistake):
    lines = expected_lines(line_widths(cells))
    copy = edited_copy(built / "gds" / "rf_wdrv.gds", tmp_path / "rf_wdrv.gds", (MET2, MET2_PIN),
                       MISTAKES[mistake])
    _, layers = read_gds(copy)
    assert line_faults(layers, fp.WDRV, lines) != []


# ------------------------------------------------------------------------------
# output latch edges
# ------------------------------------------------------------------------------
