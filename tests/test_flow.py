import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = Path(__file__).parent.parent / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_slow_corner_report():
    figures = flow.parse_corner_report(case("corner_slow.log"))
    assert figures == {"corner": "slow", "setup": 1.7225, "hold": 0.3652, "antennas": 0, "unrouted": 0}


def test_open_corner_counts_antenna_nets_and_unrouted_nets():
    figures = flow.parse_corner_report(case("corner_fast_open.log"))
    assert figures["antennas"] == 1
    assert figures["unrouted"] == 2
    assert figures["hold"] == 0.1261


def test_router_violations_from_report_and_log():
    assert flow.route_violations(case("route_drc_three.rpt"), case("route_three.log")) == 3


def test_clean_router_report_is_empty():
    log = case("route_three.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


def test_older_indented_drc_report():
    indented = "".join(f"  {line.strip()}\n" if line.startswith("violation") else f"    {line.strip()}\n"
                       for line in case("route_drc_three.rpt").splitlines())
    assert flow.parse_drc_report(indented) == 3


def test_violations_add_router_antennas_and_unrouted():
    corners = [flow.parse_corner_report(case("corner_slow.log")),
               flow.parse_corner_report(case("corner_fast_open.log"))]
    assert flow.combine(3, corners)["violations"] == 3 + 1 + 2


# Worst of the corners

def corner(name, setup, hold):
    return {"corner": name, "setup": setup, "hold": hold, "antennas": 0, "unrouted": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_and_hold_in_either_order(order):
    corners = [corner("slow", 0.4, 0.3), corner("fast", 2.1, -0.02)][::order]
    figures = flow.combine(0, corners)
    assert figures["setup"] == 0.4
    assert figures["hold"] == -0.02


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_real_corners_in_either_order(order):
    corners = [flow.parse_corner_report(case("corner_slow.log")),
               flow.parse_corner_report(case("corner_fast.log"))][::order]
    figures = flow.combine(0, corners)
    assert figures["setup"] == 1.7225
    assert figures["hold"] == 0.1261


@pytest.mark.parametrize("order", [1, -1])
def test_worst_antennas_in_either_order(order):
    first, second = corner("slow", 1.0, 1.0), corner("fast", 1.0, 1.0)
    first["antennas"], second["antennas"] = 2, 0
    assert flow.combine(0, [first, second][::order])["violations"] == 2


# Missing or garbled input

def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.combine(0, [])


@pytest.mark.parametrize("line", ["worst slack max", "worst slack min", "[INFO ANT-0002]", "routed 1", "corner slow"])
def test_missing_line_fails(line):
    text = "\n".join(entry for entry in case("corner_slow.log").splitlines() if not entry.startswith(line))
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(text)


def test_truncated_report_fails():
    text = case("corner_slow.log")
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(text[:text.index("worst slack min")])


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report("")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "1.2.3", "--"])
def test_untimed_or_garbled_slack_fails(value):
    text = case("corner_slow.log").replace("worst slack max 1.7225", f"worst slack max {value}")
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(text)


def test_repeated_slack_line_fails():
    text = case("corner_slow.log").replace("worst slack min 0.3652", "worst slack min 0.3652\nworst slack min -0.5")
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(text)


def test_failed_routing_check_without_nets_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(case("corner_slow.log").replace("routed 1", "routed 0"))


def test_passed_routing_check_with_unrouted_nets_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(case("corner_fast_open.log").replace("routed 0", "routed 1"))


def test_router_log_without_count_fails():
    log = "\n".join(line for line in case("route_three.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_router_log(log)


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(case("route_drc_three.rpt") + "Segmentation fault\n")


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", case("route_three.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
