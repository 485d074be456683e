#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  every block's shortest bench at the corner crossings
# ------------------------------------------------------------------------------
"""Runs each block's shortest bench once at every crossing of tools/handrun.py
and judges the logs. The run folder receives results.json, results.txt and
results.rst, whose tables doc/crossings.rst holds. Exits 1 when any run
missed or failed.
"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import shutil
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import handrun   # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

SCALE = {"s": 1, "ns": 1e9, "ps": 1e12, "V": 1, "mV": 1e3, "A": 1, "uA": 1e6, "nA": 1e9, "%": 1, "flags": 1}

# Worst sigma of the window margin over 40 mismatch samples (ss_hot), so the
# nominal margin must cover 3.5 of it, as the replica was sized for.
MARGIN_SIGMA_PS = 23.3
MARGIN_MIN_PS   = 3.5 * MARGIN_SIGMA_PS


@dataclasses.dataclass
class Criterion:
    figure: str
    unit: str
    low: float = None          # in the display unit, or a fraction of vdd when of_supply
    high: float = None
    basis: str = ""
    of_supply: bool = False
    magnitude: bool = False    # judge the size of a signed figure

    def limits(self, vdd):
        factor = vdd * SCALE[self.unit] if self.of_supply else 1.0
        return (None if self.low is None else self.low * factor,
                None if self.high is None else self.high * factor)

    def met(self, value, vdd):
        low, high = self.limits(vdd)
        shown = abs(value) if self.magnitude else value
        return (low is None or shown >= low) and (high is None or shown <= high)

    def reported(self):
        return self.low is None and self.high is None

    def limit_text(self):
        if self.reported():
            return "reported"
        bound = self.low if self.high is None else self.high
        amount = f"{bound:g} of vdd" if self.of_supply else f"{bound:.3g} {self.unit}"
        size = "size at most" if self.magnitude else "at most"
        return f"{'at least' if self.high is None else size} {amount}"


@dataclasses.dataclass
class Bench:
    name: str
    deck: str
    blocks: str
    criteria: list
    commands: object = None    # vdd -> control commands added to the deck
    derive: object = None      # (figures, vdd) -> figures formed from the printed ones
    needs: tuple = ()          # printed figures that derive reads


# ------------------------------------------------------------------------------
# figures formed from the printed ones
# ------------------------------------------------------------------------------
WORD_EXPECTED = (1, 0, 1, 0, 1)     # match, ML1 miss, match, ML2 miss, match
WORD_SEARCHES = (5, 10, 15, 20, 25)


def word_commands(vdd):
    """Measures of the word bench: flags before each next search, margins and delays of the matching ones."""
    half = f"{vdd / 2:.4g}"
    lines = [f"meas tran flag{index} find v(match) at={start + 4.8:g}n"
             for index, start in enumerate(WORD_SEARCHES, 1)]
    starts = [(index, start) for index, (start, expected) in enumerate(zip(WORD_SEARCHES, WORD_EXPECTED), 1)
              if expected]
    for index, start in starts:
        for segment, done in (("1", "done1"), ("2", "done2")):
            lines.append(f"meas tran margin{segment}_s{index} trig v(xword.xslice.xsense{segment}.s) val={half} "
                         f"fall=1 td={start}n targ v({done}) val={half} rise=1 td={start}n")
    # The first key edge of searches 1 and 3 is sl0 rising, of search 5 slb15 rising.
    edges = {1: "sl0", 3: "sl0", 5: "slb15"}
    for index, start in starts:
        lines.append(f"meas tran delay_s{index} trig v({edges[index]}) val={half} rise=1 td={start}n "
                     f"targ v(match) val={half} rise=1 td={start}n")
    return "\n".join(lines) + "\n"


WORD_NEEDS = tuple([f"flag{index}" for index in range(1, 6)]
                   + [f"margin{segment}_s{index}" for index in (1, 3, 5) for segment in "12"]
                   + [f"delay_s{index}" for index in (1, 3, 5)])


def word_derive(figures, vdd):
    wrong = 0
    for index, expected in enumerate(WORD_EXPECTED, 1):
        level = figures[f"flag{index}"]
        correct = level >= 0.9 * vdd if expected else level <= 0.1 * vdd
        wrong += not correct
    margins = [figures[name] for name in WORD_NEEDS if name.startswith("margin")]
    delays = [figures[name] for name in WORD_NEEDS if name.startswith("delay")]
    return {"wrong_flags": wrong, "window_margin": min(margins), "match_delay": max(delays)}


def bias_derive(figures, vdd):
    derived = {}
    for node in ("vbp", "vbpc"):
        for after in ("10ns", "90ns"):
            derived[f"{node}_error_{after}"] = figures[f"{node}_at_{after}"] - figures[f"{node}_awake"]
    return derived


BIAS_NEEDS = tuple(f"{node}_{when}" for node in ("vbp", "vbpc") for when in ("awake", "at_10ns", "at_90ns"))


# ------------------------------------------------------------------------------
# benches and their criteria
# ------------------------------------------------------------------------------
WRITE_CYCLE  = "write cycle, 150 ps at each end of the word-line window"
DISTURB      = "row word_line_disturb"
LOW_LEVEL    = "line within a tenth of the supply of vss"
CLAMP_GROUP  = "sleep budget of the clamps, 0.2 uA"

# The sleep bench meets the wake and sleep_errors rows at every sign-off
# corner, so the bias errors 10 ns after wake are held to the largest that
# this bench gives at those corners.
BIAS_ENVELOPE = "largest at the sign-off corners"

BENCHES = [
    Bench("bl_driver", "benches/unit/bl_driver.sp", "bl_driver, with wl_decoder and tcam_cell", [
        Criterion("data_margin", "ps", low=150, basis=WRITE_CYCLE),
        Criterion("write_margin", "V", low=0.9, of_supply=True, basis="written bits within a tenth of their rails"),
        Criterion("keep_margin", "V", low=0.9, of_supply=True, basis="other words keep their data, as above"),
        Criterion("write_time", "ps"),
    ]),
    Bench("ml_bias", "benches/unit/ml_bias.sp", "ml_bias, loaded by every source gate", [
        Criterion("vbp_error_10ns", "mV", high=17.4, magnitude=True, basis=BIAS_ENVELOPE + " (sf_cold)"),
        Criterion("vbpc_error_10ns", "mV", high=85.2, magnitude=True, basis=BIAS_ENVELOPE + " (ff_hot)"),
        Criterion("vbp_error_90ns", "mV"),
        Criterion("vbpc_error_90ns", "mV"),
    ], derive=bias_derive, needs=BIAS_NEEDS),
    Bench("sl_driver", "benches/unit/sl_driver.sp", "sl_driver, 17 cells on its line", [
        Criterion("worst_delay", "ns", high=0.35, basis="search cycle step 1, 0.35 ns to the far end"),
        Criterion("sl_slb_skew", "ps"),
        Criterion("sleep_leakage", "nA", high=200 / 17, basis=f"{CLAMP_GROUP} for 17 drivers"),
        Criterion("wake_peak", "mV", high=0.1, of_supply=True, basis=LOW_LEVEL),
        Criterion("sl_parked", "mV", high=0.1, of_supply=True, basis=LOW_LEVEL),
        Criterion("slb_parked", "mV", high=0.1, of_supply=True, basis=LOW_LEVEL),
    ]),
    Bench("sleep_switch", "benches/unit/sleep_switch.sp", "sleep_switch, with 17 search-line drivers", [
        Criterion("wake_time", "ns", high=2.0, basis="wake budget, 2 ns for vddp"),
        Criterion("sleep_leakage", "nA", high=300, basis="sleep budget of the header and pull-down, 0.3 uA"),
        Criterion("vddp_asleep", "mV", high=50, basis="vddp at vss in sleep, the pull-down's 50 mV"),
        Criterion("pulldown_time", "ns", high=10, basis="pull-down sizing, 50 mV in 10 ns"),
        Criterion("droop_pct", "%"),
        Criterion("ir_drop_pct", "%"),
        Criterion("sl_rise_check", "ns"),
    ]),
    Bench("wl_decoder", "benches/unit/wl_decoder.sp", "wl_decoder, four words of 16 cells", [
        Criterion("hold_margin", "ps", low=150, basis=WRITE_CYCLE),
        Criterion("idle_wl_peak", "mV", high=100, basis=DISTURB),
        Criterion("wake_wl_peak", "mV", high=100, basis=DISTURB),
        Criterion("sleep_leakage", "nA", high=200, basis=CLAMP_GROUP),
        Criterion("wl_rise_delay", "ps"),
        Criterion("wl_fall_delay", "ps"),
    ]),
    Bench("word", "benches/unit/word.sp",
          "tcam_cell, ml_sense, ml_sense2, cs_pair against the replica and sense_timing", [
        Criterion("wrong_flags", "flags", high=0, basis="row match_vector"),
        Criterion("window_margin", "ps", low=MARGIN_MIN_PS,
                  basis=f"3.5 sigma of the worst 40-sample spread, {MARGIN_SIGMA_PS} ps"),
        Criterion("match_delay", "ns", high=3.0, basis="row search_delay"),
    ], commands=word_commands, derive=word_derive, needs=WORD_NEEDS),
]

SLICE = Bench("slice", "benches/slice.sp", "sense_core (word 15), replica, sense_timing, ml_bias, sl_driver", [
    Criterion("errors", "flags", high=0, basis="row slice_errors"),
])

# The mismatch deck holds the slice's circuit, run here at nominal devices.
MISMATCH = Bench("slice", "benches/mismatch.sp", SLICE.blocks, [
    Criterion("false_match", "flags", high=0, basis="row mismatch_false_match"),
    Criterion("false_miss", "flags", high=0, basis="row mismatch_false_miss"),
    Criterion("window_margin_ps", "ps", low=MARGIN_MIN_PS,
              basis=f"3.5 sigma of the worst 40-sample spread, {MARGIN_SIGMA_PS} ps"),
])


def benches():
    return BENCHES + [SLICE if (ROOT / SLICE.deck).exists() else MISMATCH]


# ------------------------------------------------------------------------------
# reading a log
# ------------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FATAL   = re.compile(r"\berror\b|failed!|too small|abort|source stepping failed|op failed|iteration limit",
                     re.IGNORECASE)
WARNING = re.compile(r"^\s*warning\b", re.IGNORECASE)


def figures_of(log):
    """Every 'name = value' line of an ngspice log, each value as printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def number(text):
    """A printed value as a finite float, or None when it is not one."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def judge(bench, log, code, vdd):
    """Verdict of one run: 'met', 'missed' or 'failed', with its figures (SI units) and notes."""
    notes = []
    if code != 0:
        notes.append(f"ngspice exit code {code}")
    notes += [f"log: {line.strip()}" for line in log.splitlines() if FATAL.search(line)]
    warnings = [line.strip() for line in log.splitlines() if WARNING.match(line) and not FATAL.search(line)]

    printed = figures_of(log)
    wanted = set(bench.needs) | {criterion.figure for criterion in bench.criteria}
    figures = {}
    for name in sorted(wanted):
        values = printed.get(name)
        if not values:
            if name in bench.needs or bench.derive is None:
                notes.append(f"{name} not printed")
            continue
        if len(set(values)) > 1:
            notes.append(f"{name} printed {len(values)} times with different values")
            continue
        value = number(values[0])
        if value is None:
            notes.append(f"{name} unreadable: {values[0]}")
            continue
        figures[name] = value
    if bench.derive and all(name in figures for name in bench.needs):
        figures.update(bench.derive(figures, vdd))

    missed = []
    for criterion in bench.criteria:
        if criterion.figure not in figures:
            if not any(criterion.figure in note for note in notes):
                notes.append(f"{criterion.figure} not formed")
            continue
        value = figures[criterion.figure] * SCALE[criterion.unit]
        if not criterion.met(value, vdd):
            missed.append(criterion.figure)

    if notes:
        verdict = "failed"
    elif missed:
        verdict = "missed"
    else:
        verdict = "met"
    return {"verdict": verdict, "figures": figures, "missed": missed, "notes": notes, "warnings": warnings}


def worst(results, criterion):
    """The run that comes closest to, or furthest past, the criterion's bound, among runs with the figure."""
    candidates = [result for result in results if criterion.figure in result["figures"]]
    if not candidates or criterion.reported():
        return None

    def distance(result):
        value = result["figures"][criterion.figure] * SCALE[criterion.unit]
        value = abs(value) if criterion.magnitude else value
        low, high = criterion.limits(result["vdd"])
        return high - value if high is not None else value - low
    return min(candidates, key=distance)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def one_run(bench, condition, folder):
    vdd = handrun.CONDITIONS[condition][1]
    place = folder / condition / bench.name
    if place.exists():
        shutil.rmtree(place)
    commands = bench.commands(vdd) if bench.commands else ""
    start = time.monotonic()
    try:
        code, log, cpu = handrun.run(ROOT / bench.deck, condition, place, commands=commands)
    except (OSError, ValueError) as trouble:
        code, log, cpu = -1, f"run could not start: {trouble}\n", 0.0
    wall = time.monotonic() - start
    result = judge(bench, log, code, vdd)
    result.update(bench=bench.name, deck=bench.deck, condition=condition, vdd=vdd, exit_code=code,
                  cpu_s=round(cpu, 1), wall_s=round(wall, 1), folder=os.path.relpath(place, ROOT))
    return result


def rejudged(record, table):
    """The record of an earlier run with every log judged again by the present criteria."""
    known = {bench.name: bench for bench in table}
    for result in record["runs"]:
        log_file = ROOT / result["folder"] / "run.log"
        log = log_file.read_text() if log_file.exists() else ""
        code = result.get("exit_code", -1) if log else -1
        result.update(judge(known[result["bench"]], log, code, result["vdd"]))
    return record


def shown(result, criterion):
    if criterion.figure not in result["figures"]:
        return "-"
    value = result["figures"][criterion.figure] * SCALE[criterion.unit]
    return f"{value:.4g}" if value == 0 or abs(value) >= 0.01 else f"{value:.1e}"


def summary(results, table):
    lines = []
    for bench in table:
        lines.append(f"{bench.name} ({bench.deck})")
        for result in (r for r in results if r["bench"] == bench.name):
            figures = ", ".join(f"{c.figure} {shown(result, c)} {c.unit}" for c in bench.criteria)
            lines.append(f"  {result['condition']:13s} {result['verdict']:7s} {figures}")
            for note in result["notes"] + [f"warning: {line}" for line in result["warnings"]]:
                lines.append(f"  {'':13s} {note}")
        runs = [r for r in results if r["bench"] == bench.name]
        closest = [(c, worst(runs, c)) for c in bench.criteria]
        closest = [f"{c.figure} {shown(result, c)} {c.unit} at {result['condition']}" for c, result in closest if result]
        if closest:
            lines.append(f"  {'closest':13s} {', '.join(closest)}")
    return "\n".join(lines) + "\n"


def rst_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "   " + "  ".join("=" * width for width in widths)
    line = lambda cells: ("   " + "  ".join(f"{str(cell):{width}s}" for cell, width in zip(cells, widths))).rstrip()
    return "\n".join([f".. table:: {title}", "", rule, line(header), rule, *map(line, rows), rule, ""])


def rst_criteria(table):
    rows = [[bench.name, f"{c.figure} ({c.unit})", c.limit_text(), c.basis or "-"]
            for bench in table for c in bench.criteria]
    return rst_table("Criteria", ["Bench", "Figure", "Limit", "Basis"], rows)


def rst(results, table, conditions):
    """Result tables in reStructuredText: verdicts, then each bench's figures with missed ones in bold."""
    found = {(result["bench"], result["condition"]): result for result in results}
    label = "Crossing" if all(name in handrun.CROSSINGS for name in conditions) else "Corner"
    parts = [rst_table(f"Verdicts by {label.lower()}", ["Bench", *conditions],
                       [[bench.name, *(found[bench.name, name]["verdict"] if (bench.name, name) in found else "-"
                                       for name in conditions)] for bench in table])]
    for bench in table:
        header = [label, *(f"{c.figure} ({c.unit})" for c in bench.criteria), "Verdict"]
        rows = []
        for name in conditions:
            result = found.get((bench.name, name))
            if result is None:
                continue
            cells = [f"**{shown(result, c)}**" if c.figure in result["missed"] else shown(result, c)
                     for c in bench.criteria]
            rows.append([name, *cells, result["verdict"]])
        parts.append(rst_table(f"{bench.name} ({bench.deck})", header, rows))
    return "\n".join(parts)


def main(argv):
    parser = argparse.ArgumentParser(description="Runs every block's shortest bench at the corner crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    parser.add_argument("--at", default=",".join(handrun.CROSSINGS), help="conditions, comma separated")
    parser.add_argument("--bench", default="", help="benches, comma separated (default every bench)")
    parser.add_argument("--out", default="build/runs/crossings", help="run folder")
    parser.add_argument("--rejudge", action="store_true",
                        help="judge the logs of the last run in the run folder again, running nothing")
    options = parser.parse_args(argv)

    conditions = options.at.split(",")
    unknown = [name for name in conditions if name not in handrun.CONDITIONS]
    table = benches()
    if options.bench:
        chosen = options.bench.split(",")
        unknown += [name for name in chosen if name not in {bench.name for bench in table}]
        table = [bench for bench in table if bench.name in chosen]
    if unknown or options.jobs < 1:
        parser.error(f"unknown condition or bench: {', '.join(unknown)}" if unknown else "jobs must be at least 1")

    folder = (ROOT / options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if options.rejudge:
        record = rejudged(json.loads((folder / "results.json").read_text()), table)
        results = record["runs"]
    else:
        start = time.monotonic()
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            runs = [pool.submit(one_run, bench, condition, folder) for condition in conditions for bench in table]
            results = [run.result() for run in runs]
        wall = time.monotonic() - start
        record = {"conditions": {name: handrun.CONDITIONS[name] for name in conditions}, "jobs": options.jobs,
                  "wall_s": round(wall, 1), "cpu_s": round(sum(result["cpu_s"] for result in results), 1),
                  "runs": results}
    (folder / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    text = summary(results, table) + f"{len(results)} runs, CPU {record['cpu_s']} s, wall {record['wall_s']} s\n"
    (folder / "results.txt").write_text(text)
    (folder / "results.rst").write_text(rst_criteria(table) + "\n" + rst(results, table, list(record["conditions"])))
    print(text, end="")
    return 0 if all(result["verdict"] == "met" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
