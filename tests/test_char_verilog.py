# ------------------------------------------------------------------------------
# test_char_verilog.py: Liberty reader and specify-block generator
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from irvane.char import liberty, verilog

CASES  = Path(ROOT) / "tests" / "cases"
MODELS = Path(ROOT) / "irvane" / "char" / "models"
TT     = CASES / "verilog_tt.lib"
SS     = CASES / "verilog_ss.lib"
CELLS  = ("rf_stcell", "rf_rport")

# a 3 x 3 delay table and a 1-D table, every entry different
SMALL = """\
library (small) {
  time_unit : "1ns";
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (slew) { variable_1 : input_net_transition; index_1 ("1, 2, 3, 4"); }
  cell (inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";   /* a comment */
        cell_rise (delay) {
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("1, 2, 3");
          values ("11, 12, 13", \\
                  "21, 22, 23", \\
                  "31, 32, 33");
        }
        cell_fall (slew) { values ("4, 5, 6, 7"); }
      }
    }
  }
}
"""


def edited(tmp_path, source, *changes):
    """A copy of a case file with each (old, new) pair replaced once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def generate(tmp_path, typical=TT, maximum=SS, cells=CELLS):
    out = tmp_path / "out"
    status = verilog.main(["--typ", str(typical), "--max", str(maximum),
                           "--models", str(MODELS), "--out", str(out), *cells])
    return status, out


def specify(out, cell):
    text = (out / f"{cell}.v").read_text()
    block = text[text.index("    specify\n"):text.index("    endspecify\n")]
    return [line.strip() for line in block.splitlines()[1:] if line.strip()]


def refused(tmp_path, capsys, typical=TT, maximum=SS):
    status, out = generate(tmp_path, typical, maximum)
    assert status == 1
    assert not out.exists() or not list(out.iterdir())
    return capsys.readouterr().err


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

def test_reader_tables():
    library = liberty.parse(SMALL)
    cell = liberty.find_cell(library, "inv")
    (arc,) = liberty.timing_arcs("Y", liberty.pins(cell)["Y"])
    assert (arc.related_pin, arc.timing_type, arc.timing_sense) == ("A", "combinational", None)

    rise, fall = arc.tables["cell_rise"], arc.tables["cell_fall"]
    assert rise.index_1 == (0.1, 0.2, 0.3)
    assert rise.values[2] == (31.0, 32.0, 33.0)
    assert rise.middle() == 22.0
    assert fall.index_1 == (1.0, 2.0, 3.0, 4.0)
    assert fall.index_2 == ()
    assert fall.middle() == 6.0


def test_reader_template_indices():
    library = liberty.read(TT)
    pin = liberty.pins(liberty.find_cell(library, "rf_rport"))["RBL"]
    arcs = {arc.timing_type: arc for arc in liberty.timing_arcs("RBL", pin)}
    assert arcs["combinational"].tables["rise_transition"].index_2 == (0.5, 2.0, 8.0)
    assert arcs["three_state_disable"].tables["cell_rise"].index_1 == (0.01, 0.1, 1.0)


@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n}\n", "    }\n  }\n", "is not closed"),
    ("    }\n  }\n}\n", "    }\n  }\n}\n}\n", "after the library group"),
    ('values ("11, 12, 13"', 'values ("11, 12"', "row 1 of values has 2 entries"),
    ('"31, 32, 33"', '"31, 32, 33", "41, 42, 43"', "4 rows of values"),
    ('values ("4, 5, 6, 7")', 'values ("4, 5, 6")', "one list of 4 numbers"),
    ('"21, 22, 23"', '"21, 2.2.2, 23"', "'2.2.2' is not a number"),
    ('"21, 22, 23"', '"21, 22x, 23"', "'22x' is not a number"),
    ('index_1 ("0.1, 0.2, 0.3")', 'index_1 ("0.1, 0.2, 0.3e")', "'0.3e' is not a number"),
], ids=["missing_brace", "extra_brace", "short_row", "extra_row", "short_1d",
        "double_point", "trailing_letter", "bad_index"])
def test_reader_refuses_garbled(old, new, message):
    assert SMALL.count(old) == 1
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(SMALL.replace(old, new))


def test_generator_refuses_garbled(tmp_path, capsys):
    broken = edited(tmp_path, TT, ('"0.11, 0.111, 0.112"', '"0.11, 0.111"'))
    assert "row 2 of values" in refused(tmp_path, capsys, typical=broken)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_middle_entry(tmp_path):
    status, out = generate(tmp_path)
    assert status == 0
    assert "(QB => RBL)  = (0.111:0.111:1.111, 0.211:0.211:1.211);" in specify(out, "rf_rport")


def test_triplet_corners(tmp_path):
    status, out = generate(tmp_path / "a")
    assert status == 0
    assert "(WWL => Q)  = (0.141:0.141:1.141, 0.241:0.241:1.241);" in specify(out, "rf_stcell")

    status, out = generate(tmp_path / "b", typical=SS, maximum=TT)
    assert status == 0
    assert "(WWL => Q)  = (1.141:1.141:0.141, 1.241:1.241:0.241);" in specify(out, "rf_stcell")


def test_larger_constraint(tmp_path):
    # setup has the larger rise at tt and the larger fall at ss, hold the reverse
    status, out = generate(tmp_path / "a")
    assert status == 0
    lines = specify(out, "rf_stcell")
    assert "$setup(WBL, negedge WWL, 0.711:0.711:1.711);" in lines
    assert "$hold(negedge WWL, WBL, 0.091:0.091:1.091);" in lines

    status, out = generate(tmp_path / "b", typical=SS, maximum=TT)
    assert status == 0
    lines = specify(out, "rf_stcell")
    assert "$setup(WBL, negedge WWL, 1.711:1.711:0.711);" in lines
    assert "$hold(negedge WWL, WBL, 1.091:1.091:0.091);" in lines


def test_rising_checks(tmp_path):
    changes = [("timing_type : setup_falling;", "timing_type : setup_rising;"),
               ("timing_type : hold_falling;", "timing_type : hold_rising;")]
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss").mkdir()
    status, out = generate(tmp_path, edited(tmp_path / "tt", TT, *changes),
                           edited(tmp_path / "ss", SS, *changes))
    assert status == 0
    lines = specify(out, "rf_stcell")
    assert "$setup(WBL, posedge WWL, 0.711:0.711:1.711);" in lines
    assert "$hold(posedge WWL, WBL, 0.091:0.091:1.091);" in lines


def test_falling_edge_path(tmp_path):
    change = ("timing_type : rising_edge;", "timing_type : falling_edge;")
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss").mkdir()
    typical = tmp_path / "tt" / TT.name
    maximum = tmp_path / "ss" / SS.name
    for source, target in ((TT, typical), (SS, maximum)):
        target.write_text(source.read_text().replace(*change))
    status, out = generate(tmp_path, typical, maximum)
    assert status == 0
    assert "(WWL => Q)  = (0.141:0.141:1.141, 0.241:0.241:1.241);" in specify(out, "rf_stcell")


def test_pulse_widths(tmp_path):
    # both pulses of WWL, each named by the edge that opens it
    def width(high, low):
        return ('    pin (WWL) {\n      direction : input;\n      capacitance : 1;\n'
                '      timing () {\n        related_pin : "WWL";\n'
                '        timing_type : min_pulse_width;\n'
                f'        rise_constraint (width) {{ index_1 ("1, 2, 3"); values ("{high}"); }}\n'
                f'        fall_constraint (width) {{ index_1 ("1, 2, 3"); values ("{low}"); }}\n'
                '      }\n    }\n')

    old = "    pin (WWL) { direction : input; capacitance : 1; }\n"
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss").mkdir()
    typical = edited(tmp_path / "tt", TT, (old, width("5, 6, 7", "8, 9, 10")))
    maximum = edited(tmp_path / "ss", SS, (old, width("15, 16, 17", "18, 19, 20")))
    status, out = generate(tmp_path, typical, maximum)
    assert status == 0
    lines = specify(out, "rf_stcell")
    assert lines[-3:] == ["// least pulse widths", "$width(posedge WWL, 6:6:16);",
                          "$width(negedge WWL, 9:9:19);"]


def test_three_state_order(tmp_path):
    status, out = generate(tmp_path)
    assert status == 0
    assert ("(RWL => RBL) = (0.311:0.311:1.311, 0.411:0.411:1.411, 0.51:0.51:1.51, "
            "0.311:0.311:1.311, 0.61:0.61:1.61, 0.411:0.411:1.411);") in specify(out, "rf_rport")


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------

def test_missing_table(tmp_path, capsys):
    broken = edited(tmp_path, SS, ('cell_fall (slew) { values ("1.6, 1.61, 1.62"); }', ""))
    message = refused(tmp_path, capsys, maximum=broken)
    assert "three_state_disable: missing cell_fall" in message


def test_missing_constraint(tmp_path, capsys):
    text = TT.read_text()
    start = text.index("        fall_constraint (constraint) {")
    end = text.index("        }\n", start) + len("        }\n")
    broken = edited(tmp_path, TT, (text[start:end], ""))
    assert "setup_falling: missing fall_constraint" in refused(tmp_path, capsys, typical=broken)


def test_unknown_timing_type(tmp_path, capsys):
    change = ("timing_type : hold_falling;", "timing_type : recovery_falling;")
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss").mkdir()
    message = refused(tmp_path, capsys, edited(tmp_path / "tt", TT, change),
                      edited(tmp_path / "ss", SS, change))
    assert "recovery_falling: timing type is not known" in message


def test_wrong_time_unit(tmp_path, capsys):
    broken = edited(tmp_path, SS, ('time_unit : "1ns";', 'time_unit : "1ps";'))
    assert "time_unit is 1ps" in refused(tmp_path, capsys, maximum=broken)


def test_missing_cell(tmp_path, capsys):
    broken = edited(tmp_path, SS, ("cell (rf_stcell)", "cell (rf_other)"))
    assert "cell rf_stcell is not in library" in refused(tmp_path, capsys, maximum=broken)


def test_files_disagree(tmp_path, capsys):
    text = SS.read_text()
    first = text.index("timing_type : rising_edge;")
    broken = tmp_path / SS.name
    broken.write_text(text[:first] + "timing_type : combinational;"
                      + text[first + len("timing_type : rising_edge;"):])
    assert "the Liberty files disagree" in refused(tmp_path, capsys, maximum=broken)


@pytest.mark.parametrize("old, new, message", [
    ("`timescale 1ns / 1ps", "`timescale 1ps / 1ps", "must set `timescale 1ns"),
    ("\nendmodule", "\n    specify\n    endspecify\nendmodule", "already has a specify block"),
    ("    input  RWL,\n", "", "pin RWL is not a port"),
], ids=["timescale", "specify", "port"])
def test_model_refused(tmp_path, capsys, old, new, message):
    models = tmp_path / "models"
    models.mkdir()
    for cell in CELLS:
        text = (MODELS / f"{cell}.v").read_text()
        if cell == "rf_rport":
            assert text.count(old) == 1
            text = text.replace(old, new)
        (models / f"{cell}.v").write_text(text)

    status = verilog.main(["--typ", str(TT), "--max", str(SS), "--models", str(models),
                           "--out", str(tmp_path / "out"), *CELLS])
    assert status == 1
    assert not (tmp_path / "out").exists()
    assert message in capsys.readouterr().err


def test_command_exit_status(tmp_path):
    broken = edited(tmp_path, TT, ('time_unit : "1ns";', 'time_unit : "1us";'))
    result = subprocess.run(
        [sys.executable, "-m", "irvane.char.verilog", "--typ", str(broken), "--max", str(SS),
         "--models", str(MODELS), "--out", str(tmp_path / "out"), *CELLS],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "time_unit is 1us" in result.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# generated files
# ------------------------------------------------------------------------------

def test_model_kept_and_stable(tmp_path):
    status, first = generate(tmp_path / "a")
    assert status == 0

    # the same Liberty text read from elsewhere must give the same bytes
    copies = tmp_path / "copies"
    copies.mkdir()
    for case in (TT, SS):
        (copies / case.name).write_bytes(case.read_bytes())
    status, second = generate(tmp_path / "b", copies / TT.name, copies / SS.name)
    assert status == 0

    for cell in CELLS:
        text = (first / f"{cell}.v").read_text()
        assert text == (second / f"{cell}.v").read_text()
        assert str(tmp_path) not in text and ROOT not in text
        assert text.count("middle entry") == 1
        assert text.count("// ----") == 2

        # the hand-written model, banner aside, is kept up to the endmodule
        source = (MODELS / f"{cell}.v").read_text()
        body = source[source.index("`timescale"):source.index("endmodule")].rstrip()
        assert body in text
        assert text.rstrip().endswith("endspecify\n\nendmodule")


@pytest.mark.parametrize("cell", CELLS)
def test_iverilog_accepts(tmp_path, cell):
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "irvane.char.verilog", "--typ", str(TT), "--max", str(SS),
         "--models", str(MODELS), "--out", str(out), cell],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    for defines in ([], ["-DUSE_POWER_PINS"]):
        check = subprocess.run(["iverilog", "-g2005", *defines, "-o", "/dev/null",
                                str(out / f"{cell}.v")], capture_output=True, text=True)
        assert check.returncode == 0, check.stderr
        assert "error" not in check.stderr.lower(), check.stderr
