# ============================================================================================
# jitter.py: phase noise by source and integrated jitter, an estimate
# ============================================================================================
"""Frequencies are in hertz, times in seconds, charges in coulombs and noise densities
single-sided (A^2/Hz). A phase noise L(f) is single-sideband, in 1/Hz (dBc/Hz where a name
says so), so that the rms phase over a band is sqrt(2 * integral of L). Every error raises
``JitterError`` (a ``ValueError``); nothing returns 0 or NaN for "could not tell".
"""

import math

import numpy as np


class JitterError(ValueError):
    """An input is missing, garbled, out of range, or does not decide the result."""


LABEL = "estimate"
SOURCES = {
    "dco":       "DCO devices",
    "dco_quant": "DCO quantisation",
    "tdc_quant": "TDC quantisation",
    "ref":       "reference floor",
}


def _positive(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise JitterError(f"{what}: not a number ({x!r})") from None
    if not (math.isfinite(x) and x > 0):
        raise JitterError(f"{what} must be finite and positive, got {x!r}")
    return x


def _finite(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise JitterError(f"{what}: not a number ({x!r})") from None
    if not math.isfinite(x):
        raise JitterError(f"{what} must be finite, got {x!r}")
    return x


def _array(x, what, ndim=1, min_len=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{what}: not numeric") from None
    if a.ndim != ndim or a.shape[0] < min_len:
        raise JitterError(f"{what}: shape {a.shape}, expected {ndim} axes and {min_len}+ rows")
    if not np.all(np.isfinite(a)):
        raise JitterError(f"{what}: holds NaN or infinite values")
    return a


# --------------------------------------------------------------------------------------------
# impulse sensitivity from charge kicks
# --------------------------------------------------------------------------------------------
def kick_steps(edges, kicks, rises, settle=2.4, guard=0.05, drift_order=3):
    """Phase step left by each charge kick in a transient of a running oscillator.

    ``edges`` holds crossing-time arrays, one for each node and direction (classes), all
    at one level; ``rises`` are the rising crossings of the node that defines phase 0;
    ``kicks`` are the kicks' charge centroids, in time order. A crossing counts only where it
    lies at least ``settle`` periods after the last kick before it and ``guard`` periods ahead
    of the next one. One least-squares fit takes every counted crossing as its class offset,
    plus its period count times the period, plus a slow polynomial drift, plus the sum of the
    steps of the kicks before it.

    Returns dict(period, phase (cycles from the reference rise, 0..1), advance (cycles,
    positive where the kick brought the crossings forward), residual_rms (s)).
    """
    kicks = _array(kicks, "kick times")
    rises = _array(rises, "reference rises", min_len=3)
    if np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must increase")
    before = rises[rises < kicks[0]]
    if before.size < 3:
        raise JitterError(f"{before.size} reference rises before the first kick, need 3")
    period = float(np.median(np.diff(before)))
    if not period > 0:
        raise JitterError("the reference rises give no period")
    if np.min(np.diff(kicks)) < (settle + guard + 0.1) * period:
        raise JitterError(f"kicks closer than {settle + guard + 0.1:.2f} periods leave no "
                          "settled crossing between them")

    rows, times = [], []
    classes = [_array(e, f"crossings of class {c}", min_len=2) for c, e in enumerate(edges)]
    if not classes:
        raise JitterError("no crossing classes")
    t_mid = 0.5 * (kicks[0] + kicks[-1])
    span = max(kicks[-1] - kicks[0], period)
    for c, e in enumerate(classes):
        if np.any(np.abs(np.diff(e) / period - 1) > 0.25):
            raise JitterError(f"class {c}: crossings not one a period (a lost or extra edge)")
        count = np.arange(e.size)
        last = np.searchsorted(kicks, e, side="right") - 1
        since = np.where(last >= 0, (e - kicks[np.maximum(last, 0)]) / period, np.inf)
        following = np.minimum(last + 1, kicks.size - 1)
        until = np.where(last + 1 < kicks.size, (kicks[following] - e) / period, np.inf)
        use = (since >= settle) & (until >= guard)
        for t, n, k in zip(e[use], count[use], last[use]):
            tau = (t - t_mid) / span
            row = np.zeros(len(classes) + drift_order + kicks.size)
            row[c] = 1.0
            row[len(classes):len(classes) + drift_order] = [tau ** (p + 1) for p in range(drift_order)]
            row[len(classes) + drift_order:len(classes) + drift_order + k + 1] = 1.0
            rows.append(row)
            times.append(t - n * period)
    a, y = np.array(rows), np.array(times)

    stretch = a[:, len(classes) + drift_order:].sum(axis=1)
    counts = np.bincount(stretch.astype(int), minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise JitterError(f"settled crossings between kicks: {counts.tolist()}; every "
                          "stretch needs 2 or more")
    solution, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise JitterError("the kick record does not decide every step")
    residual = y - a @ solution
    delay = solution[len(classes) + drift_order:]

    phase = np.empty(kicks.size)
    for k, t in enumerate(kicks):
        r = rises[rises <= t]
        if r.size == 0:
            raise JitterError(f"no reference rise before kick {k}")
        phase[k] = ((t - r[-1]) / period) % 1.0
    return dict(period=period, phase=phase, advance=-delay / period,
                residual_rms=float(np.sqrt(np.mean(residual ** 2))))


def isf(advance, q_max, dq):
    """Gamma = 2 pi (advance in cycles) q_max / dq, the ISF in radians per unit q/q_max."""
    advance = _array(advance, "phase advance")
    q_max, dq = _positive(q_max, "q_max"), _positive(dq, "kick charge")
    return 2 * math.pi * advance * q_max / dq


def phase_weights(phase):
    """Periodic trapezoid weights of samples at `phase` (cycles): each sample stands for half
    the gap to either neighbour. They sum to 1."""
    phase = _array(phase, "phases", min_len=3) % 1.0
    order = np.argsort(phase)
    p = phase[order]
    if np.any(np.diff(p) <= 0):
        raise JitterError("two samples share a phase")
    gap_after = np.diff(np.concatenate([p, [p[0] + 1.0]]))
    gap_before = np.roll(gap_after, 1)
    if np.max(gap_after) > 0.25:
        raise JitterError(f"phases leave a gap of {np.max(gap_after):.2f} cycles")
    w = np.empty_like(p)
    w[order] = 0.5 * (gap_before + gap_after)
    return w


# --------------------------------------------------------------------------------------------
# free-running phase noise
# --------------------------------------------------------------------------------------------
def ring_coefficients(phase, gamma, white, flicker, q_max, nodes=3):
    """Free-running phase noise L(f) = a2/f^2 + a3/f^3 of a ring from its ISF and the noise
    currents into one node.

    ``gamma`` is the ISF at ``phase`` (cycles); ``white`` and ``flicker`` are arrays of
    [sample, source]: each source's noise into the node at that instant is
    white + flicker/f (A^2/Hz). The sources are independent, and each is modulated by its
    own bias, so its flicker goes up by the DC of Gamma*sqrt(flicker) and not that of the
    sum. The nodes are taken alike: the sum over them is ``nodes`` times one node's.

    a2 = nodes * sum_d mean(Gamma^2 white_d) / (8 pi^2 q_max^2)
    a3 = nodes * sum_d mean(Gamma sqrt(flicker_d))^2 / (8 pi^2 q_max^2)
    """
    gamma = _array(gamma, "ISF")
    white = _array(white, "white noise", ndim=2)
    flicker = _array(flicker, "flicker noise", ndim=2)
    q_max = _positive(q_max, "q_max")
    if white.shape != flicker.shape or white.shape[0] != gamma.size:
        raise JitterError(f"shapes differ: ISF {gamma.shape}, white {white.shape}, "
                          f"flicker {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a noise density is negative")
    if not np.any(white > 0):
        raise JitterError("no white noise at any instant")
    if isinstance(nodes, bool) or not isinstance(nodes, int) or nodes < 1:
        raise JitterError(f"nodes must be a whole number of 1 or more, got {nodes!r}")
    w = phase_weights(phase)

    scale = nodes / (8 * math.pi ** 2 * q_max ** 2)
    a2 = scale * float(np.sum(w[:, None] * gamma[:, None] ** 2 * white))
    a3 = scale * float(np.sum(np.sum(w[:, None] * gamma[:, None] * np.sqrt(flicker), axis=0) ** 2))
    if not a2 > 0:
        raise JitterError("the ISF is zero wherever there is noise")

    total = white.sum(axis=1)
    alpha2 = total / total.max()
    return dict(
        a2_hz=a2, a3_hz2=a3, corner_hz=a3 / a2,
        gamma_rms=float(np.sqrt(np.sum(w * gamma ** 2))),
        gamma_dc=float(np.sum(w * gamma)),
        gamma_eff_rms=float(np.sqrt(np.sum(w * gamma ** 2 * alpha2))),
        i_white_max=float(total.max()),
        device_corner_hz=float(np.sum(w * flicker.sum(axis=1)) / np.sum(w * total)),
    )


def supply_coefficients(white, flicker, hz_per_amp):
    """L(f) = a2/f^2 + a3/f^3 of a current noise white + flicker/f (A^2/Hz) that moves the
    frequency by hz_per_amp: frequency noise K^2 S_I(f), and L = S_f / (2 f^2)."""
    white, flicker = _positive(white, "supply white noise"), _finite(flicker, "supply flicker")
    if flicker < 0:
        raise JitterError(f"supply flicker is negative ({flicker})")
    k = _positive(hz_per_amp, "frequency gain")
    return dict(a2_hz=k * k * white / 2, a3_hz2=k * k * flicker / 2)


def supply_spectrum(freq, psd, hz_per_amp):
    """L(f) = K^2 S_I(f) / (2 f^2) on the table's own grid, for a tabulated current noise S_I
    (A^2/Hz) that moves the frequency by K = hz_per_amp. Returns dict(freq_hz, l_ssb)."""
    freq, psd = _table(freq, psd, "supply noise", "densities")
    k = _positive(hz_per_amp, "frequency gain")
    return dict(freq_hz=freq, l_ssb=k * k * psd / (2 * freq ** 2))


def _table(freq, values, what, noun):
    """Frequencies and values of a spectrum table as arrays: as many of each, the frequencies
    positive and rising, every value above zero."""
    freq = _array(freq, f"{what} frequencies", min_len=2)
    values = _array(values, what, min_len=2)
    if values.shape != freq.shape:
        raise JitterError(f"{what}: {values.size} {noun} for {freq.size} frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise JitterError(f"{what} frequencies must be positive and rising")
    if np.any(values <= 0):
        raise JitterError(f"a {what} value is zero or negative")
    return freq, values


def tabulated(f, table):
    """A tabulated spectrum (dict(freq_hz, l_ssb)) at `f`, a power law between its points. Every
    f must lie within the table: it is never extrapolated."""
    if not isinstance(table, dict) or not {"freq_hz", "l_ssb"} <= set(table):
        raise JitterError("a table needs freq_hz and l_ssb")
    freq, values = _table(table["freq_hz"], table["l_ssb"], "table", "values")
    f = _array(np.atleast_1d(f), "offset frequency")
    span = 1e-9 * freq[-1]
    if f.min() < freq[0] * (1 - 1e-9) or f.max() > freq[-1] + span:
        raise JitterError(f"the table covers {freq[0]:g} to {freq[-1]:g} Hz, not "
                          f"{f.min():g} to {f.max():g} Hz")
    x = np.clip(np.log(f), np.log(freq[0]), np.log(freq[-1]))
    return np.exp(np.interp(x, np.log(freq), np.log(values)))


def dco_l(f, ring):
    """L(f) of a DCO: ring["a2_hz"]/f^2 + ring["a3_hz2"]/f^3, plus ring["l_table"] if given."""
    f = _array(np.atleast_1d(f), "offset frequency")
    if np.any(f <= 0):
        raise JitterError("offset frequencies must be positive")
    value = _positive(ring["a2_hz"], "ring a2") / f ** 2 + _finite(ring["a3_hz2"], "ring a3") / f ** 3
    if ring.get("l_table") is not None:
        value = value + tabulated(f, ring["l_table"])
    return value


def l_dbc(f, a2, a3):
    """L(f) = a2/f^2 + a3/f^3 in dBc/Hz."""
    f = _array(np.atleast_1d(f), "offset frequency")
    if np.any(f <= 0):
        raise JitterError("offset frequencies must be positive")
    value = 10 * np.log10(_positive(a2, "a2") / f ** 2 + _finite(a3, "a3") / f ** 3)
    return value if value.size > 1 else float(value[0])


# --------------------------------------------------------------------------------------------
# closed loop
# --------------------------------------------------------------------------------------------
def dco_quantisation(f, fine_hz_per_code, f_ref):
    """DCO quantisation: a frequency error uniform over one fine step, new each reference
    cycle and held, so L(f) = (step^2/12) (1/f_ref) sinc^2(f/f_ref) / f^2."""
    step, f_ref = _positive(fine_hz_per_code, "fine step"), _positive(f_ref, "f_ref")
    return step ** 2 / 12 / f_ref * np.sinc(f / f_ref) ** 2 / f ** 2


def tdc_quantisation(t_res, f_ref, n_div):
    """TDC quantisation at the output: a time error uniform over one step, white at f_ref,
    is (2 pi f_ref)^2 (t_res^2/12) / f_ref at the reference and N^2 that at the output."""
    t_res, f_ref = _positive(t_res, "t_res"), _positive(f_ref, "f_ref")
    return n_div ** 2 * (2 * math.pi * f_ref) ** 2 * t_res ** 2 / 12 / f_ref


def rms_jitter_ps(f, l_ssb, f_out):
    """sqrt(2 * integral of L df) / (2 pi f_out), trapezoid over the grid, in ps."""
    f = _array(f, "frequency grid", min_len=2)
    l_ssb = _array(l_ssb, "phase noise", min_len=2)
    if f.shape != l_ssb.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise JitterError("the grid must be positive and rising, one L for each point")
    if np.any(l_ssb < 0):
        raise JitterError("phase noise is negative")
    area = float(np.sum(0.5 * (l_ssb[1:] + l_ssb[:-1]) * np.diff(f)))
    return math.sqrt(2 * area) / (2 * math.pi * _positive(f_out, "f_out")) * 1e12


def _transfer(h, f):
    try:
        values = np.asarray(h(f), dtype=complex)
        if values.shape != f.shape:
            values = np.array([complex(h(x)) for x in f])
    except (TypeError, ValueError, ZeroDivisionError) as exc:
        raise JitterError(f"the loop transfer can't be evaluated ({exc})") from None
    if not np.all(np.isfinite(values)):
        raise JitterError("the loop transfer holds NaN or infinite values")
    return values


def estimate(ring, h, f_out, f_ref, t_res, fine_hz_per_code, ref_floor_dbc=-150.0,
             f_lo=1e4, f_hi=125e6, points=400):
    """Integrated jitter at the output from four sources, each a single-sideband spectrum:

    - DCO devices: ring["a2_hz"]/f^2 + ring["a3_hz2"]/f^3, plus ring["l_table"] (a tabulated
      spectrum such as the DAC's, which must cover f_lo to f_hi) where given, through |1 - H|^2;
    - DCO quantisation, through |1 - H|^2;
    - TDC quantisation, through |H|^2;
    - reference floor: ref_floor_dbc at the reference (an assumption, not a measurement),
      N^2 that at the output, through |H|^2.

    ``h(f)`` is the closed-loop transfer from the reference's phase to the output's phase
    over N, 1 at low frequency. Each source is integrated from f_lo to f_hi on a log grid.
    """
    if not isinstance(ring, dict):
        raise JitterError("ring must be a dict of the ring's figures")
    missing = [k for k in ("a2_hz", "a3_hz2", "f_osc_hz") if k not in ring]
    if missing:
        raise JitterError(f"ring lacks {', '.join(missing)}")
    a2, a3 = _positive(ring["a2_hz"], "ring a2"), _positive(ring["a3_hz2"], "ring a3")
    f_osc = _positive(ring["f_osc_hz"], "ring frequency")
    f_out, f_ref = _positive(f_out, "f_out"), _positive(f_ref, "f_ref")
    t_res = _positive(t_res, "t_res")
    step = _positive(fine_hz_per_code, "fine step")
    floor = _finite(ref_floor_dbc, "reference floor")
    f_lo, f_hi = _positive(f_lo, "f_lo"), _positive(f_hi, "f_hi")
    if not f_hi > f_lo:
        raise JitterError(f"f_hi ({f_hi}) must lie above f_lo ({f_lo})")
    if isinstance(points, bool) or not isinstance(points, int) or points < 10:
        raise JitterError(f"points must be a whole number of 10 or more, got {points!r}")
    if abs(f_osc / f_out - 1) > 0.05:
        raise JitterError(f"the ring was simulated at {f_osc / 1e9:.3f} GHz, not near "
                          f"{f_out / 1e9:.3f} GHz")
    if not callable(h):
        raise JitterError("h must be a callable f -> H(f)")

    n_div = f_out / f_ref
    f = np.geomspace(f_lo, f_hi, points)
    hf = _transfer(h, f)
    if abs(_transfer(h, np.array([f_lo]))[0] - 1) > 0.1:
        raise JitterError(f"|H - 1| = {abs(hf[0] - 1):.3f} at {f_lo:g} Hz: H must be 1 at "
                          "low frequency (reference phase to output phase over N)")
    high_pass = np.abs(1 - hf) ** 2
    low_pass = np.abs(hf) ** 2

    spectra = {
        "dco":       dco_l(f, ring) * high_pass,
        "dco_quant": dco_quantisation(f, step, f_ref) * high_pass,
        "tdc_quant": tdc_quantisation(t_res, f_ref, n_div) * low_pass,
        "ref":       10 ** (floor / 10) * n_div ** 2 * low_pass,
    }
    total = sum(spectra.values())
    parts = {name: rms_jitter_ps(f, s, f_out) for name, s in spectra.items()}
    return dict(label=LABEL, total_ps=rms_jitter_ps(f, total, f_out), parts_ps=parts,
                freq_hz=f, spectra=spectra, total=total, f_out_hz=f_out, n_div=n_div,
                f_lo=f_lo, f_hi=f_hi, ref_floor_dbc=floor)


def first_order(bandwidth_hz):
    """H(f) = 1 / (1 + j f / bandwidth), a stand-in for the closed loop."""
    bw = _positive(bandwidth_hz, "bandwidth")
    return lambda f: 1.0 / (1.0 + 1j * np.asarray(f, dtype=float) / bw)


# --------------------------------------------------------------------------------------------
# plot
# --------------------------------------------------------------------------------------------
def plot(result, path, title):
    """Phase noise by source and in all, dBc/Hz against offset, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        f, spectra, total = result["freq_hz"], result["spectra"], result["total"]
        parts, total_ps = result["parts_ps"], result["total_ps"]
    except (KeyError, TypeError):
        raise JitterError("plot needs a result of estimate()") from None
    if LABEL not in title.lower():
        title = f"{title} ({LABEL})"

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for name, s in spectra.items():
        ax.semilogx(f, 10 * np.log10(s), lw=1.2, label=f"{SOURCES[name]}, {parts[name]:.2f} ps")
    ax.semilogx(f, 10 * np.log10(total), "k--", lw=1.4, label=f"total, {total_ps:.2f} ps rms")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=10)
    ax.set_xlim(f[0], f[-1])
    top = 10 * np.log10(np.max(total))
    ax.set_ylim(top - 70, top + 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
