# ------------------------------------------------------------------------------
# test_bench_decks.py  searches, probes and solver spans of the bench decks
# ------------------------------------------------------------------------------
import json
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import make_core_bench                                       # noqa: E402
import make_mismatch_bench                                   # noqa: E402
from topaz_case import DIGITS, FIRST, STORE, word_matches    # noqa: E402

STORED = make_mismatch_bench.STORED


def flags(deck):
    """(measure, sample time ns, counted as wrong when) for each flag of a deck."""
    times = dict(re.findall(r"meas tran (flag\d+) find v\(match\) at=([\d.]+)n", deck))
    terms = re.search(r"^let errors = (.*)$", deck, re.M)[1].split(" + ")
    wrong = {name: test for name, test in (re.fullmatch(r"\((flag\d+) (lt 0\.9|gt 0\.1)\*supply\)", term).groups()
                                           for term in terms)}
    assert times.keys() == wrong.keys()
    return [(name, float(times[name]), wrong[name]) for name in times]


def digits_missed(key):
    return [digit for digit in range(DIGITS) if not word_matches(STORED[digit], key[digit])]


SLICE_EDGES, SLICE_KEYS, SLICE_STORED = make_mismatch_bench.slice_searches()
CORE_KEYS = [key for key, _, _ in make_core_bench.SEARCHES]


@pytest.mark.parametrize("stored, keys, edges, sample, deck", [
    (SLICE_STORED, SLICE_KEYS, SLICE_EDGES, make_mismatch_bench.SAMPLE_NS, make_mismatch_bench.slice_deck),
    ([STORED] * len(CORE_KEYS), CORE_KEYS, make_core_bench.edges(), make_core_bench.SAMPLE_NS,
     make_core_bench.deck),
])
def test_every_flag_is_judged_by_the_digit_rule(stored, keys, edges, sample, deck):
    found = flags(deck())
    assert len(found) == len(keys)
    for (name, time, wrong), word, key, edge in zip(found, stored, keys, edges):
        assert time == pytest.approx(edge + sample, rel=1e-9, abs=0)
        assert wrong == ("lt 0.9" if word_matches(word, key) else "gt 0.1")


def pwl_levels(deck, source):
    """(time ns, level in supplies) corners of a PWL source written with {vdd*level}."""
    text = re.search(rf"^{source}\s+\S+\s+0\s+pwl\((.*)\)$", deck, re.M)[1]
    points = re.findall(r"([\d.]+)n? \{vdd\*([\d.]+)\}", text)
    assert len(points) == len(text.split()) // 2
    return [(float(time), float(level)) for time, level in points]


def test_slice_rewrites_word_15_with_both_bits_set_between_searches():
    deck = make_mismatch_bench.slice_deck()
    rewrite = make_mismatch_bench.REWRITE_NS
    assert set(make_mismatch_bench.REWRITTEN) == {"N"}
    assert max(edge for edge, word in zip(SLICE_EDGES, SLICE_STORED) if word == STORED) + 5 <= rewrite
    assert min(edge for edge, word in zip(SLICE_EDGES, SLICE_STORED) if word != STORED) > rewrite + 2
    word_line = re.search(r"^vwl\s+wld\s+0\s+pwl\((.*)\)$", deck, re.M)[1]
    assert f"{rewrite + 0.55:g}n {{vdd}}" in word_line
    for digit in range(DIGITS):
        for line, level in (("bl1", 1), ("bl1b", 0), ("bl2", 1), ("bl2b", 0)):
            assert pwl_levels(deck, f"v{line}_{digit}")[-1][1] == level


def test_slice_masked_search_of_both_bits_set_and_a_key_that_shows_the_write():
    searches = list(zip(SLICE_STORED, SLICE_KEYS))
    rewritten = [(word, key) for word, key in searches if word == make_mismatch_bench.REWRITTEN]
    assert ("N" * DIGITS, "X" * DIGITS) in rewritten
    assert any(not word_matches(word, key) and word_matches(STORED, key) for word, key in rewritten)


def test_slice_searches_cover_each_case():
    keys = [key for word, key in zip(SLICE_STORED, SLICE_KEYS) if word == STORED]
    missed = [digits_missed(key) for key in keys]
    assert [] in missed
    assert any(len(digits) == 1 and digits[0] < FIRST for digits in missed)
    assert [DIGITS - 1] in missed
    masked = [key for key in keys if "X" in key and word_matches(STORED, key)]
    assert masked
    unmasked = [key.replace("X", "1") for key in masked] + [key.replace("X", "0") for key in masked]
    assert any(not word_matches(STORED, key) for key in unmasked)


def test_stored_word_has_the_load_of_data_in_every_digit():
    assert all(sum(STORE[value]) == 1 for value in STORED)


def test_core_bench_has_a_second_segment_miss_and_a_late_window():
    keys = [key for key, _, _ in make_core_bench.SEARCHES]
    missed = [digits_missed(key) for key in keys]
    assert any(digits and min(digits) >= FIRST for digits in missed)
    assert any(window is make_core_bench.LATE and word_matches(STORED, key)
               for key, window, _ in make_core_bench.SEARCHES)


def test_probes_follow_the_core_layout(tmp_path):
    config = tmp_path / "topaz.toml"
    config.write_text('[[cell]]\nname = "sense_core"\nschematic = "cells/sense_core.sp"\n')
    assert "v(xword.xcore.xsense1.s)" in make_mismatch_bench.mismatch_deck(config)
    config.write_text(config.read_text() + 'layout = "build/gds/sense_core.gds"\n')
    deck = make_mismatch_bench.mismatch_deck(config)
    assert "v(xword.xcore.xsense1_s)" in deck and "v(xword.xcore.xsense2_s)" in deck
    assert "xcore.xsense1." not in deck and "xcore.xdigit0." not in deck


def test_committed_decks_are_generated():
    assert (ROOT / "benches/mismatch.sp").read_text() == make_mismatch_bench.mismatch_deck()
    assert (ROOT / "benches/slice.sp").read_text() == make_mismatch_bench.slice_deck()
    assert (ROOT / "benches/core.sp").read_text() == make_core_bench.deck()


# ------------------------------------------------------------------------------
# the mismatch deck's long steps lie where no search runs
# ------------------------------------------------------------------------------
def control_spans(deck):
    """(start, end, xtrtol, lifted) ns of each stretch that a deck's run takes between stops.

    The control block's set and unset lines, its stop conditions and its tran
    and resume lines are followed in order; xtrtol is None where none is set."""
    control = deck[deck.index(".control"):deck.index(".endc")]
    end = float(re.search(r"^tran \S+ ([\d.]+)n\b", control, re.M)[1])
    now, pending, factor, lifted, spans = 0.0, None, None, False, []
    for line in control.splitlines():
        stop = re.fullmatch(r"stop when time > ([\d.]+)n", line)
        setting = re.fullmatch(r"set xtrtol=(\d+)", line)
        if stop:
            pending = float(stop[1])
        elif setting:
            factor = int(setting[1])
        elif line == "set nostepsizelimit":
            assert not lifted, "the bound is lifted twice"
            lifted = True
        elif line == "unset nostepsizelimit":
            assert lifted, "the bound is restored while not lifted"
            lifted = False
        elif line.startswith("tran ") or line == "resume":
            moment = end if pending is None else pending
            spans.append((now, moment, factor, lifted))
            now, pending = moment, None
    assert now == end, "the run never reaches its end"
    assert not lifted, "the bound is never restored"
    return spans


def lifted_spans(deck):
    """(start, end) ns of each stretch that the control block runs with nostepsizelimit set."""
    return [(start, end) for start, end, _, lifted in control_spans(deck) if lifted]


def busy_spans(deck):
    """(key edge, end of the search pulse's fall) ns of each search of a deck."""
    search = re.search(r"^vsearch\s+\S+\s+0\s+pwl\((.*)\)$", deck, re.M)[1].split()
    times = [float(value.rstrip("n")) for value in search[0::2]]
    levels = search[1::2]
    rises = [times[index] for index in range(1, len(times)) if levels[index - 1] == "0" and levels[index] != "0"]
    falls = [times[index] for index in range(1, len(times)) if levels[index - 1] != "0" and levels[index] == "0"]
    keys = sorted({time for source in re.findall(r"^(vk[tc]\d+)\s", deck, re.M)
                   for time, _ in pwl_levels(deck, source)[1:]})
    return [(max(key for key in keys if key <= rise), fall) for rise, fall in zip(rises, falls, strict=True)]


def test_the_mismatch_deck_lifts_its_step_bound_only_between_searches():
    deck = make_mismatch_bench.mismatch_deck()
    spans, busy = lifted_spans(deck), busy_spans(deck)
    assert len(busy) == 2 and len(spans) == 3
    for start, end in spans:
        assert all(end < key or start > fall for key, fall in busy)


@pytest.mark.parametrize("slip", [("stop when time > 7.8n", "stop when time > 7.5n"),
                                  ("stop when time > 4.8n", "stop when time > 5.2n"),
                                  ("unset nostepsizelimit\nstop when time > 12.8n", "stop when time > 12.8n")])
def test_a_lift_over_a_search_is_caught(slip):
    deck = make_mismatch_bench.mismatch_deck()
    assert slip[0] in deck
    deck = deck.replace(*slip, 1)
    try:
        spans = lifted_spans(deck)
    except AssertionError:
        return
    busy = busy_spans(deck)
    assert not all(end < key or start > fall for start, end in spans for key, fall in busy)


# ------------------------------------------------------------------------------
# the array and sleep decks' truncation-error factor is 3 wherever a row reads
# ------------------------------------------------------------------------------
def factor_spans(deck):
    """(start, end, xtrtol) ns of each stretch of a deck's run."""
    spans = [(start, end, factor) for start, end, factor, _ in control_spans(deck)]
    assert all(factor is not None for _, _, factor in spans), "the run starts with no xtrtol"
    return spans


def factor_at(spans, start, stop):
    """The factors of every span that meets [start, stop] ns."""
    return {factor for begin, end, factor in spans if begin < stop and end > start}


def array_plan():
    return json.loads((ROOT / "tests/cases/array_plan.json").read_text())


def sleep_plan():
    return json.loads((ROOT / "tests/cases/sleep_plan.json").read_text())


def powerup_plan():
    return json.loads((ROOT / "tests/cases/powerup_plan.json").read_text())


def array_reads_at_3(deck):
    """Every search of the array deck runs at a factor of 3 under the 100 ps bound."""
    plan = array_plan()
    busy = [(search["edge_ns"], search["edge_ns"] + plan["period_ns"]) for search in plan["searches"]]
    spans = factor_spans(deck)
    return all(factor_at(spans, start, stop) == {3} for start, stop in busy) and \
        all(end < start or begin > stop for begin, end in lifted_spans(deck) for start, stop in busy)


def sleep_reads_at_3(deck):
    plan = sleep_plan()
    spans = factor_spans(deck)
    after = [search for search in plan["searches"] if search["after_wake"]]
    return bool(after) and factor_at(spans, plan["wake_edge_ns"], plan["stop_ns"]) == {3}


def powerup_reads_at_3(deck):
    """The power-up deck's search runs at a factor of 3 under the 100 ps bound, from 1.5 ns before its edge."""
    plan = powerup_plan()
    start = plan["first_ready_edge_ns"] - 1.5
    spans = factor_spans(deck)
    return factor_at(spans, start, plan["stop_ns"]) == {3} and \
        all(end <= start for _, end in lifted_spans(deck))


def test_the_array_deck_runs_every_search_at_a_factor_of_3():
    deck = (ROOT / "benches/array.sp").read_text()
    assert array_reads_at_3(deck)
    assert factor_at(factor_spans(deck), 0, array_plan()["searches"][0]["edge_ns"] - 2) == {12}


def test_the_sleep_deck_runs_wake_and_its_searches_at_a_factor_of_3():
    deck = (ROOT / "benches/sleep.sp").read_text()
    assert sleep_reads_at_3(deck)


@pytest.mark.parametrize("slip", [("stop when time > 111n", "stop when time > 113n"),
                                  ("set xtrtol=3\nresume", "resume"),
                                  ("unset nostepsizelimit\nset xtrtol=3\nresume\n",
                                   "set xtrtol=3\nresume\nunset nostepsizelimit\n")])
def test_an_array_search_at_another_factor_is_caught(slip):
    deck = (ROOT / "benches/array.sp").read_text()
    assert slip[0] in deck
    assert not array_reads_at_3(deck.replace(*slip, 1))


@pytest.mark.parametrize("slip", [("stop when time > 450n", "stop when time > 460n"),
                                  ("set xtrtol=3\nresume", "resume")])
def test_a_sleep_search_after_wake_at_another_factor_is_caught(slip):
    deck = (ROOT / "benches/sleep.sp").read_text()
    assert slip[0] in deck
    assert not sleep_reads_at_3(deck.replace(*slip, 1))


def test_the_powerup_deck_runs_its_search_at_a_factor_of_3():
    assert powerup_reads_at_3((ROOT / "benches/powerup.sp").read_text())


@pytest.mark.parametrize("slip", [("set xtrtol=3\nresume", "resume"),
                                  ("unset nostepsizelimit\nset xtrtol=3\nresume\n",
                                   "set xtrtol=3\nresume\nunset nostepsizelimit\n")])
def test_a_powerup_search_at_another_factor_is_caught(slip):
    deck = (ROOT / "benches/powerup.sp").read_text()
    assert slip[0] in deck
    assert not powerup_reads_at_3(deck.replace(*slip, 1))


def test_a_powerup_split_after_the_search_edge_is_caught():
    deck = (ROOT / "benches/powerup.sp").read_text()
    split = f"stop when time > {powerup_plan()['first_ready_edge_ns'] - 1.5:g}n"
    assert split in deck
    later = f"stop when time > {powerup_plan()['first_ready_edge_ns'] + 0.5:g}n"
    assert not powerup_reads_at_3(deck.replace(split, later, 1))
