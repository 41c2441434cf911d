# ------------------------------------------------------------------------------
# abut.py: abutment test array of the finished leaf cells
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import floorplan
from .postprocess import LayoutError, load_cell


def write_array(gds_dir, out_path, columns=2, rows=3, name="rf_abut", bit=floorplan.BIT,
                driver=floorplan.WLDRV, control=floorplan.CONTROL, column=floorplan.COLUMN):
    """Tile the bit into columns x rows beside the driver column, with the control column
    under the driver and the column cells under every bit column; row j sits at j cell
    heights and odd rows are mirrored, so that neighbouring rows share a rail, the control
    rows (j < 0) included. The column cells stack downwards from row 0, the first
    mirrored, each turned against the one above it."""
    if columns < 2 or rows < 2:
        raise LayoutError("an abutment array needs at least two columns and two rows")

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells = {}
    records = tuple(bit) + ((driver,) if driver else ()) + tuple(control) + tuple(column)
    for record in records:
        if record.name in cells:
            continue
        # keep the source layout referenced until its cell is copied
        source, source_cell = load_cell(Path(gds_dir) / f"{record.name}.gds", record.name)
        cell = layout.create_cell(record.name)
        cell.copy_tree(source_cell)
        cells[record.name] = cell

    height = round(floorplan.HEIGHT / layout.dbu)

    def place(record, x, row):
        if row % 2:
            trans = kdb.Trans(0, True, x, (row + 1) * height)
        else:
            trans = kdb.Trans(0, False, x, row * height)
        top.insert(kdb.CellInstArray(cells[record.name].cell_index(), trans))

    start = round(driver.width / layout.dbu) if driver else 0
    for row in range(rows):
        if driver:
            place(driver, 0, row)
        x = start
        for _ in range(columns):
            for record in bit:
                place(record, x, row)
                x += round(record.width / layout.dbu)
    for k, record in enumerate(control):
        place(record, 0, -1 - k)

    pitch = round(sum(record.width for record in bit) / layout.dbu)
    for record in column:
        if round(record.width / layout.dbu) != pitch:
            raise LayoutError(f"{record.name} is {record.width} um wide, not the bit pitch")
    for k in range(columns):
        x, edge = start + k * pitch, 0
        for turn, record in enumerate(column):
            cell_height = round(record.height / layout.dbu)
            trans = (kdb.Trans(0, True, x, edge) if turn % 2 == 0
                     else kdb.Trans(0, False, x, edge - cell_height))
            top.insert(kdb.CellInstArray(cells[record.name].cell_index(), trans))
            edge -= cell_height

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the leaf-cell abutment array")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("-o", "--out", default="build/abut/rf_abut.gds")
    parser.add_argument("--storage", default=floorplan.STCELL.name,
                        choices=[record.name for record in floorplan.STORAGE])
    args = parser.parse_args(argv)
    storage = {record.name: record for record in floorplan.STORAGE}[args.storage]
    try:
        write_array(args.gds_dir, args.out, name=Path(args.out).stem,
                    bit=(storage, floorplan.RPORT))
    except LayoutError as error:
        print(f"abut: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
