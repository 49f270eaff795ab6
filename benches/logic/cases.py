# ============================================================================================
# cases.py: cases of the logic bench (cocotb)
# ============================================================================================
import re
from dataclasses import replace

import cocotb
import numpy as np

import plants
from angletick.model import OFFSET_RESET
from gate import gate_waits
from harness import (A_ALPHA, A_BAND, A_BETA, A_CTRL, A_D0, A_FINE, A_G_DCO, A_LOCK_TIME, A_N,
                     A_OFFSET, A_OVR, A_OVR_ALPHA, A_OVR_BETA, A_OVR_R, A_OVR_R_CF, A_R_CF,
                     A_R_TDC, A_STATUS, E_LOCK, E_LOST, LOCK_BUDGET, STATES, Loop, Record)

LOCKED = STATES.index("LOCKED")
FAIL = STATES.index("FAIL")
TDC_NORM = STATES.index("TDC_NORM")
DCO_NORM = STATES.index("DCO_NORM")
HOLD = 64
TIMEOUT_US = 100


def is_locked(row):
    return row["lock"] == 1


# --------------------------------------------------------------------------------------------
# shared steps
# --------------------------------------------------------------------------------------------
async def reach_lock(loop, rec, budget=LOCK_BUDGET, label="lock", since=None):
    """Run from reset release (or cycle `since`) to LOCKED and check the lock; returns the lock
    cycle or None."""
    start = loop.release if since is None else since
    row = await loop.run(budget + 50 - (loop.k - start), until=is_locked)
    if row is None:
        last = loop.rows[-1]
        rec.check(False, f"{label} within {budget} cycles",
                  f"no lock by cycle {last['k'] - start}: state {loop.state_name(last)} "
                  f"band {last['band']} fine {last['fine']}")
        return None
    cycles = row["k"] - start
    rec.check(cycles <= budget, f"{label} within {budget} cycles", f"{cycles} cycles")
    held, window = loop.lock_window_held(row["k"])
    rec.check(held, f"{label}: |e| <= 8 LSB over the 16 readings behind it",
              " ".join(f"{e:.1f}" for e in window))
    return row["k"]


async def hold_lock(loop, rec, n, cycles=HOLD, label="lock"):
    """Lock, oe and |e| held for `cycles` cycles, at n times the reference."""
    rows = [await loop.cycle() for _ in range(cycles)]
    dropped = [r["k"] for r in rows if not r["lock"] or not r["oe"]]
    rec.check(not dropped, f"{label}: lock and oe held {cycles} cycles",
              f"dropped at {dropped[0]}" if dropped else "")
    worst = max(abs(r["e"]) for r in rows)
    rec.check(worst <= E_LOCK, f"{label}: |e| <= 8 LSB while held", f"worst {worst:.2f} LSB")
    ratio = sum(r["f_mean"] for r in rows) * loop.p.t_ref / len(rows)
    rec.check(abs(ratio / n - 1) < 1e-3, f"{label}: DCO at {n} times the reference",
              f"{ratio:.4f}")
    return rows


async def check_gain(loop, rec, n, label="K"):
    """K = N g r beta from the plant's own figures at the locked band and code, and R."""
    beta = await loop.read(A_BETA) / 2**20
    r_cf = await loop.read(A_R_CF) / 256
    row = loop.rows[-1]
    k = plants.loop_gain(loop.p, n, row["band"], row["fine"], beta)
    rec.figure(re.sub(r"\W+", "_", label.lower()), round(k, 4))
    rec.check(abs(k / plants.K_LOOP - 1) <= 0.08, f"{label}: K within 8% of 0.165",
              f"K {k:.4f} at band {row['band']} code {row['fine']}, beta {beta:.4f}")
    rec.check(abs(r_cf / loop.p.ratio_r - 1) <= 0.01, f"{label}: R_CF within 1% of R",
              f"R_CF {r_cf:.3f}, R {loop.p.ratio_r}")
    return k


async def bring_up(dut, params, case, log):
    rec = Record(case, log)
    loop = Loop(dut, params, rec)
    await loop.start()
    await loop.read_offset()
    return loop, rec


def finish(loop, rec):
    loop.dump(rec.case)
    loop.check_oe()
    rec.end()
    assert rec.misses == 0, f"{rec.misses} checks missed"


def fail_state_held(loop, rec, rows, label):
    bad = [r["k"] for r in rows if not (r["state"] == FAIL and r["cal_fail"] and not r["lock"]
                                       and not r["oe"] and r["band"] == 32 and r["fine"] == 512)]
    rec.check(not bad, f"{label}: FAIL held with cal_fail, band 32, code 512, oe and lock low",
              f"first bad cycle {bad[0]}: {rows[[r['k'] for r in rows].index(bad[0])]}"
              if bad else f"{len(rows)} cycles")


# --------------------------------------------------------------------------------------------
# cases
# --------------------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cold_lock(dut):
    """Reset release to LOCKED at N = 16 with band search and normalisation."""
    loop, rec = await bring_up(dut, plants.TT, "cold_lock", dut._log)
    k = await reach_lock(loop, rec)
    if k is not None:
        rec.figure("lock_cycles", k - loop.release)
        rec.figure("lock_time_us", (k - loop.release) * 4e-3)
        await hold_lock(loop, rec, 16)
        await check_gain(loop, rec, 16)
        counted = await loop.read(A_LOCK_TIME)
        rec.check(0 < counted <= k - loop.release, "LOCK_TIME counts the lock's cycles",
                  f"LOCK_TIME {counted}, bench {k - loop.release}")
    finish(loop, rec)


async def write_n(loop, rec, value, label):
    """An accepted N write; oe must fall before n or band move and before the sequencer sets a
    code of its own [S3]. Returns the cycle whose rising edge takes the write."""
    err = await loop.write(A_N, value)
    rec.check(err == 0, f"{label}: N = {value} accepted without pslverr", f"pslverr {err}")
    taken = loop.k
    before = loop.rows[-1]
    rows = [await loop.cycle() for _ in range(8)]
    oe_low = next((r["k"] for r in rows if not r["oe"]), None)
    previous = [before] + rows[:-1]
    moved = next((r["k"] for r, p in zip(rows, previous)
                  if (r["n"], r["band"]) != (before["n"], before["band"])
                  or (r["drive"] and r["fine"] != p["fine"])), None)
    rec.check(oe_low is not None and (moved is None or oe_low < moved),
              f"{label}: oe low before n, band or a sequencer code move",
              f"oe low at {oe_low}, first move at {moved}, write taken at {taken}")
    rec.check(rows[-1]["n"] == value, f"{label}: n = {value} in force", f"n {rows[-1]['n']}")
    return taken


def in_window(params, n, band):
    code = plants.target_code(params, n, band)
    return code is not None and 102 <= code <= 921


def check_window(loop, rec, params, n):
    band = loop.rows[-1]["band"]
    rec.check(in_window(params, n, band), "locked in a band whose D0 is within 10..90%",
              f"band {band}, target code {plants.target_code(params, n, band)}")


async def lock_and_hold(loop, rec, n, label="lock", since=None):
    k = await reach_lock(loop, rec, label=label, since=since)
    if k is None:
        return None
    await hold_lock(loop, rec, n, label=label)
    return k


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def n_change(dut):
    """N 16 -> 10 -> 16 from lock: relock each way, oe gated ahead of every change."""
    loop, rec = await bring_up(dut, plants.TT, "n_change", dut._log)
    if await lock_and_hold(loop, rec, 16) is not None:
        for value, name in ((10, "relock_time_us_down"), (16, "relock_time_us_up")):
            taken = await write_n(loop, rec, value, f"N {value}")
            k = await lock_and_hold(loop, rec, value, label=f"relock N {value}", since=taken)
            if k is None:
                break
            rec.figure(name, (k - taken) * 4e-3)
            await check_gain(loop, rec, value, label=f"K N {value}")
    finish(loop, rec)


async def reach_fail(loop, rec, label):
    row = await loop.run(LOCK_BUDGET, until=lambda r: r["state"] == FAIL)
    if row is None:
        last = loop.rows[-1]
        rec.check(False, f"{label}: FAIL within {LOCK_BUDGET} cycles",
                  f"state {loop.state_name(last)} at cycle {last['k'] - loop.release}")
        return
    rec.check(True, f"{label}: FAIL within {LOCK_BUDGET} cycles", f"{row['k'] - loop.release}")
    await loop.cycle()
    rows = [await loop.cycle() for _ in range(HOLD)]
    fail_state_held(loop, rec, rows, label)
    status = await loop.read(A_STATUS)
    rec.check(status & 0xF == FAIL and status >> 6 & 1 and not status >> 4 & 1
              and not status >> 7 & 1, f"{label}: STATUS reads FAIL, cal_fail, no lock, no oe",
              f"STATUS {status:#x}")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cal_range_miss(dut):
    """A DCO at half speed (every band below 4 GHz): the search ends on band 0, where DCO_NORM
    reads no usable slope and ends in FAIL."""
    loop, rec = await bring_up(dut, plants.scaled_dco(plants.TT, 0.5), "cal_range_miss",
                               dut._log)
    await reach_fail(loop, rec, "range miss")
    failed = loop.first(loop.release, lambda r: r["state"] == FAIL)
    if failed is not None:
        last = loop.first(failed["k"] - 1, lambda r: True)
        rec.check(last["state"] == DCO_NORM and last["band"] == 0, "FAIL from DCO_NORM on band 0",
                  f"{loop.state_name(last)} on band {last['band']}")
        rec.figure("band", last["band"])
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cal_r_low(dut):
    """A 6.5 ps Vernier LSB with R = 4 (typical set so changed): r near 38, under 40, FAIL."""
    t_res = 6.5e-12
    params = replace(plants.TT, t_res=t_res, ratio_r=4,
                     front_skew=12.5 * t_res - plants.TT.pfd_div_delay)
    loop, rec = await bring_up(dut, params, "cal_r_low", dut._log)
    await reach_fail(loop, rec, "r below 40")
    r_tdc = await loop.read(A_R_TDC) / 256
    rec.check(30 < r_tdc < 40, "r below 40 as measured", f"R_TDC {r_tdc:.1f}")
    finish(loop, rec)


async def disturb(loop, rec, label, n=16):
    """Loss of lock within 8 cycles with oe low, then relock and hold."""
    start = loop.k
    row = await loop.run(8, until=lambda r: not r["lock"])
    rec.check(row is not None and not row["oe"], f"{label}: lock and oe fall within 8 cycles",
              f"at cycle {row['k'] - start}" if row else "lock held")
    before = [r for r in loop.rows if start <= r["k"] < (row["k"] if row else loop.k)]
    far = sum(1 for r in before if abs(r["e"]) > E_LOST)
    rails = sum(1 for r in before if r["fine"] in (0, 1023))
    rec.check(far >= 4 or rails, f"{label}: lock lost only after 4 readings over 32 LSB or a rail",
              f"{far} readings over 32 LSB, {rails} cycles on a rail")
    status = await loop.read(A_STATUS)
    rec.check(status >> 5 & 1, f"{label}: STATUS.lol set", f"STATUS {status:#x}")
    await loop.write(A_STATUS, 1 << 5)
    k = await lock_and_hold(loop, rec, n, label=f"{label} relock", since=start)
    if k is not None:
        rec.figure(f"{label.replace(' ', '_')}_relock_us", (k - start) * 4e-3)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_loss(dut):
    """A 1 ns reference phase step, then a +6% DCO step: loss of lock, recovery each time."""
    loop, rec = await bring_up(dut, plants.TT, "lock_loss", dut._log)
    if await lock_and_hold(loop, rec, 16) is not None:
        loop.ref_delay = 1e-9
        await disturb(loop, rec, "phase step")
        faster = plants.scaled_dco(plants.TT, 1.06)
        loop.plant.p = loop.p = faster
        await disturb(loop, rec, "frequency step")
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def registers(dut):
    """Reset values, read-back, refused N (9, 17), unmapped addresses, then lock at N = 12."""
    loop, rec = await bring_up(dut, plants.TT, "registers", dut._log)
    resets = ((A_CTRL, 0x1), (A_N, 16), (A_OVR, 0x02002000), (A_OVR_R_CF, 2048),
              (A_OVR_BETA, 0x100000), (A_OVR_ALPHA, 0x4000), (A_OVR_R, 0x6E00),
              (A_OFFSET, OFFSET_RESET & 0xFFFFF))
    for addr, value in resets:
        got = await loop.read(addr)
        rec.check(got == value, f"register {addr:#04x} reads {value:#x} after reset", f"{got:#x}")
    for addr, value in ((A_OVR_BETA, 0xA5A5A5), (A_OVR_ALPHA, 0x5A5A5A), (A_OVR_R, 0xC3C3C),
                        (A_OVR_R_CF, 0x1234)):
        await loop.write(addr, value)
        got = await loop.read(addr)
        rec.check(got == value, f"register {addr:#04x} reads back {value:#x}", f"{got:#x}")

    for bad in (9, 17):
        err = await loop.write(A_N, bad)
        rec.check(err == 1, f"N = {bad} refused with pslverr", f"pslverr {err}")
        got = await loop.read(A_N)
        status = await loop.read(A_STATUS)
        rec.check(got == 16 and loop.rows[-1]["n"] == 16 and status >> 8 & 1,
                  f"N = {bad}: N stays 16, STATUS.refused set",
                  f"N {got}, n {loop.rows[-1]['n']}, STATUS {status:#x}")
        await loop.write(A_STATUS, 1 << 8)
        status = await loop.read(A_STATUS)
        rec.check(not status >> 8 & 1, f"N = {bad}: STATUS.refused clears", f"{status:#x}")

    for addr in (0x48, 0x02, 0xFC):
        _, err = await loop.apb(False, addr)
        rec.check(err == 1, f"unmapped address {addr:#04x} ends with pslverr", f"pslverr {err}")
    _, err = await loop.apb(False, A_STATUS)
    rec.check(err == 0, "a mapped read has no pslverr", f"pslverr {err}")

    taken = await write_n(loop, rec, 12, "N 12")
    k = await lock_and_hold(loop, rec, 12, since=taken)
    if k is not None:
        status = await loop.read(A_STATUS)
        rec.check(status & 0xF == LOCKED and status >> 4 & 1 and status >> 7 & 1
                  and not status >> 6 & 1, "STATUS reads LOCKED, lock, oe", f"{status:#x}")
        for addr, name in ((A_BAND, "band"), (A_FINE, "fine")):
            got = await loop.read(addr)
            rec.check(abs(got - loop.rows[-1][name]) <= (0 if name == "band" else 8),
                      f"{name.upper()} reads the {name} in use",
                      f"{got} against {loop.rows[-1][name]}")
        g = await loop.read(A_G_DCO) / 2**32
        row = loop.rows[-1]
        f = loop.p.dco_frequency(row["band"], row["fine"])
        g_true = (loop.p.dco_frequency(row["band"], 768) - loop.p.dco_frequency(row["band"], 256)
                  ) / 512 / f
        rec.check(abs(g / g_true - 1) <= 0.04, "G_DCO within 4% of the plant's g",
                  f"G_DCO {g:.3e}, plant {g_true:.3e}")
        alpha = await loop.read(A_ALPHA)
        beta = await loop.read(A_BETA)
        rec.check(alpha == beta >> 6, "ALPHA is BETA / 64 in lock", f"{alpha} {beta}")
    finish(loop, rec)


async def lock_at_16(dut, params, case, moved=None):
    """Cold lock, hold and gains at N = 16. With `moved` the plant changes to it when the band
    search ends, and the band it locks in must place D0 within 10..90%."""
    loop, rec = await bring_up(dut, params, case, dut._log)
    if moved is not None:
        row = await loop.run(300, until=lambda r: r["state"] == STATES.index("TDC_NORM"))
        rec.check(row is not None, "search ends", "")
        loop.plant.p = loop.p = moved
    if await lock_and_hold(loop, rec, 16) is not None:
        if moved is not None:
            check_window(loop, rec, moved, 16)
        await check_gain(loop, rec, 16)
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ratio_6(dut):
    """R = 6 at the typical coarse step (Vernier LSB 3.55 ps) [R4]."""
    await lock_at_16(dut, plants.with_ratio(plants.TT, 6), "ratio_6")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ratio_10(dut):
    """R = 10 at the typical coarse step (Vernier LSB 2.13 ps) [R4]."""
    await lock_at_16(dut, plants.with_ratio(plants.TT, 10), "ratio_10")


def d0_90_plant():
    """The typical DCO scaled so that band 30 reaches 2.5 GHz at code 921 (90%)."""
    band, d0 = 30, 921
    params = plants.scaled_dco(plants.TT, 2.5e9 / plants.TT.dco_frequency(band, d0))
    return params, band, d0


async def preset_d0_90(loop, rec, params, band, d0):
    """Band, D0, R, r and gains through the override registers, then N = 10."""
    f = params.dco_frequency(band, d0)
    r = 1 / (f * params.t_res)
    g = (params.dco_frequency(band, 768) - params.dco_frequency(band, 256)) / 512 / f
    beta = plants.K_LOOP / (10 * g * r)
    for addr, value in ((A_OVR_R_CF, round(params.ratio_r * 256)), (A_OVR_R, round(r * 256)),
                        (A_OVR_BETA, round(beta * 2**20)), (A_OVR_ALPHA, round(beta * 2**14)),
                        (A_OVR, 1 | band << 8 | d0 << 16)):
        await loop.write(addr, value)
    return await write_n(loop, rec, 10, "N 10")


async def align_from_d0_90(loop, rec, taken):
    """ALIGN and ACQUIRE from the preset: lock within their budgets, no rail, no restart."""
    budget = 20 + 120 + 16
    k = await reach_lock(loop, rec, budget=budget, since=taken)
    rows = [r for r in loop.rows if r["k"] >= taken]
    # a clamped code is allowed in ACQUIRE, an integrator that winds up against it is not
    # (the code and the integrator in a row are both set by that row's edge)
    wound = [q["k"] for r, q in zip(rows, rows[1:]) if q["state"] == STATES.index("ACQUIRE")
             and ((q["fine"] == 1023 and q["integ"] > r["integ"])
                  or (q["fine"] == 0 and q["integ"] < r["integ"]))]
    clamped = sum(1 for r in rows if r["state"] == STATES.index("ACQUIRE")
                  and r["fine"] in (0, 1023))
    rec.check(not wound, "integrator held while the code is clamped in ACQUIRE",
              f"wound at {wound[0]}" if wound else f"{clamped} cycles clamped")
    restarts = [r["k"] for r in rows[8:] if r["state"] in (0, 1)]
    rec.check(not restarts, "no return to START or BAND", f"at {restarts[0]}" if restarts else "")
    if k is not None:
        await hold_lock(loop, rec, 10)
        await check_gain(loop, rec, 10)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def d0_90_n10(dut):
    """D0 at 90% with N = 10 [R10], preset right after reset while the band search runs. The
    search places a target below mid, so band, D0 and gains come through the override
    registers and the run starts at ALIGN."""
    params, band, d0 = d0_90_plant()
    loop, rec = await bring_up(dut, params, "d0_90_n10", dut._log)
    taken = await preset_d0_90(loop, rec, params, band, d0)
    await align_from_d0_90(loop, rec, taken)
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def d0_90_n10_from_lock(dut):
    """As d0_90_n10, preset from lock at N = 16, when no calibration engine is running."""
    params, band, d0 = d0_90_plant()
    loop, rec = await bring_up(dut, params, "d0_90_n10_from_lock", dut._log)
    if await reach_lock(loop, rec) is not None:
        taken = await preset_d0_90(loop, rec, params, band, d0)
        await align_from_d0_90(loop, rec, taken)
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ff_n14_count_low(dut):
    """An ff-like plant (typical set 10.2% faster, delays 10.2% shorter, so band 16 runs 5.4%
    over 3.5 GHz at mid code) with N = 14, and one divider edge dropped in the band-16 window
    of the search, so that its count reads one low [R6]."""
    params = plants.fast_corner(plants.TT, 3.5e9 * 1.054 / plants.TT.dco_frequency(16, 512))
    loop, rec = await bring_up(dut, params, "ff_n14_count_low", dut._log)
    dropped = []

    def drop_one(lp, t):
        row = lp.rows[-1]
        at_16 = [r for r in lp.rows[-4:] if r["band"] == 16 and r["state"] == 1]
        if not dropped and len(at_16) == 4:
            dropped.append(row["k"])
            return False
        return True

    loop.edge_filter = drop_one
    taken = await write_n(loop, rec, 14, "N 14")
    k = await reach_lock(loop, rec, since=taken)
    rec.check(dropped, "a divider edge was dropped at band 16", f"cycle {dropped}")
    if k is not None:
        await hold_lock(loop, rec, 14)
        check_window(loop, rec, params, 14)
        await check_gain(loop, rec, 14)
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def dco_plus_8(dut):
    """The DCO 8% fast from the end of the band search on [R5]."""
    await lock_at_16(dut, plants.TT, "dco_plus_8", plants.scaled_dco(plants.TT, 1.08))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def dco_minus_8(dut):
    """The DCO 8% slow from the end of the band search on [R5]."""
    await lock_at_16(dut, plants.TT, "dco_minus_8", plants.scaled_dco(plants.TT, 0.92))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def restart_phase(dut):
    """Cold locks with the DCO's phase swept over a period in eighths once the ring has started,
    so every divider restart lands at another phase [S2]."""
    rec = Record("restart_phase", dut._log)
    worst = 0
    for step in range(8):
        loop = Loop(dut, plants.TT, rec)
        await loop.start()
        # the ring is stopped in reset and starts from phase 0 on en's first edge
        started = await loop.run(4, until=lambda r: r["en"])
        rec.check(started is not None, f"phase {step}/8: en rises after reset release",
                  "" if started else "en low 4 cycles after release")
        loop.plant.phase = step / 8
        await loop.read_offset()
        label = f"phase {step}/8"
        k = await reach_lock(loop, rec, label=label)
        if k is None:
            continue
        worst = max(worst, k - loop.release)
        await hold_lock(loop, rec, 16, cycles=32, label=label)
        await check_gain(loop, rec, 16, label=f"K {label}")
        loop.check_oe()
    rec.figure("worst_lock_cycles", worst)
    rec.end()
    assert rec.misses == 0, f"{rec.misses} checks missed"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def gain_spread(dut):
    """K over R = 6..10 and three DCO speeds (0.985, 1, 1.015 of the typical set), so the
    calibration's residues fall differently each time [S4]."""
    rec = Record("gain_spread", dut._log)
    gains = []
    for ratio in (6, 7, 8, 9, 10):
        for speed in (0.985, 1.0, 1.015):
            params = plants.scaled_dco(plants.with_ratio(plants.TT, ratio), speed)
            loop = Loop(dut, params, rec)
            await loop.start()
            await loop.read_offset()
            label = f"R {ratio} speed {speed}"
            if await reach_lock(loop, rec, label=label) is None:
                continue
            await loop.run(8)
            gains.append(await check_gain(loop, rec, 16, label=f"K {label}"))
            loop.check_oe()
    if gains:
        rec.figure("k_min", round(min(gains), 4))
        rec.figure("k_max", round(max(gains), 4))
    rec.end()
    assert rec.misses == 0, f"{rec.misses} checks missed"


# --------------------------------------------------------------------------------------------
# end bands and calibration pairs
# --------------------------------------------------------------------------------------------
PAIR_CODES = tuple(32 + 64 * k for k in range(16))      # codes of the calibration pairs


def replace_step(n):
    """Codes between a straddling pair and its replacement at n times the reference."""
    return 8 * n + 4


def searched_band(loop, since):
    """The band that the search ended on: the band of the first TDC_NORM row."""
    row = loop.first(since, lambda r: r["state"] == TDC_NORM)
    return None if row is None else row["band"]


def cal_pairs(loop, since=0):
    """Calibration pairs as the bench read them: (code, j at tap j+m, j at tap_prev)."""
    readings = [(r["fine"], r["tap_prev"], plants.coarse_count(r["reading"])) for r in loop.rows
                if r["k"] >= since and r["cal"] and r["arm"] and r["reading"].interval is not None]
    pairs = []
    for (code, tap, j), (code_2, tap_2, j_2) in zip(readings, readings[1:]):
        if not tap and tap_2 and code == code_2:
            pairs.append((code, j, j_2))
    return pairs


def tdc_norm_cycles(loop, since=0):
    return sum(1 for r in loop.rows if r["k"] >= since and r["state"] == TDC_NORM)


async def end_band(dut, params, case, band):
    """Cold lock at N = 16 of a plant whose 4.0 GHz lies in band `band` alone."""
    loop, rec = await bring_up(dut, params, case, dut._log)
    k = await reach_lock(loop, rec)
    searched = searched_band(loop, loop.release)
    rec.check(searched == band, f"search ends on band {band}", f"band {searched}")
    row = loop.rows[-1]
    rec.check(row["band"] == band, f"lock in band {band}", f"band {row['band']}")
    rec.figure("band", row["band"])
    rec.figure("d0", await loop.read(A_D0))
    if k is not None:
        rec.figure("lock_cycles", k - loop.release)
        await hold_lock(loop, rec, 16)
        await check_gain(loop, rec, 16)
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def end_band_0(dut):
    """The slow-cold DCO, whose 4.0 GHz lies only in band 0 (near code 532)."""
    await end_band(dut, plants.end_band_0_dco(plants.TT), "end_band_0", 0)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def end_band_63(dut):
    """The typical DCO sped up until its 4.0 GHz lies only in band 63 (at code 120)."""
    await end_band(dut, plants.end_band_63_dco(plants.TT), "end_band_63", 63)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def end_band_0_d0_high(dut):
    """The slow-cold DCO 3.5% slower, so that its 4.0 GHz lies in band 0 alone at code 1013:
    D0 above 90% on band 0 after the confirmation ends in FAIL."""
    params = plants.scaled_dco(plants.end_band_0_dco(plants.TT), 0.965)
    loop, rec = await bring_up(dut, params, "end_band_0_d0_high", dut._log)
    await reach_fail(loop, rec, "D0 high")
    searched = searched_band(loop, loop.release)
    rec.check(searched == 0, "search ends on band 0", f"band {searched}")
    # DCO_NORM restarts the divider twice a measurement
    restarts = sum(1 for r in loop.rows if "n" in r["div_rst_by"])
    bands = sorted({r["band"] for r in loop.rows if r["state"] == DCO_NORM})
    d0 = await loop.read(A_D0)
    rec.check(bands == [0] and d0 > 921, "D0 over 90% on band 0 alone",
              f"D0 {d0}, DCO_NORM on bands {bands}")
    rec.check(restarts == 4, "band 0 measured, then confirmed", f"{restarts // 2} measurements")
    rec.figure("band", bands[-1] if bands else searched)
    rec.figure("d0", d0)
    finish(loop, rec)


def straddle_plant():
    """The typical DCO so scaled that in band 9 the pair at code 96 reads a period 0.1 ps short
    of twelve coarse steps, and from that pair's second reading on every calibration period
    0.2 ps longer."""
    band, code, margin = 9, PAIR_CODES[1], 0.1e-12
    period = 1 / plants.TT.dco_frequency(band, code)
    boundary = 12 * plants.TT.tau_c
    params = plants.scaled_dco(plants.TT, period / (boundary - margin))
    return params, band, code


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def tdc_straddle(dut):
    """A calibration period that crosses a coarse boundary between one pair's readings: the
    pair is replaced 8 N + 4 codes up and the loop locks."""
    params, band, code = straddle_plant()
    rec = Record("tdc_straddle", dut._log)
    loop = Loop(dut, params, rec)
    loop.plant = plants.CalPlant(params, shift_from=3, shift=0.2e-12)
    await loop.start()
    await loop.read_offset()
    k = await reach_lock(loop, rec)
    searched = searched_band(loop, loop.release)
    rec.check(searched == band, f"search ends on band {band}", f"band {searched}")
    pairs = cal_pairs(loop, loop.release)
    straddles = [p for p in pairs if p[1] != p[2]]
    rec.check([p[0] for p in straddles] == [code], f"one pair straddles, at code {code}",
              f"pairs {pairs}")
    replaced = code + replace_step(16)
    rec.check(len(pairs) == 17 and pairs[2][0] == replaced and pairs[3][0] == PAIR_CODES[2],
              f"replaced at code {replaced}, then code {PAIR_CODES[2]}",
              f"codes {[p[0] for p in pairs]}")
    drops = int(dut.u_seq.u_norm.drops.value)
    rec.check(drops == 1, "TDC_NORM dropped one pair", f"drops {drops}")
    rec.figure("straddles", len(straddles))
    rec.figure("tdc_norm_cycles", tdc_norm_cycles(loop, loop.release))
    if k is not None:
        rec.figure("lock_cycles", k - loop.release)
        await hold_lock(loop, rec, 16)
        await check_gain(loop, rec, 16)
    finish(loop, rec)


async def pulled_pairs(dut, case, pulled):
    """Cold lock of the typical plant with its first `pulled` calibration pairs straddling."""
    rec = Record(case, dut._log)
    loop = Loop(dut, plants.TT, rec)
    loop.plant = plants.CalPlant(plants.TT, pulled=pulled)
    await loop.start()
    await loop.read_offset()
    return loop, rec


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def tdc_four_straddles(dut):
    """The first four calibration pairs straddle: TDC_NORM takes its most replacements, and
    the lock time is the one that the lock-time row must allow for."""
    loop, rec = await pulled_pairs(dut, "tdc_four_straddles", 4)
    k = await reach_lock(loop, rec)
    pairs = cal_pairs(loop, loop.release)
    codes = [PAIR_CODES[0] + replace_step(16) * i for i in range(5)] + list(PAIR_CODES[1:])
    rec.check([p[0] for p in pairs] == codes, "pair 0 replaced four times, 8 N + 4 codes apart",
              f"codes {[p[0] for p in pairs]}")
    cycles = tdc_norm_cycles(loop, loop.release)
    rec.figure("tdc_norm_cycles", cycles)
    if k is not None:
        rec.figure("lock_cycles", k - loop.release)
        rec.figure("lock_time_us", (k - loop.release) * 4e-3)
        await hold_lock(loop, rec, 16)
        await check_gain(loop, rec, 16)
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def tdc_five_straddles(dut):
    """The first five calibration pairs straddle: 16 clean pairs can't be had, FAIL."""
    loop, rec = await pulled_pairs(dut, "tdc_five_straddles", 5)
    await reach_fail(loop, rec, "five straddles")
    failed = loop.first(loop.release, lambda r: r["state"] == FAIL)
    if failed is not None:
        last = loop.first(failed["k"] - 1, lambda r: True)
        rec.check(last["state"] == TDC_NORM, "FAIL from TDC_NORM", loop.state_name(last))
    rec.figure("tdc_norm_cycles", tdc_norm_cycles(loop, loop.release))
    finish(loop, rec)


NOISE_LEVELS = ((0.2e-12, "sigma_0p2ps"), (0.4e-12, "sigma_0p4ps"))
NOISE_RUNS = 32


@cocotb.test(timeout_time=20 * TIMEOUT_US, timeout_unit="us")
async def tdc_noise(dut):
    """Cold locks with period noise on every calibration reading, NOISE_RUNS seeded runs at each
    level, each with the DCO's speed drawn from 0.985..1.015 of the typical set. A run would
    calibrate without the replacement exactly when it calibrates and none of its pairs
    straddled, because up to the first straddle both rules read the same codes. Every run that
    locks has its K checked, and the worst R_CF error is printed."""
    rec = Record("tdc_noise", dut._log)
    for level, (sigma, name) in enumerate(NOISE_LEVELS):
        calibrated = without = straddles = worst_cycles = worst_lock = 0
        worst_r = worst_k = 0.0
        for run in range(NOISE_RUNS):
            seed = 1000 * (level + 1) + run
            speed = np.random.default_rng(seed).uniform(0.985, 1.015)
            params = plants.scaled_dco(plants.TT, speed)
            loop = Loop(dut, params, rec)
            loop.plant = plants.CalPlant(params, sigma=sigma, seed=seed)
            await loop.start()
            label = f"{name} seed {seed}"
            row = await loop.run(LOCK_BUDGET + 50, until=lambda r: r["lock"] or
                                 r["state"] == FAIL)
            locked = row is not None and row["lock"] == 1
            rec.check(locked, f"{label}: calibrates and locks",
                      f"state {loop.state_name(loop.rows[-1])}")
            pairs = cal_pairs(loop, loop.release)
            crossed = sum(1 for p in pairs if p[1] != p[2])
            drops = int(dut.u_seq.u_norm.drops.value)
            rec.check(crossed == drops, f"{label}: straddling pairs seen by the bench and by "
                      "TDC_NORM agree", f"bench {crossed}, TDC_NORM {drops}")
            straddles += crossed
            worst_cycles = max(worst_cycles, tdc_norm_cycles(loop, loop.release))
            if locked:
                calibrated += 1
                worst_lock = max(worst_lock, row["k"] - loop.release)
                without += crossed == 0
                r_cf = await loop.read(A_R_CF) / 256
                worst_r = max(worst_r, abs(r_cf / params.ratio_r - 1))
                beta = await loop.read(A_BETA) / 2**20
                k = plants.loop_gain(params, 16, row["band"], row["fine"], beta)
                worst_k = max(worst_k, abs(k / plants.K_LOOP - 1))
                rec.check(abs(k / plants.K_LOOP - 1) <= 0.08, f"{label}: K within 8% of 0.165",
                          f"K {k:.4f}, R_CF {r_cf:.3f}")
        rec.figure(f"{name}_runs", NOISE_RUNS)
        rec.figure(f"{name}_calibrated", calibrated)
        rec.figure(f"{name}_calibrated_without_replacement", without)
        rec.figure(f"{name}_straddling_pairs", straddles)
        rec.figure(f"{name}_worst_tdc_norm_cycles", worst_cycles)
        rec.figure(f"{name}_worst_lock_cycles", worst_lock)
        rec.figure(f"{name}_worst_r_cf_error_pct", round(100 * worst_r, 2))
        rec.figure(f"{name}_worst_k_error_pct", round(100 * worst_k, 2))
    rec.end()
    assert rec.misses == 0, f"{rec.misses} checks missed"

# enable and soft reset
# --------------------------------------------------------------------------------------------
GATE_WAIT = 2          # reference cycles that oe must be low before en falls
CALIBRATION = tuple(STATES.index(name) for name in ("BAND", "TDC_NORM", "DCO_NORM"))


def check_gate_waits(loop, rec, label, since=0):
    waits = [(k, wait) for k, wait in gate_waits(loop.rows) if k >= since]
    short = [(k, wait) for k, wait in waits if wait is None or wait < GATE_WAIT]
    rec.check(not short, f"{label}: every fall of en after oe low for {GATE_WAIT} cycles",
              f"en fell at {short[0][0]} with oe low {short[0][1]} cycles" if short
              else f"{len(waits)} falls of en")
    return waits


async def relock_from_start(loop, rec, taken, label):
    """Lock again from cycle `taken` (the edge that takes the CTRL write, whose restart comes one
    edge later) through the band search and both normalisations."""
    row = await loop.run(4, until=lambda r: r["state"] != LOCKED)
    rec.check(row is not None and not row["lock"] and not row["oe"],
              f"{label}: out of LOCKED with lock and oe low",
              f"{row['k'] - taken} cycles after the write" if row else "LOCKED held")
    k = await lock_and_hold(loop, rec, 16, label=label, since=taken)
    seen = {r["state"] for r in loop.rows if r["k"] > taken}
    rec.check(all(state in seen for state in CALIBRATION),
              f"{label}: BAND, TDC_NORM and DCO_NORM run again",
              "states " + " ".join(STATES[s] for s in sorted(seen)))
    return k


async def disable(loop, rec, label, cycles=32):
    """enable = 0: oe falls, then en; both stay low with the ring stopped for `cycles`."""
    err = await loop.write(A_CTRL, 0)
    rec.check(err == 0, f"{label}: CTRL write without pslverr", f"pslverr {err}")
    written = loop.k
    rows = [await loop.cycle() for _ in range(cycles)]
    oe_low = next((r["k"] for r in rows if not r["oe"]), None)
    en_low = next((r["k"] for r in rows if not r["en"]), None)
    rec.check(en_low is not None and oe_low is not None,
              f"{label}: oe and en fall within {cycles} cycles",
              f"oe low at {oe_low}, en low at {en_low}, write taken at {written}")
    if en_low is None:
        return None
    # the ring runs on for the code delay of the cycle that en falls in
    after = [r for r in rows if r["k"] > en_low]
    bad = [r["k"] for r in after if r["en"] or r["oe"] or r["lock"] or r["f_mean"] != 0
           or r["state"] != STATES.index("START")]
    rec.check(not bad, f"{label}: START held with en, oe and lock low, the ring stopped",
              f"first bad cycle {bad[0]}" if bad else f"{len(after)} cycles")
    return None if oe_low is None else en_low - oe_low


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def disable_in_lock(dut):
    """enable = 0 written in LOCKED: en falls only after oe has been low for the clock gate's
    wait, and enable = 1 relocks from START as a cold start does."""
    loop, rec = await bring_up(dut, plants.TT, "disable_in_lock", dut._log)
    reset_rows = [r for r in loop.rows if r["k"] < loop.release]
    rec.check(reset_rows and not any(r["en"] or r["oe"] for r in reset_rows),
              "en and oe low in reset", f"{len(reset_rows)} cycles")
    if await lock_and_hold(loop, rec, 16) is not None:
        wait = await disable(loop, rec, "disable")
        if wait is not None:
            rec.figure("oe_to_en_cycles", wait)
            rec.figure("oe_to_en_ns", wait * 4)
        err = await loop.write(A_CTRL, 1)
        rec.check(err == 0, "enable: CTRL write without pslverr", f"pslverr {err}")
        taken = loop.k
        k = await relock_from_start(loop, rec, taken, "relock after enable")
        if k is not None:
            rec.figure("relock_cycles", k - taken)
            await check_gain(loop, rec, 16, label="K after enable")
    check_gate_waits(loop, rec, "whole run")
    finish(loop, rec)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def disable_toggle(dut):
    """From lock: a soft reset keeps the ring running; enable = 0 then 1 inside the gate's wait
    never stops it; a soft reset while disabled keeps it stopped. Each relocks from START."""
    loop, rec = await bring_up(dut, plants.TT, "disable_toggle", dut._log)
    if await lock_and_hold(loop, rec, 16) is None:
        finish(loop, rec)
        return

    # soft reset in lock
    since = loop.k
    await loop.write(A_CTRL, 0b11)
    k = await relock_from_start(loop, rec, loop.k, "relock after soft reset")
    rows = [r for r in loop.rows if r["k"] >= since]
    rec.check(all(r["en"] for r in rows), "soft reset: en held high",
              f"{len(rows)} cycles")
    if k is None:
        finish(loop, rec)
        return

    # enable low for one write, back high before the wait ends
    since = loop.k
    await loop.write(A_CTRL, 0)
    await loop.write(A_CTRL, 1)
    k = await relock_from_start(loop, rec, since, "relock after a short disable")
    rows = [r for r in loop.rows if r["k"] >= since]
    rec.check(all(r["en"] for r in rows), "short disable: en held high", f"{len(rows)} cycles")
    if k is None:
        finish(loop, rec)
        return

    # soft reset while disabled
    wait = await disable(loop, rec, "disable", cycles=8)
    rec.check(wait is not None, "disable: en falls", f"{wait} cycles after oe")
    since = loop.k
    await loop.write(A_CTRL, 0b10)
    rows = [await loop.cycle() for _ in range(16)]
    rec.check(not any(r["en"] or r["oe"] for r in rows) and all(r["state"] == 0 for r in rows),
              "soft reset while disabled: en and oe held low in START",
              f"{len(rows)} cycles from {since}")
    await loop.write(A_CTRL, 1)
    k = await relock_from_start(loop, rec, loop.k, "relock after enable")
    waits = check_gate_waits(loop, rec, "whole run")
    rec.figure("en_falls", len(waits))
    finish(loop, rec)


# --------------------------------------------------------------------------------------------
# overrides
# --------------------------------------------------------------------------------------------
K_OVERRIDE = 0.12      # unlike the calibration's 0.165, so the two are told apart


def override_values(params, n, k_loop):
    """Band, D0, R, r, beta and alpha of a lock at n times the reference, as register words."""
    codes = {band: plants.target_code(params, n, band) for band in range(64)}
    band = min((b for b, c in codes.items() if c is not None), key=lambda b: abs(codes[b] - 512))
    d0 = round(codes[band])
    f = params.dco_frequency(band, d0)
    r = 1 / (f * params.t_res)
    g = (params.dco_frequency(band, 768) - params.dco_frequency(band, 256)) / 512 / f
    beta = k_loop / (n * g * r)
    return dict(band=band, d0=d0, r_cf=round(params.ratio_r * 256), r=round(r * 256),
                beta=round(beta * 2**20), alpha=round(beta * 2**14))


async def gain_in_use(loop, n):
    """K = N g r beta at the locked band and code, with beta as BETA reads."""
    beta = await loop.read(A_BETA) / 2**20
    row = loop.rows[-1]
    return plants.loop_gain(loop.p, n, row["band"], row["fine"], beta)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def override_start(dut):
    """Overrides written while the first search runs and a soft reset: lock from ALIGN at the
    override gains. cal_skip cleared in LOCKED leaves R, r, beta and alpha in use and lock held;
    the next soft reset calibrates and locks at the calibrated gains."""
    loop, rec = await bring_up(dut, plants.TT, "override_start", dut._log)
    words = override_values(loop.p, 16, K_OVERRIDE)
    ovr = 1 | words["band"] << 8 | words["d0"] << 16
    for addr, value in ((A_OVR_R_CF, words["r_cf"]), (A_OVR_R, words["r"]),
                        (A_OVR_BETA, words["beta"]), (A_OVR_ALPHA, words["alpha"]),
                        (A_OVR, ovr)):
        await loop.write(addr, value)
    await loop.write(A_CTRL, 0b11)
    taken = loop.k
    before = {r["state"] for r in loop.rows}
    rec.check(before <= {0, 1}, "overrides set before any calibration since reset",
              "states " + " ".join(STATES[s] for s in sorted(before)))
    k = await lock_and_hold(loop, rec, 16, label="override lock", since=taken)
    seen = {r["state"] for r in loop.rows if r["k"] > taken}
    rec.check(not seen & set(CALIBRATION), "override lock: no calibration state",
              "states " + " ".join(STATES[s] for s in sorted(seen)))
    if k is None:
        finish(loop, rec)
        return
    in_use = {name: loop.rows[-1][name] for name in ("r_cf", "r_tdc", "beta", "alpha")}
    wanted = dict(r_cf=words["r_cf"], r_tdc=words["r"], beta=words["beta"],
                  alpha=words["alpha"])
    rec.check(in_use == wanted, "override lock: R, r, beta and alpha are the overrides",
              f"in use {in_use}, written {wanted}")
    rec.figure("k_override", round(await gain_in_use(loop, 16), 4))

    # cal_skip cleared in LOCKED
    cleared = ovr & ~1
    since = loop.k
    await loop.write(A_OVR, cleared)
    got = await loop.read(A_OVR)
    rec.check(got == cleared, "OVR reads back cal_skip = 0", f"{got:#x}, wrote {cleared:#x}")
    await hold_lock(loop, rec, 16, label="cal_skip cleared")
    rows = [r for r in loop.rows if r["k"] >= since]
    changed = [r for r in rows if {name: r[name] for name in in_use} != in_use]
    rec.check(not changed, "cal_skip cleared: R, r, beta and alpha unchanged in lock",
              f"at {changed[0]['k']}: {({name: changed[0][name] for name in in_use})}"
              if changed else f"{len(rows)} cycles")
    rec.figure("gain_changes", len(changed))

    # the next START calibrates
    await loop.write(A_CTRL, 0b11)
    taken = loop.k
    k = await relock_from_start(loop, rec, taken, "relock after soft reset")
    if k is not None:
        rec.figure("relock_cycles", k - taken)
        await check_gain(loop, rec, 16, label="K calibrated")
        g = await loop.read(A_G_DCO)
        rec.check(g != 0, "G_DCO set by the calibration", f"{g:#x}")
    finish(loop, rec)
