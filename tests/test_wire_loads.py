# ------------------------------------------------------------------------------
# test_wire_loads.py  wire loads reach real nodes of the cells
# ------------------------------------------------------------------------------
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = sorted((ROOT / "benches/lib").glob("*.sp"))


def subcircuits(text):
    """Each subcircuit's ports and body lines, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        lines = [line.split(";")[0].split() for line in match[3].split("\n")]
        found[match[1].lower()] = (match[2].split(), [words for words in lines if words and not words[0].startswith("*")])
    return found


def library():
    cells = {}
    for path in [*sorted((ROOT / "cells").glob("*.sp")), *LEVELS]:
        cells.update(subcircuits(path.read_text()))
    return cells


def nodes_of(cell):
    ports, lines = cell
    nodes = set(ports)
    for words in lines:
        if words[0][0] in "xX":
            nodes.update(word for word in words[1:-1] if "=" not in word)
        elif words[0][0] in "cCrR":
            nodes.update(words[1:3])
    return nodes


def inner_references():
    cells = library()
    for path in LEVELS:
        for name, (_, lines) in subcircuits(path.read_text()).items():
            instances = {words[0].lower(): words[-1].lower() for words in lines if words[0][0] in "xX"}
            for words in lines:
                if words[0][0] in "cC":
                    for node in words[1:3]:
                        if "." in node:
                            yield path.name, name, node, instances, cells


@pytest.mark.parametrize("place", list(inner_references()), ids=lambda place: f"{place[1]}:{place[2]}")
def test_every_inner_node_exists_in_its_cell(place):
    _, _, node, instances, cells = place
    instance, inner = node.lower().split(".", 1)
    assert instance in instances, f"no instance {instance}"
    assert inner in {name.lower() for name in nodes_of(cells[instances[instance]])}


def test_inner_references_are_found():
    assert len(list(inner_references())) >= 4


def test_every_load_parameter_is_defined():
    defined = set(re.findall(r"^\.param\s+(\w+)", (ROOT / "benches/lib/wire_loads.sp").read_text(), re.MULTILINE))
    used = set()
    for path in LEVELS:
        used.update(re.findall(r"\{(\w+)", path.read_text()))
    assert used and used <= defined
