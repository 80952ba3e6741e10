"""Damaged copies of a cell, each broken in one known place, for tests that prove a
check catches its damage. The cell's class records anchors (key shapes) while drawing."""
from __future__ import annotations

import klayout.db as db

from elkeep import tech
from elkeep.cells import cell_class
from elkeep.tech import rule_dbu

DAMAGES = ("spacing", "contact", "swap_inputs", "inner_cut", "keeper_half")


def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech.LAYERS[name])


def _replace(cell: db.Cell, layer: int, region: db.Region) -> None:
    region.merge()
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def damaged_layout(name: str, damage: str) -> db.Layout:
    """The cell `name` drawn as usual, then broken by `damage`:
    spacing      Metal1 of pin A widened one grid step toward its neighbour: M1.b - grid
    contact      the only contact of pin B (its gate contact) removed
    swap_inputs  the A and B labels swapped (the stack is asymmetric: A is topmost)
    inner_cut    the inner node DYN cut: its wire over the precharge opened
    keeper_half  the keeper's channel cut to half its width
    """
    if damage not in DAMAGES:
        raise ValueError(f"unknown damage {damage!r}; known: {DAMAGES}")
    layout = db.Layout()
    layout.dbu = tech.DBU
    drawer = cell_class(name)()
    cell = drawer.draw(layout)
    anchors = drawer.anchors
    step = rule_dbu("grid")
    if damage == "spacing":
        pad = anchors["pin_A"]
        cell.shapes(_layer(layout, "Metal1")).insert(
            db.Box(pad.right, pad.bottom, pad.right + step, pad.top))
    elif damage == "contact":
        layer = _layer(layout, "Cont")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(anchors["contact_B"]))
    elif damage == "swap_inputs":
        layer = _layer(layout, "Metal1.text")
        texts = list(cell.shapes(layer).each())
        names = {"A": "B", "B": "A"}
        for shape in texts:
            text = shape.text
            if text.string in names:
                shape.text = db.Text(names[text.string], text.trans)
    elif damage == "inner_cut":
        wire = anchors["dyn_wire"]
        middle = wire.center().x
        gap = db.Box(middle - rule_dbu("M1.b"), wire.bottom, middle + rule_dbu("M1.b"), wire.top)
        layer = _layer(layout, "Metal1")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(gap))
    elif damage == "keeper_half":
        channel = anchors["keeper_channel"]
        half = channel.height() // 2
        # the keeper is top-aligned: remove the lower half of its channel's Activ
        cut = db.Box(channel.left, channel.bottom, channel.right, channel.top - half)
        layer = _layer(layout, "Activ")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(cut))
    return layout
