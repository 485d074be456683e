# ------------------------------------------------------------------------------
# test_post_main.py  the post scripts' shared command line (measure.post_main)
# ------------------------------------------------------------------------------
import json

import pytest

from bench_modules import load

measure = load("measure")


def run_folder(tmp_path, bench):
    (tmp_path / f"{bench}.dat").write_text("time v(a)\n0 0.5\n1e-9 0.7\n")
    (tmp_path / "run.log").write_text("kernel_cpu_s = 12.50\n")
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps({"period_ns": 5.0}))
    return plan


def test_figures_read_the_bench_files_and_print_six_digits(tmp_path, capsys):
    plan = run_folder(tmp_path, "sleep")
    seen = {}

    def figures(plan, time, waves, log):
        seen.update(period=plan["period_ns"], last=waves["v(a)"][-1], cpu=measure.cpu_seconds(log))
        return {"delay_ns": 1.234567891, "errors": 0}

    measure.post_main([str(plan), str(tmp_path)], "usage", "sleep", figures)
    assert seen["period"] == pytest.approx(5.0, rel=1e-12, abs=0)
    assert seen["last"] == pytest.approx(0.7, rel=1e-12, abs=0)
    assert seen["cpu"] == pytest.approx(12.5, rel=1e-12, abs=0)
    assert capsys.readouterr().out == "delay_ns = 1.23457\nerrors = 0\n"


def test_an_unreadable_figure_exits_one_with_the_bench_named(tmp_path, capsys):
    plan = run_folder(tmp_path, "powerup")

    def figures(plan, time, waves, log):
        raise measure.Unreadable("lat2 never closed")

    with pytest.raises(SystemExit) as stop:
        measure.post_main([str(plan), str(tmp_path)], "usage", "powerup", figures)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "powerup_post: lat2 never closed\n"


def test_a_folder_with_another_bench_s_waveform_file_fails(tmp_path):
    plan = run_folder(tmp_path, "array")
    with pytest.raises(SystemExit) as stop:
        measure.post_main([str(plan), str(tmp_path)], "usage", "sleep", lambda *args: {})
    assert stop.value.code == 1
