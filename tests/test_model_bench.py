# ============================================================================================
# test_model_bench.py: the logic's calibration around a model, and the model bench's figures
# ============================================================================================
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

from angletick.model import Params, lz_bandwidth, lz_closed, lz_gain_for  # noqa: E402

TT = Params.tt()


@pytest.fixture(scope="module")
def tt_calibration(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH: the calibration can't run")
    import calibration
    figs, missed, ended = calibration.calibrate(TT, tmp_path_factory.mktemp("cal"))
    return figs, missed, ended


def test_calibration_with_a_fast_drift_at_n10(tmp_path):
    # a lone phase sample at code 256 before the range ran out failed DCO_NORM at N = 10
    import json

    import calibration
    from angletick import fit

    text = (ROOT / "tests" / "cases" / "calibration" / "ff_n10_fast_drift.json").read_text()
    params = fit.load(json.dumps(json.loads(text)["params"]))
    figs, missed, ended = calibration.calibrate(params, tmp_path)
    assert ended and missed == []
    assert 0.0 < figs["relock_time_us_down"] <= 2.0 and 0.0 < figs["relock_time_us_up"] <= 2.0


def test_calibration_of_the_typical_model(tt_calibration):
    figs, missed, ended = tt_calibration
    assert ended and missed == []
    assert figs["band"] == 9
    # the typical table runs 4.0 GHz at code 390.4 in band 9
    assert figs["code_locked"] == pytest.approx(390.4, abs=1.5)
    assert figs["r_cf"] == pytest.approx(9.0, abs=0.01)
    assert figs["offset"] == 15.0 and figs["zero_code"] == 12.0
    assert 0.9 < figs["lock_time_us"] <= 2.0
    assert 0.0 < figs["relock_time_us_down"] <= 2.0 and 0.0 < figs["relock_time_us_up"] <= 2.0
    k = 16 * figs["g_dco"] * figs["r_tdc"] * figs["beta"]
    assert k == pytest.approx(0.165, rel=0.08)
    assert figs["alpha"] == pytest.approx(figs["beta"] / 64, rel=0.01)


def test_calibration_follows_a_faster_tdc(tmp_path):
    import calibration
    # the pfd's delay reads 10 LSB and OFFSET keeps its reset value
    fast = replace(TT, t_res=TT.t_res * 0.8, front_skew=10.5 * TT.t_res * 0.8 - TT.pfd_div_delay)
    figs, missed, ended = calibration.calibrate(fast, tmp_path)
    assert ended and missed == []
    # r grows by 1/0.8, so beta falls by 0.8 for the same K
    assert figs["r_tdc"] == pytest.approx(105.5 / 0.8, rel=0.02)
    assert figs["offset"] == 15.0 and figs["zero_code"] == 10.0


def test_lz_at_the_architecture_gain():
    f3, peak = lz_bandwidth(0.165, 1 / 64, 4e-9)
    assert f3 == pytest.approx(10.0e6, rel=0.02)
    assert peak == pytest.approx(0.65, abs=0.05)
    # twice K is faster, and the gain that gives a bandwidth gives it back
    assert lz_bandwidth(0.33, 1 / 64, 4e-9)[0] > 1.7 * f3
    assert lz_gain_for(f3, 1 / 64, 4e-9) == pytest.approx(0.165, rel=1e-3)
    assert abs(lz_closed(0.165, 1 / 64, 1e3, 4e-9)) == pytest.approx(1.0, abs=1e-3)


def test_lz_refuses_what_it_cannot_take():
    from angletick.model import ModelError
    with pytest.raises(ModelError):
        lz_bandwidth(0.0, 1 / 64, 4e-9)
    with pytest.raises(ModelError):
        lz_bandwidth(0.165, 1 / 64, -4e-9)
    with pytest.raises(ModelError):
        lz_gain_for(100e6, 1 / 64, 4e-9)


# ---------------------------------------------------------------- the calibration's verdict
CASES = ROOT / "tests" / "cases" / "calibration"


def verdict(path, capsys):
    """The bench's exit status and message when its calibration step reads `path`."""
    import calibration
    with pytest.raises(SystemExit) as stop:
        calibration.exit_with("model", lambda: calibration.judge(*calibration.case_of(path)))
    return stop.value.code, capsys.readouterr().err


def test_a_missed_check_fails_and_is_named(capsys):
    code, err = verdict(CASES / "calibrate_one_miss.jsonl", capsys)
    assert code == 1
    assert "relock N 10: lock held 16 cycles (e reached 11.2 LSB at cycle 7)" in err
    assert "relock N 16" not in err


def test_a_calibration_without_a_miss_passes_the_step(capsys):
    code, err = verdict(CASES / "calibrate_clean.jsonl", capsys)
    assert code == 0 and err == ""


@pytest.mark.parametrize("name, words", [("calibrate_garbled.jsonl", "not understood"),
                                         ("calibrate_no_end.jsonl", "did not end"),
                                         ("calibrate_no_checks.jsonl", "recorded no check"),
                                         ("absent.jsonl", "wrote no results")])
def test_a_garbled_unended_or_missing_record_fails(capsys, name, words):
    code, err = verdict(CASES / name, capsys)
    assert code == 1 and words in err


def test_judge_names_every_miss_and_every_lacking_figure():
    import calibration
    figs, _, _ = calibration.case_of(CASES / "calibrate_clean.jsonl")
    del figs["beta"]
    with pytest.raises(calibration.BenchError) as err:
        calibration.judge(figs, ["lock within 500 cycles", "oe high only in LOCKED"], True)
    text = str(err.value)
    assert "lock within 500 cycles" in text and "oe high only in LOCKED" in text and "no beta" in text


@pytest.fixture
def bench_module(tmp_path):
    """A bench script imported as a module, with the settings signoff would give it."""
    import importlib.util

    env = dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="nokit")
    before = set(sys.modules)
    loaded = []

    def load(script):
        spec = importlib.util.spec_from_file_location(f"bench_{len(loaded)}", ROOT / script)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        loaded.append(module)
        return module

    with pytest.MonkeyPatch.context() as mp:
        for k, v in env.items():
            mp.setenv(k, v)
        mp.setattr(sys, "path", list(sys.path))
        yield load, mp
    for name in set(sys.modules) - before:
        del sys.modules[name]


def measured():
    """Block measurements as calibration.measure() returns them, made up."""
    tune = dict(band=9, d0=390.0, g=8.1e-5, f_max=5.6e9, rest={}, anchors={0: 5.4e9, 32: 2.4e9},
                points=((256, 3.95668e9), (512, 4.04e9), (768, 4.12171e9)))
    tdc = dict(zero=(1, 1, 3), sweep=[], cpu_per_conversion=60.0)
    return dict(tune=tune, tdc=tdc, div=dict(delay=54e-12, restart=3.9e-9, f_max=15e9), cpu=600.0)


@pytest.mark.parametrize("script", ["benches/model/run.py", "benches/loop.py"])
def test_both_benches_stop_on_a_missed_calibration_check(bench_module, capsys, script):
    load, mp = bench_module
    bench = load(script)
    mp.setattr(bench.os if hasattr(bench, "os") else __import__("os"), "nice", lambda n: 0)
    import calibration
    mp.setattr(calibration, "measure", measured)
    mp.setattr(calibration, "fitted", lambda m: (TT, dict(t_res=TT.t_res, step_zero=2.4e-12,
                                                            gain_zero=1.0)))
    mp.setattr(calibration, "calibrate",
               lambda params, work: calibration.case_of(CASES / "calibrate_one_miss.jsonl"))
    if hasattr(bench, "widest_code"):
        mp.setattr(bench, "widest_code", lambda sweep, t_res: 1.0)
    with pytest.raises(calibration.BenchError, match="relock N 10: lock held 16 cycles"):
        bench.main()
    assert "cal_misses = 1" in capsys.readouterr().out or script.endswith("loop.py")
