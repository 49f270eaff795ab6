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

from angletick import fit, slots  # noqa: E402

NEED = ("lock_time_us", "relock_time_us_down", "relock_time_us_up", "band", "d0", "r_cf",
        "r_tdc", "g_dco", "beta", "alpha", "offset", "zero_code", "code_locked")


class BenchError(RuntimeError):
    """The bench could not decide."""


# --------------------------------------------------------------------------------------------
# block measurements and the fit
# --------------------------------------------------------------------------------------------
SHARED_PRIORITY = 3
SHARED_SOURCES = ("angletick/*.py", "benches/blocks.py", "benches/model/*.py", "spice/*.sp")


def measure_key(env=None, root=ROOT) -> str:
    """Hash of all that the block measurements depend on: the corner's settings, the header and
    the cells that signoff wrote (comment lines aside, which name the bench), and the sources."""
    import hashlib
    import os

    env = os.environ if env is None else env
    digest = hashlib.sha256()
    for name in sorted(env):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER",
                                                          "SIGNOFF_NETLIST"):
            digest.update(f"{name}={env[name]}\n".encode())
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = Path(env[name]).read_text()
        digest.update("".join(l for l in text.splitlines(True) if not l.startswith("*")).encode())
    for pattern in SHARED_SOURCES:
        for path in sorted(root.glob(pattern)):
            digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:24]


def measure():
    """The block measurements of this corner, made once a sign-off run: the loop and model
    benches of one corner share them. The first bench to ask makes them while the other waits,
    in the folder beside the benches' own (build/signoff/pll/shared); a bench run alone makes
    its own. `here` tells whether this bench made them."""
    import fcntl
    import pickle

    import blocks

    share = blocks.SD.parents[2] / "shared" / measure_key()
    share.mkdir(parents=True, exist_ok=True)
    with open(share / "lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        saved = share / "measure.pickle"
        if saved.exists():
            m = pickle.loads(saved.read_bytes())
            return dict(m, here=0)
        # the other bench of the corner may be the loop bench, waiting for this set on CI's
        # critical path, so the set's runs queue as the loop bench's do
        priority, slots.PRIORITY = slots.PRIORITY, max(slots.PRIORITY, SHARED_PRIORITY)
        try:
            m = measure_here()
        finally:
            slots.PRIORITY = priority
        part = saved.with_suffix(".part")
        part.write_bytes(pickle.dumps(m))
        part.rename(saved)
        return dict(m, here=1)


def measure_here():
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


