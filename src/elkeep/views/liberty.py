"""Liberty: a small reader (the kit's files and ours) and the writer of our library.

The writer takes a `Library` (header modelled on the kit's Liberty: units, thresholds,
nominal conditions and the table templates, all read from the kit file) and our own cell
groups, and writes Liberty text to a temp file that is then renamed over the target.
Numbers are written as given with at most six significant digits (the characterizer
rounds its figures first, so the text does not carry numerical noise).

The last line of a written file is a seal: the SHA-256 of all the text above it. Any
edit of a committed file (a figure changed by hand, a table pasted from elsewhere)
breaks the seal; `seal_problem()` says so. Regeneration writes a new seal.

The reader parses Liberty into nested `Group`s; `figures()` flattens a file into
{path: number} so two files can be compared figure by figure (the regeneration check).
"""
from __future__ import annotations

import hashlib
import math
import re

from elkeep.files import write_text_atomic
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """A Liberty text that cannot be parsed, or a library that cannot be written."""


# ---------------------------------------------------------------------------- reader

@dataclass
class Group:
    """`kind (args) { ... }`: simple attributes, complex attributes and subgroups in order."""
    kind: str
    args: list[str]
    attributes: dict[str, str] = field(default_factory=dict)      # name : value
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # name (a, b); repeatable
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind: str, name: str) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"expected one {kind} ({name}) in {self.kind} ({','.join(self.args)}), found {len(found)}")
        return found[0]


_TOKEN = re.compile(r"""
    (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<cont>\\\s*\n)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
  | (?P<space>\s+)
""", re.S | re.X)


def _tokens(text: str) -> list[str]:
    out: list[str] = []
    pos = 0
    while pos < len(text):
        match = _TOKEN.match(text, pos)
        if not match:
            line = text.count("\n", 0, pos) + 1
            raise LibertyError(f"unexpected character {text[pos]!r} at line {line}")
        pos = match.end()
        kind = match.lastgroup
        if kind in ("comment", "cont", "space"):
            continue
        value = match.group()
        out.append(value[1:-1] if kind == "string" else value)
    return out


def parse(text: str) -> Group:
    """Parse Liberty text; return the top `library` group."""
    tokens = _tokens(text)
    position = 0

    def expect(token: str) -> None:
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            got = tokens[position] if position < len(tokens) else "end of file"
            raise LibertyError(f"expected {token!r}, got {got!r} (token {position})")
        position += 1

    def body(group: Group) -> None:
        nonlocal position
        while tokens[position] != "}":
            name = tokens[position]
            position += 1
            if tokens[position] == ":":
                position += 1
                value = tokens[position]
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                group.attributes[name] = value
                continue
            expect("(")
            args: list[str] = []
            while tokens[position] != ")":
                if tokens[position] != ",":
                    args.append(tokens[position])
                position += 1
            expect(")")
            if tokens[position] == "{":
                position += 1
                child = Group(name, args)
                body(child)
                expect("}")
                group.groups.append(child)
            else:
                if tokens[position] == ";":
                    position += 1
                group.complex.setdefault(name, []).append(args)

    if len(tokens) < 4 or tokens[0] != "library":
        raise LibertyError("not a Liberty file: it does not start with library (...)")
    position = 1
    expect("(")
    top = Group("library", [tokens[position]])
    position += 1
    expect(")")
    expect("{")
    try:
        body(top)
    except IndexError:
        raise LibertyError("Liberty text ends inside a group (unbalanced braces)") from None
    expect("}")
    return top


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty file {path} does not exist")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(text: str) -> list[float]:
    """'0.1, 0.2' -> [0.1, 0.2]."""
    return [float(word) for word in text.replace(",", " ").split()]


def _label(group: Group) -> str:
    """A name for a group that stays the same between two writes of the same library."""
    keys = [f"{key}={group.attributes[key]}" for key in ("related_pin", "timing_type", "when")
            if key in group.attributes]
    return f"{group.kind}({','.join(group.args + keys)})"


def figures(group: Group, prefix: str = "") -> dict[str, float]:
    """Every number of a library, keyed by its place: 'cell(x)/pin(Y)/timing(...)/cell_rise[2][3]'."""
    out: dict[str, float] = {}
    here = f"{prefix}/{_label(group)}" if prefix else _label(group)
    for name, value in group.attributes.items():
        try:
            out[f"{here}/{name}"] = float(value)
        except ValueError:
            pass
    for name, entries in group.complex.items():
        if name in ("values", "index_1", "index_2", "index_3") or name.endswith("_range"):
            for row_number, row in enumerate(entries[0]):
                for column, value in enumerate(numbers(row)):
                    out[f"{here}/{name}[{row_number}][{column}]"] = value
    seen: dict[str, int] = {}
    for child in group.groups:
        label = _label(child)
        count = seen.get(label, 0)
        seen[label] = count + 1
        child_prefix = here if count == 0 else f"{here}#{count}"
        out.update(figures(child, child_prefix))
    return out


# ---------------------------------------------------------------------------- model

@dataclass
class Template:
    """lu_table_template / power_lut_template as in the kit."""
    kind: str
    name: str
    variables: list[str]
    indices: list[list[float]]


@dataclass
class Table:
    """One lookup table: template name, its indices and values (rows by index_1)."""
    template: str
    indices: list[list[float]]
    values: list[list[float]]

    def check(self, where: str, partial: bool = False) -> None:
        if len(self.indices) == 1:
            shape_ok = len(self.values) == 1 and len(self.values[0]) == len(self.indices[0])
        else:
            shape_ok = (len(self.values) == len(self.indices[0])
                        and all(len(row) == len(self.indices[1]) for row in self.values))
        if not shape_ok:
            raise LibertyError(f"{where}: table values do not match its indices")
        for row in self.values:
            for value in row:
                if not math.isfinite(value) and not (partial and math.isnan(value)):
                    raise LibertyError(f"{where}: table holds a non-finite value {value}")


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table]           # cell_rise, rise_transition, rise_constraint ...
    notes: list[str] = field(default_factory=list)   # comments inside the timing group


@dataclass
class InternalPower:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]           # rise_power, fall_power
    notes: list[str] = field(default_factory=list)   # comments inside the internal_power group


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    rise_capacitance_range: tuple[float, float] | None = None
    fall_capacitance_range: tuple[float, float] | None = None
    max_transition: float | None = None
    min_capacitance: float | None = None
    max_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)
    powers: list[InternalPower] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)   # comment lines inside the pin group


@dataclass
class Cell:
    name: str
    area: float | None
    leakage: list[tuple[str, float]]   # (when, pW)
    pins: list[Pin]
    comment: str = ""                  # may hold several lines
    footprint: str | None = None       # cell_footprint
    dont_use: bool = False
    leakage_mean: float | None = None  # cell_leakage_power when `leakage` holds only some states

    @property
    def cell_leakage_power(self) -> float:
        if self.leakage_mean is not None:
            return self.leakage_mean
        return sum(value for _, value in self.leakage) / len(self.leakage)


@dataclass
class Library:
    name: str
    attributes: list[tuple[str, str]]          # simple attributes, written as given
    complex_attributes: list[tuple[str, str]]  # e.g. ("capacitive_load_unit", "1,pf")
    operating_conditions: tuple[str, float, float, float]  # name, process, voltage, temperature
    templates: list[Template]
    cells: list[Cell]
    comment: str = ""


# ---------------------------------------------------------------------------- kit header

# Library-level simple attributes taken from the kit's file (units, thresholds, nominal
# conditions, defaults that apply to our cells). Wire-load models are left out: the flows
# use parasitics, and our cells do not need them.
KIT_HEADER_ATTRIBUTES = (
    "delay_model", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "time_unit", "voltage_unit", "default_cell_leakage_power", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_leakage_power_density",
    "default_max_capacitance", "default_max_transition", "default_output_pin_cap",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process",
    "nom_temperature", "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
KIT_HEADER_COMPLEX = ("capacitive_load_unit",)


@dataclass
class KitHeader:
    """What our library takes from the kit's Liberty of the same corner."""
    attributes: dict[str, str]
    complex_attributes: dict[str, str]
    operating_conditions: tuple[str, float, float, float]
    templates: dict[str, Template]

    def pct(self, name: str) -> float:
        return float(self.attributes[name])

    def template(self, name: str) -> Template:
        if name not in self.templates:
            raise LibertyError(f"the kit's Liberty has no template {name}")
        return self.templates[name]


def excerpt(text: str, cell: str | None = None) -> str:
    """The library header of a large Liberty text, with one cell group if `cell` is given:
    what parse needs of the kit's files (their cells are 33k lines, slow to parse)."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        return text
    if cell is None:
        return text[:first.start()] + "}\n"
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.M)
    if not start:
        raise LibertyError(f"Liberty has no cell {cell}")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.M)
    end = start.end() + following.start() if following else text.rstrip().rfind("}")
    return text[:first.start()] + text[start.start():end] + "\n}\n"


def kit_header(path: Path) -> KitHeader:
    """Read units, thresholds, nominal conditions and templates from a kit Liberty file."""
    path = Path(path)
    library = parse(excerpt(path.read_text()))
    missing = [name for name in KIT_HEADER_ATTRIBUTES if name not in library.attributes]
    if missing:
        raise LibertyError(f"{path} lacks library attributes {missing}")
    attributes = {name: library.attributes[name] for name in KIT_HEADER_ATTRIBUTES}
    complex_attributes = {name: ",".join(library.complex[name][0]) for name in KIT_HEADER_COMPLEX}
    default = library.attributes.get("default_operating_conditions")
    conditions = library.one("operating_conditions", default) if default else library.find("operating_conditions")[0]
    operating = (conditions.args[0], float(conditions.attributes["process"]),
                 float(conditions.attributes["voltage"]), float(conditions.attributes["temperature"]))
    templates: dict[str, Template] = {}
    for group in library.groups:
        if group.kind in ("lu_table_template", "power_lut_template"):
            variables = [group.attributes[f"variable_{n}"] for n in (1, 2, 3)
                         if f"variable_{n}" in group.attributes]
            indices = [numbers(group.complex[f"index_{n}"][0][0]) for n in (1, 2, 3)
                       if f"index_{n}" in group.complex]
            templates[group.args[0]] = Template(group.kind, group.args[0], variables, indices)
    return KitHeader(attributes, complex_attributes, operating, templates)


# ---------------------------------------------------------------------------- writer

def _number(value: float) -> str:
    """Six significant digits, as the kit writes them."""
    if value == 0:
        return "0"
    return f"{value:.6g}"


def _comment(text: str, indent: str) -> list[str]:
    """A /* */ comment, one line or several (a '*/' inside would end it early)."""
    if "*/" in text:
        raise LibertyError(f"comment text holds '*/': {text!r}")
    lines = text.splitlines()
    if len(lines) == 1:
        return [f"{indent}/* {lines[0]} */"]
    return [f"{indent}/*"] + [f"{indent}   {line}".rstrip() for line in lines] + [f"{indent}*/"]


def _attribute_value(value: str) -> str:
    """Numbers and plain words bare (`table_lookup`), anything else quoted (`"1uA"`)."""
    try:
        float(value)
        return value
    except ValueError:
        return value if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value) else f'"{value}"'


def _quoted_list(values: list[float]) -> str:
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table_text(kind: str, table: Table, indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({table.template}) {{"]
    for number, index in enumerate(table.indices, start=1):
        lines.append(f"{indent}  index_{number} ({_quoted_list(index)});")
    rows = [_quoted_list(row) for row in table.values]
    lines.append(f"{indent}  values ( \\")
    for position, row in enumerate(rows):
        tail = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f"{indent}    {row}{tail}")
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")
    return lines


def _pin_text(pin: Pin, cell: str, partial: bool = False) -> list[str]:
    i = "    "
    lines = [f"{i}pin ({pin.name}) {{"]
    for note in pin.notes:
        lines += _comment(note, i + "  ")
    if pin.clock:
        lines.append(f"{i}  clock : true;")
    lines.append(f'{i}  direction : "{pin.direction}";')
    if pin.function:
        lines.append(f'{i}  function : "{pin.function}";')
    for name in ("min_capacitance", "max_capacitance", "max_transition", "capacitance",
                 "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"{i}  {name} : {_number(value)};")
        if name == "rise_capacitance" and pin.rise_capacitance_range:
            low, high = pin.rise_capacitance_range
            lines.append(f"{i}  rise_capacitance_range ({_number(low)}, {_number(high)});")
        if name == "fall_capacitance" and pin.fall_capacitance_range:
            low, high = pin.fall_capacitance_range
            lines.append(f"{i}  fall_capacitance_range ({_number(low)}, {_number(high)});")
    for timing in pin.timings:
        lines.append(f"{i}  timing () {{")
        for note in timing.notes:
            lines += _comment(note, i + "    ")
        lines.append(f'{i}    related_pin : "{timing.related_pin}";')
        if timing.timing_sense:
            lines.append(f"{i}    timing_sense : {timing.timing_sense};")
        lines.append(f"{i}    timing_type : {timing.timing_type};")
        for kind, table in timing.tables.items():
            table.check(f"{cell}/{pin.name}/{timing.related_pin}/{timing.timing_type}/{kind}", partial)
            lines += _table_text(kind, table, i + "    ")
        lines.append(f"{i}  }}")
    for power in pin.powers:
        lines.append(f"{i}  internal_power () {{")
        for note in power.notes:
            lines += _comment(note, i + "    ")
        if power.related_pin:
            lines.append(f'{i}    related_pin : "{power.related_pin}";')
        if power.when:
            lines.append(f'{i}    when : "{power.when}";')
        for kind, table in power.tables.items():
            table.check(f"{cell}/{pin.name}/power/{kind}", partial)
            lines += _table_text(kind, table, i + "    ")
        lines.append(f"{i}  }}")
    lines.append(f"{i}}}")
    return lines


def library_text(library: Library, partial: bool = False) -> str:
    """The library as Liberty text (without the seal). partial: tables may hold NaN for
    points that were not computed (a partial regeneration, never written to lib/)."""
    lines = []
    if library.comment:
        lines += ["/*"] + [f" {line}".rstrip() for line in library.comment.splitlines()] + ["*/", ""]
    lines.append(f"library ({library.name}) {{")
    for name, value in library.attributes:
        lines.append(f"  {name} : {_attribute_value(value)};")
    for name, value in library.complex_attributes:
        lines.append(f"  {name} ({value});")
    name, process, voltage, temperature = library.operating_conditions
    lines += [f"  operating_conditions ({name}) {{", f"    process : {_number(process)};",
              f"    temperature : {_number(temperature)};", f"    voltage : {_number(voltage)};",
              "  }", f"  default_operating_conditions : {name};"]
    for template in library.templates:
        lines.append(f"  {template.kind} ({template.name}) {{")
        for number, variable in enumerate(template.variables, start=1):
            lines.append(f"    variable_{number} : {variable};")
        for number, index in enumerate(template.indices, start=1):
            lines.append(f"    index_{number} ({_quoted_list(index)});")
        lines.append("  }")
    for cell in library.cells:
        if not cell.leakage:
            raise LibertyError(f"cell {cell.name} has no leakage states")
        lines.append(f"  cell ({cell.name}) {{")
        if cell.comment:
            lines += _comment(cell.comment, "    ")
        if cell.area is not None:
            lines.append(f"    area : {_number(cell.area)};")
        if cell.footprint:
            lines.append(f'    cell_footprint : "{cell.footprint}";')
        lines.append(f"    cell_leakage_power : {_number(cell.cell_leakage_power)};")
        if cell.dont_use:
            lines.append("    dont_use : true;")
        for when, value in cell.leakage:
            lines += ["    leakage_power () {", f"      value : {_number(value)};",
                      f'      when : "{when}";', "    }"]
        for pin in cell.pins:
            lines += _pin_text(pin, cell.name, partial)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------- seal

_SEAL = re.compile(r"/\* seal: sha256 ([0-9a-f]{64}) of the text above \*/\n\Z")


def _digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def sealed(text: str) -> str:
    """text with a last line holding the SHA-256 of text."""
    return text + f"/* seal: sha256 {_digest(text)} of the text above */\n"


def seal_problem(text: str) -> str | None:
    """None if the last line is a seal that matches the text above it, else what is wrong."""
    match = _SEAL.search(text)
    if not match:
        return "no seal line at the end (not written by elkeep.views.liberty, or cut short)"
    body = text[:match.start()]
    if _digest(body) != match.group(1):
        return "the seal does not match the text: the file was edited after it was written"
    return None


def write(library: Library, path: Path) -> Path:
    """Write the library to path, sealed, through a temp file and a rename (nothing lost
    on a crash)."""
    path = Path(path)
    text = library_text(library)
    parse(text)  # what we write must read back
    return write_text_atomic(path, sealed(text))
