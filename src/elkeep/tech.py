"""Everything the library takes from the kit: rule values by DRM name, the layer map,
the kit's paths, and the fixed numbers of the Elkeep library grid.

Rule values are read from the kit's sg13g2_tech_mod.json by rule name; none is retyped.
"""
from __future__ import annotations

import functools
import json
import os
from pathlib import Path


class NoKitError(RuntimeError):
    """The IHP SG13G2 kit is not installed where $PDK_ROOT points."""


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech").is_dir():
        raise NoKitError(f"nokit: IHP SG13G2 kit not found at {root} (set PDK_ROOT)")
    return root


def kit_path(relative: str) -> Path:
    path = kit_root() / relative
    if not path.exists():
        raise NoKitError(f"nokit: {path} is missing from the kit")
    return path


TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
MAXIMAL_DRC = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


@functools.lru_cache(maxsize=None)
def _drc_rules() -> dict:
    with open(kit_path(TECH_JSON)) as handle:
        return json.load(handle)["drc_rules"]


@functools.lru_cache(maxsize=None)
def _deck_rules() -> dict:
    """Rules the kit's DRC deck (its extra rules, sg13g2_maximal.drc) states with their value
    in the message it writes, `output("M2.c1", "... = 0.05")`, by DRM name."""
    import re
    text = kit_path(MAXIMAL_DRC).read_text()
    return {name.replace(".", "_"): float(value) for name, value in
            re.findall(r'output\("([A-Za-z0-9]+\.[A-Za-z0-9]+)",\s*"[^"]*=\s*([0-9.]+)"\)', text)}


def rule(name: str) -> float:
    """A rule value in um by its DRM name, 'Act.a' or 'Act_a': from the PyCells' rule table,
    else from the message the kit's DRC deck writes for that rule (rules the table lacks,
    such as M2.c1)."""
    key = name.replace(".", "_")
    rules = _drc_rules()
    if key in rules:
        return float(rules[key])
    deck = _deck_rules()
    if key in deck:
        return deck[key]
    raise KeyError(f"rule {name} is not in the kit's {TECH_JSON} nor its {MAXIMAL_DRC}")


def rule_dbu(name: str) -> int:
    """A rule value in database units (1 nm)."""
    return round(rule(name) * 1000)


# GDS layer/datatype pairs, as in the kit's sg13g2.lyp / sg13g2.map.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Library grid (um). Fixed numbers of the library, not rule values: they match the
# kit's CoreSite so Elkeep cells abut kit cells and share rails in mirrored rows.
DBU = 0.001
CELL_HEIGHT = 3.78          # also the bit pitch of the datapath slices
SITE_WIDTH = 0.48           # CoreSite
SITE_NAME = "CoreSite"
RAIL_WIDTH = 0.44           # Metal1 VDD/VSS, centred on the top and bottom edges
NWELL_OVERHANG = 0.24       # NWell beyond the outline, left and right
VDD = 1.20                  # typical supply

# Characterization corners (the kit's Liberty corners).
CORNERS = {
    "typ": {"model": "mos_tt", "vdd": 1.20, "temp": 25.0, "lib": "typ_1p20V_25C"},
    "slow": {"model": "mos_ss", "vdd": 1.08, "temp": 125.0, "lib": "slow_1p08V_125C"},
    "fast": {"model": "mos_ff", "vdd": 1.32, "temp": -40.0, "lib": "fast_1p32V_m40C"},
}


def kit_liberty(corner: str) -> Path:
    """The kit's standard-cell Liberty of one of CORNERS."""
    return kit_path(KIT_LIB.format(corner=CORNERS[corner]["lib"]))


def um(value: float) -> int:
    """um to database units."""
    return round(value / DBU)
