# Flow bench parser tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def report(message):
    print(f"test_flow: {message}", flush=True)


def case(name):
    return (CASES / name).read_text()


def reversed_lines(text):
    return "\n".join(reversed(text.splitlines()))


# Routing violations

def test_route_violations_known_answer():
    report("three router markers, log agrees")
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_route_violations_clean():
    report("empty router report, log counts zero")
    assert flow.route_violations("", case("flow_route_clean.log")) == 0


def test_route_violations_disagree():
    report("empty router report against a log count of three")
    with pytest.raises(FlowError, match="counts 3"):
        flow.route_violations("", case("flow_route.log"))


def test_route_violations_garbled():
    report("router report without markers")
    with pytest.raises(FlowError, match="no violation type"):
        flow.route_violations(case("flow_route_garbled.rpt"), case("flow_route.log"))


def test_route_violations_no_count():
    report("router log without a count")
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations("", case("flow_slack_slow.rpt"))


# Antenna violations

def test_antenna_violations_known_answer():
    report("last antenna check counts one net")
    assert flow.antenna_violations(case("flow_antenna.rpt"), case("flow_route.log")) == 1


def test_antenna_violations_clean():
    report("antenna check counts none")
    assert flow.antenna_violations("", case("flow_route_clean.log")) == 0


def test_antenna_violations_disagree():
    report("antenna report lists a net the log does not count")
    with pytest.raises(FlowError, match="disagrees"):
        flow.antenna_violations(case("flow_antenna.rpt"), case("flow_route_clean.log"))
    with pytest.raises(FlowError, match="disagrees"):
        flow.antenna_violations("", case("flow_route.log"))


def test_antenna_violations_missing():
    report("log without an antenna count")
    with pytest.raises(FlowError, match="no count"):
        flow.antenna_violations("", case("flow_slack_slow.rpt"))


# KLayout count

def test_klayout_violations_known_answer():
    report("KLayout count of two")
    assert flow.klayout_violations(case("flow_drc_count.rpt")) == 2


def test_klayout_violations_garbled():
    report("empty and garbled KLayout counts")
    with pytest.raises(FlowError, match="does not parse"):
        flow.klayout_violations(case("flow_drc_count_empty.rpt"))
    with pytest.raises(FlowError, match="does not parse"):
        flow.klayout_violations(case("flow_route_garbled.rpt"))


# Liberty of each corner

def test_corner_libraries_known_answer():
    report("libraries of the flow's corners")
    libraries = flow.corner_libraries(case("flow_report.log"))
    assert [Path(path).name for path in libraries["slow"]] == ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [Path(path).name for path in libraries["fast"]] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_corner_libraries_missing_corner():
    report("flow log without the fast corner")
    with pytest.raises(FlowError, match="fast corner"):
        flow.corner_libraries(case("flow_report_slow_only.log"))


# Slack of one corner

def test_corner_slack_known_answer():
    report("slow corner report")
    slack = flow.corner_slack(case("flow_slack_slow.rpt"))
    assert slack["setup"] == pytest.approx(0.699235)
    assert slack["hold"] == pytest.approx(0.186463, abs=1e-6)


def test_corner_slack_order():
    report("the worst line wins in either order")
    for name in ("flow_slack_slow.rpt", "flow_slack_fast.rpt"):
        text = case(name)
        assert flow.corner_slack(text) == flow.corner_slack(reversed_lines(text))
    fast = flow.corner_slack(case("flow_slack_fast.rpt"))
    assert fast["setup"] == pytest.approx(3.615732)
    assert fast["hold"] == pytest.approx(0.105312, abs=1e-6)


def test_corner_slack_missing_clock():
    report("report without a hold path of div")
    with pytest.raises(FlowError, match="no hold path of div"):
        flow.corner_slack(case("flow_slack_no_div.rpt"))


def test_corner_slack_garbled():
    report("report with a garbled slack")
    with pytest.raises(FlowError, match="does not parse"):
        flow.corner_slack(case("flow_slack_garbled.rpt"))


def test_corner_slack_unconstrained():
    report("report with an infinite worst slack")
    with pytest.raises(FlowError, match="no setup path"):
        flow.corner_slack(case("flow_slack_unconstrained.rpt"))


def test_corner_slack_empty():
    report("empty slack report")
    with pytest.raises(FlowError):
        flow.corner_slack("")


# Worst over corners

def test_worst_slack_both_orders():
    report("worst setup and hold over unequal corners, both orders")
    slow = {"setup": 0.5, "hold": 0.3}
    fast = {"setup": 2.0, "hold": 0.1}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_slack(corners) == {"setup": 0.5, "hold": 0.1}
    swapped = {"slow": {"setup": 2.0, "hold": 0.1}, "fast": {"setup": 0.5, "hold": 0.3}}
    assert flow.worst_slack(swapped) == {"setup": 0.5, "hold": 0.1}


def test_worst_slack_negative():
    report("a negative slack is kept")
    corners = {"slow": {"setup": -0.54, "hold": 0.47}, "fast": {"setup": 3.07, "hold": 0.21}}
    assert flow.worst_slack(corners) == {"setup": -0.54, "hold": 0.21}


def test_worst_slack_empty():
    report("no corner timed")
    with pytest.raises(FlowError):
        flow.worst_slack({})


def test_figures_from_cases():
    report("figures from both corner reports")
    corners = {"slow": flow.corner_slack(case("flow_slack_slow.rpt")),
               "fast": flow.corner_slack(case("flow_slack_fast.rpt"))}
    worst = flow.worst_slack(corners)
    assert worst["setup"] == pytest.approx(0.699235)
    assert worst["hold"] == pytest.approx(0.105312, abs=1e-6)
