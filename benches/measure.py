# ------------------------------------------------------------------------------
# measure.py  waveform reading and measures shared by the benches
# ------------------------------------------------------------------------------
import json
import os
import pathlib
import re
import sys

import numpy as np


class Unreadable(Exception):
    pass


# ------------------------------------------------------------------------------
# waveform file
# ------------------------------------------------------------------------------

def read_waves(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or not lines[1:]:
        raise Unreadable(f"{path}: no vector names or no data")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise Unreadable(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Unreadable(f"{path}: {len(names)} names but rows of another width")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = waves.pop(names[0].lower())
    if np.any(np.diff(time) < 0):
        raise Unreadable(f"{path}: time runs backwards")
    return time, waves


def wave(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise Unreadable(f"the waveform file holds no vector {name}") from None


# ------------------------------------------------------------------------------
# measures
# ------------------------------------------------------------------------------

def crossings(time, values, level, start, stop, direction=0):
    """Times at which values cross level inside [start, stop]; direction +1 rising, -1 falling, 0 both."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if direction and (direction > 0) != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            found.append(moment)
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise Unreadable(f"the run holds no value at {moment * 1e9:.3f} ns")
    return float(np.interp(moment, time, values))


def integral(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise Unreadable(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def latch_time(time, waves, edge, close, words, half):
    """When the search taken at edge had latched: lat2 closing, or a later MATCH rise."""
    latched = crossings(time, wave(waves, "v(xmacro.lat2)"), half, edge, close, +1)
    if not latched:
        raise Unreadable(f"lat2 never closed in the search taken at {edge * 1e9:.2f} ns")
    rises = [moment for word in range(words) for moment in crossings(time, wave(waves, f"v(match{word})"), half, edge, close, +1)]
    return max([latched[-1], *rises])


def cpu_seconds(log):
    """The run's CPU as the kernel counted it, from the line that tools/kernel_cpu.py
    printed at the end of the deck's control block (ngspice's own analysis time is a
    wall clock in the build used here)."""
    found = re.findall(r"^kernel_cpu_s = *([0-9.eE+-]+)$", log, re.MULTILINE)
    if not found:
        raise Unreadable("run.log holds no kernel CPU time")
    return float(found[-1])


# ------------------------------------------------------------------------------
# a post script's command line
# ------------------------------------------------------------------------------

def post_main(argv, usage, bench, figures):
    """Runs a bench's post script: argv is PLAN.json [RUN_FOLDER] (default
    $SIGNOFF_DIR). Reads BENCH.dat and run.log there, prints each figure that
    figures(plan, time, waves, log) returns as 'name = value', and exits 1 on
    anything it cannot read."""
    if not argv:
        sys.exit(usage)
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        plan = json.loads(pathlib.Path(argv[0]).read_text())
        time, waves = read_waves(folder / f"{bench}.dat")
        log = (folder / "run.log").read_text(errors="replace")
        for name, value in figures(plan, time, waves, log).items():
            print(f"{name} = {value:.6g}")
    except (Unreadable, OSError, KeyError, ValueError) as error:
        print(f"{bench}_post: {error}", file=sys.stderr)
        sys.exit(1)
