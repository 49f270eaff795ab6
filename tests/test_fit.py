# ============================================================================================
# test_fit.py: model parameters from block measurements
# ============================================================================================
import math

import numpy as np
import pytest

from angletick import fit
from angletick.model import Params, tdc_convert

PS = 1e-12
TT = Params.tt()
LATENCY = dict(code_delay=27 * PS, clr_delay=220 * PS)


def law(band, code):
    """A DCO whose 1/f is linear in band and f linear in code: 5.0 GHz at band 0, code 512."""
    inv = 1 / 5.0e9 + band * 6e-12
    return (1 / inv) * (1 + 0.08 * (code - 512) / 1023)


def pair(band, codes=(256, 768)):
    return band, tuple((c, law(band, c)) for c in codes)


# ---------------------------------------------------------------- DCO

def test_table_reproduces_a_dco_that_follows_the_law():
    codes, rows = fit.dco_table(pair(9), {0: law(0, 512), 32: law(32, 512), 63: law(63, 512)})
    assert codes == (256, 768) and len(rows) == 64
    for band in (0, 5, 9, 20, 32, 50, 63):
        assert rows[band][0] == pytest.approx(law(band, 256), rel=1e-9)
        assert rows[band][1] == pytest.approx(law(band, 768), rel=1e-9)


def test_table_keeps_a_bowed_fine_line_piecewise():
    bowed = (9, ((256, 4.0e9), (512, 4.1e9), (768, 4.15e9)))
    codes, rows = fit.dco_table(bowed, {0: 5.0e9})
    assert codes == (256, 512, 768)
    assert rows[9] == pytest.approx((4.0e9, 4.1e9, 4.15e9))
    assert rows[0][1] == pytest.approx(5.0e9)
    p = fit.params(fit.design(), (codes, rows), fit.tdc_fit(sweep(0.4, 12.5), 250 * PS,
                   (108.5, 117.5), 3), dict(delay=54 * PS, restart=3.9e-9, f_max=15e9), 30 * PS, LATENCY)
    assert p.dco_frequency(9, 384) == pytest.approx(4.05e9)
    assert p.dco_frequency(9, 640) == pytest.approx(4.125e9)


def test_table_extrapolates_past_the_outer_bands():
    _, rows = fit.dco_table(pair(9), {0: law(0, 512), 32: law(32, 512)})
    assert rows[63][1] == pytest.approx(law(63, 768), rel=1e-9)


def test_table_follows_the_measured_bands_not_a_straight_line():
    # band 32 measured 2% slow: band 20 lies on the 9..32 line, band 5 on the 0..9 line
    slow = law(32, 512) * 0.98
    _, rows = fit.dco_table(pair(9), {0: law(0, 512), 32: slow})
    assert rows[5][0] == pytest.approx(law(5, 256), rel=1e-9)
    inv20 = 1 / law(9, 512) + (1 / slow - 1 / law(9, 512)) * (20 - 9) / 23
    assert rows[20][0] / law(9, 256) == pytest.approx((1 / inv20) / law(9, 512), rel=1e-9)


@pytest.mark.parametrize("bad_pair, anchors", [
    ((9, ((256, 4.1e9), (768, 4.0e9))), {0: 5e9}),          # f falls with code
    ((9, ((256, 4.0e9), (512, 4.2e9), (768, 4.1e9))), {0: 5e9}),
    ((9, ((256, 4.0e9),)), {0: 5e9}),                       # one code
    ((9, ((768, 4.0e9), (256, 4.1e9))), {0: 5e9}),          # codes swapped
    ((9, ((256, 4.0e9), (768, 4.1e9))), {9: 5e9}),          # band measured twice
    ((9, ((256, 4.0e9), (768, 4.1e9))), {0: 3e9}),          # band 0 slower than band 9
    ((9, ((256, 4.0e9), (768, 4.1e9))), {64: 3e9}),         # not a band
    ((9, ((256, 4.0e9), (768, 4.1e9))), {0: float("nan")}),
    ((9, ((256, 4.0e9), (768, 4.1e9))), {}),                 # one band alone
])
def test_table_refuses_what_it_cannot_fit(bad_pair, anchors):
    with pytest.raises(fit.FitError):
        fit.dco_table(bad_pair, anchors)


# ---------------------------------------------------------------- TDC

def sweep(gain, at_zero, dts=(-10, -5, 0, 5, 10)):
    return [(d * PS, at_zero + gain * d) for d in dts]


def test_tdc_fit_known_answer():
    # a 250 ps period read as 105.5 LSBs above the bias, tap_prev adds 9.0 codes
    t = fit.tdc_fit(sweep(0.4, 12.5), 250 * PS, (108.5, 117.5), 3)
    assert t["t_res"] == pytest.approx(250 * PS / 105.5)
    assert t["ratio_r"] == pytest.approx(9.0)
    assert t["step_zero"] == pytest.approx(2.5 * PS)
    assert t["gain_zero"] == pytest.approx(0.4 * t["t_res"] / PS)
    assert t["near_zero"][2] == pytest.approx((0.0, 12.5 * t["t_res"]))


def test_tdc_fit_sees_a_factor_of_two_and_a_swapped_tap():
    base = fit.tdc_fit(sweep(0.4, 12.5), 250 * PS, (108.5, 117.5), 3)
    twice = fit.tdc_fit(sweep(0.4, 12.5), 500 * PS, (108.5, 117.5), 3)
    assert twice["t_res"] == pytest.approx(2 * base["t_res"])
    with pytest.raises(fit.FitError, match="tap_prev"):
        fit.tdc_fit(sweep(0.4, 12.5), 250 * PS, (117.5, 108.5), 3)


@pytest.mark.parametrize("points", [
    sweep(0.4, 12.5, dts=(-10, -5, 0, 5)),           # four conversions
    sweep(0.4, 12.5, dts=(0, 2, 5, 8, 10)),          # div never early
    sweep(-0.4, 12.5),                               # reading falls with dt
    sweep(0.4, 12.5, dts=(-10, -5, 0, 0, 10)),       # two at the same dt
    [(float("nan"), 1.0)] + sweep(0.4, 12.5)[1:],
])
def test_tdc_fit_refuses_a_sweep_that_does_not_decide(points):
    with pytest.raises(fit.FitError):
        fit.tdc_fit(points, 250 * PS, (108.5, 117.5), 3)


def test_zero_code_interpolates_and_needs_zero_inside():
    assert fit.zero_code([(-5 * PS, 10.0), (5 * PS, 14.0)]) == pytest.approx(12.0)
    with pytest.raises(fit.FitError):
        fit.zero_code([(1 * PS, 10.0), (5 * PS, 14.0)])


# ---------------------------------------------------------------- parameters

def fitted(gain=0.42, at_zero=12.5):
    t = fit.tdc_fit(sweep(gain, at_zero), 250 * PS, (108.5, 117.5), 3)
    dco = fit.dco_table(pair(9), {0: law(0, 512), 32: law(32, 512)})
    div = dict(delay=54 * PS, restart=3.9e-9, f_max=15e9)
    return fit.params(fit.design(), dco, t, div, 30 * PS, LATENCY), t


def test_params_read_the_measured_transfer_through_zero():
    p, t = fitted()
    # dt = 0 reads floor(12.5) = 12 above the bias; 5 ps later 12.5 + 2.1 = 14.6 reads 14
    for dt, want in ((0.0, 12), (5 * PS, 14), (-5 * PS, 10)):
        lead, q_c, q_f, _ = tdc_convert(p, p.front_transfer(dt + p.pfd_div_delay))
        j, f = bin(q_c).count("1"), bin(q_f).count("1")
        assert lead == 1 and j * p.ratio_r + f - p.bias == pytest.approx(want)
    assert p.t_res == pytest.approx(t["t_res"]) and p.div_f_max == 15e9


def test_params_refuse_a_measurement_the_model_cannot_hold():
    t = fit.tdc_fit(sweep(0.4, 12.5), 250 * PS, (108.5, 117.5), 3)
    dco = fit.dco_table(pair(9), {0: law(0, 512)})
    with pytest.raises(fit.FitError):
        fit.params(fit.design(), dco, t, dict(delay=54 * PS, restart=3.9e-9, f_max=-1.0), 30 * PS, LATENCY)
    with pytest.raises(fit.FitError):
        fit.params(fit.design(), dco, t, dict(delay=54 * PS, restart=3.9e-9, f_max=15e9), math.inf, LATENCY)


@pytest.mark.parametrize("latency", [dict(code_delay=0.0, clr_delay=220 * PS),
                                     dict(code_delay=27 * PS, clr_delay=math.nan),
                                     dict(code_delay=27 * PS, clr_delay=3e-9),
                                     dict(code_delay=27 * PS)])
def test_params_refuse_a_latency_the_model_cannot_hold(latency):
    t = fit.tdc_fit(sweep(0.4, 12.5), 250 * PS, (108.5, 117.5), 3)
    dco = fit.dco_table(pair(9), {0: law(0, 512)})
    with pytest.raises(fit.FitError):
        fit.params(fit.design(), dco, t, dict(delay=54 * PS, restart=3.9e-9, f_max=15e9), 30 * PS,
                   latency)


def test_params_carry_the_measured_latency_not_the_typical_one():
    p, _ = fitted()
    assert p.code_delay == pytest.approx(27 * PS) and p.clr_delay == pytest.approx(220 * PS)
    assert p.code_delay != TT.code_delay and p.clr_delay != TT.clr_delay


def test_dump_and_load_round_trip_and_garbled_text():
    p, _ = fitted()
    q = fit.load(fit.dump(p))
    assert q == p
    assert np.isclose(q.dco_frequency(20, 400), p.dco_frequency(20, 400))
    with pytest.raises(fit.FitError):
        fit.load('{"t_ref": 4e-9}')
    with pytest.raises(fit.FitError):
        fit.load("not json")


# ---------------------------------------------------------------- latency

def test_clear_delay_known_answer_and_a_factor_of_two():
    assert fit.clear_delay(356 * PS, 574 * PS, 816 * PS) == pytest.approx(218 * PS)
    assert fit.clear_delay(356 * PS, 792 * PS, 1100 * PS) == pytest.approx(2 * 218 * PS)


@pytest.mark.parametrize("edges", [
    (574 * PS, 356 * PS, 816 * PS),            # ref's fall and clr's rise swapped
    (356 * PS, 816 * PS, 574 * PS),            # clr's edges swapped
    (356 * PS, 574 * PS, math.nan),
    (356 * PS, None, 816 * PS),
    (356 * PS, "574p", 816 * PS),
])
def test_clear_delay_refuses_edges_out_of_order_or_garbled(edges):
    with pytest.raises(fit.FitError):
        fit.clear_delay(*edges)


def test_code_delay_known_answer_is_register_and_mean_path():
    # rising edge: switch gate 6 ps after the source, falling edge 8 ps
    edges = ((300.5 * PS, 303 * PS, 306.5 * PS), (700.5 * PS, 703 * PS, 708.5 * PS))
    assert fit.code_delay(20 * PS, edges) == pytest.approx(27 * PS)
    # either order of the edges, and a path twice as long
    assert fit.code_delay(20 * PS, edges[::-1]) == pytest.approx(27 * PS)
    long = ((300 * PS, 306 * PS, 312 * PS), (700 * PS, 708 * PS, 716 * PS))
    assert fit.code_delay(20 * PS, long) == pytest.approx(34 * PS)
    assert fit.code_delay(0.0, edges) == pytest.approx(7 * PS)


@pytest.mark.parametrize("register, edges", [
    (20 * PS, ((300 * PS, 303 * PS, 306 * PS),)),                              # one edge
    (20 * PS, ((300 * PS, 306 * PS, 303 * PS), (700 * PS, 703 * PS, 708 * PS))),  # gate before input
    (20 * PS, ((306 * PS, 303 * PS, 309 * PS), (700 * PS, 703 * PS, 708 * PS))),  # source last
    (20 * PS, ((300 * PS, 303 * PS), (700 * PS, 703 * PS, 708 * PS))),          # a time short
    (20 * PS, ((300 * PS, math.inf, 306 * PS), (700 * PS, 703 * PS, 708 * PS))),
    (-1 * PS, ((300 * PS, 303 * PS, 306 * PS), (700 * PS, 703 * PS, 708 * PS))),
    (math.nan, ((300 * PS, 303 * PS, 306 * PS), (700 * PS, 703 * PS, 708 * PS))),
])
def test_code_delay_refuses_a_garbled_path(register, edges):
    with pytest.raises(fit.FitError):
        fit.code_delay(register, edges)
