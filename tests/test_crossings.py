"""Tests of benches/crossings.py: run settings, reading runs back, rows and worst values."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
LIMITS = os.path.join(ROOT, "signoff", "pll.limits.toml")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings as cx  # noqa: E402

# passing figures a run, per bench
GOOD = {"f_min": 2.2, "f_max": 4.3, "duty": 50.5, "fine_step": 3.1}

# process, temperature and supply of each crossing's deck; cscale and rscale from settings()
CORNER_DEFAULTS = {"ss": (125.0, 0.665, 1.15), "ff": (-40.0, 0.735, 0.85)}


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def deck_values(run):
    corner, at = cx.settings(run)
    temp, vdd, scale = CORNER_DEFAULTS[corner]
    return {"process": corner, "PROCESS": corner.upper(), "temp": at.get("temp", temp),
            "vdd": at.get("vdd", vdd), "cscale": at.get("cscale", scale),
            "rscale": at.get("rscale", scale)}


def write_run(folder, run, figures=None, run_log=None, post_log=None, rc=0, deck=None):
    """A run folder as signoff sim leaves it; run_log and post_log name other case files."""
    bench, _ = cx.split_run(run)
    values = deck_values(run)
    if deck:
        values.update(deck)
    run_dir = os.path.join(folder, run, "spec", bench, "corner")
    os.makedirs(run_dir, exist_ok=True)
    fill = {**GOOD, **values, **(figures or {})}
    with open(os.path.join(run_dir, "run.sp"), "w") as f:
        f.write(case("deck_head.sp").format(**values))
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(case(run_log or f"{bench}_run.log").format(**fill))
    post = post_log or f"{bench}_post.log"
    if os.path.exists(os.path.join(CASES, post)):
        with open(os.path.join(run_dir, "post.log"), "w") as f:
            f.write(case(post).format(**fill))
    with open(os.path.join(folder, run + ".rc"), "w") as f:
        f.write(f"{rc}\n")


@pytest.fixture
def folder(tmp_path):
    for run in cx.run_names():
        write_run(str(tmp_path), run)
    return str(tmp_path)


def rows_by_name(judged):
    return {row["name"]: (cells, worst) for row, cells, worst in judged}


def test_runs_and_settings():
    runs = cx.run_names()
    assert len(runs) == 16 and "tdc-slow-cold" in runs and "dco-ff-passives-high" in runs
    assert cx.sim_args("dco-slow-cold") == "--corner ss --at temp=-40 --at vdd=0.665 --at wire=1"
    assert cx.sim_args("outbuf-fast-hot") == "--corner ff --at temp=125 --at vdd=0.665 --at wire=1"
    assert cx.sim_args("tdc-ss-passives-low") == \
        "--corner ss --at temp=125 --at vdd=0.665 --at cscale=0.85 --at rscale=0.85 --at wire=1"
    assert cx.sim_args("dco-ff-passives-high") == \
        "--corner ff --at temp=-40 --at vdd=0.735 --at cscale=1.15 --at wire=1"
    assert cx.sim_args("outbuf-ff-passives-high") == \
        "--corner ff --at temp=-40 --at vdd=0.735 --at cscale=1.15 --at rscale=1.15 --at wire=1"
    with pytest.raises(cx.RunError):
        cx.sim_args("dco-hot-slow")


def test_known_answer(folder):
    results, judged, failed, missed = cx.collect(folder, LIMITS)
    assert failed == [] and missed == []
    run = {r["run"]: r for r in results}["dco-slow-cold"]
    assert run["figures"] == {"f_min_ghz": [2.2], "f_max_ghz": [4.3],
                              "overlap_min_pct": [49.633], "cpu_s": [191.0]}
    assert run["deck"] == ("ss", -40.0, {"vdd": 0.665, "cscale": 1.15, "rscale": 1.15,
                                         "wire": 1.0, "vt_sigma_1fin": 0.02})
    rows = rows_by_name(judged)
    cells, worst = rows["dco_f_max"]
    assert [c[2] for c in cells] == ["met"] * 4 and worst[1] == 4.3
    assert rows["outbuf_duty"][0][0][2] == "met (stretch)"
    assert all(c[2].startswith("not judged") for c in rows["tdc_fine_step_wire2x"][0])
    assert "tdc_dnl" not in rows
    assert "| dco-slow-cold | ss, -40 C, 0.665 V, cscale 1.15, rscale 1.15, wire 1 | 0 |" in \
        cx.table(results, judged)


def test_limits_sides(folder):
    # just under the dco_f_max floor and just over the dco_f_min ceiling
    write_run(folder, "dco-fast-hot", {"f_max": 3.99, "f_min": 2.51}, rc=1)
    write_run(folder, "dco-slow-cold", {"f_max": 4.01, "f_min": 2.49})
    _, judged, failed, missed = cx.collect(folder, LIMITS)
    rows = rows_by_name(judged)
    status = {run: s for run, _, s in rows["dco_f_max"][0]}
    assert status["dco-fast-hot"] == "missed" and status["dco-slow-cold"] == "met"
    status = {run: s for run, _, s in rows["dco_f_min"][0]}
    assert status["dco-fast-hot"] == "missed" and status["dco-slow-cold"] == "met"
    assert failed == [] and set(missed) == {"dco_f_max", "dco_f_min"}
    assert cx.main(["crossings.py", "table", folder]) == 1


@pytest.mark.parametrize("order", [(3.9, 4.2), (4.2, 3.9)])
def test_worst_least_for_a_floor(folder, order):
    write_run(folder, "dco-slow-cold", {"f_max": order[0]})
    write_run(folder, "dco-fast-hot", {"f_max": order[1]})
    _, judged, _, _ = cx.collect(folder, LIMITS)
    worst = rows_by_name(judged)["dco_f_max"][1]
    assert worst == (("dco-slow-cold", 3.9) if order[0] == 3.9 else ("dco-fast-hot", 3.9))


@pytest.mark.parametrize("order", [(2.4, 1.9), (1.9, 2.4)])
def test_worst_greatest_for_a_ceiling(folder, order):
    write_run(folder, "dco-ss-passives-low", {"f_min": order[0]})
    write_run(folder, "dco-ff-passives-high", {"f_min": order[1]})
    _, judged, _, _ = cx.collect(folder, LIMITS)
    worst = rows_by_name(judged)["dco_f_min"][1]
    assert worst[1] == 2.4
    assert worst[0] == ("dco-ss-passives-low" if order[0] == 2.4 else "dco-ff-passives-high")


@pytest.mark.parametrize("order", [(47.0, 54.0), (54.0, 47.0)])
def test_worst_two_sided(folder, order):
    # 54 is 1 inside the 55 ceiling, 47 is 2 inside the 45 floor
    write_run(folder, "outbuf-slow-cold", {"duty": order[0]})
    write_run(folder, "outbuf-fast-hot", {"duty": order[1]})
    _, judged, _, _ = cx.collect(folder, LIMITS)
    assert rows_by_name(judged)["outbuf_duty"][1][1] == 54.0


def test_missing_run_fails(folder):
    os.remove(os.path.join(folder, "tdc-fast-hot.rc"))
    results, judged, failed, _ = cx.collect(folder, LIMITS)
    assert [r["run"] for r in failed] == ["tdc-fast-hot"]
    assert "exit status missing" in failed[0]["error"]
    status = {run: s for run, _, s in rows_by_name(judged)["tdc_fine_step"][0]}
    assert status["tdc-fast-hot"] == "run failed"
    assert cx.main(["crossings.py", "table", folder]) == 2


def test_missing_folder_fails(tmp_path):
    _, _, failed, _ = cx.collect(str(tmp_path), LIMITS)
    assert len(failed) == 16


def test_garbled_figure_fails(folder):
    write_run(folder, "dco-slow-cold", {"f_max": "3.8x"})
    _, _, failed, _ = cx.collect(folder, LIMITS)
    assert [r["run"] for r in failed] == ["dco-slow-cold"]
    assert "f_max_ghz" in failed[0]["error"]


def test_nan_figure_fails(folder):
    write_run(folder, "tdc-slow-cold", {"fine_step": "nan"})
    _, _, failed, _ = cx.collect(folder, LIMITS)
    assert [r["run"] for r in failed] == ["tdc-slow-cold"]


def test_log_without_figures_fails(folder):
    write_run(folder, "div-slow-cold", run_log="failed_run.log", rc=1)
    _, _, failed, _ = cx.collect(folder, LIMITS)
    assert [r["run"] for r in failed] == ["div-slow-cold"]
    assert "no figures" in failed[0]["error"]


def test_missing_log_fails(folder):
    os.remove(os.path.join(folder, "dco-fast-hot", "spec", "dco", "corner", "run.log"))
    _, _, failed, _ = cx.collect(folder, LIMITS)
    assert [r["run"] for r in failed] == ["dco-fast-hot"]
    assert "ngspice log missing" in failed[0]["error"]


@pytest.mark.parametrize("first, worst", [(4.2, 4.2), (1.0, 2.5)])
def test_figure_printed_twice_judged_on_worst(folder, first, worst):
    # tdc_post.log prints fine_step_ps twice, the second time 2.5
    write_run(folder, "tdc-fast-hot", {"fine_step": first})
    results, judged, _, missed = cx.collect(folder, LIMITS)
    cells = {run: (v, st) for run, v, st in rows_by_name(judged)["tdc_fine_step"][0]}
    assert cells["tdc-fast-hot"] == (worst, "missed" if worst > 4 else "met")
    assert ("tdc_fine_step" in missed) == (worst > 4)
    assert "| fine_step_ps | 2.5..3.1 (2 values) | " in cx.table(results, judged)


def test_deck_off_its_crossing_fails(folder):
    write_run(folder, "div-slow-cold", deck={"temp": 125.0})
    write_run(folder, "tdc-ss-passives-low", deck={"rscale": 1.15})
    write_run(folder, "outbuf-fast-hot", deck={"PROCESS": "TT"})
    _, _, failed, _ = cx.collect(folder, LIMITS)
    errors = {r["run"]: r["error"] for r in failed}
    assert set(errors) == {"div-slow-cold", "tdc-ss-passives-low", "outbuf-fast-hot"}
    assert "temp" in errors["div-slow-cold"] and "rscale" in errors["tdc-ss-passives-low"]
    assert "process tt" in errors["outbuf-fast-hot"]


def test_garbled_exit_status_fails(folder):
    with open(os.path.join(folder, "div-fast-hot.rc"), "w") as f:
        f.write("")
    _, _, failed, _ = cx.collect(folder, LIMITS)
    assert [r["run"] for r in failed] == ["div-fast-hot"]


def test_row_figure_not_printed_fails(folder):
    write_run(folder, "outbuf-slow-cold", run_log="outbuf_no_duty_run.log")
    _, judged, failed, _ = cx.collect(folder, LIMITS)
    status = {run: s for run, _, s in rows_by_name(judged)["outbuf_duty"][0]}
    assert status["outbuf-slow-cold"] == "not measured"
    assert [r["run"] for r in failed] == ["outbuf-slow-cold"]
    assert cx.main(["crossings.py", "table", folder]) == 2
