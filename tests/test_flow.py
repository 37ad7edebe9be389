import importlib.util
import json
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"

spec = importlib.util.spec_from_file_location("run_flow", HERE.parent / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# STA OUTPUT
def test_slow_corner_slacks():
    setup, hold = run_flow.parse_worst_slacks(case("flow_sta_slow.txt"))
    assert setup == pytest.approx(0.4180, abs=1e-6)
    assert hold == pytest.approx(0.6993, abs=1e-6)


def test_fast_corner_slacks():
    setup, hold = run_flow.parse_worst_slacks(case("flow_sta_fast.txt"))
    assert setup == pytest.approx(2.6881, abs=1e-6)
    assert hold == pytest.approx(0.2314, abs=1e-6)


def test_worst_is_setup_when_setup_is_smaller():
    setup, hold = run_flow.parse_worst_slacks(case("flow_sta_slow.txt"))
    assert run_flow.worst_slack(setup, hold) == pytest.approx(0.4180, abs=1e-6)


def test_worst_is_hold_when_hold_is_smaller():
    setup, hold = run_flow.parse_worst_slacks(case("flow_sta_fast.txt"))
    assert run_flow.worst_slack(setup, hold) == pytest.approx(0.2314, abs=1e-6)


def test_worst_keeps_a_negative_slack():
    assert run_flow.worst_slack(-0.3, 0.2) == -0.3
    assert run_flow.worst_slack(0.2, -0.3) == -0.3


def test_missing_hold_line_fails():
    with pytest.raises(FlowError, match="worst slack min"):
        run_flow.parse_worst_slacks(case("flow_sta_no_hold.txt"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        run_flow.parse_worst_slacks(case("flow_sta_garbled.txt"))


def test_unconstrained_design_fails():
    text = case("flow_sta_slow.txt").replace("worst slack max 0.4180", "worst slack max INF")
    with pytest.raises(FlowError, match="no constrained path"):
        run_flow.parse_worst_slacks(text)


def test_empty_timing_log_fails():
    with pytest.raises(FlowError):
        run_flow.parse_worst_slacks("")


# RECOVERY AND REMOVAL
def test_async_slacks():
    recovery, removal = run_flow.parse_async_slacks(case("flow_sta_async.txt"))
    assert recovery == pytest.approx(8.9614, abs=1e-6)
    assert removal == pytest.approx(0.0481, abs=1e-6)


def test_async_slacks_in_either_order():
    lines = case("flow_sta_async.txt").splitlines()
    for ordered in (sorted(lines), sorted(lines, reverse=True)):
        recovery, removal = run_flow.parse_async_slacks("\n".join(ordered))
        assert recovery == pytest.approx(8.9614, abs=1e-6)
        assert removal == pytest.approx(0.0481, abs=1e-6)


def test_async_slacks_keep_a_negative_slack():
    text = case("flow_sta_async.txt").replace("removal slack 0.3831", "removal slack -0.0120")
    assert run_flow.parse_async_slacks(text)[1] == pytest.approx(-0.012, abs=1e-6)


def test_garbled_async_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        run_flow.parse_async_slacks(case("flow_sta_async_garbled.txt"))


def test_missing_removal_lines_fail():
    text = "\n".join(line for line in case("flow_sta_async.txt").splitlines()
                     if not line.startswith("removal"))
    with pytest.raises(FlowError, match="no removal slack"):
        run_flow.parse_async_slacks(text)


def test_endpoint_reported_twice_fails():
    text = case("flow_sta_async.txt") + "recovery slack 9.0000 valid$_DFF_PN0_/RESET_B\n"
    with pytest.raises(FlowError, match="twice"):
        run_flow.parse_async_slacks(text)


def test_log_without_async_checks_fails():
    with pytest.raises(FlowError, match="no recovery slack"):
        run_flow.parse_async_slacks(case("flow_sta_slow.txt"))


# ROUTE VIOLATIONS
def test_clean_route():
    assert run_flow.parse_route_violations(case("flow_route_metrics.txt"), "") == 0


def test_violations_listed_in_the_report_count():
    assert run_flow.parse_route_violations(case("flow_route_metrics.txt"),
                                           case("flow_route_drc.txt")) == 2


def test_violations_in_the_metrics_count():
    metrics = json.loads(case("flow_route_metrics.txt"))
    metrics["detailedroute__route__drc_errors"] = 3
    assert run_flow.parse_route_violations(json.dumps(metrics), case("flow_route_drc.txt")) == 3


def test_route_metrics_without_the_count_fail():
    metrics = json.loads(case("flow_route_metrics.txt"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(FlowError, match="drc_errors"):
        run_flow.parse_route_violations(json.dumps(metrics), "")


def test_truncated_route_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        run_flow.parse_route_violations(case("flow_route_metrics.txt")[:80], "")


# POWER
def test_power_takes_the_larger_corner_when_it_comes_last():
    assert run_flow.parse_total_power(case("flow_power_slow_first.txt")) == pytest.approx(0.636)


def test_power_takes_the_larger_corner_when_it_comes_first():
    assert run_flow.parse_total_power(case("flow_power_fast_first.txt")) == pytest.approx(0.636)


def test_garbled_power_fails():
    with pytest.raises(FlowError, match="power total"):
        run_flow.parse_total_power(case("flow_power_garbled.txt"))


def test_report_without_power_fails():
    with pytest.raises(FlowError, match="report_power"):
        run_flow.parse_total_power(case("flow_sta_slow.txt"))


# POWER WITH EN LOW
def test_en_low_power():
    assert run_flow.parse_en_low_power(case("flow_sta_async.txt")) == pytest.approx(221.04)


def test_en_low_power_skips_the_normal_report():
    text = case("flow_power_fast_first.txt") + case("flow_sta_async.txt")
    assert run_flow.parse_en_low_power(text) == pytest.approx(221.04)


def test_garbled_en_low_power_fails():
    with pytest.raises(FlowError, match="unreadable power total"):
        run_flow.parse_en_low_power(case("flow_power_en_low_garbled.txt"))


def test_log_without_en_low_power_fails():
    with pytest.raises(FlowError, match="no power report with EN low"):
        run_flow.parse_en_low_power(case("flow_sta_slow.txt"))


def test_en_low_power_without_total_fails():
    text = case("flow_sta_async.txt").split("Total")[0]
    with pytest.raises(FlowError, match="no Total line"):
        run_flow.parse_en_low_power(text)


# AREA AND CELLS
def test_design_metrics():
    figures = run_flow.parse_design_metrics(case("flow_final_metrics.txt"))
    assert figures["area_um2"] == pytest.approx(3139.26)
    assert figures["cells"] == 374
    assert figures["die_area_um2"] == pytest.approx(8718.89)


def test_design_metrics_without_die_area_fail():
    metrics = json.loads(case("flow_final_metrics.txt"))
    del metrics["finish__design__die__area"]
    with pytest.raises(FlowError, match="die__area"):
        run_flow.parse_design_metrics(json.dumps(metrics))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        run_flow.read_text(tmp_path / "6_finish.rpt")
