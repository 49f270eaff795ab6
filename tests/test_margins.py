# ----------------------------------------------------------------------------------------------
# test_margins.py  margin tables at normal and doubled wire loads
# ----------------------------------------------------------------------------------------------
from decimal import Decimal
from pathlib import Path

import pytest

from angletick import margins
from angletick.margins import MarginError

CASES = Path(__file__).parent / "cases" / "margins"
ROOT = Path(__file__).resolve().parents[1]


def load(name):
    rows, corners = margins.read_limits((CASES / "limits.toml").read_text())
    return rows, margins.read_figures((CASES / name).read_text(), rows, corners)


def cells(table, about, corner):
    for line in table.splitlines():
        parts = [p.strip() for p in line.strip("|").split("|")]
        if parts[0] == about and parts[3] == corner:
            return parts
    raise AssertionError(f"no line for {about} at {corner}")


# known answers
def test_margin_below_a_maximum():
    rows, (_, figures) = load("good.txt")
    line = cells(margins.bench_table("tdc", rows, figures), "step", "tt")
    assert line[1:] == ["at most 4", "ps", "tt", "2.40 [a]", "1.60", "4.25 [b]", "-0.25 (missed)"]


def test_margin_above_a_minimum():
    rows, (_, figures) = load("good.txt")
    line = cells(margins.bench_table("dco", rows, figures), "highest frequency", "tt")
    assert line[5] == "0.5349" and line[7] == "-0.1 (missed)"


def test_two_sided_limit_takes_the_nearer_side_in_both_orders():
    rows, (_, figures) = load("good.txt")
    table = margins.bench_table("outbuf", rows, figures)
    assert cells(table, "duty", "tt")[4:] == ["45.5 [a]", "0.5", "54 [b]", "1"]
    assert cells(table, "duty", "ss")[7] == "-1 (missed)"
    row = rows["duty"]
    assert row.margin(Decimal("46")) == row.margin(Decimal("54")) == 1


def test_not_read_is_never_a_margin():
    rows, (_, figures) = load("good.txt")
    line = cells(margins.bench_table("tdc", rows, figures), "step", "ss")
    assert line[6:] == ["not read [b]", "none"]


def test_row_at_one_corner_and_missed_list():
    rows, (_, figures) = load("good.txt")
    table = margins.bench_table("tdc_mc", rows, figures)
    assert len(table.splitlines()) == 3
    assert cells(table, "dnl", "tt")[5] == "-0.8594 (missed)"
    assert sorted(margins.missed(rows, figures)) == sorted([
        ("step", "tt", "2", Decimal("4.25")), ("f_max", "tt", "2", Decimal("3.9")),
        ("duty", "ss", "2", Decimal("56")), ("dnl", "tt", "1", Decimal("1.3594"))])


def test_runs_table_and_bench_order():
    rows, (runs, figures) = load("good.txt")
    assert margins.benches(rows, figures) == ["tdc", "dco", "outbuf", "tdc_mc"]
    assert margins.runs_table(runs, figures).splitlines()[2:] == ["| a | run a |", "| b | run b |"]


# bad inputs
@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no figure of f_max at ss, wire 2"),
    ("garbled.txt", "4.2x5 is not a number"),
    ("unknown_run.txt", "run c of dnl"),
    ("wrong_corner.txt", "not judged at ss"),
])
def test_bad_figures_fail(name, message):
    with pytest.raises(MarginError, match=message):
        load(name)


def test_short_line_and_repeated_figure_fail():
    rows, corners = margins.read_limits((CASES / "limits.toml").read_text())
    text = (CASES / "good.txt").read_text()
    with pytest.raises(MarginError, match="not 'fig ROW CORNER WIRE VALUE RUN'"):
        margins.read_figures(text.replace("3.27   a", "3.27"), rows, corners)
    with pytest.raises(MarginError, match="given twice"):
        margins.read_figures(text + "fig  step   tt  1  2.41   a\n", rows, corners)


def test_limits_without_rows_fail():
    with pytest.raises(MarginError, match="no corners"):
        margins.read_limits('kind = "models"\n')
    with pytest.raises(MarginError, match="limits"):
        margins.read_limits("[[corner]\n")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert margins.main([str(tmp_path / "none.txt"), str(CASES / "limits.toml")]) == 1
    assert "margins:" in capsys.readouterr().err


def test_command_prints_every_bench():
    assert margins.main([str(CASES / "good.txt"), str(CASES / "limits.toml")]) == 0


def test_project_limits_read():
    rows, corners = margins.read_limits((ROOT / "signoff" / "pll.limits.toml").read_text())
    assert corners == ["tt", "ss", "ff"]
    assert rows["tdc_fine_step"].high == 4 and rows["outbuf_duty"].low == 45
