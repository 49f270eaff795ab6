# ============================================================================================
# test_logic_bench.py: the logic bench's results, counts and planted faults
# ============================================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import plants  # noqa: E402
from angletick.model import Ctrl, Plant  # noqa: E402
from cases import cal_pairs  # noqa: E402
from gate import gate_waits  # noqa: E402
from report import BenchError, figures, reset_unknowns  # noqa: E402

TWO = ("cold_lock", "n_change")
END_BANDS = ("end_band_0", "end_band_63")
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


def test_case_figures_printed_pass_or_miss():
    lines = figures(text("results_end_band.xml"), text("checks_end_band.jsonl"),
                    expected=END_BANDS)
    assert lines == ["failures = 2", "cases = 2", "case_end_band_0 = 1", "case_end_band_63 = 0",
                     "end_band_0_band = 0", "end_band_0_d0 = 536", "end_band_0_lock_cycles = 246",
                     "end_band_63_band = 62", "end_band_63_d0 = 98"]


def test_case_figures_only_of_cases_run():
    lines = figures(text("results_end_band.xml"), text("checks_end_band.jsonl"),
                    expected=("end_band_0",))
    assert not [line for line in lines if line.startswith("end_band_63")], lines


# ---- plants ---------------------------------------------------------------------------------
def test_slow_cold_plant():
    p = plants.end_band_0_dco(plants.TT)
    assert p.dco_frequency(0, 512) == pytest.approx(3.994e9, rel=1e-9)
    assert p.dco_frequency(0, 1023) == pytest.approx(4.148e9, rel=1e-9)
    assert p.dco_frequency(1, 1023) == pytest.approx(3.989e9, rel=1e-9)
    assert plants.target_code(p, 16, 0) == pytest.approx(531.9, abs=0.1)
    assert [b for b in range(64) if plants.target_code(p, 16, b) is not None] == [0]
    # 1/f at code 512 linear in band, and band up is frequency down
    inverse = [1 / p.dco_frequency(b, 512) for b in range(64)]
    steps = [b - a for a, b in zip(inverse, inverse[1:])]
    assert min(steps) > 0 and max(steps) == pytest.approx(min(steps), rel=1e-9)


def test_band_63_plant():
    p = plants.end_band_63_dco(plants.TT)
    assert plants.target_code(p, 16, 63) == pytest.approx(120, abs=1e-6)
    assert [b for b in range(64) if plants.target_code(p, 16, b) is not None] == [63]
    assert p.dco_frequency(0, 1023) < p.div_f_max


def cal_reading(plant, code, tap_next=0):
    """A calibration reading at band 9 after one cycle that lets the code settle."""
    plant.step(Ctrl(band=9, fine=code))
    return plant.step(Ctrl(band=9, fine=code, cal=1, arm=1, tap_next=tap_next))


def test_cal_plant_shift_moves_the_period_exactly():
    base = cal_reading(Plant(plants.TT), 192)
    shifted = plants.CalPlant(plants.TT, shift_from=0, shift=0.2e-12)
    reading = cal_reading(shifted, 192)
    assert reading.interval - base.interval == pytest.approx(0.2e-12, abs=1e-18)
    assert shifted.cal_readings == 1


def test_cal_plant_shift_from_counts_readings():
    plant = plants.CalPlant(plants.TT, shift_from=1, shift=0.5e-12)
    first, second = cal_reading(plant, 192), cal_reading(plant, 192)
    assert second.interval - first.interval == pytest.approx(0.5e-12, rel=1e-6)


def test_cal_plant_straddle_reads_two_counts():
    # the typical DCO so scaled that code 192 sits 0.1 ps short of twelve coarse steps
    period = 1 / plants.TT.dco_frequency(9, 192)
    params = plants.scaled_dco(plants.TT, period / (12 * plants.TT.tau_c - 0.1e-12))
    plant = plants.CalPlant(params, shift_from=1, shift=0.2e-12)
    counts = [plants.coarse_count(cal_reading(plant, 192)) for _ in range(2)]
    assert counts == [11, 12]


def test_cal_plant_pulled_pairs_straddle():
    plant = plants.CalPlant(plants.TT, pulled=2)
    counts = [plants.coarse_count(cal_reading(plant, code, tap)) for code in (64, 176, 192)
              for tap in (0, 1)]
    # code 64 sits 0.8 ps past twelve coarse steps and code 192 1.9 ps short of them
    assert counts == [11, 12, 11, 12, 11, 11]


def test_cal_plant_noise_seeded_and_sized():
    readings = []
    for seed in (7, 7, 8):
        plant = plants.CalPlant(plants.TT, sigma=0.2e-12, seed=seed)
        readings.append([cal_reading(plant, 512).interval for _ in range(400)])
    assert readings[0] == readings[1] and readings[0] != readings[2]
    spread = np.std(readings[0])
    assert 0.18e-12 < spread < 0.22e-12


def test_cal_plant_leaves_loop_readings():
    plant = plants.CalPlant(plants.TT, sigma=1e-12, shift_from=0, shift=5e-12)
    base = Plant(plants.TT)
    for p in (plant, base):
        p.start_running(9, 390, 16, 10e-12)
    assert [plant.step(Ctrl(band=9, fine=390)) for _ in range(4)] == \
        [base.step(Ctrl(band=9, fine=390)) for _ in range(4)]
    assert plant.cal_readings == 0


# ---- calibration pairs as the bench reads them ----------------------------------------------
def pair_rows(readings):
    rows = []
    for k, (code, tap, count) in enumerate(readings):
        reading = SimpleNamespace(interval=1e-10, q_c=(1 << count) - 1)
        rows.append(dict(k=k, fine=code, tap_prev=tap, cal=1, arm=1, reading=reading))
    return rows


def test_cal_pairs_known_answer():
    rows = pair_rows([(64, 0, 12), (64, 1, 12), (192, 0, 11), (192, 1, 12), (304, 0, 11),
                      (304, 1, 11)])
    assert cal_pairs(SimpleNamespace(rows=rows)) == [(64, 12, 12), (192, 11, 12), (304, 11, 11)]


def test_cal_pairs_skips_broken_pairs():
    # a second reading alone, two first readings, and a pair whose code moved
    rows = pair_rows([(64, 1, 12), (192, 0, 11), (192, 0, 11), (192, 1, 11), (320, 0, 11),
                      (448, 1, 11)])
    rows.insert(2, dict(k=9, fine=192, tap_prev=0, cal=0, arm=0, reading=rows[1]["reading"]))
    assert cal_pairs(SimpleNamespace(rows=rows)) == [(192, 11, 11)]


# ---- case figures printed as they are ------------------------------------------------------
def test_enable_and_override_figures():
    lines = figures(text("results_enable.xml"), text("checks_enable.jsonl"), expected=ENABLE)
    assert lines == ["failures = 1", "cases = 2", "case_disable_in_lock = 1",
                     "case_override_start = 0", "disable_in_lock_oe_to_en_cycles = 3",
                     "disable_in_lock_oe_to_en_ns = 12", "disable_in_lock_relock_cycles = 253",
                     "override_start_gain_changes = 21"]


def test_figure_not_recorded_is_not_printed():
    checks = "\n".join(line for line in text("checks_enable.jsonl").splitlines()
                       if '"relock_cycles"' not in line)
    lines = figures(text("results_enable.xml"), checks, expected=ENABLE)
    assert not any(line.startswith("disable_in_lock_relock_cycles") for line in lines)
    assert "disable_in_lock_oe_to_en_cycles = 3" in lines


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
