"""Tests of the div bench's arithmetic (benches/div_post.py) on made-up waveforms and searches."""
import importlib.util
import os
import pathlib

import pytest

from angletick.bench_cpu import CpuError

ROOT = pathlib.Path(__file__).resolve().parents[1]
PROC = ROOT / "tests" / "cases" / "bench_cpu" / "proc"
spec = importlib.util.spec_from_file_location("div_post", ROOT / "benches" / "div_post.py")
dp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dp)

VDD = 0.7


def wave(f_ghz, n, period_cycles=None, restart_cycles=None, extra_edge=False, cut=0.0,
         i_amp=-1e-3, dt_frac=0.01, ckv_low=0.0, ckv_high=VDD, late_start=0.0):
    """A run as the deck writes it: ckv square wave, rst falling 1.5 periods in, div rising on the
    restart_cycles-th ckv rising edge after rst falls, then period_cycles later."""
    T = 1e-9 / f_ghz
    period_cycles = n if period_cycles is None else period_cycles
    restart_cycles = n if restart_cycles is None else restart_cycles
    tstop = dp.stop_time(f_ghz, n) * (1 - cut)
    dt = T * dt_frac
    rise = 0.1 * T
    delay = 0.3 * T                      # div comes this long after its ckv edge
    t_rst = 1.5 * T
    e1 = (1 + restart_cycles) * T + delay  # ckv rises at k*T; the first edge after rst is 2T
    edges = [e1, e1 + period_cycles * T]
    if extra_edge:
        edges.append(e1 + 0.5 * period_cycles * T)
    rows = []
    k = 0
    while k * dt <= tstop + 1e-18:
        t = k * dt
        ph = (t % T) / T
        ckv = ckv_high if 0.0 < ph < 0.5 else ckv_low
        if t < T and ph < late_start:
            ckv = ckv_low                               # the first edge late, as on the ramp
        rst = VDD if t < t_rst else 0.0
        div = VDD if (t < t_rst + 0.6 * T) or any(e <= t < e + T for e in edges) else 0.0
        rows.append((t, ckv, div, rst, i_amp, VDD))
        k += 1
    out = []
    for r in rows:
        t = r[0]
        out.append(f"{t:.9e} {r[1]:.4f} {t:.9e} {r[2]:.4f} {t:.9e} {r[3]:.4f} "
                   f"{t:.9e} {r[4]:.6e} {t:.9e} {r[5]:.4f}")
    return "\n".join(out) + "\n", tstop


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_right_division_known_answer(tmp_path):
    for f, n in ((4.0, 16), (6.0, 10)):
        text, _ = wave(f, n)
        w = dp.read_wave(write(tmp_path, f"w{n}.txt", text))
        r = dp.judge_run(w, n, f, dp.stop_time(f, n))
        assert r["ok"], r
        assert r["restart_count"] == n and r["period_count"] == n
        assert abs(r["period_err"]) < 1e-3
        assert r["edges"] == 2


@pytest.mark.parametrize("period,restart", [(11, 10), (9, 10), (20, 10), (5, 10), (10, 11),
                                            (10, 9)])
def test_wrong_ratio_or_restart_fails(tmp_path, period, restart):
    text, _ = wave(5.0, 10, period_cycles=period, restart_cycles=restart)
    w = dp.read_wave(write(tmp_path, "w.txt", text))
    r = dp.judge_run(w, 10, 5.0, dp.stop_time(5.0, 10))
    assert not r["ok"], r


def test_extra_edge_fails(tmp_path):
    text, _ = wave(5.0, 16, extra_edge=True)
    w = dp.read_wave(write(tmp_path, "w.txt", text))
    assert not dp.judge_run(w, 16, 5.0, dp.stop_time(5.0, 16))["ok"]


def test_period_known_answer(tmp_path):
    text, _ = wave(5.0, 16)
    w = dp.read_wave(write(tmp_path, "w.txt", text))
    r = dp.judge_run(w, 16, 5.0, dp.stop_time(5.0, 16))
    t0, t1 = r["t_edges"]
    assert abs((t1 - t0) - 16 / 5e9) < 1e-13          # 3.2 ns, not 1.6 or 6.4


def test_cut_short_run_is_an_error(tmp_path):
    text, _ = wave(5.0, 10, cut=0.2)
    w = dp.read_wave(write(tmp_path, "w.txt", text))
    with pytest.raises(dp.BenchError):
        dp.judge_run(w, 10, 5.0, dp.stop_time(5.0, 10))


def test_missing_and_garbled_files_are_errors(tmp_path):
    with pytest.raises(dp.BenchError):
        dp.read_wave(str(tmp_path / "none.txt"))
    text, _ = wave(5.0, 10)
    lines = text.splitlines()
    lines[50] = "1.0e-10 nan 1.0e-10 0.7"
    with pytest.raises(dp.BenchError):
        dp.read_wave(write(tmp_path, "g1.txt", "\n".join(lines)))
    lines[50] = "garbage here"
    with pytest.raises(dp.BenchError):
        dp.read_wave(write(tmp_path, "g2.txt", "\n".join(lines)))
    with pytest.raises(dp.BenchError):
        dp.read_wave(write(tmp_path, "g3.txt", ""))


def test_power_known_answer(tmp_path):
    text, _ = wave(4.0, 16, i_amp=-1.0e-3)
    w = dp.read_wave(write(tmp_path, "w.txt", text))
    p = dp.supply_power(w, 1e-9, 3e-9)
    assert p == pytest.approx(0.7e-3, rel=1e-6)        # 1 mA from 0.7 V


def test_late_first_edge_does_not_bias_the_period(tmp_path):
    # the first ckv edge 0.3 periods late, before rst falls: 0.3/22.5 = 1.3% on a mean period
    # taken over the whole run, which would fail a right division
    text, _ = wave(20.0, 10, late_start=0.3)
    w = dp.read_wave(write(tmp_path, "w.txt", text))
    r = dp.judge_run(w, 10, 20.0, dp.stop_time(20.0, 10))
    assert r["ok"] and abs(r["period_err"]) < 1e-3, r


def test_verdicts_right_wrong_and_driver(tmp_path):
    text, _ = wave(5.0, 10)
    r = dp.judge_run(dp.read_wave(write(tmp_path, "a.txt", text)), 10, 5.0, dp.stop_time(5.0, 10))
    assert r["verdict"] == dp.PASS and r["drive_ok"]
    text, _ = wave(5.0, 10, period_cycles=11)
    r = dp.judge_run(dp.read_wave(write(tmp_path, "b.txt", text)), 10, 5.0, dp.stop_time(5.0, 10))
    assert r["verdict"] == dp.FAIL
    # ckv from 0.2 to 0.6 V: crosses half the supply, but is no full-swing clock
    text, _ = wave(5.0, 10, ckv_low=0.2, ckv_high=0.6)
    r = dp.judge_run(dp.read_wave(write(tmp_path, "c.txt", text)), 10, 5.0, dp.stop_time(5.0, 10))
    assert r["verdict"] == dp.DRIVE
    # a clock at half the asked frequency is the driver's failure too
    text, _ = wave(2.5, 10)
    w = dp.read_wave(write(tmp_path, "d.txt", text))
    assert not dp.full_swing(w["t"], w["ckv"], dp.crossings(w["t"], w["ckv"], VDD / 2, True),
                             VDD, 5.0)


def search(oracle, limit=60):
    """Runs the search against oracle(f, n) -> verdict; returns the runs in order."""
    runs = []
    while len(runs) < limit:
        nxt = dp.next_point(runs)
        if nxt is None:
            return runs
        f, n = nxt
        runs.append({"k": len(runs), "f": f, "n": n, "verdict": oracle(f, n)})
    raise AssertionError("the search did not end")


def below(limit10, limit16=None):
    limit16 = limit10 if limit16 is None else limit16
    return lambda f, n: dp.PASS if f <= (limit10 if n == 10 else limit16) else dp.FAIL


def test_search_known_answer():
    assert (dp.POWER_GHZ, dp.RAISE, dp.BOUND_GHZ, dp.RESOLUTION_GHZ) == (4.0, 2.0, 40.0, 0.25)
    runs = search(below(15.3, 15.9))
    # n = 16 also at the climb's first failure (16 GHz), not at a failing bisection point
    pairs = [(f, n) for f in (4.0, 8.0, 16.0, 12.0, 14.0, 15.0) for n in (10, 16)]
    pairs += [(15.5, 10), (15.25, 10), (15.25, 16)]
    assert [(r["f"], r["n"]) for r in runs] == pairs
    res = dp.results_by_freq(runs)
    assert dp.fmax(res)[0] == 15.25
    assert dp.fmax_one(res, 10) == 15.25
    assert dp.fmax_one(res, 16) == 15.25               # its own failure at 16 GHz
    assert res[16.0] == {10: dp.FAIL, 16: dp.FAIL}
    res = dp.results_by_freq(search(below(15.3, 99.0)))
    assert dp.fmax_one(res, 16) is None                # n = 16 never failed: a bound only


@pytest.mark.parametrize("limit", [4.0, 5.9, 8.0, 9.99, 13.6, 27.1, 39.8])
def test_search_lands_within_resolution(limit):
    res = dp.results_by_freq(search(below(limit)))
    figure, why = dp.fmax(res)
    assert limit - dp.RESOLUTION_GHZ < figure <= limit, why
    assert all(freq_ok for f, freq_ok in ((f, dp.freq_state(res[f]) == dp.PASS) for f in res)
               if f <= figure)


def test_worst_n_sets_the_figure_in_both_orders():
    a = dp.results_by_freq(search(below(17.3, 11.1)))
    b = dp.results_by_freq(search(below(11.1, 17.3)))
    for res in (a, b):
        assert 10.85 < dp.fmax(res)[0] <= 11.1
    assert 10.85 < dp.fmax_one(b, 10) <= 11.1
    assert 10.85 < dp.fmax_one(a, 16) <= 11.1


def test_never_failing_search_gives_no_figure():
    runs = search(lambda f, n: dp.PASS)
    assert max(r["f"] for r in runs) == dp.BOUND_GHZ
    figure, why = dp.fmax(dp.results_by_freq(runs))
    assert figure is None and "bound" in why


def test_driver_limit_gives_no_figure():
    oracle = lambda f, n: dp.DRIVE if f >= 24.0 else dp.PASS
    runs = search(oracle)
    assert runs[-1]["f"] == 32.0 and runs[-1]["verdict"] == dp.DRIVE
    figure, why = dp.fmax(dp.results_by_freq(runs))
    assert figure is None and "driver" in why
    # a driver limit above a divider failure is never reached
    oracle = lambda f, n: dp.DRIVE if f >= 33.0 else (dp.PASS if f <= 18.6 else dp.FAIL)
    runs = search(oracle)
    assert dp.fmax(dp.results_by_freq(runs))[0] == 18.5
    assert all(r["verdict"] != dp.DRIVE for r in runs)


def test_failure_at_the_lowest_frequency_ends_the_search():
    runs = search(lambda f, n: dp.FAIL)
    assert [(r["f"], r["n"]) for r in runs] == [(4.0, 10), (4.0, 16)]
    assert dp.fmax(dp.results_by_freq(runs))[0] is None


def test_unjudged_run_is_an_error():
    with pytest.raises(dp.BenchError):
        dp.results_by_freq([{"k": 0, "f": 4.0, "n": 10}])


def test_step_scales_with_frequency_and_supply():
    assert dp.step_for(4.0, 0.70) == 2e-12 and dp.step_for(20.0, 0.665) == 2e-12
    assert dp.step_for(40.0, 0.70) == pytest.approx(1e-12)
    assert dp.step_for(4.0, 0.735) == 1.5e-12              # ff
    assert dp.step_for(40.0, 0.735) == pytest.approx(1e-12)


def test_supply_file(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("@vsup[dc] = 7.3500000000e-01\n")
    assert dp.read_supply(str(p)) == 0.735
    for bad in ("", "@vsup[dc] = \n", "@vsup[dc] = seven\n", "@vsup[dc] = 7.35e+00\n",
                "@vsup[dc] 7.35e-01\n"):
        p.write_text(bad)
        with pytest.raises(dp.BenchError):
            dp.read_supply(str(p))
    with pytest.raises(dp.BenchError):
        dp.read_supply(str(tmp_path / "none.txt"))


def test_stat_known_answer():
    tck = os.sysconf("SC_CLK_TCK")
    comm, ppid, cpu = dp.parse_stat((PROC / "4100" / "stat").read_text())
    assert (comm, ppid) == ("ngspice", 1)
    assert cpu == pytest.approx((12345 + 55) / tck)    # user plus system, not user alone
    comm, ppid, cpu = dp.parse_stat((PROC / "5100" / "stat").read_text())
    assert (comm, ppid, cpu) == ("odd) name", 1, pytest.approx(400 / tck))


def test_ngspice_found_above_the_shell():
    tck = os.sysconf("SC_CLK_TCK")
    assert dp.ngspice_cpu_s(4300, proc=str(PROC)) == pytest.approx(12400 / tck)
    with pytest.raises(CpuError):
        dp.ngspice_cpu_s(5100, proc=str(PROC))         # no ngspice above
    with pytest.raises(CpuError):
        dp.ngspice_cpu_s(4999, proc=str(PROC))         # no such process


@pytest.mark.parametrize("bad", ["", "4100 ngspice S 1 4100", "4100 (ngspice) S 1 2 3",
                                 "4100 (ngspice) S x 1 1 0 -1 0 0 0 0 0 1 1 0 0"])
def test_garbled_stat_is_an_error(bad):
    with pytest.raises(CpuError):
        dp.parse_stat(bad)


def steer_loop(tmp_path, limit10, limit16, vdd=0.7):
    (tmp_path / dp.SUPPLY).write_text(f"@vsup[dc] = {vdd:.10e}\n")
    seen = []
    for _ in range(60):
        assert dp.main(["div_post.py", "steer"]) == 0
        txt = (tmp_path / dp.STEER).read_text().split("Values:")[1].split()
        k, f, n = int(float(txt[1])), float(txt[2]), int(float(txt[3]))
        if f == 0:
            return seen
        assert float(txt[5]) == pytest.approx(dp.step_for(f, vdd))
        seen.append((f, n))
        right = f <= (limit10 if n == 10 else limit16)
        text, _ = wave(f, n, period_cycles=n if right else n + 1)
        (tmp_path / f"div_run_{k}.txt").write_text(text)
    raise AssertionError("the search did not end")


def figures(out):
    return dict(l.split(" = ") for l in out.splitlines() if " = " in l)


def test_report_end_to_end(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(dp, "ngspice_cpu_s", lambda: 87.25)
    seen = steer_loop(tmp_path, 9.2, 10.6)
    assert seen[:4] == [(4.0, 10), (4.0, 16), (8.0, 10), (8.0, 16)]
    assert dp.main(["div_post.py", "report"]) == 0
    figs = figures(capsys.readouterr().out)
    assert float(figs["fmax_ghz"]) == 9.0
    assert float(figs["fmax_n10_ghz"]) == 9.0
    assert float(figs["fmax_n16_ghz"]) == 9.0          # tried at 9 and 12, not at 10
    assert float(figs["power_4g_mw"]) == pytest.approx(0.7, rel=1e-3)
    assert figs["restart_ok"] == "1"
    assert float(figs["cpu_s"]) == 87.2 or float(figs["cpu_s"]) == 87.3


def test_report_without_a_failure_of_one_n(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(dp, "ngspice_cpu_s", lambda: 50.0)
    steer_loop(tmp_path, 99.0, 9.2)
    assert dp.main(["div_post.py", "report"]) == 0
    out = capsys.readouterr().out
    figs = figures(out)
    assert float(figs["fmax_ghz"]) == 9.0 and float(figs["fmax_n16_ghz"]) == 9.0
    assert "fmax_n10_ghz" not in figs and "n = 10 never failed" in out


def test_report_without_a_failure_prints_no_fmax(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(dp, "ngspice_cpu_s", lambda: 50.0)
    monkeypatch.setattr(dp, "BOUND_GHZ", 12.0)
    steer_loop(tmp_path, 99.0, 99.0)
    assert dp.main(["div_post.py", "report"]) == 0
    out = capsys.readouterr().out
    assert "fmax_ghz" not in figures(out) and "12 GHz bound" in out
    assert figures(out)["cpu_s"] == "50.0"


def test_report_fails_without_cpu(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    steer_loop(tmp_path, 9.2, 9.2)
    # run here, this script has no ngspice above it
    assert dp.main(["div_post.py", "report"]) == 1
    out = capsys.readouterr().out
    assert not figures(out) and "error" in out


def test_report_fails_without_figures_when_nothing_divides(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(dp, "ngspice_cpu_s", lambda: 50.0)
    steer_loop(tmp_path, 3.0, 3.0)
    assert dp.main(["div_post.py", "report"]) == 1
    out = capsys.readouterr().out
    assert "fmax_ghz =" not in out and "error" in out


def test_steer_at_ff_takes_the_finer_step(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    steer_loop(tmp_path, 9.2, 9.2, vdd=0.735)
    assert "div run 0: 4 GHz, n 10, step 1.50 ps" in capsys.readouterr().out


def test_steer_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert dp.main(["div_post.py", "steer"]) == 1
    txt = (tmp_path / dp.STEER).read_text().split("Values:")[1].split()
    assert float(txt[2]) == 0.0


def test_steer_error_ends_search_and_report_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(dp, "ngspice_cpu_s", lambda: 50.0)
    (tmp_path / dp.SUPPLY).write_text("@vsup[dc] = 7.0000000000e-01\n")
    assert dp.main(["div_post.py", "steer"]) == 0
    # the deck's run file never appears
    assert dp.main(["div_post.py", "steer"]) == 1
    txt = (tmp_path / dp.STEER).read_text().split("Values:")[1].split()
    assert float(txt[2]) == 0.0
    assert dp.main(["div_post.py", "report"]) == 1
