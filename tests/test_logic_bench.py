# ============================================================================================
# test_logic_bench.py: the logic bench's results, counts and planted faults
# ============================================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from gate import gate_waits  # noqa: E402
from report import BenchError, figures, reset_unknowns  # noqa: E402

TWO = ("cold_lock", "n_change")
ENABLE = ("disable_in_lock", "override_start")


def text(name):
    return (CASES / name).read_text()


# ---- figures from results -------------------------------------------------------------------
def test_known_answer():
    lines = figures(text("results_two.xml"), text("checks_two.jsonl"), expected=TWO)
    assert lines == ["failures = 1", "cases = 2", "lock_time_us = 1.036",
                     "relock_time_us = 1.000", "case_cold_lock = 1", "case_n_change = 0"]


def test_relock_is_the_slower_way_in_either_order():
    checks = text("checks_two.jsonl")
    swapped = checks.replace('"value": 1.0}', '"value": @}').replace('"value": 0.9}',
                                                                     '"value": 1.0}')
    swapped = swapped.replace('"value": @}', '"value": 0.9}')
    assert swapped != checks
    for each in (checks, swapped):
        assert "relock_time_us = 1.000" in figures(text("results_two.xml"), each, expected=TWO)


def test_failed_test_without_a_missed_check_still_fails():
    # the case crashed after its checks: no end record, its test failed
    checks = "\n".join(line for line in text("checks_two.jsonl").splitlines()
                       if not ('"n_change"' in line and ('"ok": false' in line or '"end"' in line)))
    lines = figures(text("results_two.xml"), checks, expected=TWO)
    assert "failures = 1" in lines and "case_n_change = 0" in lines


def test_every_check_passing_but_the_test_failed_counts():
    checks = text("checks_two.jsonl").replace('"ok": false', '"ok": true')
    lines = figures(text("results_two.xml"), checks, expected=TWO)
    assert "failures = 1" in lines and "case_n_change = 0" in lines
    assert "case_cold_lock = 1" in lines


def test_case_with_no_checks_fails():
    checks = "\n".join(line for line in text("checks_two.jsonl").splitlines()
                       if '"cold_lock"' not in line)
    xml = text("results_two.xml")
    assert "case_cold_lock = 0" in figures(xml, checks, expected=TWO)


@pytest.mark.parametrize("xml, checks", [
    (None, "checks_two.jsonl"),
    ("results_two.xml", None),
])
def test_missing_file_is_undecided(xml, checks):
    with pytest.raises(BenchError):
        figures(text(xml) if xml else None, text(checks) if checks else None, expected=TWO)


@pytest.mark.parametrize("garble", [
    lambda x, c: (x[:len(x) // 2], c),                                   # cut results file
    lambda x, c: (x, c + "\n{\"case\": \"cold_lock\", \"kind\": \"check\"\n"),  # cut line
    lambda x, c: (x, c.replace('"ok": true', '"ok": "yes"', 1)),          # ok not boolean
    lambda x, c: (x, c.replace('"value": 1.036', '"value": "fast"')),     # figure not a number
    lambda x, c: (x, c.replace('"kind": "start"', '"kind": "begin"', 1)),  # unknown record
    lambda x, c: (x.replace('name="n_change"', 'name="other"'), c),       # a case not run
])
def test_garbled_results_raise(garble):
    xml, checks = garble(text("results_two.xml"), text("checks_two.jsonl"))
    with pytest.raises(BenchError):
        figures(xml, checks, expected=TWO)


def test_whole_list_needs_every_case():
    with pytest.raises(BenchError, match="cases not run"):
        figures(text("results_two.xml"), text("checks_two.jsonl"))


# ---- case figures printed as they are ------------------------------------------------------
def test_enable_and_override_figures():
    lines = figures(text("results_enable.xml"), text("checks_enable.jsonl"), expected=ENABLE)
    assert lines == ["failures = 1", "cases = 2", "disable_oe_to_en_cycles = 3",
                     "disable_relock_cycles = 253", "override_gain_changes = 21",
                     "case_disable_in_lock = 1", "case_override_start = 0"]


def test_figure_not_recorded_is_not_printed():
    checks = "\n".join(line for line in text("checks_enable.jsonl").splitlines()
                       if '"relock_cycles"' not in line)
    lines = figures(text("results_enable.xml"), checks, expected=ENABLE)
    assert not any(line.startswith("disable_relock_cycles") for line in lines)
    assert "disable_oe_to_en_cycles = 3" in lines


def test_figures_of_a_case_not_expected_are_not_printed():
    lines = figures(text("results_enable.xml"), text("checks_enable.jsonl"),
                    expected=("disable_in_lock",))
    assert not any(line.startswith("override_") for line in lines)


# ---- the clock gate's wait before en falls --------------------------------------------------
def rows(oe_fall, en_fall, length=20):
    return [dict(k=k, oe=int(k < oe_fall), en=int(k < en_fall)) for k in range(length)]


def test_gate_wait_known_answer():
    assert gate_waits(rows(10, 13)) == [(13, 3)]
    assert gate_waits(rows(10, 11)) == [(11, 1)]


def test_gate_wait_en_with_or_before_oe():
    assert gate_waits(rows(10, 10)) == [(10, 0)]
    assert gate_waits(rows(10, 8)) == [(8, None)]


def test_gate_wait_counts_from_the_last_fall_of_oe():
    trace = rows(4, 13)
    trace[8]["oe"] = 1
    assert gate_waits(trace) == [(13, 4)]


def test_gate_wait_ignores_a_rise_of_en():
    trace = [dict(k=k, oe=0, en=int(k >= 5)) for k in range(10)]
    assert gate_waits(trace) == []


def test_gate_wait_without_en_raises():
    with pytest.raises(KeyError):
        gate_waits([dict(k=0, oe=0), dict(k=1, oe=0)])


# ---- reset test log -------------------------------------------------------------------------
def test_reset_counts():
    assert reset_unknowns(text("reset_pass.log")) == 0
    assert reset_unknowns(text("reset_unknown.log")) == 3


@pytest.mark.parametrize("log", [text("reset_disagree.log"), "", "unknown_bits 0\n",
                                 "unknown_bits x\nPASS tb_ctrl_reset\n",
                                 "unknown_bits 0\nunknown_bits 0\nPASS tb_ctrl_reset\n"])
def test_reset_garbled_raises(log):
    with pytest.raises(BenchError):
        reset_unknowns(log)


# ---- the bench in Icarus --------------------------------------------------------------------
def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH: the bench cannot run")


def bench(tmp_path, args=(), **extra):
    """run.py as signoff runs it, outside pytest's own environment."""
    tool("iverilog")
    env = {k: v for k, v in os.environ.items() if k != "PYTEST_CURRENT_TEST"}
    env.update(SIGNOFF_DIR=str(tmp_path), **extra)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py"), *args],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout


def cold_lock_verdict(tmp_path, plant):
    rc, out = bench(tmp_path, ["cold_lock"], LOGIC_PLANT=plant)
    assert rc == 0, out
    return out.splitlines()


def test_cold_lock_passes_with_the_mapping_right(tmp_path):
    lines = cold_lock_verdict(tmp_path, "")
    assert "case_cold_lock = 1" in lines and "failures = 0" in lines, lines


@pytest.mark.parametrize("plant", ["tap_swapped", "lead_swapped"])
def test_planted_mapping_fault_fails_cold_lock(tmp_path, plant):
    lines = cold_lock_verdict(tmp_path, plant)
    assert "case_cold_lock = 0" in lines and "failures = 0" not in lines, lines


def test_missing_simulator_exits_non_zero(tmp_path):
    env = {**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=120)
    assert p.returncode != 0 and "failures" not in p.stdout, p.stdout + p.stderr
