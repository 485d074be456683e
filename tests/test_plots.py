# ------------------------------------------------------------------------------
# test_plots.py  readers of the datasheet plots
# ------------------------------------------------------------------------------
import importlib.util

import pytest

from bench_modules import ROOT

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, lines, header=HEADER):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(header + "".join(f"{line}\n" for line in lines))
    return tmp_path


def test_values_are_keyed_by_row_and_place(tmp_path):
    folder = run_folder(tmp_path, ["search_delay,tt,1.959,ns,layout", "search_delay,ss_cold,2.76,ns,layout"])
    values = plots.read_values(folder)
    assert values[("search_delay", "tt")] == 1.959
    assert values[("search_delay", "ss_cold")] == 2.76


@pytest.mark.parametrize("header, lines", [
    ("row,where,unit\n", ["search_delay,tt,ns"]),
    (HEADER, ["search_delay,tt,,ns,layout"]),
    (HEADER, ["search_delay,tt,nan,ns,layout"]),
])
def test_a_missing_column_or_value_fails(tmp_path, header, lines):
    with pytest.raises(plots.PlotError):
        plots.read_values(run_folder(tmp_path, lines, header))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path)


def test_a_corner_without_a_value_fails(tmp_path):
    values = plots.read_values(run_folder(tmp_path, ["search_delay,tt,1.959,ns,layout"]))
    assert plots.per_corner(values, "search_delay", ["tt"]) == {"tt": 1.959}
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.per_corner(values, "search_delay", ["tt", "ss_cold"])


def test_energy_off_its_row_comes_from_the_bench_print(tmp_path):
    folder = run_folder(tmp_path, ["search_energy,tt,2.382,pJ,layout"])
    (folder / "spec/array/ff_hot").mkdir(parents=True)
    (folder / "spec/array/ff_hot/post.log").write_text("errors = 0\nenergy_pj = 3.1\nwrite_energy_pj = 1.5\n")
    values = plots.read_values(folder)
    assert plots.energies(folder, values, ["tt", "ff_hot"]) == {"tt": 2.382, "ff_hot": 3.1}
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.energies(folder, values, ["ss_hot"])


def test_samples_are_counted_and_ordered_by_seed(tmp_path):
    lines = ["window_margin,ff_hot sample 2,150.0,ps,layout", "window_margin,ff_hot sample 1,160.0,ps,layout",
             "window_margin,ss_hot sample 1,170.0,ps,layout"]
    values = plots.read_values(run_folder(tmp_path, lines))
    assert list(plots.samples(values, "window_margin", "ff_hot", 2)) == [160.0, 150.0]
    with pytest.raises(plots.PlotError, match="1 samples"):
        plots.samples(values, "window_margin", "ss_hot", 2)


def test_plots_are_small_files(tmp_path):
    lines = [f"search_delay,{corner},{2 + index / 10},ns,layout" for index, corner in enumerate(plots.spec_corners())]
    lines += [f"search_energy,{corner},{2 + index / 10},pJ,layout" for index, corner in enumerate(plots.spec_corners())]
    lines += [f"window_margin,{corner} sample {seed},{140 + seed},ps,layout"
              for corner in ("ss_hot", "ff_hot") for seed in range(1, 41)]
    folder = run_folder(tmp_path, lines)
    plots.corners_plot(folder, tmp_path)
    plots.margin_plot(folder, tmp_path)
    for name in ("corners.png", "window_margin.png"):
        assert 0 < (tmp_path / name).stat().st_size < 60_000
