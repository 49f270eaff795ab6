# angletick

angletick is a core-clock all-digital PLL for the CPU cluster of a mobile application processor,
on ASAP7 (predictive 7 nm FinFET) at 0.7 V ±5%, −40..125 °C: 250 MHz in, 2.5..4.0 GHz out at the
40 fF input of the clock-distribution root driver, integer N = 10..16, loop bandwidth about
10 MHz. A PFD feeds a coarse/fine Vernier TDC; a digital PI filter, whose gains the loop sets
itself from what it measures on its own TDC and DCO (the TDC codes in one DCO period r, the
coarse/fine weight R and the DCO's fine gain g give beta = K/(N·g·r)), drives a three-stage ring
DCO tuned by switched-capacitor bands and a binary current DAC, whose mirror gates are low-passed
and kept biased while the DCO is off; a TSPC divider closes the loop and
an inverter-chain buffer behind a glitch-free clock gate drives the output.
The datasheet is [`doc/datasheet.md`](doc/datasheet.md), built by `make datasheet` from `doc/datasheet/` and `rtl/adpll_regs.rdl`.

The project needs the sign-off tool **`signoff`** (installed on the design machines and in CI;
`signoff help`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off. Until every
row of the specification is met and every part built, the verdict is SIGNOFF OPEN, with each open
item listed in `signoff/pending`.

## Set-up and test

    make lock      # the loop locking at tt from a fresh checkout: its rows, figures and lock plot
    make test      # unit tests (pytest) and the bring-up routine beside `signoff run signoff/pll.toml`, whole

Both first do the set-up (`make setup`: the Python package with its test and register extras, the leaf cells'
netlists, the loop logic). The tools themselves (ngspice, xschem, Icarus Verilog, Yosys, OpenSTA, g++, signoff)
come with the design machine. `make lock` runs the loop bench alone at tt (`signoff sim
signoff/pll.toml loop --corner tt --out build/lock`: block measurements, the model's calibration,
runs (a) and (b)), prints the loop's rows with their limits and the figures of runs (a) and (b),
and draws run (a)'s lock transient into `doc/img/loop_a_lock.png`. On a clean clone with an empty
HOME and a fresh venv at `ANGLETICK_SIM_CAP=3` it took 41 min of wall time and 67 CPU-min, and
met every loop row at tt (development run of 57970c7, schematic). `.ci/run` installs the apt
packages it uses, runs `make test` with an empty HOME, and prints `signoff/pending`, the CI wall
time and its CPU time.

Every ngspice run of the benches waits for one of a fixed number of simulation slots (the cores
and a quarter more; `ANGLETICK_SIM_CAP` sets another number), because a large deck costs up to
three times its CPU time on an overloaded machine. The loop bench's runs at ff (its block
measurements, calibration and run (b), the long pole) go first, then the loop bench at the other
corners, the mismatch bench and the model bench, then the deck benches, and the `tdc` deck last.
The slots' state is kept in `build/slots` (`ANGLETICK_SLOTS` names another folder); a bench run
alone by `signoff sim` without it uses the folder `slots` in its own output. Only the runs
admitted there are counted, and a run that died leaves nothing that can hold up the others. The
loop bench also raises its CPU priority where it may (as root in CI).

Other targets: `make flow` and `make flow-plot` (the logic's layout, below), `make crossings` (each block's deck bench at the crossings of the corners,
outside CI, about 1 CPU-h; results in `doc/crossings.md`), `make cosim-demo`
(the loop logic inside ngspice by d_cosim at tt, ss and ff), `make synth-check` and
`make synth-ctrl` (Yosys on the loop logic and on the whole control logic), `make bringup`
(the C++ bring-up routine built with g++ and run against the control logic and the model at tt),
and `make regs-gen` (the C header `include/adpll_regs.h` and the register table `doc/regs.md`
from `rtl/adpll_regs.rdl` by PeakRDL, which `pip install -e '.[regs]'` installs).

## Block diagram

```
 ref ──► refbuf ─┬──────────────►┌─────┐ start,stop ┌─────────┐ start,stop ┌────────────────────────┐
 250 MHz         │               │ PFD ├───────────►│ cal_mux ├───────────►│ TDC: coarse, 40 cells  │ q_c[39:0]
                 │   div ───────►│     │ lead       │ (cal:   │            │ residue select, m = 4, │────┐
                 │               └─────┘───────┐    │ 2 ckv   │◄── ckv     │ Vernier 24 stages      │ q_f[23:0]
                 │  clr (ref fall + ~200 ps) ──┼───►│ edges)  │            └────────────────────────┘────┤
                 │  ┌──────────────── logic (SystemVerilog, clocked by ref) ◄─────────────────────────┘
                 └─►│ TDC register (ref falling) ─► e = ±(q_c·R + q_f − 3) ─► PI ─► fine code (ref rising)
                    │ sequencer · band search · normalisation (r, R, g, D0) · lock detect · APB registers
                    └────────┬───────────────────────────────────────────────────────────────
                     fine[9:0], band[5:0]                                      n[4:0], div_rst, oe
                             ▼                                                     ▼
                 ┌─────────────┐ vr ┌──────────────────┐ ckv ┌─────────────────────────┐
                 │ dco_dac 10b ├───►│ dco_ring 3 inv,  ├──┬─►│ divider: 4 TSPC ÷2/3    ├──► div
                 └─────────────┘    │ 6b caps, restorer│  │  └─────────────────────────┘
                                    └──────────────────┘  └─► outbuf: clock gate, taper ──► clk_out (40 fF)
```

Leaf cells are xschem schematics in `xschem/` (`pfd`, `cal_mux`, `tdc_coarse`, `tdc_sel`,
`tdc_vernier`, `dco_ring`, `dco_dac`, `div23`, `outbuf`); the levels above them (`tdc`, `dco`,
`divider`, `pll_front`, `pll_top`) are hand-written SPICE in `spice/`; block benches and the loop
bench in `benches/`; the control logic in `rtl/` (`adpll_ctrl` and its parts, the register
source `adpll_regs.rdl`), the loop logic's d_cosim wrapper and Icarus benches in
`benches/cosim/`, and the logic's self-checking bench (cocotb around the model) in
`benches/logic/`; the edge-by-edge model `angletick/model.py` beside the measurements in
`angletick/`; tests in `tests/`; the design review table in `doc/design_review.rst`; design
failures met on the way in `doc/failures/`.

## Results

From the clean-clone run of `.ci/run` on commit 82172da (2026-12-23, inside a fresh
`python3 -m venv` with an empty HOME; CI wall time 56 min 45 s, CI CPU time 422 CPU-min,
977 unit tests passed, bring-up passed, spec 28 of 29 items passed). In that run the faults
check stopped on the DCO fault's patch, which was written for the earlier band capacitors, so
2 of its 3 faults were caught and the verdict was SIGNOFF FAIL. Commit 0a54724 rewrites the patch
for the 5.5 fF band unit, and a development run of the `dco` bench at tt with it applied read
`dco_band_overlap` at -627.7%, a miss. The figures of the analog rows are from the schematic
(pre-layout netlists with estimated wire loads), none from an extracted layout; the model rows
are the model fitted to that run's own block measurements; the three logic rows are from the
logic bench, the RTL in Icarus around the model, and the three flow rows from the stock OpenROAD
flow's routed layout of the logic. The table is the one `signoff run` wrote
(build/signoff/pll/spec/table.md); rows not met are open and listed, with their reasons, in
`signoff/pending`. The last five rows are the project's own: the DCO's top at the slow-cold
crossing and its bottom with fast devices at 125 °C and 0.735 V (`doc/crossings.md`), and the
output buffer when the ring stops after `oe` falls.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, lowest band and fine code (transistors) | at most 2.5 | 1.8225 | GHz | ff | 1.0141 | 1.8225 | met on the schematic |
| DCO highest frequency, highest band and fine code (transistors) | at least 4 | 4.8144 | GHz | ss | 4.8144 | 7.7431 | met on the schematic |
| least overlap of adjacent bands, in % of a band's span (transistors) | at least 10 | 37.814 | % | ss | 37.814 | 48.99 | met on the schematic |
| fine Vernier step (transistors) | at most 4 | 3.2657 | ps | ss | 1.8429 | 3.2657 | met on the schematic |
| worst TDC DNL over the mismatch seeds (transistors) | at most 0.5 | 0.30417 | LSB | tt | 0.30417 | 0.30417 | met on the schematic |
| fine Vernier step with every wire load doubled (transistors, report) | at most 4 | 3.5998 | ps | ss wire=2.0 | 1.9527 | 3.5998 | met on the schematic (stretch) |
| highest input frequency divided right at N = 10 and N = 16 (transistors) | at least 5 | 10.25 | GHz | ss | 10.25 | 21.75 | met on the schematic |
| clock duty cycle at the 40 fF root-driver input, 4.0 GHz (transistors) | at least 45, at most 55 | 50.822 | % | tt | 50.574 | 50.822 | met on the schematic (stretch) |
| closed loop reaches and holds lock (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| closed loop reaches and holds lock at every corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| static phase error at the PFD inputs, no trim (closed loop, transistors) | at most 15 | 4.1507 | ps | ff | 1.3454 | 4.1507 | met on the schematic |
| reference spur at the clock output (closed loop, transistors) | at most -30 | -66.387 | dBc | tt | -66.387 | -66.387 | met on the schematic |
| model against transistors on the loop's phase-step response | at most 20 | 10.217 | % | ff | 3.8027 | 10.217 | met on the schematic |
| closed-loop -3 dB bandwidth after normalisation (model) | at least 8, at most 12 | 8.947 | MHz | ff | 8.947 | 9.8883 | met on the schematic |
| jitter-transfer peaking after normalisation (model) | at most 1.5 | 0.73999 | dB | ff | 0.16612 | 0.73999 | met on the schematic |
| lock time from reset release, band search and normalisation included (model) | at most 2 | 1.164 | us | ff | 1.1 | 1.164 | met on the schematic |
| relock time after a divide-ratio write, 4.0 to 2.5 GHz and back, worst (model) | at most 2 | 1.196 | us | ss | 1.132 | 1.196 | met on the schematic |
| divider's highest working input over the DCO's highest frequency, same corner | at least 1.1 | 2.1273 |  | ss | 2.1273 | 2.8084 | met on the schematic |
| integrated jitter 10 kHz to 125 MHz at 4.0 GHz, estimate from .noise and ISF (model) | at most 5 | 1.3196 | ps | tt | 1.2802 | 1.3196 | met on the schematic |
| integrated jitter, stretch (model) | at most 4 | 1.3196 | ps | tt | 1.2802 | 1.3196 | met on the schematic (stretch) |
| whole-loop power at 4.0 GHz (transistors and synthesised logic) | at most 32 | 1.7879 | mW | tt | 1.7879 | 1.7879 | met on the schematic |
| whole-loop power, stretch | at most 20 | 1.7879 | mW | tt | 1.7879 | 1.7879 | met on the schematic (stretch) |
| failed checks of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run: cold lock, frequency change, calibration that can't succeed, loss of lock, registers | at least 5 | 25 |  | tt | 25 | 25 | met |
| output bits still unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate (stock OpenROAD flow) | at least 0 | -1.0425 | ns | tt | -1.0425 | -1.0425 | missed |
| worst hold slack, slow and fast corners, 5% derate (stock OpenROAD flow) | at least 0 | 0.0265 | ns | tt | 0.0265 | 0.0265 | met |
| violations left after detailed routing (stock OpenROAD flow) | at most 0 | 0 |  | tt | 0 | 0 | met |
| DCO highest frequency at ss, -40 C, 0.665 V (transistors) | at least 4 | 4.148 | GHz | ss temp=-40 vdd=0.665 | 4.148 | 4.148 | met on the schematic |
| DCO lowest frequency at ff, 125 C, 0.735 V (transistors) | at most 2.5 | 2.2137 | GHz | ff temp=125 vdd=0.735 | 2.2137 | 2.2137 | met on the schematic |
| narrowest clk_out pulse from oe's fall through the ring's stop, in DCO periods (transistors) | at least 0.45 | 0.4947 |  | tt | 0.4947 | 0.4969 | met on the schematic |
| clk_out rising edges after the clock gate closed, through the ring's stop (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| clk_out left high after the ring's stop (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

In the run of 82172da the loop bench locked in band 9 at preset code 326 at tt, band 3 at 155
at ss and band 19 at 383 at ff; run (a) locked at cycle 16 / 23 / 16 with a static phase error of
1.35 / -3.29 / 4.15 ps, and the model's error was 3.8 / 5.0 / 4.5% on run (a) and 3.1 / 2.9 /
10.2% on run (b) at tt / ss / ff (schematic and model). The figures below are of earlier runs, on the 4.25 fF band unit.

An earlier clean-clone CI run, of 911bf45 (2026-12-22, 60 min 57 s of wall time, 356 CPU-min,
977 unit tests passed, the bring-up routine's times printed, SIGNOFF FAIL), on the 4.25 fF band unit,
added the power and flow rows: whole-loop power 1.800 mW at tt (met, and its stretch),
setup slack -1.0425 ns at slow (missed, open), hold slack 0.0265 ns at fast and no violation
after routing (both met). Its logic bench was stopped at its 5-minute limit under CI's load, after
the filter was multiplied out, so the three logic rows had no value and the logic fault could not
be judged. The bench now has 15 minutes (commit 5016430).

The loop bench in the same run (schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| band, preset code (run (b)'s), g (ppm a code) | 12, 509 (509), 79.1 | 4, 327 (327), 69.7 | 25, 507 (507), 83.4 |
| running ring at the preset (GHz) | 4.00037 | 4.00008 | 4.00038 |
| r (LSB), R, t_res (ps) | 103.4, 8.375, 2.383 | 73.8, 8.375, 3.271 | 134.1, 8.375, 1.838 |
| OFFSET (reset value), the corner's zero reading (LSB) | 15, 14.46 | 15, 16.53 | 15, 12.48 |
| code delay, clear delay (ps, measured) | 31.9, 218.5 | 34.8, 301.0 | 29.7, 161.9 |
| beta, alpha, K | 1.261, 0.0197, 0.165 | 2.005, 0.0313, 0.165 | 0.922, 0.0144, 0.165 |
| run (a): lock cycle, static phase error | 23, -0.93 ps | 23, -3.77 ps | 16, 4.61 ps |
| run (b): DCO count, correction sign, held, reference spur | 16 in all 10 periods, right, yes, -67.0 dBc | 16, right, yes, -74.1 dBc | 16, right, yes, -67.7 dBc |
| run (b): ceiling, accepted points | 2 ps, 30,686 | 2 ps, 26,802 | 1.5 ps, 43,377 |
| model error (run (a), run (b)) | 3.1%, 4.9% | 4.0%, 4.6% | 3.7%, 14.3% |
| CPU-s: blocks, one conversion, run (a), run (b) | 587, 37.9, 1,246, 1,729 | 510, 29.6, 1,086, 1,401 | 765, 45.9, 1,541, 2,527 |

The control logic's calibration of the model locked in the band that the block measurements had
tuned at every corner, so run (b)'s preset did not move, and the model's error on run (b) is 4.9%
at tt (16.7% in the run of 96a47bd, where the preset moved by 23 codes). At tt and ss run (a)
read one conversion a coarse step high as dt crossed the coarse boundary near zero (cycle 6:
count 2 with the lower count's Vernier code, e = 9.75 LSB at tt between 3.75 and 1.375;
`tdc_zero_select` in `signoff/pending`), so its lock window starts at cycle 7 and its lock comes
at cycle 23; run (a) runs 36 cycles. At ff run (b) started on its 1.5 ps ceiling and its divider
restart at the preset ran again once (`step_retries = 1`); it was the run's long pole. Run (b)
read e = -5.6 LSB at tt, -2.6 at ss and -8.0 at ff in the cycles after the 10 ps step and came back
to -1.6, -0.6 and -1.6 LSB by cycle 10 (this run's `b/b_cycles.txt`); at ff -8.0 LSB is exactly
the edge of the 8 LSB lock window, so `held` has no margin there. The DCO period in run (b) was 250.05 / 250.04 /
250.07 ps on average at tt / ss / ff (from `b/b_edges.txt`, after its first five periods). The reference spur is read from the output's edges over the two reference cycles
before the step's correction applies (about 9 ns), with one ideal supply for every block, so only
the code's dithering can make a spur there.

Every ngspice run waited for one of ten simulation slots, kept in the run's own build folder.
Other figures of the same run, each bench's `cpu_s` (architecture section 6.1 budgets in CPU-s):
`dco` 108 / 111 / 108 (180), `div` 50 / 55 / 86 (120), `outbuf` 33 / 34 / 42 (60), `tdc` 612 /
503 / 776 (360), `tdc_mc` 404 (720), `logic` 21 (180), `model` 632 / 585 / 725 (its own block
measurements 588 / 538 / 681 against 600). The `tdc` bench reads a fine step of 2.40 / 3.27 /
1.84 ps, a range of 667 / 924 / 517 ps, settled by 1.5 ns at every corner, and R of 8.52 / 8.94 /
8.53. The model bench reads a gain through zero of 0.973 / 0.879 / 0.984 of the normalised gain
and a widest code near zero of 1.32 / 2.22 / 2.17 LSB (`tdc_zero_select`), bandwidth 9.83 / 9.64 /
8.40 MHz and peaking 0.32 / 0.18 / 0.49 dB at a 10 ps modulation (8.78 / 12.14 / 10.52 MHz at 2 ps
and 9.86 / 9.51 / 9.77 MHz at 20 ps), and jitter 1.39 / 1.32 / 1.39 ps rms (an estimate; DCO
L(1 MHz) -86.6 / -87.6 / -86.5 dBc/Hz, the ring's own devices -95.4 / -93.1 / -97.3). Lock takes
1.100 / 1.124 / 1.184 us after reset release and relock at most 1.244 us (model), against 1.032 /
1.048 / 1.028 us in the run of 96a47bd, mostly because TDC_NORM now reads 16 pairs. `tdc_mc` reads a DNL of 0.304 LSB at the
lock point's coarse boundary, the Vernier's own 0.252 LSB, and an INL of 0.367 LSB. The output
buffer's stop reads a narrowest pulse of 0.4945 / 0.4969 / 0.4953 of a period, no edge after the
gate closed and clk_out left low. Run (a)'s lock transient at tt is in `doc/img/loop_a_lock.png`
(drawn by `make lock-plot` from the clean-clone CI run of d494879, schematic; its caption names the
run).

With every wire load doubled (`doc/wire2x.md`, development runs, schematic) the front end of
4319ded reads fine steps of 2.59 / 3.60 ps and R of 9.35 / 9.90 at tt / ss, the model bench
meets every row at tt and ss with a bandwidth at tt of 8.06 MHz, and `tdc_mc` reads 0.346 LSB.
On the circuits of 96a47bd every row of the deck benches is met at every corner with doubled
wires, the model at ff meets every row, and the loop bench at tt locks with a static phase error
of 12.57 ps but misses `model_agreement` (24.6% against 20). On the earlier front end (39b61ea)
TDC normalisation failed at tt and ss. What is missed or was not run at doubled loads is listed
in `signoff/pending` (`wire2x`).

## The loop bench and its cost

`benches/loop.py` (bench `loop`, every leaf cell) runs at each corner:

1. **Block measurements and calibration.** The bench takes the model bench's block
   measurements of its corner (below; made once for the two benches) and fits the model to them; the control logic (the RTL in Icarus,
   driven by cocotb) then calibrates the model from reset release to lock at N = 16. Its band,
   the mean fine code it held in lock, R, beta and alpha are the transistor runs' preset codes,
   and OFFSET is the register's reset value, 15.0 LSB at every corner (`cal_offset_lsb`, with
   the corner's own reading of coincident edges at the pfd's inputs beside it as
   `cal_zero_code_lsb`, a figure that feeds nothing). A running ring at that band and code is saved with the divider in reset, and
   the divider's restart from it places run (b)'s reference. Figures `cal_*` and `cpu_s_blocks`.
2. **Run (a)**, settling, in normal gear from 9 LSB of phase error, 32 reference cycles (settling,
   16 to lock, 10 held). Each cycle's conversion runs on the transistor front end (pfd, cal_mux,
   tdc, clear generator) from the cleared state, loop_core (the RTL, in Icarus) takes every reading
   so far and sets the next code, and the behavioural DCO and divider (the model's f(code) in the
   preset band and the delay fitted above) carry the phase to the next divider edge. Lock is |e| <= 8 LSB for 16 cycles, then
   held; the static phase error is the mean of the last 10 cycles' div - ref at the pfd's inputs.
3. **Run (b)**, beside run (a), at every corner: every block on transistors (`pll_top`), started in
   lock at N = 16 from the saved states (ref and div together at the pfd's inputs), with a 10 ps
   reference phase step at the second cycle. Where the running ring at the model's preset is two
   codes or more off 4.0 GHz, run (b)'s preset moves by the fine gain once (`cal_b_preset`,
   `doc/failures/loop-b-preset-band.md`). It runs
   for eleven reference cycles (ten divider periods counted): the DCO count per divider period,
   the sign of the correction in the next cycle, |e| within 8 LSB throughout, and the reference
   spur at `clk_out` before the correction. The logic acts through the bench, not d_cosim: ngspice
   runs in pipe mode and stops at each TDC register instant, where the bench reads the TDC and
   loop_core (Icarus) takes every reading so far, and at each fine register instant, where the
   new code goes onto the sources of the fine register's outputs, each through the edge and
   output resistance of a kit BUFx2 (about 10 ps, 1.8 kOhm) into the fine net and the DAC's
   input. The ring runs at a 2 ps ceiling with KLU (3 and 5 ps stopped on a band input,
   `doc/failures/loop-b-ring-step.md`). Any XSPICE instance in the deck cost the run 2.5 times its time points
   (`doc/failures/loop-sim-cost.md`). The d_cosim wrapper (`benches/cosim/`, `make cosim-demo`)
   stays as the logic's entry into a deck.

4. **The model beside them.** The fitted model runs as runs (a) and (b) ran, from the same
   start, in lock at the model's own preset code (run (b)'s transistor preset can differ, item 3), and `model_error_pct` is the larger of the rms differences
   of div - ref a cycle: run (a)'s over its settling in % of its start error, run (b)'s over its
   step response in % of the step (`a_model_error_pct`, `b_model_error_pct`; the traces in
   `a/a_model.txt` and `b/b_model.txt`).

`locked` is 1 only if both runs show lock. Every run that stops on a time step is made again with a
tighter setting and counted (`step_retries`). The time steps, and where the CPU goes, are in
`doc/failures/loop-sim-cost.md` and `doc/failures/loop-step-control.md`.

## The model and its bench

`angletick/model.py` is the edge-by-edge model of the loop's analog side: the DCO as a table
f(band, code), the divider with its delay, restart and highest input, the pfd and TDC with the
transfer near zero as measured, and the loop's arithmetic bit for bit with the RTL. The `model`
bench (`benches/model/run.py`, every leaf cell, each corner) fits it from the corner's block
measurements, which use the block benches' circuits. The `model` and `loop` benches each make
their own block measurements in their own run folder, in that run, and print their cost as
`cpu_s_blocks`. Nothing is shared between benches or kept between runs. The DCO's band is found
from bands 0, 32 and 63, and a target that lies only in band 0 or only in band 63 is found there:

| measurement | transistor runs | model parameter |
|---|---|---|
| DCO with every receiver of ckv | band 0 at codes 512 and 1023, bands 32 and 63 at 512, the 4 GHz band at 256 and 768 | table f(band, code), 1/f piecewise linear in band through the measured bands; f_max |
| front end from its cleared state | five conversions through the pfd at dt = -10, -5, 0, 5, 10 ps, read from crossing times | the transfer near zero (the Vernier code made continuous by its lags), printed as `gain_zero_ratio` and `flat_max_lsb`; no other bench makes these conversions |
| one DCO period through the calibration mux | at D0, with tap_prev low and high | Vernier LSB t_res and the coarse weight R |
| the `div` bench's deck | its fmax search | divider f_max, delay and restart from its 4 GHz, N = 16 run |
| the fine register's bit 0 toggled at the 4 GHz band's mid code | the path to the DAC's switch gate | code delay (the register's 20 ps and that path), `fit_code_delay_ps` |
| the front end's start-up run | clr's rise after ref's fall | clear delay, `fit_clr_delay_ps` |

The control logic then calibrates the fitted model (cocotb, `benches/model/model_cases.py`):
from reset release to LOCKED at N = 16 (`lock_time_us`), then N 16 -> 10 -> 16 with the relock
each way (`relock_time_us`, the slower way). With the registers it set, the model's own response
to a 10 ps reference phase modulation gives `bw_mhz` and `peaking_db` [V2]; L(z) with the K that
the registers give is the cross-check (`bw_lz_mhz`, `k_rtl`). The bandwidth row is judged at that
amplitude, about four LSB. The TDC quantises, so a smaller modulation meets a partly bang-bang
detector, whose gain depends on where the lock point sits between the TDC's thresholds and can
be higher or lower than the normalised gain. The bench prints `bw_mhz_2ps`, `peaking_db_2ps`,
`bw_mhz_20ps` and `peaking_db_20ps` beside the row's figures [R30], and they gate nothing. The
model holds no noise at the TDC's input. On a chip such noise dithers the quantiser, and noise of
about one LSB rms or more would bring the small-signal gain back to the gain that normalisation
measures. The jitter budget's 0.5 ps rms for the reference and the front end is about 0.2 LSB, so
a small modulation on a chip would see a bandwidth between the model's 2 ps figure and its 10 ps
figure (an analysis, not a run). `div_headroom` is the divider's
fmax over the DCO's highest frequency at the same corner. `jitter_ps` is an estimate: the ring's
impulse sensitivity function from 40 charge kicks in one transient, the devices' noise from
`.noise` at the kicks' phases (`benches/model/ring_noise.py`), the DAC's noise on vr (its `.noise`
spectrum from 10 kHz to 1 GHz, taken as a table, since the filter on its mirror gates puts a pole
near 8 kHz into it), DCO and TDC quantisation and a reference floor of -150 dBc/Hz at 250 MHz (an assumption), integrated from
10 kHz to 125 MHz through L(z) at the gain that reproduces the model's own bandwidth
(`angletick/jitter.py`). ngspice's devices are silent in transient, so no figure here is a
simulated random jitter. `make model-plots MODEL_RUN=<run folder>` draws the tuning curves and
the phase noise by source (`doc/img/dco_tuning.png` and `doc/img/phase_noise.png`, both from the
model bench at tt in the clean-clone CI run of 911bf45, model fitted to the schematic).

## The mismatch bench

`tdc_mc` (`benches/tdc_mc/run.py`, tt) gives every device of the Vernier its own threshold offset,
BSIM-CMG's `delvtrand` = vt_sigma_1fin/sqrt(fins) times a normal draw, over 12 fixed seeds
(`angletick/mismatch.py` flattens the Vernier from its schematic netlist and draws the offsets).
For each seed one transient gives every stage's delay difference from crossing times, and nine
bisection runs give every arbiter's threshold; a code's width is its stage's step plus the
difference of its two arbiters' thresholds. It prints `vernier_dnl_max_lsb` and `inl_max_lsb` over
codes 1 to 23, the sigma used and `vernier_dnl_nominal_lsb` (no mismatch).

The loop locks a few LSB above the coarse boundary from count 0 to count 1, which decode crosses
with the R that tap_prev measures through other cells [W1]. Each seed therefore also draws
offsets for a short deck of that boundary: the coarse cells either side of it, the replica cells
that tap_prev adds, all 35 switches on the residue mux's node, the dummy mux pair and both output
stages, taken from the front end's own netlists. Two runs give the delay that the next tap adds to
res_a and the delay that tap_prev adds to res_b, and the code that holds the boundary is
1 + (drop - added)/LSB wide (`boundary_dnl_max_lsb`, the worst seed and the sigma over seeds).
The row's `dnl_max_lsb` is the worse of the boundary's and the Vernier's. With one-fin mux switches
and one-fin coarse cells the boundary read 1.36 LSB; the mux's tap devices now have 6 fins and its
select devices 3, and the coarse cells' first inverter 6 fins at 100 nm, so that the worst of the
12 seeds is about 1.5 times their sigma (0.304 LSB, sigma 0.202, in a development run of de39fd7,
schematic). What the deck leaves out
(the cells ahead of the boundary, which both readings share, and R's own scatter in TDC_NORM) is
stated in the bench's comments.

## The control logic and its bench

`rtl/adpll_ctrl.sv` is the loop's logic, clocked by ref: the TDC register, decode and PI filter
of `loop_core`, and around them the sequencer (START, BAND, TDC_NORM, DCO_NORM, ALIGN, ACQUIRE,
LOCKED, FAIL), the band search, the normalisation of r, R, g and D0 that sets beta and alpha,
lock detection, the divider-domain counter (Gray code and two flops) and the APB3 register
block. The registers come from one SystemRDL source, `rtl/adpll_regs.rdl`; the C header
`include/adpll_regs.h` and the register table `doc/regs.md` are generated from it by PeakRDL
(`make regs-gen`), while `rtl/regs.sv` is written by hand against it, because PeakRDL-regblock's
output does not compile in Icarus (`doc/regs_block.md`). Icarus unit tests are in `tests/rtl/`
(run by `tests/test_rtl.py` and `tests/test_rtl_ctrl.py`); Yosys synthesises the top with
`make synth-ctrl`.

The `logic` bench (`benches/logic/`, no corners) drives `adpll_ctrl` in Icarus with cocotb,
closing the loop cycle by cycle around the edge-by-edge model `angletick/model.py` at its
typical parameter set, scaled where a case needs another plant (each case says how). It prints
`failures`, `cases`, `reset_unknowns` (from the Icarus reset test), `lock_time_us`,
`relock_time_us` and `case_<name>` for each case. Its cases are cold lock; N written 16 -> 10 ->
16; calibrations that cannot succeed (DCO range, r below 40); loss of lock and recovery;
registers with refused N = 9 and 17; R = 6 and 10; D0 at 90% with N = 10 (from the search and
from lock); a fast plant with N = 14 and a count one low; the DCO 8% fast and 8% slow after the
search; the divider's restart phase swept; K over R = 6..10 and DCO speeds 0.985..1.015; 4.0 GHz
in band 0 alone (the slow-cold DCO), in band 63 alone, and in band 0 at 99% (FAIL); a calibration
pair that straddles a coarse boundary, four straddles, and five (FAIL); 2 × 32 seeded runs with
0.2 and 0.4 ps rms of period noise on the calibration readings; enable = 0 in lock and its
relock; a soft reset, a short disable and a soft reset while disabled; cal_skip cleared in lock,
then a soft reset that calibrates. The figures of the end-band, TDC_NORM, disable and override
cases are printed beside them, as `CASE_FIGURE`. Every case also checks that `oe` is high only
in LOCKED. These are model runs, not transistor runs.

TDC_NORM takes R and r from 16 clean pairs at codes 32 + 64k. A pair whose coarse count changes
between its two readings is dropped and replaced 8N + 4 codes nearer mid-band (about an eighth of
a coarse step), at most four times, and a fifth straddle fails; TDC_NORM then takes at most 84
cycles, and the worst lock in the logic bench is 1.204 µs. The band search can end on band 0 or
63, and FAIL comes only when D0 is still outside 10..90% after DCO_NORM's confirmation there. A
saturated phase reading right after a lone slope sample in DCO_NORM restarts that code's
measurement once, one period shifted, which the relock to N = 10 at ff needs.
`en` falls three reference cycles after `oe` and is low in reset, and the override registers take
effect at the next pass through START.

## Bring-up routine

The bring-up routine (`sw/bringup/bringup.cpp`) is C++17 built with g++, and it reaches the loop
only through the register bus interface of `sw/bringup/register_bus.h`, with the addresses and
fields of the generated header `include/adpll_regs.h`. It clears STATUS.lol and STATUS.refused,
writes N = 16 and sets CTRL.enable with CTRL.soft_reset. It then polls STATUS until lock, oe and
the state LOCKED read back together and reads LOCK_TIME. Next it writes N = 10 (2.5 GHz), waits
for relock and reads LOCK_TIME again, and does the same with N = 16. The three times are printed
in reference cycles and in µs (`lock_time_us`, `relock_down_us`, `relock_up_us`), at 4 ns a
cycle.

Every wait is bounded by a count. At most 250 STATUS reads are made for one lock, 4 reference
cycles apart, which with the two cycles of each read is 1500 cycles (6 µs). The routine stops
with exit status 1 and one line on stderr that names the step when calibration fails
(STATUS.cal_fail), when no lock comes within the bound, when the loop does not leave lock after a
write that restarts it, when a transfer ends with the error response, or when an N write is
refused (pslverr or STATUS.refused). A bad option prints the usage and gives exit status 2.

Against the model, `benches/bringup/run.py` builds `adpll_ctrl` in Icarus and closes it around
the model's typical plant with cocotb, through the logic bench's own harness, plants and runner.
It starts the routine as a child process whose bus (`PipeBus`) is a pair of pipes carrying one
line a transfer, as in the following table.

| request                 | reply                          | on the RTL                  |
|-------------------------|--------------------------------|-----------------------------|
| `read 0x08`             | `ok 0x00000096` (in lock)      | one APB read, two cycles    |
| `write 0x04 0x0000000a` | `ok 0x00000000`                | one APB write, two cycles   |
| `wait 4`                | `ok 0x00000000`                | four reference cycles       |
| a refused transfer      | `error 0x00000000`             | pslverr                     |

Any other line on either side stops the run as a failure. The host also counts, from its own
cycle trace, the cycles from each write that restarts the loop to lock. LOCK_TIME starts at the
calibration's start, so it leaves out the five cycles of START, and the host's count is LOCK_TIME
plus five.

    make bringup          # builds build/bringup/bringup, runs it at tt and prints its times

`make bringup` first runs `make python`. `make test` runs the same routine (target
`bringup-run`) beside the sign-off run once the unit tests are done, so CI prints its times and
fails when it fails. `tests/test_bringup.py` runs the routine against the RTL (lock, with the
times checked against LOCK_TIME and the host's count, a DCO at half speed whose calibration
fails, and `--step-n 20`, which is refused) and against a register file scripted in the test
(known times, N refused by pslverr and by STATUS.refused alone, no lock within the bound, a loop
that never leaves lock, a garbled reply, a closed bus and bad options).

The times below come from a development run of 7f6591f (model at tt with the RTL in Icarus,
`make bringup-run` in a fresh clone, 2.1 s of wall time and 2.7 CPU-s).

| step                  | N  | band, fine code | LOCK_TIME (cycles) | time (µs) | host's count (cycles) |
|-----------------------|----|-----------------|--------------------|-----------|-----------------------|
| lock after soft reset | 16 | 9, 391          | 280                | 1.120     | 285                   |
| step to 2.5 GHz       | 10 | 29, 314         | 281                | 1.124     | 286                   |
| step back to 4.0 GHz  | 16 | 9, 390          | 280                | 1.120     | 285                   |

## Power

The `power` bench (`benches/power/run.py`, every leaf cell, tt) runs every analog block on
transistors at 4.0 GHz in lock and adds the power report of the synthesised control logic. The
levels `tdc`, `dco`, `pll_front` and `pll_top` are read from `spice/` and written again with each
instance on its own supply port (`angletick/power.py`), so that every block has its own source of
{vdd}. A block's power is its source's mean current over one whole reference cycle times the
supply. The wire loads are those of the levels, and `clk_out` drives 40 fF.

The bench makes every measurement it uses in its own run folder, in three steps:

1. **Tuning.** Short ring runs from the DAC's rest with every receiver of ckv and div (divider,
   output buffer with `oe` high, and the front end's divider buffer and calibration mux) place the
   band from bands 0 and 32 at mid code and the fine code from codes 256 and 768 in that band.
2. **Running state.** One run from rest releases the divider's reset, reads the ring from 3.6 to
   5 ns, moves the fine code once by the fine gain and saves every node 1.3 ns before the next
   divider edge. A short run from that state times the divider edge at the front end's buffer.
3. **Power run.** `pll_top` from the saved state at N = 16, with `en` and `oe` high, `cal` and
   `arm` low, the fine code through the fine register's drivers as in the loop bench, and the
   front end ramped up and cleared by its own clear generator. ref comes at 250 MHz from a 100 Ohm
   source through a kit BUFx2, with its edge on the divider's edge at the pfd, so the pfd, the
   calibration mux and the TDC convert as in lock and the clear follows ref's fall. The window is
   one reference cycle from 0.1 ns before that edge. The bench fails unless the window shows lock:
   16 DCO periods in each divider period, div - ref within 10 ps at the pfd, the DCO within 0.2%
   of 4.0 GHz and `clk_out` following ckv.

The logic is synthesised in the same run. Yosys maps `adpll_ctrl` (`CTRL_RTL` of the Makefile)
onto the asap7 RVT NLDM Liberty of the corner (TT at tt, 0.7 V and 25 C), and OpenSTA's
`report_power` with `clk_ref` and `clk_div` at 250 MHz gives `logic_mw`. The switching activity
is assumed, not simulated: 0.1 transitions a reference cycle on every input and net. In lock only
the TDC register, the PI filter and the counters move, so this lies above lock. The netlist has no
clock tree and no wire load.

The parts at tt are given in the table below (the clean-clone CI run of 911bf45, schematic and
synthesised netlist), each beside the plan's budget for it.

| part | figure | supplies | mW | budget (mW) |
|---|---|---|---|---|
| DCO, ring and DAC | `dco_mw` | `dco_ring`, `dco_dac` | 0.752 | 2.5 |
| divider | `divider_mw` | `div` | 0.006 | 0.4 |
| output buffer into 40 fF | `outbuf_mw` | `ob` | 0.112 | 0.25 |
| pfd, calibration mux, TDC, clear, ref and div buffers | `front_mw` | `front_*` | 0.129 | 0.8 |
| control logic, activity 0.1 | `logic_mw` | synthesised | 0.802 | 1.5 |
| whole loop | `total_mw` | | 1.800 | 5.5 |

Of the DCO's 0.752 mW, the DAC's supply carries 0.732 mW, since the ring runs on the DAC's
current. Of the front end's 0.129 mW, the coarse line carries 0.076 mW and the Vernier 0.040 mW.
The logic's 0.802 mW (internal 0.541, switching 0.258, leakage 0.002) is for the filter as it
now stands, multiplied out for the half-cycle path (`doc/failures/logic-half-cycle-path.md`); the
development run of b0c0632, on the filter before that change, read 0.565 mW and 1.564 mW in
all. The bench took 309 CPU-s (`cpu_s`) in CI against the plan's 300: 46 for the tuning, 45 for
the running state, 179 for the power run and 33 for the synthesis and the power report. In the
development run of b0c0632 the window held one conversion (lead high, coarse count 1, Vernier
count 9) at div - ref = -1.0 ps, with the DCO at 3.9978 GHz (band 12, code 502), and OpenSTA run
by hand on that netlist read 0.297 mW at an activity of 0.02 and 0.897 mW at 0.2.

signoff runs the bench at tt alone, the only corner of its rows. Run by hand at the other corners
(`signoff sim`, schematic), it read 1.272 mW at ss (development run of 720ab91, 212 CPU-s, logic
on the SS library at 0.63 V and 100 C) and 2.109 mW at ff (development run of b0c0632, 392 CPU-s,
logic on the FF library at 0.77 V and 0 C, one retry on a time step).

## The logic's layout

`adpll_ctrl` is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform asap7). The design's inputs are `flow/config.mk` and `flow/constraint.sdc`,
and the sources are the Makefile's `CTRL_RTL`. Synthesis maps at the slow corner (CORNER = WC),
and every later step times and repairs the slow and fast corners together (CORNERS = slow fast,
with the platform's WC and BC NLDM Liberty), with a hold margin of 20 ps. The `flow` bench
(`benches/flow/run.py`, no corners, `make flow` alone) runs the flow into its own run folder and
then opens a separate OpenSTA session on the routed layout with the flow's extracted parasitics,
both corners' Liberty and the committed SDC. It prints `setup_slack_ns` and `hold_slack_ns`, the
worst over both corners in ns, with each corner's own figure beside them, `route_violations`
after detailed routing and `cpu_s`. A failed step, a missing report or an unread line ends the
bench with an error and no figure.

The SDC is in ps and fF. Its constraints are given in the table below.

| ports | constraint |
|---|---|
| `clk_ref` | 4000 ps (250 MHz) |
| `clk_div` | 1250 ps, the divider's fastest output in the band search |
| `q_c`, `q_f`, `lead` | from ref's fall: at most 3500 ps (1500 ps after ref rises), at least 200 ps (`clr`) |
| APB inputs; `prdata`, `pready`, `pslverr` | arrive 1600 ps after ref's rise; leave 1600 ps for the outside |
| `rst_n` | 1000 ps after ref's rise; to the divider counter within 2000 ps |
| `en`, `band`, `fine`, `cal`, `arm`, `tap_prev`, `n`, `div_rst`, `oe`, `lock`, `cal_fail` | valid 1000 ps after ref's rise, 2 fF |
| Gray count into the ref domain | within 1000 ps, no hold check |
| every cell and net | derate 0.95 early, 1.05 late |

The path from the TDC register (ref falling) through decode and the PI filter into the fine
code (ref rising) is timed as a half-cycle path. With the filter as first written (e·β after
e = ±(j·R + f − 3) − offset) it missed setup at the slow corner by about 2 ns, which no setting of
the flow closed (`doc/failures/flow-half-cycle-path.md`). The filter now sums the rows of j's and
f's bits times R·β, 256·β and their α counterparts, formed from registers on full-cycle paths,
with both roundings folded into one carry-save sum, bit for bit as before
(`doc/failures/logic-half-cycle-path.md`, `tests/rtl/tb_core_exact.sv`). That halved the miss
but did not close it, so `flow_setup_slack` stays open. Synthesis skips Yosys's own abc pass,
which did not finish with the flow's Kogge-Stone map (`doc/failures/flow-abc-kogge-stone.md`),
and setup repair keeps to the worst 5% of the failing endpoints
(`doc/failures/flow-repair-cost.md`).

The figures of the flow bench in the clean-clone CI run of 911bf45 (stock OpenROAD flow,
extracted layout, 3 threads) are given below, beside the development run of d6f24be on the
filter as first written.

| figure | CI run of 911bf45: slow, fast, worst | development run of d6f24be: worst |
|---|---|---|
| setup slack (ns) | -1.0425, 0.4117, -1.0425 | -2.071 |
| hold slack (ns) | 0.0670, 0.0265, 0.0265 | 0.023 |
| violations after detailed routing | 0 | 0 |
| standard cells, die area | 32,235, 8,250 µm² (49% used) | 22,894, 74 × 74 µm |
| CPU time | 5,645 CPU-s (94 CPU-min, about 56 min of wall time in CI) | 4,759 CPU-s, 30 min |

The flow costs about nine times its budget of 10 CPU-min (`budget_flow` in `signoff/pending`).
In the CI run detailed routing took 3,419 CPU-s, global routing with its repair 784, clock tree
synthesis with its repair 390, placement 368 and synthesis 120. The multiplied-out filter is
about half again the logic's area. `make flow-plot FLOW_RUN=<run folder>` draws the routed
layout (`doc/img/flow_layout.png`, metal 1 to 7, from the CI run of 911bf45). It runs under
`$PYTHON_EXE`, the design machine's Python with the KLayout module, which the project's own
set-up does not install; CI does not draw it.

## Faults

Two circuit faults and one logic fault are listed in `signoff/pll.toml`. Each is a patch in `tests/faults/` that the
`faults` check applies to a copy of the project before `make netlist`. `dco_ring_band_cap` enters
the ring's band bit 5 capacitors as 17.6f in place of 176f, so band 32 lies wholly above band 31.
It fails `dco_band_overlap` (-627.7% at tt in a development run of 0a54724, schematic).
`div23_output_inverters` draws the divider cell's output inverters with 20 fins in place of 2, and
their gates load the one-fin stage-3 nodes. It fails `div_fmax` at ss (4.75 GHz; 8.0 at tt, 9.25
at ff) and takes the model's `div_headroom` at ss from 2.13 to 0.99 against 1.1. CI catches it
through `div_fmax`, because the model bench costs about seven times the div bench. The same patch
judged on `div_headroom` is a third entry that runs with `--release` only. Figures are from
development runs and a faults check on the branch that built them, schematic. The planted runs
cost about 520 CPU-s.

The logic fault `lock_detect_unsigned_error` declares the phase-error input of `lock_detect`
without `signed`, as if its port line had been copied from the fine code's. The window test then
runs unsigned, so no error is ever inside the lock window, ACQUIRE runs out and LOCKED is never
reached. The logic bench reads 107 failed checks with it and none without (`logic_bench`,
`signoff sim` of the logic bench on a patched copy of ec8a937 and on ec8a937 itself, 25 s and
16 s of wall time).

One layout fault is listed. `flow_one_corner` (`tests/faults/flow_one_corner.patch`) gives the
flow its slow corner alone (CORNERS = slow), so its timing repair never sees the fast Liberty.
The bench's own slack session still reads both corners, and the fault fails `flow_hold_slack`:
-0.0027 ns at fast against 0.0243 ns without it, on four of the integrator's reset pins (removal).
The margin of that catch is small. Both figures are from development runs of the flow bench on
38ee1e0, the fault's in a copy of the project with the patch applied (3,977 CPU-s; extracted
layout). Each run of the flow costs over an hour of CPU time, so the entry runs with `--release`
only.

## What is not done

Every row of the specification not yet met, every part not yet built and every simulation budget
still missed stands in `signoff/pending`, with its reason and best figure; CI prints that list.
Not run at all so far: the layout fault and the divider fault's entry on the model's row, which run with `--release` only.
