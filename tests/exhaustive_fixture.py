"""The exhaustive tables a reduced characterization is held to (tests/test_44_reduced_states.py).

`cell_figures(text, cell)` reads one cell of a Liberty text as the comparison needs it:
every timing and internal_power table keyed `pin/related/timing_type/table` (the low
pulse width apart: it is `min_pulse_width` fall_constraint, kept but not compared), the
state named largest at each point of the tables over several states, every input pin's
capacitances and their ranges, leakage by `when`, and cell_leakage_power.

    python tests/exhaustive_fixture.py CELL LIBDIR COMMIT > tests/cases/exhaustive_states/CELL.json

wrote the fixture from the committed Liberty of commit COMMIT (the last whose tables are
the largest over every state), with the netlist sum each corner's cell records.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from elkeep import tech  # noqa: E402
from elkeep.characterization import liberty_char, liberty_tables  # noqa: E402
from elkeep.views import liberty  # noqa: E402

TABLE_GROUPS = ("timing", "internal_power")


def _grid(group: liberty.Group) -> list[list[float]]:
    return [liberty.numbers(row) for row in group.complex["values"][0]]


def cell_figures(text: str, cell: str) -> dict:
    """The figures of `cell` in a Liberty text (see the module docstring)."""
    library = liberty.parse(text)
    group = library.one("cell", cell)
    states = liberty_tables.recorded_states(text, cell)
    tables: dict[str, list[list[float]]] = {}
    largest: dict[str, object] = {}
    capacitance: dict[str, dict[str, float]] = {}
    for pin in group.find("pin"):
        name = pin.args[0]
        if pin.attributes.get("direction") == "input":
            capacitance[name] = {key: float(pin.attributes[key])
                                 for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
            for key in ("rise_capacitance_range", "fall_capacitance_range"):
                low, high = liberty.numbers(",".join(pin.complex[key][0]))
                capacitance[name][key] = [low, high]
        for kind in TABLE_GROUPS:
            for timing in pin.find(kind):
                # CLK's own internal power has no related pin: its `when` names it
                related = timing.attributes.get("related_pin", timing.attributes.get("when", "-")).strip('"')
                timing_type = timing.attributes.get("timing_type", kind)
                for table in timing.groups:
                    if "values" not in table.complex:
                        continue
                    key = f"{name}/{related}/{timing_type}/{table.kind}"
                    if key in tables:
                        raise ValueError(f"{cell}: two tables {key}")
                    tables[key] = _grid(table)
                    recorded = states.get((name, related, timing_type, table.kind))
                    if recorded and recorded["states"] > 1:
                        largest[key] = recorded["largest"]
    leakage = {g.attributes["when"].strip('"'): float(g.attributes["value"]) for g in group.find("leakage_power")}
    return {"tables": tables, "largest": largest, "capacitance": capacitance, "leakage": leakage,
            "cell_leakage_power": float(group.attributes["cell_leakage_power"])}


def main(argv: list[str]) -> int:
    cell, folder, commit = argv
    out = {"cell": cell, "made_from": f"lib/ at commit {commit}", "corners": {}}
    for corner in sorted(tech.CORNERS):
        text = (Path(folder) / f"{liberty_char.library_name(corner)}.lib").read_text()
        entry = cell_figures(text, cell)
        entry["netlist_sha256"] = liberty_char.recorded_provenance(text, cell)["netlist"]
        out["corners"][corner] = entry
    print(dumps(out))
    return 0


def dumps(value, indent: str = "") -> str:
    """JSON with one table, range or leakage figure per line (the fixture diffs by table)."""
    if isinstance(value, dict) and any(isinstance(v, (dict, list)) for v in value.values()):
        inner = indent + " "
        items = [f"{inner}{json.dumps(key)}: {dumps(value[key], inner)}" for key in sorted(value)]
        return "{\n" + ",\n".join(items) + "\n" + indent + "}"
    return json.dumps(value, sort_keys=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
