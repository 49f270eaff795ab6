# ============================================================================================
# plants.py: plant parameter sets for the logic bench
# ============================================================================================
"""The model holds the typical set alone. Every other set here is derived from it by scaling,
and each says how."""

from dataclasses import replace

from angletick.model import Params, decode, tdc_convert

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
