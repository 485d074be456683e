#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sense_core.py  draws the sensing core with the kit's PCells
# ------------------------------------------------------------------------------
"""Writes build/gds/sense_core.gds.

Devices stand in rows with one channel of Metal2 tracks between two rows. A
row drops its sources and drains on Metal1 to the channel below it and raises
its gates on poly to the channel above, or the other way round when it is
flipped. The sense amplifiers are pairs of rows, nMOS flipped under pMOS, so
that every drain of a latch lands in the channel between them. Where an nMOS
and the pMOS above it share a gate, one poly line joins them and its contact
sits in that channel, moved off a drain line that passes beside it. A net
that lives in more than one channel gets one Metal3 column that joins its
tracks. Series pairs whose inner node is internal (the compare stacks, the
charge-share pair, the enable NAND) share one active."""

import math
import os
import pathlib
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = pathlib.Path(__file__).resolve().parents[1] / "build/gds/sense_core.gds"

# ------------------------------------------------------------------------------
# rules, nm
# ------------------------------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
         "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
         "via2": (29, 0), "m3": (30, 0), "m2pin": (10, 2)}

TRACK     = 470      # Metal2 track and Metal3 column pitch, legs from both sides pass one apart
HALF_VIA  = 95
PAD       = 145      # half a via landing
GAP       = 300      # between device actives
TAP_SIZE  = 360      # tap active, square
TAP_GAP   = 550      # around a tap, clear of the pSD of its neighbours
SEGMENT   = 1500     # between groups in one row
WELL      = 310      # NWell over pActiv
WELL_GAP  = 1800     # NWell to NWell of another net
MAX_WIDTH = 4800     # widest single finger
PAIR_WIDTH = 1000    # widest finger in a pair of rows, unless joined
STACK_END = 340      # stack active edge to its gate, as in the kit's PCell
STACK_MIDDLE = 370   # between the gates of a stack, room for two gate contacts
DROP      = 250      # row to the nearest track its contacts reach
RISE      = 630      # row to the nearest track its gates reach, past the contact
EDGE      = 250      # outer channel edge to its track
CLEAR     = 470      # Metal1 legs closer than this cannot pass each other
MERGED    = 290      # legs of one net closer than this overlap
JOG       = 215      # gate contact off its poly line, clear of a drain line
POINT     = 330      # row to a gate contact that sits in the channel

# ------------------------------------------------------------------------------
# circuits: (width um, length um, drain, gate, source), and for a series
# stack (width um, length um, drain, upper gate, lower gate, source)
# ------------------------------------------------------------------------------
UNIT = (0.3, 0.3)
TAP = "tap"


def storage(bit):
    """Bit 1 or 2 of the four tcam_cell as a pair of rows: per digit the two
    access devices around the cross-coupled pair, each inverter an nMOS with
    the pMOS on its gate. Returns the nMOS and pMOS lists."""
    nmos, pmos = [TAP], [("well", "vdd"), TAP]
    for k in range(4):
        d, db = f"xdigit{k}.d{bit}", f"xdigit{k}.d{bit}b"
        bl, blb = f"bl{bit}_{k}", f"bl{bit}b_{k}"
        first = len(nmos)
        nmos += [(0.20, 0.13, bl,    "wl", d),                       # xma{bit}a
                 (0.30, 0.13, d,     db,   "vss"),                   # xmd{bit}a
                 (0.30, 0.13, "vss", d,    db),                      # xmd{bit}b
                 (0.20, 0.13, db,    "wl", blb)]                     # xma{bit}b
        pmos += [("join", first + 1, 0, (0.15, 0.13, d, db, "vdd")),   # xmu{bit}a
                 ("join", first + 2, 0, (0.15, 0.13, "vdd", d, db))]   # xmu{bit}b
    return nmos + [TAP], pmos + [TAP]


def compare():
    """The compare stacks of the four digits, ML-SLB-D1 and ML-SL-D2."""
    return [(0.50, 0.13, "ml1", f"{line}{k}", f"xdigit{k}.d{bit}", "vss")
            for k in range(4) for bit, line in ((1, "slb"), (2, "sl"))]


def latch(name, ml, lat, out, mirrored=False):
    """ml_sense's input inverter, latch and output inverter as nMOS and pMOS
    pairs with one gate each: xmln xmlp, xmin xmip, xmtn xmkp2, xmkn2 xmtp,
    xmkn1 xmkp1, xmon xmop. Neighbours share a drain net where they can."""
    n = {"ml": ml, "lat": lat, "out": out, "vss": "vss", "vddp": "vddp"}
    net = lambda node: n.get(node, f"{name}.{node}")
    pairs = [
        ((0.15, "latn", "lat",  "vss"),  (0.3,  "latn", "lat",  "vddp")),
        ((0.5,  "vss",  "ml",   "s"),    (1.6,  "vddp", "ml",   "s")),
        ((0.3,  "s",    "latn", "y"),    (0.15, "k1",   "latn", "y")),
        ((0.15, "y",    "lat",  "k2"),   (0.3,  "y",    "lat",  "s")),
        ((0.15, "k2",   "out",  "vss"),  (0.15, "k1",   "out",  "vddp")),
        ((0.4,  "vss",  "y",    "out"),  (0.8,  "vddp", "y",    "out")),
    ]
    if mirrored:
        pairs = [tuple((w, b, g, a) for w, a, g, b in pair) for pair in reversed(pairs)]
    return [tuple((w, 0.13, net(a), net(g), net(b)) for w, a, g, b in pair)
            for pair in pairs]


def joined(pairs, first):
    """The pMOS of each pair, placed on the gate of its nMOS, which stands at
    position first onwards in the nMOS list."""
    return [("join", first + number, 0, pmos) for number, (_, pmos) in enumerate(pairs)]


SENSE1 = latch("xsense1", "ml1", "lat1", "out1")
SENSE2 = latch("xsense2", "ml2", "lat2", "match", mirrored=True)

# first amplifier with the charge-share pair and both enable devices
PAIR1_N = [TAP, *[nmos for nmos, _ in SENSE1],
           (0.3,  0.13, "out1", "clamp", "vss"),                   # xsense1.xmcl
           (0.6,  0.13, "vss", "en2", "out1", "en2_n"),            # xmgn2 xmgn1
           (0.5,  0.13, "vss", "dis", "ml1"),                      # xsense1.xmd
           (1.0,  0.13, "ml1", "out1", "share", "ml2"),            # xmp1 xmp2
           (0.5,  0.13, "ml2", "dis", "vss"),                      # xsense2.xmd
           TAP]
PAIR1_P = [("well", "vddp"), TAP, *joined(SENSE1, 1),
           ("join", 8, 1, (0.5, 0.13, "vddp", "out1", "en2_n")),   # xmgp1
           (0.5,  0.13, "en2_n", "en2", "vddp"),                   # xmgp2
           TAP,
           ("well", "vddml"), TAP,
           (1.0,  0.13, "xsense2.sb", "en2_n", "ml2"),             # xsense2.xme
           (1.0,  0.13, "ml1", "en1_n", "xsense1.sb"),             # xsense1.xme
           (1.8,  0.13, "xsense1.sb", "vbpc", "xsense1.sa"),       # xsense1.xmc
           (2.7,  0.13, "xsense2.sa", "vbpc", "xsense2.sb"),       # xsense2.xmc
           TAP]

# second amplifier, mirrored so that its input stands over ML2's devices
PAIR2_N = [TAP, (0.3, 0.13, "vss", "clamp", "match"),              # xsense2.xmcl
           *[nmos for nmos, _ in SENSE2], TAP]
PAIR2_P = [("well", "vddp"), TAP, *joined(SENSE2, 2), TAP]

# Gates of these nets reach the channel inside their pair of rows where no
# gate of the other row stands in the way.
INWARD = {"out1", "en2_n", "ml1", "ml2", "match"}

# Joined gates of the match lines take their contact under the pair, where
# the match line already runs.
DOWNWARD = {"ml1", "ml2"}


BIAS = "xbias."
BIAS_N = [(0.5,  1,    "ibias",         "ibias",         "vss"),            # xmi1
          (0.5,  1,    "ibias",         "ibias",         "vss"),            # xmi2
          (0.5,  1,    "ibias",         "ibias",         "vss"),            # xmi3
          (0.15, 0.13, BIAS + "sleepn", "sleep",         "vss"),            # xmsn
          (0.5,  0.13, "vbpc",          "sleep",         "vss"),            # xmpb
          (1.0,  0.13, "vbp",           BIAS + "sleepn", BIAS + "na"),      # xmra_s
          (0.55, 1,    BIAS + "na",     "ibias",         "vss"),            # xmna
          (1.0,  0.13, "vbpc",          BIAS + "sleepn", BIAS + "nb"),      # xmcb_s
          (0.5,  3,    BIAS + "nb",     "ibias",         "vss"),            # xmnb
          (2.0,  0.13, BIAS + "wd",     "wake_boost",    "vbp"),            # xmwat
          (2.0,  0.13, BIAS + "wd",     "wake_boost",    BIAS + "wna"),     # xmwas
          (4.0,  1,    BIAS + "wna",    "ibias",         "vss"),            # xmwna
          (1.0,  0.13, BIAS + "wdb",    "wake_boost",    "vbpc"),           # xmwbt
          (1.0,  0.13, BIAS + "wdb",    "wake_boost",    BIAS + "wnb"),     # xmwbs
          (16,   3,    BIAS + "wnb",    "ibias",         "vss")]            # xmwnb
BIAS_P = [(0.3,  0.13, BIAS + "sleepn", "sleep",         "vddml"),          # xmsp
          (0.5,  0.13, "vbp",           BIAS + "sleepn", "vddml"),          # xmpa
          (0.3,  0.13, "vbp",           "vbpc",          BIAS + "ra"),      # xmrc
          (0.5,  0.13, BIAS + "cbh",    "sleep",         "vddml"),          # xmch
          (0.15, 2,    "vbpc",          "vbpc",          BIAS + "cbh"),     # xmcb
          (2.4,  0.3,  BIAS + "wa",     "vbp",           "vddml"),          # xmwa
          (2.4,  0.13, BIAS + "wd",     "vbpc",          BIAS + "wa"),      # xmwac
          (4.8,  2,    BIAS + "wdb",    "vbpc",          "vddml")]          # xmwb

# Mirror units, common centroid. R is ml_bias's reference unit, A the six
# units of ml_sense, B the nine of ml_sense2. Nine and one are odd, so the
# reference and one B unit form the pair nearest the centre.
MIRROR = ["BABB",
          "ARAB",
          "BABA",
          "BBAB"]
UNIT_DRAIN = {"R": BIAS + "ra", "A": "xsense1.sa", "B": "xsense2.sa"}
DUMMY = (*UNIT, "vddml", "vddml", "vddml")


def mirror_rows():
    rows = [[DUMMY] * 6]
    for line in MIRROR:
        units = [(*UNIT, UNIT_DRAIN[c], "vbp", "vddml") for c in line]
        rows.append([DUMMY, *units, DUMMY])
    rows.append([DUMMY] * 6)
    return rows


# ------------------------------------------------------------------------------
# placement: rows from the bottom, each (flipped, groups), a group (start x
# or None, type, well net, devices); a pair of rows is PAIR with its lists
# ------------------------------------------------------------------------------
MIRROR_X = 12000
PAIR = "pair"

ROWS = [
    (True, PAIR), (False, PAIR),
    (True, PAIR), (False, PAIR),
    (True, [(0, "n", "vss", compare())]),
    (True, PAIR), (False, PAIR),
    (True, PAIR), (False, PAIR),
    (False, [(MIRROR_X - 9000, "p", "vddml", BIAS_P)]),
] + [(False, [(MIRROR_X, "p", "vddml", row)]) for row in mirror_rows()] + [
    (False, [(0, "n", "vss", BIAS_N[:8] + [TAP] + BIAS_N[8:9])]),
    (False, [(0, "n", "vss", BIAS_N[9:12] + [TAP] + BIAS_N[12:])]),
]
PAIRS = {0: (0, *storage(2)), 2: (0, *storage(1)),
         5: (0, PAIR1_N, PAIR1_P), 7: (6000, PAIR2_N, PAIR2_P)}

# ML2 leaves at the far end of the cell rows, where the second segment joins.
PINS = [(6, "ml2", 14200)]   # (channel, net, x)

# Sensed nets keep the tracks beside theirs empty and their columns two
# pitches clear, which keeps their coupling to other signals small.
QUIET = ["ml1", "ml2", "xsense1.s", "xsense2.s"]
SPACING = 2

# Latch nodes, whose coupling slows the latch, get wider column spacing too.
LATCH = [f"xsense{k}.{node}" for k in (1, 2) for node in ("y", "latn")]
LATCH += ["out1", "match", "en2_n"]

SUPPLY = {"vss", "vdd", "vddp", "vddml"}

PORTS = """bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2
bl2_2 bl2b_2 bl1_3 bl1b_3 bl2_3 bl2b_3 wl sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3
ml2 en1_n dis lat1 share en2 lat2 clamp match ibias sleep wake_boost vbp vbpc
vddml vddp vdd vss""".split()

# ------------------------------------------------------------------------------
# kit devices
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sense_core")
layer = {key: layout.layer(*spec) for key, spec in LAYER.items()}
made = {}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))


def device(kind, w, l):
    """One PCell variant with its active box, Metal1 strips and gate box."""
    key = (kind, w, l)
    if key not in made:
        cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                  {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        region = lambda name: db.Region(cell.begin_shapes_rec(layer[name]))
        strips = sorted(region("m1").merged().each(), key=lambda s: s.bbox().left)
        made[key] = (cell, region("activ").bbox(),
                     [s.bbox() for s in strips], region("poly").bbox())
    return made[key]


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
def fingers(w, limit=MAX_WIDTH):
    count = math.ceil(w * 1000 / limit - 1e-9)
    return [round(w / count, 3)] * count


terminals = []   # (row, side, net, strip or gate box, rising, x, joined gate)
placed = []      # (row, kind, x, cell, active)
taps = []        # (row, x, kind)
runs = {}        # pMOS actives after a tap, by that tap
last_tap = {}
stacks = []      # (row, left, right, width, length, gate lefts)
wells = []       # (row, well, left, right) of every pMOS group


def rising(index, side):
    return (side == "g") != ROWS[index][0]


def place_item(index, kind, x, item, limit=MAX_WIDTH):
    """Places a device or a stack with its left edge at x. Returns its right
    edge, its strips and its gates as (box, net)."""
    if len(item) == 6:
        w, l, drain, upper, lower, source = item
        width, length = round(w * 1000), round(l * 1000)
        gates = [x + STACK_END, x + STACK_END + length + STACK_MIDDLE]
        right = gates[1] + length + STACK_END
        stacks.append((index, x, right, width, length, gates))
        strips = [(db.Box(x + 70, 0, x + 230, width), drain),
                  (db.Box(right - 230, 0, right - 70, width), source)]
        return right, strips, [(db.Box(gate, -180, gate + length, width + 180), net)
                               for gate, net in zip(gates, (upper, lower))]
    w, l, d, g, s = item
    strips, gates = [], []
    for finger in fingers(w, limit):
        cell, active, boxes, gate = device(kind, finger, l)
        dx = x - active.left
        placed.append((index, kind, dx, cell, active))
        runs.setdefault(last_tap[index], []).append(active.moved(db.Vector(dx, 0)))
        strips += [(strip.moved(db.Vector(dx, 0)), net) for strip, net in zip(boxes, (d, s))]
        gates.append((gate.moved(db.Vector(dx, 0)), g))
        x = dx + active.right + GAP
    return x - GAP, strips, gates


def place_tap(index, x, kind, well):
    last_tap[index] = len(taps)
    taps.append((index, x, kind))
    return x + TAP_SIZE, (db.Box(x + 100, 20, x + 260, TAP_SIZE - 20),
                          "vss" if kind == "n" else well)


def place_rows():
    for index, (flipped, groups) in enumerate(ROWS):
        if groups == PAIR:
            if index in PAIRS:
                place_pair(index, *PAIRS[index])
            continue
        x = None
        for start, kind, well, items in groups:
            if start is not None and x is not None and x > start:
                raise SystemExit(f"row {index}: group at {start} overlaps")
            x = start if start is not None else x + SEGMENT
            left, right, last = x, None, None
            for item in [TAP, *items, TAP]:
                at = x if right is None else right + (TAP_GAP if TAP in (item, last) else GAP)
                if item == TAP:
                    right, strip = place_tap(index, at, kind, well)
                    strips, gates = [strip], []
                else:
                    right, strips, gates = place_item(index, kind, at, item)
                last = item
                for shape, net in strips:
                    terminals.append((index, "sd", net, shape, rising(index, "sd"),
                                      shape.center().x, None))
                for shape, net in gates:
                    terminals.append((index, "g", net, shape, rising(index, "g"),
                                      shape.center().x, None))
            x = right + TAP_GAP
            if kind == "p":
                wells.append((index, well, left, right))


def place_pair(index, start, nmos, pmos):
    """nMOS row index, flipped, under pMOS row index + 1. A pMOS given as
    ("join", position, gate, device) stands on that gate of the nMOS at that
    position in the list. Supplies of joined devices and of taps leave their
    pair outwards, everything else meets in the channel between the rows."""
    upper = index + 1
    items = []         # (row, strips, gates, joined)
    partners = {}      # nMOS gate centre: pMOS gate box
    state = {"n": [None, None], "p": [None, None]}   # right edge, last item
    well = {"net": None, "left": None}

    def next_x(kind, item):
        right, last = state[kind]
        return start if right is None else right + (TAP_GAP if TAP in (item, last) else GAP)

    def put(kind, at, item, joined=False):
        row = index if kind == "n" else upper
        if item == TAP:
            right, strip = place_tap(row, at, kind, "vss" if kind == "n" else well["net"])
            items.append((row, [strip], [], True))
        else:
            right, strips, gates = place_item(row, kind, at, item, MAX_WIDTH if joined else PAIR_WIDTH)
            items.append((row, strips, gates, joined and len(item) == 5))
        if kind == "p" and well["left"] is None:
            well["left"] = at
        state[kind] = [right, item]
        return items[-1]

    def gate_offset(kind, item, number):
        if len(item) == 6:
            return STACK_END + number * (round(item[1] * 1000) + STACK_MIDDLE) + round(item[1] * 500)
        cell, active, strips, gate = device(kind, item[0], item[1])
        return gate.center().x - active.left

    queue = list(pmos)

    def put_p_until(position):
        while queue and queue[0][0] != "join":
            item = queue.pop(0)
            if item[0] == "well":
                if well["net"] is not None:
                    wells.append((upper, well["net"], well["left"], state["p"][0]))
                    state["p"][0] += WELL_GAP + 2 * WELL - TAP_GAP
                well["net"], well["left"] = item[1], None
                continue
            put("p", next_x("p", item), item)

    for position, item in enumerate(nmos):
        put_p_until(position)
        if queue and queue[0][1] < position:
            raise SystemExit(f"pair {index}: join to {queue[0][1]} out of order")
        if not queue or queue[0][1] != position:
            put("n", next_x("n", item), item)
            continue
        _, _, number, pmos_item = queue.pop(0)
        gate = max(next_x("n", item) + gate_offset("n", item, number),
                   next_x("p", pmos_item) + gate_offset("p", pmos_item, 0))
        nmos_record = put("n", gate - gate_offset("n", item, number), item, True)
        _, _, gates, _ = put("p", gate - gate_offset("p", pmos_item, 0), pmos_item, True)
        partners[nmos_record[2][number][0].center().x] = gates[0][0]
    if queue and queue[0][0] == "join":
        raise SystemExit(f"pair {index}: join to {queue[0][1]} out of order")
    put_p_until(None)
    wells.append((upper, well["net"], well["left"], state["p"][0]))

    inner = {}   # leg x by net, rising and falling, for the jogs below
    below = {}   # the same under the nMOS row
    for row, strips, gates, outward in items:
        for shape, net in strips:
            up = row == index
            if outward and net in SUPPLY:
                up = not up
                if row == index:
                    below.setdefault(net, ([], []))[1].append(shape.center().x)
            else:
                inner.setdefault(net, ([], []))[0 if up else 1].append(shape.center().x)
            terminals.append((row, "sd", net, shape, up, shape.center().x, None))
    upper_gates = [shape.center().x for row, _, gates, _ in items if row == upper
                   for shape, _ in gates]
    lower_gates = [shape.center().x for row, _, gates, _ in items if row == index
                   for shape, _ in gates]
    for row, strips, gates, joined in items:
        for shape, net in gates:
            centre = shape.center().x
            if row == upper and joined:
                continue
            others = upper_gates if row == index else lower_gates
            if centre in partners and net in DOWNWARD:
                x = centre + jog(centre, net, below, 1)
                terminals.append((row, "point", net, shape, False, x, partners[centre]))
            elif centre in partners or (net in INWARD and all(abs(centre - other) >= 480
                                                              for other in others)):
                x = centre + jog(centre, net, inner, 2)
                terminals.append((row, "point", net, shape, row == index, x,
                                  partners.get(centre)))
            else:
                terminals.append((row, "g", net, shape, rising(row, "g"), centre, None))


def jog(centre, net, legs, ways):
    """Moves a gate contact off a drain line of another net beside it, or
    under a row off a drain leg of that row."""
    blocked, busy = [], []
    for side in (-1, 1):
        near = lambda xs: any(0 < side * (x - centre) < CLEAR for x in xs)
        blocked.append(any(other != net and (near(up) + near(down)) >= ways
                           for other, (up, down) in legs.items()))
        busy.append(any(other != net and (near(up) or near(down))
                        for other, (up, down) in legs.items()))
    if all(blocked):
        raise SystemExit(f"gate of {net} at {centre} sits between two drain lines")
    if not any(blocked) and busy[0] != busy[1]:
        blocked = busy
    return JOG if blocked[0] else -JOG if blocked[1] else 0


# ------------------------------------------------------------------------------
# channels and columns
# ------------------------------------------------------------------------------
split = set()    # (channel, net) whose legs from above and below take two tracks


def channel(index, up, net):
    """Channel k lies below row k. A split net is two items in one channel."""
    chan = index + 1 if up else index
    if (chan, net) in split:
        return chan, net + ("|up" if up else "|down")
    return chan, net


def net_of(label):
    return label.split("|")[0]


def spans():
    found, legs = {}, {}
    for index, side, net, shape, up, x, _ in terminals:
        key = channel(index, up, net)
        low, high = found.get(key, (x, x))
        found[key] = (min(low, x), max(high, x))
        legs.setdefault(key, []).append((x, "p" if side == "point" else "r" if up else "f"))
    for chan, net, x in PINS:
        key = (chan, net + "|down") if (chan, net) in split else (chan, net)
        low, high = found.get(key, (x, x))
        found[key] = (min(low, x), max(high, x))
        legs.setdefault(key, [])
    return found, legs


def columns(found):
    """One Metal3 column for each net on more than one item.

    Columns stand at least two pitches apart, those of quiet nets SPACING
    pitches from any other."""
    by_net = {}
    for (chan, label), span in found.items():
        by_net.setdefault(net_of(label), []).append((chan, span))
    taken, kept, result = {}, {}, {}
    for net, items in sorted(by_net.items(), key=lambda item: -len(item[1])):
        if len(items) < 2:
            continue
        chans = (min(c for c, _ in items), max(c for c, _ in items))
        low = max(span[0] for _, span in items)
        high = min(span[1] for _, span in items)
        aim = (low + high) / 2 if low <= high else sorted(
            (span[0] + span[1]) // 2 for _, span in items)[len(items) // 2]
        slot = round(aim / TRACK)
        spread = SPACING if net in QUIET + LATCH else 1
        clear = lambda table, at: all(c[1] < chans[0] or c[0] > chans[1]
                                      for c in table.get(at, []))
        for step in range(1000):
            trial = slot + (step + 1) // 2 * (1 if step % 2 else -1)
            if clear(kept, trial) and all(clear(taken, trial + side)
                                          for side in range(-spread, spread + 1)):
                break
        taken.setdefault(trial, []).append(chans)
        for side in range(-spread, spread + 1):
            if net in QUIET + LATCH:
                kept.setdefault(trial + side, []).append(chans)
        result[net] = trial * TRACK
        for key in [key for key in found if net_of(key[1]) == net]:
            x0, x1 = found[key]
            found[key] = (min(x0, result[net]), max(x1, result[net]))
    return result


def above(upper, lower, legs):
    """Whether item upper must lie a track over item lower, because a leg
    coming down to upper, or its gate contact, passes a leg rising to lower."""
    return upper != lower and any(
        abs(x - u) < CLEAR for x, high in legs[upper] if high != "r"
        for u, low in legs[lower] if low != "f" and (high, low) != ("p", "p"))


def pack(found, legs):
    """Track number inside its channel for every item, counted from below.

    Items are taken in an order where every item that must lie over another
    comes after it, each on the lowest free track over those. An item on a
    loop of such needs, or with legs of its own that cannot pass, is split
    in two, and the caller packs again."""
    tracks, failed = {}, []
    by_chan = {}
    for key in found:
        by_chan.setdefault(key[0], []).append(key)
    for chan, keys in by_chan.items():
        below = {key: [other for other in keys if above(key, other, legs)] for key in keys}
        order, left = [], sorted(keys, key=lambda key: found[key][0])
        while left:
            ready = [key for key in left if all(other in order for other in below[key])]
            if not ready:
                mixed = [key for key in left if {kind for _, kind in legs[key]} >= {"r", "f"}
                         or any(kind == "p" for _, kind in legs[key])]
                failed.append((chan, (mixed or left)[0][1]))
                break
            order.append(ready[0])
            left.remove(ready[0])
        used = {}
        for key in order:
            x0, x1 = found[key]
            x1 = max(x1, x0 + 800)
            quiet = net_of(key[1]) in QUIET and chan - 1 not in PAIRS

            def free(number, near):
                return all(s1 + 2 * PAD + 400 < x0 or x1 + 2 * PAD + 400 < s0
                           for s0, s1, q in used.get(number, []) if near or q)

            number = max([tracks[other] + 1 for other in below[key]], default=0)
            while not (free(number, True) and all(free(number + side, quiet)
                                                  for side in (-1, 1))):
                number += 1
            tracks[key] = number
            used.setdefault(number, []).append((x0, x1, quiet))
    return tracks, sorted(set(failed))


# ------------------------------------------------------------------------------
# heights
# ------------------------------------------------------------------------------
def heights(tracks):
    """Bottom of every row and the height of every track."""
    count = {}
    for (chan, _), number in tracks.items():
        count[chan] = max(count.get(chan, 0), number + 1)
    height = {}
    for index, kind, dx, cell, active in placed:
        height[index] = max(height.get(index, TAP_SIZE), active.height())
    for index, left, right, width, length, gates in stacks:
        height[index] = max(height.get(index, TAP_SIZE), width)
    need = {"g": RISE, "point": POINT, "sd": DROP}
    lower, upper = {0: EDGE}, {}
    for index, side, net, shape, up, x, _ in terminals:
        table, chan = (lower, index + 1) if up else (upper, index)
        table[chan] = max(table.get(chan, DROP), need[side])
        # A gate contact in a channel keeps clear of the drains of the row
        # across, and under a pair also of its gate ends.
        if side == "point":
            table, chan = (upper, index + 1) if up else (lower, index)
            far = POINT + 180 if up != (index in PAIRS) else POINT
            table[chan] = max(table.get(chan, DROP), far)
    bottoms, track_y = [], {}
    y = 0
    for index in range(len(ROWS) + 1):
        tracks_here = count.get(index, 0)
        below, above_ = lower.get(index, DROP), upper.get(index, DROP)
        for number in range(tracks_here):
            track_y[(index, number)] = y + below + number * TRACK
        if index == len(ROWS):
            break
        bottom = y + (below + (tracks_here - 1) * TRACK + above_ if tracks_here
                      else max(below, above_, 600))
        for row, well, left, right in wells:
            if row != index:
                continue
            for other, other_well, other_left, other_right in wells:
                if other >= index or left > other_right + WELL_GAP or right < other_left - WELL_GAP:
                    continue
                space = WELL_GAP if other_well != well else 700
                bottom = max(bottom, bottoms[other] + height[other] + 2 * WELL + space)
        bottoms.append(bottom)
        y = bottom + height[index]
    return bottoms, height, track_y


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
def via(name, x, y):
    box(name, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)


def route():
    place_rows()
    for attempt in range(30):
        found, legs = spans()
        column = columns(found)
        tracks, failed = pack(found, legs)
        if not failed:
            return found, legs, column, tracks
        split.update(failed)
    raise SystemExit(f"channels do not pack: {failed}")


def draw():
    found, legs, column, tracks = route()
    bottoms, height, track_y = heights(tracks)
    level = lambda key: track_y[(key[0], tracks[key])]

    for index, kind, dx, cell, active in placed:
        top.insert(db.CellInstArray(cell.cell_index(),
                                    db.Trans(db.Vector(dx, bottoms[index] - active.bottom))))

    for index, x, kind in taps:
        y = bottoms[index]
        box("activ", x, y, x + TAP_SIZE, y + TAP_SIZE)
        box("cont", x + 100, y + 100, x + 260, y + 260)
        box("m1", x + 100, y + 20, x + 260, y + TAP_SIZE - 20)
        if kind == "n":
            box("psd", x - 100, y - 100, x + TAP_SIZE + 100, y + TAP_SIZE + 100)

    for index, left, right, width, length, gates in stacks:
        y = bottoms[index]
        box("activ", left, y, right, y + width)
        for gate in gates:
            box("poly", gate, y - 180, gate + length, y + width + 180)
        contacts = max(1, (width + 40) // 340)
        for edge in (left + 70, right - 230):
            box("m1", edge, y, edge + 160, y + width)
            for step in range(contacts):
                bottom = y + (width - 160) // 2 + (2 * step - contacts + 1) * 170
                box("cont", edge, bottom, edge + 160, bottom + 160)

    # Wells of one net in neighbouring rows join across the channel.
    for index, well, left, right in wells:
        low, high = bottoms[index] - WELL, bottoms[index] + height[index] + WELL
        box("nwell", left - WELL, low, right + WELL, high)
        for other, other_well, other_left, other_right in wells:
            if other == index + 1 and other_well == well:
                x0, x1 = max(left, other_left), min(right, other_right)
                if x1 - x0 > 620:
                    box("nwell", x0 - WELL, high - 10, x1 + WELL, bottoms[other] - WELL + 10)

    # One pSD box over each run of pMOS, since the PCells' own boxes sit
    # closer than the pSD spacing.
    for tap, actives in runs.items():
        index, _, kind = taps[tap]
        if kind == "p":
            y = bottoms[index]
            box("psd", min(a.left for a in actives) - 180, y - 300,
                max(a.right for a in actives) + 180,
                y + max(a.height() for a in actives) + 300)

    # A gate contact beside a drain of its own net shares that drain's via.
    vias = {}
    for index, side, net, shape, up, x, partner in terminals:
        y = level(channel(index, up, net))
        base = bottoms[index]
        if side == "sd":
            if up:
                box("m1", shape.left, min(base + shape.top, y - PAD), shape.right, y)
            else:
                box("m1", shape.left, y, shape.right, max(base + shape.bottom, y + PAD))
            box("m1", x - PAD, y - PAD, x + PAD, y + PAD)
        elif side == "g":
            centre, half = shape.center().x, max(150, shape.width() // 2)
            if up:
                contact = y - 300
                box("poly", shape.left, base + shape.top - 10, shape.right, contact)
                box("m1", x - PAD, contact - 130, x + PAD, y + PAD)
            else:
                contact = y + 300
                box("poly", shape.left, contact, shape.right, base + shape.bottom + 10)
                box("m1", x - PAD, y - PAD, x + PAD, contact + 130)
            box("poly", centre - half, contact - 150, centre + half, contact + 150)
            box("cont", centre - 80, contact - 80, centre + 80, contact + 80)
        else:
            if partner:
                box("poly", shape.left, base + shape.top - 10, shape.right,
                    bottoms[index + 1] + partner.bottom + 10)
            if up:
                box("poly", shape.left, base + shape.top - 10, shape.right, y + 150)
            else:
                box("poly", shape.left, y - 150, shape.right, base + shape.bottom + 10)
            box("poly", min(shape.left, x - 150), y - 150, max(shape.right, x + 150), y + 150)
            box("cont", x - 80, y - 80, x + 80, y + 80)
            box("m1", x - PAD - 20, y - PAD, x + PAD + 20, y + PAD)
        if not any(abs(x - other) < CLEAR for other in vias.get(y, [])):
            via("via1", x, y)
            vias.setdefault(y, []).append(x)

    # Legs of one net too close to pass each other are bridged on their track.
    for key, xs in legs.items():
        xs = sorted(x for x, _ in xs)
        for a, b in zip(xs, xs[1:]):
            if b - a < CLEAR:
                box("m1", a, level(key) - PAD, b, level(key) + PAD)

    for key, number in tracks.items():
        x0, x1 = found[key]
        if x1 - x0 < 500:
            middle = (x0 + x1) // 10 * 5
            x0, x1 = middle - 250, middle + 250
        y = track_y[(key[0], number)]
        box("m2", x0 - PAD, y - 100, x1 + PAD, y + 100)
        if net_of(key[1]) in column:
            via("via2", column[net_of(key[1])], y)

    for net, x in column.items():
        ys = [level(key) for key in tracks if net_of(key[1]) == net]
        box("m3", x - 100, min(ys) - PAD, x + 100, max(ys) + PAD)

    pinned = {net: (chan, x) for chan, net, x in PINS}
    for net in PORTS:
        key = min(key for key in tracks if net_of(key[1]) == net)
        if net in pinned:
            chan, x0 = pinned[net]
            key = min(key for key in tracks if key[0] == chan and net_of(key[1]) == net)
        else:
            x0 = found[key][0]
        y = level(key)
        box("m2pin", x0 - PAD, y - 100, x0 + PAD, y + 100)
        top.shapes(layer["m2pin"]).insert(db.Text(net, db.Trans(db.Vector(x0, y))))


draw()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
area = top.bbox().width() * top.bbox().height() / 1e6
print(f"sense_core: {len(placed)} devices, {top.bbox().width() / 1000:.1f} x "
      f"{top.bbox().height() / 1000:.1f} um, {area:.0f} um2 -> {OUT}")
