#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer_power.py  routed sequencer's sleep current and search energy
# ------------------------------------------------------------------------------
"""Usage: sequencer_power.py

Runs from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_VDD and
SIGNOFF_CORNER set, as signoff runs a command bench. Routes the sequencer once
for all corners and the flow bench (flow/routed.py), simulates the routed gates
at transistor level in the transients of the cases that the configuration's
rows judge at the corner (the sleep case, the array case or both) and prints
their figures as 'name = value'."""

import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import routed                                                                      # noqa: E402
from measure import Unreadable, crossings, integral, read_waves, value_at, wave   # noqa: E402

CELLS      = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVE      = "1k"            # output resistance of the gate that drives each input
READY_LEAD = 0.2e-9          # ready is read this long before the edge that takes a command
HIGH, LOW  = 0.8, 0.2        # an output reads 1 above HIGH * vdd and 0 below LOW * vdd
SEEN       = 0.8             # part of a cycle that must lie in the run for its outputs to be checked

# command bits of a .vec line, most significant first
COMMAND = (["rst_n", "op1", "op0"] + [f"addr{bit}" for bit in range(3, -1, -1)]
           + [f"wdata{bit}" for bit in range(31, -1, -1)] + [f"key{bit}" for bit in range(31, -1, -1)])
CONTROL = ["ready", "wake_boost", "sleep", "clamp", "hold", "search", "sl_en", "wl_en", "we"]
OUTPUTS = CONTROL + [f"k{bit}" for bit in range(32)] + [f"d{bit}" for bit in range(32)] + [f"a{bit}" for bit in range(4)]
OP_WRITE, OP_SEARCH = 1, 2

# The sleep run ends just after its last window and the energy run just after
# its last counted search. The energy run takes reltol 1e-3, which halves its
# time: against 1e-4 the energy of each cycle moved by at most 1.2% (tt, the
# first 50 ns of the array case).
# The sleep run takes reltol 1e-3 and a 5 ns step bound: its clock stops for
# 600 ns, where a 0.5 ns bound set half of its time points. Against 1e-4 and
# 0.5 ns, the sleep current at ff_hot moved by 0.0002 % and the window change
# from 0.063 % to 0.062 %, in 38 % of the CPU. The energy run takes a 1 ns step
# bound, as its error control sets the steps at every edge and a 100 ps bound
# only those of the quiet stretches: the energy per search at tt moved by
# 0.07 %, in 84 % of the CPU. Both cases' outputs still matched at tt and at
# ff_hot (design notes, section 36).
CASES = {
    "sleep":  {"commands": "tests/cases/sleep.vec", "plan": "tests/cases/sleep_plan.json", "step": "5n",
               "reltol": "1e-3"},
    "energy": {"commands": "tests/cases/array.vec", "plan": "tests/cases/array_plan.json", "step": "1n",
               "reltol": "1e-3"},
}

# Figures of each case, and the configuration whose rows judge them. A case
# runs only at the corners where a row judges one of its figures, and its
# outputs are checked there alone: the sleep case at ff_hot and the array case
# at tt. The sleep case is not run at tt, nor the array case at ff_hot, where
# no row reads them; the sequencer's logic is judged by the logic bench and its
# timing by the flow at its slow and fast library corners (design notes,
# section 36).
FIGURES = {"sleep": ("sleep_current_ua", "sleep_window_change_pct"), "energy": ("energy_pj", "driver_energy_pj")}
CONFIG  = "signoff/topaz.toml"
BENCH   = "sequencer"

def stop_ns(name, plan):
    if name == "sleep":
        return plan["windows_ns"][-1][1] + 1
    return max(search["edge_ns"] for search in plan["searches"] if search["counted"]) + plan["period_ns"] + 1


class Failed(Exception):
    pass


# ==============================================================================
# Cases judged at a corner
# ==============================================================================

def spec_rows(config):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    rows = list(data.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name)
    return rows


def judged_cases(corner, config=None):
    """The cases of which a row judges a figure at CORNER, in the order of CASES.

    A row with no corners is judged at every corner. At a corner that no row
    of the bench names, as under signoff sim --corner, every case runs, so
    that every figure is printed; a row moved by --corner to a corner that
    names another row's figure alone finds its figure missing, and fails.
    """
    rows = [row for row in spec_rows(config or ROOT / CONFIG) if row.get("figure", "").startswith(f"{BENCH}.")]
    unknown = [row["figure"] for row in rows if row["figure"].split(".", 1)[1] not in sum(FIGURES.values(), ())]
    if unknown:
        raise Failed(f"rows judge figures that no case prints: {unknown}")
    if not any(corner in row.get("corners", [corner]) for row in rows):
        return list(CASES)
    judged = {row["figure"].split(".", 1)[1] for row in rows if corner in row.get("corners", [corner])}
    return [name for name in CASES if judged & set(FIGURES[name])]


# ==============================================================================
# Routed netlist
# ==============================================================================

def routed_netlist(folder):
    """The routed sequencer's netlist, routed once for a sign-off run.

    The flow times its own library corners, so its routing is the same at
    every analog corner and for the flow bench, which shares it (routed.py)."""
    shared = routed.routed(folder)
    netlist = shared / "netlist" / "topaz_seq.sp"
    (folder / "routed.txt").write_text(f"routed netlist: {netlist}\n{(shared / 'routed.done').read_text()}")
    return netlist


def pin_nodes(netlist):
    """Deck node of each port of the routed subcircuit, in its .subckt order."""
    ports = re.search(r"(?im)^\.subckt\s+topaz_seq\s+(.*)$", netlist.read_text())[1].split()
    named = {"VDD": "vseq", "VSS": "vss", "clk": "clk_in"}
    nodes = [named.get(port, port.replace(".", "")) for port in ports]
    missing = set(COMMAND + OUTPUTS) - set(nodes)
    if missing or len(nodes) != len(COMMAND) + len(OUTPUTS) + 3:
        raise Failed(f"the routed sequencer's ports do not match its commands and outputs: {sorted(missing)}")
    return nodes


# ==============================================================================
# Decks
# ==============================================================================

def words(names, width=16):
    return "\n".join("+ " + " ".join(names[start:start + width]) for start in range(0, len(names), width))


def clock(name, plan):
    if name == "sleep":
        return f".include {ROOT}/tests/cases/sleep_clock.inc"
    period, first = plan["period_ns"], plan["first_rise_ns"]
    return f"vclk clk 0 pulse(0 {{vdd}} {first - 0.025:g}n 50p 50p {period / 2 - 0.05:g}n {period:g}n)"


def deck(name, case, plan, netlist, header):
    nodes = pin_nodes(netlist)
    drives = "\n".join(f"r{bit:<7} {bit}_s {bit} {DRIVE}" for bit in COMMAND)
    loads = "\n".join(f"xbuf_{out:<10} {out}_buf {out} vdrv vss sg13g2_buf_2" for out in OUTPUTS)
    saved = " ".join(["v(clk_in)", "i(vvseq)", "i(vvdrv)", "v(vseq)", "v(vdrv)"] + [f"v({out})" for out in OUTPUTS])
    return f"""topaz-match sequencer bench: routed gates, {name} case
.include {header}
.include {CELLS}
.include {netlist}

* supplies: the sequencer's own and its output drivers'
vvseq vseq 0 {{vdd}}
vvdrv vdrv 0 {{vdd}}
vvss  vss  0 0

* clock, 50 ps edges behind a gate's output resistance
{clock(name, plan)}
rclk clk clk_in {DRIVE}

* commands, 50 ps edges behind a gate's output resistance
.model commands d_source(input_file="{ROOT / case['commands']}")
acommands [
{words([f'{bit}_d' for bit in COMMAND])} ] commands
adrive [
{words([f'{bit}_d' for bit in COMMAND])} ] [
{words([f'{bit}_s' for bit in COMMAND])} ] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=50p t_fall=50p)
{drives}

* routed sequencer
xseq
{words(nodes)} topaz_seq

* output drivers
* Each output sees the input of one kit buffer, as in the macro benches. The
* buffers drive only their own outputs here, not the macro's inputs, so
* vdrv's energy is that of the buffers with no wire or gate load.
{loads}

.control
set num_threads=1
set xtrtol=7
option klu reltol={case['reltol']}
save {saved}
tran 10p {stop_ns(name, plan):g}n 0 {case['step']}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.dat {saved}
rusage
.endc
.end
"""


# ==============================================================================
# Simulation
# ==============================================================================

FAILED_RUN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    found = FAILED_RUN.search(log.read_text(errors="replace"))
    if done.returncode or found:
        raise Failed(f"ngspice failed on {path.name}" + (f" ({found[0].strip()})" if found else "") + f", see {log}")
    return read_waves(folder / f"{name}.dat")


# ==============================================================================
# Outputs against the commands
# ==============================================================================

def commands(path):
    """(time in s, {bit: 0 or 1}) for each line of a d_source file."""
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != len(COMMAND) + 1:
            raise Unreadable(f"{path}: a line of {len(fields)} fields")
        rows.append((float(fields[0]), {bit: int(value[0]) for bit, value in zip(COMMAND, fields[1:])}))
    return rows


def number(command, prefix, width):
    return sum(command[f"{prefix}{bit}"] << bit for bit in range(width))


def level(time, waves, out, moment, vdd):
    volts = value_at(time, wave(waves, f"v({out})"), moment)
    return 1 if volts > HIGH * vdd else 0 if volts < LOW * vdd else None


def expect(time, waves, moment, wanted, vdd, what):
    """Wrong outputs at one moment, as text."""
    return [f"{out} at {moment * 1e9:.2f} ns is {seen}, expected {bit} ({what})"
            for out, bit in wanted.items() if (seen := level(time, waves, out, moment, vdd)) != bit]


def bits(prefix, value, width):
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(width)}


def check_outputs(time, waves, rows, period, vdd):
    """Registered outputs after every rising clock edge, from the command it took.

    A write sets we, a and d and opens wl_en in the low half; a search sets k
    and pulses search in the high half. Returns (wrong outputs, writes, searches).
    """
    wrong, writes, searches = [], 0, 0
    for edge in crossings(time, wave(waves, "v(clk_in)"), vdd / 2, 0, time[-1] - SEEN * period, +1):
        command = [row for moment, row in rows if moment <= edge][-1]
        if not command["rst_n"]:
            continue
        ready = level(time, waves, "ready", edge - READY_LEAD, vdd)
        if ready is None:
            wrong.append(f"ready undefined before {edge * 1e9:.2f} ns")
            continue
        op = command["op1"] * 2 + command["op0"]
        write, search = ready and op == OP_WRITE, ready and op == OP_SEARCH
        wanted = {"we": int(write)}
        if write:
            wanted |= bits("a", number(command, "addr", 4), 4) | bits("d", number(command, "wdata", 32), 32)
        if search:
            wanted |= bits("k", number(command, "key", 32), 32)
        wrong += expect(time, waves, edge + 0.4 * period, wanted, vdd, "registered")
        wrong += expect(time, waves, edge + 0.25 * period, {"search": int(search)}, vdd, "search pulse")
        wrong += expect(time, waves, edge + 0.75 * period, {"wl_en": int(write)}, vdd, "write window")
        writes, searches = writes + write, searches + search
    return wrong, writes, searches


def check_asleep(time, waves, plan, vdd):
    asleep = {"sleep": 1, "clamp": 1, "hold": 1, "ready": 0, "sl_en": 0, "wake_boost": 0, "search": 0, "wl_en": 0}
    return [line for start, stop in plan["windows_ns"] for line in
            expect(time, waves, (start + stop) / 2 * 1e-9, asleep, vdd, "asleep")]


# ==============================================================================
# Figures
# ==============================================================================

def supply_current(time, waves, source, start, stop):
    return -integral(time, wave(waves, f"i({source})"), start, stop) / (stop - start)


def supply_energy(time, waves, source, node, start, stop):
    return integral(time, -wave(waves, f"v({node})") * wave(waves, f"i({source})"), start, stop)


def planned(time, plan, kind):
    """The writes or searches of a plan whose outputs are checked inside the run."""
    return len([one for one in plan.get(kind, []) if (one["edge_ns"] + SEEN * plan["period_ns"]) * 1e-9 <= time[-1]])


def sleep_figures(time, waves, plan, rows, vdd):
    wrong, _, searches = check_outputs(time, waves, rows, plan["period_ns"] * 1e-9, vdd)
    wrong += check_asleep(time, waves, plan, vdd)
    if searches != planned(time, plan, "searches"):
        wrong.append(f"{searches} searches taken, the sleep case has {planned(time, plan, 'searches')} in the run")
    currents = [supply_current(time, waves, "vvseq", start * 1e-9, stop * 1e-9) for start, stop in plan["windows_ns"]]
    return wrong, {
        "sleep_current_ua": currents[-1] * 1e6,
        "sleep_window_change_pct": 100 * abs(currents[-1] - currents[0]) / abs(currents[-1]),
    }


def energy_figures(time, waves, plan, rows, vdd):
    period = plan["period_ns"] * 1e-9
    wrong, writes, searches = check_outputs(time, waves, rows, period, vdd)
    if (writes, searches) != (planned(time, plan, "writes"), planned(time, plan, "searches")):
        wrong.append(f"{writes} writes and {searches} searches taken, the array case has "
                     f"{planned(time, plan, 'writes')} and {planned(time, plan, 'searches')} in the run")
    counted = [search["edge_ns"] * 1e-9 for search in plan["searches"] if search["counted"]]
    if not counted:
        raise Unreadable("the array case counts no search")
    own = [supply_energy(time, waves, "vvseq", "vseq", edge, edge + period) for edge in counted]
    drivers = [supply_energy(time, waves, "vvdrv", "vdrv", edge, edge + period) for edge in counted]
    return wrong, {"energy_pj": float(np.mean(own)) * 1e12, "driver_energy_pj": float(np.mean(drivers)) * 1e12}


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit(f"sequencer_power: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_VDD and SIGNOFF_CORNER must be set ({error})")
    try:
        cases = judged_cases(corner)
        netlist = routed_netlist(folder)
        found = {}
        for name in cases:
            case = CASES[name]
            plan = json.loads((ROOT / case["plan"]).read_text())
            time, waves = simulate(name, deck(name, case, plan, netlist, header), folder)
            figures = sleep_figures if name == "sleep" else energy_figures
            wrong, values = figures(time, waves, plan, commands(ROOT / case["commands"]), vdd)
            if wrong:
                raise Failed(f"the routed sequencer disagrees with the {name} case in {len(wrong)} places, first: "
                             + "; ".join(wrong[:5]))
            found |= values
    except (Failed, routed.Failed, Unreadable, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"sequencer_power: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    # CPU of this process and of every flow and ngspice run that it waited for
    used = os.times()
    print(f"kernel_cpu_s = {used.user + used.system + used.children_user + used.children_system:.2f}")


if __name__ == "__main__":
    main()
