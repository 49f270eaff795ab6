# ============================================================================================
# calibration.py: model fitted to block measurements, calibrated by the RTL
# ============================================================================================
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (ROOT, ROOT / "benches", ROOT / "benches" / "logic"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from angletick import fit  # noqa: E402

NEED = ("lock_time_us", "relock_time_us_down", "relock_time_us_up", "band", "d0", "r_cf",
        "r_tdc", "g_dco", "beta", "alpha", "offset", "zero_code", "code_locked")


class BenchError(RuntimeError):
    """The bench could not decide."""


# --------------------------------------------------------------------------------------------
# block measurements and the fit
# --------------------------------------------------------------------------------------------
def measure():
    """Every block measurement of the model, in parallel workers: the DCO's points, the front
    end's start state, then its conversions, and the div bench's deck beside them."""
    import blocks

    # the sweep starts once the front end's state exists, beside the DCO's tuning; only the
    # two calibration-mux readings wait for D0
    with ThreadPoolExecutor(max_workers=8) as ex:
        f_tune = ex.submit(blocks.dco_tuning)
        f_state = ex.submit(blocks.front_state)
        f_div = ex.submit(blocks.div_bench)
        state, cpu_state = f_state.result()
        sweep = blocks.tdc_sweep(ex, state)
        tune = f_tune.result()
        tdc = blocks.tdc_readings(tune, state, sweep)
        div = f_div.result()
    cpu = tune["cpu"] + cpu_state + tdc["cpu"] + div["cpu"]
    return dict(tune=tune, tdc=tdc, div=div, state=state, cpu=cpu)


def fitted(m):
    import blocks

    tune, tdc, div = m["tune"], m["tdc"], m["div"]
    dco = fit.dco_table((tune["band"], tune["points"]), tune["anchors"])
    t = fit.tdc_fit(tdc["sweep"], tdc["cal_period"], tdc["cal_codes"], blocks.BIAS_LSB)
    return fit.params(fit.design(), dco, t, div, tdc["din_zero"]), t


# --------------------------------------------------------------------------------------------
# the logic around the model
# --------------------------------------------------------------------------------------------
def calibrate(params, work):
    """The RTL in Icarus, driven by cocotb around the fitted model: lock from reset release,
    the calibration's registers, relock 16 -> 10 -> 16. Returns the case's figures."""
    from report import records
    from runner import run_module

    work.mkdir(parents=True, exist_ok=True)
    (work / "params.json").write_text(fit.dump(params))
    results, _ = run_module(work, "model_cases", work / "checks.jsonl",
                            [HERE, ROOT / "benches" / "logic"],
                            {"MODEL_PARAMS": str(work / "params.json")})
    if not results.exists():
        raise BenchError(f"the calibration run wrote no results; see {work / 'cases.log'}")
    case = records(results.read_text()).get("calibrate")
    if case is None or not case["started"]:
        raise BenchError("the calibration case did not start")
    missed = [f"{what} ({detail})" for ok, what, detail in case["checks"] if not ok]
    for line in missed:
        print(f"calibration miss: {line}", file=sys.stderr)
    return case["figures"], missed, case["ended"]


