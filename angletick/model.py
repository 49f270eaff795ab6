# ============================================================================================
# model.py: edge-by-edge model of the loop's analog side
# ============================================================================================
"""Times are in seconds and frequencies in hertz. Every error raises ``ModelError`` (a
``ValueError``); nothing returns 0 or NaN for "could not tell".
"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np


class ModelError(ValueError):
    """A parameter, control or state the model can't run with."""


# --------------------------------------------------------------------------------------------
# parameters
# --------------------------------------------------------------------------------------------
# schematic loop bench at tt
TT_BAND_9   = ((256, 3.95668e9), (768, 4.12171e9))    # (code, f) in the loop's band
TT_BAND_0   = 5.40265e9                              # at code 512
TT_BAND_32  = 2.40601e9                              # at code 512
TT_BANDS    = 64
FINE_TOP    = 1023


def tt_dco_table():
    """Rows f(band, code) at codes 256 and 768 for 64 bands.

    Band 9 is the measured pair. Every other row is band 9's row scaled so that 1/f at code 512
    is linear in band between the measured bands 0, 9 and 32 (and beyond 32 on the 9..32 line).
    A single line through bands 0 and 32 misses band 9 by 0.95%, so band 9 anchors it too."""
    (c_lo, f_lo), (c_hi, f_hi) = TT_BAND_9
    f9_512 = f_lo + (f_hi - f_lo) * (512 - c_lo) / (c_hi - c_lo)
    bands = [0, 9, 32]
    inverse = [1 / TT_BAND_0, 1 / f9_512, 1 / TT_BAND_32]

    rows = []
    for band in range(TT_BANDS):
        if band <= 9:
            inv = np.interp(band, bands[:2], inverse[:2])
        else:
            inv = inverse[1] + (inverse[2] - inverse[1]) * (band - 9) / (32 - 9)
        scale = (1 / inv) / f9_512
        rows.append((f_lo * scale, f_hi * scale))
    return (c_lo, c_hi), tuple(rows)


@dataclass(frozen=True)
class Params:
    """Block figures of the loop at one corner. ``Params.tt()`` is the typical set.

    Within a band the DCO is linear in code between table codes and past the end ones; bands
    are never interpolated."""

    t_ref:          float                  # reference period
    dco_codes:      tuple                  # fine codes at which the table is given
    dco_table:      tuple                  # one row a band, f at each of dco_codes
    code_delay:     float                  # fine register and DAC after the ref edge
    div_delay:      float                  # DCO edge to divider edge at the pfd
    div_restart:    float                  # reset release to the first divider edge
    div_f_max:      float                  # highest input the divider divides right
    pfd_div_delay:  float                  # fixed delay of div inside the pfd
    front_skew:     float                  # interval at the TDC less the one at the pfd flops
    clr_delay:      float                  # TDC clear after the ref falling edge
    t_res:          float                  # Vernier LSB
    ratio_r:        float                  # fine codes a coarse step
    vernier_stages: int
    bias:           int                    # Vernier codes at a zero residue
    coarse_taps:    int
    select_offset:  int                    # m, cells between a count and its residue tap
    near_zero:      tuple | None = None    # (x, y) pairs, x at the pfd flops, y at the TDC

    @classmethod
    def tt(cls):
        codes, table = tt_dco_table()
        t_res = 2.37e-12
        return cls(
            t_ref          = 4e-9,
            dco_codes      = codes,
            dco_table      = table,
            code_delay     = 20e-12,
            div_delay      = 53.7e-12,
            div_restart    = 3.91e-9,
            div_f_max      = 15.0e9,
            pfd_div_delay  = 34e-12,
            # coincident ref and div read 12 LSB (lead high); the skew puts that reading's
            # interval in the middle of code 12
            front_skew     = 12.5 * t_res - 34e-12,
            clr_delay      = 200e-12,
            t_res          = t_res,
            ratio_r        = 9,
            vernier_stages = 24,
            bias           = 3,
            coarse_taps    = 40,
            select_offset  = 6,
        )

    def __post_init__(self):
        for f in fields(self):
            if f.name in ("dco_codes", "dco_table", "near_zero"):
                continue
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
                raise ModelError(f"{f.name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ModelError(f"{f.name} = {value!r} is not finite")
        positive = ("t_ref", "div_delay", "div_restart", "div_f_max", "t_res", "ratio_r",
                    "vernier_stages", "coarse_taps")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must be positive")
        for name in ("code_delay", "pfd_div_delay", "clr_delay", "bias", "select_offset"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must not be negative")
        for name in ("vernier_stages", "bias", "coarse_taps", "select_offset"):
            if int(getattr(self, name)) != getattr(self, name):
                raise ModelError(f"{name} = {getattr(self, name)!r} must be an integer")
        if self.top_count < 1:
            raise ModelError("select_offset leaves no coarse count with a residue tap")
        if self.code_delay >= self.t_ref / 2 or self.clr_delay >= self.t_ref / 2:
            raise ModelError("code_delay and clr_delay must be under half a reference period")
        if self.range_s >= self.t_ref / 2 - self.clr_delay:
            raise ModelError("the TDC range reaches past the next clear")

        codes = np.asarray(self.dco_codes, dtype=float)
        if codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)) \
                or np.any(np.diff(codes) <= 0):
            raise ModelError(f"dco_codes {self.dco_codes!r}: two or more increasing codes needed")
        try:
            table = np.asarray(self.dco_table, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("dco_table is not a table of numbers") from None
        if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] != codes.size:
            raise ModelError(f"dco_table must hold a row of {codes.size} frequencies a band, "
                             f"got shape {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ModelError("dco_table holds a frequency that is not finite and positive")
        for band, row in enumerate(table):
            for code in (0, FINE_TOP):
                if not dco_row(codes, row, code) > 0:
                    raise ModelError(f"band {band} extrapolates to no frequency at code {code}")

        if self.near_zero is not None:
            xy = np.asarray(self.near_zero, dtype=float)
            if xy.ndim != 2 or xy.shape[1] != 2 or xy.shape[0] < 2 or not np.all(np.isfinite(xy)) \
                    or np.any(np.diff(xy[:, 0]) <= 0):
                raise ModelError("near_zero must be two or more (x, y) pairs, x increasing")

    @property
    def tau_c(self):
        return self.ratio_r * self.t_res

    @property
    def top_count(self):
        """Largest coarse count that still has a residue tap."""
        return self.coarse_taps - self.select_offset

    @property
    def range_s(self):
        return (self.top_count + 1) * self.tau_c

    def dco_frequency(self, band, code):
        if isinstance(band, bool) or int(band) != band or not 0 <= band < len(self.dco_table):
            raise ModelError(f"band {band!r} is not in the table (0..{len(self.dco_table) - 1})")
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= FINE_TOP:
            raise ModelError(f"fine code {code!r} is not in 0..{FINE_TOP}")
        return dco_row(self.dco_codes, self.dco_table[int(band)], int(code))

    def front_transfer(self, x):
        """Signed interval at the TDC for the signed interval x at the pfd's flip-flops."""
        if self.near_zero is None:
            return x + self.front_skew
        xs, ys = (np.asarray(v, dtype=float) for v in zip(*self.near_zero))
        # outside the table the pfd passes intervals one for one
        if x < xs[0]:
            return float(ys[0] + x - xs[0])
        if x > xs[-1]:
            return float(ys[-1] + x - xs[-1])
        return float(np.interp(x, xs, ys))


def dco_row(codes, row, code):
    """One band's frequency at a fine code, linear between table codes and past the ends."""
    codes = np.asarray(codes, dtype=float)
    row = np.asarray(row, dtype=float)
    i = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    return float(row[i] + (row[i + 1] - row[i]) * (code - codes[i]) / (codes[i + 1] - codes[i]))


# --------------------------------------------------------------------------------------------
# controls and readings
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Ctrl:
    """The logic's outputs at the ref rising edge that starts a cycle."""

    en:               int = 1
    band:             int = 32
    fine:             int = 512
    n:                int = 16
    div_rst:          int = 0
    cal:              int = 0
    arm:              int = 0
    tap_next:         int = 0
    divide_n_minus_1: int = 0

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if isinstance(value, bool):
                object.__setattr__(self, f.name, int(value))
            elif not isinstance(value, (int, np.integer)):
                raise ModelError(f"control {f.name} = {value!r} is not an integer")
        for name in ("en", "div_rst", "cal", "arm", "tap_next", "divide_n_minus_1"):
            if getattr(self, name) not in (0, 1):
                raise ModelError(f"control {name} = {getattr(self, name)!r} is not 0 or 1")
        if not 8 <= self.n <= 31:
            raise ModelError(f"divide ratio n = {self.n} is outside the divider's 8..31")

    @classmethod
    def of(cls, ctrl):
        if isinstance(ctrl, cls):
            return ctrl
        if isinstance(ctrl, dict):
            try:
                return cls(**ctrl)
            except TypeError as exc:
                raise ModelError(f"control not understood: {exc}") from None
        raise ModelError(f"control {ctrl!r} is neither a Ctrl nor a dict")


@dataclass(frozen=True)
class Reading:
    lead:       int            # ref first at the TDC's inputs
    q_c:        int            # coarse thermometer, bit i = tap i
    q_f:        int            # Vernier thermometer, bit i = arbiter i
    div_edges:  tuple          # divider rising edges at the pfd, from this cycle's ref edge
    dco_edges:  tuple          # DCO rising edges, from this cycle's ref edge
    f_mean:     float          # DCO cycles over the reference cycle / t_ref
    dt:         float | None   # div - ref at the pfd's inputs, None if no divider edge took part
    interval:   float | None   # signed interval converted, None if no conversion
    saturated:  bool = False


def thermometer(count):
    return (1 << int(count)) - 1


def tdc_convert(params, interval, tap_next=False):
    """(lead, q_c, q_f, saturated) for a signed interval at the TDC's start and stop.

    Positive means start (ref) first. The count j is the coarse cells the start passed before
    stop; the residue m - j * tau_c reaches the Vernier (one cell more with tap_next), which reads
    floor(residue / t_res) + bias, clipped to its stages. Past the range both thermometers read
    full scale."""
    p = params
    lead = int(interval >= 0)
    magnitude = abs(interval)
    if magnitude >= p.range_s:
        return lead, thermometer(p.coarse_taps), thermometer(p.vernier_stages), True

    # floors with a small guard, so an interval of exactly k steps reads k
    count = math.floor(magnitude / p.tau_c + 1e-9)
    residue_lsb = magnitude / p.t_res - count * p.ratio_r + (p.ratio_r if tap_next else 0)
    fine = int(np.clip(math.floor(residue_lsb + 1e-9) + p.bias, 0, p.vernier_stages))
    return lead, thermometer(count), thermometer(fine), False


CLEARED = (0, 0, 0, False)


# --------------------------------------------------------------------------------------------
# plant
# --------------------------------------------------------------------------------------------
class Plant:
    """DCO, divider, pfd and TDC, one reference cycle a ``step``.

    Cycle k runs from its ref rising edge t_k = k * t_ref to t_k+1. The ``Ctrl`` sampled at t_k
    holds for the cycle, and its band, code and en reach the DCO ``code_delay`` after t_k. The
    reading of cycle k is what the TDC register takes at the falling edge, so the code made from
    it is the ``Ctrl`` of cycle k+1. The divider starts held in reset."""

    def __init__(self, params):
        if not isinstance(params, Params):
            raise ModelError("Plant needs a Params")
        self.p = params
        self.cycle = 0

        # DCO: frequency in force, phase in periods since its last rising edge
        self.freq = 0.0
        self.phase = 0.0

        # divider
        self.div_held = True
        self.restart_at = None
        self.count = 0
        self.short_next = False
        self.div_history = []

    # ---- set-up ----------------------------------------------------------------------------
    def start_running(self, band, fine, n, dt):
        """Start at cycle 0 as if the loop ran at (band, fine) with the divider dividing by n,
        and its edge of cycle 0 at dt from the ref edge at the pfd's inputs (positive: late)."""
        Ctrl(band=band, fine=fine, n=n)              # settings checked as a control
        if self.cycle != 0:
            raise ModelError("start_running only before the first step")
        f = self.p.dco_frequency(band, fine)
        period = 1 / f
        edge = dt - self.p.div_delay                 # the DCO edge behind that divider edge
        index_next = math.ceil(-edge / period)       # first DCO edge at or after t = 0
        self.freq = f
        self.phase = (-(edge + (index_next - 1) * period)) / period
        self.count = (-index_next) % n + 1            # edges up to the next output, inclusive
        last_out = edge + (index_next - 1 - (index_next - 1) % n) * period
        self.div_history = [last_out + self.p.div_delay]
        self.div_held = False
        self.restart_at = None

    # ---- one reference cycle ---------------------------------------------------------------
    def step(self, ctrl, ref_delay=0.0):
        """Run cycle k and return its Reading. ref_delay moves this cycle's ref edge at the
        pfd (phase modulation or a phase step); the logic's clock stays on the grid."""
        c = Ctrl.of(ctrl)
        p = self.p
        t0 = self.cycle * p.t_ref
        t1 = t0 + p.t_ref

        f_old = self.freq
        f_new = p.dco_frequency(c.band, c.fine)
        if not c.en:
            f_new = 0.0

        # divider controls
        if c.div_rst:
            self.div_held = True
            self.restart_at = None
        elif self.div_held:
            self.div_held = False
            self.restart_at = t0 + p.div_restart - p.div_delay
        if c.divide_n_minus_1:
            self.short_next = True

        # DCO edges, old code then new; a stopped ring restarts from phase 0
        edges = []
        advance = 0.0
        for a, b, f in ((t0, t0 + p.code_delay, f_old), (t0 + p.code_delay, t1, f_new)):
            if f == 0:
                self.phase = 0.0
                continue
            if f > p.div_f_max and not self.div_held:
                raise ModelError(f"DCO at {f / 1e9:.3f} GHz is above the divider's "
                                 f"{p.div_f_max / 1e9:.3f} GHz")
            total = self.phase + f * (b - a)
            count = math.floor(total)
            edges.extend((a + (np.arange(1, count + 1) - self.phase) / f).tolist())
            self.phase = total - count
            advance += f * (b - a)
        self.freq = f_new
        f_mean = advance / p.t_ref

        # divider
        for t in edges:
            if self.div_held:
                continue
            if self.restart_at is not None:
                if t >= self.restart_at:
                    self.restart_at = None
                    self.div_output(t, c.n)
                continue
            self.count -= 1
            if self.count == 0:
                self.div_output(t, c.n)

        # pfd and TDC
        ref = t0 + ref_delay
        dt = interval = None
        if c.cal:
            if c.arm and len(edges) >= 2:
                interval = edges[1] - edges[0]
                lead, q_c, q_f, saturated = tdc_convert(p, interval, c.tap_next)
            else:
                lead, q_c, q_f, saturated = CLEARED
        else:
            armed = t0 - p.t_ref / 2 + p.clr_delay
            seen = [t for t in self.div_history if t + p.pfd_div_delay >= armed]
            if seen:
                dt = seen[0] - ref
                interval = p.front_transfer(dt + p.pfd_div_delay)
                lead, q_c, q_f, saturated = tdc_convert(p, interval)
            else:
                # no stop, so the coarse line runs out
                lead, q_c, q_f, saturated = tdc_convert(p, p.range_s)

        div_edges = tuple(t - t0 for t in self.div_history if t0 <= t < t1)
        self.div_history = [t for t in self.div_history if t >= t1 - p.t_ref / 2]
        self.cycle += 1
        return Reading(lead=lead, q_c=q_c, q_f=q_f, div_edges=div_edges,
                       dco_edges=tuple(t - t0 for t in edges), f_mean=f_mean, dt=dt,
                       interval=interval, saturated=saturated)

    def div_output(self, t, n):
        self.div_history.append(t + self.p.div_delay)
        self.count = n - 1 if self.short_next else n
        self.short_next = False


# --------------------------------------------------------------------------------------------
# loop logic, bit for bit
# --------------------------------------------------------------------------------------------
E_FRAC       = 8              # e, offset and r_cf
GAIN_FRAC    = 20             # beta, alpha and the integrator
DECODE_BIAS  = 3
CODE_MID     = 512
OFFSET_RESET = 15 << E_FRAC   # OFFSET after reset, the front end's design zero code


def wrap(value, bits):
    """Two's complement value of the low `bits` bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def register(value, frac):
    """A real value as a fixed-point register with `frac` fractional bits, rounded."""
    if not math.isfinite(value):
        raise ModelError(f"register value {value!r} is not finite")
    return int(round(value * (1 << frac)))


def decode(lead, q_c, q_f, r_cf, offset):
    """e as tdc_decode computes it, in 1/256 LSB: (lead ? 1 : -1)(j R + f - 3) - offset, where
    j and f are the population counts, r_cf is UQ5.8 and offset SQ12.8 (register values)."""
    for name, value in (("lead", lead), ("q_c", q_c), ("q_f", q_f), ("r_cf", r_cf),
                        ("offset", offset)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ModelError(f"decode: {name} = {value!r} is not an integer")
    if lead not in (0, 1) or not 0 <= r_cf < 1 << 13:
        raise ModelError(f"decode: lead {lead} or r_cf {r_cf} out of range")
    j = bin(int(q_c) & ((1 << 40) - 1)).count("1")
    f = bin(int(q_f) & ((1 << 24) - 1)).count("1")
    jr = (j * int(r_cf)) & ((1 << 19) - 1)
    magnitude = wrap(jr + (f << E_FRAC) - (DECODE_BIAS << E_FRAC), 20)
    return wrap((magnitude if lead else -magnitude) - int(offset), 20)


class LoopFilter:
    """loop_filter: code(k+1) = clamp(round(I + beta e)), I(k+1) = I + alpha e, held while the
    code sits on a rail that e pushes into. beta and alpha are UQ4.20 register values. The RTL's
    registers are unsigned; a negative gain is taken here so that a sign error can be run."""

    def __init__(self, beta, alpha):
        for name, value in (("beta", beta), ("alpha", alpha)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise ModelError(f"{name} = {value!r} is not a register value")
            if abs(value) >= 1 << 24:
                raise ModelError(f"{name} = {value} does not fit UQ4.20")
        self.beta, self.alpha = int(beta), int(alpha)
        self.integ = CODE_MID << GAIN_FRAC
        self.code = CODE_MID

    def clock(self, e, load=False, preset=0):
        if load:
            if not 0 <= preset <= FINE_TOP:
                raise ModelError(f"preset {preset} is not a fine code")
            self.integ = int(preset) << GAIN_FRAC
            self.code = int(preset)
            return self.code

        # products rounded to 20 fractional bits
        prop = wrap((e * self.beta + 128) >> 8, 37)
        inc = wrap((e * self.alpha + 128) >> 8, 37)
        code = wrap((self.integ + prop + (1 << 19)) >> GAIN_FRAC, 18)
        high, low = code > FINE_TOP, code < 0
        hold = (high and e > 0) or (low and e < 0)

        if not hold:
            self.integ = int(np.clip(self.integ + inc, -(1 << 31), (1 << 31) - 1))
        self.code = FINE_TOP if high else 0 if low else code
        return self.code


class LoopLogic:
    """loop_core: TDC register, decode and filter, with its registers set from real values
    (r_cf and offset in LSBs, beta and alpha in codes a LSB) and the integrator loaded with the
    preset. ``step`` takes cycle k's reading and gives e (LSBs) and the code of cycle k+1."""

    def __init__(self, r_cf, offset, beta, alpha, preset):
        self.r_cf = register(r_cf, E_FRAC)
        self.offset = register(offset, E_FRAC)
        self.filter = LoopFilter(register(beta, GAIN_FRAC), register(alpha, GAIN_FRAC))
        self.code = self.filter.clock(0, load=True, preset=int(preset))

    def step(self, reading):
        e = decode(reading.lead, reading.q_c, reading.q_f, self.r_cf, self.offset)
        self.code = self.filter.clock(e)
        return e / (1 << E_FRAC), self.code


# --------------------------------------------------------------------------------------------
# closed loop without the simulator
# --------------------------------------------------------------------------------------------
def close_loop(plant, logic, ctrl, cycles, ref_delays=None):
    """Run `cycles` reference cycles with the logic's code as the fine code of the next cycle.
    Returns one dict a cycle: e (LSBs), the fine code in force, the next code and dt."""
    base = Ctrl.of(ctrl)
    if ref_delays is not None and len(ref_delays) < cycles:
        raise ModelError(f"{len(ref_delays)} reference delays for {cycles} cycles")
    log = []
    for k in range(cycles):
        fine = logic.code
        reading = plant.step(replace(base, fine=fine),
                             0.0 if ref_delays is None else float(ref_delays[k]))
        e, code = logic.step(reading)
        log.append(dict(cycle=k, e=e, fine=fine, code=code, dt=reading.dt))
    return log


def lock_cycle(errors, window=8.0, cycles=16):
    """First cycle at which |e| <= window has held for `cycles` cycles in a row, or None."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise ModelError("lock_cycle needs a finite, non-empty series of e")
    run = 0
    for k, inside in enumerate(np.abs(e) <= window):
        run = run + 1 if inside else 0
        if run == cycles:
            return k
    return None


def static_phase_error(log, last=10):
    """Mean dt (s) at the pfd's inputs over the last cycles of a closed-loop log."""
    tail = [row["dt"] for row in log[-last:]]
    if len(tail) < last or any(t is None for t in tail):
        raise ModelError(f"no divider edge in every one of the last {last} cycles")
    return float(np.mean(tail))


# --------------------------------------------------------------------------------------------
# closed-loop phase transfer
# --------------------------------------------------------------------------------------------
def phase_response(make_loop, f_mod, amplitude, settle=200, min_cycles=600):
    """Complex transfer from the reference's phase to the divider's at f_mod, from a sinusoidal
    ref_delay of `amplitude` (s). make_loop() gives a fresh (plant, logic, ctrl) in lock.
    f_mod must divide the reference frequency, so whole periods are taken after `settle`."""
    plant, logic, ctrl = make_loop()
    t_ref = plant.p.t_ref
    per = 1 / (f_mod * t_ref)
    if not (per >= 2 and abs(per - round(per)) < 1e-6) or not amplitude > 0:
        raise ModelError(f"f_mod {f_mod!r} must be f_ref / m with m >= 2 and amplitude > 0")
    per = round(per)
    cycles = settle + per * math.ceil(min_cycles / per)
    k = np.arange(cycles)
    delays = amplitude * np.sin(2 * np.pi * k / per)
    log = close_loop(plant, logic, ctrl, cycles, delays)

    tail = log[settle:]
    if any(row["dt"] is None for row in tail):
        raise ModelError("a cycle without a divider edge: the loop is not in lock")
    out = np.array([row["dt"] for row in tail]) + delays[settle:]
    rotor = np.exp(-2j * np.pi * k[settle:] / per)
    return complex(np.sum((out - out.mean()) * rotor) / np.sum(delays[settle:] * rotor))


def bandwidth(make_loop, amplitude, f_low=1e6, f_high=40e6, points=20):
    """(-3 dB bandwidth in Hz, peaking in dB, frequencies, gains) of the closed loop from its
    own response. Raises when the gain at f_low is not near 1 (no tracking) or never falls
    through -3 dB (undecided)."""
    plant, _, _ = make_loop()
    f_ref = 1 / plant.p.t_ref
    ms = sorted({int(round(f_ref / f)) for f in np.geomspace(f_low, f_high, points)}, reverse=True)
    freqs = np.array([f_ref / m for m in ms if m >= 2])
    gains = np.array([abs(phase_response(make_loop, f, amplitude)) for f in freqs])
    if not 0.8 < gains[0] < 1.25:
        raise ModelError(f"gain {gains[0]:.3f} at {freqs[0] / 1e6:.2f} MHz: "
                         f"the loop does not track")

    f3, peaking = corner(freqs, gains, f"the gain never falls 3 dB below {freqs[-1] / 1e6:.1f} MHz")
    return f3, peaking, freqs, gains


def corner(freqs, gains, never):
    """(-3 dB frequency, peaking in dB) of a gain curve: the first fall through -3 dB after its
    top, interpolated in dB against log f. `never` is the error's text when it never falls."""
    top = int(np.argmax(gains))
    below = np.flatnonzero(gains[top:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise ModelError(never)
    i = top + int(below[0])
    db = 20 * np.log10(gains[i - 1:i + 1])
    x = np.log(freqs[i - 1:i + 1])
    f3 = math.exp(x[0] + (x[1] - x[0]) * (-3.0103 - db[0]) / (db[1] - db[0]))
    return f3, float(20 * np.log10(max(gains[top], 1.0)))


# --------------------------------------------------------------------------------------------
# linear loop L(z), the cross-check
# --------------------------------------------------------------------------------------------
def lz_closed(k, alpha_over_beta, f, t_ref):
    """Closed-loop phase transfer H = L / (1 + L) at f of the linear loop
    L(z) = K (1 + (alpha/beta) / (1 - z^-1)) z^-1 / (z - 1)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * t_ref)
    loop = k * (1 + alpha_over_beta / (1 - 1 / z)) / z / (z - 1)
    return loop / (1 + loop)


def lz_bandwidth(k, alpha_over_beta, t_ref, points=2000):
    """(-3 dB bandwidth in Hz, peaking in dB) of L(z); raises when it never falls 3 dB below
    half the reference rate."""
    if not (k > 0 and alpha_over_beta >= 0 and t_ref > 0):
        raise ModelError(f"L(z) needs K > 0, alpha/beta >= 0 and t_ref > 0 "
                         f"(got {k!r}, {alpha_over_beta!r}, {t_ref!r})")
    f = np.geomspace(1e-4 / t_ref, 0.5 / t_ref, points)
    return corner(f, np.abs(lz_closed(k, alpha_over_beta, f, t_ref)), f"L(z) at K = {k} never falls 3 dB")


def lz_gain_for(bw, alpha_over_beta, t_ref):
    """K at which L(z) has the -3 dB bandwidth `bw`, by bisection over 0.005..1.5."""
    lo, hi = 0.005, 1.5
    if not lz_bandwidth(lo, alpha_over_beta, t_ref)[0] < bw < lz_bandwidth(hi, alpha_over_beta, t_ref)[0]:
        raise ModelError(f"no K in {lo}..{hi} gives {bw / 1e6:.3f} MHz")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if lz_bandwidth(mid, alpha_over_beta, t_ref)[0] < bw:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)
