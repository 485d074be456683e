# ------------------------------------------------------------------------------
# test_powerup_case.py  the power-up bench's generated case and its deck
# ------------------------------------------------------------------------------
import json
import re
import sys

import pytest

from bench_modules import ROOT
from test_sleep_case import input_rows, stored_data

sys.path.insert(0, str(ROOT / "tools"))
from topaz_case import DIGITS, FIRST, KEY, WORDS, digit_matches, pack, word_matches   # noqa: E402

DRAWN = WORDS - 1
SUPPLIES = ("vvdd", "vvddml", "vvdrv", "vvload", "vibias")


def plan():
    return json.loads((ROOT / "tests/cases/powerup_plan.json").read_text())


def deck():
    return (ROOT / "benches/powerup.sp").read_text()


def header(case):
    ramp = f"{case['ramp_ns']:g}n"
    return {f"vic_hi ic_hi 0 pwl(0 0 {ramp} {{vdd}})", "vic_lo ic_lo 0 0",
            "vic_on ic_on 0 pwl(0 1 1.5n 1 1.501n 0)", ".model ic_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)"}


def missed_digits(stored, key):
    return [digit for digit in range(DIGITS) if not digit_matches(stored[digit], key[digit])]


def roles(case):
    """(matching words, words missing in the first segment alone, in the second alone, drawn word matches)."""
    key, words = case["key"], case["words"]
    matching = [word for word in range(len(words)) if word_matches(words[word], key)]
    missing = [missed_digits(stored, key) for stored in words]
    first = [word for word, digits in enumerate(missing) if digits and max(digits) < FIRST]
    second = [word for word, digits in enumerate(missing) if digits and min(digits) >= FIRST]
    return len(matching), len(first), len(second), DRAWN in matching


def supply_ramps(text):
    """End of the ramp of each supply and of the IBIAS current, ns, from pwl(0 0 Tn LEVEL)."""
    ends = {}
    for name in SUPPLIES + ("iibias",):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+pwl\(0 0 ([\d.]+)n (\{{vdd\}}|\{{vddml\}}|10u)\)$", text, re.M)
        if not found:
            raise ValueError(f"{name} does not rise from zero in one ramp")
        ends[name] = float(found[1])
    return ends


# ------------------------------------------------------------------------------
# what the first search tests
# ------------------------------------------------------------------------------
def test_the_first_search_has_matches_and_single_digit_misses_in_both_segments():
    matching, first, second, drawn = roles(plan())
    assert matching == WORDS // 2
    assert first >= 2 and second >= 2 and first + second == WORDS - matching
    assert drawn


def test_the_key_is_fully_specified():
    assert set(plan()["key"]) <= {"0", "1"} and len(plan()["key"]) == DIGITS


def test_a_case_whose_drawn_word_misses_is_caught():
    case = plan()
    stored = list(case["words"][DRAWN])
    stored[0] = {"0": "1", "1": "0"}[case["key"][0]]
    case["words"][DRAWN] = "".join(stored)
    assert not roles(case)[3]


def test_expected_flags_follow_the_digit_rule():
    case = plan()
    assert case["expected"] == [int(word_matches(stored, case["key"])) for stored in case["words"]]


# ------------------------------------------------------------------------------
# the files agree with the plan
# ------------------------------------------------------------------------------
def test_the_storage_switches_hold_the_planned_words():
    case = plan()
    assert stored_data((ROOT / "tests/cases/powerup_ic.inc").read_text(), header(case)) == case["words"]


def test_switches_that_do_not_rise_with_the_supply_fail():
    case = plan()
    text = (ROOT / "tests/cases/powerup_ic.inc").read_text()
    with pytest.raises(ValueError):
        stored_data(text.replace(f"pwl(0 0 {case['ramp_ns']:g}n {{vdd}})", "{vdd}"), header(case))


def inputs_at(rows, moment):
    """The row in force at a moment, ns."""
    return [row for row in rows if row[0] <= moment][-1]


def test_reset_holds_until_the_release_and_the_search_is_the_first_command():
    case = plan()
    rows = input_rows((ROOT / "tests/cases/powerup.vec").read_text())
    period, release = case["period_ns"], case["release_ns"]
    assert all(rst_n == (moment >= release) for moment, rst_n, _, _ in rows)
    assert any(moment == release for moment, _, _, _ in rows)
    # the first rising edge after the release, and the two that follow it
    sync = min(edge for edge in (period / 2 + period * k for k in range(1000)) if edge > release)
    assert sync - release >= 0.5
    assert case["first_ready_edge_ns"] == sync + 2 * period
    assert case["offered_edges_ns"] == [sync + period, sync + 2 * period]
    for edge in case["offered_edges_ns"]:
        assert inputs_at(rows, edge)[2:] == (2, pack(case["key"], KEY))
    assert all(op == 0 for moment, _, op, _ in rows if moment < sync)
    assert inputs_at(rows, case["stop_ns"])[2] == 0


def test_the_clock_starts_before_the_release():
    case = plan()
    text = (ROOT / "tests/cases/powerup_clock.inc").read_text()
    found = re.search(r"^vclk clk 0 pulse\(0 \{vdd\} ([\d.]+)n 50p 50p 2.45n 5n\)$", text, re.M)
    assert found and float(found[1]) == pytest.approx(case["clock_start_ns"], rel=1e-9, abs=0)
    assert case["clock_start_ns"] < case["release_ns"]


# ------------------------------------------------------------------------------
# the deck: ramps, the release's place and the run's end
# ------------------------------------------------------------------------------
def test_every_supply_and_ibias_ramps_in_the_planned_time():
    ends = supply_ramps(deck())
    assert set(ends.values()) == {plan()["ramp_ns"]}


def test_a_supply_left_steady_fails():
    with pytest.raises(ValueError):
        supply_ramps(deck().replace("vvddml vddml 0 pwl(0 0 1n {vddml})", "vvddml vddml 0 {vddml}"))


def test_the_reset_is_released_after_the_ramp_by_the_planned_time():
    case = plan()
    assert case["release_ns"] - case["ramp_ns"] == pytest.approx(case["reset_after_ramp_ns"], rel=1e-9, abs=0)
    assert case["release_ns"] > case["ramp_ns"]


def test_the_deck_stops_after_the_first_search_is_read():
    case = plan()
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)n", deck(), re.M)
    assert stop, "the power-up deck has no transient line"
    assert float(stop[1]) == case["stop_ns"] > case["first_ready_edge_ns"] + case["period_ns"]
