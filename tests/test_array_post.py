# ------------------------------------------------------------------------------
# test_array_post.py  known answers for the array bench's measures
# ------------------------------------------------------------------------------
import json
import re

import numpy as np
import pytest

from bench_modules import NS, ROOT, VDD, load

post = load("array_post")
measure = load("measure")


def ramp(time, start, level_from, level_to, width=0.1 * NS):
    return np.clip((time - start) / width, 0, 1) * (level_to - level_from) + level_from


def synthetic(searches, words=16, current=(10e-6, 20e-6)):
    """Two searches on a 0.001 ns grid: search lines move at 0.2 ns, lat2 closes at the given times."""
    time = np.arange(0, 12.5 * NS, 0.001 * NS)
    waves = {"v(vdd)": np.full_like(time, VDD), "v(vddml)": np.full_like(time, VDD), "v(ibsup)": np.full_like(time, VDD),
             "v(vdrv)": np.full_like(time, VDD), "i(vvdrv)": np.full_like(time, -current[0] / 2),
             "i(vvdd)": np.full_like(time, -current[0]), "i(vvddml)": np.full_like(time, -current[1]),
             "i(vibias)": np.full_like(time, -10e-6), "v(xmacro.lat2)": np.zeros_like(time)}
    for digit in range(16):
        waves[f"v(xmacro.sl{digit})"] = np.zeros_like(time)
        waves[f"v(xmacro.slb{digit})"] = np.zeros_like(time)
    for word in range(words):
        waves[f"v(match{word})"] = np.zeros_like(time)
        waves[f"v(xmacro.wl{word})"] = np.zeros_like(time)
    plan = {"period_ns": 5.0, "words": ["X" * 16] * words, "writes": [], "searches": []}
    for index, (edge, lat2, match_rise, flags) in enumerate(searches):
        line = f"v(xmacro.sl{index})"
        waves[line] = ramp(time, (edge + 0.15) * NS, 0, VDD)
        waves["v(xmacro.lat2)"] = np.maximum(waves["v(xmacro.lat2)"] * (time < edge * NS),
                                             ramp(time, (lat2 - 0.05) * NS, 0, VDD)) if index else ramp(time, (lat2 - 0.05) * NS, 0, VDD)
        for word, flag in enumerate(flags):
            if flag:
                waves[f"v(match{word})"] = np.where(time >= edge * NS, ramp(time, (match_rise - 0.05) * NS, 0, VDD), 0)
        plan["searches"].append({"edge_ns": edge, "expected": list(flags), "counted": True, "about": f"search {index}"})
    return plan, time, waves


def test_delay_ends_at_latch_when_it_closes_after_the_last_flag():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [1] + [0] * 15)])
    result = post.search_figures(time, waves, plan["searches"][0], 16, 5 * NS, VDD)
    assert result["delay_ns"] == pytest.approx(3.0 - 1.2, abs=0.002)
    assert result["errors"] == 0


def test_delay_ends_at_the_flag_when_it_rises_after_the_latch():
    plan, time, waves = synthetic([(1.0, 2.5, 3.1, [0, 1] + [0] * 14)])
    result = post.search_figures(time, waves, plan["searches"][0], 16, 5 * NS, VDD)
    assert result["delay_ns"] == pytest.approx(3.1 - 1.2, abs=0.002)


def test_a_wrong_flag_is_counted():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [1] + [0] * 15)])
    plan["searches"][0]["expected"] = [0, 1] + [0] * 14
    result = post.search_figures(time, waves, plan["searches"][0], 16, 5 * NS, VDD)
    assert result["errors"] == 2


def test_energy_of_a_known_current():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16)], current=(10e-6, 20e-6))
    result = post.search_figures(time, waves, plan["searches"][0], 16, 5 * NS, VDD)
    expected = (VDD * 10e-6 + VDD * 20e-6 + VDD * 10e-6) * 5 * NS * 1e12
    assert result["energy_pj"] == pytest.approx(expected, rel=1e-3)
    assert result["vddml_pj"] == pytest.approx(VDD * 20e-6 * 5 * NS * 1e12, rel=1e-3)
    assert result["driver_pj"] == pytest.approx(VDD * 5e-6 * 5 * NS * 1e12, rel=1e-3)


@pytest.mark.parametrize("order", [(2.0, 3.5), (3.5, 2.0)])
def test_the_worst_delay_is_picked_in_either_order(order):
    plan, time, waves = synthetic([(1.0, 1.0 + order[0], 0, [0] * 16), (6.0, 6.0 + order[1], 0, [0] * 16)])
    delays = [post.search_figures(time, waves, search, 16, 5 * NS, VDD)["delay_ns"] for search in plan["searches"]]
    assert max(delays) == pytest.approx(3.5 - 0.2, abs=0.002)
    assert delays[0] == pytest.approx(order[0] - 0.2, abs=0.002)


def test_a_latch_that_never_closes_fails():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16)])
    waves["v(xmacro.lat2)"][:] = 0
    with pytest.raises(post.Unreadable):
        post.search_figures(time, waves, plan["searches"][0], 16, 5 * NS, VDD)


def test_a_missing_vector_fails():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16)])
    del waves["v(match3)"]
    with pytest.raises(post.Unreadable):
        post.search_figures(time, waves, plan["searches"][0], 16, 5 * NS, VDD)


def test_word_line_peak_outside_its_own_write():
    time = np.arange(0, 20 * NS, 0.01 * NS)
    waves = {f"v(xmacro.wl{word})": np.zeros_like(time) for word in range(2)}
    waves["v(xmacro.wl0)"] = np.where((time > 3 * NS) & (time < 6.5 * NS), VDD, 0.0)
    waves["v(xmacro.wl0)"] += np.where((time > 12 * NS) & (time < 12.2 * NS), 0.3, 0.0)
    writes = [{"address": 0, "edge_ns": 1.0}, {"address": 1, "edge_ns": 6.0}]
    assert post.word_line_peaks(time, waves, writes, 5 * NS, VDD) == pytest.approx({0: 0.3, 1: 0.0})


def test_a_word_line_that_never_opens_is_measured_whole():
    time = np.arange(0, 20 * NS, 0.01 * NS)
    waves = {"v(xmacro.wl0)": np.where((time > 12 * NS) & (time < 12.2 * NS), 0.2, 0.0)}
    writes = [{"address": 0, "edge_ns": 1.0}]
    assert post.word_line_peaks(time, waves, writes, 5 * NS, VDD) == pytest.approx({0: 0.2})


def test_a_pulse_in_the_next_write_is_not_the_own_pulse():
    time = np.arange(0, 20 * NS, 0.01 * NS)
    line = np.where((time > 3 * NS) & (time < 5.5 * NS), VDD, 0.0)
    line += np.where((time > 8.5 * NS) & (time < 9 * NS), 0.5, 0.0)
    waves = {"v(xmacro.wl0)": line}
    writes = [{"address": 0, "edge_ns": 0.5}]
    assert post.word_line_peaks(time, waves, writes, 5 * NS, VDD)[0] == pytest.approx(0.5)


def test_every_write_of_an_address_is_its_own_pulse():
    time = np.arange(0, 30 * NS, 0.01 * NS)
    line = np.where((time > 3 * NS) & (time < 5.5 * NS), VDD, 0.0)
    line += np.where((time > 18 * NS) & (time < 20.5 * NS), VDD, 0.0)
    line += np.where((time > 24 * NS) & (time < 24.3 * NS), 0.25, 0.0)
    waves = {"v(xmacro.wl0)": line}
    writes = [{"address": 0, "edge_ns": 0.5}, {"address": 0, "edge_ns": 15.5}]
    assert post.word_line_peaks(time, waves, writes, 5 * NS, VDD) == pytest.approx({0: 0.25})
    assert post.word_line_peaks(time, waves, writes[:1], 5 * NS, VDD)[0] == pytest.approx(VDD)


@pytest.mark.parametrize("step", [0.0071, 0.0123])
def test_the_edges_of_the_own_pulse_are_not_a_disturb(step):
    """A trapezoid write pulse with slow edges, sampled on two grids, and a 10 mV disturb later on."""
    time = np.arange(0, 20 * NS, step * NS)
    line = np.interp(time, np.array([0, 3, 3.5, 5.5, 6.5, 20]) * NS, [0, 0, VDD, VDD, 0, 0])
    line += np.where((time > 12 * NS) & (time < 12.2 * NS), 0.01, 0.0)
    waves = {"v(xmacro.wl0)": line}
    writes = [{"address": 0, "edge_ns": 0.5}]
    assert post.word_line_peaks(time, waves, writes, 5 * NS, VDD)[0] == pytest.approx(0.01)


def test_a_disturb_right_after_the_own_pulse_still_counts():
    time = np.arange(0, 20 * NS, 0.01 * NS)
    line = np.interp(time, np.array([0, 3, 3.5, 5.5, 6.5, 20]) * NS, [0, 0, VDD, VDD, 0, 0])
    line += np.interp(time, np.array([0, 6.6, 6.8, 7.0, 20]) * NS, [0, 0, 0.02, 0, 0])
    waves = {"v(xmacro.wl0)": line}
    writes = [{"address": 0, "edge_ns": 0.5}]
    assert post.word_line_peaks(time, waves, writes, 5 * NS, VDD)[0] == pytest.approx(0.02, abs=1e-4)


@pytest.mark.parametrize("currents", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_write_energy_of_a_known_current(currents):
    time = np.arange(0, 20 * NS, 0.01 * NS)
    waves = {"v(vdd)": np.full_like(time, VDD), "v(vddml)": np.full_like(time, VDD), "v(ibsup)": np.full_like(time, VDD),
             "i(vvdd)": np.where(time < 6 * NS, -currents[0], -currents[1]),
             "i(vvddml)": np.zeros_like(time), "i(vibias)": np.zeros_like(time)}
    writes = [{"address": 0, "edge_ns": 0.5}, {"address": 1, "edge_ns": 6.5}]
    energies = post.write_energies(time, waves, writes, 5 * NS)
    assert energies == pytest.approx([VDD * current * 5 * NS * 1e12 for current in currents], rel=1e-3)


def test_the_deck_runs_to_the_end_of_the_case():
    plan = json.loads((ROOT / "tests/cases/array_plan.json").read_text())
    deck = (ROOT / "benches/array.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)n", deck, re.MULTILINE)
    assert stop, "the array deck has no transient line"
    assert float(stop[1]) == plan["stop_ns"]


def test_the_case_stops_after_the_last_moment_that_the_post_reads():
    plan = json.loads((ROOT / "tests/cases/array_plan.json").read_text())
    period = plan["period_ns"]
    last_close = max(search["edge_ns"] for search in plan["searches"]) + period
    assert last_close < plan["stop_ns"] <= last_close + period / 5
    assert all(write["edge_ns"] + period < plan["stop_ns"] for write in plan["writes"])
    rows = [line for line in (ROOT / "tests/cases/array.vec").read_text().splitlines() if not line.startswith("*")]
    # the command sampled on the last close edge is in the file
    assert float(rows[-1].split()[0]) * 1e9 >= last_close - period / 2


def test_the_case_searches_right_after_a_rewrite_and_toggles_every_line():
    plan = json.loads((ROOT / "tests/cases/array_plan.json").read_text())
    rewrite = plan["writes"][-1]
    assert rewrite["address"] == plan["rewritten"]["address"]
    assert [write["address"] for write in plan["writes"]].count(rewrite["address"]) == 2
    following = [search for search in plan["searches"] if search["edge_ns"] == rewrite["edge_ns"] + plan["period_ns"]]
    assert following and following[0]["expected"][rewrite["address"]] == 1
    keys = [search["key"] for search in plan["searches"]]
    toggled = [index for index in range(1, len(keys))
               if all(old != "X" and new != "X" and old != new for old, new in zip(keys[index - 1], keys[index]))]
    assert toggled
    assert [search["counted"] for search in plan["searches"]].count(True) == 8


def write_dat(folder, names, rows):
    (folder / "array.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")


def test_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "array.dat").write_text("time v(a)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.Unreadable):
        measure.read_waves(tmp_path / "array.dat")


def test_ragged_waveform_file_fails(tmp_path):
    write_dat(tmp_path, ["time", "v(a)"], [[0, 1], [1e-9, 1, 2]])
    with pytest.raises(measure.Unreadable):
        measure.read_waves(tmp_path / "array.dat")


def test_cpu_is_the_kernel_figure_and_never_the_analysis_clock():
    with pytest.raises(post.Unreadable):
        post.cpu_seconds("Total analysis time (seconds) = 12.5\n")
    assert post.cpu_seconds("Total analysis time (seconds) = 99\nkernel_cpu_s = 12.50\n") == 12.5


def test_main_exits_nonzero_without_a_waveform_file(tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps({"period_ns": 5.0, "words": [], "writes": [], "searches": []}))
    with pytest.raises(SystemExit) as stop:
        post.main([str(plan), str(tmp_path)])
    assert stop.value.code == 1


@pytest.mark.parametrize("late", [False, True])
def test_sense_steps_from_the_first_search_line_edge(late):
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16)])
    for name, at in zip(post.STEPS, (1.5, 1.9, 2.1, 2.3, 2.8)):
        waves[f"v(xmacro.{name})"] = ramp(time, (at - 0.05) * NS, 0, VDD)
    if late:
        waves["v(xmacro.slb7)"] = ramp(time, (1.0 + 0.05) * NS, 0, VDD)
    steps = post.sense_steps(time, waves, plan["searches"][0], 5 * NS, VDD)
    start = 1.1 if late else 1.2
    assert steps["sld"] == pytest.approx(1.5 - start, abs=0.002)
    assert steps["done2"] == pytest.approx(2.8 - start, abs=0.002)
    assert steps["lat1"] > steps["done1"]


def test_a_step_that_never_happens_fails():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16)])
    for name in post.STEPS:
        waves[f"v(xmacro.{name})"] = np.zeros_like(time)
    with pytest.raises(post.Unreadable):
        post.sense_steps(time, waves, plan["searches"][0], 5 * NS, VDD)


def test_a_fully_masked_search_has_flags_but_no_delay():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16), (6.0, 8.0, 0, [0] * 16)])
    waves["v(xmacro.sl1)"] = np.zeros_like(time)
    waves["v(xmacro.sl0)"] = np.where(time < 7.0 * NS, waves["v(xmacro.sl0)"], 0.0)
    masked = post.search_figures(time, waves, plan["searches"][1], 16, 5 * NS, VDD)
    assert masked["delay_ns"] is None
    assert masked["errors"] == 0
    with pytest.raises(post.Unreadable):
        post.sense_steps(time, waves, plan["searches"][1], 5 * NS, VDD)


def test_a_falling_line_of_the_search_before_does_not_start_the_delay():
    plan, time, waves = synthetic([(1.0, 3.0, 2.5, [0] * 16), (6.0, 8.5, 0, [0] * 16)])
    waves["v(xmacro.sl0)"] = np.where(time < 6.05 * NS, waves["v(xmacro.sl0)"], ramp(time, 6.05 * NS, VDD, 0))
    result = post.search_figures(time, waves, plan["searches"][1], 16, 5 * NS, VDD)
    assert result["delay_ns"] == pytest.approx(8.5 - 6.2, abs=0.002)
