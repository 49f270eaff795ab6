# ============================================================================================
# plants.py: plant parameter sets for the logic bench
# ============================================================================================
"""The model holds the typical set alone. Every other set here is derived from it by scaling
or reshaping, and each says how."""

from dataclasses import replace

import numpy as np

from angletick.model import Ctrl, Params, Plant, decode, tdc_convert

TT = Params.tt()
K_LOOP = 0.165


def scaled_dco(params, factor):
    """Every band and code of the DCO faster by `factor`."""
    table = tuple(tuple(f * factor for f in row) for row in params.dco_table)
    return replace(params, dco_table=table)


def with_ratio(params, ratio):
    """Coarse/fine weight R = `ratio` at the same coarse step, so the Vernier LSB moves. The
    zero-error reading stays in the middle of code 12, as in the typical set."""
    t_res = params.tau_c / ratio
    return replace(params, t_res=t_res, ratio_r=ratio,
                   front_skew=12.5 * t_res - params.pfd_div_delay)


def fast_corner(params, speed):
    """An ff-like set: frequencies up and delays down by `speed`, R unchanged."""
    p = scaled_dco(params, speed)
    return replace(p, code_delay=p.code_delay / speed, div_delay=p.div_delay / speed,
                   div_restart=p.div_restart / speed, div_f_max=p.div_f_max * speed,
                   pfd_div_delay=p.pfd_div_delay / speed, front_skew=p.front_skew / speed,
                   clr_delay=p.clr_delay / speed, t_res=p.t_res / speed)


def zero_code(params):
    """The decoded reading (LSB) of ref and div coincident at the pfd's inputs, before OFFSET."""
    lead, q_c, q_f, saturated = tdc_convert(params, params.front_transfer(params.pfd_div_delay))
    if saturated:
        raise ValueError("the zero-error reading is saturated")
    return decode(lead, q_c, q_f, round(params.ratio_r * 256), 0) / 256


def loop_gain(params, n, band, code, beta):
    """K = N g r beta of the plant at (band, code) with beta in codes a LSB."""
    f = params.dco_frequency(band, code)
    slope = (params.dco_frequency(band, 768) - params.dco_frequency(band, 256)) / 512
    g = slope / f
    r = 1 / (f * params.t_res)
    return n * g * r * beta


def target_code(params, n, band):
    """Fine code (real) at which band `band` runs at n times the reference, or None."""
    target = n / params.t_ref
    lo, hi = params.dco_frequency(band, 0), params.dco_frequency(band, 1023)
    if not lo <= target <= hi:
        return None
    return 1023 * (target - lo) / (hi - lo)


# --------------------------------------------------------------------------------------------
# end bands
# --------------------------------------------------------------------------------------------
# slow-cold DCO (ss, -40 C, 0.665 V)
SLOW_COLD_BAND_0_MID = 3.994e9
SLOW_COLD_BAND_0_TOP = 4.148e9
SLOW_COLD_BAND_1_TOP = 3.989e9


def end_band_0_dco(params, mid=SLOW_COLD_BAND_0_MID, top=SLOW_COLD_BAND_0_TOP,
                   next_top=SLOW_COLD_BAND_1_TOP):
    """The typical table reshaped to band 0 at `mid` (code 512) and `top` (code 1023), and band
    1 at `next_top` (code 1023). As in the typical set, 1/f at code 512 is linear in band, and
    every band spans the same fraction of its frequency."""
    c_lo, c_hi = params.dco_codes
    span = (top / mid - 1) / (1023 - 512)
    inverse_step = (1 + span * (1023 - 512)) / next_top - 1 / mid
    table = []
    for band in range(len(params.dco_table)):
        f = 1 / (1 / mid + band * inverse_step)
        table.append(tuple(f * (1 + span * (c - 512)) for c in (c_lo, c_hi)))
    return replace(params, dco_table=tuple(table))


def end_band_63_dco(params, code=120):
    """The typical set sped up until band 63 runs at 4.0 GHz at fine code `code`. Its 4.0 GHz
    then lies in band 63 alone, because band 62 runs above it from code 0."""
    return scaled_dco(params, 4.0e9 / params.dco_frequency(63, code))


# --------------------------------------------------------------------------------------------
# calibration readings disturbed
# --------------------------------------------------------------------------------------------
class CalPlant(Plant):
    """The model's plant with every DCO period that the cal mux passes to the TDC disturbed:
    period noise of `sigma` (s rms, a seeded normal draw a reading) and, from calibration
    reading `shift_from` on (counted from 0), a period longer by `shift`. The first `pulled`
    pairs of readings are moved onto their nearest coarse boundary, 0.1 ps short of it in the
    first reading and 0.1 ps past it in the second, so that each of them straddles. The loop's
    own readings are left as they are."""

    def __init__(self, params, sigma=0.0, seed=0, shift_from=None, shift=0.0, pulled=0):
        super().__init__(params)
        self.sigma = sigma
        self.rng = np.random.default_rng(seed)
        self.shift_from = shift_from
        self.shift = shift
        self.pulled = pulled
        self.cal_readings = 0

    def step(self, ctrl, ref_delay=0.0):
        reading = super().step(ctrl, ref_delay)
        c = Ctrl.of(ctrl)
        if not c.cal or reading.interval is None:
            return reading
        interval = reading.interval
        if self.cal_readings < 2 * self.pulled:
            boundary = round(interval / self.p.tau_c) * self.p.tau_c
            interval = boundary + (0.1e-12 if self.cal_readings % 2 else -0.1e-12)
        if self.sigma:
            interval += self.rng.normal(0.0, self.sigma)
        if self.shift_from is not None and self.cal_readings >= self.shift_from:
            interval += self.shift
        self.cal_readings += 1
        lead, q_c, q_f, saturated = tdc_convert(self.p, interval, c.tap_next)
        return replace(reading, lead=lead, q_c=q_c, q_f=q_f, interval=interval,
                       saturated=saturated)


def coarse_count(reading):
    return bin(reading.q_c).count("1")
