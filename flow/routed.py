#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# routed.py  sequencer routed once for a sign-off run
# ------------------------------------------------------------------------------
"""Usage: routed.py

The flow bench's command. Runs from the project's root with SIGNOFF_DIR set,
as signoff runs a command bench, and prints the flow's figures as
'name = value' with the CPU of this process and of the runs that it waited
for.

The flow bench and the sequencer bench take the same routing. The first of
them to ask for it routes the sequencer into a folder beside the sign-off
run's spec/ folder, named by a digest of the flow's inputs, and the other
waits on its lock and takes it, so the routing's CPU is counted once, in the
bench that ran it. A routing that failed leaves nothing behind, so the next
one routes again."""

import fcntl
import hashlib
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# files that the flow and gate_spice.py read from the project
ROUTED_FROM = ["rtl/topaz_seq.sv", "flow/config.mk", "flow/constraint.sdc", "flow/run_flow.sh",
               "flow/gate_spice.py", "flow/routed.py"]
FIGURES     = ["violations", "setup_slack_ns", "hold_slack_ns", "key_search_skew_ns"]


class Failed(Exception):
    pass


def run(command, log, folder=ROOT):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode:
        raise Failed(f"{command[0]} {command[1]} failed, see {log}")


def routed_key():
    """A digest of the flow's inputs, so that a shared routing is never taken from other sources."""
    digest = hashlib.sha256()
    for name in ROUTED_FROM:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes() + b"\0")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        digest.update(f"{name}={os.environ.get(name, '')}\0".encode())
    return digest.hexdigest()[:16]


def routed(folder):
    """Shared folder of the routing for a bench run folder (OUTPUT/spec/BENCH/CORNER).

    It holds flow/ (the flow's work folder), flow.log (run_flow.sh's output,
    with the timing figures) and netlist/topaz_seq.sp (the routed gates)."""
    shared = pathlib.Path(folder).resolve().parents[2] / f"routed-{routed_key()}"
    shared.mkdir(exist_ok=True)
    done = shared / "routed.done"
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            run(["bash", "flow/run_flow.sh", str(shared / "flow")], shared / "flow.log")
            (shared / "netlist").mkdir(exist_ok=True)
            run([sys.executable, "flow/gate_spice.py", str(shared / "flow"), str(shared / "netlist" / "topaz_seq.sp")],
                shared / "gate_spice.log")
            done.write_text(f"routed for {pathlib.Path(folder).parent.name} at {pathlib.Path(folder).name}\n")
    return shared


def flow_figures(log):
    """The flow's figures from run_flow.sh's output, each exactly once."""
    text = log.read_text()
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (-?[0-9]+(?:\.[0-9]+)?)$", text, re.M)
        if len(values) != 1:
            raise Failed(f"{len(values)} lines of {name} in {log}")
        found[name] = values[0]
    return found


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("routed: SIGNOFF_DIR must be set")
    try:
        shared = routed(folder)
        found = flow_figures(shared / "flow.log")
    except (Failed, OSError) as error:
        print(f"routed: {error}", file=sys.stderr)
        sys.exit(1)
    print((shared / "routed.done").read_text().strip(), file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value}")
    used = os.times()
    print(f"kernel_cpu_s = {used.user + used.system + used.children_user + used.children_system:.2f}")


if __name__ == "__main__":
    main()
