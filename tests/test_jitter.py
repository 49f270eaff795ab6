# ============================================================================================
# test_jitter.py: jitter estimate and ring-noise reading on known answers
# ============================================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from angletick import jitter
from angletick.jitter import JitterError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "jitter"
spec = importlib.util.spec_from_file_location("ring_noise", ROOT / "benches" / "model" / "ring_noise.py")
rn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rn)

F_OUT = 4.0e9
F_REF = 250e6
PS = 1e-12


def ring(a2=1e3, a3=1e-6, f_osc=F_OUT):
    return dict(a2_hz=a2, a3_hz2=a3, f_osc_hz=f_osc)


def flat(f):
    return np.ones_like(np.asarray(f, dtype=float), dtype=complex)


def run(**changes):
    args = dict(ring=ring(), h=jitter.first_order(10e6), f_out=F_OUT, f_ref=F_REF, t_res=2.37 * PS,
                fine_hz_per_code=322.4e3)
    args.update(changes)
    return jitter.estimate(**args)


# ---------------------------------------------------------------- integration

def test_white_phase_noise_integrates_to_closed_form():
    f = np.geomspace(1e4, 125e6, 400)
    got = jitter.rms_jitter_ps(f, np.full(f.size, 1e-12), F_OUT)
    want = math.sqrt(2 * 1e-12 * (125e6 - 1e4)) / (2 * math.pi * F_OUT) / PS
    assert got == pytest.approx(want, rel=1e-9)


def test_doubling_f_out_halves_the_jitter_of_one_spectrum():
    f = np.geomspace(1e4, 125e6, 400)
    spectrum = 1e3 / f ** 2
    assert jitter.rms_jitter_ps(f, spectrum, 2 * F_OUT) == pytest.approx(
        0.5 * jitter.rms_jitter_ps(f, spectrum, F_OUT), rel=1e-12)


def test_one_over_f2_through_first_order_high_pass_gives_closed_form():
    a2, bw = 2e4, 10e6
    got = run(ring=ring(a2=a2), h=jitter.first_order(bw))["parts_ps"]["dco"]
    # a2/f^2 * (f/bw)^2 / (1 + (f/bw)^2) = a2 / (bw^2 + f^2)
    area = a2 / bw * (math.atan(125e6 / bw) - math.atan(1e4 / bw))
    want = math.sqrt(2 * area) / (2 * math.pi * F_OUT) / PS
    assert got == pytest.approx(want, rel=0.01)


def test_reference_floor_is_referred_by_n_squared():
    one = run(h=flat)["parts_ps"]["ref"]
    want = math.sqrt(2 * 1e-15 * 16 ** 2 * (125e6 - 1e4)) / (2 * math.pi * F_OUT) / PS
    assert one == pytest.approx(want, rel=1e-9)
    # the same f_out from half the reference rate is N = 32: twice the jitter
    assert run(h=flat, f_ref=F_REF / 2)["parts_ps"]["ref"] == pytest.approx(2 * one, rel=1e-9)


def test_total_is_the_root_sum_of_squares_and_labelled_an_estimate():
    r = run(ring=ring(a2=2e4, a3=6e8))
    assert r["label"] == "estimate"
    assert r["total_ps"] == pytest.approx(math.sqrt(sum(p ** 2 for p in r["parts_ps"].values())), rel=1e-9)
    assert set(r["parts_ps"]) == {"dco", "dco_quant", "tdc_quant", "ref"}


# ---------------------------------------------------------------- quantisation

def test_tdc_source_grows_with_t_res_squared():
    small = run(t_res=2 * PS)
    large = run(t_res=4 * PS)
    assert large["parts_ps"]["tdc_quant"] == pytest.approx(2 * small["parts_ps"]["tdc_quant"], rel=1e-9)
    assert np.allclose(large["spectra"]["tdc_quant"], 4 * small["spectra"]["tdc_quant"])
    assert large["parts_ps"]["dco"] == small["parts_ps"]["dco"]


def test_tdc_quantisation_level_against_hand_figure():
    # (2 pi)^2 / 12 * (2.37 ps * 4 GHz)^2 / 250 MHz = 1.1827e-12 (-119.27 dBc/Hz)
    level = jitter.tdc_quantisation(2.37 * PS, F_REF, 16)
    assert level == pytest.approx(1.1827e-12, rel=1e-3)
    assert 10 * math.log10(level) == pytest.approx(-119.27, abs=0.01)


def test_dco_quantisation_against_closed_form():
    # (322.4 kHz)^2 / 12 / 250 MHz / (1 MHz)^2 * sinc^2(0.004) = 3.4648e-11 (-104.60 dBc/Hz)
    at_1m = jitter.dco_quantisation(np.array([1e6]), 322.4e3, F_REF)[0]
    assert at_1m == pytest.approx(3.4648e-11, rel=1e-3)
    # the hold's sinc: a null at the reference rate, -3.92 dB at half of it
    at_ref, at_half = jitter.dco_quantisation(np.array([F_REF, F_REF / 2]), 322.4e3, F_REF)
    assert at_ref < 1e-30
    plain = (322.4e3) ** 2 / 12 / F_REF / (F_REF / 2) ** 2
    assert 10 * math.log10(at_half / plain) == pytest.approx(20 * math.log10(2 / math.pi), abs=1e-6)


def test_quantisation_sources_take_their_own_side_of_the_loop():
    r = run(h=jitter.first_order(10e6))
    f, s = r["freq_hz"], r["spectra"]
    low, high = 0, -1
    # DCO quantisation is high-passed, TDC quantisation low-passed
    assert s["dco_quant"][low] < 1e-3 * jitter.dco_quantisation(f[:1], 322.4e3, F_REF)[0]
    assert s["tdc_quant"][low] == pytest.approx(jitter.tdc_quantisation(2.37 * PS, F_REF, 16), rel=1e-3)
    assert s["tdc_quant"][high] < 0.01 * s["tdc_quant"][low]


# ---------------------------------------------------------------- ISF arithmetic

def kicked_record(gamma_of, sign=1, period=250 * PS, kicks=24, drift=True):
    """Six crossing classes of a ring with period `period` (n1 rises at phase 0, n1 falls at
    0.4 so that a swapped edge shows), kicks 3 + 1/kicks periods apart, each bringing every
    later crossing forward by sign * gamma(phase) * share / (2 pi) periods."""
    share = 0.01
    t0 = 1.0e-9
    start = t0 + 2.5 * period + 0.013 * period
    times = start + np.arange(kicks) * (3 + 1 / kicks) * period
    end = times[-1] + 4 * period
    offsets = np.array([0.0, 0.4, 1 / 3, 1 / 3 + 0.4, 2 / 3, 2 / 3 + 0.4]) * period
    base = [t0 + o + np.arange(int((end - t0) / period)) * period for o in offsets]
    # each kick moves the ring, and so the phase at which the next one lands
    phases, advance, moved = np.empty(kicks), np.empty(kicks), 0.0
    for k, tk in enumerate(times):
        phases[k] = ((tk - t0) / period + moved) % 1.0
        advance[k] = sign * gamma_of(phases[k]) * share / (2 * math.pi)
        moved += advance[k]
    classes = []
    for b in base:
        t = b.copy()
        if drift:
            t = t + 30e-15 * ((t - t0) / 10e-9) ** 2
        for tk, a in zip(times, advance):
            t = np.where(t > tk, t - a * period, t)
        classes.append(t)
    return classes, times, phases, share


def gamma_shape(phase):
    return 0.3 + 1.2 * np.cos(2 * math.pi * phase)


def test_kick_steps_recover_a_known_isf():
    classes, times, phases, share = kicked_record(gamma_shape)
    steps = jitter.kick_steps(classes, times, classes[0])
    assert steps["period"] == pytest.approx(250 * PS, rel=1e-6)
    assert np.allclose(steps["phase"], phases, atol=2e-3)
    gamma = jitter.isf(steps["advance"], 1.0, share)
    assert np.allclose(gamma, gamma_shape(phases), atol=0.01)


def test_kick_that_delays_the_edges_reads_negative():
    positive = lambda p: 0.5 + 0.4 * np.sin(2 * math.pi * p)  # noqa: E731
    classes, times, phases, share = kicked_record(positive, sign=-1, drift=False)
    gamma = jitter.isf(jitter.kick_steps(classes, times, classes[0])["advance"], 1.0, share)
    assert np.all(gamma < 0)
    assert np.allclose(gamma, -positive(phases), atol=0.01)


def test_phase_is_read_from_the_reference_rise_not_a_fall():
    classes, times, phases, _ = kicked_record(gamma_shape)
    from_falls = jitter.kick_steps(classes, times, classes[1])["phase"]
    assert np.allclose((from_falls - phases) % 1.0, 0.6, atol=2e-3)


def test_kick_steps_refuse_a_lost_edge_and_crowded_kicks():
    classes, times, _, _ = kicked_record(gamma_shape)
    lost = [np.delete(c, 20) if k == 3 else c for k, c in enumerate(classes)]
    with pytest.raises(JitterError, match="lost or extra"):
        jitter.kick_steps(lost, times, lost[0])
    with pytest.raises(JitterError, match="closer"):
        jitter.kick_steps(classes, times[0] + np.arange(times.size) * 2.0 * 250 * PS, classes[0])
    with pytest.raises(JitterError, match="rises before"):
        jitter.kick_steps(classes, times, classes[0][classes[0] > times[0] - 250 * PS])
    with pytest.raises(JitterError):
        jitter.kick_steps(classes, times[::-1], classes[0])
    with pytest.raises(JitterError):
        jitter.isf([0.001, np.nan], 1.0, 0.01)
    with pytest.raises(JitterError):
        jitter.isf([0.001], 1.0, 0.0)


# ---------------------------------------------------------------- free-running phase noise

def grid(n=64):
    return (np.arange(n) + 0.5) / n


def test_white_region_is_gamma_rms_squared_over_8_pi_squared():
    p, q, white = grid(), 50e-15, 1e-22
    out = jitter.ring_coefficients(p, 1.5 * np.cos(2 * math.pi * p), np.full((p.size, 1), white),
                                   np.zeros((p.size, 1)), q)
    assert out["gamma_rms"] == pytest.approx(1.5 / math.sqrt(2), rel=1e-9)
    assert out["a2_hz"] == pytest.approx(3 * (1.5 ** 2 / 2) * white / (8 * math.pi ** 2 * q ** 2), rel=1e-9)
    assert out["a3_hz2"] == 0


def test_convention_agrees_with_a_simulated_phase_diffusion():
    """dphi/dt = Gamma(w0 t) i(t) / q_max with white i of single-sided density W: the phase's
    variance grows as D t, and L(f) = D / (4 pi^2 f^2), so a2 = D / (4 pi^2)."""
    rng = np.random.default_rng(7)
    q, white, steps_per_period, periods, paths = 50e-15, 1e-22, 64, 20, 4000
    f0 = 1e9
    dt = 1 / f0 / steps_per_period
    p = (np.arange(steps_per_period * periods) % steps_per_period) / steps_per_period
    gamma = 0.4 + np.cos(2 * math.pi * p)
    current = rng.standard_normal((paths, p.size)) * math.sqrt(white / 2 / dt)
    phi = (current * gamma).sum(axis=1) * dt / q
    diffusion = np.var(phi) / (p.size * dt)
    one = grid(steps_per_period) - 0.5 / steps_per_period
    out = jitter.ring_coefficients(one, 0.4 + np.cos(2 * math.pi * one),
                                   np.full((one.size, 1), white), np.zeros((one.size, 1)), q, nodes=1)
    assert out["a2_hz"] == pytest.approx(diffusion / (4 * math.pi ** 2), rel=0.06)


def test_flicker_upconverts_through_each_sources_own_dc():
    p, q, flick = grid(), 50e-15, 1e-17
    first = (p < 0.5).astype(float)
    gamma = np.where(p < 0.5, 1.0, -1.0)
    white = np.column_stack([first, 1 - first]) * 1e-22
    flicker = np.column_stack([first, 1 - first]) * flick
    out = jitter.ring_coefficients(p, gamma, white, flicker, q)
    # each source sees a DC of +-0.5 sqrt(F); a sum of the two would see none
    assert out["a3_hz2"] == pytest.approx(3 * 2 * 0.25 * flick / (8 * math.pi ** 2 * q ** 2), rel=1e-9)
    assert out["corner_hz"] == pytest.approx(out["a3_hz2"] / out["a2_hz"])


def test_phase_weights_follow_uneven_samples():
    w = jitter.phase_weights([0.5, 0.0, 0.75, 0.1, 0.3])
    assert np.allclose(w, [0.225, 0.175, 0.25, 0.15, 0.2])
    assert w.sum() == pytest.approx(1.0)
    with pytest.raises(JitterError, match="gap"):
        jitter.phase_weights([0.0, 0.1, 0.2, 0.3])
    with pytest.raises(JitterError, match="share"):
        jitter.phase_weights([0.0, 0.25, 0.25, 0.5, 0.75])


def test_supply_noise_through_its_frequency_gain():
    out = jitter.supply_coefficients(1e-21, 1e-16, 1e12)
    assert out["a2_hz"] == pytest.approx(1e24 * 1e-21 / 2)
    assert out["a3_hz2"] == pytest.approx(1e24 * 1e-16 / 2)
    assert jitter.l_dbc(1e6, out["a2_hz"], out["a3_hz2"]) == pytest.approx(
        10 * math.log10(500 / 1e12 + 5e7 / 1e18), abs=1e-9)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("changes, words", [
    (dict(ring=ring(a2=float("nan"))), "ring a2"),
    (dict(ring=ring(a3=0.0)), "ring a3"),
    (dict(ring={"a2_hz": 1e3, "f_osc_hz": F_OUT}), "lacks"),
    (dict(ring="ring"), "dict"),
    (dict(ring=ring(f_osc=3.0e9)), "simulated"),
    (dict(t_res=-2 * PS), "t_res"),
    (dict(f_ref=0.0), "f_ref"),
    (dict(fine_hz_per_code="many"), "not a number"),
    (dict(f_out=float("inf")), "f_out"),
    (dict(ref_floor_dbc=float("nan")), "floor"),
    (dict(f_lo=1e8, f_hi=1e6), "above"),
    (dict(points=True), "points"),
    (dict(h=lambda f: np.full(np.shape(f), np.nan)), "NaN"),
    (dict(h=lambda f: 1 - jitter.first_order(10e6)(f)), "low frequency"),
    (dict(h="H"), "callable"),
])
def test_garbled_input_raises(changes, words):
    with pytest.raises(JitterError, match=words):
        run(**changes)


def test_ring_coefficients_refuse_bad_noise():
    p = grid(8)
    good = np.full((8, 1), 1e-22)
    with pytest.raises(JitterError, match="shapes"):
        jitter.ring_coefficients(p, np.ones(8), np.full((7, 1), 1e-22), np.zeros((7, 1)), 1e-14)
    with pytest.raises(JitterError, match="negative"):
        jitter.ring_coefficients(p, np.ones(8), -good, np.zeros((8, 1)), 1e-14)
    with pytest.raises(JitterError, match="no white"):
        jitter.ring_coefficients(p, np.ones(8), 0 * good, np.zeros((8, 1)), 1e-14)
    with pytest.raises(JitterError, match="ISF is zero"):
        jitter.ring_coefficients(p, np.zeros(8), good, np.zeros((8, 1)), 1e-14)
    with pytest.raises(JitterError, match="q_max"):
        jitter.ring_coefficients(p, np.ones(8), good, np.zeros((8, 1)), 0.0)


def test_rms_jitter_refuses_a_bad_grid():
    with pytest.raises(JitterError):
        jitter.rms_jitter_ps([1e4, 1e3], [1e-12, 1e-12], F_OUT)
    with pytest.raises(JitterError):
        jitter.rms_jitter_ps([1e4, 1e5], [1e-12, -1e-12], F_OUT)
    with pytest.raises(JitterError):
        jitter.rms_jitter_ps([1e4, 1e5], [1e-12], F_OUT)


# ---------------------------------------------------------------- plot

def test_plot_writes_a_small_png(tmp_path):
    path = tmp_path / "jitter.png"
    jitter.plot(run(ring=ring(a2=2e4, a3=6e8)), path, "tt")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 80_000
    with pytest.raises(JitterError):
        jitter.plot({"total_ps": 1.0}, tmp_path / "bad.png", "tt")


# ---------------------------------------------------------------- ring-noise output

DRIVERS = ["nrp3", "nrn3"]


def dac_case(f):
    """The DAC spectrum of noise_ok.txt: white, flicker and a reference term behind 8 kHz."""
    return 1e-22 + 1e-18 / f + 4e-20 / (1 + (f / 8e3) ** 2)


def test_read_noise_takes_every_line_and_squares_the_densities():
    out = rn.read_noise((CASES / "noise_ok.txt").read_text(), 2, DRIVERS)
    assert out["freq"].tolist() == [1e4, 1e5, 1e6, 1e7, 1e8]
    assert out["ring"].shape == (2, 3, 5)
    assert out["ring"][1, 2, 0] == pytest.approx(3e-11 ** 2, rel=1e-5)   # instant 1, nrn3, 10 kHz
    assert out["dac_freq"].size == 51
    assert out["dac_freq"][[0, 20, 50]] == pytest.approx([1e4, 1e6, 1e9], rel=1e-5)
    assert out["dac"] == pytest.approx(dac_case(out["dac_freq"]), rel=2e-5)
    assert out["dac_current"] == {0: 0.000808314, 1023: 0.000902545, 390: 0.000844239}


def test_white_and_flicker_come_back_from_the_case():
    out = rn.read_noise((CASES / "noise_ok.txt").read_text(), 2, DRIVERS)
    white, flicker = rn.white_flicker(out["freq"], out["ring"])
    # instant 0: nrp3 1e-22 + 4e-18/f, nrn3 4e-23 + 2e-18/f; total adds 1e-24 of white
    assert white[0, 1] == pytest.approx(1e-22, rel=1e-4)
    assert flicker[0, 2] == pytest.approx(2e-18, rel=1e-4)
    assert white[1, 0] == pytest.approx(3.21e-22, rel=1e-4)
    assert flicker[1, 0] == pytest.approx(7e-18, rel=1e-4)
    # the DAC's filtered spectrum is no white plus 1/f
    with pytest.raises(rn.RingNoiseError, match="not white plus 1/f"):
        rn.white_flicker(out["dac_freq"], out["dac"])


def test_white_flicker_refuses_a_spectrum_of_another_shape():
    freq = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    for psd in (1e-22 + 1e-17 / np.sqrt(freq), 1e-22 * freq / 1e4):
        with pytest.raises(rn.RingNoiseError, match="not white plus 1/f"):
            rn.white_flicker(freq, psd)
    with pytest.raises(rn.RingNoiseError, match="negative"):
        rn.white_flicker(freq, 1e-10 / freq ** 2)


@pytest.mark.parametrize("name, words", [
    ("noise_missing.txt", "missing"),
    ("noise_garbled.txt", "not a number"),
    ("noise_twice.txt", "twice"),
    ("noise_nan.txt", "not finite"),
    ("noise_negative.txt", "negative"),
    ("noise_frequency.txt", "frequencies"),
    ("noise_empty.txt", "missing"),
    ("noise_dac_missing.txt", "1 of the DAC's"),
    ("noise_dac_frequency.txt", "frequencies"),
])
def test_read_noise_refuses_a_bad_file(name, words):
    with pytest.raises(rn.RingNoiseError, match=words):
        rn.read_noise((CASES / name).read_text(), 2, DRIVERS)


def test_read_noise_refuses_a_line_cut_by_a_note():
    cut = "rf 3 1E+07Note: Starting source stepping"
    text = (CASES / "noise_ok.txt").read_text().replace("rf 3 1E+07", cut)
    with pytest.raises(rn.RingNoiseError, match="unparsed"):
        rn.read_noise(text, 2, DRIVERS)


def test_n1_drivers_read_from_the_cell():
    assert rn.n1_drivers((CASES / "dco_ring_ok.spice").read_text()) == {"nrp3": "vr", "nrn3": "vss"}
    for name in ("dco_ring_no_pullup.spice", "dco_ring_wrong_rail.spice"):
        with pytest.raises(rn.RingNoiseError):
            rn.n1_drivers((CASES / name).read_text())
    with pytest.raises(rn.RingNoiseError, match="no dco_ring"):
        rn.n1_drivers(".subckt dco_dac a b\n.ends\n")


def test_base_instants_sample_the_last_clean_period():
    period = 250 * PS
    t = np.arange(0, 3e-9, 1 * PS)
    wave = {}
    for k, node in enumerate(rn.NODES[:3]):
        wave[f"v({node})"] = (t, 0.25 + 0.25 * np.sin(2 * math.pi * (t / period - k / 3)))
    wave[f"v({rn.NODES[3]})"] = (t, np.full(t.size, 0.48))
    rises = np.arange(0, 3e-9, period)
    volts, swing, vr = rn.base_instants(wave, rises, 2.6e-9, [0.25, 0.0])
    assert volts.shape == (2, 4)
    assert volts[0, 0] == pytest.approx(0.5, abs=1e-4)
    assert volts[1, 1] == pytest.approx(0.25 + 0.25 * math.sin(-2 * math.pi / 3), abs=1e-4)
    assert swing == pytest.approx(0.5, abs=1e-3)
    assert vr == pytest.approx(0.48)
    with pytest.raises(rn.RingNoiseError):
        rn.base_instants(wave, rises, 0.2e-9, [0.0])


def test_cell_nodes_read_the_dac_inner_nodes_once_each():
    text = (CASES / "dco_dac_ok.spice").read_text()
    assert rn.cell_nodes(text, "dco_dac") == ["vbp", "rr", "fb0", "d0"]
    with pytest.raises(rn.RingNoiseError, match="can't read"):
        rn.cell_nodes((CASES / "dco_dac_subcircuit.spice").read_text(), "dco_dac")
    with pytest.raises(rn.RingNoiseError, match="no dco_dac"):
        rn.cell_nodes((CASES / "dco_ring_ok.spice").read_text(), "dco_dac")
    with pytest.raises(rn.RingNoiseError, match="no nodes"):
        rn.cell_nodes(".subckt dco_dac a b\nRa a b 1k\n.ends\n", "dco_dac")


def test_dac_start_takes_the_last_point():
    start = rn.dac_start(CASES / "dac_start_ok.txt", ["xdac0.vbp", "f0b0"])
    assert start == {"xdac0.vbp": pytest.approx(0.3863), "f0b0": pytest.approx(1e-9)}
    with pytest.raises(rn.RingNoiseError, match="DAC power-up"):
        rn.dac_start(CASES / "dac_start_ok.txt", ["xdac0.vbn"])
    with pytest.raises(rn.RingNoiseError, match="DAC power-up"):
        rn.dac_start(CASES / "no_such_file.txt", ["f0b0"])


def test_dac_decks_read_the_noise_at_the_code_and_seed_every_node():
    text = (CASES / "dco_dac_ok.spice").read_text()
    nodes = rn.dac_nodes(text, 296)
    assert len(nodes) == 3 * (10 + 4)
    assert nodes[10:14] == ["xdac0.vbp", "xdac0.rr", "xdac0.fb0", "xdac0.d0"]
    start = {n: 0.001 * k for k, n in enumerate(nodes)}
    deck = rn.dac_noise_deck("h.spice", "c.spice", 296, 0.48, start).splitlines()
    assert "Hd dout 0 Vsd296 1" in deck
    assert "Vhd hd 0 dc 0.48 ac 1" in deck
    assert [line for line in deck if line.startswith("Xdac")] == [
        f"Xdac{v} {' '.join(f'f{v}b{i}' for i in range(9, -1, -1))} en vd{v} vdd vss dco_dac"
        for v in (0, 296, 1023)]
    # 296 = bits 3, 5 and 8
    assert "Vf296b3 sf296b3 0 {vdd}" in deck and "Vf296b8 sf296b8 0 {vdd}" in deck
    assert "Vf296b0 sf296b0 0 0" in deck and "Vf296b9 sf296b9 0 0" in deck
    assert ".nodeset v(xdac296.d0)=0.027" in deck
    assert sum(line.startswith(".nodeset") for line in deck) == len(nodes)
    assert [line for line in deck if line.startswith("let x = -i(")] == [
        "let x = -i(vsd0)", "let x = -i(vsd296)", "let x = -i(vsd1023)"]

    end = rn.dac_noise_deck("h.spice", "c.spice", 1023, 0.48, {}).splitlines()
    assert "Hd dout 0 Vsd1023 1" in end
    assert [line.split()[0] for line in end if line.startswith("Xdac")] == ["Xdac0", "Xdac1023"]

    rest = {"vbp": 0.383, "rr": 0.02, "fb0": 0.7, "d0": 0.69}
    power_up = rn.dac_start_deck("h.spice", "c.spice", 296, 0.48, nodes, rest,
                                 ("cf", "vdd", "vbp"), 0.7).splitlines()
    assert "Vdd vdd 0 {vdd}" in power_up
    assert "Ven en 0 pwl(0 0 50p 0 250p {vdd})" in power_up
    assert "Vf296b5 sf296b5 0 {vdd}" in power_up
    assert ".ic v(xdac296.vbp)=0.383" in power_up and ".ic v(xdac1023.d0)=0.69" in power_up
    assert sum(line.startswith(".ic") for line in power_up) == 3 * len(rest)
    assert [line for line in power_up if line.startswith(("alter", "echo \"filter"))] == [
        line for v in (0, 296, 1023) for line in (f"alter @c.xdac{v}.cf[ic] = 0.317",
                                                  f'echo "filter_ic_xdac{v} = $&filter_ic_xdac{v}"')]
    assert power_up.index("alter @c.xdac0.cf[ic] = 0.317") < power_up.index(rn.DAC_START)
    assert rn.DAC_START.endswith(" uic")
    assert f"wrdata dac_start.txt {' '.join(f'v({n})' for n in nodes)}" in power_up


# ---------------------------------------------------------------- the DAC at rest

def test_filter_cap_is_the_one_capacitor_on_vdd():
    cell = """.subckt dco_dac fine[0] en vr vdd vss
Rf vref vbp '100k *rscale'
Cf vdd vbp '200p *cscale'
Cwvbp vbp 0 '0.15f *wire*cscale'
Ck enk vbp '8f *cscale'
.ends
"""
    assert rn.filter_cap(cell) == ("cf", "vdd", "vbp")
    with pytest.raises(rn.RingNoiseError, match="0 capacitors on vdd"):
        rn.filter_cap(cell.replace("Cf vdd vbp", "Cf vss vbp"))
    with pytest.raises(rn.RingNoiseError, match="2 capacitors on vdd"):
        rn.filter_cap(cell.replace("Ck enk vbp", "Ck vbp vdd"))
    with pytest.raises(rn.RingNoiseError, match="no dco_dac"):
        rn.filter_cap((CASES / "dco_ring_ok.spice").read_text())


def test_rest_start_charges_the_filter_to_vdd_less_vbp():
    rest = {"vref": 0.38, "vbp": 0.383, "nb": 0.7}
    ic, charge, figure = rn.rest_start(rest, "xdco.xdac", ("cf", "vdd", "vbp"), 0.735)
    assert ic.splitlines() == [".ic v(xdco.xdac.vref)=0.38", ".ic v(xdco.xdac.vbp)=0.383",
                               ".ic v(xdco.xdac.nb)=0.7"]
    assert figure == "filter_ic_xdco_xdac"
    assert charge.splitlines() == ["alter @c.xdco.xdac.cf[ic] = 0.352",
                                   "let filter_ic_xdco_xdac = @c.xdco.xdac.cf[ic]",
                                   'echo "filter_ic_xdco_xdac = $&filter_ic_xdco_xdac"']
    # the other order of nodes gives the other sign
    assert rn.rest_start(rest, "x", ("cf", "vbp", "vdd"), 0.735)[1].startswith(
        "alter @c.x.cf[ic] = -0.352\n")
    with pytest.raises(rn.RingNoiseError, match="no voltage"):
        rn.rest_start({"vref": 0.38}, "x", ("cf", "vdd", "vbp"), 0.735)


def rest_file(path, vbp_first, vbp_last, x_first=0.010, x_last=0.012):
    rows = [(250e-9, vbp_first, x_first), (275e-9, 0.5 * (vbp_first + vbp_last), x_first),
            (300e-9, vbp_last, x_last)]
    text = " time v(xdac.vbp) time v(xdac.x0)\n"
    text += "".join(f" {t:.6e} {v:.12e} {t:.6e} {x:.6e}\n" for t, v, x in rows)
    path.write_text(text)
    return path


def test_dac_rest_takes_the_last_point_once_the_filter_has_settled(tmp_path):
    path = rest_file(tmp_path / "rest.txt", 0.38284381, 0.38284380)
    rest = rn.dac_rest(path, ["vbp", "x0"], ["vbp"])
    assert rest == {"vbp": pytest.approx(0.38284380, abs=1e-12), "x0": pytest.approx(0.012)}
    # 0.2 uV over the window is not settled; a floating stack node is not watched
    path = rest_file(tmp_path / "moving.txt", 0.38284400, 0.38284380)
    with pytest.raises(rn.RingNoiseError, match="vbp moved 0.2 uV"):
        rn.dac_rest(path, ["vbp", "x0"], ["vbp"])
    with pytest.raises(rn.RingNoiseError, match="not among"):
        rn.dac_rest(path, ["x0"], ["vbp"])
    with pytest.raises(rn.RingNoiseError, match="DAC at rest"):
        rn.dac_rest(path, ["vbp", "vbn"], ["vbp"])
    with pytest.raises(rn.RingNoiseError, match="DAC at rest"):
        rn.dac_rest(tmp_path / "no_such_file.txt", ["vbp"], ["vbp"])


def test_rest_deck_holds_en_low_and_shrinks_the_filter():
    deck = rn.rest_deck("h.spice", "c.spice", ["vbp", "rr"], ("cf", "vdd", "vbp")).splitlines()
    assert "Ven en 0 0" in deck and "Vdd vdd 0 {vdd}" in deck
    assert "Xdac f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 en vr vdd vss dco_dac" in deck
    assert deck.index(f"alter @c.xdac.cf[capacitance] = {rn.REST_CAP}") < deck.index(rn.REST_RUN)
    assert "wrdata dac_rest.txt v(xdac.vbp) v(xdac.rr)" in deck


# ---------------------------------------------------------------- tabulated spectra

def test_tabulated_power_law_integrates_as_its_closed_form():
    a2, bw = 2e4, 10e6
    coarse = np.geomspace(1e4, 1e9, 51)
    table = dict(freq_hz=coarse, l_ssb=a2 / coarse ** 2)
    plain = run(ring=ring(a2=a2, a3=1e-12), h=jitter.first_order(bw))["parts_ps"]["dco"]
    both = run(ring=dict(ring(a2=a2, a3=1e-12), l_table=table), h=jitter.first_order(bw))["parts_ps"]["dco"]
    # the table doubles the spectrum exactly, so the jitter grows by sqrt(2)
    assert both == pytest.approx(math.sqrt(2) * plain, rel=1e-6)


def test_filtered_supply_noise_integrates_as_its_closed_form():
    """A current noise S0 / (1 + (f/fp)^2) through K: L = K^2 S0 / (2 f^2 (1 + (f/fp)^2)), and
    through the first-order high pass (f/bw)^2 / (1 + (f/bw)^2) the integrand is
    K^2 S0 / (2 bw^2) / ((1 + (f/fp)^2)(1 + (f/bw)^2))."""
    s0, fp, k, bw = 4e-20, 8e3, 3.5e12, 10e6
    freq = np.geomspace(1e4, 1e9, 51)
    table = jitter.supply_spectrum(freq, s0 / (1 + (freq / fp) ** 2), k)
    got = run(ring=dict(ring(a2=1e-9, a3=1e-20), l_table=table), h=jitter.first_order(bw),
              points=4000)["parts_ps"]["dco"]

    def primitive(f):
        return fp * bw / (bw ** 2 - fp ** 2) * (bw * math.atan(f / fp) - fp * math.atan(f / bw))

    area = k * k * s0 / (2 * bw ** 2) * (primitive(125e6) - primitive(1e4))
    want = math.sqrt(2 * area) / (2 * math.pi * F_OUT) / PS
    assert got == pytest.approx(want, rel=0.01)
    # the same noise unfiltered is far larger: the pole is in the figure
    flat = jitter.supply_spectrum(freq, np.full(freq.size, s0), k)
    assert run(ring=dict(ring(a2=1e-9, a3=1e-20), l_table=flat))["parts_ps"]["dco"] > 10 * got


def test_supply_spectrum_and_dco_l_at_a_known_point():
    table = jitter.supply_spectrum([1e5, 1e6, 1e7], [4e-22, 1e-22, 1e-22], 1e12)
    assert table["l_ssb"][1] == pytest.approx(1e24 * 1e-22 / 2 / 1e12)
    ring_part = 1e3 / 1e12 + 1e8 / 1e18
    assert jitter.dco_l(1e6, dict(a2_hz=1e3, a3_hz2=1e8, l_table=table))[0] == pytest.approx(
        ring_part + 5e-11)
    # a power law between points: S falls as 1/f^0.602 from 1e5 to 1e6, L as f^-2.602
    mid = jitter.tabulated(math.sqrt(1e5 * 1e6), table)[0]
    assert mid == pytest.approx(math.sqrt(table["l_ssb"][0] * table["l_ssb"][1]), rel=1e-9)


@pytest.mark.parametrize("table, words", [
    (dict(freq_hz=[2e4, 1e9], l_ssb=[1e-9, 1e-20]), "covers"),
    (dict(freq_hz=[1e4, 1e8], l_ssb=[1e-9, 1e-20]), "covers"),
    (dict(freq_hz=[1e4, 1e9], l_ssb=[1e-9, -1e-20]), "zero or negative"),
    (dict(freq_hz=[1e4, 1e9], l_ssb=[1e-9, float("nan")]), "NaN"),
    (dict(freq_hz=[1e9, 1e4], l_ssb=[1e-9, 1e-20]), "rising"),
    (dict(freq_hz=[1e4, 1e6, 1e9], l_ssb=[1e-9, 1e-20]), "values for"),
    (dict(freq_hz=[1e4, 1e9]), "freq_hz and l_ssb"),
    ("table", "freq_hz and l_ssb"),
])
def test_a_bad_table_raises(table, words):
    with pytest.raises(JitterError, match=words):
        run(ring=dict(ring(), l_table=table))


def test_supply_spectrum_refuses_bad_noise():
    with pytest.raises(JitterError, match="densities for"):
        jitter.supply_spectrum([1e4, 1e5, 1e6], [1e-22, 1e-22], 1e12)
    with pytest.raises(JitterError, match="zero or negative"):
        jitter.supply_spectrum([1e4, 1e5], [1e-22, 0.0], 1e12)
    with pytest.raises(JitterError, match="rising"):
        jitter.supply_spectrum([1e5, 1e4], [1e-22, 1e-22], 1e12)
    with pytest.raises(JitterError, match="frequency gain"):
        jitter.supply_spectrum([1e4, 1e5], [1e-22, 1e-22], -1.0)


def test_kick_deck_starts_from_the_state_and_reads_the_filter_node_at_1_ns():
    state = {"vbp": 0.3826, "nb": 0.497}
    deck = rn.kick_deck("h.spice", "c.spice", state, ("cf", "vdd", "vbp"), 0.7, True, 512, 0.483)
    lines = deck.splitlines()
    assert "Ven en 0 {vdd}" in lines and "Vvr vr 0 0.483" in lines
    assert "Vf9 sf9 0 {vdd}" in lines and "Vf8 sf8 0 0" in lines
    assert ".ic v(xdac.vbp)=0.3826" in lines and ".ic v(xdac.nb)=0.497" in lines
    assert "alter @c.xdac.cf[ic] = 0.3174" in lines
    assert lines.index("alter @c.xdac.cf[ic] = 0.3174") < lines.index(rn.KICK_RUN)
    assert "meas tran filter_node_v find v(xdac.vbp) at=1n" in lines
    rest = rn.kick_deck("h.spice", "c.spice", state, ("cf", "vdd", "vbp"), 0.7, False, 0, None)
    assert "Ven en 0 0" in rest and "Cvr vr 0 '1f*wire*cscale'" in rest and "Vvr" not in rest
    assert rn.filter_node(("cf", "vdd", "vbp")) == rn.filter_node(("cf", "vbp", "0")) == "vbp"
    with pytest.raises(rn.RingNoiseError, match="joins no node"):
        rn.filter_node(("cf", "vdd", "vss"))
