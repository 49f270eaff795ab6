# ----------------------------------------------------------------------------------------------
# test_tdc_post.py  tdc bench post script on stored logs
# ----------------------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tdc_post"

_spec = importlib.util.spec_from_file_location("tdc_post", ROOT / "benches" / "tdc_post.py")
tdc_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tdc_post)


def printed(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, eq, value = line.split()
        assert eq == "="
        out[name] = float(value)
    return out


def test_ideal_log(capsys):
    # an ideal 2.3 ps TDC behind a 41.3 ps delay, coarse step 20 ps
    assert tdc_post.main(["tdc_post.py", str(CASES / "ideal.log")]) == 0
    f = printed(capsys)
    assert f["fine_step_ps"] == pytest.approx(2.3, rel=1e-4)
    assert f["lsb_ps"] == pytest.approx(2.3, rel=1e-4)
    assert f["ratio_r"] == pytest.approx(20.0 / 2.3, rel=1e-4)
    assert f["prev_code_max"] == 19
    assert f["range_ps"] == pytest.approx(34.5 * 20.0 - 41.3, rel=1e-4)
    assert f["r1_res_low_frac"] == pytest.approx(0.05, abs=1e-3)
    assert f["r1_res_high_frac"] == pytest.approx(0.95, abs=1e-3)
    assert f["lead_ok"] == 1
    assert f["cpu_s"] == pytest.approx(123.4)
    assert "coarse_step_ps" not in f          # the deck prints it
    assert "gain_zero_ratio" not in f and "flat_max_lsb" not in f


def test_slow_vernier_log(capsys):
    # the same TDC with every Vernier stage twice as slow
    assert tdc_post.main(["tdc_post.py", str(CASES / "slow_vernier.log")]) == 0
    f = printed(capsys)
    assert f["fine_step_ps"] == pytest.approx(4.6, rel=1e-4)
    assert f["ratio_r"] == pytest.approx(20.0 / 4.6, rel=1e-4)


def test_missing_log_fails(tmp_path, capsys):
    assert tdc_post.main(["tdc_post.py", str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().out == ""


def test_cut_log_fails(tmp_path, capsys):
    text = (CASES / "ideal.log").read_text()
    cut = tmp_path / "run.log"
    cut.write_text(text[: len(text) // 2])
    assert tdc_post.main(["tdc_post.py", str(cut)]) == 1
    assert capsys.readouterr().out == ""


def test_ten_conversion_log_fails(tmp_path, capsys):
    # a log of the former ten-conversion deck carries indices the deck no longer has
    text = (CASES / "ideal.log").read_text()
    log = tmp_path / "run.log"
    log.write_text(text + "tdcrun 9 -70 0 1 6 1 6 0 41.09 11.46\n")
    assert tdc_post.main(["tdc_post.py", str(log)]) == 1
    assert capsys.readouterr().out == ""


def test_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "ideal.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc_post.main(["tdc_post.py"]) == 0
    assert printed(capsys)["ratio_r"] == pytest.approx(20.0 / 2.3, rel=1e-4)


def test_undecided_figure_fails(tmp_path, capsys):
    text = (CASES / "ideal.log").read_text()
    line = [l for l in text.splitlines() if l.startswith("tdcrun 4 ")][0]
    f = line.split()
    f[4] = f[6] = "35"                          # the range conversion saturated
    log = tmp_path / "run.log"
    log.write_text(text.replace(line, " ".join(f)))
    assert tdc_post.main(["tdc_post.py", str(log)]) == 1
    out = capsys.readouterr()
    assert "range_ps" not in out.out and "range_ps" in out.err


def figures_of(out):
    f = {}
    for line in out.splitlines():
        name, _, value = line.split()
        f[name] = float(value)
    return f


def test_ss_run(capsys):
    # a run at ss (first-cut coarse line and Vernier): conversion 0's last Vernier nodes were
    # still settling from the clear, the pair's upper conversion lost a tap, and the range
    # conversion came before its placement
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_first_cut.log")]) == 1
    out = capsys.readouterr()
    f = figures_of(out.out)
    assert "fine_step_ps" not in f and "fine_step_ps" in out.err
    assert f["ratio_r"] == pytest.approx(8.38, abs=0.01)
    assert f["r1_slip_steps"] == pytest.approx(0.81, abs=0.01)
    assert "range_ps" not in f and "range_ps" in out.err


def test_ss_range_over_a_nanosecond(capsys):
    # a run at ss (lean front end): the range conversion's interval is 1,060 ps and its fine code
    # came between the 1.5 ns reading and ref falling
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_range_late.log")]) == 0
    f = printed(capsys)
    assert f["range_ps"] == pytest.approx(1007.46)
    assert f["range_settled"] == 0
    assert f["settled"] == 1
    assert f["fine_step_ps"] == pytest.approx(3.234, abs=0.001)
    assert f["ratio_r"] == pytest.approx(9.43, abs=0.01)
    assert f["prev_code_max"] == 21
    assert f["r1_slip_steps"] == pytest.approx(0.07, abs=0.01)


def test_ss_wire2_range_not_read_by_ref_falling(capsys):
    # with doubled wires at ss the top count's stop comes 1.57 ns after start, and the fine code
    # is still 0 when ref falls: the range is not met, the other figures are printed. The pair's
    # member at tap_prev's dt read one count short, so R comes from the other member.
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_wire2_range_unread.log")]) == 1
    out = capsys.readouterr()
    f = figures_of(out.out)
    assert "range_ps" not in f and "range_ps" in out.err
    assert f["fine_step_ps"] == pytest.approx(3.543, abs=0.001)
    assert f["ratio_r"] == pytest.approx(12.79, abs=0.01)
    assert f["r1_res_high_frac"] == pytest.approx(1.07, abs=0.01)
    assert f["r1_slip_steps"] < 0.1


def test_ss_wire2_range_past_the_cycle(capsys):
    # the range conversion did not finish before the clear: its range figures are undecided with
    # the reason, and every other figure is printed as in the run it came from
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_wire2_range_past_cycle.log")]) == 1
    out = capsys.readouterr()
    f = figures_of(out.out)
    assert "range_ps" not in f and "range_settled" not in f
    assert "range_ps, range_settled: the range conversion did not finish in the cycle" in out.err
    assert f["fine_step_ps"] == pytest.approx(3.543, abs=0.001)
    assert f["ratio_r"] == pytest.approx(12.79, abs=0.01)
    assert f["r1_slip_steps"] < 0.1
    assert f["settled"] == 1
    assert f["cpu_s"] == pytest.approx(1711.4)


def test_ss_wire2_top_count_late(capsys):
    # a run with the residue tap j+4: count 34 but no fine code by ref falling, so the range is
    # undecided with its reason and the other figures come from the other conversions
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_wire2_top_count_late.log")]) == 1
    out = capsys.readouterr()
    f = figures_of(out.out)
    assert "range_ps" not in f and "range_settled" not in f
    assert "its fine code was still 0 at ref falling" in out.err
    assert f["fine_step_ps"] == pytest.approx(3.592, abs=0.001)
    assert f["ratio_r"] == pytest.approx(11.89, abs=0.01)
    assert f["position_mismatch"] == 1
    assert f["r1_slip_steps"] < 0.1
    assert f["cpu_s"] == pytest.approx(977.757)
