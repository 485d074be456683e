#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_groups.py  window-margin spread of the mismatch deck by device group
# ------------------------------------------------------------------------------
"""Usage: mismatch_groups.py groups DECK_FOLDER OUT CORNER FIRST-LAST [-j N]
       mismatch_groups.py samples DECK_FOLDER OUT CORNER FIRST-LAST [-j N]
       mismatch_groups.py sensitivity DECK_FOLDER OUT CORNER [-j N]
       mismatch_groups.py table OUT

DECK_FOLDER is one run folder of the mismatch bench as signoff leaves it
(run.sp and cells.spice, from signoff sim ... mismatch --samples 2), so the
drawn core is its extracted netlist. OUT is a folder outside the project.

groups runs every seed of FIRST-LAST with the mismatch of every device (full)
and of one group at a time, and samples the full runs alone. The kit's MOS mismatch model is copied into OUT
with each draw scaled by an instance parameter, so a device left out keeps
its draw at zero while every other device draws what it draws in the full
run, and the group runs of one seed add up to its full run.

sensitivity shifts each device's threshold alone by its own sigma, on
nominal devices, and sums the margin shifts in quadrature by group. Devices
that are instances of a shared subcircuit are shifted in every instance at
once, so the word's second-segment cells and the search-line drivers are left
to the groups mode. The replica's cells are given a copy each.
"""

import json
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
GROUPS = ["stacks", "storage", "slice", "replica", "bias", "timing", "drivers", "loads"]

CORNERS = {
    "tt":      ("tt", "typ", 27, 1.20),
    "ss_cold": ("ss", "wcs", 0,  1.08),
    "ss_hot":  ("ss", "wcs", 85, 1.08),
    "ff_hot":  ("ff", "bcs", 85, 1.32),
    "sf_cold": ("sf", "wcs", 0,  1.08),
}

# threshold mismatch of the lv MOS, V um, as the kit's mismatch file gives it
THRESHOLD_SIGMA = {"n": 0.0039, "p": 0.0022}


# ------------------------------------------------------------------------------
# scaled copy of the kit's mismatch model
# ------------------------------------------------------------------------------
def scaled_models(out):
    """Copies the kit's lv MOS corner file into OUT with every draw scaled by mms and a threshold shift dvt."""
    models = KIT / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise SystemExit(f"mismatch_groups: no kit models in {models}")
    out.mkdir(parents=True, exist_ok=True)
    text = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    text, heads = re.subn(r"mm_ok=1 as=0", "mm_ok=1 mms=1 dvt=0 as=0", text)
    text, draws = re.subn(r"'agauss\(([^,]+),\s*([^']+?),\s*\(mm_ok != 1 \? 0 : 1\)\)'",
                          lambda found: f"'({found[1]})+mms*(agauss({found[1]}, {found[2]}, 1)-({found[1]}))'", text)
    text, shifts = re.subn(r"delvto='", "delvto='dvt+", text)
    if heads != 2 or draws == 0 or shifts == 0:
        raise SystemExit("mismatch_groups: the kit's mismatch model is not in the form this copy expects")
    (out / "sg13g2_moslv_mod_mismatch.lib").write_text(text)

    # The corner file finds its includes through the search path, which
    # holds the kit's own copy, so the scaled one is named in full.
    corner, count = re.subn(r"(?m)^(\s*\.include\s+)sg13g2_moslv_mod_mismatch\.lib",
                            rf"\g<1>{out}/sg13g2_moslv_mod_mismatch.lib", (models / "cornerMOSlv.lib").read_text())
    if count == 0:
        raise SystemExit("mismatch_groups: the kit's corner file does not include its mismatch model")
    (out / "cornerMOSlv.lib").write_text(corner)
    return out / "cornerMOSlv.lib"


# ------------------------------------------------------------------------------
# device groups
# ------------------------------------------------------------------------------
def core_group(fields):
    """Group of a device of the extracted core, from its nets."""
    nets, gate = fields[1:5], fields[2]
    if nets == ["vddml"] * 4:
        return "bias"                                   # dummy units
    if any(net in ("ibias", "sleep", "wake_boost") or net.startswith("xbias_") for net in nets):
        return "bias"
    if re.fullmatch(r"slb?[0-3]", gate) or any(re.fullmatch(r"xdigit\d_nc\d", net) for net in nets):
        return "stacks"
    if any(net.startswith("xdigit") or net == "wl" for net in nets):
        return "storage"
    return "slice"


SUBCIRCUIT_GROUPS = {"tcam_cell_replica": "replica", "ml_sense_replica": "replica", "ml_sense2_replica": "replica",
                     "cs_pair": "replica", "sense_timing": "timing", "sl_driver": "drivers"}


def device_group(subcircuit, fields):
    if subcircuit == "sense_core":
        return core_group(fields)
    if subcircuit == "tcam_cell":
        return "stacks" if fields[0].lower().startswith("xmc") else "storage"
    if subcircuit and subcircuit.startswith("tcam_cell_replica"):
        return "replica"
    if subcircuit in SUBCIRCUIT_GROUPS:
        return SUBCIRCUIT_GROUPS[subcircuit]
    if subcircuit is None:
        return "loads"                                  # the deck's stand-in gate loads
    raise SystemExit(f"mismatch_groups: no group for a device of {subcircuit}: {' '.join(fields)}")


def mos_lines(text):
    """(line index, subcircuit, fields) of every lv MOS instance."""
    subcircuit = None
    for index, line in enumerate(text.split("\n")):
        low = line.lower()
        if low.startswith(".subckt"):
            subcircuit = low.split()[1]
        elif low.startswith(".ends"):
            subcircuit = None
        elif "sg13_lv_" in low and not low.startswith(("*", ".")):
            yield index, subcircuit, line.split()


def tagged(text, tag):
    """TEXT with TAG(index, subcircuit, fields) appended to every lv MOS line."""
    lines = text.split("\n")
    for index, subcircuit, fields in mos_lines(text):
        lines[index] = lines[index].rstrip() + " " + tag(index, subcircuit, fields)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def own_replica_cells(deck, cells):
    """The replica's sixteen cells as sixteen subcircuits, so each device can be shifted alone."""
    body = re.search(r"\.subckt tcam_cell_replica .*?\.ends[^\n]*", cells, re.S)
    if not body:
        raise SystemExit("mismatch_groups: cells.spice holds no tcam_cell_replica")
    cells += "\n" + "\n".join(body[0].replace("tcam_cell_replica", f"tcam_cell_replica_{digit}")
                              for digit in range(16)) + "\n"
    deck, count = re.subn(r"(?m)^(xdigit(\d+)\s+sl\d+ slb\d+ ml\d vdd vss) tcam_cell_replica\s*$",
                          r"\1 tcam_cell_replica_\2", deck)
    if count != 16:
        raise SystemExit(f"mismatch_groups: found {count} replica cells, not 16")
    return deck, cells


def corner_deck(deck, corner, models, seed, weights):
    """The mismatch deck at CORNER with its own header, seed and group weights."""
    process, passives, temp, vdd = CORNERS[corner]
    lines = deck.split("\n")
    start = next((index for index, line in enumerate(lines) if line.startswith(".include cells.spice")), None)
    if start is None:
        raise SystemExit("mismatch_groups: the deck does not include cells.spice")
    suffix = "" if passives == "typ" else "_mismatch"
    head = [f"* mismatch deck at {corner}, seed {seed}",
            f".lib {models} mos_{process}_mismatch",
            f".lib {KIT}/models/cornerRES.lib res_{passives}{suffix}",
            f".lib {KIT}/models/cornerCAP.lib cap_{passives}{suffix}",
            f".option seed={seed} method=gear reltol=1e-4",
            f".temp {temp}", f".param vdd={vdd}", f".param vddml={vdd}"]
    head += [f".param w_{group}={weight:g}" for group, weight in weights.items()]
    body = [line for line in lines[start:] if not re.match(r"\.param vdd(ml)?=", line)]
    return "\n".join(head + body)


def run(job):
    """One ngspice run; returns its margins and CPU seconds, or raises when it printed none."""
    folder, deck, cells = job["folder"], job["deck"], job["cells"]
    result = folder / "result.json"
    if result.exists():
        return json.loads(result.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "run.log").read_text()
    values = {name: float(value) for name, value in
              re.findall(r"^(margin1_ps|margin2_ps) = (\S+)", text, re.M)}
    if len(values) != 2 or os.waitstatus_to_exitcode(status):
        raise RuntimeError(f"mismatch_groups: {folder} printed no margins; see its run.log")
    values.update(job["label"], cpu_s=usage.ru_utime + usage.ru_stime)
    (folder / "cells.spice").unlink()
    result.write_text(json.dumps(values))
    return values


def run_all(jobs, workers, out):
    with ThreadPoolExecutor(workers) as pool, open(out / "results.jsonl", "a") as log:
        for values in pool.map(run, jobs):
            log.write(json.dumps(values) + "\n")
            log.flush()


# ------------------------------------------------------------------------------
# modes
# ------------------------------------------------------------------------------
def groups_mode(source, out, corner, seeds, workers, names=("full", *GROUPS)):
    models = scaled_models(out / "models")
    deck = (source / "run.sp").read_text()
    cells = tagged((source / "cells.spice").read_text(),
                   lambda index, sub, fields: f"mms={{w_{device_group(sub, fields)}}}")
    deck = tagged(deck, lambda index, sub, fields: f"mms={{w_{device_group(sub, fields)}}}")
    jobs = [{"folder": out / corner / "nominal", "cells": cells, "label": {"corner": corner, "seed": 0, "run": "nominal"},
             "deck": corner_deck(deck, corner, models, 1, {group: 0 for group in GROUPS})}]
    for seed in seeds:
        for name in names:
            weights = {group: int(name in ("full", group)) for group in GROUPS}
            jobs.append({"folder": out / corner / f"seed{seed}" / name, "cells": cells,
                         "label": {"corner": corner, "seed": seed, "run": name},
                         "deck": corner_deck(deck, corner, models, seed, weights)})
    run_all(jobs, workers, out)


def sigma_of(fields):
    """Threshold sigma (V) of one device from its w and l."""
    def metres(text):
        found = re.fullmatch(r"([\d.eE+-]+)([munpf]?)", text)
        return float(found[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[found[2]]
    line = " ".join(fields)
    width, length = metres(re.search(r"\bw=(\S+)", line)[1]), metres(re.search(r"\bl=(\S+)", line)[1])
    return THRESHOLD_SIGMA["n" if "sg13_lv_nmos" in line else "p"] / math.sqrt(width * length * 1e12)


def sensitivity_mode(source, out, corner, workers):
    models = scaled_models(out / "models")
    deck, cells = own_replica_cells((source / "run.sp").read_text(), (source / "cells.spice").read_text())
    deck = corner_deck(deck, corner, models, 1, {})
    cells = tagged(cells, lambda index, sub, fields: "mms=0")
    deck = tagged(deck, lambda index, sub, fields: "mms=0")
    jobs = [{"folder": out / corner / "nominal", "deck": deck, "cells": cells,
             "label": {"corner": corner, "run": "nominal"}}]
    shared = {"tcam_cell", "sl_driver", "tcam_cell_replica", None}
    for where, text in (("cells", cells), ("deck", deck)):
        for index, subcircuit, fields in mos_lines(text):
            group = device_group(subcircuit, fields)
            if subcircuit in shared or fields[1:5] == ["vddml"] * 4 or group == "storage":
                continue
            sigma = sigma_of(fields)
            lines = text.split("\n")
            lines[index] += f" dvt={sigma:.6g}"
            changed = "\n".join(lines)
            name = f"{subcircuit}:{fields[0]}:{' '.join(fields[1:5])}"
            jobs.append({"folder": out / corner / f"{where}{index:04d}",
                         "deck": changed if where == "deck" else deck, "cells": changed if where == "cells" else cells,
                         "label": {"corner": corner, "run": "device", "group": group, "device": name, "sigma": sigma}})
    run_all(jobs, workers, out)


def table(out):
    rows = [json.loads(line) for line in (out / "results.jsonl").read_text().split("\n") if line.strip()]
    for corner in sorted({row["corner"] for row in rows}):
        nominal = next(row for row in rows if row["corner"] == corner and row["run"] == "nominal")
        base = (nominal["margin1_ps"], nominal["margin2_ps"])
        print(f"{corner}: nominal margins {base[0]:.1f} / {base[1]:.1f} ps")
        devices = [row for row in rows if row["corner"] == corner and row["run"] == "device"]
        if devices:
            sums = {}
            for row in devices:
                total = sums.setdefault(row["group"], [0.0, 0.0])
                for segment in (0, 1):
                    total[segment] += (row[f"margin{segment + 1}_ps"] - base[segment]) ** 2
            for group, (first, second) in sorted(sums.items(), key=lambda item: -item[1][1]):
                print(f"  {group:8} {math.sqrt(first):7.2f} {math.sqrt(second):7.2f}")
            print(f"  {'all':8} {math.sqrt(sum(v[0] for v in sums.values())):7.2f}"
                  f" {math.sqrt(sum(v[1] for v in sums.values())):7.2f}")
            for row in sorted(devices, key=lambda row: -abs(row["margin2_ps"] - base[1]))[:12]:
                print(f"    {row['margin1_ps'] - base[0]:+7.2f} {row['margin2_ps'] - base[1]:+7.2f}  {row['device']}")
        sampled = [row for row in rows if row["corner"] == corner and row["run"] not in ("nominal", "device")]
        for name in ["full"] + GROUPS:
            picked = [row for row in sampled if row["run"] == name]
            if len(picked) > 1:
                print(f"  {name:8} n={len(picked):3}  sigma {statistics.stdev(r['margin1_ps'] for r in picked):6.2f}"
                      f" {statistics.stdev(r['margin2_ps'] for r in picked):6.2f}"
                      f"  mean {statistics.mean(r['margin1_ps'] for r in picked):6.1f}"
                      f" {statistics.mean(r['margin2_ps'] for r in picked):6.1f}")


def main(argv):
    workers = 2
    if "-j" in argv:
        place = argv.index("-j")
        workers = int(argv[place + 1])
        del argv[place:place + 2]
    if len(argv) >= 2 and argv[0] == "table":
        return table(pathlib.Path(argv[1]))
    if len(argv) < 4 or argv[0] not in ("groups", "samples", "sensitivity") or argv[3] not in CORNERS:
        raise SystemExit(__doc__)
    source, out = pathlib.Path(argv[1]), pathlib.Path(argv[2]).resolve()
    if argv[0] in ("groups", "samples"):
        first, last = (int(part) for part in argv[4].split("-"))
        names = ("full", *GROUPS) if argv[0] == "groups" else ("full",)
        groups_mode(source, out, argv[3], range(first, last + 1), workers, names)
    else:
        sensitivity_mode(source, out, argv[3], workers)
    table(out)


if __name__ == "__main__":
    main(sys.argv[1:])
