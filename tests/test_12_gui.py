"""Level 1: the KLayout GUI. The README's command (klayout -e, the kit's klayout folder and
ours on KLAYOUT_PATH) runs under Xvfb; tests/gui_driver.py places through the GUI's own
library "Elkeep" and saves screenshots of the layout view, whose pixels must show every
device in the colours of the kit's layer properties."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from contextlib import contextmanager
from pathlib import Path

import klayout.lay as lay
import numpy as np
import pytest

from elkeep import tech
from elkeep.cells import descriptions
from elkeep.pcells.geometry import LayoutRuleError
from elkeep.pcells.library import PCELLS, check

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tests" / "gui_driver.py"
USER_MACRO = ROOT / "tests" / "cases" / "gui_user_macro"   # a user's macro: tech = ""
KIT_KLAYOUT = "libs.tech/klayout"
KIT_LYP = "libs.tech/klayout/tech/sg13g2.lyp"
# every device shows these layers; a drawn layer shows in at least this many pixels of its
# colour inside the device's box (an empty view shows none)
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")
MIN_PIXELS = 10
# KLayout's first-start tip would wait in a modal dialog; this answers it
KLAYOUTRC = '<?xml version="1.0" encoding="utf-8"?>\n<config>\n' \
            ' <full-hierarchy-new-cell>true</full-hierarchy-new-cell>\n</config>\n'


@contextmanager
def xvfb():
    """A virtual X display (Debian's xvfb) on a free number; yields DISPLAY."""
    if not shutil.which("Xvfb"):
        raise RuntimeError("Xvfb is not installed (.ci/run installs Debian's xvfb)")
    read, write = os.pipe()
    server = subprocess.Popen(["Xvfb", "-displayfd", str(write), "-screen", "0", "1280x1024x24",
                               "-nolisten", "tcp"], pass_fds=(write,), stderr=subprocess.DEVNULL)
    os.close(write)
    with os.fdopen(read) as stream:
        number = stream.readline().strip()
    try:
        if not number:
            raise RuntimeError("Xvfb did not start")
        yield f":{number}"
    finally:
        server.terminate()
        server.wait()


def run_gui(case: str, run_dir: Path, *macro_folders: Path) -> dict:
    """One KLayout start: klayout -e with the README's KLAYOUT_PATH (and macro_folders),
    a fresh KLAYOUT_HOME, the driver's case; returns the driver's report."""
    home = run_dir / "home"
    home.mkdir()
    (home / "klayoutrc").write_text(KLAYOUTRC)
    path = [str(tech.kit_path(KIT_KLAYOUT)), str(ROOT / "klayout"), *map(str, macro_folders)]
    with xvfb() as display:
        env = {**os.environ, "DISPLAY": display, "KLAYOUT_HOME": str(home), "KLAYOUT_PATH": os.pathsep.join(path)}
        # a hang guard only (a modal dialog): a case takes seconds
        done = subprocess.run(["klayout", "-e", "-rd", f"out={run_dir}", "-rd", f"case={case}", "-r", str(DRIVER)],
                              env=env, capture_output=True, text=True, timeout=600)
    (run_dir / "klayout.log").write_text(done.stdout + done.stderr)
    report_file = run_dir / "report.json"
    assert done.returncode == 0 and report_file.exists(), f"KLayout failed:\n{done.stdout}\n{done.stderr}"
    report = json.loads(report_file.read_text())
    assert "error" not in report, report["error"]
    return report


def layer_colours() -> dict[str, set[int]]:
    """Fill and frame colours (0xRRGGBB) of each device layer in the kit's .lyp, found by
    the layer's number (tech.LAYERS)."""
    by_source: dict[str, set[int]] = {}
    for entry in ET.parse(tech.kit_path(KIT_LYP)).getroot().iter("properties"):
        source = (entry.findtext("source") or "").split("@")[0]
        if source not in by_source:
            by_source[source] = {int(entry.findtext(key)[1:], 16) for key in ("fill-color", "frame-color")}
    return {name: by_source["{}/{}".format(*tech.LAYERS[name])] for name in DEVICE_LAYERS}


def pixels(png: str | Path) -> np.ndarray:
    """The screenshot as rows of 0xRRGGBB."""
    image = lay.PixelBuffer.read_png(str(png))
    data = np.frombuffer(image.to_bytes()[8:], dtype=np.uint32)  # after the width/height header
    return data.reshape(image.height(), image.width()) & 0xFFFFFF


def missing_layers(image: np.ndarray, box=None) -> dict[str, int]:
    """The device layers whose colours fill fewer than MIN_PIXELS pixels of image (or of the
    pixel box x0, y0, x1, y1), with their counts: empty when the devices show."""
    if box is not None:
        x0, y0, x1, y1 = (int(round(value)) for value in box)
        image = image[max(y0, 0):y1 + 1, max(x0, 0):x1 + 1]
    counts = {name: int(np.isin(image, list(colours)).sum()) for name, colours in layer_colours().items()}
    return {name: count for name, count in counts.items() if count < MIN_PIXELS}


def check_placed(report: dict) -> None:
    """The editor with the sg13g2 technology, the package's library, every PCell and every
    built cell placed from it, each drawn and shown in the screenshot."""
    assert report["editable"] and report["layout_technology"] == "sg13g2", report
    assert report["library_module"] == "elkeep.pcells.library"   # a package, not __main__
    assert report["pcells"] == sorted(PCELLS) and report["static"] == sorted(descriptions())
    image = pixels(report["shots"]["place"]["path"])
    layers = {"{}/{}".format(*tech.LAYERS[name]): name for name in DEVICE_LAYERS}
    assert [record["name"] for record in report["cells"]] == report["static"] + report["pcells"]
    for record in report["cells"]:
        assert not record["errors"], record
        assert set(layers) <= set(record["shapes"]), f"{record['name']} drew {record['shapes']}"
        assert not missing_layers(image, record["pixels"]), \
            f"{record['name']} does not show: {missing_layers(image, record['pixels'])}"


def test_gui_places_every_pcell_and_cell(run_dir):
    check_placed(run_gui("place", run_dir))


def test_gui_with_a_users_tech_name(run_dir):
    """A user's macro (autorun, after the library's) defines tech = "" in KLayout's shared
    __main__ namespace before anything is placed: every PCell still draws."""
    report = run_gui("place", run_dir, USER_MACRO)
    assert report["main_tech"] == repr("")
    check_placed(report)


def test_gui_refuses_a_bad_parameter(run_dir):
    """A Keeper one grid step under Act.a: the page marks width with the rule, the placed
    cell is empty with the rule alone as its error, the view shows no device, as it shows
    none of an empty layout; at Act.a the Keeper draws and shows."""
    report = run_gui("refuse", run_dir)
    refused, inside = report["cells"]
    with pytest.raises(LayoutRuleError) as error:
        check("Keeper", **refused["params"])
    rule = str(error.value)
    assert "Act.a" in rule
    # the pixel check fails on an empty view and on the refused cell
    assert set(missing_layers(pixels(report["shots"]["empty"]["path"]))) == set(DEVICE_LAYERS)
    assert set(missing_layers(pixels(report["shots"]["refused"]["path"]))) == set(DEVICE_LAYERS)
    assert refused["shapes"] == {} and refused["errors"] == [rule]    # no traceback
    assert [page["tooltip"] for page in report["page"]] == [rule, ""]
    assert inside["params"] == {"width": tech.rule("Act.a")} and not inside["errors"]
    assert not missing_layers(pixels(report["shots"]["inside"]["path"]), inside["pixels"])
