# ------------------------------------------------------------------------------
# test_powerup_post.py  known answers for the power-up bench's measures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bench_modules import NS, VDD, load

post = load("powerup_post")
LOG = "kernel_cpu_s = 42.00\n"
EDGE = 17.5


def ramp(time, start, width=0.1 * NS):
    return np.clip((time - start) / width, 0, 1) * VDD


def synthetic(ready_ns=12.6, flags=(1, 0), latch=True, sl_ns=0.4, done_ns=2.0):
    """READY rises at ready_ns; the search taken at 17.5 ns raises sl0 sl_ns after its edge, lat2 closes
    done_ns after it, and match0 rises 0.1 ns before lat2 closes where flags[0] is set."""
    time = np.arange(0, 23 * NS, 0.005 * NS)
    waves = {"v(vdd)": np.full_like(time, VDD), "v(ready)": ramp(time, ready_ns * NS),
             "v(xmacro.vbp)": np.full_like(time, 0.55), "v(xmacro.vbpc)": np.full_like(time, 0.3)}
    lat2 = np.full_like(time, VDD)
    lat2[time > (EDGE + 0.2) * NS] = 0.0
    if latch:
        lat2 = np.maximum(lat2, ramp(time, (EDGE + done_ns) * NS))
    waves["v(xmacro.lat2)"] = lat2
    for digit in range(16):
        waves[f"v(xmacro.sl{digit})"] = ramp(time, (EDGE + sl_ns) * NS) if digit == 0 else np.zeros_like(time)
        waves[f"v(xmacro.slb{digit})"] = np.zeros_like(time)
    for word, flag in enumerate(flags):
        waves[f"v(match{word})"] = ramp(time, (EDGE + done_ns - 0.1) * NS) if flag else np.zeros_like(time)
    plan = {"period_ns": 5.0, "words": ["1", "0"], "key": "1", "expected": [1, 0], "reset_after_ramp_ns": 4.0,
            "first_ready_edge_ns": EDGE, "offered_edges_ns": [12.5, EDGE]}
    return plan, time, waves


def test_right_flags_and_the_delay_from_the_first_search_line():
    found = post.figures(*synthetic(), LOG)
    assert found["errors"] == 0
    # sl0 crosses half the supply 0.05 ns into its ramp, lat2 likewise
    assert found["delay_ns"] == pytest.approx(2.0 - 0.4, rel=1e-3, abs=0)
    assert found["search_edge_ns"] == pytest.approx(EDGE, rel=1e-9, abs=0)
    assert found["vbp_v"] == pytest.approx(0.55, rel=1e-9, abs=0)


def test_a_missing_match_is_a_wrong_flag():
    found = post.figures(*synthetic(flags=(0, 0)), LOG)
    assert found["errors"] == 1


def test_no_delay_is_printed_when_lat2_never_closes():
    found = post.figures(*synthetic(latch=False), LOG)
    assert "delay_ns" not in found


def test_ready_high_before_the_first_allowed_edge_fails():
    with pytest.raises(post.Unreadable, match="READY was high before"):
        post.figures(*synthetic(ready_ns=8.0), LOG)


def test_ready_that_never_rises_fails():
    with pytest.raises(post.Unreadable, match="READY never rose"):
        post.figures(*synthetic(ready_ns=30.0), LOG)


def test_a_match_flag_high_before_the_search_fails():
    plan, time, waves = synthetic()
    waves["v(match0)"] = np.full_like(time, VDD)
    with pytest.raises(post.Unreadable, match="high at the first search's edge"):
        post.figures(plan, time, waves, LOG)
