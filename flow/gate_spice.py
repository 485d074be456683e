#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gate_spice.py  routed topaz_seq as a transistor-level subcircuit
# ------------------------------------------------------------------------------
"""Usage: gate_spice.py FLOW_WORK OUT.sp

Reads the routed sequencer from the flow folder FLOW_WORK (6_final.odb and
6_final.spef) and writes OUT.sp: the subcircuit topaz_seq, with the kit's
standard cells as instances and every routed net's wire capacitance to VSS.
The files made on the way are left beside OUT.sp."""

import os
import pathlib
import re
import subprocess
import sys

KIT       = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELLS     = KIT / "spice/sg13g2_stdcell.spice"
LIBERTY   = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DESIGN    = "topaz_seq"
SUPPLIES  = ("VDD", "VSS")
PF        = 1e-12


class Failed(Exception):
    pass


# ==============================================================================
# Kit cells
# ==============================================================================

def subcircuits(text):
    """{cell: (ports in .subckt order, number of devices)} of the kit's cell netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt[ \t]+(\S+)[ \t]+([^\n]*)\n(.*?)^\.ends", text):
        devices = [line for line in match[3].split("\n") if re.match(r"\s*[xmrcdq]", line, re.I)]
        found[match[1]] = (match[2].split(), len(devices))
    return found


def liberty_pins(text):
    """{cell: set of signal pins} of a Liberty file, supply pins left out."""
    pins, cell = {}, None
    for kind, name in re.findall(r"(?m)^\s*(cell|pin)\s*\(\s*\"?([^\")\s]+)\"?\s*\)", text):
        if kind == "cell":
            cell = pins.setdefault(name, set())
        elif cell is not None:
            cell.add(name)
    return pins


def stubs(cells, used):
    """Blackbox modules whose ports follow the .subckt lines.

    yosys's read_liberty -lib orders a cell's ports by name and gives it no
    supply pins, so write_spice would put Q after D on a flip-flop. These
    stubs carry the kit's own port order instead.
    """
    text = []
    for cell in sorted(used):
        ports = cells[cell][0]
        text.append(f"(* blackbox *)\nmodule {cell} ({', '.join(ports)});\n"
                    + "".join(f"    inout {port};\n" for port in ports) + "endmodule\n")
    return "\n".join(text)


def check_pins(cells, pins, used):
    """Each used cell has the same signal pins in the kit's netlist and in its Liberty."""
    for cell in sorted(used):
        if cell not in cells:
            raise Failed(f"{cell} has no .subckt in {CELLS}")
        ports = cells[cell][0]
        if not set(SUPPLIES) <= set(ports):
            raise Failed(f"{cell} has no {' and '.join(SUPPLIES)} ports in {CELLS}")
        if cells[cell][1] and set(ports) - set(SUPPLIES) != pins.get(cell):
            raise Failed(f"{cell}: .subckt ports {ports} against Liberty pins {sorted(pins.get(cell, []))}")


# ==============================================================================
# Routed netlist
# ==============================================================================

def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        raise Failed(f"{command[0]} failed, see {log}")


def routed_verilog(design, folder):
    """The final database written as Verilog with supply connections, fill cells included."""
    script = folder / "write_verilog.tcl"
    verilog = folder / f"{DESIGN}_pg.v"
    script.write_text(f"read_db {design / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {verilog}\n")
    run(["openroad", "-exit", "-no_init", str(script)], folder / "write_verilog.log")
    return verilog


def instances(verilog):
    """{cell: count} of the instances in a flat netlist."""
    counts = {}
    for cell in re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\S", verilog):
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def to_spice(verilog, cells, used, empty, folder):
    (folder / "cell_stubs.v").write_text(stubs(cells, used))
    script = [
        f"read_verilog -lib {folder / 'cell_stubs.v'}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {DESIGN}",
        *(f"delete t:{cell}" for cell in sorted(empty)),
        f"setattr -mod -unset top {DESIGN}",
        f"write_spice {folder / 'gates.sp'}",
    ]
    (folder / "to_spice.ys").write_text("\n".join(script) + "\n")
    run(["yosys", "-q", "-s", str(folder / "to_spice.ys")], folder / "to_spice.log")
    return (folder / "gates.sp").read_text()


# ==============================================================================
# Wire capacitance
# ==============================================================================

def spef_caps(text):
    """{net: total capacitance in F} from the D_NET lines of a SPEF file."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\S+)", text)
    if not unit or unit[2].upper() not in ("PF", "FF"):
        raise Failed("the SPEF file has no C_UNIT in PF or FF")
    scale = float(unit[1]) * (PF if unit[2].upper() == "PF" else 1e-15)
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1]))
    caps = {}
    for net, total in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)", text):
        caps[names.get(net, net).replace("\\", "")] = float(total) * scale
    if not caps:
        raise Failed("the SPEF file holds no D_NET")
    return caps


def spice_node(net, nodes):
    """The node that write_spice made of a routed net: a[3] is a.3 on a port bus, state[4] is state_4_."""
    for name in (net, re.sub(r"\[(\d+)\]$", r".\1", net), re.sub(r"[\[\]]", "_", net)):
        if name in nodes:
            return name
    raise Failed(f"the routed net {net} has no node in the SPICE netlist")


def with_wires(gates, caps):
    header = re.search(rf"(?im)^\.subckt\s+{DESIGN}\s+(.*)$", gates)
    if not header:
        raise Failed(f"write_spice wrote no .subckt {DESIGN}")
    body = gates[header.end():gates.upper().index(f".ENDS {DESIGN.upper()}")]
    nodes = set(header[1].split())
    for line in body.split("\n"):
        if line.startswith("X"):
            nodes.update(line.split()[1:-1])
    lines = [f"cw{index} {spice_node(net, nodes)} VSS {cap:.4e}"
             for index, (net, cap) in enumerate(sorted(caps.items())) if net not in SUPPLIES]
    return header[0], body, lines


# ==============================================================================
# Main
# ==============================================================================

def convert(work, out):
    design = work / "results/ihp-sg13g2" / DESIGN / "base"
    folder = out.parent
    cells = subcircuits(CELLS.read_text())
    verilog = routed_verilog(design, folder)
    counts = instances(verilog.read_text())
    used = set(counts)
    check_pins(cells, liberty_pins(LIBERTY.read_text()), used)

    # Fill cells hold no device in the kit's netlist, so they are left out.
    empty = {cell for cell in used if not cells[cell][1]}
    gates = to_spice(verilog, cells, used, empty, folder)
    caps = spef_caps((design / "6_final.spef").read_text())
    header, body, wires = with_wires(gates, caps)

    placed = sum(count for cell, count in counts.items() if cell not in empty)
    written = len(re.findall(r"(?m)^X", body))
    if written != placed:
        raise Failed(f"{placed} cells with devices were placed but {written} were written")
    left_out = ", ".join(f"{counts[cell]} {cell}" for cell in sorted(empty)) or "none"
    out.write_text("\n".join([
        f"* generated by flow/gate_spice.py from {design}/6_final.odb and 6_final.spef",
        f"* {written} cells, {len(wires)} wire capacitances of {sum(caps.values()) * 1e12:.3f} pF in all",
        f"* left out as they hold no devices: {left_out}",
        header, body.strip("\n"), *wires, f".ends {DESIGN}", ""]))
    return written, len(wires)


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        written, wires = convert(pathlib.Path(argv[0]).resolve(), pathlib.Path(argv[1]).resolve())
    except (Failed, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"gate_spice: {written} cells and {wires} wire capacitances in {argv[1]}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
