# ------------------------------------------------------------------------------
# test_abut.py: abutment array of the leaf cells
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import read_gds, um
from irvane.layout import abut, floorplan as fp
from irvane.layout.layers import MET1, MET1_PIN, NWELL
from irvane.layout.postprocess import LayoutError


@pytest.fixture
def gds_dir(built_cells):
    return built_cells / "gds"


def _instances(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, [(layout.cell(i.cell_index).name, i.trans) for i in top.each_inst()]


def test_array_pitch_and_mirroring(gds_dir, tmp_path):
    out = abut.write_array(gds_dir, tmp_path / "rf_abut.gds", columns=2, rows=2)
    layout, placed = _instances(out)
    assert len(placed) == 2 * (1 + 2 * 2) + len(fp.CONTROL) + 2 * len(fp.COLUMN)

    driver = um(fp.DRIVER_WIDTH)
    bit = um(fp.STCELL.width + fp.RPORT.width)
    height = um(fp.HEIGHT)
    stcells = sorted((t.disp.x, t.disp.y, t.is_mirror()) for n, t in placed if n == "rf_stcell")
    assert stcells == [(driver, 0, False), (driver, 2 * height, True),
                       (driver + bit, 0, False), (driver + bit, 2 * height, True)]

    ports = sorted((t.disp.x, t.disp.y) for n, t in placed if n == "rf_rport")
    assert ports[0] == (driver + um(fp.STCELL.width), 0)

    drivers = sorted((t.disp.x, t.disp.y, t.is_mirror()) for n, t in placed if n == "rf_wldrv")
    assert drivers == [(0, 0, False), (0, 2 * height, True)]


def test_control_column_under_the_drivers(gds_dir, tmp_path):
    out = abut.write_array(gds_dir, tmp_path / "rf_abut.gds", columns=2, rows=2)
    _, placed = _instances(out)
    height = um(fp.HEIGHT)
    control = sorted(((t.disp.y, n, t.disp.x, t.is_mirror()) for n, t in placed
                      if n in ("rf_abuf", "rf_cgate")), reverse=True)
    # the first control row mirrors, so that it shares the VSS rail of row 0
    expected = []
    for k, record in enumerate(fp.CONTROL):
        mirrored = k % 2 == 0
        expected.append((-k * height if mirrored else -(k + 1) * height, record.name, 0, mirrored))
    assert control == sorted(expected, reverse=True)


def test_column_cells_under_the_bits(gds_dir, tmp_path):
    out = abut.write_array(gds_dir, tmp_path / "rf_abut.gds", columns=2, rows=2)
    _, placed = _instances(out)
    driver = um(fp.DRIVER_WIDTH)
    pitch = um(fp.COLUMN_WIDTH)
    drivers = sorted((t.disp.x, t.disp.y, t.is_mirror()) for n, t in placed if n == "rf_wdrv")
    latches = sorted((t.disp.x, t.disp.y, t.is_mirror()) for n, t in placed if n == "rf_olatch")

    # the write driver mirrors to share the VSS rail of row 0, the latch stands under it
    assert drivers == [(driver, 0, True), (driver + pitch, 0, True)]
    bottom = -um(fp.WDRV.height) - um(fp.OLATCH.height)
    assert latches == [(driver, bottom, False), (driver + pitch, bottom, False)]


def test_column_cell_off_the_bit_pitch(gds_dir, tmp_path):
    narrow = fp.WDRV._replace(width=fp.COLUMN_WIDTH - 0.01)
    with pytest.raises(LayoutError, match="bit pitch"):
        abut.write_array(gds_dir, tmp_path / "rf_abut.gds", column=(narrow, fp.OLATCH))


def _rail_labels(layers, low, high, width):
    """Met1 pin labels between two heights and left of a width, in nm."""
    return {text for text, x, y in layers[MET1_PIN][1] if low < y < high and 0 <= x < width}


def test_comparison_latch_takes_the_storage_place(gds_dir, tmp_path):
    out = abut.write_array(gds_dir, tmp_path / "rf_abut6t.gds", columns=2, rows=2,
                           bit=(fp.SIXTCELL, fp.RPORT))
    layout, placed = _instances(out)
    assert sorted({name for name, _ in placed}) == ["rf_6tcell", "rf_abuf", "rf_cgate",
                                                    "rf_olatch", "rf_rport", "rf_wdrv",
                                                    "rf_wldrv"]
    ports = sorted((t.disp.x, t.disp.y) for n, t in placed if n == "rf_rport")
    assert ports[0] == (um(fp.DRIVER_WIDTH + fp.SIXTCELL.width), 0)


@pytest.mark.parametrize("storage", [fp.STCELL, fp.SIXTCELL], ids=lambda record: record.name)
@pytest.mark.parametrize("rows", [2, 3])
def test_mirrored_row_shares_the_rail(gds_dir, tmp_path, rows, storage):
    out = abut.write_array(gds_dir, tmp_path / "rf_abut.gds", columns=2, rows=rows,
                           bit=(storage, fp.RPORT))
    _, layers = read_gds(out)
    height, rail = um(fp.HEIGHT), um(fp.RAIL_WIDTH)
    driver = um(fp.DRIVER_WIDTH)
    full = driver + 2 * um(fp.STCELL.width + fp.RPORT.width)
    metal = layers[MET1][0].merged()
    well = layers[NWELL][0].merged()

    # array rows span the whole width, and so do the column cells under them; the
    # control rows below those span the driver column only
    column_rows = round(sum(record.height for record in fp.COLUMN) / fp.HEIGHT)
    bottom = kdb.Region(kdb.Box(0, -column_rows * height, full, -column_rows * height + rail))
    assert (bottom - metal).is_empty()
    for row in range(1 - len(fp.CONTROL), rows):
        width = full if row > -column_rows else driver
        shared = "VDD" if row % 2 else "VSS"
        below = _rail_labels(layers, row * height - rail, row * height, width)
        above = _rail_labels(layers, row * height, row * height + rail, width)
        assert below == above == {shared}, (row, below, above)
        band = kdb.Region(kdb.Box(0, row * height - rail, width, row * height + rail))
        assert (band - metal).is_empty(), row

        # the two rows around a VDD rail sit in one n-well
        across = kdb.Region(kdb.Box(0, row * height - 1, width, row * height + 1))
        if shared == "VDD":
            assert (across - well).is_empty(), row
        else:
            assert (across & well).is_empty(), row


@pytest.mark.parametrize("columns, rows", [(1, 2), (2, 1), (1, 1)])
def test_array_under_two_by_two_refused(gds_dir, tmp_path, columns, rows):
    with pytest.raises(LayoutError, match="at least two columns and two rows"):
        abut.write_array(gds_dir, tmp_path / "a.gds", columns=columns, rows=rows)
    assert not (tmp_path / "a.gds").exists()


def test_missing_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="GDS not found"):
        abut.write_array(tmp_path, tmp_path / "a.gds")
