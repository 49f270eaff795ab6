# ==========================================================================================
# test_flow.py: figures of the flow bench from its reports
# ==========================================================================================
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
CORNERS = ("slow", "fast")

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "benches" / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def text(name):
    return (CASES / name).read_text()


def reversed_lines(name):
    lines = text(name).splitlines()
    return "\n".join([lines[0]] + lines[:0:-1]) + "\n"


# ---- slack report --------------------------------------------------------------------------
def test_slack_in_ps_is_converted_to_ns():
    slacks = figures.corner_slacks(text("slack_ps.rpt"), CORNERS)
    assert slacks["setup"] == {"slow": pytest.approx(1.2345), "fast": pytest.approx(2.875)}
    assert slacks["hold"] == {"slow": pytest.approx(0.03125), "fast": pytest.approx(-0.0125)}


def test_slack_in_ns_is_kept():
    slacks = figures.corner_slacks(text("slack_ns.rpt"), CORNERS)
    assert slacks["setup"]["slow"] == pytest.approx(-0.25)
    assert slacks["hold"]["fast"] == pytest.approx(0.04)


def test_worst_setup_slow_and_hold_fast():
    worst = figures.worst_slacks(figures.corner_slacks(text("slack_ps.rpt"), CORNERS))
    assert worst["setup"] == (pytest.approx(1.2345), "slow")
    assert worst["hold"] == (pytest.approx(-0.0125), "fast")


@pytest.mark.parametrize("name", ["slack_ps.rpt", "slack_ns.rpt"])
def test_worst_does_not_follow_the_order(name):
    forward = figures.worst_slacks(figures.corner_slacks(text(name), CORNERS))
    backward = figures.worst_slacks(figures.corner_slacks(reversed_lines(name), CORNERS))
    assert forward == backward


def test_worst_setup_fast_and_hold_slow():
    report = ("time_unit 1ps\nslack setup slow 300.0\nslack hold slow 5.0\n"
              "slack setup fast 250.0\nslack hold fast 8.0\n")
    worst = figures.worst_slacks(figures.corner_slacks(report, CORNERS))
    assert worst["setup"] == (pytest.approx(0.25), "fast")
    assert worst["hold"] == (pytest.approx(0.005), "slow")


def test_scaled_time_unit():
    report = ("time_unit 10ps\nslack setup slow 3\nslack hold slow 1\n"
              "slack setup fast 4\nslack hold fast 2\n")
    slacks = figures.corner_slacks(report, CORNERS)
    assert slacks["setup"]["slow"] == pytest.approx(0.03)


@pytest.mark.parametrize("name", ["slack_no_unit.rpt", "slack_missing_corner.rpt",
                                  "slack_garbled.rpt", "slack_stray_line.rpt",
                                  "slack_unconstrained.rpt", "slack_empty.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(text(name), CORNERS)


def test_corner_given_twice_fails():
    report = text("slack_ps.rpt") + "slack hold fast 3.0\n"
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(report, CORNERS)


def test_unknown_corner_fails():
    report = text("slack_ps.rpt").replace("fast", "typical")
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(report, CORNERS)


def test_report_of_a_flow_run():
    slacks = figures.corner_slacks(text("slack_run.rpt"), CORNERS)
    worst = figures.worst_slacks(slacks)
    assert worst["setup"] == (pytest.approx(-2.0816771), "slow")
    assert worst["hold"] == (pytest.approx(0.0242542), "fast")


# ---- route log -----------------------------------------------------------------------------
def test_violations_after_the_last_pass():
    assert figures.route_violations(text("route_clean.log")) == 0
    assert figures.route_violations(text("route_left.log")) == 3


@pytest.mark.parametrize("name", ["route_cut.log", "route_no_count.log"])
def test_unfinished_route_log_fails(name):
    with pytest.raises(figures.FlowError):
        figures.route_violations(text(name))


def test_empty_route_log_fails():
    with pytest.raises(figures.FlowError):
        figures.route_violations("")


# ---- bench without the flow ------------------------------------------------------------------
def test_bench_fails_without_flow_home(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow" / "run.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "slack" not in done.stdout and "route_violations" not in done.stdout


# ---- the flow's own make -------------------------------------------------------------------
def test_calling_make_does_not_reach_the_flow(monkeypatch):
    spec_run = importlib.util.spec_from_file_location("flow_run", ROOT / "benches" / "flow" / "run.py")
    run = importlib.util.module_from_spec(spec_run)
    spec_run.loader.exec_module(run)
    monkeypatch.setenv("MAKEFLAGS", "-j2 --jobserver-auth=fifo:/tmp/none")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("FLOW_HOME", "/opt/flow")
    env = run.flow_env()
    assert "MAKEFLAGS" not in env and "MAKELEVEL" not in env
    assert env["FLOW_HOME"] == "/opt/flow" and env["TMPDIR"] == "/tmp"
