# ----------------------------------------------------------------------------------------------
# test_tdc_transfer.py  TDC transfer figures on made-up conversions
# ----------------------------------------------------------------------------------------------
import math

import pytest

import importlib

transfer = importlib.import_module("angletick.tdc_transfer")

LSB, TAU, D = 2.3, 20.0, 41.3
SWEEP = (0.0, -10.0, -5.0, 5.0, 10.0)


def ideal_interval(dt, gain=1.0, span=15.0):
    """stop - start at the TDC: the delay D plus dt, scaled by gain within span of dt = 0."""
    if abs(dt) <= span:
        return D + gain * dt
    return D + gain * math.copysign(span, dt) + (dt - math.copysign(span, dt))


def dt_for(interval, gain=1.0, span=15.0):
    """The dt that gives an interval beyond the compressed span (inverse of ideal_interval)."""
    return interval - D - (gain - 1.0) * span


def lags(res, steps, head=4):
    """Lag f - s at every node for a residue: `head` nodes that build the three-code bias (launch
    and bias stages), then the arbiters' inputs, one stage apart."""
    out = [res + (3 - (head - 1) + n) * LSB for n in range(head)]
    out.append(out[-1] - steps[-1])
    for i in range(transfer.ARBITERS - 1):
        out.append(out[-1] - steps[i])
    return out


def conversion(k, dt, prev=0, gain=1.0, steps=None, lead_flip=False, head=4, tau=TAU, early=None):
    """The deck's two lines for one conversion; `early` (count, code) is the reading 1.5 ns after
    ref where it differs from the one at ref falling."""
    steps = steps or [LSB] * transfer.ARBITERS
    i = ideal_interval(dt, gain)
    mag = abs(i)
    nc = int(mag // tau)
    res = mag - nc * tau + prev * tau
    lg = lags(res, steps, head)
    nf = sum(1 for x in lg[-transfer.ARBITERS:] if x > 0)
    lead = int(i > 0) ^ int(lead_flip)
    nc1, nf1 = early or (nc, nf)
    run = f"tdcrun {k} {dt} {prev} {nc1} {nf1} {nc} {nf} {lead} {mag:.4f} {res:.4f}"
    lag = f"tdclag {k} " + " ".join(f"{x:.4f}" for x in lg)
    return run, lag


def deck_log(gain=1.0, steps=None, lead_flip_at=None, drop=None, extra="", head=4, tau=TAU,
             range_early=None):
    """The deck's lines for an ideal TDC behind a delay D (pfd gain `gain` near dt = 0)."""
    pair = dt_for(4 * tau, gain)            # the count 3|4 boundary
    dts = list(SWEEP) + [pair + 0.05 * tau, pair - 0.05 * tau, pair - 0.05 * tau,
                         dt_for(34.5 * tau, gain), -D - 1.5 * tau]
    lines = ["Circuit: * run at tt", "coarse_step_ps = %g" % tau]
    for k, dt in enumerate(dts):
        run, lag = conversion(k, dt, prev=int(k == 7), gain=gain, steps=steps,
                              lead_flip=(k == lead_flip_at), head=head, tau=tau,
                              early=range_early if k == 8 else None)
        lines += [run, lag]
    lines.append("Total analysis time (seconds) = 123.4")
    if drop:
        lines = [l for l in lines if not l.startswith(drop)]
    return "\n".join(lines) + "\n" + extra


@pytest.mark.parametrize("head", [1, 4])
def test_ideal_tdc(head):
    # head: lag nodes ahead of arbiter 0 (a launch latch and three bias stages, or one)
    f = transfer.figures(deck_log(head=head))
    assert f["gain_zero_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert f["flat_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert f["fine_step_ps"] == pytest.approx(LSB, rel=1e-6)
    assert f["lsb_ps"] == pytest.approx(LSB, rel=1e-6)
    assert f["ratio_r"] == pytest.approx(TAU / LSB, rel=1e-6)
    assert f["offset_code"] == pytest.approx(D / LSB, rel=1e-6)
    assert f["offset_ps"] == pytest.approx(D, rel=1e-6)
    assert f["lead_ok"] == 1
    assert f["r1_boundaries_met"] == 1
    assert f["r1_res_low_frac"] == pytest.approx(0.05, abs=1e-3)
    assert f["r1_res_high_frac"] == pytest.approx(0.95, abs=1e-3)
    assert f["r1_nonmono"] == 0
    assert f["r1_slip_steps"] == pytest.approx(0.0, abs=1e-3)
    assert f["range_ps"] == pytest.approx(34.5 * TAU - D)
    assert f["pfd_delay_ps"] == pytest.approx(D)
    assert f["position_mismatch"] == 0
    assert f["settled"] == 1
    assert f["cpu_s"] == pytest.approx(123.4)


def test_compressed_pfd_reads_its_gain():
    f = transfer.figures(deck_log(gain=0.68))
    assert f["gain_zero_ratio"] == pytest.approx(0.68, rel=1e-3)
    assert f["flat_max_lsb"] == pytest.approx(1 / 0.68, rel=1e-3)
    assert f["fine_step_ps"] == pytest.approx(LSB / 0.68, rel=1e-3)
    assert f["lsb_ps"] == pytest.approx(LSB, rel=1e-6)     # large residues do not see the pfd


def test_factor_of_two_is_caught():
    f = transfer.figures(deck_log(gain=2.0))
    assert f["gain_zero_ratio"] == pytest.approx(2.0, rel=1e-3)
    assert f["fine_step_ps"] == pytest.approx(LSB / 2, rel=1e-3)


@pytest.mark.parametrize("wide", [3, 7])
def test_widest_stage_is_found_either_side(wide):
    # the sweep passes codes 3 to 7 (residue 0 at dt = -1.3 ps); one of them is 1.5 LSB wide
    steps = [LSB] * transfer.ARBITERS
    steps[wide - 1] = 1.5 * LSB
    f = transfer.figures(deck_log(steps=steps))
    assert f["flat_max_lsb"] == pytest.approx(1.5 * LSB / f["lsb_ps"], rel=1e-6)


def test_wrong_lead_is_caught():
    assert transfer.figures(deck_log(lead_flip_at=9))["lead_ok"] == 0
    undecided = []                                 # lead low inside the sweep
    f = transfer.figures(deck_log(lead_flip_at=3), undecided)
    assert "gain_zero_ratio" not in f and f["lead_ok"] == 0 and undecided


def test_swapped_vernier_lines_fail():
    text = deck_log()
    runs = [l for l in text.splitlines() if l.startswith("tdclag 2 ")]
    values = runs[0].split()[2:]
    swapped = "tdclag 2 " + " ".join(f"{-float(v):.4f}" for v in values)
    undecided = []
    f = transfer.figures(text.replace(runs[0], swapped), undecided)
    assert "gain_zero_ratio" not in f and "flat_max_lsb" not in f and undecided


def test_coarse_slip_is_seen():
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdcrun 5 ")][0]
    f = line.split()
    f[4] = str(int(f[4]) - 1)                      # count one short, the residue as read
    f[6] = f[4]
    assert transfer.figures(text.replace(line, " ".join(f)))["r1_slip_steps"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("drop", ["tdclag 3 ", "tdcrun 8 ", "coarse_step_ps", "Total analysis"])
def test_missing_input_fails(drop):
    with pytest.raises(transfer.TransferError):
        transfer.figures(deck_log(drop=drop))


@pytest.mark.parametrize("extra", [
    "tdcfail placement of conversion 8\n",
    "tdcrun 3 5 0 2 5 2 5 1 45 5\n",               # printed twice
    "tdcrun 11 5 0 2 5 2 5 1 45 5\n",              # unknown index
    "tdclag 4 1 2 3\n",                            # short
])
def test_garbled_input_fails(extra):
    with pytest.raises(transfer.TransferError):
        transfer.figures(deck_log(extra=extra))


def test_missing_edge_fails():
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdclag 1 ")][0]
    f = line.split()
    f[20] = "-1e12"
    with pytest.raises(transfer.TransferError):
        transfer.figures(text.replace(line, " ".join(f)))


def test_garbled_number_fails():
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdcrun 0 ")][0]
    with pytest.raises(transfer.TransferError):
        transfer.figures(text.replace(line, line.replace(" 1 ", " x ", 1)))


def test_saturated_range_is_not_a_range():
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdcrun 8 ")][0]
    f = line.split()
    f[4] = f[6] = "35"
    undecided = []
    figs = transfer.figures(text.replace(line, " ".join(f)), undecided)
    assert "range_ps" not in figs and "fine_step_ps" in figs
    assert any(u.startswith("range_ps") for u in undecided)


def test_early_edge_after_the_crossing_is_left_out():
    # nodes beyond the crossing that rose before the conversion read a large positive lag
    text = deck_log()
    line = [l for l in text.splitlines() if l.startswith("tdclag 0 ")][0]
    f = line.split()
    f[-5:] = ["716.9"] * 5
    undecided = []
    figs = transfer.figures(text.replace(line, " ".join(f)), undecided)
    assert figs["gain_zero_ratio"] == pytest.approx(1.0, abs=1e-6) and not undecided
    f[-5:] = ["0.9"] * 5                           # a small one is a second crossing: garbled
    undecided = []
    figs = transfer.figures(text.replace(line, " ".join(f)), undecided)
    assert "gain_zero_ratio" not in figs and undecided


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
    text = deck_log(tau=SS_TAU, steps=SS_STEPS)
    line = [l for l in text.splitlines() if l.startswith("tdcrun 8 ")][0]
    f = line.split()
    f[9] = f"{sign * 3950.0:.4f}"
    with pytest.raises(transfer.TransferError, match="edge is missing"):
        transfer.figures(text.replace(line, " ".join(f)))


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
    text = deck_log(tau=SS_TAU, steps=SS_STEPS)
    line = [l for l in text.splitlines() if l.startswith("tdcrun 8 ")][0]
    f = line.split()
    f[7] = "0"                                     # fine code 0 at ref falling
    undecided = []
    figs = transfer.figures(text.replace(line, " ".join(f)), undecided)
    assert "range_ps" not in figs and "fine_step_ps" in figs
    assert any(u.startswith("range_ps") for u in undecided)
