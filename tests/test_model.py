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
    assert model.slice_energy(CHARGES, "miss2", 1.0, 1.5) == pytest.approx(40e-15 * 1.0 + 20e-15 * 1.5)


def test_line_energy_counts_each_move():
    # digit 0 rises, digit 1 swaps, digit 2 falls, digit 3 stays
    assert model.line_energy(LINES, "X10X", "101X", 1.2) == pytest.approx(1.2 * (50 + 70 + 10) * FF)


def test_static_energy():
    cells = {"storage": {"one": 10, "zero": 5, "mask": 0}, "replica": 16, "bit_line_drivers": 32}
    period = 5 * NS
    leakage = 10 * 0.01 * UA + 5 * 0.02 * UA + 1 * UA + 32 * 0.5 * UA
    expected = period * (1.1 * 4 * UA + 1.2 * leakage + 1.2 * 10 * UA)
    assert model.static_energy(STATIC, cells, period, 1.1, 1.2, 10 * UA) == pytest.approx(expected)


def test_search_energy_sums_its_parts():
    words = ["0000", "1111"]
    key = "1111"
    cells = {"storage": {"one": 4, "zero": 4, "mask": 0}, "replica": 16, "bit_line_drivers": 32}
    energy = model.search_energy(toy_blocks(), [w + "1" * 12 for w in words], "X" * 4 + "1" * 12, key + "1" * 12,
                                 cells, 5 * NS, 1.0, 1.0, 0.0)
    slices = (10 + 2) * FF + (60 + 30) * FF
    rest = (50 + 5 + 100) * FF + 4 * 50 * FF
    static = 5 * NS * (4 * UA + 4 * 0.01 * UA + 4 * 0.02 * UA + 1 * UA + 32 * 0.5 * UA)
    assert energy == pytest.approx(slices + rest + static)


def test_ml_supply_ratio():
    words = ["0" * 16] * 16
    period = 5 * NS
    common = 50 * FF + period * 4 * UA
    expected = (16 * 10 * FF + common) / (16 * 60 * FF + common)
    assert model.ml_supply_ratio(toy_blocks(), words, period, 1.2) == pytest.approx(expected)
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
    assert model.capacitance(CAPS, 0.25) == pytest.approx(15 * FF)
    assert model.capacitance(CAPS, 2.0) == pytest.approx(30 * FF)


def test_start_level():
    # 2 fF at 1.2 V and 10 fF dropping by 0.2 V onto a 20 fF line
    assert model.start_level(20 * FF, 2 * FF, 10 * FF, 0.2, 1.2) == pytest.approx((2.4 + 2.0) / 22)


def test_charge_time_constant_current():
    levels = [0.0, 1.0]
    flat = {"levels_v": [0.0, 1.0], "farads": [20 * FF, 20 * FF]}
    # t = C dV / I = 20 fF * 0.5 V / 20 uA = 0.5 ns, with 2 fF more
    assert model.charge_time(levels, [20 * UA, 20 * UA], flat, 0.1, 0.6) == pytest.approx(0.5 * NS)
    assert model.charge_time(levels, [20 * UA, 20 * UA], flat, 0.1, 0.6, extra=2 * FF) == pytest.approx(0.55 * NS)
    assert model.charge_time(levels, [20 * UA, 20 * UA], flat, 0.6, 0.1) == 0.0


def test_charge_time_falling_current():
    # I = I0 (1 - V): t = C / I0 * ln(1 / (1 - V))
    levels = np.linspace(0, 1, 1001)
    current = 20 * UA * (1 - levels) + 1e-12
    flat = {"levels_v": [0.0, 1.0], "farads": [20 * FF, 20 * FF]}
    expected = 20 * FF / (20 * UA) * math.log(1 / (1 - 0.6))
    assert model.charge_time(levels, current, flat, 0.0, 0.6, steps=4000) == pytest.approx(expected, rel=1e-3)


def test_charge_time_fails_without_current():
    flat = {"levels_v": [0.0, 1.0], "farads": [20 * FF, 20 * FF]}
    with pytest.raises(model.ModelError):
        model.charge_time([0.0, 0.5, 1.0], [20 * UA, 0.0, -1 * UA], flat, 0.0, 0.8)


def test_level_after():
    assert model.level_after([0.0, 1.0], [10 * UA, 10 * UA], 20 * FF, 0.1, 1 * NS) == pytest.approx(0.6)


def test_shared_level():
    assert model.shared_level(20 * FF, 0.6, 40 * FF, 0.0) == pytest.approx(0.2)
    assert model.shared_level(40 * FF, 0.6, 20 * FF, 0.0) == pytest.approx(0.4)


# ------------------------------------------------------------------------------
# spread, noise and error rates
# ------------------------------------------------------------------------------

def sample(ratio1, ratio2, trip1, trip2):
    levels = [0.0, 1.0]
    return {"line_v": levels, "src1_a": [20 * UA * ratio1] * 2, "rep1_a": [20 * UA] * 2,
            "src2_a": [30 * UA * ratio2] * 2, "rep2_a": [30 * UA] * 2,
            "src1_trip_v": 0.6 + trip1, "rep1_trip_v": 0.6, "src2_trip_v": 0.6 + trip2, "rep2_trip_v": 0.6}


def test_spread():
    samples = [sample(1.02, 1.0, 0.01, 0.0), sample(0.98, 1.0, -0.01, 0.0)]
    found = model.spread(samples, 0.3)
    ratios = np.array([1.02, 0.98])
    assert found["current1"] == pytest.approx(np.std(ratios, ddof=1) / np.mean(ratios))
    assert found["trip1"] == pytest.approx(np.std([0.01, -0.01], ddof=1))
    assert found["current2"] == pytest.approx(0.0) and found["trip2"] == pytest.approx(0.0)
    with pytest.raises(model.ModelError):
        model.spread(samples[:1], 0.3)


def test_integrated_noise_flat():
    frequency = np.linspace(0, 2e9, 201)
    density = np.full_like(frequency, 10e-9)
    assert model.integrated_noise(frequency, density, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9))


def test_window_bandwidth():
    assert model.window_bandwidth(0.5 * NS) == pytest.approx(1e9)


@pytest.mark.parametrize("margin, expected", [(0.0, 0.5), (1.0, 0.158655), (3.0, 1.34990e-3), (-1.0, 0.841345)])
def test_tail(margin, expected):
    assert model.tail(margin, 1.0) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("margin", [2.0, 10.0, 29.0, 31.0, 40.0])
def test_log10_tail(margin):
    # below 30 erfc itself; above, the series meets the exact log of Q at 30
    exact = math.log10(0.5 * math.erfc(margin / math.sqrt(2))) if margin < 37 else None
    found = model.log10_tail(margin)
    if exact is not None:
        assert found == pytest.approx(exact, abs=1e-3)
    assert found < -0.5 * margin ** 2 / math.log(10) + 0.01


def test_timing_sigma():
    # 0.4 ns at 3 %, 6 mV and 1 mV of noise on a 1 V/ns slope
    expected = math.sqrt((0.4e-9 * 0.03) ** 2 + (6e-3 / 1e9) ** 2 + (math.sqrt(2) * 1e-3 / 1e9) ** 2)
    assert model.timing_sigma(0.4e-9, 1e9, 0.03, 6e-3, 1e-3) == pytest.approx(expected)


def test_miss_level():
    levels = np.linspace(0, 1, 101)
    assert model.miss_level(levels, 20 * UA + 0 * levels, 100 * UA * levels) == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(model.ModelError):
        model.miss_level(levels, 200 * UA + 0 * levels, 100 * UA * levels)


def test_worst_in_both_orders():
    assert model.worst(("ml1", 5.0), ("ml2", 3.0)) == ("ml2", 3.0)
    assert model.worst(("ml2", 3.0), ("ml1", 5.0)) == ("ml2", 3.0)
    assert model.worst(("ml1", 3.0), ("ml2", 5.0)) == ("ml1", 3.0)
    assert model.worst(("ml2", 5.0), ("ml1", 3.0)) == ("ml1", 3.0)


# ------------------------------------------------------------------------------
# the case, and results that must fail
# ------------------------------------------------------------------------------

def test_case_flags_agree_with_the_model():
    plan = json.loads((ROOT / "tests" / "cases" / "array_plan.json").read_text())
    energies = []
    original = model.search_time, model.error_rates
    try:
        model.search_time = lambda blocks_, vddml: ({"total": 0.0}, {})
        model.error_rates = lambda blocks_, parts, shape: {}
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
