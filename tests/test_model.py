# ------------------------------------------------------------------------------
# test_model.py  known answers of the model's equations and readers
# ------------------------------------------------------------------------------
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks                      # noqa: E402
import run_model                   # noqa: E402
import topaz_model as model        # noqa: E402

FF, UA, NS = 1e-15, 1e-6, 1e-9


# ------------------------------------------------------------------------------
# matching and counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stored, key, expected", [
    ("1", "1", True), ("1", "0", False), ("0", "1", False), ("0", "0", True),
    ("X", "1", True), ("X", "0", True), ("1", "X", True), ("N", "1", False), ("N", "0", False), ("N", "X", True),
])
def test_digit_matches(stored, key, expected):
    assert model.digit_matches(stored, key) is expected


def test_outcome_by_segment():
    key = "1010101010101010"
    assert model.outcome("0010101010101010", key) == "miss1"
    assert model.outcome("1011101010101010", key) == "miss1"     # digit 3 is the first segment's last
    assert model.outcome("1010101010101011", key) == "miss2"
    assert model.outcome("1010101010101010", key) == "match"
    assert model.outcome("0010101010101011", key) == "miss1"


@pytest.mark.parametrize("before, after, kind", [
    ("1", "1", "idle"), ("X", "X", "idle"), ("X", "1", "rise"), ("X", "0", "rise"),
    ("1", "0", "swap"), ("0", "1", "swap"), ("1", "X", "fall"), ("0", "X", "fall"),
])
def test_line_transition(before, after, kind):
    assert model.line_transition(before, after) == kind


def test_cell_counts():
    counts = model.cell_counts(["10XN", "0011"])
    assert counts["storage"] == {"one": 4, "zero": 3, "mask": 1}
    assert counts["replica"] == 16 and counts["bit_line_drivers"] == 32


# ------------------------------------------------------------------------------
# energy
# ------------------------------------------------------------------------------

CHARGES = {"slice_miss1_ml": 10 * FF, "slice_miss1_p": 2 * FF, "slice_miss2_ml": 40 * FF, "slice_miss2_p": 20 * FF,
           "slice_match_ml": 60 * FF, "slice_match_p": 30 * FF, "replica_ml": 50 * FF, "replica_p": 5 * FF,
           "timing_p": 100 * FF}
LINES = {"idle": 0.0, "rise": 50 * FF, "swap": 70 * FF, "fall": 10 * FF}
STATIC = {"mlb": 4 * UA, "dec": 1 * UA, "pdec": 0.0, "bl": 0.5 * UA, "rep": 0.0, "sw": 0.0,
          "c_one": 0.01 * UA, "c_zero": 0.02 * UA, "c_mask": 0.0}


def toy_blocks():
    return {"search": {"charge": dict(CHARGES)}, "line_charge": dict(LINES), "static": dict(STATIC)}


def test_slice_energy_weights_each_supply():
    # unequal supplies catch a swapped pair
    assert model.slice_energy(CHARGES, "miss2", 1.0, 1.5) == pytest.approx(40e-15 * 1.0 + 20e-15 * 1.5, rel=1e-9, abs=0)
    assert model.slice_energy(CHARGES, "match", 1.5, 1.0) == pytest.approx(60e-15 * 1.5 + 30e-15 * 1.0, rel=1e-9, abs=0)


def test_line_energy_counts_each_move():
    # digit 0 rises, digit 1 swaps, digit 2 falls, digit 3 stays
    assert model.line_energy(LINES, "X100", "10X0", 1.2) == pytest.approx(1.2 * (50 + 70 + 10) * FF, rel=1e-9, abs=0)


def test_static_energy():
    cells = {"storage": {"one": 10, "zero": 5, "mask": 0}, "replica": 16, "bit_line_drivers": 32}
    period = 5 * NS
    leakage = 10 * 0.01 * UA + 5 * 0.02 * UA + 1 * UA + 32 * 0.5 * UA
    expected = period * (1.1 * 4 * UA + 1.2 * leakage + 1.2 * 10 * UA)
    assert model.static_energy(STATIC, cells, period, 1.1, 1.2, 10 * UA) == pytest.approx(expected, rel=1e-9, abs=0)


def test_search_energy_sums_its_parts():
    words = ["0000", "1111"]
    key = "1111"
    cells = {"storage": {"one": 4, "zero": 4, "mask": 0}, "replica": 16, "bit_line_drivers": 32}
    energy = model.search_energy(toy_blocks(), [w + "1" * 12 for w in words], "X" * 4 + "1" * 12, key + "1" * 12,
                                 cells, 5 * NS, 1.1, 1.2, 10 * UA)
    slices = (10 * 1.1 + 2 * 1.2) * FF + (60 * 1.1 + 30 * 1.2) * FF
    rest = (50 * 1.1 + 5 * 1.2 + 100 * 1.2) * FF + 1.2 * 4 * 50 * FF
    static = 5 * NS * (1.1 * 4 * UA + 1.2 * (4 * 0.01 * UA + 4 * 0.02 * UA + 1 * UA + 32 * 0.5 * UA) + 1.2 * 10 * UA)
    assert energy == pytest.approx(slices + rest + static, rel=1e-9, abs=0)


def test_ml_supply_ratio():
    words = ["0" * 16] * 16
    period = 5 * NS
    common = 50 * FF + period * 4 * UA
    expected = (16 * 10 * FF + common) / (16 * 60 * FF + common)
    assert model.ml_supply_ratio(toy_blocks(), words, period, 1.2) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected < 0.5


def test_ml_supply_ratio_rises_when_a_missing_word_charges_its_second_line():
    blocks_ = toy_blocks()
    base = model.ml_supply_ratio(blocks_, ["0" * 16] * 16, 5 * NS, 1.2)
    blocks_["search"]["charge"]["slice_miss1_ml"] = 50 * FF
    assert model.ml_supply_ratio(blocks_, ["0" * 16] * 16, 5 * NS, 1.2) > base + 0.2


# ------------------------------------------------------------------------------
# line charging
# ------------------------------------------------------------------------------

CAPS = {"levels_v": [0.0, 1.0], "farads": [10 * FF, 30 * FF]}


def test_capacitance_interpolates():
    assert model.capacitance(CAPS, 0.25) == pytest.approx(15 * FF, rel=1e-9, abs=0)
    assert model.capacitance(CAPS, 2.0) == pytest.approx(30 * FF, rel=1e-9, abs=0)


def test_without_trip_bridges_the_trip_point():
    caps = {"levels_v": [0.4, 0.5, 0.6, 0.7, 0.8], "farads": [20 * FF, 20 * FF, 90 * FF, 24 * FF, 24 * FF]}
    bridged = model.without_trip(caps, 0.6, 0.05)
    assert bridged["levels_v"] == [0.4, 0.5, 0.7, 0.8]
    assert model.capacitance(bridged, 0.6) == pytest.approx(22 * FF, rel=1e-9, abs=0)
    with pytest.raises(model.ModelError):
        model.without_trip(caps, 0.75, 0.1)


def test_source_gain():
    step = {"level_v": 0.3, "time_s": [0.0, 1 * NS, 2 * NS], "src1_a": [0.0, 30 * UA, 15 * UA]}
    dc = {"line_v": [0.0, 0.3, 0.6], "src1_a": [22 * UA, 15 * UA, 10 * UA]}
    time, gain = model.source_gain(step, dc, "src1")
    assert list(time) == [0.0, 1 * NS, 2 * NS]
    assert gain == pytest.approx([0.0, 2.0, 1.0], rel=1e-12, abs=0)
    dc["src1_a"] = [22 * UA, 0.0, 10 * UA]
    with pytest.raises(model.ModelError):
        model.source_gain(step, dc, "src1")


def test_follower_load():
    # sb follows the line at half its slope, sa at a tenth
    levels = np.round(np.arange(0, 1.21, 0.01), 2)
    dc = {"line_v": levels.tolist(), "src1_sb_v": (0.7 + 0.5 * levels).tolist(), "src1_sa_v": (0.9 + 0.1 * levels).tolist()}
    caps = {"word_sb1": cap_curve(2 * FF), "word_sa1": cap_curve(10 * FF)}
    load = model.follower_load(dc, caps, "src", 1, 1.2)
    assert load == pytest.approx(np.full(len(levels), 0.5 * 2 * FF + 0.1 * 10 * FF), rel=1e-9, abs=0)
    # a node that falls as the line rises gives no charge to it
    dc["src1_sa_v"] = (0.9 - 0.1 * levels).tolist()
    assert model.follower_load(dc, caps, "src", 1, 1.2) == pytest.approx(np.full(len(levels), 1 * FF), rel=1e-9, abs=0)


def test_shared_level():
    assert model.shared_level(20 * FF, 0.6, 40 * FF, 0.0) == pytest.approx(0.2, rel=1e-9, abs=0)
    assert model.shared_level(40 * FF, 0.6, 20 * FF, 0.0) == pytest.approx(0.4, rel=1e-9, abs=0)


PAIR_GRID = np.round(np.arange(0, 1.4, 0.05), 2)


def linear_pair(first, second):
    """A pair table of first * V1 - second * V2, rows by V2."""
    return {"levels": PAIR_GRID, "current": first * PAIR_GRID[None, :] - second * PAIR_GRID[:, None]}


def test_pair_current_axes():
    pair = linear_pair(100 * UA, 40 * UA)
    assert model.pair_current(pair, 0.33, 0.12) == pytest.approx(100 * UA * 0.33 - 40 * UA * 0.12, rel=1e-9, abs=0)
    assert model.pair_current(pair, 0.12, 0.33) == pytest.approx(100 * UA * 0.12 - 40 * UA * 0.33, rel=1e-9, abs=0)


def flat(farads):
    return ([0.1 * step for step in range(1, 12)], [farads] * 11)


def bare_lines(**changes):
    levels = np.round(np.arange(0, 1.21, 0.01), 2)
    lines = {"levels": levels, "current1": np.zeros_like(levels), "current2": np.zeros_like(levels),
             "gain1": (np.array([-1.0, 10 * NS]), np.ones(2)), "gain2": (np.array([-1.0, 10 * NS]), np.ones(2)),
             "cap1": flat(20 * FF), "cap2": flat(40 * FF), "near1": np.zeros_like(levels), "near2": np.zeros_like(levels),
             "trip1": 0.6, "trip2": 0.65, "pair": linear_pair(0.0, 0.0), "initial": (0.0, 0.0)}
    lines.update(changes)
    return lines


def test_window_shares_through_the_pair():
    # 400 uA for 50 ps takes ML1 to 1 V; then V1 - V2 decays with tau = 1 / (G (1/C1 + 1/C2)); C1 V1 + C2 V2 holds
    conductance = 0.5e-3
    levels = np.round(np.arange(0, 1.21, 0.01), 2)
    pulse = (np.array([-1.0, 0.05 * NS, 0.05 * NS + 1e-18, 10 * NS]), np.array([1.0, 1.0, 0.0, 0.0]))
    lines = bare_lines(pair=linear_pair(conductance, conductance), current1=np.full_like(levels, 400 * UA), gain1=pulse)
    moments = {"start": 0.0, "off1": 0.0, "on2": math.inf, "share": 0.1 * NS, "stop": 1.0 * NS}
    trace = model.window(lines, moments)
    tau = 1 / (conductance * (1 / (20 * FF) + 1 / (40 * FF)))
    difference = math.exp(-0.05 * NS / tau)
    first = (20 + 40 * difference) / 60
    assert float(np.interp(0.15 * NS, trace["time"], trace["ml1"])) == pytest.approx(first, rel=1e-3, abs=0)
    assert float(np.interp(0.15 * NS, trace["time"], trace["ml2"])) == pytest.approx(first - difference, rel=1e-3, abs=0)
    assert trace["ml1"][-1] == pytest.approx(1 / 3, rel=1e-4, abs=0)
    assert float(np.interp(0.09 * NS, trace["time"], trace["ml1"])) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_window_drops_the_inner_nodes_at_off1():
    # ML1 charged to 1 V by 50 ps, source off at 0.1 ns, then one missing digit discharges it with tau = C1 / G
    levels = np.round(np.arange(0, 1.21, 0.01), 2)
    conductance = 0.2e-3
    pulse = (np.array([-1.0, 0.05 * NS, 0.05 * NS + 1e-18, 10 * NS]), np.array([1.0, 1.0, 0.0, 0.0]))
    lines = bare_lines(current1=np.full_like(levels, 400 * UA), gain1=pulse, near1=np.full_like(levels, 20 * FF))
    moments = {"start": 0.0, "off1": 0.1 * NS, "on2": math.inf, "share": math.inf, "stop": 1.0 * NS}
    trace = model.window(lines, moments, miss1=conductance * levels)
    expected = math.exp(-0.2 * NS * conductance / (20 * FF))
    at_off = float(np.interp(0.1 * NS, trace["time"], trace["ml1"]))
    assert float(np.interp(0.3 * NS, trace["time"], trace["ml1"])) == pytest.approx(at_off * expected, rel=1e-3, abs=0)


def test_window_starts_from_the_initial_levels():
    # 20 uA on 20 fF adds 0.5 V in 0.5 ns to the 0.1 V that ML1 opens with; ML2 has no source and holds its 0.05 V
    levels = np.round(np.arange(0, 1.21, 0.01), 2)
    lines = bare_lines(current1=np.full_like(levels, 20 * UA), initial=(0.1, 0.05))
    moments = {"start": 0.0, "off1": math.inf, "on2": math.inf, "share": math.inf, "stop": 1.0 * NS}
    trace = model.window(lines, moments)
    assert trace["ml1"][0] == pytest.approx(0.1, rel=1e-12, abs=0)
    assert float(np.interp(0.5 * NS, trace["time"], trace["ml1"])) == pytest.approx(0.6, rel=1e-6, abs=0)
    assert trace["ml2"][-1] == pytest.approx(0.05, rel=1e-12, abs=0)


def test_rising():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.4, 0.8, 0.2])
    assert model.rising(time, values, 0.6) == pytest.approx(1.5, rel=1e-9, abs=0)
    assert model.rising(time, values, 0.9) is None
    assert model.rising(time, values, 0.1, after=2.5) is None


# a window with constant sources and no pair current, whose crossings are known
VDDML = 1.2
I1, I2 = 20 * UA, 30 * UA
C1, C2, N1, N2, D1, D2 = 20 * FF, 40 * FF, 2 * FF, 3 * FF, 10 * FF, 20 * FF
MISS = 1e-3                                    # one missing digit, A/V
STEPS = {"sl": 0.0, "sld": 0.01 * NS, "en1": 0.15 * NS, "dis_off": 0.2 * NS, "done1": 0.85 * NS, "en1_off": 1.0 * NS,
         "en2": 0.9 * NS, "lat1": 0.95 * NS, "share": 1.1 * NS, "done2": 1.75 * NS, "lat2": 1.9 * NS, "match": 1.8 * NS,
         "rep_s1": 0.7 * NS, "rep_s2": 1.6 * NS, "word_s1": 0.7 * NS, "word_s2": 1.55 * NS,
         "rep_ml1": 0.64 * NS, "rep_ml2": 1.7 * NS, "en2_on": 0.3 * NS, "word_out1": 0.85 * NS}
CROSS1 = 0.2 * NS + C1 * 0.6 / I1
CROSS2 = 0.9 * NS + C2 * 0.65 / I2


def dc_result(ratio1=1.0, ratio2=1.0, trip1=0.0, trip2=0.0):
    levels = np.round(np.arange(0, 1.21, 0.01), 2)
    flat_current = np.ones_like(levels)
    return {"line_v": levels.tolist(),
            "src1_a": (I1 * ratio1 * flat_current).tolist(), "rep1_a": (I1 * flat_current).tolist(),
            "src2_a": (I2 * ratio2 * flat_current).tolist(), "rep2_a": (I2 * flat_current).tolist(),
            "src1_trip_v": 0.6 + trip1, "rep1_trip_v": 0.6, "src2_trip_v": 0.65 + trip2, "rep2_trip_v": 0.65,
            "src1_sa_v": [VDDML - 0.2] * len(levels), "rep1_sa_v": [VDDML - 0.2] * len(levels),
            "src2_sa_v": [VDDML - 0.1] * len(levels), "rep2_sa_v": [VDDML - 0.1] * len(levels),
            "src1_sb_v": [VDDML - 0.3] * len(levels), "rep1_sb_v": [VDDML - 0.3] * len(levels),
            "src2_sb_v": [VDDML - 0.3] * len(levels), "rep2_sb_v": [VDDML - 0.3] * len(levels),
            "miss_a": (MISS * levels).tolist()}


def cap_curve(farads):
    levels = [round(0.05 * step, 2) for step in range(1, 24)]
    return {"levels_v": levels, "farads": [farads] * len(levels)}


FREQUENCY = np.logspace(6, 11, 101)
DENSITY = {"inverter1": 10e-9, "inverter2": 20e-9, "source1": 2e-12, "source2": 3e-12}


def window_blocks():
    caps = {"word_ml1": cap_curve(C1), "replica_ml1": cap_curve(C1), "word_ml2": cap_curve(C2), "replica_ml2": cap_curve(C2),
            "word_sb1": cap_curve(N1), "word_sb2": cap_curve(N2), "word_sa1": cap_curve(D1), "word_sa2": cap_curve(D2)}
    samples = [dc_result(1.02, 1.03, 0.005, 0.008), dc_result(0.98, 0.97, -0.005, -0.008)]
    noise = {name: {"frequency_hz": FREQUENCY.tolist(), "density": [value] * len(FREQUENCY)} for name, value in DENSITY.items()}
    pair = {"levels_v": PAIR_GRID.tolist(), "current_a": np.zeros((len(PAIR_GRID), len(PAIR_GRID))).tolist()}
    return {"dc": dc_result(), "caps": caps, "pair": pair, "samples": samples, "noise": noise,
            "search": {"steps": dict(STEPS), "start_levels": {"rep": [0.0, 0.0], "src": [0.0, 0.0]}}, "step": step_result()}


def step_result(off1=1.0 * NS, on2=0.9 * NS, rise=1e-15):
    """A step deck whose sources give their DC current at 0.3 V, the first until off1, the second from on2."""
    time = [-1 * NS, on2 - rise, on2, off1 - rise, off1, 10 * NS]
    time, first, second = sorted(time), [], []
    for moment in time:
        first.append(I1 if moment < off1 else 0.0)
        second.append(I2 if moment >= on2 else 0.0)
    return {"level_v": 0.3, "time_s": time, "src1_a": first, "rep1_a": first, "src2_a": second, "rep2_a": second}


def test_search_time_known_answer():
    parts, shape = model.search_time(window_blocks(), VDDML)
    expected = {"start": 0.2 * NS, "ml1": CROSS1 - 0.2 * NS, "sense1": 0.21 * NS, "share": 0.25 * NS,
                "ml2": CROSS2 - 1.1 * NS, "sense2": 0.05 * NS, "latch": 0.15 * NS}
    for name, value in expected.items():
        assert parts[name] == pytest.approx(value, rel=1e-6, abs=0), name
    assert parts["total"] == pytest.approx(sum(expected.values()), rel=1e-6, abs=0)
    assert shape["ml1_at_off"] == pytest.approx(I1 * 0.8 * NS / C1, rel=1e-6, abs=0)
    assert shape["ml2_at_share"] == pytest.approx(I2 * 0.2 * NS / C2, rel=1e-6, abs=0)
    assert shape["deck_ml1"] == pytest.approx(0.44 * NS, rel=1e-9, abs=0)
    assert shape["deck_ml2"] == pytest.approx(0.6 * NS, rel=1e-9, abs=0)


def test_search_time_from_the_search_decks_start_levels():
    blocks_ = window_blocks()
    blocks_["search"]["start_levels"] = {"rep": [0.12, 0.05], "src": [0.0, 0.0]}
    parts, shape = model.search_time(blocks_, VDDML)
    assert parts["ml1"] == pytest.approx(C1 * (0.6 - 0.12) / I1, rel=1e-6, abs=0)
    assert parts["ml2"] == pytest.approx(0.9 * NS + C2 * (0.65 - 0.05) / I2 - 1.1 * NS, rel=1e-6, abs=0)
    assert shape["ml1_at_off"] == pytest.approx(0.12 + I1 * 0.8 * NS / C1, rel=1e-6, abs=0)
    assert shape["ml2_at_share"] == pytest.approx(0.05 + I2 * 0.2 * NS / C2, rel=1e-6, abs=0)


def test_search_time_follows_en1_off_and_the_pair():
    # en1_n turning off before the crossing stops the first line short of its trip point
    blocks_ = window_blocks()
    blocks_["step"] = step_result(off1=0.5 * NS)
    with pytest.raises(model.ModelError):
        model.search_time(blocks_, VDDML)

    # charge shared through a conducting pair raises the second line at share
    blocks_ = window_blocks()
    conductance = 0.2e-3
    table = conductance * (PAIR_GRID[None, :] - PAIR_GRID[:, None])
    blocks_["pair"]["current_a"] = table.tolist()
    parts, shape = model.search_time(blocks_, VDDML)
    assert parts["ml2"] < CROSS2 - 1.1 * NS - 0.05 * NS


def test_sensitivities_known_answer():
    blocks_ = window_blocks()
    lines = model.line_inputs(blocks_, VDDML, "rep")
    sense = model.sensitivities(lines, model.window_moments(STEPS))
    assert sense["ml1_current1"] == pytest.approx(-(CROSS1 - 0.2 * NS), rel=1e-3, abs=0)
    assert sense["ml2_current1"] == pytest.approx(-(CROSS1 - 0.2 * NS), rel=1e-3, abs=0)
    assert sense["ml2_current2"] == pytest.approx(-(CROSS2 - 0.9 * NS), rel=1e-3, abs=0)
    assert sense["ml2_start"] == pytest.approx(1.0, rel=1e-3, abs=0)


def test_second_start_follows_the_later_input():
    moments = {"out1": 0.85 * NS, "en2": 0.3 * NS}
    assert model.second_start(moments, 20e-12) == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert model.second_start(moments, -20e-12) == pytest.approx(-20e-12, rel=1e-9, abs=0)
    moments = {"out1": 0.3 * NS, "en2": 0.85 * NS}
    assert model.second_start(moments, 20e-12) == 0.0
    # out1 just before en2: only the part past en2 moves the source
    moments = {"out1": 0.84 * NS, "en2": 0.85 * NS}
    assert model.second_start(moments, 30e-12) == pytest.approx(20e-12, rel=1e-6, abs=0)


def test_sensitivities_with_out1_before_en2():
    # the second source starts at en2 whatever the first line does, and no charge is shared
    steps = dict(STEPS, en2_on=1.0 * NS)
    lines = model.line_inputs(window_blocks(), VDDML, "rep")
    sense = model.sensitivities(lines, model.window_moments(steps))
    assert sense["ml1_current1"] == pytest.approx(-(CROSS1 - 0.2 * NS), rel=1e-3, abs=0)
    assert sense["ml2_current1"] == 0.0
    assert sense["ml2_start"] == 0.0
    assert sense["ml2_current2"] == pytest.approx(-(CROSS2 - 0.9 * NS), rel=1e-3, abs=0)

    # with a conducting pair the first source still moves the second crossing, through the shared charge alone
    blocks_ = window_blocks()
    blocks_["pair"]["current_a"] = (0.2e-3 * (PAIR_GRID[None, :] - PAIR_GRID[:, None])).tolist()
    lines = model.line_inputs(blocks_, VDDML, "rep")
    shared = model.sensitivities(lines, model.window_moments(steps))
    both = model.sensitivities(lines, model.window_moments(STEPS))
    assert shared["ml2_start"] == 0.0
    assert shared["ml2_current1"] < 0
    assert abs(shared["ml2_current1"]) < abs(both["ml2_current1"])


# ------------------------------------------------------------------------------
# spread, noise and error rates
# ------------------------------------------------------------------------------

def test_sigma_bound():
    # chi-square quantiles from tables: 8.9065 for 19 and 23.654 for 39 degrees at 2.5%
    assert model.sigma_bound(1.0, 20) == pytest.approx(math.sqrt(19 / 8.9065), rel=1e-4, abs=0)
    assert model.sigma_bound(2.0, 40) == pytest.approx(2 * math.sqrt(39 / 23.654), rel=1e-4, abs=0)
    with pytest.raises(model.ModelError):
        model.sigma_bound(1.0, 1)


def test_spread_known_answer():
    found = model.spread(window_blocks()["samples"], 0.3)
    nominal = found["nominal"]
    root2 = math.sqrt(2)
    expected = {"current1": 0.02 * root2, "current2": 0.03 * root2, "source1": 0.02 * root2, "source2": 0.03 * root2,
                "trip1": 0.005 * root2, "trip2": 0.008 * root2, "word_trip1": 0.005 * root2, "word_trip2": 0.008 * root2,
                "hold1": I1 / MISS * 0.02 * root2, "hold2": I2 / MISS * 0.03 * root2}
    for name, value in expected.items():
        assert nominal[name] == pytest.approx(value, rel=1e-6, abs=0), name
        # chi-square with one degree of freedom at 2.5%: 9.82069e-4
        assert found["bound"][name] == pytest.approx(value / math.sqrt(9.82069e-4), rel=1e-4, abs=0), name
    assert found["count"] == 2
    with pytest.raises(model.ModelError):
        model.spread(window_blocks()["samples"][:1], 0.3)


def test_integrated_noise_flat():
    frequency = np.linspace(0, 2e9, 201)
    density = np.full_like(frequency, 10e-9)
    assert model.integrated_noise(frequency, density, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9), rel=1e-9, abs=0)
    assert model.integrated_noise(frequency, density, 1.005e9) == pytest.approx(10e-9 * math.sqrt(1.005e9), rel=1e-9, abs=0)
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, 3e9)


def test_window_bandwidth():
    assert model.window_bandwidth(0.5 * NS) == pytest.approx(1e9, rel=1e-12, abs=0)
    assert model.window_bandwidth(0.25 * NS) == pytest.approx(2e9, rel=1e-12, abs=0)


def test_line_noise_flat():
    # white current noise S on C over T: v^2 = S T / (2 C^2)
    for duration in (0.3 * NS, 0.8 * NS):
        expected = math.sqrt((3e-12) ** 2 * duration / 2) / (20 * FF)
        assert model.line_noise(FREQUENCY, np.full_like(FREQUENCY, 3e-12), duration, 20 * FF) == pytest.approx(
            expected, rel=1e-3, abs=0)
    with pytest.raises(model.ModelError):
        model.line_noise(FREQUENCY, np.zeros_like(FREQUENCY), 0.3 * NS, 20 * FF)


@pytest.mark.parametrize("margin, expected", [(0.0, math.log10(0.5)), (1.0, math.log10(0.158655)),
                                              (3.0, math.log10(1.34990e-3)), (-1.0, math.log10(0.841345)),
                                              (40.0, -349.43675)])
def test_log10_tail(margin, expected):
    # Q(40) from the asymptotic series exp(-x^2/2) / (x sqrt(2 pi)) (1 - 1/x^2 + 3/x^4)
    assert model.log10_tail(margin) == pytest.approx(expected, rel=1e-5, abs=0)


def test_macro_log10():
    # 16 words, each failing in either of two segments
    assert model.macro_log10([-3.0, -3.0], 16) == pytest.approx(math.log10(1 - (1 - 1e-3) ** 32), rel=1e-9, abs=0)
    assert model.macro_log10([-3.0], 16) == pytest.approx(math.log10(1 - (1 - 1e-3) ** 16), rel=1e-9, abs=0)
    assert model.macro_log10([-40.0, -41.0], 16) == pytest.approx(math.log10(16 * 1.1e-40), rel=1e-9, abs=0)
    assert model.macro_log10([-400.0, -401.0], 16) == pytest.approx(math.log10(16 * 1.1) - 400, rel=1e-9, abs=0)


def test_miss_level():
    levels = np.linspace(0, 1, 101)
    assert model.miss_level(levels, 20 * UA + 0 * levels, 100 * UA * levels) == pytest.approx(0.2, rel=1e-6, abs=0)
    with pytest.raises(model.ModelError):
        model.miss_level(levels, 200 * UA + 0 * levels, 100 * UA * levels)


def test_worst_in_both_orders():
    assert model.worst(("ml1", 5.0), ("ml2", 3.0)) == ("ml2", 3.0)
    assert model.worst(("ml2", 3.0), ("ml1", 5.0)) == ("ml2", 3.0)
    assert model.worst(("ml1", 3.0), ("ml2", 5.0)) == ("ml1", 3.0)
    assert model.worst(("ml2", 5.0), ("ml1", 3.0)) == ("ml1", 3.0)


NOISE = {"inverter1": 0.3e-3, "inverter2": 0.5e-3, "source1": 1.1e-3, "source2": 0.7e-3}
SENSE = {"ml1_current1": -0.4 * NS, "ml2_current1": -0.3 * NS, "ml2_current2": -0.6 * NS, "ml2_start": 0.8}
SIGMAS = {"current1": 0.03, "current2": 0.02, "trip1": 6e-3, "trip2": 9e-3, "source1": 0.05, "source2": 0.04,
          "word_trip1": 4e-3, "word_trip2": 7e-3, "hold1": 2e-3, "hold2": 3e-3}


def test_timing_sigmas_every_term():
    slopes = {1: 1.0 / NS, 2: 0.7 / NS}
    found = model.timing_sigmas(SENSE, slopes, SIGMAS, NOISE)
    first = math.sqrt((0.4 * NS * 0.03) ** 2 + (6e-3 * NS) ** 2 + 2 * (0.3e-3 ** 2 + 1.1e-3 ** 2) * NS ** 2)
    second = math.sqrt((0.3 * NS * 0.03) ** 2 + (0.8 * 6e-3 * NS) ** 2 + (0.6 * NS * 0.02) ** 2
                       + (9e-3 * NS / 0.7) ** 2 + 2 * (0.5e-3 ** 2 + 0.7e-3 ** 2) * (NS / 0.7) ** 2)
    assert found[1] == pytest.approx(first, rel=1e-9, abs=0)
    assert found[2] == pytest.approx(second, rel=1e-9, abs=0)


def test_level_sigmas_every_term():
    found = model.level_sigmas(0.25, SIGMAS, NOISE)
    assert found[1] == pytest.approx(math.sqrt(4e-3 ** 2 + 2e-3 ** 2 + 0.3e-3 ** 2 + 1.1e-3 ** 2), rel=1e-9, abs=0)
    assert found[2] == pytest.approx(math.sqrt(7e-3 ** 2 + 3e-3 ** 2 + (0.25 * 0.05) ** 2 + 0.5e-3 ** 2 + 0.7e-3 ** 2),
                                     rel=1e-9, abs=0)


def test_error_rates_known_answer():
    blocks_ = window_blocks()
    parts, shape = model.search_time(blocks_, VDDML)
    found = model.error_rates(blocks_, parts, shape, VDDML)

    rise1, rise2 = CROSS1 - 0.2 * NS, CROSS2 - 1.1 * NS
    noise = {"inverter1": 10e-9 * math.sqrt(1 / (2 * rise1)), "inverter2": 20e-9 * math.sqrt(1 / (2 * rise2)),
             "source1": math.sqrt((2e-12) ** 2 * rise1 / 2) / C1,
             "source2": math.sqrt((3e-12) ** 2 * (CROSS2 - 0.9 * NS) / 2) / C2}
    for name, value in noise.items():
        assert found["noise"][name] == pytest.approx(value, rel=2e-3, abs=0), name
    assert found["slopes"][1] == pytest.approx(I1 / C1, rel=1e-9, abs=0)
    assert found["slopes"][2] == pytest.approx(I2 / C2, rel=1e-9, abs=0)
    assert found["window_margin1"] == pytest.approx(0.15 * NS, rel=1e-9, abs=0)
    assert found["window_margin2"] == pytest.approx(0.20 * NS, rel=1e-9, abs=0)

    # each missing line rises from zero toward I / G with tau = C / G, ML1 until off1 and ML2 from on2 to the end
    peak1 = I1 / MISS * (1 - math.exp(-0.8 * NS * MISS / C1))
    peak2 = I2 / MISS * (1 - math.exp(-(3.6 - 0.9) * NS * MISS / C2))
    assert found["miss_peak1"] == pytest.approx(peak1, rel=1e-6, abs=0)
    assert found["miss_peak2"] == pytest.approx(peak2, rel=1e-3, abs=0)

    root2 = math.sqrt(2)
    for case, scale in (("nominal", 1.0), ("bound", 1 / math.sqrt(9.82069e-4))):
        current1, current2 = 0.02 * root2 * scale, 0.03 * root2 * scale
        trip1, trip2 = 0.005 * root2 * scale, 0.008 * root2 * scale
        hold1s, hold2s = I1 / MISS * 0.02 * root2 * scale, I2 / MISS * 0.03 * root2 * scale
        k1, k2 = I1 / C1, I2 / C2
        timing1 = math.sqrt((rise1 * current1) ** 2 + (trip1 / k1) ** 2
                            + 2 * (noise["inverter1"] ** 2 + noise["source1"] ** 2) / k1 ** 2)
        timing2 = math.sqrt((rise1 * current1) ** 2 + (trip1 / k1) ** 2 + ((CROSS2 - 0.9 * NS) * current2) ** 2
                            + (trip2 / k2) ** 2 + 2 * (noise["inverter2"] ** 2 + noise["source2"] ** 2) / k2 ** 2)
        level1 = math.sqrt(trip1 ** 2 + hold1s ** 2 + noise["inverter1"] ** 2 + noise["source1"] ** 2)
        level2 = math.sqrt(trip2 ** 2 + hold2s ** 2 + noise["inverter2"] ** 2 + noise["source2"] ** 2)
        rates = found[case]
        assert rates["timing_sigma1"] == pytest.approx(timing1, rel=2e-3, abs=0), case
        assert rates["timing_sigma2"] == pytest.approx(timing2, rel=2e-3, abs=0), case
        assert rates["level_sigma1"] == pytest.approx(level1, rel=2e-3, abs=0), case
        assert rates["level_sigma2"] == pytest.approx(level2, rel=2e-3, abs=0), case
        assert rates["false_miss_sigma1"] == pytest.approx(0.15 * NS / timing1, rel=2e-3, abs=0), case
        assert rates["false_miss_sigma2"] == pytest.approx(0.20 * NS / timing2, rel=2e-3, abs=0), case
        assert rates["false_match_sigma1"] == pytest.approx((0.6 - peak1) / level1, rel=2e-3, abs=0), case
        assert rates["false_match_sigma2"] == pytest.approx((0.65 - peak2) / level2, rel=2e-3, abs=0), case
        miss = [model.log10_tail(0.15 * NS / timing1), model.log10_tail(0.20 * NS / timing2)]
        match = max(model.log10_tail((0.6 - peak1) / level1), model.log10_tail((0.65 - peak2) / level2))
        assert rates["false_miss_log10"] == pytest.approx(model.macro_log10(miss, 16), rel=1e-2, abs=0), case
        assert rates["false_match_log10"] == pytest.approx(model.macro_log10([match], 16), rel=1e-2, abs=0), case


def test_random_keys():
    keys = model.random_keys(2001, 5)
    assert keys == model.random_keys(2001, 5) and keys != model.random_keys(2001, 6)
    assert all(len(key) == 16 and set(key) <= {"0", "1"} for key in keys)
    toggles = sum(a != b for before, after in zip(keys[:-1], keys[1:]) for a, b in zip(before, after))
    assert 0.48 < toggles / (2000 * 16) < 0.52


def test_random_key_energy_known_answer():
    words = ["1" * 16] * 2
    cells = {"storage": {"one": 32, "zero": 0, "mask": 0}, "replica": 16, "bit_line_drivers": 32}
    keys = ["1" * 16, "0" + "1" * 15, "1" * 16]
    found = model.random_key_energy(toy_blocks(), words, keys, cells, 5 * NS, 1.1, 1.2, 0.0)
    static = 5 * NS * (1.1 * 4 * UA + 1.2 * (32 * 0.01 * UA + 1 * UA + 32 * 0.5 * UA))
    common = (50 * 1.1 + 5 * 1.2 + 100 * 1.2) * FF + 1.2 * 70 * FF + static
    # first search: both words miss in the first segment; second: both match
    expected = (2 * (10 * 1.1 + 2 * 1.2) * FF + common + 2 * (60 * 1.1 + 30 * 1.2) * FF + common) / 2
    assert found == pytest.approx(expected, rel=1e-9, abs=0)
    with pytest.raises(model.ModelError):
        model.random_key_energy(toy_blocks(), words, keys[:1], cells, 5 * NS, 1.1, 1.2, 0.0)


def test_rise_error_pct():
    assert run_model.rise_error_pct(0.45e-9, 0.5e-9) == pytest.approx(10.0, rel=1e-9, abs=0)
    assert run_model.rise_error_pct(0.55e-9, 0.5e-9) == pytest.approx(10.0, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        run_model.rise_error_pct(0.5e-9, 0.0)

# ------------------------------------------------------------------------------
# the case, and results that must fail
# ------------------------------------------------------------------------------

def test_case_flags_agree_with_the_model():
    plan = json.loads((ROOT / "tests" / "cases" / "array_plan.json").read_text())
    energies = []
    original = model.search_time, model.error_rates
    try:
        model.search_time = lambda blocks_, vddml: ({"total": 0.0}, {})
        model.error_rates = lambda blocks_, parts, shape, vddml: {}
        found = model.predict(toy_blocks(), plan, 1.2, 1.2, 10 * UA)
        energies = found["energies"]
    finally:
        model.search_time, model.error_rates = original
    assert len(energies) == sum(search["counted"] for search in plan["searches"])


def test_a_wrong_case_flag_fails():
    plan = json.loads((ROOT / "tests" / "cases" / "array_plan.json").read_text())
    plan["searches"][0]["expected"][0] ^= 1
    with pytest.raises(model.ModelError):
        model.predict(toy_blocks(), plan, 1.2, 1.2, 10 * UA)


def test_a_missing_block_result_fails():
    plan = json.loads((ROOT / "tests" / "cases" / "array_plan.json").read_text())
    broken = toy_blocks()
    del broken["search"]["charge"]["slice_miss2_p"]
    with pytest.raises(KeyError):
        model.predict(broken, plan, 1.2, 1.2, 10 * UA)


def test_garbled_capacitance_fails():
    with pytest.raises(blocks.BlockFailure):
        blocks.read_caps("cap_word_ml1_05 = 1.9e-14\n")
    with pytest.raises(blocks.BlockFailure):
        blocks.echoed("cap_word_ml1_05 = nonsense\n", "cap_")


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "dc.dat").write_text("time v(line)\n0 0\n1e-9 0.5\n")
    with pytest.raises(blocks.BlockFailure):
        blocks.read_dc(tmp_path)
    (tmp_path / "sl.dat").write_text("time i(vvps) v(sl)\n0 0 0\n1e-9 oops 0\n")
    with pytest.raises(blocks.Unreadable):
        blocks.read_sl(tmp_path)


def test_inverter_that_never_trips_fails(tmp_path):
    names = ["time"] + [f"i(va_{label})" for label in blocks.DC_SOURCES] + ["i(va_miss)"]
    names += [f"v(x{label}.s)" for label in blocks.DC_SOURCES] + [f"v(x{label}.sa)" for label in blocks.DC_SOURCES] + ["v(line)"]
    rows = []
    for moment, line in ((0.0, 0.0), (2e-9, 0.0), (100e-9, 0.6), (202e-9, 1.2)):
        rows.append([moment] + [-20e-6] * 4 + [0.0] + [1.2] * 4 + [1.0] * 4 + [line])
    (tmp_path / "dc.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    with pytest.raises(blocks.BlockFailure):
        blocks.read_dc(tmp_path)


def test_mismatch_header():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_typ\n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 method=gear\n")
    found = blocks.mismatch_header(header, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in found
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in found
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in found
    assert "seed=7 method=gear" in found
    with pytest.raises(blocks.BlockFailure):
        blocks.mismatch_header("* no models\n", 3)


def test_edge_source_holds_each_level():
    lines = blocks.edge_source("k", "k", [(0, 0), (5e-9, 1), (10e-9, 0)])
    assert lines[0] == "vk k_d 0 pwl(0 {vdd*0} 5n {vdd*0} 5.05n {vdd*1} 10n {vdd*1} 10.05n {vdd*0})"
    assert lines[1] == "rk k_d k 1k"


def test_failed_run_fails(tmp_path):
    deck = "failing deck\nv1 a 0 1\nr1 a 0 nonsense_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.BlockFailure):
        blocks.run(tmp_path, "broken", deck)


def test_charge_counts_drawn_current_as_positive(tmp_path):
    # a supply sourcing 10 uA reads as i = -10 uA in ngspice: 50 fC over 5 ns
    time = np.linspace(0, 30e-9, 301)
    (tmp_path / "sl.dat").write_text("time i(vvps) v(sl) v(slb)\n" + "\n".join(f"{t:.6e} -1e-05 0 0" for t in time) + "\n")
    charges = blocks.read_sl(tmp_path)
    for kind in blocks.SL_STEPS:
        assert charges[kind] == pytest.approx(50e-15, rel=1e-9, abs=0)


def write_pair(path, rows):
    path.write_text("v-sweep i(vml1) v(ml2)\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_pair(tmp_path):
    levels = blocks.PAIR_LEVELS
    rows = [(first, -(3e-4 * first - 1e-4 * second), second) for second in levels for first in levels]
    write_pair(tmp_path / "pair.dat", rows)
    pair = blocks.read_pair(tmp_path)
    table = np.array(pair["current_a"])
    assert table[2, 5] == pytest.approx(3e-4 * levels[5] - 1e-4 * levels[2], rel=1e-6, abs=0)
    assert table[5, 2] == pytest.approx(3e-4 * levels[2] - 1e-4 * levels[5], rel=1e-6, abs=0)
    write_pair(tmp_path / "pair.dat", rows[:-1])
    with pytest.raises(blocks.BlockFailure):
        blocks.read_pair(tmp_path)
    write_pair(tmp_path / "pair.dat", [(row[2], row[1], row[0]) for row in rows])
    with pytest.raises(blocks.BlockFailure):
        blocks.read_pair(tmp_path)


def test_read_noise_fails_on_a_bad_spectrum(tmp_path):
    (tmp_path / "noise1.dat").write_text("frequency inoise_spectrum\n" + "\n".join(f"{10 ** (6 + k / 4):.4e} 1e-8" for k in range(20)) + "\n")
    assert len(blocks.read_noise(tmp_path, "noise1", "inoise_spectrum")["density"]) == 20
    (tmp_path / "noise1.dat").write_text("frequency inoise_spectrum\n" + "\n".join(f"{10 ** (6 + k / 4):.4e} 0" for k in range(20)) + "\n")
    with pytest.raises(blocks.BlockFailure):
        blocks.read_noise(tmp_path, "noise1", "inoise_spectrum")


def test_enable_ramp():
    # 80% at 1 ns and 20% at 1.3 ns: full swing from 0.9 ns to 1.4 ns
    (start, high), (stop, low) = blocks.ramp(((1.0 * NS, 1.3 * NS), True))
    assert (start, stop) == pytest.approx((0.9 * NS, 1.4 * NS), rel=1e-9, abs=0) and (high, low) == (1, 0)
    (start, low), (stop, high) = blocks.ramp(((2.0 * NS, 2.6 * NS), False))
    assert (start, stop) == pytest.approx((1.8 * NS, 2.8 * NS), rel=1e-9, abs=0) and (low, high) == (0, 1)


def test_step_reader(tmp_path):
    names = " ".join(f"i(va_{label})" for label in blocks.STEP_SOURCES)
    rows = [f"{blocks.STEP_OFFSET + moment:.6e} " + " ".join(["-2e-05"] * len(blocks.STEP_SOURCES))
            for moment in (-0.5 * NS, 0.5 * NS, 1.0 * NS, 2.0 * NS)]
    (tmp_path / "step.dat").write_text("time " + names + "\n" + "\n".join(rows) + "\n")
    found = blocks.read_step(tmp_path, 2.0 * NS)
    assert found["time_s"] == pytest.approx([-0.5 * NS, 0.5 * NS, 1.0 * NS, 2.0 * NS], rel=1e-5, abs=0)
    assert found["rep1_a"] == pytest.approx([20 * UA] * 4, rel=1e-9, abs=0)
    with pytest.raises(blocks.BlockFailure):
        blocks.read_step(tmp_path, 3.0 * NS)
