# ------------------------------------------------------------------------------
# lef.py: LEF abstract writer for the leaf cells
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
from typing import Dict, Iterable, List, Optional, Sequence, Tuple

import klayout.db as kdb

from irvane.layout.layers import BOUNDARY, DRAWN, LI, MET1, MET2, MET3, MET4, MET5, PIN, VIA3
from irvane.layout.postprocess import (
    LayoutError, describe_outside, fmt_um, layer_indexes, load_cell, region_of, shapes_outside,
)

__all__ = ["LefError", "PinSpec", "ROUTING_LAYERS", "make_lef", "write_lef", "main"]

# routing layers by GDS layer number
ROUTING_LAYERS: Dict[int, str] = {LI[0]: "li1", MET1[0]: "met1", MET2[0]: "met2", MET3[0]: "met3"}

# via3, met4, via4 and met5
ABOVE_MET3_LAYERS = (MET4[0], MET5[0])
ABOVE_MET3_SHAPES = (VIA3,)

# pin attributes
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES       = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG", "TIEOFF", "SCAN", "RESET")

GENERATOR = "irvane/layout/lef.py"

PinSpec = Tuple[str, str, str]  # (name, direction, use)


class LefError(LayoutError):
    """The LEF cannot be written from this GDS."""


# ------------------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------------------

Rect = Tuple[int, int, int, int]  # left, bottom, right, top in dbu


def _check_manhattan(region: kdb.Region, what: str, dbu: float) -> None:
    for poly in region.each():
        for e in poly.each_edge():
            if e.dx() != 0 and e.dy() != 0:
                raise LefError(
                    f"{what}: non-Manhattan edge from ({fmt_um(e.p1.x, dbu)}, "
                    f"{fmt_um(e.p1.y, dbu)}) to ({fmt_um(e.p2.x, dbu)}, {fmt_um(e.p2.y, dbu)})"
                )


def rectangles(region: kdb.Region) -> List[Rect]:
    """Cut a Manhattan region into sorted rectangles."""
    region = region.merged()
    if region.is_empty():
        return []
    ys = sorted({pt.y for poly in region.each() for pt in poly.each_point_hull()}
                | {pt.y for poly in region.each()
                   for h in range(poly.holes()) for pt in poly.each_point_hole(h)})

    # Strips between vertex rows are stacked into one rectangle for as long as
    # their x span stays the same.
    bb = region.bbox()
    open_rects: Dict[Tuple[int, int], int] = {}  # (left, right) -> bottom
    out: List[Rect] = []
    for y0, y1 in zip(ys, ys[1:]):
        band = region & kdb.Region(kdb.Box(bb.left, y0, bb.right, y1))
        spans = sorted((p.bbox().left, p.bbox().right) for p in band.merged().each())
        current = set(spans)
        for span in list(open_rects):
            if span not in current:
                out.append((span[0], open_rects.pop(span), span[1], y0))
        for span in spans:
            open_rects.setdefault(span, y0)
    top = ys[-1]
    for span, bottom in open_rects.items():
        out.append((span[0], bottom, span[1], top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


# ------------------------------------------------------------------------------
# reading and checking
# ------------------------------------------------------------------------------

def _parse_pins(pins: Sequence[PinSpec]) -> Dict[str, Tuple[str, str]]:
    out: Dict[str, Tuple[str, str]] = {}
    for spec in pins:
        try:
            name, direction, use = spec
        except (TypeError, ValueError):
            raise LefError(f"pin {spec!r}: need (name, direction, use)") from None
        direction, use = str(direction).upper(), str(use).upper()
        if not name or any(c.isspace() for c in name) or ";" in name or "#" in name:
            raise LefError(f"pin name {name!r} is not usable in LEF")
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name}: direction {direction!r} not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name}: use {use!r} not one of {', '.join(USES)}")
        if name in out:
            raise LefError(f"pin {name} given twice")
        out[name] = (direction, use)
    return out


def _boundary(layout: kdb.Layout, cell: kdb.Cell, cell_name: str) -> kdb.Box:
    region = region_of(cell, layout, BOUNDARY).merged()
    if region.is_empty():
        raise LefError(f"{cell_name}: no cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if region.count() != 1 or not region[0].is_box():
        raise LefError(f"{cell_name}: the cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]} "
                       "is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"{cell_name}: the cell boundary starts at ({fmt_um(box.left, layout.dbu)}, "
            f"{fmt_um(box.bottom, layout.dbu)}), not at the origin 0 0"
        )
    return box


def _labels(layout: kdb.Layout, cell: kdb.Cell
            ) -> List[Tuple[int, int, str, int, int]]:
    """(layer, datatype, text, x, y) of every label, flattened, sorted."""
    out = []
    for ly, dt, li in layer_indexes(layout):
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                out.append((ly, dt, text.string, text.x, text.y))
            it.next()
    return sorted(out)


# ------------------------------------------------------------------------------
# abstract
# ------------------------------------------------------------------------------

def make_lef(gds_path, cell_name: str, pins: Sequence[PinSpec]) -> str:
    """Return the LEF text of `cell_name` in the finished GDS."""
    pin_specs = _parse_pins(pins)
    layout, cell = load_cell(gds_path, cell_name, LefError)
    dbu = layout.dbu

    def at(x: int, y: int) -> str:
        return f"({fmt_um(x, dbu)}, {fmt_um(y, dbu)})"

    # nothing above met3
    for ly, dt, li in layer_indexes(layout):
        if (ly in ABOVE_MET3_LAYERS or (ly, dt) in ABOVE_MET3_SHAPES) \
                and not cell.begin_shapes_rec(li).at_end():
            raise LefError(f"{cell_name}: shapes on {ly}/{dt}, above met3 "
                           "(met4 and met5 are left free for the block)")

    # boundary
    box = _boundary(layout, cell, cell_name)
    bad = shapes_outside(layout, cell, box)
    if bad:
        raise LefError(f"{cell_name}: " + describe_outside(bad, box, dbu))

    # labels
    labels = _labels(layout, cell)
    for ly, dt, text, x, y in labels:
        if text not in pin_specs:
            raise LefError(f"{cell_name}: label {text!r} on {ly}/{dt} at {at(x, y)} "
                           f"is not a given pin ({', '.join(sorted(pin_specs))})")
        if dt != PIN or ly not in ROUTING_LAYERS:
            raise LefError(
                f"{cell_name}: label {text!r} on {ly}/{dt} at {at(x, y)} is not on a pin "
                f"layer ({', '.join(f'{n}/{PIN}' for n in ROUTING_LAYERS)})"
            )
    labelled = {text for _, _, text, _, _ in labels}
    for name in sorted(pin_specs):
        if name not in labelled:
            raise LefError(f"{cell_name}: pin {name} has no label")

    # ports and obstructions per layer
    ports: Dict[str, Dict[int, kdb.Region]] = {n: {} for n in pin_specs}
    obs: Dict[int, List[Rect]] = {}
    for ly, lef_name in ROUTING_LAYERS.items():
        metal = region_of(cell, layout, (ly, DRAWN)).merged()
        pin_shapes = region_of(cell, layout, (ly, PIN)).merged()
        _check_manhattan(metal, f"{cell_name}: {lef_name} ({ly}/{DRAWN})", dbu)
        _check_manhattan(pin_shapes, f"{cell_name}: {lef_name} pin ({ly}/{PIN})", dbu)

        # labels to pin shapes
        layer_labels = [(text, x, y) for l_, d_, text, x, y in labels
                        if l_ == ly and d_ == PIN]
        polys = list(pin_shapes.each())
        owners: List[set] = [set() for _ in polys]
        for text, x, y in layer_labels:
            hits = [i for i, p in enumerate(polys) if p.inside(kdb.Point(x, y))]
            if not hits:
                raise LefError(f"{cell_name}: label {text!r} at {at(x, y)} on "
                               f"{lef_name} ({ly}/{PIN}) has no pin shape under it")
            for i in hits:
                owners[i].add(text)

        # one pin per shape, on drawn metal
        for poly, names in zip(polys, owners):
            pb = poly.bbox()
            where = f"{at(pb.left, pb.bottom)}-{at(pb.right, pb.top)}"
            if not names:
                raise LefError(f"{cell_name}: pin shape {where} on {lef_name} "
                               f"({ly}/{PIN}) carries no label")
            if len(names) > 1:
                raise LefError(f"{cell_name}: pin shape {where} on {lef_name} carries "
                               f"labels of several pins: {', '.join(sorted(names))}")
            name = next(iter(names))
            shape = kdb.Region(poly)
            if (shape & metal).is_empty():
                raise LefError(
                    f"{cell_name}: pin {name} on {lef_name} ({ly}/{PIN}) at {where} has no "
                    f"drawn {lef_name} ({ly}/{DRAWN}) under it: a pin on the wrong metal?"
                )
            if not (shape - metal).is_empty():
                raise LefError(
                    f"{cell_name}: pin {name} on {lef_name} ({ly}/{PIN}) at {where} is not "
                    f"all on drawn {lef_name} ({ly}/{DRAWN})"
                )
            ports[name].setdefault(ly, kdb.Region())
            ports[name][ly] += shape

        # drawn metal outside the pins
        obs[ly] = rectangles(metal - pin_shapes)

    # LEF text
    # Pins, layers and rectangles are sorted, so that a rebuild gives identical bytes.
    def rect(r: Rect) -> str:
        return (f"RECT {fmt_um(r[0], dbu)} {fmt_um(r[1], dbu)} "
                f"{fmt_um(r[2], dbu)} {fmt_um(r[3], dbu)} ;")

    bar = "# " + "-" * 78
    lines = [
        bar,
        f"# {cell_name}: LEF abstract, generated by {GENERATOR} from the finished GDS,",
        "# not to be edited: rebuild it instead",
        bar,
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {fmt_um(box.width(), dbu)} BY {fmt_um(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for name in sorted(pin_specs):
        direction, use = pin_specs[name]
        lines += [
            f"  PIN {name}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for ly in sorted(ports[name]):
            lines.append(f"      LAYER {ROUTING_LAYERS[ly]} ;")
            lines += [f"        {rect(r)}" for r in rectangles(ports[name][ly])]
        lines += ["    END", f"  END {name}"]
    if any(obs.values()):
        lines.append("  OBS")
        for ly in sorted(obs):
            if obs[ly]:
                lines.append(f"    LAYER {ROUTING_LAYERS[ly]} ;")
                lines += [f"      {rect(r)}" for r in obs[ly]]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name: str, pins: Sequence[PinSpec], lef_path) -> str:
    """Write the LEF of `cell_name` to `lef_path` and return its text."""
    text = make_lef(gds_path, cell_name, pins)
    lef_path = os.fspath(lef_path)
    tmp = f"{lef_path}.tmp-{os.getpid()}"
    try:
        # Opened plainly rather than with mkstemp, to keep the usual file permissions.
        with open(tmp, "w", encoding="ascii", newline="\n") as f:
            f.write(text)
        os.replace(tmp, lef_path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return text


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def _pin_arg(value: str) -> PinSpec:
    parts = value.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"{value!r}: expected NAME:DIRECTION:USE")
    return (parts[0], parts[1].upper(), parts[2].upper())


def main(argv: Optional[Iterable[str]] = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m irvane.layout.lef",
        description="Write the LEF 5.8 abstract of a finished leaf cell GDS.",
    )
    parser.add_argument("gds", help="finished GDS (after irvane.layout.postprocess)")
    parser.add_argument("--cell", required=True, help="name of the cell")
    parser.add_argument("--pin", dest="pins", action="extend", nargs="+", type=_pin_arg,
                        required=True, metavar="NAME:DIRECTION:USE",
                        help="a pin, e.g. Q:OUTPUT:SIGNAL VDD:INOUT:POWER (repeatable)")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    args = parser.parse_args(None if argv is None else list(argv))
    try:
        write_lef(args.gds, args.cell, args.pins, args.output)
    except LayoutError as e:
        print(f"lef: error: {e}", file=sys.stderr)
        return 1
    print(f"lef: {args.cell}: {len(args.pins)} pin(s) -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
