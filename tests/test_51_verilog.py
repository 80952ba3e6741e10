"""Verilog with specify delays from the Liberty: the delays are the tables' figures, a
changed table value changes its delay, Icarus applies them, the committed file is current."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from elkeep.characterization import functional
from elkeep.views import liberty
from elkeep.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CELL = "ek_dand2_r4"
FIXTURE = ROOT / "tests" / "cases" / "ek_dand2_r4_fixture.lib"
LIBERTY = ROOT / "lib" / "elkeep_typ_1p20V_25C.lib"
COMMITTED = ROOT / "verilog" / "elkeep.v"


def arc_table(library: liberty.Group, related: str, timing_type: str, kind: str) -> liberty.Group:
    cell = library.one("cell", CELL)
    for timing in cell.one("pin", "Y").find("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes["timing_type"] == timing_type:
            return timing.find(f"cell_{kind}")[0]
    raise KeyError((related, timing_type, kind))


def entry_at_operating_point(table: liberty.Group, library: liberty.Group) -> float:
    """The table value at the stated slew and load, which are index points of the template."""
    template = library.one("lu_table_template", table.args[0])
    slews = liberty.numbers(template.complex["index_1"][0][0])
    loads = liberty.numbers(template.complex["index_2"][0][0])
    row = slews.index(verilog.SPECIFY_SLEW_NS)
    column = loads.index(verilog.SPECIFY_LOAD_PF)
    return liberty.numbers(table.complex["values"][0][row])[column]


ARCS = [("CLK", "rising_edge", "rise", "t_CLK_Y_rise"), ("CLK", "falling_edge", "fall", "t_CLK_Y_fall"),
        ("A", "combinational_rise", "rise", "t_A_Y_rise"), ("B", "combinational_rise", "rise", "t_B_Y_rise")]


def test_specify_delays_are_the_liberty_table_entries(run_dir: Path) -> None:
    out = verilog.write_verilog([FIXTURE], run_dir / "elkeep.v")
    params = verilog.specparams(out.read_text())
    library = liberty.read(FIXTURE)
    assert set(params) == {name for *_, name in ARCS}
    for related, timing_type, kind, name in ARCS:
        expected = entry_at_operating_point(arc_table(library, related, timing_type, kind), library)
        assert params[name] == pytest.approx(expected, abs=5e-5), name
    text = out.read_text()
    assert "(posedge CLK => (Y +: 1'b1)) = t_CLK_Y_rise;" in text
    assert "(negedge CLK => (Y +: 1'b0)) = t_CLK_Y_fall;" in text
    assert "(posedge A => (Y +: 1'b1)) = t_A_Y_rise;" in text


def test_a_changed_liberty_value_changes_its_delay(run_dir: Path) -> None:
    before = verilog.specparams(verilog.write_verilog([FIXTURE], run_dir / "before.v").read_text())
    library = liberty.read(FIXTURE)
    table = arc_table(library, "A", "combinational_rise", "rise")
    old = entry_at_operating_point(table, library)
    # rewrite that one entry in a copy of the Liberty text: the A->Y cell_rise block's row 2, column 2
    text = FIXTURE.read_text()
    block = re.search(r'related_pin : "A";\s*timing_sense : positive_unate;\s*timing_type : combinational_rise;'
                      r'\s*cell_rise \(delay_7x7\) \{\s*values \((.*?)\);', text, re.S)
    rows = block.group(1).split('",')
    entries = rows[1].split(", ")
    assert float(entries[1]) == old
    entries[1] = "0.54321"
    rows[1] = ", ".join(entries)
    changed = run_dir / "changed.lib"
    changed.write_text(text[:block.start(1)] + '",'.join(rows) + text[block.end(1):])
    after = verilog.specparams(verilog.write_verilog([changed], run_dir / "after.v").read_text())
    assert after["t_A_Y_rise"] == pytest.approx(0.54321, abs=5e-5) != before["t_A_Y_rise"]
    assert {k: v for k, v in after.items() if k != "t_A_Y_rise"} == \
        {k: v for k, v in before.items() if k != "t_A_Y_rise"}


def test_icarus_applies_the_delays_and_the_logic(run_dir: Path) -> None:
    model = verilog.write_verilog([FIXTURE], run_dir / "elkeep.v")
    params = verilog.specparams(model.read_text())
    vectors = functional.vector_sequence()
    vectors_path = functional.write_vectors(vectors, run_dir / "vectors.txt")
    run = functional.run_icarus(model, vectors_path, run_dir / "icarus")
    for cycle, vector in enumerate(vectors):
        assert run.samples[(cycle, "p")] == "0"                       # Y = 0 while CLK = 0
        assert run.samples[(cycle, "e")] == str(vector.a & vector.b)  # Y = CLK & A & B
    late = {vectors[cycle].late: delay for cycle, delay in functional.model_late_delays(run, vectors).items()}
    assert late["A"] == pytest.approx(params["t_A_Y_rise"], abs=1e-3)
    assert late["B"] == pytest.approx(params["t_B_Y_rise"], abs=1e-3)
    rises = [t for t, level in run.edges if level == "1"]
    falls = [t for t, level in run.edges if level == "0" and t > 1.0]
    first_rise_cycle = next(c for c, v in enumerate(vectors) if v.a & v.b and v.late == "-")
    clk_rise = first_rise_cycle * functional.PERIOD_NS + functional.CLK_RISE_NS
    assert rises[0] - clk_rise == pytest.approx(params["t_CLK_Y_rise"], abs=1e-3)
    clk_fall = (first_rise_cycle + 1) * functional.PERIOD_NS
    assert falls[0] - clk_fall == pytest.approx(params["t_CLK_Y_fall"], abs=1e-3)


def test_committed_verilog_equals_regenerated(run_dir: Path) -> None:
    assert LIBERTY.is_file(), f"{LIBERTY} missing: the Liberty is characterized first (`make lib`)"
    regenerated = verilog.write_verilog([LIBERTY], run_dir / "elkeep.v")
    assert COMMITTED.is_file(), f"{COMMITTED} missing: run `make verilog`"
    assert regenerated.read_text() == COMMITTED.read_text(), "verilog/elkeep.v is stale: run `make verilog`"
    params = verilog.specparams(COMMITTED.read_text())
    assert {"t_CLK_Y_rise", "t_CLK_Y_fall", "t_A_Y_rise", "t_B_Y_rise"} <= set(params)


def test_bad_liberty_names_its_cause(run_dir: Path) -> None:
    with pytest.raises(FileNotFoundError, match="does not exist"):
        verilog.write_verilog([run_dir / "none.lib"], run_dir / "x.v")
    broken = run_dir / "broken.lib"
    broken.write_text(FIXTURE.read_text().replace("cell_rise (delay_7x7)", "cell_rise (no_template)", 1))
    with pytest.raises(liberty.LibertyError, match="no index_1"):
        verilog.write_verilog([broken], run_dir / "x.v")
    with pytest.raises(liberty.LibertyError, match="outside the table index"):
        verilog.write_verilog([FIXTURE], run_dir / "x.v", slew_ns=5.0)
    unknown = run_dir / "unknown.lib"
    unknown.write_text(FIXTURE.read_text().replace("cell (ek_dand2_r4)", "cell (ek_other)"))
    with pytest.raises(liberty.LibertyError, match="no behavioural model for cell ek_other"):
        verilog.write_verilog([unknown], run_dir / "x.v")
