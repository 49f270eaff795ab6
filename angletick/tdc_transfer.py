# ----------------------------------------------------------------------------------------------
# tdc_transfer.py  TDC transfer near the operating point, from crossing times
# ----------------------------------------------------------------------------------------------
"""Figures of the tdc bench from the conversions that benches/tdc.sp prints.

Every function raises ``TransferError`` (a ``ValueError``) when its input is missing, garbled or
does not decide the figure; none returns 0 or NaN for "could not tell".
"""

import math
import re
from dataclasses import dataclass

BIAS = 3            # Vernier codes built in below a zero residue
ARBITERS = 24       # q_f width; the last ARBITERS lag nodes are the arbiters' inputs
TOP_COUNT = 34      # largest count(q_c) with a residue tap
SWEEP_PS = 10.0     # the sweep around the operating point spans |dt| <= SWEEP_PS
SWEEP_MIN = 5       # conversions the sweep needs
ABSURD_PS = 2000.0  # half the reference period: a real interval or lag is shorter, a missing edge
                    # reads the preset 1 s or a crossing of another conversion, about 4 ns off
EARLY_PS = 100.0    # a lag this large after the crossing is a node still settling from a clear

# Conversion roles, by index in the deck
ROLES = {0: "sweep", 1: "sweep", 2: "sweep", 3: "sweep", 4: "sweep",
         5: "pair", 6: "pair", 7: "prev", 8: "range", 9: "lead"}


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
        tdclag K L0 .. L27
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
        if abs(c.din) > ABSURD_PS or abs(c.res) > ABSURD_PS:
            raise TransferError(f"conversion {k}: a start, stop or residue edge is missing")
        if any(abs(x) > ABSURD_PS for x in c.lags):
            raise TransferError(f"conversion {k}: a Vernier line stopped")
        convs[k] = c
    if convs[7].prev != 1 or any(c.prev for k, c in convs.items() if k != 7):
        raise TransferError("tap_prev must be high in conversion 7 alone")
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


def stage_steps(convs):
    """Mean delay difference of every stage (ps), index i for code i + 1, over the conversions
    whose lags fall through that stage; index -1 (last item) is the stage before arbiter 0.
    A node whose edge came early (a line still settling from the clear) is left out."""
    sums, counts = [0.0] * ARBITERS, [0] * ARBITERS
    for c in convs:
        a = arbiter_lags(c)
        pairs = [(a[i], a[i + 1]) for i in range(ARBITERS - 1)] + [(c.lags[-ARBITERS - 1], a[0])]
        for i, (x, y) in enumerate(pairs):
            if 0 < x - y < EARLY_PS:
                sums[i] += x - y
                counts[i] += 1
    if not all(counts):
        raise TransferError("a Vernier stage has no reading")
    return [s / n for s, n in zip(sums, counts)]


# ---- fits -------------------------------------------------------------------------------------

def fit_line(xs, ys):
    """Least squares y = a + b x; three points or more, with a spread in x."""
    n = len(xs)
    if n < 3 or n != len(ys):
        raise TransferError(f"a fit needs 3 or more points, got {n}")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise TransferError("no spread in x")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


# ---- figures ----------------------------------------------------------------------------------

def coarse_weight(convs, tau):
    """R and the Vernier step at large residues, from tap_prev: the replica cell that tap_prev
    adds to the residue, in ps at the Vernier's inputs and in codes. The tap_prev-low residue at
    the same dt comes from the nearest conversion with the same count, moved by the sweep's
    slope, so a misread conversion at that dt does not decide it."""
    p = convs[7]
    same = [c for c in convs.values() if not c.prev and c.nc == p.nc and c.role != "range"]
    if not same:
        raise TransferError("no tap_prev-low conversion with the tap_prev conversion's count")
    n = min(same, key=lambda c: abs(c.dt - p.dt))
    s = sweep(convs)
    _, slope = fit_line([c.dt for c in s], [c.res + c.nc * tau for c in s])
    base = n.res + slope * (p.dt - n.dt)
    added = p.res - base
    codes = position(p) - position(p, base)
    if codes <= 0 or added <= 0:
        raise TransferError("tap_prev did not add to the residue")
    return codes, added / codes, p.nf - n.nf


def sweep(convs):
    """The operating-point conversions, ordered by dt: both signs, SWEEP_MIN or more."""
    s = sorted((c for c in convs.values() if c.role == "sweep"), key=lambda c: c.dt)
    if len(s) < SWEEP_MIN or s[0].dt >= 0 or s[-1].dt <= 0:
        raise TransferError(f"the sweep needs {SWEEP_MIN} conversions of both signs")
    if any(abs(c.dt) > SWEEP_PS for c in s):
        raise TransferError("a sweep conversion lies outside the sweep")
    if any(c.lead != 1 for c in s):
        raise TransferError("lead fell in the sweep: the delay in div does not cover it")
    return s


def gain(convs, ratio):
    """Codes per ps of dt through the operating point and the code at dt = 0 (bias included)."""
    s = sweep(convs)
    a, b = fit_line([c.dt for c in s], [c.nc * ratio + position(c) for c in s])
    if b <= 0:
        raise TransferError(f"the code does not grow with dt (slope {b})")
    return b, a


def flat_max(convs, tau, lsb):
    """Widest code near the operating point, in LSB: the stage step of every code that the sweep
    passes through, over the residue's local slope against dt between neighbouring conversions.
    Across a coarse boundary only the two conversions' own codes are taken, because the count's
    step there is judged by R and the R1 pair."""
    s = sweep(convs)
    steps = stage_steps(list(convs.values()))
    worst = 0.0
    for c0, c1 in zip(s, s[1:]):
        slope = ((c1.res + c1.nc * tau) - (c0.res + c0.nc * tau)) / (c1.dt - c0.dt)
        if slope <= 0:
            raise TransferError(f"the residue does not grow between {c0.dt} and {c1.dt} ps")
        lo, hi = math.floor(position(c0)), math.floor(position(c1))
        codes = range(lo, hi + 1) if c0.nc == c1.nc else (lo, hi)
        for n in codes:
            worst = max(worst, steps[n - 1] / slope / lsb)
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
    d = convs[0].din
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

    def put(names, fn):
        try:
            values = fn()
        except TransferError as exc:
            undecided.append(f"{', '.join(names)}: {exc}")
            return
        f.update(zip(names, values))

    put(("ratio_r", "lsb_ps", "prev_codes"), lambda: coarse_weight(convs, tau))
    ratio, lsb = f.get("ratio_r"), f.get("lsb_ps")
    if ratio is not None:
        def zero():
            g, at_zero = gain(convs, ratio)
            return 1.0 / g, g * lsb, flat_max(convs, tau, lsb), at_zero - BIAS, (at_zero - BIAS) * lsb
        put(("fine_step_ps", "gain_zero_ratio", "flat_max_lsb", "offset_code", "offset_ps"), zero)
    f["pfd_delay_ps"] = convs[0].din
    put(("lead_ok",), lambda: (lead_ok(convs),))
    f["prev_code_max"] = convs[7].nf
    put(("position_mismatch",),
        lambda: (max(abs(math.floor(position(c)) - c.nf2) for c in convs.values()),))

    low, high = sorted((convs[5], convs[6]), key=lambda c: c.nc)
    f["r1_boundaries_met"] = int(high.nc == low.nc + 1)
    f["r1_res_high_frac"] = low.res / tau
    f["r1_res_low_frac"] = high.res / tau
    if ratio is not None:
        f["r1_nonmono"] = nonmono(convs, ratio)
    f["r1_slip_steps"] = slip(convs, tau)

    # The range conversion is judged as the TDC register reads it on ref falling: at the top count
    # the interval alone is over 1 ns at ss, so its code may settle after the 1.5 ns reading.
    def top():
        r = convs[8]
        if r.nc2 != TOP_COUNT or r.lead != 1 or not 0 < r.nf2 < ARBITERS:
            raise TransferError(f"the range conversion read count {r.nc2}, code {r.nf2} at ref "
                                "falling, not the top count with a residue")
        return (r.dt, int(r.nc == r.nc2 and r.nf == r.nf2))
    put(("range_ps", "range_settled"), top)
    f["settled"] = int(all(c.nc == c.nc2 and c.nf == c.nf2 for c in convs.values() if c.role != "range"))
    f["cpu_s"] = cpu
    return f
