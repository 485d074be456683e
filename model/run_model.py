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
SEEDS = range(1, 21)
IBIAS = 10e-6


def figures(prediction, results):
    time, errors = prediction["time"], prediction["errors"]
    dc, caps = results["dc"], results["caps"]
    found = {
        "energy_pj": prediction["energy"] * 1e12,
        "ml_energy_ratio": prediction["ml_ratio"],
        "search_delay_ns": time["total"] * 1e9,
        "deck_search_delay_ns": results["search"]["steps"]["lat2"] * 1e9,
        "deck_errors": sum(flag != int(outcome == "match") for outcome, flag in results["search"]["flags"].items()),
        "window_margin1_ps": errors["window_margin1"] * 1e12,
        "window_margin2_ps": errors["window_margin2"] * 1e12,
        "timing_sigma1_ps": errors["timing_sigma1"] * 1e12,
        "timing_sigma2_ps": errors["timing_sigma2"] * 1e12,
        "false_miss_sigma": errors["false_miss_sigma"],
        "false_match_sigma": errors["false_match_sigma"],
        "false_miss_log10": errors["false_miss_log10"],
        "false_match_log10": errors["false_match_log10"],
        "noise_uv": errors["noise_v"] * 1e6,
        "current1_sigma_pct": errors["spread"]["current1"] * 100,
        "current2_sigma_pct": errors["spread"]["current2"] * 100,
        "trip1_sigma_mv": errors["spread"]["trip1"] * 1e3,
        "trip2_sigma_mv": errors["spread"]["trip2"] * 1e3,
        "trip_v": dc["src1_trip_v"],
        "miss_hold1_v": errors["miss_hold1"],
        "miss_hold2_v": errors["miss_hold2"],
        "word_ml1_ff": model.capacitance(caps["word_ml1"], 0.0) * 1e15,
        "word_ml2_ff": model.capacitance(caps["word_ml2"], 0.0) * 1e15,
        "replica_ml1_ff": model.capacitance(caps["replica_ml1"], 0.0) * 1e15,
        "replica_ml2_ff": model.capacitance(caps["replica_ml2"], 0.0) * 1e15,
        "source1_ua": float(model.np.interp(0.0, dc["line_v"], dc["src1_a"])) * 1e6,
        "source2_ua": float(model.np.interp(0.0, dc["line_v"], dc["src2_a"])) * 1e6,
    }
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
        results = blocks.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, SEEDS)
        results["line_charge"] = results["sl"]
        prediction = model.predict(results, json.loads(PLAN.read_text()), vddml, vdd, IBIAS)
    except (KeyError, ValueError, OSError, blocks.BlockFailure, blocks.Unreadable, model.ModelError) as error:
        print(f"run_model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures(prediction, results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
