#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kernel_cpu.py  CPU time of a run, read from the kernel
# ------------------------------------------------------------------------------
"""Usage: kernel_cpu.py [--pid PID]

Prints 'kernel_cpu_s = SECONDS', the user and system time that the kernel
has counted for one process and for the children that it has waited for
(/proc/PID/stat, fields utime, stime, cutime and cstime).

Without --pid it reads the nearest ancestor named ngspice, so that a deck's
control block ends with 'shell python3 $ROOT/tools/kernel_cpu.py' and the
line lands in its run.log. ngspice's own 'Total analysis time' is a wall
clock in the build used here, so it is not a CPU figure. Exits 1 with a
message when no such process or field can be read: a missing figure fails
the run that needs it."""

import os
import sys

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(pid):
    """Name and the fields after it of /proc/PID/stat (the name may hold spaces)."""
    text = open(f"/proc/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def cpu_seconds(pid):
    """utime + stime + cutime + cstime of pid, in seconds."""
    _, fields = stat_fields(pid)
    # after the name: state is field 3 of the stat line, so utime (14) is index 11
    utime, stime, cutime, cstime = (int(value) for value in fields[11:15])
    return (utime + stime + cutime + cstime) / TICKS


def ngspice_ancestor():
    pid = os.getppid()
    while pid > 1:
        name, fields = stat_fields(pid)
        if name == "ngspice":
            return pid
        pid = int(fields[1])
    raise LookupError("no ancestor of this process is named ngspice")


def main(argv):
    try:
        if argv[:1] == ["--pid"] and len(argv) == 2:
            pid = int(argv[1])
        elif not argv:
            pid = ngspice_ancestor()
        else:
            raise ValueError(__doc__.split("\n")[0])
        print(f"kernel_cpu_s = {cpu_seconds(pid):.2f}", flush=True)
    except (OSError, LookupError, ValueError) as error:
        print(f"kernel_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
