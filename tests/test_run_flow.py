import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

DRC_TWO = ("violation type: Metal Spacing\n"
           "\tsrcs: net:VDD net:tap[0]\n"
           "\tbbox = (56.4300, 32.8050) - (56.4500, 32.8300) on Layer met3\n"
           "violation type: Short\n"
           "\tsrcs: net:seg[1] net:hold\n"
           "\tbbox = (10.1200, 4.0800) - (10.2600, 4.2200) on Layer met1\n")

ROUTE_CHECKS = ("[INFO ANT-0002] Found 3 net violations.\n"
                "[INFO ANT-0001] Found 5 pin violations.\n"
                "open net tap[1]\n"
                "unrouted nets: 1\n")


def timing_log(setup, hold, check_setup=""):
    return ("read_db done\n== check_setup\n" + check_setup + "== end check_setup\n"
            f"worst slack max {setup}\nworst slack min {hold}\n"
            "Startpoint: strobe (input port clocked by CLK)\n")


def metrics(drc_errors):
    return json.dumps({"detailedroute__route__drc_errors": drc_errors})


def write_run(folder, **texts):
    reports = {"drc": DRC_TWO, "metrics": metrics(2), "checks": ROUTE_CHECKS,
               "slow": timing_log("9.3879", "0.2372"), "fast": timing_log("9.8080", "0.0914")}
    reports.update(texts)
    names = {"drc": "5_route_drc.rpt", "metrics": "5_2_route.json", "checks": "route_checks.log",
             "slow": "timing_slow.log", "fast": "timing_fast.log"}
    paths = []
    for key, name in names.items():
        path = folder / name
        if reports[key] is not None:
            path.write_text(reports[key])
        paths.append(path)
    return paths


# ROUTE VIOLATIONS

def test_route_drc_counts_each_violation():
    assert run_flow.count_route_drc(DRC_TWO) == 2
    assert run_flow.count_route_drc("") == 0


def test_route_violations_add_drc_antenna_and_open_nets(tmp_path):
    figures = run_flow.collect_figures(*write_run(tmp_path))
    assert figures["route_violations"] == 2 + 3 + 1


def test_clean_route_gives_zero(tmp_path):
    checks = "[INFO ANT-0002] Found 0 net violations.\nunrouted nets: 0\n"
    figures = run_flow.collect_figures(*write_run(tmp_path, drc="", metrics=metrics(0), checks=checks))
    assert figures["route_violations"] == 0


def test_garbled_drc_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.count_route_drc(DRC_TWO + "congestion overflow 12\n")


def test_drc_report_and_metric_must_agree(tmp_path):
    with pytest.raises(run_flow.FlowError, match="lists 2 violations"):
        run_flow.collect_figures(*write_run(tmp_path, metrics=metrics(0)))


@pytest.mark.parametrize("text", ["{not json", "{}", '{"detailedroute__route__drc_errors": "two"}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(run_flow.FlowError):
        run_flow.collect_figures(*write_run(tmp_path, metrics=text))


@pytest.mark.parametrize("checks", ["unrouted nets: 0\n",
                                    "[INFO ANT-0002] Found 0 net violations.\n",
                                    "[INFO ANT-0002] Found x net violations.\nunrouted nets: 0\n"])
def test_missing_or_garbled_route_check_fails(tmp_path, checks):
    with pytest.raises(run_flow.FlowError):
        run_flow.collect_figures(*write_run(tmp_path, checks=checks))


# SLACK

def test_setup_from_slow_and_hold_from_fast(tmp_path):
    figures = run_flow.collect_figures(*write_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(9.3879)
    assert figures["hold_slack_ns"] == pytest.approx(0.0914)
    assert figures["fast_setup_slack_ns"] == pytest.approx(9.8080)
    assert figures["slow_hold_slack_ns"] == pytest.approx(0.2372)


def test_corners_swapped_give_swapped_figures(tmp_path):
    figures = run_flow.collect_figures(*write_run(tmp_path, slow=timing_log("9.8080", "0.0914"),
                                                  fast=timing_log("9.3879", "0.2372")))
    assert figures["setup_slack_ns"] == pytest.approx(9.8080)
    assert figures["hold_slack_ns"] == pytest.approx(0.2372)


def test_negative_slack_keeps_its_sign(tmp_path):
    figures = run_flow.collect_figures(*write_run(tmp_path, slow=timing_log("-1.2500", "0.2372"),
                                                  fast=timing_log("9.8080", "-0.0300")))
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)


@pytest.mark.parametrize("setup", ["INF", "1e+30", "nan", "9.3.8", ""])
def test_untimed_or_garbled_slack_fails(setup):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_corner_timing(timing_log(setup, "0.2372"))


def test_repeated_slack_line_fails():
    with pytest.raises(run_flow.FlowError, match="found 2"):
        run_flow.parse_corner_timing(timing_log("9.3879", "0.2372") + "worst slack min 0.1000\n")


def test_unconstrained_endpoint_fails():
    warning = "Warning: There are 2 unconstrained endpoints.\n  test_sync[0]/D\n"
    with pytest.raises(run_flow.FlowError, match="check_setup"):
        run_flow.parse_corner_timing(timing_log("9.3879", "0.2372", check_setup=warning))


def test_timing_log_without_check_setup_fails():
    with pytest.raises(run_flow.FlowError, match="no check_setup"):
        run_flow.parse_corner_timing("worst slack max 9.3879\nworst slack min 0.2372\n")


# MISSING REPORTS

@pytest.mark.parametrize("missing", ["drc", "metrics", "checks", "slow", "fast"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(run_flow.FlowError, match="missing report"):
        run_flow.collect_figures(*write_run(tmp_path, **{missing: None}))


def test_missing_flow_home_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main(["--no-flow", "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
