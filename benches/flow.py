#!/usr/bin/env python3
# Flow bench of vco_cal

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SLACK_SCRIPT = ROOT / "flow" / "vco_cal" / "slack.tcl"
SDC_FILE = ROOT / "flow" / "vco_cal" / "constraint.sdc"
FLOW_PATH = Path("sky130hd") / "vco_cal" / "base"
CLOCKS = ("ref_clk", "div")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def report(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(drc_report, route_log):
    """Violations that the detailed router left, from its final report.

    The router writes an empty report when it leaves none, so its last count
    in the log must agree, which also catches a stale or truncated report.
    """
    entries = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and entries == 0:
        raise FlowError("the routing DRC report lists no violation type")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the routing log counts {counts[-1]} violations, its report {entries}")
    return entries


def antenna_violations(antenna_report, route_log):
    """Nets that break the antenna rule in the last check after routing.

    The count comes from the log, and the report, which lists only violating
    nets, must be empty exactly when the count is zero.
    """
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not nets:
        raise FlowError("the routing log gives no count of antenna net violations")
    count = int(nets[-1])
    if (count == 0) != (antenna_report.strip() == ""):
        raise FlowError(f"the routing log counts {count} antenna nets, but the report disagrees")
    return count


def klayout_violations(count_report):
    """Markers of the kit's KLayout deck on the final GDS."""
    text = count_report.strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"the KLayout DRC count does not parse: {text[:40]!r}")
    return int(text)


def corner_libraries(report_log):
    """Liberty files of each corner, as the flow's final report read them."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)$", report_log, re.MULTILINE):
        libraries.setdefault(corner, []).append(path)
    for corner in ("slow", "fast"):
        if corner not in libraries:
            raise FlowError(f"the flow read no Liberty for the {corner} corner")
    return libraries


def corner_slack(slack_report):
    """Worst setup and hold slack (ns) of one corner's report of slack.tcl.

    Every clock must have a path of each check, so that both domains are timed.
    """
    worst = {}
    seen = set()
    for line in slack_report.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "clock" and words[1] in CLOCKS and words[2] in CHECKS:
            check, value = words[2], parse_number(words[3], line)
            seen.add((words[1], check))
        elif len(words) == 3 and words[0] == "worst" and words[1] in CHECKS:
            check, value = words[1], parse_number(words[2], line)
            # OpenSTA gives an infinite slack when no path exists
            if abs(value) > 1e6:
                raise FlowError(f"no {check} path was timed")
        else:
            continue
        worst[check] = min(value, worst.get(check, value))
    for clock in CLOCKS:
        for check in CHECKS:
            if (clock, check) not in seen:
                raise FlowError(f"the slack report has no {check} path of {clock}")
    for check in CHECKS:
        if check not in worst:
            raise FlowError(f"the slack report has no worst {check} slack")
    return worst


def parse_number(text, line):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"slack does not parse: {line!r}") from None


def worst_slack(corners):
    """Worst setup and hold slack over a dict of corner results."""
    if not corners:
        raise FlowError("no corner was timed")
    return {check: min(result[check] for result in corners.values()) for check in CHECKS}


def run_flow(out):
    log_path = out / "flow.log"
    report(f"running flow/run.sh in {out}, log in {log_path}")
    start = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(["bash", str(RUN_SCRIPT), str(out)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report(f"flow took {time.monotonic() - start:.0f} s of wall time "
           f"and {used.ru_utime + used.ru_stime:.0f} s of CPU time")
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        for line in tail:
            print(line, file=sys.stderr)
        raise FlowError(f"flow/run.sh exited with {status}")


def time_corner(out, results, corner, libraries):
    report(f"timing the {corner} corner alone")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC_FILE),
                       FLOW_LIBERTY=" ".join(libraries), FLOW_CORNER=corner)
    slack_path = out / f"slack_{corner}.rpt"
    with open(slack_path, "w") as slack_log:
        status = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit", str(SLACK_SCRIPT)],
                                cwd=out, env=environment, stdout=slack_log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"openroad exited with {status} on the {corner} corner, see {slack_path}")
    return corner_slack(read(slack_path))


def main():
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on vco_cal and print its figures.")
    parser.add_argument("folder", nargs="?", help="output folder (default: $SIGNOFF_DIR)")
    folder = parser.parse_args().folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give an output folder or set SIGNOFF_DIR")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    run_flow(out)
    results = out / "results" / FLOW_PATH
    reports = out / "reports" / FLOW_PATH
    logs = out / "logs" / FLOW_PATH

    # violations counts the router's DRC markers, the nets that break the
    # antenna rule after routing and the KLayout deck's markers on the GDS
    route_log = read(logs / "5_2_route.log")
    routed = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(read(reports / "drt_antennas.log"), route_log)
    markers = klayout_violations(read(reports / "6_drc_count.rpt"))
    report(f"routing {routed}, antenna {antennas}, KLayout {markers}")

    # The libraries of the flow's own corners, each loaded alone
    libraries = corner_libraries(read(logs / "6_report.log"))
    corners = {}
    for corner in ("slow", "fast"):
        corners[corner] = time_corner(out, results, corner, libraries[corner])
        report(f"{corner}: setup {corners[corner]['setup']:.3f} ns, hold {corners[corner]['hold']:.3f} ns")
    worst = worst_slack(corners)

    print(f"violations = {routed + antennas + markers}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        report(f"error: {error}")
        sys.exit(1)
