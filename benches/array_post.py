#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array_post.py  match flags, delay and energy of the array bench
# ------------------------------------------------------------------------------
"""Usage: array_post.py PLAN.json [RUN_FOLDER]

Reads array.dat (ngspice wrdata, one time column, vector names on the first
line) and run.log from RUN_FOLDER (default $SIGNOFF_DIR) and prints the
figures of the array bench as 'name = value'."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import Unreadable, cpu_seconds, crossings, integral, latch_time, post_main, value_at, wave   # noqa: E402


SUPPLIES = {"vdd": ("v(vdd)", "i(vvdd)"), "vddml": ("v(vddml)", "i(vvddml)"), "ibias": ("v(ibsup)", "i(vibias)")}
DRIVERS  = {"vdrv": ("v(vdrv)", "i(vvdrv)")}
STEPS    = ["sld", "done1", "lat1", "share", "done2"]


def supply_energy(time, waves, supply, start, stop):
    """Energy delivered by one bench source between start and stop."""
    node, current = {**SUPPLIES, **DRIVERS}[supply]
    power = -wave(waves, node) * wave(waves, current)
    return integral(time, power, start, stop)


def first_edge(time, waves, edge, close, half):
    """First rise of a search line in the cycle, or None when every digit is masked.

    The lines of the search before fall in this cycle too, so only rises count.
    """
    lines = [f"v(xmacro.sl{digit})" for digit in range(16)] + [f"v(xmacro.slb{digit})" for digit in range(16)]
    starts = [moment for line in lines for moment in crossings(time, wave(waves, line), half, edge, close, +1)]
    return min(starts) if starts else None


def sense_steps(time, waves, search, period, supply):
    """Time of each sense-timing event after the first search-line edge, in ns."""
    edge = search["edge_ns"] * 1e-9
    start = first_edge(time, waves, edge, edge + period, supply / 2)
    if start is None:
        raise Unreadable(f"no search line rose in the search taken at {search['edge_ns']} ns")
    steps = {}
    for name in STEPS:
        found = crossings(time, wave(waves, f"v(xmacro.{name})"), supply / 2, start, edge + period, +1)
        if not found:
            raise Unreadable(f"{name} never rose in the search taken at {search['edge_ns']} ns")
        steps[name] = (found[0] - start) * 1e9
    return steps


def search_figures(time, waves, search, words, period, supply):
    """Flags, delay and energies of one search whose command is taken on the edge at search['edge_ns']."""
    edge = search["edge_ns"] * 1e-9
    close = edge + period
    half = supply / 2
    start = first_edge(time, waves, edge, close, half)
    finish = latch_time(time, waves, edge, close, words, half)
    flags = [int(value_at(time, wave(waves, f"v(match{word})"), close) > half) for word in range(words)]
    return {
        "flags": flags,
        "errors": sum(flag != want for flag, want in zip(flags, search["expected"])),
        "delay_ns": None if start is None else (finish - start) * 1e9,
        "energy_pj": sum(supply_energy(time, waves, name, edge, close) for name in ("vdd", "vddml", "ibias")) * 1e12,
        "vddml_pj": supply_energy(time, waves, "vddml", edge, close) * 1e12,
        "driver_pj": supply_energy(time, waves, "vdrv", edge, close) * 1e12,
    }


def own_pulse(time, line, centre, level):
    """Samples of the excursion above level that holds the moment centre, with its edges, or none.

    The edges run on below level for as long as the line keeps rising into the
    pulse or falling out of it. Without them the first time point past the
    falling edge, which lands anywhere between level and the settled line,
    would read as a disturb, and would move with the time step.
    """
    above = line > level
    mask = np.zeros_like(above)
    index = int(np.searchsorted(time, centre))
    if index >= len(time) or not above[index]:
        return mask
    start, stop = index, index
    while start > 0 and above[start - 1]:
        start -= 1
    while stop < len(time) - 1 and above[stop + 1]:
        stop += 1
    while start > 0 and line[start - 1] < line[start]:
        start -= 1
    while stop < len(time) - 1 and line[stop + 1] < line[stop]:
        stop += 1
    mask[start:stop + 1] = True
    return mask


def word_line_peaks(time, waves, writes, period, supply):
    """Highest level of each word line outside every write of its own address, by address.

    An own pulse is the excursion above a fiftieth of the supply that holds
    the middle of the write cycle's second half, where the WL window lies,
    with its rising and falling edges down to where the line turns; it may end
    after the next CLK edge.
    """
    peaks = {}
    for address in sorted({write["address"] for write in writes}):
        line = wave(waves, f"v(xmacro.wl{address})")
        own = np.zeros(len(line), dtype=bool)
        for write in writes:
            if write["address"] == address:
                own |= own_pulse(time, line, write["edge_ns"] * 1e-9 + 0.75 * period, supply / 50)
        peaks[address] = float(np.max(line[~own])) if np.any(~own) else 0.0
    return peaks


def write_energies(time, waves, writes, period):
    """Energy of each write cycle from every measured supply, in pJ."""
    energies = []
    for write in writes:
        edge = write["edge_ns"] * 1e-9
        energies.append(sum(supply_energy(time, waves, name, edge, edge + period) for name in SUPPLIES) * 1e12)
    return energies


def figures(plan, time, waves, log):
    period = plan["period_ns"] * 1e-9
    supply = float(np.median(wave(waves, "v(vdd)")))
    results = [search_figures(time, waves, search, len(plan["words"]), period, supply) for search in plan["searches"]]
    counted = [result for result, search in zip(results, plan["searches"]) if search["counted"]]
    if not counted:
        raise Unreadable("the plan counts no search for energy")
    by_name = {search["about"]: result for result, search in zip(results, plan["searches"])}
    matched, missed = by_name["all words match"], by_name["every word misses in the first segment"]
    peaks = word_line_peaks(time, waves, plan["writes"], period, supply)
    writes = write_energies(time, waves, plan["writes"], period)
    # A search with every digit masked moves no search line, so it has flags and
    # energy but no delay to time.
    timed = [search for search, result in zip(plan["searches"], results) if result["delay_ns"] is not None]
    if not timed:
        raise Unreadable("no search of the plan moves a search line")
    figures = {
        "errors": sum(result["errors"] for result in results),
        "search_delay_ns": max(result["delay_ns"] for result in results if result["delay_ns"] is not None),
        "energy_pj": float(np.mean([result["energy_pj"] for result in counted])),
        "driver_energy_pj": float(np.mean([result["driver_pj"] for result in counted])),
        "ml_energy_ratio": missed["vddml_pj"] / matched["vddml_pj"],
        "wl_peak_v": max(peaks.values()),
        "write_energy_pj": float(np.mean(writes)),
        "write_energy_max_pj": max(writes),
        "cpu_s": cpu_seconds(log),
    }
    for index, result in enumerate(results):
        figures[f"search{index}_errors"] = result["errors"]
        if result["delay_ns"] is not None:
            figures[f"search{index}_delay_ns"] = result["delay_ns"]
        figures[f"search{index}_energy_pj"] = result["energy_pj"]
    for address in sorted(peaks):
        figures[f"wl{address}_peak_v"] = peaks[address]
    for name in STEPS:
        figures[f"step_{name}_ns"] = max(sense_steps(time, waves, search, period, supply)[name]
                                         for search in timed)
    figures["all_match_vddml_pj"] = matched["vddml_pj"]
    figures["first_miss_vddml_pj"] = missed["vddml_pj"]
    return figures


def main(argv):
    post_main(argv, __doc__, "array", figures)


if __name__ == "__main__":
    main(sys.argv[1:])
