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
    power_mw = X           the final report's power at the worse of the two corners; power_slow_mw and
                           power_fast_mw are each corner's. OpenSTA's default activity: each clock at its SDC period
                           (REF 50 MHz, FB 200 MHz, the strobe 12.5 MHz), data inputs 0.1 of the clock's rate,
                           propagated through the logic.
A failed flow, a missing report, or a line missing or unparsed exits non-zero: a check that can't run never prints a
figure. `--reports` reads an existing build/flow/ without running the flow again. No corner of signoff's bears on it
(signoff/pll.toml: no_corners): the flow times its own.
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
RUN_LIMIT_S = 40 * 60                 # about 7 minutes on 2 cores (detailed routing 5 of them)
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


def corner_power(text, corners=CORNERS):
    """{corner: W} from the final report's power section (6_finish.rpt): the 'Total' row of each corner's table."""
    start = text.find("finish report_power")
    if start < 0:
        raise ValueError("finish report: no report_power section")
    section = text[start:]
    end = section.find("\n=====")
    if end >= 0:
        section = section[:end]
    power = {}
    parts = re.split(r"^Corner: (\S+)\s*$", section, flags=re.M)
    for corner, body in zip(parts[1::2], parts[2::2]):
        rows = re.findall(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+100\.0%\s*$", body, re.M)
        if len(rows) != 1:
            raise ValueError(f"finish report: corner {corner}: no single 'Total ... 100.0%' power row")
        internal, switching, leakage, total = (float(x) for x in rows[0])
        if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
            raise ValueError(f"finish report: corner {corner}: total {total} W is not the sum of its parts")
        if corner in power:
            raise ValueError(f"finish report: corner {corner} twice")
        power[corner] = total
    missing = [c for c in corners if c not in power]
    if missing:
        raise ValueError(f"finish report: no power for corner {', '.join(missing)}")
    return power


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
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")
    power = corner_power(read(reports / "6_finish.rpt"))
    pw_corner = max(power, key=power.get)
    area, cells = area_cells(read(logs / "6_report.json"))
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}, power_mw at {pw_corner}",
          file=sys.stderr)
    return [("route_violations", f"{viol}"),
            ("setup_slack_ns", f"{setup:.4f}"),
            ("hold_slack_ns", f"{hold:.4f}"),
            ("area_um2", f"{area:.1f}"),
            ("cells", f"{cells}"),
            ("power_mw", f"{1e3 * power[pw_corner]:.3f}")] + \
           [(f"power_{c}_mw", f"{1e3 * power[c]:.3f}") for c in CORNERS]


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
