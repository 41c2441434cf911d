# ------------------------------------------------------------------------------
# test_char_periphery.py: periphery runs, latch views and pulse-width search
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from irvane.char import libwrite, liberty, measure, periphery, run, verilog
from irvane.char.bench import Corner, Trace, Wave, ramp_length
from irvane.char.cells import Arc, CellData, Pin, Power, Table
from irvane.char.measure import MeasureError

MODELS = Path(ROOT) / "irvane" / "char" / "models"

VDD    = 0.4
NS     = 1e-9
UNIT   = 1e-6
TT     = Corner("tt", "tt", VDD, 25, 1.0)
SS     = Corner("ss", "ss", VDD, 25, 4.0)
SLEWS  = (20.0, 250.0, 3000.0)
LOADS  = (2.0, 10.0, 40.0)

# least low pulse of the stand-in latch, and the shortest ramp of the search
LIMIT = 800 * NS
SLEW  = 20 * NS


def near(value, rel=1e-12, margin=0.0):
    return pytest.approx(value, rel=rel, abs=margin)


# ------------------------------------------------------------------------------
# stand-in latch
# ------------------------------------------------------------------------------

class FakeLatch:
    """A bench whose latch takes its data once CLK has stood below half the supply for
    `limit`, and is open from power-up while CLK starts low."""

    def __init__(self, cell, limit):
        self.cell = cell
        self.limit = limit
        self.data = "a" if cell == "rf_abuf" else "en"
        self.inputs = [self.data, "clk"]

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time = np.linspace(0.0, stop, 40001)
        levels = {name: np.interp(time, *zip(*waves[name].points)) for name in self.inputs}
        data = (levels[self.data] > VDD / 2).astype(float)
        shut = levels["clk"] > VDD / 2

        stored = np.empty(time.size)
        value = data[0]
        bounds = np.concatenate(([0], np.flatnonzero(np.diff(shut.astype(int))) + 1,
                                 [time.size]))
        for first, last in zip(bounds[:-1], bounds[1:]):
            held = np.full(last - first, value)
            if not shut[first]:
                since = time[first] if first else -np.inf
                taking = time[first:last] - since >= self.limit
                held[taking] = data[first:last][taking]
            stored[first:last] = held
            value = held[-1]

        vectors = {"time": time, f"v({self.data})": levels[self.data], "v(clk)": levels["clk"]}
        if self.cell == "rf_abuf":
            vectors |= {"v(at)": stored * VDD, "v(af)": (1 - stored) * VDD}
        else:
            vectors["v(ck)"] = stored * shut * VDD
        return Trace(vectors, VDD)


def latch(cell, limit):
    outputs, shown = {"rf_abuf": (("AT", "AF"), lambda stored, clock: (stored, 1 - stored)),
                      "rf_cgate": (("CK",), lambda stored, clock: (stored * clock,))}[cell]
    data = "A" if cell == "rf_abuf" else "EN"
    return periphery._Latch(FakeLatch(cell, limit), TT, data, outputs, shown, 2e-15, 4 * UNIT)


# ------------------------------------------------------------------------------
# pulse-width search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["rf_abuf", "rf_cgate"])
@pytest.mark.parametrize("value", [0, 1])
def test_pulse_just_past_limit(cell, value):
    runs = latch(cell, LIMIT)
    assert runs.pulse(value, 1.002 * LIMIT, SLEW)
    assert not runs.pulse(value, 0.998 * LIMIT, SLEW)


@pytest.mark.parametrize("cell", ["rf_abuf", "rf_cgate"])
def test_pulse_search_margin(cell):
    # the figure stands 5 % and one resolution past the limit, so sign-off finds the cell
    # working at it and failing 30 % short of it
    resolution = periphery.RESOLUTION_UNITS * UNIT
    width = latch(cell, LIMIT).least_pulse(SLEW)
    assert 1.05 * LIMIT + resolution <= width <= 1.05 * LIMIT + 3 * resolution
    runs = latch(cell, LIMIT)
    assert runs.pulse(0, width, SLEW) and runs.pulse(1, width, SLEW)
    assert not runs.pulse(0, 0.7 * width, SLEW) and not runs.pulse(1, 0.7 * width, SLEW)


@pytest.mark.parametrize("cell", ["rf_abuf", "rf_cgate"])
def test_pulse_search_never_passes(cell):
    with pytest.raises(MeasureError, match="does not work"):
        latch(cell, np.inf).least_pulse(SLEW)


def test_pulse_wave_full():
    # a pulse longer than its ramps crosses half the supply at its two centres
    wave = periphery._pulse(Wave(VDD), 1 * UNIT, 400 * NS, 30 * NS)
    time, level = (np.array(axis) for axis in zip(*wave.points))
    assert level.min() == 0.0
    assert measure.crossing(time, level, VDD / 2, "fall") == near(1 * UNIT, 1e-9)
    assert measure.crossing(time, level, VDD / 2, "rise") == near(1.4 * UNIT, 1e-9)


def test_pulse_wave_short():
    # a pulse shorter than its ramps adds up and clips, as sign-off draws it
    length = ramp_length(30 * NS)
    wave = periphery._pulse(Wave(VDD), 1 * UNIT, 20 * NS, 30 * NS)
    time, level = (np.array(axis) for axis in zip(*wave.points))
    assert level.min() == near(VDD * (1 - 20 * NS / length), 1e-9)
    assert time[-1] == near(1 * UNIT + 20 * NS + length / 2, 1e-9)


def test_pulse_wave_overlap_refused():
    wave = Wave(0.0).to(VDD, 1 * UNIT, 100 * NS)
    with pytest.raises(ValueError):
        periphery._pulse(wave, 1.05 * UNIT, 200 * NS, 100 * NS)


# ------------------------------------------------------------------------------
# hold against a reference run
# ------------------------------------------------------------------------------

HOLD_TIME = np.linspace(0.0, 10 * UNIT, 10001)
CLOCK     = np.interp(HOLD_TIME, [0.95 * UNIT, 1.05 * UNIT], [0.0, VDD])
BEGIN     = 0.9 * UNIT
WINDOW    = (5 * UNIT, 10 * UNIT)


def gate_run(*edges):
    """CK from low through (time, level) steps, each a 20 ns ramp; CLK rises at 1 us."""
    times, levels = [0.0], [0.0]
    for time, level in edges:
        times += [time - 10 * NS, time + 10 * NS]
        levels += [levels[-1], level]
    ck = np.interp(HOLD_TIME, times, levels)
    return Trace({"time": HOLD_TIME, "v(en)": np.zeros(HOLD_TIME.size), "v(clk)": CLOCK,
                  "v(ck)": ck}, VDD)


# the reference CK rises 0.5 us after CLK
@pytest.mark.parametrize("edges, kept", [
    ([(1.5 * UNIT, VDD)], True),
    ([(1.4 * UNIT, VDD)], True),                # leads the reference
    ([(1.504 * UNIT, VDD)], True),              # lags by 0.8 % of its delay
    ([(1.506 * UNIT, VDD)], False),             # lags by 1.2 %
    ([(1.5 * UNIT, VDD), (2 * UNIT, 0.0), (2.5 * UNIT, VDD)], False),
    ([(1.5 * UNIT, VDD), (6 * UNIT, 0.0)], False),
], ids=["same", "lead", "lag_within", "lag_past", "glitch", "lost"])
def test_follows_switching_output(edges, kept):
    runs = latch("rf_cgate", LIMIT)
    reference = gate_run((1.5 * UNIT, VDD))
    assert runs.follows(gate_run(*edges), reference, BEGIN, WINDOW) is kept


@pytest.mark.parametrize("size, kept", [(0.09 * VDD, True), (0.11 * VDD, False)])
def test_follows_standing_output(size, kept):
    runs = latch("rf_cgate", LIMIT)
    trial = gate_run((3 * UNIT, size), (3.2 * UNIT, 0.0))
    assert runs.follows(trial, gate_run(), BEGIN, WINDOW) is kept


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time(order):
    # sign-off's four delays and five transitions, at the first entry of the worst edge
    tables = [{"cell_rise": np.array([[2.0]]), "rise_transition": np.array([[1.0]]),
               "cell_fall": np.array([[3.0]]), "fall_transition": np.array([[0.5]])},
              {"cell_rise": np.array([[1.0, 9.0]]), "rise_transition": np.array([[1.0, 9.0]]),
               "cell_fall": np.array([[1.0]]), "fall_transition": np.array([[1.0]])}]
    assert periphery._settle_time(tables[::order]) == 4 * 3.0 + 5 * 0.5


# ------------------------------------------------------------------------------
# missing or garbled input
# ------------------------------------------------------------------------------

def edge_trace(move_at):
    time = np.linspace(0.0, 20 * UNIT, 2001)
    source = np.interp(time, [1 * UNIT, 1.1 * UNIT], [0.0, VDD])
    target = np.interp(time, [move_at, move_at + 0.1 * UNIT], [0.0, VDD])
    return Trace({"time": time, "v(a)": source, "v(at)": target}, VDD)


def test_timeline_windows():
    # each window shuts a unit before the next ramp starts, so the steady currents read at
    # its end belong to no edge
    line = periphery._Timeline({"A": 0.0, "CLK": 0.0}, UNIT)
    first = line.move({"A": VDD}, SLEW)
    second = line.move({"CLK": VDD}, SLEW)
    clock = line.waves["clk"].points
    assert first == near((UNIT, UNIT + ramp_length(SLEW) + (periphery.SETTLE_UNITS - 1) * UNIT))
    assert clock[1][0] == near(second[0]) == near(first[1] + UNIT)
    assert second[1] == near(line.now - UNIT)


def test_switch_in_window():
    value, slope = periphery._switch(edge_trace(3 * UNIT), "A", "AT", "rise", "rise",
                                     (0.9 * UNIT, 10 * UNIT))
    assert value == near(2 * UNIT, 1e-6)
    assert slope == near(0.06 * UNIT, 1e-6)


def test_switch_outside_window():
    # the output moves only in the next event, which must not be taken for this one
    with pytest.raises(MeasureError, match="before its event window closed"):
        periphery._switch(edge_trace(12 * UNIT), "A", "AT", "rise", "rise",
                          (0.9 * UNIT, 10 * UNIT))


def test_switch_exactly_at_window_close():
    # an edge that crosses 50 % exactly as its window shuts still belongs to it
    trace = edge_trace(3 * UNIT)
    value, _ = periphery._switch(trace, "A", "AT", "rise", "rise", (0.9 * UNIT, 10 * UNIT))
    start = measure.crossing(trace.time, trace.v("a"), VDD / 2, "rise", 0.9 * UNIT)
    periphery._switch(trace, "A", "AT", "rise", "rise", (0.9 * UNIT, start + value))


def test_direction_of_each_edge():
    trace = edge_trace(3 * UNIT)
    assert periphery._direction(trace, "AT", (0.9 * UNIT, 10 * UNIT)) == "rise"
    falling = Trace({"time": trace.time, "v(at)": VDD - trace.v("at")}, VDD)
    assert periphery._direction(falling, "AT", (0.9 * UNIT, 10 * UNIT)) == "fall"
    with pytest.raises(MeasureError, match="does not switch"):
        periphery._direction(trace, "AT", (5 * UNIT, 10 * UNIT))


def test_switch_never():
    with pytest.raises(MeasureError):
        periphery._switch(edge_trace(25 * UNIT), "A", "AT", "rise", "rise",
                          (0.9 * UNIT, 10 * UNIT))


def test_quiet_window():
    periphery._quiet(edge_trace(3 * UNIT), ("AT",), [(0.9 * UNIT, 10 * UNIT)])
    with pytest.raises(MeasureError, match="as its event window closes"):
        periphery._quiet(edge_trace(9.95 * UNIT), ("AT",), [(0.9 * UNIT, 10 * UNIT)])


@pytest.mark.parametrize("cell", ["rf_wldrv", "rf_abuf", "rf_cgate"])
def test_run_refuses_missing_netlist(tmp_path, monkeypatch, capsys, cell):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match=f"no extracted netlist of {cell}"):
        run.main(["--netlists", str(tmp_path), "--runs", str(tmp_path / "runs"),
                  "--out", str(tmp_path / "lib"), cell])


@pytest.mark.parametrize("cell", ["rf_wldrv", "rf_abuf", "rf_cgate"])
def test_run_ports_match_schematic(cell):
    ports, inputs, outputs, _ = run.CELLS[cell]
    text = (Path(ROOT) / "cells" / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} {ports}\s*$", text, re.MULTILINE)
    assert ports.split() == list(inputs) + list(outputs) + ["VDD", "VSS"]


# ------------------------------------------------------------------------------
# Liberty of the latches on the inverse of their clock
# ------------------------------------------------------------------------------

def table(template, offset):
    """A 3 x 3 table whose every entry is different: offset + 10 * row + column."""
    values = offset + 10 * np.arange(3)[:, None] + np.arange(3)[None, :]
    return Table(template, SLEWS, LOADS if template in ("delay", "power") else SLEWS, values)


def latch_cells(scale):
    """rf_abuf and rf_cgate with made-up figures, the ss ones `scale` times the tt ones."""
    def delays(offset):
        return {k: table("delay", scale * (offset + 100 * n))
                for n, k in enumerate(("cell_rise", "cell_fall", "rise_transition",
                                       "fall_transition"))}

    def checks(data, offset):
        return [Arc(data, "CLK", kind, "",
                    {"rise_constraint": table("constraint", scale * (offset + 1000 * n)),
                     "fall_constraint": table("constraint", scale * (offset + 1000 * n + 500))})
                for n, kind in enumerate(("setup_rising", "hold_rising"))]

    width = Arc("CLK", "CLK", "min_pulse_width", "",
                {"fall_constraint": Table("width", SLEWS, (), scale * np.array([790.0, 740.0,
                                                                                2390.0]))})
    power = {"rise_power": table("power", 1.0), "fall_power": table("power", 2.0)}
    inputs = [Pin("A", "input", 0.9, 0.9, 0.8), Pin("CLK", "input", 1.7, 1.7, 1.6)]
    abuf = CellData("rf_abuf", 90.3, inputs + [Pin("AT", "output", function="IQ"),
                                               Pin("AF", "output", function="IQN")],
                    [Arc("AT", "A", "combinational", "positive_unate", delays(1000)),
                     Arc("AT", "CLK", "falling_edge", "non_unate", delays(2000)),
                     Arc("AF", "A", "combinational", "negative_unate", delays(3000)),
                     Arc("AF", "CLK", "falling_edge", "non_unate", delays(4000))]
                    + checks("A", 5000) + [width],
                    [Power("AT", "A", power), Power("AT", "CLK", power)],
                    [("!A&!CLK", 7.0), ("!A&CLK", 10.0), ("A&!CLK", 7.5), ("A&CLK", 9.5)],
                    latch=("IQ", "IQN", "!CLK", "A"))
    inputs = [Pin("EN", "input", 0.9, 0.9, 0.8), Pin("CLK", "input", 7.7, 7.7, 7.6)]
    cgate = CellData("rf_cgate", 90.3, inputs + [Pin("CK", "output", function="CLK&IQ")],
                     [Arc("CK", "CLK", "combinational", "positive_unate", delays(6000))]
                     + checks("EN", 7000) + [width],
                     [Power("CK", "CLK", power)],
                     [("!EN&!CLK", 30.0), ("!EN&CLK", 24.0), ("EN&!CLK", 31.0),
                      ("EN&CLK", 23.0)],
                     latch=("IQ", "IQN", "!CLK", "EN"))
    return [abuf, cgate]


@pytest.fixture
def libraries(tmp_path):
    paths = []
    for corner, scale in ((TT, 1.0), (SS, 4.0)):
        path = tmp_path / f"rf8x8_{corner.name}.lib"
        libwrite.write(path, corner, latch_cells(scale), [f"{path.name}: test library"])
        paths.append(path)
    return paths


def test_liberty_latch_on_inverted_clock(libraries):
    text = libraries[0].read_text()
    assert 'latch ("IQ", "IQN") { enable : "!CLK"; data_in : "A"; }' in text
    assert 'latch ("IQ", "IQN") { enable : "!CLK"; data_in : "EN"; }' in text

    library = liberty.read(libraries[0])
    template = [group for group in library.children("lu_table_template")
                if group.names == ("width",)]
    assert len(template) == 1
    assert template[0].attributes == {"variable_1": "related_pin_transition"}

    cell = liberty.find_cell(library, "rf_abuf")
    pins = liberty.pins(cell)
    kinds = {(arc.pin, arc.related_pin, arc.timing_type): arc for name in pins
             for arc in liberty.timing_arcs(name, pins[name])}
    assert set(kinds) == {("AT", "A", "combinational"), ("AT", "CLK", "falling_edge"),
                          ("AF", "A", "combinational"), ("AF", "CLK", "falling_edge"),
                          ("A", "CLK", "setup_rising"), ("A", "CLK", "hold_rising"),
                          ("CLK", "CLK", "min_pulse_width")}
    width = kinds[("CLK", "CLK", "min_pulse_width")]
    assert set(width.tables) == {"fall_constraint"}
    assert width.tables["fall_constraint"].index_1 == SLEWS
    assert width.tables["fall_constraint"].values == ((790.0, 740.0, 2390.0),)


def test_liberty_width_template_only_when_used(tmp_path):
    # a library of cells without pulse widths keeps the templates it always had
    path = tmp_path / "plain.lib"
    cell = latch_cells(1.0)[0]
    plain = cell._replace(arcs=[arc for arc in cell.arcs if arc.kind != "min_pulse_width"])
    libwrite.write(path, TT, [plain], ["plain.lib: test library"])
    text = path.read_text()
    assert "(width)" not in text
    assert re.findall(r"(?:lu_table_template|power_lut_template) \((\w+)\)", text) == \
        ["delay", "slew", "constraint", "power"]


def test_liberty_read_by_opensta(libraries, tmp_path):
    if not shutil.which("sta"):
        pytest.skip("OpenSTA is not installed")
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path in libraries)
                      + 'puts "CELLS [llength [get_lib_cells */*]]"\n')
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "CELLS 4" in output
    assert not re.search(r"(?im)^\[?(warning|error)", output), output


# ------------------------------------------------------------------------------
# Verilog of the latches on the inverse of their clock
# ------------------------------------------------------------------------------

def specify(out, cell):
    text = (out / f"{cell}.v").read_text()
    block = text[text.index("    specify\n"):text.index("    endspecify\n")]
    return [line.strip() for line in block.splitlines()[1:] if line.strip()]


def generate(libraries, out, cells=("rf_abuf", "rf_cgate")):
    return verilog.main(["--typ", str(libraries[0]), "--max", str(libraries[1]),
                         "--models", str(MODELS), "--out", str(out), *cells])


def test_specify_latch_on_inverted_clock(libraries, tmp_path):
    assert generate(libraries, tmp_path / "out") == 0
    lines = specify(tmp_path / "out", "rf_abuf")

    # middle entries: delays at row 1 and column 1, the larger constraint, the middle width
    assert "(CLK => AT) = (2011:2011:8011, 2111:2111:8411);" in lines
    assert "(A => AF)   = (3011:3011:12011, 3111:3111:12411);" in lines
    assert "$setup(A, posedge CLK, 5511:5511:22011);" in lines
    assert "$hold(posedge CLK, A, 6511:6511:26011);" in lines
    assert "$width(negedge CLK, 740:740:2960);" in lines
    assert "$width(negedge CLK, 740:740:2960);" in specify(tmp_path / "out", "rf_cgate")


def test_specify_width_tables_disagree(libraries, tmp_path, capsys):
    text = libraries[1].read_text()
    first = text.index("        fall_constraint (width) {")
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:first] + text[first:].replace("fall_constraint (width)",
                                                          "rise_constraint (width)", 1))
    assert generate([libraries[0], broken], tmp_path / "out") == 1
    assert "min_pulse_width has fall_constraint in --typ and rise_constraint in --max" \
        in capsys.readouterr().err


def test_specify_width_without_table(libraries, tmp_path, capsys):
    text = libraries[0].read_text()
    start = text.index("        fall_constraint (width) {")
    end = text.index("        }\n", start) + len("        }\n")
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + text[end:])
    assert generate([broken, libraries[1]], tmp_path / "out") == 1
    assert "min_pulse_width: no rise_constraint or fall_constraint" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


BENCH = """\
`timescale 1ns / 1ps
module bench;
    reg a = 1, clk = 1, en = 1;
    wire at, af, ck;
    rf_abuf abuf (.A(a), .CLK(clk), .AT(at), .AF(af));
    rf_cgate cgate (.EN(en), .CLK(clk), .CK(ck));
    initial begin
        #1 $display("%b%b%b", at, af, ck);
        {steps}
        $finish;
    end
endmodule
"""

# CLK, A and EN at each step, then AT, AF and CK once they settle
STEPS = [
    ((0, 1, 1), "100"),     # open: AT follows A, CK low with CLK
    ((1, 1, 1), "101"),     # shut on 1, CK follows CLK
    ((1, 0, 0), "101"),     # inputs move while shut
    ((0, 0, 0), "010"),     # open again: both take the new values
    ((1, 0, 0), "010"),     # shut on 0, CK stays low
    ((1, 1, 1), "010"),
]


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")
def test_models_transparent_while_clock_low(libraries, tmp_path):
    out = tmp_path / "out"
    assert generate(libraries, out) == 0
    steps = "\n        ".join(f"#30000 {{clk, a, en}} = 3'b{''.join(map(str, levels))}; "
                              f'#30000 $display("%b%b%b", at, af, ck);'
                              for levels, _ in STEPS)
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.replace("{steps}", steps))
    for defines in ([], ["-DUSE_POWER_PINS"]):
        build = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "sim"),
                                str(bench), str(out / "rf_abuf.v"), str(out / "rf_cgate.v")],
                               capture_output=True, text=True)
        if defines:
            # the supplies are ports then, and the bench leaves them open
            assert build.returncode == 0, build.stderr
            continue
        assert build.returncode == 0, build.stderr
        result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True,
                                text=True)
        shown = re.findall(r"^[01xz]{3}$", result.stdout, re.MULTILINE)

        # CLK starts high, so the latches show their start state of 0
        assert shown[0] == "010"
        assert shown[1:] == [levels for _, levels in STEPS]
