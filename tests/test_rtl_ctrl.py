# ============================================================================================
# test_rtl_ctrl.py: control logic in Icarus and Yosys
# ============================================================================================
import re
import subprocess

import pytest

from angletick.model import OFFSET_RESET
from tests.rtl_tools import ROOT, build, run_vvp, tool

CORE = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/loop_core.sv"]
CTRL = CORE + ["rtl/divider.sv", "rtl/div_counter.sv", "rtl/lock_detect.sv",
               "rtl/band_search.sv", "rtl/normalise.sv", "rtl/sequencer.sv", "rtl/regs.sv",
               "rtl/adpll_ctrl.sv"]


def bench(tmp_path, top, sources):
    return build(tmp_path, top, sources + [f"tests/rtl/{top}.sv"])


def passed(name, rc, out):
    """PASS only with a clean exit, the bench's PASS line and no FAIL line."""
    return rc == 0 and f"PASS {name}" in out and "FAIL" not in out


# ---- reset ----------------------------------------------------------------------------------
def test_reset_outputs_known(tmp_path):
    rc, out = run_vvp(bench(tmp_path, "tb_ctrl_reset", CTRL))
    found = re.findall(r"^unknown_bits (\d+)$", out, re.M)
    assert len(found) == 1, out
    print(f"reset_unknowns = {found[0]}")
    assert int(found[0]) == 0 and passed("tb_ctrl_reset", rc, out), out


def test_reset_bench_sees_unknowns(tmp_path):
    rc, out = run_vvp(bench(tmp_path, "tb_ctrl_reset", CTRL), ["+plant"])
    found = re.findall(r"^unknown_bits (\d+)$", out, re.M)
    assert found and int(found[0]) >= 1 and not passed("tb_ctrl_reset", rc, out), out


# ---- OFFSET: reset value, read-back, decode -------------------------------------------------
def test_offset_reset_value(tmp_path):
    rc, out = run_vvp(bench(tmp_path, "tb_ctrl_offset", CTRL), [f"+expect={OFFSET_RESET}"])
    assert OFFSET_RESET == 15 * 256
    assert passed("tb_ctrl_offset", rc, out), out


# the old reset value and the value of the wrong sign must fail, and so must no value
@pytest.mark.parametrize("args", [["+expect=0"], [f"+expect={-OFFSET_RESET}"], []])
def test_offset_reset_planted(tmp_path, args):
    assert not passed("tb_ctrl_offset", *run_vvp(bench(tmp_path, "tb_ctrl_offset", CTRL), args))


# ---- N writes -------------------------------------------------------------------------------
def case_and_plant(tmp_path, top, case):
    vvp_file = bench(tmp_path, top, CTRL)
    rc, out = run_vvp(vvp_file, [f"+case={case}"])
    assert passed(top, rc, out), out
    rc, out = run_vvp(vvp_file, [f"+case={case}", "+plant"])
    assert not passed(top, rc, out), out


@pytest.mark.parametrize("case", ["refused", "order"])
def test_n_write(tmp_path, case):
    case_and_plant(tmp_path, "tb_ctrl_n", case)


def test_n_write_no_case_fails(tmp_path):
    assert not passed("tb_ctrl_n", *run_vvp(bench(tmp_path, "tb_ctrl_n", CTRL)))


# ---- an N write in the middle of a band search ---------------------------------------------
# search: the search starts again at band 32; skip: the old search's divider restarts stop
@pytest.mark.parametrize("case", ["search", "skip"])
def test_n_write_restarts_search(tmp_path, case):
    case_and_plant(tmp_path, "tb_ctrl_restart", case)


def test_n_write_restart_no_case_fails(tmp_path):
    assert not passed("tb_ctrl_restart", *run_vvp(bench(tmp_path, "tb_ctrl_restart", CTRL)))


# ---- band search: counts within one of W defer to the TDC -----------------------------------
# edges in 16 cycles, phase drift (LSB a cycle, + slow), next band, TDC decided
BAND_STEPS = [(18, -5, 48, 0), (14, 5, 16, 0), (17, 5, 16, 1), (17, -5, 48, 1),
              (15, -5, 48, 1), (15, 5, 16, 1), (16, 5, 16, 1)]


def band_args(edges, drift, band, tdc):
    return [f"+edges={edges}", f"+drift={drift}", f"+expect={band}", f"+expect_tdc={tdc}"]


@pytest.mark.parametrize("edges, drift, band, tdc", BAND_STEPS)
def test_band_step(tmp_path, edges, drift, band, tdc):
    vvp_file = bench(tmp_path, "tb_band_step", ["rtl/band_search.sv"])
    assert passed("tb_band_step", *run_vvp(vvp_file, band_args(edges, drift, band, tdc)))


@pytest.mark.parametrize("edges, drift, band, tdc", [(17, 5, 48, 1), (17, 5, 16, 0),
                                                     (18, -5, 16, 0), (18, -5, 48, 1)])
def test_band_step_planted(tmp_path, edges, drift, band, tdc):
    vvp_file = bench(tmp_path, "tb_band_step", ["rtl/band_search.sv"])
    assert not passed("tb_band_step", *run_vvp(vvp_file, band_args(edges, drift, band, tdc)))


def test_band_step_missing_argument_fails(tmp_path):
    vvp_file = bench(tmp_path, "tb_band_step", ["rtl/band_search.sv"])
    assert not passed("tb_band_step", *run_vvp(vvp_file, ["+edges=17", "+drift=5",
                                                          "+expect=16"]))


# ---- TDC normalisation: R and r, FAIL on r outside 40..400 ----------------------------------
# R, r at mid code, fail expected
TDC_NORM = [(8.5, 110, 0), (10, 380, 0), (10, 42, 0), (10, 39, 1), (8.5, 30, 1), (10, 420, 1)]


@pytest.mark.parametrize("rcf, r, fail", TDC_NORM)
def test_tdc_norm(tmp_path, rcf, r, fail):
    vvp_file = bench(tmp_path, "tb_tdc_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    rc, out = run_vvp(vvp_file, [f"+rcf={rcf}", f"+r={r}", f"+expect_fail={fail}"])
    print(out.splitlines()[0])
    assert passed("tb_tdc_norm", rc, out), out


@pytest.mark.parametrize("rcf, r, fail", [(8.5, 110, 1), (8.5, 30, 0), (10, 420, 0)])
def test_tdc_norm_planted(tmp_path, rcf, r, fail):
    vvp_file = bench(tmp_path, "tb_tdc_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    assert not passed("tb_tdc_norm", *run_vvp(vvp_file, [f"+rcf={rcf}", f"+r={r}",
                                                         f"+expect_fail={fail}"]))


# a pair whose coarse count changes is replaced, up to four times; a fifth fails
# flips, first flipped pair, N, fail
REPLACED = [(1, 0, 16, 0), (2, 0, 16, 0), (4, 0, 16, 0), (5, 0, 16, 1), (4, 7, 16, 0),
            (4, 8, 16, 0), (4, 15, 16, 0), (4, 0, 10, 0), (4, 15, 13, 0), (5, 12, 10, 1)]


def replaced_args(flips, flip_at, n, fail):
    return ["+rcf=8.5", "+r=110", f"+flips={flips}", f"+flip_at={flip_at}", f"+n={n}",
            f"+expect_fail={fail}"]


@pytest.mark.parametrize("flips, flip_at, n, fail", REPLACED)
def test_tdc_norm_replaced_pairs(tmp_path, flips, flip_at, n, fail):
    vvp_file = bench(tmp_path, "tb_tdc_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    rc, out = run_vvp(vvp_file, replaced_args(flips, flip_at, n, fail))
    print(out.splitlines()[:2])
    assert passed("tb_tdc_norm", rc, out), out


@pytest.mark.parametrize("flips, flip_at, n, fail", [(1, 0, 16, 1), (4, 0, 16, 1), (5, 0, 16, 0),
                                                     (4, 8, 16, 1)])
def test_tdc_norm_replaced_pairs_planted(tmp_path, flips, flip_at, n, fail):
    vvp_file = bench(tmp_path, "tb_tdc_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    assert not passed("tb_tdc_norm", *run_vvp(vvp_file, replaced_args(flips, flip_at, n, fail)))


# ---- DCO normalisation: D0 and the band jump at N = 16 (352 codes a band) -------------------
# on-frequency code of the plant, phase after a divider restart, jump, D0
DCO_NORM = [(1418, 0, -3, 1023),     # slope at 768 alone
            (-400, 0, 3, 0),         # slope at 256 alone
            (1418, -190, -3, 1023),  # both slopes, D0 above the range
            (600, 0, 0, 600),
            (1000, 0, -1, 999),      # slope at 768 alone, D0 just above 90 %
            (512, 150, 0, 512),      # one sample at 256 before the range runs out
            (512, -150, 0, 512)]     # one sample at 768 before the range runs out


def dco_args(target, start, jump, d0):
    return [f"+target={target}", f"+start={start}", f"+expect_jump={jump}",
            f"+expect_d0={d0}"]


@pytest.mark.parametrize("target, start, jump, d0", DCO_NORM)
def test_dco_norm(tmp_path, target, start, jump, d0):
    vvp_file = bench(tmp_path, "tb_dco_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    rc, out = run_vvp(vvp_file, dco_args(target, start, jump, d0))
    print(out.splitlines()[0])
    assert passed("tb_dco_norm", rc, out), out


@pytest.mark.parametrize("target, start, jump, d0", [(1418, 0, -1, 1023), (-400, 0, 1, 0),
                                                     (1418, -190, -2, 1023), (600, 0, -1, 600),
                                                     (1418, 0, -3, 512)])
def test_dco_norm_planted(tmp_path, target, start, jump, d0):
    vvp_file = bench(tmp_path, "tb_dco_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    assert not passed("tb_dco_norm", *run_vvp(vvp_file, dco_args(target, start, jump, d0)))


def test_dco_norm_missing_argument_fails(tmp_path):
    vvp_file = bench(tmp_path, "tb_dco_norm", ["rtl/divider.sv", "rtl/normalise.sv"])
    assert not passed("tb_dco_norm", *run_vvp(vvp_file, ["+target=1418", "+start=0",
                                                          "+expect_jump=-3"]))


# ---- synthesis ------------------------------------------------------------------------------
def test_yosys_synth_ctrl(tmp_path):
    log = tmp_path / "yosys.log"
    script = ("read_slang " + " ".join(CTRL) + "; synth -top adpll_ctrl; check -assert; "
              "select -assert-none t:$_DLATCH_* t:$dlatch; stat")
    p = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script], cwd=ROOT,
                       capture_output=True, text=True, timeout=900,
                       env={**__import__("os").environ, "TMPDIR": "/tmp"})
    assert p.returncode == 0, p.stdout + p.stderr + log.read_text()[-3000:]
    stat = log.read_text().split("=== adpll_ctrl ===")[-1]
    assert "$_DFF" in stat, stat[-2000:]
