"""Figures of the routed sequencer from the reports of flow/run.sh."""

import json
import math
import re
import sys
from pathlib import Path

from olatap.figures import command

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd/olatap_seq/base")
CLOCK_PORT = "clk"
ENABLES = tuple(f"charge[{k}]" for k in range(8)) + tuple(f"read[{k}]" for k in range(8)) + ("mute", "track")
GROUPS = ("charge", "read", "mute", "track")


class FlowError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where}: a check has no {key}")
    return float(value)


def checks(text, where):
    """The path checks of one OpenSTA report_checks -format json report."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where} is not JSON ({error})") from None
    paths = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(paths, list) or not paths:
        raise FlowError(f"{where} holds no checks")
    return paths


def worst_slack_ns(paths, where):
    return min(number(path, "slack", where) for path in paths) * 1e9


def clock_to_output_ns(paths, where):
    """Time from the launching edge at the clock port to each enable's arrival, in ns."""
    delays = {}
    for path in paths:
        endpoint = path.get("endpoint")
        clock_path = path.get("source_clock_path")
        if not isinstance(clock_path, list) or not clock_path:
            raise FlowError(f"{where}: {endpoint} has no launching clock path")
        if clock_path[0].get("pin") != CLOCK_PORT:
            raise FlowError(f"{where}: the clock path of {endpoint} starts at {clock_path[0].get('pin')}")
        if len(clock_path) != 2:
            pins = " ".join(str(point.get("pin")) for point in clock_path)
            raise FlowError(f"{where}: the clock of {endpoint} reaches its register through {pins}")
        edge = number(clock_path[0], "arrival", where)
        delays[endpoint] = (number(path, "data_arrival_time", where) - edge) * 1e9
    missing = [name for name in ENABLES if name not in delays]
    if missing:
        raise FlowError(f"{where}: no path to {', '.join(missing)}")
    return delays


def group_worst(delays):
    """Worst clock-to-output of each group of enables."""
    return {group: max(delay for name, delay in delays.items() if name.partition("[")[0] == group) for group in GROUPS}


def clock_net_ff(text, where):
    """Pin and wire capacitance of the clock net in fF, from report_net, which must show the clk port
    driving register clock pins only."""
    if not re.search(r"^ capacitance 1fF$", text, re.M):
        raise FlowError(f"{where}: the capacitance unit is not fF")
    total = re.search(r"^ Total capacitance: (\d+\.\d+)(?:-(\d+\.\d+))?$", text, re.M)
    loads = re.search(r"^ Number of loads: (\d+)$", text, re.M)
    drivers = re.search(r"^Driver pins\n((?: .*\n)+)", text, re.M)
    pins = re.search(r"^Load pins\n((?: .*(?:\n|$))+)", text, re.M)
    if not (total and loads and drivers and pins):
        raise FlowError(f"{where}: no report of the clock net")
    if drivers.group(1).strip() != f"{CLOCK_PORT} input port":
        raise FlowError(f"{where}: the clock net is driven by {drivers.group(1).strip()}")
    pins = pins.group(1).splitlines()
    for line in pins:
        if not re.fullmatch(r" \S+/CLK(_N)? input \(\S+\) [\d.-]+", line):
            raise FlowError(f"{where}: the clock net reaches {line.split()[0]}, not a register's clock pin")
    if len(pins) != int(loads.group(1)) or not pins:
        raise FlowError(f"{where}: {loads.group(1)} loads on the clock net, {len(pins)} listed")
    return max(float(value) for value in total.groups() if value is not None)


def check_setup(text, where):
    """check_setup -verbose prints nothing for a fully constrained design."""
    if text.strip():
        raise FlowError(f"{where}: {text.strip().splitlines()[0]}")


def corner_figures(folder, corner):
    where = Path(folder) / "sta" / corner
    check_setup(read(where / "check_setup.rpt"), where / "check_setup.rpt")
    setup = worst_slack_ns(checks(read(where / "setup.json"), where / "setup.json"), where / "setup.json")
    hold = worst_slack_ns(checks(read(where / "hold.json"), where / "hold.json"), where / "hold.json")
    delays = clock_to_output_ns(checks(read(where / "outputs.json"), where / "outputs.json"), where / "outputs.json")
    figures = {
        f"slack_{corner}_ns": min(setup, hold),
        f"setup_slack_{corner}_ns": setup,
        f"hold_slack_{corner}_ns": hold,
    }
    for group, delay in group_worst(delays).items():
        figures[f"clock_to_output_{group}_{corner}_ns"] = delay
    figures[f"clock_net_{corner}_ff"] = clock_net_ff(read(where / "clock_net.rpt"), where / "clock_net.rpt")
    return figures


def route_drc(text, metric):
    """Violations in the detailed router's DRC report, which must agree with the flow's metric."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"route DRC report: unexpected line {line!r}")
    if count != metric:
        raise FlowError(f"route DRC report lists {count} violations, the flow's metric {metric}")
    return count


def route_metric(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from None
    value = metrics.get(name) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int):
        raise FlowError(f"route metrics have no {name}")
    return value


def antenna(text):
    """Nets that break the antenna rule in the router's last check_antennas."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if not found:
        raise FlowError("the route log has no antenna check")
    return int(found[-1])


def unrouted(text):
    counts = re.findall(r"^unrouted nets: (\d+)$", text, re.M)
    routed = re.findall(r"^design is routed: ([01])$", text, re.M)
    if len(counts) != 1 or len(routed) != 1:
        raise FlowError("the routing check printed no count")
    count = int(counts[0])
    if count == 0 and routed[0] == "0":
        raise FlowError("the routing check counts no unrouted net, but the design is not routed")
    return count


def power_mw(text):
    """Total of OpenSTA's report_power, in mW."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text, re.M)
    if not match:
        raise FlowError("the power report has no total")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise FlowError(f"the power report's total is not a number: {match.group(0)!r}") from None
    if not total > 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise FlowError(f"the power report's total {total:g} W does not add up")
    return total * 1e3


def cell_usage(text):
    """Cells other than fill and taps, and their area in um2, from the flow's cell type report."""
    rows = {}
    table = re.search(r"^Cell type report:\s+Count\s+Area\n((?:  \S.*\n)+)", text, re.M)
    if not table:
        raise FlowError("the final report has no cell type report")
    for line in table.group(1).splitlines():
        match = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+([\d.]+)", line)
        if not match:
            raise FlowError(f"cell type report: unexpected line {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    count, area = rows["Total"]
    for kind in ("Fill cell", "Tap cell"):
        count -= rows.get(kind, (0, 0.0))[0]
        area -= rows.get(kind, (0, 0.0))[1]
    if count <= 0 or area <= 0:
        raise FlowError("the cell type report has no cells")
    return count, area


def die_area_um2(text):
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", text, re.M)
    if not units or not die:
        raise FlowError("the final DEF has no die area")
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    scale = int(units.group(1))
    return (x1 - x0) * (y1 - y0) / scale**2


def figures_of(folder):
    folder = Path(folder)
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    results = folder / "results" / DESIGN

    figures = {}
    for corner in CORNERS:
        figures.update(corner_figures(folder, corner))
    figures["clock_net_ff"] = max(figures[f"clock_net_{corner}_ff"] for corner in CORNERS)

    metrics = read(logs / "5_2_route.json")
    drc = route_drc(read(reports / "5_route_drc.rpt"), route_metric(metrics, "detailedroute__route__drc_errors"))
    antennas = antenna(read(logs / "5_2_route.log"))
    opens = unrouted(read(folder / "check.log"))
    figures.update(violations=drc + antennas + opens, drc_violations=drc, antenna_violations=antennas, unrouted_nets=opens)

    check_setup(read(folder / "sta" / "typical" / "check_setup.rpt"), "typical check_setup.rpt")
    figures["power_mw"] = power_mw(read(folder / "sta" / "typical" / "power.rpt"))
    cells, area = cell_usage(read(logs / "6_report.log"))
    figures.update(cells=cells, cell_area_um2=area, die_area_um2=die_area_um2(read(results / "6_final.def")))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m olatap.flow WORK_HOME", file=sys.stderr)
        return 2
    return command("olatap.flow", lambda: figures_of(argv[1]), FlowError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
