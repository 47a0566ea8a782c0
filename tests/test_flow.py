import json
import os

import pytest

import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def metrics(name, **changes):
    values = json.loads(case(name))
    values.update(changes)
    return values


def corners(slow_setup, slow_hold, fast_setup, fast_hold, unrouted=0, antenna=0):
    return (f"slow setup_ns {slow_setup}\nslow hold_ns {slow_hold}\n"
            f"fast setup_ns {fast_setup}\nfast hold_ns {fast_hold}\n"
            f"unrouted_nets {unrouted}\nantenna_nets {antenna}\n")


def run(corner_text, drc_text="", route=None, **finish):
    route = route or metrics("route.json")
    return dict(flow.figures(route, metrics("finish.json", **finish), drc_text, corner_text))


def test_known_run():
    result = run(case("corners.rpt"))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(61.25)
    assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert result["core_area_um2"] == pytest.approx(2500.0)
    assert result["cell_count"] == 130


@pytest.mark.parametrize("slow,fast", [(61.25, 70.1), (70.1, 61.25)])
def test_worse_setup_corner_in_both_orders(slow, fast):
    result = run(corners(slow, 0.5, fast, 0.5), finish__timing__hold__ws=0.5)
    assert result["setup_slack_ns"] == pytest.approx(61.25)


@pytest.mark.parametrize("slow,fast", [(0.12, 0.84), (0.84, 0.12)])
def test_worse_hold_corner_in_both_orders(slow, fast):
    result = run(corners(61.25, slow, 70.1, fast))
    assert result["hold_slack_ns"] == pytest.approx(0.12)


def test_negative_slack_is_kept():
    result = run(corners(-1.5, 0.3, 2.0, -0.04),
                 finish__timing__setup__ws=-1.5, finish__timing__hold__ws=-0.04)
    assert result["setup_slack_ns"] == pytest.approx(-1.5)
    assert result["hold_slack_ns"] == pytest.approx(-0.04)


def test_violations_add_up():
    route = metrics("route.json", **{"detailedroute__route__drc_errors": 2})
    result = run(corners(61.25, 0.84, 70.1, 0.12, unrouted=1, antenna=3), case("drc_two.rpt"), route)
    assert result["drc_violations"] == 2
    assert result["violations"] == 6


def test_drc_report_against_router_count_fails():
    with pytest.raises(flow.FlowError):
        run(case("corners.rpt"), case("drc_two.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc("detailed routing did not finish\n")


@pytest.mark.parametrize("dropped", ["fast hold_ns", "slow setup_ns", "unrouted_nets", "antenna_nets"])
def test_missing_line_fails(dropped):
    text = "\n".join(line for line in case("corners.rpt").splitlines() if not line.startswith(dropped))
    with pytest.raises(flow.FlowError):
        run(text)


def test_unparsed_line_fails():
    with pytest.raises(flow.FlowError):
        run(case("corners.rpt").replace("fast hold_ns 0.1200", "fast hold_ns n/a"))


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError):
        run(corners(61.25, 0.84, 1e30, 0.12))


def test_metric_that_disagrees_fails():
    with pytest.raises(flow.FlowError):
        run(case("corners.rpt"), finish__timing__setup__ws=70.1)


def test_missing_metric_fails():
    finish = metrics("finish.json")
    del finish["finish__design__core__area"]
    with pytest.raises(flow.FlowError):
        flow.figures(metrics("route.json"), finish, "", case("corners.rpt"))


def test_broken_metrics_file_fails():
    with pytest.raises(flow.FlowError):
        flow.read_metrics('{"finish__timing__setup__ws": ', "6_report.json")
