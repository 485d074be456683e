# ------------------------------------------------------------------------------
# topaz_model.py  search energy, timing and error rates of topaz-match
# ------------------------------------------------------------------------------
"""The model of the macro, built from block results (model/blocks.py) and the
array bench's case. Charges are in C, currents in A, times in s, voltages in V.

The energy is an accounting of measured block charges by the case's outcome
counts. The noise comes from .noise (the sense inverter's input noise and the
source's output current noise); ngspice has no periodic noise analysis, so
the noise, and the error rates that use it, are estimates."""

import math
import random

import numpy as np
from scipy import interpolate, special, stats

DIGITS = 16
WORDS  = 16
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


def random_keys(count, seed):
    """Keys of 1 and 0 digits, each drawn fairly with a fixed seed, so each search line toggles with probability one half."""
    pick = random.Random(seed)
    return ["".join(pick.choice("10") for _ in range(DIGITS)) for _ in range(count)]


def random_key_energy(blocks, words, keys, counts, period, vddml, vdd, ibias):
    """Mean energy of the searches of a key sequence, each taken after the one before it."""
    if len(keys) < 2:
        raise ModelError("random keys need two keys or more")
    energies = [search_energy(blocks, words, before, key, counts, period, vddml, vdd, ibias)
                for before, key in zip(keys[:-1], keys[1:])]
    return float(np.mean(energies))


# ------------------------------------------------------------------------------
# line charging
# ------------------------------------------------------------------------------

def capacitance(caps, level):
    """Line capacitance at a line voltage, interpolated between the levels simulated."""
    return float(np.interp(level, caps["levels_v"], caps["farads"]))


def without_trip(caps, trip, guard):
    """The capacitance curve with the levels within guard of the trip point left out.

    The inverter's gain multiplies its gate-to-drain capacitance near the trip
    point; in a search that charge is drawn after the line has crossed, while
    the inverter slews, so the curve is bridged across the trip point.
    """
    levels, farads = np.asarray(caps["levels_v"]), np.asarray(caps["farads"])
    keep = np.abs(levels - trip) > guard
    if np.count_nonzero(keep & (levels < trip)) < 1 or np.count_nonzero(keep & (levels > trip)) < 1:
        raise ModelError("the capacitance curve has no level on one side of the trip point")
    return {"levels_v": levels[keep].tolist(), "farads": farads[keep].tolist()}


def source_gain(step, dc, label):
    """A source's current in the step deck over its DC current at the same held level, against time.

    The mirror drains, the cascode node and the bias lines move as the
    enables switch, so a source gives more than its DC current for a while
    after it opens and tapers as it closes: I(V, t) = I_dc(V) * g(t).
    """
    level = step["level_v"]
    current = float(np.interp(level, dc["line_v"], dc[f"{label}_a"]))
    if current <= 0:
        raise ModelError(f"the {label} source gives no current at the step deck's level")
    return np.asarray(step["time_s"]), np.asarray(step[f"{label}_a"]) / current


def shared_level(c_first, v_first, c_second, v_second):
    """Voltage of two lines joined by a switch: V = (C1 V1 + C2 V2) / (C1 + C2)."""
    return (c_first * v_first + c_second * v_second) / (c_first + c_second)


def pair_current(pair, first, second):
    """Current of the pass pair from ML1 to ML2, bilinear in its table (rows ML2, columns ML1)."""
    levels = pair["levels"]
    x = min(max(first, levels[0]), levels[-1])
    y = min(max(second, levels[0]), levels[-1])
    i = min(int(np.searchsorted(levels, x, side="right")) - 1, len(levels) - 2)
    j = min(int(np.searchsorted(levels, y, side="right")) - 1, len(levels) - 2)
    u = (x - levels[i]) / (levels[i + 1] - levels[i])
    w = (y - levels[j]) / (levels[j + 1] - levels[j])
    table = pair["current"]
    return float((1 - u) * (1 - w) * table[j, i] + u * (1 - w) * table[j, i + 1]
                 + (1 - u) * w * table[j + 1, i] + u * w * table[j + 1, i + 1])


def window(lines, moments, scale1=1.0, scale2=1.0, shift2=0.0, miss1=None, miss2=None, steps=6000):
    """Both lines of one word through a sense window, by Heun steps of a fixed count.

    C1(V1) dV1/dt = I1(V1) g1(t) - I_pair(V1, V2) - I_miss1(V1)          from start
    C2(V2) dV2/dt = I2(V2) g2(t - shift2) + I_pair(V1, V2) - I_miss2(V2)   pair from share
    Both lines start from the levels that the search deck gives them when
    the window opens (lines["initial"]). g1 and g2 are the sources' gains through
    their enable edges (source_gain); the enable's inner node joins line 1
    until off1 and line 2 from on2. scale1 and scale2 scale the source
    currents; shift2 moves the second source's start, as a word's own
    first-segment crossing does.
    """
    levels = lines["levels"]
    zero = np.zeros_like(levels)
    miss1 = zero if miss1 is None else np.asarray(miss1)
    miss2 = zero if miss2 is None else np.asarray(miss2)
    start, stop = moments["start"], moments["stop"]
    off1, on2, share = moments["off1"], moments["on2"] + shift2, moments["share"]
    gain1, gain2 = lines["gain1"], lines["gain2"]

    def slope(regime, v1, v2):
        first_on, second_on = regime < off1, regime >= on2
        i1 = scale1 * float(np.interp(v1, levels, lines["current1"]) * np.interp(regime, *gain1))
        i2 = scale2 * float(np.interp(v2, levels, lines["current2"]) * np.interp(regime - shift2, *gain2))
        c1 = float(np.interp(v1, *lines["cap1"])) + (float(np.interp(v1, levels, lines["near1"])) if first_on else 0.0)
        c2 = float(np.interp(v2, *lines["cap2"])) + (float(np.interp(v2, levels, lines["near2"])) if second_on else 0.0)
        ip = pair_current(lines["pair"], v1, v2) if regime >= share else 0.0
        return ((i1 - ip - float(np.interp(v1, levels, miss1))) / c1,
                (i2 + ip - float(np.interp(v2, levels, miss2))) / c2)

    # the switching moments lie on the grid, and each step takes the regime of its midpoint
    events = [moment for moment in (off1, on2, share) if start < moment < stop]
    time = np.unique(np.concatenate([np.linspace(start, stop, steps + 1), events]))
    v1, v2 = (float(level) for level in lines["initial"])
    first, second = np.full(len(time), v1), np.full(len(time), v2)
    for index in range(len(time) - 1):
        t, step = time[index], time[index + 1] - time[index]
        regime = t + step / 2
        k1 = slope(regime, v1, v2)
        k2 = slope(regime, v1 + step * k1[0], v2 + step * k1[1])
        v1 += step * (k1[0] + k2[0]) / 2
        v2 += step * (k1[1] + k2[1]) / 2
        first[index + 1], second[index + 1] = v1, v2
    return {"time": time, "ml1": first, "ml2": second}


def rising(time, values, level, after=-math.inf):
    """First moment after a time at which values rise through level, linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] > after and values[index - 1] < level <= values[index]:
            return float(time[index - 1] + (level - values[index - 1]) * (time[index] - time[index - 1])
                         / (values[index] - values[index - 1]))
    return None


def follower_load(dc, caps, side, segment, vddml):
    """Load of a source's inner nodes on its line, against line voltage.

    The enable's inner node (sb) and the mirror drains (sa) move with the
    line only as far as their DC levels do, so each adds its capacitance
    times its slope against the line: C_sb dVsb/dV + C_sa dVsa/dV. At low
    line levels the enable is saturated and sb hardly moves; near VDDML it
    is in triode and sb follows the line.
    """
    levels = np.asarray(dc["line_v"])
    load = np.zeros_like(levels)
    for node in ("sb", "sa"):
        slope = np.gradient(np.asarray(dc[f"{side}{segment}_{node}_v"]), levels)
        load += capacitance(caps[f"word_{node}{segment}"], vddml / 2) * np.clip(slope, 0.0, None)
    return load


def line_inputs(blocks, vddml, side, guard=0.1):
    """The line equations' inputs for the replica (side 'rep') or a word (side 'src')."""
    dc, caps, step = blocks["dc"], blocks["caps"], blocks["step"]
    levels = np.array(dc["line_v"])
    trip1, trip2 = dc[f"{side}1_trip_v"], dc[f"{side}2_trip_v"]
    owner = "replica" if side == "rep" else "word"
    cap1 = without_trip(caps[f"{owner}_ml1"], trip1, guard)
    cap2 = without_trip(caps[f"{owner}_ml2"], trip2, guard)
    pair = blocks["pair"]
    return {
        "levels": levels, "current1": np.array(dc[f"{side}1_a"]), "current2": np.array(dc[f"{side}2_a"]),
        "gain1": source_gain(step, dc, f"{side}1"), "gain2": source_gain(step, dc, f"{side}2"),
        "cap1": (cap1["levels_v"], cap1["farads"]), "cap2": (cap2["levels_v"], cap2["farads"]),
        "near1": follower_load(dc, caps, side, 1, vddml), "near2": follower_load(dc, caps, side, 2, vddml),
        "trip1": trip1, "trip2": trip2, "c1": capacitance(cap1, 0.0), "c2": capacitance(cap2, 0.0),
        "pair": {"levels": np.array(pair["levels_v"]), "current": np.array(pair["current_a"])},
        "initial": tuple(blocks["search"]["start_levels"][side]),
    }


def window_moments(steps):
    """Moments of the replica's window from the search deck, after the search-line edge.

    The line starts once en1_n is on and dis is off; it is followed for
    twice the window so that the second segment's crossing is inside.
    """
    start = max(steps["en1"], steps["dis_off"])
    return {"start": start, "off1": steps["en1_off"], "on2": steps["en2"], "share": steps["share"],
            "out1": steps["word_out1"], "en2": steps["en2_on"], "stop": steps["lat2"] + (steps["lat2"] - start)}


def second_start(moments, shift1):
    """Move of a word's second-source start when its own out1 rises shift1 later.

    en2_n = NAND(out1, en2) falls one gate after the later of its inputs, so
    the word's own first-segment crossing moves its second source only while
    its out1 comes after the shared en2 edge.
    """
    own, shared = moments["out1"], moments["en2"]
    return max(own + shift1, shared) - max(own, shared)


def crossings_of(lines, moments, **options):
    """Trip-point crossings of both lines: ML1 after start, ML2 after share."""
    trace = window(lines, moments, **options)
    first = rising(trace["time"], trace["ml1"], lines["trip1"])
    second = rising(trace["time"], trace["ml2"], lines["trip2"], moments["share"])
    if first is None or second is None:
        raise ModelError("a matching line never reaches its trip point inside the window")
    return first, second, trace


def search_time(blocks, vddml):
    """Search delay by step, for the replica, which ends both windows.

    Logic steps (search-line edge to the line's start, each line's trip-point
    crossing to done, done1 to share, done2 to lat2) are the search deck's own;
    the two line rises come from the line equations of window().
    """
    steps = blocks["search"]["steps"]
    lines = line_inputs(blocks, vddml, "rep")
    moments = window_moments(steps)
    first, second, trace = crossings_of(lines, moments)
    parts = {
        "start": moments["start"],
        "ml1": first - moments["start"],
        "sense1": steps["done1"] - steps["rep_ml1"],
        "share": steps["share"] - steps["done1"],
        "ml2": second - moments["share"],
        "sense2": steps["done2"] - steps["rep_ml2"],
        "latch": steps["lat2"] - steps["done2"],
    }
    parts["total"] = sum(parts.values())
    shape = {
        "lines": lines, "moments": moments, "first": first, "second": second,
        "deck_ml1": steps["rep_ml1"] - moments["start"], "deck_ml2": steps["rep_ml2"] - steps["share"],
        "ml1_at_off": float(np.interp(moments["off1"], trace["time"], trace["ml1"])),
        "ml2_at_share": float(np.interp(moments["share"], trace["time"], trace["ml2"])),
    }
    return parts, shape


def sensitivities(lines, moments, epsilon=0.01, shift=5e-12):
    """Crossing-time sensitivities by central differences of the line equations.

    ml1_current1 = dt1/d(I1/I1); ml2_current1 = dt2/d(I1/I1), through the
    charge shared by the pass pair and, while out1 is later than en2, the
    second source's start; ml2_current2 = dt2/d(I2/I2); ml2_start = dt2/dt1
    through the second source's start alone (second_start).
    """
    def times(**options):
        first, second, _ = crossings_of(lines, moments, **options)
        return first, second

    first, _ = times()
    early1, _ = times(scale1=1 + epsilon)
    late1, _ = times(scale1=1 - epsilon)
    _, early2 = times(scale1=1 + epsilon, shift2=second_start(moments, early1 - first))
    _, late2 = times(scale1=1 - epsilon, shift2=second_start(moments, late1 - first))
    _, fast2 = times(scale2=1 + epsilon)
    _, slow2 = times(scale2=1 - epsilon)
    _, before = times(shift2=second_start(moments, -shift))
    _, after = times(shift2=second_start(moments, shift))
    return {"ml1_current1": (early1 - late1) / (2 * epsilon), "ml2_current1": (early2 - late2) / (2 * epsilon),
            "ml2_current2": (fast2 - slow2) / (2 * epsilon), "ml2_start": (after - before) / (2 * shift)}


def trip_slopes(lines):
    """Slope of each line at its trip point: dV/dt = I(Vtrip) / (C(Vtrip) + C_near)."""
    slopes = {}
    for segment in (1, 2):
        trip = lines[f"trip{segment}"]
        current = float(np.interp(trip, lines["levels"], lines[f"current{segment}"]))
        slopes[segment] = current / (float(np.interp(trip, *lines[f"cap{segment}"]))
                                     + float(np.interp(trip, lines["levels"], lines[f"near{segment}"])))
    return slopes


# ------------------------------------------------------------------------------
# spread and noise
# ------------------------------------------------------------------------------

def sigma_bound(sigma, count, confidence=0.95):
    """Upper end of the two-sided confidence interval of a sigma from count samples:
    sigma * sqrt((n - 1) / chi2((1 - confidence) / 2, n - 1))."""
    if count < 2:
        raise ModelError("a sigma needs two samples or more")
    return sigma * math.sqrt((count - 1) / stats.chi2.ppf((1 - confidence) / 2, count - 1))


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


def spread(samples, level):
    """Sigmas over the mismatch samples of the blocks alone, per segment, with their 95% upper bounds.

    current: word-to-replica source current, relative; trip: word-to-replica
    trip point; source: the word's own source current, relative; word_trip:
    the word's own trip point; hold: the level at which one missing digit
    holds the word's line. The bias is common to word and replica, so only
    their own devices count.
    """
    if len(samples) < 2:
        raise ModelError("the spread needs two mismatch samples or more")
    nominal = {}
    for segment in (1, 2):
        ratios = [np.interp(level, sample["line_v"], sample[f"src{segment}_a"]) /
                  np.interp(level, sample["line_v"], sample[f"rep{segment}_a"]) for sample in samples]
        own = [np.interp(level, sample["line_v"], sample[f"src{segment}_a"]) for sample in samples]
        trips = [sample[f"src{segment}_trip_v"] - sample[f"rep{segment}_trip_v"] for sample in samples]
        word_trips = [sample[f"src{segment}_trip_v"] for sample in samples]
        holds = [miss_level(sample["line_v"], sample[f"src{segment}_a"], sample["miss_a"]) for sample in samples]
        nominal[f"current{segment}"] = float(np.std(ratios, ddof=1) / np.mean(ratios))
        nominal[f"source{segment}"] = float(np.std(own, ddof=1) / np.mean(own))
        nominal[f"trip{segment}"] = float(np.std(trips, ddof=1))
        nominal[f"word_trip{segment}"] = float(np.std(word_trips, ddof=1))
        nominal[f"hold{segment}"] = float(np.std(holds, ddof=1))
    bound = {name: sigma_bound(value, len(samples)) for name, value in nominal.items()}
    return {"nominal": nominal, "bound": bound, "count": len(samples)}


def integrated_noise(frequency, density, bandwidth):
    """RMS input noise: the square root of the integral of the noise density squared up to the bandwidth."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    inside = frequency < bandwidth
    if np.count_nonzero(inside) < 2 or bandwidth > frequency[-1]:
        raise ModelError("the noise run does not cover the window's bandwidth")
    grid = np.append(frequency[inside], bandwidth)
    power = np.append(density[inside] ** 2, np.interp(bandwidth, frequency, density ** 2))
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


def window_bandwidth(window):
    """Noise bandwidth of a sense window of length T: 1 / (2 T)."""
    return 1.0 / (2.0 * window)


def line_noise(frequency, density, duration, farads, points=20000):
    """RMS voltage that a current noise leaves on a line that integrates it for a time T.

    v^2 = (1 / C^2) * integral of S_i(f) (sin(pi f T) / (pi f))^2 df, with
    S_i the one-sided density squared. Outside the run's band the density is
    held: below it the weight is T^2, above it sin^2 averages one half, which
    adds S_i(f_top) / (2 pi^2 f_top).
    """
    frequency, density = np.asarray(frequency), np.asarray(density)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ModelError("the current-noise spectrum is too short, unordered or not positive")
    top = min(frequency[-1], 50.0 / duration)
    grid = np.linspace(frequency[0], top, points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = (np.sin(math.pi * grid * duration) / (math.pi * grid)) ** 2
    values = power * weight
    variance = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    variance += power[0] * duration ** 2 * grid[0] + power[-1] / (2 * math.pi ** 2 * top)
    return float(math.sqrt(variance)) / farads


def log10_tail(margin):
    """log10 of Q(margin), the Gaussian tail beyond margin sigmas, without underflow."""
    return float(special.log_ndtr(-margin)) / math.log(10)


def macro_log10(log10_rates, count):
    """log10 of the chance that at least one of count words fails, each word failing in any of its rates:
    P = 1 - prod(1 - p)^count."""
    rates = np.asarray(log10_rates, dtype=float)
    if rates.max() > -15:
        return math.log10(-math.expm1(count * float(np.sum(np.log1p(-10.0 ** rates)))))
    # 1 - (1 - p)^n equals n * sum(p) to far better than the doubles' precision here
    top = rates.max()
    return math.log10(count) + top + math.log10(float(np.sum(10.0 ** (rates - top))))


def worst(*candidates):
    """The worse of (name, margin in sigma) pairs: the smaller margin."""
    return min(candidates, key=lambda pair: pair[1])


# ------------------------------------------------------------------------------
# error rates
# ------------------------------------------------------------------------------

def timing_sigmas(sense, slopes, sigmas, noise):
    """Sigma of each line's crossing time against the replica's.

    sigma_t1^2 = (dt1/de1 s_I1)^2 + (s_trip1 / k1)^2 + 2 (v_inv1^2 + v_src1^2) / k1^2
    sigma_t2^2 = (dt2/de1 s_I1)^2 + (dt2/dt1 * s_trip1 / k1)^2 + (dt2/de2 s_I2)^2
                 + (s_trip2 / k2)^2 + 2 (v_inv2^2 + v_src2^2) / k2^2
    k is the line's slope at its trip point; the noise counts twice, for the
    word and for the replica. dt2/dt1 is zero while the word's out1 comes
    before en2 (second_start).
    """
    k1, k2 = slopes[1], slopes[2]
    first = math.sqrt((sense["ml1_current1"] * sigmas["current1"]) ** 2 + (sigmas["trip1"] / k1) ** 2
                      + 2 * (noise["inverter1"] ** 2 + noise["source1"] ** 2) / k1 ** 2)
    second = math.sqrt((sense["ml2_current1"] * sigmas["current1"]) ** 2
                       + (sense["ml2_start"] * sigmas["trip1"] / k1) ** 2
                       + (sense["ml2_current2"] * sigmas["current2"]) ** 2 + (sigmas["trip2"] / k2) ** 2
                       + 2 * (noise["inverter2"] ** 2 + noise["source2"] ** 2) / k2 ** 2)
    return {1: first, 2: second}


def level_sigmas(peak_sense, sigmas, noise):
    """Sigma of a missing line's highest level against its own trip point.

    sigma_v1^2 = s_wordtrip1^2 + s_hold1^2 + v_inv1^2 + v_src1^2
    sigma_v2^2 = s_wordtrip2^2 + s_hold2^2 + (dV2/de1 s_source1)^2 + v_inv2^2 + v_src2^2
    dV2/de1 is the second line's peak against the first source, whose charge
    is shared into it.
    """
    first = math.sqrt(sigmas["word_trip1"] ** 2 + sigmas["hold1"] ** 2 + noise["inverter1"] ** 2 + noise["source1"] ** 2)
    second = math.sqrt(sigmas["word_trip2"] ** 2 + sigmas["hold2"] ** 2 + (peak_sense * sigmas["source1"]) ** 2
                       + noise["inverter2"] ** 2 + noise["source2"] ** 2)
    return {1: first, 2: second}


def missing_peaks(blocks, vddml, moments, epsilon=0.01):
    """Highest level of a word's line with one missing digit, and the second line's peak against I1.

    A first-segment miss holds ML1 until en1_n turns off and never shares;
    a second-segment miss follows a matching first segment through share.
    """
    lines = line_inputs(blocks, vddml, "src")
    miss = np.array(blocks["dc"]["miss_a"])
    alone = dict(moments, on2=math.inf, share=math.inf)
    first = window(lines, alone, miss1=miss)
    peak1 = float(np.max(first["ml1"][first["time"] <= moments["off1"]]))

    def peak2(scale):
        trace = window(lines, moments, scale1=scale, miss2=miss)
        return float(np.max(trace["ml2"][trace["time"] >= moments["share"]]))

    sense = (peak2(1 + epsilon) - peak2(1 - epsilon)) / (2 * epsilon)
    return {1: peak1, 2: peak2(1.0)}, sense, lines


def error_rates(blocks, parts, shape, vddml):
    """False-miss and false-match margins of each segment, in sigma, and their rates per search of the macro.

    The margins of a matching word are its sense-node crossings to done1 and
    done2 in the search deck, as the mismatch bench takes them; the latch
    closes later, so the rates are upper bounds on that account. Each rate
    is given at the sampled sigmas and at their 95% upper bounds.
    """
    dc, steps, noise_runs = blocks["dc"], blocks["search"]["steps"], blocks["noise"]
    lines, moments = shape["lines"], shape["moments"]
    spreads = spread(blocks["samples"], dc["src1_trip_v"] / 2)
    slopes = trip_slopes(lines)
    sense = sensitivities(lines, moments)

    # noise: sense inverter up to the window's bandwidth, source current on its line over its own rise
    on_time = {1: parts["ml1"], 2: shape["second"] - moments["on2"]}
    rise = {1: parts["ml1"], 2: parts["ml2"]}
    noise = {}
    for segment in (1, 2):
        inverter, source = noise_runs[f"inverter{segment}"], noise_runs[f"source{segment}"]
        noise[f"inverter{segment}"] = integrated_noise(inverter["frequency_hz"], inverter["density"],
                                                       window_bandwidth(rise[segment]))
        noise[f"source{segment}"] = line_noise(source["frequency_hz"], source["density"], on_time[segment],
                                               lines[f"c{segment}"] + float(lines[f"near{segment}"][0]))

    # false miss
    margins = {1: steps["done1"] - steps["word_s1"], 2: steps["done2"] - steps["word_s2"]}

    # false match
    peaks, peak_sense, word_lines = missing_peaks(blocks, vddml, moments)
    headroom = {segment: word_lines[f"trip{segment}"] - peaks[segment] for segment in (1, 2)}

    result = {"noise": noise, "spread": spreads, "sensitivity": sense, "slopes": slopes,
              "window_margin1": margins[1], "window_margin2": margins[2],
              "miss_peak1": peaks[1], "miss_peak2": peaks[2], "peak_sensitivity": peak_sense}
    for case in ("nominal", "bound"):
        sigmas = spreads[case]
        timing = timing_sigmas(sense, slopes, sigmas, noise)
        volts = level_sigmas(peak_sense, sigmas, noise)
        miss = {segment: margins[segment] / timing[segment] for segment in (1, 2)}
        match = {segment: headroom[segment] / volts[segment] for segment in (1, 2)}
        result[case] = {
            "timing_sigma1": timing[1], "timing_sigma2": timing[2], "level_sigma1": volts[1], "level_sigma2": volts[2],
            "false_miss_sigma1": miss[1], "false_miss_sigma2": miss[2],
            "false_match_sigma1": match[1], "false_match_sigma2": match[2],
            "false_miss_log10": macro_log10([log10_tail(miss[1]), log10_tail(miss[2])], WORDS),
            "false_match_log10": macro_log10([max(log10_tail(match[1]), log10_tail(match[2]))], WORDS),
        }
    return result


# ------------------------------------------------------------------------------
# the whole prediction
# ------------------------------------------------------------------------------

RANDOM_SEARCHES = 64
RANDOM_SEED     = 20261224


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
    keys = random_keys(RANDOM_SEARCHES + 1, RANDOM_SEED)
    parts, shape = search_time(blocks, vddml)
    return {
        "energy": float(np.mean(energies)), "energies": energies,
        "random_energy": random_key_energy(blocks, words, keys, counts, period, vddml, vdd, ibias),
        "ml_ratio": ml_supply_ratio(blocks, words, period, vddml),
        "time": parts, "shape": shape, "errors": error_rates(blocks, parts, shape, vddml),
    }
