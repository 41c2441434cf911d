# ------------------------------------------------------------------------------
# verilog.py: specify blocks for the leaf-cell models
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
import textwrap
from pathlib import Path
from typing import Dict, Iterable, List, Optional, Sequence, Tuple

from irvane.char import liberty

__all__ = ["GeneratorError", "generate", "main"]

GENERATOR = "irvane/char/verilog.py"
TIME_UNIT = "1ns"
RULE      = "// " + "-" * 78

# timing types and the tables each one needs
DELAYS      = ("combinational", "rising_edge", "falling_edge")
THREE_STATE = ("three_state_enable", "three_state_disable")
CHECKS      = {
    "setup_rising":  ("$setup", "posedge"),
    "setup_falling": ("$setup", "negedge"),
    "hold_rising":   ("$hold",  "posedge"),
    "hold_falling":  ("$hold",  "negedge"),
}
DELAY_TABLES      = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# a pulse width table is named by the edge that opens the pulse
WIDTH       = "min_pulse_width"
WIDTH_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}

BANNER    = re.compile(r"\A// -+\n// [\w.]+: (?P<description>[^\n]*)\n// -+\n")
TIMESCALE = re.compile(r"^`timescale\s+1\s*ns\s*/", re.MULTILINE)
PORT      = re.compile(r"^\s*(?:input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)", re.MULTILINE)

# (timing type, related pin, pin) and its (timing sense, middle entry by table)
Key     = Tuple[str, str, str]
Figures = Dict[Key, Tuple[Optional[str], Dict[str, float]]]


class GeneratorError(Exception):
    """The specify block cannot be written from these Liberty files."""


# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

def _figures(library: liberty.Group, source: str, cell_name: str) -> Figures:
    """Middle entry of every table each arc needs, by arc."""
    try:
        cell = liberty.find_cell(library, cell_name)
        cell_pins = liberty.pins(cell)
        arcs = [arc for name in sorted(cell_pins)
                for arc in liberty.timing_arcs(name, cell_pins[name])]
    except liberty.LibertyError as error:
        raise GeneratorError(f"{source}: {error}") from error

    figures: Figures = {}
    for arc in arcs:
        where = f"{source}:{arc.line}: {cell_name} {arc.related_pin} -> {arc.pin} {arc.timing_type}"
        if arc.timing_type in DELAYS or arc.timing_type in THREE_STATE:
            needed = DELAY_TABLES
        elif arc.timing_type in CHECKS:
            needed = CONSTRAINT_TABLES
        elif arc.timing_type == WIDTH:
            needed = tuple(name for name in CONSTRAINT_TABLES if name in arc.tables)
            if not needed:
                raise GeneratorError(f"{where}: no rise_constraint or fall_constraint")
        else:
            raise GeneratorError(f"{where}: timing type is not known to {GENERATOR}")

        key = (arc.timing_type, arc.related_pin, arc.pin)
        if key in figures:
            raise GeneratorError(f"{where}: arc is given twice")
        missing = [name for name in needed if name not in arc.tables]
        if missing:
            raise GeneratorError(f"{where}: missing {' and '.join(missing)}")
        figures[key] = (arc.timing_sense, {name: arc.tables[name].middle() for name in needed})
    return figures


def _ns(value: float) -> str:
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _triplet(typical: float, maximum: float) -> str:
    return f"{_ns(typical)}:{_ns(typical)}:{_ns(maximum)}"


# ------------------------------------------------------------------------------
# specify block
# ------------------------------------------------------------------------------

def _specify(cell_name: str, typical: Figures, maximum: Figures,
             ports: Sequence[str]) -> List[str]:
    only_typical = sorted(set(typical) - set(maximum))
    only_maximum = sorted(set(maximum) - set(typical))
    if only_typical or only_maximum:
        listed = [f"{related} -> {pin} {kind} only in --{file}"
                  for file, keys in (("typ", only_typical), ("max", only_maximum))
                  for kind, related, pin in keys]
        raise GeneratorError(f"{cell_name}: the Liberty files disagree: {', '.join(listed)}")
    for key in sorted(typical):
        kind, related, pin = key
        if typical[key][0] != maximum[key][0]:
            raise GeneratorError(f"{cell_name}: {related} -> {pin} {kind} has timing_sense "
                                 f"{typical[key][0]} in --typ and {maximum[key][0]} in --max")
        if sorted(typical[key][1]) != sorted(maximum[key][1]):
            raise GeneratorError(f"{cell_name}: {related} -> {pin} {kind} has "
                                 f"{' and '.join(sorted(typical[key][1]))} in --typ and "
                                 f"{' and '.join(sorted(maximum[key][1]))} in --max")

    for kind, related, pin in sorted(typical):
        for name in (related, pin):
            if name not in ports:
                raise GeneratorError(f"{cell_name}: pin {name} is not a port of the model")

    def triplet(key: Key, table: str) -> str:
        return _triplet(typical[key][1][table], maximum[key][1][table])

    def constraint(figures: Figures, key: Key) -> float:
        return max(figures[key][1][name] for name in CONSTRAINT_TABLES)

    paths: Dict[Tuple[str, str], str] = {}
    checks: List[Tuple[Tuple[str, str, bool], str]] = []
    widths: List[str] = []
    for key in sorted(typical):
        kind, related, pin = key
        if kind == WIDTH:
            for table, edge in WIDTH_EDGES.items():
                if table in typical[key][1]:
                    widths.append(f"$width({edge} {related}, {triplet(key, table)});")
            continue
        if kind in DELAYS:
            delays = [triplet(key, "cell_rise"), triplet(key, "cell_fall")]
        elif kind == "three_state_enable":
            disable = ("three_state_disable", related, pin)
            if disable not in typical:
                raise GeneratorError(f"{cell_name}: {related} -> {pin} has a three-state "
                                     "enable arc and no disable arc")

            # Liberty gives a disable arc's rise as 0 to Z and its fall as 1 to Z
            to_one, to_zero = triplet(key, "cell_rise"), triplet(key, "cell_fall")
            delays = [to_one, to_zero, triplet(disable, "cell_rise"), to_one,
                      triplet(disable, "cell_fall"), to_zero]
        elif kind == "three_state_disable":
            if ("three_state_enable", related, pin) not in typical:
                raise GeneratorError(f"{cell_name}: {related} -> {pin} has a three-state "
                                     "disable arc and no enable arc")
            continue
        else:
            task, edge = CHECKS[kind]
            limit = _triplet(constraint(typical, key), constraint(maximum, key))
            if task == "$setup":
                line = f"{task}({pin}, {edge} {related}, {limit});"
            else:
                line = f"{task}({edge} {related}, {pin}, {limit});"
            checks.append(((pin, related, task == "$hold"), line))
            continue

        if (related, pin) in paths:
            raise GeneratorError(f"{cell_name}: {related} -> {pin} has more than one delay arc")
        paths[(related, pin)] = f"({', '.join(delays)});"

    # delay paths, by output then input
    names = {path: f"({path[0]} => {path[1]})" for path in paths}
    width = max((len(name) for name in names.values()), default=0)
    lines = ["    specify"]
    if paths:
        lines.append("        // path delays")
        for path in sorted(paths, key=lambda path: (path[1], path[0])):
            lines.append(f"        {names[path]:<{width}} = {paths[path]}")
    if checks:
        if paths:
            lines.append("")
        lines.append("        // larger of rise and fall constraint")
        lines += [f"        {line}" for _, line in sorted(checks)]
    if widths:
        if paths or checks:
            lines.append("")
        lines.append("        // least pulse widths")
        lines += [f"        {line}" for line in widths]
    lines.append("    endspecify")
    return lines


# ------------------------------------------------------------------------------
# model files
# ------------------------------------------------------------------------------

def _header(cell_name: str, description: str, typical: str, maximum: str) -> List[str]:
    text = (f"{cell_name}.v: {description}, generated by {GENERATOR} from {typical} (min, typ) "
            f"and {maximum} (max), not to be edited: rebuild it instead. Every delay and limit "
            f"is in ns and is the middle entry of its Liberty table (index len // 2 on each axis).")
    return [RULE] + textwrap.wrap(text, 78, initial_indent="// ", subsequent_indent="// ",
                                  break_long_words=False, break_on_hyphens=False) + [RULE]


def _model(source: str, cell_name: str, specify: List[str], typical: str,
           maximum: str) -> str:
    if re.search(r"\bspecify\b", source):
        raise GeneratorError(f"{cell_name}: the model source already has a specify block")
    if not re.search(rf"^\s*module\s+{cell_name}\b", source, re.MULTILINE):
        raise GeneratorError(f"{cell_name}: the model source has no module {cell_name}")

    # the figures are written in ns, so the model must count in ns as well
    if not TIMESCALE.search(source):
        raise GeneratorError(f"{cell_name}: the model source must set `timescale 1ns")

    banner = BANNER.match(source)
    description = banner.group("description") if banner else "cell model"
    body = source[banner.end():] if banner else source

    lines = body.rstrip("\n").split("\n")
    ends = [n for n, line in enumerate(lines) if line.strip() == "endmodule"]
    if len(ends) != 1:
        raise GeneratorError(f"{cell_name}: the model source must hold exactly one endmodule")
    end = ends[0]
    before = lines[:end]
    while before and not before[-1].strip():
        before.pop()

    header = _header(cell_name, description, typical, maximum)
    return "\n".join(header + before + [""] + specify + [""] + lines[end:]) + "\n"


def generate(typ_path, max_path, models, cells: Iterable[str]) -> Dict[str, str]:
    """Text of every generated model, by cell. Nothing is written here."""
    libraries = []
    for option, path in (("--typ", typ_path), ("--max", max_path)):
        path = Path(path)
        try:
            library = liberty.read(path)
        except (OSError, liberty.LibertyError) as error:
            raise GeneratorError(f"{option} {path.name}: {error}") from error
        unit = liberty.time_unit(library)
        if unit != TIME_UNIT:
            raise GeneratorError(f"{path.name}: time_unit is {unit or 'not given'}, "
                                 f"only {TIME_UNIT} is read")
        libraries.append((library, path.name))
    (typical, typical_name), (maximum, maximum_name) = libraries

    texts = {}
    for cell_name in cells:
        model_path = Path(models) / f"{cell_name}.v"
        try:
            source = model_path.read_text()
        except OSError as error:
            raise GeneratorError(f"{cell_name}: {error}") from error
        specify = _specify(cell_name, _figures(typical, typical_name, cell_name),
                           _figures(maximum, maximum_name, cell_name), PORT.findall(source))
        texts[cell_name] = _model(source, cell_name, specify, typical_name, maximum_name)
    return texts


def main(argv: Optional[Iterable[str]] = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m irvane.char.verilog",
        description="Write the leaf-cell Verilog models with specify blocks from Liberty.",
    )
    parser.add_argument("--typ", required=True, help="Liberty file of the min and typ figures")
    parser.add_argument("--max", required=True, help="Liberty file of the max figures")
    parser.add_argument("--models", required=True, help="folder of the hand-written models")
    parser.add_argument("--out", required=True, help="folder of the generated models")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(None if argv is None else list(argv))

    # Every cell is generated before any file is written, to avoid leaving a partial set
    # behind when one of them is refused.
    try:
        texts = generate(args.typ, args.max, args.models, args.cells)
    except GeneratorError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell_name in sorted(texts):
        (out / f"{cell_name}.v").write_text(texts[cell_name])
        print(f"verilog: {cell_name} -> {out / cell_name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
