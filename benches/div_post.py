#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# div_post.py  div bench: frequency search, edge counts and figures
# ----------------------------------------------------------------------------------------------
"""The deck (benches/div.sp) runs one transient at a time and calls this script between runs, in
the run folder. `steer` judges the last run and writes div_steer.raw (next_k, next_ghz, next_n,
next_tstop, next_tstep; next_ghz = 0 ends the search) for the deck to load. `report` prints the
figures, or exits non-zero without them.
"""
from __future__ import annotations

import json
import math
import os
import sys

NS = (10, 16)            # n = 10 first: the shorter run; n = 16 after it, and at the first
                         # failure of the climb whatever n = 10 did, so each n meets a limit
POWER_GHZ = 4.0          # power and restart are read here, and the search starts here
RAISE = 2.0              # the search doubles the frequency until a division fails
BOUND_GHZ = 40.0         # nothing above this is tried: far beyond the divider's first cell
RESOLUTION_GHZ = 0.25    # bisection ends when last pass and first failure are this close
PERIOD_TOL = 0.01
STEP_MAX = 2e-12         # 3 ps and more stop the kit models (doc/failures/div-osdi-step.md)
STEP_MAX_FAST = 1.5e-12  # above FAST_VDD (ff) 2 ps stopped every search (div-bench-cost.md)
FAST_VDD = 0.72
STEPS_A_PERIOD = 25      # above 20 GHz the step shrinks with the period
SWING_MIN = 0.9          # ckv must reach 10% and 90% of vdd in every input period
PLAN = "div_plan.json"
STEER = "div_steer.raw"
SUPPLY = "div_supply.txt"

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from angletick.bench_cpu import CpuError, ngspice_cpu, parse_cpu, parse_stat  # noqa: E402,F401

PASS, FAIL, DRIVE = "pass", "fail", "drive"


class BenchError(CpuError):
    """A run is missing, cut short or unreadable: the bench can't judge it."""


# ----------------------------------------------------------------------------------------------
# Waveforms and edges
# ----------------------------------------------------------------------------------------------
def read_wave(path: str) -> dict:
    """A wrdata file of v(ckv) v(div) v(rst) i(vdiv) v(vdd): columns (time, value) per vector."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError as exc:
                raise BenchError(f"{path}: unreadable line {line.strip()[:60]!r}") from exc
            if len(vals) != 10 or any(math.isnan(v) or math.isinf(v) for v in vals):
                raise BenchError(f"{path}: a row of {len(vals)} numbers, or not finite")
            rows.append(vals)
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} rows")
    t = [r[0] for r in rows]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise BenchError(f"{path}: time does not increase")
    return {"t": t, "ckv": [r[1] for r in rows], "div": [r[3] for r in rows],
            "rst": [r[5] for r in rows], "i": [r[7] for r in rows], "vdd": [r[9] for r in rows]}


def crossings(t: list, v: list, th: float, rising: bool) -> list:
    """Times where v crosses th (linear interpolation), rising or falling."""
    out = []
    for k in range(len(v) - 1):
        a, b = v[k], v[k + 1]
        if (rising and a < th <= b) or (not rising and a >= th > b):
            out.append(t[k] + (th - a) * (t[k + 1] - t[k]) / (b - a))
    return out


def full_swing(t: list, v: list, edges: list, vdd: float, f_ghz: float) -> bool:
    """ckv is a real clock at f: its rising edges 1/f apart within 5%, and between every two of
    them it reaches below 10% and above 90% of vdd."""
    period = 1e-9 / f_ghz
    if len(edges) < 3:
        return False
    if any(abs((b - a) / period - 1) > 0.05 for a, b in zip(edges, edges[1:])):
        return False
    k = 0
    for a, b in zip(edges, edges[1:]):
        lo, hi = math.inf, -math.inf
        while k < len(t) and t[k] < a:
            k += 1
        j = k
        while j < len(t) and t[j] <= b:
            lo, hi = min(lo, v[j]), max(hi, v[j])
            j += 1
        if lo > (1 - SWING_MIN) * vdd or hi < SWING_MIN * vdd:
            return False
    return True


def judge_run(w: dict, n: int, f_ghz: float, tstop: float) -> dict:
    """Counts and period of one run, and its verdict: pass, fail, or drive when ckv itself is not
    a full-swing clock at f (not the divider's failure). Raises BenchError if the run did not
    reach tstop."""
    t = w["t"]
    if t[-1] < tstop * (1 - 1e-3):
        raise BenchError(f"run ends at {t[-1]:.4g} s before its stop time {tstop:.4g} s")
    vdd = sorted(w["vdd"])[len(w["vdd"]) // 2]
    if not 0.5 < vdd < 0.9:
        raise BenchError(f"supply {vdd} V is not a corner's")
    th = vdd / 2
    ck = crossings(t, w["ckv"], th, True)
    rf = crossings(t, w["rst"], th, False)
    if not rf:
        raise BenchError("rst never falls")
    tr = rf[0]
    dv = [x for x in crossings(t, w["div"], th, True) if x > tr]
    res = {"n": n, "edges": len(dv), "restart_count": None, "period_count": None,
           "period_err": None, "ok": False, "t_edges": dv[:2]}
    # input period from the edges after rst falls: the first ones come while the supply ramps
    ckr = [x for x in ck if x > tr]
    if len(ckr) < 2:
        raise BenchError("no input clock")
    tin = (ckr[-1] - ckr[0]) / (len(ckr) - 1)
    if dv:
        res["restart_count"] = sum(1 for x in ck if tr < x <= dv[0])
    if len(dv) >= 2:
        res["period_count"] = sum(1 for x in ck if dv[0] < x <= dv[1])
        res["period_err"] = (dv[1] - dv[0]) / (n * tin) - 1
    res["ok"] = (len(dv) == 2 and res["restart_count"] == n and res["period_count"] == n
                 and abs(res["period_err"]) <= PERIOD_TOL)
    res["drive_ok"] = full_swing(t, w["ckv"], [x for x in ck if x > tr], vdd, f_ghz)
    res["verdict"] = PASS if res["ok"] else FAIL
    if not res["drive_ok"]:
        res["verdict"] = DRIVE
    return res


def supply_power(w: dict, t0: float, t1: float) -> float:
    """Mean power drawn from the supply source between t0 and t1 (W); i(V) is negative when the
    source delivers current."""
    t, i, vdd = w["t"], w["i"], w["vdd"]
    if not t[0] <= t0 < t1 <= t[-1]:
        raise BenchError("power window outside the run")
    e = 0.0
    for k in range(len(t) - 1):
        a, b = max(t[k], t0), min(t[k + 1], t1)
        if b <= a:
            continue
        f = lambda x, y: y[k] + (y[k + 1] - y[k]) * (x - t[k]) / (t[k + 1] - t[k])
        e += -0.5 * (f(a, i) * f(a, vdd) + f(b, i) * f(b, vdd)) * (b - a)
    return e / (t1 - t0)


# ----------------------------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------------------------
def results_by_freq(runs: list) -> dict:
    """{f_ghz: {n: verdict}} over the judged runs."""
    out: dict = {}
    for r in runs:
        if "verdict" not in r:
            raise BenchError(f"run {r.get('k')} was not judged")
        out.setdefault(r["f"], {})[r["n"]] = r["verdict"]
    return out


def freq_state(runs_at_f: dict, ns=NS) -> str:
    """pass when every n passed, fail when one failed, drive when ckv was not a clock there, and
    open while an n is still to run."""
    if any(v == DRIVE for v in runs_at_f.values()):
        return DRIVE
    if any(v == FAIL for v in runs_at_f.values()):
        return FAIL
    if all(runs_at_f.get(n) == PASS for n in ns):
        return PASS
    return "open"


def search_state(res: dict):
    """(lo, hi, stop): the highest frequency passed with every lower one passed, the lowest one
    that failed above it, and why the search has ended (None while it goes on)."""
    lo = hi = None
    for f in sorted(res):
        state = freq_state(res[f])
        if state == PASS:
            lo = f
        elif state == FAIL:
            hi = f
            break
        elif state == DRIVE:
            return lo, None, "drive"
        else:
            return lo, None, None
    if hi is None and lo is not None and lo >= BOUND_GHZ:
        return lo, None, "bound"
    return lo, hi, None


def on_ladder(f_ghz: float) -> bool:
    steps = math.log(f_ghz / POWER_GHZ) / math.log(RAISE)
    return abs(steps - round(steps)) < 1e-9 or f_ghz == BOUND_GHZ


def next_point(runs: list):
    """The next (f_ghz, n) to run, or None when the search has ended."""
    res = results_by_freq(runs)
    for f in sorted(res):
        state = freq_state(res[f])
        if state == "open" or (state == FAIL and on_ladder(f) and len(res[f]) < len(NS)):
            return f, next(n for n in NS if n not in res[f])
    if not res:
        return POWER_GHZ, NS[0]
    if freq_state(res[POWER_GHZ]) != PASS:
        return None
    lo, hi, stop = search_state(res)
    if stop:
        return None
    if hi is None:
        return min(lo * RAISE, BOUND_GHZ), NS[0]
    if lo is None or hi - lo <= RESOLUTION_GHZ + 1e-9:
        return None
    return round((lo + hi) / 2 / (RESOLUTION_GHZ / 2)) * (RESOLUTION_GHZ / 2), NS[0]


def fmax(res: dict):
    """(figure, why): the highest tried frequency at which, and at every lower tried one, every n
    divides right, once a higher one has failed and the bisection has closed. figure is None, with
    the reason, when no divider failure bounds it."""
    lo, hi, stop = search_state(res)
    if lo is None:
        return None, "nothing divides right at the lowest tried frequency"
    if stop == "drive":
        f = min(f for f in res if freq_state(res[f]) == DRIVE)
        return None, (f"ckv is no longer a full-swing clock at {f:g} GHz, below any division "
                      f"failure: that is the bench's input driver, not the divider")
    if stop == "bound" or hi is None:
        return None, f"every tried frequency up to the {BOUND_GHZ:g} GHz bound divides right"
    if hi - lo > RESOLUTION_GHZ + 1e-9:
        return None, f"the bisection stopped with {lo:g} to {hi:g} GHz open"
    return lo, f"divides right up to {lo:g} GHz and fails at {hi:g} GHz"


def fmax_one(res: dict, n: int):
    """Highest tried frequency for one n alone below its first failure; None if it never failed
    (a bound, not a limit) or failed at the lowest."""
    best = None
    for f in sorted(res):
        v = res[f].get(n)
        if v is None:
            continue
        if v != PASS:
            return best if v == FAIL else None
        best = f
    return None


def step_for(f_ghz: float, vdd: float) -> float:
    return min(STEP_MAX_FAST if vdd > FAST_VDD else STEP_MAX, 1e-9 / f_ghz / STEPS_A_PERIOD)


def read_supply(path: str = SUPPLY) -> float:
    """The corner's supply, from the deck's `print @vsup[dc]` line."""
    try:
        with open(path) as fh:
            words = fh.read().split()
        vdd = float(words[-1]) if len(words) == 3 and words[1] == "=" else math.nan
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: no supply") from exc
    if not 0.5 < vdd < 0.9:
        raise BenchError(f"{path}: no corner's supply")
    return vdd


def stop_time(f_ghz: float, n: int) -> float:
    """rst falls 1.5 input periods in (the deck's rst source); the run ends 2n + 1 periods later,
    which leaves one period after the second div edge for its delay."""
    return (1.5 + 2 * n + 1) / (f_ghz * 1e9)


# ----------------------------------------------------------------------------------------------
# CPU time of the ngspice process
# ----------------------------------------------------------------------------------------------
def ngspice_cpu_s(pid: int | None = None, proc: str = "/proc") -> float:
    """CPU seconds so far of the nearest ngspice process above this one (the deck's shell
    command runs under it)."""
    return ngspice_cpu(pid, proc)[1]


# ----------------------------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------------------------
def load_plan() -> dict:
    if not os.path.exists(PLAN):
        return {"runs": []}
    with open(PLAN) as fh:
        plan = json.load(fh)
    if not isinstance(plan.get("runs"), list):
        raise BenchError(f"{PLAN}: no list of runs")
    return plan


def save_plan(plan: dict) -> None:
    with open(PLAN, "w") as fh:
        json.dump(plan, fh, indent=1)


def write_steer(k: int, f_ghz: float, n: int, vdd: float = 0.0) -> None:
    """next_ghz = 0 ends the search. The deck takes the stop time and step from here."""
    tstop = stop_time(f_ghz, n) if f_ghz > 0 else 0.0
    tstep = step_for(f_ghz, vdd) if f_ghz > 0 else 0.0
    with open(STEER, "w") as fh:
        fh.write("Title: div bench search\nDate: -\nPlotname: steer\nFlags: real\n"
                 "No. Variables: 5\nNo. Points: 1\nVariables:\n"
                 "\t0\tnext_k\tnotype\n\t1\tnext_ghz\tnotype\n\t2\tnext_n\tnotype\n"
                 "\t3\tnext_tstop\tnotype\n\t4\tnext_tstep\tnotype\n"
                 f"Values:\n 0\t{k:.1f}\n\t{f_ghz:.4f}\n\t{n:.1f}\n\t{tstop:.6e}\n"
                 f"\t{tstep:.6e}\n")


def steer() -> None:
    vdd = read_supply()
    plan = load_plan()
    runs = plan["runs"]
    if runs and "verdict" not in runs[-1]:
        last = runs[-1]
        w = read_wave(last["file"])
        last.update(judge_run(w, last["n"], last["f"], stop_time(last["f"], last["n"])))
        words = {PASS: "divides right", FAIL: "wrong", DRIVE: "ckv not a full-swing clock"}
        print(f"div run {last['k']}: {last['f']:g} GHz, n {last['n']}, step "
              f"{step_for(last['f'], vdd) * 1e12:.2f} ps: {words[last['verdict']]} (div edges "
              f"{last['edges']}, restart count {last['restart_count']}, period count "
              f"{last['period_count']})")
    nxt = next_point(runs)
    if nxt is None:
        save_plan(plan)
        write_steer(len(runs), 0.0, 0)
        return
    f, n = nxt
    k = len(runs)
    runs.append({"k": k, "f": f, "n": n, "file": f"div_run_{k}.txt"})
    save_plan(plan)
    write_steer(k, f, n, vdd)


def report() -> int:
    cpu = ngspice_cpu_s()
    plan = load_plan()
    runs = plan["runs"]
    if not runs or any("verdict" not in r for r in runs):
        raise BenchError("a run was not judged")
    res = results_by_freq(runs)
    p = [r for r in runs if r["f"] == POWER_GHZ and r["n"] == 16]
    q = [r for r in runs if r["f"] == POWER_GHZ and r["n"] == 10]
    if not p or not q:
        raise BenchError(f"no runs at {POWER_GHZ:g} GHz for both n")
    p, q = p[0], q[0]
    if p["verdict"] != PASS or q["verdict"] != PASS:
        raise BenchError(f"a division is wrong at {POWER_GHZ:g} GHz")
    w = read_wave(p["file"])
    t0, t1 = p["t_edges"]
    pw = supply_power(w, t0, t1)
    figure, why = fmax(res)
    print(f"div search: {', '.join(f'{f:g}' for f in sorted(res))} GHz; {why}")
    if figure is None:
        print("div search: no fmax_ghz figure")
    else:
        print(f"fmax_ghz = {figure:.3f}")
    for n in sorted(NS):
        fn = fmax_one(res, n)
        if fn is None:
            print(f"div search: n = {n} never failed at a tried frequency; no fmax_n{n}_ghz figure")
        else:
            wrong = min(f for f in res if res[f].get(n) == FAIL)
            print(f"div search: n = {n} right up to {fn:g} GHz where tried, first wrong at "
                  f"{wrong:g} GHz")
            print(f"fmax_n{n}_ghz = {fn:.3f}")
    print(f"power_4g_mw = {pw * 1e3:.5f}")
    print(f"restart_ok = {1 if (p['restart_count'] == 16 and q['restart_count'] == 10) else 0}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


def main(argv: list) -> int:
    if len(argv) != 2 or argv[1] not in ("steer", "report"):
        print("usage: div_post.py steer|report", file=sys.stderr)
        return 2
    try:
        if argv[1] == "steer":
            steer()
            return 0
        return report()
    except (BenchError, OSError, ValueError, KeyError, TypeError) as exc:
        print(f"div_post: error: {exc}")
        if argv[1] == "steer":
            # end the search; the report then finds the unjudged run and fails
            write_steer(-1, 0.0, 0)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
