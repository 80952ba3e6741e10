"""Sequential functional check (elkeep.characterization.sequential) of every flop
(elkeep.cells.flops()): ngspice on the hand schematic and on the flop's extracted netlist
(drawn from its description and extracted with Magic, C, as the sign-off does:
conftest.signed_off) against the committed verilog/elkeep.v passes at typ, slow and fast;
planted faults on copies of each netlist fail at typ (the data and asynchronous pins
swapped, each storage node cut, the transmission gates' clock phases swapped), as does
the model without each asynchronous action. On the extracted netlist the storage nodes
are found by KLayout's comparer against the schematic (elkeep.views.extracted), Magic
naming them by place. A flop's simulations run together on the first use by one of its
tests (sequential.check_many, jobs() at a time).

The event sequence is read against the description without simulating (captures of 0
and 1, holds in both clock phases, each action asserted and released in both phases a
quarter period from every edge). The verdict on made-up measurements: a level at 89% and
91% of VDD, 11% and 9%, one microvolt either side of each limit and at it, at each corner
and on each output, alone; a sample ngspice or Icarus did not give, a line Icarus printed
that does not parse, a missing netlist, model, .SUBCKT or tool: an error, never a pass."""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

import damage
from conftest import BUILD, jobs, signed_off
from elkeep import cells, tech
from elkeep.cells.description import Flop
from elkeep.characterization import ngspice, sequential
from elkeep.views import extracted, verilog

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "elkeep.v"
FLOPS = list(cells.flops())
STEP_V = 1e-6      # one microvolt: ngspice prints a measurement to 7 digits, 1 uV near 1 V


# ---------------------------------------------------------------- planted faults (copies)

def _bug_header(what: str, comment: str = "*") -> str:
    return (f"{comment} DELIBERATE TEST BUG, planted by tests/test_56_sequential.py on a copy: {what}.\n"
            f"{comment} Not a design: the sequential check must fail on it.\n")


def pins_swapped(text: str, first: str, second: str) -> str:
    """Every device terminal on `first` moved to `second` and back (the cell's pins
    exchanged inside it; its .SUBCKT line unchanged)."""
    names = {first: second, second: first}
    return damage.rewrite_mos(text, lambda words: words[:1] + [names.get(w, w) for w in words[1:5]] + words[5:])


def node_cut(text: str, net: str) -> str:
    """`net` split in two: the devices whose channel is on it keep it, the gates it
    drives move to <net>_cut (driven by nothing)."""
    def change(words: list[str]) -> list[str] | None:
        if words[2] != net:
            return None
        words[2] = f"{net}_cut"
        return words
    cut = damage.rewrite_mos(text, change)
    assert cut != text, f"no gate on {net}"
    return cut


def transmission_gates(text: str, supplies: tuple[str, ...]) -> list[tuple[list[str], list[str]]]:
    """(PMOS, NMOS) device words of each transmission gate: a PMOS and an NMOS between the
    same two nets, neither a supply."""
    devices: list[list[str]] = []
    damage.rewrite_mos(text, devices.append)        # reads every MOS line, changes none

    def ends(words: list[str]) -> frozenset[str]:
        return frozenset((words[1], words[3]))
    pmos = [d for d in devices if d[5].endswith("pmos") and not ends(d) & set(supplies)]
    nmos = [d for d in devices if d[5].endswith("nmos") and not ends(d) & set(supplies)]
    return [(p, n) for p in pmos for n in nmos if ends(p) == ends(n)]


def clock_phases_swapped(text: str, supplies: tuple[str, ...]) -> str:
    """Each transmission gate's two gates exchanged (cn and cp): it opens in the other phase."""
    gates = transmission_gates(text, supplies)
    assert len(gates) >= 2, gates           # master and slave
    new_gate = {}
    for pmos, nmos in gates:
        new_gate[pmos[0]], new_gate[nmos[0]] = nmos[2], pmos[2]

    def change(words: list[str]) -> list[str] | None:
        if words[0] not in new_gate:
            return None
        words[2] = new_gate[words[0]]
        return words
    return damage.rewrite_mos(text, change)


def first_pin(flop: Flop, expression: str) -> str:
    return next(pin for pin in flop.inputs if re.search(rf"\b{pin}\b", expression))


def netlist_faults(flop: Flop, text: str | None = None, nets: dict[str, str] | None = None
                   ) -> dict[str, tuple[str, str]]:
    """name -> (what, damaged text) of every planted netlist fault on `text` (the hand
    schematic's unless given); `nets` gives the text's name of each of the schematic's
    storage nets (an extracted netlist's), the same names without it."""
    text = flop.schematic.read_text() if text is None else text
    nets = nets or {}
    data = first_pin(flop, flop.next_state)
    action = first_pin(flop, flop.clear or flop.preset)
    out = {"pins swapped": (f"{data} and {action} exchanged inside the cell",
                            pins_swapped(text, data, action))}
    for kind, net in zip(("master", "slave"), flop.storage):
        there = nets.get(net, net)
        named = f" ({there} in this netlist)" if there != net else ""
        out[f"{kind} cut"] = (f"{kind} storage node {net}{named} cut from the gates it drives", node_cut(text, there))
    out["clock phases swapped"] = ("the transmission gates' clock gates exchanged",
                                   clock_phases_swapped(text, flop.supplies))
    return out


def model_without(flop: Flop, action: str) -> str:
    """A copy of the committed model whose module for `flop` lacks the asynchronous `action`."""
    text = MODEL.read_text()
    module = verilog.flop_module(flop)
    assert module in text
    damaged = text.replace(module, verilog.flop_module(dataclasses.replace(flop, **{action: ""})))
    assert damaged != text
    return _bug_header(f"{flop.name}'s {action} removed from its module", "//") + damaged


# ---------------------------------------------------------------- the simulations of a flop

GROUPS = BUILD / "tests" / "test_56_sequential"
NETLISTS = {"hand schematic": "", "extracted": "extracted "}     # netlist -> the prefix of its checks' keys


def fault_copy(name: str, netlist: str, fault: str) -> Path:
    """Where the check of `fault` on a copy of `netlist` keeps that copy."""
    suffix = ".cdl" if netlist == "hand schematic" else ".pex.spice"
    return GROUPS / name / re.sub(r"\W", "_", NETLISTS[netlist] + fault) / f"{name}{suffix}"


def storage_in_extraction(flop: Flop, text: str) -> dict[str, str]:
    """Schematic storage net -> the extracted netlist's name of it (KLayout's comparer)."""
    pairs = extracted.cross_reference(text, flop.schematic.read_text(), flop.name).mapping
    theirs = {schematic: ours for ours, schematic in pairs.items()}
    return {net: theirs[net] for net in flop.storage}


@pytest.fixture(scope="module")
def checks():
    """checks(name) -> {check: result or SequentialError}, the flop's runs made on first use:
    the hand schematic and the extracted netlist against the committed model at every
    corner, each netlist fault on a copy of each of them and each model fault at typ."""
    done: dict[str, dict] = {}

    def get(name: str) -> dict:
        if name in done:
            return done[name]
        flop = cells.flop(name)
        folder = GROUPS / name
        shutil.rmtree(folder, ignore_errors=True)
        _, pex_netlist = signed_off(name)
        pex_text = pex_netlist.read_text()
        netlists = {"hand schematic": (flop.schematic, netlist_faults(flop)),
                    "extracted": (pex_netlist, netlist_faults(flop, pex_text, storage_in_extraction(flop, pex_text)))}
        requests = {}
        for netlist, prefix in NETLISTS.items():
            path, faults = netlists[netlist]
            requests[prefix + "clean"] = sequential.Request(path, MODEL, folder / re.sub(r"\W", "_", prefix + "clean"),
                                                            flop)
            for fault, (what, text) in faults.items():
                copy = fault_copy(name, netlist, fault)
                copy.parent.mkdir(parents=True)
                copy.write_text(_bug_header(what) + text)
                requests[prefix + fault] = sequential.Request(copy, MODEL, copy.parent / "check", flop, ("typ",))
        for action, _ in sequential.actions(flop):
            where = folder / f"model_without_{action}"
            where.mkdir(parents=True)
            model = where / "elkeep.v"
            model.write_text(model_without(flop, action))
            requests[f"model without {action}"] = sequential.Request(flop.schematic, model, where / "check",
                                                                     flop, ("typ",))
        outcomes = sequential.check_many(list(requests.values()), jobs())
        done[name] = dict(zip(requests, outcomes))
        return done[name]
    return get


def _result(outcome) -> sequential.SequentialResult:
    if isinstance(outcome, Exception):
        raise outcome
    return outcome


@pytest.mark.parametrize("netlist", list(NETLISTS))
@pytest.mark.parametrize("name", FLOPS)
def test_netlist_passes_at_every_corner(name: str, netlist: str, checks) -> None:
    """The hand schematic and the flop's extracted netlist (Magic's, as signed off: X calls
    of the kit's MOS and parasitic C) pass at every corner; each corner's ngspice seconds
    are printed (-rA)."""
    result = _result(checks(name)[NETLISTS[netlist] + "clean"])
    if netlist == "extracted":
        text = signed_off(name)[1].read_text()
        assert any(line.startswith("C") for line in text.splitlines()) and not re.search(r"(?m)^M", text)
    assert [corner.corner for corner in result.corners] == list(tech.CORNERS)
    assert result.passed, result.mismatches
    assert result.samples == len(sequential.sequence(cells.flop(name)).samples) > 0
    print("\n".join(sequential.report_lines(cells.flop(name), result)))


@pytest.mark.parametrize("netlist", list(NETLISTS))
@pytest.mark.parametrize("fault", ["pins swapped", "master cut", "slave cut", "clock phases swapped"])
@pytest.mark.parametrize("name", FLOPS)
def test_netlist_fault_fails(name: str, fault: str, netlist: str, checks) -> None:
    """Each planted fault on a copy of the hand schematic and on a copy of the extracted
    netlist fails at typ (a mismatch, not an error)."""
    copy = fault_copy(name, netlist, fault)
    result = _result(checks(name)[NETLISTS[netlist] + fault])
    assert copy.read_text().startswith("* DELIBERATE TEST BUG")
    assert [corner.corner for corner in result.corners] == ["typ"]
    assert not result.passed and result.mismatches


@pytest.mark.parametrize("name", FLOPS)
def test_model_without_an_action_fails(name: str, checks) -> None:
    flop = cells.flop(name)
    runs = checks(name)
    for action, value in sequential.actions(flop):
        result = _result(runs[f"model without {action}"])
        assert not result.passed
        # the model misses the action, the netlist takes it: the model's Q is not the action's value
        pin = next(pin for pin, kind in flop.outputs.items() if kind == "IQ")
        assert any(f"netlist {pin}={value}" in m for m in result.mismatches), result.mismatches


def test_planted_faults_change_only_what_they_say() -> None:
    """The fault helpers on a made-up netlist: the swap touches only the two pins' terminals,
    the cut only the gates on the net, the clock swap only the transmission gates."""
    text = ("* made-up netlist for the fault helpers\n.SUBCKT t CLK D R Q VDD VSS\n"
            "MP1 x D VDD VDD sg13_lv_pmos w=1u\nMN1 x R VSS VSS sg13_lv_nmos w=1u\n"
            "MP2 m cp x VDD sg13_lv_pmos w=1u\nMN2 m cn x VSS sg13_lv_nmos w=1u\n"
            "MP3 m cn k VDD sg13_lv_pmos w=1u\nMN3 Q m VSS VSS sg13_lv_nmos w=1u\n.ENDS\n")
    swapped = pins_swapped(text, "D", "R")
    assert "MP1 x R VDD VDD" in swapped and "MN1 x D VSS VSS" in swapped and ".SUBCKT t CLK D R Q" in swapped
    cut = node_cut(text, "m")
    assert "MN3 Q m_cut VSS VSS" in cut and "MP2 m cp x VDD" in cut and "MP3 m cn k VDD" in cut
    phases = clock_phases_swapped(text.replace("MN3 Q m", "MP4 y cn z VDD sg13_lv_pmos w=1u\nMN4 y cp z VSS "
                                               "sg13_lv_nmos w=1u\nMN3 Q m"), ("VDD", "VSS"))
    assert "MP2 m cn x VDD" in phases and "MN2 m cp x VSS" in phases and "MP3 m cn k VDD" in phases
    assert "MP4 y cp z VDD" in phases and "MN4 y cn z VSS" in phases


# ---------------------------------------------------------------- the sequence against the description

def _edges(flop: Flop, events: sequential.Sequence) -> list[float]:
    return [at for at, _ in events.events[flop.clock][1:]]


def _history(flop: Flop, events: sequential.Sequence) -> list[tuple[float, str, dict, int | None, int | None]]:
    """(time, what, levels after, state before, state after) of every clock edge and change."""
    active = 1 if flop.clock_edge == "rising" else 0
    steps = sorted((at, pin, level) for pin, changes in events.events.items() for at, level in changes[1:])
    now = {pin: changes[0][1] for pin, changes in events.events.items()}
    state, out = None, []
    for at, pin, level in steps:
        now[pin] = level
        before = state
        edge = pin == flop.clock and level == active
        state = flop.step(state, now, edge)
        out.append((at, "edge" if edge else pin, dict(now), before, state))
    return out


@pytest.mark.parametrize("name", FLOPS)
def test_sequence_covers_the_flop(name: str) -> None:
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    assert events == sequential.sequence(flop)             # fixed, no random draw
    chosen = sequential.levels(flop)
    data = [pin for pin in flop.inputs if pin in chosen.data[0]]
    edges = _edges(flop, events)
    quarter = sequential.PERIOD_NS / 4
    history = _history(flop, events)
    changes = [step for step in history if step[1] != "edge" and step[1] != flop.clock]
    # every change changes a level; every input change a quarter period or more from every clock edge
    assert all(a[1] != b[1] for steps in events.events.values() for a, b in zip(steps, steps[1:]))
    assert changes and all(min(abs(at - edge) for edge in edges) >= quarter - 1e-9 for at, *_ in changes)
    # captures of 0 and 1: D set a quarter period or more before, changed one after
    captured = set()
    for number, (at, what, now, before, after) in enumerate(history):
        if what == "edge" and after != before and before is not None:
            set_at = max((a for a, w, *_ in history[:number] if w in data), default=0.0)
            later = [a for a, w, *_ in history[number + 1:] if w in data]
            if at - set_at >= quarter - 1e-9 and later and later[0] - at >= quarter - 1e-9:
                captured.add(after)
    assert captured == {0, 1}
    # holds: data changed to the other value in each clock phase, the state kept
    held = {now[flop.clock] for at, what, now, before, after in changes
            if what in data and flop._value(flop.next_state, now) != after and after == before}
    assert held == {0, 1}
    for action, value in sequential.actions(flop):
        pins = set(chosen.asserted[action])
        asserted = {now[flop.clock] for at, what, now, before, after in changes
                    if what in pins and before == 1 - value and after == value}
        released = {}
        for number, (at, what, now, before, after) in enumerate(history):
            if what in pins and before == value == after and not flop._value(getattr(flop, action), now):
                released[now[flop.clock]] = number
        assert asserted == {0, 1} and set(released) == {0, 1}, (action, asserted, released)
        # released with the clock active and the data at the other value: the value kept until
        # the next edge, which captures the data
        active = 1 if flop.clock_edge == "rising" else 0
        number = released[active]
        assert flop._value(flop.next_state, history[number][2]) == 1 - value
        next_edge = next(step for step in history[number + 1:] if step[1] == "edge")
        assert next_edge[3] == value and next_edge[4] == 1 - value
    # samples: late in every half once the state is known, and before and after every change
    times = [sample.time_ns for sample in events.samples]
    first = times[0]
    half = sequential.HALF_NS
    for number in range(len(events.phases)):
        late = number * half + sequential.LATE_SAMPLE_NS
        assert late < first or late in times
    for at, *_ in changes:
        assert at - sequential.CHANGE_NS + sequential.EVENT_SAMPLE_NS in times
        assert at - sequential.CHANGE_NS + sequential.BEFORE_SAMPLE_NS in times or \
            at - sequential.CHANGE_NS + sequential.BEFORE_SAMPLE_NS < first
    assert all(a < b for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("name", FLOPS)
def test_deck_and_testbench_follow_the_same_events(name: str) -> None:
    """Each input's PWL steps at the events' times and the testbench's assignments at the
    same times; every sample measured for every output at its time, and printed."""
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    deck = sequential.spice_deck(flop.schematic.read_text(), flop, events, "slow")
    bench = sequential.testbench(flop, events)
    vdd = tech.CORNERS["slow"]["vdd"]
    assert f"Vsupply p_vdd 0 {vdd}" in deck and ".lib cornerMOSlv.lib mos_ss" in deck
    clock = 0.0
    assignments = []
    for line in bench.splitlines():
        match = re.fullmatch(r"\s*#([0-9.]+) (.*)", line)
        if match:
            clock += float(match.group(1))
            assignments.append((round(clock, 4), match.group(2)))
    for pin, steps in events.events.items():
        assert f"V{'p_' + pin.lower()} p_{pin.lower()} 0 PWL(" in deck
        for at, level in steps[1:]:
            assert (round(at, 4), f"{pin} = {level};") in assignments
    for sample in events.samples:
        assert (round(sample.time_ns, 4), f'$display("S {sample.index}' + ' %b' * len(flop.outputs)
                + f'", {", ".join(flop.outputs)});') in assignments
        for pin in flop.outputs:
            assert f".meas tran {pin.lower()}_{sample.index} find v(p_{pin.lower()}) at={sample.time_ns:.4f}n" in deck


# ---------------------------------------------------------------- the verdict on made-up measurements

def made_up(flop: Flop, events: sequential.Sequence, corner: str) -> dict[str, float]:
    """ngspice's measurements as the description wants them: 1 at 95% of VDD, 0 at 5%."""
    vdd = tech.CORNERS[corner]["vdd"]
    return {f"{pin.lower()}_{sample.index}": (0.95 if level else 0.05) * vdd
            for sample in events.samples for pin, level in sample.expected.items()}


def model_of(events: sequential.Sequence) -> dict[tuple[int, str], str]:
    return {(sample.index, pin): str(level) for sample in events.samples for pin, level in sample.expected.items()}


def verdict(flop: Flop, measured: dict[str, dict[str, float]], events=None) -> sequential.SequentialResult:
    events = events or sequential.sequence(flop)
    return sequential.SequentialResult(flop.name, len(events.samples), [
        sequential.corner_result(corner, flop, events, values, model_of(events)) for corner, values in measured.items()])


def _pick(events: sequential.Sequence, pin: str, level: int) -> str:
    sample = next(s for s in events.samples if s.expected[pin] == level)
    return f"{pin.lower()}_{sample.index}"


@pytest.mark.parametrize("name", FLOPS)
def test_verdict_passes_and_no_corner_is_no_pass(name: str) -> None:
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    assert verdict(flop, {c: made_up(flop, events, c) for c in tech.CORNERS}).passed
    assert not sequential.SequentialResult(name, 0, []).passed


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("name", FLOPS)
def test_levels_just_past_and_just_inside(name: str, corner: str) -> None:
    """On each output, at one corner alone: a 1 at 91% of that corner's VDD or one microvolt
    over 90% passes, at 89%, at 90% or one microvolt under fails (x); a 0 at 9% or one
    microvolt under 10% passes, at 11%, at 10% or one microvolt over fails. The other
    corners pass each time; the failing sample is the only mismatch."""
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    vdd = tech.CORNERS[corner]["vdd"]
    high, low = sequential.functional.HIGH_FRACTION * vdd, sequential.functional.LOW_FRACTION * vdd
    cases = [(1, 0.91 * vdd, True), (1, high + STEP_V, True), (1, high, False), (1, high - STEP_V, False),
             (1, 0.89 * vdd, False), (0, 0.09 * vdd, True), (0, low - STEP_V, True), (0, low, False),
             (0, low + STEP_V, False), (0, 0.11 * vdd, False)]
    for pin in flop.outputs:
        for level, volts, passes in cases:
            measured = {c: made_up(flop, events, c) for c in tech.CORNERS}
            key = _pick(events, pin, level)
            measured[corner][key] = volts
            result = verdict(flop, measured, events)
            assert result.passed is passes, (pin, level, volts, result.mismatches)
            if not passes:
                index = int(key.rsplit("_", 1)[1])
                assert len(result.mismatches) == 1 and result.mismatches[0].startswith(
                    f"{corner}: sample {index} ") and f"netlist {pin}=x" in result.mismatches[0]


@pytest.mark.parametrize("name", FLOPS)
def test_verdict_mismatch_and_model_x_fail(name: str) -> None:
    """A full-swing level opposite to the model's fails; a model x fails against either level."""
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    pin = next(iter(flop.outputs))
    measured = {"typ": made_up(flop, events, "typ")}
    key = _pick(events, pin, 1)
    measured["typ"][key] = 0.0
    assert f"netlist {pin}=0 (0.000000 V), model {pin}=1" in verdict(flop, measured, events).mismatches[0]
    index = int(key.rsplit("_", 1)[1])
    for volts in (0.0, tech.CORNERS["typ"]["vdd"]):
        model = model_of(events) | {(index, pin): "x"}
        values = made_up(flop, events, "typ") | {key: volts}
        assert sequential.corner_result("typ", flop, events, values, model).mismatches


# ---------------------------------------------------------------- a check that cannot run is an error

@pytest.mark.parametrize("name", FLOPS)
def test_a_sample_ngspice_did_not_give_is_an_error(name: str) -> None:
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    values = made_up(flop, events, "typ")
    key = _pick(events, next(iter(flop.outputs)), 0)
    with pytest.raises(sequential.SequentialError, match=f"ngspice gave no {key} "):
        sequential.corner_result("typ", flop, events, {k: v for k, v in values.items() if k != key}, model_of(events))
    with pytest.raises(sequential.SequentialError, match=f"{key} = nan"):
        sequential.corner_result("typ", flop, events, values | {key: float("nan")}, model_of(events))
    # ngspice's own report of a measurement it could not make
    output = "\n".join(f"{k} = {v:.6e}" for k, v in values.items() if k != key) + \
        f"\n.meas tran {key} find v(p_q) at=9n failed!\n"
    with pytest.raises(sequential.SequentialError, match=f"ngspice gave no {key} .*failed"):
        sequential.corner_result("typ", flop, events, ngspice.parse(output), model_of(events))
    model = model_of(events)
    del model[(0, next(iter(flop.outputs)))]
    with pytest.raises(sequential.SequentialError, match="the model gave no"):
        sequential.corner_result("typ", flop, events, values, model)


@pytest.mark.parametrize("name", FLOPS)
def test_icarus_output_that_does_not_parse_is_an_error(name: str) -> None:
    flop = cells.flop(name)
    events = sequential.sequence(flop)
    lines = [f"S {s.index} " + " ".join(str(v) for v in s.expected.values()) for s in events.samples]
    good = "\n".join(lines + ["END"]) + "\n"
    assert sequential.parse_samples(good, flop, events) == model_of(events)
    for bad, cause in (("\n".join(lines[:3] + ["S 3 maybe"] + lines[4:] + ["END"]), "line 4 'S 3 maybe'"),
                       ("\n".join(lines[:1] + ["warning: something"] + lines[1:] + ["END"]), "line 2"),
                       ("\n".join(lines), "without END"),
                       ("\n".join(lines + ["END", "S 0 0 1"]), "line"),
                       ("\n".join(lines[:1] + lines + ["END"]), "sample 0 twice"),
                       ("\n".join(lines[1:] + ["END"]), r"missing \[0\]"),
                       ("", "without END")):
        with pytest.raises(sequential.SequentialError, match=cause):
            sequential.parse_samples(bad, flop, events)


@pytest.mark.parametrize("name", FLOPS)
def test_bad_input_is_an_error(name: str, run_dir: Path) -> None:
    """Missing netlist or model, a netlist without the .SUBCKT or with a pin missing, a model
    without the module or that iverilog cannot read, an unknown corner: SequentialError
    naming it, before or instead of any pass."""
    flop = cells.flop(name)
    text = flop.schematic.read_text()

    def fails(netlist_text: str | None, model_text: str | None, cause: str, corners=("typ",)) -> None:
        case = run_dir / f"case{len(list(run_dir.iterdir()))}"
        case.mkdir()
        netlist, model = case / "netlist.cdl", case / "model.v"
        if netlist_text is not None:
            netlist.write_text(netlist_text)
        if model_text is not None:
            model.write_text(model_text)
        with pytest.raises(sequential.SequentialError, match=cause):
            sequential.check(netlist, model, case / "run", flop, corners)

    model = MODEL.read_text()
    fails(None, model, "netlist.cdl does not exist")
    fails(text, None, "model.v does not exist")
    fails(re.sub(r"(?im)^\.subckt .*$", "", text), model, f"no .subckt {flop.name}")
    pin = flop.inputs[-1]
    fails(re.sub(rf"(?im)^(\.subckt .*) {pin}\b", r"\1", text), model, f"missing \\['{pin}'\\]")
    fails(text, model.replace(f"module {flop.name} ", f"module {flop.name}_other "), f"has no module {flop.name}")
    fails(text, model.replace(f"module {flop.name} (", f"module {flop.name} (;"), "iverilog failed")
    fails(text, model, "unknown", ("typ", "hot"))


@pytest.mark.parametrize("tool", ["iverilog", "ngspice"])
def test_a_missing_tool_is_an_error(tool: str, run_dir: Path, monkeypatch) -> None:
    """PATH without the tool (the others kept): the check names it instead of passing."""
    flop = cells.flop(FLOPS[0])
    tools = run_dir / "bin"
    tools.mkdir()
    for kept in ("iverilog", "vvp", "ngspice"):
        if kept != tool and (found := shutil.which(kept)):
            os.symlink(found, tools / kept)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(sequential.SequentialError, match=f"{tool} not found"):
        sequential.check(flop.schematic, MODEL, run_dir / "run", flop, ("typ",))


def test_check_many_keeps_each_request_apart(monkeypatch, run_dir: Path) -> None:
    """ngspice planted (made-up levels from the description; one run drops a sample, one
    fails): each request's outcome in its place, the others unaffected."""
    flop = cells.flop(FLOPS[0])

    def planted(prepared, corner: str):
        name = prepared.request.run_dir.name
        if name == "broken":
            raise sequential.SequentialError(f"planted: ngspice failed at {corner}")
        values = made_up(flop, prepared.events, corner)
        if name == "short":
            values.pop(next(iter(values)))
        return values, 0.0

    monkeypatch.setattr(sequential, "_simulate", planted)
    requests = [sequential.Request(flop.schematic, MODEL, run_dir / name, flop, corners)
                for name, corners in (("first", ("typ", "slow")), ("broken", ("typ",)), ("short", ("fast",)),
                                      ("last", ("fast",)))]
    first, broken, short, last = sequential.check_many(requests, jobs=2)
    assert isinstance(first, sequential.SequentialResult) and first.passed
    assert [c.corner for c in first.corners] == ["typ", "slow"]
    assert isinstance(broken, sequential.SequentialError) and "planted: ngspice failed at typ" in str(broken)
    assert isinstance(short, sequential.SequentialError) and "ngspice gave no" in str(short)
    assert isinstance(last, sequential.SequentialResult) and last.passed


def test_cli(run_dir: Path, monkeypatch) -> None:
    """The CLI: pass (0) with ngspice planted, an error (2) on a missing netlist, an unknown flop refused."""
    flop = cells.flop(FLOPS[0])
    monkeypatch.setattr(sequential, "_simulate", lambda prepared, corner: (made_up(flop, prepared.events, corner), 0.0))
    args = ["--cell", flop.name, "--verilog", str(MODEL), "--run-dir", str(run_dir / "run")]
    assert sequential.main(args + ["--netlist", str(flop.schematic)]) == 0
    assert sequential.main(args + ["--netlist", str(run_dir / "none.cdl")]) == 2
    with pytest.raises(SystemExit):
        sequential.main(["--cell", "ek_nothing"] + args[2:] + ["--netlist", str(flop.schematic)])
