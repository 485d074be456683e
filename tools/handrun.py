#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# handrun.py  run one bench deck by hand at one corner
# ------------------------------------------------------------------------------
"""Usage: handrun.py DECK CORNER [RUN_FOLDER] [--mismatch SEED] [--extracted NETLIST]

Adds the kit's model sections, temperature and supplies of CORNER to a deck
written for signoff (no models of its own, supplies as {vdd} and {vddml}),
and runs ngspice in RUN_FOLDER. CORNER is a sign-off corner or one of the
crossings. signoff sim remains the project's way to run a listed bench; this
serves decks that are not listed yet and the crossings, which signoff does
not hold. --extracted puts NETLIST (sense_core as signoff extracts it) in
place of the schematic of sense_core, as signoff does for the drawn core.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

# ------------------------------------------------------------------------------
# conditions: process, vdd (V), temperature (C), passives
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":      ("tt", 1.20, 27, "typ"),
    "ss_cold": ("ss", 1.08, 0,  "wcs"),
    "ss_hot":  ("ss", 1.08, 85, "wcs"),
    "ff_hot":  ("ff", 1.32, 85, "bcs"),
    "sf_cold": ("sf", 1.08, 0,  "wcs"),
}

# Crossings of the specification's ranges that no sign-off corner covers.
# Passives follow the NMOS side (bcs with ff and fs, wcs with ss and sf)
# except ss_cold_bcs, which puts fast passives against slow devices.
CROSSINGS = {
    "ss_cold_bcs":  ("ss", 1.08, 0,  "bcs"),
    "ff_hot_1v08":  ("ff", 1.08, 85, "bcs"),
    "ff_cold":      ("ff", 1.32, 0,  "bcs"),
    "sf_hot":       ("sf", 1.08, 85, "wcs"),
    "fs_hot":       ("fs", 1.08, 85, "bcs"),
    "ss_cold_1v32": ("ss", 1.32, 0,  "wcs"),
}

CONDITIONS = {**CORNERS, **CROSSINGS}


def header(corner, seed):
    process, vdd, temp, passive = CONDITIONS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".option seed={seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd} vddml={vdd}",
    ])


def inlined(text, folder, root, swaps=None):
    """The deck with every project file that it includes read in, and $ROOT set, as signoff does."""
    swaps = swaps or {}

    def expand(match):
        name = match[2]
        path = pathlib.Path(name) if pathlib.Path(name).is_absolute() else folder / name
        if "$" in name or not path.exists():
            return match[0]
        path = swaps.get(path.resolve(), path)
        return inlined(path.read_text(), path.parent, root, swaps)
    text = re.sub(r"\$ROOT\b", str(root), text)
    return re.sub(r"(?im)^(\.include\s+['\"]?)([^'\"\s]+)['\"]?.*$", expand, text)


def with_commands(body, commands):
    """The deck body with control commands added at the end of its last control block."""
    if not commands:
        return body
    ends = [found.start() for found in re.finditer(r"(?im)^\.endc\b", body)]
    if not ends:
        raise ValueError("the deck has no control block to add commands to")
    return body[:ends[-1]] + commands.rstrip("\n") + "\n" + body[ends[-1]:]


# ------------------------------------------------------------------------------
# one run
# ------------------------------------------------------------------------------
def run(deck, corner, folder, seed=0, commands="", extracted=None):
    """Runs DECK at CORNER in FOLDER; returns ngspice's exit code, its log and its CPU seconds."""
    root = pathlib.Path(__file__).resolve().parents[1]
    swaps = {(root / "cells/sense_core.sp").resolve(): pathlib.Path(extracted).resolve()} if extracted else {}
    deck = pathlib.Path(deck).resolve()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    lines = deck.read_text().split("\n")
    body = inlined("\n".join(lines[1:]), deck.parent, root, swaps)
    if extracted and body == inlined("\n".join(lines[1:]), deck.parent, root):
        raise ValueError(f"{deck.name} does not include cells/sense_core.sp, so {extracted} has no place")
    body = with_commands(body, commands)
    (folder / "run.sp").write_text("\n".join([lines[0], header(corner, seed), body]))

    # One thread each, so that the number of parallel runs is the number of cores in use.
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / "run.log").read_text(), usage.ru_utime + usage.ru_stime


def main(argv):
    seed = 0
    extracted = None
    if "--extracted" in argv:
        place = argv.index("--extracted")
        extracted = argv[place + 1] if place + 1 < len(argv) else ""
        if not pathlib.Path(extracted).is_file():
            sys.exit(f"handrun: there is no extracted netlist {extracted}")
        del argv[place:place + 2]
    if "--mismatch" in argv:
        place = argv.index("--mismatch")
        seed = int(argv[place + 1])
        del argv[place:place + 2]
    if len(argv) < 2 or argv[1] not in CONDITIONS:
        sys.exit(__doc__)
    deck = pathlib.Path(argv[0]).resolve()
    folder = pathlib.Path(argv[2] if len(argv) > 2 else f"/tmp/handrun/{deck.stem}_{argv[1]}")
    code, log, _ = run(deck, argv[1], folder, seed, extracted=extracted)
    print(log)
    sys.exit(code)


if __name__ == "__main__":
    main(sys.argv[1:])
