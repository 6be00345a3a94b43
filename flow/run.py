"""Bench `flow`: pll_ctrl through the kit's stock OpenROAD-flow-scripts (ihp-sg13g2), slow and fast corners in one run.

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` from a clean build/flow/ (the flow's whole output;
never committed), then reads the flow's reports and prints:
    route_violations = N   detailed-route DRC count after routing (5_2_route.log's last count; the DRC report and
                           the route metrics must agree with it)
    setup_slack_ns = X     worst setup slack over the slow and fast corners, 5% derate (6_corner_slack.rpt, written
                           by flow/corner_slack.tcl in the final report's session on the extracted parasitics)
    hold_slack_ns = X      the same for hold
    area_um2 = X           standard-cell area of the logic, fill excluded (the final report's metrics)
    cells = N              standard cells, fill excluded
    power_mw = X           the logic's power at its real clock rates, the worse of the two corners; power_slow_mw
                           and power_fast_mw are each corner's. Written by flow/corner_slack.tcl after the slack
                           lines: REF and FB at 20 ns (50 MHz, lock); the host's strobe (its clock removed), the
                           cfg_ fields, rst_n and the tie cells idle. OpenSTA's vectorless activity: each clock pin
                           toggles twice a period of its clock, a gate's output at its inputs' densities weighted by
                           the chance that each is sensitised, a flop's output at its D input's density (at most once
                           a clock period). With every data input idle that is the clock network, the flops' clock
                           pins and leakage: the data toggles of the counters that run in lock are left out (about
                           4 to 5% more, flow/corner_slack.tcl).
    power_sdc_mw = X       the flow's own report_power (6_finish.rpt), the worse corner, and power_sdc_slow_mw and
                           power_sdc_fast_mw: OpenSTA's default activity with each clock at its SDC period (REF 50
                           MHz, FB 200 MHz, the strobe 12.5 MHz) and data inputs at 0.1 of the fastest clock's rate.
The slack report must also carry check_setup's verdict, clean (no unconstrained endpoint, missing delay or loop),
and the real-rate section each input's activity as the power analysis took it (REF and FB at 2 transitions a 20 ns
period, every other input at 0) and no cell output with data activity. A failed flow, a missing report, or a line
missing or unparsed exits non-zero: a check that can't run never prints a figure. `--reports` reads an existing
build/flow/ without running the flow again. No corner of signoff's bears on it (signoff/pll.toml: no_corners): the
flow times its own.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "pll_ctrl", "base"
CORNERS = ("slow", "fast")            # flow/config.mk's CORNERS
REAL_PERIOD_NS = 20.0                 # REF and FB in lock (flow/corner_slack.tcl's real_period)
RUN_CLOCKS = ("ref_clk", "fb_clk")    # the inputs that run in the real-rate power; every other one idle
IDLE_REQUIRED = ("cfg_we", "rst_n")   # inputs the real-rate section must list idle
RUN_LIMIT_S = 40 * 60                 # about 4 minutes on 2 cores (detailed routing 2.3 of them)
NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    """A report's text; ValueError if it is missing."""
    if not path.is_file():
        raise ValueError(f"missing report {path}")
    return path.read_text(errors="replace")


# ---- readers of the flow's reports (each raises ValueError on a missing or garbled report) ----------------------

def route_violations(route_log, drc_report, route_metrics):
    """Detailed-route violations after the last iteration: the router's last count in 5_2_route.log, which the DRC
    report (one 'violation type:' entry a violation, empty when clean) and the route metrics must repeat."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ValueError("route log: no 'Number of violations' line (detailed routing did not run or finish)")
    if "Design has unrouted nets" in route_log:
        raise ValueError("route log: the design has unrouted nets")
    n = int(counts[-1])
    in_report = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if in_report != n:
        raise ValueError(f"route DRC report lists {in_report} violations, the route log {n}")
    try:
        metric = json.loads(route_metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as e:
        raise ValueError(f"route metrics: no detailedroute__route__drc_errors ({e})") from None
    if metric != n:
        raise ValueError(f"route metrics give {metric} violations, the route log {n}")
    return n


def corner_slack(text, corners=CORNERS):
    """{corner: {'setup': ns, 'hold': ns}} from 6_corner_slack.rpt; every corner with both checks, once each."""
    found = {}
    for m in re.finditer(r"^corner (\S+): worst (setup|hold) slack (.*)$", text, re.M):
        corner, check, rest = m.groups()
        v = re.fullmatch(rf"({NUM}) ns", rest.strip())
        if not v:
            raise ValueError(f"corner {corner}: {check} slack '{rest.strip()}' is not a time (no path timed?)")
        if check in found.setdefault(corner, {}):
            raise ValueError(f"corner {corner}: {check} slack given twice")
        found[corner][check] = float(v.group(1))
    for corner in corners:
        for check in ("setup", "hold"):
            if check not in found.get(corner, {}):
                raise ValueError(f"corner {corner}: no {check} slack")
    extra = set(found) - set(corners)
    if extra:
        raise ValueError(f"corners not in the flow's list: {', '.join(sorted(extra))}")
    return found


def worst(by_corner, key):
    """(value, corner) of the smallest by_corner[corner][key]; the first corner listed wins a tie."""
    corner = min(by_corner, key=lambda c: by_corner[c][key])
    return by_corner[corner][key], corner


def section(text, title):
    """The text of a report section: from the line that begins with `title` to the next '====' line (or the end)."""
    m = re.search(rf"^{re.escape(title)}", text, re.M)
    if not m:
        raise ValueError(f"no '{title}' section")
    body = text[m.end():]
    end = body.find("\n====")
    return body if end < 0 else body[:end]


def corner_power(text, title="finish report_power", corners=CORNERS):
    """{corner: W} from a power section (the final report's in 6_finish.rpt by default): the 'Total' row of each
    corner's table, each table after its 'Corner: name' line."""
    body = section(text, title)
    power = {}
    parts = re.split(r"^Corner: (\S+)\s*$", body, flags=re.M)
    for corner, table in zip(parts[1::2], parts[2::2]):
        rows = re.findall(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+100\.0%\s*$", table, re.M)
        if len(rows) != 1:
            raise ValueError(f"{title}: corner {corner}: no single 'Total ... 100.0%' power row")
        internal, switching, leakage, total = (float(x) for x in rows[0])
        if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
            raise ValueError(f"{title}: corner {corner}: total {total} W is not the sum of its parts")
        if corner in power:
            raise ValueError(f"{title}: corner {corner} twice")
        power[corner] = total
    missing = [c for c in corners if c not in power]
    if missing:
        raise ValueError(f"{title}: no power for corner {', '.join(missing)}")
    extra = set(power) - set(corners)
    if extra:
        raise ValueError(f"{title}: corners not in the flow's list: {', '.join(sorted(extra))}")
    return power


REAL_TITLE = "==== power at real clock rates"


def input_activity(text, period_ns=REAL_PERIOD_NS):
    """{port: (density 1/s, duty, origin)} from the real-rate section's 'activity' lines; the clocks in RUN_CLOCKS
    must toggle twice a period_ns period (origin clock), every other input must be idle (density 0, set by the
    script: origin user), IDLE_REQUIRED must be among them, and no cell output may carry data activity ('active
    data outputs: 0')."""
    body = section(text, REAL_TITLE)
    act = {}
    for line in body.splitlines():
        if not line.startswith("activity"):
            continue
        m = re.fullmatch(rf"activity (\S+) ({NUM}) ({NUM}) (\w+)", line.strip())
        if not m:
            raise ValueError(f"real-rate power: unparsed activity line '{line.strip()}'")
        port, density, duty, origin = m.group(1), float(m.group(2)), float(m.group(3)), m.group(4)
        if port in act:
            raise ValueError(f"real-rate power: input {port} twice")
        act[port] = (density, duty, origin)
    want = 2.0 / (period_ns * 1e-9)
    for clk in RUN_CLOCKS:
        if clk not in act:
            raise ValueError(f"real-rate power: no activity for {clk}")
        density, _, origin = act[clk]
        if origin != "clock" or abs(density - want) > 1e-3 * want:
            raise ValueError(f"real-rate power: {clk} at {density:g}/s ({origin}), not a {period_ns} ns clock's "
                             f"{want:g}/s")
    for port in IDLE_REQUIRED:
        if port not in act:
            raise ValueError(f"real-rate power: no activity for {port}")
    for port, (density, _, origin) in act.items():
        if port not in RUN_CLOCKS and (density != 0.0 or origin != "user"):
            raise ValueError(f"real-rate power: input {port} not idle ({density:g}/s, {origin})")
    active = re.findall(r"^active data outputs: (.*)$", body, re.M)
    if len(active) != 1 or active[0].strip() != "0":
        raise ValueError(f"real-rate power: active data outputs {active}: not a single 0 (activity from elsewhere)")
    return act


def real_power(text, corners=CORNERS):
    """{corner: W} at the logic's real clock rates, from 6_corner_slack.rpt's section (its activities checked)."""
    input_activity(text)
    return corner_power(text, REAL_TITLE, corners)


def setup_clean(text):
    """check_setup's verdict in 6_corner_slack.rpt must be there once, and clean; ValueError otherwise."""
    verdicts = re.findall(r"^check_setup: (.*)$", text, re.M)
    if len(verdicts) != 1:
        raise ValueError(f"slack report: {len(verdicts)} check_setup verdicts, not one")
    if verdicts[0].strip() != "clean":
        raise ValueError(f"slack report: check_setup: {verdicts[0].strip()} (unconstrained endpoints, missing "
                         "delays or loops)")


def worse_power(power):
    """(W, corner) of the larger power; the first corner listed wins a tie."""
    corner = max(power, key=lambda c: power[c])
    return power[corner], corner


def area_cells(final_metrics):
    """(um2, count) of the standard cells, fill excluded, from the final report's metrics (6_report.json)."""
    try:
        m = json.loads(final_metrics)
        area = float(m["finish__design__instance__area__stdcell"])
        count = int(m["finish__design__instance__count__stdcell"])
    except (ValueError, KeyError, TypeError) as e:
        raise ValueError(f"final metrics: no standard-cell area or count ({e})") from None
    if area <= 0 or count <= 0:
        raise ValueError(f"final metrics: area {area} um2, {count} cells")
    return area, count


# ---- the run ----------------------------------------------------------------------------------------------------

def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    if WORK.exists():                 # a clean start: the flow's make takes a failed step's log for done
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")      # Yosys's abc hangs with a long TMPDIR
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    t0 = time.time()
    with open(WORK / "flow.log", "w") as log:
        try:
            r = subprocess.run(cmd, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            fail(f"the flow did not finish in {RUN_LIMIT_S} s ({WORK / 'flow.log'})")
    if r.returncode != 0:
        tail = (WORK / "flow.log").read_text(errors="replace").splitlines()[-20:]
        fail(f"the flow exited {r.returncode} ({WORK / 'flow.log'}):\n" + "\n".join(tail))
    print(f"flow: finished in {time.time() - t0:.0f} s", file=sys.stderr)


def figures():
    logs, reports = stage_dir("logs"), stage_dir("reports")
    viol = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                            read(logs / "5_2_route.json"))
    slack_report = read(reports / "6_corner_slack.rpt")
    slack = corner_slack(slack_report)
    setup_clean(slack_report)
    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")
    power = real_power(slack_report)
    power_sdc = corner_power(read(reports / "6_finish.rpt"))
    pw, pw_corner = worse_power(power)
    pw_sdc, pw_sdc_corner = worse_power(power_sdc)
    area, cells = area_cells(read(logs / "6_report.json"))
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}, power_mw at {pw_corner}, "
          f"power_sdc_mw at {pw_sdc_corner}", file=sys.stderr)
    return [("route_violations", f"{viol}"),
            ("setup_slack_ns", f"{setup:.4f}"),
            ("hold_slack_ns", f"{hold:.4f}"),
            ("area_um2", f"{area:.1f}"),
            ("cells", f"{cells}"),
            ("power_mw", f"{1e3 * pw:.3f}")] + \
           [(f"power_{c}_mw", f"{1e3 * power[c]:.3f}") for c in CORNERS] + \
           [("power_sdc_mw", f"{1e3 * pw_sdc:.3f}")] + \
           [(f"power_sdc_{c}_mw", f"{1e3 * power_sdc[c]:.3f}") for c in CORNERS]


def main():
    if sys.argv[1:] not in ([], ["--reports"]):
        fail("usage: python3 flow/run.py [--reports]")
    if not sys.argv[1:]:
        run_flow()
    try:
        figs = figures()
    except ValueError as e:
        fail(str(e))
    out = os.environ.get("SIGNOFF_DIR")
    if out:                           # the reports behind the figures, beside signoff's run log
        Path(out).mkdir(parents=True, exist_ok=True)
        for src in (stage_dir("reports") / "6_corner_slack.rpt", stage_dir("reports") / "6_finish.rpt",
                    stage_dir("logs") / "5_2_route.log"):
            shutil.copy(src, Path(out) / src.name)
    for name, value in figs:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
