# ============================================================================================
# test_mismatch.py: Vernier mismatch draws, flattening and code widths
# ============================================================================================
from pathlib import Path

import numpy as np
import pytest

from angletick import mismatch
from angletick.mismatch import MismatchError

CASES = Path(__file__).parent / "cases" / "mismatch"
LSB = 2.5


def small():
    return (CASES / "vernier3.spice").read_text()


# ---- code widths ---------------------------------------------------------------------------
def test_equal_steps_give_zero_dnl():
    dnl, inl = mismatch.dnl_inl(mismatch.code_widths([LSB] * 24, [0.9] * 24))
    assert len(dnl) == 23
    assert np.allclose(dnl, 0.0) and np.allclose(inl, 0.0)


def test_one_step_half_again_wider():
    steps = [LSB] * 24
    steps[5] = 1.5 * LSB
    dnl, inl = mismatch.dnl_inl(mismatch.code_widths(steps, [0.0] * 24))
    # mean width 23.5/23 LSB: the wide code reads 11/23.5, every other -0.5/23.5
    assert dnl[4] == pytest.approx(11 / 23.5)
    assert np.allclose(np.delete(dnl, 4), -0.5 / 23.5)
    assert inl[4] == pytest.approx(11 / 23.5 - 4 * 0.5 / 23.5)
    assert inl[-1] == pytest.approx(0.0, abs=1e-12)
    assert int(np.argmax(np.abs(dnl))) == 4


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_threshold_offset_moves_both_neighbours(offset):
    # arbiter 7 late by `offset`: code 7 gains it and code 8 loses it
    th = np.zeros(24)
    th[7] = offset
    w = mismatch.code_widths([LSB] * 24, th)
    assert w[6] == pytest.approx(LSB + offset)
    assert w[7] == pytest.approx(LSB - offset)
    assert np.allclose(np.delete(w, [6, 7]), LSB)


def test_stage_steps_from_lags():
    lags = [60.0 - 2.0 * n - (0.5 if n > 3 else 0.0) for n in range(25)]
    d = mismatch.stage_steps(lags)
    assert len(d) == 24
    assert d[3] == pytest.approx(2.5)
    assert np.allclose(np.delete(d, 3), 2.0)


def test_swapped_lines_raise():
    # the fast line slower: the lag grows along the line and every width is negative
    lags = [8.0 + LSB * n for n in range(25)]
    widths = mismatch.code_widths(mismatch.stage_steps(lags)[:24], [0.9] * 24)
    assert np.all(widths < 0)
    with pytest.raises(MismatchError, match="swapped"):
        mismatch.dnl_inl(widths)


def test_one_negative_width_reads_below_minus_one():
    th = np.zeros(24)
    th[10] = -3.0
    dnl, _ = mismatch.dnl_inl(mismatch.code_widths([LSB] * 24, th))
    assert dnl[9] < -1.0


@pytest.mark.parametrize("steps, th", [
    ([LSB] * 24, [0.0] * 23),
    ([LSB] * 24, [0.0] * 23 + [float("nan")]),
    ([], []),
    ([LSB], [0.0]),
])
def test_code_widths_reject_bad_input(steps, th):
    with pytest.raises(MismatchError):
        mismatch.code_widths(steps, th)


def test_dnl_rejects_empty_and_infinite():
    with pytest.raises(MismatchError):
        mismatch.dnl_inl([])
    with pytest.raises(MismatchError):
        mismatch.dnl_inl([LSB, float("inf")])


def draws_with_one_narrow_and_one_wide():
    # seed 7: stage 12 fast by 0.25 ps and arbiter 12 early by 0.5 ps, code 12 about 0.3 LSB
    # narrow; seed 9: stage 3 slow by a fifth, code 3 about 0.19 LSB wide
    steps = [LSB] * 24
    steps[12] = LSB - 0.25
    offsets = np.zeros(24)
    offsets[12] = -0.5
    wide = [LSB] * 24
    wide[3] = 1.2 * LSB
    return (7, steps, offsets), (9, wide, np.zeros(24))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_picks_the_worst_draw_in_either_order(order):
    draws = draws_with_one_narrow_and_one_wide()
    f = mismatch.summary([draws[i] for i in order])
    mean = (23 * LSB - 0.25) / 23
    assert f["dnl_worst_seed"] == 7
    assert f["dnl_worst_code"] == 12
    assert f["dnl_max_lsb"] == pytest.approx(1 - 1.75 / mean)
    assert f["dnl_worst_step_lsb"] == pytest.approx((LSB - 0.25) / mean - 1)
    assert f["dnl_worst_threshold_lsb"] == pytest.approx(-0.5 / mean)
    assert f["lsb_ps"] == pytest.approx((mean + (23 * LSB + 0.2 * LSB) / 23) / 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_parts_add_up_to_the_worst_dnl(order):
    # a slow stage against a late arbiter in the same code, so both parts are non-zero
    steps = [LSB] * 24
    steps[5] = 1.1 * LSB
    offsets = np.zeros(24)
    offsets[5] = 0.5
    draws = [(1, steps, offsets), (2, [LSB] * 24, np.zeros(24))]
    f = mismatch.summary([draws[i] for i in order])
    dnl, _ = mismatch.dnl_inl(mismatch.code_widths(steps, offsets))
    assert f["dnl_worst_seed"] == 1 and f["dnl_worst_code"] == 5
    assert f["dnl_worst_step_lsb"] + f["dnl_worst_threshold_lsb"] == pytest.approx(dnl[4])
    assert f["dnl_worst_threshold_lsb"] > 0 and f["dnl_worst_step_lsb"] > 0


def test_summary_inl_from_any_draw():
    # the wide code of one draw leaves a larger INL than the other's narrow code
    a = (1, [LSB] * 24, np.zeros(24))
    steps = [LSB] * 24
    steps[1] = 1.4 * LSB
    b = (2, steps, np.zeros(24))
    _, inl = mismatch.dnl_inl(mismatch.code_widths(steps, np.zeros(24)))
    assert mismatch.summary([a, b])["inl_max_lsb"] == pytest.approx(np.max(np.abs(inl)))
    assert mismatch.summary([b, a])["inl_max_lsb"] == pytest.approx(np.max(np.abs(inl)))


def test_summary_needs_draws():
    with pytest.raises(MismatchError):
        mismatch.summary([])


# ---- bisection -----------------------------------------------------------------------------
def test_threshold_from_bisection():
    th, width = mismatch.threshold([-2.0, 2.0, 0.0, 1.0, 0.5], [0, 1, 0, 1, 1])
    assert th == pytest.approx(0.25)
    assert width == pytest.approx(0.5)


def test_threshold_order_of_readings_does_not_matter():
    a = mismatch.threshold([1.0, 0.5, -2.0, 2.0, 0.0], [1, 1, 0, 1, 0])
    assert a == pytest.approx((0.25, 0.5))


@pytest.mark.parametrize("lags, got", [
    ([-1.0, 0.0, 1.0], [1, 1, 1]),          # never bracketed
    ([-1.0, 0.0, 1.0], [0, 0, 0]),
    ([-1.0, 0.0, 1.0], [1, 0, 1]),          # a 0 above a 1
    ([-1.0, 1.0], [0, 1, 1]),               # lengths differ
    ([-1.0, 1.0], [0, 2]),                  # not an outcome
    ([-1.0, float("nan")], [0, 1]),
])
def test_threshold_rejects(lags, got):
    with pytest.raises(MismatchError):
        mismatch.threshold(lags, got)


# ---- mismatch draw -------------------------------------------------------------------------
def test_same_seed_same_draws_and_seeds_differ():
    el = mismatch.flatten(small())
    a = mismatch.draw(el, 0.02, 3)
    b = mismatch.draw(el, 0.02, 3)
    c = mismatch.draw(el, 0.02, 4)
    assert a == b
    assert list(a) == list(c)
    assert all(a[k] != c[k] for k in a)


def test_no_seed_draws_zero():
    el = mismatch.flatten(small())
    assert set(mismatch.draw(el, 0.02, None).values()) == {0.0}


def test_sigma_falls_with_root_of_fins():
    el = mismatch.flatten(small())
    devices = [e for e in el if e.kind == "N"]
    sig = dict(zip((e.name for e in devices), mismatch.sigmas(el, 0.02)))
    assert sig["Nxa[0]_oan"] == pytest.approx(0.02 / np.sqrt(2))
    assert sig["Nxs[0]_1p"] == pytest.approx(0.005)
    assert sig["Nxla_2nq"] == pytest.approx(0.01)          # nfin=2 nf=2
    assert sig["Nxf[1]_2n"] == pytest.approx(0.02 / np.sqrt(24))  # nfin=12 m=2


def test_draw_spread_matches_sigma():
    one = mismatch.Element("N", "N0", ["d", "g", "s", "b"], "nmos_rvt", {"l": "20n", "nfin": 4}, "")
    many = [mismatch.Element("N", f"N{i}", one.nodes, one.model, one.params, "")
            for i in range(4000)]
    values = np.array(list(mismatch.draw(many, 0.02, 1).values()))
    assert np.std(values) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(values)) < 0.001


@pytest.mark.parametrize("sigma", [-0.02, float("nan")])
def test_bad_sigma_raises(sigma):
    with pytest.raises(MismatchError):
        mismatch.draw(mismatch.flatten(small()), sigma, 1)


# ---- flattening ----------------------------------------------------------------------------
def test_flatten_names_and_nodes():
    el = mismatch.flatten(small())
    devices = {e.name: e for e in el if e.kind == "N"}
    assert len(devices) == 28
    assert devices["Nxs[1]_1p"].nodes == ["xs[1].mid", "s[1]", "vdd", "vdd"]
    assert devices["Nxa[0]_ani"].nodes == ["xa[0].qa", "s[1]", "vss", "vss"]
    assert devices["Nxf[0]_1n"].params == {"l": "20n", "nfin": 24}
    caps = [e for e in el if e.kind == "C"]
    assert [c.name for c in caps] == ["Cxla_38", "Cxlb_38", "CW0[1]"]
    assert caps[0].nodes == ["xla.m1", "0"]


def test_flattened_line_carries_delvtrand():
    el = mismatch.flatten(small())
    draw = mismatch.draw(el, 0.02, 5)
    text = mismatch.subckt_text("tdc_vernier_mc", ["res_a"], el, draw)
    line = next(l for l in text.splitlines() if l.startswith("Nxs[0]_1n "))
    assert line.startswith("Nxs[0]_1n xs[0].mid s[0] vss vss nmos_rvt l=20n nfin=14 delvtrand=")
    assert float(line.split("delvtrand=")[1]) == pytest.approx(draw["Nxs[0]_1n"], rel=1e-6)
    assert text.count("delvtrand=") == 28
    assert text.startswith(".subckt tdc_vernier_mc res_a\n")
    assert text.endswith(".ends tdc_vernier_mc\n")


@pytest.mark.parametrize("old, new", [
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "N1p mid in vdd vdd pmos_rvt l=20n"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "N1p mid in vdd vdd pmos_rvt l=20n nfin=1.5"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "N1p mid in vdd vdd pmos_rvt l=20n nfin=x"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "N1p mid in vdd pmos_rvt l=20n nfin=16"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "N1p mid in vdd vdd pfet l=20n nfin=16"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "N1p mid in vdd vdd pmos_rvt l=20n nfin=16 x"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16",
     "N1p mid in vdd vdd pmos_rvt l=20n nfin=16 delvtrand=0.01"),
    ("N1p mid in vdd vdd pmos_rvt l=20n nfin=16", "R1 mid in 1k"),
    ("XS[0] s[0] s[1] vdd vss tdc_vernier_sst", "XS[0] s[0] s[1] vdd vss tdc_vernier_nokit"),
    ("XS[0] s[0] s[1] vdd vss tdc_vernier_sst", "XS[0] s[0] s[1] vdd tdc_vernier_sst"),
    ("C38 m1 0 '0.15f *wire*cscale'", "C38 m1"),
    ("Noan q qa vss vss nmos_rvt l=20n nfin=2\n.ends", "Noan q qa vss vss nmos_rvt l=20n nfin=2"),
    (".subckt tdc_vernier res_a", ".subckt tdc_vernier_x res_a"),
])
def test_garbled_netlist_raises(old, new):
    text = small()
    assert old in text
    with pytest.raises(MismatchError):
        mismatch.flatten(text.replace(old, new, 1))


def test_missing_and_empty_netlists_raise():
    with pytest.raises(MismatchError):
        mismatch.flatten("")
    with pytest.raises(MismatchError):
        mismatch.flatten("+ q_f[0] vdd vss\n")
    with pytest.raises(FileNotFoundError):
        mismatch.flatten((CASES / "absent.spice").read_text())


# ---- coarse boundary -----------------------------------------------------------------------
def test_boundary_dnl_known_answers_and_sign():
    # the next tap adds 20 ps, tap_prev 18 ps: R is 0.8 LSB short, so the code is 1.8 LSB wide
    assert mismatch.boundary_dnl(20.0, 18.0, LSB) == pytest.approx(0.8)
    assert mismatch.boundary_dnl(18.0, 20.0, LSB) == pytest.approx(-0.8)
    assert mismatch.boundary_dnl(20.0, 20.0, LSB) == pytest.approx(0.0, abs=1e-12)
    assert mismatch.boundary_dnl(20.0, 18.0, 2 * LSB) == pytest.approx(0.4)


@pytest.mark.parametrize("drop, added, lsb", [
    (-20.0, 18.0, LSB),                     # the taps swapped
    (20.0, -18.0, LSB),                     # the dummy taps swapped
    (0.0, 18.0, LSB),                       # the select never moved
    (20.0, 18.0, 0.0),
    (20.0, 18.0, -LSB),
    (float("nan"), 18.0, LSB),
    (20.0, float("inf"), LSB),
])
def test_boundary_dnl_rejects(drop, added, lsb):
    with pytest.raises(MismatchError):
        mismatch.boundary_dnl(drop, added, lsb)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_boundary_summary_picks_the_worst_seed_in_any_order(order):
    # seed 4 is 0.6 LSB wide, seed 8 0.9 LSB short, seed 11 0.2 LSB wide
    draws = [(4, 21.5, 20.0, LSB), (8, 18.0, 20.25, LSB), (11, 20.5, 20.0, LSB)]
    f = mismatch.boundary_summary([draws[i] for i in order])
    assert f["boundary_worst_seed"] == 8
    assert f["boundary_dnl_worst"] == pytest.approx(-0.9)
    assert f["boundary_dnl_max_lsb"] == pytest.approx(0.9)
    assert f["boundary_dnl_sigma_lsb"] == pytest.approx(np.std([0.6, -0.9, 0.2]))


def test_boundary_summary_needs_draws_and_good_rows():
    with pytest.raises(MismatchError):
        mismatch.boundary_summary([])
    with pytest.raises(MismatchError):
        mismatch.boundary_summary([(1, 20.0, 18.0, LSB), (2, 20.0, float("nan"), LSB)])


# ---- instances and inline devices ----------------------------------------------------------
FRONT = """.subckt part a b out vdd vss
XC0 a m part_cell
XC1 m out part_cell
Nzt vss m vss vss nmos_slvt l=20n nfin=1
Ndo out vss vss vss nmos_slvt l=20n nfin=4
C1 m 0 '0.15f *wire*cscale'
C2 b 0 '0.15f *wire*cscale'
.ends
.subckt part_cell in out
N1 out in vss vss nmos_slvt l=20n nfin=2
.ends
"""


def test_instance_orders_nodes_by_the_cells_own_ports():
    cells = mismatch.subckts(FRONT)
    line = mismatch.instance(cells, "XP", "part", {"vss": "0", "out": "y", "a": "x1", "b": "x2",
                                                   "vdd": "vdd"})
    assert line == "XP x1 x2 y vdd 0 part"


@pytest.mark.parametrize("nets", [
    {"in": "x"},                                    # a port left open
    {"in": "x", "out": "y", "clr": "c"},            # a port the cell lacks
])
def test_instance_rejects_wrong_ports(nets):
    with pytest.raises(MismatchError):
        mismatch.instance(mismatch.subckts(FRONT), "X1", "part_cell", nets)


def test_instance_and_inline_reject_a_missing_cell():
    with pytest.raises(MismatchError):
        mismatch.instance(mismatch.subckts(FRONT), "X1", "nokit_cell", {"in": "x", "out": "y"})
    with pytest.raises(MismatchError):
        mismatch.inline_lines(mismatch.subckts(FRONT), "nokit_cell", ["m"], "s")


def test_inline_lines_take_the_devices_on_the_nets_only():
    got = mismatch.inline_lines(mismatch.subckts(FRONT), "part", ["m"], "s")
    assert got == ["Ns_zt vss m vss vss nmos_slvt l=20n nfin=1",
                   "Cs_1 m 0 '0.15f *wire*cscale'"]
    assert mismatch.inline_lines(mismatch.subckts(FRONT), "part", ["OUT"], "s") == [
        "Ns_do out vss vss vss nmos_slvt l=20n nfin=4"]
    assert mismatch.inline_lines(mismatch.subckts(FRONT), "part", ["nothing"], "s") == []
