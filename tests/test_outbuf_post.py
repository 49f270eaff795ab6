"""Tests of benches/outbuf_post.py: edges_off, runt and cpu_s from inputs with known answers."""
import os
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


def square(edges, t_end, start_high=False):
    """Samples of a trapezoid wave: edges is a list of (time, +1 rise / -1 fall)."""
    n = int(round(t_end / STEP)) + 1
    ts = [i * STEP for i in range(n)]
    v = []
    for t in ts:
        level = VDD if start_high else 0.0
        for te, s in edges:
            if t >= te + EDGE:
                level = VDD if s > 0 else 0.0
            elif t > te:
                frac = (t - te) / EDGE
                level = frac * VDD if s > 0 else (1 - frac) * VDD
        v.append(level)
    return ts, v


def clock_edges(t0, t1, duty=0.5, period=T):
    e, t = [], t0
    while t < t1:
        e += [(t, 1), (t + duty * period, -1)]
        t += period
    return e


def wave(clk_edges, oe_rise=1.3e-9, oe_fall=4.4e-9, t_end=6e-9):
    ts, ckv = square(clock_edges(100e-12, t_end), t_end)
    _, oe = square([(oe_rise, 1), (oe_fall, -1)], t_end)
    _, clk = square(sorted(clk_edges), t_end)
    return ts, clk, oe, ckv


def gated(first=1.85e-9, last=4.85e-9, duty=0.5):
    """clk_out running from first to last (its last rise before last)."""
    return clock_edges(first, last, duty)


def test_clean_gating_known_answer():
    r = op.evaluate(*wave(gated()), vdd=VDD)
    assert r["edges_off"] == 0
    assert r["runt"] == 0
    # whole pulses are half a period: 50%, not 100% (period taken twice) nor 25% (half)
    assert r["pulse_min_pct"] == pytest.approx(50.0, abs=1.0)


def test_duty_skew_shows_in_shortest_pulse():
    r = op.evaluate(*wave(gated(duty=0.45)), vdd=VDD)
    assert r["pulse_min_pct"] == pytest.approx(45.0, abs=1.0)
    assert r["runt"] == 0


def test_runt_at_enable_and_at_disable():
    # first pulse 30% of a period (enable), the rest whole
    e_on = [(1.85e-9, 1), (1.85e-9 + 0.3 * T, -1)] + clock_edges(1.85e-9 + T, 4.85e-9)
    r_on = op.evaluate(*wave(e_on), vdd=VDD)
    # last pulse 30% (disable)
    e_off = clock_edges(1.85e-9, 4.6e-9) + [(4.85e-9, 1), (4.85e-9 + 0.3 * T, -1)]
    r_off = op.evaluate(*wave(e_off), vdd=VDD)
    assert r_on["runt"] == 1 and r_off["runt"] == 1
    assert r_on["pulse_min_pct"] == pytest.approx(30.0, abs=1.0)
    assert r_off["pulse_min_pct"] == pytest.approx(30.0, abs=1.0)


def test_short_low_pulse_is_a_runt_too():
    e = clock_edges(1.85e-9, 3.0e-9) + [(3.1e-9, 1), (3.1e-9 + 0.5 * T, -1), (3.1e-9 + 0.7 * T, 1),
                                         (3.1e-9 + 1.2 * T, -1)] + clock_edges(3.6e-9, 4.85e-9)
    r = op.evaluate(*wave(sorted(e)), vdd=VDD)
    assert r["runt"] == 1
    assert r["pulse_min_pct"] == pytest.approx(20.0, abs=1.0)


def test_forty_percent_boundary():
    e = clock_edges(1.85e-9, 4.85e-9, duty=0.42)
    assert op.evaluate(*wave(e), vdd=VDD)["runt"] == 0
    e = clock_edges(1.85e-9, 4.85e-9, duty=0.38)
    assert op.evaluate(*wave(e), vdd=VDD)["runt"] == 1


def test_edges_after_disable_counted_only_past_two_cycles():
    # oe falls at 4.4 ns; the window opens at 4.9 ns
    inside = gated(last=4.85e-9) + [(5.2e-9, 1), (5.2e-9 + 0.5 * T, -1), (5.6e-9, 1), (5.6e-9 + 0.5 * T, -1)]
    assert op.evaluate(*wave(sorted(inside)), vdd=VDD)["edges_off"] == 2
    grace = gated(last=4.85e-9)  # last rise at 4.6 ns, within two cycles of oe falling
    assert op.evaluate(*wave(grace), vdd=VDD)["edges_off"] == 0


def test_edges_before_enable_counted():
    # an edge at 1.0 ns: oe low since the start, clock running since 0.1 ns
    e = [(1.0e-9, 1), (1.0e-9 + 0.5 * T, -1)] + gated()
    assert op.evaluate(*wave(sorted(e)), vdd=VDD)["edges_off"] == 1


def test_only_rising_edges_count():
    # clk_out rests high after disable and falls once inside the window: no rising edge there
    e = gated(last=4.85e-9) + [(4.85e-9, 1), (5.3e-9, -1)]
    r = op.evaluate(*wave(sorted(e)), vdd=VDD)
    assert r["edges_off"] == 0
    # the same but rising inside the window
    e = gated(last=4.85e-9) + [(5.3e-9, 1)]
    assert op.evaluate(*wave(sorted(e)), vdd=VDD)["edges_off"] == 1


def test_period_from_ckv_not_clk_out():
    # clk_out at half the frequency of ckv: its pulses are a whole ckv period, 100%
    e = clock_edges(1.85e-9, 4.85e-9, period=2 * T)
    assert op.evaluate(*wave(e), vdd=VDD)["pulse_min_pct"] == pytest.approx(100.0, abs=1.0)


def write_wave(path, cols, header=True):
    with open(path, "w") as f:
        if header:
            f.write(" time v(clk_out) v(oe) v(ckv)\n")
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
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "outbuf_post.py")], env=env,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_wave(tmp_path / "outbuf_wave.txt", wave(gated()))
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "edges_off = 0" in p.stdout and "runt = 0" in p.stdout
    assert "cpu_s = 24.7\n" in p.stdout               # the known log's 24.73 s


def test_missing_file_fails(tmp_path):
    p = run_main(tmp_path)
    assert p.returncode != 0 and "edges_off" not in p.stdout


def test_missing_supply_fails(tmp_path):
    write_wave(tmp_path / "outbuf_wave.txt", wave(gated()))
    p = run_main(tmp_path, vdd=None)
    assert p.returncode != 0 and "edges_off" not in p.stdout


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path / "outbuf_wave.txt", wave(gated()))
    with open(tmp_path / "outbuf_wave.txt", "a") as f:
        f.write("1.0e-8 nan? 0.7\n")
    assert run_main(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    ts, clk, oe, ckv = wave(gated())
    write_wave(tmp_path / "outbuf_wave.txt", (ts, clk, oe))
    assert run_main(tmp_path).returncode != 0


def test_oe_that_never_falls_fails():
    ts, clk, oe, ckv = wave(gated())
    with pytest.raises(op.PostError):
        op.evaluate(ts, clk, [VDD] * len(ts), ckv, vdd=VDD)


def test_dead_clock_fails():
    ts, clk, oe, ckv = wave(gated())
    with pytest.raises(op.PostError):
        op.evaluate(ts, [0.0] * len(ts), oe, ckv, vdd=VDD)
    with pytest.raises(op.PostError):
        op.evaluate(ts, clk, oe, [0.0] * len(ts), vdd=VDD)


def test_power_up_pulse_not_judged_but_late_one_is():
    # a 20% pulse at 0.3 ns (power-up, oe rises at 1.3 ns) is not judged; at 0.9 ns it is
    early = [(0.3e-9, 1), (0.3e-9 + 0.2 * T, -1)] + gated()
    r = op.evaluate(*wave(sorted(early)), vdd=VDD)
    assert r["runt"] == 0
    late = [(0.9e-9, 1), (0.9e-9 + 0.2 * T, -1)] + gated()
    r = op.evaluate(*wave(sorted(late)), vdd=VDD)
    assert r["runt"] == 1


def test_repeated_last_time_point_is_accepted_but_time_going_back_fails(tmp_path):
    ts, clk, oe, ckv = wave(gated())
    cols = (ts + [ts[-1]], clk + [clk[-1]], oe + [oe[-1]], ckv + [ckv[-1]])
    write_wave(tmp_path / "outbuf_wave.txt", cols)
    p = run_main(tmp_path)
    assert p.returncode == 0 and "runt = 0" in p.stdout
    cols = (ts + [ts[-1] - 5e-12], clk + [clk[-1]], oe + [oe[-1]], ckv + [ckv[-1]])
    write_wave(tmp_path / "outbuf_wave.txt", cols)
    assert run_main(tmp_path).returncode != 0


def test_cpu_known_log():
    assert op.parse_cpu(TAIL) == 24.73
    assert op.parse_cpu("x\nngspice cpu: 7.25 s, process 12\ny\n") == 7.25


@pytest.mark.parametrize("bad", ["", "ngspice cpu: nan s, process 12",
                                 "ngspice cpu: 7.25, process 12", "ngspice cpu: seven s, process 12",
                                 "ngspice cpu: 0.00 s, process 12",
                                 "ngspice cpu: 7.25 s, process 12\nngspice cpu: 8.25 s, process 12"])
def test_missing_or_garbled_cpu_line_fails(tmp_path, bad):
    with pytest.raises(CpuError):
        op.parse_cpu(bad)
    write_wave(tmp_path / "outbuf_wave.txt", wave(gated()))
    p = run_main(tmp_path, log=TAIL.replace("ngspice cpu: 24.73 s, process 9411", bad))
    assert p.returncode != 0 and "cpu_s" not in p.stdout and "edges_off" not in p.stdout


def test_missing_run_log_fails(tmp_path):
    write_wave(tmp_path / "outbuf_wave.txt", wave(gated()))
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
