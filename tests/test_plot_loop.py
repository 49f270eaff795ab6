# ============================================================================================
# test_plot_loop.py: run (a) cycle table reader of the lock plot
# ============================================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plot_loop"
spec = importlib.util.spec_from_file_location("plot_loop", ROOT / "benches" / "plot_loop.py")
plot_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_loop)


def test_good_table_read_as_written():
    d = plot_loop.read_cycles(CASES / "good.txt")
    assert d["cycle"] == [0, 1, 2, 3]
    assert d["dt_ps"] == [-24.130, -11.042, -2.518, 1.207]
    assert d["lead"] == [1, 1, 1, 0]
    assert d["e"] == [-9.25, -4.1875, -0.9375, 0.4375]
    assert d["code_next"] == [512, 540, 548, 546]
    assert d["period_ps"] == [250.12, 249.91, 249.85, 249.865]


@pytest.mark.parametrize("case", ["short_row", "letter_o", "nan_e", "bool_lead", "skipped_cycle",
                                  "header_only", "missing"])
def test_garbled_table_fails(case):
    with pytest.raises(plot_loop.TableError):
        plot_loop.read_cycles(CASES / f"{case}.txt")


def test_caption_names_the_run_and_says_schematic():
    text = plot_loop.caption("loop bench at tt, build/lock")
    assert "Run (a)" in text and "schematic" in text and "build/lock" in text
    with pytest.raises(plot_loop.TableError):
        plot_loop.caption(" ")


def test_plot_drawn(tmp_path):
    out = tmp_path / "lock.png"
    plot_loop.main(CASES / "good.txt", out, "loop bench at tt")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_table_draws_nothing(tmp_path):
    out = tmp_path / "lock.png"
    with pytest.raises(plot_loop.TableError):
        plot_loop.main(CASES / "letter_o.txt", out, "loop bench at tt")
    assert not out.exists()
