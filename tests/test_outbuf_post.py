# ----------------------------------------------------------------------------------------------
# test_outbuf_post.py  outbuf bench post script on made-up waves
# ----------------------------------------------------------------------------------------------
import bisect
import os
import shutil
import subprocess
import sys

import pytest

from angletick.bench_cpu import CpuError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
with open(os.path.join(CASES, "outbuf_post", "run_tail.log")) as _f:
    TAIL = _f.read()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import outbuf_post as op  # noqa: E402

VDD = 0.7
T = 250e-12
STEP = 1e-12
EDGE = 10e-12
OE_RISE = 1.3e-9
OE_FALL = 4.4e-9
WAIT = 8e-9
EN_FALL = OE_FALL + WAIT
RING_STOP = 150e-12
T_END = EN_FALL + 1e-9


# ---- made-up waves
def square(edges, t_end=T_END, start_high=False):
    """Samples of a trapezoid wave: edges is a list of (time, +1 rise / -1 fall)."""
    edges = sorted(edges)
    starts = [te for te, _ in edges]
    ts = [i * STEP for i in range(int(round(t_end / STEP)) + 1)]
    v = []
    for t in ts:
        k = bisect.bisect_left(starts, t) - 1
        if k < 0:
            v.append(VDD if start_high else 0.0)
            continue
        te, s = edges[k]
        before = (VDD if start_high else 0.0) if k == 0 else (VDD if edges[k - 1][1] > 0 else 0.0)
        after = VDD if s > 0 else 0.0
        frac = min(1.0, (t - te) / EDGE)
        v.append(before + (after - before) * frac)
    return ts, v


def clock_edges(t0, t1, duty=0.5, period=T):
    e, t = [], t0
    while t < t1:
        e += [(t, 1), (t + duty * period, -1)]
        t += period
    return e


def ring(stop=EN_FALL + RING_STOP):
    """ckv from 0.1 ns to its last fall before stop (75 ps after en falls), then low."""
    edges = [e for e in clock_edges(100e-12, stop) if e[0] < stop]
    if edges[-1][1] > 0:
        edges.pop()
    return edges


def wave(clk_edges, oe_fall=OE_FALL, en_fall=EN_FALL, ckv_edges=None, t_end=T_END):
    ts, ckv = square(ring() if ckv_edges is None else ckv_edges, t_end)
    _, oe = square([(OE_RISE, 1), (oe_fall, -1)], t_end)
    _, en = square([(-EDGE, 1)] + ([(en_fall, -1)] if en_fall is not None else []), t_end)
    _, clk = square(clk_edges, t_end)
    return ts, clk, oe, ckv, en


def gated(first=1.85e-9, last=4.85e-9, duty=0.5):
    """clk_out running from first to last (its last rise before last)."""
    return clock_edges(first, last, duty)


def stop_runt(t0, width):
    return [(t0, 1), (t0 + width, -1)]


# ---- gating: edges_off and runt
def test_clean_gating_known_answer():
    r = op.evaluate(*wave(gated()), vdd=VDD)
    assert r["edges_off"] == 0
    assert r["runt"] == 0
    # whole pulses are half a period: 50%, not 100% (period taken twice) nor 25% (half)
    assert r["pulse_min_pct"] == pytest.approx(50.0, abs=1.0)
    assert r["period_ps"] == pytest.approx(250.0, abs=0.5)


def test_duty_skew_shows_in_shortest_pulse():
    r = op.evaluate(*wave(gated(duty=0.45)), vdd=VDD)
    assert r["pulse_min_pct"] == pytest.approx(45.0, abs=1.0)
    assert r["runt"] == 0


def test_runt_at_enable_and_at_disable():
    e_on = [(1.85e-9, 1), (1.85e-9 + 0.3 * T, -1)] + clock_edges(1.85e-9 + T, 4.85e-9)
    r_on = op.evaluate(*wave(e_on), vdd=VDD)
    e_off = clock_edges(1.85e-9, 4.6e-9) + [(4.85e-9, 1), (4.85e-9 + 0.3 * T, -1)]
    r_off = op.evaluate(*wave(e_off), vdd=VDD)
    assert r_on["runt"] == 1 and r_off["runt"] == 1
    assert r_on["pulse_min_pct"] == pytest.approx(30.0, abs=1.0)
    assert r_off["pulse_min_pct"] == pytest.approx(30.0, abs=1.0)


def test_short_low_pulse_is_a_runt_too():
    e = clock_edges(1.85e-9, 3.0e-9) + [(3.1e-9, 1), (3.1e-9 + 0.5 * T, -1), (3.1e-9 + 0.7 * T, 1),
                                         (3.1e-9 + 1.2 * T, -1)] + clock_edges(3.6e-9, 4.85e-9)
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["runt"] == 1
    assert r["pulse_min_pct"] == pytest.approx(20.0, abs=1.0)


def test_forty_percent_boundary():
    assert op.evaluate(*wave(gated(duty=0.42)), vdd=VDD)["runt"] == 0
    assert op.evaluate(*wave(gated(duty=0.38)), vdd=VDD)["runt"] == 1


def test_edges_after_disable_counted_only_past_two_cycles():
    # oe falls at 4.4 ns; the window opens at 4.9 ns
    inside = gated() + [(5.2e-9, 1), (5.2e-9 + 0.5 * T, -1), (5.6e-9, 1), (5.6e-9 + 0.5 * T, -1)]
    r = op.evaluate(*wave(inside), vdd=VDD)
    assert r["edges_off"] == 2 and r["stop_edges"] == 2
    grace = gated()  # last rise at 4.6 ns, within two cycles of oe falling
    r = op.evaluate(*wave(grace), vdd=VDD)
    assert r["edges_off"] == 0 and r["stop_edges"] == 0


def test_edges_before_enable_counted():
    # an edge at 1.0 ns: oe low since the start, clock running since 0.1 ns
    e = [(1.0e-9, 1), (1.0e-9 + 0.5 * T, -1)] + gated()
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["edges_off"] == 1 and r["stop_edges"] == 0


def test_only_rising_edges_count():
    # clk_out rests high after disable and falls once inside the window: no rising edge there
    e = gated() + [(4.85e-9, 1), (5.3e-9, -1)]
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["edges_off"] == 0 and r["stop_edges"] == 0
    e = gated() + [(5.3e-9, 1), (5.3e-9 + 0.5 * T, -1)]
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["edges_off"] == 1 and r["stop_edges"] == 1


def test_period_from_ckv_not_clk_out():
    # clk_out at half the frequency of ckv: its pulses are a whole ckv period, 100%
    r = op.evaluate(*wave(clock_edges(1.85e-9, 4.85e-9, period=2 * T)), vdd=VDD)
    assert r["pulse_min_pct"] == pytest.approx(100.0, abs=1.0)
    assert r["stop_pulse_min_frac"] == pytest.approx(1.0, abs=0.01)


def test_power_up_pulse_not_judged_but_late_one_is():
    # a 20% pulse at 0.3 ns (power-up, oe rises at 1.3 ns) is not judged; at 0.9 ns it is
    early = [(0.3e-9, 1), (0.3e-9 + 0.2 * T, -1)] + gated()
    assert op.evaluate(*wave(early), vdd=VDD)["runt"] == 0
    late = [(0.9e-9, 1), (0.9e-9 + 0.2 * T, -1)] + gated()
    assert op.evaluate(*wave(late), vdd=VDD)["runt"] == 1


# ---- the stop: a clean one
def test_clean_stop_known_answer():
    r = op.evaluate(*wave(gated()), vdd=VDD)
    assert r["stop_wait_ns"] == pytest.approx(8.0, abs=0.002)
    assert r["stop_ring_ps"] == pytest.approx(75.0, abs=1.0)
    # the last whole pulses after oe falls are half a period: 125 ps and 0.5, not 250 ps or 1.0
    assert r["stop_pulse_min_ps"] == pytest.approx(125.0, abs=1.0)
    assert r["stop_pulse_min_frac"] == pytest.approx(0.5, abs=0.005)
    assert r["stop_edges"] == 0 and r["stop_rest_high"] == 0
    assert r["runt"] == 0


def test_stop_window_starts_at_oe_fall():
    # a 20% pulse that ends before oe falls is the gating's runt, not the stop's
    e = clock_edges(1.85e-9, 4.0e-9) + stop_runt(4.1e-9, 0.2 * T) + clock_edges(4.35e-9, 4.8e-9)
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["runt"] == 1
    assert r["stop_pulse_min_frac"] == pytest.approx(0.5, abs=0.005)


def test_slowing_ring_keeps_the_running_period():
    # the ring's last cycles after en falls are twice as long: the period is the running one
    slow = [e for e in ring(EN_FALL) if e[0] < EN_FALL]
    t = slow[-1][0] + T
    slow += [(t, 1), (t + T, -1), (t + 2 * T, 1), (t + 3 * T, -1)]
    r = op.evaluate(*wave(gated(), ckv_edges=slow, t_end=T_END + 1e-9), vdd=VDD)
    assert r["period_ps"] == pytest.approx(250.0, abs=0.5)
    assert r["stop_ring_ps"] == pytest.approx((t + 3 * T - EN_FALL) / 1e-12, abs=1.0)


# ---- the stop: runts
def test_runt_at_the_start_of_the_stop_window():
    # oe falls at 4.4 ns; the gate cuts the pulse after it to 20% of a period
    e = clock_edges(1.85e-9, 4.3e-9) + stop_runt(4.6e-9, 0.2 * T)
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["stop_pulse_min_ps"] == pytest.approx(50.0, abs=1.0)
    assert r["stop_pulse_min_frac"] == pytest.approx(0.2, abs=0.005)
    assert r["runt"] == 1 and r["stop_edges"] == 0


def test_runt_across_oe_fall():
    # a high pulse from 4.35 ns cut at 4.41 ns, ending just after oe falls
    e = clock_edges(1.85e-9, 4.3e-9) + stop_runt(4.35e-9, 0.24 * T)
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["stop_pulse_min_frac"] == pytest.approx(0.24, abs=0.005)


def test_runt_at_the_end_of_the_stop_window():
    # a 20% pulse at clk_out as the ring stops, 8 ns after oe fell
    e = gated() + stop_runt(EN_FALL + 100e-12, 0.2 * T)
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["stop_pulse_min_frac"] == pytest.approx(0.2, abs=0.005)
    assert r["stop_edges"] == 1 and r["runt"] == 1 and r["stop_rest_high"] == 0


@pytest.mark.parametrize("first, second, least", [(0.3, 0.2, 0.2), (0.2, 0.3, 0.2)])
def test_narrowest_of_two_runts_in_both_orders(first, second, least):
    e = clock_edges(1.85e-9, 4.3e-9) + stop_runt(4.6e-9, first * T) + \
        stop_runt(EN_FALL + 100e-12, second * T)
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["stop_pulse_min_frac"] == pytest.approx(least, abs=0.005)


def test_clock_left_high_at_the_stop():
    # clk_out rises as the ring stops and stays high: no whole pulse, but its rest is high
    e = gated() + [(EN_FALL + 100e-12, 1)]
    r = op.evaluate(*wave(e), vdd=VDD)
    assert r["stop_rest_high"] == 1 and r["stop_edges"] == 1
    # the gate open when the ring stops: the last pulse, begun before the gate closed, never ends
    e = clock_edges(1.85e-9, 4.3e-9) + [(4.35e-9, 1)]
    r = op.evaluate(*wave(e, en_fall=OE_FALL, ckv_edges=ring(OE_FALL + RING_STOP)), vdd=VDD)
    assert r["stop_rest_high"] == 1 and r["stop_edges"] == 0


def test_en_with_oe_reads_a_zero_wait():
    e = clock_edges(1.85e-9, 4.4e-9)
    r = op.evaluate(*wave(e, en_fall=OE_FALL, ckv_edges=ring(OE_FALL + RING_STOP)), vdd=VDD)
    assert r["stop_wait_ns"] == pytest.approx(0.0, abs=0.002)
    assert r["stop_ring_ps"] == pytest.approx(75.0, abs=1.0)
    assert r["stop_pulse_min_frac"] == pytest.approx(0.5, abs=0.005)


# ---- the stop: no reading
def test_en_that_never_falls_fails():
    with pytest.raises(op.PostError, match="en never falls"):
        op.evaluate(*wave(gated(), en_fall=None, ckv_edges=ring(T_END - 0.6e-9)), vdd=VDD)


def test_ring_that_never_stops_fails():
    running = [e for e in clock_edges(100e-12, T_END) if e[0] < T_END - 20e-12]
    with pytest.raises(op.PostError, match="not stopped"):
        op.evaluate(*wave(gated(), ckv_edges=running), vdd=VDD)


def test_record_cut_short_after_the_stop_fails():
    with pytest.raises(op.PostError, match="not stopped"):
        op.evaluate(*wave(gated(), t_end=EN_FALL + RING_STOP + 1.5 * T), vdd=VDD)
    r = op.evaluate(*wave(gated(), t_end=EN_FALL + RING_STOP + 2.2 * T), vdd=VDD)
    assert r["stop_rest_high"] == 0


def test_ring_that_stops_before_en_fails():
    with pytest.raises(op.PostError, match="before en fell"):
        op.evaluate(*wave(gated(), ckv_edges=ring(EN_FALL - 1e-9)), vdd=VDD)


def test_ckv_still_swinging_below_the_threshold_fails():
    ts, clk, oe, ckv, en = wave(gated())
    ckv = [v + (0.2 * VDD if (x > EN_FALL + 0.5e-9 and int(x / T) % 2) else 0.0)
           for x, v in zip(ts, ckv)]
    with pytest.raises(op.PostError, match="still swings"):
        op.evaluate(ts, clk, oe, ckv, en, vdd=VDD)


def test_oe_that_never_falls_fails():
    ts, clk, oe, ckv, en = wave(gated())
    with pytest.raises(op.PostError):
        op.evaluate(ts, clk, [VDD] * len(ts), ckv, en, vdd=VDD)


def test_dead_clock_fails():
    ts, clk, oe, ckv, en = wave(gated())
    with pytest.raises(op.PostError):
        op.evaluate(ts, [0.0] * len(ts), oe, ckv, en, vdd=VDD)
    with pytest.raises(op.PostError):
        op.evaluate(ts, clk, oe, [0.0] * len(ts), en, vdd=VDD)


# ---- the script
def write_wave(path, cols, header=True):
    with open(path, "w") as f:
        if header:
            f.write(" time v(clk_out) v(oe) v(ckv) v(en)\n")
        for row in zip(*cols):
            f.write(" ".join("%.6e" % x for x in row) + "\n")


def run_main(tmp_path, vdd="0.7", log=TAIL):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if vdd is None:
        env.pop("SIGNOFF_VDD", None)
    else:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "outbuf_post.py")],
                          env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def clean():
    return wave(gated())


def test_main_prints_figures(tmp_path, clean):
    write_wave(tmp_path / "outbuf_wave.txt", clean)
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    for line in ("edges_off = 0", "runt = 0", "stop_wait_ns = 8.000", "stop_pulse_min_frac = 0.50",
                 "stop_edges = 0", "stop_rest_high = 0", "cpu_s = 24.7\n"):
        assert line in p.stdout


@pytest.mark.parametrize("case, frac, runt, edges", [("stop_clean", "0.5000", 0, 0),
                                                     ("stop_runt_start", "0.2000", 1, 0),
                                                     ("stop_runt_end", "0.3000", 1, 1)])
def test_case_files(tmp_path, case, frac, runt, edges):
    shutil.copy(os.path.join(CASES, "outbuf_post", case + ".txt"), tmp_path / "outbuf_wave.txt")
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    for line in ("stop_wait_ns = 8.000", "stop_ring_ps = 75.0", "stop_pulse_min_frac = " + frac,
                 "runt = %d" % runt, "stop_edges = %d" % edges, "edges_off = %d" % edges,
                 "stop_rest_high = 0"):
        assert line + "\n" in p.stdout


@pytest.mark.parametrize("case", ["stop_garbled", "stop_cut"])
def test_bad_case_files_fail(tmp_path, case):
    shutil.copy(os.path.join(CASES, "outbuf_post", case + ".txt"), tmp_path / "outbuf_wave.txt")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "stop_" not in p.stdout and "runt" not in p.stdout


def test_main_prints_a_stop_runt(tmp_path):
    write_wave(tmp_path / "outbuf_wave.txt", wave(gated() + stop_runt(EN_FALL + 100e-12, 0.2 * T)))
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "stop_pulse_min_frac = 0.20" in p.stdout and "runt = 1" in p.stdout


def test_missing_file_fails(tmp_path):
    p = run_main(tmp_path)
    assert p.returncode != 0 and "edges_off" not in p.stdout and "stop_" not in p.stdout


def test_missing_supply_fails(tmp_path, clean):
    write_wave(tmp_path / "outbuf_wave.txt", clean)
    p = run_main(tmp_path, vdd=None)
    assert p.returncode != 0 and "edges_off" not in p.stdout


@pytest.mark.parametrize("line", ["1.0e-8 nan? 0.7 0.7 0.7", "1.0e-8 nan 0.7 0.7 0.7",
                                  "1.0e-8 0.7 0.7 0.7"])
def test_garbled_file_fails(tmp_path, clean, line):
    write_wave(tmp_path / "outbuf_wave.txt", clean)
    with open(tmp_path / "outbuf_wave.txt", "a") as f:
        f.write(line + "\n")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "stop_" not in p.stdout


def test_wave_without_en_fails(tmp_path, clean):
    write_wave(tmp_path / "outbuf_wave.txt", clean[:4])
    p = run_main(tmp_path)
    assert p.returncode != 0 and "stop_" not in p.stdout


def test_wave_cut_before_the_stop_fails(tmp_path, clean):
    cut = [c[:int(round((EN_FALL + 50e-12) / STEP))] for c in clean]
    write_wave(tmp_path / "outbuf_wave.txt", cut)
    p = run_main(tmp_path)
    assert p.returncode != 0 and "stop_" not in p.stdout and "edges_off" not in p.stdout


def test_repeated_last_time_point_is_accepted_but_time_going_back_fails(tmp_path, clean):
    ts, clk, oe, ckv, en = clean
    cols = (ts + [ts[-1]], clk + [clk[-1]], oe + [oe[-1]], ckv + [ckv[-1]], en + [en[-1]])
    write_wave(tmp_path / "outbuf_wave.txt", cols)
    p = run_main(tmp_path)
    assert p.returncode == 0 and "runt = 0" in p.stdout
    cols = (ts + [ts[-1] - 5e-12], clk + [clk[-1]], oe + [oe[-1]], ckv + [ckv[-1]], en + [en[-1]])
    write_wave(tmp_path / "outbuf_wave.txt", cols)
    assert run_main(tmp_path).returncode != 0


# ---- en falling with oe, on transistors
EN_FALL_PWL = "13.41n {enon*vdd} 13.425n 0"


def en_with_oe(deck):
    """The deck with en falling with oe, as the logic did before it waited for the gate."""
    assert deck.count(EN_FALL_PWL) == 1
    return deck.replace(EN_FALL_PWL, "5.41n {enon*vdd} 5.425n 0")


def test_en_with_oe_leaves_clk_out_high_at_tt(tmp_path):
    # At tt oe falls 2 ps after a ckv fall, too late for the retiming flop, so the gate passes
    # one more pulse from the next ckv fall. The ring stops at that fall with ckv low, the gate's
    # latch stays shut and clk_out rises and stays high. One transistor run, about 40 CPU-s.
    with open(os.path.join(ROOT, "benches", "outbuf.sp")) as f:
        (tmp_path / "outbuf_en_with_oe.sp").write_text(en_with_oe(f.read()))
    with open(os.path.join(ROOT, "signoff", "pll.toml")) as f:
        head = f.read().split("[[bench]]")[0]
    config = tmp_path / "pll.toml"
    config.write_text(head + '[[bench]]\nname = "outbuf"\ndeck = "%s"\n'
                      'post = "python3 benches/outbuf_post.py"\n' % (tmp_path / "outbuf_en_with_oe.sp"))
    env = dict(os.environ, ANGLETICK_SLOTS=str(tmp_path / "slots"))
    command = ["signoff", "sim", "-j", "1", str(config), "outbuf", "--corner", "tt",
               "--out", str(tmp_path / "run")]
    subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    post = (tmp_path / "run" / "spec" / "outbuf" / "tt" / "post.log").read_text()
    got = {}
    for line in post.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            got[name] = float(value)
    assert got["stop_wait_ns"] == pytest.approx(0.0, abs=0.05)
    assert got["stop_rest_high"] == 1
    assert got["edges_off"] == 0 and got["runt"] == 0


# ---- CPU time
def test_cpu_known_log():
    assert op.parse_cpu(TAIL) == 24.73
    assert op.parse_cpu("x\nngspice cpu: 7.25 s, process 12\ny\n") == 7.25


@pytest.mark.parametrize("bad", ["", "ngspice cpu: nan s, process 12",
                                 "ngspice cpu: 7.25, process 12", "ngspice cpu: seven s, process 12",
                                 "ngspice cpu: 0.00 s, process 12",
                                 "ngspice cpu: 7.25 s, process 12\nngspice cpu: 8.25 s, process 12"])
def test_missing_or_garbled_cpu_line_fails(tmp_path, clean, bad):
    with pytest.raises(CpuError):
        op.parse_cpu(bad)
    write_wave(tmp_path / "outbuf_wave.txt", clean)
    p = run_main(tmp_path, log=TAIL.replace("ngspice cpu: 24.73 s, process 9411", bad))
    assert p.returncode != 0 and "cpu_s" not in p.stdout and "edges_off" not in p.stdout


def test_missing_run_log_fails(tmp_path, clean):
    write_wave(tmp_path / "outbuf_wave.txt", clean)
    p = run_main(tmp_path, log=None)
    assert p.returncode != 0 and "edges_off" not in p.stdout


def test_ngspice_cpu_from_process_status():
    proc = os.path.join(CASES, "bench_cpu", "proc")
    tck = os.sysconf("SC_CLK_TCK")
    pid, cpu = op.ngspice_cpu(4300, proc=proc)
    assert pid == 4100 and cpu == pytest.approx((12345 + 55) / tck)
    for pid in (5100, 4999):
        with pytest.raises(CpuError):
            op.ngspice_cpu(pid, proc=proc)
    with pytest.raises(CpuError):
        op.parse_stat("4100 (ngspice) S 1 2 3")


def test_cpu_mode_fails_outside_ngspice():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "outbuf_post.py"), "cpu"],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "ngspice cpu:" not in p.stdout
