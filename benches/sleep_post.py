#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sleep_post.py  sleep current, wake time and data kept through sleep
# ------------------------------------------------------------------------------
"""Usage: sleep_post.py PLAN.json [RUN_FOLDER]

Reads sleep.dat and run.log from RUN_FOLDER (default $SIGNOFF_DIR) and prints
the figures of the sleep bench as 'name = value'."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import Unreadable, cpu_seconds, integral, latch_time, post_main, value_at, wave   # noqa: E402

READY_LEAD = 0.2e-9      # ready is read this long before the edge that takes a command


def searches(plan, time, waves, half):
    """Each search that the sequencer took (ready high before its edge): its flags and wrong flags."""
    period = plan["period_ns"] * 1e-9
    taken = []
    for search in plan["searches"]:
        edge = search["edge_ns"] * 1e-9
        if value_at(time, wave(waves, "v(ready)"), edge - READY_LEAD) < half:
            continue
        flags = [int(value_at(time, wave(waves, f"v(match{word})"), edge + period) > half) for word in range(len(plan["words"]))]
        taken.append({**search, "flags": flags, "errors": sum(a != b for a, b in zip(flags, search["expected"])),
                      "latched": latch_time(time, waves, edge, edge + period, len(plan["words"]), half)})
    return taken


def window_mean(time, values, window):
    start, stop = (moment * 1e-9 for moment in window)
    return integral(time, values, start, stop) / (stop - start)


def sleep_current(time, waves, window):
    return window_mean(time, -(wave(waves, "i(vvdd)") + wave(waves, "i(vvddml)")), window)


def figures(plan, time, waves, log):
    half = float(np.median(wave(waves, "v(vdd)"))) / 2
    taken = searches(plan, time, waves, half)
    after = [search for search in taken if search["after_wake"]]
    if not after or len(after) == len(taken):
        raise Unreadable("the sequencer took no search after wake, or none before sleep")
    correct = [search for search in after if search["errors"] == 0]
    currents = [sleep_current(time, waves, window) for window in plan["windows_ns"]]
    first_window = plan["windows_ns"][0][0] * 1e-9
    found = {
        "errors": sum(search["errors"] for search in taken),
        "searches_after_wake": len(after),
        "first_search_errors": after[0]["errors"],
        "sleep_current_ua": currents[-1] * 1e6,
        "window_change_pct": 100 * abs(currents[-1] - currents[0]) / abs(currents[-1]),
        "vddp_in_sleep_mv": 1e3 * float(np.max(wave(waves, "v(xmacro.vddp)")[(time >= first_window)
                                                                             & (time <= plan["windows_ns"][-1][1] * 1e-9)])),
        "cpu_s": cpu_seconds(log),
    }
    for index, current in enumerate(currents):
        found[f"window{index}_current_ua"] = current * 1e6
    # the windows start once the bit lines have settled: bit line bl1_0's mean level, last window against first
    bit_line = [window_mean(time, wave(waves, "v(xmacro.bl1_0)"), window) for window in plan["windows_ns"]]
    found["bl_window_change_mv"] = 1e3 * (bit_line[-1] - bit_line[0])

    # bias and gated supply before sleep and at the first search edge after wake
    before, recovered = plan["sleep_edge_ns"] * 1e-9, after[0]["edge_ns"] * 1e-9
    for node in ("vbp", "vbpc", "vddp"):
        line = wave(waves, f"v(xmacro.{node})")
        found[f"{node}_before_sleep_v"] = value_at(time, line, before)
        found[f"{node}_after_wake_v"] = value_at(time, line, recovered)
    if correct:
        found["wake_ns"] = (correct[0]["latched"] - plan["wake_edge_ns"] * 1e-9) * 1e9
    else:
        print("sleep_post: no correct match vector after wake, so wake_ns is not printed", file=sys.stderr)
    return found


def main(argv):
    post_main(argv, __doc__, "sleep", figures)


if __name__ == "__main__":
    main(sys.argv[1:])
