# ------------------------------------------------------------------------------
# test_sleep_post.py  known answers for the sleep bench's measures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bench_modules import NS, VDD, load

post = load("sleep_post")
LOG = "kernel_cpu_s = 42.00\n"


def ramp(time, start, width=0.1 * NS):
    return np.clip((time - start) / width, 0, 1) * VDD


def synthetic(currents=(2e-6, 2e-6), wrong_after_wake=0, ready_ns=20.0):
    """One search before sleep at 2.5 ns, sleep windows 10-13 and 13-16 ns, wake at 17.5 ns, searches at 22.5 and 27.5 ns."""
    time = np.arange(0, 35 * NS, 0.005 * NS)
    words = 2
    waves = {"v(vdd)": np.full_like(time, VDD), "v(xmacro.vddp)": np.where((time > 9 * NS) & (time < 18 * NS), 0.0, VDD),
             "v(ready)": np.where((time > 7 * NS) & (time < ready_ns * NS), 0.0, VDD),
             "i(vvdd)": np.full_like(time, -50e-6), "i(vvddml)": np.zeros_like(time),
             "v(xmacro.lat2)": np.full_like(time, VDD),
             "v(xmacro.vbp)": np.where((time > 9 * NS) & (time < 19 * NS), VDD, 0.7),
             "v(xmacro.vbpc)": np.where((time > 9 * NS) & (time < 23 * NS), VDD, 0.4),
             "v(xmacro.bl1_0)": np.where((time > 9 * NS) & (time < 13 * NS), 0.05, 0.03)}
    waves["i(vvdd)"][(time >= 9.9 * NS) & (time < 13 * NS)] = -currents[0]
    waves["i(vvdd)"][(time >= 13 * NS) & (time < 16.1 * NS)] = -currents[1]
    for word in range(words):
        waves[f"v(match{word})"] = np.zeros_like(time)
    searches = []
    for index, edge in enumerate((2.5, 22.5, 27.5)):
        waves["v(xmacro.lat2)"][(time > (edge + 0.5) * NS) & (time < (edge + 2.0) * NS)] = 0.0
        flags = [1, 0]
        if index == 1 and wrong_after_wake:
            flags = [0, 0]
        if flags[0]:
            waves["v(match0)"] = np.where((time > (edge + 0.5) * NS) & (time < (edge + 5.4) * NS),
                                          ramp(time, (edge + 1.45) * NS), waves["v(match0)"])
        searches.append({"edge_ns": edge, "key": "1", "expected": [1, 0], "after_wake": index > 0})
    plan = {"period_ns": 5.0, "words": ["1", "0"], "sleep_edge_ns": 7.5, "wake_edge_ns": 17.5, "windows_ns": [[10.0, 13.0], [13.0, 16.0]],
            "searches": searches}
    return plan, time, waves


def test_sleep_current_and_window_change():
    plan, time, waves = synthetic(currents=(2.2e-6, 2.0e-6))
    found = post.figures(plan, time, waves, LOG)
    assert found["sleep_current_ua"] == pytest.approx(2.0, rel=1e-3)
    assert found["window0_current_ua"] == pytest.approx(2.2, rel=1e-3)
    assert found["window_change_pct"] == pytest.approx(10.0, rel=1e-2)


def test_bit_line_change_between_the_windows():
    plan, time, waves = synthetic()
    found = post.figures(plan, time, waves, LOG)
    assert found["bl_window_change_mv"] == pytest.approx(-20.0, rel=1e-2)


def test_bias_levels_before_sleep_and_at_the_first_search_after_wake():
    plan, time, waves = synthetic()
    found = post.figures(plan, time, waves, LOG)
    assert found["vbp_before_sleep_v"] == pytest.approx(0.7)
    assert found["vbp_after_wake_v"] == pytest.approx(0.7)
    assert found["vbpc_before_sleep_v"] == pytest.approx(0.4)
    assert found["vbpc_after_wake_v"] == pytest.approx(VDD)
    assert found["vddp_after_wake_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("currents", [(2.0e-6, 2.5e-6), (2.5e-6, 2.0e-6)])
def test_the_later_window_is_the_figure_in_either_order(currents):
    plan, time, waves = synthetic(currents=currents)
    found = post.figures(plan, time, waves, LOG)
    assert found["sleep_current_ua"] == pytest.approx(currents[1] * 1e6, rel=1e-3)
    assert found["window_change_pct"] == pytest.approx(100 * 0.5 / (currents[1] * 1e6), rel=1e-2)


def test_wake_is_timed_to_the_first_correct_vector():
    plan, time, waves = synthetic()
    found = post.figures(plan, time, waves, LOG)
    assert found["wake_ns"] == pytest.approx(22.5 + 2.0 - 17.5, abs=0.01)
    assert found["errors"] == 0


def test_a_wrong_vector_after_wake_counts_and_moves_wake_on():
    plan, time, waves = synthetic(wrong_after_wake=1)
    found = post.figures(plan, time, waves, LOG)
    assert found["errors"] == 1
    assert found["first_search_errors"] == 1
    assert found["wake_ns"] == pytest.approx(27.5 + 2.0 - 17.5, abs=0.01)


def test_a_search_refused_while_ready_is_low_is_not_judged():
    plan, time, waves = synthetic(wrong_after_wake=1, ready_ns=23.0)
    found = post.figures(plan, time, waves, LOG)
    assert found["searches_after_wake"] == 1
    assert found["errors"] == 0


def test_a_missing_vector_fails():
    plan, time, waves = synthetic()
    del waves["v(ready)"]
    with pytest.raises(post.Unreadable):
        post.figures(plan, time, waves, LOG)


def test_a_window_outside_the_run_fails():
    plan, time, waves = synthetic()
    plan["windows_ns"][1] = [30.0, 40.0]
    with pytest.raises(post.Unreadable):
        post.figures(plan, time, waves, LOG)
