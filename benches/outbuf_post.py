# ----------------------------------------------------------------------------------------------
# outbuf_post.py  outbuf bench: gating edges, runts, the stop, CPU time
# ----------------------------------------------------------------------------------------------
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from angletick.bench_cpu import CpuError, ngspice_cpu, parse_cpu, parse_stat  # noqa: E402,F401

COLUMNS = ("time", "clk_out", "oe", "ckv", "en")
CLOSE_PERIODS = 2       # the gate's retiming flop and latch
RUNT_FRACTION = 0.4     # of the ckv period
QUIET_SWING = 0.1       # of the supply, ckv after its last crossing


class PostError(CpuError):
    pass


# ---- wave file
def read_wave(path):
    rows = []
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise PostError("cannot read %s: %s" % (path, exc))
    for line in lines:
        parts = line.split()
        if not parts:
            continue
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            if rows:
                raise PostError("garbled line in %s: %r" % (path, line))
            continue
        if len(vals) != len(COLUMNS):
            raise PostError("expected %d columns (%s), got %d"
                            % (len(COLUMNS), " ".join(COLUMNS), len(vals)))
        if any(v != v or abs(v) == float("inf") for v in vals):
            raise PostError("not a number in %s: %r" % (path, line))
        rows.append(vals)
    if len(rows) < 10:
        raise PostError("%s holds %d samples" % (path, len(rows)))

    # ngspice may repeat its last time point, so the later sample is kept
    dedup = []
    for r in rows:
        if dedup and r[0] == dedup[-1][0]:
            dedup[-1] = r
        elif dedup and r[0] < dedup[-1][0]:
            raise PostError("time goes back in %s" % path)
        else:
            dedup.append(r)
    return tuple([r[k] for r in dedup] for k in range(len(COLUMNS)))


# ---- crossings
def crossings(t, v, level):
    """Crossings of level, linearly interpolated: (time, +1 rising or -1 falling)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            x = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            out.append((x, 1 if b >= 0 else -1))
    return out


def clock_period(t, ckv, level, before=None):
    """Median ckv period from its rising edges (before a time, if given), and its first rise."""
    rises = [x for x, s in crossings(t, ckv, level) if s > 0]
    if not rises:
        raise PostError("ckv never rises")
    running = [x for x in rises if before is None or x < before]
    if len(running) < 3:
        raise PostError("ckv has %d rising edges" % len(running))
    d = sorted(b - a for a, b in zip(running, running[1:]))
    return d[len(d) // 2], rises[0]


# ---- gating
def off_windows(t, oe, level, period, first_clock):
    """Spans where oe has been low for more than the gate's closing time."""
    xs = crossings(t, oe, level)
    if not any(s > 0 for _, s in xs) or not any(s < 0 for _, s in xs):
        raise PostError("oe must rise and fall in the record")
    wins = []
    if oe[0] < level:
        end = next(x for x, s in xs if s > 0)
        wins.append((first_clock + CLOSE_PERIODS * period, end))
    for i, (x, s) in enumerate(xs):
        if s < 0:
            nxt = [y for y, s2 in xs[i + 1:] if s2 > 0]
            wins.append((x + CLOSE_PERIODS * period, nxt[0] if nxt else t[-1]))
    return [(a, b) for a, b in wins if b > a]


def edges_off(clk_x, wins):
    return sum(1 for x, s in clk_x if s > 0 and any(a <= x <= b for a, b in wins))


def shortest_pulse(clk_x, t_from):
    """Shortest whole pulse (between two successive crossings) starting at t_from or later."""
    w = [b[0] - a[0] for a, b in zip(clk_x, clk_x[1:]) if a[0] >= t_from]
    return min(w) if w else None


# ---- the stop
def last_fall(t, v, level, name):
    """Time of the last fall of a control line that stays low to the end of the record."""
    xs = crossings(t, v, level)
    falls = [x for x, s in xs if s < 0]
    if not falls:
        raise PostError("%s never falls" % name)
    if xs[-1][1] > 0 or v[-1] >= level:
        raise PostError("%s is not low at the end of the record" % name)
    return falls[-1]


def stop_reading(t, clk, oe, ckv, en, vdd, period):
    """The wait, the ring's stop, the narrowest clk_out pulse, the clk_out rising edges after the
    gate closed and clk_out's level at rest."""
    half = vdd / 2
    oe_fall = last_fall(t, oe, half, "oe")
    en_fall = last_fall(t, en, half, "en")

    ckv_x = crossings(t, ckv, half)
    if not ckv_x:
        raise PostError("ckv never crosses half the supply")
    ckv_last = ckv_x[-1][0]
    if ckv_last < en_fall:
        raise PostError("ckv stopped %.1f ps before en fell" % ((en_fall - ckv_last) / 1e-12))
    tail_from = ckv_last + period
    if t[-1] - tail_from < period:
        raise PostError("the ring has not stopped %.0f ps before the end of the record"
                        % (2 * period / 1e-12))
    tail = [v for x, v in zip(t, ckv) if x >= tail_from]
    if max(tail) - min(tail) > QUIET_SWING * vdd:
        raise PostError("ckv still swings %.3f V after its last crossing" % (max(tail) - min(tail)))

    # Pulses that end after the first of the two falls, the one cut by it included. clk_out's
    # last level counts as a pulse to the end of the record, so a clock left high still reads.
    start = min(oe_fall, en_fall)
    clk_x = crossings(t, clk, half)
    if not clk_x:
        raise PostError("clk_out never crosses half the supply")
    ends = [x for x, _ in clk_x[1:]] + [t[-1]]
    narrowest = min(b - a for (a, _), b in zip(clk_x, ends) if b > start)

    closed = oe_fall + CLOSE_PERIODS * period
    return {
        "stop_wait_ns": (en_fall - oe_fall) / 1e-9,
        "stop_ring_ps": (ckv_last - en_fall) / 1e-12,
        "stop_pulse_min_ps": narrowest / 1e-12,
        "stop_pulse_min_frac": narrowest / period,
        "stop_edges": sum(1 for x, s in clk_x if s > 0 and x >= closed),
        "stop_rest_high": 1 if clk[-1] >= half else 0,
    }


def evaluate(t, clk, oe, ckv, en, vdd):
    if not vdd or vdd <= 0:
        raise PostError("no supply voltage")
    half = vdd / 2
    en_x = crossings(t, en, half)
    en_fall = [x for x, s in en_x if s < 0]
    period, first = clock_period(t, ckv, half, before=en_fall[-1] if en_fall else None)
    wins = off_windows(t, oe, half, period, first)
    cx = crossings(t, clk, half)
    if not any(s > 0 for x, s in cx):
        raise PostError("clk_out never rises")
    oe_rise = next(x for x, s in crossings(t, oe, half) if s > 0)
    sp = shortest_pulse(cx, oe_rise - CLOSE_PERIODS * period)
    if sp is None:
        raise PostError("no whole clk_out pulse after enable")
    res = {
        "edges_off": edges_off(cx, wins),
        "runt": 1 if sp < RUNT_FRACTION * period else 0,
        "pulse_min_pct": 100.0 * sp / period,
        "period_ps": period / 1e-12,
    }
    res.update(stop_reading(t, clk, oe, ckv, en, vdd, period))
    return res


# ---- figures
FORMATS = (("edges_off", "%d"), ("runt", "%d"), ("pulse_min_pct", "%.2f"), ("period_ps", "%.2f"),
           ("stop_wait_ns", "%.3f"), ("stop_ring_ps", "%.1f"), ("stop_pulse_min_ps", "%.2f"),
           ("stop_pulse_min_frac", "%.4f"), ("stop_edges", "%d"), ("stop_rest_high", "%d"))


def main(argv=None):
    argv = sys.argv if argv is None else argv
    if argv[1:] == ["cpu"]:
        try:
            pid, cpu = ngspice_cpu()
        except CpuError as exc:
            print("outbuf_post: %s" % exc)
            return 1
        print("ngspice cpu: %.2f s, process %d" % (cpu, pid))
        return 0
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        print("outbuf_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        res = evaluate(*read_wave(os.path.join(run, "outbuf_wave.txt")), vdd=float(vdd))
        try:
            with open(os.path.join(run, "run.log"), encoding="utf-8", errors="replace") as f:
                cpu = parse_cpu(f.read())
        except OSError as exc:
            raise PostError("cannot read run.log: %s" % exc)
    except (PostError, ValueError) as exc:
        print("outbuf_post: %s" % exc, file=sys.stderr)
        return 1
    for name, fmt in FORMATS:
        print(("%s = " + fmt) % (name, res[name]))
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
