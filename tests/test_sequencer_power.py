# ------------------------------------------------------------------------------
# test_sequencer_power.py  known answers for the routed sequencer's bench
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

from bench_modules import NS, ROOT, VDD, load

bench = load("sequencer_power")

spec = importlib.util.spec_from_file_location("gate_spice", ROOT / "flow" / "gate_spice.py")
gate_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_spice)
routed = bench.routed

PERIOD = 5 * NS
ADDRESS, DATA, KEY = 5, 0xA5A5_0F0F, 0x1234_5678


# ------------------------------------------------------------------------------
# synthetic run: reset released, then a write at 7.5 ns and a search at 12.5 ns
# ------------------------------------------------------------------------------

def command(op=0, addr=0, wdata=0, key=0):
    row = {"rst_n": 1, "op1": op >> 1, "op0": op & 1}
    row |= {f"addr{bit}": addr >> bit & 1 for bit in range(4)}
    row |= {f"wdata{bit}": wdata >> bit & 1 for bit in range(32)}
    row |= {f"key{bit}": key >> bit & 1 for bit in range(32)}
    return row


def synthetic(k_from_ns=12.5, ready=True, current=1e-6):
    time = np.arange(0, 30 * NS, 0.01 * NS)
    ns = time / NS
    rows = [(0.0, command()), (5 * NS, command(1, ADDRESS, DATA)), (10 * NS, command(2, key=KEY)), (15 * NS, command())]

    def level(on):
        return np.where(on, VDD, 0.0)

    waves = {out: np.zeros_like(time) for out in bench.OUTPUTS}
    waves |= {"clk_in": level((ns - 2.5) % 5 < 2.5), "ready": level(np.full_like(ns, ready, dtype=bool)),
              "sl_en": level(np.full_like(ns, True, dtype=bool))}
    if ready:
        waves["we"] = level((ns >= 7.5) & (ns < 12.5))
        waves["wl_en"] = level((ns >= 10) & (ns < 12.5))
        waves["search"] = level((ns >= 12.5) & (ns < 15))
        for bit in range(4):
            waves[f"a{bit}"] = level((ns >= 7.5) & bool(ADDRESS >> bit & 1))
        for bit in range(32):
            waves[f"d{bit}"] = level((ns >= 7.5) & bool(DATA >> bit & 1))
            waves[f"k{bit}"] = level((ns >= k_from_ns) & bool(KEY >> bit & 1))
    waves = {f"v({name})": values for name, values in waves.items()}
    waves |= {"v(vseq)": np.full_like(time, VDD), "i(vvseq)": np.full_like(time, -current),
              "v(vdrv)": np.full_like(time, VDD), "i(vvdrv)": np.full_like(time, -current / 2)}
    return time, waves, rows


# ------------------------------------------------------------------------------
# outputs against the commands
# ------------------------------------------------------------------------------

def test_a_write_and_a_search_are_checked_and_pass():
    time, waves, rows = synthetic()
    wrong, writes, searches = bench.check_outputs(time, waves, rows, PERIOD, VDD)
    assert wrong == []
    assert (writes, searches) == (1, 1)


def test_a_key_registered_a_cycle_late_is_found():
    time, waves, rows = synthetic(k_from_ns=17.5)
    wrong, _, _ = bench.check_outputs(time, waves, rows, PERIOD, VDD)
    assert wrong and all(line.startswith("k") for line in wrong)


def test_commands_refused_while_ready_is_low_expect_no_write_or_search():
    time, waves, rows = synthetic(ready=False)
    assert bench.check_outputs(time, waves, rows, PERIOD, VDD) == ([], 0, 0)


def test_a_level_between_the_thresholds_is_wrong():
    time, waves, rows = synthetic()
    waves["v(we)"] = np.where(waves["v(we)"] > 0, 0.5 * VDD, 0.0)
    wrong, _, _ = bench.check_outputs(time, waves, rows, PERIOD, VDD)
    assert any(line.startswith("we ") and "None" in line for line in wrong)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_energy_is_the_mean_over_the_counted_searches():
    time, waves, rows = synthetic(current=2e-4)
    plan = {"period_ns": 5.0, "writes": [{"edge_ns": 7.5}],
            "searches": [{"edge_ns": 12.5, "counted": True}, {"edge_ns": 22.5, "counted": False}]}
    waves["i(vvseq)"][time >= 18 * NS] = -1.0
    wrong, found = bench.energy_figures(time, waves, plan, rows, VDD)
    assert wrong == ["1 writes and 1 searches taken, the array case has 1 and 2 in the run"]
    assert found["energy_pj"] == pytest.approx(VDD * 2e-4 * PERIOD * 1e12)
    assert found["driver_energy_pj"] == pytest.approx(VDD * 1e-4 * PERIOD * 1e12)


def test_sleep_current_and_window_change():
    time, waves, rows = synthetic()
    waves["i(vvseq)"][time >= 20 * NS] = -0.9e-6
    plan = {"period_ns": 5.0, "windows_ns": [[16.0, 20.0], [20.0, 24.0]], "searches": [{"edge_ns": 12.5}]}
    for out, level in {"sleep": 1, "clamp": 1, "hold": 1, "ready": 0, "sl_en": 0}.items():
        waves[f"v({out})"][time >= 15 * NS] = level * VDD
    wrong, found = bench.sleep_figures(time, waves, plan, rows, VDD)
    assert wrong == []
    assert found["sleep_current_ua"] == pytest.approx(0.9, rel=1e-3)
    assert found["sleep_window_change_pct"] == pytest.approx(100 * 0.1 / 0.9, rel=1e-2)


def test_a_sequencer_awake_in_its_window_is_wrong():
    time, waves, rows = synthetic()
    plan = {"period_ns": 5.0, "windows_ns": [[16.0, 20.0], [20.0, 24.0]], "searches": [{"edge_ns": 12.5}]}
    wrong, _ = bench.sleep_figures(time, waves, plan, rows, VDD)
    assert any("asleep" in line for line in wrong)


def test_runs_end_just_after_the_last_window_and_the_last_counted_search():
    plan = {"period_ns": 5.0, "windows_ns": [[455.0, 555.0], [555.0, 655.0]],
            "searches": [{"edge_ns": 147.5, "counted": True}, {"edge_ns": 152.5, "counted": False}]}
    assert bench.stop_ns("sleep", plan) == 656.0
    assert bench.stop_ns("energy", plan) == 153.5


# ------------------------------------------------------------------------------
# cases judged at a corner
# ------------------------------------------------------------------------------

def config(tmp_path, rows, limits_rows=""):
    (tmp_path / "limits.toml").write_text(limits_rows)
    (tmp_path / "topaz.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n' + rows)
    return tmp_path / "topaz.toml"


SLEEP_ROW  = '[[spec]]\nname = "s"\nfigure = "sequencer.sleep_current_ua"\ncorners = ["ff_hot"]\n'
ENERGY_ROW = '[[spec]]\nname = "e"\nfigure = "sequencer.energy_pj"\ncorners = ["tt"]\n'
OTHER_ROW  = '[[spec]]\nname = "o"\nfigure = "slice.errors"\n'


def test_each_case_runs_where_a_row_judges_its_figures(tmp_path):
    path = config(tmp_path, SLEEP_ROW + ENERGY_ROW + OTHER_ROW)
    assert bench.judged_cases("ff_hot", path) == ["sleep"]
    assert bench.judged_cases("tt", path) == ["energy"]


def test_every_case_runs_at_a_corner_that_no_row_names(tmp_path):
    path = config(tmp_path, SLEEP_ROW + ENERGY_ROW)
    assert bench.judged_cases("ss_hot", path) == ["sleep", "energy"]


def test_a_row_with_no_corners_is_judged_everywhere_and_included_rows_count(tmp_path):
    path = config(tmp_path, ENERGY_ROW, SLEEP_ROW.replace('corners = ["ff_hot"]\n', ""))
    assert bench.judged_cases("tt", path) == ["sleep", "energy"]
    assert bench.judged_cases("ff_hot", path) == ["sleep"]


def test_a_row_on_a_figure_that_no_case_prints_fails(tmp_path):
    path = config(tmp_path, SLEEP_ROW + SLEEP_ROW.replace("sleep_current_ua", "wake_ns"))
    with pytest.raises(bench.Failed):
        bench.judged_cases("ff_hot", path)


def test_the_project_runs_sleep_at_ff_hot_and_energy_at_tt():
    assert bench.judged_cases("ff_hot") == ["sleep"]
    assert bench.judged_cases("tt") == ["energy"]


# ------------------------------------------------------------------------------
# one routing for every corner
# ------------------------------------------------------------------------------

def fake_flow(monkeypatch, fail=False):
    """Stands in for the flow and gate_spice.py; returns the list of routings made."""
    made = []

    def run(command, log, folder=ROOT):
        if fail:
            raise routed.Failed(f"{command[0]} {command[1]} failed, see {log}")
        if command[1].endswith("run_flow.sh"):
            pathlib.Path(log).write_text(FLOW_LOG)
        if command[1].endswith("gate_spice.py"):
            pathlib.Path(command[3]).write_text("* routed\n")
            made.append(command[3])
    monkeypatch.setattr(routed, "run", run)
    return made


FLOW_LOG = """violations = 0
setup_slack_ns = 1.234
hold_slack_ns = 0.114
key_search_skew_ns = -0.038
kernel_cpu_s = 212.00
"""


def run_folders(tmp_path):
    folders = [tmp_path / "spec" / bench_name / corner
               for bench_name, corner in (("sequencer", "tt"), ("sequencer", "ff_hot"), ("flow", "tt"))]
    for folder in folders:
        folder.mkdir(parents=True)
    return folders


def test_corners_and_the_flow_bench_share_one_routing(tmp_path, monkeypatch):
    made = fake_flow(monkeypatch)
    typical, fast, flow = run_folders(tmp_path)
    first = bench.routed_netlist(typical)
    second = bench.routed_netlist(fast)
    assert routed.routed(flow) == first.parent.parent
    assert first == second and first.read_text() == "* routed\n"
    assert len(made) == 1
    assert first.parent.parent == tmp_path / f"routed-{routed.routed_key()}"


def test_a_failed_routing_is_not_taken_by_the_next_corner(tmp_path, monkeypatch):
    fake_flow(monkeypatch, fail=True)
    typical, fast, _ = run_folders(tmp_path)
    with pytest.raises(routed.Failed):
        bench.routed_netlist(typical)
    made = fake_flow(monkeypatch)
    bench.routed_netlist(fast)
    assert len(made) == 1


def test_the_routing_is_named_by_the_flow_inputs(tmp_path, monkeypatch):
    key = routed.routed_key()
    for name in routed.ROUTED_FROM:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes((ROOT / name).read_bytes())
    monkeypatch.setattr(routed, "ROOT", tmp_path)
    assert routed.routed_key() == key
    (tmp_path / "rtl/topaz_seq.sv").write_text("module topaz_seq; endmodule\n")
    assert routed.routed_key() != key


def test_the_flow_bench_prints_the_shared_figures(tmp_path, monkeypatch, capsys):
    fake_flow(monkeypatch)
    _, _, flow = run_folders(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(flow))
    routed.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["violations = 0", "setup_slack_ns = 1.234", "hold_slack_ns = 0.114",
                         "key_search_skew_ns = -0.038"]
    assert len(lines) == 5 and lines[4].startswith("kernel_cpu_s = ")


@pytest.mark.parametrize("log", [FLOW_LOG.replace("hold_slack_ns = 0.114\n", ""),
                                 FLOW_LOG + "violations = 3\n",
                                 FLOW_LOG.replace("= 1.234", "= n/a")])
def test_a_missing_or_doubled_flow_figure_fails(tmp_path, log):
    (tmp_path / "flow.log").write_text(log)
    with pytest.raises(routed.Failed):
        routed.flow_figures(tmp_path / "flow.log")


# ------------------------------------------------------------------------------
# routed netlist to SPICE
# ------------------------------------------------------------------------------

CELLS = """
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XM0 a CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""


def test_stubs_keep_the_subckt_port_order():
    cells = gate_spice.subcircuits(CELLS)
    assert cells["sg13g2_dfrbpq_1"] == (["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], 1)
    assert cells["sg13g2_fill_1"] == (["VDD", "VSS"], 0)
    assert "module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B, VDD, VSS);" in gate_spice.stubs(cells, {"sg13g2_dfrbpq_1"})


def test_pins_that_differ_from_the_liberty_fail():
    cells = gate_spice.subcircuits(CELLS)
    gate_spice.check_pins(cells, {"sg13g2_dfrbpq_1": {"Q", "CLK", "D", "RESET_B"}}, {"sg13g2_dfrbpq_1"})
    with pytest.raises(gate_spice.Failed):
        gate_spice.check_pins(cells, {"sg13g2_dfrbpq_1": {"Q", "CLK", "D"}}, {"sg13g2_dfrbpq_1"})


def test_routed_net_names_reach_the_spice_nodes():
    nodes = {"a.3", "state_4_", "_012_"}
    assert gate_spice.spice_node("a[3]", nodes) == "a.3"
    assert gate_spice.spice_node("state[4]", nodes) == "state_4_"
    assert gate_spice.spice_node("_012_", nodes) == "_012_"
    with pytest.raises(gate_spice.Failed):
        gate_spice.spice_node("net9", nodes)


def test_spef_capacitance_in_farads():
    text = "*C_UNIT 1 PF\n*NAME_MAP\n*1 state\\[4\\]\n*2 a[3]\n*PORTS\na[3] O\n*D_NET *1 0.0025\n*D_NET *2 0.001\n"
    assert gate_spice.spef_caps(text) == {"state[4]": pytest.approx(2.5e-15), "a[3]": pytest.approx(1e-15)}
