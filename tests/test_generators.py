# ------------------------------------------------------------------------------
# test_generators.py: shared edges, tracks and rows of the leaf cells
# ------------------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from conftest import build_gds, read_gds, region, same, um

from irvane.layout import floorplan as fp
from irvane.layout.layers import BOUNDARY, DIFF, LI, MET1, MET1_PIN, MET2, MET3, NWELL, PIN, POLY

ROUTING = (LI, MET1, MET2, MET3)
HUGE = 10 ** 6

# leaf cells, and the latches that can sit left of rf_rport
LEAVES  = fp.BIT + (fp.SIXTCELL,)
STORAGE = tuple(record.name for record in fp.STORAGE)
RECORDS = {record.name: record for record in LEAVES}


def _layers(built, record):
    name, layers = read_gds(built / "gds" / f"{record.name}.gds")
    assert name == record.name
    return layers


def _drawn(layers, layer):
    return layers[layer][0].merged() if layer in layers else kdb.Region()


def _net_of(layers, layer, metal):
    """Label of the pin shape on a region of drawn metal, or None."""
    pin_layer = (layer[0], PIN)
    if pin_layer not in layers:
        return None
    pins, texts = layers[pin_layer]
    names = set()
    for shape in pins.merged().overlapping(metal).each():
        names |= {text for text, x, y in texts if shape.inside(kdb.Point(x, y))}
    assert len(names) <= 1, names
    return names.pop() if names else None


def edge_profile(layers, record, side):
    """{layer: [(low, high, net)]} of the metal that touches one edge, in nm along it."""
    width, height = um(record.width), um(fp.HEIGHT)
    strips = {
        "left":   kdb.Box(0, -HUGE, 1, HUGE),
        "right":  kdb.Box(width - 1, -HUGE, width, HUGE),
        "bottom": kdb.Box(-HUGE, 0, HUGE, 1),
        "top":    kdb.Box(-HUGE, height - 1, HUGE, height),
    }
    strip = kdb.Region(strips[side])
    profile = {}
    for layer in ROUTING:
        metal = _drawn(layers, layer)
        pieces = []
        for piece in (metal & strip).merged().each():
            box = piece.bbox()
            low, high = (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)
            owner = metal.interacting(kdb.Region(piece))
            pieces.append((low, high, _net_of(layers, layer, owner)))
        profile[layer] = sorted(pieces)
    return profile


def edge_faults(left_profile, right_profile):
    """Places where the metal of two abutted edges does not meet cleanly."""
    faults = []
    for layer in ROUTING:
        for low, high, net in left_profile[layer] + right_profile[layer]:
            if net is None:
                faults.append(f"{layer}: unpinned metal at {low}..{high}")
        for a in left_profile[layer]:
            for b in right_profile[layer]:
                if min(a[1], b[1]) > max(a[0], b[0]) and a != b:
                    faults.append(f"{layer}: {a} meets {b}")
    return faults


@pytest.fixture(scope="module")
def cells(built_cells):
    return {record.name: _layers(built_cells, record) for record in LEAVES}


# ------------------------------------------------------------------------------
# outline
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", [fp.STCELL.width, fp.SIXTCELL.width, fp.RPORT.width, fp.HEIGHT])
def test_outline_on_hundredth(size):
    assert math.isclose(round(size * 100), size * 100, abs_tol=1e-9)


def test_cells_pitch_matched(built_cells):
    for record in LEAVES:
        text = (built_cells / "lef" / f"{record.name}.lef").read_text()
        assert f"SIZE {record.width:.3f} BY {fp.HEIGHT:.3f} ;" in text


def test_lef_pins_follow_the_record(built_cells):
    for record in LEAVES:
        text = (built_cells / "lef" / f"{record.name}.lef").read_text()
        for port in record.ports:
            block = text.split(f"  PIN {port.name}\n", 1)[1].split(f"  END {port.name}\n", 1)[0]
            assert f"DIRECTION {port.direction} ;" in block
            assert f"USE {port.use} ;" in block
        assert text.count("  PIN ") == len(record.ports)


# ------------------------------------------------------------------------------
# shared edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("storage", STORAGE)
def test_storage_cell_meets_read_port(cells, storage):
    left = edge_profile(cells[storage], RECORDS[storage], "right")
    right = edge_profile(cells["rf_rport"], fp.RPORT, "left")
    assert edge_faults(left, right) == []


@pytest.mark.parametrize("storage", STORAGE)
def test_read_port_meets_next_storage_cell(cells, storage):
    left = edge_profile(cells["rf_rport"], fp.RPORT, "right")
    right = edge_profile(cells[storage], RECORDS[storage], "left")
    assert edge_faults(left, right) == []


@pytest.mark.parametrize("storage", STORAGE)
def test_q_and_qb_pins_on_the_shared_edge(cells, storage):
    half = um(fp.EDGE_HALF)
    q, qb = um(fp.Q_TRACK_Y), um(fp.QB_TRACK_Y)
    latch = edge_profile(cells[storage], RECORDS[storage], "right")[MET1]
    rport = edge_profile(cells["rf_rport"], fp.RPORT, "left")[MET1]
    assert (q - half, q + half, "Q") in latch
    assert (qb - half, qb + half, "QB") in latch
    assert (qb - half, qb + half, "QB") in rport

    # Q ends at the edge, so the read port leaves its height free
    assert all(high <= q - half or low >= q + half for low, high, _ in rport)


def test_word_line_tracks_at_floorplan_heights(cells):
    half = um(fp.TRACK_HALF)
    tracks = {"WWL": fp.WWL_TRACK_Y, "RWL": fp.RWL_TRACK_Y, "RWLB": fp.RWLB_TRACK_Y}
    own = {"rf_stcell": ("WWL",), "rf_6tcell": ("WWL",), "rf_rport": ("RWL", "RWLB")}
    for record in LEAVES:
        layers = cells[record.name]
        for side in ("left", "right"):
            met3 = edge_profile(layers, record, side)[MET3]
            assert met3 == sorted((um(tracks[n]) - half, um(tracks[n]) + half, n)
                                  for n in own[record.name])

        # the other cell's tracks cross this one clear of its met3
        metal = _drawn(layers, MET3)
        for name, y in tracks.items():
            if name in own[record.name]:
                continue
            band = kdb.Region(kdb.Box(0, um(y) - half, um(record.width), um(y) + half))
            assert (metal & band).is_empty(), (record.name, name)


# ------------------------------------------------------------------------------
# mirrored rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, rail", [("top", "VDD"), ("bottom", "VSS")])
def test_row_edges_carry_only_rail_and_bit_lines(cells, side, rail):
    # A mirrored row meets itself at these edges, so only nets shared by every
    # row may touch them.
    write = {"WBL": fp.WBL_X, "WBLB": fp.WBLB_X}
    bit_lines = {"rf_stcell": write, "rf_6tcell": write, "rf_rport": {"RBL": fp.RBL_X}}
    half = um(fp.BITLINE_HALF)
    for record in LEAVES:
        profile = edge_profile(cells[record.name], record, side)
        assert profile[LI] == [] and profile[MET3] == []
        assert profile[MET1] == [(0, um(record.width), rail)]
        assert profile[MET2] == sorted((um(x) - half, um(x) + half, net)
                                       for net, x in bit_lines[record.name].items())


def test_well_reaches_the_top_edge_only(cells):
    for record in LEAVES:
        well = _drawn(cells[record.name], NWELL)
        top = kdb.Region(kdb.Box(0, um(fp.HEIGHT) - 1, um(record.width), um(fp.HEIGHT)))
        bottom = kdb.Region(kdb.Box(0, 0, um(record.width), 1))
        assert ((top - well).is_empty()), record.name
        assert (well & bottom).is_empty(), record.name


# ------------------------------------------------------------------------------
# comparison latch in place of the storage cell
# ------------------------------------------------------------------------------

def test_comparison_cell_has_the_storage_outline(built_cells, cells):
    assert fp.SIXTCELL.width == fp.STCELL.width
    assert fp.SIXTCELL.ports == fp.STCELL.ports
    outline = region(cells["rf_stcell"], BOUNDARY)
    assert not outline.is_empty()
    assert same(region(cells["rf_6tcell"], BOUNDARY), outline)

    size = f"SIZE {fp.STCELL.width:.3f} BY {fp.HEIGHT:.3f} ;"
    assert size in (built_cells / "lef" / "rf_6tcell.lef").read_text()


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_comparison_cell_edges_match_the_storage_cell(cells, side):
    assert (edge_profile(cells["rf_6tcell"], fp.SIXTCELL, side)
            == edge_profile(cells["rf_stcell"], fp.STCELL, side))


def test_comparison_cell_pins_match_the_storage_cell(built_cells):
    def pins(name):
        text = (built_cells / "lef" / f"{name}.lef").read_text()
        return text.split("  PIN ", 1)[1].split("  OBS", 1)[0]

    assert pins("rf_6tcell") == pins("rf_stcell")


@pytest.mark.parametrize("name, devices", [("rf_stcell", 14), ("rf_6tcell", 6), ("rf_rport", 4)])
def test_gate_count(cells, name, devices):
    gates = region(cells[name], DIFF) & region(cells[name], POLY)
    assert gates.merged().count() == devices


# ------------------------------------------------------------------------------
# the edge check on drawn cases
# ------------------------------------------------------------------------------

def test_edge_faults_on_a_short_and_a_notch():
    def profile(*met1):
        return {layer: list(met1) if layer == MET1 else [] for layer in ROUTING}

    good = profile((0, 480, "VSS"), (2340, 2570, "QB"))
    short = profile((0, 480, "VSS"), (2340, 2570, "Q"))
    notch = profile((0, 480, "VSS"), (2340, 2560, "QB"))
    loose = profile((0, 480, "VSS"), (3000, 3100, None))
    assert edge_faults(good, good) == []
    assert edge_faults(good, short) and edge_faults(short, good)
    assert edge_faults(good, notch) and edge_faults(notch, good)
    assert edge_faults(good, loose) and edge_faults(loose, good)


def test_edge_profile_splits_a_shape_that_meets_the_edge_twice(tmp_path):
    # a met1 U open to the right edge, its arms 0.23 apart
    u = [(2.0, 1.0), (3.0, 1.0), (3.0, 1.23), (2.23, 1.23), (2.23, 1.46), (3.0, 1.46),
         (3.0, 1.69), (2.0, 1.69)]
    path = build_gds(tmp_path / "u.gds", "u", boxes=[(MET1_PIN, (2.0, 1.0, 2.23, 1.69))],
                     texts=[(MET1_PIN, "QB", (2.1, 1.3))], polygons=[(MET1, u)])
    _, layers = read_gds(path)
    profile = edge_profile(layers, fp.Cell("u", 3.0, ()), "right")
    assert profile[MET1] == [(1000, 1230, "QB"), (1460, 1690, "QB")]
