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
    """Every block measurement of the model, in this bench's own run folder and in parallel
    workers: the DCO's points, the front end's start state, then its conversions, and the div
    bench's deck beside them."""
    import blocks

    # the sweep starts once the front end's state exists, beside the DCO's tuning; only the
    # two calibration-mux readings wait for D0
    with ThreadPoolExecutor(max_workers=8) as ex:
        f_tune = ex.submit(blocks.dco_tuning)
        f_state = ex.submit(blocks.front_state)
        f_div = ex.submit(blocks.div_bench)
        state, cpu_state, clear = f_state.result()
        sweep = blocks.tdc_sweep(ex, state)
        tune = f_tune.result()
        tdc = blocks.tdc_readings(tune, state, sweep)
        div = f_div.result()
    cpu = tune["cpu"] + cpu_state + tdc["cpu"] + div["cpu"]
    return dict(tune=tune, tdc=tdc, div=div, state=state, clear=clear, cpu=cpu)


def fitted(m):
    import blocks

    tune, tdc, div = m["tune"], m["tdc"], m["div"]
    dco = fit.dco_table((tune["band"], tune["points"]), tune["anchors"])
    t = fit.tdc_fit(tdc["sweep"], tdc["cal_period"], tdc["cal_codes"], blocks.BIAS_LSB)
    # run (b) puts a new code on the register's outputs CODE_DELAY after the ref edge
    latency = dict(code_delay=fit.code_delay(blocks.CODE_DELAY, tune["code_edges"]),
                   clr_delay=fit.clear_delay(*m["clear"]))
    return fit.params(fit.design(), dco, t, div, tdc["din_zero"], latency), t


# --------------------------------------------------------------------------------------------
# the logic around the model
# --------------------------------------------------------------------------------------------
def calibrate(params, work):
    """The RTL in Icarus, driven by cocotb around the fitted model: lock from reset release,
    the calibration's registers, relock 16 -> 10 -> 16. Returns the case's figures, its missed
    checks and whether it ended."""
    from runner import run_module

    work.mkdir(parents=True, exist_ok=True)
    (work / "params.json").write_text(fit.dump(params))
    results, _ = run_module(work, "model_cases", work / "checks.jsonl",
                            [HERE, ROOT / "benches" / "logic"],
                            {"MODEL_PARAMS": str(work / "params.json")})
    return case_of(results, work / "cases.log")


def case_of(results, log=None):
    """(figures, missed checks, ended) of the calibration case in a checks file."""
    from report import BenchError as RecordError
    from report import records

    if not results.exists():
        raise BenchError(f"the calibration run wrote no results; see {log or results.parent}")
    try:
        case = records(results.read_text()).get("calibrate")
    except RecordError as exc:
        raise BenchError(f"the calibration's results: {exc}") from None
    if case is None or not case["started"]:
        raise BenchError("the calibration case did not start")
    if not case["checks"]:
        raise BenchError("the calibration case recorded no check")
    missed = [f"{what} ({detail})" if detail else what for ok, what, detail in case["checks"] if not ok]
    return case["figures"], missed, case["ended"]


def judge(cal, missed, ended):
    """The verdict on the logic's calibration of the model, the same for the model and loop
    benches: a missed check, a figure the benches need and did not get, or a case that did not
    end fails the bench."""
    faults = [f"missed check: {line}" for line in missed]
    lacking = [n for n in NEED if n not in cal]
    if lacking:
        faults.append(f"no {', '.join(lacking)}")
    if not ended:
        faults.append("the case did not end")
    if faults:
        raise BenchError("the logic's calibration of the model failed: " + "; ".join(faults))


# --------------------------------------------------------------------------------------------
# exit
# --------------------------------------------------------------------------------------------
def exit_with(bench, main, errors=()):
    """Run a bench's main(): a failure it can name ends the bench with exit status 1."""
    try:
        code = main()
    except (BenchError, fit.FitError, *errors) as exc:
        print(f"{bench} bench failed: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)
    sys.exit(code or 0)
