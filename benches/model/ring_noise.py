# ============================================================================================
# ring_noise.py: DCO ring ISF and device noise, one corner
# ============================================================================================
"""The ring's free-running phase noise at one (band, code): an estimate from the impulse
sensitivity function and ``.noise`` at frozen instants of the cycle. ngspice has no periodic
noise analysis and its devices are silent in transient, so every figure here is an estimate.
The kit's model cards set no noise parameter, so the devices' thermal and flicker noise are
BSIM-CMG's defaults.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from angletick import jitter  # noqa: E402
from angletick.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from angletick.spice import SpiceError  # noqa: E402
from angletick.spice import run as run_deck  # noqa: E402

# --------------------------------------------------------------------------------------------
# kicks, steps and frequencies
# --------------------------------------------------------------------------------------------
# The ring runs from the DAC's current, so charge that reaches vr moves every later edge. Kicks
# into n1 therefore take their charge from vss, as the pull-down's noise does, and from vr, as
# the pull-up's does, in turn, each side at KICKS / 2 phases (failure note "Ring ISF: a kick
# from ground overstates the pull-up's noise").
SIDES         = ("vss", "vr")
KICKS         = 40
SPACING       = 3 + 1 / KICKS     # periods from kick to kick, so the phases walk round once
SETTLE        = 2.4               # periods after a kick before its crossings count
KICK_SHARE    = 0.01              # of q_max
KICK_WIDTH    = 5e-12             # triangle, short against the ring's edges
# Kicks begin past the start-up drift (failure note "Ring ISF: kicks in the start-up drift read
# false steps").
START_NS      = 3.5
STEP_MAX      = "1.25p"           # 200 a period; 0.5 ps moves the ISF by 0.06 at most (tt)
CHGTOL        = "1e-17"
NOISE_FREQS   = (1e4, 1e5, 1e6, 1e7, 1e8)
# The DAC's noise is kept as a table of 10 points a decade beyond the jitter integral's 10 kHz
# to 125 MHz, since its filter's pole near 8 kHz leaves it no white plus 1/f shape.
DAC_FREQS     = tuple(1e4 * 10 ** (k / 10) for k in range(51))
C_FREQ        = 10e9              # where n1's admittance is read as a capacitance
NODES         = ("xdco.xring.n1", "xdco.xring.n2", "xdco.xring.n3", "xdco.vr")
DAC_CODES     = (0, 1023)         # the ends, for the LSB current
DAC_START     = "tran 5p 3n 2.9n 5p uic"  # the off cells' nodes settle by 2.1 ns (ff)
# DAC at rest (en low). The filter capacitor is open at DC, so the run sets it to 1 fF, and vbp
# then settles with the mirror gates' own ~13 ns. The last 50 ns are read, over which the
# filter node may move no more than REST_SETTLED (what is left is then below 0.01 uV).
REST_RUN      = "tran 1p 300n 250n 100p uic"
REST_CAP      = "1e-15"
REST_SETTLED  = 1e-7
# A device's internal nodes take no .ic and start at 0 V, so a DAC started from any state moves
# its filter node within 0.2 ns (+175 uV at tt from rest). A 1 ns run of the DAC alone measures
# that step, the start moves the filter node by as much the other way, and a second run must
# then land within KICK_SETTLED of the state.
KICK_RUN      = "tran 1p 1n 0 5p uic"
KICK_SETTLED  = 1e-6


class RingNoiseError(ValueError):
    """A deck printed nothing usable, or printed something that can't be read."""


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def bus(name, hi):
    return " ".join(f"{name}{i}" for i in range(hi, -1, -1))


def tie(node, high):
    return f"Rt_{node} {'vdd' if high else 'vss'} {node} 1k\nCt_{node} {node} 0 '1f*wire*cscale'\n"


def levels(name, value, count, rise=None):
    """Static bits through 1 kOhm from their own sources; with `rise` (a PWL time), a high bit
    rises with the supply. Driven straight from the sources, the DAC's bit inverters gave
    "singular matrix" on the way to an operating point."""
    high = f"pwl(0 0 {rise} {{vdd}})" if rise else "{vdd}"
    return "".join(f"V{name}{i} s{name}{i} 0 {high if b else 0}\nR{name}{i} s{name}{i} {name}{i} 1k\n"
                   for i, b in enumerate(bits(value, count)))


def n1_drivers(netlist_text):
    """{device: side} for the devices of dco_ring with a channel on n1, side being the node
    at the channel's other end (vss or vr), from the cell's netlist."""
    body = re.search(r"^\.subckt dco_ring .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise RingNoiseError("the netlist holds no dco_ring")
    found = {}
    for line in body.group(0).splitlines():
        words = [w.lower() for w in line.split()]
        if len(words) < 5 or words[0][0] != "n" or "n1" not in (words[1], words[3]):
            continue
        other = words[3] if words[1] == "n1" else words[1]
        if other not in SIDES:
            raise RingNoiseError(f"{words[0]} joins n1 to {other}, not to vss or vr")
        found[words[0]] = other
    if sorted(found.values()) != sorted(SIDES):
        raise RingNoiseError(f"dco_ring: n1's channels are {found}; expected one pull-up to vr "
                             "and one pull-down to vss")
    return found


def cell_lines(netlist_text, cell):
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise RingNoiseError(f"the netlist holds no {cell}")
    return body.group(0).splitlines()


def cell_nodes(netlist_text, cell):
    """The nodes inside `cell` (not its ports or ground), in order of appearance, from the
    cell's netlist. The cell may hold N devices (four nodes), R and C (two); any other line
    is refused, since its nodes can't be told from its parameters."""
    lines = cell_lines(netlist_text, cell)
    ports = {w.lower() for w in lines[0].split()[2:]}
    found = []
    for line in lines[1:-1]:
        words = [w.lower() for w in line.split()]
        if not words or words[0][0] == "*":
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0])
        if count is None or len(words) < count + 2:
            raise RingNoiseError(f"{cell}: can't read the nodes of {line.strip()!r}")
        for node in words[1:count + 1]:
            if node not in ports and node != "0" and node not in found:
                found.append(node)
    if not found:
        raise RingNoiseError(f"{cell} has no nodes of its own")
    return found


def filter_cap(netlist_text):
    """(name, node+, node-) of dco_dac's filter capacitor: its only capacitor on vdd."""
    found = []
    for line in cell_lines(netlist_text, "dco_dac")[1:-1]:
        words = [w.lower() for w in line.split()]
        if len(words) >= 3 and words[0][0] == "c" and "vdd" in words[1:3]:
            found.append(tuple(words[:3]))
    if len(found) != 1:
        raise RingNoiseError(f"dco_dac: {len(found)} capacitors on vdd, expected the filter's one")
    return found[0]


def filter_charge(path, name, across):
    """(figure, control lines) that charge the filter capacitor `name` under `path` to
    `across` volts and print it back as the figure: alter names a device that is missing
    with an error that ends no run, so a deck that needs the figure fails instead."""
    figure = "filter_ic_" + re.sub(r"\W", "_", path)
    return figure, (f"alter @c.{path}.{name}[ic] = {across:.9g}\n"
                    f"let {figure} = @c.{path}.{name}[ic]\n"
                    f'echo "{figure} = $&{figure}"')


def rest_start(rest, path, cap, vdd):
    """(.ic lines, control lines, figure) that start the DAC under `path` at rest. With uic, a
    capacitor without its own initial voltage takes the difference of its nodes' .ic values,
    and vdd has none, so the filter capacitor is charged by filter_charge() to match."""
    name, plus, minus = cap
    fixed = {"vdd": vdd, "vss": 0.0, "0": 0.0}
    try:
        across = fixed.get(plus, rest.get(plus)) - fixed.get(minus, rest.get(minus))
    except TypeError:
        raise RingNoiseError(f"the rest state has no voltage for {plus} or {minus}") from None
    lines = "".join(f".ic v({path}.{node})={volts:.9g}\n" for node, volts in rest.items())
    figure, control = filter_charge(path, name, across)
    return lines, control, figure


# --------------------------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------------------------
def rest_deck(header, netlist, nodes, cap):
    """The DAC alone at rest (en low, code 0) until its nodes settle."""
    return f"""* DAC at rest, en low
.include {header}
.include {netlist}
Vss vss 0 0
Vdd vdd 0 {{vdd}}
Ven en 0 0
{levels('f', 0, 10)}Xdac {bus('f', 9)} en vr vdd vss dco_dac
Cvr vr 0 '1f*wire*cscale'
.control
set num_threads=1
alter @c.xdac.{cap[0]}[capacitance] = {REST_CAP}
{REST_RUN}
set wr_vecnames
wrdata dac_rest.txt {' '.join(f'v(xdac.{n})' for n in nodes)}
echo "dac_rest_done = 1"
.endc
.end
"""


def kick_deck(header, netlist, state, cap, vdd, en, code, vr):
    """The DAC alone for 1 ns from `state` ({node: volts} of its own nodes), en and the bits as
    given and vr held at `vr` (left to the DAC when None)."""
    ic, charge, figure = rest_start(state, "xdac", cap, vdd)
    node = filter_node(cap)
    hold = f"Vvr vr 0 {vr:.9g}" if vr is not None else "Cvr vr 0 '1f*wire*cscale'"
    return f"""* DAC from a saved state, filter node after 1 ns
.include {header}
.include {netlist}
Vss vss 0 0
Vdd vdd 0 {{vdd}}
Ven en 0 {'{vdd}' if en else 0}
{levels('f', code, 10)}Xdac {bus('f', 9)} en vr vdd vss dco_dac
{hold}
{ic}.control
set num_threads=1
{charge}
{KICK_RUN}
meas tran filter_node_v find v(xdac.{node}) at=1n
.endc
.end
"""


def filter_node(cap):
    nodes = [n for n in cap[1:] if n not in ("vdd", "vss", "0")]
    if len(nodes) != 1:
        raise RingNoiseError(f"the filter capacitor {cap[0]} joins no node of the cell's own")
    return nodes[0]


def start_state(header, netlist, folder, name, state, vdd, en=False, code=0, vr=None):
    """`state` with its filter node moved against the step that the devices' internal nodes put
    on it, checked by a second run; the CPU seconds; the step (V)."""
    text = Path(netlist).read_text()
    cap = filter_cap(text)
    node = filter_node(cap)
    charged = filter_charge("xdac", cap[0], 0.0)[0]
    need = ("filter_node_v", charged)
    figs, cpu = run(kick_deck(header, netlist, state, cap, vdd, en, code, vr), Path(folder),
                    f"{name}_kick", need, 0.0)
    step = figs["filter_node_v"] - state[node]
    start = dict(state)
    start[node] = state[node] - step
    figs, cpu = run(kick_deck(header, netlist, start, cap, vdd, en, code, vr), Path(folder),
                    f"{name}_kick_check", need, cpu)
    miss = figs["filter_node_v"] - state[node]
    if abs(miss) > KICK_SETTLED:
        raise RingNoiseError(f"{name}: the corrected start misses {node} by {miss * 1e6:.2f} uV "
                             f"(step {step * 1e6:.1f} uV)")
    return start, cpu, step


def pilot_deck(header, netlist, vdd, band):
    """n1's capacitance at mid-swing with its neighbours held: it sizes the kicks."""
    vr = 0.7 * vdd
    return f"""* ring node capacitance at mid-swing, band {band}
.include {header}
.include {netlist}
Vss vss 0 0
Vdd vdd 0 {{vdd}}
{levels('band', band, 6)}
Xring vr {bus('band', 5)} ckv vdd vss dco_ring
Cckv ckv 0 '3f*cscale'
Vvr vr 0 {vr:.6g}
Vh1 xring.n1 0 dc {vr / 2:.6g} ac 1
Vh2 xring.n2 0 {vr / 2:.6g}
Vh3 xring.n3 0 {vr / 2:.6g}
.control
set num_threads=1
ac lin 1 {C_FREQ:g} {C_FREQ:g}
let c = -imag(i(vh1))/(2*pi*{C_FREQ:g})
echo "c_node = $&c"
.endc
.end
"""


def kick_pwl(kicks, dq):
    peak = 2 * dq / KICK_WIDTH
    points = ["0 0"]
    for t in kicks:
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    return " ".join(points)


def isf_deck(header, netlist, band, code, kicks, dq, t_stop, start):
    """The dco running at (band, code) as the dco bench drives it, with charge kicks into n1
    taken from vss and from vr in turn. `start` is rest_start() for xdco.xdac: the supplies
    are on from t = 0 and the DAC starts at rest."""
    drive = "".join(tie(f"band{i}", b) for i, b in enumerate(bits(band, 6)))
    drive += "".join(tie(f"fine{i}", b) for i, b in enumerate(bits(code, 10)))
    t_save = START_NS * 1e-9 - 0.3e-9
    ic, charge, _ = start
    return f"""* ring ISF by charge kicks into n1, band {band} code {code}
.include {header}
.include {netlist}
.include {ROOT}/spice/dco.sp
.option chgtol={CHGTOL} abstol=1e-10
Vss vss 0 0
Vdd vdd 0 {{vdd}}
Ven en 0 pwl(0 0 50p 0 250p {{vdd}})
Cen en 0 '1f*wire*cscale'
{drive}
Xdco {bus('fine', 9)} {bus('band', 5)} en ckv vdd vss dco
Cckv ckv 0 '1f*wire*cscale'
Cload ckv 0 '2f*cscale'
Ikvss vss xdco.xring.n1 pwl({kick_pwl(kicks[0::2], dq)})
Ikvr xdco.vr xdco.xring.n1 pwl({kick_pwl(kicks[1::2], dq)})
{ic}.control
set num_threads=1
{charge}
tran 1p {t_stop:.6e} {t_save:.6e} {STEP_MAX} uic
set wr_vecnames
wrdata isf.txt {' '.join(f'v({n})' for n in NODES)}
echo "isf_done = 1"
.endc
.end
"""


def noise_deck(header, netlist, band, instants, drivers):
    """.noise of the ring frozen at each instant, n1, n2, n3 and vr held by DC sources and
    the current into n1 sensed through a zero-volt source. The figures go to a file of their
    own: on the log, ngspice's notes on stderr can land inside a line."""
    f_lo, f_hi = NOISE_FREQS[0], NOISE_FREQS[-1]
    out = ">> noise.txt"
    lines = []
    for j, (v1, v2, v3, vr) in enumerate(instants):
        lines += [f"alter vh1 dc = {v1:.6g}", f"alter vh2 dc = {v2:.6g}",
                  f"alter vh3 dc = {v3:.6g}", f"alter vvr dc = {vr:.6g}", "destroy all",
                  f"noise v(nout) vh1 dec 1 {f_lo:g} {f_hi:g} 1", "setplot noise1"]
        for k in range(len(NOISE_FREQS)):
            if j == 0:
                lines += [f"let x = frequency[{k}]", f"echo rf {k} $&x {out}"]
            lines += [f"let x = onoise_spectrum[{k}]", f"echo rn {j} {k} total $&x {out}"]
            for dev in drivers:
                lines += [f"let x = onoise_n.xring.{dev}[{k}]", f"echo rn {j} {k} {dev} $&x {out}"]
    control = "\n".join(lines)
    first = instants[0]
    return f"""* ring noise, frozen ring, band {band}
.include {header}
.include {netlist}
Vss vss 0 0
Vdd vdd 0 {{vdd}}
{levels('band', band, 6)}
Xring vr {bus('band', 5)} ckv vdd vss dco_ring
Cckv ckv 0 '3f*cscale'
Vvr vr 0 {first[3]:.6g}
Vh1 h1 0 dc {first[0]:.6g} ac 1
Vs1 h1 xring.n1 0
Hs nout 0 Vs1 1
Vh2 xring.n2 0 {first[1]:.6g}
Vh3 xring.n3 0 {first[2]:.6g}
.control
set num_threads=1
{control}
echo "noise_done = 1"
.endc
.end
"""


def dac_codes(code):
    return sorted({int(code), *DAC_CODES})


def dac_nodes(netlist_text, code):
    """The nodes of the DAC deck that no source holds: each DAC's bits and inner nodes."""
    inner = cell_nodes(netlist_text, "dco_dac")
    return [node for value in dac_codes(code)
            for node in [f"f{value}b{i}" for i in range(10)] + [f"xdac{value}.{n}" for n in inner]]


def dac_circuit(code, vr_mean, power_up=False):
    """One DAC at `code` and one at each of DAC_CODES, every output held at vr_mean through
    its own zero-volt sense (vsd<code>); the noise is read at `code` (dout). With `power_up`,
    en rises as the dco bench's does."""
    enable = "pwl(0 0 50p 0 250p {vdd})" if power_up else "{vdd}"
    text = f"Vss vss 0 0\nVdd vdd 0 {{vdd}}\nVen en 0 {enable}\n"
    text += f"Vhd hd 0 dc {vr_mean:.6g} ac 1\nHd dout 0 Vsd{code} 1\n"
    for value in dac_codes(code):
        text += levels(f"f{value}b", value, 10)
        text += f"Xdac{value} {bus(f'f{value}b', 9)} en vd{value} vdd vss dco_dac\n"
        text += f"Vsd{value} hd vd{value} 0\n"
    return text


def dac_start_deck(header, netlist, code, vr_mean, nodes, rest, cap, vdd):
    """The DACs from rest as en rises: their settled nodes seed the DAC deck's operating
    point."""
    starts = [rest_start(rest, f"xdac{value}", cap, vdd) for value in dac_codes(code)]
    ic = "".join(start[0] for start in starts)
    charge = "\n".join(start[1] for start in starts)
    return f"""* DAC power-up, codes {' '.join(map(str, dac_codes(code)))}
.include {header}
.include {netlist}
{dac_circuit(code, vr_mean, power_up=True)}{ic}
.control
set num_threads=1
{charge}
{DAC_START}
set wr_vecnames
wrdata dac_start.txt {' '.join(f'v({n})' for n in nodes)}
echo "dac_start_done = 1"
.endc
.end
"""


def dac_noise_deck(header, netlist, code, vr_mean, start):
    """The DAC's noise into vr at `code` and its current at each of dac_codes(code), from one
    operating point seeded by `start` ({node: volts}, the power-up's last point)."""
    f_lo, f_hi = DAC_FREQS[0], DAC_FREQS[-1]
    out = ">> noise.txt"
    lines = [f"noise v(dout) vhd dec 10 {f_lo:g} {f_hi:g}", "setplot noise1"]
    for k in range(len(DAC_FREQS)):
        lines += [f"let x = frequency[{k}]", f"echo df {k} $&x {out}",
                  f"let x = onoise_spectrum[{k}]", f"echo dn {k} $&x {out}"]
    lines += ["op"]
    for value in dac_codes(code):
        lines += [f"let x = -i(vsd{value})", f"echo dop {value} $&x {out}"]
    control = "\n".join(lines)
    nodeset = "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in start.items())
    return f"""* DAC noise at code {code}, currents at codes {' '.join(map(str, dac_codes(code)))}
.include {header}
.include {netlist}
* Newton from 0 V ends in NaN on the DAC at ff (the kit's BSIM-CMG has no voltage limiting),
* and gmin stepping passes through "singular matrix", which reads as a failure. The power-up's
* last point seeds every node instead.
.option gminsteps=0
{nodeset}{dac_circuit(code, vr_mean)}
.control
set num_threads=1
{control}
echo "dac_noise_done = 1"
.endc
.end
"""


# --------------------------------------------------------------------------------------------
# reading the decks' output
# --------------------------------------------------------------------------------------------
def read_noise(text, count, drivers, freqs=NOISE_FREQS, dac_freqs=DAC_FREQS):
    """The noise decks' lines: rf K F, rn J K SOURCE S (V/sqrt(Hz) across a 1-ohm sense, so
    A/sqrt(Hz)), df K F, dn K S, dop CODE I. Returns dict(freq, ring [instant, source, freq] in
    A^2/Hz with sources ("total", *drivers), dac_freq, dac [dac_freq] in A^2/Hz, dac_current
    {code: A}). Every line must be there once, numeric and finite, and no density negative."""
    sources = ["total", *drivers]
    ring = np.full((count, len(sources), len(freqs)), np.nan)
    freq = np.full(len(freqs), np.nan)
    dac = np.full(len(dac_freqs), np.nan)
    dac_freq = np.full(len(dac_freqs), np.nan)
    current = {}
    seen = set()

    def number(word, line):
        try:
            x = float(word)
        except ValueError:
            raise RingNoiseError(f"not a number in {line!r}") from None
        if not math.isfinite(x):
            raise RingNoiseError(f"not finite in {line!r}")
        return x

    def index(word, top, line):
        if not word.isdigit() or int(word) >= top:
            raise RingNoiseError(f"index out of range in {line!r}")
        return int(word)

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        shape = {"rf": 3, "rn": 5, "df": 3, "dn": 3, "dop": 3}.get(words[0])
        if shape is None or len(words) != shape:
            raise RingNoiseError(f"unparsed line {line!r}")
        key = tuple(words[:-1])
        if key in seen:
            raise RingNoiseError(f"printed twice: {line!r}")
        seen.add(key)
        value = number(words[-1], line)
        if value < 0 and words[0] != "dop":
            raise RingNoiseError(f"negative density in {line!r}")
        if words[0] == "rf":
            freq[index(words[1], len(freqs), line)] = value
        elif words[0] == "rn":
            if words[3] not in sources:
                raise RingNoiseError(f"unknown source in {line!r}")
            j, k = index(words[1], count, line), index(words[2], len(freqs), line)
            ring[j, sources.index(words[3]), k] = value
        elif words[0] == "df":
            dac_freq[index(words[1], len(dac_freqs), line)] = value
        elif words[0] == "dn":
            dac[index(words[1], len(dac_freqs), line)] = value
        else:
            current[int(number(words[1], line))] = value

    if np.isnan(freq).any() or np.isnan(ring).any() or np.isnan(dac).any() or np.isnan(dac_freq).any():
        raise RingNoiseError(f"noise lines missing: {int(np.isnan(ring).sum())} of the ring's, "
                             f"{int(np.isnan(dac).sum())} of the DAC's, "
                             f"{int(np.isnan(freq).sum() + np.isnan(dac_freq).sum())} frequencies")
    for got, want in ((freq, freqs), (dac_freq, dac_freqs)):
        if np.any(np.abs(got / np.asarray(want) - 1) > 1e-3):
            raise RingNoiseError(f"noise frequencies {got.tolist()}, expected {list(want)}")
    return dict(freq=freq, ring=ring ** 2, dac_freq=dac_freq, dac=dac ** 2, dac_current=current,
                sources=sources)


def white_flicker(freq, psd, tolerance=0.05):
    """S(f) = white + flicker/f through the lowest and the highest frequency (psd's last
    axis), which must hold within `tolerance` at the frequencies between. Returns (white,
    flicker), flicker floored at 0."""
    freq = np.asarray(freq, dtype=float)
    lo, hi = psd[..., 0], psd[..., -1]
    flicker = np.maximum((lo - hi) / (1 / freq[0] - 1 / freq[-1]), 0.0)
    white = hi - flicker / freq[-1]
    if np.any(white <= 0):
        raise RingNoiseError("a white noise level came out zero or negative")
    fitted = white[..., None] + flicker[..., None] / freq
    miss = np.max(np.abs(fitted / psd - 1))
    if miss > tolerance:
        raise RingNoiseError(f"the noise is not white plus 1/f: {100 * miss:.1f}% off between "
                             "the end frequencies")
    return white, flicker


def dac_start(path, nodes):
    """{node: volts} at the power-up's last point."""
    try:
        wave = read_wrdata(path, [f"v({n})" for n in nodes])
    except MeasureError as exc:
        raise RingNoiseError(f"DAC power-up: {exc}") from None
    return {n: float(wave[f"v({n})"][1][-1]) for n in nodes}


def dac_rest(path, nodes, watch):
    """{node: volts} of the DAC at rest from its run's last point. The nodes in `watch` (the
    filter's) must have moved less than REST_SETTLED over the saved window. The others settle
    within nanoseconds of en, apart from the bit gates' stack nodes, which float while en and
    the bit are low."""
    try:
        wave = read_wrdata(path, [f"v(xdac.{n})" for n in nodes])
    except MeasureError as exc:
        raise RingNoiseError(f"DAC at rest: {exc}") from None
    if not set(watch) <= set(nodes):
        raise RingNoiseError(f"DAC at rest: {sorted(set(watch) - set(nodes))} not among its nodes")
    rest = {n: float(wave[f"v(xdac.{n})"][1][-1]) for n in nodes}
    for n in watch:
        volts = wave[f"v(xdac.{n})"][1]
        if abs(volts[-1] - volts[0]) > REST_SETTLED:
            raise RingNoiseError(f"DAC at rest: {n} moved {abs(volts[-1] - volts[0]) * 1e6:.3g} uV "
                                 "over the last window, not settled")
    return rest


def ring_record(path):
    """Crossings of n1, n2 and n3, rise and fall, at half the mean vr; the record; the level."""
    try:
        wave = read_wrdata(path, [f"v({n})" for n in NODES])
        level = 0.5 * float(np.mean(wave[f"v({NODES[3]})"][1]))
        classes = [crossings(*wave[f"v({n})"], level, edge) for n in NODES[:3] for edge in ("rise", "fall")]
    except MeasureError as exc:
        raise RingNoiseError(f"ring record: {exc}") from None
    return classes, wave, level


def base_instants(wave, rises, first_kick, phases):
    """Node voltages (n1, n2, n3, vr) at each phase of the last whole period before the first
    kick, in the order given; that period's n1 swing and mean vr."""
    r = rises[rises < first_kick - KICK_WIDTH]
    if r.size < 2:
        raise RingNoiseError("no whole unkicked period before the first kick")
    start, period = r[-2], r[-1] - r[-2]
    times = start + np.asarray(phases) * period
    volts = np.column_stack([np.interp(times, *wave[f"v({n})"]) for n in NODES])
    t, v1 = wave[f"v({NODES[0]})"]
    one = (t >= start) & (t <= start + period)
    return volts, float(np.ptp(v1[one])), float(np.mean(wave[f"v({NODES[3]})"][1][one]))


# --------------------------------------------------------------------------------------------
# entry point
# --------------------------------------------------------------------------------------------
def run(deck, folder, name, need, spent):
    """angletick.spice.run, counting the CPU of the runs before it into a failure too."""
    try:
        figs, cpu, _ = run_deck(deck, folder, name, need=need)
    except SpiceError as exc:
        exc.cpu += spent
        raise
    return figs, spent + cpu


def rest_state(header, netlist, folder, vdd):
    """{node: volts} to start dco_dac's own nodes from, so that they are at rest (en low) once
    the devices' internal nodes have charged, and the CPU seconds: every deck that runs the DAC
    starts from it, since its filter settles over ~20 us."""
    nodes = cell_nodes(Path(netlist).read_text(), "dco_dac")
    cap = filter_cap(Path(netlist).read_text())
    _, cpu = run(rest_deck(header, netlist, nodes, cap), Path(folder), "dac_rest",
                 ("dac_rest_done",), 0.0)
    rest = dac_rest(Path(folder) / "dac_rest.txt", nodes, [filter_node(cap)])
    start, more, _ = start_state(header, netlist, folder, "dac_rest", rest, vdd)
    return start, cpu + more


def ring_noise(header, netlist, vdd, band, code, folder, fine_hz_per_code=None, f_guess=4.0e9,
               rest=None):
    """Free-running phase noise of the DCO at (band, code), an estimate.

    Five ngspice runs, one after the other: n1's capacitance at mid-swing (sizes the kicks),
    one transient with KICKS charge kicks into n1 (the ISF from each side), .noise of the ring
    at the kick phases (its device noise into n1), and the DAC's power-up and .noise (its noise
    into vr and its LSB current). The DCO and the DACs start from `rest` (rest_state(), run here
    first when not given). With
    fine_hz_per_code the DAC's noise becomes frequency noise through fine_hz_per_code over the
    DAC's mean LSB current, kept as a table (l_table) beside the ring's a2 and a3; without it
    the DAC is left out, and `dac_included` says so.
    """
    folder = Path(folder)
    header, netlist = Path(header), Path(netlist)
    vdd = float(vdd)
    if not (vdd > 0 and f_guess > 0 and 0 <= band <= 63 and 0 <= code <= 1023):
        raise RingNoiseError(f"vdd {vdd}, f_guess {f_guess}, band {band} or code {code} out of range")
    if fine_hz_per_code is not None and not fine_hz_per_code > 0:
        raise RingNoiseError(f"fine step {fine_hz_per_code} Hz a code")
    text = netlist.read_text()
    drivers = n1_drivers(text)
    cap = filter_cap(text)
    cpu = 0.0
    if rest is None:
        rest, cpu = rest_state(header, netlist, folder, vdd)
    if set(rest) != set(cell_nodes(text, "dco_dac")):
        raise RingNoiseError("the rest state does not hold every node of dco_dac")

    # node capacitance and kicks
    figs, cpu = run(pilot_deck(header, netlist, vdd, band), folder, "ring_pilot", ("c_node",), cpu)
    c_node = figs["c_node"]
    if not c_node > 0:
        raise RingNoiseError(f"n1 reads a capacitance of {c_node:g} F")
    dq = KICK_SHARE * c_node * 0.7 * vdd
    period_guess = 1 / f_guess
    kicks = START_NS * 1e-9 + 2.5 * period_guess + np.arange(KICKS) * SPACING * period_guess
    t_stop = kicks[-1] + (SETTLE + 1.3) * period_guess

    # ISF
    start = rest_start(rest, "xdco.xdac", cap, vdd)
    _, cpu = run(isf_deck(header, netlist, band, code, kicks, dq, t_stop, start), folder, "ring_isf",
                 ("isf_done", start[2]), cpu)
    classes, wave, level = ring_record(folder / "isf.txt")
    rises = classes[0]
    steps = jitter.kick_steps(classes, kicks, rises, settle=SETTLE)
    typical = steps["period"] * np.sqrt(np.mean(steps["advance"] ** 2))
    if not steps["residual_rms"] < 0.02 * typical:
        raise RingNoiseError(f"the kick record is not decided: fit residual "
                             f"{steps['residual_rms'] * 1e15:.1f} fs against steps of "
                             f"{typical * 1e15:.0f} fs rms")
    instants, swing, vr_mean = base_instants(wave, rises, kicks[0], steps["phase"])
    q_max = c_node * swing
    gamma = jitter.isf(steps["advance"], q_max, dq)

    # device noise at every kick's phase, and the DAC's
    (folder / "noise.txt").unlink(missing_ok=True)
    _, cpu = run(noise_deck(header, netlist, band, instants, list(drivers)), folder, "ring_noise",
                 ("noise_done",), cpu)
    nodes = dac_nodes(text, code)
    charged = tuple(filter_charge(f"xdac{value}", cap[0], 0.0)[0] for value in dac_codes(code))
    _, cpu = run(dac_start_deck(header, netlist, code, vr_mean, nodes, rest, cap, vdd), folder,
                 "dac_start", ("dac_start_done",) + charged, cpu)
    start = dac_start(folder / "dac_start.txt", nodes)
    _, cpu = run(dac_noise_deck(header, netlist, code, vr_mean, start), folder, "dac_noise",
                 ("dac_noise_done",), cpu)
    noise = read_noise((folder / "noise.txt").read_text(), len(instants), list(drivers))
    white, flicker = white_flicker(noise["freq"], noise["ring"])

    # Each source takes the ISF of its own side: the pull-up's noise moves charge from vr to
    # n1, the pull-down's from n1 to vss. The rest (gate and switch noise) is taken from vss.
    # The three stages are alike, so n1 stands for each node.
    rest_white = white[:, 0] - white[:, 1:].sum(axis=1)
    rest_flicker = np.maximum(flicker[:, 0] - flicker[:, 1:].sum(axis=1), 0.0)
    if np.any(rest_white < -1e-3 * white[:, 0]):
        raise RingNoiseError("the drivers' white noise exceeds the node's total")
    rest_white = np.maximum(rest_white, 0.0)
    isf, parts = {}, {}
    for k, side in enumerate(SIDES):
        pick = np.arange(k, KICKS, 2)
        columns = [1 + i for i, dev in enumerate(drivers) if drivers[dev] == side]
        side_white, side_flicker = white[pick][:, columns], flicker[pick][:, columns]
        if side == "vss":
            side_white = np.column_stack([side_white, rest_white[pick]])
            side_flicker = np.column_stack([side_flicker, rest_flicker[pick]])
        order = np.argsort(steps["phase"][pick])
        isf[side] = dict(phase=steps["phase"][pick][order], gamma=gamma[pick][order])
        parts[side] = jitter.ring_coefficients(steps["phase"][pick], gamma[pick], side_white,
                                               side_flicker, q_max)
    a2 = sum(p["a2_hz"] for p in parts.values())
    a3 = sum(p["a3_hz2"] for p in parts.values())
    ring = dict(a2_hz=a2, a3_hz2=a3, corner_hz=a3 / a2, l_1mhz_dbc=jitter.l_dbc(1e6, a2, a3))

    # the DAC's own noise, as its .noise gives it
    dac, table, l_1mhz = None, None, ring["l_1mhz_dbc"]
    if fine_hz_per_code is not None:
        current = noise["dac_current"]
        if not {0, 1023, code} <= set(current):
            raise RingNoiseError("the DAC's currents were not printed")
        lsb = (current[1023] - current[0]) / 1023
        if not lsb > 0:
            raise RingNoiseError(f"DAC LSB current {lsb:g} A")
        table = jitter.supply_spectrum(noise["dac_freq"], noise["dac"], fine_hz_per_code / lsb)
        at_1mhz = float(jitter.tabulated(1e6, table)[0])
        dac = dict(table, psd_a2hz=noise["dac"], hz_per_amp=fine_hz_per_code / lsb,
                   l_1mhz_dbc=10 * math.log10(at_1mhz), lsb_a=lsb, current_a=current[code],
                   i_1mhz_a=float(np.sqrt(jitter.tabulated(1e6, dict(freq_hz=noise["dac_freq"],
                                                                     l_ssb=noise["dac"]))[0])))
        l_1mhz = 10 * math.log10(float(jitter.dco_l(1e6, dict(a2_hz=a2, a3_hz2=a3, l_table=table))[0]))
        with open(folder / "dac_table.txt", "w") as fh:
            fh.write(f"# f_hz noise_a2hz l_dbc, the DAC's noise into vr at code {code} and its L(f) "
                     f"through {dac['hz_per_amp']:.6g} Hz/A (written by benches/model/ring_noise.py)\n")
            fh.writelines(f"{f:.6e} {n:.6e} {10 * math.log10(v):.3f}\n"
                          for f, n, v in zip(table["freq_hz"], noise["dac"], table["l_ssb"]))

    return dict(
        label=jitter.LABEL, band=band, code=code, f_osc_hz=1 / steps["period"],
        a2_hz=a2, a3_hz2=a3, l_table=table, l_1mhz_dbc=l_1mhz, corner_hz=a3 / a2,
        ring=ring, sides=parts, dac=dac, dac_included=dac is not None, isf=isf,
        c_node_f=c_node, swing_v=swing, q_max_c=q_max, dq_c=dq, kick_share=dq / q_max,
        vr_mean_v=vr_mean, level_v=level, fit_residual_s=steps["residual_rms"],
        cpu_s=cpu,
    )
