# ------------------------------------------------------------------------------
# core_names.py  names of nodes inside the sense core
# ------------------------------------------------------------------------------
"""Once sense_core has a layout, signoff simulates its flat extracted netlist,
in which an inner net such as xdigit0.d1 becomes xdigit0_d1. Decks that reach
into the core through the levels above it take their names from here."""

import pathlib
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/topaz.toml"
CORE   = "sense_core"


def core_drawn(config=CONFIG):
    """True when the configuration gives sense_core a layout (an empty one is none)."""
    with open(config, "rb") as file:
        cells = tomllib.load(file).get("cell", [])
    for cell in cells:
        if cell.get("name") == CORE:
            return bool(cell.get("layout"))
    raise LookupError(f"{config} lists no cell {CORE}, so the names inside it are unknown")


def core_node(instance, inner, config=CONFIG):
    """Node INNER, named as in the schematic (xdigit0.d1), of the core at INSTANCE (xmacro.xword15.xcore)."""
    if core_drawn(config):
        return f"{instance}.{inner.replace('.', '_')}"
    return f"{instance}.{inner}"
