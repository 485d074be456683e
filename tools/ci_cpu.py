#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ci_cpu.py  CPU minutes of a sign-off run, a line a bench, and the whole run's
# ------------------------------------------------------------------------------
"""Usage: ci_cpu.py --total SECONDS [--budget MINUTES [--pending FILE]] FOLDER [FOLDER ...]

Each FOLDER is a sign-off run's output (build/signoff/NAME). Every run of a
bench in it (spec/BENCH/RUN, and faults/FAULT/run/spec/BENCH/RUN for the
planted faults' reruns) must hold the line 'kernel_cpu_s = SECONDS' that
tools/kernel_cpu.py or the command bench printed: in run.log for a deck, in
command.log for a command. The runs' seconds are summed a bench at a time,
over corners and samples, and printed in minutes, with the whole run's CPU
(--total, the user and system time that the kernel counted for .ci/run and
every process that it waited for) and the part outside the benches (build,
tests, extraction, DRC, LVS and the sign-off command's own work).

Exits 1 when a run's figure cannot be read, and when the whole run is over
--budget minutes, unless the pending list (--pending) holds the row
ci_cpu_minutes, which says so plainly; a listed row that the run meets
fails too, since it must then be removed."""

import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^kernel_cpu_s = *([0-9.eE+-]+)$", re.MULTILINE)
ROW    = "ci_cpu_minutes"


class Unreadable(Exception):
    pass


def run_seconds(run):
    """Kernel CPU of one run folder of a bench."""
    log = run / ("run.log" if (run / "run.sp").is_file() else "command.log")
    if not log.is_file():
        raise Unreadable(f"{run} holds neither a deck's run.log nor a command's command.log")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise Unreadable(f"{log} holds {len(found)} kernel_cpu_s lines, not one")
    return float(found[0])


def bench_runs(spec):
    """{bench: [run folders]} of one spec folder."""
    runs = {}
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs[bench.name] = sorted(path for path in bench.iterdir() if path.is_dir())
    return runs


def benches(folder):
    """[(label, [run folders])] of one sign-off output folder, its faults' reruns included."""
    name = folder.name
    found = [(f"{name} {bench}", runs) for bench, runs in bench_runs(folder / "spec").items()]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            for bench, runs in bench_runs(fault / "run/spec").items():
                found.append((f"{name} fault {fault.name} ({bench})", runs))
    return found


def table(folders):
    rows = []
    for folder in folders:
        if not folder.is_dir():
            raise Unreadable(f"{folder} does not exist")
        if not benches(folder):
            raise Unreadable(f"{folder} holds no bench run")
        for label, runs in benches(folder):
            if not runs:
                raise Unreadable(f"{label}: no run folder")
            rows.append((label, len(runs), sum(run_seconds(run) for run in runs)))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="CPU minutes of a sign-off run by bench")
    parser.add_argument("--total", type=float, required=True, help="the whole run's kernel CPU seconds")
    parser.add_argument("--budget", type=float, help="the whole run's CPU budget in minutes")
    parser.add_argument("--pending", type=pathlib.Path, help="the pending list, which may hold the row " + ROW)
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    options = parser.parse_args(argv)
    try:
        rows = table(options.folders)
    except (Unreadable, OSError) as error:
        print(f"ci_cpu: {error}", file=sys.stderr)
        return 1
    width = max(len(label) for label, _, _ in rows)
    print(f"{'bench':<{width}}  runs  CPU minutes")
    for label, count, seconds in rows:
        print(f"{label:<{width}}  {count:>4}  {seconds / 60:>11.1f}")
    benched = sum(seconds for _, _, seconds in rows)
    print(f"{'benches in all':<{width}}  {sum(count for _, count, _ in rows):>4}  {benched / 60:>11.1f}")
    print(f"{'outside the benches':<{width}}        {(options.total - benched) / 60:>11.1f}")
    print(f"{'whole run':<{width}}        {options.total / 60:>11.1f}")
    if options.budget is None:
        return 0
    try:
        listed = options.pending is not None and any(line.split()[:1] == [ROW] for line in
                                                     options.pending.read_text().splitlines())
    except OSError as error:
        print(f"ci_cpu: {error}", file=sys.stderr)
        return 1
    over = options.total / 60 > options.budget
    verdict = "over" if over else "within"
    print(f"the whole run took {options.total / 60:.1f} CPU minutes, {verdict} its budget of {options.budget:g}")
    if over and listed:
        print(f"over budget, listed in {options.pending} as {ROW}")
        return 0
    if over:
        print(f"ci_cpu: over budget and not listed in the pending list as {ROW}", file=sys.stderr)
        return 1
    if listed:
        print(f"ci_cpu: {options.pending} lists {ROW}, which this run meets: remove the row", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
