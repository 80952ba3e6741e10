"""KLayout -r script for tests/test_12_gui.py: drives the running editor (klayout -e) through
the GUI's own library "Elkeep" and writes what it saw to $out/report.json, with
screenshots of the layout view. -rd out=<folder> -rd case=<place|refuse>.

place:  a new sg13g2 layout, every PCell of the library at its defaults and every static
        (built) cell, zoom fit, place.png.
refuse: empty.png of the new layout; a Keeper one grid step under Act.a, refused.png;
        that width typed into the instance mode's PCell page, then Act.a; a Keeper at
        Act.a, inside.png.

The script always exits, an error going into the report (KLayout would otherwise show it
in a modal dialog and wait).
"""
import json
import traceback

import pya


def spin(app):
    for _ in range(20):
        app.process_events()


def shapes_by_layer(cell):
    """Shapes under cell (all levels) per drawn layer 'layer/datatype'; the error and
    guiding-shape layers are not among layout.layer_indexes()."""
    layout = cell.layout()
    counts = {}
    for index in layout.layer_indexes():
        count = 0
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            count += 1
            shapes.next()
        if count:
            info = layout.get_info(index)
            counts[f"{info.layer}/{info.datatype}"] = count
    return counts


def error_texts(cell):
    """The error texts KLayout (or the PCell) put on the library cell behind a proxy."""
    if cell.is_library_cell():
        library = cell.library()
        cell = library.layout().cell(cell.library_cell_index())
    layout = cell.layout()
    return [shape.text.string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]


def place(top, name, params, x, y=0):
    """Place PCell `name` with params (None: the static cell `name`) of the library with its
    lower left at (x, y) (dbu); returns its record and the x right of it, 2 um apart."""
    layout = top.layout()
    cell = layout.create_cell(name, "Elkeep") if params is None else layout.create_cell(name, "Elkeep", params)
    box = cell.bbox()
    if box.empty():  # a refused PCell
        box = pya.Box(0, 0, 0, 0)
    instance = top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, y - box.bottom)))
    record = {"name": name, "params": params, "shapes": shapes_by_layer(cell), "errors": error_texts(cell),
              "bbox_um": list(_edges(instance.dbbox())) if box.area() else None}
    return record, x + box.width() + 2000


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def screenshot(app, view, path, records):
    """Zoom to fit, every hierarchy level, save the view's canvas; the pixel box of each
    record's instance (x0, y0, x1, y1, y down) into the record."""
    view.max_hier()
    view.zoom_fit()
    spin(app)
    view.save_screenshot(path)
    to_pixels = view.viewport_trans()
    height = view.viewport_height()
    for record in records:
        if record["bbox_um"]:
            box = to_pixels * pya.DBox(*record["bbox_um"])
            record["pixels"] = [box.left, height - box.top, box.right, height - box.bottom]
    return {"path": path, "width": view.viewport_width(), "height": height}


def page_tooltip(app, mw, cell_name, param, value):
    """Type value into the instance mode's PCell page (library Elkeep, PCell cell_name) and
    press Return, as a user does; the tooltip KLayout then shows on the parameter's row
    and the parameters the page hands to the placement."""
    mw.set_config("edit-inst-lib-name", "Elkeep")
    mw.set_config("edit-inst-cell-name", cell_name)
    mw.current_view().switch_mode("instance")
    spin(app)
    edits = [w for w in pya.QApplication.allWidgets()
             if type(w).__name__.startswith("QLineEdit") and w.objectName == param]
    if len(edits) != 1:
        raise RuntimeError(f"the PCell page shows {len(edits)} edit fields named {param!r}")
    edit = edits[0]
    edit.text = value
    pya.QApplication.sendEvent(edit, pya.QKeyEvent(pya.QEvent.KeyPress, pya.Qt.Key_Return.to_i(),
                                                   pya.Qt.KeyboardModifier.NoModifier))
    spin(app)
    return {"value": value, "tooltip": edit.parentWidget().toolTip,
            "placing": mw.get_config("edit-inst-pcell-parameters")}


def main(out, case):
    import __main__
    from elkeep import tech

    app = pya.Application.instance()
    mw = app.main_window()
    mw.resize(1280, 960)
    report = {"case": case, "editable": app.is_editable(),
              "technologies": list(pya.Technology.technology_names()),
              "libraries": list(pya.Library.library_names()),
              # what a user's macro left in the shared namespace
              "main_tech": repr(getattr(__main__, "tech", None)),
              "library_module": type(pya.Library.library_by_name("Elkeep")).__module__}
    cellview = mw.create_layout("sg13g2", 1)
    view = mw.current_view()
    layout = cellview.layout()
    report["layout_technology"] = layout.technology_name
    top = layout.create_cell("gui")
    view.select_cell(top.cell_index(), view.active_cellview_index)
    library = pya.Library.library_by_name("Elkeep").layout()
    report["cells"], report["shots"] = [], {}
    if case == "place":
        pcells = sorted(library.pcell_names())
        static = sorted(cell.name for cell in library.each_cell()
                        if not cell.is_pcell_variant() and not cell.is_proxy())
        report["pcells"], report["static"] = pcells, static
        # the PCells in a row over the built cells (a square-ish view draws them larger)
        x, y = 0, 0
        for name in static:
            record, x = place(top, name, None, x)
            report["cells"].append(record)
            y = max(y, top.bbox().top + 2000)
        x = 0
        for name in pcells:
            record, x = place(top, name, {}, x, y)
            report["cells"].append(record)
        report["shots"]["place"] = screenshot(app, view, f"{out}/place.png", report["cells"])
    elif case == "refuse":
        report["shots"]["empty"] = screenshot(app, view, f"{out}/empty.png", [])
        under = round(tech.rule("Act.a") - tech.rule("grid"), 6)
        record, x = place(top, "Keeper", {"width": under}, 0)
        report["cells"].append(record)
        report["shots"]["refused"] = screenshot(app, view, f"{out}/refused.png", report["cells"])
        report["page"] = [page_tooltip(app, mw, "Keeper", "width", repr(under)),
                          page_tooltip(app, mw, "Keeper", "width", repr(tech.rule("Act.a")))]
        mw.current_view().switch_mode("select")
        record, x = place(top, "Keeper", {"width": tech.rule("Act.a")}, x)
        report["cells"].append(record)
        report["shots"]["inside"] = screenshot(app, view, f"{out}/inside.png", report["cells"])
    else:
        raise ValueError(f"unknown case {case!r}")
    return report


def run(out, case):
    try:
        report = main(out, case)
    except Exception:
        report = {"case": case, "error": traceback.format_exc()}
    with open(f"{out}/report.json", "w") as stream:
        json.dump(report, stream, indent=1)
    pya.Application.instance().exit(0)


# out and case: the -rd name=value of the command line, defined by KLayout for this script
run(globals()["out"], globals()["case"])
