"""A Liberty test input written from cell descriptions: the shape of the Elkeep Liberty
(domino arcs as KIT-NOTES describes; constraint arcs non_seq_setup_rising/_falling,
non_seq_hold_falling on data pins and min_pulse_width on the clock, which carry no delay)
with made-up linear tables, delay = d0 + k_slew * slew + k_load * load. Not a
characterization result.

Made-up delays of data pins: topmost pins share one d0, each further non-topmost pin is
6 ps slower (the stack order), and every pin adds 0.1 ps per position so that no two
specparams are equal (a mix-up shows) while pins at one depth stay below the functional
check's 2 ps order threshold (symmetric, as the OR8).
"""
from __future__ import annotations

from pathlib import Path

from elkeep.cells.description import Domino

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)     # ns, the kit's delay index
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)           # pF

HEADER = """/* Test input written by tests/liberty_fixture.py from cell descriptions: made-up
   linear tables, delay = d0 + k_slew * slew + k_load * load. */
library (elkeep_fixture_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%s");
    index_2 ("%s");
  }
""" % (", ".join(f"{s:g}" for s in SLEWS), ", ".join(f"{c:g}" for c in LOADS))


def linear(d0: float, k_slew: float, k_load: float) -> list[list[float]]:
    return [[round(d0 + k_slew * s + k_load * c, 5) for c in LOADS] for s in SLEWS]


def arcs(cell: Domino) -> dict[tuple[str, str], list[list[float]]]:
    """(related pin, 'rise'|'fall') -> table of every delay arc of the fixture."""
    out = {(cell.clock, "rise"): linear(0.030, 0.200, 2.0),
           (cell.clock, "fall"): linear(0.025, 0.150, 3.0)}
    depth = 0
    for position, pin in enumerate(cell.data_pins):
        if pin not in cell.topmost:
            depth += 1
        out[(pin, "rise")] = linear(0.032 + 0.006 * depth + 0.0001 * position, 0.22, 2.0)
    return out


def table_text(kind: str, values: list[list[float]], indent: str) -> list[str]:
    rows = [", ".join(f"{v:.5f}" for v in row) for row in values]
    body = ",\\\n".join(f'{indent}  "{row}"' for row in rows)
    return [f"{indent}{kind} (delay_7x7) {{", f"{indent}  values (\\", body + ");", f"{indent}}}"]


def _constraint(related: str, timing_type: str, kind: str) -> list[str]:
    return ["      timing () {", f'        related_pin : "{related}";',
            f"        timing_type : {timing_type};",
            f'        {kind}_constraint (scalar) {{ values ("0.02"); }}', "      }"]


def cell_text(cell: Domino, tables: dict[tuple[str, str], list[list[float]]] | None = None) -> str:
    tables = tables or arcs(cell)
    lines = [f"  cell ({cell.name}) {{", "    area : 10.0;", "    dont_use : true;",
             f"    pin ({cell.clock}) {{", "      direction : input;", "      clock : true;",
             "      capacitance : 0.002;"]
    lines += _constraint(cell.clock, "min_pulse_width", "rise") + ["    }"]
    for pin in cell.data_pins:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.001;"]
        for timing_type, kind in (("non_seq_setup_rising", "fall"), ("non_seq_hold_falling", "rise"),
                                  ("non_seq_setup_falling", "rise")):
            lines += _constraint(cell.clock, timing_type, kind)
        lines.append("    }")
    lines += [f"    pin ({cell.output}) {{", "      direction : output;"]
    timings = [(cell.clock, "rising_edge", "", "rise"), (cell.clock, "falling_edge", "", "fall")]
    timings += [(pin, "combinational_rise", "positive_unate", "rise") for pin in cell.data_pins]
    for related, timing_type, sense, kind in timings:
        lines += ["      timing () {", f'        related_pin : "{related}";']
        if sense:
            lines.append(f"        timing_sense : {sense};")
        lines.append(f"        timing_type : {timing_type};")
        lines += table_text(f"cell_{kind}", tables[(related, kind)], "        ")
        lines.append("      }")
    lines += ["    }", "  }"]
    return "\n".join(lines) + "\n"


def library_text(cells: list[Domino]) -> str:
    return HEADER + "".join(cell_text(cell) for cell in cells) + "}\n"


def write(cells: list[Domino], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(cells))
    return path


def entry(values: list[list[float]], slew_ns: float, load_pf: float) -> float:
    """The table entry at an index point (slew, load)."""
    return values[SLEWS.index(slew_ns)][LOADS.index(load_pf)]
