#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# powerup_post.py  the first search after power-up: its flags and its delay
# ------------------------------------------------------------------------------
"""Usage: powerup_post.py PLAN.json [RUN_FOLDER]

Reads powerup.dat and run.log from RUN_FOLDER (default $SIGNOFF_DIR) and
prints the figures of the power-up bench as 'name = value'. The search is
the first command: it is taken on the first offered edge with READY high,
which must be the first edge that READY allows after the reset's release.
Its delay runs, as in the array bench, from the first search line's rise to
the later of lat2's closing and the last MATCH rise."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from array_post import first_edge                                          # noqa: E402
from measure import Unreadable, cpu_seconds, latch_time, post_main, value_at, wave   # noqa: E402

READY_LEAD = 0.2e-9      # ready is read this long before the edge that takes a command


def first_search(plan, time, waves, half):
    """Edge of the first offered search that the sequencer took."""
    for edge_ns in plan["offered_edges_ns"]:
        if value_at(time, wave(waves, "v(ready)"), edge_ns * 1e-9 - READY_LEAD) > half:
            if edge_ns != plan["first_ready_edge_ns"]:
                raise Unreadable(f"READY was high before the edge at {edge_ns} ns, not first at "
                                 f"{plan['first_ready_edge_ns']} ns")
            return edge_ns * 1e-9
    raise Unreadable("READY never rose before an offered search edge")


def figures(plan, time, waves, log):
    half = float(np.median(wave(waves, "v(vdd)"))) / 2
    edge = first_search(plan, time, waves, half)
    close = edge + plan["period_ns"] * 1e-9
    words = len(plan["words"])
    # reset holds every MATCH low; one already high at the edge could be read
    # at the close without this search having set it
    stale = [word for word in range(words) if value_at(time, wave(waves, f"v(match{word})"), edge) > half]
    if stale:
        raise Unreadable(f"MATCH {stale} high at the first search's edge, before the search could set it")
    flags = [int(value_at(time, wave(waves, f"v(match{word})"), close) > half) for word in range(words)]
    found = {
        "errors": sum(flag != want for flag, want in zip(flags, plan["expected"], strict=True)),
        "reset_after_ramp_ns": plan["reset_after_ramp_ns"],
        "search_edge_ns": edge * 1e9,
        "vbp_v": value_at(time, wave(waves, "v(xmacro.vbp)"), edge),
        "vbpc_v": value_at(time, wave(waves, "v(xmacro.vbpc)"), edge),
        "cpu_s": cpu_seconds(log),
    }
    start = first_edge(time, waves, edge, close, half)
    if start is None:
        raise Unreadable("no search line rose in the first search")
    try:
        found["delay_ns"] = (latch_time(time, waves, edge, close, words, half) - start) * 1e9
    except Unreadable as error:
        # the flags are still printed; with no delay the delay row fails as unread
        print(f"powerup_post: {error}, so delay_ns is not printed", file=sys.stderr)
    return found


def main(argv):
    post_main(argv, __doc__, "powerup", figures)


if __name__ == "__main__":
    main(sys.argv[1:])
