#!/usr/bin/env python3
# =============================================================================================
# blocks.py: block measurements of the model and loop benches
# =============================================================================================
from __future__ import annotations

import json
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from angletick import measure  # noqa: E402
from angletick import tdc_transfer as tt  # noqa: E402
from angletick.spice import SpiceError, ic_lines, kit_cells, last_point  # noqa: E402
from angletick.spice import run as run_deck  # noqa: E402
sys.path.insert(0, str(ROOT / "benches" / "model"))
import ring_noise  # noqa: E402

N_DIV = 16
F_TARGET = 4.0e9
T_REF = 4e-9
BIAS_LSB = 3
KIT = ["BUFx2_ASAP7_75t_R"]

# ---------------------------------------------------------------------------------------------
# simulator settings
# ---------------------------------------------------------------------------------------------
# The front end's kit flip-flops stop the step ("timestep too small") at chgtol 3e-17 and above,
# so every run that carries them holds 1e-17 while they switch (doc/failures/loop-step-control.md).
# The ceiling is 20 ps. Against a 1 ps ceiling at chgtol 1e-18 a conversion (dt = 5 ps) reads
# stop - start 0.14 ps long at tt and 0.02 ps at ff, the residue 0.02 ps long, the Vernier's stage
# steps within 0.04 ps and the same codes (doc/failures/tdc-coarse-stopped-line-sag.md). Near a
# coarse boundary (dt = 0 at ff) a late-resolving tap latch moves the residue by 5.4 ps
# against that run (doc/failures/loop-step-control.md).
FRONT_CHGTOL = "1e-17"
FRONT_TMAX = "20p"
RING_TMAX = "2p"
RING_CHGTOL = "1e-17"
# Run (b) drives the DAC's fine inputs without kit buffers. It still runs at the ring's 2 ps:
# 3 ps ran at tt with 10% fewer points and stopped at ff on a band input, as 5 ps did at tt
# (doc/failures/loop-b-ring-step.md).
B_TMAX = "2p"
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


KIT_LOCK = threading.Lock()


def kit_file():
    """The kit cells that the decks name, written once; parallel workers wait for it."""
    kit = SD / "kitcells.sp"
    with KIT_LOCK:
        if not kit.exists():
            named = set(KIT)
            for f in (ROOT / "spice").glob("*.sp"):
                named |= set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", f.read_text()))
            part = kit.with_suffix(".part")
            part.write_text("* kit cells that the loop's decks name (written by benches/blocks.py)\n"
                            + kit_cells(sorted(named), NETLIST.read_text()))
            part.rename(kit)
    return kit


def prelude(title, options, ramp=False):
    # KLU: about a quarter less CPU a front-end conversion than the default sparse solver
    # (factor and solve), the same codes and crossings within 0.001 ps (tt, dt = 5 ps)
    if "klu" not in options.split():
        options += " klu"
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
# The DAC's filter settles over ~20 us, which no deck can run, while a chip holds it biased with
# en low long before the DCO starts. Every deck that runs the DCO therefore starts with the
# supplies on and the DAC at rest: its nodes from dac_rest() by .ic, and the filter capacitor
# charged to match. A deck that starts from a saved running state charges it from that state.
def dac_rest():
    """The DAC's start state at rest (en low) at this corner, and the CPU seconds."""
    try:
        return ring_noise.rest_state(HEADER, NETLIST, SD / "blocks", VDD)
    except ring_noise.RingNoiseError as exc:
        raise SpiceError(str(exc)) from None


def dac_start(rest, path="xdco.xdac"):
    """(.ic lines, control lines, figure) that start the DAC under `path` at rest."""
    cap = ring_noise.filter_cap(NETLIST.read_text())
    return ring_noise.rest_start(rest, path, cap, VDD)


def filter_charge(volts, saved, path):
    """(figure, control lines) that charge the filter under `path` as the saved state under
    `saved` holds it (ring_state's nodes)."""
    name, plus, minus = ring_noise.filter_cap(NETLIST.read_text())
    fixed = {"vdd": VDD, "vss": 0.0, "0": 0.0}
    try:
        across = (fixed[plus] if plus in fixed else volts[f"{saved}.{plus}"]) - \
            (fixed[minus] if minus in fixed else volts[f"{saved}.{minus}"])
    except KeyError:
        raise SpiceError(f"the saved ring state holds no {saved}.{plus} or {saved}.{minus}") from None
    return ring_noise.filter_charge(path, name, across)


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


# The fine register's driver as the kit's BUFx2 into a fine input (tt): 1.8 kOhm out, an edge of
# about 10 ps (10 to 90%) from a 330 Ohm / 10 fF source. Run (b) alters the levels at each code.
FINE_EDGE_R = "330"
FINE_EDGE_C = "10f"
FINE_DRIVE = "1.8k"


def fine_register(code, toggle=None):
    """The fine register's outputs as the DAC's inputs see them: a level a bit, with the edge
    and output resistance of the register's driver, into the fine net's wire. `toggle` =
    (bit, t_on, t_off) inverts that bit from t_on to t_off, each a 1 ps step at its source."""
    s = ""
    for i in range(10):
        level = VDD if (code >> i) & 1 else 0.0
        if toggle and toggle[0] == i:
            # off the picosecond grid, as source() places its corners
            t_on, t_off = toggle[1] + 0.37e-12, toggle[2] + 0.37e-12
            other = VDD - level
            wave = (f"pwl 0 {level} {t_on:.6e} {level} {t_on + 1e-12:.6e} {other} "
                    f"{t_off:.6e} {other} {t_off + 1e-12:.6e} {level}")
        else:
            wave = f"dc {level}"
        s += (f"Vfr{i} fs{i} 0 {wave}\nRfe{i} fs{i} fe{i} {FINE_EDGE_R}\n"
              f"Cfe{i} fe{i} 0 {FINE_EDGE_C}\nRfr{i} fe{i} fine{i} {FINE_DRIVE}\n"
              f"Cfr{i} fine{i} 0 '1f*wire*cscale'\n")
    return s


# The code path: the fine register's bit 0 toggles twice while the ring starts, long before its
# frequency is read, and the DAC's switch gate is timed against the register's source edge. The
# LSB's unit moves the frequency by about 50 ppm and settles well within the 1.5 ns left.
PROBE_BIT = 0
PROBE_T = (0.3e-9, 0.7e-9)


def probe_meas():
    vh = VDD / 2
    s = ""
    for k, t in enumerate(PROBE_T):
        s += (f"meas tran ps{k} when v(fs{PROBE_BIT})={vh} cross=1 from={t - 5e-12:.4e}\n"
              f"meas tran pi{k} when v(fine{PROBE_BIT})={vh} cross=1 from={t - 5e-12:.4e}\n"
              f"meas tran pw{k} when v(xdco.xdac.fb{PROBE_BIT})={vh} cross=1 from={t - 5e-12:.4e}\n")
    return s


def dco_point(band, code, tag, rest, f_low=3.0e9, probe=False):
    """DCO frequency at (band, code) with its receivers, over three periods after it settles,
    read where two ring nodes cross (the restorer's self-bias still settles on ckv then).
    f_low, no higher than the frequency due, sets the run's length. The period still grows by
    about 120 ppm from 1.5 to 2.3 ns (tt, band 9), so the reading starts at 2.2 ns
    (doc/failures/dco-point-settling.md). With `probe`, the fine code comes through the fine
    register as run (b) drives it, and the code path's edges are returned as (source, DAC
    input, switch gate) times, one triple an edge."""
    t_end = 2.2e-9 + 4.5 / f_low
    ic, charge, charged = dac_start(rest)
    body = prelude(f"DCO point band {band} code {code}", f"abstol=1e-10 chgtol={RING_CHGTOL}")
    if probe:
        body += fine_register(code, (PROBE_BIT,) + PROBE_T)
    else:
        body += fine_levels(code, False)
    body += ring_receivers(band, tie("div_rst", 1)) + ic
    body += f"""
.tran 1p {t_end:.4e} 0 {RING_TMAX} uic
.control
set num_threads=1
{charge}
run
meas tran t1 when v(xdco.xring.n1)=v(xdco.xring.n2) rise=1 from=2.2n
meas tran t2 when v(xdco.xring.n1)=v(xdco.xring.n2) rise=4 from=2.2n
let f = 3/(t2-t1)
echo "f_hz = $&f"
{probe_meas() if probe else ''}.endc
.end
"""
    need = ("f_hz", charged) + (tuple(f"p{x}{k}" for k in range(len(PROBE_T)) for x in "siw")
                                if probe else ())
    figs, cpu = run(body, SD / "blocks", tag, need=need)
    if not probe:
        return figs["f_hz"], cpu
    edges = tuple((figs[f"ps{k}"], figs[f"pi{k}"], figs[f"pw{k}"]) for k in range(len(PROBE_T)))
    return figs["f_hz"], cpu, edges


def band_of(target, f0_mid, f0_top, f32_mid, f63_mid):
    """The first band to measure for `target` from the anchors (Hz at mid code, band 0 also at
    its top code). 1/f is linear in the band between anchors (binary caps on a fixed load). A
    target above band 0's mid code lies in band 0 alone and one below band 63's in band 63
    alone; band 63's bottom is taken from band 0's upper half, since every band's row is the
    same line scaled. Only a target outside every band fails."""
    for name, f in (("target", target), ("f(0, 512)", f0_mid), ("f(0, 1023)", f0_top),
                    ("f(32, 512)", f32_mid), ("f(63, 512)", f63_mid)):
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise SpiceError(f"band locator: {name} = {f!r} is not a frequency")
    if not f0_top > f0_mid > f32_mid > f63_mid:
        raise SpiceError(f"band locator: f does not fall from band 0's top through bands 0, 32 "
                         f"and 63 ({f0_top:.4g}, {f0_mid:.4g}, {f32_mid:.4g}, {f63_mid:.4g})")
    f63_bottom = f63_mid * (1 - (f0_top / f0_mid - 1) * 512 / 511)
    if target > f0_top or target < f63_bottom:
        raise SpiceError(f"{target / 1e9:.4g} GHz is not within bands 0..63: band 0 tops at "
                         f"{f0_top:.4g}, band 63 starts near {f63_bottom:.4g}")
    if target >= f0_mid:
        return 0
    if target <= f63_mid:
        return 63
    band = np.interp(1 / target, [1 / f0_mid, 1 / f32_mid, 1 / f63_mid], [0, 32, 63])
    return min(max(int(round(band)), 0), 63)


def band_step(band, f_mid, slope, target):
    """The band to measure next when D0 lies outside 10..90% of `band`'s fine range: a band
    step is about the fine span over its overlap, so the move is the target's distance in
    such steps, at least one, within 0..63. The same band back means there is none to try."""
    step = int(round((f_mid - target) / (slope * 1023 / 1.5)))
    step = step if step else (1 if f_mid > target else -1)
    return min(max(band + step, 0), 63)


def dco_tuning():
    """Band for 4.0 GHz and three fine codes in it, the anchors of the model's table and the
    code path's edges. Bands 0, 32 and 63 at mid code and band 0 at its top code (the DCO's
    highest frequency) give the band; a target outside 10..90% of the band's fine range moves
    the band once. Every point starts from the DAC's rest state, which is returned for the
    decks that follow."""
    rest, cpu = dac_rest()
    plan = [(0, 512, 3.0e9), (0, 1023, 3.0e9), (32, 512, 1.2e9), (63, 512, 0.8e9)]
    with ThreadPoolExecutor(max_workers=4) as ex:
        got = list(ex.map(lambda p: dco_point(p[0], p[1], f"band{p[0]}c{p[1]}", rest, p[2]), plan))
    cpu += sum(c for _, c in got)
    f0, f_max, f32, f63 = (f for f, _ in got)
    band = band_of(F_TARGET, f0, f_max, f32, f63)

    # three codes: the fine line bows by about 400 ppm at mid code, so a chord through 256 and
    # 768 alone misplaces D0 by a code or more (doc/failures/dco-point-settling.md)
    codes = (256, 512, 768)
    for attempt in range(2):
        with ThreadPoolExecutor(max_workers=3) as ex:
            got = list(ex.map(lambda c: dco_point(band, c, f"b{band}c{c}", rest, probe=c == 512),
                              codes))
        cpu += sum(g[1] for g in got)
        freqs = [g[0] for g in got]
        edges = got[1][2]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            raise SpiceError(f"fine gain not positive at band {band}: "
                             + ", ".join(f"{f:.6g}" for f in freqs))

        # D0 on the segment that holds 4.0 GHz, or on the nearer end segment
        k = 0 if F_TARGET < freqs[1] else 1
        fzero, slope = dco_code(freqs[k], freqs[k + 1], codes[k], codes[k + 1])
        d0 = (F_TARGET - fzero) / slope
        if 102 <= d0 <= 921 or attempt == 1:
            break
        moved = band_step(band, freqs[1], slope, F_TARGET)
        if moved == band:
            break
        band = moved
    if not 0 <= d0 <= 1023:
        raise SpiceError(f"4.0 GHz lies outside band {band}'s fine range (D0 = {d0:.0f})")
    anchors = {b: f for b, f in ((0, f0), (32, f32), (63, f63)) if b != band}
    return dict(band=band, d0=d0, points=tuple(zip(codes, freqs)), fzero=fzero, slope=slope,
                g=slope / F_TARGET, anchors=anchors, f_max=f_max, rest=rest, code_edges=edges,
                cpu=cpu)


# The clear pulse is timed in the front end's start-up run: ref's falling edge at the pfd
# against clr's edges. Ref is high for 200 ps there, less than the clear's first delay settles
# in, so the clear starts 3 to 7% earlier than after a ref held high for 500 ps (162 / 218 / 301
# against 166 / 227 / 322 ps at ff / tt / ss, development runs). A longer pulse does not end its
# clear within STARTUP_NS at ss.
CLEAR_FROM = 0.25e-9


def front_state():
    """The front end's node voltages after a supply ramp and one clear pulse, for every later
    front-end run to start from (a ramp costs more than a conversion), the CPU seconds and the
    clear's edges: (ref falling, clr rising, clr falling) at the pfd."""
    t_end = STARTUP_NS * 1e-9
    vh = VDD / 2
    body = prelude("front-end start-up", "abstol=1e-10", ramp=True)
    body += tie("arm", 0) + tie("cal", 0) + tie("tap_prev", 0) + tie("ckv", 0)
    body += source("ref_in", levels_pwl([(0, 0), (0.1e-9, 1), (0.3e-9, 0)], t_end))
    body += source("divb", levels_pwl([(0, 0)], t_end))
    body += front()
    body += f"""
.tran 1p {t_end:.4e} {CLEAR_FROM:.4e} 1p uic
.control
set num_threads=1
set filetype=binary
run
meas tran ref_fall when v(ref)={vh} fall=1
meas tran clr_rise when v(clr)={vh} rise=1
meas tran clr_fall when v(clr)={vh} fall=1
write front_state.raw
echo "done = 1"
.endc
.end
"""
    figs, cpu = run(body, SD / "blocks", "front_state", need=("done", "ref_fall", "clr_rise", "clr_fall"))
    volts = last_point(SD / "blocks" / "front_state.raw")
    return volts, cpu, (figs["ref_fall"], figs["clr_rise"], figs["clr_fall"])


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


TDC_NODES = 25      # Vernier nodes from the launch to the last arbiter


def crossing_meas(prefix):
    """meas lines of the crossing times that place a conversion's residue and the Vernier's lag
    at every node (as the tdc bench reads them)."""
    vh = VDD / 2
    s = (f"meas tran {prefix}sta when v(xfront.start)={vh} rise=1\n"
         f"meas tran {prefix}sto when v(xfront.stop)={vh} rise=1\n"
         f"meas tran {prefix}tra when v(xfront.xtdc.res_a)={vh} rise=1\n"
         f"meas tran {prefix}trb when v(xfront.xtdc.res_b)={vh} rise=1\n")
    for n in range(TDC_NODES):
        s += (f"meas tran {prefix}s{n} when v(xfront.xtdc.xv.s[{n}])={vh} rise=1\n"
              f"meas tran {prefix}f{n} when v(xfront.xtdc.xv.f[{n}])={vh} rise=1\n")
    return s


def crossing_names(prefix):
    return tuple(f"{prefix}{x}" for x in ["sta", "sto", "tra", "trb"]
                 + [f"{k}{n}" for n in range(TDC_NODES) for k in "sf"])


def conversion_record(figs, prefix, k, dt, prev, reading):
    """The conversion as the tdc bench's transfer code takes it (times in ps)."""
    lead, bits_c, bits_f = reading
    nc, nf = bin(bits_c).count("1"), bin(bits_f).count("1")
    lags = [(figs[f"{prefix}f{n}"] - figs[f"{prefix}s{n}"]) * 1e12 for n in range(TDC_NODES)]
    return tt.Conversion(k=k, dt=dt * 1e12, prev=prev, nc=nc, nf=nf, nc2=nc, nf2=nf, lead=lead,
                         din=(figs[f"{prefix}sto"] - figs[f"{prefix}sta"]) * 1e12,
                         res=(figs[f"{prefix}trb"] - figs[f"{prefix}tra"]) * 1e12, lags=lags)


def continuous_code(c, ratio):
    """j R + position: the reading with its Vernier code made continuous by the lags."""
    try:
        return c.nc * ratio + tt.position(c)
    except tt.TransferError as exc:
        raise SpiceError(f"conversion {c.k}: {exc}") from None


CKV_EDGE   = 15e-12 / 0.8
CKV_WINDOW = 0.25e-9


def cal_reading(state, tune, code, tap, tag):
    """One DCO period through the calibration mux from the cleared state: cal high, tap_prev
    as given, arm rising at 0.5 ns. ckv is a clock at the transistor DCO's f(code) with its
    rising edges at whole periods from t = 0, held low outside a window from 0.25 ns before arm
    to 2.5 periods after it, which holds the start and stop edges wherever arm falls between
    two edges."""
    t_arm = 0.5e-9
    t_end = t_arm + 1.3e-9
    period = 1 / (tune["fzero"] + tune["slope"] * code)
    body = prelude(f"TDC reading {tag}", f"abstol=1e-10 chgtol={FRONT_CHGTOL}")
    body += front_ic(state)
    body += tie("cal", 1) + tie("tap_prev", tap)
    body += source("ref_in", levels_pwl([(0, 0)], t_end)) + source("divb", levels_pwl([(0, 0)], t_end))
    body += source("arm", levels_pwl([(0, 0), (t_arm, 1)], t_end))
    body += front()

    # ckv by a PWL source: ngspice places no time point on a B-source's edge, and at ff a 16 ps
    # step across a whole ckv edge stopped the run (doc/failures/cal_mux-reading-ckv-edge.md).
    # The linear edge has the DCO's 15 ps from 10 to 90%.
    edges = [(0.0, 0)]
    k = math.ceil((t_arm - CKV_WINDOW) / period - 0.25)
    while k * period < t_arm + 2.5 * period:
        edges += [(k * period - CKV_EDGE / 2, 1), ((k + 0.5) * period - CKV_EDGE / 2, 0)]
        k += 1
    body += source("ckv", levels_pwl(edges, t_end, CKV_EDGE))
    body += f"""Cckv ckv 0 '1f*wire*cscale'
.tran 1p {t_end:.4e} 0 {FRONT_TMAX} uic
.control
set num_threads=1
run
{cycles_meas('q', [t_end - 10e-12])}{crossing_meas('x')}.endc
.end
"""
    figs, cpu = run(body, SD / "blocks", tag, need=code_names("q", 1) + crossing_names("x"))
    bits_c = sum(int(figs[f"q0c{i}"] > VDD / 2) << i for i in range(40))
    bits_f = sum(int(figs[f"q0f{i}"] > VDD / 2) << i for i in range(24))
    rec = conversion_record(figs, "x", 0, 0.0, tap, (1, bits_c, bits_f))
    return rec, cpu


SWEEP_PS = (-10.0, -5.0, 0.0, 5.0, 10.0)


def tdc_sweep(ex, state):
    """Conversions through the pfd at dt in SWEEP_PS (0 is the zero reading), each from the
    cleared state, submitted to `ex`. They need no DCO figure, so they run beside the tuning."""
    return [ex.submit(conversion, state, dt * 1e-12, f"sweep{k}", SD / "blocks", detail=True)
            for k, dt in enumerate(SWEEP_PS)]


def tdc_readings(tune, state, pending):
    """The sweep's conversions (`pending`, from tdc_sweep) and one DCO period at D0 through the
    calibration mux with tap_prev low and high, every one from the cleared state, in parallel
    workers. R is the two cal readings' difference, r the period in LSBs at D0, both continuous
    from the Vernier's lags; the sweep gives the transfer near zero."""
    d0 = int(round(tune["d0"]))
    with ThreadPoolExecutor(max_workers=2) as ex:
        fc = [ex.submit(cal_reading, state, tune, d0, tap, f"cal_p{tap}") for tap in (0, 1)]
        sweep, cals = [f.result() for f in pending], [f.result() for f in fc]
    cpu = sum(x[2] for x in sweep) + sum(c for _, c in cals)
    (low, _), (high, _) = cals
    if low.nc != high.nc:
        raise SpiceError(f"coarse count moved between the two taps: {low.nc} -> {high.nc}")
    if min(low.nf, high.nf) == 0 or max(low.nf, high.nf) >= 24:
        raise SpiceError(f"Vernier clipped in calibration: {low.nf}, {high.nf}")
    codes = (continuous_code(low, 0.0), continuous_code(high, 0.0))
    r_cf = codes[1] - codes[0]
    if r_cf <= 0:
        raise SpiceError(f"coarse/fine weight R = {r_cf:.3f} is not positive")
    period = 1 / (tune["fzero"] + tune["slope"] * d0)
    cal_codes = tuple(continuous_code(c, r_cf) for c in (low, high))
    r = cal_codes[0] - BIAS_LSB
    zero_k = SWEEP_PS.index(0.0)
    zero, dt_zero, _, ref_delay, zrec = sweep[zero_k]
    j0, q0 = bin(zero[1]).count("1"), bin(zero[2]).count("1")
    offset = (1 if zero[0] else -1) * (j0 * r_cf + q0 - BIAS_LSB)
    points = [(x[1], continuous_code(x[4], r_cf) - BIAS_LSB) for x in sweep]
    if any(x[0][0] != 1 for x in sweep):
        raise SpiceError("lead fell in the sweep through zero")
    return dict(r_cf=r_cf, r=r, offset=offset, zero=(zero[0], j0, q0), zero_dt_ps=dt_zero * 1e12,
                ref_delay=ref_delay, din_zero=zrec.din * 1e-12, sweep=points, cal_period=period,
                cal_codes=cal_codes, t_res=period / r, cpu=cpu,
                cpu_per_conversion=cpu / (len(sweep) + len(cals)))


def ring_state(tune, rest):
    """The DCO, divider, output buffer and mux running at (band, D0) with the divider held in
    reset, saved 3 ns in from the DAC's rest state: run (b) starts from it, with the DAC's
    filter node set against the step of a start (ring_noise.start_state)."""
    t_end = 3.0e-9
    code = int(round(tune["d0"]))
    ic, charge, charged = dac_start(rest)
    body = prelude("DCO running state", f"abstol=1e-10 chgtol={RING_CHGTOL}")
    body += fine_levels(code, True) + ring_receivers(tune["band"], tie("div_rst", 1)) + ic
    body += f"""
.tran 1p {t_end:.4e} {t_end - 5e-12:.4e} {RING_TMAX} uic
.control
set num_threads=1
{charge}
set filetype=binary
run
write ring_state.raw
echo "done = 1"
.endc
.end
"""
    _, cpu = run(body, SD / "blocks", "ring_state", need=("done", charged))
    volts = last_point(SD / "blocks" / "ring_state.raw")

    # the filter node against the step that the devices' internal nodes put on it
    inside = "xdco.xdac."
    dac = {name[len(inside):]: v for name, v in volts.items() if name.startswith(inside) and "#" not in name}
    try:
        start, more, _ = ring_noise.start_state(HEADER, NETLIST, SD / "blocks", "ring_state", dac, VDD,
                                                en=True, code=code, vr=volts["xdco.vr"])
    except (ring_noise.RingNoiseError, KeyError) as exc:
        raise SpiceError(f"ring state: {exc}") from None
    volts.update({inside + name: v for name, v in start.items()})
    return volts, cpu + more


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
    charged, charge = filter_charge(ring, "xdco.xdac", "xdco.xdac")
    body = prelude("divider restart from the running ring", f"abstol=1e-10 chgtol={RING_CHGTOL}")
    body += ring_ic(ring, "")
    rst = source("div_rst", levels_pwl([(0, 1), (t_rel, 0)], t_end))
    body += fine_levels(code, True) + ring_receivers(tune["band"], rst)
    body += f"""
.tran 1p {t_end:.4e} 0 {RING_TMAX} uic
.control
set num_threads=1
{charge}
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
    figs, cpu = run(body, SD / "blocks", "div_restart", need=("tdiv1", "tdiv2", "rel", charged))
    w = measure.read_wrdata(SD / "blocks" / "div_restart.txt", ["v(ckv)", "v(divb)"])
    tt, vv = w["v(ckv)"]
    ck = measure.crossings(tt, vv, VDD / 2, "rise")
    before = ck[ck < figs["tdiv2"]]
    if len(before) < N_DIV + 1:
        raise SpiceError("too few DCO edges before the second divider edge")
    f_ckv = N_DIV / (figs["tdiv2"] - figs["tdiv1"])
    return dict(t_first=figs["tdiv1"], t_rel_meas=figs["rel"], delay=figs["tdiv2"] - before[-1],
                f_ckv=f_ckv, cpu=cpu)


CONV_T0 = 0.3e-9
CONV_READ = 1.0e-9
CODE_DELAY = 20e-12


def conversion(state, dt, tag, folder=None, detail=False):
    """One conversion from the cleared state: ref at the front end's input at CONV_T0, div dt
    later (positive: div late), both through the same source path. Returns the reading, the
    interval at the PFD's inputs, the CPU seconds and ref's delay to the pfd; with `detail`,
    also the conversion's crossing times as a record."""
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
{cycles_meas('q', [t_end - 10e-12])}{crossing_meas('x') if detail else ''}.endc
.end
"""
    need = code_names("q", 1) + ("t_ref", "t_div") + (crossing_names("x") if detail else ())
    figs, cpu = run(body, folder or SD / "a", tag, need=need)
    bits_c = sum(int(figs[f"q0c{i}"] > VDD / 2) << i for i in range(40))
    bits_f = sum(int(figs[f"q0f{i}"] > VDD / 2) << i for i in range(24))
    lead = int(figs["q0l"] > VDD / 2)
    dt_node = figs["t_div"] - figs["t_ref"]
    out = ((lead, bits_c, bits_f), dt_node, cpu, figs["t_ref"] - t_ref - 0.37e-12)
    if detail:
        out += (conversion_record(figs, "x", 0, dt_node, 0, out[0]),)
    return out




# ---------------------------------------------------------------------------------------------
# divider bench
# ---------------------------------------------------------------------------------------------
def block_deck(name, folder):
    """A block bench's own deck (benches/NAME.sp) as signoff assembles it, run in `folder`."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    named = set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", text))
    for f in (ROOT / "spice").glob("*.sp"):
        named |= set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", f.read_text()))
    folder.mkdir(parents=True, exist_ok=True)
    kit = folder / "kitcells.sp"
    kit.write_text(f"* kit cells that the {name} deck names (written by benches/blocks.py)\n"
                   + kit_cells(sorted(named), NETLIST.read_text()))
    deck = (f"* {name} bench deck, run by the model's block measurements (corner {CORNER})\n"
            f".include {HEADER}\n.include {NETLIST}\n.include {kit}\n"
            + text.replace("$ROOT", str(ROOT)))
    os.environ.setdefault("ROOT", str(ROOT))
    return run(deck, folder, name, need=())


def div_bench():
    """The divider's highest working input from the div bench's deck, and from its 4 GHz,
    N = 16 run the restart (reset release to the first edge at the pfd) and the delay from
    the DCO edge that makes that edge."""
    sys.path.insert(0, str(ROOT / "benches"))
    import div_post

    folder = SD / "div"
    figs, cpu = block_deck("div", folder)
    if "fmax_ghz" not in figs:
        raise SpiceError(f"the div bench printed no fmax_ghz; see {folder / 'div.log'}")
    plan = json.loads((folder / div_post.PLAN).read_text())
    runs = [r for r in plan["runs"] if r["f"] == 4.0 and r["n"] == N_DIV and r.get("ok")]
    if not runs:
        raise SpiceError("the div bench has no right division at 4 GHz, N = 16")
    try:
        w = div_post.read_wave(str(folder / runs[0]["file"]))
    except div_post.BenchError as exc:
        raise SpiceError(f"div bench wave: {exc}") from None
    vh = VDD / 2
    released = div_post.crossings(w["t"], w["rst"], vh, False)
    edges = [t for t in div_post.crossings(w["t"], w["div"], vh, True) if released and t > released[0]]
    ck = div_post.crossings(w["t"], w["ckv"], vh, True)
    if not released or not edges:
        raise SpiceError("the div bench's 4 GHz run has no reset release or no edge after it")
    before = [t for t in ck if t < edges[0]]
    if not before:
        raise SpiceError("no DCO edge before the divider's first edge")
    return dict(f_max=figs["fmax_ghz"] * 1e9, delay=edges[0] - before[-1],
                restart=edges[0] - released[0], cpu=cpu)
