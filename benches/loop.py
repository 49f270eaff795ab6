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
from angletick import loop_measure as lm  # noqa: E402
from angletick import measure  # noqa: E402
from angletick.spice import Session, SpiceError, ic_lines, kit_cells, last_point  # noqa: E402
from angletick.spice import run as run_deck  # noqa: E402

# ---------------------------------------------------------------------------------------------
# loop and runs
# ---------------------------------------------------------------------------------------------
N_DIV = 16
F_TARGET = 4.0e9
T_REF = 4e-9
K_LOOP = 0.165
ALPHA_OVER_BETA = 1 / 64
LOCK_LSB = 8
LOCK_CYCLES = 16
HELD_CYCLES = 10
BIAS_LSB = 3
A_CYCLES = 32
A_START_LSB = 9.0
B_CYCLES = 10
B_STEP_PS = 10.0
B_STEP_CYCLE = 1
KIT = ["BUFx2_ASAP7_75t_R"]

# ---------------------------------------------------------------------------------------------
# simulator settings
# ---------------------------------------------------------------------------------------------
# The front end's kit flip-flops stop the step ("timestep too small") at chgtol 3e-17 and above,
# so every run that carries them holds 1e-17 while they switch (doc/failures/loop-step-control.md).
# A 20 ps ceiling let the step grow over the stopped coarse line's slow sag and then stop on its
# fall, mostly at ff; 5 ps runs through it (doc/failures/tdc-coarse-stopped-line-sag.md).
FRONT_CHGTOL = "1e-17"
FRONT_TMAX = "5p"
RING_TMAX = "2p"
RING_CHGTOL = "1e-17"
STARTUP_NS = 1.2



def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop bench: ${name} is not set (run it through signoff)")
    return value


SD = Path(env("SIGNOFF_DIR"))
HEADER = Path(env("SIGNOFF_HEADER"))
NETLIST = Path(env("SIGNOFF_NETLIST"))
VDD = float(env("SIGNOFF_VDD"))
CORNER = env("SIGNOFF_CORNER")


# ---------------------------------------------------------------------------------------------
# deck pieces
# ---------------------------------------------------------------------------------------------
def bus(name, hi):
    return " ".join(f"{name}{i}" for i in range(hi, -1, -1))


def kit_file():
    kit = SD / "kitcells.sp"
    if not kit.exists():
        named = set(KIT)
        for f in (ROOT / "spice").glob("*.sp"):
            named |= set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", f.read_text()))
        kit.write_text("* kit cells that the loop's decks name (written by benches/loop.py)\n"
                       + kit_cells(sorted(named), NETLIST.read_text()))
    return kit


def prelude(title, options, ramp=False):
    levels = "\n".join(f".include {ROOT}/spice/{f}" for f in ("tdc.sp", "dco.sp", "divider.sp", "pll_top.sp"))
    supply = "Vdd vdd 0 pwl 0 0 50p {vdd}" if ramp else "Vdd vdd 0 {vdd}"
    return f"""* {title} (corner {CORNER}; written by benches/loop.py)
.include {HEADER}
.include {NETLIST}
.include {kit_file()}
{levels}
.option {options}
Vss vss 0 0
{supply}
"""


def tie(node, high):
    """Static level through 1 kOhm onto the net's wire (kit tie cells stall the transient,
    doc/failures/loop-tie-cells.md)."""
    return (f"Rt_{node} {'vdd' if high else 'vss'} {node} 1k\n"
            f"Ct_{node} {node} 0 '1f*wire*cscale'\n")


def source(node, pairs, rs=100):
    """Logic waveform through a source impedance and a kit buffer. Corners sit 0.37 ps off the
    picosecond grid: a breakpoint on a whole picosecond stalls these models."""
    pts = " ".join(f"{t + (0.37e-12 if t > 0 else 0):.9g} {v:.6g}" for t, v in pairs)
    return (f"Vs_{node} s_{node} 0 pwl {pts}\nRs_{node} s_{node} r_{node} {rs}\n"
            f"Xb_{node} vss vdd r_{node} {node} BUFx2_ASAP7_75t_R\n")


def levels_pwl(changes, t_end, tr=20e-12):
    """PWL pairs of a logic level: changes = [(t, 0 or 1), ...], first at t = 0."""
    pts = [(0.0, changes[0][1] * VDD)]
    level = changes[0][1]
    for t, lv in changes[1:]:
        if lv != level:
            pts += [(t, level * VDD), (t + tr, lv * VDD)]
            level = lv
    pts.append((t_end, level * VDD))
    return pts


def clock_pwl(rises, t_end, high=T_REF / 2):
    ch = [(0.0, 0)]
    for t in rises:
        ch += [(t, 1), (t + high, 0)]
    return levels_pwl(ch, t_end)


def loads_q():
    return "".join(f"Cqc{i} qc{i} 0 '1f*wire*cscale'\n" for i in range(40)) + \
        "".join(f"Cqf{i} qf{i} 0 '1f*wire*cscale'\n" for i in range(24))


def front(div_node="divb", ckv_node="ckv"):
    return (f"Xfront ref_in {div_node} {ckv_node} arm cal tap_prev ref lead clr {bus('qc', 39)} "
            f"{bus('qf', 23)} vdd vss pll_front\n") + loads_q()


def dco_code(f_lo, f_hi, c_lo, c_hi):
    """Linear f(code) through two measured points, as the d_osc-free behavioural DCO uses it."""
    slope = (f_hi - f_lo) / (c_hi - c_lo)
    return f_lo - slope * c_lo, slope


def phase_dco(code_expr, f0, slope, node, phase0=0.0):
    """Behavioural DCO: its phase in cycles integrated on a 1 F node from f(code), and a smooth
    square wave of it. No event queue, so no time point is forced at every DCO edge."""
    return f"""Bcode_{node} code_{node} 0 V = {code_expr}
Bph_{node} 0 ph_{node} I = {f0:.9e} + {slope:.9e}*v(code_{node})
Cph_{node} ph_{node} 0 1
.ic v(ph_{node})={phase0:.9f}
"""


def cycles_meas(prefix, times):
    """meas lines reading every q_c, q_f and lead at each time."""
    s = ""
    for k, t in enumerate(times):
        s += "".join(f"meas tran {prefix}{k}c{i} find v(qc{i}) at={t:.6e}\n" for i in range(40))
        s += "".join(f"meas tran {prefix}{k}f{i} find v(qf{i}) at={t:.6e}\n" for i in range(24))
        s += f"meas tran {prefix}{k}l find v(lead) at={t:.6e}\n"
    return s


def read_codes(figs, prefix, count):
    out = []
    for k in range(count):
        j = sum(figs[f"{prefix}{k}c{i}"] > VDD / 2 for i in range(40))
        f = sum(figs[f"{prefix}{k}f{i}"] > VDD / 2 for i in range(24))
        out.append((int(figs[f"{prefix}{k}l"] > VDD / 2), j, f))
    return out


def code_names(prefix, count):
    return tuple(f"{prefix}{k}{x}" for k in range(count)
                 for x in [f"c{i}" for i in range(40)] + [f"f{i}" for i in range(24)] + ["l"])


# The front end's runs stop now and then on "Timestep too small" at chgtol 1e-17; such a run is
# made again with a tighter charge tolerance, then with a fixed 1 ps step, and counted.
RETRIES = {"count": 0}


def run(deck, folder, name, need=()):
    cpu_all = 0.0
    ladder = [deck]
    if f"chgtol={FRONT_CHGTOL}" in deck and f" 0 {FRONT_TMAX} uic" in deck:
        ladder.append(deck.replace(f"chgtol={FRONT_CHGTOL}", "chgtol=3e-18"))
        ladder.append(deck.replace(f"chgtol={FRONT_CHGTOL}", "chgtol=1e-14").replace(f" 0 {FRONT_TMAX} uic", " 0 1p uic"))
    elif f"chgtol={RING_CHGTOL}" in deck and f" 0 {RING_TMAX} uic" in deck:
        ladder.append(deck.replace(f"chgtol={RING_CHGTOL}", "chgtol=3e-18"))
    for k, text in enumerate(ladder):
        try:
            figs, cpu, _ = run_deck(text, folder, name if k == 0 else f"{name}.retry{k}", need=need)
            return figs, cpu_all + cpu
        except SpiceError as exc:
            cpu_all += exc.cpu
            if "timestep too small" not in str(exc).lower() or k == len(ladder) - 1:
                exc.cpu = cpu_all
                raise
            RETRIES["count"] += 1
            print(f"note: {name} stopped on a time step; again with setting {k + 1}", file=sys.stderr)
    raise AssertionError("unreachable")


# ---------------------------------------------------------------------------------------------
# block measurements
# ---------------------------------------------------------------------------------------------
def ring_receivers(band, rst):
    """The DCO with every receiver of ckv as in pll_top: divider, output buffer, calibration
    mux, and the front end's buffer on div."""
    s = ""
    for i in range(6):
        s += tie(f"band{i}", (band >> i) & 1)
    for i in range(5):
        s += tie(f"n{i}", (N_DIV >> i) & 1)
    s += tie("en", 1) + tie("oe", 0) + tie("cal", 0) + tie("arm", 0) + tie("sp", 0) + tie("so", 0)
    s += rst
    s += f"""Xdco {bus('fine', 9)} {bus('band', 5)} en ckv vdd vss dco
Cckv ckv 0 '1f*wire*cscale'
Xdiv ckv {bus('n', 4)} div_rst div vdd vss divider
Cdivo div 0 '1f*wire*cscale'
Xdivbuf vss vdd div divb BUFx2_ASAP7_75t_R
Cdivb divb 0 '1f*wire*cscale'
Xob ckv oe clk_out vdd vss outbuf
Cload clk_out 0 '40f*cscale'
Xmux sp so ckv arm cal st sto vdd vss cal_mux
Cst st 0 '1f*wire*cscale'
Csto sto 0 '1f*wire*cscale'
"""
    return s


def fine_levels(code, buffered):
    """Static fine code: tied, or through kit buffers as the logic's outputs drive the DAC."""
    if not buffered:
        return "".join(tie(f"fine{i}", (code >> i) & 1) for i in range(10))
    s = ""
    for i in range(10):
        lv = (code >> i) & 1
        s += (f"Vfd{i} fd{i} 0 {'{vdd}' if lv else 0}\n"
              f"Xfb{i} vss vdd fd{i} fine{i} BUFx2_ASAP7_75t_R\nCfb{i} fine{i} 0 '1f*wire*cscale'\n")
    return s


def dco_point(band, code, tag, f_low=3.0e9):
    """DCO frequency at (band, code) with its receivers, over three periods after it settles,
    read where two ring nodes cross (the restorer's self-bias still settles on ckv then).
    f_low, no higher than the frequency due, sets the run's length."""
    t_end = 1.2e-9 + 5.5 / f_low
    body = prelude(f"DCO point band {band} code {code}", f"abstol=1e-10 chgtol={RING_CHGTOL}", ramp=True)
    body += fine_levels(code, False) + ring_receivers(band, tie("div_rst", 1))
    body += f"""
.tran 1p {t_end:.4e} 0 {RING_TMAX} uic
.control
set num_threads=1
run
meas tran t1 when v(xdco.xring.n1)=v(xdco.xring.n2) rise=2 from=1.2n
meas tran t2 when v(xdco.xring.n1)=v(xdco.xring.n2) rise=5 from=1.2n
let f = 3/(t2-t1)
echo "f_hz = $&f"
.endc
.end
"""
    figs, cpu = run(body, SD / "blocks", tag, need=("f_hz",))
    return figs["f_hz"], cpu


def dco_tuning():
    """Band for 4.0 GHz and two fine codes in it. 1/f is linear in the band (binary caps on a
    fixed load), so bands 0 and 32 at mid code give the band; a target outside 10..90% of the
    band's fine range moves the band once by the extrapolated count. This stands in for the
    logic's band search until the model runs it."""
    cpu = 0.0
    with ThreadPoolExecutor(max_workers=2) as ex:
        (f0, c0), (f32, c32) = ex.map(lambda b: dco_point(b, 512, f"band{b}", 3.0e9 if b == 0 else 1.2e9), (0, 32))
    cpu += c0 + c32
    if not f0 > F_TARGET > f32 * 0.5:
        raise SpiceError(f"4.0 GHz is not within bands 0..63: f(0) = {f0:.4g}, f(32) = {f32:.4g}")
    per_band = (1 / f32 - 1 / f0) / 32
    band = min(max(int(round((1 / F_TARGET - 1 / f0) / per_band)), 0), 63)
    codes = (256, 768)
    for attempt in range(2):
        with ThreadPoolExecutor(max_workers=2) as ex:
            (fa, ca), (fb, cb) = ex.map(lambda c: dco_point(band, c, f"b{band}c{c}"), codes)
        cpu += ca + cb
        fzero, slope = dco_code(fa, fb, *codes)
        if slope <= 0:
            raise SpiceError(f"fine gain not positive at band {band}: {slope:.4g} Hz a code")
        d0 = (F_TARGET - fzero) / slope
        if 102 <= d0 <= 921 or attempt == 1:
            break
        # a band step is about the fine span over its overlap; move by the target's distance
        span = slope * 1023
        f_mid = fzero + slope * 512
        step = int(round((f_mid - F_TARGET) / (span / 1.5)))
        band = min(max(band + (step if step else (1 if f_mid > F_TARGET else -1)), 0), 63)
    if not 0 <= d0 <= 1023:
        raise SpiceError(f"4.0 GHz lies outside band {band}'s fine range (D0 = {d0:.0f})")
    return dict(band=band, d0=d0, f_lo=fa, f_hi=fb, codes=codes, fzero=fzero, slope=slope,
                g=slope / F_TARGET, f_band0=f0, f_band32=f32, cpu=cpu)


def front_state():
    """The front end's node voltages after a supply ramp and one clear pulse, for every later
    front-end run to start from: a ramp costs more than a conversion."""
    t_end = STARTUP_NS * 1e-9
    body = prelude("front-end start-up", "abstol=1e-10", ramp=True)
    body += tie("arm", 0) + tie("cal", 0) + tie("tap_prev", 0) + tie("ckv", 0)
    body += source("ref_in", levels_pwl([(0, 0), (0.1e-9, 1), (0.3e-9, 0)], t_end))
    body += source("divb", levels_pwl([(0, 0)], t_end))
    body += front()
    body += f"""
.tran 1p {t_end:.4e} {t_end - 5e-12:.4e} 1p uic
.control
set num_threads=1
set filetype=binary
run
write front_state.raw
echo "done = 1"
.endc
.end
"""
    _, cpu = run(body, SD / "blocks", "front_state", need=("done",))
    volts = last_point(SD / "blocks" / "front_state.raw")
    return volts, cpu


def moved_ic(volts, inside, blocks, rename, keep):
    """.ic lines of a saved state in a deck where its blocks sit under `inside` ('xtop.' in run
    (b)): nodes of the blocks move with them, port nets take their new names, `keep` stays."""
    out = {}
    for name, v in volts.items():
        if name.startswith(blocks):
            out[inside + name] = v
        elif name in rename:
            out[rename[name]] = v
        elif re.fullmatch(keep, name):
            out[name] = v
    return ic_lines(out)


def front_ic(volts, inside=""):
    """.ic lines of the front-end state, in its own kind of deck or under pll_top."""
    if not inside:
        return ic_lines(volts)
    return moved_ic(volts, inside, ("xfront.",), {"divb": "div", "ckv": "xtop.ckv"},
                    r"(ref|lead|clr|qc\d+|qf\d+)")


def cal_reading(state, tune, code, tap, tag):
    """One DCO period through the calibration mux from the cleared state: cal high, tap_prev
    as given, arm rising at 0.5 ns; ckv from the behavioural DCO at the transistor DCO's f(code),
    held low outside a window around arm."""
    t_arm = 0.5e-9
    t_end = t_arm + 1.3e-9
    gain = 2.2 / (15e-12 * 2 * math.pi * F_TARGET)
    body = prelude(f"TDC reading {tag}", f"abstol=1e-10 chgtol={FRONT_CHGTOL}")
    body += front_ic(state)
    body += tie("cal", 1) + tie("tap_prev", tap)
    body += source("ref_in", levels_pwl([(0, 0)], t_end)) + source("divb", levels_pwl([(0, 0)], t_end))
    body += source("arm", levels_pwl([(0, 0), (t_arm, 1)], t_end))
    body += front()
    body += f"""Vcode code 0 {code}
Vwin win 0 pwl 0 0 {t_arm - 0.3e-9:.4e} 0 {t_arm - 0.25e-9:.4e} 1 {t_end:.4e} 1
{phase_dco('v(code)', tune['fzero'], tune['slope'], 'ck')}Bck cks 0 V = {VDD / 2}*(1 + tanh({gain:.4f}*(sin(6.283185307*v(ph_ck)) - 2*(1 - v(win)))))
Rck cks ckr 100
Xckb vss vdd ckr ckv BUFx2_ASAP7_75t_R
Cckv ckv 0 '1f*wire*cscale'
.tran 1p {t_end:.4e} 0 {FRONT_TMAX} uic
.control
set num_threads=1
run
{cycles_meas('q', [t_end - 10e-12])}.endc
.end
"""
    figs, cpu = run(body, SD / "blocks", tag, need=code_names("q", 1))
    lead, j, f = read_codes(figs, "q", 1)[0]
    return (j, f), cpu


def tdc_readings(tune, state):
    """The zero reading (ref and div together at the front end's inputs, cal low), then one DCO
    period through the calibration mux at two fine codes, each at tap j+m and with tap_prev; every
    reading from the cleared state, in parallel workers. R is the mean difference of the two taps'
    fine counts, r the period in fine LSBs at D0."""
    d0 = int(round(tune["d0"]))
    c1, c2 = max(d0 - 300, 0), min(d0 + 300, 1023)
    plan = [(c1, 0), (c1, 1), (c2, 0), (c2, 1)]
    with ThreadPoolExecutor(max_workers=3) as ex:
        fz = ex.submit(lambda: conversion(state, 0.0, "zero", SD / "blocks"))
        fc = [ex.submit(cal_reading, state, tune, c, tap, f"cal_c{c}_p{tap}") for c, tap in plan]
        (zero, dt_zero, cpu_z, ref_delay), cals = fz.result(), [x.result() for x in fc]
    cpu = cpu_z + sum(c for _, c in cals)
    cal = {plan[k]: cals[k][0] for k in range(len(plan))}
    diffs = []
    for c in (c1, c2):
        (j0, q0), (j1, q1) = cal[(c, 0)], cal[(c, 1)]
        if j0 != j1:
            raise SpiceError(f"coarse count moved between the two taps at code {c}: {j0} -> {j1}")
        if min(q0, q1) == 0 or max(q0, q1) >= 24:
            raise SpiceError(f"Vernier clipped at code {c}: {q0}, {q1}")
        diffs.append(q1 - q0)
    r_cf = float(np.mean(diffs))
    if r_cf <= 0:
        raise SpiceError(f"coarse/fine weight R = {r_cf} is not positive")
    f0, slope = tune["fzero"], tune["slope"]
    per = [cal[(c, 0)][0] * r_cf + cal[(c, 0)][1] - BIAS_LSB for c in (c1, c2)]
    period = [1 / (f0 + slope * c) for c in (c1, c2)]
    # r at D0, linear in the period between the two readings
    t_d0 = 1 / F_TARGET
    r = per[0] + (per[1] - per[0]) * (t_d0 - period[0]) / (period[1] - period[0])
    lead0, bits_c, bits_f = zero
    j0, q0 = bin(bits_c).count("1"), bin(bits_f).count("1")
    offset = (1 if lead0 else -1) * (j0 * r_cf + q0 - BIAS_LSB)
    return dict(r_cf=r_cf, r=r, offset=offset, zero=(lead0, j0, q0), zero_dt_ps=dt_zero * 1e12,
                ref_delay=ref_delay,
                cal=cal, codes=(c1, c2), diffs=diffs, t_res=t_d0 / r, cpu=cpu,
                cpu_per_conversion=cpu / (1 + len(plan)))


def ring_state(tune):
    """The DCO, divider, output buffer and mux running at (band, D0) with the divider held in
    reset, saved 3 ns in: run (b) starts from it."""
    t_end = 3.0e-9
    code = int(round(tune["d0"]))
    body = prelude("DCO running state", f"abstol=1e-10 chgtol={RING_CHGTOL}", ramp=True)
    body += fine_levels(code, True) + ring_receivers(tune["band"], tie("div_rst", 1))
    body += f"""
.tran 1p {t_end:.4e} {t_end - 5e-12:.4e} {RING_TMAX} uic
.control
set num_threads=1
set filetype=binary
run
write ring_state.raw
echo "done = 1"
.endc
.end
"""
    _, cpu = run(body, SD / "blocks", "ring_state", need=("done",))
    return last_point(SD / "blocks" / "ring_state.raw"), cpu


def ring_ic(volts, inside):
    return moved_ic(volts, inside, ("xdco.", "xdiv.", "xob."),
                    {"ckv": inside + "ckv", "div": "div", "clk_out": "clk_out"}, r"(fine|band|n)\d+|en")


def div_restart(tune, ring):
    """From the saved ring state, release the divider's reset: the time of its first edge at the
    front end's buffer (restart latency), the delay from the DCO edge that triggers it, and the
    DCO's frequency at D0 from ckv."""
    t_rel = 0.5e-9
    t_end = t_rel + 2.2 * N_DIV / F_TARGET
    code = int(round(tune["d0"]))
    body = prelude("divider restart from the running ring", f"abstol=1e-10 chgtol={RING_CHGTOL}")
    body += ring_ic(ring, "")
    rst = source("div_rst", levels_pwl([(0, 1), (t_rel, 0)], t_end))
    body += fine_levels(code, True) + ring_receivers(tune["band"], rst)
    body += f"""
.tran 1p {t_end:.4e} 0 {RING_TMAX} uic
.control
set num_threads=1
set wr_vecnames
run
meas tran rel when v(div_rst)={VDD / 2} fall=1
meas tran tdiv1 when v(divb)={VDD / 2} rise=1 from={t_rel:.4e}
meas tran tdiv2 when v(divb)={VDD / 2} rise=2 from={t_rel:.4e}
linearize v(ckv) v(divb)
wrdata div_restart.txt v(ckv) v(divb)
.endc
.end
"""
    figs, cpu = run(body, SD / "blocks", "div_restart", need=("tdiv1", "tdiv2", "rel"))
    w = measure.read_wrdata(SD / "blocks" / "div_restart.txt", ["v(ckv)", "v(divb)"])
    tt, vv = w["v(ckv)"]
    ck = measure.crossings(tt, vv, VDD / 2, "rise")
    before = ck[ck < figs["tdiv2"]]
    if len(before) < N_DIV + 1:
        raise SpiceError("too few DCO edges before the second divider edge")
    f_ckv = N_DIV / (figs["tdiv2"] - figs["tdiv1"])
    return dict(t_first=figs["tdiv1"], t_rel_meas=figs["rel"], delay=figs["tdiv2"] - before[-1],
                f_ckv=f_ckv, cpu=cpu)


# ---------------------------------------------------------------------------------------------
# presets
# ---------------------------------------------------------------------------------------------
def presets(tune, tdc):
    beta = K_LOOP / (N_DIV * tune["g"] * tdc["r"])
    return dict(beta=beta, alpha=beta * ALPHA_OVER_BETA, preset=int(round(tune["d0"])),
                k=N_DIV * tune["g"] * tdc["r"] * beta)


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
CONV_T0 = 0.3e-9
CONV_READ = 1.0e-9
CODE_DELAY = 20e-12


def conversion(state, dt, tag, folder=None):
    """One conversion from the cleared state: ref at the front end's input at CONV_T0, div dt
    later (positive: div late), both through the same source path. Returns the reading, the
    interval at the PFD's inputs and the CPU seconds."""
    t_ref = CONV_T0
    t_div = CONV_T0 + dt
    t_end = max(t_ref, t_div) + CONV_READ
    body = prelude(f"Run (a) conversion {tag}", f"abstol=1e-10 chgtol={FRONT_CHGTOL}")
    body += front_ic(state)
    body += tie("arm", 0) + tie("cal", 0) + tie("tap_prev", 0) + tie("ckv", 0)
    body += source("ref_in", levels_pwl([(0, 0), (t_ref, 1)], t_end))
    body += source("divb", levels_pwl([(0, 0), (t_div, 1)], t_end))
    body += front()
    body += f"""
.tran 1p {t_end:.4e} 0 {FRONT_TMAX} uic
.control
set num_threads=1
run
meas tran t_ref when v(ref)={VDD / 2} rise=1
meas tran t_div when v(xfront.div)={VDD / 2} rise=1
{cycles_meas('q', [t_end - 10e-12])}.endc
.end
"""
    figs, cpu = run(body, folder or SD / "a", tag, need=code_names("q", 1) + ("t_ref", "t_div"))
    bits_c = sum(int(figs[f"q0c{i}"] > VDD / 2) << i for i in range(40))
    bits_f = sum(int(figs[f"q0f{i}"] > VDD / 2) << i for i in range(24))
    lead = int(figs["q0l"] > VDD / 2)
    return (lead, bits_c, bits_f), figs["t_div"] - figs["t_ref"], cpu, figs["t_ref"] - t_ref - 0.37e-12


def logic_steps(tdc, pre, readings, folder):
    """loop_core over the readings so far: e of each and the code the last one sets."""
    inp, out = folder / "readings.txt", folder / "steps.txt"
    inp.write_text("".join(f"{l} {c:010x} {f:06x}\n" for l, c, f in readings))
    args = [f"+r_cf={tdc['r_cf']:.6f}", f"+beta={pre['beta']:.9f}", f"+alpha={pre['alpha']:.9f}",
            f"+preset={pre['preset']}", f"+offset={tdc['offset']:.4f}", f"+readings={inp}", f"+out={out}"]
    subprocess.run(["vvp", "-n", str(logic_vvp("loop_steps"))] + args, check=True, capture_output=True, text=True)
    lines = out.read_text().splitlines()
    if any(l.startswith("# ERROR") for l in lines) or not lines or not lines[-1].startswith("code "):
        raise SpiceError(f"loop_steps: {' '.join(lines[-2:])}")
    e = [float(l.split()[1]) for l in lines[:-1]]
    if len(e) != len(readings):
        raise SpiceError(f"loop_steps logged {len(e)} cycles for {len(readings)} readings")
    return e, int(lines[-1].split()[1])


def run_a(tune, tdc, pre, state, cycles=A_CYCLES, start_lsb=A_START_LSB):
    """Settling run in normal gear from start_lsb fine LSBs of phase error (DCO slow)."""
    f0, slope = tune["fzero"], tune["slope"]
    codes = [pre["preset"]]
    t_div = start_lsb * tdc["t_res"]
    readings, log, cpu = [], [], 0.0
    for k in range(cycles):
        reading, dt_node, c, _ = conversion(state, t_div - k * T_REF, f"conv{k:02d}")
        cpu += c
        readings.append(reading)
        e, code = logic_steps(tdc, pre, readings, SD / "a")
        codes.append(code)
        log.append(dict(cycle=k, dt_ps=dt_node * 1e12, lead=reading[0], j=bin(reading[1]).count("1"),
                        f=bin(reading[2]).count("1"), e=e[-1], code=code,
                        period_ps=1e12 / (f0 + slope * codes[k])))
        t_div = lm.dco_advance(t_div, N_DIV, codes, f0, slope, T_REF, CODE_DELAY)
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
# register's outputs, which reach the DAC through kit buffers. With the logic by d_cosim the
# same transient took 2.5 times the time points, the logic's inputs and outputs disconnected
# alike (doc/failures/loop-sim-cost.md), and a run cut into separate reference cycles lost
# about 1.4 DCO periods at every restart, because the devices' internal nodes take no .ic.
B_SAMPLE = 50e-12
B_EDGE_R = "1k"
B_EDGE_C = "10f"


def fine_register(code):
    """The fine register's outputs: a source a bit, altered by the bench, a 1 kOhm / 10 fF
    edge (about 22 ps, 10 to 90%), and kit buffers into the DAC as the logic drives them."""
    s = ""
    for i in range(10):
        lv = (code >> i) & 1
        s += (f"Vfr{i} fs{i} 0 dc {VDD if lv else 0}\nRfr{i} fs{i} fd{i} {B_EDGE_R}\n"
              f"Cfr{i} fd{i} 0 {B_EDGE_C}\nXfb{i} vss vdd fd{i} fine{i} BUFx2_ASAP7_75t_R\n"
              f"Cfb{i} fine{i} 0 '1f*wire*cscale'\n")
    return s


def run_b(tune, tdc, pre, div, state, ring, cycles=B_CYCLES, chgtol=RING_CHGTOL):
    """Started in lock at N = 16 from the saved front-end and ring states: the divider's reset is
    released as in the restart measurement, ref reaches the pfd as the zero reading had it against
    div, and the reference steps by B_STEP_PS at B_STEP_CYCLE. The ring runs at a 2 ps maximum
    step and chgtol 1e-17: 3 and 5 ps end in NaN on a kit buffer."""
    t_rel = 0.5e-9
    r0 = div["t_first"] - tdc["ref_delay"] - tdc["zero_dt_ps"] * 1e-12
    rises = [r0 + k * T_REF + (B_STEP_PS * 1e-12 if k >= B_STEP_CYCLE else 0.0) for k in range(cycles + 1)]
    # one reference edge before the divider's first: its clear empties the front end, which the
    # divider's reset level upset at the start
    rises = [rises[0] - T_REF] + rises
    t_end = rises[-1] + tdc["ref_delay"] + T_REF / 2 + 2 * B_SAMPLE
    body = prelude("Loop run (b): every block on transistors", f"abstol=1e-10 chgtol={chgtol}")
    body += front_ic(state, "xtop.") + ring_ic(ring, "xtop.")
    for i in range(6):
        body += tie(f"band{i}", (tune["band"] >> i) & 1)
    for i in range(5):
        body += tie(f"n{i}", (N_DIV >> i) & 1)
    body += tie("en", 1) + tie("oe", 1) + tie("cal", 0) + tie("arm", 0) + tie("tap_prev", 0)
    body += source("div_rst", levels_pwl([(0, 1), (t_rel, 0)], t_end))
    body += source("ref_in", clock_pwl([t for t in rises if t > 0.2e-9], t_end))
    body += (f"Xtop ref_in en oe cal arm tap_prev div_rst {bus('fine', 9)} {bus('band', 5)} {bus('n', 4)} "
             f"clk_out ref lead clr div {bus('qc', 39)} {bus('qf', 23)} vdd vss pll_top\n")
    body += "Cload clk_out 0 '40f*cscale'\n" + loads_q() + fine_register(pre["preset"])
    body += f".tran 1p {t_end:.4e} 0 {RING_TMAX} uic\n.end\n"

    # cycle k reads the edge rises[k + 1]; its code applies from rises[k + 2]
    plan = []
    for k in range(cycles + 1):
        plan.append((rises[k + 1] + tdc["ref_delay"] + T_REF / 2 + B_SAMPLE, "read", k))
        if k + 2 < len(rises):
            plan.append((rises[k + 2] + tdc["ref_delay"] + CODE_DELAY, "apply", k))
    plan.sort()
    names = ["v(lead)"] + [f"v(qc{i})" for i in range(40)] + [f"v(qf{i})" for i in range(24)]
    folder = SD / "b"
    sess = Session(body, folder, "run_b")
    readings, log, codes = [], [], {}
    try:
        for t, kind, k in plan:
            sess.run_to(t)
            if kind == "read":
                v = sess.values(names)
                bits_c = sum(int(v[f"v(qc{i})"] > VDD / 2) << i for i in range(40))
                bits_f = sum(int(v[f"v(qf{i})"] > VDD / 2) << i for i in range(24))
                readings.append((int(v["v(lead)"] > VDD / 2), bits_c, bits_f))
                e, codes[k] = logic_steps(tdc, pre, readings, folder)
                log.append(dict(cycle=k, t=t - B_SAMPLE, lead=readings[-1][0], j=bin(bits_c).count("1"),
                                f=bin(bits_f).count("1"), e=e[-1], code=codes[k]))
            else:
                for i in range(10):
                    sess.cmd(f"alter vfr{i} dc={VDD if (codes[k] >> i) & 1 else 0}")
        sess.finish()
        sess.cmd("set wr_vecnames")
        sess.cmd("rusage all")
        sess.cmd("linearize v(ref) v(xtop.xfront.div) v(xtop.ckv) v(clk_out)")
        sess.cmd("wrdata b_edges.txt v(ref) v(xtop.xfront.div) v(xtop.ckv) v(clk_out)")
    except SpiceError as exc:
        sess_cpu = getattr(exc, "cpu", 0.0)
        if "timestep too small" in str(exc).lower() and chgtol == RING_CHGTOL:
            RETRIES["count"] += 1
            print("note: run_b stopped on a time step; again with chgtol 3e-18", file=sys.stderr)
            out = run_b(tune, tdc, pre, div, state, ring, cycles, chgtol="3e-18")
            return out[0], out[1], out[2] + sess_cpu, out[3]
        raise
    cpu = sess.close()
    with open(folder / "b_cycles.txt", "w") as fh:
        fh.write("# cycle time_ps lead j f e code (written by benches/loop.py)\n")
        for r in log:
            fh.write(f"{r['cycle']} {round(r['t'] * 1e12)} {r['lead']} {r['j']} {r['f']} {r['e']:.4f} {r['code']}\n")
    log = lm.read_cycle_log(folder / "b_cycles.txt")
    w = measure.read_wrdata(folder / "b_edges.txt",
                            ["v(ref)", "v(xtop.xfront.div)", "v(xtop.ckv)", "v(clk_out)"])
    return log, w, cpu, B_STEP_CYCLE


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
    return dict(b_locked=int(locked), b_count_ok=int(count_ok), b_sign_ok=int(sign_ok), b_held=int(held),
                b_counts_min=min(counts), b_counts_max=max(counts), b_cycles=len(counts),
                b_spe_ps=spe, b_spur_dbc=spur)


def main():
    # lock_typical needs the typical corner's runs within the bench's time limit, so the other
    # corners, which run beside them in CI, give way on a loaded machine
    if CORNER != "tt":
        os.nice(10)
    out = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_tune = ex.submit(dco_tuning)
        f_state = ex.submit(front_state)
        tune = f_tune.result()
        state, cpu_state = f_state.result()
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_tdc = ex.submit(tdc_readings, tune, state)
        f_ring = ex.submit(ring_state, tune)
        ring, cpu_ring = f_ring.result()
        div = div_restart(tune, ring)
        tdc = f_tdc.result()
    pre = presets(tune, tdc)
    cpu_blocks = tune["cpu"] + cpu_state + tdc["cpu"] + cpu_ring + div["cpu"]
    out.update(cal_band=tune["band"], cal_d0=tune["d0"], cal_g_ppm=tune["g"] * 1e6,
               cal_f_d0_ghz=div["f_ckv"] / 1e9, cal_div_delay_ps=div["delay"] * 1e12,
               cal_restart_ns=(div["t_first"] - div["t_rel_meas"]) * 1e9,
               cal_r_lsb=tdc["r"], cal_r_cf=tdc["r_cf"], cal_t_res_ps=tdc["t_res"] * 1e12,
               cal_offset_lsb=tdc["offset"], cal_zero_j=tdc["zero"][1], cal_zero_f=tdc["zero"][2],
               cal_zero_lead=tdc["zero"][0], cal_beta=pre["beta"], cal_alpha=pre["alpha"],
               cal_k=pre["k"], cpu_s_conversion=tdc["cpu_per_conversion"], cpu_s_blocks=cpu_blocks)
    emit(out)
    # run (b) runs at tt only: beside the other benches at three corners it would take CI past
    # its time, and the rows it feeds at ss and ff (lock) stand open in signoff/pending
    with ThreadPoolExecutor(max_workers=2) as ex:
        fa = ex.submit(run_a, tune, tdc, pre, state)
        fb = ex.submit(run_b, tune, tdc, pre, div, state, ring) if CORNER == "tt" else None
        a_log, a_cpu = fa.result()
        b = fb.result() if fb else None
    out.update(judge_a(a_log))
    out.update(a_cpu_s=a_cpu, a_cpu_s_per_cycle=a_cpu / max(len(a_log), 1))
    # run (b) starts from the preset alignment, so the settled figure is run (a)'s
    out["static_phase_error_ps"] = abs(out["a_spe_ps"])
    b_cpu = 0.0
    if b:
        b_log, b_w, b_cpu, step_cycle = b
        out.update(judge_b(b_log, b_w, step_cycle))
        out.update(b_cpu_s=b_cpu)
        out["locked"] = int(out["a_locked"] and out["b_locked"])
        out["ref_spur_dbc"] = out["b_spur_dbc"]
    out["cpu_s"] = cpu_blocks + a_cpu + b_cpu
    out["step_retries"] = RETRIES["count"]
    emit({k: v for k, v in out.items() if not k.startswith("cal_")})
    if math.isnan(out["static_phase_error_ps"]):
        raise SystemExit("loop bench: no static phase error (run (a) did not lock)")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, measure.MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
