#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py  model bench: block decks, then the model's figures
# ------------------------------------------------------------------------------
"""Runs the block decks at the bench's corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, feeds the results to the model with the
array bench's case, and prints the model's figures as 'name = value'."""

import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks                       # noqa: E402
import topaz_model as model         # noqa: E402

ROOT  = pathlib.Path(__file__).resolve().parents[1]
PLAN  = ROOT / "tests" / "cases" / "array_plan.json"
SEEDS = range(1, 41)
IBIAS = 10e-6


def rise_error_pct(model_rise, deck_rise):
    """Relative error of a modelled line rise against its block deck's, in percent."""
    if deck_rise <= 0:
        raise ValueError("the search deck gives a line rise that is not positive")
    return 100 * abs(model_rise - deck_rise) / deck_rise


def figures(prediction, results):
    time, shape, errors = prediction["time"], prediction["shape"], prediction["errors"]
    dc, caps = results["dc"], results["caps"]
    nominal, bound = errors["nominal"], errors["bound"]
    found = {
        "energy_pj": prediction["energy"] * 1e12,
        "random_key_energy_pj": prediction["random_energy"] * 1e12,
        "ml_energy_ratio": prediction["ml_ratio"],
        "search_delay_ns": time["total"] * 1e9,
        "deck_search_delay_ns": results["search"]["steps"]["lat2"] * 1e9,
        "deck_errors": sum(flag != int(outcome == "match") for outcome, flag in results["search"]["flags"].items()),

        "ml1_rise_ns": time["ml1"] * 1e9,
        "deck_ml1_rise_ns": shape["deck_ml1"] * 1e9,
        "ml2_rise_ns": time["ml2"] * 1e9,
        "deck_ml2_rise_ns": shape["deck_ml2"] * 1e9,
        "ml1_rise_error_pct": rise_error_pct(time["ml1"], shape["deck_ml1"]),
        "ml2_rise_error_pct": rise_error_pct(time["ml2"], shape["deck_ml2"]),
        "ml1_at_en1_off_v": shape["ml1_at_off"],
        "deck_ml1_at_en1_off_v": results["search"]["levels"]["ml1_at_off"],
        "ml2_at_share_v": shape["ml2_at_share"],
        "deck_ml2_at_share_v": results["search"]["levels"]["ml2_at_share"],
        "deck_ml1_at_start_v": results["search"]["start_levels"]["rep"][0],
        "deck_ml2_at_start_v": results["search"]["start_levels"]["rep"][1],

        "window_margin1_ps": errors["window_margin1"] * 1e12,
        "window_margin2_ps": errors["window_margin2"] * 1e12,
        "timing_sigma1_ps": nominal["timing_sigma1"] * 1e12,
        "timing_sigma2_ps": nominal["timing_sigma2"] * 1e12,
        "timing_sigma1_bound_ps": bound["timing_sigma1"] * 1e12,
        "timing_sigma2_bound_ps": bound["timing_sigma2"] * 1e12,
        "false_miss_sigma1": nominal["false_miss_sigma1"],
        "false_miss_sigma2": nominal["false_miss_sigma2"],
        "false_miss_bound_sigma1": bound["false_miss_sigma1"],
        "false_miss_bound_sigma2": bound["false_miss_sigma2"],
        "false_match_sigma1": nominal["false_match_sigma1"],
        "false_match_sigma2": nominal["false_match_sigma2"],
        "false_match_bound_sigma1": bound["false_match_sigma1"],
        "false_match_bound_sigma2": bound["false_match_sigma2"],
        "false_miss_log10": nominal["false_miss_log10"],
        "false_match_log10": nominal["false_match_log10"],
        "false_miss_bound_log10": bound["false_miss_log10"],
        "false_match_bound_log10": bound["false_match_log10"],
        "level_sigma1_mv": nominal["level_sigma1"] * 1e3,
        "level_sigma2_mv": nominal["level_sigma2"] * 1e3,
        "miss_peak1_v": errors["miss_peak1"],
        "miss_peak2_v": errors["miss_peak2"],
        "trip_v": dc["src1_trip_v"],
        "word_ml1_ff": model.capacitance(caps["word_ml1"], 0.0) * 1e15,
        "word_ml2_ff": model.capacitance(caps["word_ml2"], 0.0) * 1e15,
        "replica_ml1_ff": model.capacitance(caps["replica_ml1"], 0.0) * 1e15,
        "replica_ml2_ff": model.capacitance(caps["replica_ml2"], 0.0) * 1e15,
        "source1_ua": float(model.np.interp(0.0, dc["line_v"], dc["src1_a"])) * 1e6,
        "source2_ua": float(model.np.interp(0.0, dc["line_v"], dc["src2_a"])) * 1e6,
        "mismatch_samples": errors["spread"]["count"],
    }
    for name, value in errors["noise"].items():
        found[f"noise_{name}_uv"] = value * 1e6
    for name, value in errors["spread"]["nominal"].items():
        scale, unit = (100, "pct") if name.startswith(("current", "source")) else (1e3, "mv")
        found[f"{name}_sigma_{unit}"] = value * scale
        found[f"{name}_sigma_bound_{unit}"] = errors["spread"]["bound"][name] * scale
    for name, value in time.items():
        found[f"step_{name}_ns"] = value * 1e9
    for index, energy in enumerate(prediction["energies"]):
        found[f"search{index}_energy_pj"] = energy * 1e12
    for kind, value in results["search"]["charge"].items():
        found[f"charge_{kind}_fc"] = value * 1e15
    return found


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd, vddml = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDML"])
        results = blocks.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vddml, SEEDS)
        results["line_charge"] = results["sl"]
        prediction = model.predict(results, json.loads(PLAN.read_text()), vddml, vdd, IBIAS)
    except (KeyError, ValueError, OSError, blocks.BlockFailure, blocks.Unreadable, model.ModelError) as error:
        print(f"run_model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures(prediction, results).items():
        print(f"{name} = {value:.6g}")
    # CPU of this process and of every block deck that it waited for
    used = os.times()
    print(f"kernel_cpu_s = {used.user + used.system + used.children_user + used.children_system:.2f}")


if __name__ == "__main__":
    main()
