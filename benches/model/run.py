#!/usr/bin/env python3
# ============================================================================================
# run.py: model bench, fitted at its corner
# ============================================================================================
from __future__ import annotations

import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
import calibration  # noqa: E402
from angletick import fit, jitter, slots  # noqa: E402
from angletick.model import (Ctrl, LoopLogic, ModelError, Plant, bandwidth,  # noqa: E402
                             lz_bandwidth, lz_closed, lz_gain_for)
from angletick.spice import SpiceError  # noqa: E402
from angletick.tdc_transfer import TransferError, widest_code  # noqa: E402
from ring_noise import RingNoiseError, ring_noise  # noqa: E402

N_HIGH = 16
F_OUT = 4.0e9
MOD_PS = 10.0                  # reference phase modulation for the model's own response
# The TDC quantises, so a small modulation sees a partly bang-bang detector, whose gain depends on
# where the lock point sits between thresholds. The row is judged at MOD_PS (about 4 LSB); these
# amplitudes are printed beside it only.
SIDE_PS = (2.0, 20.0)


def cpu_now():
    """CPU seconds of this process and of its children waited for so far."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        u = resource.getrusage(who)
        total += u.ru_utime + u.ru_stime
    return total


def emit(figs):
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)


# --------------------------------------------------------------------------------------------
# the model's own response
# --------------------------------------------------------------------------------------------
def response(params, cal, amplitude_ps=MOD_PS):
    """Bandwidth and peaking from the model's response to a small reference phase modulation
    of amplitude_ps, in lock at N = 16 with the registers that the logic set."""
    band, preset = int(cal["band"]), int(round(cal["code_locked"]))

    def make():
        plant = Plant(params)
        plant.start_running(band, preset, N_HIGH, 0.0)
        logic = LoopLogic(cal["r_cf"], cal["offset"], cal["beta"], cal["alpha"], preset)
        return plant, logic, Ctrl(band=band, n=N_HIGH)

    f3, peak, freqs, gains = bandwidth(make, amplitude_ps * 1e-12)
    return f3, peak, freqs, gains


def main():
    # the loop bench is CI's long pole, so the model's runs queue behind its runs
    slots.PRIORITY = 2
    work = blocks.SD
    out = {}

    # block measurements and the fit
    m = calibration.measure()
    params, tdc_fit = calibration.fitted(m)
    (work / "params.json").write_text(fit.dump(params))
    tune, div = m["tune"], m["div"]
    with open(work / "dco_points.txt", "w") as fh:
        fh.write("# band code f_hz, transistor DCO points of the fit (written by benches/model/run.py)\n")
        points = [(b, 512, f) for b, f in tune["anchors"].items()] + [(0, 1023, tune["f_max"])] + [
            (tune["band"], c, f) for c, f in tune["points"]]
        fh.writelines(f"{b} {c} {f:.6e}\n" for b, c, f in sorted(points))
    out.update(fit_band=tune["band"], fit_d0=tune["d0"], fit_g_ppm=tune["g"] * 1e6,
               fit_f_max_ghz=tune["f_max"] / 1e9, fit_t_res_ps=params.t_res * 1e12,
               fit_ratio_r=params.ratio_r, fit_step_zero_ps=tdc_fit["step_zero"] * 1e12,
               fit_gain_zero=tdc_fit["gain_zero"], fit_zero_j=m["tdc"]["zero"][1],
               fit_zero_f=m["tdc"]["zero"][2], fit_div_delay_ps=div["delay"] * 1e12,
               fit_div_restart_ns=div["restart"] * 1e9, fit_div_fmax_ghz=div["f_max"] / 1e9,
               fit_code_delay_ps=params.code_delay * 1e12, fit_clr_delay_ps=params.clr_delay * 1e12,
               cpu_s_blocks=m["cpu"], cpu_s_conversion=m["tdc"]["cpu_per_conversion"])
    # the TDC through zero, from the five near-zero conversions
    out.update(gain_zero_ratio=tdc_fit["gain_zero"],
               flat_max_lsb=widest_code(m["tdc"]["sweep"], tdc_fit["t_res"]))
    emit(out)
    shown = set(out)

    # the logic's calibration, lock and relock
    cpu0 = cpu_now()
    cal, missed, ended = calibration.calibrate(params, work / "logic")
    emit({f"cal_{k}": float(v) for k, v in cal.items()})
    emit(dict(cal_misses=len(missed)))
    calibration.judge(cal, missed, ended)
    out.update(lock_time_us=cal["lock_time_us"],
               relock_time_us=max(cal["relock_time_us_down"], cal["relock_time_us_up"]))

    # own response, L(z) beside it
    f3, peak, freqs, gains = response(params, cal)
    k_rtl = N_HIGH * cal["g_dco"] * cal["r_tdc"] * cal["beta"]
    bw_lz, peak_lz = lz_bandwidth(k_rtl, cal["alpha"] / cal["beta"], params.t_ref)
    k_eff = lz_gain_for(f3, cal["alpha"] / cal["beta"], params.t_ref)
    out.update(bw_mhz=f3 / 1e6, peaking_db=peak, bw_lz_mhz=bw_lz / 1e6, peaking_lz_db=peak_lz,
               k_rtl=k_rtl, k_response=k_eff, div_headroom=div["f_max"] / tune["f_max"])

    # bandwidth against amplitude, figures only
    for amp in SIDE_PS:
        try:
            f3_side, peak_side, _, _ = response(params, cal, amp)
        except ModelError as exc:
            print(f"bandwidth at {amp:g} ps undecided: {exc}", flush=True)
            continue
        out[f"bw_mhz_{amp:g}ps"] = f3_side / 1e6
        out[f"peaking_db_{amp:g}ps"] = peak_side
    # Jitter: the ring's noise at the locked band and code, shaped by L(z) at the gain that
    # gives the model's own bandwidth, so the gain through zero is in it.
    band, code = int(cal["band"]), int(round(cal["code_locked"]))
    step = (params.dco_frequency(band, 768) - params.dco_frequency(band, 256)) / 512
    ring = ring_noise(blocks.HEADER, blocks.NETLIST, blocks.VDD, band, code, work / "jitter",
                      fine_hz_per_code=step, f_guess=F_OUT, rest=tune["rest"])
    a_over_b = cal["alpha"] / cal["beta"]
    est = jitter.estimate(ring, lambda f: lz_closed(k_eff, a_over_b, f, params.t_ref), F_OUT,
                          1 / params.t_ref, params.t_res, step)
    out.update(jitter_ps=est["total_ps"], **{f"jitter_{k}_ps": v for k, v in est["parts_ps"].items()},
               dco_l_1mhz_dbc=ring["l_1mhz_dbc"], ring_l_1mhz_dbc=ring["ring"]["l_1mhz_dbc"],
               dco_corner_khz=ring["corner_hz"] / 1e3, cpu_s_jitter=ring["cpu_s"])
    with open(work / "phase_noise.txt", "w") as fh:
        names = list(est["spectra"])
        fh.write(f"# f_hz {' '.join(names)} total, L(f) in dBc/Hz at {F_OUT / 1e9:g} GHz, "
                 "an estimate (written by benches/model/run.py, model)\n")
        parts = " ".join(f"{est['parts_ps'][n]:.4f}" for n in names)
        fh.write(f"# jitter_ps {parts} {est['total_ps']:.4f}\n")
        for i, f in enumerate(est["freq_hz"]):
            row = [10 * np.log10(est["spectra"][n][i]) for n in names] + [10 * np.log10(est["total"][i])]
            fh.write(f"{f:.6e} " + " ".join(f"{x:.3f}" for x in row) + "\n")

    with open(work / "response.txt", "w") as fh:
        fh.write("# f_hz gain (written by benches/model/run.py, model)\n")
        fh.writelines(f"{f:.6e} {g:.6f}\n" for f, g in zip(freqs, gains))
    # the children's figure holds the ring's ngspice runs, which cpu_s_jitter counts
    out["cpu_s_model"] = cpu_now() - cpu0 - out["cpu_s_jitter"]
    out["cpu_s"] = m["cpu"] + out["cpu_s_model"] + out["cpu_s_jitter"]
    emit({k: v for k, v in out.items() if k not in shown})
    return 0


if __name__ == "__main__":
    calibration.exit_with("model", main, (SpiceError, ModelError, RingNoiseError, jitter.JitterError,
                                          TransferError))
