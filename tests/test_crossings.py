# ------------------------------------------------------------------------------
# test_crossings.py  known answers for the crossings' judging
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings   # noqa: E402
import handrun     # noqa: E402

BENCH = {bench.name: bench for bench in crossings.BENCHES}
SWITCH_LOG = """Circuit: sleep_switch unit bench, wake, search burst and sleep entry
  Measurements for Transient Analysis
header_leakage      =  -3.916721e-09 from=  1.000000e-09 to=  2.001000e-09
sleep_leakage       =  3.92246e-09
vddp_asleep         =  1.335392e-07 at=  1.790240e-09
wake_time           =  1.253031e-09 targ=  3.336785e-09 trig=  2.083754e-09
ir_drop_pct         =  3.33585e-01
droop_pct           =  4.26182e+00
sl_rise_check       =   1.01392e-08
pulldown_time       =  5.894329e-09 targ=  2.797322e-08 trig=  2.207889e-08
Total analysis time (seconds) = 10.8592
"""


def switch(**changes):
    log = SWITCH_LOG
    for name, value in changes.items():
        line = next(line for line in log.splitlines() if line.startswith(name + " "))
        log = log.replace(line, f"{name:20s}=  {value}")
    return log


def word_log(flags, margins, delays):
    lines = [f"flag{index} = {level:e}" for index, level in enumerate(flags, 1)]
    names = [f"margin{segment}_s{index}" for index in (1, 3, 5) for segment in "12"]
    lines += [f"{name} = {value:e} targ= 1e-9 trig= 0" for name, value in zip(names, margins)]
    lines += [f"delay_s{index} = {value:e}" for index, value in zip((1, 3, 5), delays)]
    return "\n".join(lines) + "\n"


MARGINS = [247e-12, 314e-12, 250e-12, 321e-12, 252e-12, 322e-12]
DELAYS  = [1.82e-9, 1.83e-9, 1.84e-9]


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
def test_switch_met_with_figures_in_display_units():
    result = crossings.judge(BENCH["sleep_switch"], SWITCH_LOG, 0, 1.2)
    assert result["verdict"] == "met"
    assert result["figures"]["wake_time"] * crossings.SCALE["ns"] == pytest.approx(1.253031)
    assert result["figures"]["sleep_leakage"] * crossings.SCALE["nA"] == pytest.approx(3.92246)


def test_wake_twice_as_slow_is_missed():
    result = crossings.judge(BENCH["sleep_switch"], switch(wake_time="2.506062e-09"), 0, 1.2)
    assert result["verdict"] == "missed"
    assert result["missed"] == ["wake_time"]


def test_leakage_over_budget_is_missed():
    result = crossings.judge(BENCH["sleep_switch"], switch(sleep_leakage="3.2e-07"), 0, 1.2)
    assert result["missed"] == ["sleep_leakage"]


def test_word_flags_counted_against_the_supply():
    log = word_log([1.07, 0.0, 1.07, 0.0, 1.07], MARGINS, DELAYS)
    assert crossings.judge(BENCH["word"], log, 0, 1.08)["figures"]["wrong_flags"] == 0
    high_supply = crossings.judge(BENCH["word"], log, 0, 1.32)
    assert high_supply["figures"]["wrong_flags"] == 3
    assert high_supply["verdict"] == "missed"


def test_line_levels_judged_against_the_supply():
    log = ("worst_delay = 1.9e-10\nsl_slb_skew = 2e-12\nsleep_leakage = 1.1e-11\nwake_peak = 0.12\n"
           "sl_parked = 2e-4\nslb_parked = 1e-7\n")
    assert crossings.judge(BENCH["sl_driver"], log, 0, 1.08)["missed"] == ["wake_peak"]
    assert crossings.judge(BENCH["sl_driver"], log, 0, 1.32)["verdict"] == "met"


def test_word_flags_inverted_are_all_wrong():
    log = word_log([0.0, 1.2, 0.0, 1.2, 0.0], MARGINS, DELAYS)
    assert crossings.judge(BENCH["word"], log, 0, 1.2)["figures"]["wrong_flags"] == 5


@pytest.mark.parametrize("order", [1, -1])
def test_word_worst_margin_and_delay_in_both_orders(order):
    margins = [300e-12, 70e-12, 300e-12, 300e-12, 300e-12, 290e-12][::order]
    delays = [1.8e-9, 3.1e-9, 1.9e-9][::order]
    result = crossings.judge(BENCH["word"], word_log([1.2, 0, 1.2, 0, 1.2], margins, delays), 0, 1.2)
    assert result["figures"]["window_margin"] == pytest.approx(70e-12)
    assert result["figures"]["match_delay"] == pytest.approx(3.1e-9)
    assert result["missed"] == ["window_margin", "match_delay"]


def test_bias_error_judged_by_its_size():
    bench = BENCH["ml_bias"]
    base = {"vbp_awake": 0.52, "vbpc_awake": 0.25, "vbp_at_90ns": 0.52, "vbpc_at_90ns": 0.25, "vbpc_at_10ns": 0.24}
    for vbp_10ns, verdict in ((0.500, "missed"), (0.540, "missed"), (0.510, "met"), (0.530, "met")):
        figures = dict(base, vbp_at_10ns=vbp_10ns)
        log = "".join(f"{name} = {value:e}\n" for name, value in figures.items())
        assert crossings.judge(bench, log, 0, 1.2)["verdict"] == verdict


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(order):
    criterion = BENCH["sleep_switch"].criteria[0]
    runs = [{"condition": "fast", "vdd": 1.32, "figures": {"wake_time": 1.1e-9}},
            {"condition": "slow", "vdd": 1.08, "figures": {"wake_time": 1.9e-9}},
            {"condition": "broken", "vdd": 1.08, "figures": {}}][::order]
    assert crossings.worst(runs, criterion)["condition"] == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_both_orders(order):
    criterion = BENCH["word"].criteria[1]
    runs = [{"condition": "wide", "vdd": 1.2, "figures": {"window_margin": 250e-12}},
            {"condition": "narrow", "vdd": 1.2, "figures": {"window_margin": 90e-12}}][::order]
    assert crossings.worst(runs, criterion)["condition"] == "narrow"


# ------------------------------------------------------------------------------
# runs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log", [
    "",
    SWITCH_LOG.replace("wake_time", "wake_tme"),
    switch(wake_time="1.2e-0x"),
    switch(wake_time="nan"),
    SWITCH_LOG + "wake_time = 1.5e-09\n",
    SWITCH_LOG + " meas tran wake_time trig v(sleep) val=0.6 fall=1 targ v(vddp) val=1.176 rise=1 failed!\n",
    SWITCH_LOG + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-20: trouble with node\n",
    SWITCH_LOG + "Error: measure  pulldown_time  trig(TRIG) : bad syntax\n",
])
def test_missing_or_garbled_log_fails(log):
    assert crossings.judge(BENCH["sleep_switch"], log, 0, 1.2)["verdict"] == "failed"


def test_exit_code_fails_a_complete_log():
    assert crossings.judge(BENCH["sleep_switch"], SWITCH_LOG, 1, 1.2)["verdict"] == "failed"


def test_warnings_and_error_counts_are_no_failure():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n" + SWITCH_LOG
           + "errors = 0.000000e+00\n")
    result = crossings.judge(BENCH["sleep_switch"], log, 0, 1.2)
    assert result["verdict"] == "met"
    assert result["warnings"] == ["Warning: Dynamic gmin stepping failed"]


def test_rejudged_run_without_its_log_fails(tmp_path):
    record = {"runs": [{"bench": "sleep_switch", "vdd": 1.2, "exit_code": 0,
                        "folder": str(tmp_path / "gone"), "verdict": "met"}]}
    assert crossings.rejudged(record, crossings.BENCHES)["runs"][0]["verdict"] == "failed"


def test_word_without_its_measures_fails():
    result = crossings.judge(BENCH["word"], "Total analysis time (seconds) = 34.4\n", 0, 1.2)
    assert result["verdict"] == "failed"
    assert "wrong_flags" not in result["figures"]


def test_missing_deck_fails(tmp_path):
    bench = crossings.Bench("none", "benches/unit/none.sp", "", BENCH["sleep_switch"].criteria)
    assert crossings.one_run(bench, "tt", tmp_path)["verdict"] == "failed"


# ------------------------------------------------------------------------------
# conditions and deck
# ------------------------------------------------------------------------------
def test_crossings_table():
    assert handrun.CROSSINGS == {
        "ss_cold_bcs":  ("ss", 1.08, 0,  "bcs"),
        "ff_hot_1v08":  ("ff", 1.08, 85, "bcs"),
        "ff_cold":      ("ff", 1.32, 0,  "bcs"),
        "sf_hot":       ("sf", 1.08, 85, "wcs"),
        "fs_hot":       ("fs", 1.08, 85, "bcs"),
        "ss_cold_1v32": ("ss", 1.32, 0,  "wcs"),
    }


def test_header_of_a_crossing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    lines = handrun.header("fs_hot", 0).splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_fs")
    assert lines[1].endswith("cornerRES.lib res_bcs")
    assert lines[2].endswith("cornerCAP.lib cap_bcs")
    assert ".temp 85" in lines
    assert ".param vdd=1.08 vddml=1.08" in lines


def test_commands_go_into_the_last_control_block():
    body = ".control\ntran 1n 2n\n.endc\n.control\nrusage time\n.ENDC\n.end\n"
    assert handrun.with_commands(body, "meas tran x find v(a) at=1n") == \
        ".control\ntran 1n 2n\n.endc\n.control\nrusage time\nmeas tran x find v(a) at=1n\n.ENDC\n.end\n"
    with pytest.raises(ValueError):
        handrun.with_commands(".tran 1n 2n\n.end\n", "meas tran x find v(a) at=1n")


def test_extracted_netlist_takes_the_place_of_the_schematic(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/core.sp").write_text(".subckt core a\nr1 a 0 1k\n.ends core\n")
    (tmp_path / "core.spice").write_text(".subckt core a\nc1 a 0 1f\n.ends core\n")
    deck = ".include cells/core.sp\nx1 n core\n"
    assert "r1 a 0 1k" in handrun.inlined(deck, tmp_path, tmp_path)
    swapped = handrun.inlined(deck, tmp_path, tmp_path, {tmp_path / "cells/core.sp": tmp_path / "core.spice"})
    assert "c1 a 0 1f" in swapped and "r1" not in swapped


def test_extracted_netlist_with_no_place_fails(tmp_path, monkeypatch):
    kit = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    (tmp_path / "core.spice").write_text(".subckt sense_core a\n.ends sense_core\n")
    with pytest.raises(ValueError):
        handrun.run(deck, "tt", tmp_path / "run", extracted=tmp_path / "core.spice")


def test_word_measures_read_at_the_supply():
    commands = crossings.word_commands(1.32)
    assert "val=0.66 " in commands
    assert commands.count("meas tran") == len(crossings.WORD_NEEDS)
