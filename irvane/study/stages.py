# ------------------------------------------------------------------------------
# stages.py: periphery stage delays from Liberty at the real loads
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from irvane.char import liberty

ROWS    = 8
COLUMNS = 8

# literals of one address line, one row in two
LITERAL_ROWS = 4

# met3 of WWL over the eight rf_rport of its row, to ground and beside RWL, from the
# nominal extract style of the kit's Magic tech file as in benches/readpath.sp
WWL_WIRE_FF = ROWS * 3.81 * (86.06 + 83.62) * 1e-3

DECK = Path("benches/readpath.sp")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class StageError(ValueError):
    """A stage cannot be read from the library."""


# ------------------------------------------------------------------------------
# library access
# ------------------------------------------------------------------------------

def deck_values(path=DECK):
    """Parameters of a deck that are plain numbers, in SI units."""
    found = {}
    for name, number, suffix in re.findall(
            r"(?m)^\.param\s+(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([a-zA-Z]?)\s*$",
            Path(path).read_text()):
        found[name] = float(number) * SUFFIX[suffix.lower()]
    return found


def pin(library, cell, name):
    try:
        return liberty.pins(liberty.find_cell(library, cell))[name]
    except (KeyError, liberty.LibertyError) as error:
        raise StageError(f"{cell} {name}: not in the library ({error})") from error


def capacitance(library, cell, name, edge):
    attributes = pin(library, cell, name).attributes
    value = attributes.get(f"{edge}_capacitance", attributes.get("capacitance"))
    if value is None:
        raise StageError(f"{cell} {name}: no capacitance")
    return float(value)


def arc_table(library, cell, output, related, table, timing_type=None):
    """The one table of the arc from related to output."""
    arcs = [arc for arc in liberty.timing_arcs(output, pin(library, cell, output))
            if arc.related_pin == related and table in arc.tables
            and (timing_type is None or arc.timing_type == timing_type)]
    if len(arcs) != 1:
        raise StageError(f"{cell} {related} to {output}: {len(arcs)} arcs with {table}")
    return arcs[0].tables[table]


def lookup(table, slew, load, extrapolate=True):
    """Bilinear in slew and load; outside the grid only when extrapolate is set."""
    if not extrapolate:
        for index, value, name in ((table.index_1, slew, "slew"), (table.index_2, load, "load")):
            if not index[0] <= value <= index[-1]:
                raise StageError(f"{name} {value:.4g} outside the table, "
                                 f"{index[0]:.4g} to {index[-1]:.4g}")

    def weights(index, value):
        index = np.asarray(index)
        upper = int(np.clip(np.searchsorted(index, value), 1, len(index) - 1))
        share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
        return upper - 1, upper, share

    low_row, high_row, row_share = weights(table.index_1, slew)
    low_col, high_col, col_share = weights(table.index_2, load)
    values = np.asarray(table.values)

    def along(row):
        return values[row, low_col] + col_share * (values[row, high_col] - values[row, low_col])

    return float(along(low_row) + row_share * (along(high_row) - along(low_row)))


# ------------------------------------------------------------------------------
# stages of the periphery
# ------------------------------------------------------------------------------

def loads(library, deck):
    """Real load of every line that a periphery cell drives, in fF."""
    femto = 1e15
    line_pair = femto * deck["rwl_rwlb_wire"]
    return {
        "read clock": (ROWS * capacitance(library, "rf_wldrv", "RCK", "rise")
                       + femto * (deck["ck_wire"] + deck["olatch_clock"])),
        "write clock": (ROWS * capacitance(library, "rf_wldrv", "WCK", "rise")
                        + femto * deck["ck_wire"]),
        "RWLB": (COLUMNS * capacitance(library, "rf_rport", "RWLB", "fall")
                 + femto * deck["rwlb_wire"] + line_pair),
        "RWL": (COLUMNS * capacitance(library, "rf_rport", "RWL", "rise")
                + femto * deck["rwl_wire"] + line_pair),
        "WWL": COLUMNS * capacitance(library, "rf_stcell", "WWL", "rise") + WWL_WIRE_FF,
        "read address": (LITERAL_ROWS * capacitance(library, "rf_wldrv", "R0", "rise")
                         + femto * deck["ck_wire"]),
    }


def stages(library, deck, clock_slew):
    """Each stage as (cell, arc, line, load in fF, input slew, delay, output slew), in ns."""
    load = loads(library, deck)
    found = []

    def stage(cell, output, related, edge, line, slew):
        delay = lookup(arc_table(library, cell, output, related, f"cell_{edge}"), slew,
                       load[line], extrapolate=False)
        out = lookup(arc_table(library, cell, output, related, f"{edge}_transition"), slew,
                     load[line], extrapolate=False)
        found.append((cell, f"{related} to {output} {edge}", line, load[line], slew, delay, out))
        return out

    read_ck = stage("rf_cgate", "CK", "CLK", "rise", "read clock", clock_slew)
    write_ck = stage("rf_cgate", "CK", "CLK", "rise", "write clock", clock_slew)
    stage("rf_wldrv", "RWLB", "RCK", "fall", "RWLB", read_ck)
    stage("rf_wldrv", "RWL", "RCK", "rise", "RWL", read_ck)
    stage("rf_wldrv", "WWL", "WCK", "rise", "WWL", write_ck)
    for output in ("AT", "AF"):
        for edge in ("rise", "fall"):
            stage("rf_abuf", output, "CLK", edge, "read address", clock_slew)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="periphery stage delays at the real loads")
    parser.add_argument("library")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--clock-slew", type=float, required=True, help="ns")
    args = parser.parse_args(argv)
    try:
        library = liberty.read(args.library)
        if liberty.time_unit(library) != "1ns":
            raise StageError("the library time unit is not 1ns")
        rows = stages(library, deck_values(args.deck), args.clock_slew)
    except (OSError, liberty.LibertyError, StageError, KeyError) as error:
        print(f"stages: error: {error}", file=sys.stderr)
        return 1
    for cell, arc, line, load, slew, delay, out in rows:
        print(f"{cell:9} {arc:18} {line:13} load {load:7.2f} fF  slew {slew:7.1f} ns  "
              f"delay {delay:8.1f} ns  transition {out:8.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
