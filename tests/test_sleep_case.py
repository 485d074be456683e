# ------------------------------------------------------------------------------
# test_sleep_case.py  the sleep bench's generated case
# ------------------------------------------------------------------------------
import json
import re
import sys

import pytest

from bench_modules import ROOT

sys.path.insert(0, str(ROOT / "tools"))
from topaz_case import DIGITS, FIRST, KEY, STORE, WORDS, cell_node, digit_matches, pack, word_matches   # noqa: E402

DRAWN = WORDS - 1


def plan():
    return json.loads((ROOT / "tests/cases/sleep_plan.json").read_text())


def taken_after_wake(case):
    """Searches after wake that the sequencer takes: READY is low in the cycle right after the wake edge."""
    first = case["wake_edge_ns"] + 2 * case["period_ns"]
    return [search for search in case["searches"] if search["after_wake"] and search["edge_ns"] >= first]


def missed_digits(stored, key):
    return [digit for digit in range(DIGITS) if not digit_matches(stored[digit], key[digit])]


def drawn_word_roles(case):
    """(matches in the first search taken after wake, misses on its farthest digit alone in a later one)."""
    taken = taken_after_wake(case)
    if not taken:
        raise ValueError("the case takes no search after wake")
    stored = case["words"][DRAWN]
    first = word_matches(stored, taken[0]["key"])
    far = any(missed_digits(stored, search["key"]) == [DIGITS - 1] for search in taken[1:])
    return first, far


HEADER = {"vic_hi ic_hi 0 {vdd}", "vic_lo ic_lo 0 0", "vic_on ic_on 0 pwl(0 1 0.1n 1 0.101n 0)",
          ".model ic_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)"}


def stored_data(text, expected_header=HEADER):
    """Digit of every cell, read back from the switches that hold its nodes.

    The header's sources and model must be those given (by default the sleep
    case's, above); any other line must be one switch from a storage node to
    ic_hi or ic_lo, closed by ic_on."""
    levels, header = {}, set()
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line in expected_header:
            header.add(line)
            continue
        fields = line.split()
        if len(fields) != 6 or not fields[0].startswith("sic_") or fields[2] not in ("ic_lo", "ic_hi") \
                or fields[3:] != ["ic_on", "0", "ic_switch"]:
            raise ValueError(f"unparsed line: {line}")
        if fields[1] in levels:
            raise ValueError(f"node {fields[1]} is held twice")
        levels[fields[1]] = fields[2] == "ic_hi"
    if header != expected_header:
        raise ValueError(f"the header lacks {sorted(expected_header - header)}")
    digits = {(STORE[value][0], STORE[value][1]): value for value in STORE}
    words = []
    for word in range(WORDS):
        stored = ""
        for digit in range(DIGITS):
            names = [cell_node(word, digit, node) for node in ("d1", "d1b", "d2", "d2b")]
            if not all(name in levels for name in names):
                raise ValueError(f"word {word} digit {digit} has no initial condition")
            d1, d1b, d2, d2b = (int(levels[name]) for name in names)
            if d1 == d1b or d2 == d2b:
                raise ValueError(f"word {word} digit {digit} holds equal levels on a bit's two nodes")
            stored += digits[d1, d2]
        words.append(stored)
    return words


def input_rows(text):
    """(time ns, rst_n, operation, key bus) of each row of a .vec file."""
    rows = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        moment, *bits = line.split()
        bits = "".join(bit.rstrip("s") for bit in bits)
        if len(bits) != 1 + 2 + 4 + 32 + 32 or set(bits) - set("01"):
            raise ValueError(f"unparsed line: {line}")
        rows.append((float(moment) * 1e9, int(bits[0]), int(bits[1:3], 2), int(bits[-32:], 2)))
    return rows


def offered_keys(text, period_ns):
    """(operation, key bus) of each cycle of the .vec file, by cycle."""
    return {round(moment / period_ns): (op, key) for moment, _, op, key in input_rows(text)}


# ------------------------------------------------------------------------------
# the drawn word
# ------------------------------------------------------------------------------
def test_the_drawn_word_matches_first_after_wake_and_later_misses_on_its_farthest_digit():
    assert drawn_word_roles(plan()) == (True, True)


def test_the_first_key_after_wake_tests_every_bit_of_the_drawn_word():
    case = plan()
    key = taken_after_wake(case)[0]["key"]
    assert "X" not in key and "X" not in case["words"][DRAWN]
    assert key == case["words"][DRAWN]


def test_a_case_whose_drawn_word_only_misses_is_caught():
    case = plan()
    case["words"][DRAWN] = "1XX101X0X1XX1X11"
    for search in case["searches"]:
        search["key"] = "1110011100011010"
    assert drawn_word_roles(case) == (False, False)


@pytest.mark.parametrize("digit, roles", [(DIGITS - 2, (True, False)), (FIRST, (True, False))])
def test_a_miss_on_another_digit_is_not_the_farthest(digit, roles):
    case = plan()
    stored = case["words"][DRAWN]
    for search in case["searches"][2:]:
        if missed_digits(stored, search["key"]) == [DIGITS - 1]:
            key = list(stored)
            key[digit] = {"1": "0", "0": "1"}[stored[digit]]
            search["key"] = "".join(key)
    assert drawn_word_roles(case) == roles


def test_a_case_with_no_search_after_wake_fails():
    case = plan()
    case["searches"] = [search for search in case["searches"] if not search["after_wake"]]
    with pytest.raises(ValueError):
        drawn_word_roles(case)


# ------------------------------------------------------------------------------
# the files agree with the plan
# ------------------------------------------------------------------------------
def test_the_storage_switches_hold_the_planned_words():
    assert stored_data((ROOT / "tests/cases/sleep_ic.inc").read_text()) == plan()["words"]


def test_garbled_storage_switches_fail():
    text = (ROOT / "tests/cases/sleep_ic.inc").read_text()
    with pytest.raises(ValueError):
        stored_data(text.replace(" ic_hi ic_on", " ic_mid ic_on", 1))
    with pytest.raises(ValueError):
        stored_data(text.replace("pwl(0 1 0.1n 1 0.101n 0)", "pwl(0 1 5n 1 5.001n 0)"))
    with pytest.raises(ValueError):
        stored_data("\n".join(text.splitlines()[:-1]))


def test_every_search_offers_its_planned_key_and_expects_the_digit_rule():
    case = plan()
    cycles = offered_keys((ROOT / "tests/cases/sleep.vec").read_text(), case["period_ns"])
    for search in case["searches"]:
        cycle = round((search["edge_ns"] - case["period_ns"] / 2) / case["period_ns"])
        assert cycles[cycle] == (2, pack(search["key"], KEY))
        assert search["expected"] == [int(word_matches(stored, search["key"])) for stored in case["words"]]


def test_keys_after_wake_reveal_lost_data():
    case = plan()
    keys = [search["key"] for search in taken_after_wake(case)]
    revealing = [key for key in keys if key in case["words"]]
    assert len(set(revealing)) == len(set(keys)) - 1
    assert set(keys) - set(revealing) == {search["key"] for search in taken_after_wake(case)
                                          if missed_digits(case["words"][DRAWN], search["key"]) == [DIGITS - 1]}


def test_a_garbled_command_line_fails():
    line = (ROOT / "tests/cases/sleep.vec").read_text().splitlines()[5]
    with pytest.raises(ValueError):
        offered_keys(line.replace("1s", "xs", 1).replace("0s", "xs", 1), 5.0)


# ------------------------------------------------------------------------------
# the sleep windows and the run's end
# ------------------------------------------------------------------------------
def test_the_two_windows_are_successive_and_end_before_the_wake_edge():
    case = plan()
    (start0, stop0), (start1, stop1) = case["windows_ns"]
    assert case["sleep_edge_ns"] < start0 < stop0 == start1 < stop1 < case["wake_edge_ns"]
    assert stop0 - start0 == stop1 - start1


def test_the_deck_stops_where_the_last_search_is_read():
    case = plan()
    deck = (ROOT / "benches/sleep.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)n", deck, re.MULTILINE)
    assert stop, "the sleep deck has no transient line"
    assert float(stop[1]) == case["stop_ns"] == max(search["edge_ns"] for search in case["searches"]) + case["period_ns"]


# ------------------------------------------------------------------------------
# the sleep deck's long steps lie where the clock stands still
# ------------------------------------------------------------------------------

def clock_still(text):
    """Start and end (s) of the longest span between breakpoints of the clock's pwl."""
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("\n+", " ")
    times = [float(value[:-1]) * 1e-9 if value.endswith("n") else float(value) for value in body.split()[0::2]]
    return max(zip(times, times[1:]), key=lambda span: span[1] - span[0])


def long_step_span(deck):
    """Times (s) of the deck's two stop conditions, with nostepsizelimit set between them."""
    control = deck[deck.index(".control"):]
    stops = [float(value) * 1e-9 for value in re.findall(r"^stop when time > ([0-9.]+)n$", control, re.M)]
    assert len(stops) == 2
    lifted = [match.start() for match in re.finditer(r"^set nostepsizelimit$", control, re.M)]
    restored = [match.start() for match in re.finditer(r"^unset nostepsizelimit$", control, re.M)]
    assert len(lifted) == 1 and len(restored) == 1
    assert control.index("stop when time") < lifted[0] < control.rindex("stop when time") < restored[0]
    return stops


def test_the_long_steps_lie_inside_the_stopped_clock():
    still = clock_still((ROOT / "tests/cases/sleep_clock.inc").read_text())
    first, last = long_step_span((ROOT / "benches/sleep.sp").read_text())
    assert still[0] <= first < last <= still[1]
    assert still[1] == pytest.approx(plan()["wake_edge_ns"] * 1e-9 - 25e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("slip", [("stop when time > 450n", "stop when time > 460n"),
                                  ("stop when time > 60n", "stop when time > 50n")])
def test_long_steps_over_a_clock_edge_are_caught(slip):
    deck = (ROOT / "benches/sleep.sp").read_text().replace(*slip)
    still = clock_still((ROOT / "tests/cases/sleep_clock.inc").read_text())
    first, last = long_step_span(deck)
    assert not still[0] <= first < last <= still[1]
