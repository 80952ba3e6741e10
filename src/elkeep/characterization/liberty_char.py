"""Liberty characterization of Elkeep's footed domino cells with ngspice, from their
descriptions (elkeep.cells.description.Domino): no cell is named here.

Inputs: per cell a description and a netlist (the extracted `<cell>.pex.spice`, or the
hand CDL schematic, whose `M` lines become ngspice `X` calls), the corners of
`tech.CORNERS`. Table indices, thresholds and templates are read from the kit's Liberty
of the same corner. Output: one Liberty per corner holding every cell asked for.

What the description gives: the pins and their order, the clock, the output, the data
pins, the Liberty function (`liberty_function`; the states below follow from it), the
groups of interchangeable data pins (`interchangeable`), the evaluation state the reports
and the keeper rule use (`evaluation_state`, always among the simulated f = 1 states),
`max_load` (Y's rated load: its max_capacitance and the load of every check that asks for
full swing) and `footprint`. The area is the GDS outline's.

States from the gate's structure (issue 31). Every arc, check and pulse-width table is the
largest, point by point, over the states of the other pins in which it occurs that the
rule simulates (structure_states). For a group of interchangeable data pins (an OR's
parallel inputs, an AND's series inputs: the description checks that f depends on the
group only through its count of 1s) they are: each count of the group's pins at 1 at the
group's first and at its last positions, each pin alone, and SAMPLE_STATES more drawn with
a fixed seed (STATE_SEED); a pin in no group takes both levels; a cell with no group keeps
every state. Why it holds: the pins of a group drive the same kind of device in the same
place of the network, so the count decides a table and the position moves it only by the
wiring of each pin's own device; that wiring differs most with one input on (its own
device alone conducts, hence every pin alone), and the group's ends bound the positions
of the others. tests/test_44_reduced_states.py holds every table of the OR8 so made
against the run over every state (within one printed digit or 0.1%). The sets:
- CLK->Y rising_edge (the evaluation): the rule's f = 1 states of the data pins
  (evaluating_states), held;
- CLK->Y falling_edge (the precharge): each of them at the end of the evaluation, its
  inputs held through the precharge, and the same state with its 1s falling with CLK's
  falling edge (same start and ramp: the earliest a previous stage's precharge brings them
  down), both in the state's one job. An input falling at another time is not simulated.
  Held is the slow case: the inputs that stay on connect the stack's inner nodes to the
  dynamic node, which the precharge must then charge too;
- data->Y: the rule's states of the other data pins under which Y follows the pin
  (sensitizing_states; one for an AND or an OR); the checks of a pin the same;
- min_pulse_width: high over the f = 1 states; low after an evaluation of each count
  (low_pulse_states: the first of each count_class), its 1s falling with CLK's falling
  edge or held through the pulse, into each f = 0 state of the rule's set (mpw_low_job);
- pin capacitance over the rule's states of the other inputs (cap_states), leakage over
  the rule's states of every input (leakage_states).
Rise tables and energies of CLK come from the held states, fall tables from held and
falling ones. Each timing and internal_power group's comment names, per table and point,
the state at the largest and at the smallest (liberty_tables.state_notes; a state is one
character per data pin: 0 or 1 held, f a 1 falling with CLK, x the arc's own pin; a low
pulse's state is the evaluation before it, `>`, the state after; recorded_states reads
them back).

Measurement recipes. Input edges are linear ramps of full-swing time slew / (upper - lower
slew threshold); delays at the kit's input/output thresholds, transitions between its
slew thresholds. Inputs are ideal PWL sources behind 1 ohm (DRIVER_OHMS); the measured
pin voltage is the cell side.

Time step. Every transient but the capacitance and CLK-energy ones runs under ngspice's
local truncation error control (STEP_OPTIONS, tmax CONTROLLED_TMAX): small steps where
something moves, long ones where nothing does. It needs the charge tolerance chgtol at
1e-18 C: at ngspice's default (1e-14 C) the fF nodes of a cell never limit the step, so
the step is tmax everywhere (at 20 ps: 24% off, KIT-NOTES). The figures were taken at
tmax = min(slew / 50, 2 ps) and CHECK_STEP before (issue 6). The benchmark (`make bench`,
elkeep.characterization.charbench) runs the same decks at a fixed step 10x finer than
that and prints the seconds per table per core and the largest difference of every
delay, transition and constraint, against the target (1% or 0.5 ps, a constraint one
bisection bracket more). The former fixed step stays as each point's `step`: ngspice's
first step, the unit of END_PADS, and what the reference divides by 10.

- CLK->Y `rising_edge` (evaluate, cell_rise) and `falling_edge` (precharge, cell_fall):
  data at one state, CLK rises, Y rises; after Y settles CLK falls, Y falls.
- data->Y `combinational_rise` positive_unate: CLK high from t = 0 (the DC operating
  point, the dynamic node on its precharged branch: .nodeset v(y) = 0, checked from Y),
  the other data pins at one sensitizing state, the pin rises, Y rises. (Until issue 6 CLK
  rose 200 ps before the data edge. Starting from the operating point skips that edge;
  at the reference step it moved the AND2's A arc by at most 0.012% (typ, slew rows 0
  and 6), while the OR8's inner nodes had not settled in 200 ps: its F arc at slow moved
  by up to 1.3% (cell_rise, fastest slew, 1 fF) and 3.9% (rise_power, 1 fF).
  liberty_recheck's data arc, 0.4 ns after CLK, lies between: within 0.51% (delay) and
  1.5% (energy) of the new figures there.)
- Internal energy per arc point: supply energy over the event window, minus C_load*VDD^2
  when Y rises (that part charges the load: the 1/2 C V^2 per toggle that STA counts as
  switching power, twice per cycle); a falling Y draws no load charge from VDD.
- CLK pin internal energy in every state of the rule's set where Y stays 0 (f = 0).
- Pin capacitance (fix a): for each input pin, the charge its source delivers over a
  whole rising (falling) edge, divided by VDD, in every state of the other inputs (data
  and CLK) of the rule's set (cap_states), including the states where the edge switches Y (the Miller charge of the
  dynamic node is then counted). rise_capacitance_range / fall_capacitance_range are
  min..max over the states; rise_capacitance and fall_capacitance are the MAXIMA (a tool
  that ignores the ranges never under-counts a load); capacitance = the larger of the two.
  The pin's comment names the states of each range end. One ngspice process per pin
  loops the states (46 for a data pin of the OR8, 2^(inputs-1) = 256 before issue 31) with
  alterparam. The charge
  is integrated from the start of the edge to CAP_SETTLE (2 ns) after its end, edges of
  the kit's slew index 1 (0.0966 ns), 1 fF on Y. The window is part of the figure: the
  stack's inner nodes go on charging through subthreshold conduction for nanoseconds,
  so the window moves the figure (0.5 ns against 1 ns: up to 1.7%, slew index 4 against
  1: up to 1.5%, extracted AND2, slow corner). 2 ns holds the whole Miller charge of an
  edge that switches Y: each state checks that Y has settled (2%) at its end (the OR8's
  precharge with two inputs on takes more than 1 ns at the slow corner).
- Leakage: DC operating point in every state of the inputs of the rule's set
  (leakage_states), VDD * I(VDD); cell_leakage_power the mean over every state, each
  state not simulated taking the mean of its class (liberty_tables.leakage_mean). The dynamic node
  is bistable when CLK = 1 and f = 0; `.nodeset v(y)=0` selects the precharged branch
  (the state a real cycle reaches), checked from Y.
- Timing checks on each data pin relative to CLK, the other data pins at one sensitizing
  state (fix c). They
  are sequential checks (setup_/hold_rising/falling), not non_seq_*: OpenSTA's cycle
  accounting gives non-sequential checks no target edge (their required time is 0 in the
  launch cycle, whatever the clock's waveform), while a sequential check is timed against
  the right CLK edge (setup: the next edge after the launch; hold: the edge at or before
  it). They leave no time of a data edge unconstrained: a fall is forbidden between
  -setup_rising and +hold_rising around the CLK rise, a rise between -setup_falling and
  +hold_falling around the CLK fall.
  * `setup_rising` (fall_constraint): a 0 must be valid before the evaluation: the input
    falls 1->0 before CLK rises. setup = t50(CLK rise) - t50(input fall). Fails when the
    peak of Y exceeds GLITCH_FRACTION (10%) VDD. Smallest load (the most sensitive Y).
  * `hold_rising` (fall_constraint): a 1 must stay until the evaluation is done: the input
    falls after CLK rises. hold = t50(input fall) - t50(CLK rise). Passes when Y reaches
    SWING_FRACTION (90%) VDD (its peak until it settles after the last edge). Rated load.
  * `setup_falling` (rise_constraint): a rise during the evaluation (a cascaded domino
    input) must come early enough for Y to reach full swing before CLK falls.
    setup = t50(CLK fall) - t50(input rise). Passes when the peak of Y reaches 90% VDD.
    At Y's rated load (description.max_load, Y's max_capacitance), so Y reaches full
    swing at every legal load.
  * `hold_falling` (rise_constraint): a rise after the evaluation (for the next one) must
    come late enough: in an evaluation with the input at 0 the input rises after CLK
    falls. hold = t50(input rise) - t50(CLK fall). Fails when the peak of Y exceeds 10%
    VDD. Smallest load.
- CLK `min_pulse_width` (fix b; the kit's mpw_CONSTRAINT_4x4, indexed by the CLK slew,
  widths between the 50% points, at Y's rated load):
  * rise_constraint (high pulse): data at one f = 1 state, CLK pulses high; the pulse
    passes when Y reaches 90% VDD (full swing of the evaluation). The largest over them.
  * fall_constraint (low pulse): evaluated (CLK high from t = 0, Y = 1, the data at a
    state of low_pulse_states), the data go to an f = 0 state either with CLK's falling
    edge (same start and ramp) or held through the pulse, their ramp ending where CLK's
    rising edge begins; CLK pulses low; the pulse passes when Y is below 10% VDD
    low_pulse_width_after(max_load) after CLK's rising edge ends (1 ns + 25 ns/pF of
    load: the precharge brought the dynamic node back above the inverter's trip, so the
    keeper restores it). Held is the slow case: the inputs still on through the
    precharge, their fall at its end couples the dynamic node down with the precharge
    device turning off. The largest over every state.
  A width is at least one ramp (the pulse reaches the rail); the search starts there.
- Every check is a bisection of a fixed number of steps (at least BISECTION_STEPS, more
  for wide windows so the resolution is at most RESOLUTION); the reported value is the
  passing end. Check and pulse-width runs run under step control like the arcs, their
  first step CHECK_STEP (2 ps) whatever the slews. (Before, at a fixed tmax = CHECK_STEP,
  the check bounds at the fastest slews of the extracted AND2 equalled those with
  tmax = slew / 50 (0.37 ps) to within 0.6 ps; under step control the checks of both
  cells at every corner moved by at most one bracket from the fixed 2 ps ones. The low
  pulse width at 2 ps came out up to 0.76 ns too long at slew index 2 (a spurious
  failing run): at 0.5 ps, and under step control, the pulse passes at one ramp.)
  Each point checks it saw both a pass and a fail (a minimum pulse width may pass at
  its lower end, one ramp).
- dont_use : true and the description's cell_footprint on every cell (fix d), so that
  synthesis never maps static logic onto a domino cell and no resizer swaps one for a
  kit cell.

Rounding (determinism): every figure is rounded to SIGNIFICANT_DIGITS = 4 significant
digits before it is written. On one machine ngspice gives bit-identical results run to
run, whatever order Magic writes the netlist in; across machines the time grid can
differ. At fixed steps, moving it (tmax x (1 - 3e-7)) moved figures by at most 1.1e-5
relative, and an energy that is a difference (supply energy minus C*VDD^2) by more,
which with six digits flipped a last digit (issue 6: 0.0096921 vs 0.00969211). Four
digits put the quantum at 1e-4..1e-3 relative. Under step control the grid follows the
waveforms, so a perturbation moves it more: a load 1e-8 larger moved arc figures by at
most 7e-5 relative, the grid moved as above by at most 3e-4 (a last digit flipped in 1
of 441 figures, the AND2's arcs at fast): another machine's floating point may now and
then flip a last digit.

Provenance by what was simulated (for the regeneration check): each cell's comment
records the SHA-256 of the canonical netlist (elements sorted, instance names dropped:
Magic orders its elements differently from run to run), of every job's deck (name and
text: the netlist, the corner's models and supply, sources, measures and searches;
decks_fingerprint), of the code that turns the measurements into tables and writes them
(liberty_tables and the Liberty writer, their syntax without comments or docstrings, and
the description's fields it reads; tables_fingerprint), of the kit inputs (model files,
.spiceinit, the kit Liberty's header) and the ngspice version. The decks are made again,
not simulated, to compare: a change to this module that leaves every deck as it was, or
a comment anywhere, keeps a cell's figures. The file ends with a seal
(elkeep.views.liberty).

Running: one ngspice process per job (a CLK->Y state's tables held and falling, a data
arc's 7x7 tables, a check table, a pin's capacitance states, ...), looping its points. An arc job alters its sources and load in
place (`alter`, Job.alter) and drops each point's plot: a `reset` re-parses the deck with
the kit's model library (about 0.05 s a point); the other jobs move .param values with
alterparam/reset. Every job of every cell and
corner in one pool of `jobs` processes, the longest first, each in its own run folder
<run_root>/<cell>/<corner>/<job>/, where it keeps its results with the hash of its deck
(--resume reuses them: a stopped run goes on where it was). Progress lines name the
cell, the corner and the jobs done of the total; the end prints the cost per cell,
corner and kind of job. A measurement ngspice did not make, of the names a job's deck
measures or prints (a `meas` that failed, a result line that does not parse, a
bisection's judged value in any of its runs), fails its job with ngspice's lines
(elkeep.characterization.ngspice.Measurements).
"""
from __future__ import annotations

import argparse
import ast
import concurrent.futures
import functools
import hashlib
import itertools
import json
import math
import operator
import random
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from elkeep import tech
from elkeep.cells import any_description
from elkeep.cells.description import Domino
from elkeep.files import write_text_atomic
from elkeep.characterization import ngspice
from elkeep.signoff import pex
from elkeep.views import liberty
from elkeep.views.lef import outline_area

REPO = Path(__file__).resolve().parents[3]

# Kit template names (identifiers, not values: the indices are read from the kit file).
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
MPW_TEMPLATE = "mpw_CONSTRAINT_4x4"
PASSIVE_POWER_TEMPLATE = "passive_POWER_7x1ds1"
TEMPLATES = (DELAY_TEMPLATE, POWER_TEMPLATE, CONSTRAINT_TEMPLATE, MPW_TEMPLATE, PASSIVE_POWER_TEMPLATE)

MAX_STEP = 2e-12            # tmax cap (KIT-NOTES)
STEPS_PER_SLEW = 50         # tmax = slew / 50
BISECTION_STEPS = 10        # at least this many halvings (a count, not a tolerance) ...
RESOLUTION = 1e-12          # ... and more until the bracket is at most this wide
GLITCH_FRACTION = 0.10      # Y above 10% VDD = a glitch (noise rule of issue 2)
SWING_FRACTION = 0.90       # Y at 90% VDD = full swing
CHECK_STEP = MAX_STEP       # tmax of the check and pulse-width runs (see the docstring)
# Arc, check and pulse-width transients run under ngspice's local truncation error control
# (see the docstring): the charge tolerance and truncation factor of STEP_OPTIONS, tmax
# CONTROLLED_TMAX; a point's step (slew / 50 at most 2 ps, CHECK_STEP) is then ngspice's
# first step and the unit of END_PADS.
STEP_OPTIONS = [".option chgtol=1e-18 trtol=0.1"]
CONTROLLED_TMAX = 100e-12
CONTROLLED_STEPS = 400      # about so many steps a transient under step control takes (Job.weight)
CAP_SLEW_INDEX = 1          # capacitance edges: the kit's slew index 1 (0.0966 ns)
CAP_SETTLE = 2e-9           # after each capacitance edge (Y settled, checked; see the docstring)
START = 50e-12              # first edge; t = 0 is the DC operating point
CHECK_SETTLE = 0.5e-9       # after the last edge of a timing-check run (Y peaks within ~0.1 ns)
# Y must have settled before the next edge: 1 ns plus so much per pF of load (the
# high-skew inverter falls slower than it rises). Each point checks Y reached its rail
# (within SETTLED_FRACTION before a next edge, END_FRACTION at the end of a run), so a
# too-short window is an error, not a wrong figure.
SETTLE_BASE = 1e-9
SETTLE_RISE_PER_FARAD = 15e-9 / 1e-12
SETTLE_FALL_PER_FARAD = 25e-9 / 1e-12
CHECK_MARGIN = 0.5e-9       # bisection window beyond the two half ramps
LEAKAGE_CHUNK = 128         # operating points per leakage job
# States from the gate's structure (see the docstring): beside each count of an
# interchangeable group's pins at 1 at the group's first and last positions and each pin
# alone, so many other states drawn with a fixed seed.
SAMPLE_STATES = 4
STATE_SEED = 31
# A run ends so many time steps after its last judged instant. ngspice-45 now and then
# aborts a transient ("Timestep too small" on the VSS source's branch), at its stop time
# or in the middle, and then goes on: the measures that follow read a cut waveform (a
# window's integral stops at the abort, a bisection judges a missing value as a pass).
# Any abort in a job's output fails that run, and the job runs again as ATTEMPTS say:
# the cell's VSS on ground itself and VDD through SUPPLY_OHMS (no 0 V source whose
# branch ngspice cannot solve; on decks that ran clean both ways the bounds came out
# identical), then with longer paddings (they move nothing inside the windows). A job
# that aborts in every attempt is an error.
END_PADS = (10.0, 18.5, 27.3)
SUPPLY_OHMS = 0.01
ATTEMPTS = ((END_PADS[0], False), (END_PADS[0], True), (END_PADS[1], True), (END_PADS[2], True))
ABORT = "Timestep too small"
# Each input source drives its pin through 1 ohm: the extracted netlist couples the pins
# to each other, and a loop of ideal sources and capacitors stalled ngspice at a PWL corner
# ("timestep too small"). 1 ohm times a few fF is femtoseconds: no measurable delay.
DRIVER_OHMS = 1.0
# The code that turns measurements into tables and writes them: the sum of its syntax
# (comments and docstrings left out) is the provenance's `tables sha256`.
TABLE_SOURCES = ("src/elkeep/characterization/liberty_tables.py", "src/elkeep/views/liberty.py")


class CharacterizationError(RuntimeError):
    """A measurement failed or its result is not physical."""


# ------------------------------------------------------------------------ cells and netlists

def canonical_netlist(text: str, cell: str) -> str:
    """The .subckt of `cell` in a form that does not depend on the order an extractor
    writes elements in: continuations joined, comments dropped, instance names dropped
    (they number elements in writing order), the two nodes of a C or R sorted, elements
    sorted, then renamed <letter><index>. ngspice-ready (CDL `M` lines become `X` calls)."""
    lines = pex.joined_lines(ngspice.subckt_from_cdl(text))
    start = next((n for n, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]), None)
    if start is None:
        raise CharacterizationError(f"netlist has no .subckt {cell}")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].split()[0].lower() == ".ends"), None)
    if end is None:
        raise CharacterizationError(f".subckt {cell} has no .ends")
    header = " ".join(lines[start].split())
    header = ".subckt " + " ".join(header.split()[1:])
    bodies = []
    for line in lines[start + 1:end]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == ".":
            raise CharacterizationError(f".subckt {cell}: control line {line!r} inside the subckt")
        rest = words[1:]
        if kind in "CR" and len(rest) >= 3:
            rest = sorted(rest[:2]) + rest[2:]
        bodies.append((kind, " ".join(rest)))
    bodies.sort()
    counts: dict[str, int] = {}
    out = [header]
    for kind, rest in bodies:
        number = counts.get(kind, 0)
        counts[kind] = number + 1
        out.append(f"{kind}{number} {rest}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def _sha(text: str | bytes) -> str:
    return hashlib.sha256(text.encode() if isinstance(text, str) else text).hexdigest()


def description_fields(cell: Domino) -> dict:
    """What the characterizer reads of a description (its hash is part of the provenance)."""
    return {"name": cell.name, "pins": list(cell.pins), "inputs": list(cell.inputs),
            "data": list(cell.data_pins), "clock": cell.clock, "output": cell.output,
            "supplies": list(cell.supplies), "function": cell.liberty_function,
            "evaluation_state": list(cell.evaluation_state), "footprint": cell.footprint,
            "max_load": cell.max_load,
            "sensitizing_states": {pin: sensitizing_states(cell, pin) for pin in cell.data_pins}}


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", proc.stdout + proc.stderr)
    if not match:
        raise CharacterizationError(f"cannot read the ngspice version from `ngspice -v`: {proc.stdout!r}")
    return match.group()


@functools.lru_cache(maxsize=None)
def kit_fingerprint(corner: str) -> str:
    """SHA-256 of the kit inputs of a characterization: the low-voltage MOS model files,
    the PSP model code, the kit's .spiceinit and the header of the kit Liberty."""
    models = tech.kit_path("libs.tech/ngspice/models")
    files = sorted(p for p in models.iterdir() if "moslv" in p.name.lower())
    files += [tech.kit_path(tech.SPICEINIT), tech.kit_path("libs.tech/ngspice/osdi/psp103.osdi")]
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    digest.update(liberty.excerpt(tech.kit_liberty(corner).read_text()).encode())
    return digest.hexdigest()


def code_sum(text: str) -> str:
    """SHA-256 of a Python module's syntax tree with its docstrings dropped: a comment or
    a docstring does not move it, a changed line of code does."""
    tree = ast.parse(text)
    for node_ in ast.walk(tree):
        body = getattr(node_, "body", None)
        if (isinstance(node_, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)) and body
                and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant)
                and isinstance(body[0].value.value, str)):
            node_.body = body[1:] or [ast.Pass()]
    return _sha(ast.dump(tree))


def tables_fingerprint(cell: Domino) -> str:
    """The provenance's `tables sha256`: the code of TABLE_SOURCES (code_sum) and the
    description's fields the characterizer reads."""
    digest = hashlib.sha256()
    for source in TABLE_SOURCES:
        digest.update(source.encode() + b"\0" + code_sum((REPO / source).read_text()).encode() + b"\0")
    digest.update(json.dumps(description_fields(cell), sort_keys=True).encode())
    return digest.hexdigest()


def decks_fingerprint(setup: "Setup") -> str:
    """The provenance's `decks sha256`: every job's name and deck text (the netlist, the
    corner's models and supply, sources, measures and searches), in name order: what
    ngspice is given, made again without simulating."""
    digest = hashlib.sha256()
    for job in sorted(all_jobs(setup), key=lambda job: job.name):
        digest.update(job.name.encode() + b"\0" + deck_text(setup, job).encode() + b"\0")
    return digest.hexdigest()


# ------------------------------------------------------------------------ setup

@dataclass
class Setup:
    """Everything a characterization run needs, read once from the kit and the netlist."""
    cell: Domino
    corner: str
    vdd: float
    netlist_text: str          # canonical subckt text (ngspice-ready)
    netlist_label: str         # the netlist's file name
    kit: liberty.KitHeader

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def slews(self) -> list[float]:            # ns
        return self.kit.template(DELAY_TEMPLATE).indices[0]

    @property
    def loads(self) -> list[float]:            # pF
        return self.kit.template(DELAY_TEMPLATE).indices[1]

    @property
    def check_slews(self) -> list[float]:      # ns, constrained and related
        return self.kit.template(CONSTRAINT_TEMPLATE).indices[0]

    @property
    def mpw_slews(self) -> list[float]:        # ns, the CLK's
        return self.kit.template(MPW_TEMPLATE).indices[0]

    @property
    def swing_load(self) -> float:             # pF, Y's rated load (checked in load_setup)
        return self.cell.max_load

    def ramp(self, slew_ns: float) -> float:
        """Full-swing time (s) of a linear ramp with this 20-80 (kit thresholds) slew (ns).
        One ramp for both edges: load_setup checks the kit's rise and fall thresholds agree."""
        lower = self.kit.pct("slew_lower_threshold_pct_rise")
        upper = self.kit.pct("slew_upper_threshold_pct_rise")
        return slew_ns * 1e-9 / ((upper - lower) / 100.0)

    def level(self, name: str) -> float:
        return self.kit.pct(name) / 100.0 * self.vdd

    def levels(self, edge: str) -> tuple[float, float, float, float]:
        """V of the kit's input and output delay thresholds and lower and upper slew
        thresholds of a `rise` or `fall` edge."""
        return tuple(self.level(f"{name}_pct_{edge}") for name in (
            "input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"))

    @functools.cached_property
    def provenance(self) -> dict[str, str]:
        """The sums a Liberty records for the cell at this corner (provenance_comment)."""
        return {"netlist": _sha(self.netlist_text), "decks": decks_fingerprint(self),
                "tables": tables_fingerprint(self.cell), "kit": kit_fingerprint(self.corner),
                "simulator": ngspice_version()}


def load_setup(netlist: Path, cell: Domino, corner: str) -> Setup:
    if corner not in tech.CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {sorted(tech.CORNERS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} does not exist")
    raw = netlist.read_text()
    try:
        pins = pex.subckt_pins(ngspice.subckt_from_cdl(raw), cell.name)
    except KeyError:
        raise CharacterizationError(f"netlist {netlist} has no .subckt {cell.name}") from None
    if pins != list(cell.pins):
        raise CharacterizationError(f".subckt {cell.name} in {netlist} has pins {pins}, "
                                    f"its description {list(cell.pins)}")
    if not cell.evaluation_state:
        raise CharacterizationError(f"{cell.name}: the description has no evaluation_state")
    kit = liberty.kit_header(tech.kit_liberty(corner))
    spec = tech.CORNERS[corner]
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if kit.pct(f"{name}_rise") != kit.pct(f"{name}_fall"):
            raise CharacterizationError(f"kit {name}_rise != _fall: input ramps would need two slopes")
    if abs(kit.operating_conditions[2] - spec["vdd"]) > 1e-9 or abs(kit.operating_conditions[3] - spec["temp"]) > 1e-9:
        raise CharacterizationError(f"kit Liberty {kit.operating_conditions} does not match corner {corner} {spec}")
    for name in TEMPLATES:
        for axis, values in enumerate(kit.template(name).indices, start=1):
            # the decks take the smallest load as loads[0] (glitch checks, capacitance, CLK power)
            if any(b <= a for a, b in zip(values, values[1:])):
                raise CharacterizationError(f"kit template {name} index_{axis} {values} does not "
                                            "strictly ascend")
    loads = kit.template(DELAY_TEMPLATE).indices[1]
    if cell.max_load not in loads:
        raise CharacterizationError(f"{cell.name}: max_load {cell.max_load} pF is not a load index of the kit's "
                                    f"{DELAY_TEMPLATE} {loads}")
    return Setup(cell, corner, spec["vdd"], canonical_netlist(raw, cell.name), netlist.name, kit)


# ------------------------------------------------------------------------ states

def node(pin: str) -> str:
    return f"n_{pin.lower()}"


def source(pin: str) -> str:
    """The name of the voltage source that drives an input pin (for i(...))."""
    return f"v{node(pin)}"


def when_text(state: dict[str, int]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def all_states(pins: list[str] | tuple[str, ...]) -> list[dict[str, int]]:
    """Every 0/1 assignment of pins, the first pin changing fastest."""
    return [{pin: (number >> i) & 1 for i, pin in enumerate(pins)} for number in range(2 ** len(pins))]


def state_number(state: dict[str, int], pins: list[str] | tuple[str, ...]) -> int:
    """A state's place in all_states(pins) (the first pin is bit 0)."""
    return sum(state[pin] << i for i, pin in enumerate(pins))


@functools.lru_cache(maxsize=None)
def group_choices(group: tuple[str, ...]) -> list[frozenset[str]]:
    """The pins at 1 of the states the rule simulates for a group of interchangeable pins:
    each count at the group's first and at its last positions, each pin alone (with one
    input on, that input's own device and wiring decide: the OR8's exhaustive tables name
    A, B or H alone the largest), and SAMPLE_STATES others drawn with a fixed seed
    (STATE_SEED and the group's pins)."""
    m = len(group)
    ends = []
    for ones in [group[:count] for count in range(m + 1)] + [group[m - count:] for count in range(m + 1)] \
            + [(pin,) for pin in group]:
        if frozenset(ones) not in ends:
            ends.append(frozenset(ones))
    rest = [ones for number in range(2 ** m)
            if (ones := frozenset(pin for i, pin in enumerate(group) if number >> i & 1)) not in ends]
    drawn = random.Random(f"{STATE_SEED}/{' '.join(group)}").sample(rest, min(SAMPLE_STATES, len(rest)))
    return ends + drawn


def structure_states(cell: Domino, pins: list[str] | tuple[str, ...]) -> list[dict[str, int]]:
    """The states of `pins` the characterizer simulates, in all_states order: each group of
    the description's interchangeable pins (its pins among `pins`, at least two) at
    group_choices, every other pin at both levels. A cell with no such group: every state."""
    groups = [g for g in (tuple(p for p in group if p in pins) for group in cell.interchangeable) if len(g) > 1]
    grouped = {pin for group in groups for pin in group}
    options = [group_choices(group) for group in groups]
    options += [[frozenset(), frozenset([pin])] for pin in pins if pin not in grouped]
    states = [frozenset()]
    for choices in options:
        states = [ones | choice for ones in states for choice in choices]
    full = [{pin: int(pin in ones) for pin in pins} for ones in states]
    return sorted(full, key=lambda state: state_number(state, pins))


def count_class(cell: Domino, state: dict[str, int]) -> tuple:
    """What the rule holds equal between two states of the same pins: the count of 1s of
    each interchangeable group and the level of every other pin."""
    grouped = {pin for group in cell.interchangeable for pin in group}
    return (tuple(sum(state.get(pin, 0) for pin in group) for group in cell.interchangeable),
            tuple((pin, level) for pin, level in state.items() if pin not in grouped))


def quiet_states(cell: Domino) -> list[dict[str, int]]:
    """States of the data pins where f = 0 (Y stays 0 whatever CLK does), of the rule's set."""
    return [state for state in structure_states(cell, cell.data_pins) if not cell.logic(state)]


def evaluating_states(cell: Domino) -> list[dict[str, int]]:
    """States of the data pins where f = 1, of the rule's set and the description's
    evaluation_state: CLK's rising_edge arc occurs in each (and the precharge after it,
    the inputs held or falling)."""
    states = [state for state in structure_states(cell, cell.data_pins) if cell.logic(state)]
    if cell.evaluation_state and evaluation_levels(cell) not in states:
        states.append(evaluation_levels(cell))
        states.sort(key=lambda state: state_number(state, cell.data_pins))
    return states


def low_pulse_states(cell: Domino) -> list[dict[str, int]]:
    """The evaluations a low pulse starts from: of evaluating_states, the first of each
    count_class (for an OR8: one state per count of inputs at 1, its first positions)."""
    out, seen = [], set()
    for state in evaluating_states(cell):
        if count_class(cell, state) not in seen:
            seen.add(count_class(cell, state))
            out.append(state)
    return out


def sensitizing_states(cell: Domino, pin: str) -> list[dict[str, int]]:
    """States of the other data pins under which Y follows `pin` (f(pin=0) = 0, f(pin=1)
    = 1), of the rule's set: the data arc of the pin and its checks occur in each."""
    others = [p for p in cell.data_pins if p != pin]
    out = [state for state in structure_states(cell, others)
           if not cell.logic({**state, pin: 0}) and cell.logic({**state, pin: 1})]
    if not out:
        raise CharacterizationError(f"{cell.name}: Y never follows {pin}")
    return out


FALLING = "f"       # in a state label: the pin is 1 and falls with CLK (the precharge)
ARC_PIN = "x"       # in a state label: the arc's own pin


def state_label(cell: Domino, levels: dict[str, int], arc_pin: str | None = None, falling: bool = False) -> str:
    """A state as one character per data pin in pin order: 0 or 1 held, `f` a 1 that
    falls with CLK's falling edge, `x` the arc's own pin (levels need not hold it: a
    sensitizing state is one of the other pins)."""
    return "".join(ARC_PIN if pin == arc_pin else FALLING if falling and levels[pin] else str(levels[pin])
                   for pin in cell.data_pins)


def evaluation_levels(cell: Domino) -> dict[str, int]:
    return dict(zip(cell.data_pins, cell.evaluation_state))


def cap_states(cell: Domino, pin: str) -> list[dict[str, int]]:
    """The states of the inputs other than pin (data and CLK) of the rule's set, in pin order."""
    return structure_states(cell, [p for p in cell.inputs if p != pin])


def leakage_states(cell: Domino) -> list[dict[str, int]]:
    """The states of every input of the rule's set."""
    return structure_states(cell, cell.inputs)


def expected_after(cell: Domino, pin: str, state: dict[str, int]) -> tuple[int, int]:
    """Y after `pin` rises, then after it falls again, the others at `state`: a domino
    cell's Y stays high through the evaluation once the dynamic node has discharged."""
    high = cell.output_level({**state, pin: 1})
    if pin == cell.clock:
        return high, 0
    low = cell.output_level({**state, pin: 0})
    return high, int(high or low)


# ------------------------------------------------------------------------ decks

@dataclass
class Bisection:
    """Search of the parameter `off` between a failing and a passing end, `steps` halvings.

    `timing` holds control lines that, from `mid` (the value tried), set the vectors `tclk`
    (the parameter t_clk), `from` and `stop` (the window in which Y is judged). The value
    judged is the peak of Y in the window (`end` False) or Y at `stop` (`end` True); the
    point passes when it is at least `threshold` (`above`) or at most `threshold`.
    """
    low: float                     # fails here (the search never runs it)
    high: float                    # passes here
    timing: list[str]
    threshold: float
    above: bool
    end: bool = False
    may_pass_low: bool = False     # a pulse width may pass at its lower end

    @property
    def steps(self) -> int:
        return max(BISECTION_STEPS, math.ceil(math.log2((self.high - self.low) / RESOLUTION)))


@dataclass
class Point:
    """One transient of a job: parameter values, run length, step and the measurements."""
    key: str                       # suffix of the measurement names, e.g. '3_4'
    params: dict[str, float]
    stop: float
    step: float
    measures: list[str]            # ngspice control lines run after the tran
    bisection: Bisection | None = None


@dataclass
class Job:
    name: str                      # unique within a cell and corner; also its run folder
    family: str                    # arc, check, mpw, cap, power, leakage (cost report)
    sources: list[str]             # source and load lines using the params
    points: list[Point]
    analysis: str = "tran"         # or "op"
    params: dict[str, float] = field(default_factory=dict)   # defaults for .param
    controlled: bool = False       # under ngspice's step control (STEP_OPTIONS, tmax CONTROLLED_TMAX)
    alter: bool = False            # points move only sources and loads: altered in place, no reset

    @property
    def weight(self) -> float:
        """A rough cost (transients x simulated steps) to start the longest jobs first."""
        total = 0.0
        for point in self.points:
            runs = point.bisection.steps if point.bisection else 1
            length = (point.bisection.high - point.bisection.low + 2e-9) if point.bisection else point.stop
            if not point.step:
                steps = 1.0
            elif self.controlled:
                # under step control: the edges take a few hundred steps, the rest tmax each
                steps = CONTROLLED_STEPS + length / CONTROLLED_TMAX
            else:
                steps = length / point.step
            total += runs * steps
        return total


def time_step(slew_ns: float) -> float:
    return min(slew_ns * 1e-9 / STEPS_PER_SLEW, MAX_STEP)


def _value(x: float) -> str:
    return f"{x:.9g}"


def drive(pin: str, wave: str) -> list[str]:
    """A source for an input pin behind DRIVER_OHMS."""
    n = node(pin)
    return [f"{source(pin)} {n}_drv 0 {wave}", f"r{n} {n}_drv {n} {DRIVER_OHMS:g}"]


def level_of(level: int) -> str:
    return "{vdd}" if level else "0"


def ramp_wave(start: str, ramp: str, rising: bool) -> str:
    """A linear edge: the PWL corners are param expressions, so alterparam moves them."""
    v0, v1 = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"pwl(0 {v0} {{{start}}} {v0} {{{start}+{ramp}}} {v1})"


def pulse_wave(rise: str, fall: str, ramp: str, high: bool = True) -> str:
    """high: 0 -> VDD at `rise`, VDD -> 0 at `fall` (ramp starts); else VDD -> 0 -> VDD."""
    a, b = ("0", "{vdd}") if high else ("{vdd}", "0")
    return f"pwl(0 {a} {{{rise}}} {a} {{{rise}+{ramp}}} {b} {{{fall}}} {b} {{{fall}+{ramp}}} {a})"


def deck_text(setup: Setup, job: Job, looped: bool = True, pad: float = END_PADS[0],
              grounded: bool = False) -> str:
    """A batch deck for a job. looped: alterparam/reset per point; else one point, .param
    only. pad: time steps run past each judged stop; grounded: VSS on ground, VDD through
    SUPPLY_OHMS (see END_PADS)."""
    defaults = dict(job.params)
    defaults.update(job.points[0].params)
    if not looped and len(job.points) != 1:
        raise ValueError("an unlooped deck holds exactly one point")
    vdd, vss = setup.cell.supplies
    connection = " ".join("0" if grounded and pin == vss else node(pin) for pin in setup.cell.pins)
    lines = [
        f"* {setup.name} {setup.corner} {job.name}",
        ngspice.corner_header(setup.corner).rstrip(),
        setup.netlist_text.rstrip(),
    ]
    if defaults:
        lines.append(".param " + " ".join(f"{name}={_value(value)}" for name, value in defaults.items()))
    supplies = ([f"Vdd {node(vdd)}_source 0 {{vdd}}", f"Rvdd {node(vdd)}_source {node(vdd)} {_value(SUPPLY_OHMS)}"]
                if grounded else [f"Vdd {node(vdd)} 0 {{vdd}}", f"Vss {node(vss)} 0 0"])
    lines += [
        *supplies,
        f"X1 {connection} {setup.name}",
        *job.sources,
        f".nodeset v({node(setup.cell.output)})=0",
        *(STEP_OPTIONS if job.controlled else []),
        ".control",
        "set numdgt=12",
    ]
    y = node(setup.cell.output)
    for point in job.points:
        if looped and job.alter:
            lines += _alters(job.sources, point.params, setup.vdd)
        elif looped:
            for name, value in point.params.items():
                lines.append(f"alterparam {name}={_value(value)}")
            lines.append("reset")
        if point.bisection is None:
            if job.analysis == "op":
                lines.append("op")
            else:
                # a few steps past `stop`, so `find ... at=stop` has both neighbours
                lines.append(f"tran {_value(point.step)} {_value(point.stop + pad * point.step)} 0 "
                             f"{_value(CONTROLLED_TMAX if job.controlled else point.step)}")
            # the measures are printed: drop the plot (a job's plots would pile up in memory)
            lines += point.measures + ["destroy all"]
            continue
        b = point.bisection
        judge = (f"meas tran judged find v({y}) at=$&stop" if b.end
                 else f"meas tran judged max v({y}) from=$&from to=$&stop")
        passes = f"judged {'>' if b.above else '<'} {_value(b.threshold)}"
        lines += [
            f"let low = {_value(b.low)}",
            f"let high = {_value(b.high)}",
            "let sawpass = 0",
            "let sawfail = 0",
            f"repeat {b.steps}",
            "  let mid = (low + high) / 2",
        ] + [f"  {line}" for line in b.timing] + [
            "  alterparam off = $&mid",
            "  alterparam t_clk = $&tclk",
            "  reset",
            # the stop time a few steps past the judged instant (`find at=stop` needs both neighbours)
            f"  let runstop = stop + {_value(pad * point.step)}",
            f"  tran {_value(point.step)} $&runstop 0 {_value(CONTROLLED_TMAX if job.controlled else point.step)}",
            f"  {judge}",
            f"  if {passes}",
            "    let high = mid",
            "    let sawpass = 1",
            "  else",
            "    let low = mid",
            "    let sawfail = 1",
            "  end",
            "end",
            f"let bound_{point.key} = high",
            f"let sawpass_{point.key} = sawpass",
            f"let sawfail_{point.key} = sawfail",
            f"print bound_{point.key} sawpass_{point.key} sawfail_{point.key}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _evaluate(text: str, values: dict[str, float]) -> float:
    """A {param} expression of a source line (names, numbers, + - * /)."""
    def walk(n):
        if isinstance(n, ast.Expression):
            return walk(n.body)
        if isinstance(n, ast.BinOp) and type(n.op) in _OPERATORS:
            return _OPERATORS[type(n.op)](walk(n.left), walk(n.right))
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.USub):
            return -walk(n.operand)
        if isinstance(n, ast.Constant):
            return float(n.value)
        if isinstance(n, ast.Name):
            return values[n.id]
        raise ValueError(f"cannot evaluate {text!r}")
    return walk(ast.parse(text, mode="eval"))


def _alters(sources: list[str], params: dict[str, float], vdd: float) -> list[str]:
    """Control lines that set every source and load line using a parameter to its value
    at `params` (alter in place: no reset, so no re-parsing of the deck per point)."""
    values = dict(params, vdd=vdd)
    out = []
    for line in sources:
        expressions = re.findall(r"\{([^}]*)\}", line)
        if not any(set(re.findall(r"[a-z_]\w*", text, re.I)) & params.keys() for text in expressions):
            continue
        name, body = line.split()[0], line.split(None, 3)[3]
        body = re.sub(r"\{([^}]*)\}", lambda m: _value(_evaluate(m.group(1), values)), body)
        if body.lower().startswith("pwl("):
            out.append(f"alter @{name}[pwl] = [ {body[4:-1]} ]")
        else:
            out.append(f"alter {name} = {body}")
    return out


def settle_time(load_pf: float, rising: bool) -> float:
    per_farad = SETTLE_RISE_PER_FARAD if rising else SETTLE_FALL_PER_FARAD
    return SETTLE_BASE + per_farad * load_pf * 1e-12


def _dc_sources(levels: dict[str, int]) -> list[str]:
    return [line for pin, level in levels.items() for line in drive(pin, level_of(level))]


# --- CLK->Y: evaluate (rise) and precharge (fall) in one transient per point, one job per state.
HELD, FALLS = "", "f"        # point key prefixes of a CLK->Y job: the 1s held, or falling with CLK


def clock_arc_job(setup: Setup, levels: dict[str, int]) -> Job:
    """The CLK->Y tables in one state of the data pins (f = 1): CLK rises, Y rises; after Y
    settles CLK falls, Y falls. Each point twice: the 1s held (keys `<row>_<column>`), and
    the 1s falling with CLK's falling edge (same start and ramp; the fastest the input
    discipline lets a previous stage precharge them; keys `f<row>_<column>`), where only
    the precharge is measured (the evaluation is the held one's)."""
    cell = setup.cell
    clk, y = node(cell.clock), node(cell.output)
    vin, vout, low, high = setup.levels("rise")
    vin_f, vout_f, low_f, high_f = setup.levels("fall")
    points = []
    for prefix in (HELD, FALLS):
        for row, slew in enumerate(setup.slews):
            ramp = setup.ramp(slew)
            for column, load in enumerate(setup.loads):
                key = f"{prefix}{row}_{column}"
                rise_at = START
                fall_at = rise_at + ramp + settle_time(load, rising=True)
                stop = fall_at + ramp + settle_time(load, rising=False)
                evaluation = [] if prefix == FALLS else [
                    f"meas tran cr_{key} trig v({clk}) val={_value(vin)} rise=1 targ v({y}) val={_value(vout)} rise=1",
                    f"meas tran tr_{key} trig v({y}) val={_value(low)} rise=1 targ v({y}) val={_value(high)} rise=1",
                    f"meas tran qr_{key} integ i(vdd) from={_value(rise_at)} to={_value(fall_at)}"]
                points.append(Point(key, {"ramp": ramp, "cload": load * 1e-12, "t_rise": rise_at, "t_fall": fall_at,
                                          "drop": float(prefix == FALLS)}, stop, time_step(slew), evaluation + [
                    f"meas tran cf_{key} trig v({clk}) val={_value(vin_f)} fall=1 targ v({y}) val={_value(vout_f)} fall=1",
                    f"meas tran tf_{key} trig v({y}) val={_value(high_f)} fall=1 targ v({y}) val={_value(low_f)} fall=1",
                    f"meas tran qf_{key} integ i(vdd) from={_value(fall_at)} to={_value(stop)}",
                    f"meas tran yhigh_{key} find v({y}) at={_value(fall_at)}",
                    f"meas tran ylow_{key} find v({y}) at={_value(stop)}",
                ]))
    sources = []
    for pin, level in levels.items():
        # a 1 ends at VDD (held, drop = 0) or at 0 (falling, drop = 1)
        wave = "pwl(0 {vdd} {t_fall} {vdd} {t_fall+ramp} {vdd-drop*vdd})" if level else level_of(level)
        sources += drive(pin, wave)
    sources += drive(cell.clock, pulse_wave("t_rise", "t_fall", "ramp")) + [f"Cload {y} 0 {{cload}}"]
    return Job(f"clk_arc_{state_label(cell, levels)}", "arc", sources, points, controlled=True, alter=True)


def clock_arc_states(cell: Domino) -> list[tuple[dict[str, int], bool]]:
    """(levels, falling) of every CLK->Y table state: each f = 1 state of the rule's set
    held, then each with its 1s falling with CLK (both in the state's one job)."""
    states = evaluating_states(cell)
    return [(levels, False) for levels in states] + [(levels, True) for levels in states]


def data_arc_job(setup: Setup, pin: str, levels: dict[str, int]) -> Job:
    """The pin's rise with the other data pins at `levels` (Y follows the pin), CLK high."""
    cell = setup.cell
    vin, vout, low, high = setup.levels("rise")
    n, y = node(pin), node(cell.output)
    points = []
    for row, slew in enumerate(setup.slews):
        ramp = setup.ramp(slew)
        for column, load in enumerate(setup.loads):
            key = f"{row}_{column}"
            data_at = START
            stop = data_at + ramp + settle_time(load, rising=True)
            points.append(Point(key, {"ramp": ramp, "cload": load * 1e-12, "t_data": data_at},
                                stop, time_step(slew), [
                f"meas tran cr_{key} trig v({n}) val={_value(vin)} rise=1 targ v({y}) val={_value(vout)} rise=1",
                f"meas tran tr_{key} trig v({y}) val={_value(low)} rise=1 targ v({y}) val={_value(high)} rise=1",
                f"meas tran qr_{key} integ i(vdd) from={_value(data_at)} to={_value(stop)}",
                f"meas tran ybefore_{key} find v({y}) at={_value(data_at)}",
                f"meas tran yhigh_{key} find v({y}) at={_value(stop)}",
            ]))
    sources = (_dc_sources(levels) + drive(pin, ramp_wave("t_data", "ramp", rising=True))
               + drive(cell.clock, "{vdd}") + [f"Cload {y} 0 {{cload}}"])
    return Job(f"data_{pin.lower()}_arc_{state_label(cell, levels, arc_pin=pin)}", "arc",
               sources, points, controlled=True, alter=True)


# --- pin capacitance (every state of the other inputs) and CLK energy while Y stays 0.
def _pulse_points(setup: Setup, pin: str, states: list[dict[str, int]], slews: list[float],
                  what: str) -> list[Point]:
    cell = setup.cell
    y, src = node(cell.output), source(pin)
    settle = CAP_SETTLE if what == "cap" else SETTLE_BASE
    points = []
    for state_number, state in enumerate(states):
        for slew_number, slew in enumerate(slews):
            key = f"{state_number}_{slew_number}"
            ramp = setup.ramp(slew)
            rise_at = START
            fall_at = rise_at + ramp + settle
            stop = fall_at + ramp + settle
            params = {"ramp": ramp, "t_rise": rise_at, "t_fall": fall_at}
            params.update({f"l_{other.lower()}": level * setup.vdd for other, level in state.items()})
            if what == "cap":
                measures = [f"meas tran qin_r_{key} integ i({src}) from={_value(rise_at)} to={_value(fall_at)}",
                            f"meas tran qin_f_{key} integ i({src}) from={_value(fall_at)} to={_value(stop)}"]
            else:
                measures = [f"meas tran qr_{key} integ i(vdd) from={_value(rise_at)} to={_value(fall_at)}",
                            f"meas tran qf_{key} integ i(vdd) from={_value(fall_at)} to={_value(stop)}",
                            f"meas tran ypeak_{key} max v({y}) from=0 to={_value(stop)}"]
            measures += [f"meas tran yr_{key} find v({y}) at={_value(fall_at)}",
                         f"meas tran yf_{key} find v({y}) at={_value(stop)}"]
            points.append(Point(key, params, stop, time_step(slew), measures))
    return points


def _pulse_sources(setup: Setup, pin: str, others: list[str]) -> list[str]:
    lines = [line for other in others for line in drive(other, f"{{l_{other.lower()}}}")]
    return lines + drive(pin, pulse_wave("t_rise", "t_fall", "ramp")) + [f"Cload {node(setup.cell.output)} 0 {_value(setup.loads[0] * 1e-12)}"]


def cap_job(setup: Setup, pin: str) -> Job:
    states = cap_states(setup.cell, pin)
    others = [p for p in setup.cell.inputs if p != pin]
    job = Job(f"cap_{pin.lower()}", "cap", _pulse_sources(setup, pin, others),
              _pulse_points(setup, pin, states, [setup.slews[CAP_SLEW_INDEX]], "cap"))
    job.params = {f"l_{other.lower()}": 0.0 for other in others}
    return job


def clock_power_job(setup: Setup) -> Job:
    cell = setup.cell
    job = Job("clk_power", "power", _pulse_sources(setup, cell.clock, list(cell.data_pins)),
              _pulse_points(setup, cell.clock, quiet_states(cell), setup.slews, "power"))
    job.params = {f"l_{pin.lower()}": 0.0 for pin in cell.data_pins}
    return job


def leakage_jobs(setup: Setup) -> list[Job]:
    cell = setup.cell
    states = leakage_states(cell)
    jobs = []
    for chunk, first in enumerate(range(0, len(states), LEAKAGE_CHUNK)):
        points = []
        for number in range(first, min(first + LEAKAGE_CHUNK, len(states))):
            params = {f"l_{pin.lower()}": level * setup.vdd for pin, level in states[number].items()}
            points.append(Point(str(number), params, 0.0, 0.0, [
                f"let ivdd_{number} = i(vdd)", f"let yop_{number} = v({node(cell.output)})",
                f"print ivdd_{number} yop_{number}"]))
        sources = [line for pin in cell.inputs for line in drive(pin, f"{{l_{pin.lower()}}}")]
        job = Job(f"leakage{chunk}", "leakage", sources + [f"Cload {node(cell.output)} 0 1e-15"], points, analysis="op")
        job.params = {f"l_{pin.lower()}": 0.0 for pin in cell.inputs}
        jobs.append(job)
    return jobs


# --- timing checks on a data pin relative to CLK, and CLK's minimum pulse widths.
def _later(name: str, first: str, second: str) -> list[str]:
    """Control lines: let name = the larger of two expressions."""
    return [f"let {name} = {first}", f"if {second} > {name}", f"  let {name} = {second}", "end"]


CHECK_KINDS = {
    # kind: (timing_type, table); see the docstring
    "setup_r": ("setup_rising", "fall_constraint"),      # a 0 valid before CLK rises (glitch, smallest load)
    "hold_r": ("hold_rising", "fall_constraint"),        # a 1 kept until Y's full swing (largest load)
    "setup_f": ("setup_falling", "rise_constraint"),     # a rise early enough for full swing (largest load)
    "hold_f": ("hold_falling", "rise_constraint"),       # a rise after CLK falls leaves Y low (smallest load)
}
SWING_CHECKS = ("hold_r", "setup_f")                     # judged on full swing at the largest load


def check_job(setup: Setup, pin: str, kind: str, levels: dict[str, int]) -> Job:
    """A check table (rows by constrained slew, columns by related slew) with the other
    data pins at `levels` (a state of sensitizing_states), see CHECK_KINDS and the
    docstring.

    Each run starts just before its earlier edge, so a run lasts |offset| + the ramps +
    CHECK_SETTLE instead of the whole window.
    """
    if kind not in CHECK_KINDS:
        raise ValueError(f"unknown check kind {kind!r}")
    cell = setup.cell
    n, clk = node(pin), cell.clock
    load = setup.swing_load if kind in SWING_CHECKS else setup.loads[0]
    points = []
    first = _value(START)
    for row, column in itertools.product(range(len(setup.check_slews)), repeat=2):
        ramp_c = setup.ramp(setup.check_slews[row])
        related_slew = setup.check_slews[column]
        key = f"{row}_{column}"
        ramp_r = setup.ramp(related_slew)
        half_c, half_r = _value(ramp_c / 2), _value(ramp_r / 2)
        step = CHECK_STEP
        settle = _value(CHECK_SETTLE)
        window = (ramp_c + ramp_r) / 2 + CHECK_MARGIN
        if kind.startswith("setup"):
            # CLK 50% at tclk; the input's 50% at tclk - off; the earlier edge starts at START.
            timing = (_later("tclk", f"{first} + {half_r}", f"{first} + mid + {half_c}")
                      + _later("last", f"tclk + {half_r}", f"tclk - mid + {half_c}"))
        else:
            # CLK 50% at tclk, the input's 50% at tclk + off.
            timing = (_later("tclk", f"{first} + {half_r}", f"{first} + {half_c} - mid")
                      + _later("last", f"tclk + {half_r}", f"tclk + mid + {half_c}"))
        # the peak of Y is judged until 0.5 ns after the last edge; hold_rising waits for Y
        # to settle (after the input falls late, Y may still be rising at the largest load)
        if kind == "hold_r":
            settle = _value(settle_time(load, rising=True))
        timing += [f"let stop = last + {settle}", "let from = 0"]
        if kind in SWING_CHECKS:
            high = (ramp_c + ramp_r) / 2 + settle_time(load, rising=True)
            search = Bisection(-window, high, timing, SWING_FRACTION * setup.vdd, above=True)
        else:
            search = Bisection(-window, window, timing, GLITCH_FRACTION * setup.vdd, above=False)
        params = {"ramp_c": ramp_c, "ramp_r": ramp_r, "t_clk": START + window, "off": 0.0}
        points.append(Point(key, params, 0.0, step, [], search))
    if kind in ("setup_r", "hold_r"):
        # precharged (CLK = 0, Y = 0 at t = 0); the input falls 1 -> 0 at tclk - off (setup)
        # or tclk + off (hold), CLK rises at tclk
        sign = "-" if kind == "setup_r" else "+"
        sources = drive(pin, f"pwl(0 {{vdd}} {{t_clk{sign}off-ramp_c/2}} {{vdd}} {{t_clk{sign}off+ramp_c/2}} 0)")
        sources += drive(clk, "pwl(0 0 {t_clk-ramp_r/2} 0 {t_clk+ramp_r/2} {vdd})")
    else:
        # an evaluation with the input at 0: CLK = 1 from t = 0, the dynamic node on its
        # precharged branch (.nodeset; a wrong branch would fail every offset and be
        # reported); CLK falls at tclk, the input rises at tclk + off (hold) / - off (setup)
        sign = "+" if kind == "hold_f" else "-"
        sources = drive(pin, f"pwl(0 0 {{t_clk{sign}off-ramp_c/2}} 0 {{t_clk{sign}off+ramp_c/2}} {{vdd}})")
        sources += drive(clk, "pwl(0 {vdd} {t_clk-ramp_r/2} {vdd} {t_clk+ramp_r/2} 0)")
    sources += _dc_sources(levels) + [f"Cload {node(cell.output)} 0 {_value(load * 1e-12)}"]
    label = state_label(cell, levels, arc_pin=pin)
    return Job(f"{kind}_{n[2:]}_{label}", "check", sources, points, controlled=True)


def mpw_high_job(setup: Setup, levels: dict[str, int]) -> Job:
    """CLK high pulses, the data pins at `levels` (f = 1): Y must reach 90% VDD (rated load)."""
    cell = setup.cell
    load = setup.swing_load
    points = []
    for column, slew in enumerate(setup.mpw_slews):
        ramp = setup.ramp(slew)
        half = _value(ramp / 2)
        timing = [f"let tclk = {_value(START + ramp / 2)}",
                  f"let stop = tclk + mid + {half} + {_value(CHECK_SETTLE)}", "let from = 0"]
        search = Bisection(ramp, ramp + settle_time(load, rising=True), timing,
                           SWING_FRACTION * setup.vdd, above=True, may_pass_low=True)
        points.append(Point(str(column), {"ramp_r": ramp, "t_clk": START + ramp / 2, "off": 2 * ramp},
                            0.0, CHECK_STEP, [], search))
    sources = _dc_sources(levels) + drive(
        cell.clock, "pwl(0 0 {t_clk-ramp_r/2} 0 {t_clk+ramp_r/2} {vdd} {t_clk+off-ramp_r/2} {vdd} {t_clk+off+ramp_r/2} 0)")
    return Job(f"mpw_high_{state_label(cell, levels)}", "mpw",
               sources + [f"Cload {node(cell.output)} 0 {_value(load * 1e-12)}"], points, controlled=True)


LOW_PULSE_ENDS = (("f", False), ("h", True))    # point key prefix, the 1s held until CLK rises


def low_pulse_label(cell: Domino, before: dict[str, int], held: bool, after: dict[str, int]) -> str:
    """A low pulse's state: the evaluation before it (its 1s `f` when they fall with CLK's
    falling edge, 1 when they are held until its rising edge), `>`, the f = 0 state after."""
    return f"{state_label(cell, before, falling=not held)}>{state_label(cell, after)}"


def low_pulse_width_after(load_pf: float) -> float:
    """How long after the end of CLK's rising edge a low pulse is judged (Y must then be
    under GLITCH_FRACTION VDD): the settling window of a falling Y at this load."""
    return settle_time(load_pf, rising=False)


def mpw_low_job(setup: Setup, before: dict[str, int]) -> Job:
    """CLK low pulses after an evaluation at `before` (f = 1: CLK high from t = 0, Y = 1 at
    the operating point): the data go to each f = 0 state of quiet_states, either with
    CLK's falling edge (same start and ramp) or held through the pulse, their ramp (CLK's)
    ending where CLK's rising edge begins (the latest a 0 can arrive without the foot and
    the input conducting together); after the pulse Y must be under 10% VDD
    low_pulse_width_after(rated load) after CLK's rise ends. Points
    `<f|h><quiet state>_<slew>`."""
    cell = setup.cell
    load = setup.swing_load
    points = []
    for prefix, held in LOW_PULSE_ENDS:
        for number, after in enumerate(quiet_states(cell)):
            for column, slew in enumerate(setup.mpw_slews):
                ramp = setup.ramp(slew)
                t_clk = START + ramp / 2
                timing = [f"let tclk = {_value(t_clk)}",
                          f"let stop = tclk + mid + {_value(ramp / 2)} + {_value(low_pulse_width_after(load))}",
                          "let from = 0"]
                search = Bisection(ramp, ramp + 2 * CHECK_MARGIN, timing, GLITCH_FRACTION * setup.vdd,
                                   above=False, end=True, may_pass_low=True)
                params = {"ramp_r": ramp, "t_clk": t_clk, "off": 2 * ramp, "held": float(held)}
                params.update({f"l_{pin.lower()}": level * setup.vdd for pin, level in after.items()})
                points.append(Point(f"{prefix}{number}_{column}", params, 0.0, CHECK_STEP, [], search))
    sources = []
    for pin in cell.data_pins:
        # from its level before to its level after: with CLK's fall (held = 0), or ending as
        # CLK's rise begins (held = 1; at the shortest pulse, off = one ramp, the two agree)
        start = "t_clk+held*(off-ramp_r)-ramp_r/2"
        sources += drive(pin, f"pwl(0 {level_of(before[pin])} {{{start}}} {level_of(before[pin])} "
                              f"{{{start}+ramp_r}} {{l_{pin.lower()}}})")
    sources += drive(cell.clock, "pwl(0 {vdd} {t_clk-ramp_r/2} {vdd} {t_clk+ramp_r/2} 0 "
                                 "{t_clk+off-ramp_r/2} 0 {t_clk+off+ramp_r/2} {vdd})")
    job = Job(f"mpw_low_{state_label(cell, before)}", "mpw",
              sources + [f"Cload {node(cell.output)} 0 {_value(load * 1e-12)}"], points, controlled=True)
    job.params = {f"l_{pin.lower()}": 0.0 for pin in cell.data_pins}
    return job


def arc_jobs(setup: Setup, pin: str) -> list[Job]:
    """The jobs of the 7x7 tables of the arc from `pin`, one per state in which the arc
    occurs (CLK: rising_edge and falling_edge, clock_arc_states; a data pin:
    sensitizing_states)."""
    cell = setup.cell
    if pin == cell.clock:
        return [clock_arc_job(setup, levels) for levels in evaluating_states(cell)]
    return [data_arc_job(setup, pin, levels) for levels in sensitizing_states(cell, pin)]


def check_jobs(setup: Setup, pin: str, kind: str) -> list[Job]:
    """The jobs (one per state of sensitizing_states) of one 4x4 check table of a data pin."""
    return [check_job(setup, pin, kind, levels) for levels in sensitizing_states(setup.cell, pin)]


def all_jobs(setup: Setup) -> list[Job]:
    """Every job of a cell at one corner."""
    cell = setup.cell
    jobs: list[Job] = []
    for kind in CHECK_KINDS:
        for pin in cell.data_pins:
            jobs += check_jobs(setup, pin, kind)
    jobs += [mpw_high_job(setup, levels) for levels in evaluating_states(cell)]
    jobs += [mpw_low_job(setup, before) for before in low_pulse_states(cell)]
    for pin in (cell.clock, *cell.data_pins):
        jobs += arc_jobs(setup, pin)
    for pin in cell.inputs:
        jobs.append(cap_job(setup, pin))
    jobs.append(clock_power_job(setup))
    jobs += leakage_jobs(setup)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise CharacterizationError(f"{cell.name}: two jobs share a name (pin names differing only in case?)")
    return jobs


# ------------------------------------------------------------------------ running

def measured_names(deck: str) -> set[str]:
    """The names a deck measures (`meas`) or prints (`print`), lower case."""
    names = set(re.findall(r"^\s*meas\s+\w+\s+(\w+)", deck, re.M | re.I))
    for line in re.findall(r"^\s*print\s+(.*)$", deck, re.M | re.I):
        names.update(line.split())
    return {name.lower() for name in names}


def run_job(setup: Setup, job: Job, run_root: Path, looped: bool = True, reuse: bool = False) -> dict[str, float]:
    """Run a job in run_root/<job>/. Its results are kept there with the SHA-256 of the
    deck, the kit inputs and the simulator; reuse: take them instead of simulating when
    that matches (a run that was stopped resumes; tests and checks never reuse)."""
    deck = deck_text(setup, job, looped)
    folder = Path(run_root) / job.name
    kept = folder / f"{job.name}.results.json"
    digest = _sha(deck + kit_fingerprint(setup.corner) + ngspice_version())
    if reuse and kept.is_file():
        saved = json.loads(kept.read_text())
        if saved.get("digest") == digest:
            return saved["results"]
    out = folder / f"{job.name}.out"
    for attempt, (pad, grounded) in enumerate(ATTEMPTS):
        try:
            results = ngspice.run(deck_text(setup, job, looped, pad, grounded), folder, job.name)
        except RuntimeError:
            if ABORT not in (out.read_text() if out.is_file() else ""):
                raise
        else:
            if ABORT not in out.read_text():
                break
        if attempt + 1 == len(ATTEMPTS):
            raise CharacterizationError(f"{setup.name} {setup.corner} {job.name}: ngspice aborted a transient "
                                        f"({ABORT!r}) in every attempt: see {out}")
    failed = {key: why for key, why in results.failed.items() if key in measured_names(deck)}
    if failed:
        # every measure of a job is read or judged (a bisection's `judged` in every run):
        # one ngspice did not make fails the job, and nothing is kept for --resume
        raise CharacterizationError(f"{setup.name} {setup.corner} {job.name}: ngspice did not make "
                                    + "; ".join(f"{key}: {why}" for key, why in sorted(failed.items()))
                                    + f": see {out}")
    write_text_atomic(kept, json.dumps({"digest": digest, "pad": pad, "grounded": grounded, "results": results},
                                       sort_keys=True))
    return results


@dataclass
class Cost:
    """ngspice seconds per (cell, corner, family), and the wall time of the pool."""
    seconds: dict[tuple[str, str, str], float] = field(default_factory=dict)
    counts: dict[tuple[str, str, str], int] = field(default_factory=dict)
    wall: float = 0.0
    jobs: int = 1

    def add(self, cell: str, corner: str, family: str, seconds: float) -> None:
        key = (cell, corner, family)
        self.seconds[key] = self.seconds.get(key, 0.0) + seconds
        self.counts[key] = self.counts.get(key, 0) + 1

    def report(self) -> str:
        lines = [f"ngspice seconds per cell, corner and kind of job ({self.jobs} parallel processes):"]
        for cell, corner in sorted({key[:2] for key in self.seconds}):
            parts = [f"{family} {self.seconds[(cell, corner, family)]:.0f} s/{self.counts[(cell, corner, family)]}"
                     for family in ("check", "mpw", "arc", "cap", "power", "leakage")
                     if (cell, corner, family) in self.seconds]
            total = sum(v for k, v in self.seconds.items() if k[:2] == (cell, corner))
            lines.append(f"  {cell} {corner}: {total:.0f} s ({', '.join(parts)})")
        busy = sum(self.seconds.values())
        lines.append(f"  all: {busy:.0f} ngspice seconds in {self.wall:.0f} s wall with {self.jobs} processes")
        return "\n".join(lines)


def run_all(runs: list[tuple[Setup, Path, list[Job]]], jobs: int, progress: bool = True,
            cost: Cost | None = None, reuse: bool = False) -> list[dict[str, dict[str, float]]]:
    """Run the jobs of every (setup, run folder, jobs) in one pool of at most `jobs` ngspice
    processes, the heaviest first (so no core idles at the end). Returns, per run, the
    results by job name. reuse: see run_job."""
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    work = [(number, setup, run_root, job) for number, (setup, run_root, run_jobs) in enumerate(runs)
            for job in run_jobs]
    work.sort(key=lambda item: -item[3].weight)
    totals = [len(run_jobs) for _, _, run_jobs in runs]
    done = [0 for _ in runs]
    results: list[dict[str, dict[str, float]]] = [{} for _ in runs]
    lock = threading.Lock()
    cost = cost if cost is not None else Cost()
    cost.jobs = jobs
    start = time.monotonic()

    def one(setup: Setup, run_root: Path, job: Job) -> tuple[dict[str, float], float]:
        begin = time.monotonic()
        return run_job(setup, job, run_root, reuse=reuse), time.monotonic() - begin

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, setup, run_root, job): (number, setup, job)
                   for number, setup, run_root, job in work}
        for future in concurrent.futures.as_completed(futures):
            number, setup, job = futures[future]
            try:
                results[number][job.name], seconds = future.result()
            except Exception:
                # fail fast: the jobs not started yet are cancelled (an hour-long run
                # does not go on after one of its jobs broke)
                pool.shutdown(wait=True, cancel_futures=True)
                raise
            with lock:
                done[number] += 1
                cost.add(setup.name, setup.corner, job.family, seconds)
                if progress:
                    print(f"{setup.name} {setup.corner}: {done[number]}/{totals[number]} jobs "
                          f"({job.name} {seconds:.1f} s; all {sum(done)}/{len(work)}, "
                          f"{time.monotonic() - start:.0f} s)", flush=True)
    cost.wall += time.monotonic() - start
    return results


PROVENANCE_SUMS = {
    "netlist": "canonical: elements sorted, instance names dropped",
    "decks": "every job's deck: the netlist, the corner's models, sources, measures, searches",
    "tables": "the code that turns measurements into tables and writes them, the description's fields",
    "kit": "model files, .spiceinit, the kit Liberty's header",
}


def provenance_comment(setup: Setup) -> str:
    sums = setup.provenance
    return "\n".join([f"characterized by elkeep.characterization.liberty_char from {setup.netlist_label}"]
                     + [f"{key} sha256 {sums[key]} ({what})" for key, what in PROVENANCE_SUMS.items()]
                     + [f"simulator {sums['simulator']}"])


def recorded_provenance(text: str, cell: str) -> dict[str, str]:
    """The provenance a Liberty text records for a cell: netlist file name, the sums, simulator."""
    start = re.search(rf"^\s*cell \({re.escape(cell)}\) {{\s*/\*(.*?)\*/", text, re.M | re.S)
    if not start:
        raise CharacterizationError(f"the Liberty has no cell {cell} with a provenance comment")
    body = start.group(1)
    out = {}
    for key in PROVENANCE_SUMS:
        found = re.findall(rf"^\s*{key} sha256 (\S+)", body, re.M)
        if len(found) != 1 or not re.fullmatch(r"[0-9a-f]{64}", found[0]):
            raise CharacterizationError(f"cell {cell}: the provenance comment has "
                                        + (f"no `{key} sha256` line" if not found else
                                           f"{len(found)} `{key} sha256` lines" if len(found) > 1 else
                                           f"a `{key} sha256` line that is no SHA-256: {found[0]!r}"))
        out[key] = found[0]
    label = re.search(r"characterized by \S+ from (\S+)", body)
    simulator = re.search(r"simulator (\S+)", body)
    if not label or not simulator:
        raise CharacterizationError(f"cell {cell}: the provenance comment has no "
                                    + ("`characterized by ... from` line" if not label else "`simulator` line"))
    out["netlist_label"] = label.group(1)
    out["simulator"] = simulator.group(1)
    return out


def library_name(corner: str) -> str:
    return f"elkeep_{tech.CORNERS[corner]['lib']}"


# ------------------------------------------------------------------------ API

@dataclass
class CellInput:
    """A cell to characterize: its description, netlist and (for the area) GDS."""
    cell: Domino
    netlist: Path
    gds: Path | None = None


def sign_off_input(name: str, build: Path | None = None) -> CellInput:
    """The cell built from its generator and extracted (Magic, C), as `make` does."""
    build = Path(build) if build else REPO / "build"
    cell = any_description(name)
    try:
        gds, netlist = pex.build_and_extract(name, build / "gds", build / "pex")
    except NotImplementedError as error:
        raise CharacterizationError(f"{name} has no layout yet ({error}): characterize its hand "
                                    f"schematic with --netlist {name}={cell.schematic}") from None
    return CellInput(cell, netlist, gds)


def _area(item: CellInput) -> float | None:
    return outline_area(item.gds, item.cell.name) if item.gds else None


def characterize(inputs: list[CellInput], outs: dict[str, Path], jobs: int, run_root: Path | None = None,
                 progress: bool = True, cost: Cost | None = None, reuse: bool = False) -> dict[str, Path]:
    """Characterize every cell of `inputs` at each corner of `outs` ({corner: Liberty path})
    in one pool of `jobs` ngspice processes; write one Liberty per corner holding every cell.
    Run folders under run_root/<cell>/<corner> (default build/char); reuse: see run_job."""
    if not inputs:
        raise ValueError("no cells to characterize")
    base = Path(run_root) if run_root else REPO / "build" / "char"
    runs = []
    for item in inputs:
        for corner in outs:
            setup = load_setup(item.netlist, item.cell, corner)
            runs.append((setup, base / item.cell.name / corner, all_jobs(setup)))
    from elkeep.characterization import liberty_tables    # it imports this module
    results = run_all(runs, jobs, progress, cost, reuse)
    areas = {item.cell.name: _area(item) for item in inputs}
    cells: dict[str, list[liberty.Cell]] = {corner: [] for corner in outs}
    for (setup, folder, _), result in zip(runs, results):
        cells[setup.corner].append(liberty_tables.build_cell(setup, result, folder, areas[setup.name]))
    return {corner: liberty.write(liberty_tables.build_library(corner, cells[corner]), out)
            for corner, out in outs.items()}


def seeded_jobs(setup: Setup, seed: int) -> list[str]:
    """One job of each family (arc, check, mpw, cap, power, leakage), chosen by a seed
    and the cell and corner: what a partial regeneration reruns."""
    chooser = random.Random(f"{seed}/{setup.name}/{setup.corner}")
    families: dict[str, list[str]] = {}
    for job in all_jobs(setup):
        families.setdefault(job.family, []).append(job.name)
    return [chooser.choice(families[family]) for family in sorted(families)]


def regenerate(item: CellInput, corner: str, names: list[str], jobs: int, run_root: Path,
               progress: bool = False, cost: Cost | None = None) -> dict[str, float]:
    """Rerun some jobs of a cell with the characterizer (looped decks, as `make lib`);
    returns the figures they give, keyed as liberty.figures() keys a library's."""
    setup = load_setup(item.netlist, item.cell, corner)
    every = {job.name: job for job in all_jobs(setup)}
    unknown = [name for name in names if name not in every]
    if unknown:
        raise KeyError(f"{item.cell.name}: no jobs {unknown}")
    folder = Path(run_root) / item.cell.name / corner
    results = run_all([(setup, folder, [every[name] for name in names])], jobs, progress, cost)[0]
    from elkeep.characterization import liberty_tables    # it imports this module
    cell = liberty_tables.build_cell(setup, results, folder, _area(item))
    text = liberty.library_text(liberty_tables.build_library(corner, [cell]), partial=True)
    return {key: value for key, value in liberty.figures(liberty.parse(text)).items() if not math.isnan(value)}


# ------------------------------------------------------------------------ regeneration check

def compare_figures(reference: dict[str, float], candidate: dict[str, float], relative: float = 0.01,
                    subset: bool = False) -> list[str]:
    """Figures of `candidate` that differ from `reference` by more than `relative` of the
    reference (a zero must stay zero). subset: candidate holds only some of the figures."""
    problems = [f"not in the reference: {key}" for key in candidate if key not in reference]
    if not subset:
        problems += [f"missing: {key}" for key in reference if key not in candidate]
    for key in candidate.keys() & reference.keys():
        a, b = reference[key], candidate[key]
        if abs(a - b) > relative * abs(a) or (a == 0) != (b == 0):
            problems.append(f"{key}: reference {a:g}, candidate {b:g}")
    return sorted(problems)


def compare(reference: Path, candidate: Path, relative: float = 0.01) -> list[str]:
    """Figures of two Liberty files that differ by more than `relative` (empty: equal)."""
    return compare_figures(liberty.figures(liberty.read(reference)),
                           liberty.figures(liberty.read(candidate)), relative)


def stale(text: str, item: CellInput, corner: str) -> list[str]:
    """Why a Liberty text's cell does not come from this netlist, characterizer, kit and
    simulator (empty: it does)."""
    recorded = recorded_provenance(text, item.cell.name)
    setup = load_setup(item.netlist, item.cell, corner)
    now = dict(setup.provenance, netlist_label=setup.netlist_label)
    return [f"{item.cell.name} {corner}: {key} was {recorded[key]}, is now {now[key]}"
            for key in sorted(now) if recorded.get(key) != now[key]]


# ------------------------------------------------------------------------ CLI

def _named_paths(values: list[str], what: str) -> dict[str, Path]:
    out = {}
    for value in values:
        name, sep, path = value.partition("=")
        if not sep or not name or not path:
            raise SystemExit(f"--{what} wants CELL=PATH, got {value!r}")
        out[name] = Path(path)
    return out


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.liberty_char",
                                     description="Characterize Elkeep's domino cells into one Liberty per corner.")
    parser.add_argument("--cell", action="append", help="repeat; default every cell of elkeep.cells.descriptions()")
    parser.add_argument("--corner", action="append", choices=sorted(tech.CORNERS),
                        help="repeat; default every corner")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice processes")
    parser.add_argument("--out", type=Path, default=REPO / "lib", help="folder for elkeep_<corner>.lib")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="a netlist (.pex.spice or hand .cdl) for a cell; default: the layout "
                             "built and extracted (build/gds, build/pex)")
    parser.add_argument("--gds", action="append", default=[], metavar="CELL=PATH", help="GDS for a cell's area")
    parser.add_argument("--run-dir", type=Path, help="run folders (default build/char)")
    parser.add_argument("--verify", action="store_true",
                        help="characterize into the run folder and compare byte for byte with --out")
    parser.add_argument("--resume", action="store_true",
                        help="reuse the results of jobs a stopped run finished (same deck, kit, simulator)")
    args = parser.parse_args(argv)
    from elkeep.cells import descriptions
    names = list(dict.fromkeys(args.cell or descriptions()))
    corners = list(dict.fromkeys(args.corner or sorted(tech.CORNERS)))
    netlists, gdses = _named_paths(args.netlist, "netlist"), _named_paths(args.gds, "gds")
    for name in set(netlists) | set(gdses):
        if name not in names:
            parser.error(f"--netlist/--gds name {name}, which is not among the cells {names}")
    inputs = []
    for name in names:
        if name in netlists:
            inputs.append(CellInput(any_description(name), netlists[name], gdses.get(name)))
        else:
            item = sign_off_input(name)
            inputs.append(CellInput(item.cell, item.netlist, gdses.get(name, item.gds)))
            print(f"{name}: netlist {item.netlist} (extracted)")
    run_root = args.run_dir or REPO / "build" / "char"
    out_dir = run_root / "verify" if args.verify else args.out
    outs = {corner: out_dir / f"{library_name(corner)}.lib" for corner in corners}
    cost = Cost()
    written = characterize(inputs, outs, args.jobs, run_root, cost=cost, reuse=args.resume and not args.verify)
    print(f"wrote {', '.join(map(str, written.values()))} in {cost.wall:.1f} s with {args.jobs} jobs")
    print(cost.report())
    if not args.verify:
        return 0
    differing = []
    for corner, path in written.items():
        committed = args.out / path.name
        if not committed.is_file() or committed.read_bytes() != path.read_bytes():
            differing.append(corner)
            if committed.is_file():
                for line in compare(committed, path, relative=0.0)[:20]:
                    print(f"  {corner}: {line}")
    print("byte for byte: " + ("identical" if not differing else f"DIFFERENT at {differing}"))
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
