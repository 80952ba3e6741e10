"""Liberty of ek_dand2_r4: OpenSTA reads both corners without a warning, the header is the
kit's, the domino arcs are there, Y is not a clock and paths through A are timed.
Each check has a damaged copy that it must catch."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from elkeep import tech
from elkeep.characterization import liberty_char
from elkeep.views import liberty

REPO = Path(__file__).resolve().parents[1]
CELL = "ek_dand2_r4"
LIBS = {corner: REPO / "lib" / f"{liberty_char.library_name(corner)}.lib" for corner in tech.CORNERS}
PROBLEM = re.compile(r"warning|error", re.I)


def run_sta(script: str, work: Path) -> list[str]:
    """Run OpenSTA on a Tcl script; return its output lines."""
    path = work / "check.tcl"
    path.write_text(script)
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)],
                          capture_output=True, text=True, cwd=work, timeout=300)
    lines = (proc.stdout + proc.stderr).splitlines()
    assert proc.returncode == 0, "\n".join(lines)
    return lines


def sta_problems(lib: Path, work: Path) -> list[str]:
    """Warning and error lines of OpenSTA reading one Liberty file (and the cell count it saw)."""
    lines = run_sta(f"read_liberty {lib}\n"
                    f"puts \"cells [llength [get_lib_cells */{CELL}]]\"\n", work)
    problems = [line for line in lines if PROBLEM.search(line)]
    if f"cells 1" not in lines:
        problems.append(f"OpenSTA did not find {CELL} in {lib}: {lines}")
    return problems


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_sta_reads_liberty_without_warnings(corner, tmp_path):
    tech.kit_root()  # nokit
    assert LIBS[corner].is_file(), f"{LIBS[corner]} is not committed"
    assert sta_problems(LIBS[corner], tmp_path) == []


def test_sta_check_catches_a_broken_table(tmp_path):
    text = LIBS["typ"].read_text()
    broken = re.sub(r'values \( \\\n(\s+)"[-0-9.e]+, ', r'values ( \\\n\1"', text, count=1)
    assert broken != text
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(broken)
    assert any("columns" in line for line in sta_problems(damaged, tmp_path))


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_header_is_the_kits(corner):
    kit = liberty.kit_header(tech.kit_liberty(corner))
    ours = liberty.read(LIBS[corner])
    assert ours.args == [liberty_char.library_name(corner)]
    for name in liberty.KIT_HEADER_ATTRIBUTES:
        assert ours.attributes[name] == kit.attributes[name], name
    for name in (liberty_char.DELAY_TEMPLATE, liberty_char.POWER_TEMPLATE,
                 liberty_char.CONSTRAINT_TEMPLATE, liberty_char.PASSIVE_POWER_TEMPLATE):
        group = [g for g in ours.groups if g.args == [name]]
        assert len(group) == 1, name
        indices = [liberty.numbers(group[0].complex[f"index_{n}"][0][0])
                   for n in (1, 2) if f"index_{n}" in group[0].complex]
        assert indices == kit.template(name).indices, name
    conditions = ours.one("operating_conditions", liberty_char.library_name(corner))
    assert float(conditions.attributes["voltage"]) == tech.CORNERS[corner]["vdd"]
    assert float(conditions.attributes["temperature"]) == tech.CORNERS[corner]["temp"]


def timing_types(pin: liberty.Group) -> set[tuple[str, str, str | None, tuple[str, ...]]]:
    return {(t.attributes["related_pin"], t.attributes["timing_type"], t.attributes.get("timing_sense"),
             tuple(sorted(g.kind for g in t.groups))) for t in pin.find("timing")}


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_domino_arcs(corner):
    cell = liberty.read(LIBS[corner]).one("cell", CELL)
    y = cell.one("pin", "Y")
    assert timing_types(y) == {
        ("CLK", "rising_edge", None, ("cell_rise", "rise_transition")),
        ("CLK", "falling_edge", None, ("cell_fall", "fall_transition")),
        ("A", "combinational_rise", "positive_unate", ("cell_rise", "rise_transition")),
        ("B", "combinational_rise", "positive_unate", ("cell_rise", "rise_transition")),
    }
    assert {p.attributes["related_pin"] for p in y.find("internal_power")} == {"CLK", "A", "B"}
    for name in ("A", "B"):
        pin = cell.one("pin", name)
        assert timing_types(pin) == {("CLK", "non_seq_setup_rising", None, ("fall_constraint",)),
                                     ("CLK", "non_seq_hold_falling", None, ("rise_constraint",))}
    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert len(clock.find("internal_power")) == 3
    for name in ("A", "B", "CLK"):
        assert float(cell.one("pin", name).attributes["capacitance"]) > 0
    whens = {g.attributes["when"] for g in cell.find("leakage_power")}
    assert len(whens) == 8


NETLIST = """\
module top(clk, rst_n, a, b, q);
  input clk, rst_n, a, b;
  output q;
  wire qa, qb, y;
  sg13g2_dfrbp_1 fa (.CLK(clk), .D(a), .RESET_B(rst_n), .Q(qa), .Q_N());
  sg13g2_dfrbp_1 fb (.CLK(clk), .D(b), .RESET_B(rst_n), .Q(qb), .Q_N());
  ek_dand2_r4 u1 (.A(qa), .B(qb), .CLK(clk), .Y(y));
  sg13g2_dfrbp_1 fy (.CLK(clk), .D(y), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
"""


def clock_report(lib: Path, corner: str, work: Path) -> dict[str, str]:
    """In a flop -> ek_dand2_r4 -> flop design: is Y a clock, is A->Y timed, are the checks on A there."""
    (work / "top.v").write_text(NETLIST)
    lines = run_sta(f"""\
read_liberty {tech.kit_liberty(corner)}
read_liberty {lib}
read_verilog {work / 'top.v'}
link_design top
create_clock -name clk -period 4 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {{a b rst_n}}]
puts "Y_is_clock [sta::is_clock [get_pins u1/Y]]"
report_checks -from [get_pins fa/CLK] -through [get_pins u1/Y] -to [get_pins fy/D]
report_checks -to [get_pins u1/A] -path_delay max
report_checks -to [get_pins u1/A] -path_delay min
""", work)
    text = "\n".join(lines)
    return {
        "y_is_clock": re.search(r"Y_is_clock (\d)", text).group(1),
        "a_to_y_timed": str(bool(re.search(r"u1/Y \(ek_dand2_r4\)", text) and "fa/Q" in text)),
        "setup": str("library non-sequential setup time" in text),
        "hold": str("library non-sequential hold time" in text),
        "problems": "; ".join(line for line in lines if PROBLEM.search(line)),
    }


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_y_is_not_a_clock_and_paths_through_a_are_timed(corner, tmp_path):
    report = clock_report(LIBS[corner], corner, tmp_path)
    assert report == {"y_is_clock": "0", "a_to_y_timed": "True", "setup": "True", "hold": "True",
                      "problems": ""}


def test_clock_check_catches_combinational_clock_arcs(tmp_path):
    text = LIBS["typ"].read_text()
    damaged = tmp_path / "combinational_clock.lib"
    damaged.write_text(text.replace("timing_type : rising_edge", "timing_type : combinational")
                       .replace("timing_type : falling_edge", "timing_type : combinational"))
    assert clock_report(damaged, "typ", tmp_path)["y_is_clock"] == "1"


# -------------------------------------------------------------------- writer and reader

def small_library(values: list[list[float]]) -> liberty.Library:
    template = liberty.Template("lu_table_template", "T2", ["input_net_transition", "total_output_net_capacitance"],
                                [[0.1, 0.2], [0.01, 0.02]])
    y = liberty.Pin("Y", "output", function="A")
    y.timings.append(liberty.Timing("A", "combinational", "positive_unate",
                                    {"cell_rise": liberty.Table("T2", template.indices, values)}))
    cell = liberty.Cell("c", 1.0, [("A", 1.0), ("!A", 3.0)], [liberty.Pin("A", "input", capacitance=0.001), y])
    return liberty.Library("small", [("time_unit", "1ns"), ("delay_model", "table_lookup")],
                           [("capacitive_load_unit", "1,pf")], ("small", 1, 1.2, 25), [template], [cell])


def test_writer_round_trip_through_a_rename(tmp_path):
    out = liberty.write(small_library([[1, 2], [3, 4]]), tmp_path / "small.lib")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["small.lib"]
    text = out.read_text()
    assert 'time_unit : "1ns";' in text and "delay_model : table_lookup;" in text
    numbers = liberty.figures(liberty.read(out))
    assert numbers["library(small)/cell(c)/cell_leakage_power"] == 2.0
    assert numbers["library(small)/cell(c)/pin(Y)/timing(related_pin=A,timing_type=combinational)"
                   "/cell_rise(T2)/values[1][0]"] == 3.0


def test_writer_refuses_a_table_of_the_wrong_shape(tmp_path):
    with pytest.raises(liberty.LibertyError, match="do not match its indices"):
        liberty.write(small_library([[1, 2, 3], [3, 4, 5]]), tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


def test_reader_names_the_cause():
    with pytest.raises(liberty.LibertyError, match="not a Liberty file"):
        liberty.parse("cell (x) { }")
    with pytest.raises(liberty.LibertyError, match="unbalanced"):
        liberty.parse("library (x) { cell (c) { area : 1; ")


def test_characterizer_refuses_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(liberty_char.CharacterizationError, match="no .subckt ek_dand2_r4"):
        liberty_char.load_setup(netlist, CELL, "typ")
    with pytest.raises(FileNotFoundError, match="does not exist"):
        liberty_char.load_setup(tmp_path / "missing.spice", CELL, "typ")
    with pytest.raises(ValueError, match="unknown corner"):
        liberty_char.load_setup(netlist, CELL, "hot")
