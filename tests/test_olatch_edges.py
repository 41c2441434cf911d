# ------------------------------------------------------------------------------
# test_olatch_edges.py: output latch outline, edge lines and tracks
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import edited_copy, read_gds, region, um
from test_generators import _net_of

from irvane.layout import floorplan as fp
from irvane.layout.layers import BOUNDARY, MET2, MET2_PIN, MET3, MET3_PIN

CELL   = fp.OLATCH
WIDTH  = um(CELL.width)
HEIGHT = um(CELL.height)
HUGE   = 10 ** 6

# tracks in cell coordinates: RCK in the mirrored middle row, HALF in the top row,
# both rows standing on the VSS rail at two row heights
TRACKS = {"RCK": 2 * fp.HEIGHT - fp.RCK_TRACK_Y, "HALF": 2 * fp.HEIGHT + fp.HALF_TRACK_Y}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from irvane.layout import build

    out = tmp_path_factory.mktemp("olatch")
    for record in (fp.STCELL, fp.RPORT, CELL):
        build.build(record.name, out)
    return out


@pytest.fixture(scope="module")
def layers(built):
    name, layers = read_gds(built / "gds" / f"{CELL.name}.gds")
    assert name == CELL.name
    return layers


@pytest.fixture(scope="module")
def widths(built):
    """Width in nm of the met2 lines of rf_stcell and rf_rport at their top edge."""
    found = {}
    for record in (fp.STCELL, fp.RPORT):
        _, cell = read_gds(built / "gds" / f"{record.name}.gds")
        top = kdb.Region(kdb.Box(0, um(fp.HEIGHT) - 1, um(record.width), um(fp.HEIGHT)))
        sizes = {piece.bbox().width() for piece in (region(cell, MET2) & top).merged().each()}
        assert len(sizes) == 1, (record.name, sizes)
        found[record.name] = sizes.pop()
    return found


# ------------------------------------------------------------------------------
# checks, each returning the faults it finds
# ------------------------------------------------------------------------------

def edge_pieces(layers, layer, side):
    """(low, high, label) of the metal touching one cell edge, in nm along the edge."""
    strips = {
        "left":   kdb.Box(0, -HUGE, 1, HUGE),
        "right":  kdb.Box(WIDTH - 1, -HUGE, WIDTH, HUGE),
        "bottom": kdb.Box(-HUGE, 0, HUGE, 1),
        "top":    kdb.Box(-HUGE, HEIGHT - 1, HUGE, HEIGHT),
    }
    metal = region(layers, layer)
    pieces = []
    for piece in (metal & kdb.Region(strips[side])).merged().each():
        bbox = piece.bbox()
        low, high = (bbox.bottom, bbox.top) if side in ("left", "right") else (bbox.left, bbox.right)
        pieces.append((low, high, _net_of(layers, layer, metal.interacting(kdb.Region(piece)))))
    return sorted(pieces)


def line(x, width, net):
    return (um(x) - width // 2, um(x) + width // 2, net)


def top_edge_faults(layers, widths):
    """RBL0, RBL1 and WD are the only met2 at the top edge, RBL0 and RBL1 as wide as RBL."""
    rbl, bit = widths[fp.RPORT.name], widths[fp.STCELL.name]
    expected = sorted([line(fp.RBL0_X, rbl, "RBL0"), line(fp.RBL1_X, rbl, "RBL1"),
                       line(fp.WD_X, bit, None)])
    found = edge_pieces(layers, MET2, "top")
    return [] if found == expected else [f"top edge met2 {found}, expected {expected}"]


def bottom_edge_faults(layers, widths):
    """RD and WD are the only met2 at the bottom edge."""
    bit = widths[fp.STCELL.name]
    expected = sorted([line(fp.RD_X, bit, "RD"), line(fp.WD_X, bit, None)])
    found = edge_pieces(layers, MET2, "bottom")
    return [] if found == expected else [f"bottom edge met2 {found}, expected {expected}"]


def full_line_faults(layers, layer, expected):
    """Each expected box is one whole shape of `layer` and touches no other metal."""
    metal = region(layers, layer)
    faults = []
    for name, shape in expected.items():
        touching = metal.interacting(kdb.Region(shape)).merged()
        if not (touching ^ kdb.Region(shape)).is_empty():
            faults.append(f"{name}: {layer} at {shape} is broken, short or joined")
    return faults


def wd_faults(layers, widths):
    half = widths[fp.STCELL.name] // 2
    wd = kdb.Box(um(fp.WD_X) - half, 0, um(fp.WD_X) + half, HEIGHT)
    return full_line_faults(layers, MET2, {"WD": wd})


def track_faults(layers):
    half = um(fp.TRACK_HALF)
    boxes = {net: kdb.Box(0, um(y) - half, WIDTH, um(y) + half) for net, y in TRACKS.items()}
    expected = sorted((box.bottom, box.top, net) for net, box in boxes.items())
    faults = full_line_faults(layers, MET3, boxes)
    for side in ("left", "right"):
        found = edge_pieces(layers, MET3, side)
        if found != expected:
            faults.append(f"{side} edge met3 {found}, expected {expected}")
    return faults


def outline_faults(layers):
    outline = region(layers, BOUNDARY)
    cell = kdb.Region(kdb.Box(0, 0, WIDTH, HEIGHT))
    return [] if (outline ^ cell).is_empty() else [f"outline {outline.bbox()}, expected {cell.bbox()}"]


# ------------------------------------------------------------------------------
# built cell
# ------------------------------------------------------------------------------

def test_outline(layers, built):
    assert (CELL.width, CELL.height) == (8.73, 12.90)
    assert outline_faults(layers) == []
    text = (built / "lef" / f"{CELL.name}.lef").read_text()
    assert f"SIZE {CELL.width:.3f} BY {CELL.height:.3f} ;" in text


def test_bit_lines_reach_the_top_edge(layers, widths):
    assert top_edge_faults(layers, widths) == []


def test_wd_runs_the_full_height(layers, widths):
    assert wd_faults(layers, widths) == []


def test_rd_reaches_the_bottom_edge(layers, widths):
    assert bottom_edge_faults(layers, widths) == []


def test_tracks_run_the_full_width(layers):
    assert track_faults(layers) == []


# ------------------------------------------------------------------------------
# the checks on drawn mistakes
# ------------------------------------------------------------------------------

def _box(x, low, high, half=fp.BITLINE_HALF):
    return kdb.Region(kdb.Box(um(x - half), um(low), um(x + half), um(high)))


def _track(net, left, right):
    y = TRACKS[net]
    return kdb.Region(kdb.Box(um(left), um(y - fp.TRACK_HALF), um(right), um(y + fp.TRACK_HALF)))


TOP, BOTTOM = CELL.height, 0.0
MISTAKES = {
    "RBL0 shifted 0.005 um": (
        (MET2, MET2_PIN), top_edge_faults,
        lambda m: m - _box(fp.RBL0_X, 7.0, TOP) + _box(fp.RBL0_X + 0.005, 7.0, TOP)),
    "RBL1 short of the top edge": (
        (MET2, MET2_PIN), top_edge_faults, lambda m: m - _box(fp.RBL1_X, TOP - 0.005, TOP)),
    "WD cut in the middle": (
        (MET2, MET2_PIN), wd_faults, lambda m: m - _box(fp.WD_X, 4.20, 4.40)),
    "RD short of the bottom edge": (
        (MET2, MET2_PIN), bottom_edge_faults, lambda m: m - _box(fp.RD_X, BOTTOM, 0.005)),
    "HALF short of the right edge": (
        (MET3, MET3_PIN), track_faults, lambda m: m - _track("HALF", CELL.width - 0.005, CELL.width)),
}


@pytest.mark.parametrize("mistake", sorted(MISTAKES))
def test_checks_refuse_a_mistake(built, widths, tmp_path, mistake):
    layer_pair, check, change = MISTAKES[mistake]
    copy = edited_copy(built / "gds" / f"{CELL.name}.gds", tmp_path / "copy.gds", layer_pair, change)
    _, edited = read_gds(copy)
    args = (edited,) if check is track_faults else (edited, widths)
    assert check(*args) != []
