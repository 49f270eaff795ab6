# ============================================================================================
# fit.py: model parameters from block measurements
# ============================================================================================
"""Every function raises ``FitError`` (a ``ValueError``) when a measurement is missing, not
finite or does not decide the parameter; nothing returns 0 or NaN for "could not tell".
"""

import math

import numpy as np

from .model import FINE_TOP, Params

BANDS = 64
MID_CODE = 512


class FitError(ValueError):
    """A block measurement that can't give the parameter."""


def _finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
        raise FitError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or (positive and not value > 0):
        raise FitError(f"{name} = {value!r} is not a {'positive ' if positive else ''}number")
    return float(value)


# --------------------------------------------------------------------------------------------
# DCO
# --------------------------------------------------------------------------------------------
def dco_table(measured, anchors, bands=BANDS):
    """(codes, rows) of f(band, code) for `bands` bands.

    `measured` is (band, ((code, f), ...)), two or more fine codes measured in one band; every
    row is that band's row scaled. `anchors` maps band -> f at code 512 for other measured
    bands. The band caps are binary on a fixed load, so 1/f at a fixed code is taken as
    piecewise linear in band through the measured bands, and straight on past the outermost
    ones."""
    band, points = measured
    if len(points) < 2:
        raise FitError("the measured band needs two fine codes or more")
    codes = [_finite("code", c) for c, _ in points]
    freqs = [_finite("f", f, True) for _, f in points]
    if codes[0] < 0 or codes[-1] > FINE_TOP or any(b <= a for a, b in zip(codes, codes[1:])):
        raise FitError(f"fine codes {codes} are not increasing codes")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise FitError(f"band {band}: f does not rise with the fine code ({freqs})")
    f_mid = float(np.interp(MID_CODE, codes, freqs)) if codes[0] <= MID_CODE <= codes[-1] else \
        freqs[0] + (freqs[-1] - freqs[0]) * (MID_CODE - codes[0]) / (codes[-1] - codes[0])

    points = {int(band): f_mid}
    for b, f in anchors.items():
        if int(b) != b or not 0 <= b < bands:
            raise FitError(f"anchor band {b!r} is not a band")
        if int(b) in points:
            raise FitError(f"band {b} measured twice")
        points[int(b)] = _finite(f"f(band {b})", f, True)
    if len(points) < 2:
        raise FitError("the table needs two measured bands or more")
    xs = np.array(sorted(points))
    inv = np.array([1 / points[b] for b in xs])
    if np.any(np.diff(inv) <= 0):
        raise FitError("f does not fall from band to band: "
                       + ", ".join(f"{b}: {points[b] / 1e9:.4f} GHz" for b in xs))

    rows = []
    for b in range(bands):
        if b <= xs[0]:
            i = 0
        elif b >= xs[-1]:
            i = len(xs) - 2
        else:
            i = int(np.searchsorted(xs, b)) - 1
        y = inv[i] + (inv[i + 1] - inv[i]) * (b - xs[i]) / (xs[i + 1] - xs[i])
        if not y > 0:
            raise FitError(f"band {b} extrapolates to no frequency")
        scale = (1 / y) / f_mid
        rows.append(tuple(f * scale for f in freqs))
    return tuple(int(c) for c in codes), tuple(rows)


# --------------------------------------------------------------------------------------------
# TDC
# --------------------------------------------------------------------------------------------
def tdc_fit(sweep, cal_period, cal_codes, bias):
    """Vernier LSB, coarse weight R and the transfer near zero.

    sweep: (dt, code) pairs of conversions through the pfd, dt (s) the interval at the pfd's
    inputs and code the continuous reading in LSBs above the bias (j R + position - bias).
    cal_period: the DCO period (s) converted through the calibration mux; cal_codes: its
    continuous readings (j R + position, bias included) with tap_prev low and high, which differ
    by one coarse cell. Returns t_res, ratio_r, the near-zero pairs (dt, interval at the TDC)
    and the gain through zero against the LSB."""
    period = _finite("cal_period", cal_period, True)
    low, high = (_finite("cal code", c, True) for c in cal_codes)
    ratio = high - low
    if not ratio > 0:
        raise FitError(f"tap_prev did not add a coarse cell ({low:.3f} -> {high:.3f})")
    codes = low - bias
    if not codes > 0:
        raise FitError(f"the calibration reading {low:.3f} lies below the bias")
    t_res = period / codes

    pts = sorted((_finite("dt", dt), _finite("code", c)) for dt, c in sweep)
    if len(pts) < 5:
        raise FitError(f"the sweep needs 5 conversions or more, got {len(pts)}")
    if not pts[0][0] < 0 < pts[-1][0]:
        raise FitError("the sweep needs conversions with div early and late")
    xs = np.array([p[0] for p in pts])
    ys = np.array([p[1] for p in pts])
    if np.any(np.diff(xs) <= 0):
        raise FitError("two sweep conversions at the same dt")
    if np.any(np.diff(ys) <= 0):
        raise FitError("the reading does not grow with dt through zero")
    slope = float(np.polyfit(xs, ys, 1)[0])
    pairs = tuple((float(x), float(y * t_res)) for x, y in zip(xs, ys))
    return dict(t_res=t_res, ratio_r=ratio, near_zero=pairs, step_zero=1 / slope,
                gain_zero=slope * t_res)


def zero_code(sweep):
    """Continuous reading at dt = 0, linear between the sweep's two conversions around it."""
    pts = sorted(sweep)
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= 0 <= x1:
            return y0 + (y1 - y0) * (0 - x0) / (x1 - x0)
    raise FitError("the sweep does not hold dt = 0")


# --------------------------------------------------------------------------------------------
# latency
# --------------------------------------------------------------------------------------------
def clear_delay(ref_fall, clr_rise, clr_fall):
    """The TDC clear's start after ref's falling edge at the pfd (s), from the three edges' times
    in one run. The pulse must start after ref falls and end after it starts."""
    fall, rise, end = (_finite(n, v) for n, v in (("ref_fall", ref_fall), ("clr_rise", clr_rise),
                                                    ("clr_fall", clr_fall)))
    if not fall < rise < end:
        raise FitError(f"the clear pulse ({rise:.4g} to {end:.4g} s) does not follow ref's falling "
                       f"edge ({fall:.4g} s)")
    return rise - fall


def code_delay(register, edges):
    """The fine code's delay from the ref edge that clocks the register to the DAC's switches
    (s): the register's own delay, which the logic's library gives, and the mean over `edges`
    of the measured path from the register's output to the switch gate. `edges` holds a
    (source, DAC input, switch gate) triple of times for each edge, rising and falling."""
    register = _finite("register delay", register)
    if register < 0:
        raise FitError(f"register delay {register!r} is negative")
    if len(edges) < 2:
        raise FitError(f"the code path needs a rising and a falling edge, got {len(edges)}")
    paths = []
    for k, edge in enumerate(edges):
        if len(edge) != 3:
            raise FitError(f"code path edge {k}: {edge!r} is not (source, input, switch)")
        source, inp, gate = (_finite(f"code path edge {k}", t) for t in edge)
        if not source < inp < gate:
            raise FitError(f"code path edge {k}: the DAC's input ({inp:.4g} s) and switch gate "
                           f"({gate:.4g} s) do not follow the source ({source:.4g} s)")
        paths.append(gate - source)
    return register + float(np.mean(paths))


# --------------------------------------------------------------------------------------------
# parameters
# --------------------------------------------------------------------------------------------
def params(base, dco, tdc, div, pfd_div_delay, latency):
    """A Params from `base` (the design's fixed figures) with the measured blocks: dco (codes,
    rows), tdc from tdc_fit, div with delay, restart and f_max (s, s, Hz), the interval at the
    TDC's inputs (s) when ref and div are together at the pfd, and latency with code_delay and
    clr_delay (s). Near-zero pairs are moved from dt at the pfd's inputs to the interval at its
    flip-flops."""
    delay = _finite("pfd_div_delay", pfd_div_delay)
    code = _finite("code_delay", latency.get("code_delay"), True)
    clear = _finite("clr_delay", latency.get("clr_delay"), True)
    near = tuple((x + delay, y) for x, y in tdc["near_zero"])
    x0 = np.interp(delay, [p[0] for p in near], [p[1] for p in near])
    try:
        return type(base)(**{
            **{f: getattr(base, f) for f in base.__dataclass_fields__},
            "dco_codes": dco[0], "dco_table": dco[1],
            "div_delay": div["delay"], "div_restart": div["restart"], "div_f_max": div["f_max"],
            "pfd_div_delay": delay, "front_skew": float(x0 - delay),
            "t_res": tdc["t_res"], "ratio_r": tdc["ratio_r"], "near_zero": near,
            "code_delay": code, "clr_delay": clear,
        })
    except ValueError as exc:
        raise FitError(f"the measured blocks give no model: {exc}") from None


def design():
    """The design's own figures that no bench measures: the TDC's structure. Every measured
    figure is replaced by params()."""
    return Params.tt()


def dump(p):
    """Params as JSON text, every figure exact."""
    import json
    return json.dumps({f: getattr(p, f) for f in p.__dataclass_fields__}, indent=1)


def load(text):
    """Params from dump()'s text."""
    import json
    try:
        raw = json.loads(text)
        raw["dco_codes"] = tuple(raw["dco_codes"])
        raw["dco_table"] = tuple(tuple(r) for r in raw["dco_table"])
        if raw.get("near_zero") is not None:
            raw["near_zero"] = tuple(tuple(r) for r in raw["near_zero"])
        return Params(**raw)
    except (ValueError, KeyError, TypeError) as exc:
        raise FitError(f"model parameters not readable: {exc}") from None
