"""Liberty views (lib/elkeep_<corner>.lib), read without simulating: OpenSTA reads every
corner without a warning; the header is the kit's; every cell of the library has its
domino arcs, its four checks on each data pin, CLK's minimum pulse widths, capacitance
ranges over the states the characterizer simulates, leakage in each of those states and
cell_leakage_power their mean over every state (liberty_tables.leakage_mean); OpenSTA times them (Y is not a clock,
paths through every data pin are timed, each check against the right CLK edge, the pulse
widths); domino cells are dont_use with their own footprint, so yosys never maps static
logic on them. Each check has a damaged copy that it must catch."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import CELLS
from elkeep import tech
from elkeep.cells import any_description, description
from elkeep.characterization import liberty_char, liberty_tables
from elkeep.views import liberty

REPO = Path(__file__).resolve().parents[1]
LIBS = {corner: REPO / "lib" / f"{liberty_char.library_name(corner)}.lib" for corner in tech.CORNERS}
CORNERS = sorted(tech.CORNERS)
CELL_CORNERS = [(name, corner) for name in CELLS for corner in CORNERS]
PROBLEM = re.compile(r"warning|error", re.I)
PERIOD = 10.0      # ns, the clock of the timing designs (high 0..5, low 5..10)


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
    """Warning and error lines of OpenSTA reading one Liberty file, and cells it lacks."""
    lines = run_sta(f"read_liberty {lib}\n" + "".join(
        f'puts "cell {name} [llength [get_lib_cells */{name}]]"\n' for name in CELLS), work)
    problems = [line for line in lines if PROBLEM.search(line)]
    problems += [f"OpenSTA did not find {name} in {lib}" for name in CELLS if f"cell {name} 1" not in lines]
    return problems


def damaged(text: str, work: Path, name: str) -> Path:
    path = work / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_liberty_without_warnings(corner, run_dir):
    tech.kit_root()  # nokit
    assert LIBS[corner].is_file(), f"{LIBS[corner]} is not committed"
    assert sta_problems(LIBS[corner], run_dir) == []


def test_sta_check_catches_a_broken_table(run_dir):
    text = LIBS["typ"].read_text()
    broken = re.sub(r'values \( \\\n(\s+)"[-0-9.e]+, ', r'values ( \\\n\1"', text, count=1)
    assert broken != text
    assert any("columns" in line for line in sta_problems(damaged(broken, run_dir, "broken.lib"), run_dir))


def cell_names(lib: liberty.Group) -> list[str]:
    return [group.args[0] for group in lib.find("cell")]


def test_library_holds_every_cell_and_no_other():
    for corner, path in LIBS.items():
        names = cell_names(liberty.read(path))
        assert names == CELLS, f"{path} holds {names}, the library {CELLS}: regenerate it (make lib)"


def test_cell_list_check_catches_a_missing_and_an_extra_cell():
    text = LIBS["typ"].read_text()
    start = text.index(f"  cell ({CELLS[-1]}) {{")
    end = text.find("\n  cell (", start + 1)
    end = text.rindex("\n}") if end < 0 else end
    body = text[start:end]
    assert cell_names(liberty.parse(text[:start] + text[end:])) != CELLS
    assert cell_names(liberty.parse(text[:end] + "\n" + body.replace(CELLS[-1], "ek_extra", 1) + text[end:])) != CELLS


def header_problems(ours: liberty.Group, corner: str) -> list[str]:
    """How a library's header differs from the kit's of the corner (empty: it does not)."""
    kit = liberty.kit_header(tech.kit_liberty(corner))
    problems = [] if ours.args == [liberty_char.library_name(corner)] else [f"library name {ours.args}"]
    problems += [name for name in liberty.KIT_HEADER_ATTRIBUTES if ours.attributes.get(name) != kit.attributes[name]]
    for name in liberty_char.TEMPLATES:
        group = [g for g in ours.groups if g.args == [name]]
        if len(group) != 1:
            problems.append(f"template {name}: {len(group)} groups")
            continue
        indices = [liberty.numbers(group[0].complex[f"index_{n}"][0][0])
                   for n in (1, 2) if f"index_{n}" in group[0].complex]
        if indices != kit.template(name).indices:
            problems.append(f"template {name} indices {indices}")
    conditions = ours.one("operating_conditions", liberty_char.library_name(corner))
    if float(conditions.attributes["voltage"]) != tech.CORNERS[corner]["vdd"]:
        problems.append(f"voltage {conditions.attributes['voltage']}")
    if float(conditions.attributes["temperature"]) != tech.CORNERS[corner]["temp"]:
        problems.append(f"temperature {conditions.attributes['temperature']}")
    return problems


@pytest.mark.parametrize("corner", CORNERS)
def test_header_is_the_kits(corner):
    assert header_problems(liberty.read(LIBS[corner]), corner) == []


def test_header_check_catches_a_changed_unit_index_and_condition():
    text = LIBS["typ"].read_text()
    index = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?index_2 \(\"([0-9.]+)", text, re.S)
    for old, new in (('time_unit : "1ns";', 'time_unit : "1ps";'),
                     (index.group(0), index.group(0)[:-len(index.group(1))] + "0.002"),
                     ("    voltage : 1.2;", "    voltage : 1.1;"),
                     ("    temperature : 25;", "    temperature : 26;")):
        assert old in text, old
        assert header_problems(liberty.parse(text.replace(old, new, 1)), "typ") != [], new


# -------------------------------------------------------------------- structure

def timing_types(pin: liberty.Group) -> set[tuple[str, str, str | None, tuple[str, ...]]]:
    return {(t.attributes["related_pin"], t.attributes["timing_type"], t.attributes.get("timing_sense"),
             tuple(sorted(g.kind for g in t.groups))) for t in pin.find("timing")}


def structure_problems(lib: liberty.Group, name: str) -> list[str]:
    """How a cell of a library differs from what its description asks for (empty: it does not)."""
    cell = description(name)
    group = lib.one("cell", name)
    clk, problems = cell.clock, []
    y = group.one("pin", cell.output)
    expected = {(clk, "rising_edge", None, ("cell_rise", "rise_transition")),
                (clk, "falling_edge", None, ("cell_fall", "fall_transition"))}
    expected |= {(pin, "combinational_rise", "positive_unate", ("cell_rise", "rise_transition"))
                 for pin in cell.data_pins}
    if timing_types(y) != expected:
        problems.append(f"{cell.output} arcs {sorted(timing_types(y), key=str)}")
    if y.attributes.get("function") != cell.liberty_function:
        problems.append(f"function {y.attributes.get('function')}")
    if float(y.attributes.get("max_capacitance", "nan")) != cell.max_load:
        problems.append(f"max_capacitance {y.attributes.get('max_capacitance')}, rated load {cell.max_load}")
    if {p.attributes["related_pin"] for p in y.find("internal_power")} != set(cell.inputs):
        problems.append("internal power of Y")
    checks = {(clk, timing_type, None, (table,)) for timing_type, table in liberty_char.CHECK_KINDS.values()}
    for pin in cell.data_pins:
        if timing_types(group.one("pin", pin)) != checks:
            problems.append(f"{pin} checks {sorted(timing_types(group.one('pin', pin)), key=str)}")
    clock = group.one("pin", clk)
    if clock.attributes.get("clock") != "true":
        problems.append("CLK is not clock : true")
    if timing_types(clock) != {(clk, "min_pulse_width", None, ("fall_constraint", "rise_constraint"))}:
        problems.append(f"CLK timing {timing_types(clock)}")
    if len(clock.find("internal_power")) != len(liberty_char.quiet_states(cell)):
        problems.append("CLK internal power states")
    for pin in cell.inputs:
        attributes, ranges = group.one("pin", pin).attributes, group.one("pin", pin).complex
        try:
            rise = [liberty.numbers(v)[0] for v in ranges["rise_capacitance_range"][0]]
            fall = [liberty.numbers(v)[0] for v in ranges["fall_capacitance_range"][0]]
        except KeyError:
            problems.append(f"{pin} has no capacitance ranges")
            continue
        # the stated statistic: the values are the maxima over the states
        if (float(attributes["rise_capacitance"]) != rise[1] or float(attributes["fall_capacitance"]) != fall[1]
                or float(attributes["capacitance"]) != max(rise[1], fall[1]) or not 0 < rise[0] <= rise[1]
                or not 0 < fall[0] <= fall[1]):
            problems.append(f"{pin} capacitance {attributes} {rise} {fall}")
    leakages = {g.attributes["when"]: float(g.attributes["value"]) for g in group.find("leakage_power")}
    states = [liberty_char.when_text(s) for s in liberty_char.leakage_states(cell)]
    if set(leakages) != set(states):
        problems.append(f"leakage states {sorted(leakages)}")
    elif abs(float(group.attributes["cell_leakage_power"]) - liberty_tables.leakage_mean(
            cell, [leakages[when] for when in states])) > 1e-4 * max(leakages.values()):
        problems.append("cell_leakage_power is not the mean of the states over every state")
    return problems


@pytest.mark.parametrize("name,corner", CELL_CORNERS)
def test_arcs_checks_capacitances_leakage(name, corner):
    assert structure_problems(liberty.read(LIBS[corner]), name) == []


def test_structure_check_catches_missing_and_wrong_entries():
    text = LIBS["typ"].read_text()
    name = CELLS[0]
    cell = description(name)
    for old, new in (("timing_type : setup_falling;", "timing_type : non_seq_setup_falling;"),
                     ("timing_type : hold_rising;", "timing_type : non_seq_hold_rising;"),
                     ("timing_type : min_pulse_width;", "timing_type : minimum_period;"),
                     (f'when : "{liberty_char.when_text({p: 1 for p in cell.inputs})}";', 'when : "X";'),
                     (f"max_capacitance : {cell.max_load:g};", "max_capacitance : 0.3;")):
        assert old in text, old
        assert structure_problems(liberty.parse(text.replace(old, new, 1)), name) != [], new
    # the stated statistic: a capacitance below its range's maximum
    match = re.search(r"(rise_capacitance : )([0-9.e-]+);", text)
    changed = text[:match.start(2)] + f"{float(match.group(2)) * 0.9:.6g}" + text[match.end(2):]
    assert any("capacitance" in p for p in structure_problems(liberty.parse(changed), name))


# -------------------------------------------------------------------- the states of each table

def expected_states(name: str) -> dict[tuple[str, str, str, str], set[str]]:
    """Every table's legal states (labels), the rule's sets (liberty_char: its states from
    the gate's structure, held to their definition by tests/test_44_reduced_states.py):
    CLK's rise tables over the f = 1 states held, its fall tables over them held and with
    their 1s falling with CLK; a data pin's arc and checks over the states of the others
    under which Y follows it; the high pulse width over the f = 1 states, the low over the
    evaluations before it (held or falling) and the f = 0 states after it."""
    cell = description(name)
    clk, y = cell.clock, cell.output
    held = {liberty_char.state_label(cell, s) for s in liberty_char.evaluating_states(cell)}
    falling = {label.replace("1", liberty_char.FALLING) for label in held}
    low = {liberty_char.low_pulse_label(cell, before, held_, after) for before in liberty_char.low_pulse_states(cell)
           for held_ in (False, True) for after in liberty_char.quiet_states(cell)}
    out = {(y, clk, "rising_edge", t): held for t in ("cell_rise", "rise_transition")}
    out |= {(y, clk, "falling_edge", t): held | falling for t in ("cell_fall", "fall_transition")}
    out |= {(y, clk, "internal_power", "rise_power"): held, (y, clk, "internal_power", "fall_power"): held | falling}
    out |= {(clk, clk, "min_pulse_width", "rise_constraint"): held, (clk, clk, "min_pulse_width", "fall_constraint"): low}
    for pin in cell.data_pins:
        follows = {liberty_char.state_label(cell, s, arc_pin=pin) for s in liberty_char.sensitizing_states(cell, pin)}
        out |= {(y, pin, "combinational_rise", t): follows for t in ("cell_rise", "rise_transition")}
        out[(y, pin, "internal_power", "rise_power")] = follows
        out |= {(pin, clk, timing_type, table): follows for timing_type, table in liberty_char.CHECK_KINDS.values()}
    return out


def state_note_problems(text: str, name: str) -> list[str]:
    """How the state comments of a cell differ from its legal states: a table without
    one, a count that is not the number of legal states, a point naming a state that is
    not one of them (empty: none)."""
    try:
        recorded = liberty_tables.recorded_states(text, name)
    except liberty_char.CharacterizationError as error:
        return [str(error)]
    problems = []
    for where, legal in expected_states(name).items():
        if where not in recorded:
            problems.append(f"{where}: no states named")
            continue
        entry = recorded[where]
        if entry["states"] != len(legal):
            problems.append(f"{where}: over {entry['states']} states, {len(legal)} are legal")
        for end in ("largest", "smallest"):
            grid = entry[end]
            named = {grid} if isinstance(grid, str) else {label for row in grid for label in row}
            if named - legal:
                problems.append(f"{where}: {end} at {sorted(named - legal)}, not a legal state")
    problems += [f"{where}: not a table of the cell" for where in set(recorded) - set(expected_states(name))]
    return problems


@pytest.mark.parametrize("name,corner", CELL_CORNERS)
def test_every_table_names_the_states_of_its_largest_and_smallest(name, corner):
    assert state_note_problems(LIBS[corner].read_text(), name) == []


def test_state_note_check_catches_a_missing_note_a_count_off_by_one_an_illegal_state_and_a_garbled_line():
    """On each cell's first rise-table note in the typ file: the text as it is passes; a
    count one under and one over the number of legal states, an f = 0 state named at the
    largest or at the smallest, a line that does not parse, and the whole comment removed
    each fail."""
    text = LIBS["typ"].read_text()
    for name in CELLS:
        cell = description(name)
        assert state_note_problems(text, name) == []
        quiet = "0" * len(cell.data_pins)                  # f = 0: never an evaluation state
        start = text.index(f"cell ({name})")
        largest = re.compile(r"cell_rise over (\d+) states?, largest at: (\S+)").search(text, start)
        smallest = re.compile(r"cell_rise smallest at: (\S+)").search(text, start)
        count, first = largest.group(1), largest.group(2)
        cases = [(largest, largest.group(0).replace(f"over {count} ", f"over {int(count) - 1} ")),
                 (largest, largest.group(0).replace(f"over {count} ", f"over {int(count) + 1} ")),
                 (largest, largest.group(0).replace(f"largest at: {first}", f"largest at: {quiet}", 1)),
                 (smallest, smallest.group(0).replace(f"at: {smallest.group(1)}", f"at: {quiet}", 1)),
                 (smallest, smallest.group(0).replace("smallest at:", "smalest at:"))]
        for match, new in cases:
            changed = text[:match.start()] + new + text[match.end():]
            assert changed != text
            assert state_note_problems(changed, name) != [], new
        comment = re.compile(r"/\*\s*states: .*?\*/\n", re.S).search(text, start)
        assert any("no states named" in p for p in state_note_problems(text[:comment.start()] + text[comment.end():], name))


# -------------------------------------------------------------------- dont_use, footprint, synthesis

def marking_problems(lib: liberty.Group, name: str, corner: str) -> list[str]:
    """What is wrong with a cell's dont_use and cell_footprint (empty: nothing)."""
    group = lib.one("cell", name)
    kit_footprints = set(re.findall(r'cell_footprint : "(\w+)"', tech.kit_liberty(corner).read_text()))
    problems = [] if group.attributes.get("dont_use") == "true" else ["not dont_use"]
    footprint = group.attributes.get("cell_footprint")
    if footprint != description(name).footprint or footprint in kit_footprints:
        problems.append(f"cell_footprint {footprint!r}")
    return problems


@pytest.mark.parametrize("name,corner", CELL_CORNERS)
def test_dont_use_and_own_footprint(name, corner):
    assert marking_problems(liberty.read(LIBS[corner]), name, corner) == []


@pytest.mark.parametrize("name", CELLS)
def test_marking_check_catches_no_dont_use_and_a_kit_footprint(name):
    text = LIBS["typ"].read_text()
    start = text.index(f"  cell ({name}) {{")
    body = text[start:]
    for old, new in (("    dont_use : true;\n", ""),
                     (f'cell_footprint : "{description(name).footprint}";', 'cell_footprint : "and3";')):
        assert old in body
        changed = text[:start] + body.replace(old, new, 1)
        assert marking_problems(liberty.parse(changed), name, "typ") != [], new


def synthesized_cells(verilog: str, libs: list[Path], work: Path) -> set[str]:
    """Cell types yosys maps a design onto with the kit's Liberty and ours."""
    (work / "design.v").write_text(verilog)
    kit = tech.kit_liberty("typ")
    reads = "; ".join(f"read_liberty -lib {lib}" for lib in [kit, *libs])
    script = (f"read_verilog {work / 'design.v'}; {reads}; synth -top t; dfflibmap -liberty {kit}; "
              f"abc {' '.join(f'-liberty {lib}' for lib in [kit, *libs])}; write_verilog -noattr {work / 'out.v'}")
    proc = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=work, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return set(re.findall(r"^\s*(\w+) \S+ \($", (work / "out.v").read_text(), re.M))


def static_designs() -> dict[str, str]:
    """Static logic a domino cell computes: a 3-input AND, an 8-input OR and, for each
    cell, its own function with the clock as a plain input."""
    designs = {"and3": "module t(input a, b, c, output y);\n  assign y = a & b & c;\nendmodule\n",
               "or8": "module t(input [7:0] a, output y);\n  assign y = |a;\nendmodule\n"}
    for name in CELLS:
        cell = description(name)
        ports = ", ".join(f"input {p.lower()}" for p in cell.inputs)
        expression = cell.verilog_expression
        for pin in cell.inputs:
            expression = re.sub(rf"\b{pin}\b", pin.lower(), expression)
        designs[name] = f"module t({ports}, output y);\n  assign y = {expression};\nendmodule\n"
    return designs


def cheap(text: str) -> str:
    """Every cell's area 1 um2: abc would take a domino cell whenever it may."""
    return re.sub(r"(\n    area : )[0-9.e-]+;", r"\g<1>1;", text)


@pytest.mark.parametrize("design", sorted(static_designs()))
def test_synthesis_never_maps_static_logic_on_domino_cells(design, run_dir):
    used = synthesized_cells(static_designs()[design], [LIBS["typ"]], run_dir)
    assert used and not used & set(CELLS), used
    # not even when a domino cell is the cheapest: dont_use keeps it out, not its area
    cheap_lib = damaged(cheap(LIBS["typ"].read_text()), run_dir, "cheap.lib")
    used = synthesized_cells(static_designs()[design], [cheap_lib], run_dir)
    assert used and not used & set(CELLS), used


# abc's mapper (&nf) matches cuts of at most 6 inputs: a wider cell (the OR8 with its
# clock: 9) is never chosen, dont_use or not; the marking check above covers it.
ABC_MAX_INPUTS = 6


@pytest.mark.parametrize("name", [n for n in CELLS if len(description(n).inputs) <= ABC_MAX_INPUTS])
def test_synthesis_check_catches_a_cell_without_dont_use(name, run_dir):
    """Without dont_use (and cheap), abc maps the cell's own function onto it: the check can fail."""
    text = cheap(LIBS["typ"].read_text()).replace("    dont_use : true;\n", "")
    used = synthesized_cells(static_designs()[name], [damaged(text, run_dir, "no_dont_use.lib")], run_dir)
    assert name in used, used


# -------------------------------------------------------------------- OpenSTA timing

def timing_design(name: str) -> str:
    """Flops on every data pin -> the cell -> a flop: every data pin a launched path."""
    cell = description(name)
    flops = [f"  sg13g2_dfrbp_1 f_{p.lower()} (.CLK(clk), .D(d_{p.lower()}), .RESET_B(rst_n), .Q(q_{p.lower()}), .Q_N());"
             for p in cell.data_pins]
    pins = ", ".join(f".{p}(q_{p.lower()})" for p in cell.data_pins)
    inputs = ", ".join(f"d_{p.lower()}" for p in cell.data_pins)
    wires = ", ".join(f"q_{p.lower()}" for p in cell.data_pins)
    return (f"module top(clk, rst_n, {inputs}, q);\n  input clk, rst_n, {inputs};\n  output q;\n"
            f"  wire {wires}, y;\n" + "\n".join(flops) + "\n"
            f"  {name} u1 ({pins}, .{cell.clock}(clk), .{cell.output}(y));\n"
            "  sg13g2_dfrbp_1 f_y (.CLK(clk), .D(y), .RESET_B(rst_n), .Q(q), .Q_N());\nendmodule\n")


def check_blocks(lines: list[str]) -> list[dict[str, str]]:
    """report_checks paths: the endpoint pin's edge, the capture clock edge and its time, the check."""
    blocks, current = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            current = {"edges": []}
            blocks.append(current)
        elif current is not None:
            edge = re.match(r"\s*[-0-9.]+\s+([-0-9.]+)\s+clock clk \((rise|fall) edge\)", line)
            if edge:
                current["edges"].append((edge.group(2), float(edge.group(1))))
            check = re.search(r"library (setup|hold) time", line)
            if check:
                current["check"] = check.group(1)
            through = re.search(r"(\S+)/(\w+) \((\w+)\)", line)
            if through:
                current.setdefault("pins", []).append(f"{through.group(1)}/{through.group(2)}")
    return blocks


def timing_report(lib: Path, corner: str, name: str, work: Path) -> dict:
    """In flops -> cell -> flop: is Y a clock, is each data pin's path through Y timed, which
    CLK edge each check of each data pin is timed against, CLK's pulse width checks."""
    cell = description(name)
    (work / "top.v").write_text(timing_design(name))
    script = [f"read_liberty {tech.kit_liberty(corner)}", f"read_liberty {lib}", f"read_verilog {work / 'top.v'}",
              "link_design top", f"create_clock -name clk -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports clk]",
              "set_input_delay 0 -clock clk [get_ports {rst_n d_*}]",
              f'puts "Y_is_clock [sta::is_clock [get_pins u1/{cell.output}]]"']
    for pin in cell.data_pins:
        p = pin.lower()
        script.append(f'puts "== through {pin}"')
        script.append(f"report_checks -from [get_pins f_{p}/CLK] -through [get_pins u1/{pin}] "
                      f"-through [get_pins u1/{cell.output}] -to [get_pins f_y/D]")
        for edge in ("rise", "fall"):
            for delay in ("max", "min"):
                script.append(f'puts "== {pin} {edge} {delay}"')
                script.append(f"report_checks -{edge}_to [get_pins u1/{pin}] -path_delay {delay} -format full_clock")
    lines = run_sta("\n".join(script) + "\n", work)
    sections: dict[str, list[str]] = {}
    key = "head"
    for line in lines:
        if line.startswith("== "):
            key = line[3:]
        sections.setdefault(key, []).append(line)
    report = {"y_is_clock": re.search(r"Y_is_clock (\d)", "\n".join(lines)).group(1),
              "problems": [line for line in lines if PROBLEM.search(line)]}
    for pin in cell.data_pins:
        blocks = check_blocks(sections.get(f"through {pin}", []))
        report[f"through {pin}"] = bool(blocks) and f"u1/{cell.output}" in blocks[0].get("pins", [])
        for edge in ("rise", "fall"):
            for delay in ("max", "min"):
                blocks = check_blocks(sections.get(f"{pin} {edge} {delay}", []))
                block = blocks[0] if blocks else {}
                capture = block.get("edges", [None, None])[-1] if len(block.get("edges", [])) > 1 else None
                report[f"{pin} {edge} {delay}"] = (block.get("check"), capture)
    report["pulse"] = pulse_widths(lib, name, work)
    return report


def pulse_widths(lib: Path, name: str, work: Path) -> dict[str, float]:
    """The required CLK pulse widths OpenSTA reports for the cell alone (no kit flop's),
    the clock's transition at the first index of the pulse-width table."""
    slew = liberty.kit_header(tech.kit_liberty("typ")).template(liberty_char.MPW_TEMPLATE).indices[0][0]
    cell = description(name)
    ports = ", ".join(p.lower() for p in cell.inputs + (cell.output,))
    pins = ", ".join(f".{p}({p.lower()})" for p in cell.inputs + (cell.output,))
    (work / "alone.v").write_text(f"module alone({ports});\n  input {', '.join(p.lower() for p in cell.inputs)};\n"
                                  f"  output {cell.output.lower()};\n  {name} u1 ({pins});\nendmodule\n")
    lines = run_sta(f"read_liberty {lib}\nread_verilog {work / 'alone.v'}\nlink_design alone\n"
                    f"create_clock -name clk -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports {cell.clock.lower()}]\n"
                    f"set_input_transition {slew} [get_ports {cell.clock.lower()}]\n"
                    "report_check_types -min_pulse_width -verbose -max_count 10\n", work)
    return {kind: float(value) for value, kind in
            re.findall(r"([0-9.]+)\s+required pulse width \((high|low)\)", "\n".join(lines))}


def expected_edges(report: dict, name: str) -> list[str]:
    """What is wrong with the edges checks are timed against. A flop launches at the rise
    at 0: setup_falling against the fall at PERIOD/2, setup_rising against the rise at PERIOD,
    hold_falling against a fall, hold_rising against a rise."""
    cell = description(name)
    problems = []
    for pin in cell.data_pins:
        want = {("rise", "max"): ("setup", "fall", PERIOD / 2), ("fall", "max"): ("setup", "rise", PERIOD),
                ("rise", "min"): ("hold", "fall", None), ("fall", "min"): ("hold", "rise", None)}
        for (edge, delay), (check, clock_edge, time) in want.items():
            got_check, capture = report[f"{pin} {edge} {delay}"]
            if got_check != check or capture is None or capture[0] != clock_edge or (
                    time is not None and abs(capture[1] - time) > 1e-6):
                problems.append(f"{pin} data {edge} ({delay}): {got_check} against {capture}, "
                                f"expected {check} against the {clock_edge} edge at {time}")
        if not report[f"through {pin}"]:
            problems.append(f"the path through {pin} and {cell.output} is not timed")
    return problems


@pytest.mark.parametrize("name,corner", CELL_CORNERS)
def test_sta_times_paths_checks_and_pulse_widths(name, corner, run_dir):
    report = timing_report(LIBS[corner], corner, name, run_dir)
    assert report["y_is_clock"] == "0"
    assert report["problems"] == []
    assert expected_edges(report, name) == []
    # CLK's pulse widths, at the ideal clock's slew (the table's first column)
    timing = [t for t in liberty.read(LIBS[corner]).one("cell", name).one("pin", description(name).clock).find("timing")
              if t.attributes["timing_type"] == "min_pulse_width"][0]
    table = {kind: liberty.numbers(timing.one(f"{kind}_constraint", liberty_char.MPW_TEMPLATE).complex["values"][0][0])[0]
             for kind in ("rise", "fall")}
    assert set(report["pulse"]) == {"high", "low"}
    assert report["pulse"]["high"] == pytest.approx(table["rise"], abs=0.006)    # report: 2 decimals
    assert report["pulse"]["low"] == pytest.approx(table["fall"], abs=0.006)


def test_sta_checks_catch_non_sequential_checks_a_combinational_clock_and_no_pulse_width(run_dir):
    name = CELLS[0]
    text = LIBS["typ"].read_text()
    # non_seq_*: OpenSTA times them against no edge (required time 0), not the CLK fall
    non_seq = damaged(re.sub(r"timing_type : (setup|hold)_(rising|falling);", r"timing_type : non_seq_\1_\2;", text),
                      run_dir, "non_seq.lib")
    assert expected_edges(timing_report(non_seq, "typ", name, run_dir), name) != []
    clock = damaged(text.replace("timing_type : rising_edge", "timing_type : combinational")
                    .replace("timing_type : falling_edge", "timing_type : combinational"), run_dir, "clock.lib")
    assert timing_report(clock, "typ", name, run_dir)["y_is_clock"] == "1"
    no_pulse = damaged(text.replace("timing_type : min_pulse_width;", "timing_type : minimum_period;"),
                       run_dir, "no_pulse.lib")
    assert timing_report(no_pulse, "typ", name, run_dir)["pulse"] == {}


# -------------------------------------------------------------------- writer, reader, seal

def small_library(values: list[list[float]]) -> liberty.Library:
    template = liberty.Template("lu_table_template", "T2", ["input_net_transition", "total_output_net_capacitance"],
                                [[0.1, 0.2], [0.01, 0.02]])
    y = liberty.Pin("Y", "output", function="A")
    y.timings.append(liberty.Timing("A", "combinational", "positive_unate",
                                    {"cell_rise": liberty.Table("T2", template.indices, values)}))
    cell = liberty.Cell("c", 1.0, [("A", 1.0), ("!A", 3.0)], [liberty.Pin("A", "input", capacitance=0.001, notes=["n"]), y],
                        comment="two\nlines", footprint="fp", dont_use=True)
    return liberty.Library("small", [("time_unit", "1ns"), ("delay_model", "table_lookup")],
                           [("capacitive_load_unit", "1,pf")], ("small", 1, 1.2, 25), [template], [cell])


def test_writer_round_trip_through_a_rename_with_a_seal(tmp_path):
    out = liberty.write(small_library([[1, 2], [3, 4]]), tmp_path / "small.lib")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["small.lib"]
    text = out.read_text()
    assert 'time_unit : "1ns";' in text and "delay_model : table_lookup;" in text
    assert 'cell_footprint : "fp";' in text and "dont_use : true;" in text and "/* n */" in text
    numbers = liberty.figures(liberty.read(out))
    assert numbers["library(small)/cell(c)/cell_leakage_power"] == 2.0
    assert numbers["library(small)/cell(c)/pin(Y)/timing(related_pin=A,timing_type=combinational)"
                   "/cell_rise(T2)/values[1][0]"] == 3.0
    assert liberty.seal_problem(text) is None
    assert "edited" in liberty.seal_problem(text.replace('"3, 4"', '"3, 4.001"'))
    assert "no seal" in liberty.seal_problem(text[:-10])


def test_writer_refuses_a_table_of_the_wrong_shape_and_a_comment_end(tmp_path):
    with pytest.raises(liberty.LibertyError, match="do not match its indices"):
        liberty.write(small_library([[1, 2, 3], [3, 4, 5]]), tmp_path / "bad.lib")
    library = small_library([[1, 2], [3, 4]])
    library.cells[0].comment = "a */ b"
    with pytest.raises(liberty.LibertyError, match="holds"):
        liberty.write(library, tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


def test_reader_names_the_cause():
    with pytest.raises(liberty.LibertyError, match="not a Liberty file"):
        liberty.parse("cell (x) { }")
    with pytest.raises(liberty.LibertyError, match="unbalanced"):
        liberty.parse("library (x) { cell (c) { area : 1; ")


def test_characterizer_refuses_bad_input(tmp_path):
    cell = description(CELLS[0])
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(liberty_char.CharacterizationError, match=f"no .subckt {cell.name}"):
        liberty_char.load_setup(netlist, cell, "typ")
    netlist.write_text(f".subckt {cell.name} {' '.join(reversed(cell.pins))}\n.ends\n")
    with pytest.raises(liberty_char.CharacterizationError, match="its description"):
        liberty_char.load_setup(netlist, cell, "typ")
    with pytest.raises(FileNotFoundError, match="does not exist"):
        liberty_char.load_setup(tmp_path / "missing.spice", cell, "typ")
    with pytest.raises(ValueError, match="unknown corner"):
        liberty_char.load_setup(netlist, cell, "hot")
    with pytest.raises(KeyError, match="unknown cell"):
        any_description("ek_nothing")
