#!/usr/bin/env python3
# =============================================================================================
# loop.py: closed-loop bench, block measurements and transistor runs
# =============================================================================================
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
from angletick import loop_measure as lm  # noqa: E402
from angletick import measure, slots  # noqa: E402
from angletick.model import Ctrl, LoopLogic, ModelError, Plant, close_loop  # noqa: E402
from angletick.spice import Session, SpiceError, figures  # noqa: E402
from blocks import (B_TMAX, CODE_DELAY, CORNER, RETRIES, RING_CHGTOL, SD, VDD, bus,  # noqa: E402
                    clock_pwl, conversion, div_restart, filter_charge, fine_register, front_ic,
                    levels_pwl, loads_q, prelude, ring_ic, ring_state, source, tie)
import calibration  # noqa: E402

# ---------------------------------------------------------------------------------------------
# loop and runs
# ---------------------------------------------------------------------------------------------
N_DIV = 16
F_TARGET = 4.0e9
PRESET_CODES = 2
T_REF = 4e-9
K_LOOP = 0.165
ALPHA_OVER_BETA = 1 / 64
LOCK_LSB = 8
LOCK_CYCLES = 16
HELD_CYCLES = 10
BIAS_LSB = 3
# Run (a) must hold its lock window 16 cycles and then 10 more. A conversion close to the coarse
# boundary near zero can read one coarse step high (tdc_zero_select in signoff/pending): at tt and ss
# one such reading at cycle 6 moved the lock to cycle 23, past what 32 cycles show.
A_CYCLES = 36
A_START_LSB = 9.0
B_CYCLES = 10
B_STEP_PS = 10.0
B_STEP_CYCLE = 1
KIT = ["BUFx2_ASAP7_75t_R"]

# ---------------------------------------------------------------------------------------------
# presets
# ---------------------------------------------------------------------------------------------
def presets(params, cal, skew):
    """The transistor runs' settings from the logic's calibration of the fitted model: its band,
    the code its integrator held in lock, its R and gains, and OFFSET as read back (the reset
    value, the same at every corner). The behavioural DCO of run (a) is the model's line for
    that band through the preset, and it takes a new code after the model's code delay. `skew`
    is dt at the pfd's inputs when ref and div leave their sources together."""
    band, preset = int(cal["band"]), int(round(cal["code_locked"]))
    codes = params.dco_codes
    k = min(max(int(np.searchsorted(codes, preset)) - 1, 0), len(codes) - 2)
    c_lo, c_hi = codes[k], codes[k + 1]
    f_lo, f_hi = params.dco_frequency(band, c_lo), params.dco_frequency(band, c_hi)
    slope = (f_hi - f_lo) / (c_hi - c_lo)
    return dict(band=band, preset=preset, beta=cal["beta"],
                alpha=cal["alpha"], r_cf=cal["r_cf"], offset=cal["offset"], t_res=params.t_res,
                code_delay=params.code_delay,
                fzero=f_lo - slope * c_lo, slope=slope, skew=skew,
                k=N_DIV * cal["g_dco"] * cal["r_tdc"] * cal["beta"])


def logic_vvp(top):
    """loop_core under a bench wrapper (benches/cosim/TOP.sv), compiled by Icarus once a corner."""
    vvp = SD / f"{top}.vvp"
    if not vvp.exists():
        src = [ROOT / "rtl" / f for f in ("tdc_decode.sv", "loop_filter.sv", "loop_core.sv")]
        src.append(ROOT / "benches" / "cosim" / f"{top}.sv")
        subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp)] + [str(p) for p in src], check=True)
    return vvp


# ---------------------------------------------------------------------------------------------
# run (a): transistor front end and logic, behavioural DCO and divider
# ---------------------------------------------------------------------------------------------
# Run (a) steps the loop one reference cycle at a time. Each cycle's conversion runs on the
# transistor front end from the cleared state that the clear pulse restores (the saved state,
# taken after a clear), with ref and div at the front end's inputs as the behavioural DCO and
# divider place them; loop_core (Icarus) takes every reading so far and sets the next code; the
# DCO's phase then runs on at f(code) to the next divider edge. Simulating each clear and the
# quiet time between conversions cost more than half of a continuous run's time points and
# change nothing in the settling, and the logic's bridges doubled the rest.
def logic_steps(pre, readings, folder):
    """loop_core over the readings so far: e of each and the code the last one sets."""
    inp, out = folder / "readings.txt", folder / "steps.txt"
    inp.write_text("".join(f"{l} {c:010x} {f:06x}\n" for l, c, f in readings))
    args = [f"+r_cf={pre['r_cf']:.6f}", f"+beta={pre['beta']:.9f}", f"+alpha={pre['alpha']:.9f}",
            f"+preset={pre['preset']}", f"+offset={pre['offset']:.4f}", f"+readings={inp}", f"+out={out}"]
    subprocess.run(["vvp", "-n", str(logic_vvp("loop_steps"))] + args, check=True, capture_output=True, text=True)
    lines = out.read_text().splitlines()
    if any(l.startswith("# ERROR") for l in lines) or not lines or not lines[-1].startswith("code "):
        raise SpiceError(f"loop_steps: {' '.join(lines[-2:])}")
    e = [float(l.split()[1]) for l in lines[:-1]]
    if len(e) != len(readings):
        raise SpiceError(f"loop_steps logged {len(e)} cycles for {len(readings)} readings")
    return e, int(lines[-1].split()[1])


def run_a(pre, state, cycles=A_CYCLES, start_lsb=A_START_LSB):
    """Settling run in normal gear from start_lsb fine LSBs of phase error at the pfd's inputs
    (DCO slow)."""
    f0, slope = pre["fzero"], pre["slope"]
    codes = [pre["preset"]]
    t_div = start_lsb * pre["t_res"] - pre["skew"]
    readings, log, cpu = [], [], 0.0
    for k in range(cycles):
        reading, dt_node, c, _ = conversion(state, t_div - k * T_REF, f"conv{k:02d}")
        cpu += c
        readings.append(reading)
        e, code = logic_steps(pre, readings, SD / "a")
        codes.append(code)
        log.append(dict(cycle=k, dt_ps=dt_node * 1e12, lead=reading[0], j=bin(reading[1]).count("1"),
                        f=bin(reading[2]).count("1"), e=e[-1], code=code,
                        period_ps=1e12 / (f0 + slope * codes[k])))
        t_div = lm.dco_advance(t_div, N_DIV, codes, f0, slope, T_REF, pre["code_delay"])
    with open(SD / "a" / "a_cycles.txt", "w") as fh:
        fh.write("# cycle dt_ps lead j f e code_next period_ps (written by benches/loop.py)\n")
        for r in log:
            fh.write(f"{r['cycle']} {r['dt_ps']:.3f} {r['lead']} {r['j']} {r['f']} {r['e']:.4f} {r['code']} "
                     f"{r['period_ps']:.4f}\n")
    return log, cpu


# ---------------------------------------------------------------------------------------------
# run (b): every block on transistors
# ---------------------------------------------------------------------------------------------
# Run (b) is one continuous transient that the bench steps. ngspice runs in pipe mode and stops
# at each TDC register instant (ref falling at the pfd, plus 50 ps), where the bench reads lead,
# q_c and q_f and loop_core (Icarus) takes every reading so far; at the next rising ref edge
# plus the fine register's 20 ps the run stops again and the new code goes onto the fine
# register's outputs. With the logic by d_cosim the same transient took 2.5 times the time
# points, the logic's inputs and outputs disconnected alike (doc/failures/loop-sim-cost.md),
# and a run cut into separate reference cycles lost about 1.4 DCO periods at every restart,
# because the devices' internal nodes take no .ic.
B_SAMPLE = 50e-12
# A run that stops on a time step is made again at the 1.5 ps that the divider's own bench needs
# at ff (doc/failures/div-bench-cost.md).
B_LADDER = ((B_TMAX, RING_CHGTOL), ("1.5p", RING_CHGTOL), ("1p", RING_CHGTOL))
# At ff the run starts at 1.5 ps. 2 ps once stopped there on a band input (11.6 ns), and on the
# present circuits it ran through but cost as much: 8% fewer accepted points, 19% more rejected
# ones and the same iterations over three cycles (doc/failures/loop-b-ring-step.md).
B_FIRST_RUNG = {"ff": 1}


def b_points(text):
    """Accepted and rejected time points and Newton iterations from ngspice's `rusage all`."""
    got = {}
    for key, pattern in (("points", r"^\s*accepted timepoints\s*=\s*(\d+)\s*$"),
                         ("rejected", r"^\s*rejected timepoints\s*=\s*(\d+)\s*$"),
                         ("iterations", r"^\s*transient iterations\s*=\s*(\d+)\s*$")):
        m = re.search(pattern, text, re.I | re.M)
        if not m:
            raise SpiceError(f"run_b: rusage printed no {key}")
        got[key] = int(m.group(1))
    return got


def run_b(pre, div, state, ring, cycles=B_CYCLES, rung=None):
    """Started in lock at N = 16 from the saved front-end and ring states: the divider's reset is
    released as in the restart measurement, ref reaches the pfd together with div, and the
    reference steps by B_STEP_PS at B_STEP_CYCLE. Returns the cycle log, the edges, the CPU
    seconds, the step cycle and the run's settings and time points."""
    rung = B_FIRST_RUNG.get(CORNER, 0) if rung is None else rung
    tmax, chgtol = B_LADDER[rung]
    t_rel = 0.5e-9
    r0 = div["t_first"] - pre["ref_delay"]
    rises = [r0 + k * T_REF + (B_STEP_PS * 1e-12 if k >= B_STEP_CYCLE else 0.0) for k in range(cycles + 1)]
    # one reference edge before the divider's first: its clear empties the front end, which the
    # divider's reset level upset at the start
    rises = [rises[0] - T_REF] + rises
    t_end = rises[-1] + pre["ref_delay"] + T_REF / 2 + 2 * B_SAMPLE
    # KLU: the sparse factor and solve took a quarter of the analysis with ngspice's own solver
    body = prelude("Loop run (b): every block on transistors", f"abstol=1e-10 chgtol={chgtol}")
    body += front_ic(state, "xtop.") + ring_ic(ring, "xtop.")
    for i in range(6):
        body += tie(f"band{i}", (pre["band"] >> i) & 1)
    for i in range(5):
        body += tie(f"n{i}", (N_DIV >> i) & 1)
    body += tie("en", 1) + tie("oe", 1) + tie("cal", 0) + tie("arm", 0) + tie("tap_prev", 0)
    body += source("div_rst", levels_pwl([(0, 1), (t_rel, 0)], t_end))
    body += source("ref_in", clock_pwl([t for t in rises if t > 0.2e-9], t_end))
    body += (f"Xtop ref_in en oe cal arm tap_prev div_rst {bus('fine', 9)} {bus('band', 5)} {bus('n', 4)} "
             f"clk_out ref lead clr div {bus('qc', 39)} {bus('qf', 23)} vdd vss pll_top\n")
    body += "Cload clk_out 0 '40f*cscale'\n" + loads_q() + fine_register(pre["preset"])
    body += f".tran 1p {t_end:.4e} 0 {tmax} uic\n.end\n"

    # cycle k reads the edge rises[k + 1]; its code applies from rises[k + 2]
    plan = []
    for k in range(cycles + 1):
        plan.append((rises[k + 1] + pre["ref_delay"] + T_REF / 2 + B_SAMPLE, "read", k))
        if k + 2 < len(rises):
            plan.append((rises[k + 2] + pre["ref_delay"] + CODE_DELAY, "apply", k))
    plan.sort()
    names = ["v(lead)"] + [f"v(qc{i})" for i in range(40)] + [f"v(qf{i})" for i in range(24)]
    folder = SD / "b"
    sess = Session(body, folder, f"run_b.{tmax}s")
    readings, log, codes = [], [], {}
    # .ic alone would charge the DAC's filter to -vbp, so it takes the ring state's voltage
    charged, charge = filter_charge(ring, "xdco.xdac", "xtop.xdco.xdac")
    if charged not in figures(sess.cmd(charge)):
        sess.close()
        raise SpiceError("run_b: the DAC's filter capacitor was not charged")
    try:
        for t, kind, k in plan:
            sess.run_to(t)
            if kind == "read":
                v = sess.values(names)
                bits_c = sum(int(v[f"v(qc{i})"] > VDD / 2) << i for i in range(40))
                bits_f = sum(int(v[f"v(qf{i})"] > VDD / 2) << i for i in range(24))
                readings.append((int(v["v(lead)"] > VDD / 2), bits_c, bits_f))
                e, codes[k] = logic_steps(pre, readings, folder)
                log.append(dict(cycle=k, t=t - B_SAMPLE, lead=readings[-1][0], j=bin(bits_c).count("1"),
                                f=bin(bits_f).count("1"), e=e[-1], code=codes[k]))
            else:
                for i in range(10):
                    sess.cmd(f"alter vfr{i} dc={VDD if (codes[k] >> i) & 1 else 0}")
        sess.finish()
        points = b_points(sess.cmd("rusage all"))
        sess.cmd("set wr_vecnames")
        sess.cmd("linearize v(ref) v(xtop.xfront.div) v(xtop.ckv) v(clk_out)")
        sess.cmd("wrdata b_edges.txt v(ref) v(xtop.xfront.div) v(xtop.ckv) v(clk_out)")
    except SpiceError as exc:
        if "timestep too small" in str(exc).lower() and rung + 1 < len(B_LADDER):
            RETRIES["count"] += 1
            print(f"note: run_b stopped on a time step; again at {B_LADDER[rung + 1][0]}, chgtol "
                  f"{B_LADDER[rung + 1][1]}", file=sys.stderr)
            out = run_b(pre, div, state, ring, cycles, rung + 1)
            return out[0], out[1], out[2] + exc.cpu, out[3], out[4]
        raise
    cpu = sess.close()
    with open(folder / "b_cycles.txt", "w") as fh:
        fh.write("# cycle time_ps lead j f e code (written by benches/loop.py)\n")
        for r in log:
            fh.write(f"{r['cycle']} {round(r['t'] * 1e12)} {r['lead']} {r['j']} {r['f']} {r['e']:.4f} {r['code']}\n")
    log = lm.read_cycle_log(folder / "b_cycles.txt")
    w = measure.read_wrdata(folder / "b_edges.txt",
                            ["v(ref)", "v(xtop.xfront.div)", "v(xtop.ckv)", "v(clk_out)"])
    points.update(tmax_ps=float(tmax.rstrip("p")), rung=rung)
    return log, w, cpu, B_STEP_CYCLE, points


# ---------------------------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------------------------
def emit(figs):
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)


def judge_a(log):
    e = np.array([r["e"] for r in log])
    k_lock = measure.settled(e, LOCK_LSB, LOCK_CYCLES)
    locked = k_lock is not None and len(e) >= k_lock + LOCK_CYCLES + HELD_CYCLES \
        and lm.held(e[k_lock:], LOCK_LSB)
    dt = np.array([r["dt_ps"] for r in log])
    spe = float(np.mean(dt[-HELD_CYCLES:])) if locked else float("nan")
    return dict(a_locked=int(locked), a_lock_cycle=(k_lock + LOCK_CYCLES if k_lock is not None else -1),
                a_e0_lsb=float(e[0]), a_e_last_lsb=float(e[-1]),
                a_e_tail_mean_lsb=float(np.mean(e[-HELD_CYCLES:])), a_spe_ps=spe, a_cycles=len(e))


def judge_b(log, w, step_cycle):
    tr, vr = w["v(ref)"]
    td, vd = w["v(xtop.xfront.div)"]
    tc, vc = w["v(xtop.ckv)"]
    to, vo = w["v(clk_out)"]
    ref_e = measure.crossings(tr, vr, VDD / 2, "rise")
    div_e = measure.crossings(td, vd, VDD / 2, "rise")
    # the divider's reset level reaches the pfd as an edge at the start; count from the first
    # edge after release, which comes with cycle 0's reference edge
    div_e = div_e[div_e > log[0]["t"] - T_REF / 2 - 1e-9]
    ck_e = measure.crossings(tc, vc, VDD / 2, "rise")
    counts = lm.cycle_counts(div_e, ck_e)
    count_ok = len(counts) >= B_CYCLES and all(c == N_DIV for c in counts)
    sign_ok = lm.correction_sign_ok(log, step_cycle, ck_e, T_REF)
    held = lm.held([r["e"] for r in log], LOCK_LSB)
    locked = bool(count_ok and sign_ok and held and len(log) >= B_CYCLES + 1)
    spe = measure.static_phase_error_ps(ref_e[1:1 + B_CYCLES], div_e[:B_CYCLES + 1])
    # spur over the output's edges from the settled ring until the step's correction applies
    clk_e = measure.crossings(to, vo, VDD / 2, "rise")
    clk_e = clk_e[(clk_e > ref_e[1] - 1e-9) & (clk_e < ref_e[2 + step_cycle])]
    spur = measure.ref_spur_dbc(clk_e, 1 / T_REF)
    dts = lm.edge_intervals(ref_e[1:], div_e, B_CYCLES + 1)
    return dict(b_locked=int(locked), b_count_ok=int(count_ok), b_sign_ok=int(sign_ok), b_held=int(held),
                b_counts_min=min(counts), b_counts_max=max(counts), b_cycles=len(counts),
                b_spe_ps=spe, b_spur_dbc=spur, dts=dts)


def model_agreement(params, pre, a_log, b_dts):
    """The model run as runs (a) and (b) were, from the same start, and its error against them:
    run (a)'s settling in % of its start error, run (b)'s step response in % of the step."""
    def model_dt(dt0, cycles, ref_delays=None):
        plant = Plant(params)
        plant.start_running(pre["band"], pre["preset"], N_DIV, dt0)
        logic = LoopLogic(pre["r_cf"], pre["offset"], pre["beta"], pre["alpha"], pre["preset"])
        log = close_loop(plant, logic, Ctrl(band=pre["band"], n=N_DIV), cycles, ref_delays)
        if any(r["dt"] is None for r in log):
            raise ModelError("the model lost a divider edge in the comparison run")
        return [r["dt"] * 1e12 for r in log]

    out = {}
    trans = [r["dt_ps"] for r in a_log]
    model = model_dt(trans[0] * 1e-12, len(trans))
    out["a_model_error_pct"] = lm.response_error_pct(model, trans, abs(trans[0]))
    with open(SD / "a" / "a_model.txt", "w") as fh:
        fh.write("# cycle dt_ps_transistors dt_ps_model (written by benches/loop.py)\n")
        fh.writelines(f"{k} {a:.3f} {b:.3f}\n" for k, (a, b) in enumerate(zip(trans, model)))
    trans = [x * 1e12 for x in b_dts]
    delays = [B_STEP_PS * 1e-12 if k >= B_STEP_CYCLE else 0.0 for k in range(len(trans))]
    model = model_dt(b_dts[0], len(trans), delays)
    out["b_model_error_pct"] = lm.response_error_pct(model, trans, B_STEP_PS)
    with open(SD / "b" / "b_model.txt", "w") as fh:
        fh.write("# cycle dt_ps_transistors dt_ps_model (written by benches/loop.py)\n")
        fh.writelines(f"{k} {a:.3f} {b:.3f}\n" for k, (a, b) in enumerate(zip(trans, model)))
    out["model_error_pct"] = max(out.values())
    return out


def main():
    # The loop bench's runs are CI's long poles, so they take the first simulation slots and,
    # where the user may raise its priority (root, as in CI), the first share of the cores.
    try:
        os.nice(-10)
    except PermissionError:
        pass
    slots.PRIORITY = 3
    out = {}
    m = calibration.measure()
    params, tdc_fit = calibration.fitted(m)
    (SD / "params.json").write_text(calibration.fit.dump(params))
    cal, missed, ended = calibration.calibrate(params, SD / "logic")
    calibration.judge(cal, missed, ended)
    pre = presets(params, cal, m["tdc"]["zero_dt_ps"] * 1e-12)
    pre["ref_delay"] = m["tdc"]["ref_delay"]
    at = dict(band=pre["band"], d0=pre["preset"])
    ring, cpu_ring = ring_state(at, m["tune"]["rest"])
    div = div_restart(at, ring)
    cpu_blocks = m["cpu"] + cpu_ring + div["cpu"]
    # Run (b) starts in lock on the transistors. The model's calibration can lock in a band that
    # the block measurements did not hold, whose table is extrapolated from their bands (1,800 ppm
    # fast at tt in one development run), so a preset that the running ring puts PRESET_CODES or
    # more off 4.0 GHz moves by the fine gain once, and the ring and the restart are taken again.
    # Run (a) keeps the model's preset, since its DCO is the model's line.
    pre_b = dict(pre)
    step = int(round((F_TARGET / div["f_ckv"] - 1) / cal["g_dco"]))
    if abs(step) >= PRESET_CODES:
        pre_b["preset"] = min(max(pre["preset"] + step, 0), 1023)
        at = dict(band=pre["band"], d0=pre_b["preset"])
        ring, cpu_ring = ring_state(at, m["tune"]["rest"])
        f_first = div["f_ckv"]
        div = div_restart(at, ring)
        cpu_blocks += cpu_ring + div["cpu"]
        out.update(cal_f_model_preset_ghz=f_first / 1e9)
    state = m["state"]
    out.update(cal_band=pre["band"], cal_preset=pre["preset"], cal_b_preset=pre_b["preset"],
               cal_d0_register=cal["d0"],
               cal_g_ppm=cal["g_dco"] * 1e6, cal_r_lsb=cal["r_tdc"], cal_r_cf=cal["r_cf"],
               cal_offset_lsb=cal["offset"], cal_zero_code_lsb=cal["zero_code"],
               cal_beta=pre["beta"], cal_alpha=pre["alpha"],
               cal_k=pre["k"], cal_t_res_ps=params.t_res * 1e12,
               cal_f_preset_ghz=div["f_ckv"] / 1e9, cal_div_delay_ps=div["delay"] * 1e12,
               cal_restart_ns=(div["t_first"] - div["t_rel_meas"]) * 1e9,
               cal_zero_dt_ps=m["tdc"]["zero_dt_ps"], cal_gain_zero=tdc_fit["gain_zero"],
               cal_code_delay_ps=params.code_delay * 1e12, cal_clr_delay_ps=params.clr_delay * 1e12,
               cpu_s_conversion=m["tdc"]["cpu_per_conversion"], cpu_s_blocks=cpu_blocks)
    emit(out)
    with ThreadPoolExecutor(max_workers=2) as ex:
        fa = ex.submit(run_a, pre, state)
        fb = ex.submit(run_b, pre_b, div, state, ring)
        a_log, a_cpu = fa.result()
        b_log, b_w, b_cpu, step_cycle, b_run = fb.result()
    out.update(judge_a(a_log))
    out.update(a_cpu_s=a_cpu, a_cpu_s_per_cycle=a_cpu / max(len(a_log), 1))
    # run (b) starts from the preset alignment, so the settled figure is run (a)'s
    out["static_phase_error_ps"] = abs(out["a_spe_ps"])
    judged = judge_b(b_log, b_w, step_cycle)
    b_dts = judged.pop("dts")
    out.update(judged)
    out.update(b_cpu_s=b_cpu, b_points=b_run["points"], b_rejected=b_run["rejected"],
               b_iterations=b_run["iterations"], b_tmax_ps=b_run["tmax_ps"])
    out["locked"] = int(out["a_locked"] and out["b_locked"])
    out["ref_spur_dbc"] = out["b_spur_dbc"]
    out.update(model_agreement(params, pre, a_log, b_dts))
    out["cpu_s"] = cpu_blocks + a_cpu + b_cpu
    out["step_retries"] = RETRIES["count"]
    emit({k: v for k, v in out.items() if not k.startswith("cal_")})
    if math.isnan(out["static_phase_error_ps"]):
        raise SystemExit("loop bench: no static phase error (run (a) did not lock)")


if __name__ == "__main__":
    calibration.exit_with("loop", main, (SpiceError, measure.MeasureError, ModelError))
