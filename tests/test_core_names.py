# ------------------------------------------------------------------------------
# test_core_names.py  known answers for the sense core's node names
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from core_names import core_drawn, core_node   # noqa: E402

DRAWN = """\
[[cell]]
name      = "tcam_cell"
schematic = "cells/tcam_cell.sp"

[[cell]]
name      = "sense_core"
schematic = "cells/sense_core.sp"
layout    = "build/layout/sense_core.gds"
"""

SCHEMATIC = DRAWN.replace('layout    = "build/layout/sense_core.gds"\n', "")

WITHOUT_CORE = """\
[[cell]]
name      = "tcam_cell"
schematic = "cells/tcam_cell.sp"
"""


@pytest.fixture
def config(tmp_path):
    def write(text):
        path = tmp_path / "topaz.toml"
        path.write_text(text)
        return path
    return write


def test_flat_names_with_a_layout(config):
    path = config(DRAWN)
    assert core_drawn(path)
    assert core_node("xmacro.xword15.xcore", "xdigit0.d1", path) == "xmacro.xword15.xcore.xdigit0_d1"
    assert core_node("xword.xcore", "xsense1.s", path) == "xword.xcore.xsense1_s"


def test_hierarchical_names_from_the_schematic(config):
    path = config(SCHEMATIC)
    assert not core_drawn(path)
    assert core_node("xmacro.xword15.xcore", "xdigit0.d1", path) == "xmacro.xword15.xcore.xdigit0.d1"
    assert core_node("xword.xcore", "xsense2.s", path) == "xword.xcore.xsense2.s"


def test_an_empty_layout_is_the_schematic(config):
    path = config(DRAWN.replace("build/layout/sense_core.gds", ""))
    assert core_node("xword.xcore", "xsense1.s", path) == "xword.xcore.xsense1.s"


def test_a_net_of_the_core_itself_keeps_its_name(config):
    assert core_node("xword.xcore", "ml1", config(DRAWN)) == "xword.xcore.ml1"


def test_configuration_without_the_core_fails(config):
    with pytest.raises(LookupError, match="sense_core"):
        core_node("xword.xcore", "xsense1.s", config(WITHOUT_CORE))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core_node("xword.xcore", "xsense1.s", tmp_path / "none.toml")


def test_project_configuration_names_the_core():
    core_drawn()
