"""The schematics as SPICE for netgen (spice/elkeep.spice, LibreLane's LVS): the committed
file is the regenerated one; every cell's devices are its hand schematic's, as X calls
(same nets, model and sizes); a changed device is caught, a reformatted line is not."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import CELLS
from elkeep.views import schematic_spice

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "spice" / "elkeep.spice"


def devices(text: str, cell: str, prefix: str) -> list[tuple]:
    """(name, nets, model, w, l) of the device lines starting with `prefix` in a cell's
    .SUBCKT, names without the prefix."""
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S | re.I)
    assert body, f"no .SUBCKT {cell}"
    found = []
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or not words[0].startswith(prefix):
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append((words[0][len(prefix):], tuple(words[1:5]), words[5], params["w"], params["l"]))
    return found


def test_committed_library_equals_regenerated() -> None:
    assert COMMITTED.is_file(), "spice/elkeep.spice missing: run `make schematic-spice`"
    assert COMMITTED.read_text() == schematic_spice.library_text(), \
        "spice/elkeep.spice is stale: run `make schematic-spice`"


@pytest.mark.parametrize("name", CELLS)
def test_devices_are_the_schematics(name: str) -> None:
    library = COMMITTED.read_text()
    schematic = (ROOT / "schematics" / f"{name}.cdl").read_text()
    ours = devices(library, name, "XM")
    assert ours and ours == devices(schematic, name, "M")
    assert not re.search(r"^M", library, re.M), "an M line left: netgen would read a primitive"


@pytest.mark.parametrize("name", CELLS)
def test_a_changed_device_is_caught(name: str) -> None:
    """One device 5 nm wider differs from the schematic; the same line with its spacing
    changed does not."""
    library = COMMITTED.read_text()
    expected = devices((ROOT / "schematics" / f"{name}.cdl").read_text(), name, "M")
    line = re.search(rf"^XM\S+ .* w=([\d.]+)u .*$", library[library.index(f".SUBCKT {name} "):], re.M)
    wider = f"w={float(line.group(1)) + 0.005:.3f}u"
    changed = library.replace(line.group(0), line.group(0).replace(f"w={line.group(1)}u", wider), 1)
    assert devices(changed, name, "XM") != expected
    spaced = library.replace(line.group(0), line.group(0).replace(" ", "  "), 1)
    assert devices(spaced, name, "XM") == expected


def test_a_missing_schematic_is_named(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError, match="no schematic"):
        schematic_spice.library_text([tmp_path / "none.cdl"])
