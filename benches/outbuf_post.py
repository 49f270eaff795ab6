# ----------------------------------------------------------------------------------------------
# outbuf_post.py  outbuf bench: gating edges, runts and CPU time
# ----------------------------------------------------------------------------------------------
"""The deck (benches/outbuf.sp) writes outbuf_wave.txt in the run folder: a header line, then
columns time, v(clk_out), v(oe), v(ckv). Crossings are taken at half the supply, linearly
interpolated.

edges_off  rising edges of clk_out while oe has been low for more than two ckv periods (from two
           periods after oe fell, or after the first ckv rising edge for the span at the start of
           the record, to the end of the span)
runt       1 if any whole clk_out pulse (high or low, between two crossings) that starts two ckv
           periods before oe first rises, or later, is shorter than 40% of the ckv period. Pulses
           during power-up are not judged: the retiming flop starts in either state, and the
           clock may still be starting.
cpu_s      from the "ngspice cpu" line of run.log, which `outbuf_post.py cpu` prints when the deck
           runs it at the end of its control block

Anything missing or garbled exits non-zero, so the run fails rather than printing a figure.
"""
import math
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from angletick.bench_cpu import CpuError, ngspice_cpu, parse_cpu, parse_stat  # noqa: E402,F401


class PostError(CpuError):
    pass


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
            continue  # the header
        if len(vals) != 4:
            raise PostError("expected 4 columns (time clk_out oe ckv), got %d" % len(vals))
        rows.append(vals)
    if len(rows) < 10:
        raise PostError("%s holds %d samples" % (path, len(rows)))
    # ngspice may repeat its last time point: a repeated time keeps the later sample
    dedup = []
    for r in rows:
        if dedup and r[0] == dedup[-1][0]:
            dedup[-1] = r
        elif dedup and r[0] < dedup[-1][0]:
            raise PostError("time goes back in %s" % path)
        else:
            dedup.append(r)
    rows = dedup
    t = [r[0] for r in rows]
    return t, [r[1] for r in rows], [r[2] for r in rows], [r[3] for r in rows]


def crossings(t, v, level):
    """Rising and falling crossings of level, linearly interpolated: lists of (time, +1 or -1)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            x = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            out.append((x, 1 if b >= 0 else -1))
    return out


def clock_period(t, ckv, level):
    rises = [x for x, s in crossings(t, ckv, level) if s > 0]
    if len(rises) < 3:
        raise PostError("ckv has %d rising edges" % len(rises))
    d = sorted(b - a for a, b in zip(rises, rises[1:]))
    return d[len(d) // 2], rises[0]


def off_windows(t, oe, level, period, first_clock):
    """Spans where oe has been low for more than two ckv periods."""
    xs = crossings(t, oe, level)
    if not any(s > 0 for _, s in xs) or not any(s < 0 for _, s in xs):
        raise PostError("oe must rise and fall in the record")
    wins = []
    if oe[0] < level:
        end = next(x for x, s in xs if s > 0)
        wins.append((first_clock + 2 * period, end))
    for i, (x, s) in enumerate(xs):
        if s < 0:
            nxt = [y for y, s2 in xs[i + 1:] if s2 > 0]
            wins.append((x + 2 * period, nxt[0] if nxt else t[-1]))
    return [(a, b) for a, b in wins if b > a]


def edges_off(clk_x, wins):
    return sum(1 for x, s in clk_x if s > 0 and any(a <= x <= b for a, b in wins))


def shortest_pulse(clk_x, t_from):
    """Width of the shortest whole pulse (between two successive crossings) starting at t_from or
    later; None if there is none."""
    w = [b[0] - a[0] for a, b in zip(clk_x, clk_x[1:]) if a[0] >= t_from]
    return min(w) if w else None


def evaluate(t, clk, oe, ckv, vdd):
    if not vdd or vdd <= 0:
        raise PostError("no supply voltage")
    half = vdd / 2
    period, first = clock_period(t, ckv, half)
    wins = off_windows(t, oe, half, period, first)
    cx = crossings(t, clk, half)
    if not any(s > 0 for x, s in cx):
        raise PostError("clk_out never rises")
    oe_rise = next(x for x, s in crossings(t, oe, half) if s > 0)
    sp = shortest_pulse(cx, oe_rise - 2 * period)
    if sp is None:
        raise PostError("no whole clk_out pulse after enable")
    return {
        "edges_off": edges_off(cx, wins),
        "runt": 1 if sp < 0.4 * period else 0,
        "pulse_min_pct": 100.0 * sp / period,
    }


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
    print("edges_off = %d" % res["edges_off"])
    print("runt = %d" % res["runt"])
    print("pulse_min_pct = %.2f" % res["pulse_min_pct"])
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
