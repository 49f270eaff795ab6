# ============================================================================================
# test_power.py: supply split, average power, report_power parser
# ============================================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from angletick.power import PowerError, average_power, parse_report_power, split_supply, subckt_lines
from bench_import import bench_module

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "power"
NS = 1e-9


# --------------------------------------------------------------------------------------------
# average power
# --------------------------------------------------------------------------------------------
def test_constant_current_gives_vdd_times_current():
    t = np.linspace(0, 4 * NS, 41)
    i = np.full_like(t, -1e-3)
    assert average_power(t, i, 0.7, 1 * NS, 3 * NS) == pytest.approx(0.7e-3, rel=1e-12)


def test_current_into_the_source_reads_negative():
    t = np.linspace(0, 4 * NS, 41)
    assert average_power(t, np.full_like(t, 2e-3), 0.7, 0, 4 * NS) == pytest.approx(-1.4e-3, rel=1e-12)


def test_window_edges_between_samples_are_interpolated():
    # i = -a t on uneven points; its mean over [0.1, 0.9] ns is -0.5 a ns
    a = 1e6
    t = np.array([0, 0.3, 1.0, 2.0]) * NS
    p = average_power(t, -a * t, 0.5, 0.1 * NS, 0.9 * NS)
    assert p == pytest.approx(0.5 * 0.5 * a * NS, rel=1e-9)


def test_whole_periods_of_a_pulse_train_on_uneven_steps():
    # -2 mA for 20% of each 250 ps period, else zero: mean 0.4 mA
    period = 0.25 * NS
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate((rng.uniform(0, 16 * period, 4000), [0, 16 * period])))
    t = np.unique(t)
    i = np.where(np.mod(t, period) < 0.2 * period, -2e-3, 0.0)
    p = average_power(t, i, 0.7, 4 * period, 12 * period)
    assert p == pytest.approx(0.7 * 0.4e-3, rel=0.02)


def test_the_window_picks_its_own_part_of_the_run():
    # 1 mA before 2 ns, 3 mA after: the two halves read unlike, each in either order of asking
    t = np.array([0, 1.999, 2.001, 4]) * NS
    i = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    early = average_power(t, i, 1.0, 0.5 * NS, 1.5 * NS)
    late = average_power(t, i, 1.0, 2.5 * NS, 3.5 * NS)
    assert early == pytest.approx(1e-3, rel=1e-9)
    assert late == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("t, i, vdd, t0, t1", [
    ([0, 1, 2], [0, 0, 0], 0.7, 0.5, 2.5),            # window past the run
    ([0, 1, 2], [0, 0, 0], 0.7, -0.5, 1.0),           # window before it
    ([0, 1, 2], [0, 0, 0], 0.7, 1.5, 1.0),            # window reversed
    ([0, 1, 1], [0, 0, 0], 0.7, 0.0, 1.0),            # time not increasing
    ([0, 1, 2], [0, math.nan, 0], 0.7, 0.0, 1.0),     # a gap in the current
    ([0, 1, 2], [0, 0], 0.7, 0.0, 1.0),               # lengths differ
    ([0, 1, 2], [0, 0, 0], 0.0, 0.0, 1.0),            # no supply voltage
    ([0], [0], 0.7, 0.0, 0.0),                        # one sample
    ([0, 1, 2], ["a", 0, 0], 0.7, 0.0, 1.0),          # not numeric
])
def test_bad_input_fails(t, i, vdd, t0, t1):
    with pytest.raises(PowerError):
        average_power(t, i, vdd, t0, t1)


# --------------------------------------------------------------------------------------------
# report_power
# --------------------------------------------------------------------------------------------
def test_report_known_answer():
    rows = parse_report_power((CASES / "report.txt").read_text())
    assert rows["Total"] == pytest.approx((3.53e-4, 1.44e-4, 3e-6, 5e-4), rel=1e-9)
    assert rows["Sequential"][3] == pytest.approx(2.51e-4, rel=1e-9)
    assert rows["Combinational"][3] == pytest.approx(2.42e-4, rel=1e-9)
    assert set(rows) == {"Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"}


@pytest.mark.parametrize("case", ["stray_line", "no_total", "garbled_number", "negative",
                                  "not_summed", "no_heading"])
def test_report_faults_fail(case):
    with pytest.raises(PowerError):
        parse_report_power((CASES / f"{case}.txt").read_text())


def test_empty_report_fails():
    with pytest.raises(PowerError):
        parse_report_power("\n\n")


# --------------------------------------------------------------------------------------------
# supply split
# --------------------------------------------------------------------------------------------
SMALL = """* two blocks
.subckt pair a b out vdd vss
Xone a mid vdd vss inv
+ 
Cw mid 0 1f
Xtwo vss vdd mid
+ out BUFx2_ASAP7_75t_R
.ends pair
.subckt top in out vdd vss
Xp in in out vdd vss pair
Xq out vdd vss load
.ends top
"""


def test_split_gives_each_instance_its_own_supply():
    text, ports = split_supply(SMALL, "pair")
    assert ports == ["vdd_one", "vdd_two"]
    lines = text.splitlines()
    assert lines[0] == ".subckt pair_split a b out vdd_one vdd_two vss"
    assert "Xone a mid vdd_one vss inv" in lines
    assert "Xtwo vss vdd_two mid out BUFx2_ASAP7_75t_R" in lines
    assert "Cw mid 0 1f" in lines
    assert lines[-1] == ".ends pair_split"


def test_split_nests_a_split_cell():
    _, ports = split_supply(SMALL, "pair")
    text, top = split_supply(SMALL, "top", {"pair": ("pair_split", ports)})
    assert top == ["vdd_p_one", "vdd_p_two", "vdd_q"]
    assert "Xp in in out vdd_p_one vdd_p_two vss pair_split" in text.splitlines()


@pytest.mark.parametrize("text, why", [
    (SMALL.replace("Cw mid 0 1f", "Cw mid vdd 1f"), "element on the supply"),
    (SMALL.replace("Xone a mid vdd vss inv", "Xone a vdd vdd vss inv"), "two supply nodes"),
    (SMALL.replace("Xone a mid vdd vss inv", "Xone a mid vss vss inv"), "no supply node"),
    (SMALL.replace("Xone a mid vdd vss inv", "Xone a mid vdd vss inv w=2"), "parameters"),
    (SMALL.replace(".ends pair\n", ""), "no .ends"),
    (SMALL.replace(".subckt pair a b out vdd vss", ".subckt pair a b out vss"), "no supply port"),
    (SMALL.replace("pair", "nokit"), "no such cell"),
])
def test_split_refuses(text, why):
    with pytest.raises(PowerError):
        split_supply(text, "pair")


def test_split_of_the_loop_keeps_every_connection():
    # with every new supply named vdd again, each level reads as it was written
    files = {f: (ROOT / "spice" / f).read_text() for f in ("tdc.sp", "dco.sp", "pll_top.sp")}
    tdc = split_supply(files["tdc.sp"], "tdc")
    dco = split_supply(files["dco.sp"], "dco")
    front = split_supply(files["pll_top.sp"], "pll_front", {"tdc": ("tdc_split", tdc[1])})
    top = split_supply(files["pll_top.sp"], "pll_top", {"dco": ("dco_split", dco[1]),
                                                        "pll_front": ("pll_front_split", front[1])})
    assert len(top[1]) == 12
    for (text, ports), file, cell in ((tdc, "tdc.sp", "tdc"), (dco, "dco.sp", "dco"),
                                      (front, "pll_top.sp", "pll_front"), (top, "pll_top.sp", "pll_top")):
        original = subckt_lines(files[file], cell)
        split = text.splitlines()
        assert len(split) == len(original)
        for new, old in zip(split[1:-1], original[1:-1]):
            words = []
            for w in new.split():
                if w in ports or w.startswith("vdd_"):
                    if not words or words[-1] != "vdd":
                        words.append("vdd")
                else:
                    words.append(w.removesuffix("_split"))
            assert words == old.split()


# --------------------------------------------------------------------------------------------
# the bench's own readings
# --------------------------------------------------------------------------------------------
def test_cell_count_and_sta_errors(tmp_path):
    with bench_module(tmp_path, "logic_power_t", "benches/power/logic_power.py") as lp:
        stat = {"modules": {"\\adpll_ctrl": {"num_cells": 13514}}}
        assert lp.cell_count(json.dumps(stat)) == 13514
        with pytest.raises(lp.LogicError):
            lp.cell_count('{"modules": {}}')
        with pytest.raises(lp.LogicError):
            lp.cell_count("")
        assert lp.sta_errors("Warning 1212: x\nError: cannot read a.v\n") == ["Error: cannot read a.v"]
        assert lp.sta_errors("Warning: no Error here\n") == []


def test_ring_frequency_from_edges(tmp_path):
    with bench_module(tmp_path, "power_run_t", "benches/power/run.py") as run:
        edges = 1e-9 + np.arange(20) * 250e-12
        assert run.ring_frequency(edges, 2e-9) == pytest.approx(4.0e9, rel=1e-9)
        assert run.ring_frequency(1e-9 + np.arange(20) * 500e-12, 2e-9) == pytest.approx(2.0e9, rel=1e-9)
        with pytest.raises(run.SpiceError):
            run.ring_frequency(edges, 5e-9)


def test_liberty_needs_a_known_corner_and_the_platform(tmp_path, monkeypatch):
    with bench_module(tmp_path, "logic_power_l", "benches/power/logic_power.py") as lp:
        with pytest.raises(lp.LogicError):
            lp.liberty(tmp_path, "sf")
        monkeypatch.delenv("FLOW_HOME", raising=False)
        with pytest.raises(lp.LogicError):
            lp.liberty(tmp_path, "tt")
