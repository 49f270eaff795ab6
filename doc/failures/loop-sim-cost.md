# Loop bench: the transistor runs cost ten times the plan's estimate

**Seen.** The first cut's loop bench calibrated on transistors for 4,505 CPU-s at tt, and its runs
(a) and (b) gave no reference cycle in 13 CPU-min each, so `lock_typical` could not be met in CI.
A front-end conversion (pfd, cal_mux, tdc, 2,169 transistors, a supply ramp per conversion, a fixed
1 ps step) cost 95..117 CPU-s. Figures from development runs on the schematic, tt.

**Cause.** Every BSIM-CMG instance is evaluated at every time point (about 9 us an evaluation and
3.2 Newton iterations a point, so the front end costs about 85 ms a point). Development runs here
(schematic, tt, a shared 8-core machine) located the points:

| what | time points | note |
|---|---|---|
| supply ramp, first 1.2 ns | 1,228 at a fixed 1 ps step | 106 CPU-s; now paid once a corner |
| quiet front end, 2 ns | 137 | chgtol 1e-17, 20 ps ceiling |
| one conversion and its clear, first cut | 2,329 (673 rejected) | 225 CPU-s for a 4.6 ns cycle |
| the same with the logic by d_cosim | 5,664 (1,728 rejected) | 474 CPU-s; any XSPICE instance costs this, see below |
| one conversion after the lean front end | about 1,940 (1,380 accepted) | 141 CPU-s; Vernier about 440 points at 0.4 ps steps, clear about 600 |

The step cannot simply grow. With the kit's flip-flops in the front end, chgtol 3e-17 and above
ends in "Timestep too small" on the first conversion or the clear, with trap and with gear; with
the ring running, a maximum step of 3 or 5 ps ends in NaN on a kit buffer.

**Fix.** Several changes, each measured:

- A saved state. The front end is ramped once a corner and its node voltages after one clear
  start every later front-end run with `.ic` (device-internal nodes are left to settle); run (b)
  starts from the same state and a running ring's voltages, not from 0 V.
- Leaner and quieter blocks: the coarse line stops past the last tap that can be selected, the
  clear generator is 28 own transistors instead of ten kit hold buffers, the Vernier lost its
  three prefix stages (460 transistors, was 564).
- Block measurements in parallel workers instead of the 75-minute calibration: four DCO points,
  the front-end state, five TDC readings from the cleared state, the ring state and the divider's
  restart.
- Run (a) steps one reference cycle at a time. Each conversion runs on transistors from the
  cleared state that the clear pulse restores, and loop_core (Icarus) takes every reading so far
  and sets the next code. The clear and the quiet time, more than half of a continuous cycle's
  points, are not simulated again each cycle, and the logic's bridges are gone from the run.

- Run (b) was also cut into reference cycles, each segment started from every node voltage
  of the segment before. It failed: the devices' internal nodes take no `.ic` and restart from
  0 V, and the ring lost about 1.4 DCO periods at each restart (e = 147 LSB one cycle after a
  restart that started at e = 0).
- Run (b) with the logic by d_cosim took 8,088 time points (2,493 rejected, 541 CPU-s) for its
  first 3.5 ns, against 3,294 (669 rejected, 231 CPU-s) with the fine code held by sources. The
  count stayed the same with the logic's 65 inputs tied low (8,088), with its outputs left
  unconnected (8,057), and with d_cosim gone and a single adc_bridge on ref driving a
  d_inverter (7,982), or an adc_bridge on a constant node driving a dac_bridge (8,000): any
  XSPICE event-driven instance in the deck costs the run about 2.5 times its points, whatever
  it does. Run (b) now holds none. It is one continuous transient that the bench steps through
  ngspice's pipe mode: the run stops at each TDC register instant, where the bench reads the
  TDC and runs loop_core in Icarus over every reading so far, as run (a) does, and at each fine
  register instant, where it alters the sources of the fine register's outputs. The stops add
  two time points a cycle.

**Still over budget.** See `signoff/pending` for the figures of the clean-clone CI run; the
conversion (budget 15 CPU-s at tt) and runs (a) and (b) (20 CPU-min each) remain above their
budgets, mostly in the Vernier's conversion and in the ring's 2 ps step.

## Run (b), before and after

Run (b) was measured on short pieces of itself: run_b called on the saved states, presets and
divider restart of one set of the loop bench's block measurements (development runs, schematic,
tt), with `rusage all` at each stop and every accepted time point sorted into three windows.
The conversion window is ref rising at the pfd to 1.5 ns after, the clear window the 0.6 ns
after ref falls, and the ring window the rest. The machine ran at a load of 12 to 14 on 8 cores,
so CPU seconds read about twice those of a quiet machine. Points are the figure to compare.

The first piece ran four reference cycles (18.55 ns, the step at cycle 1) at the 2 ps ceiling,
with the fine register driven without kit buffers:

| window | accepted points | simulated time | mean step |
|---|---|---|---|
| ring | 4,811 | 8.45 ns | 1.76 ps |
| conversion | 5,960 | 7.60 ns | 1.28 ps |
| clear | 2,637 | 2.50 ns | 0.95 ps |
| all | 13,410 (3,346 rejected) | 18.55 ns | 1.38 ps |

It took 55,494 Newton iterations. Of ngspice's 2,637 s in the analysis, the device load took
1,873 s, the sparse factor 453 s and the solve 183 s. The conversions and clears hold about two
thirds of the points, so the ring's ceiling alone cannot bring run (b) within 20 CPU-min: with
no ring point at all the conversions would still cost about 1,700 CPU-s at the clean-clone CI
run's rate.

| setting (tt, first 6.54 ns: two conversions, a clear, the first reading) | accepted | rejected | result |
|---|---|---|---|
| 2 ps, chgtol 1e-17, trap | 4,683 | | runs |
| 3 ps, chgtol 1e-17, trap | 4,202 | 1,528 | runs, 10% fewer points |
| 5 ps, chgtol 1e-17, trap | | | stopped at 1.128 ns |
| 5 ps, chgtol 3e-18, trap | | | no stop within 445 CPU-s |
| 5 ps, chgtol 1e-17, gear | | | no stop within 845 CPU-s |
| 3 ps, chgtol 1e-17, trap, KLU | 4,217 | 1,555 | runs, 555 CPU-s |

Against the 2 ps run over the same 6.54 ns, the 3 ps run read the same e at cycle 0
(-0.043 LSB), a DCO period 0.015 ps longer (249.956 against 249.941 ps, 60 ppm), and its first
divider edge 0.26 ps later (0.1 LSB).

At ff (its own block measurements, band 20, preset 297) the piece stopped at 3 ps and ran at
2 ps with KLU: over its first 6.61 ns it took 5,570 accepted points (1,872 rejected, 24,657
iterations), 19% more than tt at 2 ps over the same span. The ring window took 1,917 points
at a mean step of 1.50 ps, the conversions 2,833 at 1.07 ps and the clear 818 at 0.86 ps.
Both attempts together cost 825 CPU-s, on a machine at a load of about 5.

The one further lever that `rusage` shows is the sparse solver. With `.option klu` the same
3 ps piece spent 62 s in the factor and 16 s in the solve, against 174 s and 72 s, and 805 s
in the analysis against 1,034 s (elapsed times, as this ngspice reports them; 22% less), with
the same points within 0.4% and its DCO edges within 0.03 ps of the run without it. It cost
555 CPU-s for its 6.54 ns.

Run (b) now takes KLU and keeps 2 ps, since 3 ps stopped at ff (doc/failures/loop-b-ring-step.md),
with 1.5 ps as its retry, and runs at tt, ss and ff beside run (a). It prints its accepted and
rejected points, iterations and ceiling (`b_points`, `b_rejected`, `b_iterations`,
`b_tmax_ps`) beside `b_cpu_s`. The factor and solve were a quarter of the 2 ps piece's analysis
and KLU cuts them by about two thirds, so at the clean-clone CI run's rate run (b) at tt would
cost about 2,200 CPU-s, still above its 1,200. Most of the rest is the conversions and clears,
which the front end's own conversion budget governs.

## CI, before and after

The benches' costs in two clean-clone CI runs are given below, before this round of changes
(9c1f6d1, and c3286b6 where that run lacks the figure) and after (6ac7962: the `tdc` bench's six
conversions, the Vernier's parallel clear, the coarse line's hold cells at a 20 ps ceiling, KLU
in every transistor deck of the benches, run (b) without kit buffers on the fine bits). The
after-run started every sign-off run at once and ran at a load of 20 to 45 for its first 40 min.
Its CPU-s were first read as twice a quiet machine's, but that does not hold (next section).
Accepted time points are given where a bench prints them.

| run (CPU-s, tt / ss / ff) | before | after |
|---|---|---|
| `tdc` bench | 1,938 / 1,641 / 2,065 (c3286b6) | 3,095 / 2,874 / 3,258 |
| `tdc` bench, accepted points at tt | 26,079 (development run) | 10,482 |
| one conversion in the loop's blocks | 67 / 67 / 100 (c3286b6) | 85 / 58 / 100 |
| loop block measurements | 1,415 at tt | 1,396 / 1,152 / 1,702 |
| run (a), 32 cycles | 1,696 / 1,318 / 1,725 (c3286b6) | 2,182 / 1,977 / 2,674 |
| run (b), tt | 3,111 | 3,453 (30,124 accepted points) |
| model bench | 1,164 / 1,051 / 1,281 | 1,221 / 1,115 / 1,660 |
| `tdc_mc` | 423 (319a107) | 784 |
| `dco`, `div`, `outbuf` at tt | 88, 63, 21 (c3286b6) | 197, 142, 51 |
| CI wall time, CPU time | 81 min, 500 CPU-min | 69 min 29 s, 471 CPU-min |

Run (b) ran at tt only in both. In development runs on a less loaded machine a run (a)
conversion took 806 time points (accepted and rejected) at tt and 937 at ff after the changes,
against 950 and 1,094 with the coarse line's fix alone and 1,247 before it (ff), so the front
end's own cost fell by about a quarter, which the CI figures above do not show.

## CPU seconds under load

The CI runs were taken to read CPU-s about twice a quiet machine's, because the `dco` deck read
197 CPU-s at tt in the run of 6ac7962 against 88 in the run of c3286b6 with its circuit
unchanged. Runs made on this machine since then (schematic, tt) do not bear that out:

| run | CPU-s (user) |
|---|---|
| `dco` bench alone, load below 1 | 202 |
| `div` bench's deck alone | 145 |
| the same deck, 8 copies at once on 8 cores | 159 each (153 to 163) |
| the same deck, 24 copies at once on 8 cores | 165 each (161 to 171) |
| `tdc` bench, wire 1 and wire 2 side by side, load 8 to 10 | 1,154 and 1,071 (14,381 and 13,982 accepted points) |

For this small deck (about a hundred transistors), running three times as many simulations as
cores costs each about 14% more CPU time, not twice as much. The `dco` deck's 88 and 197 CPU-s
therefore came from different machines, or from the same machine under other tenants' load. The
large decks behave otherwise. The `tdc` bench read 3,095 CPU-s at tt in the run of 6ac7962
against 1,154 here for about the same points, and in the clean-clone CI run of 06ac0fa, at a load
of 36 to 42, run (b) had made one reading after 11.4 min of its own CPU (98% of a core),
where a development run of the same deck at a load of 8 to 11 had reached its fourth in 9.5 min.
A deck of 1,500 BSIM-CMG instances does not fit a core's own cache, so it loses more to the other
jobs on the machine than the small deck does. Holding the simulations running at once near the
core count is therefore still the lever to try on CI's wall time; it was not built in this
version. Accepted time points and Newton iterations are the figures to compare between runs.

## Simulation slots and shared block measurements

Two changes followed from the section above, and let run (b) run at every corner.

- **Simulation slots.** Every ngspice run of the benches waits for one of a fixed number of slots,
  the cores and a quarter more (10 on 8 cores), before it starts (`angletick/slots.py`). A run
  that Python starts takes its slot before it starts; a deck bench's run calls
  `benches/slot.py` from the first line of its control block and waits there idle, uncounted.
  Waiting runs are served by priority, then by arrival: the loop bench and the mismatch bench
  first, then the model bench and the short deck benches, then the `tdc` bench's six long runs.
  A deck below the top priority waits 30 s before it queues, because every sign-off run starts
  at once and the decks reach their control blocks before the loop bench asks for its first runs
  (in a first CI attempt the six `tdc` runs took six of the ten slots at once and held them for
  about 15 min, while the loop bench's block measurements at ff waited). The count is of every ngspice process on the
  machine, so runs that do not queue (a unit test's, another user's) take slots too.
- **One set of block measurements a corner.** The loop and model benches made the same block
  measurements (seven front-end conversions, seven DCO points, the div deck, the DAC's rest
  point) at each corner, 1,269 and 1,009 CPU-s at tt in the clean-clone CI run of 06ac0fa. The
  first of the two to ask now makes them and the other reads them (`blocks_measured_here`).
  The set's runs queue at the loop bench's priority whichever bench makes it. In
  a development run of both benches at tt (commit 546e391, schematic) the model bench took
  548 CPU-s in all, since the loop bench had made the set (567 CPU-s).

The model bench no longer lowers its CPU priority, because it may make the set that the loop
bench waits for. Run (b) at ss (development run of 39b61ea, schematic, at a load of 15 to 19)
took 1,377 CPU-s for 26,783 accepted points at 2 ps, and locked. At ff the 2 ps run stopped on a
band input at 11.6 ns and ran again at 1.5 ps, so run (b) starts at 1.5 ps at ff. On the present
circuits 2 ps ran through at ff but cost as much as 1.5 ps (doc/failures/loop-b-ring-step.md).

The clean-clone CI run of 96a47bd, with run (b) at every corner, is set beside the run of 06ac0fa
(run (b) at tt only) in the following table (CPU-s, tt / ss / ff).

| run | 06ac0fa | 96a47bd |
|---|---|---|
| `tdc` bench | 2,927 / 2,720 / 3,055 | 816 / 712 / 1,053 |
| one conversion in the loop's blocks | 73 / 66 / 117 | 37.5 / 31.6 / 52.0 |
| loop block measurements | 1,269 / 1,206 / 1,882 | 667 / 530 / 792 (one set a corner) |
| model bench | 1,120 / 1,021 / 1,611 | 563 / 515 / 728 (the set included) |
| run (a), 32 cycles | 2,058 / 1,745 / 2,274 | 990 / 859 / 1,222 |
| run (b) | 3,191 at tt | 1,561 / 1,237 / 2,258 |
| `dco` | 287 / 302 / 283 | 101 / 109 / 114 |
| CI wall time, CPU time | 62 min 15 s, 443 CPU-min | 50 min 11 s, 263 CPU-min |

The load stayed near 10 on 8 cores. Run (b) started 8 to 9.5 min into the run at every corner,
and the one at ff (1.5 ps, 43,355 accepted points) was the long pole at about 38 min; the faults
check then took 144 s.
