# ------------------------------------------------------------------------------
# test_ci_cpu.py  known answers for the CPU table of a sign-off run
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from bench_modules import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import ci_cpu        # noqa: E402
import kernel_cpu    # noqa: E402


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(f"Total analysis time (seconds) = 999\nkernel_cpu_s = {seconds}\n")


def command_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"energy_pj = 2.2\nkernel_cpu_s = {seconds}\n")


def sign_off_folder(tmp_path):
    top = tmp_path / "topaz"
    deck_run(top / "spec/array/tt", 600)
    deck_run(top / "spec/array/ss_cold", 660)
    deck_run(top / "spec/mismatch/ss_hot_sample_1", 30)
    deck_run(top / "spec/mismatch/ff_hot_sample_1", 24)
    command_run(top / "spec/model/tt", 120)
    deck_run(top / "faults/lat2_on_done1/run/spec/slice/tt", 6)
    return top


def test_sums_a_bench_over_corners_and_samples(tmp_path):
    rows = {label: (count, seconds) for label, count, seconds in ci_cpu.table([sign_off_folder(tmp_path)])}
    assert rows["topaz array"] == (2, pytest.approx(1260, rel=1e-12, abs=0))
    assert rows["topaz mismatch"] == (2, pytest.approx(54, rel=1e-12, abs=0))
    assert rows["topaz model"] == (1, pytest.approx(120, rel=1e-12, abs=0))
    assert rows["topaz fault lat2_on_done1 (slice)"] == (1, pytest.approx(6, rel=1e-12, abs=0))


def test_prints_minutes_and_the_part_outside_the_benches(tmp_path, capsys):
    assert ci_cpu.main(["--total", "3000", str(sign_off_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "topaz array" in out and "21.0" in out
    assert "benches in all" in out and "24.0" in out      # 1440 s
    assert "outside the benches" in out and "26.0" in out  # 1560 s
    assert "whole run" in out and "50.0" in out


def test_a_run_without_its_figure_fails(tmp_path):
    top = sign_off_folder(tmp_path)
    (top / "spec/array/tt/run.log").write_text("Total analysis time (seconds) = 999\n")
    assert ci_cpu.main(["--total", "3000", str(top)]) == 1


def test_a_run_with_two_figures_fails(tmp_path):
    top = sign_off_folder(tmp_path)
    (top / "spec/model/tt/command.log").write_text("kernel_cpu_s = 1\nkernel_cpu_s = 2\n")
    assert ci_cpu.main(["--total", "3000", str(top)]) == 1


def test_a_missing_folder_or_one_without_runs_fails(tmp_path):
    assert ci_cpu.main(["--total", "3000", str(tmp_path / "nothing")]) == 1
    (tmp_path / "empty/spec").mkdir(parents=True)
    assert ci_cpu.main(["--total", "3000", str(sign_off_folder(tmp_path)), str(tmp_path / "empty")]) == 1


def test_over_budget_fails_and_within_passes(tmp_path):
    top = sign_off_folder(tmp_path)
    assert ci_cpu.main(["--total", str(180 * 60 + 1), "--budget", "180", str(top)]) == 1
    assert ci_cpu.main(["--total", str(180 * 60), "--budget", "180", str(top)]) == 0


def test_over_budget_passes_only_while_listed_and_a_met_listed_row_fails(tmp_path):
    top = sign_off_folder(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("crossings_bias_recovery  two crossings\nci_cpu_minutes  over on two cores\n")
    over, within = str(180 * 60 + 1), str(180 * 60)
    assert ci_cpu.main(["--total", over, "--budget", "180", "--pending", str(pending), str(top)]) == 0
    assert ci_cpu.main(["--total", within, "--budget", "180", "--pending", str(pending), str(top)]) == 1
    pending.write_text("crossings_bias_recovery  ci_cpu_minutes named inside a reason only\n")
    assert ci_cpu.main(["--total", over, "--budget", "180", "--pending", str(pending), str(top)]) == 1
    assert ci_cpu.main(["--total", within, "--budget", "180", "--pending", str(pending), str(top)]) == 0
    assert ci_cpu.main(["--total", over, "--budget", "180", "--pending", str(tmp_path / "none"), str(top)]) == 1


def test_kernel_cpu_reads_a_process_and_its_waited_children():
    spin = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
    script = ("import os, subprocess, sys\n"
              f"subprocess.run([sys.executable, '-c', {spin!r}], check=True)\n"
              f"print(subprocess.run([sys.executable, {str(ROOT / 'tools/kernel_cpu.py')!r}, '--pid', str(os.getpid())],"
              " capture_output=True, text=True, check=True).stdout)")
    out = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True).stdout
    seconds = float(out.split("=")[1])
    assert seconds >= 0.3


def test_kernel_cpu_without_an_ngspice_ancestor_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools/kernel_cpu.py")], capture_output=True, text=True)
    assert result.returncode == 1 and "ngspice" in result.stderr


def test_stat_fields_keep_a_name_with_spaces_and_brackets(tmp_path, monkeypatch):
    line = "4242 (ng (spice) x) S 17 4242 4242 0 -1 0 0 0 0 0 250 50 30 20 20 0 1 0 5 0 0\n"
    real_open = open
    monkeypatch.setattr("builtins.open", lambda path, *args: tmp_path.joinpath("stat").open() if path == "/proc/4242/stat"
                        else real_open(path, *args))
    (tmp_path / "stat").write_text(line)
    name, fields = kernel_cpu.stat_fields(4242)
    assert name == "ng (spice) x" and fields[1] == "17"
    assert kernel_cpu.cpu_seconds(4242) == pytest.approx(350 / os.sysconf("SC_CLK_TCK"), rel=1e-12, abs=0)
