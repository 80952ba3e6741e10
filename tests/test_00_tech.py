"""Level 0: rules come from the kit by DRM name; a missing kit says 'nokit'."""
import os
import subprocess
import sys

import pytest

from elkeep import tech


def test_rules_by_drm_name():
    assert tech.rule("Act.a") == tech.rule("Act_a") > 0
    assert tech.rule_dbu("Cnt.a") == round(tech.rule("Cnt.a") * 1000)


def test_unknown_rule_is_an_error():
    with pytest.raises(KeyError, match="No.such"):
        tech.rule("No.such")


def test_grid_numbers_match_the_kit_site():
    """The library grid equals the kit's CoreSite, read from the kit's own LEF."""
    text = tech.kit_path(tech.KIT_LEF).read_text()
    inv = text[text.index("MACRO sg13g2_inv_1"):]
    size = inv[inv.index("SIZE"):].split(";")[0].split()
    assert float(size[3]) == pytest.approx(tech.CELL_HEIGHT)
    assert float(size[1]) % tech.SITE_WIDTH == pytest.approx(0)


def test_missing_kit_says_nokit(tmp_path):
    code = "from elkeep import tech; tech.rule('Act.a')"
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    proc = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "nokit" in proc.stderr
