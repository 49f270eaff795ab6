# tdc_vernier: the clear ran down both lines

## 1. Seen

A front-end conversion in loop conditions spent a quarter of its accepted time points in the
Vernier's clear. The launch latches' reset sent a falling edge down each line, through the weak
"clear edge" devices of every stage, and the last node fell 255 ps after clr at tt (347 ps at ss,
196 ps at ff). The simulator held a step of 0.4 to 0.5 ps over the whole stretch, as it does over
the conversion itself.

## 2. Cause

Each stage could only clear once its input had fallen, so the clear was a wave of 25 stage delays
on each line, and the two waves ran at different speeds. The clear devices were sized up to make
the wave shorter (12 and 16 fins), which loaded both lines during the conversion as well.

## 3. Fix

Every stage now clears at once. The launch pull-down of each stage returns through its line's
footer (64 fins on the slow line, 96 on the fast line), and a 4-fin pull-up on each mid node is
gated by clrb, a local inverter of clr. While clr is high the footers are off, every mid rises
without a fight, and every output falls through its own pull-down. The clear-only devices then no
longer set the clear time, so they were made small (2 and 4 fins on the fast line). The lines were
retuned to the same step and bias with the slow stage's hold and pull-down devices (9 and 11 fins)
and the head stage's (16 and 14 fins). The Vernier has 515 transistors (460 before), and the stage
cells have two more pins (clrb, foot).

The footers carry every stage's launch current, but one stage of a line switches at a time, so
each stage sees the same bounce. The stage steps of one conversion stay within 0.1 ps of the
line's mean step, as before.

## 4. Figures

The Vernier alone was run from a scratch deck: res_a, res_b and clr through 200 ohm and two kit
inverters, the register loads of the tdc_mc bench, a residue of 20 ps, then clr. The step, the
stage delays, the clear time and the time points are given below.

| corner | t_res (ps) | tau_s / tau_f (ps) | clear (ps) | points: all / conversion / clear |
|---|---|---|---|---|
| tt before | 2.366 | 7.45 / 5.07 | 255 | 1,145 / 422 / 466 |
| tt after | 2.407 | 6.73 / 4.31 | 52 | 728 / 338 / 82 |
| ss before | 3.245 | 10.18 / 6.91 | 347 | 971 / 337 / 398 |
| ss after | 3.278 | 9.19 / 5.90 | 71 | 632 / 270 / 67 |
| ff before | 1.793 | 5.63 / 3.83 | 196 | 1,273 / 478 / 500 |
| ff after | 1.838 | 5.06 / 3.22 | 40 | 826 / 403 / 98 |

One front-end conversion in loop conditions was run as the loop bench's `conversion()` makes it
(`pll_front` from the saved state of `front_state()`, dt = 0, 5 ps ceiling, chgtol 1e-17), with
ref falling 2 ns after its edge so that `tdc_clr_gen` clears, and on to the next ref edge. The
cost is given in accepted points, iterations and CPU seconds. CPU seconds were read on the shared
machine at a load of 9 to 14 on 8 cores, so they are inflated.

| corner | accepted points | iterations | CPU-s | Vernier conversion | clear |
|---|---|---|---|---|---|
| tt before | 1,836 | 7,060 | 234 | 435 at 0.41 ps | 460 at 0.50 ps |
| tt after | 1,459 | 5,222 | 151 | 354 at 0.49 ps | 88 at 0.77 ps |
| ff before | 2,024 | 7,943 | 254 | 489 at 0.27 ps | 503 at 0.36 ps |
| ff after | 1,628 | 5,914 | 181 | 409 at 0.32 ps | 96 at 0.48 ps |

The lighter lines also shorten the conversion (the last slow node rises 176 ps after res_a at tt,
195 ps before). The quiet stretches at the 5 ps ceiling take about 750 points of each deck and did
not change.

The `tdc` bench at tt read the figures below before and after the change (its run at
wire = 2 was stopped, to leave the machine to the other runs). The same ten conversions took 19%
fewer accepted points and 21% fewer iterations.

| figure | before | after |
|---|---|---|
| fine_step_ps | 2.359 | 2.397 |
| ratio_r | 8.846 | 8.709 |
| gain_zero_ratio | 0.9947 | 0.9961 |
| flat_max_lsb | 1.025 | 1.025 |
| coarse_step_ps | 20.98 | 20.98 |
| range_ps, range_settled, settled | 689.8, 1, 1 | 689.8, 1, 1 |
| prev_code_max | 20 | 19 |
| accepted points (ramp; conversions 0 to 7) | 26,079 (1,038; 2,535 to 2,630 each) | 21,007 (545; 2,015 to 2,119 each) |
| iterations | 100,811 | 79,861 |
| cpu_s (machine loaded) | 4,166 | 3,456 |

At ff, after the change only, the bench read a fine step of 1.838 ps, ratio_r 8.306, a gain through
zero of 0.9977, a widest step of 1.040 LSB, a coarse step of 15.28 ps and a range of 504.3 ps,
settled, in 23,326 accepted points and 90,015 iterations (3,316 CPU-s, loaded). The clean-clone CI
run before the change had read 1.79 ps, 0.996 and 1.04 LSB at ff.

The mismatch figures of the new Vernier come from the `tdc_mc` bench's own script at tt, run outside
`signoff` with the two stage pins tied off in its arbiter circuit (section 5) and one worker: 12
seeds, delvtrand of 0.020 V for one fin. A DNL of 0.265 LSB was quoted for the bench before the
change; that run was not repeated here.

| figure | value |
|---|---|
| dnl_max_lsb | 0.252 |
| inl_max_lsb | 0.367 |
| lsb_ps | 2.402 |
| step_sigma_lsb | 0.041 |
| threshold_diff_sigma_lsb | 0.085 |
| dnl_nominal_lsb | 0.011 |
| cpu_s | 640 |

## 5. Open

The `tdc_mc` bench drives and loads each arbiter with the stage cells (`tdc_vernier_sst`,
`tdc_vernier_fst`) on four pins, so it needs the two new pins there (clrb tied to vdd, foot to vss)
before it runs on this Vernier. The quiet stretches at the 5 ps ceiling are now the largest share of
a conversion's points. In the Vernier's own conversion the lines still run all 25 stages after the
fast edge has overtaken the slow one, at stage 6 in the conversion at dt = 0 (tt). Stopping both
lines a few stages after that point would save about 200 of a conversion's points at tt without
changing the code, since an arbiter that sees no edge reads 0, as it does when the fast edge leads.
The `tdc` bench and the model read the lags at every node, so that change needs them first.

## 6. Runs

Schematic netlists of this branch and of the commit before the change, ngspice 45 on one thread,
development runs on the shared 8-core machine at a load of 9 to 14. Scratch decks as above; the
`tdc` bench by `signoff sim signoff/pll.toml tdc --corner tt` and `--corner ff`.
