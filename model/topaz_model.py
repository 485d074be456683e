# ------------------------------------------------------------------------------
# topaz_model.py  search energy, timing and error rates of topaz-match
# ------------------------------------------------------------------------------
"""The model of the macro, built from block results (model/blocks.py) and the
array bench's case. Charges are in C, currents in A, times in s, voltages in V.

The sense-inverter noise comes from .noise at its trip point, integrated up to
the sense window's bandwidth. ngspice has no periodic noise analysis, so the
noise, and the error rates that use it, are estimates."""

import math

import numpy as np

DIGITS = 16
FIRST  = 4                   # digits 0..3 form the first segment
STORE  = {"1": (1, 0), "0": (0, 1), "X": (0, 0), "N": (1, 1)}
KEY    = {"1": (1, 0), "0": (0, 1), "X": (0, 0)}


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# matching
# ------------------------------------------------------------------------------

def digit_matches(stored, key):
    """A digit misses when a stored 1 meets SLB or a stored second bit meets SL."""
    d1, d2 = STORE[stored]
    sl, slb = KEY[key]
    return not (d1 and slb) and not (d2 and sl)


def outcome(stored, key):
    """miss1: the first segment misses; miss2: only the second misses; match: both match."""
    if not all(digit_matches(s, k) for s, k in zip(stored[:FIRST], key[:FIRST], strict=True)):
        return "miss1"
    if not all(digit_matches(s, k) for s, k in zip(stored[FIRST:], key[FIRST:], strict=True)):
        return "miss2"
    return "match"


def line_transition(before, after):
    """Kind of search-line move of one digit between two keys.

    idle: no line moves; rise: one line rises (X to 0 or 1); swap: one line
    rises and the other falls (0 to 1, 1 to 0); fall: one line falls (to X).
    """
    if before == after:
        return "idle"
    if before == "X":
        return "rise"
    if after == "X":
        return "fall"
    return "swap"


# ------------------------------------------------------------------------------
# energy
# ------------------------------------------------------------------------------

def slice_energy(charges, kind, vddml, vdd):
    """Energy of one word's sense slice in a search with that outcome: Q_ml * VDDML + Q_p * VDD."""
    return charges[f"slice_{kind}_ml"] * vddml + charges[f"slice_{kind}_p"] * vdd


def line_energy(line_charges, before_key, key, vdd):
    """Energy of the search-line drivers: the sum over digits of the charge of each digit's move, times VDD."""
    return vdd * sum(line_charges[line_transition(b, a)] for b, a in zip(before_key, key, strict=True))


def static_energy(static, cells, period, vddml, vdd, ibias):
    """Energy of the idle blocks and the bias over one cycle.

    E = T * (VDDML * I_bias_legs + VDD * (sum of cell leakage + replica cells
    + decoder + 32 bit-line drivers + header) + VDD * IBIAS)
    """
    leakage = sum(count * static[f"c_{kind}"] for kind, count in cells["storage"].items())
    leakage += cells["replica"] * static["rep"]
    leakage += static["dec"] + static["pdec"] + cells["bit_line_drivers"] * static["bl"] + static["sw"]
    return period * (vddml * static["mlb"] + vdd * leakage + vdd * ibias)


def search_energy(blocks, words, before_key, key, counts, period, vddml, vdd, ibias):
    """Energy of one search: the words' slices, the replica, sense timing, search lines and the idle blocks."""
    charges = blocks["search"]["charge"]
    energy = sum(slice_energy(charges, outcome(word, key), vddml, vdd) for word in words)
    energy += charges["replica_ml"] * vddml + charges["replica_p"] * vdd
    energy += charges["timing_p"] * vdd
    energy += line_energy(blocks["line_charge"], before_key, key, vdd)
    energy += static_energy(blocks["static"], counts, period, vddml, vdd, ibias)
    return energy


def ml_supply_ratio(blocks, words, period, vddml):
    """VDDML energy with every word missing in its first segment over every word matching.

    ratio = (N Q_ml(miss1) + Q_ml(replica) + T I_bias_legs) / (N Q_ml(match) + Q_ml(replica) + T I_bias_legs)
    """
    charges = blocks["search"]["charge"]
    common = charges["replica_ml"] + period * blocks["static"]["mlb"]
    missed = len(words) * charges["slice_miss1_ml"] + common
    matched = len(words) * charges["slice_match_ml"] + common
    return missed * vddml / (matched * vddml)


def cell_counts(words):
    """Storage cells of the array by the digit that they hold, with the replica and drivers."""
    storage = {"one": 0, "zero": 0, "mask": 0}
    names = {"1": "one", "0": "zero", "X": "mask", "N": "one"}
    for word in words:
        for digit in word:
            storage[names[digit]] += 1
    return {"storage": storage, "replica": DIGITS, "bit_line_drivers": 2 * DIGITS}


# ------------------------------------------------------------------------------
# line charging
# ------------------------------------------------------------------------------

def capacitance(caps, level):
    """Line capacitance at a line voltage, interpolated between the levels simulated."""
    return float(np.interp(level, caps["levels_v"], caps["farads"]))


def start_level(c_line, c_near, c_source, source_drop, vddml):
    """Line voltage just after the enable opens.

    The node between cascode and enable (c_near) and the mirror drains
    (c_source) sit at VDDML while the source is off; on enable c_near joins
    the line and the drains fall by source_drop:
    V0 = (c_near * VDDML + c_source * source_drop) / (c_line + c_near)
    """
    return (c_near * vddml + c_source * source_drop) / (c_line + c_near)


def charge_time(levels, current, caps, start, stop, extra=0.0, steps=400):
    """Time for a source to carry a line from start to stop: t = integral of C(V) dV / I(V)."""
    if stop <= start:
        return 0.0
    grid = np.linspace(start, stop, steps + 1)
    amps = np.interp(grid, levels, current)
    if np.any(amps <= 0):
        raise ModelError(f"the source gives no current below {stop:.3f} V")
    farads = np.array([capacitance(caps, level) for level in grid]) + extra
    values = farads / amps
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def level_after(levels, current, farads, start, duration, steps=400):
    """Line voltage after a source has charged a fixed capacitance for a time: dV/dt = I(V) / C."""
    level = start
    step = duration / steps
    for _ in range(steps):
        level += step * float(np.interp(level, levels, current)) / farads
    return level


def shared_level(c_first, v_first, c_second, v_second):
    """Voltage of two lines joined by the share switch: V = (C1 V1 + C2 V2) / (C1 + C2)."""
    return (c_first * v_first + c_second * v_second) / (c_first + c_second)


def search_time(blocks, vddml):
    """Search delay by step, for the replica, which ends both windows.

    Logic steps (search-line edge to en1, each line's trip-point crossing to
    done, done1 to share, done2 to lat2) are the search deck's own; the two
    line rises come from capacitance, source current and trip point.
    """
    dc, caps, steps = blocks["dc"], blocks["caps"], blocks["search"]["steps"]
    levels = np.array(dc["line_v"])
    trip1, trip2 = dc["rep1_trip_v"], dc["rep2_trip_v"]
    c1 = capacitance(caps["replica_ml1"], 0.0)
    c2 = capacitance(caps["replica_ml2"], 0.0)
    near1, near2 = capacitance(caps["word_sb1"], vddml / 2), capacitance(caps["word_sb2"], vddml / 2)
    drains1, drains2 = capacitance(caps["word_sa1"], vddml / 2), capacitance(caps["word_sa2"], vddml / 2)
    drop1 = vddml - float(np.interp(0.0, levels, dc["rep1_sa_v"]))
    drop2 = vddml - float(np.interp(0.0, levels, dc["rep2_sa_v"]))

    # first segment
    start1 = start_level(c1, near1, drains1, drop1, vddml)
    rise1 = charge_time(levels, dc["rep1_a"], caps["replica_ml1"], start1, trip1, extra=near1)

    # second segment: alone from done1 to share, then joined with the first
    gap = steps["share"] - steps["done1"]
    start2 = start_level(c2, near2, drains2, drop2, vddml)
    before_share = level_after(levels, dc["rep2_a"], c2 + near2, start2, gap)
    joined = shared_level(c1, trip1, c2 + near2, before_share)
    total = {"levels_v": caps["replica_ml2"]["levels_v"],
             "farads": [c + capacitance(caps["replica_ml1"], level)
                        for c, level in zip(caps["replica_ml2"]["farads"], caps["replica_ml2"]["levels_v"])]}
    rise2 = gap + charge_time(levels, dc["rep2_a"], total, joined, trip2, extra=near2)

    parts = {
        "start": steps["en1"],
        "ml1": rise1,
        "sense1": steps["done1"] - steps["rep_ml1"],
        "share": steps["share"] - steps["done1"],
        "ml2": rise2 - gap,
        "sense2": steps["done2"] - steps["rep_ml2"],
        "latch": steps["lat2"] - steps["done2"],
    }
    parts["total"] = sum(parts.values())
    return parts, {"start1": start1, "joined": joined, "slope1": float(np.interp(trip1, levels, dc["rep1_a"])) / (c1 + near1),
                   "slope2": float(np.interp(trip2, levels, dc["rep2_a"])) / (c2 + c1 + near2)}


# ------------------------------------------------------------------------------
# spread and noise
# ------------------------------------------------------------------------------

def spread(samples, level):
    """Relative sigma of word-to-replica source current, and sigma of the trip-point difference, per segment.

    Both are taken over the mismatch samples of the blocks alone; the bias is
    common to word and replica, so only their own devices count.
    """
    if len(samples) < 2:
        raise ModelError("the spread needs two mismatch samples or more")
    result = {}
    for segment in (1, 2):
        ratios = [np.interp(level, sample["line_v"], sample[f"src{segment}_a"]) /
                  np.interp(level, sample["line_v"], sample[f"rep{segment}_a"]) for sample in samples]
        trips = [sample[f"src{segment}_trip_v"] - sample[f"rep{segment}_trip_v"] for sample in samples]
        result[f"current{segment}"] = float(np.std(ratios, ddof=1) / np.mean(ratios))
        result[f"trip{segment}"] = float(np.std(trips, ddof=1))
    return result


def integrated_noise(frequency, density, bandwidth):
    """RMS input noise: the square root of the integral of the noise density squared up to the bandwidth."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    inside = frequency <= bandwidth
    if np.count_nonzero(inside) < 2:
        raise ModelError("the noise run holds fewer than two points inside the window's bandwidth")
    power = density[inside] ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency[inside])) / 2))


def window_bandwidth(window):
    """Noise bandwidth of a sense window of length T: 1 / (2 T)."""
    return 1.0 / (2.0 * window)


def tail(margin, sigma):
    """Probability that a Gaussian error of sigma exceeds the margin: Q(margin / sigma)."""
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2.0)))


def log10_tail(margin):
    """log10 of Q(margin), by the asymptotic series where erfc underflows:
    Q(x) = exp(-x^2 / 2) / (x sqrt(2 pi)) * (1 - 1/x^2 + 3/x^4)."""
    if margin < 30:
        return math.log10(tail(margin, 1.0))
    series = 1 - margin ** -2 + 3 * margin ** -4
    return (-margin ** 2 / 2) / math.log(10) - math.log10(margin * math.sqrt(2 * math.pi)) + math.log10(series)


def timing_sigma(rise, slope, current_sigma, trip_sigma, noise):
    """Sigma of a line's crossing time against the replica's.

    sigma_t^2 = (t_rise * sigma_I/I)^2 + (sigma_dVtrip / slope)^2 + (sqrt(2) * v_noise / slope)^2
    """
    return math.sqrt((rise * current_sigma) ** 2 + (trip_sigma / slope) ** 2 + (math.sqrt(2.0) * noise / slope) ** 2)


def miss_level(levels, source, miss):
    """Highest level of a line with one missing digit: where the source current meets the miss current."""
    difference = np.asarray(source) - np.asarray(miss)
    below = np.nonzero(difference <= 0)[0]
    if not len(below):
        raise ModelError("one missing digit never holds its line against the source")
    index = below[0]
    if index == 0:
        return float(levels[0])
    return float(np.interp(0.0, [difference[index], difference[index - 1]], [levels[index], levels[index - 1]]))


def worst(*candidates):
    """The worse of (name, margin in sigma) pairs: the smaller margin."""
    return min(candidates, key=lambda pair: pair[1])


def error_rates(blocks, parts, shape):
    """False-miss and false-match probability of the critical word, with their margins in sigma."""
    dc, caps, steps = blocks["dc"], blocks["caps"], blocks["search"]["steps"]
    levels = np.array(dc["line_v"])
    spreads = spread(blocks["samples"], dc["src1_trip_v"] / 2)
    noise = integrated_noise(blocks["noise"]["frequency_hz"], blocks["noise"]["density_v_rthz"],
                             window_bandwidth(parts["ml1"]))

    # false miss: a matching word, loaded and fed as the replica, must cross
    # before its latch closes, so its margin is the replica's sense-node
    # crossing to the latch's closing edge
    margin1 = steps["lat1"] - steps["rep_s1"]
    margin2 = steps["lat2"] - steps["rep_s2"]
    sigma1 = timing_sigma(parts["ml1"], shape["slope1"], spreads["current1"], spreads["trip1"], noise)
    sigma2 = timing_sigma(parts["ml2"], shape["slope2"], spreads["current2"], spreads["trip2"], noise)
    miss = worst(("ml1", margin1 / sigma1), ("ml2", margin2 / sigma2))

    # false match: one missing digit must hold its line under the trip point
    hold1 = miss_level(levels, dc["src1_a"], dc["miss_a"])
    held = miss_level(levels, dc["src2_a"], dc["miss_a"])
    joined = shared_level(capacitance(caps["word_ml1"], 0.0), dc["src1_trip_v"], capacitance(caps["word_ml2"], 0.0), held)
    hold2 = max(held, joined)
    volts1 = math.sqrt(spreads["trip1"] ** 2 + 2 * noise ** 2)
    volts2 = math.sqrt(spreads["trip2"] ** 2 + 2 * noise ** 2)
    match = worst(("ml1", (dc["src1_trip_v"] - hold1) / volts1), ("ml2", (dc["src2_trip_v"] - hold2) / volts2))

    return {
        "noise_v": noise, "spread": spreads,
        "window_margin1": margin1, "window_margin2": margin2, "timing_sigma1": sigma1, "timing_sigma2": sigma2,
        "miss_hold1": hold1, "miss_hold2": hold2,
        "false_miss_sigma": miss[1], "false_miss_segment": miss[0], "false_miss_log10": log10_tail(miss[1]),
        "false_match_sigma": match[1], "false_match_segment": match[0], "false_match_log10": log10_tail(match[1]),
    }


# ------------------------------------------------------------------------------
# the whole prediction
# ------------------------------------------------------------------------------

def predict(blocks, plan, vddml, vdd, ibias):
    """Energy per search, ML supply ratio, search time and error rates for the array case."""
    words = list(plan["words"])
    period = plan["period_ns"] * 1e-9
    counts = cell_counts(words)
    searches = sorted(plan["searches"], key=lambda search: search["edge_ns"])
    rewrite = plan["rewritten"]
    rewritten_at = max(write["edge_ns"] for write in plan["writes"] if write["address"] == rewrite["address"])
    before = "X" * DIGITS
    energies = []
    for search in searches:
        if search["edge_ns"] > rewritten_at:
            words[rewrite["address"]] = rewrite["word"]
        flags = [int(outcome(word, search["key"]) == "match") for word in words]
        if flags != search["expected"]:
            raise ModelError(f"the model's flags differ from the case's in the search at {search['edge_ns']} ns")
        if search["counted"]:
            energies.append(search_energy(blocks, words, before, search["key"], counts, period, vddml, vdd, ibias))
        before = search["key"]
    if not energies:
        raise ModelError("the case counts no search for energy")
    parts, shape = search_time(blocks, vddml)
    return {
        "energy": float(np.mean(energies)), "energies": energies,
        "ml_ratio": ml_supply_ratio(blocks, words, period, vddml),
        "time": parts, "errors": error_rates(blocks, parts, shape),
    }
