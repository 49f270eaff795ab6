"""Tests of the DCO bench's band overlap, en settling and CPU time (benches/dco_post.py) on made-up
logs."""
import importlib.util
import os
import pathlib

import pytest

from angletick.bench_cpu import CpuError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TAIL = (CASES / "dco_post" / "run_tail.log").read_text()
spec = importlib.util.spec_from_file_location("dco_post", ROOT / "benches" / "dco_post.py")
dp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dp)


def grid(bands=64, top=6.0, step=0.04, span=0.08):
    """Bands falling by `step` (fraction) from `top` GHz, each spanning `span` of its code-0 value."""
    table = {}
    f0 = top
    for b in range(bands):
        table[(b, 0)] = f0
        table[(b, 1023)] = f0 * (1 + span)
        f0 *= 1 - step
    return table


EN = "enset 16 2.4024\nenset 26 2.4000\n"


def as_log(table, extra="", tail=TAIL, en=EN):
    lines = ["Circuit: dco bench", "No. of Data Rows : 123"]
    lines += [f"tab {b} {c} {f:.6f}" for (b, c), f in sorted(table.items())]
    return "\n".join(lines) + "\n" + extra + en + tail


def test_known_answer():
    # two bands: band 0 from 5.0 to 5.4 GHz (span 0.4), band 1 from 4.8 to 5.1 (span 0.3):
    # overlap 5.1 - 5.0 = 0.1 GHz, in % of the wider span 0.4: 25%.
    table = {(0, 0): 5.0, (0, 1023): 5.4, (1, 0): 4.8, (1, 1023): 5.1}
    assert dp.band_overlap_min_pct(table, bands=2) == pytest.approx(25.0, abs=1e-9)
    # swapping the edges (code 0 <-> 1023) of band 1 must not give the same answer
    swapped = dict(table)
    swapped[(1, 0)], swapped[(1, 1023)] = 5.1, 4.8
    with pytest.raises(dp.TableError):
        dp.band_overlap_min_pct(swapped, bands=2)


def test_uniform_grid():
    # every band: span s*f, next band at (1-d)*f: overlap (1-d)(1+s) - 1 of f over the wider
    # span, which is band b's own, s*f: ((1-d)(1+s) - 1)/s = (0.96*1.08 - 1)/0.08 = 46%.
    table = grid(step=0.04, span=0.08)
    assert dp.band_overlap_min_pct(table) == pytest.approx(46.0, abs=1e-6)


@pytest.mark.parametrize("where", [0, 30, 62])
def test_worst_pair_found_in_both_orders(where):
    table = grid()
    # make the pair (where, where+1) overlap less: lower band where+1 as a whole by 1% of f
    table[(where + 1, 0)] *= 0.99
    table[(where + 1, 1023)] *= 0.99
    worst = dp.band_overlap_min_pct(table)
    assert worst < 46.0 - 5
    # the same defect on the other pair gives the same kind of answer: the minimum, not the first
    other = grid()
    k = 62 - where if where != 31 else 10
    other[(k + 1, 0)] *= 0.99
    other[(k + 1, 1023)] *= 0.99
    assert dp.band_overlap_min_pct(other) == pytest.approx(worst, abs=0.2)


def test_gap_is_negative():
    # band 1 tops out at 4.9 GHz, below band 0's bottom at 5.0: -0.1 GHz over the wider span
    # (band 1's, 0.3 GHz) is -33.3%
    table = {(0, 0): 5.0, (0, 1023): 5.2, (1, 0): 4.6, (1, 1023): 4.9}
    assert dp.band_overlap_min_pct(table, bands=2) == pytest.approx(-100.0 / 3, abs=1e-9)


@pytest.mark.parametrize("band0, band1, expected", [
    # band 1 wholly above band 0: the gap 4.3 - 5.0 = -0.7 GHz over the wider span 0.4 is -175%
    ((4.0, 4.3), (5.0, 5.4), -175.0),
    # band 1 above band 0 in part: 4.3 - 4.2 = 0.1 GHz of 0.4 is 25%
    ((4.0, 4.3), (4.2, 4.6), 25.0),
    # band 1 inside band 0's range: 4.3 - 4.1 = 0.2 GHz of band 0's 0.6 GHz
    ((4.0, 4.6), (4.1, 4.3), 100.0 / 3),
])
def test_out_of_order_band_is_judged_by_the_range_both_cover(band0, band1, expected):
    table = {(0, 0): band0[0], (0, 1023): band0[1], (1, 0): band1[0], (1, 1023): band1[1]}
    assert dp.band_overlap_min_pct(table, bands=2) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("bit", [5, 4])
def test_band_bit_too_small_gives_a_gap(bit):
    # the capacitor of one band bit nearly gone: every band with that bit set runs at the speed
    # of the band without it, so the pair just below each such run of bands shares no frequency
    right = grid()
    table = dict(right)
    for b in range(64):
        if b >> bit & 1:
            for code in (0, 1023):
                table[(b, code)] = right[(b - (1 << bit), code)]
    assert dp.band_overlap_min_pct(right) == pytest.approx(46.0, abs=1e-6)
    assert dp.band_overlap_min_pct(table) < -100.0


def test_parse_round_trip():
    table = grid()
    parsed = dp.parse_table(as_log(table, extra="tab 0 818 6.2\ntab 63 205 1.3\n"))
    assert parsed[(0, 0)] == pytest.approx(6.0, rel=1e-6)
    assert parsed[(0, 818)] == pytest.approx(6.2)
    assert dp.band_overlap_min_pct(parsed) == pytest.approx(46.0, abs=0.01)


def test_missing_band_raises():
    table = grid()
    del table[(17, 1023)]
    with pytest.raises(dp.TableError):
        dp.band_overlap_min_pct(dp.parse_table(as_log(table)))


@pytest.mark.parametrize("bad", ["tab 5 0 nan", "tab 5 0 abc", "tab 5 0", "tab five 0 4.1",
                                 "tab 5 0 4.1 extra", "tab 5 0 -4.1", "tab 64 0 1.0",
                                 "tab 5 0 inf"])
def test_garbled_line_raises(bad):
    with pytest.raises(dp.TableError):
        dp.parse_table(as_log(grid(), extra=bad + "\n"))


def test_empty_log_raises():
    with pytest.raises(dp.TableError):
        dp.band_overlap_min_pct(dp.parse_table("Circuit: dco bench\nno table here\n"))


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(as_log(grid()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dp.main(["dco_post.py"]) == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    assert float(figs["overlap_min_pct"]) == pytest.approx(46.0, abs=0.01)
    assert float(figs["en_settle_error_pct"]) == pytest.approx(0.1, abs=1e-4)   # 2.4 mHz in 2.4
    assert float(figs["cpu_s"]) == 118.0               # the known log's line
    (tmp_path / "run.log").write_text(as_log(grid(), extra="tab 3 1023 nan\n"))
    assert dp.main(["dco_post.py"]) != 0
    assert "overlap_min_pct" not in capsys.readouterr().out
    (tmp_path / "run.log").unlink()
    assert dp.main(["dco_post.py"]) != 0


def test_cpu_known_log():
    assert dp.parse_cpu(TAIL) == 118.0
    assert dp.parse_cpu("x\nngspice cpu: 7.25 s, process 12\ny\n") == 7.25


@pytest.mark.parametrize("bad", ["", "ngspice cpu: nan s, process 12",
                                 "ngspice cpu: 7.25, process 12", "ngspice cpu: seven s, process 12",
                                 "ngspice cpu: 0.00 s, process 12", "ngspice cpu: -3.00 s, process 12",
                                 "ngspice cpu: 7.25 s, process 12\nngspice cpu: 7.25 s, process 12"])
def test_missing_or_garbled_cpu_line_fails(tmp_path, monkeypatch, capsys, bad):
    with pytest.raises(CpuError):
        dp.parse_cpu(bad)
    tail = TAIL.replace("ngspice cpu: 118.00 s, process 11334", bad)
    (tmp_path / "run.log").write_text(as_log(grid(), tail=tail))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dp.main(["dco_post.py"]) != 0
    assert "cpu_s" not in capsys.readouterr().out


def test_ngspice_cpu_from_process_status():
    proc = str(CASES / "bench_cpu" / "proc")
    tck = os.sysconf("SC_CLK_TCK")
    assert dp.ngspice_cpu(4300, proc=proc) == (4100, pytest.approx((12345 + 55) / tck))
    for pid in (5100, 4999):                            # no ngspice above; no such process
        with pytest.raises(CpuError):
            dp.ngspice_cpu(pid, proc=proc)
    with pytest.raises(CpuError):
        dp.parse_stat("4100 ngspice S 1 4100")


def test_cpu_mode_fails_outside_ngspice(capsys):
    assert dp.main(["dco_post.py", "cpu"]) != 0
    assert "ngspice cpu:" not in capsys.readouterr().out


def settle(text):
    return dp.en_settle_error_pct(dp.parse_en(text))


def test_en_known_answer_both_orders():
    # 16 ns reads 2.2 GHz and 26 ns 2.0 GHz: 0.2 GHz off, 10% of the late reading; the same two
    # lines printed the other way round give the same, and the values swapped give 0.2/2.2
    assert settle("enset 16 2.2\nenset 26 2.0\n") == pytest.approx(10.0)
    assert settle("enset 26 2.0\nenset 16 2.2\n") == pytest.approx(10.0)
    assert settle("enset 16 2.0\nenset 26 2.2\n") == pytest.approx(100 * 0.2 / 2.2)
    # a start 0.02% slow reads 0.02%, within the 0.1% that a check would allow
    assert settle("enset 16 1.9996\nenset 26 2.0\n") == pytest.approx(0.02)


@pytest.mark.parametrize("en", ["", "enset 16 2.4\n", "enset 26 2.4\n",
                                "enset 16 2.4\nenset 20 2.4\n",
                                "enset 16 nan\nenset 26 2.4\n", "enset 16 2.4\nenset 26 nan\n",
                                "enset 16 2.4\nenset 26 -2.4\n", "enset 16 2.4 x\nenset 26 2.4\n",
                                "enset sixteen 2.4\nenset 26 2.4\n",
                                "enset 16 2.4\nenset 16 2.4\nenset 26 2.4\n",
                                "enset 16 2.4\nenset 26 2.4\nenset 36 2.4\n"])
def test_en_missing_or_garbled_fails(tmp_path, monkeypatch, capsys, en):
    with pytest.raises(dp.TableError):
        dp.en_settle_error_pct(dp.parse_en(en))
    (tmp_path / "run.log").write_text(as_log(grid(), en=en))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dp.main(["dco_post.py"]) != 0
    assert "en_settle_error_pct" not in capsys.readouterr().out


def test_en_node_listing_is_not_a_reading():
    # ngspice lists node voltages as "NAME  VALUE": the node en must not pass for a reading
    log = "en                                           0\n" + EN
    assert dp.en_settle_error_pct(dp.parse_en(log)) == pytest.approx(0.1, abs=1e-4)
