"""Independent re-simulation of a Liberty file's figures, at seeded points.

The characterizer (liberty_char) runs looped decks: parameterized sources moved by
alterparam, ngspice `meas` lines, bisections in ngspice's control language. This module
checks what it wrote with decks of its own: one deck per simulation, sources with
absolute PWL times (and edges placed at other times than the characterizer's), the
waveforms written out and every figure computed here with numpy (crossings by linear
interpolation, charges by the trapezoid rule). It shares only the definitions of the
figures (thresholds and indices read from the Liberty under test, the ramp and time-step
rules, the cell's description and the characters of a state label, the 10% / 90%
criteria, the windows, and which load each check uses: full swing at Y's
max_capacitance as the file states it, glitches at the smallest load; see liberty_char's
docstring) and the netlist.

States. Every timing table is the largest over the states of the other data pins in
which its arc or check occurs that the characterizer simulates: the rule's reduced set
(liberty_char.structure_states: each count of an interchangeable group's pins at 1 at the
group's first and last positions, each pin alone and a seeded sample of the others, every
other pin at both levels; every state where each group has at most three pins). Its group's comment
names the state at the largest and at the smallest of each point
(liberty_tables.state_notes). This module reads those comments
(liberty_tables.recorded_states, on the file under test) and takes the sets from
liberty_char (StateSets; test_43 holds them against the characterizer's jobs): CLK->Y
rise tables, the f = 1 states held; fall tables, those and the same states with their 1s
falling with CLK's falling edge (same start and ramp); a data pin's arc and checks, its
sensitizing states; the high pulse width, the f = 1 states; the low pulse width, each
evaluation of low_pulse_states (one per count, first positions), its 1s falling with
CLK or held through the pulse, to each f = 0 state. read_states refuses (RecheckError
naming the cause, before any simulation) a Liberty whose comment for a table it reads is
missing or does not parse, whose grid is not the table's shape, or that names at any
point a state outside the table's reduced set; the recheck never falls back to a state
of its own. The count of states a comment gives is not judged.

The rule's claim (a state it leaves out is no larger than the table) is checked by
drawing: each "drawn" state below is a seeded draw (one generator per set and point)
among the states of the pins that the rule leaves out and in which the arc or check
occurs (StateSets.outside; for the low pulse an evaluation of the same count at other
positions, falling or held, to an f = 0 state of the set); where the rule leaves none
out (a cell whose every state is simulated), among the set's own states.

For each cell and corner, a seed picks, for every kind of entry:
- CLK->Y: one point of the tables, and the point [0][0] (fastest slew, smallest load;
  once if the two coincide). At each, per table (cell_rise, rise_transition, rise_power;
  cell_fall, fall_transition, fall_power) one transient per state (rise and fall from
  one run; a falling state gives the fall figures): the state the comment names largest
  there, whose figure must agree with the table (`within`), and the state named smallest,
  every data pin at 1 (held), the f = 1 state with the fewest 1s (the first in state
  order) and one drawn state (one draw per set and point: the rise tables share theirs,
  the fall ones theirs), each of which must come out at most the table plus the same
  limit (`at_most`: the table is an upper bound over its states; over_states judges
  both);
- one point of one data pin's cell_rise, rise_transition and rise_power, in the states
  named largest and smallest and one drawn sensitizing state, judged the same way;
- capacitance: one input pin; the states the pin's comment names for the ends of its
  rise and fall ranges (each within `within` of its end), and one state drawn outside
  liberty_char.cap_states, which must lie inside the ranges widened by the limit;
- leakage: one state of liberty_char.leakage_states, within `within` of its `when`
  group; one drawn outside them (it has no `when` group), inside the range of the values
  written for the states of its count_class (liberty_char.count_class) widened by the
  limit (class_range);
- CLK's internal power: one f = 0 state and one slew;
- constraints: one point of each of the four checks (setup_rising, hold_rising,
  setup_falling, hold_falling) of one data pin: in the state named largest it must pass
  after and fail before the table's value; in the state named smallest and one drawn
  sensitizing state it must pass after it;
- min_pulse_width at one slew: high, in the state named largest, pass after and fail
  before (or the floor case below); in the state named smallest, every data pin at 1, the
  fewest 1s and one drawn f = 1 state, pass after; low (its own deck: CLK high from t = 0
  with the data at the evaluation before, the data going to the state after with CLK's
  falling edge or held until its rising edge begins, Y judged under 10% VDD the falling
  window after CLK's rise ends), in the state named largest, pass after and fail before
  (or the floor case); in the state named smallest and one drawn state, pass after.
Value figures must agree within `within`: RELATIVE of the table's value (1% delay,
transition, capacitance, leakage; 2% power) plus, for energies, a floor (ENERGY_FLOOR of
the gross supply energy of the window; CLK's internal power 10 x ENERGY_FLOOR of the
simulated value plus 2e-6 pJ). A constraint or pulse width v is checked by simulating
v + margin(v) (must pass) and v - margin(v) (must fail), margin(v) = 2 ps + 0.2% of |v|:
a boundary more than the margin away on either side fails the finding (test_41's
damaged copies: constraints twice too large or of the wrong sense, pulse widths halved).
"Pass after" is judged at v + margin(v), "fail before" at v - margin(v).
Simulations are cached by deck text, so a damaged copy of a file is rechecked with the
same runs and only the runs it moves (a constraint moved, another state named); a deck
asked for while it runs is waited for, never run twice. check() hands its runs to a pool
of `jobs` threads (or to the executor it is given, shared with other work) and judges
them in its own order. Transients end where their last figure is read (ten steps on): a
check or a pulse's peak and level at its judging time, and a pass/fail run as soon as Y crosses the
level that decides it (a swing check or a high pulse that reaches 90% passes, a glitch
check that passes 10% fails): the points up to there are the same as in a longer run
(the maximum step is given, not derived from the stop time).

What it catches in tests: test_41 section 4 (a table of one state, the one-input
precharge, where another state is slower: the finding of that state at [0][0] fails);
test_43 (over_states on made-up numbers in every order, the states check() simulates and
draws, a drawn state over its table at one corner alone, class_range and in_range on
made-up numbers, the comments it refuses).
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import math
import random
import re
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elkeep.cells.description import Domino
from elkeep.characterization import liberty_char, liberty_tables, ngspice
from elkeep.views import liberty

# Tolerances (relative to the table's value) of the value figures; a floor for the few
# figures that are differences of larger terms (energies: supply energy - C VDD^2).
RELATIVE = {"delay": 0.01, "transition": 0.01, "power": 0.02, "capacitance": 0.01, "leakage": 0.01}
ENERGY_FLOOR = 1e-4          # of the gross supply energy of the window
# Constraint margin: table value +/- (MARGIN_ABS + MARGIN_REL * |value|).
MARGIN_ABS = 2e-12
MARGIN_REL = 0.002
DRIVER_OHMS = 1.0
FIRST_EDGE = 0.1e-9          # edges start here (the characterizer: 50 ps)
SETTLE = 1.5e-9              # runs go on so long (plus so much per farad of load) after
SETTLE_PER_FARAD = 30e-9 / 1e-12   # each edge: longer than the characterizer's
# The windows that define the figures (liberty_char's docstring): energies from an edge's
# start to 1 ns (+15 ns/pF rising, +25 ns/pF falling) after its end, capacitance charge to
# 2 ns after it; a check's peak of Y until 0.5 ns after the last edge (hold_rising:
# until Y settles, the energy window), the low pulse's Y where the falling window ends.
WINDOW = 1e-9
WINDOW_RISE_PER_FARAD = 15e-9 / 1e-12
WINDOW_FALL_PER_FARAD = 25e-9 / 1e-12
JUDGE_AFTER = 0.5e-9
CAP_SLEW_INDEX = 1           # capacitance: edges of slew index 1, the charge from the
CAP_WINDOW = 2e-9            # edge's start to 2 ns after its end (the figure's definition)


# The checks of a data pin (see liberty_char): full swing (90%) at the largest load, or
# no glitch (10%) at the smallest.
CHECKS = (("setup_r", "setup_rising", "fall_constraint"), ("hold_r", "hold_rising", "fall_constraint"),
          ("setup_f", "setup_falling", "rise_constraint"), ("hold_f", "hold_falling", "rise_constraint"))
SWING = ("hold_r", "setup_f")


def within(kind: str, table: float, simulated: float, floor: float = 0.0) -> tuple[bool, float]:
    """A value figure's verdict and limit: |simulated - table| at most RELATIVE[kind] of
    the table's value plus `floor` (energies: ENERGY_FLOOR of the gross supply energy)."""
    limit = RELATIVE[kind] * abs(table) + floor
    return abs(simulated - table) <= limit, limit


def margin(value: float) -> float:
    """How far (s) on each side of a constraint or pulse width v the pass/fail runs go:
    MARGIN_ABS + MARGIN_REL * |v|; v + margin must pass, v - margin must fail."""
    return MARGIN_ABS + MARGIN_REL * abs(value)


class RecheckError(RuntimeError):
    """A re-simulation that could not be judged (no crossing, unsettled output...)."""


@dataclass
class Finding:
    kind: str                  # delay, transition, power, capacitance, leakage, constraint, min_pulse_width
    where: str
    table: float
    simulated: float | str     # a value, or what the pass/fail runs gave
    limit: str
    ok: bool

    def __str__(self) -> str:
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.kind} {self.where}: table {self.table:.6g}, "
                f"simulated {self.simulated if isinstance(self.simulated, str) else f'{self.simulated:.6g}'} ({self.limit})")


# ---------------------------------------------------------------------------- Liberty access

def _timing(pin: liberty.Group, related: str, timing_type: str) -> liberty.Group:
    for timing in pin.find("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type:
            return timing
    raise RecheckError(f"pin {pin.args[0]}: no timing {related} {timing_type}")


def _table(group: liberty.Group, kind: str) -> tuple[list[list[float]], list[list[float]]]:
    """(indices, values) of a table subgroup."""
    found = group.find(kind)
    if len(found) != 1:
        raise RecheckError(f"expected one {kind} table, found {len(found)}")
    table = found[0]
    indices = [liberty.numbers(table.complex[f"index_{n}"][0][0]) for n in (1, 2) if f"index_{n}" in table.complex]
    values = [liberty.numbers(row) for row in table.complex["values"][0]]
    return indices, values


def _power(pin: liberty.Group, related: str | None, when: str | None) -> liberty.Group:
    for group in pin.find("internal_power"):
        if group.attributes.get("related_pin") == related and group.attributes.get("when") == when:
            return group
    raise RecheckError(f"pin {pin.args[0]}: no internal_power related {related} when {when}")


# ---------------------------------------------------------------------------- waveforms

@dataclass
class Wave:
    time: np.ndarray
    columns: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.columns[name]

    def crossing(self, name: str, level: float, rising: bool, after: float = 0.0) -> float:
        """First time after `after` at which the signal crosses level in that direction."""
        t, v = self.time, self.columns[name]
        above = v >= level
        for i in np.nonzero(above[1:] != above[:-1])[0]:
            if t[i + 1] <= after or bool(above[i + 1]) != rising:
                continue
            return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
        raise RecheckError(f"{name} never crosses {level:.4g} V {'rising' if rising else 'falling'} after {after:.4g} s")

    def at(self, name: str, when: float) -> float:
        return float(np.interp(when, self.time, self.columns[name]))

    def integral(self, name: str, start: float, stop: float) -> float:
        inside = (self.time > start) & (self.time < stop)
        t = np.concatenate([[start], self.time[inside], [stop]])
        v = np.concatenate([[self.at(name, start)], self.columns[name][inside], [self.at(name, stop)]])
        return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)

    def peak(self, name: str, until: float | None = None) -> float:
        values = self.columns[name] if until is None else self.columns[name][self.time <= until]
        return float(np.max(values))


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def edge(start: float, ramp: float, v0: float, v1: float) -> list[tuple[float, float]]:
    return [(0.0, v0), (start, v0), (start + ramp, v1)]


# ---------------------------------------------------------------------------- the rechecker

class Rechecker:
    """Re-simulates the figures of one cell at one corner from its netlist. check() runs
    its simulations in `pool` (an executor shared with other work; never call check()
    from one of its own threads) or, without one, in a pool of `jobs` threads of its own."""
    jobs: int = 1
    pool: concurrent.futures.Executor | None = None

    def __init__(self, cell: Domino, corner: str, netlist: Path, lib: liberty.Group, run_dir: Path,
                 jobs: int = 1, pool: concurrent.futures.Executor | None = None):
        self.cell, self.corner, self.run_dir, self.jobs, self.pool = cell, corner, Path(run_dir), jobs, pool
        self.netlist = ngspice.subckt_from_cdl(Path(netlist).read_text())
        self.vdd = float(lib.one("operating_conditions", lib.attributes["default_operating_conditions"])
                         .attributes["voltage"])
        pct = lambda name: float(lib.attributes[name]) / 100.0
        self.vin, self.vout = pct("input_threshold_pct_rise") * self.vdd, pct("output_threshold_pct_rise") * self.vdd
        self.low, self.high = pct("slew_lower_threshold_pct_rise") * self.vdd, pct("slew_upper_threshold_pct_rise") * self.vdd
        self.ramp_factor = 1.0 / (pct("slew_upper_threshold_pct_rise") - pct("slew_lower_threshold_pct_rise"))
        self.cache: dict[str, concurrent.futures.Future] = {}     # deck hash -> its Wave (or its run)
        self._lock = threading.Lock()

    # -- decks
    def ramp(self, slew_ns: float) -> float:
        return slew_ns * 1e-9 * self.ramp_factor

    @staticmethod
    def step(slew_ns: float) -> float:
        return min(slew_ns * 1e-9 / 50, 2e-12)

    def _deck(self, drives: dict[str, str], load_pf: float, stop: float, step: float, op: bool = False,
              stop_above: float | None = None) -> str:
        """stop_above: the transient ends at the first point where Y is above this level."""
        cell = self.cell
        nodes = {pin: f"w_{pin.lower()}" for pin in cell.pins}
        lines = [f"* recheck {cell.name} {self.corner}", ngspice.corner_header(self.corner).rstrip(),
                 self.netlist.rstrip(),
                 f"X1 {' '.join(nodes[p] for p in cell.pins)} {cell.name}",
                 f"Vsup {nodes[cell.supplies[0]]} 0 {self.vdd:.12g}", f"Vgnd {nodes[cell.supplies[1]]} 0 0",
                 f"Cl {nodes[cell.output]} 0 {load_pf * 1e-12:.12g}"]
        for pin, wave in drives.items():
            lines += [f"Vs_{pin.lower()} d_{pin.lower()} 0 {wave}", f"Rs_{pin.lower()} d_{pin.lower()} {nodes[pin]} {DRIVER_OHMS:g}"]
        lines += [f".nodeset v({nodes[cell.output]})=0", ".control", "set wr_singlescale", "set wr_vecnames"]
        saved = [f"v({nodes[cell.output]})", "i(vsup)"] + [f"v({nodes[p]})" for p in drives] + [f"i(vs_{p.lower()})" for p in drives]
        if op:
            lines += ["op", f"wrdata wave.txt {' '.join(saved)}"]
        else:
            if stop_above is not None:
                lines.append(f"stop when v({nodes[cell.output]}) > {stop_above:.12g}")
            lines += [f"tran {step:.12g} {stop + 10 * step:.12g} 0 {step:.12g}", f"wrdata wave.txt {' '.join(saved)}"]
        return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"

    def _run(self, deck: str) -> Wave:
        key = hashlib.sha256(deck.encode()).hexdigest()[:16]
        with self._lock:
            known = self.cache.get(key)
            if known is None:
                self.cache[key] = concurrent.futures.Future()
        if known is not None:       # run before, or running in another thread now
            return known.result()
        try:
            wave = self._simulate(deck, key)
        except BaseException as error:
            with self._lock:
                self.cache.pop(key).set_exception(error)
            raise
        self.cache[key].set_result(wave)
        return wave

    def _simulate(self, deck: str, key: str) -> Wave:
        folder = self.run_dir / key
        try:
            ngspice.run(deck, folder, "recheck")
        except RuntimeError:
            # ngspice-45 now and then aborts right at the stop time ("timestep too small",
            # after everything judged): run once more ending a few steps later
            if "Timestep too small" not in (folder / "recheck.out").read_text():
                raise
            tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
            later = f"tran {tran.group(1)} {float(tran.group(2)) + 8.5 * float(tran.group(3)):.12g} 0 {tran.group(3)}"
            ngspice.run(deck.replace(tran.group(0), later), folder, "recheck")
        path = folder / "wave.txt"
        if not path.is_file():
            raise RecheckError(f"ngspice wrote no waveform: see {folder / 'recheck.out'}")
        header = path.read_text().splitlines()[0].split()
        data = np.atleast_2d(np.loadtxt(path, skiprows=1))
        columns = {}
        for number, name in enumerate(header[1:], start=1):
            columns[self._column_name(name)] = data[:, number]
        return Wave(data[:, 0], columns)

    def _column_name(self, name: str) -> str:
        """'v(w_y)' -> 'Y', 'i(vsup)' -> 'IDD', 'i(vs_a)' -> 'I:A'."""
        name = name.lower()
        for pin in self.cell.pins:
            if name == f"v(w_{pin.lower()})":
                return pin
            if name in (f"i(vs_{pin.lower()})", f"vs_{pin.lower()}#branch"):
                return f"I:{pin}"
        if name in ("i(vsup)", "vsup#branch"):
            return "IDD"
        return name

    def run_many(self, decks: list[str]) -> list[Wave]:
        if self.pool is not None:
            return list(self.pool.map(self._run, decks))
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self._run, decks))

    @staticmethod
    def _state_of(levels: dict[str, int], pins, what: str) -> dict[str, int]:
        """levels restricted to pins; every pin must have a 0/1 level (a deck with an
        undriven pin would float it)."""
        missing = [pin for pin in pins if levels.get(pin) not in (0, 1)]
        if missing:
            raise ValueError(f"{what}: no 0/1 level for {missing} in {levels}")
        return {pin: levels[pin] for pin in pins}

    def _dc(self, levels: dict[str, int]) -> dict[str, str]:
        return {pin: f"{self.vdd * level:.12g}" for pin, level in levels.items()}

    def _settle(self, load_pf: float) -> float:
        return SETTLE + SETTLE_PER_FARAD * load_pf * 1e-12

    @staticmethod
    def window(load_pf: float, rising: bool) -> float:
        """How long after an edge's end its energy is counted (and Y judged settled)."""
        return WINDOW + (WINDOW_RISE_PER_FARAD if rising else WINDOW_FALL_PER_FARAD) * load_pf * 1e-12

    def _settled(self, wave: Wave, when: float, high: bool, what: str) -> None:
        value = wave.at(self.cell.output, when)
        if (high and value < 0.98 * self.vdd) or (not high and value > 0.1 * self.vdd):
            raise RecheckError(f"{self.cell.name} {self.corner} {what}: Y = {value:.4g} V has not settled")

    # -- value figures
    def clock_arc(self, slew: float, load: float, levels: dict[str, int], falling: bool = False) -> dict[str, float]:
        """CLK rises, Y rises; after the rise's window CLK falls, Y falls; the data pins at
        `levels` (f = 1), held, or (falling) each 1 falling with CLK's falling edge (same
        start and ramp as CLK's fall). check() reads only the fall figures of a falling
        state (its evaluation is the held state's)."""
        cell, ramp = self.cell, self.ramp(slew)
        self._state_of(levels, cell.data_pins, "CLK->Y")
        t1 = FIRST_EDGE
        # CLK falls where the rise's energy window ends (what happens in a window depends
        # on how long the previous edge is past: inner nodes settle for nanoseconds)
        t2 = t1 + ramp + self.window(load, True)
        stop = t2 + ramp + self._settle(load)
        drives = self._dc(levels)
        if falling:
            for pin, level in levels.items():
                if level:
                    drives[pin] = pwl(edge(t2, ramp, self.vdd, 0))
        drives[cell.clock] = pwl(edge(t1, ramp, 0, self.vdd) + [(t2, self.vdd), (t2 + ramp, 0)])
        wave = self._run(self._deck(drives, load, stop, self.step(slew)))
        self._settled(wave, t2, True, "CLK->Y before CLK falls")
        self._settled(wave, stop, False, "CLK->Y at the end")
        y, clk = cell.output, cell.clock
        rise_in = wave.crossing(clk, self.vin, True)
        fall_in = wave.crossing(clk, self.vin, False, t2)
        gross_rise = -wave.integral("IDD", t1, t1 + ramp + self.window(load, True)) * self.vdd * 1e12
        gross_fall = -wave.integral("IDD", t2, t2 + ramp + self.window(load, False)) * self.vdd * 1e12
        return {
            "cell_rise": (wave.crossing(y, self.vout, True, t1) - rise_in) * 1e9,
            "rise_transition": (wave.crossing(y, self.high, True, t1) - wave.crossing(y, self.low, True, t1)) * 1e9,
            "cell_fall": (wave.crossing(y, self.vout, False, t2) - fall_in) * 1e9,
            "fall_transition": (wave.crossing(y, self.low, False, t2) - wave.crossing(y, self.high, False, t2)) * 1e9,
            "rise_power": gross_rise - load * 1e-12 * self.vdd ** 2 * 1e12, "rise_gross": gross_rise,
            "fall_power": gross_fall, "fall_gross": gross_fall,
        }

    def data_arc(self, pin: str, slew: float, load: float, clock_slew: float, levels: dict[str, int]) -> dict[str, float]:
        """CLK rises, 0.4 ns after its ramp the pin rises, the other data pins at `levels`."""
        cell, ramp = self.cell, self.ramp(slew)
        t_clock = FIRST_EDGE
        t_data = t_clock + self.ramp(clock_slew) + 0.4e-9
        stop = t_data + ramp + self._settle(load)
        drives = self._dc(self._state_of(levels, [p for p in cell.data_pins if p != pin], f"{pin}->Y"))
        drives[cell.clock] = pwl(edge(t_clock, self.ramp(clock_slew), 0, self.vdd))
        drives[pin] = pwl(edge(t_data, ramp, 0, self.vdd))
        wave = self._run(self._deck(drives, load, stop, self.step(slew)))
        self._settled(wave, t_data, False, f"{pin}->Y before the edge")
        self._settled(wave, stop, True, f"{pin}->Y at the end")
        y = cell.output
        gross = -wave.integral("IDD", t_data, t_data + ramp + self.window(load, True)) * self.vdd * 1e12
        return {"cell_rise": (wave.crossing(y, self.vout, True, t_data) - wave.crossing(pin, self.vin, True)) * 1e9,
                "rise_transition": (wave.crossing(y, self.high, True, t_data) - wave.crossing(y, self.low, True, t_data)) * 1e9,
                "rise_power": gross - load * 1e-12 * self.vdd ** 2 * 1e12, "rise_gross": gross}

    def pulse(self, pin: str, state: dict[str, int], slew: float, load: float, window: float) -> dict[str, float]:
        """pin rises, falls `window` after the rise's end, the other inputs at state; input
        charges (as capacitance, pF) and supply energies (pJ) over each edge and `window`
        after it (CAP_WINDOW for capacitance, WINDOW for CLK's energy), the peak of Y."""
        ramp = self.ramp(slew)
        t1 = FIRST_EDGE
        t2 = t1 + ramp + window
        stop = t2 + ramp + window
        drives = self._dc(state)
        drives[pin] = pwl(edge(t1, ramp, 0, self.vdd) + [(t2, self.vdd), (t2 + ramp, 0)])
        wave = self._run(self._deck(drives, load, stop, self.step(slew)))
        return {"rise_capacitance": -wave.integral(f"I:{pin}", t1, t2) / self.vdd * 1e12,
                "fall_capacitance": wave.integral(f"I:{pin}", t2, stop) / self.vdd * 1e12,
                "rise_power": -wave.integral("IDD", t1, t2) * self.vdd * 1e12,
                "fall_power": -wave.integral("IDD", t2, stop) * self.vdd * 1e12,
                "peak": wave.peak(self.cell.output)}

    def leakage(self, state: dict[str, int]) -> float:
        wave = self._run(self._deck(self._dc(state), 0.001, 0, 0, op=True))
        return float(-wave["IDD"][0] * self.vdd * 1e12)

    # -- pass/fail runs
    def check_passes(self, kind: str, pin: str, offset: float, slew_c: float, slew_r: float, load: float,
                     levels: dict[str, int]) -> bool:
        """One run of a check at an offset (s), the other data pins at `levels`: True when
        it passes (see liberty_char). The run ends once Y is above the level that decides
        it (90% of a swing check: a pass; 10% of a glitch check: a fail)."""
        level = (0.9 if kind in SWING else 0.1) * self.vdd
        peak = self.check_peak(kind, pin, offset, slew_c, slew_r, load, levels, stop_above=level)
        return peak >= level if kind in SWING else peak <= level

    def check_peak(self, kind: str, pin: str, offset: float, slew_c: float, slew_r: float, load: float,
                   levels: dict[str, int], stop_above: float | None = None) -> float:
        """The peak of Y (V) in one run of a check at an offset (s), the other data pins at
        `levels`, until the check is judged; with `stop_above`, the run ends at the first
        point above that level (the peak returned is then that point's, above the level)."""
        cell = self.cell
        ramp_c, ramp_r = self.ramp(slew_c), self.ramp(slew_r)
        tc = FIRST_EDGE + 0.1e-9 + abs(offset) + ramp_c / 2 + ramp_r / 2
        drives = self._dc(self._state_of(levels, [p for p in cell.data_pins if p != pin], f"{pin} check"))
        if kind in ("setup_r", "hold_r"):   # input falls at tc -/+ offset, CLK rises at tc
            t_in = tc - offset if kind == "setup_r" else tc + offset
            drives[pin] = pwl(edge(t_in - ramp_c / 2, ramp_c, self.vdd, 0))
            drives[cell.clock] = pwl(edge(tc - ramp_r / 2, ramp_r, 0, self.vdd))
        elif kind == "hold_f":        # CLK falls at tc, input rises at tc + offset
            t_in = tc + offset
            drives[pin] = pwl(edge(t_in - ramp_c / 2, ramp_c, 0, self.vdd))
            drives[cell.clock] = pwl(edge(tc - ramp_r / 2, ramp_r, self.vdd, 0))
        elif kind == "setup_f":       # input rises at tc - offset, CLK falls at tc
            t_in = tc - offset
            drives[pin] = pwl(edge(t_in - ramp_c / 2, ramp_c, 0, self.vdd))
            drives[cell.clock] = pwl(edge(tc - ramp_r / 2, ramp_r, self.vdd, 0))
        else:
            raise ValueError(kind)
        last = max(tc + ramp_r / 2, t_in + ramp_c / 2)
        judged = last + (self.window(load, True) if kind == "hold_r" else JUDGE_AFTER)
        wave = self._run(self._deck(drives, load, judged, self.step(min(slew_c, slew_r)), stop_above=stop_above))
        return wave.peak(cell.output, judged)

    def high_pulse_passes(self, width: float, slew: float, load: float, state: dict[str, int]) -> bool:
        """A CLK high pulse of this width (50% to 50%), the data at `state` (f = 1): passes
        when Y reaches 90% VDD (the run ends there)."""
        cell, ramp = self.cell, self.ramp(slew)
        drives = self._dc(self._state_of(state, cell.data_pins, "CLK high pulse"))
        tc = FIRST_EDGE + ramp / 2
        drives[cell.clock] = pwl(edge(tc - ramp / 2, ramp, 0, self.vdd)
                                 + [(tc + width - ramp / 2, self.vdd), (tc + width + ramp / 2, 0)])
        judged = tc + width + ramp / 2 + JUDGE_AFTER
        wave = self._run(self._deck(drives, load, judged, self.step(slew), stop_above=0.9 * self.vdd))
        return wave.peak(cell.output, judged) >= 0.9 * self.vdd

    def low_pulse_passes(self, width: float, slew: float, load: float, before: dict[str, int], held: bool,
                         after: dict[str, int]) -> bool:
        """A CLK low pulse of this width (50% to 50%) after an evaluation: CLK high from
        t = 0 with the data at `before` (f = 1: Y = 1 at the operating point, checked
        before CLK falls); the data go to `after` (f = 0) with CLK's falling edge (same
        start and ramp) or, `held`, through the pulse, their ramp ending where CLK's rising
        edge begins. Passes when Y is under 10% VDD the falling window after CLK's rise
        ends (window(load, False))."""
        cell, ramp = self.cell, self.ramp(slew)
        before = self._state_of(before, cell.data_pins, "CLK low pulse (before)")
        after = self._state_of(after, cell.data_pins, "CLK low pulse (after)")
        fall = FIRST_EDGE               # CLK's falling edge starts here, its rising edge at rise
        rise = fall + width
        moves = rise - ramp if held else fall
        drives = {pin: pwl(edge(moves, ramp, self.vdd * before[pin], self.vdd * after[pin]))
                  if before[pin] != after[pin] else f"{self.vdd * before[pin]:.12g}" for pin in cell.data_pins}
        drives[cell.clock] = pwl(edge(fall, ramp, self.vdd, 0) + [(rise, 0), (rise + ramp, self.vdd)])
        judged = rise + ramp + self.window(load, False)
        wave = self._run(self._deck(drives, load, judged, self.step(slew)))
        self._settled(wave, fall, True, "CLK low pulse: the evaluation before it")
        return wave.at(cell.output, judged) <= 0.1 * self.vdd

    # -- the seeded recheck
    def check(self, lib: liberty.Group, seed: int, recorded: dict) -> list[Finding]:
        """Every kind of figure at seeded points (see the module docstring); `recorded`: the
        Liberty's state comments as read_states gives them (checked by it). Every run is
        handed to the pool first (the seeded draws in their order), then the findings are
        judged in that order."""
        if self.pool is not None:
            return self._check(lib, seed, recorded, self.pool)
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            try:
                return self._check(lib, seed, recorded, pool)
            finally:
                pool.shutdown(wait=True, cancel_futures=True)

    def _check(self, lib: liberty.Group, seed: int, recorded: dict,
               pool: concurrent.futures.Executor) -> list[Finding]:
        cell, name = self.cell, self.cell.name
        group = lib.one("cell", name)
        chooser = random.Random(f"{seed}/{name}/{self.corner}")
        judges: list = []          # in the findings' order: each gives its findings once its runs are in
        y = group.one("pin", cell.output)
        clk = cell.clock
        sets = StateSets(cell)
        written = leakage_written(group, cell)      # read before any run is handed out

        def later(fn, *args) -> concurrent.futures.Future:
            return pool.submit(fn, *args)

        def value(kind: str, where: str, table: float, simulated: float, floor: float = 0.0) -> list[Finding]:
            ok, limit = within(kind, table, simulated, floor)
            return [Finding(kind, where, table, simulated, f"within {limit:.3g}", ok)]

        def drawn(choices: list, *what):
            """One seeded draw of a state, its own generator per table set and point (the
            other draws stay where they were)."""
            return random.Random("/".join(map(str, (seed, name, self.corner) + what))).choice(choices)

        # delay, transition, power: CLK->Y (rise and fall) at a seeded point and at [0][0]
        indices, _ = _table(_timing(y, clk, "rising_edge"), "cell_rise")
        row, column = chooser.randrange(len(indices[0])), chooser.randrange(len(indices[1]))
        power = _power(y, clk, None)
        tables = {  # Liberty table -> (finding kind, the group holding it, key of its state note, state set)
            "cell_rise": ("delay", _timing(y, clk, "rising_edge"), (cell.output, clk, "rising_edge"), "held"),
            "rise_transition": ("transition", _timing(y, clk, "rising_edge"), (cell.output, clk, "rising_edge"), "held"),
            "rise_power": ("power", power, (cell.output, clk, "internal_power"), "held"),
            "cell_fall": ("delay", _timing(y, clk, "falling_edge"), (cell.output, clk, "falling_edge"), "precharge"),
            "fall_transition": ("transition", _timing(y, clk, "falling_edge"), (cell.output, clk, "falling_edge"), "precharge"),
            "fall_power": ("power", power, (cell.output, clk, "internal_power"), "precharge"),
        }
        for row, column in dict.fromkeys(((row, column), (0, 0))):
            slew, load = indices[0][row], indices[1][column]
            runs: dict[str, concurrent.futures.Future] = {}
            for table, (kind, holder, key, set_name) in tables.items():
                named, smallest = named_states(recorded, key + (table,), row, column)
                # one drawn state per state set and point (the rise tables share theirs, the
                # fall ones theirs), outside the rule's set where the set leaves any out
                extra = [sets.all_ones, sets.fewest_ones, drawn(sets.draws(set_name), clk, set_name, row, column)]
                labels = list(dict.fromkeys([named, smallest] + extra))
                for label in labels:
                    if label not in runs:
                        levels, falling = sets.levels(label)
                        runs[label] = later(self.clock_arc, slew, load, levels, falling)

                def judge(kind=kind, table=table, holder=holder, named=named, labels=labels, runs=runs,
                          row=row, column=column) -> list[Finding]:
                    floor = (lambda got: ENERGY_FLOOR * abs(got[table.replace("power", "gross")])) \
                        if kind == "power" else (lambda got: 0.0)
                    got = {label: runs[label].result() for label in labels}
                    return over_states(kind, f"{clk}->{cell.output} {table}[{row}][{column}]",
                                       _table(holder, table)[1][row][column], named,
                                       [(label, got[label][table], floor(got[label])) for label in labels])
                judges.append(judge)

        # one data pin: its sensitizing states (named largest, named smallest, one drawn
        # outside the rule's set where it leaves any out)
        pin = chooser.choice(cell.data_pins)
        timing = _timing(y, pin, "combinational_rise")
        indices, _ = _table(timing, "cell_rise")
        row, column = chooser.randrange(len(indices[0])), chooser.randrange(len(indices[1]))
        runs = {}
        for table, kind, holder, key in (
                ("cell_rise", "delay", timing, (cell.output, pin, "combinational_rise")),
                ("rise_transition", "transition", timing, (cell.output, pin, "combinational_rise")),
                ("rise_power", "power", _power(y, pin, None), (cell.output, pin, "internal_power"))):
            named, smallest = named_states(recorded, key + (table,), row, column)
            labels = list(dict.fromkeys([named, smallest, drawn(sets.draws(pin), pin, row, column)]))
            for label in labels:
                if label not in runs:
                    runs[label] = later(self.data_arc, pin, indices[0][row], indices[1][column], min(indices[0]),
                                        sets.levels(label)[0])

            def judge(kind=kind, table=table, holder=holder, named=named, labels=labels, runs=runs,
                      pin=pin, row=row, column=column) -> list[Finding]:
                floor = (lambda got: ENERGY_FLOOR * abs(got["rise_gross"])) if kind == "power" else (lambda got: 0.0)
                got = {label: runs[label].result() for label in labels}
                return over_states(kind, f"{pin}->{cell.output} {table}[{row}][{column}]",
                                   _table(holder, table)[1][row][column], named,
                                   [(label, got[label][table], floor(got[label])) for label in labels])
            judges.append(judge)

        # capacitance: the range ends' states and one more, drawn outside the rule's set
        # (cap_states) where it leaves any out
        pin = chooser.choice(cell.inputs)
        group_pin = group.one("pin", pin)
        others = [p for p in cell.inputs if p != pin]
        notes = _range_states(getattr(group_pin, "raw_notes", ""))
        cap_slew = indices[0][CAP_SLEW_INDEX]
        load = min(_table(_timing(y, clk, "rising_edge"), "cell_rise")[0][1])     # the smallest
        for edge_kind in ("rise", "fall"):
            low, high = (liberty.numbers(v)[0] for v in group_pin.complex[f"{edge_kind}_capacitance_range"][0])
            for end, table_value in (("min", low), ("max", high)):
                state = _parse_when(notes[(edge_kind, end)], others)
                run = later(self.pulse, pin, state, cap_slew, load, CAP_WINDOW)
                judges.append(lambda run=run, edge_kind=edge_kind, end=end, table_value=table_value, pin=pin: value(
                    "capacitance", f"{pin} {edge_kind}_capacitance_range {end} when {notes[(edge_kind, end)]}",
                    table_value, run.result()[f"{edge_kind}_capacitance"]))
        simulated = liberty_char.cap_states(cell, pin)
        state = drawn(outside(simulated, others) or simulated, "capacitance", pin)
        run = later(self.pulse, pin, state, cap_slew, load, CAP_WINDOW)
        for edge_kind in ("rise", "fall"):
            def judge(edge_kind=edge_kind, run=run, state=state, pin=pin) -> list[Finding]:
                low, high = (liberty.numbers(v)[0] for v in group_pin.complex[f"{edge_kind}_capacitance_range"][0])
                return [in_range("capacitance", f"{pin} {edge_kind} when {_when(state)} inside the range", low, high,
                                 run.result()[f"{edge_kind}_capacitance"])]
            judges.append(judge)

        # leakage: one simulated state (leakage_states), against its `when` group; one
        # drawn outside them (no `when`), inside the range of its count_class's written
        # values (where every state is simulated, the draw is one of them)
        simulated = liberty_char.leakage_states(cell)
        state = chooser.choice(simulated)
        when = _when(state)
        if when not in written:
            raise RecheckError(f"{name}: no leakage_power when {when}")
        run = later(self.leakage, state)
        judges.append(lambda run=run, when=when: value("leakage", f"when {when}", written[when], run.result()))
        state = drawn(outside(simulated, cell.inputs) or simulated, "leakage")
        low, high, members = class_range(cell, written, state)
        run = later(self.leakage, state)
        judges.append(lambda run=run, state=state, low=low, high=high, members=members: [in_range(
            "leakage", f"when {_when(state)} inside its count class's range ({len(members)} states)", low, high,
            run.result())])

        # CLK internal power while Y stays 0
        clock_pin = group.one("pin", clk)
        state = chooser.choice(liberty_char.quiet_states(cell))
        power = _power(clock_pin, None, _when(state))
        passive_indices, _ = _table(power, "rise_power")
        column = chooser.randrange(len(passive_indices[0]))
        run = later(self.pulse, clk, state, passive_indices[0][column], load, WINDOW)

        def judge(run=run, state=state, power=power, column=column) -> list[Finding]:
            got, out = run.result(), []
            for kind in ("rise_power", "fall_power"):
                out += value("power", f"{clk} {kind} when {_when(state)} [{column}]", _table(power, kind)[1][0][column],
                             got[kind], ENERGY_FLOOR * 10 * abs(got[kind]) + 2e-6)
            return out
        judges.append(judge)

        # constraints: one point of each check of one data pin; the state named largest
        # there must pass after and fail before the table's value, the state named smallest
        # and one drawn sensitizing state (outside the rule's set where it leaves any out)
        # must pass after it
        pin = chooser.choice(cell.data_pins)
        data_pin = group.one("pin", pin)
        loads = _table(_timing(y, clk, "rising_edge"), "cell_rise")[0][1]
        rated = float(y.attributes["max_capacitance"])     # full swing is asked at Y's rated load
        for kind, timing_type, table in CHECKS:
            indices, values = _table(_timing(data_pin, clk, timing_type), table)
            row, column = chooser.randrange(len(indices[0])), chooser.randrange(len(indices[1]))
            v = values[row][column] * 1e-9
            step = margin(v)
            load = rated if kind in SWING else min(loads)
            named, smallest = named_states(recorded, (pin, clk, timing_type, table), row, column)
            where = f"{pin} {timing_type} {table}[{row}][{column}]"

            def passes(offset: float, label: str, kind=kind, row=row, column=column, indices=indices,
                       load=load) -> concurrent.futures.Future:
                return later(self.check_passes, kind, pin, offset, indices[0][row], indices[1][column], load,
                             sets.levels(label)[0])
            after, before = passes(v + step, named), passes(v - step, named)
            others = [(label, passes(v + step, label))
                      for label in dict.fromkeys([smallest, drawn(sets.draws(pin), kind, pin, row, column)])
                      if label != named]

            def judge(after=after, before=before, others=others, where=where, table_value=values[row][column],
                      step=step) -> list[Finding]:
                after, before = after.result(), before.result()
                out = [Finding("constraint", where, table_value,
                               f"{'pass' if after else 'fail'} at +{step * 1e12:.1f} ps, "
                               f"{'pass' if before else 'fail'} at -{step * 1e12:.1f} ps",
                               "pass after, fail before", after and not before)]
                return out + [passes_after("constraint", f"{where} state {label}", table_value, step, run.result())
                              for label, run in others]
            judges.append(judge)

        # min_pulse_width at one CLK slew, high (the f = 1 states) and low (the low pulse
        # states): the state named largest must pass after and fail before the table's
        # value (or, at the floor, pass after), the others pass after it
        timing = _timing(clock_pin, clk, "min_pulse_width")
        indices, _ = _table(timing, "rise_constraint")
        column = chooser.randrange(len(indices[0]))
        slew = indices[0][column]
        ramp = self.ramp(slew)
        for table, high, set_name in (("rise_constraint", True, "held"), ("fall_constraint", False, "low_pulse")):
            v = _table(timing, table)[1][0][column] * 1e-9
            step = margin(v)
            named, smallest = named_states(recorded, (clk, clk, "min_pulse_width", table), 0, column)
            labels = [smallest] + ([sets.all_ones, sets.fewest_ones] if high else []) + [
                drawn(sets.draws(set_name), "mpw", set_name, column)]

            def passes(width: float, label: str, high=high, slew=slew) -> concurrent.futures.Future:
                if high:
                    return later(self.high_pulse_passes, width, slew, rated, sets.levels(label)[0])
                return later(self.low_pulse_passes, width, slew, rated, *sets.low_pulse_levels(label))
            after = passes(v + step, named)
            before = passes(v - step, named) if v - step > ramp else None
            others = [(label, passes(v + step, label)) for label in dict.fromkeys(labels) if label != named]

            def judge(after=after, before=before, v=v, step=step, high=high, others=others, column=column,
                      ramp=ramp) -> list[Finding]:
                after = after.result()
                if before is not None:
                    before = before.result()
                    detail = (f"{'pass' if after else 'fail'} at +{step * 1e12:.1f} ps, "
                              f"{'pass' if before else 'fail'} at -{step * 1e12:.1f} ps")
                    ok = after and not before
                else:       # at the floor: one ramp, the shortest pulse that reaches the rail
                    detail = f"{'pass' if after else 'fail'} at +{step * 1e12:.1f} ps; table at the floor (one ramp {ramp * 1e9:.4g} ns)"
                    ok = after and v >= ramp - step
                where = f"{clk} {'high' if high else 'low'} [{column}]"
                return [Finding("min_pulse_width", where, v * 1e9, detail, "pass after, fail before", ok)] + [
                    passes_after("min_pulse_width", f"{where} state {label}", v * 1e9, step, run.result())
                    for label, run in others]
            judges.append(judge)

        findings: list[Finding] = []
        for judge in judges:
            findings += judge()
        return findings


# ---------------------------------------------------------------------------- states

class StateSets:
    """The states in which each table's arc or check occurs, as labels of one character
    per data pin in pin order (a low pulse's: the evaluation before it, `>`, the state
    after, liberty_char.low_pulse_label).

    The rule's sets, the characterizer's own (liberty_char's evaluating_states,
    clock_arc_states, quiet_states, sensitizing_states, low_pulse_states; test_43 holds
    them against its jobs), every list in their order: `held` (f = 1), `quiet` (f = 0),
    `precharge` (held, then falling), `sensitizing[pin]`, `low_pulse` (each evaluation of
    low_pulse_states, its 1s falling with CLK then held, to each f = 0 state of
    quiet_states). A Liberty names only these (read_states).

    `outside[name]` ('held', 'precharge', 'low_pulse' or a data pin): the states of the
    data pins that the rule leaves out and in which the same arc or check occurs; for the
    low pulse, each evaluation outside low_pulse_states (the same count of 1s as one of
    them at other positions: they cover every count_class), its 1s falling or held, to
    each f = 0 state of quiet_states. `draws(name)` is what a seeded draw takes from."""

    def __init__(self, cell: Domino):
        self.cell = cell
        label = lambda levels, **kind: liberty_char.state_label(cell, levels, **kind)
        evaluating = liberty_char.evaluating_states(cell)
        quiet = liberty_char.quiet_states(cell)
        self.held = [label(s) for s in evaluating]                                    # f = 1, held
        self.quiet = [label(s) for s in quiet]                                        # f = 0
        # the precharge: f = 1 held, and the same states with their 1s falling with CLK
        self.precharge = [label(s, falling=falling) for s, falling in liberty_char.clock_arc_states(cell)]
        befores = liberty_char.low_pulse_states(cell)
        self.low_pulse = self._low_pulse(befores, quiet)
        pins = cell.data_pins
        more = [s for s in outside(evaluating, pins) if cell.logic(s)]               # f = 1, not simulated
        self.outside = {"held": [label(s) for s in more],
                        "precharge": [label(s, falling=falling) for falling in (False, True) for s in more],
                        "low_pulse": self._low_pulse([s for s in outside(befores, pins) if cell.logic(s)], quiet)}
        self.sensitizing = {}
        for pin in pins:
            others = [p for p in pins if p != pin]
            try:
                states = liberty_char.sensitizing_states(cell, pin)
            except liberty_char.CharacterizationError:
                raise RecheckError(f"{cell.name}: Y never follows {pin}") from None
            self.sensitizing[pin] = [label(s, arc_pin=pin) for s in states]
            self.outside[pin] = [label(s, arc_pin=pin) for s in outside(states, others)
                                 if not cell.logic({**s, pin: 0}) and cell.logic({**s, pin: 1})]
        if not self.held:
            raise RecheckError(f"{cell.name}: no state evaluates Y to 1")
        self.all_ones = "1" * len(pins)
        if self.all_ones not in self.held:
            raise RecheckError(f"{cell.name}: every data pin at 1 does not evaluate Y to 1")
        # the f = 1 state with the fewest 1s, the first in state order on a tie
        self.fewest_ones = min(self.held, key=lambda held: held.count("1"))

    def _low_pulse(self, befores: list[dict[str, int]], afters: list[dict[str, int]]) -> list[str]:
        """Low pulse labels in mpw_low_job's order: per evaluation, its 1s falling then held, each state after."""
        return [liberty_char.low_pulse_label(self.cell, before, held, after)
                for before in befores for _, held in liberty_char.LOW_PULSE_ENDS for after in afters]

    def draws(self, name: str) -> list[str]:
        """What the seeded draw of a set takes from ('held', 'precharge', 'low_pulse' or a
        data pin's sensitizing states): the states outside the rule's set in which its arc
        or check occurs; the set itself when none lies outside (a cell whose every state
        the rule simulates)."""
        reduced = {"held": self.held, "precharge": self.precharge, "low_pulse": self.low_pulse}.get(name)
        return self.outside[name] or (self.sensitizing[name] if reduced is None else reduced)

    def levels(self, label: str) -> tuple[dict[str, int], bool]:
        """(levels of the data pins, falling) of a label; the arc's own pin at 0."""
        pins = self.cell.data_pins
        if len(label) != len(pins) or set(label) - {"0", "1", liberty_char.FALLING, liberty_char.ARC_PIN}:
            raise RecheckError(f"{self.cell.name}: {label!r} is not a state label of {len(pins)} pins")
        levels = {pin: 0 if char in ("0", liberty_char.ARC_PIN) else 1 for pin, char in zip(pins, label)}
        return levels, liberty_char.FALLING in label

    def low_pulse_levels(self, label: str) -> tuple[dict[str, int], bool, dict[str, int]]:
        """(levels before, held, levels after) of a low pulse label (liberty_char.low_pulse_label)."""
        parts = label.split(">")
        if len(parts) != 2 or liberty_char.ARC_PIN in label:
            raise RecheckError(f"{self.cell.name}: {label!r} is not a low pulse label (before>after)")
        before, falling = self.levels(parts[0])
        after, after_falling = self.levels(parts[1])
        if after_falling:
            raise RecheckError(f"{self.cell.name}: {label!r}: the state after a low pulse has no falling pin")
        return before, not falling, after

    def of(self, key: tuple[str, str, str, str]) -> list[str] | None:
        """The state set of a table, by its state note's key (pin, related pin, timing_type
        or 'internal_power', table); None for a table the recheck does not read."""
        cell, group, table = self.cell, key[2], key[3]
        if key[0] == cell.output and key[1] == cell.clock:
            if (group, table) in (("rising_edge", "cell_rise"), ("rising_edge", "rise_transition"),
                                  ("internal_power", "rise_power")):
                return self.held
            if (group, table) in (("falling_edge", "cell_fall"), ("falling_edge", "fall_transition"),
                                  ("internal_power", "fall_power")):
                return self.precharge
        if key[0] == cell.output and key[1] in cell.data_pins:
            if (group, table) in (("combinational_rise", "cell_rise"), ("combinational_rise", "rise_transition"),
                                  ("internal_power", "rise_power")):
                return self.sensitizing[key[1]]
        if key[0] in cell.data_pins and key[1] == cell.clock and (group, table) in {(t, c) for _, t, c in CHECKS}:
            return self.sensitizing[key[0]]
        if key[:3] == (cell.clock, cell.clock, "min_pulse_width"):
            return {"rise_constraint": self.held, "fall_constraint": self.low_pulse}.get(table)
        return None


def outside(states: list[dict[str, int]], pins: list[str] | tuple[str, ...]) -> list[dict[str, int]]:
    """Every state of pins (liberty_char.all_states order) that is not one of `states`."""
    simulated = {liberty_char.state_number(state, pins) for state in states}
    return [state for state in liberty_char.all_states(pins) if liberty_char.state_number(state, pins) not in simulated]


def expected_notes(cell: Domino) -> list[tuple[str, str, str, str]]:
    """The keys of the state notes the recheck reads (every table that is a largest over
    states)."""
    clk, y = cell.clock, cell.output
    keys = [(y, clk, "rising_edge", "cell_rise"), (y, clk, "rising_edge", "rise_transition"),
            (y, clk, "internal_power", "rise_power"), (y, clk, "falling_edge", "cell_fall"),
            (y, clk, "falling_edge", "fall_transition"), (y, clk, "internal_power", "fall_power")]
    for pin in cell.data_pins:
        keys += [(y, pin, "combinational_rise", "cell_rise"), (y, pin, "combinational_rise", "rise_transition"),
                 (y, pin, "internal_power", "rise_power")]
        keys += [(pin, clk, timing_type, table) for _, timing_type, table in CHECKS]
    return keys + [(clk, clk, "min_pulse_width", "rise_constraint"), (clk, clk, "min_pulse_width", "fall_constraint")]


def read_states(text: str, cell: Domino, lib: liberty.Group) -> dict:
    """The state notes of a Liberty text's cell (liberty_tables.recorded_states), checked:
    every table the recheck reads has one, its grid has the table's shape, and every
    state it names at the largest and the smallest of each point is one in which the
    table's arc or check occurs (StateSets). Anything else raises RecheckError naming it:
    the recheck never falls back to a state of its own choosing."""
    try:
        notes = liberty_tables.recorded_states(text, cell.name)
    except liberty_char.CharacterizationError as error:
        raise RecheckError(f"{cell.name}: the Liberty's state comments cannot be read: {error}") from None
    sets = StateSets(cell)
    group = lib.one("cell", cell.name)
    for key in expected_notes(cell):
        what = f"{cell.name} pin {key[0]} related {key[1]} {key[2]} {key[3]}"
        if key not in notes:
            raise RecheckError(f"{what}: no state comment names its states (largest / smallest at each point)")
        pin = group.one("pin", key[0])
        holder = _power(pin, key[1], None) if key[2] == "internal_power" else _timing(pin, key[1], key[2])
        values = _table(holder, key[3])[1]
        allowed = sets.of(key)
        for which in ("largest", "smallest"):
            grid = notes[key][which]
            if not isinstance(grid, str) and (len(grid) != len(values) or any(
                    len(labels) != len(row) for labels, row in zip(grid, values))):
                raise RecheckError(f"{what}: the comment's {which} grid is not the table's shape "
                                   f"({len(values)} x {len(values[0])}): {grid}")
            for row in range(len(values)):
                for column in range(len(values[row])):
                    label = liberty_tables.state_at(grid, row, column)
                    if label not in allowed:
                        raise RecheckError(f"{what}: the comment names {label!r} {which} at [{row}][{column}], "
                                           f"not one of the {len(allowed)} states in which it occurs")
    return notes


def named_states(notes: dict, key: tuple[str, str, str, str], row: int, column: int) -> tuple[str, str]:
    """The states a (read_states-checked) note names at the largest and the smallest of a point."""
    entry = notes[key]
    return liberty_tables.state_at(entry["largest"], row, column), liberty_tables.state_at(entry["smallest"], row, column)


def at_most(kind: str, table: float, simulated: float, floor: float = 0.0) -> tuple[bool, float]:
    """An upper bound's verdict and limit: simulated at most the table's value plus the
    limit of `within` (RELATIVE[kind] of the table plus floor)."""
    limit = RELATIVE[kind] * abs(table) + floor
    return simulated - table <= limit, limit


def over_states(kind: str, where: str, table: float, named: str,
                runs: list[tuple[str, float, float]]) -> list[Finding]:
    """The findings of one table value, the largest over its states, against simulated
    states: runs of (label, simulated value, floor), in any order, the first of a repeated
    label kept. The state the Liberty names largest there must agree with the table
    (`within`; `where` as given); every other state must come out at most the table plus
    the same limit (`at_most`; `where` + ' state <label>')."""
    first: dict[str, tuple[str, float, float]] = {}
    for run in runs:
        first.setdefault(run[0], run)
    runs = list(first.values())
    if named not in [label for label, _, _ in runs]:
        raise RecheckError(f"{where}: the state named largest ({named}) was not simulated")
    findings = []
    for label, simulated, floor in runs:
        if label == named:
            ok, limit = within(kind, table, simulated, floor)
            findings.append(Finding(kind, where, table, simulated, f"within {limit:.3g}", ok))
        else:
            ok, limit = at_most(kind, table, simulated, floor)
            findings.append(Finding(kind, f"{where} state {label}", table, simulated,
                                    f"at most the table + {limit:.3g}: an upper bound", ok))
    return findings


def passes_after(kind: str, where: str, table: float, step: float, passed: bool) -> Finding:
    """A state other than the one named largest: the check or pulse must pass at the
    table's value + margin (the table is the largest over the states)."""
    return Finding(kind, where, table, f"{'pass' if passed else 'fail'} at +{step * 1e12:.1f} ps",
                   "pass after: an upper bound", passed)


def in_range(kind: str, where: str, low: float, high: float, simulated: float) -> Finding:
    """A figure of a state that is neither range end: inside [low, high] widened on each
    side by RELATIVE[kind] of that end."""
    relative = RELATIVE[kind]
    ok = low - relative * abs(low) <= simulated <= high + relative * abs(high)
    return Finding(kind, where, high, simulated, f"in [{low:.4g}, {high:.4g}] +/- {relative:.0%}", ok)


def leakage_written(group: liberty.Group, cell: Domino) -> dict[str, float]:
    """The leakage_power values (pW) of a cell group by `when`; RecheckError for a group
    without a `when` over exactly the inputs, or a `when` written twice."""
    out: dict[str, float] = {}
    for leak in group.find("leakage_power"):
        when = leak.attributes.get("when")
        if when is None:
            raise RecheckError(f"{cell.name}: a leakage_power group without `when`")
        _parse_when(when, list(cell.inputs))
        if when in out:
            raise RecheckError(f"{cell.name}: leakage_power when {when} written twice")
        out[when] = float(leak.attributes["value"])
    return out


def class_range(cell: Domino, written: dict[str, float], state: dict[str, int]) -> tuple[float, float, list[str]]:
    """The least and the greatest leakage written (leakage_written) for the states of
    state's count_class (liberty_char.count_class), and those states' `when`s;
    RecheckError when the file holds none of them."""
    wanted = liberty_char.count_class(cell, state)
    members = [when for when in written if liberty_char.count_class(cell, _parse_when(when, list(cell.inputs))) == wanted]
    if not members:
        raise RecheckError(f"{cell.name}: no leakage_power of a state of the count class of {_when(state)}")
    values = [written[when] for when in members]
    return min(values), max(values), members


def _range_states(text: str) -> dict[tuple[str, str], str]:
    out = {}
    for edge_kind, low, high in re.findall(r'(rise|fall)_capacitance_range: min when "([^"]*)", max when "([^"]*)"', text):
        out[(edge_kind, "min")], out[(edge_kind, "max")] = low, high
    if len(out) != 4:
        raise RecheckError(f"the pin's comment does not name the states of its capacitance ranges: {text!r}")
    return out


def _parse_when(when: str, pins: list[str]) -> dict[str, int]:
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
    if sorted(levels) != sorted(pins):
        raise RecheckError(f"state {when!r} does not name exactly {pins}")
    return {pin: levels[pin] for pin in pins}


def _when(state: dict[str, int]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def pin_notes(text: str, cell: str) -> dict[str, str]:
    """The comments inside each pin group of a cell, from Liberty text."""
    match = re.search(rf"^\s*cell \({re.escape(cell)}\) {{", text, re.M)
    if not match:
        raise RecheckError(f"no cell {cell} in the Liberty text")
    following = re.search(r"^\s*cell \(", text[match.end():], re.M)
    body = text[match.end(): match.end() + following.start() if following else len(text)]
    notes = {}
    for pin_match in re.finditer(r"^\s*pin \((\w+)\) {((?:\s*/\*.*?\*/)*)", body, re.M | re.S):
        notes[pin_match.group(1)] = pin_match.group(2)
    return notes


def recheck(text: str, cell: Domino, corner: str, netlist: Path, run_dir: Path, seed: int,
            jobs: int = 1, rechecker: Rechecker | None = None,
            pool: concurrent.futures.Executor | None = None) -> tuple[list[Finding], Rechecker]:
    """Recheck a Liberty text's cell at seeded points; returns the findings and the
    rechecker (pass it back to recheck a damaged copy with the same runs). A new
    rechecker runs its simulations in `pool` if given (see Rechecker), else `jobs` at a time."""
    lib = liberty.parse(text)
    states = read_states(text, cell, lib)
    notes = pin_notes(text, cell.name)
    for pin in lib.one("cell", cell.name).find("pin"):
        pin.raw_notes = notes.get(pin.args[0], "")   # type: ignore[attr-defined]
    rechecker = rechecker or Rechecker(cell, corner, netlist, lib, run_dir, jobs, pool)
    return rechecker.check(lib, seed, states), rechecker
