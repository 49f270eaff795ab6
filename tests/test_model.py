# ============================================================================================
# test_model.py: loop model on known answers
# ============================================================================================
import os
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from angletick.model import (OFFSET_RESET, Ctrl, LoopFilter, LoopLogic, ModelError, Params,
                             Plant, bandwidth, close_loop, decode, lock_cycle, phase_response,
                             static_phase_error, tdc_convert)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PS = 1e-12
TT = Params.tt()
D0 = 390
N = 16


def count(bits):
    return bin(bits).count("1")


def magnitude(reading, r=TT.ratio_r, bias=TT.bias):
    """j R + f - bias of a reading, in LSBs."""
    return count(reading[1]) * r + count(reading[2]) - bias


def tt_gains(k_loop=0.165, params=TT):
    f = params.dco_frequency(9, D0)
    g = (params.dco_frequency(9, 768) - params.dco_frequency(9, 256)) / 512 / f
    r = 1 / f / params.t_res
    beta = k_loop / (N * g * r)
    return beta, beta / 64


def running(dt, params=TT, band=9, fine=D0, n=N):
    plant = Plant(params)
    plant.start_running(band, fine, n, dt)
    return plant


def absolute(plant, cycles, ctrl):
    """DCO and divider edges over `cycles` cycles, in seconds from cycle 0."""
    dco, div, readings = [], [], []
    for k in range(cycles):
        r = plant.step(ctrl(k) if callable(ctrl) else ctrl)
        dco += [k * TT.t_ref + t for t in r.dco_edges]
        div += [k * TT.t_ref + t for t in r.div_edges]
        readings.append(r)
    return np.array(dco), np.array(div), readings


def periods_between(dco, div):
    """DCO edges behind each divider period."""
    behind = div - TT.div_delay
    return [int(np.sum((dco > a + 1e-15) & (dco <= b + 1e-15))) for a, b in zip(behind, behind[1:])]


# ---------------------------------------------------------------- DCO

def test_tt_table_holds_the_measured_points():
    assert TT.dco_frequency(0, 512) == pytest.approx(5.40265e9, rel=1e-9)
    assert TT.dco_frequency(32, 512) == pytest.approx(2.40601e9, rel=1e-9)
    assert TT.dco_frequency(9, 256) == pytest.approx(3.95668e9, rel=1e-9)
    assert TT.dco_frequency(9, 768) == pytest.approx(4.12171e9, rel=1e-9)
    beta, _ = tt_gains()
    assert beta == pytest.approx(1.213, abs=0.002)

    # 1/f linear in band between the measured bands, frequency down as the band goes up
    inv = [1 / TT.dco_frequency(b, 512) for b in (0, 4, 9, 20, 32)]
    assert inv[1] == pytest.approx(inv[0] + (inv[2] - inv[0]) * 4 / 9, rel=1e-9)
    assert inv[3] == pytest.approx(inv[2] + (inv[4] - inv[2]) * 11 / 23, rel=1e-9)
    f = [TT.dco_frequency(b, 512) for b in range(64)]
    assert np.all(np.diff(f) < 0)


def test_dco_period_follows_the_code_after_the_code_delay_and_keeps_its_phase():
    plant = running(0.0, fine=256)
    f_lo, f_hi = TT.dco_frequency(9, 256), TT.dco_frequency(9, 768)
    plant.step(Ctrl(band=9, fine=256))
    r = plant.step(Ctrl(band=9, fine=768))
    assert r.f_mean == pytest.approx(f_hi + (f_lo - f_hi) * TT.code_delay / TT.t_ref, rel=1e-9)
    gaps = np.diff(r.dco_edges)
    late = np.array(r.dco_edges[1:]) > TT.code_delay + 1 / f_lo
    assert np.allclose(gaps[late], 1 / f_hi, rtol=1e-9, atol=0)

    # the phase runs on across the cycle boundary
    r2 = plant.step(Ctrl(band=9, fine=768))
    assert r2.dco_edges[0] + TT.t_ref - r.dco_edges[-1] == pytest.approx(1 / f_hi, rel=1e-6)


def test_en_low_stops_the_dco_and_the_divider():
    plant = running(0.0)
    plant.step(Ctrl(band=9, fine=D0))
    r = plant.step(Ctrl(en=0, band=9, fine=D0))
    assert all(t < TT.code_delay for t in r.dco_edges)
    r = plant.step(Ctrl(en=0, band=9, fine=D0))
    assert r.dco_edges == () and r.div_edges == () and r.f_mean == 0.0


# ---------------------------------------------------------------- divider

@pytest.mark.parametrize("n, band", [(16, 9), (10, 28), (13, 16)])
def test_divider_counts_n_dco_periods_a_reference_period(n, band):
    plant = Plant(TT)
    dco, div, _ = absolute(plant, 12, Ctrl(band=band, fine=512, n=n))
    assert len(div) >= 8
    assert set(periods_between(dco, div)) == {n}


def test_divide_n_minus_1_shortens_exactly_one_period():
    plant = running(5 * PS)
    dco, div, _ = absolute(plant, 8, lambda k: Ctrl(band=9, fine=D0, divide_n_minus_1=int(k == 3)))
    counts = periods_between(dco, div)
    assert sorted(counts) == [N - 1] + [N] * (len(counts) - 1)
    assert counts.index(N - 1) >= 2


def test_divider_restart_holds_then_gives_its_first_edge_a_latency_after_release():
    plant = running(0.0)
    held = [plant.step(Ctrl(band=9, fine=D0, div_rst=1)) for _ in range(3)]
    assert all(r.div_edges == () for r in held[1:])
    assert held[2].saturated and held[2].lead == 1

    f = TT.dco_frequency(9, D0)
    _, div, _ = absolute(plant, 3, Ctrl(band=9, fine=D0))
    assert TT.div_restart <= div[0] < TT.div_restart + 1 / f
    assert div[1] - div[0] == pytest.approx(N / f, rel=1e-9)


def test_divider_above_its_f_max_raises():
    plant = Plant(replace(TT, div_f_max=3.9e9))
    with pytest.raises(ModelError, match="divider"):
        plant.step(Ctrl(band=9, fine=D0))


# ---------------------------------------------------------------- TDC

@pytest.mark.parametrize("sign", [1, -1])
def test_tdc_reads_back_k_lsbs(sign):
    for k in range(0, 300):
        lead, q_c, q_f, sat = tdc_convert(TT, sign * (k + 0.5) * TT.t_res)
        assert (lead, sat) == (int(sign > 0), False)
        assert magnitude((lead, q_c, q_f)) == k

    # a factor-2 error in t_res is seen
    off = replace(TT, t_res=2 * TT.t_res)
    misread = [magnitude(tdc_convert(off, (k + 0.5) * TT.t_res)) for k in range(2, 40)]
    assert all(m != k for m, k in zip(misread, range(2, 40)))


def test_tdc_thermometers_bias_and_saturation():
    lead, q_c, q_f, _ = tdc_convert(TT, 2 * TT.tau_c + 0.5 * TT.t_res)
    assert q_c == 0b11 and q_f == 0b111          # zero residue reads the bias
    _, q_c, q_f, _ = tdc_convert(TT, 2 * TT.tau_c + 4.5 * TT.t_res)
    assert q_c == 0b11 and q_f == 0b1111111

    _, q_c, _, sat = tdc_convert(TT, TT.range_s - 0.5 * TT.t_res)
    assert count(q_c) == TT.top_count and not sat
    lead, q_c, q_f, sat = tdc_convert(TT, -TT.range_s)
    assert sat and lead == 0 and q_c == (1 << 40) - 1 and q_f == (1 << 24) - 1


def test_tdc_with_a_coarse_step_of_a_fraction_of_lsbs():
    # R = 8.5: count 3 starts at 25.5 LSB, where the residue restarts at the bias
    half = replace(TT, ratio_r=8.5)
    _, q_c, q_f, _ = tdc_convert(half, 25.4 * TT.t_res)
    assert count(q_c) == 2 and count(q_f) == 8 + TT.bias
    _, q_c, q_f, _ = tdc_convert(half, 25.6 * TT.t_res)
    assert count(q_c) == 3 and count(q_f) == TT.bias
    assert magnitude(tdc_convert(half, 40.2 * TT.t_res), r=8.5) == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("k", [-6, -1, 0, 1, 6])
def test_pfd_reads_the_zero_code_offset_plus_the_divider_lateness(k):
    r = running(k * TT.t_res).step(Ctrl(band=9, fine=D0))
    assert r.dt == pytest.approx(k * TT.t_res, abs=1e-16)
    assert r.lead == 1
    assert magnitude((r.lead, r.q_c, r.q_f)) == 12 + k


@pytest.mark.parametrize("k", [-3, 0, 2])
def test_reset_offset_removes_the_design_zero_code(k):
    # coincident edges at the pfd's inputs in the middle of code 15
    assert OFFSET_RESET == 15 << 8
    design = replace(TT, front_skew=15.5 * TT.t_res - TT.pfd_div_delay)
    r = running(k * TT.t_res, params=design).step(Ctrl(band=9, fine=D0))
    assert decode(r.lead, r.q_c, r.q_f, 9 << 8, OFFSET_RESET) == k << 8


def test_ref_delay_moves_the_ref_edge_only():
    late_ref = running(0.0).step(Ctrl(band=9, fine=D0), ref_delay=3 * TT.t_res)
    assert late_ref.dt == pytest.approx(-3 * TT.t_res, abs=1e-16)
    assert magnitude((late_ref.lead, late_ref.q_c, late_ref.q_f)) == 9


def test_near_zero_transfer_can_be_replaced():
    gain = 2.62 / 3.83
    first_cut = replace(TT, pfd_div_delay=0.0, front_skew=0.0,
                        near_zero=((-10 * PS, -10 * PS * gain), (10 * PS, 10 * PS * gain)))
    assert first_cut.front_transfer(10 * PS) == pytest.approx(6.84 * PS, rel=1e-3)
    assert first_cut.front_transfer(30 * PS) == pytest.approx(26.84 * PS, rel=1e-3)
    r = running(10 * PS, params=first_cut).step(Ctrl(band=9, fine=D0))
    assert magnitude((r.lead, r.q_c, r.q_f)) == 2
    r = running(-10 * PS, params=first_cut).step(Ctrl(band=9, fine=D0))
    assert (r.lead, magnitude((r.lead, r.q_c, r.q_f))) == (0, 2)


def test_calibration_reads_one_dco_period_and_tap_next_adds_a_coarse_cell():
    period = 1 / TT.dco_frequency(9, D0)
    plant = running(0.0)
    r = plant.step(Ctrl(band=9, fine=D0, cal=1, arm=1))
    assert r.interval == pytest.approx(period, rel=1e-9) and r.dt is None
    assert magnitude((r.lead, r.q_c, r.q_f)) == int(period / TT.t_res) == 105
    r = plant.step(Ctrl(band=9, fine=D0, cal=1, arm=1, tap_next=1))
    assert magnitude((r.lead, r.q_c, r.q_f)) == 105 + TT.ratio_r
    r = plant.step(Ctrl(band=9, fine=D0, cal=1, arm=0))
    assert (r.lead, r.q_c, r.q_f) == (0, 0, 0)


# ---------------------------------------------------------------- logic arithmetic

def test_decode_signs_offset_and_bubbles():
    q_c, q_f = 0b11, 0b11111
    assert decode(1, q_c, q_f, 9 << 8, 0) == 20 << 8
    assert decode(0, q_c, q_f, 9 << 8, 0) == -(20 << 8)
    assert decode(1, q_c, q_f, 9 << 8, 12 << 8) == 8 << 8
    assert decode(1, 0b101, 0b1010101, 9 << 8, 0) == decode(1, q_c, 0b1111, 9 << 8, 0)
    with pytest.raises(ModelError):
        decode(2, q_c, q_f, 9 << 8, 0)
    with pytest.raises(ModelError):
        decode(1, q_c, 1.5, 9 << 8, 0)


def test_filter_proportional_integral_and_rails():
    filt = LoopFilter(1 << 20, 1 << 16)                 # beta 1, alpha 1/16
    assert filt.clock(0, load=True, preset=400) == 400
    assert filt.clock(4 << 8) == 404                    # I = 400 + 4/16
    assert filt.clock(-4 << 8) == 396                   # 400.25 - 4, I back to 400
    assert filt.clock(0) == 400

    top = LoopFilter(1 << 20, 1 << 20)
    top.clock(0, load=True, preset=1023)
    integ = top.integ
    assert top.clock(8 << 8) == 1023 and top.integ == integ   # held on the rail
    assert top.clock(-2 << 8) == 1021 and top.integ < integ

    # on the rail with e pulling away, the integrator moves
    over = LoopFilter(1 << 18, 1 << 20)                 # beta 1/4, alpha 1
    over.clock(0, load=True, preset=1020)
    assert [over.clock(2 << 8) for _ in range(3)] == [1021, 1023, 1023]
    assert over.integ == 1024 << 20
    assert over.clock(-1 << 8) == 1023 and over.integ == 1023 << 20


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: the check cannot run")
    return path


def vectors(cycles=400, seed=7):
    """Readings and the decode and filter outputs the Python reference gives for them: random
    readings at both signs, a rail reached from a large e, and a reload of the preset."""
    rng = np.random.default_rng(seed)
    r_cf, offset, beta, alpha = 2317, 3072, 1271927, 19874      # 9.05, 12, 1.213, 0.019
    filt = LoopFilter(beta, alpha)
    rows = []
    for k in range(cycles):
        load = int(k in (0, 300))
        push = 120 <= k < 140 or 180 <= k < 260           # to the top rail, then the bottom
        lead = int(k < 180) if push else int(rng.integers(2))
        j = int(rng.integers(20, 41)) if push else int(rng.integers(0, 3))
        f = int(rng.integers(0, 25))
        q_c = int(sum(1 << int(i) for i in rng.choice(40, j, replace=False)))
        q_f = (1 << f) - 1
        e = decode(lead, q_c, q_f, r_cf, offset)
        code = filt.clock(e, load=bool(load), preset=700)
        rows.append((load, lead, q_c, q_f, e, code, filt.integ & 0xFFFFFFFF))
    return r_cf, offset, beta, alpha, rows


def test_decode_and_filter_match_the_rtl_bit_for_bit(tmp_path):
    r_cf, offset, beta, alpha, rows = vectors()
    assert {row[5] for row in rows} >= {0, 1023}
    checks = "\n".join(
        f"        lead = {lead}; q_c = 40'h{q_c:010x}; q_f = 24'h{q_f:06x}; load = {load}; #1;\n"
        f"        if (e !== {e}) begin errors++; $display(\"FAIL e %0d exp {e} at {k}\", e); end\n"
        f"        #1 clk = 1; #1 clk = 0;\n"
        f"        if (code !== {code} || u_filt.integ !== 32'h{integ:08x}) begin errors++; "
        f"$display(\"FAIL code %0d I %h exp {code} {integ:08x} at {k}\", code, u_filt.integ); end"
        for k, (load, lead, q_c, q_f, e, code, integ) in enumerate(rows))
    bench = f"""`timescale 1ps/1ps
module tb_model_vectors;
    logic clk = 0, rst_n = 0, load = 0, lead = 0;
    logic [39:0] q_c = 0;
    logic [23:0] q_f = 0;
    logic signed [19:0] e;
    logic [5:0] j;
    logic [4:0] f;
    logic [9:0] code;
    integer errors = 0;
    tdc_decode u_dec (.lead(lead), .q_c(q_c), .q_f(q_f), .r_cf(13'd{r_cf}),
                      .offset(20'sd{offset}), .e(e), .j(j), .f(f));
    loop_filter u_filt (.clk(clk), .rst_n(rst_n), .load(load), .preset(10'd700), .lead(lead),
                        .j(j), .f(f), .e(e), .r_cf(13'd{r_cf}), .offset(20'sd{offset}),
                        .beta(24'd{beta}), .alpha(24'd{alpha}), .code(code));
    initial begin
        #1 rst_n = 1;
{checks}
        if (errors == 0) $display("PASS {len(rows)}");
        $finish;
    end
endmodule
"""
    (tmp_path / "tb.sv").write_text(bench)
    out = str(tmp_path / "tb.vvp")
    p = subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_model_vectors", "-o", out,
                        "rtl/tdc_decode.sv", "rtl/loop_filter.sv", str(tmp_path / "tb.sv")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run([tool("vvp"), "-n", out], capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "FAIL" not in p.stdout and f"PASS {len(rows)}" in p.stdout, p.stdout


def test_a_reading_moves_the_fine_code_of_the_next_cycle():
    beta, alpha = tt_gains()
    log = close_loop(running(9 * TT.t_res), LoopLogic(9, 12, beta, alpha, D0), Ctrl(band=9), 6)
    assert log[0]["fine"] == D0 and log[0]["e"] == 9
    assert all(log[k]["fine"] == log[k - 1]["code"] for k in range(1, 6))
    assert log[0]["code"] == D0 + round(9 * beta)


# ---------------------------------------------------------------- closed loop

def test_loop_locks_from_9_lsb_with_a_small_static_phase_error():
    beta, alpha = tt_gains()
    log = close_loop(running(9 * TT.t_res), LoopLogic(9, 12, beta, alpha, D0), Ctrl(band=9), 60)
    assert log[0]["e"] == 9
    locked = lock_cycle([row["e"] for row in log])
    assert locked is not None and locked <= 30
    assert abs(static_phase_error(log)) < 15 * PS
    assert abs(static_phase_error(log)) < 2 * TT.t_res


def test_loop_with_beta_of_the_wrong_sign_does_not_lock():
    beta, alpha = tt_gains()
    log = close_loop(running(9 * TT.t_res), LoopLogic(9, 12, -beta, alpha, D0), Ctrl(band=9), 200)
    assert lock_cycle([row["e"] for row in log]) is None
    assert max(abs(row["e"]) for row in log) > 100


def test_lock_cycle_in_both_orders():
    assert lock_cycle([20] + [0] * 16) == 16
    assert lock_cycle([0] * 16 + [20]) == 15
    assert lock_cycle([0] * 15 + [9] + [0] * 15) is None
    assert lock_cycle([-8] * 16) == 15
    with pytest.raises(ModelError):
        lock_cycle([])
    with pytest.raises(ModelError):
        lock_cycle([0, float("nan")])


def test_static_phase_error_needs_a_divider_edge_in_every_cycle():
    log = [dict(dt=1 * PS)] * 9 + [dict(dt=None)]
    with pytest.raises(ModelError):
        static_phase_error(log)
    with pytest.raises(ModelError):
        static_phase_error(log[:5])


# ---------------------------------------------------------------- bandwidth

def in_lock(params, offset):
    beta, alpha = tt_gains(params=params)

    def make():
        return (running(0.0, params=params), LoopLogic(params.ratio_r, offset, beta, alpha, D0),
                Ctrl(band=9))
    return make


def test_bandwidth_and_peaking_at_tt():
    f3, peaking, _, gains = bandwidth(in_lock(TT, 12), 10 * PS)
    assert 8e6 <= f3 <= 12e6
    assert 0.0 < peaking <= 1.5
    assert gains[-1] < 0.3


def test_small_modulation_sees_a_higher_gain():
    # the TDC quantises: 2 ps is under one LSB, and at this fixture's lock point the partly
    # bang-bang detector reads a higher gain
    small, _, _, _ = bandwidth(in_lock(TT, 12), 2 * PS)
    large, _, _, _ = bandwidth(in_lock(TT, 12), 20 * PS)
    assert small > 1.3 * large


def test_first_cut_transfer_through_zero_reads_below_8_mhz():
    # 3.83 ps a code through zero against a 2.62 ps LSB, no fixed div delay and no offset
    gain = 2.62 / 3.83
    first_cut = replace(TT, t_res=2.62 * PS, pfd_div_delay=0.0, front_skew=0.0,
                        near_zero=((-10 * PS, -10 * PS * gain), (10 * PS, 10 * PS * gain)))
    f3, _, _, _ = bandwidth(in_lock(first_cut, 0), 5 * PS)
    assert f3 < 8e6


def test_bandwidth_undecided_or_garbled_raises():
    with pytest.raises(ModelError, match="never falls"):
        bandwidth(in_lock(TT, 12), 10 * PS, f_low=1e6, f_high=3e6, points=4)
    with pytest.raises(ModelError, match="does not track"):
        bandwidth(in_lock(TT, 12), 10 * PS, f_low=60e6, f_high=100e6, points=4)
    with pytest.raises(ModelError):
        phase_response(in_lock(TT, 12), 3e6, 10 * PS)      # not f_ref / m
    with pytest.raises(ModelError):
        phase_response(in_lock(TT, 12), 5e6, 0.0)


# ---------------------------------------------------------------- garbled input

@pytest.mark.parametrize("change", [
    dict(t_res=-2.37e-12),
    dict(t_res=0.0),
    dict(t_res=float("nan")),
    dict(ratio_r=0.0),
    dict(ratio_r=float("inf")),
    dict(dco_table=()),
    dict(dco_table=((4e9,),) * 64),
    dict(dco_table=((4e9, -1.0),)),
    dict(dco_codes=(768, 256)),
    dict(dco_codes=(256,)),
    dict(div_delay="53.7p"),
    dict(near_zero=((0.0, 0.0),)),
    dict(near_zero=((1e-12, 0.0), (0.0, 1e-12))),
    dict(select_offset=40),
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ModelError):
        replace(TT, **change)


@pytest.mark.parametrize("ctrl", [
    dict(band=9, n=7),
    dict(band=9, n=32),
    dict(band=64),
    dict(band=-1),
    dict(fine=1024),
    dict(en=2),
    dict(band=9.0),
    dict(band=9, divider=16),
    "band=9",
])
def test_garbled_controls_raise(ctrl):
    with pytest.raises(ModelError):
        Plant(TT).step(ctrl)


def test_plant_needs_params():
    with pytest.raises(ModelError):
        Plant(dict(t_res=2.37e-12))
