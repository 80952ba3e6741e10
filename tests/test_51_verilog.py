"""Verilog models from the cell descriptions, with specify delays from the Liberty: the
delays are the tables' entries at the stated point, a changed table value changes its
delay, Icarus applies the delays and the logic (a damaged model is caught), the committed
file is current, bad input names its cause. Every drawn cell (conftest.CELLS) and every
pending one, on a Liberty the test writes from the descriptions (tests/liberty_fixture.py).
Every flop (elkeep.cells.flops()): its module in the committed file follows its
description's pins and edges, Icarus compiles it and, on the sequential check's events,
gives the description's outputs; a copy without an asynchronous action does not."""
from __future__ import annotations

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

import liberty_fixture
from conftest import CELLS
from elkeep import cells
from elkeep.cells.description import DescriptionError, Domino
from elkeep.characterization import functional, sequential
from elkeep.views import liberty, verilog
from pending_cells import CASES, any_cell

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "elkeep_typ_1p20V_25C.lib"
COMMITTED = ROOT / "verilog" / "elkeep.v"
NAMES = [name for name, _ in CASES]          # drawn and pending cells


def _model(cell: Domino, folder: Path, tables=None) -> tuple[Path, Path]:
    """(Liberty, Verilog) of one cell from the test Liberty."""
    folder.mkdir(parents=True, exist_ok=True)
    lib = folder / f"{cell.name}.lib"
    lib.write_text(liberty_fixture.HEADER + liberty_fixture.cell_text(cell, tables) + "}\n")
    return lib, verilog.write_verilog([lib], folder / f"{cell.name}.v", cells={cell.name: cell})


def expected_paths(cell: Domino) -> dict[str, tuple[str, str, str]]:
    """specparam -> (related pin, kind, the specify path line) of every delay arc."""
    out = {f"t_{cell.clock}_{cell.output}_rise":
           (cell.clock, "rise", f"(posedge {cell.clock} => ({cell.output} +: 1'b1))"),
           f"t_{cell.clock}_{cell.output}_fall":
           (cell.clock, "fall", f"(negedge {cell.clock} => ({cell.output} +: 1'b0))")}
    for pin in cell.data_pins:
        out[f"t_{pin}_{cell.output}_rise"] = (pin, "rise", f"(posedge {pin} => ({cell.output} +: 1'b1))")
    return out


@pytest.mark.parametrize("name", NAMES)
def test_specify_delays_are_the_liberty_table_entries(name: str, run_dir: Path) -> None:
    cell = any_cell(name)
    _, model = _model(cell, run_dir)
    text = model.read_text()
    params = verilog.specparams(text)
    tables = liberty_fixture.arcs(cell)
    expected = expected_paths(cell)
    assert set(params) == set(expected)          # constraint arcs (non_seq_*, min_pulse_width) write none
    for param, (related, kind, path) in expected.items():
        entry = liberty_fixture.entry(tables[(related, kind)], verilog.SPECIFY_SLEW_NS, verilog.SPECIFY_LOAD_PF)
        assert params[param] == pytest.approx(entry, abs=5e-5), param
        assert f"    {path} = {param};" in text
    ports = ", ".join(cell.inputs + (cell.output,))
    assert f"module {cell.name} ({ports});" in text
    assert f"  assign {cell.output} = {cell.verilog_expression};" in text
    assert f"// {cell.name}: footed domino" in text


@pytest.mark.parametrize("name", NAMES)
def test_a_changed_liberty_value_changes_its_delay(name: str, run_dir: Path) -> None:
    """One entry of the last data pin's table, at the stated point, changed: only its delay moves."""
    cell = any_cell(name)
    _, before = _model(cell, run_dir / "before")
    tables = liberty_fixture.arcs(cell)
    pin = cell.data_pins[-1]
    row = liberty_fixture.SLEWS.index(verilog.SPECIFY_SLEW_NS)
    column = liberty_fixture.LOADS.index(verilog.SPECIFY_LOAD_PF)
    tables[(pin, "rise")][row][column] = 0.54321
    _, after = _model(cell, run_dir / "after", tables)
    old, new = verilog.specparams(before.read_text()), verilog.specparams(after.read_text())
    changed = f"t_{pin}_{cell.output}_rise"
    assert new[changed] == pytest.approx(0.54321, abs=5e-5) != old[changed]
    assert {k: v for k, v in new.items() if k != changed} == {k: v for k, v in old.items() if k != changed}


def liberty_delays(cell: Domino) -> dict[str, float]:
    """specparam -> the test Liberty's table entry at the stated point (ns)."""
    tables = liberty_fixture.arcs(cell)
    return {param: liberty_fixture.entry(tables[(related, kind)], verilog.SPECIFY_SLEW_NS, verilog.SPECIFY_LOAD_PF)
            for param, (related, kind, _) in expected_paths(cell).items()}


def model_problems(cell: Domino, model: Path, run_dir: Path) -> list[str]:
    """Icarus on the check's vectors against the description's logic and the Liberty's
    delays: Y = 0 in precharge, CLK & f in evaluate, each late arrival after its
    data->Y rise, the first evaluation after CLK->Y rise, the precharge after CLK->Y fall
    (each to 1 ps)."""
    delays = liberty_delays(cell)
    vectors = functional.vector_sequence(cell)
    path = functional.write_vectors(vectors, run_dir / "vectors.txt")
    run = functional.run_icarus(model, path, run_dir / "icarus", cell)
    problems = []
    for cycle, vector in enumerate(vectors):
        want = str(cell.logic(vector.evaluate_levels(cell)))
        if run.samples[(cycle, "p")] != "0" or run.samples[(cycle, "e")] != want:
            problems.append(f"cycle {cycle} ({vector.row()}): precharge {run.samples[(cycle, 'p')]}, "
                            f"evaluate {run.samples[(cycle, 'e')]}, logic {want}")
    try:
        late = functional.model_late_delays(run, vectors)
    except functional.FunctionalError as error:
        return problems + [str(error)]
    for cycle, delay in late.items():
        param = f"t_{vectors[cycle].late}_{cell.output}_rise"
        if abs(delay - delays[param]) > 1e-3:
            problems.append(f"late {vectors[cycle].late}: {delay} ns, Liberty {delays[param]} ns")
    first = next(c for c, v in enumerate(vectors) if v.late == "-" and cell.logic(v.evaluate_levels(cell)))
    clk_rise = first * functional.PERIOD_NS + functional.CLK_RISE_NS
    clk_fall = (first + 1) * functional.PERIOD_NS
    rise = next(t for t, level in run.edges if level == "1" and t > clk_rise)
    fall = next(t for t, level in run.edges if level == "0" and t > rise)
    for kind, measured in (("rise", rise - clk_rise), ("fall", fall - clk_fall)):
        param = f"t_{cell.clock}_{cell.output}_{kind}"
        if abs(measured - delays[param]) > 1e-3:
            problems.append(f"{cell.clock}->{cell.output} {kind}: {measured} ns, Liberty {delays[param]} ns")
    return problems


@pytest.mark.parametrize("name", NAMES)
def test_icarus_applies_the_delays_and_the_logic(name: str, run_dir: Path) -> None:
    cell = any_cell(name)
    _, model = _model(cell, run_dir)
    assert model_problems(cell, model, run_dir) == []


@pytest.mark.parametrize("damage", ["function", "delay"])
@pytest.mark.parametrize("name", NAMES)
def test_damage_model_is_caught(name: str, damage: str, run_dir: Path) -> None:
    """The model's function cut to its first data pin, or one delay moved by 20 ps."""
    cell = any_cell(name)
    _, model = _model(cell, run_dir)
    text = model.read_text()
    if damage == "function":
        damaged = text.replace(f"assign {cell.output} = {cell.verilog_expression};",
                               f"assign {cell.output} = {cell.clock} & {cell.data_pins[0]};")
    else:
        param = f"t_{cell.data_pins[-1]}_{cell.output}_rise"
        value = verilog.specparams(text)[param]
        damaged = re.sub(rf"(specparam {param} = )[0-9.]+;", rf"\g<1>{value + 0.02:.4f};", text)
    assert damaged != text
    model.write_text(damaged)
    assert model_problems(cell, model, run_dir)


def test_committed_verilog_equals_regenerated(run_dir: Path) -> None:
    assert LIBERTY.is_file(), f"{LIBERTY} missing: the Liberty is characterized first (`make lib`)"
    regenerated = verilog.write_verilog([LIBERTY], run_dir / "elkeep.v")
    assert COMMITTED.is_file(), f"{COMMITTED} missing: run `make verilog`"
    assert regenerated.read_text() == COMMITTED.read_text(), "verilog/elkeep.v is stale: run `make verilog`"


@pytest.mark.parametrize("name", CELLS)
def test_committed_verilog_has_the_cell(name: str) -> None:
    cell = any_cell(name)
    text = COMMITTED.read_text()
    assert f"module {name} ({', '.join(cell.inputs + (cell.output,))});" in text
    assert f"assign {cell.output} = {cell.verilog_expression};" in text
    assert set(expected_paths(cell)) <= set(verilog.specparams(text))


def test_bad_liberty_names_its_cause(run_dir: Path) -> None:
    cell = any_cell(NAMES[0])
    lib, _ = _model(cell, run_dir)
    good = lib.read_text()
    cells = {cell.name: cell}
    with pytest.raises(FileNotFoundError, match="does not exist"):
        verilog.write_verilog([run_dir / "none.lib"], run_dir / "x.v")
    broken = run_dir / "broken.lib"
    broken.write_text(good.replace("cell_rise (delay_7x7)", "cell_rise (no_template)", 1))
    with pytest.raises(liberty.LibertyError, match="no index_1"):
        verilog.write_verilog([broken], run_dir / "x.v", cells=cells)
    with pytest.raises(liberty.LibertyError, match="outside the table index"):
        verilog.write_verilog([lib], run_dir / "x.v", slew_ns=5.0, cells=cells)
    unknown = run_dir / "unknown.lib"
    unknown.write_text(good.replace(f"cell ({cell.name})", "cell (ek_undescribed)"))
    with pytest.raises(liberty.LibertyError, match="Liberty cell ek_undescribed has no description"):
        verilog.write_verilog([unknown], run_dir / "x.v")
    with pytest.raises(liberty.LibertyError, match="Liberty cell ek_undescribed has no description"):
        verilog.write_verilog([unknown], run_dir / "x.v", cells=cells)
    pin = cell.data_pins[-1]
    lacking = run_dir / "lacking.lib"
    lacking.write_text(good.replace(f"pin ({pin})", "pin (ZZ)"))
    with pytest.raises(liberty.LibertyError, match=f"lacks pin\\(s\\) {pin} of its description"):
        verilog.write_verilog([lacking], run_dir / "x.v", cells=cells)
    stray = run_dir / "stray.lib"
    stray.write_text(good.replace(f'related_pin : "{pin}";\n        timing_sense',
                                  'related_pin : "ZZ";\n        timing_sense'))
    with pytest.raises(liberty.LibertyError, match="arcs from ZZ, not an input"):
        verilog.write_verilog([stray], run_dir / "x.v", cells=cells)
    both = run_dir / "both.lib"
    fall = "\n".join(liberty_fixture.table_text("cell_fall", liberty_fixture.linear(0.03, 0.2, 2.0), "        "))
    both.write_text(good.replace("timing_type : rising_edge;\n", "timing_type : rising_edge;\n" + fall + "\n", 1))
    with pytest.raises(liberty.LibertyError, match="has two fall arcs CLK_Y"):
        verilog.write_verilog([both], run_dir / "x.v", cells=cells)
    assert verilog.main(["--lib", str(unknown), "--out", str(run_dir / "x.v")]) == 1


# ---------------------------------------------------------------- flops (elkeep.cells.flops())

FLOPS = list(cells.flops())


def flop_edges(flop) -> str:
    """The always block's sensitivity as the description gives it."""
    edges = [f"{'posedge' if flop.clock_edge == 'rising' else 'negedge'} {flop.clock}"]
    for expression in (flop.clear, flop.preset):
        if expression:
            pin = expression.strip().lstrip("!").strip()
            edges.append(f"{'negedge' if expression.strip().startswith('!') else 'posedge'} {pin}")
    return " or ".join(edges)


@pytest.mark.parametrize("name", FLOPS)
def test_committed_flop_module_matches_its_description(name: str) -> None:
    """The flop's module in verilog/elkeep.v: the description's pins in schematic order (no
    supplies), the edges of its clock and asynchronous actions, each output from IQ, no
    specify block (no Liberty yet, as its comment says)."""
    flop = cells.flop(name)
    text = COMMITTED.read_text()
    module = verilog.flop_module(flop)
    assert module in text
    ports = [pin for pin in flop.pins if pin not in flop.supplies]
    assert f"module {name} ({', '.join(ports)});" in module
    assert f"  output {', '.join(flop.outputs)};" in module
    assert f"  input {', '.join((flop.clock,) + flop.inputs)};" in module
    assert f"  always @({flop_edges(flop)})" in module
    for pin, kind in flop.outputs.items():
        assert f"  assign {pin} = {'IQ' if kind == 'IQ' else '~IQ'};" in module
    assert "endspecify" not in module and "Liberty comes in a later issue" in module


@pytest.mark.parametrize("name", FLOPS)
def test_icarus_runs_the_flop_module_as_described(name: str, run_dir: Path) -> None:
    """iverilog compiles verilog/elkeep.v alone; on the sequential check's events the flop's
    module gives the description's outputs (Flop.step) at every sample; a copy without
    each asynchronous action does not."""
    flop = cells.flop(name)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(run_dir / "elkeep.vvp"), str(COMMITTED)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    events = sequential.sequence(flop)
    expected = {(s.index, pin): str(level) for s in events.samples for pin, level in s.expected.items()}
    assert sequential.run_model(COMMITTED, flop, events, run_dir / "committed") == expected
    for action, _ in sequential.actions(flop):
        damaged = run_dir / f"without_{action}.v"
        damaged.write_text("// DELIBERATE TEST BUG (tests/test_51_verilog.py): the flop's "
                           f"{action} removed; the test wants it caught.\n`timescale 1ns/1ps\n"
                           + verilog.flop_module(dataclasses.replace(flop, **{action: ""})))
        assert sequential.run_model(damaged, flop, events, run_dir / action) != expected


def test_flop_module_bad_description_names_its_cause(run_dir: Path) -> None:
    """A clear that is no pin or !pin, a pin named IQ, a flop that is also a Liberty cell."""
    flop = cells.flop(FLOPS[0])
    with pytest.raises(DescriptionError, match="clear .* is not a pin or !pin"):
        verilog.flop_module(dataclasses.replace(flop, clear=f"!{flop.inputs[-1]} & {flop.inputs[0]}"))
    with pytest.raises(DescriptionError, match="pin IQ is the name of the module's state"):
        verilog.flop_module(dataclasses.replace(flop, outputs={"IQ": "IQ"}))
    domino = any_cell(NAMES[0])
    lib, _ = _model(domino, run_dir)
    with pytest.raises(liberty.LibertyError, match=f"{domino.name} is a Liberty cell and a flop"):
        verilog.write_verilog([lib], run_dir / "x.v", cells={domino.name: domino},
                              flops={domino.name: dataclasses.replace(flop, name=domino.name)})
