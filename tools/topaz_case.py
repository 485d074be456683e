# ------------------------------------------------------------------------------
# topaz_case.py  digit coding and command sequences for the benches
# ------------------------------------------------------------------------------
"""Ternary digits are written as strings, digit 0 first: '1', '0', 'X', and
'N' for a stored (1,1), which misses keys 1 and 0 and matches a masked digit."""

from core_names import core_node

WORDS  = 16
DIGITS = 16
FIRST  = 4          # digits 0..3 form the first segment

STORE = {"1": (1, 0), "0": (0, 1), "X": (0, 0), "N": (1, 1)}   # (D1, D2)
KEY   = {"1": (1, 0), "0": (0, 1), "X": (0, 0)}                # (SL, SLB)


def digit_matches(stored, key):
    d1, d2 = STORE[stored]
    sl, slb = KEY[key]
    return not (d1 and slb) and not (d2 and sl)


def word_matches(stored, key):
    return all(digit_matches(s, k) for s, k in zip(stored, key, strict=True))


def match_vector(words, key):
    """Flag w is 1 when word w matches the key."""
    return [int(word_matches(word, key)) for word in words]


def first_segment_misses(stored, key):
    return not word_matches(stored[:FIRST], key[:FIRST])


def pack(word, table):
    """The 32-bit bus value: bit 2i+1 is the first of the digit's pair, bit 2i the second."""
    value = 0
    for index, digit in enumerate(word):
        high, low = table[digit]
        value |= high << (2 * index + 1) | low << (2 * index)
    return value


def cell_node(word, digit, node):
    """Storage node of one cell; word 15 keeps its first segment inside the sense core."""
    if word == WORDS - 1 and digit < FIRST:
        return core_node(f"xmacro.xword{word}.xcore", f"xdigit{digit}.{node}")
    return f"xmacro.xword{word}.xdigit{digit}.{node}"


def storage_conditions(word, digit, d1, d2):
    """Four switches that hold a cell's nodes at the levels d1 and d2 in the operating point.

    Each joins a storage node to ic_hi (vdd) or ic_lo (0 V) while ic_on is
    high, in the operating point and the first 100.5 ps; the sleep case's
    header defines them."""
    nodes = {"d1": d1, "d1b": 1 - d1, "d2": d2, "d2b": 1 - d2}
    return "\n".join(f"sic_w{word}_d{digit}_{node} {cell_node(word, digit, node)} {('ic_lo', 'ic_hi')[level]} ic_on 0 ic_switch"
                     for node, level in nodes.items())
