# ============================================================================================
# test_loop_measure.py: loop measurements on known answers
# ============================================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from angletick.loop_measure import (correction_sign_ok, cycle_counts, held, mean_period,
                                    read_cycle_log)
from angletick import loop_measure as lm
from angletick.measure import MeasureError
from tests.bench_import import bench_module

CASES = Path(__file__).parent / "cases" / "loop_measure"
PS = 1e-12
T_DCO = 250 * PS          # 4.0 GHz
T_REF = 4000 * PS         # 250 MHz
N = 16


def dco_train(n, t0=100 * PS, period=T_DCO):
    """n DCO rising edges, the first at t0."""
    return t0 + period * np.arange(n)


def divider_edges(ck, n_div=N, delay=40 * PS):
    """A divider edge `delay` after every n_div-th DCO edge, starting with the first."""
    return ck[::n_div] + delay


def dco_step_train(t_change, p_new, p_old=T_DCO, t0=100 * PS, t_end=40e-9):
    """DCO edges with period p_old up to the first edge at or after t_change, p_new after it."""
    n_old = int(np.ceil((t_change - t0) / p_old))
    old = t0 + p_old * np.arange(n_old + 1)            # last one is the first edge >= t_change
    new = old[-1] + p_new * np.arange(1, int((t_end - old[-1]) / p_new) + 1)
    return np.concatenate([old, new])


# ---------------------------------------------------------------- read_cycle_log

def test_read_cycle_log_good_log_gives_rows_in_seconds():
    rows = read_cycle_log(CASES / "good.log")
    assert [r["cycle"] for r in rows] == [0, 1, 2]
    assert rows[0] == dict(cycle=0, t=pytest.approx(2000 * PS, abs=1e-18), lead=1, j=3, f=17,
                           e=-1.25, code=512)
    assert rows[1]["t"] == pytest.approx(6e-9, abs=1e-18)
    assert [r["e"] for r in rows] == [-1.25, 0.5, -0.03125]
    assert [r["code"] for r in rows] == [512, 513, 511]


@pytest.mark.parametrize("name", [
    "error.log",               # the logic refused its setting: '# ERROR ...' and no cycle
    "error_after_cycles.log",  # an ERROR line among cycles
    "six_fields.log",          # a line missing its code
    "non_numeric.log",         # code printed as 'x' (an unknown value in the logic)
    "skipped_cycle.log",       # cycle 1 followed by cycle 3
    "empty.log",
    "header_only.log",         # comments but no cycle
    "no_such_file.log",
])
def test_read_cycle_log_rejects_bad_log(name):
    with pytest.raises(MeasureError):
        read_cycle_log(CASES / name)


# ---------------------------------------------------------------- cycle_counts

def test_cycle_counts_16_dco_periods_each_divider_period():
    ck = dco_train(N * 8 + 1)
    counts = cycle_counts(divider_edges(ck), ck)
    assert counts == [16] * 8


def test_cycle_counts_divider_edge_on_a_dco_edge_counts_each_edge_once():
    ck = dco_train(N * 4 + 1)
    assert cycle_counts(divider_edges(ck, delay=0.0), ck) == [16] * 4


def test_cycle_counts_half_rate_dco_counts_8():
    ck = dco_train(N * 4 + 1)
    div = divider_edges(ck)
    ck_half = dco_train(N * 2 + 1, period=2 * T_DCO)
    assert cycle_counts(div, ck_half) == [8] * 4


@pytest.mark.parametrize("period_with_gap", [0, 3, 7])
def test_cycle_counts_missing_dco_edge_shows_where_it_is(period_with_gap):
    ck = dco_train(N * 8 + 1)
    div = divider_edges(ck)
    gap = N * period_with_gap + 5      # a DCO edge inside that divider period
    counts = cycle_counts(div, np.delete(ck, gap))
    want = [16] * 8
    want[period_with_gap] = 15
    assert counts == want


@pytest.mark.parametrize("ck, div", [
    (dco_train(N * 4 + 1)[1:], divider_edges(dco_train(N * 4 + 1))),  # record starts late
    (np.array([]), divider_edges(dco_train(N * 4 + 1))),                # no DCO edge
    (dco_train(N * 4 + 1), divider_edges(dco_train(N * 4 + 1))[:1]),    # one divider edge
])
def test_cycle_counts_rejects_record_it_cannot_count(ck, div):
    with pytest.raises(MeasureError):
        cycle_counts(div, ck)


def test_cycle_counts_arguments_swapped_fail():
    ck = dco_train(N * 4 + 1)
    with pytest.raises(MeasureError):
        cycle_counts(ck, divider_edges(ck))


# ---------------------------------------------------------------- mean_period

def test_mean_period_of_4ghz_train_is_250ps():
    ck = dco_train(200)
    assert mean_period(ck, 1e-9, 9e-9) == pytest.approx(250 * PS, rel=1e-9)
    assert mean_period(dco_train(200, period=2 * T_DCO), 1e-9, 9e-9) == pytest.approx(500 * PS, rel=1e-9)


def test_mean_period_fails_on_three_edges():
    ck = dco_train(200)
    with pytest.raises(MeasureError):
        mean_period(ck, ck[10] - 1 * PS, ck[12] + 1 * PS)


# ---------------------------------------------------------------- correction_sign_ok
# Log cycle 4 is written at 18 ns (the reference's falling edge); its code applies from the next
# rising edge, 20 ns; a latency-2 loop's from 24 ns.

K = 4
T_APPLY = 18e-9 + T_REF / 2


def test_correction_sign_ok_step_down_code_down_period_longer():
    log = read_cycle_log(CASES / "step_down.log")
    assert correction_sign_ok(log, K, dco_step_train(T_APPLY, 260 * PS), T_REF)


def test_correction_sign_ok_step_up_code_up_period_shorter():
    log = read_cycle_log(CASES / "step_up.log")
    assert correction_sign_ok(log, K, dco_step_train(T_APPLY, 240 * PS), T_REF)


@pytest.mark.parametrize("log_name, p_new", [
    ("step_down_code_up.log", 260 * PS),    # code moves against e
    ("step_down_code_held.log", 260 * PS),  # code does not move
    ("step_down.log", 240 * PS),            # code down but the period shortens
    ("step_up.log", 260 * PS),              # code up but the period lengthens
    ("step_down.log", 250 * PS),            # period does not move
    ("step_up.log", 250 * PS),
])
def test_correction_sign_ok_false_on_wrong_direction(log_name, p_new):
    log = read_cycle_log(CASES / log_name)
    assert not correction_sign_ok(log, K, dco_step_train(T_APPLY, p_new), T_REF)


@pytest.mark.parametrize("log_name, p_new", [
    ("step_down.log", 260 * PS),
    ("step_up.log", 240 * PS),
])
def test_correction_sign_ok_false_for_latency_2_loop(log_name, p_new):
    log = read_cycle_log(CASES / log_name)
    ck = dco_step_train(18e-9 + 1.5 * T_REF, p_new)
    assert not correction_sign_ok(log, K, ck, T_REF)


def test_correction_sign_ok_false_for_latency_2_loop_with_edge_noise():
    log = read_cycle_log(CASES / "step_down.log")
    ck = dco_step_train(18e-9 + 1.5 * T_REF, 260 * PS)
    rng = np.random.default_rng(1)
    passed = [correction_sign_ok(log, K, ck + rng.normal(0, 0.1 * PS, ck.size), T_REF)
              for _ in range(20)]
    assert not any(passed)


def test_correction_sign_ok_true_for_real_step_with_edge_noise():
    log = read_cycle_log(CASES / "step_down.log")
    ck = dco_step_train(T_APPLY, 260 * PS)
    rng = np.random.default_rng(1)
    assert all(correction_sign_ok(log, K, ck + rng.normal(0, 0.1 * PS, ck.size), T_REF)
               for _ in range(20))


def test_correction_sign_ok_step_under_one_lsb_fails():
    log = read_cycle_log(CASES / "step_small.log")
    with pytest.raises(MeasureError):
        correction_sign_ok(log, K, dco_step_train(T_APPLY, 260 * PS), T_REF)


@pytest.mark.parametrize("k", [0, 8])   # no cycle before it / not in the log
def test_correction_sign_ok_step_cycle_not_judgeable_fails(k):
    log = read_cycle_log(CASES / "step_down.log")
    with pytest.raises(MeasureError):
        correction_sign_ok(log, k, dco_step_train(T_APPLY, 260 * PS), T_REF)


def test_correction_sign_ok_record_ending_before_the_applied_cycle_fails():
    log = read_cycle_log(CASES / "step_down.log")
    ck = dco_step_train(T_APPLY, 260 * PS, t_end=T_APPLY + 0.5e-9)
    with pytest.raises(MeasureError):
        correction_sign_ok(log, K, ck, T_REF)


# ---------------------------------------------------------------- held

@pytest.mark.parametrize("values, want", [
    ([3.0, 0.5, -1.0, 0.25], False),    # worst first
    ([0.5, -1.0, 0.25, 3.0], False),    # worst last
    ([-3.0, 0.5, -1.0, 0.25], False),   # worst first, negative
    ([0.5, -1.0, 0.25, -3.0], False),   # worst last, negative
    ([2.0, 0.5, -1.0, -2.0], True),     # on the window's edges
    ([0.5, -1.0, 0.25, 1.5], True),
])
def test_held(values, want):
    assert held(values, 2.0) is want


@pytest.mark.parametrize("values", [[], [0.5, float("nan")], [float("inf"), 0.0]])
def test_held_rejects_nothing_to_judge(values):
    with pytest.raises(MeasureError):
        held(values, 2.0)


# behavioural DCO phase
def test_dco_advance_constant_code():
    # 16 periods at 4 GHz from 21 ps: 4.021 ns
    t = lm.dco_advance(21e-12, 16, [100, 100], 3.9e9, 1e6, 4e-9, 20e-12)
    assert t == pytest.approx(21e-12 + 16 / 4.0e9, abs=1e-16)


def test_dco_advance_code_change_counts_from_its_cycle():
    # code 0 until 4.02 ns, code 200 (4.1 GHz) after: a change only moves the part after 4.02 ns
    f_lo, f_hi = 3.9e9, 4.1e9
    t = lm.dco_advance(0.5e-9, 16, [0, 200], f_lo, 1e6, 4e-9, 20e-12)
    done = f_lo * (4.02e-9 - 0.5e-9)
    assert t == pytest.approx(4.02e-9 + (16 - done) / f_hi, abs=1e-16)
    # a faster code after the change brings the edge earlier, never later
    t_slow = lm.dco_advance(0.5e-9, 16, [0, 0], f_lo, 1e6, 4e-9, 20e-12)
    assert t < t_slow


def test_dco_advance_missing_code_fails():
    with pytest.raises(MeasureError):
        lm.dco_advance(0.5e-9, 16, [0], 3.9e9, 1e6, 4e-9, 20e-12)


@pytest.mark.parametrize("args", [(0, [1], 3.9e9), (16, [], 3.9e9), (16, [1], -5e9)])
def test_dco_advance_garbled_fails(args):
    cycles, codes, f0 = args
    with pytest.raises(MeasureError):
        lm.dco_advance(0.5e-9, cycles, codes, f0, 1e6, 4e-9, 20e-12)


# ---------------------------------------------------------------- model against transistors

def test_response_error_known_answer_and_scale():
    from angletick.loop_measure import response_error_pct
    trans = [10.0, 6.0, 3.0, 1.0]
    model = [10.0, 7.0, 2.0, 1.0]            # rms of (0, 1, -1, 0) = sqrt(0.5)
    assert response_error_pct(model, trans, 10.0) == pytest.approx(100 * 0.5 ** 0.5 / 10)
    assert response_error_pct(trans, model, 10.0) == pytest.approx(100 * 0.5 ** 0.5 / 10)
    assert response_error_pct(model, trans, 5.0) == pytest.approx(2 * 100 * 0.5 ** 0.5 / 10)
    assert response_error_pct(trans, trans, 10.0) == 0.0


@pytest.mark.parametrize("model, trans, scale", [
    ([1.0, 2.0], [1.0, 2.0], 1.0),
    ([1.0, 2.0, 3.0], [1.0, 2.0], 1.0),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0], 1.0),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 0.0),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], float("nan")),
])
def test_response_error_refuses_what_it_cannot_compare(model, trans, scale):
    from angletick.loop_measure import response_error_pct
    with pytest.raises(MeasureError):
        response_error_pct(model, trans, scale)


def test_edge_intervals_pair_each_divider_edge_with_its_reference_edge():
    from angletick.loop_measure import edge_intervals
    ref = [0.0, 4e-9, 8e-9, 12e-9]
    div = [4e-9 + 3e-12, 8e-9 - 2e-12, 12e-9]
    assert edge_intervals(ref, div, 3) == pytest.approx([3e-12, -2e-12, 0.0])
    with pytest.raises(MeasureError):
        edge_intervals(ref, div, 4)


# ---------------------------------------------------------------- run (b) deck and cost

@pytest.fixture(scope="module")
def loop_bench(tmp_path_factory):
    """benches/loop.py imported as a module, with the settings signoff would give it."""
    with bench_module(tmp_path_factory.mktemp("loop"), "loop_bench", "benches/loop.py") as module:
        yield module


RUSAGE = """Total elapsed time (seconds) = 812.020
Total iterations = 61234
Transient iterations = 61230
Transient timepoints = 18211
Accepted timepoints = 18211
Rejected timepoints = 2417
Transient iterations for the last time point = 3
"""


def test_b_points_reads_accepted_rejected_and_iterations(loop_bench):
    assert loop_bench.b_points(RUSAGE) == dict(points=18211, rejected=2417, iterations=61230)


@pytest.mark.parametrize("text", [
    RUSAGE.replace("Rejected timepoints = 2417\n", ""),
    RUSAGE.replace("Accepted timepoints = 18211", "Accepted timepoints = n/a"),
    RUSAGE.replace("Transient iterations = 61230\n", ""),
    "",
])
def test_b_points_fails_on_a_missing_or_garbled_line(loop_bench, text):
    with pytest.raises(loop_bench.SpiceError):
        loop_bench.b_points(text)


def test_fine_register_drives_each_bit_in_order_without_kit_cells(loop_bench):
    deck = loop_bench.fine_register(0b1000000011)
    levels = dict(re.findall(r"^Vfr(\d) fs\d 0 dc (\S+)$", deck, re.M))
    assert {int(k): float(v) for k, v in levels.items()} == \
        {0: 0.7, 1: 0.7, 2: 0, 3: 0, 4: 0, 5: 0, 6: 0, 7: 0, 8: 0, 9: 0.7}
    for i in range(10):
        assert re.search(rf"^Rfe{i} fs{i} fe{i} 330$", deck, re.M)
        assert re.search(rf"^Cfe{i} fe{i} 0 10f$", deck, re.M)
        assert re.search(rf"^Rfr{i} fe{i} fine{i} 1.8k$", deck, re.M)
        assert re.search(rf"^Cfr{i} fine{i} 0 '1f\*wire\*cscale'$", deck, re.M)
    assert "ASAP7" not in deck


def test_fine_register_toggles_one_bit_off_the_picosecond_grid(loop_bench):
    deck = loop_bench.fine_register(512, (0, 0.3e-9, 0.7e-9))
    wave = re.search(r"^Vfr0 fs0 0 pwl (.*)$", deck, re.M).group(1).split()
    times, volts = [float(t) for t in wave[::2]], [float(v) for v in wave[1::2]]
    assert volts == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert times[1:] == pytest.approx([300.37e-12, 301.37e-12, 700.37e-12, 701.37e-12], abs=1e-16)
    assert re.search(r"^Vfr9 fs9 0 dc 0.7$", deck, re.M) and "pwl" not in deck.split("Vfr1 ", 1)[1]


def test_cal_reading_drives_ckv_from_a_pwl_clock_around_arm(loop_bench, monkeypatch):
    blocks = sys.modules[loop_bench.conversion.__module__]
    decks = []

    def written(deck, folder, name, need=()):
        decks.append(deck)
        raise blocks.SpiceError("deck written")

    monkeypatch.setattr(blocks, "run", written)
    monkeypatch.setattr(blocks, "kit_file", lambda: Path("kitcells.sp"))
    with pytest.raises(blocks.SpiceError):
        blocks.cal_reading({}, dict(fzero=3.5e9, slope=1e6), 500, 0, "cal_p0")
    deck = decks[0]
    assert not re.search(r"^B", deck, re.M)
    pts = [float(x) for x in re.search(r"^Vs_ckv s_ckv 0 pwl (.*)$", deck, re.M).group(1).split()]
    t, v = pts[0::2], pts[1::2]
    rises, falls = [], []
    for k in range(1, len(t)):
        if v[k - 1] != v[k]:
            mid = (t[k - 1] + t[k]) / 2
            (rises if v[k] > v[k - 1] else falls).append(mid)
            assert t[k] - t[k - 1] == pytest.approx(15e-12 / 0.8)
    shift = 0.37e-12
    assert rises == pytest.approx([k * 250e-12 + shift for k in (1, 2, 3, 4)], abs=1e-15)
    assert falls == pytest.approx([(k + 0.5) * 250e-12 + shift for k in (1, 2, 3, 4)], abs=1e-15)
    assert v[0] == 0 and v[-1] == 0 and t[-1] == pytest.approx(1.8e-9 + shift)
