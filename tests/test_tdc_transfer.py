# ----------------------------------------------------------------------------------------------
# test_tdc_transfer.py  TDC transfer figures on made-up conversions
# ----------------------------------------------------------------------------------------------
import importlib
import math

import pytest

transfer = importlib.import_module("angletick.tdc_transfer")

LSB, TAU, D = 2.3, 20.0, 41.3


def ideal_interval(dt, gain=1.0, span=15.0):
    """stop - start at the TDC: the delay D plus dt, scaled by gain within span of dt = 0."""
    if abs(dt) <= span:
        return D + gain * dt
    return D + gain * math.copysign(span, dt) + (dt - math.copysign(span, dt))


def dt_for(interval, gain=1.0, span=15.0):
    """The dt that gives an interval beyond the compressed span (inverse of ideal_interval)."""
    return interval - D - (gain - 1.0) * span


def lags(res, steps, head=1):
    """Lag f - s at every node for a residue: `head` nodes ahead of the stage before arbiter 0
    (the launch, and bias stages in a longer line), then the arbiters' inputs, one stage apart."""
    out = [res + (3 - (head - 1) + n) * LSB for n in range(head)]
    out.append(out[-1] - steps[-1])
    for i in range(transfer.ARBITERS - 1):
        out.append(out[-1] - steps[i])
    return out


def conversion(k, dt, prev=0, gain=1.0, steps=None, lead_flip=False, head=1, tau=TAU,
               early=None, short=False):
    """The deck's two lines for one conversion; `early` (count, code) is the reading 1.5 ns after
    ref where it differs from the one at ref falling; `short` reads the count one short with the
    residue one step long, as the latches can near a boundary."""
    steps = steps or [LSB] * transfer.ARBITERS
    i = ideal_interval(dt, gain)
    mag = abs(i)
    nc = int(mag // tau) - int(short)
    res = mag - nc * tau + prev * tau
    lg = lags(res, steps, head)
    nf = sum(1 for x in lg[-transfer.ARBITERS:] if x > 0)
    lead = int(i > 0) ^ int(lead_flip)
    nc1, nf1 = early or (nc, nf)
    run = f"tdcrun {k} {dt} {prev} {nc1} {nf1} {nc} {nf} {lead} {mag:.4f} {res:.4f}"
    lag = f"tdclag {k} " + " ".join(f"{x:.4f}" for x in lg)
    return run, lag


def deck_log(gain=1.0, steps=None, lead_flip_at=None, drop=None, extra="", head=1, tau=TAU,
             range_early=None, pair=(0.05, -0.05), short_at=None):
    """The deck's lines for an ideal TDC behind a delay D (pfd gain `gain` near dt = 0). The pair
    lies at `pair` coarse steps from the count 3|4 boundary, and tap_prev at the dt of the member
    below it, as the deck places them from the first member's count."""
    edge = dt_for(4 * tau, gain)
    members = [edge + x * tau for x in pair]
    at_prev = members[0] if pair[0] < 0 or short_at == 1 else members[1]
    dts = [0.0] + members + [at_prev, dt_for(34.5 * tau, gain), -D - 1.5 * tau]
    lines = ["Circuit: * run at tt", "coarse_step_ps = %g" % tau]
    for k, dt in enumerate(dts):
        run, lag = conversion(k, dt, prev=int(k == transfer.PREV), gain=gain, steps=steps,
                              lead_flip=(k == lead_flip_at), head=head, tau=tau,
                              early=range_early if k == transfer.RANGE else None,
                              short=(k == short_at))
        lines += [run, lag]
    lines.append("Total analysis time (seconds) = 123.4")
    if drop:
        lines = [l for l in lines if not l.startswith(drop)]
    return "\n".join(lines) + "\n" + extra


def replace_field(text, prefix, index, value):
    line = [l for l in text.splitlines() if l.startswith(prefix)][0]
    f = line.split()
    for i in (index if isinstance(index, (list, tuple)) else [index]):
        f[i] = value
    return text.replace(line, " ".join(f))


# ---- known answers ----------------------------------------------------------------------------

@pytest.mark.parametrize("head", [1, 4])
def test_ideal_tdc(head):
    # head: lag nodes ahead of the stage before arbiter 0 (the launch alone, or three more)
    f = transfer.figures(deck_log(head=head))
    assert f["fine_step_ps"] == pytest.approx(LSB, rel=1e-6)
    assert f["lsb_ps"] == pytest.approx(LSB, rel=1e-6)
    assert f["ratio_r"] == pytest.approx(TAU / LSB, rel=1e-6)
    assert f["prev_codes"] in (math.floor(TAU / LSB), math.ceil(TAU / LSB))
    assert f["offset_code"] == pytest.approx(D / LSB, rel=1e-6)
    assert f["offset_ps"] == pytest.approx(D, rel=1e-6)
    assert f["lead_ok"] == 1
    assert f["r1_boundaries_met"] == 1
    assert f["r1_res_low_frac"] == pytest.approx(0.05, abs=1e-3)
    assert f["r1_res_high_frac"] == pytest.approx(0.95, abs=1e-3)
    assert f["r1_nonmono"] == 0
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)
    assert f["range_ps"] == pytest.approx(34.5 * TAU - D)
    assert f["range_settled"] == 1
    assert f["pfd_delay_ps"] == pytest.approx(D)
    assert f["position_mismatch"] == 0
    assert f["settled"] == 1
    assert f["cpu_s"] == pytest.approx(123.4)
    assert "gain_zero_ratio" not in f and "flat_max_lsb" not in f     # the model bench's


def test_fine_step_is_the_vernier_not_the_pfd():
    # a pfd that passes 0.68 of dt near zero leaves the Vernier's own step as it is
    f = transfer.figures(deck_log(gain=0.68))
    assert f["fine_step_ps"] == pytest.approx(LSB, rel=1e-6)
    assert f["lsb_ps"] == pytest.approx(LSB, rel=1e-6)


def test_factor_of_two_is_caught():
    f = transfer.figures(deck_log(steps=[2 * LSB] * transfer.ARBITERS))
    assert f["fine_step_ps"] == pytest.approx(2 * LSB, rel=1e-6)
    assert f["lsb_ps"] == pytest.approx(2 * LSB, rel=1e-6)
    assert f["ratio_r"] == pytest.approx(TAU / (2 * LSB), rel=1e-6)


@pytest.mark.parametrize("wide", [0, 11, 22])
def test_fine_step_is_the_mean_of_the_arbiters_stages(wide):
    steps = [LSB] * transfer.ARBITERS
    steps[wide] = 1.5 * LSB
    f = transfer.figures(deck_log(steps=steps))
    assert f["fine_step_ps"] == pytest.approx(LSB * (1 + 0.5 / 23), rel=1e-6)


def test_stage_ahead_of_arbiter_0_is_not_a_step():
    steps = [LSB] * transfer.ARBITERS
    steps[-1] = 3 * LSB                            # the stage that feeds arbiter 0
    assert transfer.figures(deck_log(steps=steps))["fine_step_ps"] == pytest.approx(LSB, rel=1e-6)


@pytest.mark.parametrize("pair, low_frac, high_frac", [((0.05, -0.05), 0.05, 0.95),
                                                      ((-0.05, 0.10), 0.10, 0.95)])
def test_pair_in_either_order(pair, low_frac, high_frac):
    # the deck places the pair's second member below or above the first, from the first's count
    f = transfer.figures(deck_log(pair=pair))
    assert f["r1_boundaries_met"] == 1
    assert f["r1_res_low_frac"] == pytest.approx(low_frac, abs=1e-3)
    assert f["r1_res_high_frac"] == pytest.approx(high_frac, abs=1e-3)
    assert f["ratio_r"] == pytest.approx(TAU / LSB, rel=1e-6)
    assert f["r1_nonmono"] == 0
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)


def test_pair_member_short_by_a_count_does_not_decide_r():
    # as with doubled wires at ss: the first member, at tap_prev's dt, read one count short and
    # its residue one step long; R comes from the other member, moved by stop - start
    f = transfer.figures(deck_log(pair=(0.05, 0.20), short_at=1))
    assert f["ratio_r"] == pytest.approx(TAU / LSB, rel=1e-6)
    assert f["lsb_ps"] == pytest.approx(LSB, rel=1e-6)
    assert f["r1_res_high_frac"] == pytest.approx(1.05, abs=1e-3)
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)


# ---- faults -----------------------------------------------------------------------------------

def test_wrong_lead_is_caught():
    assert transfer.figures(deck_log(lead_flip_at=5))["lead_ok"] == 0
    undecided = []                                 # lead low at the operating point
    f = transfer.figures(deck_log(lead_flip_at=0), undecided)
    assert "offset_code" not in f and f["lead_ok"] == 0 and undecided


def test_swapped_vernier_lines_fail():
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdclag 0 ")][0]
    swapped = "tdclag 0 " + " ".join(f"{-float(v):.4f}" for v in line.split()[2:])
    undecided = []
    f = transfer.figures(text.replace(line, swapped), undecided)
    assert "fine_step_ps" not in f and any(u.startswith("fine_step_ps") for u in undecided)


@pytest.mark.parametrize("k", [1, 2])
def test_coarse_slip_is_seen_in_either_member(k):
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith(f"tdcrun {k} ")][0]
    f = line.split()
    f[4] = f[6] = str(int(f[4]) - 1)               # count one short, the residue as read
    assert transfer.figures(text.replace(line, " ".join(f)))["r1_slip_steps"] == pytest.approx(1.0, abs=0.01)


def test_stage_still_settling_leaves_the_step_undecided():
    # nodes beyond the crossing that rose before the conversion read a large positive lag
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdclag 0 ")][0]
    f = line.split()
    f[-5:] = ["716.9"] * 5
    undecided = []
    figs = transfer.figures(text.replace(line, " ".join(f)), undecided)
    assert "fine_step_ps" not in figs and "ratio_r" in figs
    assert any(u.startswith("fine_step_ps") for u in undecided)


@pytest.mark.parametrize("drop", ["tdclag 3 ", "tdcrun 4 ", "tdcrun 0 ", "coarse_step_ps",
                                  "Total analysis"])
def test_missing_input_fails(drop):
    with pytest.raises(transfer.TransferError):
        transfer.figures(deck_log(drop=drop))


@pytest.mark.parametrize("extra", [
    "tdcfail placement of conversion 4\n",
    "tdcrun 1 5 0 2 5 2 5 1 45 5\n",               # printed twice
    "tdcrun 6 5 0 2 5 2 5 1 45 5\n",               # unknown index: the deck has six
    "tdcrun 7 5 0 2 5 2 5 1 45 5\n",
    "tdclag 4 1 2 3\n",                            # short
])
def test_garbled_input_fails(extra):
    with pytest.raises(transfer.TransferError):
        transfer.figures(deck_log(extra=extra))


def test_tap_prev_outside_its_conversion_fails():
    with pytest.raises(transfer.TransferError, match="tap_prev"):
        transfer.figures(replace_field(deck_log(), "tdcrun 2 ", 3, "1"))


def test_missing_edge_fails():
    with pytest.raises(transfer.TransferError):
        transfer.figures(replace_field(deck_log(), "tdclag 1 ", 20, "-1e12"))


def test_garbled_number_fails():
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdcrun 0 ")][0]
    with pytest.raises(transfer.TransferError):
        transfer.figures(text.replace(line, line.replace(" 1 ", " x ", 1)))


# ---- range ------------------------------------------------------------------------------------

def test_saturated_range_is_not_a_range():
    undecided = []
    figs = transfer.figures(replace_field(deck_log(), "tdcrun 4 ", [4, 6], "35"), undecided)
    assert "range_ps" not in figs and "fine_step_ps" in figs
    assert any(u.startswith("range_ps") for u in undecided)


SS_TAU, SS_STEPS = 31.0, [3.2] * transfer.ARBITERS    # a coarse step and a Vernier as at ss


def test_range_over_a_nanosecond_is_read():
    # at ss the top count spans about 1.06 ns: a long interval, not a missing edge
    f = transfer.figures(deck_log(tau=SS_TAU, steps=SS_STEPS))
    assert f["fine_step_ps"] == pytest.approx(SS_STEPS[0], rel=1e-3)
    assert f["range_ps"] == pytest.approx(34.5 * SS_TAU - D)
    assert f["range_settled"] == 1
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_stale_start_or_stop_fails(sign):
    # a missing stop keeps the last conversion's crossing (about 4 ns earlier), a missing start
    # the same on the other side
    text = replace_field(deck_log(tau=SS_TAU, steps=SS_STEPS), "tdcrun 4 ", 9, f"{sign * 3950.0:.4f}")
    with pytest.raises(transfer.TransferError, match="edge is missing"):
        transfer.figures(text)


def test_range_read_at_ref_falling():
    # the top count's Vernier had not decided 1.5 ns after ref, and had by ref falling
    f = transfer.figures(deck_log(tau=SS_TAU, steps=SS_STEPS, range_early=(34, 0)))
    assert f["range_ps"] == pytest.approx(34.5 * SS_TAU - D)
    assert f["range_settled"] == 0
    assert f["settled"] == 1


def test_range_count_late_is_judged_at_ref_falling():
    # a short early count (the coarse line still running at 1.5 ns) is no coarse slip
    f = transfer.figures(deck_log(tau=SS_TAU, steps=SS_STEPS, range_early=(25, 0)))
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)
    assert f["range_settled"] == 0


def test_range_not_read_by_ref_falling_is_undecided():
    # as with doubled wires at ss: count 34 but no fine code yet when ref falls; the position
    # from its lags is not compared with that code
    undecided = []
    figs = transfer.figures(replace_field(deck_log(tau=SS_TAU, steps=SS_STEPS), "tdcrun 4 ", 7, "0"),
                            undecided)
    assert "range_ps" not in figs and "fine_step_ps" in figs
    assert undecided == ["range_ps, range_settled: the range conversion did not finish in the "
                         "cycle: its fine code was still 0 at ref falling"]
    assert figs["position_mismatch"] == 0 and figs["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)


def range_past_the_cycle(prefix, index, value="3975.0"):
    """An ss log whose range conversion ran past the cycle: a lag or the residue reads an edge of
    the next conversion, about 4 ns later."""
    return replace_field(deck_log(tau=SS_TAU, steps=SS_STEPS), f"{prefix} 4 ", index, value)


@pytest.mark.parametrize("lag", [0, 11, 24])
def test_range_past_the_cycle_leaves_the_others(lag):
    # as with doubled wires at ss: lag node `lag` of the range conversion reads the next edge
    undecided = []
    f = transfer.figures(range_past_the_cycle("tdclag", 2 + lag), undecided)
    assert "range_ps" not in f and "range_settled" not in f
    assert undecided == ["range_ps, range_settled: the range conversion did not finish in the "
                         "cycle: a Vernier line stopped"]
    assert f["fine_step_ps"] == pytest.approx(SS_STEPS[0], rel=1e-3)
    assert f["ratio_r"] == pytest.approx(SS_TAU / SS_STEPS[0], rel=1e-6)
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)
    assert f["r1_nonmono"] == 0 and f["position_mismatch"] == 0 and f["settled"] == 1


@pytest.mark.parametrize("value", ["3975.0", "-3975.0", "1e12"])
def test_range_residue_missing_leaves_the_others(value):
    undecided = []
    f = transfer.figures(range_past_the_cycle("tdcrun", 10, value), undecided)
    assert "range_ps" not in f and "fine_step_ps" in f and "r1_slip_steps" in f
    assert undecided == ["range_ps, range_settled: the range conversion did not finish in the "
                         "cycle: a residue edge is missing"]


def test_range_past_the_cycle_still_shows_a_slip():
    # the figures over every conversion leave the unfinished one out and still see a slip
    text = range_past_the_cycle("tdclag", 20)
    line = [l for l in text.splitlines() if l.startswith("tdcrun 1 ")][0]
    f = line.split()
    f[4] = f[6] = str(int(f[4]) - 1)
    figs = transfer.figures(text.replace(line, " ".join(f)), [])
    assert figs["r1_slip_steps"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("k", [0, 1, 3, 5])
@pytest.mark.parametrize("prefix, index", [("tdclag", 20), ("tdcrun", 10)])
def test_other_conversion_past_the_cycle_fails(k, prefix, index):
    # only the range conversion may run past the cycle; elsewhere it is a broken log
    with pytest.raises(transfer.TransferError, match=f"conversion {k}"):
        transfer.figures(replace_field(deck_log(), f"{prefix} {k} ", index, "3975.0"))


# ---- the model bench's sweep ------------------------------------------------------------------

SWEEP = (-10.0, -5.0, 0.0, 5.0, 10.0)


def sweep_points(gain=1.0, lsb=LSB, widths=None):
    """(dt, continuous reading) of a sweep through zero; `widths` gives each interval's code width
    in LSB where it is not 1/gain."""
    pts, y = [(SWEEP[0], 5.0)], 5.0
    for i, (x0, x1) in enumerate(zip(SWEEP, SWEEP[1:])):
        w = widths[i] if widths else 1.0 / gain
        y += (x1 - x0) / (w * lsb)
        pts.append((x1, y))
    return pts


def test_widest_code_of_an_ideal_sweep():
    assert transfer.widest_code(sweep_points(), LSB) == pytest.approx(1.0, rel=1e-9)


def test_widest_code_of_a_compressed_pfd():
    assert transfer.widest_code(sweep_points(gain=0.68), LSB) == pytest.approx(1 / 0.68, rel=1e-9)


def test_widest_code_in_seconds():
    pts = [(x * 1e-12, y) for x, y in sweep_points(gain=2.0)]
    assert transfer.widest_code(pts, LSB * 1e-12) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("where", [0, 3])
def test_widest_code_is_found_at_either_end(where):
    widths = [1.0] * 4
    widths[where] = 1.6
    pts = sweep_points(widths=widths)
    assert transfer.widest_code(pts, LSB) == pytest.approx(1.6, rel=1e-9)
    assert transfer.widest_code(list(reversed(pts)), LSB) == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("points, lsb", [
    (sweep_points()[:4], LSB),                                  # four conversions
    ([(x + 11.0, y) for x, y in sweep_points()], LSB),          # div late in every one
    (sweep_points()[:2] + [(0.0, 0.0)] + sweep_points()[3:], LSB),   # the reading falls
    (sweep_points()[:2] + [(-5.0, 9.0)] + sweep_points()[3:], LSB),  # two at one dt
    (sweep_points()[:2] + [(0.0, math.nan)] + sweep_points()[3:], LSB),
    (sweep_points(), 0.0),
])
def test_widest_code_garbled_sweep_fails(points, lsb):
    with pytest.raises(transfer.TransferError):
        transfer.widest_code(points, lsb)
