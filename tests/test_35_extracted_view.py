"""Level 3: the extracted-netlist view (elkeep.views.extracted, `make spice`): each cell's
extraction with the hand schematic's internal net names, the schematic (CDL) beside it.
Every internal net of the schematic appears by name; the view is the extraction with
names changed, and simulates the same; a view with two names swapped is caught; it
regenerates byte for byte."""
from __future__ import annotations

import itertools
import re

import pytest

from elkeep import cells
from elkeep.characterization import ngspice
from elkeep.characterization.keeper import mos_devices
from elkeep.views import extracted

from conftest import CELLS


def internal_nets(name: str) -> list[str]:
    """The schematic's nets that are no pin, read from its device lines."""
    description = cells.description(name)
    nets = {net for mos in mos_devices(description.schematic.read_text())
            for net in (mos.drain, mos.gate, mos.source, mos.bulk)}
    return sorted(nets - set(description.pins))


def devices_as_sets(text: str, rename: dict[str, str] | None = None) -> list[tuple]:
    """Each MOS as (model, {drain, source}, gate, bulk, w, l), nets renamed: a swap of
    nets that leaves this list equal is no damage (the schematic cannot tell them apart)."""
    rename = rename or {}
    name = lambda net: rename.get(net, net)    # noqa: E731
    return sorted((mos.model, tuple(sorted((name(mos.drain), name(mos.source)))), name(mos.gate),
                   name(mos.bulk), mos.params["w"], mos.params["l"]) for mos in mos_devices(text))


@pytest.fixture(scope="module")
def views(signoff, tmp_path_factory):
    """name -> (raw extraction, view text, cdl path) for every cell."""
    out = tmp_path_factory.mktemp("spice")
    found = {}
    for name in CELLS:
        _, raw = signoff(name)
        view, cdl = extracted.write_views(name, raw, cells.description(name).schematic, out)
        found[name] = (raw.read_text(), view.read_text(), cdl)
    return found


@pytest.mark.parametrize("name", CELLS)
def test_every_internal_net_by_name(name, views):
    raw, view, cdl = views[name]
    nets = extracted.nets_of(view)
    assert set(internal_nets(name)) <= set(nets), (internal_nets(name), nets)
    assert not [net for net in nets if net.endswith("#")], "Magic's generated names left"
    assert cdl.read_bytes() == cells.description(name).schematic.read_bytes()
    extracted.check_names(view, cells.description(name).schematic.read_text(), name)


@pytest.mark.parametrize("name", CELLS)
def test_view_is_the_extraction_renamed(name, views):
    """Line by line the extraction, only nets renamed, one to one, onto names the
    extraction does not use; the header before it only comments."""
    raw, view, _ = views[name]
    raw_lines, view_lines = raw.split("\n"), view.split("\n")
    header = view_lines[:len(view_lines) - len(raw_lines)]
    assert header and all(line.startswith("*") for line in header)
    renamed: dict[str, str] = {}
    for before, after in zip(raw_lines, view_lines[len(header):]):
        words, new = before.split(), after.split()
        assert len(words) == len(new), (before, after)
        for word, other in zip(words, new):
            if word != other:
                assert renamed.setdefault(word, other) == other, (word, other)
    assert renamed and len(set(renamed.values())) == len(renamed)
    assert not set(renamed.values()) & set(raw.split())


def test_view_simulates_as_the_extraction(views, tmp_path):
    """One evaluation of the first cell: Y of the view and of the raw extraction agree."""
    name = CELLS[0]
    description = cells.description(name)
    raw, view, _ = views[name]
    levels = dict(zip(description.data_pins, description.evaluation_state))
    results = []
    for label, text in (("raw", raw), ("view", view)):
        netlist = tmp_path / f"{label}.spice"
        netlist.write_text(text)
        sources = "".join(f"v{pin} {pin} 0 {'vdd' if levels[pin] else 0}\n" for pin in description.data_pins)
        deck = (f"* {label}\n" + ngspice.corner_header("typ") + f".include {netlist}\n"
                f"x1 {' '.join(description.pins)} {name}\n"
                f"v{description.clock} {description.clock} 0 pulse(0 vdd 0.2n 20p 20p 0.6n 2n)\n"
                f"vvdd {description.supplies[0]} 0 vdd\nvvss {description.supplies[1]} 0 0\n{sources}"
                f"c{description.output} {description.output} 0 5f\n.tran 2p 1.2n\n"
                f".meas tran t_rise when v({description.output})=0.6 rise=1\n"
                f".meas tran t_fall when v({description.output})=0.6 fall=1\n"
                f".meas tran y_high find v({description.output}) at=0.7n\n.end\n")
        results.append(ngspice.run(deck, tmp_path / label, label))
    measured = ("t_rise", "t_fall", "y_high")
    assert set(measured) <= set(results[0]), results[0]
    assert [results[1][key] for key in measured] == pytest.approx([results[0][key] for key in measured], rel=1e-6)


@pytest.mark.parametrize("name", CELLS)
def test_swapped_names_are_caught(name, views):
    """Every view with one pair (or two pairs) of internal names swapped is refused,
    unless the swap maps the schematic onto itself (then it is the same circuit and
    passes); the view as written passes."""
    raw, view, _ = views[name]
    schematic = cells.description(name).schematic.read_text()
    extracted.check_names(view, schematic, name)
    swaps = list(itertools.combinations(internal_nets(name), 2))
    caught = 0
    for chosen in [[swap] for swap in swaps] + [list(pair) for pair in itertools.combinations(swaps, 2)
                                                 if not set(pair[0]) & set(pair[1])]:
        mapping = {}
        for first, second in chosen:
            mapping.update({first: second, second: first})
        same_circuit = devices_as_sets(schematic) == devices_as_sets(schematic, mapping)
        damaged = extracted.rename(view, mapping)
        if same_circuit:
            extracted.check_names(damaged, schematic, name)
        else:
            with pytest.raises(extracted.ExtractedViewError, match="names are not the schematic's"):
                extracted.check_names(damaged, schematic, name)
            caught += 1
    assert caught >= len(swaps)


def test_regenerates_byte_for_byte(signoff, tmp_path):
    name = CELLS[0]
    _, raw = signoff(name)
    schematic = cells.description(name).schematic
    first = extracted.write_views(name, raw, schematic, tmp_path / "a")
    second = extracted.write_views(name, raw, schematic, tmp_path / "b")
    assert [p.read_bytes() for p in first] == [p.read_bytes() for p in second]


def test_bad_input(signoff, tmp_path):
    """A missing netlist is named; an extraction that is not its schematic (one device
    gone) gets no view; the command line says so and exits 1."""
    name = CELLS[0]
    _, raw = signoff(name)
    schematic = cells.description(name).schematic
    with pytest.raises(FileNotFoundError, match="missing.pex.spice"):
        extracted.write_views(name, tmp_path / "missing.pex.spice", schematic, tmp_path)
    lines = raw.read_text().split("\n")
    device = next(i for i, line in enumerate(lines) if line.startswith("X"))
    broken = tmp_path / "broken" / f"{name}.pex.spice"
    broken.parent.mkdir()
    broken.write_text("\n".join(lines[:device] + lines[device + 1:]))
    with pytest.raises(extracted.ExtractedViewError, match="does not match its schematic"):
        extracted.write_views(name, broken, schematic, tmp_path / "out")
    assert not (tmp_path / "out" / f"{name}.spice").exists()
    assert extracted.main(["--pex", str(broken.parent), "--out", str(tmp_path / "out"), name]) == 1
    assert extracted.main(["--pex", str(raw.parent), "--out", str(tmp_path / "out"), name]) == 0
    assert (tmp_path / "out" / f"{name}.spice").is_file()


def test_device_sizes_must_agree(views):
    """The names come from a comparison that holds sizes too: one device 1 nm wider is
    no match; the same width written another way (nm) is."""
    name = CELLS[0]
    raw, _, _ = views[name]
    schematic = cells.description(name).schematic.read_text()
    line = next(line for line in raw.split("\n") if line.startswith("X"))
    width = re.search(r" w=([0-9.]+)u ", line).group(1)
    wider = line.replace(f" w={width}u ", f" w={float(width) + 0.001:.3f}u ")
    same = line.replace(f" w={width}u ", f" w={round(float(width) * 1000)}n ")
    assert wider != line and same != line
    with pytest.raises(extracted.ExtractedViewError, match="does not match its schematic"):
        extracted.named_view(raw.replace(line, wider), schematic, name)
    extracted.named_view(raw.replace(line, same), schematic, name)
