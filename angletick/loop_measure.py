# ============================================================================================
# loop_measure.py: closed-loop run measurements
# ============================================================================================
from __future__ import annotations

from pathlib import Path

import numpy as np

from angletick.measure import MeasureError


def read_cycle_log(path):
    """Rows of the logic's log, `cycle time_ps lead j f e code` a line, as dicts (t in seconds).

    '#' lines are comments, but '# ERROR ...' (the logic's word for a setting it refused) fails,
    as do a line of another shape, cycles out of order and a log with no cycle."""
    p = Path(path)
    if not p.exists():
        raise MeasureError(f"no cycle log {p}")
    rows = []
    for line in p.read_text().splitlines():
        if line.startswith("# ERROR"):
            raise MeasureError(f"logic: {line[2:].strip()}")
        if not line.strip() or line.startswith("#"):
            continue
        w = line.split()
        if len(w) != 7:
            raise MeasureError(f"cycle log line not understood: {line!r}")
        try:
            row = dict(cycle=int(w[0]), t=int(w[1]) * 1e-12, lead=int(w[2]), j=int(w[3]),
                       f=int(w[4]), e=float(w[5]), code=int(w[6]))
        except ValueError:
            raise MeasureError(f"cycle log line not understood: {line!r}") from None
        if rows and row["cycle"] != rows[-1]["cycle"] + 1:
            raise MeasureError(f"cycle log skips from {rows[-1]['cycle']} to {row['cycle']}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"cycle log {p} holds no cycle")
    return rows


def cycle_counts(div_edges, ck_edges):
    """DCO rising edges in each divider period (after one divider edge, up to the next)."""
    div_edges = np.asarray(div_edges, float)
    ck_edges = np.asarray(ck_edges, float)
    if len(div_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    if len(ck_edges) == 0 or ck_edges[0] > div_edges[0]:
        raise MeasureError("no DCO edge before the first divider edge: the record starts too late")
    return [int(((ck_edges > a) & (ck_edges <= b)).sum()) for a, b in zip(div_edges[:-1], div_edges[1:])]


def mean_period(ck_edges, t0, t1):
    """Mean DCO period from the rising edges inside (t0, t1); at least four edges."""
    e = np.asarray(ck_edges, float)
    e = e[(e > t0) & (e < t1)]
    if len(e) < 4:
        raise MeasureError(f"{len(e)} DCO edges between {t0:.4g} and {t1:.4g} s: too few for a period")
    return (e[-1] - e[0]) / (len(e) - 1)


def correction_sign_ok(log, k_step, ck_edges, t_ref, guard=0.3e-9, min_dp=0.05e-12):
    """True when the loop corrects a step of e in the right direction in the next cycle.

    At the log's cycle k_step the reading e moves by de against the cycle before; the code that
    reading sets must move the same way (code += beta*e), and the DCO's mean period over the
    reference cycle in which that code applies (from the next rising edge, half a reference period
    after the log's falling-edge time) must move against the code (code up, frequency up) compared
    with the cycle before, by more than min_dp (the edge-timing noise of a mean period), so that a
    loop whose period moves a cycle late reads False. A de under one LSB is no step to judge and
    fails."""
    ks = [i for i, r in enumerate(log) if r["cycle"] == k_step]
    if not ks or ks[0] == 0:
        raise MeasureError(f"cycle {k_step} and the one before it are not both in the log")
    k = ks[0]
    de = log[k]["e"] - log[k - 1]["e"]
    dc = log[k]["code"] - log[k - 1]["code"]
    if abs(de) < 1:
        raise MeasureError(f"e moved by {de:.3g} LSB at cycle {k_step}: no step to judge")
    if dc == 0 or (de > 0) != (dc > 0):
        return False
    t_apply = log[k]["t"] + t_ref / 2
    p_new = mean_period(ck_edges, t_apply + guard, t_apply + t_ref - guard)
    p_old = mean_period(ck_edges, t_apply - t_ref + guard, t_apply - guard)
    dp = p_new - p_old
    return bool(abs(dp) > min_dp and (dp < 0) == (dc > 0))


def held(values, tol):
    """True when every value lies within +-tol (a lock window held over a run's tail)."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite values to judge")
    return bool(np.all(np.abs(v) <= tol))


def dco_advance(t0, cycles, codes, f0, slope, t_ref, code_delay):
    """Time at which a DCO at f0 + slope * code, at time t0, has run `cycles` more periods, where
    code k applies from k * t_ref + code_delay to (k + 1) * t_ref + code_delay (code 0 before)."""
    if not (cycles > 0 and t_ref > 0 and len(codes) > 0):
        raise MeasureError("dco_advance needs cycles > 0, t_ref > 0 and at least one code")
    t, need = float(t0), float(cycles)
    k = int(np.floor((t0 - code_delay) / t_ref))
    while True:
        if k >= len(codes):
            raise MeasureError(f"no code for reference cycle {k}")
        f = f0 + slope * codes[max(k, 0)]
        if not f > 0:
            raise MeasureError(f"DCO frequency {f} is not positive")
        seg_end = (k + 1) * t_ref + code_delay
        if f * (seg_end - t) >= need:
            return t + need / f
        need -= f * (seg_end - t)
        t, k = seg_end, k + 1


def response_error_pct(model, transistors, scale):
    """rms of model minus transistors over a response, in % of `scale` (the step or start error
    that the response answers). Both series cycle for cycle, the same length, 3 or more."""
    a = np.asarray(model, float)
    b = np.asarray(transistors, float)
    if a.ndim != 1 or a.shape != b.shape or len(a) < 3:
        raise MeasureError(f"responses of {a.shape} and {b.shape} cycles: not comparable")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("a response holds a value that is not finite")
    if not (np.isfinite(scale) and scale > 0):
        raise MeasureError(f"scale {scale!r} is not a positive step")
    return float(100 * np.sqrt(np.mean((a - b) ** 2)) / scale)


def edge_intervals(ref_edges, div_edges, count):
    """div - ref of the first `count` divider edges, each against its nearest reference edge."""
    r = np.asarray(ref_edges, float)
    d = np.asarray(div_edges, float)
    if len(d) < count or len(r) == 0:
        raise MeasureError(f"{len(d)} divider edges and {len(r)} reference edges for {count} cycles")
    out = []
    for t in d[:count]:
        k = int(np.argmin(np.abs(r - t)))
        out.append(t - r[k])
    return out
