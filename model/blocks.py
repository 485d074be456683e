# ------------------------------------------------------------------------------
# blocks.py  block decks that feed the topaz-match model
# ------------------------------------------------------------------------------
"""Writes the model's block decks, runs them in ngspice and reads their
results. Every deck includes the sign-off header and cell netlist of the run,
so the blocks are simulated at the model bench's own corner."""

import concurrent.futures
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from measure import Unreadable, crossings, integral, read_waves, value_at, wave   # noqa: E402
from topaz_case import KEY, STORE                                                 # noqa: E402
from make_netlists import CONTROL, DUMMY_LOAD, MATCH_WIRE, SL_WIRE, slice_gates   # noqa: E402

PERIOD   = 5e-9
DIGITS   = 16
WORDS    = 16
LIBRARY  = ROOT / "benches" / "lib"

# probe words of the search deck, against the key PROBE_KEY
PROBE_KEY   = "1010101010101010"
FIRST_KEY   = "0101010101010101"
PROBE_WORDS = {
    "miss1": "0010101010101010",     # misses on digit 0, first segment
    "miss2": "1010101010101011",     # misses on digit 15, farthest in the second segment
    "match": "1010101010101010",
}
OUTCOMES = list(PROBE_WORDS)

# search deck cycles: key, then edge of the cycle
SEARCHES   = [(FIRST_KEY, 5e-9), (PROBE_KEY, 10e-9), (PROBE_KEY, 15e-9), (PROBE_KEY, 20e-9)]
TIMED      = 1               # the search whose steps are timed: the key changes, the match word rises
STEADY     = [2, 3]          # searches whose charges are taken: outcome repeated, no key change
SEARCH_END = 25e-9

# gate load of one sense slice on each timing line, (PMOS width, NMOS width) in um
SLICE_GATES = slice_gates()      # gate um of one slice on each timing line: (pmos, nmos)
STAND_IN_SLICES = WORDS - len(PROBE_WORDS)
COMPARE_GATE_UM = 0.5        # one word's compare gate on a search line

# search-line driver moves of one digit, by kind: (key before, key after)
SL_STEPS = {"idle": ("X", "X"), "rise": ("X", "1"), "swap": ("1", "0"), "fall": ("0", "X")}

SWEEP_STEP  = 0.01
RAMP_START  = 2e-9
RAMP_STOP   = 202e-9
SAMPLE_STOP = 152e-9         # the mismatch samples' ramp ends at 0.75 of the supply
CAP_LEVELS = [round(0.05 * step, 2) for step in range(1, 24)]
PAIR_LEVELS = [round(0.05 * step, 2) for step in range(28)]
CAP_FREQUENCY = 1e6


class BlockFailure(Exception):
    pass


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------

def preamble(title, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {LIBRARY / name}" for name in ("wire_loads.sp", "sense_slice.sp", "tcam_word.sp", "replica_word.sp")]
    return lines


def edge_source(name, node, levels, rail="vdd"):
    """A PWL source with 50 ps edges behind a gate's output resistance; levels is [(time, 0 or 1)]."""
    points = [f"0 {{{rail}*{levels[0][1]}}}"]
    for moment, level in levels[1:]:
        before = points[-1].split()[-1]
        points.append(f"{moment * 1e9:.4g}n {before} {(moment + 50e-12) * 1e9:.4g}n {{{rail}*{level}}}")
    return [f"v{name} {node}_d 0 pwl({' '.join(points)})", f"r{name} {node}_d {node} 1k"]


def word_ports(index, stored, wl, supplies):
    """Ports of a tcam_word whose bit lines hold its data while wl is high."""
    vddml, vddp = supplies
    ports = [vddml, vddp, "vdd", "vss"]
    for digit in stored:
        d1, d2 = STORE[digit]
        ports += ["vdd" if d1 else "vss", "vss" if d1 else "vdd", "vdd" if d2 else "vss", "vss" if d2 else "vdd"]
    ports += [wl] + [line for digit in range(DIGITS) for line in (f"sl{digit}", f"slb{digit}")]
    ports += ["en1_n", "dis", "lat1", "share", "en2", "lat2", "vss", f"match_{index}", "vbp", "vbpc"]
    return f"xw_{index} " + " ".join(ports) + " tcam_word"


def search_deck(header, netlist):
    """Timing engine with three probe words, each block on supplies of its own."""
    lines = preamble("topaz-match model block: search cycle with probe words", header, netlist)

    lines += ["", "* supplies, one pair for each block measured",
              "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvddx vddx 0 {vdd}", "vvmlx vmlx 0 {vddml}",
              "vvmlb vmlb 0 {vddml}", "vvmlr vmlr 0 {vddml}", "vvpr vpr 0 {vdd}",
              "vvpt vpt 0 {vdd}", "vvps vps 0 {vdd}"]
    for outcome in OUTCOMES:
        lines += [f"vvml_{outcome} vml_{outcome} 0 {{vddml}}", f"vvp_{outcome} vp_{outcome} 0 {{vdd}}"]

    lines += ["", "* bias", "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vmlb vss ml_bias"]

    lines += ["", "* sequencer outputs"]
    lines += edge_source("hold", "hold", [(0, 1), (3e-9, 0)])
    lines += edge_source("slen", "sl_en", [(0, 0), (1e-9, 1)])
    lines += edge_source("wl", "wl", [(0, 0), (0.5e-9, 1), (2e-9, 0)])
    search = [(0, 0)]
    for _, edge in SEARCHES:
        search += [(edge, 1), (edge + PERIOD / 2, 0)]
    lines += edge_source("search", "search", search)
    for digit in range(DIGITS):
        true = [(0, 0)] + [(edge, KEY[key[digit]][0]) for key, edge in SEARCHES]
        comp = [(0, 0)] + [(edge, KEY[key[digit]][1]) for key, edge in SEARCHES]
        lines += edge_source(f"kt{digit}", f"kt{digit}", true) + edge_source(f"kc{digit}", f"kc{digit}", comp)

    lines += ["", "* search-line drivers, with the stand-in words' compare gates and wire"]
    for digit in range(DIGITS):
        lines.append(f"xsl{digit} kt{digit} kc{digit} sl_en vss sl{digit} slb{digit} vps vss sl_driver")
        for line in (f"sl{digit}", f"slb{digit}"):
            lines.append(f"xg{line} vss {line} vss vss sg13_lv_nmos w={STAND_IN_SLICES * COMPARE_GATE_UM}u l=0.13u")
            lines.append(f"cw{line} {line} vss {SL_WIRE}f")
    # the macro's dummy line: one lumped load for its wire and gates
    lines += ["xsld search vss sl_en vss sld sld_spare vpt vss sl_driver",
              f"cwsld sld vss {DUMMY_LOAD}f", f"cwspare sld_spare vss {DUMMY_LOAD}f"]

    lines += ["", "* sense timing, its lines loaded by the stand-in slices"]
    lines.append("xtiming sld hold done1 crossed_n done2 en1_n lat1 share en2 lat2 dis vpt vss sense_timing")
    for line, (pmos, nmos) in SLICE_GATES.items():
        if pmos:
            lines.append(f"xp{line} vddx {line} vddx vddx sg13_lv_pmos w={STAND_IN_SLICES * pmos:.3g}u l=0.13u")
        if nmos:
            lines.append(f"xn{line} vss {line} vss vss sg13_lv_nmos w={STAND_IN_SLICES * nmos:.3g}u l=0.13u")
        lines.append(f"cw{line} {line} vss {CONTROL}f")

    lines += ["", "* probe words and the replica"]
    for index, outcome in enumerate(OUTCOMES):
        lines.append(word_ports(outcome, PROBE_WORDS[outcome], "wl", (f"vml_{outcome}", f"vp_{outcome}")))
        lines.append(f"xload_{outcome} vss match_{outcome} vss vss sg13_lv_nmos w=0.74u l=0.13u")
        lines.append(f"xloadp_{outcome} vddx match_{outcome} vddx vddx sg13_lv_pmos w=1.12u l=0.13u")
        lines.append(f"cw_match_{outcome} match_{outcome} vss {MATCH_WIRE}f")
    replica = ["vmlr", "vpr", "vdd", "vss"] + [line for digit in range(DIGITS) for line in (f"sl{digit}", f"slb{digit}")]
    replica += ["en1_n", "dis", "lat1", "share", "en2", "done1", "crossed_n", "done2", "vbp", "vbpc"]
    lines.append("xreplica " + " ".join(replica) + " replica_word")

    supplies = ["i(vvmlr)", "i(vvpr)", "i(vvpt)", "i(vvps)", "i(vvmlb)"]
    supplies += [f"i(vv{kind}_{outcome})" for outcome in OUTCOMES for kind in ("ml", "p")]
    nodes = ["v(sl0)", "v(slb0)", "v(sld)", "v(dis)", "v(en1_n)", "v(done1)", "v(lat1)", "v(share)", "v(done2)",
             "v(lat2)", "v(xreplica.en2_n)", "v(xreplica.ml1)", "v(xreplica.ml2)", "v(xreplica.xsense1.s)",
             "v(xreplica.xsense2.s)", "v(xw_match.ml1)", "v(xw_match.ml2)", "v(xw_match.xslice.xsense1.s)",
             "v(xw_match.xslice.xsense2.s)", "v(en2)", "v(xw_match.out1)"]
    nodes += [f"v(match_{outcome})" for outcome in OUTCOMES]
    # The plain Newton start of the operating point fails after its 100
    # iterations, so noopiter goes to gmin stepping at once (87 iterations in
    # place of 190), and KLU factors the matrix faster. Together they moved the
    # timed steps by at most 0.08 ps at tt, ss_hot and ff_hot (63 against 74
    # CPU s at tt). reltol 3e-4 and a 40 ps step bound each moved a row's
    # figure out of its tolerance.
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4 klu noopiter",
              "save " + " ".join(supplies + nodes),
              f"tran 10p {SEARCH_END * 1e9:g}n 0 20p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata search.dat " + " ".join(supplies + nodes), ".endc", ".end", ""]
    return "\n".join(lines)


def sl_deck(header, netlist):
    """One search-line driver and its line, through the digit transitions of SL_STEPS."""
    lines = preamble("topaz-match model block: search-line driver transitions", header, netlist)
    lines += ["", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvps vps 0 {vdd}", "vvddx vddx 0 {vdd}"]
    lines += edge_source("slen", "sl_en", [(0, 0), (0.5e-9, 1)])
    true = [(0, 0)] + [(PERIOD * (index + 1), KEY[after][0]) for index, (_, after) in enumerate(SL_STEPS.values())]
    comp = [(0, 0)] + [(PERIOD * (index + 1), KEY[after][1]) for index, (_, after) in enumerate(SL_STEPS.values())]
    lines += edge_source("kt", "kt", true) + edge_source("kc", "kc", comp)
    lines.append("xsl kt kc sl_en vss sl slb vps vss sl_driver")
    for line in ("sl", "slb"):
        lines.append(f"xg{line} vss {line} vss vss sg13_lv_nmos w={(WORDS + 1) * COMPARE_GATE_UM}u l=0.13u")
        lines.append(f"cw{line} {line} vss {SL_WIRE}f")
    stop = PERIOD * (len(SL_STEPS) + 1)
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "save i(vvps) v(sl) v(slb)", f"tran 10p {stop * 1e9:g}n 0 20p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata sl.dat i(vvps) v(sl) v(slb)", ".endc", ".end", ""]
    return "\n".join(lines)


STATIC_CELLS = {"one": "1", "zero": "0", "mask": "X"}


def static_deck(header, netlist):
    """Idle current of the blocks that do not switch in a search."""
    lines = preamble("topaz-match model block: idle currents", header, netlist)
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvmlb vmlb 0 {vddml}", "vvdec vdec 0 {vdd}",
              "vvpdec vpdec 0 {vdd}", "vvbl vpbl 0 {vdd}", "vvrep vrep 0 {vdd}", "vvsw vsw 0 {vdd}"]
    for name in STATIC_CELLS:
        lines.append(f"vvc_{name} vc_{name} 0 {{vdd}}")

    lines += ["", "* bias, every leg on", "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vmlb vss ml_bias"]

    lines += ["", "* storage cells at rest, lines discharged as between searches"]
    for name, digit in STATIC_CELLS.items():
        d1, d2 = STORE[digit]
        lines.append(f"xc_{name} {'vdd' if d1 else 'vss'} {'vss' if d1 else 'vdd'} {'vdd' if d2 else 'vss'} "
                     f"{'vss' if d2 else 'vdd'} wl_{name} vss vdd vss vc_{name} vss tcam_cell")
        lines += edge_source(f"wl_{name}", f"wl_{name}", [(0, 0), (0.5e-9, 1), (2e-9, 0)])
    lines += ["xrep vss vdd vss vrep vss tcam_cell_replica"]

    lines += ["", "* write path at rest",
              "xdecode vss vss vss vss vss vss " + " ".join(f"wl{row}" for row in range(WORDS)) + " vdec vpdec vss wl_decoder",
              "xbl vss vss bl blb vpbl vss bl_driver",
              "", "* header on, its own path to vddp only", "xsleep vss vsw vddp_sw vss sleep_switch",
              "cvddp vddp_sw vss 1p"]

    supplies = ["i(vvmlb)", "i(vvdec)", "i(vvpdec)", "i(vvbl)", "i(vvrep)", "i(vvsw)"] + [f"i(vvc_{name})" for name in STATIC_CELLS]
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "save " + " ".join(supplies), "tran 100p 40n 0 200p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata static.dat " + " ".join(supplies), ".endc", ".end", ""]
    return "\n".join(lines)


DC_SOURCES = {"src1": "ml_sense", "src2": "ml_sense2", "rep1": "ml_sense_replica", "rep2": "ml_sense2_replica"}


def outputs(label, cell):
    """Output nodes of a sense amplifier; the replica's first has its crossing output too."""
    return f"out_{label} cross_{label}" if cell == "ml_sense_replica" else f"out_{label}"


def dc_deck(header, netlist, name="dc", stop=RAMP_STOP, reltol=1e-4):
    """Source current and sense-inverter output against line voltage, and one missing digit's current."""
    lines = preamble("topaz-match model block: source, trip point and miss current", header, netlist)
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvml vml 0 {vddml}",
              f"vline line 0 pwl(0 0 {RAMP_START * 1e9:g}n 0 {RAMP_STOP * 1e9:g}n {{vdd}})",
              "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vml vss ml_bias", ""]
    for label, cell in DC_SOURCES.items():
        lines.append(f"va_{label} line l_{label} 0")
        lines.append(f"x{label} l_{label} vss vss vss vss {outputs(label, cell)} vbp vbpc vml vdd vss {cell}")
    lines += ["", "* one digit storing 1 against key 0", "va_miss line l_miss 0",
              "xmiss vdd vss vss vdd wlm vss vdd l_miss vdd vss tcam_cell", "vwlm wlm 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)"]
    # A .dc would leave the cell's bits undecided, so the word-line pulse
    # writes it first and the sweep runs as a slow ramp. The line's own
    # charging current is under 1% of the source current.
    vectors = [f"i(va_{label})" for label in DC_SOURCES] + ["i(va_miss)"]
    vectors += [f"v(x{label}.{node})" for node in ("s", "sa", "sb") for label in DC_SOURCES] + ["v(line)"]
    lines += ["", ".control", "set num_threads=1", f"option method=gear reltol={reltol:g}",
              "save " + " ".join(vectors), f"tran 50p {stop * 1e9:g}n 0 200p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


CAP_NODES = {
    "word_ml1": "xw.ml1", "word_ml2": "xw.ml2", "replica_ml1": "xr.ml1", "replica_ml2": "xr.ml2",
    "word_sa1": "xw.xslice.xsense1.sa", "word_sb1": "xw.xslice.xsense1.sb",
    "word_sa2": "xw.xslice.xsense2.sa", "word_sb2": "xw.xslice.xsense2.sb",
}
LINE_CAPS = ("word_ml1", "word_ml2", "replica_ml1", "replica_ml2")


def cap_levels(vddml):
    """Levels of each probed node: every level on the lines, the two around half of VDDML on the sense nodes.

    The model reads a sense node's capacitance at half of VDDML alone
    (follower_load), so 100 operating points are run in place of 184. Every
    capacitance read stayed the same to its printed digits at tt, ss_hot and
    ff_hot (40 against 77 CPU s at tt).
    """
    below = max(level for level in CAP_LEVELS if level <= vddml / 2)
    above = min(level for level in CAP_LEVELS if level > below)
    return {label: CAP_LEVELS if label in LINE_CAPS else [below, above] for label in CAP_NODES}


def cap_deck(header, netlist, levels):
    """Small-signal capacitance of the lines of a matching word and of the replica, with every source off."""
    lines = preamble("topaz-match model block: line capacitance", header, netlist)
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvml vml 0 {vddml}", "ven en_n 0 {vdd}",
              "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vml vss ml_bias", ""]
    lines += [f"vk{digit} sl{digit} 0 {{vdd*{KEY[PROBE_KEY[digit]][0]}}}" for digit in range(DIGITS)]
    lines += [f"vkb{digit} slb{digit} 0 {{vdd*{KEY[PROBE_KEY[digit]][1]}}}" for digit in range(DIGITS)]
    word = word_ports("w", PROBE_WORDS["match"], "vss", ("vml", "vdd")).replace(
        "en1_n dis lat1 share en2 lat2", "en_n vss vss vss vss vss")
    lines.append(word.replace("xw_w ", "xw "))
    replica = ["vml", "vdd", "vdd", "vss"] + [line for digit in range(DIGITS) for line in (f"sl{digit}", f"slb{digit}")]
    replica += ["en_n", "vss", "vss", "vss", "vss", "done1", "crossed_n", "done2", "vbp", "vbpc"]
    lines.append("xr " + " ".join(replica) + " replica_word")
    # Each probed node is held by a DC source carrying the AC drive in turn.
    # The word line stays low, so the storage nodes take their data from
    # operating-point hints.
    for label, node in CAP_NODES.items():
        lines.append(f"vp_{label} {node} 0 dc 0 ac 0")
    for digit, stored in enumerate(PROBE_WORDS["match"]):
        d1, d2 = STORE[stored]
        lines.append(f".nodeset v(xw.xdigit{digit}.d1)={{{d1}*vdd}} v(xw.xdigit{digit}.d1b)={{{1 - d1}*vdd}} "
                     f"v(xw.xdigit{digit}.d2)={{{d2}*vdd}} v(xw.xdigit{digit}.d2b)={{{1 - d2}*vdd}}")
    # Keep the default solver. With KLU the operating points at ss_hot found
    # other states, and the word's ML1 capacitance at 0.5 V fell by 12 %.
    control = [".control", "set num_threads=1", "option method=gear reltol=1e-4"]
    for label in CAP_NODES:
        for level in levels[label]:
            control += [f"alter vp_{label} dc = {level}", f"alter vp_{label} ac = 1",
                        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                        f"let cap = -imag(i(vp_{label})) / (2 * 3.14159265358979 * {CAP_FREQUENCY:g})",
                        f"echo cap_{label}_{int(round(level * 100)):02d} = $&cap",
                        f"alter vp_{label} ac = 0", f"alter vp_{label} dc = 0"]
    lines += ["", *control, ".endc", ".end", ""]
    return "\n".join(lines)


NOISE_SENSES = {1: "ml_sense", 2: "ml_sense2"}


def noise_deck(header, netlist, segment, trip):
    """Input noise of one segment's sense inverter, biased at its trip point."""
    lines = preamble(f"topaz-match model block: sense-inverter input noise, segment {segment}", header, netlist)
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvml vml 0 {vddml}",
              f"vin line 0 dc {trip:.6f} ac 1",
              "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vml vss ml_bias",
              f"xsense line vdd vss vss vss out vbp vbpc vml vdd vss {NOISE_SENSES[segment]}"]
    # KLU breaks .noise, so the default solver is kept here.
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "noise v(xsense.s) vin dec 20 1e6 1e11", "setplot noise1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata noise{segment}.dat inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def source_noise_deck(header, netlist, segment, level):
    """Output current noise of one segment's source into a line held at level."""
    lines = preamble(f"topaz-match model block: source current noise, segment {segment}", header, netlist)
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvml vml 0 {vddml}",
              "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vml vss ml_bias",
              f"vline line 0 dc {level:.6f} ac 1",
              f"xsense line vss vss vss vss out vbp vbpc vml vdd vss {NOISE_SENSES[segment]}",
              "hprobe probe 0 vline 1"]
    # The bias lines are common to every word and the replica, so their noise
    # moves both sides of the race alike; large capacitors keep it out of the
    # source's own noise. The transresistance reads the line current in A as V.
    lines += ["cvbp vbp vss 1n", "cvbpc vbpc vss 1n"]
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "noise v(probe) vline dec 20 1e6 1e11", "setplot noise1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata source_noise{segment}.dat onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


STEP_OFFSET = 10e-9              # the bias settles as long as it does before the timed search
STEP_SOURCES = {"rep1": ("ml_sense_replica", "en1_n", "source1_wire"), "rep2": ("ml_sense2_replica", "en2_n", "source2_wire"),
                "src1": ("ml_sense", "en1_n", "source1_wire"), "src2": ("ml_sense2", "en2_n", "source2_wire")}


def ramp(edge, vdd_name="vdd"):
    """Full-swing ramp through an edge's 80% and 20% crossings, as PWL points (time, fraction of the supply)."""
    (first, second), falling = edge
    extend = (second - first) / 3
    levels = (1, 0) if falling else (0, 1)
    return [(first - extend, levels[0]), (second + extend, levels[1])]


def enable_source(name, node, edges):
    """A PWL enable that reproduces the search deck's edges: high, then each edge in turn."""
    points = ["0 {vdd}"]
    for edge in edges:
        for moment, level in ramp(edge):
            points.append(f"{(STEP_OFFSET + moment) * 1e9:.6g}n {{vdd*{level}}}")
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def step_deck(header, netlist, edges, level, span):
    """Current that each source gives a held line as its enable opens and closes, on the search deck's bias load.

    The probe words of the search deck load the bias, and their sources
    switch with the replica's, so each probe word has its two sources here;
    a word that misses in its first segment never enables its second.
    """
    lines = preamble("topaz-match model block: source currents through the enable edges", header, netlist)
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvml vml 0 {vddml}",
              "iibias vdd ibias 10u", "xbias ibias vss vss vbp vbpc vml vss ml_bias",
              f"vline line 0 dc {level:.6f}", ""]

    # The enables follow the search deck's measured edges directly, so the
    # sources open and close when they did there.
    lines += ["* enables, from the search deck's edges",
              enable_source("en1", "en1_n", [(edges["en1_fall"], True), (edges["en1_rise"], False)]),
              enable_source("en2", "en2_n", [(edges["en2_fall"], True)])]

    lines += ["", "* the replica's sources and the matching word's, each on its own ammeter"]
    for label, (cell, enable, wire) in STEP_SOURCES.items():
        lines.append(f"va_{label} line l_{label} 0")
        lines.append(f"x{label} l_{label} {enable} vss vss vss {outputs(label, cell)} vbp vbpc vml vdd vss {cell}")
        lines.append(f"cwire_{label} x{label}.sa vss {{{wire}}}")
    lines += ["", "* the other probe words' sources"]
    for outcome in OUTCOMES:
        if outcome == "match":
            continue
        second = "vdd" if outcome == "miss1" else "en2_n"
        lines += [f"x{outcome}_1 line en1_n vss vss vss out_{outcome}_1 vbp vbpc vml vdd vss ml_sense",
                  f"cwire_{outcome}_1 x{outcome}_1.sa vss {{source1_wire}}",
                  f"x{outcome}_2 line {second} vss vss vss out_{outcome}_2 vbp vbpc vml vdd vss ml_sense2",
                  f"cwire_{outcome}_2 x{outcome}_2.sa vss {{source2_wire}}"]

    vectors = [f"i(va_{label})" for label in STEP_SOURCES]
    stop = STEP_OFFSET + span
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "save " + " ".join(vectors), f"tran 5p {stop * 1e9:.6g}n {(STEP_OFFSET - 1e-9) * 1e9:.6g}n 10p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata step.dat " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def pair_deck(header, netlist):
    """Current of the conducting pass pair from ML1 to ML2 over both line voltages."""
    lines = preamble("topaz-match model block: charge-share pair", header, netlist)
    step = PAIR_LEVELS[1] - PAIR_LEVELS[0]
    lines += ["", "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vml1 ml1 0 0", "vml2 ml2 0 0",
              "xpair ml1 ml2 vdd vdd vdd en2_n vdd vss cs_pair"]
    lines += ["", ".control", "set num_threads=1", "option method=gear reltol=1e-4",
              f"dc vml1 {PAIR_LEVELS[0]:g} {PAIR_LEVELS[-1]:g} {step:g} vml2 {PAIR_LEVELS[0]:g} {PAIR_LEVELS[-1]:g} {step:g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata pair.dat i(vml1) v(ml2)", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# corners with mismatch
# ------------------------------------------------------------------------------

def mismatch_header(header_text, seed):
    """The run's header with the kit's mismatch sections and one seed."""
    out = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and re.search(r"corner(MOSlv|MOShv|RES|CAP)\.lib$", words[1]):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        if line.lower().startswith(".option") and "seed=" in line:
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        out.append(line)
    if not any("_mismatch" in line for line in out):
        raise BlockFailure("the header names no MOS model section to draw mismatch from")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# running
# ------------------------------------------------------------------------------

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


def run(folder, name, text):
    """Runs one deck in folder; its log is NAME.log. Returns the log text."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        raise BlockFailure(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def echoed(log, prefix):
    """Values printed by echo as 'prefix... = number'."""
    found = {}
    for match in re.finditer(rf"^({prefix}\w*) = (\S+)\s*$", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlockFailure(f"unreadable value {match.group(0)!r}") from None
    return found


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def charge(time, waves, source, start, stop):
    """Charge delivered by a supply source over [start, stop], in C."""
    return -integral(time, wave(waves, f"i({source})"), start, stop)


def read_search(folder, vdd, trips):
    time, waves = read_waves(folder / "search.dat")
    half = vdd / 2
    result = {"charge": {}, "steps": {}}
    windows = [(SEARCHES[index][1], SEARCHES[index][1] + PERIOD) for index in STEADY]

    def mean_charge(source):
        return float(np.mean([charge(time, waves, source, start, stop) for start, stop in windows]))

    for outcome in OUTCOMES:
        result["charge"][f"slice_{outcome}_ml"] = mean_charge(f"vvml_{outcome}")
        result["charge"][f"slice_{outcome}_p"] = mean_charge(f"vvp_{outcome}")
    result["charge"]["replica_ml"] = mean_charge("vvmlr")
    result["charge"]["replica_p"] = mean_charge("vvpr")
    result["charge"]["timing_p"] = mean_charge("vvpt")

    edge = SEARCHES[TIMED][1]
    stop = edge + PERIOD

    def first(node, direction, level=half, start=edge):
        found = crossings(time, wave(waves, f"v({node})"), level, start, stop, direction)
        if not found:
            raise BlockFailure(f"search deck: {node} never crossed {level:.3f} V in the timed search")
        return found[0]

    rises = [moment for node in ("sl0", "slb0")
             for moment in crossings(time, wave(waves, f"v({node})"), half, edge, stop, +1)]
    if not rises:
        raise BlockFailure("search deck: no search line rose in the timed search")
    start = min(rises)
    # the replica's second line first rises with the shared charge; its own
    # crossing of the trip point comes after share
    shared = first("share", +1)
    done1 = first("done1", +1)
    # The discharge device holds the line until dis is near its threshold,
    # about a quarter of the supply, some 30 ps after the mid-supply crossing.
    # en1_n turns off from the replica's sense node, which may come before done1
    en1 = first("en1_n", -1)
    moments = {"sl": start, "sld": first("sld", +1), "en1": en1, "dis_off": first("dis", -1, vdd / 4),
               "done1": done1, "en1_off": first("en1_n", +1, start=en1), "en2": first("xreplica.en2_n", -1),
               "en2_on": first("en2", +1), "word_out1": first("xw_match.out1", +1),
               "lat1": first("lat1", +1), "share": shared, "done2": first("done2", +1),
               "lat2": first("lat2", +1), "match": first("match_match", +1),
               "rep_s1": first("xreplica.xsense1.s", -1), "rep_s2": first("xreplica.xsense2.s", -1),
               "word_s1": first("xw_match.xslice.xsense1.s", -1), "word_s2": first("xw_match.xslice.xsense2.s", -1),
               "rep_ml1": first("xreplica.ml1", +1, trips[0]), "rep_ml2": first("xreplica.ml2", +1, trips[1], shared)}
    result["steps"] = {name: (moment - start) for name, moment in moments.items()}

    # enable edges, each as its 80% and 20% crossings, for the source-start deck
    high, low = 0.8 * vdd, 0.2 * vdd
    result["edges"] = {
        "en1_fall": [first("en1_n", -1, high) - start, first("en1_n", -1, low) - start],
        "en1_rise": [first("en1_n", +1, low, en1) - start, first("en1_n", +1, high, en1) - start],
        "en2_fall": [first("xreplica.en2_n", -1, high) - start, first("xreplica.en2_n", -1, low) - start],
    }

    # the replica's lines where the model's line equations hand over
    result["levels"] = {"ml1_at_off": value_at(time, wave(waves, "v(xreplica.ml1)"), moments["en1_off"]),
                        "ml2_at_share": value_at(time, wave(waves, "v(xreplica.ml2)"), shared)}

    # The search lines couple into both lines while dis is still weakening,
    # so neither is empty when the window opens; the model starts from these.
    opened = max(moments["en1"], moments["dis_off"])
    result["start_levels"] = {side: [value_at(time, wave(waves, f"v({word}.{line})"), opened) for line in ("ml1", "ml2")]
                              for side, word in (("rep", "xreplica"), ("src", "xw_match"))}

    # flags of the steady searches, which the outcomes must give
    flags = {outcome: value_at(time, wave(waves, f"v(match_{outcome})"), SEARCHES[STEADY[-1]][1] + PERIOD - 0.1e-9) > half
             for outcome in OUTCOMES}
    result["flags"] = {outcome: int(flag) for outcome, flag in flags.items()}
    return result


def read_sl(folder):
    time, waves = read_waves(folder / "sl.dat")
    charges = {}
    for index, kind in enumerate(SL_STEPS):
        start = PERIOD * (index + 1)
        charges[kind] = charge(time, waves, "vvps", start, start + PERIOD)
    return charges


def read_static(folder):
    time, waves = read_waves(folder / "static.dat")
    start, stop = 20e-9, 40e-9
    currents = {}
    for source in ("vvmlb", "vvdec", "vvpdec", "vvbl", "vvrep", "vvsw") + tuple(f"vvc_{name}" for name in STATIC_CELLS):
        currents[source[2:]] = charge(time, waves, source, start, stop) / (stop - start)
    return currents


def read_dc(folder, name="dc"):
    time, waves = read_waves(folder / f"{name}.dat")
    line = wave(waves, "v(line)")
    ramp = time >= RAMP_START
    if np.count_nonzero(ramp) < 10 or line[ramp][-1] < 0.9 * float(np.max(line)) or np.max(line) <= 0:
        raise BlockFailure(f"{name}: the line ramp is missing or cut short")
    grid = np.arange(0.0, float(line[ramp][-1]) + 1e-9, SWEEP_STEP)
    result = {"line_v": grid.tolist()}
    for label in DC_SOURCES:
        current = -wave(waves, f"i(va_{label})")[ramp]
        result[f"{label}_a"] = np.interp(grid, line[ramp], current).tolist()
        inverter = wave(waves, f"v(x{label}.s)")[ramp]
        found = crossings(line[ramp], inverter, float(np.max(inverter)) / 2, 0, 10, -1)
        if len(found) != 1:
            raise BlockFailure(f"{name}: the {label} sense inverter crossed mid-supply {len(found)} times")
        result[f"{label}_trip_v"] = found[0]
        for node in ("sa", "sb"):
            result[f"{label}_{node}_v"] = np.interp(grid, line[ramp], wave(waves, f"v(x{label}.{node})")[ramp]).tolist()
    result["miss_a"] = np.interp(grid, line[ramp], wave(waves, "i(va_miss)")[ramp]).tolist()
    return result


def read_caps(log, levels=None):
    values = echoed(log, "cap_")
    caps = {}
    for label in CAP_NODES:
        probed = levels[label] if levels else CAP_LEVELS
        farads = [values.get(f"cap_{label}_{int(round(level * 100)):02d}") for level in probed]
        if None in farads:
            raise BlockFailure(f"cap deck: no capacitance printed for {label}")
        caps[label] = {"levels_v": probed, "farads": farads}
    return caps


def read_noise(folder, name, vector):
    frequency, waves = read_waves(folder / f"{name}.dat")
    density = wave(waves, vector)
    if len(frequency) < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BlockFailure(f"{name}: the noise spectrum is missing, short or not positive")
    return {"frequency_hz": frequency.tolist(), "density": density.tolist()}


def read_step(folder, span):
    """Source currents of the step deck against time after the search-line edge."""
    time, waves = read_waves(folder / "step.dat")
    after = time - STEP_OFFSET
    if after[0] > 0 or after[-1] < 0.999 * span:
        raise BlockFailure("step deck: the run does not cover the window")
    result = {"time_s": after.tolist()}
    for label in STEP_SOURCES:
        result[f"{label}_a"] = (-wave(waves, f"i(va_{label})")).tolist()
    return result


def read_pair(folder):
    """The pair's current table, rows by ML2 level and columns by ML1 level."""
    path = folder / "pair.dat"
    text = path.read_text().split("\n")
    if [name.lower() for name in text[0].split()] != ["v-sweep", "i(vml1)", "v(ml2)"]:
        raise BlockFailure(f"{path}: unexpected vectors {text[0]!r}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise BlockFailure(f"{path}: {error}") from None
    levels = np.array(PAIR_LEVELS)
    count = len(levels)
    if rows.shape != (count * count, 3):
        raise BlockFailure(f"{path}: {rows.shape[0]} rows, {count * count} expected")
    first = rows[:, 0].reshape(count, count)
    second = rows[:, 2].reshape(count, count)
    if not (np.allclose(first, levels[None, :], atol=1e-6) and np.allclose(second, levels[:, None], atol=1e-6)):
        raise BlockFailure(f"{path}: the sweep does not follow the grid of PAIR_LEVELS")
    return {"levels_v": levels.tolist(), "current_a": (-rows[:, 1].reshape(count, count)).tolist()}


# ------------------------------------------------------------------------------
# all blocks of one corner
# ------------------------------------------------------------------------------

def simulate(folder, header, netlist, vdd, vddml, seeds, workers=2):
    """Runs every block deck in folder and returns their results as one dictionary."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = pathlib.Path(header).read_text()
    probed = cap_levels(vddml)
    decks = {"search": search_deck(header, netlist), "sl": sl_deck(header, netlist),
             "static": static_deck(header, netlist), "dc": dc_deck(header, netlist), "cap": cap_deck(header, netlist, probed),
             "pair": pair_deck(header, netlist)}
    # The samples feed only the spread, read at half the trip point, at the
    # trip points and where a missing digit holds its line, all below 0.58 of
    # the supply at tt, ss_hot and ff_hot. Their ramp stops at 0.75 of it, and
    # the points before are those of the whole ramp. reltol 1e-3 moved a
    # sample's trip point by at most 30 uV (seeds 1 to 6 at tt) and the
    # false-match bound by 0.009 decade at tt (1692 against 2478 iterations).
    for seed in seeds:
        sample_header = folder / f"header_seed{seed}.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        decks[f"dc_seed{seed}"] = dc_deck(sample_header, netlist, f"dc_seed{seed}", SAMPLE_STOP, 1e-3)

    # one thread for each ngspice run, two runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        logs = dict(zip(decks, pool.map(lambda name: run(folder, name, decks[name]), decks)))

    results = {"dc": read_dc(folder), "sl": read_sl(folder), "static": read_static(folder), "caps": read_caps(logs["cap"], probed),
               "pair": read_pair(folder)}
    results["search"] = read_search(folder, vdd, (results["dc"]["rep1_trip_v"], results["dc"]["rep2_trip_v"]))
    results["samples"] = [read_dc(folder, f"dc_seed{seed}") for seed in seeds]

    # noise decks, biased from the DC results
    dc = results["dc"]
    noise = {}
    for segment in (1, 2):
        noise[f"inverter{segment}"] = noise_deck(header, netlist, segment, dc[f"src{segment}_trip_v"])
        noise[f"source{segment}"] = source_noise_deck(header, netlist, segment, dc[f"src{segment}_trip_v"] / 2)
    names = {"inverter1": "noise1", "inverter2": "noise2", "source1": "source_noise1", "source2": "source_noise2"}

    # source start on the search deck's enable edges, line held at half the trip point
    span = 2 * results["search"]["steps"]["lat2"]
    noise["step"] = step_deck(header, netlist, results["search"]["edges"], dc["src1_trip_v"] / 2, span)
    names["step"] = "step"
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda label: run(folder, names[label], noise[label]), noise))
    results["step"] = read_step(folder, span)
    results["step"]["level_v"] = dc["src1_trip_v"] / 2
    del noise["step"]
    results["noise"] = {label: read_noise(folder, names[label], "inoise_spectrum" if label.startswith("inverter")
                                          else "onoise_spectrum") for label in noise}
    (folder / "blocks.json").write_text(json.dumps(results, indent=1))
    return results
