#!/usr/bin/env python3
# ============================================================================================
# run.py: TDC DNL and INL over fixed mismatch seeds
# ============================================================================================
from __future__ import annotations

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from angletick import mismatch, slots  # noqa: E402
from angletick.mismatch import MismatchError  # noqa: E402
from angletick.spice import SpiceError, ic_lines, kit_cells, last_point  # noqa: E402
from angletick.spice import run as run_deck  # noqa: E402

SEEDS = range(1, 13)
WORKERS = 3
STAGES = 24                    # stages ahead of the arbiters, one arbiter each
KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# The conversion's residue: 24 codes of about 2.4 ps plus a margin of about 5 codes, so the slow
# line still leads at the last arbiter and every node's lag is read with the slow edge first.
RESIDUE_PS = 60.0
T_EDGE = 60.37e-12             # res_a's source edge; off the picosecond grid (benches/blocks.py)
T_CONVERSION = 240e-12         # the last fast node crosses about 175 ps after res_b at tt

# Bisection of each arbiter's threshold, in source lag (fast input's edge after the slow one's):
# every arbiter of a seed shares a run, and nine runs halve a 16 ps bracket to 0.03 ps.
BRACKET_PS = (-8.0, 8.0)
BISECTIONS = 9
T_ARB_EDGE = 20.37e-12
T_ARB = 130e-12

# The tdc bench's step control. Against chgtol 1e-18 with a 0.5 ps ceiling it moved no code's DNL
# by more than 0.03 LSB (seed 2, tt), at half the CPU.
OPTIONS = "chgtol=1e-17"
TMAX = "5p"

# A boundary run that stops on a time step runs once more at the tdc bench's own chgtol. With
# doubled wires seed 3's count-0 run stopped at 173 ps (tt), and ran through at 1e-18.
RETRY_OPTIONS = "chgtol=1e-18"


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"tdc_mc: ${name} is not set (run it through signoff)")
    return value


# --------------------------------------------------------------------------------------------
# deck pieces
# --------------------------------------------------------------------------------------------
def bus(name, hi):
    return " ".join(f"{name}{i}" for i in range(hi, -1, -1))


def driver(node, t_rise, vdd, high_first=False):
    """A logic edge through 200 ohm and two kit inverters onto 1 fF of wire, as the tdc bench
    drives its inputs."""
    lo, hi = (vdd, 0.0) if high_first else (0.0, vdd)
    return (f"V{node} src_{node} 0 pwl 0 {lo} {t_rise:.6e} {lo} {t_rise + 20e-12:.6e} {hi}\n"
            f"R{node} src_{node} in_{node} '200*rscale'\n"
            f"Cin_{node} in_{node} 0 '1f*wire*cscale'\n"
            f"X{node}1 vss vdd in_{node} mid_{node} INVx1_ASAP7_75t_R\n"
            f"X{node}2 vss vdd mid_{node} {node} INVx2_ASAP7_75t_R\n"
            f"Cw_{node} {node} 0 '1f*wire*cscale'\n")


def register_load(node):
    """A q_f output's load: 1 fF of wire to the logic and a kit INVx1, whose 3 + 3 gate fins
    equal those on the D pin of the kit's DFFHQNx1."""
    return (f"Cw_{node} {node} 0 '1f*wire*cscale'\n"
            f"Xl_{node} vss vdd {node} lq_{node} INVx1_ASAP7_75t_R\n")


def time_points(log):
    """Accepted time points of every run in an ngspice log, from `rusage all` after each run."""
    found = re.findall(r"^\s*accepted timepoints\s*=\s*(\d+)\s*$", log.read_text(errors="replace"),
                       re.I | re.M)
    if not found:
        raise SpiceError(f"{log.name}: rusage printed no accepted time points")
    return [int(x) for x in found]


def deck_head(title, paths, corner):
    return (f"tdc_mc: {title} (corner {corner})\n"
            f".include {paths['header']}\n.include {paths['netlist']}\n.include {paths['kit']}\n")


# --------------------------------------------------------------------------------------------
# conversion: stage steps from crossing times
# --------------------------------------------------------------------------------------------
def vernier_circuit(paths, corner, vdd, flat_cell, tag):
    s = deck_head(f"Vernier conversion, {tag}", paths, corner) + flat_cell
    s += f".option {OPTIONS}\nVdd vdd 0 {{vdd}}\nVss vss 0 0\n\n"
    s += "* launch cleared at the operating point, then the pair\n"
    s += driver("clr", 20.37e-12, vdd, high_first=True)
    s += driver("res_a", T_EDGE, vdd)
    s += driver("res_b", T_EDGE + RESIDUE_PS * 1e-12, vdd)
    s += f"\nXv res_a res_b clr {bus('qf', STAGES - 1)} vdd vss tdc_vernier_mc\n"
    return s + "".join(register_load(f"qf{k}") for k in range(STAGES))


def conversion(paths, corner, vdd, flat_cell, nodeset, folder, tag):
    """Lag f - s at every node (ps), the code read, and the run's CPU seconds."""
    vh = vdd / 2
    t_stop = T_EDGE + RESIDUE_PS * 1e-12 + T_CONVERSION
    s = vernier_circuit(paths, corner, vdd, flat_cell, tag) + nodeset
    s += f"\n.tran 1p {t_stop:.6e} 0 {TMAX}\n.control\nset num_threads=1\nrun\n"
    for n in range(STAGES + 1):
        s += f"meas tran ts{n} when v(xv.s[{n}])={vh} rise=1\n"
        s += f"meas tran tf{n} when v(xv.f[{n}])={vh} rise=1\n"
    for k in range(STAGES):
        s += f"meas tran q{k} find v(qf{k}) at={t_stop - 2e-12:.6e}\n"
    s += "rusage all\n.endc\n.end\n"
    need = tuple(f"t{x}{n}" for n in range(STAGES + 1) for x in "sf")
    figs, cpu, _ = run_deck(s, folder, "vernier", need=need + tuple(f"q{k}" for k in range(STAGES)))
    lags = [(figs[f"tf{n}"] - figs[f"ts{n}"]) * 1e12 for n in range(STAGES + 1)]
    code = [int(figs[f"q{k}"] > vh) for k in range(STAGES)]
    return lags, code, cpu, sum(time_points(folder / "vernier.log"))


# --------------------------------------------------------------------------------------------
# arbiters: thresholds by bisection
# --------------------------------------------------------------------------------------------
def arbiter_cell(elements, delvtrand):
    """Every arbiter of the Vernier with its own draw, its inputs and output brought out."""
    ports, rename = [], {}
    for k in range(STAGES):
        rename.update({f"s[{k + 1}]": f"a{k}", f"f[{k + 1}]": f"b{k}", f"q_f[{k}]": f"q{k}"})
        ports += [f"a{k}", f"b{k}", f"q{k}"]
    keep = [e for e in elements if e.path.startswith("xa[")]
    if len({e.path for e in keep}) != STAGES:
        raise MismatchError(f"{len({e.path for e in keep})} arbiters in the Vernier, not {STAGES}")
    moved = [mismatch.Element(e.kind, e.name, [rename.get(n, n) for n in e.nodes], e.model,
                              e.params, e.path) for e in keep]
    return mismatch.subckt_text("tdc_arbs_mc", ports + ["vdd", "vss"], moved, delvtrand)


def arbiter_circuit(paths, corner, vdd, arb_cell, lags_ps, tag):
    """Each arbiter between a slow and a fast stage of the schematic, both without mismatch and
    each loaded by the next stage of its line, as in the Vernier; the fast stage's source edge
    comes lags_ps[k] after the slow one's."""
    s = deck_head(f"arbiter thresholds, {tag}", paths, corner) + arb_cell
    s += f".option {OPTIONS}\nVdd vdd 0 {{vdd}}\nVss vss 0 0\n"
    nodes = []
    for k, lag in enumerate(lags_ps):
        nodes += [f"a{k}", f"b{k}", f"q{k}"]
        for side, cell, t in (("a", "sst", T_ARB_EDGE), ("b", "fst", T_ARB_EDGE + lag * 1e-12)):
            # stage pins: in clrb out foot, with clrb high and the footer at vss, as in a conversion
            s += (f"V{side}{k} p{side}{k} 0 pwl 0 0 {t:.6e} 0 {t + 10e-12:.6e} {vdd}\n"
                  f"Xd{side}{k} p{side}{k} vdd {side}{k} vss vdd vss tdc_vernier_{cell}\n"
                  f"Xn{side}{k} {side}{k} vdd n{side}{k} vss vdd vss tdc_vernier_{cell}\n"
                  f"Cw{side}{k} {side}{k} 0 '0.15f*wire*cscale'\n"
                  f"Cn{side}{k} n{side}{k} 0 '0.15f*wire*cscale'\n")
        s += register_load(f"q{k}")
    return s + f"Xa {' '.join(nodes)} vdd vss tdc_arbs_mc\n"


def arbiter_run(paths, corner, vdd, arb_cell, lags_ps, nodeset, folder, name, tag):
    """Input lag (ps, fast crossing after slow) and outcome (1: slow first) of every arbiter."""
    vh = vdd / 2
    s = arbiter_circuit(paths, corner, vdd, arb_cell, lags_ps, tag) + nodeset
    s += f"\n.tran 1p {T_ARB:.6e} 0 {TMAX}\n.control\nset num_threads=1\nrun\n"
    for k in range(len(lags_ps)):
        s += f"meas tran ta{k} when v(a{k})={vh} rise=1\n"
        s += f"meas tran tb{k} when v(b{k})={vh} rise=1\n"
        s += f"meas tran qa{k} find v(xa.xa[{k}].qa) at={T_ARB - 1e-12:.6e}\n"
        s += f"meas tran qb{k} find v(xa.xa[{k}].qb) at={T_ARB - 1e-12:.6e}\n"
    s += "rusage all\n.endc\n.end\n"
    need = tuple(f"{x}{k}" for k in range(len(lags_ps)) for x in ("ta", "tb", "qa", "qb"))
    figs, cpu, _ = run_deck(s, folder, name, need=need)
    cpu = (cpu, sum(time_points(folder / f"{name}.log")))
    lags = [(figs[f"tb{k}"] - figs[f"ta{k}"]) * 1e12 for k in range(len(lags_ps))]
    # the latch's own leaning decides, so a run that ends still metastable reads too
    first_a = [int(figs[f"qb{k}"] > figs[f"qa{k}"]) for k in range(len(lags_ps))]
    return lags, first_a, cpu


def thresholds(paths, corner, vdd, arb_cell, nodeset, folder, tag):
    """Every arbiter's threshold in the lag between its inputs' crossings (ps), the widest
    bracket left, and the runs' CPU seconds and accepted time points."""
    lo = np.full(STAGES, BRACKET_PS[0])
    hi = np.full(STAGES, BRACKET_PS[1])
    seen = [([], []) for _ in range(STAGES)]
    cpu, points = 0.0, 0
    for step in range(BISECTIONS):
        mid = 0.5 * (lo + hi)
        lags, first_a, (c, n) = arbiter_run(paths, corner, vdd, arb_cell, mid, nodeset, folder,
                                            f"arb{step}", f"{tag}, step {step}")
        cpu += c
        points += n
        for k in range(STAGES):
            seen[k][0].append(lags[k])
            seen[k][1].append(first_a[k])
            if first_a[k]:
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    out, width = [], 0.0
    for k in range(STAGES):
        try:
            th, w = mismatch.threshold(*seen[k])
        except MismatchError as exc:
            raise MismatchError(f"arbiter {k}, {tag}: {exc}") from None
        out.append(th)
        width = max(width, w)
    return np.array(out), width, cpu, points


def operating_point(circuit, folder, name):
    """.nodeset lines from the operating point of a circuit without mismatch. The latches stall
    Newton's method from zero (over 3,000 iterations and gmin stepping for the conversion's
    circuit), so every later run starts its own operating point from these."""
    s = circuit + ("\n.tran 1p 1p\n.control\nset num_threads=1\nset filetype=binary\nrun\n"
                   "write op.raw\necho \"done = 1\"\n.endc\n.end\n")
    _, cpu, _ = run_deck(s, folder, name, need=("done",))
    volts = last_point(folder / "op.raw")
    return ic_lines(volts).replace(".ic ", ".nodeset "), cpu


def settled_state(circuit, folder, name):
    """.ic lines from a circuit without mismatch, its supply ramped from 0 V and its inputs still.
    The selector's gate loads with every terminal but the gate on vss leave the operating point
    singular (gmin and source stepping fail), so the boundary's runs start from this state."""
    s = circuit + (f"\n.tran 1p {T_SETTLE:.6e} 0 {TMAX} uic\n.control\nset num_threads=1\n"
                   "set filetype=binary\nrun\nwrite state.raw\necho \"done = 1\"\n.endc\n.end\n")
    _, cpu, _ = run_deck(s, folder, name, need=("done",))
    return ic_lines(last_point(folder / "state.raw")), cpu


# --------------------------------------------------------------------------------------------
# coarse boundary at the lock point
# --------------------------------------------------------------------------------------------
# The loop's zero reading is about 14.4 LSB at tt with R near 8.3 (count 1, residue about 6 LSB
# above the bias), so a few LSB of phase take the TDC across the step from count 0 to count 1,
# where res_a moves from tap[M] to tap[M + 1]. R comes from tap_prev, which takes res_b from
# sdly[M] to sdly[M + 1], one replica cell later. The code that holds the boundary is then
# 1 + (drop - added) / LSB wide (mismatch.boundary_dnl), drop the delay that the next tap adds to
# res_a and added the delay that tap_prev adds to res_b, both from crossing times.
#
# Approximations, which a seed's deck makes so it costs a few CPU-s and not a whole front end:
# - Only the cells from tap[M - 1] and sdly[M - 1] on are simulated, each side's edge entering
#   there. The cells ahead of them (start's line, stop's buffer and the first matched cells) and
#   the strobe's chain give both readings of a side the same edge, so they cancel in drop and
#   added and are not drawn.
# - The selects, tap_prev, the latches' clock and the strobe are settled before the edges, as
#   the selector's timing requires. The count's own switching point is not simulated, since it
#   moves where the step falls, not how wide it is.
# - R is taken as its mean, the added delay over the seed's LSB. TDC_NORM's mean of sixteen whole
#   code differences scatters about it by up to about 1/16 code with where its residues fall.
# - The Vernier is taken as uniform at the seed's LSB across the boundary. Its own code widths
#   are in the Vernier's figures.
M = 4                          # res_a = tap[j + M]
COUNTS = 35                    # counts 0 to 34, one mux switch each
T_SETUP = 20.37e-12            # strobe on, latches closed
T_BOUNDARY_EDGE = 40.37e-12    # tap[M - 2] and sdly[M - 2] rise
T_BOUNDARY = 320e-12           # with doubled wires res_b of count 1 crosses after 220 ps at tt
T_RAMP = 20e-12                # supply ramp of the settling run
T_SETTLE = 150e-12
FRONT_CELLS = ("tdc_coarse", "tdc_sel")
BOUNDARY_PORTS = ["tin", "sin", "ck", "ckb", "stbn", "tap_prev", "sel_lo", "sel_hi", "clr",
                  "res_a", "res_b", "vdd", "vss"]


def boundary_wrapper(cells):
    """The boundary's cells and mux paths as one subcircuit of the front end's own leaf cells and
    of the devices placed directly on the mux, strobe, tap_prev and replica-end nets."""
    wire = "'1f*wire*cscale'"
    lines = [f".subckt tdc_boundary {' '.join(BOUNDARY_PORTS)}"]

    def coarse(name, a, b):
        lines.append(mismatch.instance(cells, name, "tdc_coarse_cell",
                                       {"in": a, "out": b, "clr": "clr", "vdd": "vdd", "vss": "vss"}))

    # start's line, tap[M - 1] .. tap[M + 3]
    taps = [f"tap[{k}]" for k in range(M - 1, M + 4)]
    for k, (a, b) in enumerate(zip(["tin", *taps], taps), start=M - 1):
        coarse(f"XC{k}", a, b)
    for k in range(M - 1, M + 3):
        lines.append(mismatch.instance(cells, f"XL{k}", "tdc_sel_lat",
                                       {"d": f"tap[{k}]", "ck": "ck", "ckb": "ckb", "q": f"q[{k}]",
                                        "vdd": "vdd", "vss": "vss"}))
    lines += [f"Cw_tap{k} tap[{k}] 0 {wire}" for k in range(M - 1, M + 4)]

    # stop's replica cells, sdly[M - 1] .. sdly[M + 1] and the line's end
    sdly = [f"sdly[{k}]" for k in range(M - 1, M + 2)]
    for k, (a, b) in enumerate(zip(["sin", *sdly], [*sdly, "rend"]), start=M - 1):
        coarse(f"XR{k}", a, b)
    for k in range(M - 1, M + 2):
        lines.append(mismatch.instance(cells, f"XRL{k}", "tdc_coarse_lload",
                                       {"d": f"sdly[{k}]", "vdd": "vdd", "vss": "vss"}))
    lines += [f"Cw_sdly{k} sdly[{k}] 0 {wire}" for k in range(M - 1, M + 2)]
    lines += mismatch.inline_lines(cells, "tdc_coarse", ["rend"], "c")

    # the 40:1 mux with every switch on its node, and the dummy mux
    for k in range(M, M + COUNTS):
        tap = f"tap[{k}]" if k < M + 4 else "vss"
        sel = {M: "sel_lo", M + 1: "sel_hi"}.get(k, "vss")
        lines.append(mismatch.instance(cells, f"XS{k}", "tdc_sel_sw",
                                       {"tap": tap, "sel": sel, "mx": "mx", "vdd": "vdd",
                                        "vss": "vss"}))
    for k, sel in ((M, "prevb"), (M + 1, "prev")):
        lines.append(mismatch.instance(cells, f"XD{k}", "tdc_sel_sw",
                                       {"tap": f"sdly[{k}]", "sel": sel, "mx": "mxd",
                                        "vdd": "vdd", "vss": "vss"}))
    lines += mismatch.inline_lines(cells, "tdc_sel",
                                   [f"tap[{M - 1}]", f"sdly[{M - 1}]", "mx", "mxd", "prev",
                                    "prevb", "stb"], "s")
    for name, node, res in (("XOA", "mx", "res_a"), ("XOB", "mxd", "res_b")):
        lines.append(mismatch.instance(cells, name, "tdc_sel_out",
                                       {"mx": node, "stb": "stb", "stbn": "stbn", "res": res,
                                        "vdd": "vdd", "vss": "vss"}))
    lines.append(".ends tdc_boundary")
    return "\n".join(lines) + "\n"


def front_netlist(text):
    """The bench's netlist, which must hold the front-end cells (signoff/pll.toml, the bench's
    cell list)."""
    have = mismatch.subckts(text)
    missing = [cell for cell in FRONT_CELLS if cell not in have]
    if missing:
        raise MismatchError(f"the bench's netlist holds no {', '.join(missing)}")
    return text


def boundary_circuit(paths, corner, vdd, flat_cell, count, tag, settle=False):
    """The boundary's deck at count 0 (tap[M], sdly[M]) or count 1 with tap_prev (tap[M + 1],
    sdly[M + 1]); with `settle`, the supply ramps up and no input moves."""
    levels = (0.0, vdd, vdd) if count else (vdd, 0.0, 0.0)
    setup, edge = (1.0, 1.0) if settle else (T_SETUP, T_BOUNDARY_EDGE)
    supply = f"pwl 0 0 {T_RAMP:.6e} {{vdd}}" if settle else "{vdd}"
    s = deck_head(f"coarse boundary, count {count}, {tag}", paths, corner) + flat_cell
    s += f".option {OPTIONS} klu\nVdd vdd 0 {supply}\nVss vss 0 0\n\n"
    s += "* latches closed and strobe on, then start's and stop's edges\n"
    s += driver("ck", setup, vdd) + driver("ckb", setup, vdd, high_first=True)
    s += driver("stbn", setup, vdd, high_first=True)
    s += driver("tin", edge, vdd) + driver("sin", edge, vdd)
    s += "".join(f"V{name} {name} 0 {level}\n"
                 for name, level in zip(("sel_lo", "sel_hi", "tap_prev"), levels))
    s += f"Vclr clr 0 0\nXb {' '.join(BOUNDARY_PORTS)} tdc_boundary_mc\n"
    s += "\n* the Vernier's launch cells and the wire between the blocks\n"
    for name, res in (("XLA", "res_a"), ("XLB", "res_b")):
        s += mismatch.instance(paths["cells"], name, "tdc_vernier_launch",
                               {"s": res, "r": "clr", "q": f"l_{res}", "vdd": "vdd",
                                "vss": "vss"}) + "\n"
        s += f"Cw_{res} {res} 0 '1f*wire*cscale'\nCl_{res} l_{res} 0 '0.15f*wire*cscale'\n"
    return s


def boundary_run(paths, corner, vdd, flat_cell, states, folder, tag):
    """Residue delays (ps) that one count more adds to res_a and that tap_prev adds to res_b,
    the delays of the two cells behind them, the runs' CPU seconds and accepted time points."""
    vh = vdd / 2
    t, cpu, points, retries = {}, 0.0, 0, 0
    for count in (0, 1):
        s = boundary_circuit(paths, corner, vdd, flat_cell, count, tag) + states[count]
        s += f"\n.tran 1p {T_BOUNDARY:.6e} 0 {TMAX} uic\n.control\nset num_threads=1\nrun\n"
        for name, node in (("ta", "res_a"), ("tb", "res_b"), ("tc", f"xb.tap[{M + count}]"),
                           ("td", f"xb.sdly[{M + count}]")):
            s += f"meas tran {name} when v({node})={vh} rise=1\n"
        s += "rusage all\n.endc\n.end\n"
        name = f"boundary{count}"
        try:
            figs, c, _ = run_deck(s, folder, name, need=("ta", "tb", "tc", "td"))
        except SpiceError as exc:
            if "Timestep too small" not in str(exc):
                raise
            cpu += exc.cpu
            retries += 1
            name += ".retry"
            s = s.replace(f".option {OPTIONS} klu", f".option {RETRY_OPTIONS} klu")
            figs, c, _ = run_deck(s, folder, name, need=("ta", "tb", "tc", "td"))
        cpu += c
        points += sum(time_points(folder / f"{name}.log"))
        for key in ("ta", "tb", "tc", "td"):
            # a transient that failed still prints its measures, as zeros
            if not T_BOUNDARY_EDGE < figs[key] < T_BOUNDARY:
                raise MismatchError(f"{tag}, count {count}: {key} = {figs[key]:.4g} s, not a "
                                    f"crossing of this run (see {folder / name}.log)")
            t[f"{key}{count}"] = figs[key] * 1e12
    return dict(drop=t["ta1"] - t["ta0"], added=t["tb1"] - t["tb0"], cell_a=t["tc1"] - t["tc0"],
                cell_b=t["td1"] - t["td0"], cpu=cpu, points=points, retries=retries)


# --------------------------------------------------------------------------------------------
# one draw
# --------------------------------------------------------------------------------------------
def measure(paths, corner, vdd, sigma, cells, nodesets, seed, folder):
    tag = "no mismatch" if seed is None else f"seed {seed}"
    elements, ports = cells["vernier"]
    draw = mismatch.draw(elements, sigma, seed)
    flat = mismatch.subckt_text("tdc_vernier_mc", ports, elements, draw)
    lags, code, cpu_conversion, points = conversion(paths, corner, vdd, flat, nodesets[0], folder,
                                                    tag)
    if not all(code) or min(lags[1:]) <= 0:
        raise MismatchError(f"{tag}: the slow line does not lead at every arbiter "
                            f"(code {sum(code)}, least lag {min(lags[1:]):.3f} ps)")
    offsets, bracket, cpu_arbiters, points_arbiters = thresholds(
        paths, corner, vdd, arbiter_cell(elements, draw), nodesets[1], folder, tag)
    steps = mismatch.stage_steps(lags)[:STAGES]
    widths = mismatch.code_widths(steps, offsets)
    dnl, inl = mismatch.dnl_inl(widths)

    # the boundary's devices draw from the same seed
    front = cells["boundary"]
    flat = mismatch.subckt_text("tdc_boundary_mc", BOUNDARY_PORTS, front,
                                mismatch.draw(front, sigma, seed))
    boundary = boundary_run(paths, corner, vdd, flat, nodesets[2:], folder, tag)
    lsb = float(np.mean(widths))
    boundary["dnl"] = mismatch.boundary_dnl(boundary["drop"], boundary["added"], lsb)
    return dict(seed=seed, lags=lags, steps=steps, thresholds=offsets, widths=widths, dnl=dnl,
                inl=inl, bracket=bracket, lsb=lsb, boundary=boundary,
                cpu=cpu_conversion + cpu_arbiters + boundary["cpu"],
                points=points + points_arbiters + boundary["points"])


def record(result):
    """Per-code table of one draw, codes 1 .. 23."""
    lsb = float(np.mean(result["widths"]))
    rows = ["code  step_ps  threshold_ps  width_ps    dnl_lsb    inl_lsb"]
    for i, (w, d, n) in enumerate(zip(result["widths"], result["dnl"], result["inl"]), start=1):
        rows.append(f"{i:4d} {result['steps'][i]:8.4f} {result['thresholds'][i]:13.4f} "
                    f"{w:9.4f} {d:10.4f} {n:10.4f}")
    rows.append(f"lsb_ps {lsb:.4f}  threshold 0 {result['thresholds'][0]:.4f} ps  "
                f"cpu_s {result['cpu']:.1f}  points {result['points']}")
    b = result["boundary"]
    rows.append(f"boundary {M}|{M + 1}: drop_ps {b['drop']:.4f}  added_ps {b['added']:.4f}  "
                f"cell_ps {b['cell_a']:.4f} / {b['cell_b']:.4f}  dnl_lsb {b['dnl']:.4f}  "
                f"cpu_s {b['cpu']:.1f}  points {b['points']}")
    return "\n".join(rows) + "\n"


def main():
    # short, but its time limit is half the loop bench's, so it queues with the loop bench
    slots.PRIORITY = 3
    sd = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    sigma = float(env("SIGNOFF_VT_SIGMA_1FIN"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    paths = {"header": Path(env("SIGNOFF_HEADER")), "netlist": netlist, "kit": sd / "kitcells.sp"}
    text = netlist.read_text()
    sd.mkdir(parents=True, exist_ok=True)
    paths["kit"].write_text("* kit cells of the tdc_mc decks\n" + kit_cells(KIT, text))
    elements = mismatch.flatten(text, "tdc_vernier")
    ports = mismatch.subckts(text)["tdc_vernier"].ports
    front = front_netlist(text)
    paths["cells"] = mismatch.subckts(front)
    cells = {"vernier": (elements, ports),
             "boundary": mismatch.flatten(front + boundary_wrapper(paths["cells"]),
                                          "tdc_boundary")}

    none = mismatch.draw(elements, sigma, None)
    front_none = mismatch.subckt_text("tdc_boundary_mc", BOUNDARY_PORTS, cells["boundary"],
                                      mismatch.draw(cells["boundary"], sigma, None))
    circuits = (
        vernier_circuit(paths, corner, vdd,
                        mismatch.subckt_text("tdc_vernier_mc", ports, elements, none), "start"),
        arbiter_circuit(paths, corner, vdd, arbiter_cell(elements, none), [0.0] * STAGES,
                        "start"),
        boundary_circuit(paths, corner, vdd, front_none, 0, "start", settle=True),
        boundary_circuit(paths, corner, vdd, front_none, 1, "start", settle=True))
    start = (operating_point, operating_point, settled_state, settled_state)
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        got = list(ex.map(lambda i: start[i](circuits[i], sd / f"op{i}", "op"),
                          range(len(circuits))))
    nodesets = [g[0] for g in got]
    cpu_op = sum(g[1] for g in got)

    def job(seed):
        folder = sd / ("nominal" if seed is None else f"seed{seed:02d}")
        return measure(paths, corner, vdd, sigma, cells, nodesets, seed, folder)

    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        results = list(ex.map(job, [None, *SEEDS]))
    nominal, runs = results[0], results[1:]
    for r in results:
        name = "nominal" if r["seed"] is None else f"seed{r['seed']:02d}"
        (sd / name / "codes.txt").write_text(record(r))

    # The code that holds the lock point's coarse boundary is a code of the TDC like the
    # Vernier's, and the one the loop works across, so the row's DNL is the worse of the two.
    vernier = mismatch.summary((r["seed"], r["steps"], r["thresholds"]) for r in runs)
    figs = {("vernier_" + k if k.startswith("dnl_") else k): v for k, v in vernier.items()}
    figs.update(mismatch.boundary_summary(
        (r["seed"], r["boundary"]["drop"], r["boundary"]["added"], r["lsb"]) for r in runs))
    figs["dnl_max_lsb"] = max(figs["vernier_dnl_max_lsb"], figs["boundary_dnl_max_lsb"])
    unmatched = mismatch.summary([(None, nominal["steps"], nominal["thresholds"])])
    figs.update({
        "seeds": len(runs),
        "sigma_1fin_v": sigma,
        "vernier_dnl_nominal_lsb": unmatched["dnl_max_lsb"],
        "boundary_dnl_nominal_lsb": nominal["boundary"]["dnl"],
        "dnl_nominal_lsb": max(unmatched["dnl_max_lsb"], abs(nominal["boundary"]["dnl"])),
        "bracket_max_ps": max(r["bracket"] for r in results),
        "cpu_s_seed_max": max(r["cpu"] for r in runs),
        "cpu_s_boundary_max": max(r["boundary"]["cpu"] for r in runs),
        "points_seed_max": max(r["points"] for r in runs),
        "points_boundary_max": max(r["boundary"]["points"] for r in runs),
        "boundary_retries": sum(r["boundary"]["retries"] for r in results),
        "points": sum(r["points"] for r in results),
        "cpu_s": cpu_op + sum(r["cpu"] for r in results),
    })
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MismatchError) as exc:
        print(f"tdc_mc: {exc}", file=sys.stderr)
        sys.exit(1)
