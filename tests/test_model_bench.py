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
