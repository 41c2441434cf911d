# ------------------------------------------------------------------------------
# abut.py: abutment test array of the finished leaf cells
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import floorplan
from .postprocess import LayoutError, load_cell


def write_array(gds_dir, out_path, columns=3, rows=3, name="rf_abut", bit=floorplan.BIT):
    """Tile the bit into columns x rows, odd rows mirrored to share rails."""
    if columns < 2 or rows < 2:
        raise LayoutError("an abutment array needs at least two columns and two rows")

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells = {}
    for record in bit:
        # keep the source layout referenced until its cell is copied
        source, source_cell = load_cell(Path(gds_dir) / f"{record.name}.gds", record.name)
        cell = layout.create_cell(record.name)
        cell.copy_tree(source_cell)
        cells[record.name] = cell

    height = round(floorplan.HEIGHT / layout.dbu)
    for row in range(rows):
        x = 0
        for _ in range(columns):
            for record in bit:
                if row % 2:
                    trans = kdb.Trans(0, True, x, (row + 1) * height)
                else:
                    trans = kdb.Trans(0, False, x, row * height)
                top.insert(kdb.CellInstArray(cells[record.name].cell_index(), trans))
                x += round(record.width / layout.dbu)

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
