import json
import re
import shutil
from pathlib import Path

import pytest

from olatap import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_home(folder):
    """A run folder of flow/run.sh put together from the cases."""
    for corner in ("slow", "fast", "typical"):
        sta = folder / "sta" / corner
        sta.mkdir(parents=True)
        shutil.copy(CASES / "check_setup.rpt", sta)
        shutil.copy(CASES / "clock_net.rpt", sta)
        if corner != "typical":
            for name in ("setup.json", "hold.json", "outputs.json"):
                shutil.copy(CASES / name, sta)
    shutil.copy(CASES / "power.rpt", folder / "sta" / "typical")
    for kind, name, copy in (
        ("reports", "route_drc.rpt", "5_route_drc.rpt"),
        ("logs", "route.json", "5_2_route.json"),
        ("logs", "route.log", "5_2_route.log"),
        ("logs", "report.log", "6_report.log"),
        ("results", "final.def", "6_final.def"),
    ):
        target = folder / kind / flow.DESIGN
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target / copy)
    shutil.copy(CASES / "check.log", folder)
    return folder


def test_worst_slack_is_the_least_in_either_order():
    paths = flow.checks(case("setup.json"), "setup")
    assert flow.worst_slack_ns(paths, "setup") == pytest.approx(-0.1852)
    assert flow.worst_slack_ns(paths[::-1], "setup") == pytest.approx(-0.1852)
    assert flow.worst_slack_ns(flow.checks(case("hold.json"), "hold"), "hold") == pytest.approx(0.2104)


def test_clock_to_output_counts_from_the_launching_edge():
    delays = flow.clock_to_output_ns(flow.checks(case("outputs.json"), "outputs"), "outputs")
    assert set(delays) == set(flow.ENABLES)
    assert delays["track"] == pytest.approx(0.550)
    assert delays["charge[0]"] == pytest.approx(0.3694)
    assert delays["read[3]"] == pytest.approx(0.3504)


def test_each_group_takes_its_worst_in_either_order():
    delays = flow.clock_to_output_ns(flow.checks(case("outputs.json"), "outputs"), "outputs")
    worst = {"charge": 0.3695, "read": 0.3533, "mute": 0.3658, "track": 0.550}
    assert flow.group_worst(delays) == pytest.approx(worst)
    assert flow.group_worst(dict(reversed(list(delays.items())))) == pytest.approx(worst)


def test_clock_to_output_needs_every_enable():
    paths = [path for path in flow.checks(case("outputs.json"), "outputs") if path["endpoint"] != "mute"]
    with pytest.raises(flow.FlowError, match="mute"):
        flow.clock_to_output_ns(paths, "outputs")


def test_clock_to_output_needs_the_clock_port():
    paths = flow.checks(case("outputs.json"), "outputs")
    paths[3]["source_clock_path"][0]["pin"] = "clkbuf_0_clk/X"
    with pytest.raises(flow.FlowError, match="starts at clkbuf_0_clk/X"):
        flow.clock_to_output_ns(paths, "outputs")


def test_clock_to_output_needs_no_clock_buffer():
    paths = flow.checks(case("outputs.json"), "outputs")
    paths[5]["source_clock_path"][1:1] = [{"pin": "clkbuf_0_clk/A", "arrival": 0.0}, {"pin": "clkbuf_0_clk/X", "arrival": 3e-10}]
    with pytest.raises(flow.FlowError, match="through clk clkbuf_0_clk/A"):
        flow.clock_to_output_ns(paths, "outputs")


def test_clock_net_is_its_larger_total():
    assert flow.clock_net_ff(case("clock_net.rpt"), "clock") == pytest.approx(90.319)
    swapped = case("clock_net.rpt").replace("86.613-90.319", "90.319-86.613")
    assert flow.clock_net_ff(swapped, "clock") == pytest.approx(90.319)


@pytest.mark.parametrize(
    "old, new, complaint",
    [
        (" mute$_DFF_PN1_/CLK input (sky130_fd_sc_hd__dfrtp_1)", " clkbuf_0_clk/A input (sky130_fd_sc_hd__clkbuf_16)", "reaches clkbuf_0_clk/A"),
        (" clk input port", " clkbuf_0_clk/X output (sky130_fd_sc_hd__clkbuf_16)", "driven by clkbuf_0_clk/X"),
        ("Number of loads: 35", "Number of loads: 36", "36 loads"),
        ("capacitance 1fF", "capacitance 1pF", "not fF"),
        ("Total capacitance", "Capacitance", "no report"),
    ],
)
def test_a_clock_net_with_a_buffer_or_a_garbled_report_fails(old, new, complaint):
    assert old in case("clock_net.rpt")
    with pytest.raises(flow.FlowError, match=complaint):
        flow.clock_net_ff(case("clock_net.rpt").replace(old, new), "clock")


@pytest.mark.parametrize("text", ["", "{\"checks\": [\n]\n}", "Error: no paths found.", "{\"checks\": [{\"slack\": \"-0.2\"}]}"])
def test_empty_or_garbled_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(flow.checks(text, "setup"), "setup")


def test_route_drc_counts_each_violation():
    assert flow.route_drc(case("route_drc.rpt"), 2) == 2
    assert flow.route_drc("", 0) == 0
    with pytest.raises(flow.FlowError, match="metric 3"):
        flow.route_drc(case("route_drc.rpt"), 3)
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_drc("[ERROR DRT-0001] the router stopped\n", 0)


def test_antenna_takes_the_last_check():
    assert flow.antenna(case("route.log")) == 1
    with pytest.raises(flow.FlowError):
        flow.antenna(case("route.log").replace("ANT-0002", "ANT-9999"))


def test_unrouted_nets():
    assert flow.unrouted(case("check.log")) == 0
    assert flow.unrouted("unrouted net _017_\nunrouted nets: 1\ndesign is routed: 0\n") == 1
    with pytest.raises(flow.FlowError, match="not routed"):
        flow.unrouted("unrouted nets: 0\ndesign is routed: 0\n")
    with pytest.raises(flow.FlowError):
        flow.unrouted("OpenROAD 26Q2\n")


def test_power_total():
    assert flow.power_mw(case("power.rpt")) == pytest.approx(0.3268132)
    with pytest.raises(flow.FlowError, match="add up"):
        flow.power_mw(case("power.rpt").replace("3.268132e-04 100.0%", "6.536264e-04 100.0%"))
    with pytest.raises(flow.FlowError, match="no total"):
        flow.power_mw("Group Internal Switching Leakage Total\n")


def test_cell_usage_leaves_out_fill_and_taps():
    cells, area = flow.cell_usage(case("report.log"))
    assert cells == 526 - 379 - 50
    assert area == pytest.approx(4115.20 - 2567.46 - 62.56)
    with pytest.raises(flow.FlowError):
        flow.cell_usage(case("report.log").replace("  Total", "  Sum"))
    with pytest.raises(flow.FlowError):
        flow.cell_usage(case("report.log").replace("   35     895.86", "   35     many"))


def test_die_area():
    assert flow.die_area_um2(case("final.def")) == pytest.approx(68.46 * 68.46)
    with pytest.raises(flow.FlowError):
        flow.die_area_um2("DESIGN olatap_seq ;\n")


def test_figures_of_a_whole_run(tmp_path):
    folder = work_home(tmp_path)
    slow = folder / "sta" / "slow" / "setup.json"
    report = json.loads(slow.read_text())
    report["checks"][0]["slack"] = -5.281e-10
    slow.write_text(json.dumps(report))

    figures = flow.figures_of(folder)
    assert figures["slack_slow_ns"] == pytest.approx(-0.5281)
    assert figures["slack_fast_ns"] == pytest.approx(-0.1852)
    assert figures["clock_to_output_track_fast_ns"] == pytest.approx(0.550)
    assert figures["clock_to_output_charge_slow_ns"] == pytest.approx(0.3695)
    assert figures["clock_net_ff"] == pytest.approx(90.319)
    assert figures["violations"] == 3
    assert figures["power_mw"] == pytest.approx(0.3268132)
    assert figures["cells"] == 97


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_the_clock_net_is_the_larger_of_the_corners(tmp_path, corner):
    folder = work_home(tmp_path)
    report = folder / "sta" / corner / "clock_net.rpt"
    report.write_text(report.read_text().replace("86.613-90.319", "98.616-103.937"))
    figures = flow.figures_of(folder)
    assert figures["clock_net_ff"] == pytest.approx(103.937)
    assert figures[f"clock_net_{corner}_ff"] == pytest.approx(103.937)


def test_hold_sets_the_slack_when_it_is_worse(tmp_path):
    folder = work_home(tmp_path)
    hold = folder / "sta" / "fast" / "hold.json"
    hold.write_text(hold.read_text().replace("2.104e-10", "-3.000e-10"))
    assert flow.figures_of(folder)["slack_fast_ns"] == pytest.approx(-0.3)


@pytest.mark.parametrize(
    "missing",
    ["sta/fast/outputs.json", "sta/slow/hold.json", "sta/fast/clock_net.rpt", "sta/typical/power.rpt", "check.log", "logs/sky130hd/olatap_seq/base/5_2_route.log"],
)
def test_a_missing_report_fails(tmp_path, capsys, missing):
    folder = work_home(tmp_path)
    (folder / missing).unlink()
    assert flow.main(["flow", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert Path(missing).name in output.err


def test_a_complaint_of_check_setup_fails(tmp_path):
    folder = work_home(tmp_path)
    (folder / "sta" / "slow" / "check_setup.rpt").write_text("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    with pytest.raises(flow.FlowError, match="missing set_input_delay"):
        flow.figures_of(folder)


def test_main_prints_the_figures(tmp_path, capsys):
    assert flow.main(["flow", str(work_home(tmp_path))]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["slack_fast_ns"]) == pytest.approx(-0.1852)
    assert int(printed["violations"]) == 3
