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
    assert f["gain_zero_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert f["flat_max_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert f["fine_step_ps"] == pytest.approx(2.3, rel=1e-4)
    assert f["lsb_ps"] == pytest.approx(2.3, rel=1e-4)
    assert f["lead_ok"] == 1
    assert f["cpu_s"] == pytest.approx(123.4)
    assert "coarse_step_ps" not in f          # the deck prints it


def test_compressed_log(capsys):
    # the same TDC behind a pfd that passes 0.68 of dt near zero
    assert tdc_post.main(["tdc_post.py", str(CASES / "compressed.log")]) == 0
    f = printed(capsys)
    assert f["gain_zero_ratio"] == pytest.approx(0.68, rel=1e-3)
    assert f["flat_max_lsb"] == pytest.approx(1 / 0.68, rel=1e-3)


def test_missing_log_fails(tmp_path, capsys):
    assert tdc_post.main(["tdc_post.py", str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().out == ""


def test_cut_log_fails(tmp_path, capsys):
    text = (CASES / "ideal.log").read_text()
    cut = tmp_path / "run.log"
    cut.write_text(text[: len(text) // 2])
    assert tdc_post.main(["tdc_post.py", str(cut)]) == 1
    assert capsys.readouterr().out == ""


def test_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "ideal.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdc_post.main(["tdc_post.py"]) == 0
    assert printed(capsys)["ratio_r"] == pytest.approx(20.0 / 2.3, rel=1e-4)


def test_undecided_figure_fails(tmp_path, capsys):
    text = (CASES / "ideal.log").read_text()
    line = [l for l in text.splitlines() if l.startswith("tdcrun 8 ")][0]
    f = line.split()
    f[4] = f[6] = "35"                          # the range conversion saturated
    log = tmp_path / "run.log"
    log.write_text(text.replace(line, " ".join(f)))
    assert tdc_post.main(["tdc_post.py", str(log)]) == 1
    out = capsys.readouterr()
    assert "range_ps" not in out.out and "range_ps" in out.err


def test_ss_run(capsys):
    # the deck's lines of a run at ss (first-cut coarse line and Vernier): the pair's upper
    # conversion lost a tap, and the range conversion came before its placement
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_first_cut.log")]) == 1
    out = capsys.readouterr()
    f = {}
    for line in out.out.splitlines():
        name, _, value = line.split()
        f[name] = float(value)
    assert f["gain_zero_ratio"] == pytest.approx(0.99, abs=0.01)
    assert f["fine_step_ps"] == pytest.approx(3.52, abs=0.01)
    assert f["r1_slip_steps"] == pytest.approx(0.81, abs=0.01)
    assert "range_ps" not in f and "range_ps" in out.err


def test_ss_range_over_a_nanosecond(capsys):
    # the deck's lines of a run at ss (lean front end): the range conversion's interval is
    # 1,060 ps and its fine code came between the 1.5 ns reading and ref falling
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_range_late.log")]) == 0
    f = printed(capsys)
    assert f["range_ps"] == pytest.approx(1007.46)
    assert f["range_settled"] == 0
    assert f["settled"] == 1
    assert f["fine_step_ps"] == pytest.approx(3.19, abs=0.01)
    assert f["r1_slip_steps"] == pytest.approx(0.06, abs=0.01)


def test_ss_wire2_range_not_read_by_ref_falling(capsys):
    # with doubled wires at ss the top count's stop comes 1.57 ns after start, and the fine code
    # is still 0 when ref falls: the range is not met, the other figures are printed
    assert tdc_post.main(["tdc_post.py", str(CASES / "ss_wire2_range_unread.log")]) == 1
    out = capsys.readouterr()
    f = {}
    for line in out.out.splitlines():
        name, _, value = line.split()
        f[name] = float(value)
    assert "range_ps" not in f and "range_ps" in out.err
    assert f["fine_step_ps"] == pytest.approx(3.53, abs=0.01)
    assert f["r1_slip_steps"] < 0.1
