# ----------------------------------------------------------------------------------------------
# tdc_transfer.py  TDC transfer near the operating point, from crossing times
# ----------------------------------------------------------------------------------------------
"""Figures of the tdc bench from the conversions that benches/tdc.sp prints, and the widest
code of the model bench's sweep through zero.

Every function raises ``TransferError`` (a ``ValueError``) when its input is missing, garbled or
does not decide the figure; none returns 0 or NaN for "could not tell".
"""

import math
import re
from dataclasses import dataclass

BIAS = 3            # Vernier codes built in below a zero residue
ARBITERS = 24       # q_f width; the last ARBITERS lag nodes are the arbiters' inputs
TOP_COUNT = 34      # largest count(q_c) with a residue tap
ABSURD_PS = 2000.0  # half the reference period: a real interval or lag is shorter, a missing edge
                    # reads the preset 1 s or a crossing of another conversion, about 4 ns off
EARLY_PS = 100.0    # a lag this large after the crossing is a node still settling from a clear

# Conversion roles, by index in the deck
ROLES = {0: "zero", 1: "pair", 2: "pair", 3: "prev", 4: "range", 5: "lead"}
ZERO, PREV, RANGE = 0, 3, 4


class TransferError(ValueError):
    """Missing, garbled or undecided input."""


@dataclass
class Conversion:
    k: int
    dt: float
    prev: int
    nc: int
    nf: int
    nc2: int
    nf2: int
    lead: int
    din: float
    res: float
    lags: list
    unfinished: str = ""    # why the conversion did not finish in the reference cycle

    @property
    def role(self):
        return ROLES[self.k]


# ---- parsing ----------------------------------------------------------------------------------

_CPU = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)")


def _numbers(fields, line):
    try:
        values = [float(x) for x in fields]
    except ValueError:
        raise TransferError(f"not numeric: {line!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise TransferError(f"not finite: {line!r}")
    return values


def parse(text):
    """Return (conversions by index, coarse step in ps, CPU seconds) from the deck's log.

    The deck prints, for each conversion K,
        tdcrun K DT_PS TAP_PREV NC NF NC2 NF2 LEAD DIN_PS RES_PS
        tdclag K L0 .. L24
    then ``coarse_step_ps = X``, and ngspice's ``rusage all`` gives the CPU time.
    """
    runs, lags, tau, cpu = {}, {}, None, None
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "tdcfail":
            raise TransferError(f"the deck could not run a conversion: {line!r}")
        if f[0] == "tdcrun":
            if len(f) != 11:
                raise TransferError(f"tdcrun line with {len(f)} fields: {line!r}")
            v = _numbers(f[1:], line)
            k = int(v[0])
            if k != v[0] or k not in ROLES:
                raise TransferError(f"tdcrun index {f[1]!r} unknown")
            if k in runs:
                raise TransferError(f"conversion {k} printed twice")
            runs[k] = v[1:]
        elif f[0] == "tdclag":
            if len(f) < 3 + ARBITERS:
                raise TransferError(f"tdclag line with {len(f)} fields: {line!r}")
            v = _numbers(f[1:], line)
            k = int(v[0])
            if k != v[0] or k not in ROLES:
                raise TransferError(f"tdclag index {f[1]!r} unknown")
            if k in lags:
                raise TransferError(f"lags of conversion {k} printed twice")
            lags[k] = v[1:]
        elif f[0] == "coarse_step_ps":
            if len(f) != 3 or f[1] != "=":
                raise TransferError(f"coarse_step_ps line garbled: {line!r}")
            tau = _numbers(f[2:], line)[0]
        else:
            m = _CPU.match(line)
            if m:
                cpu = _numbers([m.group(1)], line)[0]

    missing = sorted(set(ROLES) - set(runs)) + sorted(set(ROLES) - set(lags))
    if missing:
        raise TransferError(f"conversions missing: {sorted(set(missing))}")
    if len({len(v) for v in lags.values()}) != 1:
        raise TransferError("tdclag lines of different lengths")
    if tau is None or not tau > 0:
        raise TransferError("no valid coarse_step_ps")
    if cpu is None or not cpu > 0:
        raise TransferError("no CPU time in the log")

    convs = {}
    for k, v in runs.items():
        c = Conversion(k, v[0], int(v[1]), int(round(v[2])), int(round(v[3])), int(round(v[4])),
                       int(round(v[5])), int(round(v[6])), v[7], v[8], lags[k])
        if c.lead not in (0, 1) or c.prev not in (0, 1):
            raise TransferError(f"conversion {k}: lead or tap_prev not 0/1")
        if abs(c.din) > ABSURD_PS:
            raise TransferError(f"conversion {k}: a start or stop edge is missing")
        late = ""
        if abs(c.res) > ABSURD_PS:
            late = "a residue edge is missing"
        elif any(abs(x) > ABSURD_PS for x in c.lags):
            late = "a Vernier line stopped"
        if late and k != RANGE:
            raise TransferError(f"conversion {k}: {late}")
        if k == RANGE and not late and c.nf2 == 0:
            late = "its fine code was still 0 at ref falling"     # the bias alone reads 3
        c.unfinished = late
        convs[k] = c
    if convs[PREV].prev != 1 or any(c.prev for k, c in convs.items() if k != PREV):
        raise TransferError(f"tap_prev must be high in conversion {PREV} alone")
    return convs, tau, cpu


# ---- the Vernier from its lags ----------------------------------------------------------------

def arbiter_lags(c):
    """Lag f - s (ps) at every arbiter's inputs."""
    return c.lags[-ARBITERS:]


def position(c, res=None):
    """Continuous Vernier code at residue `res` (default the conversion's own), from the
    conversion's lags, which move one for one with the residue: floor(position) is the code an
    ideal arbiter reads, and the position grows by one a stage, linearly within the stage."""
    shift = 0.0 if res is None else res - c.res
    a = [x + shift for x in arbiter_lags(c)]
    n = next((i for i, x in enumerate(a) if x <= 0), ARBITERS)
    if any(0 < x < EARLY_PS for x in a[n:]):
        raise TransferError(f"conversion {c.k}: the Vernier's lag changes sign more than once")
    if n == ARBITERS:
        raise TransferError(f"conversion {c.k}: the Vernier is saturated")
    if n == 0:
        below = c.lags[-ARBITERS - 1] + shift
        if below <= 0:
            raise TransferError(f"conversion {c.k}: the residue is below the Vernier's bias")
        return below / (below - a[0])
    return n + a[n - 1] / (a[n - 1] - a[n])


def vernier_step(c):
    """The Vernier's LSB (ps) from one conversion: the mean delay difference of the stages between
    arbiter 0 and the last arbiter. Every stage must read a step, so a line that was still
    settling from the clear, or a swapped pair of lines, leaves it undecided."""
    a = arbiter_lags(c)
    steps = [x - y for x, y in zip(a, a[1:])]
    bad = [i + 1 for i, d in enumerate(steps) if not 0 < d < EARLY_PS]
    if bad:
        raise TransferError(f"conversion {c.k}: no stage step read at arbiters {bad}")
    return sum(steps) / len(steps)


# ---- figures ----------------------------------------------------------------------------------

def coarse_weight(convs):
    """R and the Vernier step at large residues, from tap_prev: the replica cell that tap_prev
    adds to the residue, in ps at the Vernier's inputs and in codes. The tap_prev-low residue is
    taken from the pair's conversion with the same count, moved by the difference of stop - start
    at the TDC, since within one count the residue follows the interval one for one. So a pair
    member that read its count one short does not decide R."""
    p = convs[PREV]
    same = [c for c in convs.values() if c.role == "pair" and c.nc == p.nc]
    if not same:
        raise TransferError("no tap_prev-low conversion with the tap_prev conversion's count")
    n = min(same, key=lambda c: abs(c.dt - p.dt))
    base = n.res + (p.din - n.din)
    added = p.res - base
    codes = position(p) - position(p, base)
    if codes <= 0 or added <= 0:
        raise TransferError("tap_prev did not add to the residue")
    return codes, added / codes, p.nf - n.nf


def widest_code(points, lsb):
    """Widest code of a sweep through zero, in LSB: over neighbouring conversions, the span of dt
    that one code of the continuous reading takes. points: (dt, reading in codes) pairs, five or
    more and both signs of dt; lsb in the unit of dt."""
    pts = sorted(points)
    if len(pts) < 5 or not pts[0][0] < 0 < pts[-1][0]:
        raise TransferError("the sweep needs 5 conversions or more, of both signs")
    if not all(math.isfinite(v) for p in pts for v in p) or not lsb > 0:
        raise TransferError("a sweep reading or the LSB is not a positive finite number")
    worst = 0.0
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if not (x1 > x0 and y1 > y0):
            raise TransferError(f"the reading does not grow from dt {x0:g} to {x1:g}")
        worst = max(worst, (x1 - x0) / (y1 - y0) / lsb)
    return worst


def code(c, ratio):
    """The logic's reading at ref falling, signed by lead."""
    mag = c.nc2 * ratio + c.nf2 - BIAS
    return mag if c.lead else -mag


def nonmono(convs, ratio):
    """Falling steps of the signed code over the conversions with tap_prev low, in order of dt."""
    pts = sorted((c.dt, code(c, ratio)) for c in convs.values() if not c.prev)
    return sum(1 for (_, y0), (_, y1) in zip(pts, pts[1:]) if y1 < y0)


def slip(convs, tau):
    """Largest departure, in coarse steps, of stop - start - count*tau - residue from its median:
    a residue taken from the wrong tap departs by about one."""
    offs = sorted(c.din - (c.nc2 - c.prev) * tau - c.res for c in convs.values())
    mid = offs[len(offs) // 2]
    return max(abs(x - mid) for x in offs) / tau


def lead_ok(convs):
    """lead is 1 where ref reached the flops first (dt + D > 0) and 0 where div did."""
    d = convs[ZERO].din
    first_ref = [c for c in convs.values() if c.dt + d > 5.0]
    first_div = [c for c in convs.values() if c.dt + d < -5.0]
    if not first_ref or not first_div:
        raise TransferError("lead needs conversions with either edge first at the flops")
    return int(all(c.lead == 1 for c in first_ref) and all(c.lead == 0 for c in first_div))


def figures(text, undecided=None):
    """Every figure of the bench. A garbled or incomplete log raises TransferError; a figure that
    the conversions do not decide is left out and its reason added to `undecided`."""
    convs, tau, cpu = parse(text)
    undecided = [] if undecided is None else undecided
    f = {}

    # A range conversion that did not finish in the cycle (its stop comes too late) leaves the
    # range undecided, and the figures over every conversion are taken over the others.
    done = {k: c for k, c in convs.items() if not c.unfinished}

    def put(names, fn):
        try:
            values = fn()
        except TransferError as exc:
            undecided.append(f"{', '.join(names)}: {exc}")
            return
        f.update(zip(names, values))

    zero = convs[ZERO]
    put(("fine_step_ps",), lambda: (vernier_step(zero),))
    put(("ratio_r", "lsb_ps", "prev_codes"), lambda: coarse_weight(convs))
    ratio, lsb = f.get("ratio_r"), f.get("lsb_ps")
    if ratio is not None:
        def offset():
            if zero.lead != 1:
                raise TransferError("lead low at dt = 0: the delay in div does not cover it")
            at_zero = zero.nc * ratio + position(zero) - BIAS
            return at_zero, at_zero * lsb
        put(("offset_code", "offset_ps"), offset)
    f["pfd_delay_ps"] = zero.din
    put(("lead_ok",), lambda: (lead_ok(convs),))
    f["prev_code_max"] = convs[PREV].nf
    put(("position_mismatch",),
        lambda: (max(abs(math.floor(position(c)) - c.nf2) for c in done.values()),))

    low, high = sorted((c for c in convs.values() if c.role == "pair"), key=lambda c: c.nc)
    f["r1_boundaries_met"] = int(high.nc == low.nc + 1)
    f["r1_res_high_frac"] = low.res / tau
    f["r1_res_low_frac"] = high.res / tau
    if ratio is not None:
        f["r1_nonmono"] = nonmono(done, ratio)
    f["r1_slip_steps"] = slip(done, tau)

    # The range conversion is judged as the TDC register reads it on ref falling: at the top count
    # the interval alone is over 1 ns at ss, so its code may settle after the 1.5 ns reading.
    def top():
        r = convs[RANGE]
        if r.unfinished:
            raise TransferError(f"the range conversion did not finish in the cycle: {r.unfinished}")
        if r.nc2 != TOP_COUNT or r.lead != 1 or not 0 < r.nf2 < ARBITERS:
            raise TransferError(f"the range conversion read count {r.nc2}, code {r.nf2} at ref "
                                "falling, not the top count with a residue")
        return (r.dt, int(r.nc == r.nc2 and r.nf == r.nf2))
    put(("range_ps", "range_settled"), top)
    f["settled"] = int(all(c.nc == c.nc2 and c.nf == c.nf2 for c in convs.values() if c.role != "range"))
    f["cpu_s"] = cpu
    return f
