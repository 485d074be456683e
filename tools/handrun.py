#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# handrun.py  run one bench deck by hand at one corner
# ------------------------------------------------------------------------------
"""Usage: handrun.py DECK CORNER [RUN_FOLDER] [--mismatch SEED]

Adds the kit's model sections, temperature and supplies of CORNER to a deck
written for signoff (no models of its own, supplies as {vdd} and {vddml}),
and runs ngspice in RUN_FOLDER. signoff sim remains the project's way to run
a listed bench; this serves decks that are not listed yet.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

CORNERS = {
    "tt":      ("tt", 1.20, 27, "typ"),
    "ss_cold": ("ss", 1.08, 0,  "wcs"),
    "ss_hot":  ("ss", 1.08, 85, "wcs"),
    "ff_hot":  ("ff", 1.32, 85, "bcs"),
    "sf_cold": ("sf", 1.08, 0,  "wcs"),
}


def header(corner, seed):
    process, vdd, temp, passive = CORNERS[corner]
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


def inlined(text, folder, root):
    """The deck with every project file that it includes read in, and $ROOT set, as signoff does."""
    def expand(match):
        name = match[2]
        path = pathlib.Path(name) if pathlib.Path(name).is_absolute() else folder / name
        if "$" in name or not path.exists():
            return match[0]
        return inlined(path.read_text(), path.parent, root)
    text = re.sub(r"\$ROOT\b", str(root), text)
    return re.sub(r"(?im)^(\.include\s+['\"]?)([^'\"\s]+)['\"]?.*$", expand, text)


def main(argv):
    seed = 0
    if "--mismatch" in argv:
        place = argv.index("--mismatch")
        seed = int(argv[place + 1])
        del argv[place:place + 2]
    if len(argv) < 2 or argv[1] not in CORNERS:
        sys.exit(__doc__)
    deck = pathlib.Path(argv[0]).resolve()
    folder = pathlib.Path(argv[2] if len(argv) > 2 else f"/tmp/handrun/{deck.stem}_{argv[1]}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    lines = deck.read_text().split("\n")
    body = inlined("\n".join(lines[1:]), deck.parent, pathlib.Path(__file__).resolve().parents[1])
    (folder / "run.sp").write_text("\n".join([lines[0], header(argv[1], seed), body]))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(done.stdout)
    print(done.stdout)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main(sys.argv[1:])
