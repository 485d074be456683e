#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
"""Usage: plots.py RUN_FOLDER [search] [corners] [margin] [--corners A,B] [--samples N] [--out FOLDER]

RUN_FOLDER is the output folder of a sign-off run (build/signoff/topaz after
signoff run, build/signoff/topaz.sim.BENCH after signoff sim). With no plot
named, all three are drawn:

  search   doc/search_tt.png, one search of the array bench at tt
  corners  doc/corners.png, search delay and energy per search by corner
  margin   doc/window_margin.png, window margin over the mismatch samples

The corners and the sample count are those of the specification's rows in
signoff/topaz.limits.toml; --corners and --samples narrow them for a partial
run. Any missing file, column, corner or sample stops the script."""

import csv
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT   = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/topaz.limits.toml"
PLAN   = ROOT / "tests/cases/array_plan.json"
sys.path.insert(0, str(ROOT / "benches"))
import array_post                                             # noqa: E402
from measure import Unreadable, crossings, read_waves, wave   # noqa: E402

SIZE    = (6.0, 3.5)
DPI     = 100
COLUMNS = ("row", "where", "value", "unit")

# word 3 matches in the first search of the array case, whose key it stores exactly
WORD   = 3
SEARCH = 0


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# sign-off files
# ------------------------------------------------------------------------------
def spec_rows(path=LIMITS):
    with open(path, "rb") as file:
        return {row["name"]: row for row in tomllib.load(file).get("spec", [])}


def spec_corners(path=LIMITS):
    with open(path, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file).get("corner", [])]


def read_values(folder):
    """{(row, where): value} from the run's spec/values.csv."""
    path = pathlib.Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        missing = [name for name in COLUMNS if name not in (table.fieldnames or [])]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        values = {}
        for line, entry in enumerate(table, start=2):
            try:
                number = float(entry["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {line}: {entry['value']!r} is not a number") from None
            if not math.isfinite(number):
                raise PlotError(f"{path}, line {line}: {entry['row']} at {entry['where']} is not finite")
            values[(entry["row"], entry["where"])] = number
    return values


def printed(path, name):
    """The value that a bench or its post printed as 'name = number'."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise PlotError(f"{path} prints no {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(number):
        raise PlotError(f"{path}: {name} is not finite")
    return number


def per_corner(values, row, corners):
    found = {corner: values[(row, corner)] for corner in corners if (row, corner) in values}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"values.csv holds no {row} at {', '.join(missing)}")
    return found


def energies(folder, values, corners):
    """Energy per search by corner: the row's value where it is judged, else the array bench's own print.

    The row is judged at tt only, so a full run's values.csv holds no other corner.
    """
    found = {}
    for corner in corners:
        if ("search_energy", corner) in values:
            found[corner] = values[("search_energy", corner)]
        else:
            found[corner] = printed(pathlib.Path(folder) / "spec/array" / corner / "post.log", "energy_pj")
    return found


def samples(values, row, corner, count):
    pattern = re.compile(rf"{re.escape(corner)} sample (\d+)")
    found = {int(match[1]): value for (name, where), value in values.items()
             if name == row and (match := pattern.fullmatch(where))}
    if len(found) != count:
        raise PlotError(f"values.csv holds {len(found)} samples of {row} at {corner}, not {count}")
    return np.array([found[seed] for seed in sorted(found)])


def save(figure, path, folder):
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Source": str(folder)})
    plt.close(figure)
    print(f"{path} {path.stat().st_size // 1024} kB")


# ------------------------------------------------------------------------------
# one search at tt
# ------------------------------------------------------------------------------
def search_plot(folder, out):
    plan = json.loads(PLAN.read_text())
    search = plan["searches"][SEARCH]
    if not search["expected"][WORD]:
        raise PlotError(f"word {WORD} is not expected to match in search {SEARCH} of {PLAN}")
    path = pathlib.Path(folder) / "spec/array/tt/array.dat"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    time, waves = read_waves(path)
    ml1 = wave(waves, f"v(xmacro.xword{WORD}.ml1)")
    ml2 = wave(waves, f"v(xmacro.xword{WORD}.ml2)")
    match = wave(waves, f"v(match{WORD})")

    period = plan["period_ns"] * 1e-9
    supply = float(np.median(wave(waves, "v(vdd)")))
    edge = search["edge_ns"] * 1e-9
    result = array_post.search_figures(time, waves, search, len(plan["words"]), period, supply)
    if result["flags"][WORD] != 1 or result["delay_ns"] is None:
        raise PlotError(f"word {WORD} did not latch a match in search {SEARCH}")
    start = array_post.first_edge(time, waves, edge, edge + period, supply / 2)
    line = next(name for name in (f"v(xmacro.{side}{digit})" for side in ("sl", "slb") for digit in range(16))
                if crossings(time, wave(waves, name), supply / 2, start - 1e-15, start + 1e-15, +1))

    shown = (time >= start - 0.3e-9) & (time <= start + 3.5e-9)
    axis_ns = (time[shown] - start) * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(axis_ns, wave(waves, line)[shown], color="0.6", linewidth=1, label=line[9:-1].upper())
    axes.plot(axis_ns, ml1[shown], linewidth=1.5, label="ML1")
    axes.plot(axis_ns, ml2[shown], linewidth=1.5, label="ML2")
    axes.plot(axis_ns, match[shown], linewidth=1.5, label=f"MATCH[{WORD}]")
    axes.axvline(result["delay_ns"], color="0.3", linestyle=":", linewidth=1, label="latched")
    axes.set_xlabel(f"time after the {line[9:-1].upper()} edge (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"word {WORD}, key {search['key']}, tt, search delay {result['delay_ns']:.3f} ns", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out / "search_tt.png", folder)


# ------------------------------------------------------------------------------
# delay and energy by corner
# ------------------------------------------------------------------------------
def corners_plot(folder, out, corners=None):
    rows = spec_rows()
    corners = corners or spec_corners()
    values = read_values(folder)
    delay = per_corner(values, "search_delay", corners)
    energy = energies(folder, values, corners)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    place = np.arange(len(corners))
    for axes, found, row, unit in ((left, delay, "search_delay", "ns"), (right, energy, "search_energy", "pJ")):
        axes.bar(place, [found[corner] for corner in corners], width=0.6, color="tab:blue")
        limit = rows[row]["max"]
        axes.axhline(limit, color="tab:red", linewidth=1)
        where = f" at {', '.join(rows[row]['corners'])}" if rows[row].get("corners") else ""
        axes.text(place[-1] + 0.3, limit, f"limit {limit:g} {unit}{where}", ha="right", va="bottom", fontsize=8)
        axes.set_xticks(place, corners, fontsize=8, rotation=30)
        axes.set_ylim(0, 1.15 * max(limit, *found.values()))
        axes.set_ylabel(unit)
        axes.grid(axis="y", alpha=0.3)
    left.set_title("search delay, worst search", fontsize=9)
    right.set_title("energy per search, mean of 8", fontsize=9)
    figure.tight_layout()
    save(figure, out / "corners.png", folder)


# ------------------------------------------------------------------------------
# window margin over the mismatch samples
# ------------------------------------------------------------------------------
def margin_plot(folder, out, corners=None, count=None):
    row = spec_rows()["window_margin"]
    corners = corners or row["corners"]
    count = count or row["samples"]
    values = read_values(folder)
    margins = {corner: samples(values, "window_margin", corner, count) for corner in corners}

    every = np.concatenate(list(margins.values()))
    edges = np.arange(np.floor(every.min() / 5) * 5, np.ceil(every.max() / 5) * 5 + 5, 5)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, margin in margins.items():
        axes.hist(margin, bins=edges, histtype="step", linewidth=1.5,
                  label=f"{corner}, {len(margin)} samples, worst {margin.min():.1f} ps")
    axes.set_xlabel("window margin of word 15 (ps)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out / "window_margin.png", folder)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def option(argv, name):
    if name not in argv:
        return None
    place = argv.index(name)
    if place + 1 >= len(argv):
        raise PlotError(f"{name} needs a value")
    value = argv[place + 1]
    del argv[place:place + 2]
    return value


def main(argv):
    argv = list(argv)
    try:
        corners = option(argv, "--corners")
        count = option(argv, "--samples")
        out = pathlib.Path(option(argv, "--out") or ROOT / "doc")
        if not argv:
            sys.exit(__doc__)
        folder, chosen = pathlib.Path(argv[0]), argv[1:] or ["search", "corners", "margin"]
        if unknown := [name for name in chosen if name not in ("search", "corners", "margin")]:
            raise PlotError(f"there is no plot {', '.join(unknown)}")
        if not folder.is_dir():
            raise PlotError(f"{folder} is not a folder")
        corners = corners.split(",") if corners else None
        for name in chosen:
            if name == "search":
                search_plot(folder, out)
            elif name == "corners":
                corners_plot(folder, out, corners)
            else:
                margin_plot(folder, out, corners, int(count) if count else None)
    except (PlotError, Unreadable, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
