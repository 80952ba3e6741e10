"""One description per cell: what every view and check of that cell reads.

A domino cell is a `Domino`: its pins and their directions, its logic function, the
clock pin, which data pins are topmost (their devices sit at the dynamic node), the
device sizes, the floor plan, the class that draws it, and the kit's static cells it is
measured against. Layout, LVS (the hand schematic must carry the same pins), extraction,
the keeper rule, the functional check, Liberty, Verilog, LEF, the reports, the damage
tests and the block all read these fields; none of them names a cell.

Adding a domino cell is a description in a module of elkeep.cells (listed in its
module-level CELLS) plus its hand schematic schematics/<name>.cdl.

Other sizes: `dataclasses.replace(description, sizes=...)` and its `draw` draw the cell
with them (or raise a SizingError naming the field and kit rule they break), and
elkeep.cells.schematic.resized gives the hand schematic with the same sizes for LVS.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from elkeep.pcells.devices import snap

REPO = Path(__file__).resolve().parents[3]
SCHEMATICS = REPO / "schematics"


class DescriptionError(ValueError):
    """A cell description that contradicts itself (unknown pin, bad function, ...)."""


@functools.lru_cache(maxsize=None)
def _compiled(function: str):
    """A Liberty function of pins as Python code (compiled once: a wide gate's states are
    evaluated tens of thousands of times)."""
    return compile(re.sub(r"!", " not ", function.replace("&", " and ").replace("|", " or ")), function, "eval")


def verilog_of(expression: str) -> str:
    """A Liberty expression over pins (!, &, |, parentheses) in Verilog."""
    return expression.replace("&", " & ").replace("|", " | ").replace("!", "~")


@dataclass(frozen=True)
class DominoSizes:
    """Device sizes in um. Widths are totals; `*_fingers` says how many parallel gates
    of equal width carry them (a finger is width / fingers wide)."""
    input_width: float              # each data input's NMOS
    input_fingers: int
    foot_width: float               # the CLK NMOS under the evaluation network
    foot_fingers: int
    precharge_width: float          # PMOS, gate CLK, pulls the dynamic node to VDD
    keeper_width: float             # PMOS, gate Y, holds the dynamic node high
    inverter_nmos_width: float
    inverter_ratio: float           # P:N by width (the paper's high-skew inverter)
    inverter_nmos_fingers: int = 1
    inverter_pmos_fingers: int = 1
    precharge_fingers: int = 1

    @property
    def inverter_pmos_width(self) -> float:
        """inverter_nmos_width x inverter_ratio, each finger snapped to the grid: with one
        finger the width devices.skewed_inverter draws, with more every finger on the grid,
        so any positive ratio has a drawable width (the floor plan still bounds it)."""
        fingers = self.inverter_pmos_fingers
        return round(snap(self.inverter_nmos_width * self.inverter_ratio / fingers) * fingers, 3)

    def finger(self, total: float, fingers: int) -> float:
        return round(total / fingers, 3)


@dataclass(frozen=True)
class KitGate:
    """One kit standard cell of a static reference, its pins tied to nets."""
    cell: str
    pins: dict[str, str]            # kit pin -> net (inputs, the output; not VDD/VSS)


@dataclass(frozen=True)
class StaticReference:
    """Kit cells wired as the static gate a domino cell would replace (or sits beside).

    `inputs` are the nets the stimulus drives, in the order of the domino cell's data
    pins; `output` is the net loaded and measured. `timed` is the input whose rising
    edge (others at their non-controlling level) gives the reference's rising delay.
    """
    label: str
    gates: tuple[KitGate, ...]
    inputs: tuple[str, ...]
    output: str
    timed: str
    non_controlling: int            # level of the other inputs while `timed` rises

    @property
    def cells(self) -> list[str]:
        return sorted({gate.cell for gate in self.gates})


@dataclass(frozen=True)
class SpeedTargets:
    """Ratios to the reference's rising delay at the kit index points p0, p1, p3 (the
    diagonal of the kit's delay table: slew index = load index = 0, 1, 3), every corner
    of `corners`. `evaluation` bounds CLK->Y rise, `data` every data->Y rise."""
    evaluation: tuple[float, float, float]
    data: float
    points: tuple[int, int, int] = (0, 1, 3)
    corners: tuple[str, ...] = ("typ", "slow")


@dataclass(frozen=True)
class Domino:
    """A footed domino gate: Y = CLK & f(data pins); Y = 0 while CLK = 0."""
    name: str                        # ek_<gate>_r<ratio>_<drive>
    data_pins: tuple[str, ...]       # schematic order
    function: str                    # f over the data pins, Liberty syntax: A&B, A|B|...
    topmost: tuple[str, ...]         # data pins whose devices sit at the dynamic node
    sizes: DominoSizes
    plan: str                        # the floor plan, as the drawing class reads it
    draw: Callable                   # draw(description, layout) -> (cell, anchors)
    reference: StaticReference       # the speed and area comparison
    beside: tuple[StaticReference, ...] = ()   # further kit cells the report shows
    targets: SpeedTargets | None = None
    max_area: float | None = None    # um2
    # Y's rated load (pF, a kit index value): meant as the largest at which the gate evaluates
    # to and precharges from full swing within a 500 MHz half period at the slow corner
    # (tests/test_42_max_capacitance.py; a cell where it is not the largest is a row of
    # UNMET.md). The Liberty's max_capacitance, and the load of the checks that ask for full
    # swing.
    max_load: float = 0.0234
    footprint: str = ""              # Liberty cell_footprint (never a kit footprint)
    # data levels (f = 1) of the reports' evaluation and the keeper rule; the Liberty's
    # tables are the largest over the states liberty_char simulates, this one among them
    evaluation_state: tuple[int, ...] = ()
    # groups of data pins the pull-down network treats alike (an OR's parallel inputs, an
    # AND's series inputs): f depends on a group only through how many of its pins are at
    # 1 (checked below), so the characterizer simulates each count at the group's first
    # and last positions, each pin alone and a seeded sample of the others
    # (liberty_char.structure_states);
    # a pin in no group takes both levels in every state
    interchangeable: tuple[tuple[str, ...], ...] = ()
    clock: str = "CLK"
    output: str = "Y"
    supplies: tuple[str, str] = ("VDD", "VSS")
    notes: str = ""                  # one paragraph for the README and Verilog comment

    def __post_init__(self) -> None:
        if len(set(self.pins)) != len(self.pins):
            raise DescriptionError(f"{self.name}: a pin name repeats in {self.pins}")
        unknown = [pin for pin in self.topmost if pin not in self.data_pins]
        if unknown or not self.topmost:
            raise DescriptionError(f"{self.name}: topmost pins {self.topmost} must be data pins")
        used = set(re.findall(r"[A-Za-z_]\w*", self.function))
        if used != set(self.data_pins):
            raise DescriptionError(f"{self.name}: function {self.function!r} uses {sorted(used)}, "
                                   f"the data pins are {list(self.data_pins)}")
        if self.evaluation_state and (len(self.evaluation_state) != len(self.data_pins)
                                      or not self.logic(dict(zip(self.data_pins, self.evaluation_state)))):
            raise DescriptionError(f"{self.name}: evaluation_state {self.evaluation_state} "
                                   "must set f = 1")
        grouped = [pin for group in self.interchangeable for pin in group]
        if len(set(grouped)) != len(grouped) or set(grouped) - set(self.data_pins) or \
                any(len(group) < 2 for group in self.interchangeable):
            raise DescriptionError(f"{self.name}: interchangeable groups {self.interchangeable} must be "
                                   "disjoint groups of at least two data pins")
        for group in self.interchangeable:
            asymmetric = self.asymmetric_state(group)
            if asymmetric is not None:
                raise DescriptionError(f"{self.name}: {self.function!r} is not symmetric in {group}: "
                                       f"it differs between {asymmetric} and the same count of 1s "
                                       "at the group's first positions")
        if len(self.reference.inputs) != len(self.data_pins):
            raise DescriptionError(f"{self.name}: reference {self.reference.label} has "
                                   f"{len(self.reference.inputs)} inputs, the cell {len(self.data_pins)}")

    # ------------------------------------------------------------ pins
    @property
    def inputs(self) -> tuple[str, ...]:
        return self.data_pins + (self.clock,)

    @property
    def pins(self) -> tuple[str, ...]:
        """Every pin in schematic (.SUBCKT) order: data, clock, output, supplies."""
        return self.inputs + (self.output,) + self.supplies

    @property
    def directions(self) -> dict[str, str]:
        """Pin -> 'input' / 'output' / 'inout'."""
        out = {pin: "input" for pin in self.inputs}
        out[self.output] = "output"
        out.update({pin: "inout" for pin in self.supplies})
        return out

    # ------------------------------------------------------------ logic
    def logic(self, levels: dict[str, int]) -> int:
        """f of the data pins at these 0/1 levels (the evaluate-phase value of Y)."""
        missing = [pin for pin in self.data_pins if pin not in levels]
        if missing:
            raise DescriptionError(f"{self.name}: no level for {missing}")
        return int(bool(eval(_compiled(self.function), {"__builtins__": {}},  # noqa: S307 (pins and operators only)
                             {pin: bool(levels[pin]) for pin in self.data_pins})))

    def asymmetric_state(self, group: tuple[str, ...]) -> dict[str, int] | None:
        """A state of the data pins where f differs from f with the group's 1s moved to its
        first positions (None: f depends on the group only through its count of 1s)."""
        for number in range(2 ** len(self.data_pins)):
            levels = {pin: (number >> i) & 1 for i, pin in enumerate(self.data_pins)}
            count = sum(levels[pin] for pin in group)
            packed = {**levels, **{pin: int(n < count) for n, pin in enumerate(group)}}
            if self.logic(levels) != self.logic(packed):
                return levels
        return None

    def output_level(self, levels: dict[str, int]) -> int:
        """Y at these levels of the data pins and CLK: CLK & f."""
        return int(bool(levels[self.clock]) and bool(self.logic(levels)))

    def sensitizing(self, pin: str) -> dict[str, int]:
        """Levels of the other data pins under which Y follows `pin` (f(pin=0) = 0 and
        f(pin=1) = 1): the arc and check state of that pin. Among such states the one with
        the fewest pins at 1 (ties: earliest in pin order), so an OR's others are 0 and
        an AND's others are 1."""
        if pin not in self.data_pins:
            raise DescriptionError(f"{self.name}: {pin} is not a data pin")
        others = [p for p in self.data_pins if p != pin]
        best = None
        for number in range(2 ** len(others)):
            levels = {p: (number >> i) & 1 for i, p in enumerate(others)}
            if not self.logic({**levels, pin: 0}) and self.logic({**levels, pin: 1}):
                key = (sum(levels.values()), [-levels[p] for p in others])
                if best is None or key < best[0]:
                    best = (key, levels)
        if best is None:
            raise DescriptionError(f"{self.name}: Y never follows {pin}")
        return best[1]

    @property
    def liberty_function(self) -> str:
        return f"({self.clock}&({self.function}))"

    @property
    def verilog_expression(self) -> str:
        return f"{self.clock} & ({verilog_of(self.function)})"

    # ------------------------------------------------------------ files
    @property
    def schematic(self) -> Path:
        return SCHEMATICS / f"{self.name}.cdl"

    @property
    def keeper_width(self) -> float:
        return self.sizes.keeper_width


@dataclass(frozen=True)
class KitFlop:
    """A kit flop the reports set a flop beside (area, transistors)."""
    cell: str
    pins: dict[str, str]            # our pin -> the kit cell's pin


@dataclass(frozen=True)
class Flop:
    """An edge-triggered D flop: what every view and check of a flop reads.

    `next_state` and `clear` / `preset` are Liberty expressions over the input pins (the ff
    group's); `outputs` maps each output pin to IQ or IQN. The plan (an
    elkeep.cells.columns.ColumnPlan) is the layout, drawn by `draw`."""
    name: str
    clock: str
    inputs: tuple[str, ...]          # the other inputs, schematic order
    outputs: dict[str, str]          # output pin -> "IQ" / "IQN", schematic order
    next_state: str                  # Liberty, e.g. "D"
    plan: object                     # elkeep.cells.columns.ColumnPlan
    draw: Callable                   # draw(description, layout) -> (cell, anchors)
    clear: str = ""                  # Liberty, e.g. "!RESET_B" (asynchronous, to IQ = 0)
    preset: str = ""                 # asynchronous, to IQ = 1
    clock_edge: str = "rising"
    kit_flops: tuple[KitFlop, ...] = ()   # the reports' comparison
    max_area: float | None = None    # um2
    # the area aimed at, as a fraction of the first kit flop's area (its kit LEF SIZE); the
    # report judges it beside max_area
    area_aim_ratio: float | None = None
    footprint: str = ""
    supplies: tuple[str, str] = ("VDD", "VSS")
    # the hand schematic's nets the damage tests cut (master and slave storage), and the gate
    # nets of the keepers that hold them (the damage tests halve one)
    storage: tuple[str, ...] = ()
    keeper_gates: tuple[str, ...] = ()
    notes: str = ""

    def __post_init__(self) -> None:
        if len(set(self.pins)) != len(self.pins):
            raise DescriptionError(f"{self.name}: a pin name repeats in {self.pins}")
        if self.clock_edge not in ("rising", "falling"):
            raise DescriptionError(f"{self.name}: clock_edge {self.clock_edge!r} is not rising or falling")
        if not self.outputs or set(self.outputs.values()) - {"IQ", "IQN"}:
            raise DescriptionError(f"{self.name}: outputs {self.outputs} must map to IQ or IQN")
        for field_name in ("next_state", "clear", "preset"):
            used = set(re.findall(r"[A-Za-z_]\w*", getattr(self, field_name)))
            if used - set(self.inputs):
                raise DescriptionError(f"{self.name}: {field_name} {getattr(self, field_name)!r} uses "
                                       f"{sorted(used - set(self.inputs))}, not inputs {list(self.inputs)}")
        if not self.next_state:
            raise DescriptionError(f"{self.name}: no next_state")

    @property
    def pins(self) -> tuple[str, ...]:
        """Every pin in schematic (.SUBCKT) order: clock, inputs, outputs, supplies."""
        return (self.clock,) + self.inputs + tuple(self.outputs) + self.supplies

    @property
    def directions(self) -> dict[str, str]:
        out = {pin: "input" for pin in (self.clock,) + self.inputs}
        out.update({pin: "output" for pin in self.outputs})
        out.update({pin: "inout" for pin in self.supplies})
        return out

    def _value(self, expression: str, levels: dict[str, int]) -> int:
        text = re.sub(r"!", " not ", expression.replace("&", " and ").replace("|", " or "))
        return int(bool(eval(text, {"__builtins__": {}},  # noqa: S307 (pins and operators only)
                             {pin: bool(levels[pin]) for pin in self.inputs})))

    def step(self, state: int, levels: dict[str, int], edge: bool) -> int:
        """IQ after these input levels (and a clock edge if `edge`): clear wins, then
        preset, then the next state on an edge."""
        if self.clear and self._value(self.clear, levels):
            return 0
        if self.preset and self._value(self.preset, levels):
            return 1
        return self._value(self.next_state, levels) if edge else state

    def output_levels(self, state: int) -> dict[str, int]:
        return {pin: state if kind == "IQ" else 1 - state for pin, kind in self.outputs.items()}

    @property
    def schematic(self) -> Path:
        return SCHEMATICS / f"{self.name}.cdl"
