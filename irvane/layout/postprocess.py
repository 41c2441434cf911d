# ------------------------------------------------------------------------------
# postprocess.py: mend the raw PDKMaster GDS export
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from typing import Iterable, List, Optional, Sequence, Tuple

import klayout.db as kdb

from .layers import BOUNDARY, DIFF, LICON, LVTN, NPC, NWELL, POLY, PSDM, TAP

__all__ = [
    "LayoutError", "PostprocessError", "FinishReport", "finish", "load_cell",
    "shapes_outside", "main",
]

# rules, um
NPC_ENCLOSURE       = Decimal("0.1")     # licon.15, npc around a poly licon
NPC_WIDTH           = Decimal("0.27")    # npc.1
NPC_SPACE           = Decimal("0.27")    # npc.2
NPC_GATE_SPACE      = Decimal("0.09")    # npc.4
LVTN_GATE_ENCLOSURE = Decimal("0.18")    # lvtn.4b
GRID                = Decimal("0.005")   # manufacturing grid

GDS_MAGIC = b"\x00\x06\x00\x02"   # HEADER record that opens every GDSII stream

# The round limit is only a guard, because filling npc settles in one or two rounds.
_MAX_FILL_ROUNDS = 20


class LayoutError(Exception):
    """A GDS that cannot be read or a layout that breaks the project's rules."""


class PostprocessError(LayoutError):
    """The raw GDS cannot be finished."""


@dataclass(frozen=True)
class FinishReport:
    """Counts of what finish() changed."""

    taps_moved: int       # diffusion moved to tap
    poly_contacts: int    # poly licons given npc
    npc_polygons: int     # npc in the finished cell
    lvt_gates: int        # gates with lvtn raised


# ------------------------------------------------------------------------------
# shared helpers
# ------------------------------------------------------------------------------

def load_cell(path, cell_name: str, error: type = LayoutError) -> Tuple[kdb.Layout, kdb.Cell]:
    """Read one cell of a GDSII file, raising `error` on any fault."""
    path = os.fspath(path)

    # stream header
    if not os.path.exists(path):
        raise error(f"GDS not found: {path}")
    if not os.path.isfile(path):
        raise error(f"GDS is not a file: {path}")
    try:
        with open(path, "rb") as f:
            head = f.read(len(GDS_MAGIC))
    except OSError as e:
        raise error(f"cannot read GDS {path}: {e}") from e
    if head != GDS_MAGIC:
        raise error(f"not a GDSII stream (bad header): {path}")

    # layout and cell
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as e:
        msg = str(e).split(" in Layout.read")[0]
        raise error(f"cannot read GDS {path}: {msg}") from e
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise error(
            f"GDS {path} has no cell {cell_name!r}"
            f" (cells: {', '.join(names) if names else 'none'})"
        )
    return layout, cell


def um_to_dbu(value, dbu: float, what: str, error: type = LayoutError,
              grid: Optional[Decimal] = None) -> int:
    """Convert a length in um to exact database units or raise `error`."""
    try:
        d = Decimal(str(value))
    except (InvalidOperation, ValueError) as e:
        raise error(f"{what}: not a number: {value!r}") from e
    if not d.is_finite():
        raise error(f"{what}: not a finite number: {value!r}")
    if grid is not None and d % grid != 0:
        raise error(f"{what} = {value} um is not on the {grid} um grid")
    q = d / Decimal(str(dbu))
    if q != q.to_integral_value():
        raise error(f"{what} = {value} um is not on the database grid ({dbu} um)")
    return int(q)


def fmt_um(v: int, dbu: float) -> str:
    """Format a database-unit value in um with fixed decimals."""
    d = Decimal(str(dbu))
    decimals = max(3, -d.as_tuple().exponent)
    return f"{Decimal(v) * d:.{decimals}f}"


def layer_name(info: kdb.LayerInfo) -> str:
    return f"{info.layer}/{info.datatype}"


def layer_indexes(layout: kdb.Layout) -> List[Tuple[int, int, int]]:
    """(layer, datatype, index) of every layer, sorted by layer/datatype."""
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        out.append((info.layer, info.datatype, li))
    return sorted(out)


def shapes_outside(layout: kdb.Layout, cell: kdb.Cell, box: kdb.Box
                   ) -> List[Tuple[str, kdb.Box]]:
    """(layer name, extent) of every flattened shape or text of `cell` outside `box`."""
    bad = []
    for ly, dt, li in layer_indexes(layout):
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            bb = shape.bbox().transformed(it.trans())
            if (bb.left < box.left or bb.bottom < box.bottom
                    or bb.right > box.right or bb.top > box.top):
                bad.append((f"{ly}/{dt}", bb))
            it.next()
    return bad


def describe_outside(bad: Sequence[Tuple[str, kdb.Box]], box: kdb.Box, dbu: float,
                     limit: int = 5) -> str:
    def b2s(b: kdb.Box) -> str:
        return (f"({fmt_um(b.left, dbu)}, {fmt_um(b.bottom, dbu)};"
                f" {fmt_um(b.right, dbu)}, {fmt_um(b.top, dbu)})")
    items = [f"{name} {b2s(b)}" for name, b in bad[:limit]]
    more = f" and {len(bad) - limit} more" if len(bad) > limit else ""
    return (f"{len(bad)} shape(s) past the boundary {b2s(box)}: "
            + "; ".join(items) + more)


def region_of(cell: kdb.Cell, layout: kdb.Layout, lp: Tuple[int, int]) -> kdb.Region:
    """Flattened polygons of one layer of `cell`, without texts."""
    region = kdb.Region()
    li = layout.find_layer(lp[0], lp[1])
    if li is not None:
        # Copied flat, because a Region built from the iterator stays tied to the layout.
        region.insert(cell.begin_shapes_rec(li))
    return region


def write_atomic_gds(layout: kdb.Layout, out_path) -> None:
    out_path = os.fspath(out_path)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False  # for byte-identical rebuilds
    tmp = f"{out_path}.tmp-{os.getpid()}"
    try:
        layout.write(tmp, opts)
        os.replace(tmp, out_path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


# ------------------------------------------------------------------------------
# finishing steps
# ------------------------------------------------------------------------------

def _grow_to(lo: int, hi: int, minimum: int, grid: int) -> Tuple[int, int]:
    """Widen [lo, hi] evenly to at least `minimum`, with both ends on `grid`."""
    if hi - lo < minimum:
        need = minimum - (hi - lo)
        lo -= (need + 1) // 2
        hi += (need + 1) // 2
    lo = (lo // grid) * grid
    hi = -((-hi) // grid) * grid
    return lo, hi


def fill_space_width(region: kdb.Region, space: int, width: int, grid: int,
                     what: str = "npc") -> kdb.Region:
    """Bridge gaps under `space` and widen parts under `width`, never removing area."""
    region = region.merged()

    # straight gaps
    half = (space - 1) // 2
    if half > 0:
        region = (region + region.sized(half).sized(-half)).merged()

    # diagonal gaps and thin parts
    # Every remaining edge pair is covered by a square as large as the rules ask,
    # because the closing above leaves diagonal gaps and thin bridges.
    for _ in range(_MAX_FILL_ROUNDS):
        pairs = kdb.EdgePairs()
        pairs += region.space_check(space)
        pairs += region.width_check(width)
        if pairs.is_empty():
            return region
        patch = kdb.Region()
        for ep in pairs.each():
            bb = ep.bbox()
            left, right = _grow_to(bb.left, bb.right, max(width, space), grid)
            bottom, top = _grow_to(bb.bottom, bb.top, max(width, space), grid)
            patch.insert(kdb.Box(left, bottom, right, top))
        region = (region + patch).merged()
    raise PostprocessError(
        f"{what}: gaps or narrow parts remain after {_MAX_FILL_ROUNDS} rounds of filling"
    )


def _replace_layer(layout: kdb.Layout, cell: kdb.Cell, lp: Tuple[int, int],
                   region: kdb.Region) -> None:
    """Replace the polygons of one layer with `region`, keeping its texts."""
    li = layout.layer(lp[0], lp[1])
    shapes = cell.shapes(li)
    texts = kdb.Texts()
    texts.insert(shapes)  # labels kept across clear()
    shapes.clear()
    shapes.insert(region)
    shapes.insert(texts)


def _check_npc_gates(npc: kdb.Region, gates: kdb.Region, dbu: float, cell_name: str) -> None:
    """Refuse npc that overlaps a gate or comes within 0.09 um of one (npc.4)."""
    space = um_to_dbu(NPC_GATE_SPACE, dbu, "npc gate space", PostprocessError)
    near = [p.bbox() for p in gates.overlapping(npc).each()]
    near += [ep.bbox() for ep in npc.separation_check(gates, space).each()]
    if near:
        where = ", ".join(_points(b, dbu) for b in sorted(set(near), key=lambda b: (b.left, b.bottom)))
        raise PostprocessError(
            f"{cell_name}: the npc over the poly contacts overlaps or comes closer than "
            f"{NPC_GATE_SPACE} um (npc.4) to gate(s) {where}: move the poly contact(s)"
        )


def _points(box: kdb.Box, dbu: float) -> str:
    return (f"({fmt_um(box.left, dbu)}, {fmt_um(box.bottom, dbu)};"
            f" {fmt_um(box.right, dbu)}, {fmt_um(box.top, dbu)})")


def finish(raw_path, out_path, cell_name: str,
           boundary: Sequence[float]) -> FinishReport:
    """Mend the raw GDS and write `cell_name` flattened, with boundary (L, B, R, T) in um."""
    # raw cell and boundary
    if len(boundary) != 4:
        raise PostprocessError(f"boundary needs 4 numbers (L B R T), got {len(boundary)}")

    layout_in, cell_in = load_cell(raw_path, cell_name, PostprocessError)
    dbu = layout_in.dbu
    grid = um_to_dbu(GRID, dbu, "grid", PostprocessError)
    names = ("boundary left", "boundary bottom", "boundary right", "boundary top")
    l, b, r, t = (um_to_dbu(v, dbu, n, PostprocessError, GRID)
                  for v, n in zip(boundary, names))
    if not (l < r and b < t):
        raise PostprocessError(f"empty boundary {tuple(boundary)}: need L < R and B < T")
    bbox = kdb.Box(l, b, r, t)

    # nothing past the boundary
    bad = shapes_outside(layout_in, cell_in, bbox)
    if bad:
        raise PostprocessError(f"{cell_name}: " + describe_outside(bad, bbox, dbu))

    # flat copy of the cell
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(cell_name)
    for ly, dt, li in layer_indexes(layout_in):
        out_li = layout.layer(ly, dt)
        cell.shapes(out_li).insert(cell_in.begin_shapes_rec(li))

    poly = region_of(cell, layout, POLY).merged()

    # taps
    # Diffusion that touches no poly is moved to tap, because the export writes taps on diff.
    diff = region_of(cell, layout, DIFF).merged()
    moved = diff.not_interacting(poly)
    kept = diff.interacting(poly)
    tap = (region_of(cell, layout, TAP) + moved).merged()
    _replace_layer(layout, cell, DIFF, kept)
    _replace_layer(layout, cell, TAP, tap)
    gates = kept & poly

    # npc over poly contacts
    # npc is grown around every poly licon, because the export writes none.
    licon = region_of(cell, layout, LICON).merged()
    poly_licon = licon.overlapping(poly)
    npc = region_of(cell, layout, NPC)
    if not poly_licon.is_empty() or not npc.is_empty():
        enc = um_to_dbu(NPC_ENCLOSURE, dbu, "npc enclosure", PostprocessError)
        npc = (npc + poly_licon.sized(enc)).merged()
        npc = fill_space_width(
            npc,
            um_to_dbu(NPC_SPACE, dbu, "npc space", PostprocessError),
            um_to_dbu(NPC_WIDTH, dbu, "npc width", PostprocessError),
            grid, "npc",
        )
        _check_npc_gates(npc, gates, dbu, cell_name)
        _replace_layer(layout, cell, NPC, npc)

    # lvtn over lvt gates
    # The lvtn is grown to 0.18 um around every lvt gate, because the export
    # encloses a gate by only 0.125 um along its width.
    lvtn = region_of(cell, layout, LVTN).merged()
    p_gates = gates.overlapping(region_of(cell, layout, NWELL) + region_of(cell, layout, PSDM))
    lvt_p_gates = p_gates.overlapping(lvtn)
    if not lvt_p_gates.is_empty():
        where = ", ".join(_points(p.bbox(), dbu) for p in lvt_p_gates.each())
        raise PostprocessError(
            f"{cell_name}: pfet gate(s) under lvtn, which would make pfet_01v8_lvt: {where}"
        )
    lvt_gates = gates.overlapping(lvtn)
    if not lvt_gates.is_empty():
        enc = um_to_dbu(LVTN_GATE_ENCLOSURE, dbu, "lvtn enclosure", PostprocessError)
        new_lvtn = (lvtn + lvt_gates.sized(enc)).merged()
        caught = gates.not_overlapping(lvtn).overlapping(new_lvtn)
        if not caught.is_empty():
            where = ", ".join(_points(p.bbox(), dbu) for p in caught.each())
            raise PostprocessError(
                f"{cell_name}: raising the lvtn enclosure of the lvt gates to "
                f"{LVTN_GATE_ENCLOSURE} um would put regular-Vt gate(s) under lvtn: {where}"
            )
        _replace_layer(layout, cell, LVTN, new_lvtn)

    # cell boundary
    _replace_layer(layout, cell, BOUNDARY, kdb.Region(bbox))

    # final check and write
    bad = shapes_outside(layout, cell, bbox)
    if bad:
        raise PostprocessError(
            f"{cell_name}: the mended layout grows past the boundary: "
            + describe_outside(bad, bbox, dbu)
        )

    write_atomic_gds(layout, out_path)
    return FinishReport(
        taps_moved=moved.count(),
        poly_contacts=poly_licon.count(),
        npc_polygons=npc.merged().count(),
        lvt_gates=lvt_gates.count(),
    )


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv: Optional[Iterable[str]] = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m irvane.layout.postprocess",
        description="Mend a raw PDKMaster sky130A GDS export: taps to 65/44, npc over "
                    "poly contacts, lvtn gate enclosure 0.18 um, cell boundary on 235/4.",
    )
    parser.add_argument("raw", help="raw GDS written by PDKMaster")
    parser.add_argument("out", help="finished GDS to write")
    parser.add_argument("--cell", required=True, help="name of the top cell")
    parser.add_argument("--boundary", required=True, nargs=4, type=float,
                        metavar=("L", "B", "R", "T"), help="cell boundary in um")
    args = parser.parse_args(None if argv is None else list(argv))
    try:
        rep = finish(args.raw, args.out, args.cell, args.boundary)
    except LayoutError as e:
        print(f"postprocess: error: {e}", file=sys.stderr)
        return 1
    print(f"postprocess: {args.cell}: {rep.taps_moved} tap(s) moved, "
          f"npc over {rep.poly_contacts} poly contact(s) in {rep.npc_polygons} polygon(s), "
          f"lvtn raised on {rep.lvt_gates} gate(s) -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
