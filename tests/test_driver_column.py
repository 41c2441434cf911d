# ------------------------------------------------------------------------------
# test_driver_column.py: word-line driver, address latch and clock gate edges
# ------------------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from conftest import region, um
from test_generators import _drawn, _layers, edge_profile

from irvane.layout import floorplan as fp
from irvane.layout.draw import M2_ENC, VIA1
from irvane.layout.layers import DIFF, LI, MET1, MET2, MET3, NWELL, PIN, POLY, VIA

PERIPHERY = (fp.WLDRV, fp.ABUF, fp.CGATE)
RECORDS   = {record.name: record for record in PERIPHERY}
TRACKS    = {"WWL": fp.WWL_TRACK_Y, "RWL": fp.RWL_TRACK_Y, "RWLB": fp.RWLB_TRACK_Y}

# via1 on a bus crossing: met1 pad wide along the stripe, met2 pad wide along the line
PAD_X = VIA1 / 2 + M2_ENC[1]
PAD_Y = VIA1 / 2 + M2_ENC[0]


@pytest.fixture(scope="module")
def periphery(built_cells):
    return {record.name: _layers(built_cells, record) for record in PERIPHERY}


def _pin_metal(layers, layer, net):
    """Drawn metal under the pin labels of one net."""
    pins, texts = layers[(layer[0], PIN)]
    metal = _drawn(layers, layer)
    found = kdb.Region()
    for shape in pins.merged().each():
        if any(text == net and shape.inside(kdb.Point(x, y)) for text, x, y in texts):
            found += metal.interacting(kdb.Region(shape))
    return found.merged()


def _channel():
    return kdb.Region(kdb.Box(0, 0, um(fp.CHANNEL_RIGHT), um(fp.HEIGHT)))


def _stripe(y):
    return kdb.Box(0, um(y - fp.STRIPE_HALF), um(fp.CHANNEL_RIGHT), um(y + fp.STRIPE_HALF))


# ------------------------------------------------------------------------------
# outline
# ------------------------------------------------------------------------------

def test_column_width_on_hundredth():
    assert math.isclose(round(fp.DRIVER_WIDTH * 100), fp.DRIVER_WIDTH * 100, abs_tol=1e-9)
    assert {record.width for record in PERIPHERY} == {fp.DRIVER_WIDTH}


def test_lef_size_and_pins(built_cells):
    for record in PERIPHERY:
        text = (built_cells / "lef" / f"{record.name}.lef").read_text()
        assert f"SIZE {record.width:.3f} BY {fp.HEIGHT:.3f} ;" in text
        for port in record.ports:
            block = text.split(f"  PIN {port.name}\n", 1)[1].split(f"  END {port.name}\n", 1)[0]
            assert f"DIRECTION {port.direction} ;" in block
        assert text.count("  PIN ") == len(record.ports)


@pytest.mark.parametrize("name, devices", [("rf_wldrv", 65), ("rf_abuf", 21), ("rf_cgate", 55)])
def test_gate_count(periphery, name, devices):
    gates = region(periphery[name], DIFF) & region(periphery[name], POLY)
    assert gates.merged().count() == devices


# ------------------------------------------------------------------------------
# word lines meet the row
# ------------------------------------------------------------------------------

def test_word_lines_leave_on_the_row_tracks(periphery):
    half = um(fp.TRACK_HALF)
    layers = periphery["rf_wldrv"]
    right = edge_profile(layers, fp.WLDRV, "right")[MET3]
    assert right == sorted((um(y) - half, um(y) + half, net) for net, y in TRACKS.items())
    assert edge_profile(layers, fp.WLDRV, "left")[MET3] == []


def test_word_lines_meet_the_storage_cell(periphery, built_cells):
    # rf_stcell carries WWL from its left edge; RWL and RWLB cross it to rf_rport
    stcell = _layers(built_cells, fp.STCELL)
    left = edge_profile(stcell, fp.STCELL, "left")[MET3]
    right = edge_profile(periphery["rf_wldrv"], fp.WLDRV, "right")[MET3]
    assert [piece for piece in right if piece[2] == "WWL"] == left


@pytest.mark.parametrize("name", ["rf_abuf", "rf_cgate"])
def test_control_cells_have_no_met3(periphery, name):
    assert _drawn(periphery[name], MET3).is_empty()


# ------------------------------------------------------------------------------
# mirrored rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, rail", [("top", "VDD"), ("bottom", "VSS")])
def test_row_edges_carry_only_the_rail(periphery, side, rail):
    for record in PERIPHERY:
        profile = edge_profile(periphery[record.name], record, side)
        assert profile[LI] == [] and profile[MET2] == [] and profile[MET3] == []
        assert profile[MET1] == [(0, um(record.width), rail)], record.name


def test_well_reaches_the_top_edge_only(periphery):
    for record in PERIPHERY:
        well = _drawn(periphery[record.name], NWELL)
        top = kdb.Region(kdb.Box(0, um(fp.HEIGHT) - 1, um(record.width), um(fp.HEIGHT)))
        bottom = kdb.Region(kdb.Box(0, 0, um(record.width), 1))
        assert (top - well).is_empty(), record.name
        assert (well & bottom).is_empty(), record.name


@pytest.mark.parametrize("side", ["left", "right"])
def test_side_rails_match_the_row(periphery, built_cells, side):
    rails = [(0, um(fp.RAIL_WIDTH), "VSS"), (um(fp.HEIGHT - fp.RAIL_WIDTH), um(fp.HEIGHT), "VDD")]
    for record in PERIPHERY:
        met1 = edge_profile(periphery[record.name], record, side)[MET1]
        assert [piece for piece in met1 if piece[2] in ("VDD", "VSS")] == rails, record.name


# ------------------------------------------------------------------------------
# bus pins reachable with one via
# ------------------------------------------------------------------------------

def test_stripes_fit_between_the_rails():
    for name, pins in fp.BUS_PINS.items():
        assert set(pins) == {port.name for port in RECORDS[name].ports if port.use == "SIGNAL"
                             and (name != "rf_wldrv" or port.direction == "INPUT")}
        edges = sorted((y - fp.STRIPE_HALF, y + fp.STRIPE_HALF) for y in pins.values())
        assert edges[0][0] >= fp.RAIL_WIDTH + 0.14 - 1e-9, name
        assert edges[-1][1] <= fp.HEIGHT - fp.RAIL_WIDTH - 0.14 + 1e-9, name
        for (_, high), (low, _) in zip(edges, edges[1:]):
            assert low - high >= 0.14 - 1e-9, name


def test_bus_tracks_inside_the_channel():
    assert fp.bus_x(0) - PAD_X >= 0.0
    assert fp.bus_x(fp.BUS_TRACKS - 1) + PAD_X + 0.14 <= fp.CHANNEL_RIGHT + 1e-9
    assert fp.STRIPE_HALF >= PAD_Y - 1e-9

    # a via pad on met2 keeps its spacing to the next bus line
    assert fp.BUS_PITCH - PAD_Y - fp.BUS_LINE_HALF >= 0.14 - 1e-9


@pytest.mark.parametrize("name", sorted(fp.BUS_PINS))
def test_every_pin_stripe_spans_the_channel(periphery, name):
    layers = periphery[name]
    for net, y in fp.BUS_PINS[name].items():
        stripe = kdb.Region(_stripe(y))
        assert (stripe - _pin_metal(layers, MET1, net)).is_empty(), (name, net)


def _channel_strays(layers, name):
    """Metal in the channel other than the rails and the pin stripes of the cell."""
    channel = _channel()
    allowed = kdb.Region(kdb.Box(0, 0, um(fp.CHANNEL_RIGHT), um(fp.RAIL_WIDTH)))
    allowed += kdb.Region(kdb.Box(0, um(fp.HEIGHT - fp.RAIL_WIDTH), um(fp.CHANNEL_RIGHT),
                                  um(fp.HEIGHT)))
    for y in fp.BUS_PINS[name].values():
        allowed += kdb.Region(_stripe(y))
    return {"met1": (_drawn(layers, MET1) & channel) - allowed,
            "met2": _drawn(layers, MET2) & channel,
            "via1": _drawn(layers, VIA) & channel}


@pytest.mark.parametrize("name", sorted(fp.BUS_PINS))
def test_channel_holds_only_rails_and_stripes(periphery, name):
    strays = _channel_strays(periphery[name], name)
    assert all(found.is_empty() for found in strays.values()), name


@pytest.mark.parametrize("layer, key", [(MET1, "met1"), (MET2, "met2"), (VIA, "via1")])
def test_channel_check_sees_a_stray_shape(periphery, layer, key):
    # a scrap between two stripes, clear of both
    layers = dict(periphery["rf_abuf"])
    scrap = kdb.Region(kdb.Box(um(1.0), um(1.0), um(1.3), um(1.2)))
    metal, texts = layers.get(layer, (kdb.Region(), []))
    layers[layer] = (metal + scrap, texts)
    assert not _channel_strays(layers, "rf_abuf")[key].is_empty()


@pytest.mark.parametrize("name", sorted(fp.BUS_PINS))
def test_a_via_on_any_track_lands_on_one_pin(periphery, name):
    layers = periphery[name]
    pins = {net: _pin_metal(layers, MET1, net) for net in fp.BUS_PINS[name]}
    for net, y in fp.BUS_PINS[name].items():
        for track in range(fp.BUS_TRACKS):
            x = fp.bus_x(track)
            pad = kdb.Region(kdb.Box(um(x - PAD_X), um(y - PAD_Y), um(x + PAD_X), um(y + PAD_Y)))
            assert (pad - pins[net]).is_empty(), (name, net, track)
            # keep met1 spacing to every other pin
            grown = pad.sized(um(0.14) - 1)
            for other, metal in pins.items():
                if other != net:
                    assert (grown & metal).is_empty(), (name, net, other, track)
