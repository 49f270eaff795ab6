Design review
=============

Reviews of the plan broke it with worked cases before and during the design; this table keeps
what they found, what changed, and which test or run covers each finding now. "Not yet run" names
the part that will run it; such a finding also stands in ``signoff/pending`` until it is covered.
Rows R1..R16 come from the first review, S1..S4 from the second, R17..R23 and V1..V5 from the
review of the first transistor loop and of the revised budgets, R24..R31 and W1..W6 from the
review of the landed logic, model and corners, C1..C5 from the closing of the corners (run (b)
at every corner, the crossings and the circuit faults), R32..R45 and X2..X5 from the review of
the landed corners, mismatch, crossings and doubled wires (the findings on the benches and the
logic), and C6 to C10 from the work on them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Residue selector race: with the select settling after the selected tap's edge, res_a
       launches from a stale tap; reading taps up to 31+m cuts the range at ff below 400 ps.
     - serious
     - (m-1)·tau_c > clock-to-q + decode at ss and ff; select-valid strobe from a
       replica-delayed stop; a line of 32+m cells. Since R29 the residue tap is j+4 and the
       strobe comes from the sampling clock's complement through the clear gate, so the rule
       holds at ss by about 1 ps (88.5 against 87.6 ps), with 11 to 20 ps between the select,
       the strobe and the earliest tap (``doc/failures/tdc-top-count-settling.md``).
     - ``tdc`` bench, figure ``r1_nonmono`` (conversions at 0.05 and 0.95 tau_c at two coarse
       boundaries, and at 250 ps and 400 ps), at every corner. Not yet decided: the bench prints
       it only when both pairs meet their boundary, and in the clean-clone CI run it did not
       (``r1_boundaries_met`` 1 at tt and ff, but no ``r1_nonmono``); still open.
   * - R2
     - The 40:1 mux delay sits in res_a only, so the Vernier reads 0 for small residues: a dead
       zone wider than the static phase error row.
     - serious
     - Identical dummy mux in the res_b path; Vernier biased by 3 LSB (a head stage on the fast
       line), removed in decode. Near-coincident edges are kept from the TDC altogether by the
       pfd's fixed div delay (R18).
     - ``model`` bench figures ``flat_max_lsb`` and ``gain_zero_ratio`` from its five
       conversions around the operating point (R18, V4); ``loop`` run (a), figure ``a_spe_ps`` and the
       ``static_phase_error`` row.
   * - R3
     - TDC cleared at ref falling but read at the next ref rising; registering at 4 ns makes the
       loop latency 2 cycles, which fails bandwidth and peaking.
     - serious
     - TDC register on ref falling, clear 200 ps later, decode and PI combinational, fine-code
       register on ref rising (latency 1).
     - ``tests/rtl`` latency test (a step of e at cycle k moves the code at k+1) and the d_cosim
       demonstration (``make cosim-demo``, tt, ss, ff); ``loop`` run (b) at tt, figure
       ``b_sign_ok`` (correction in the next cycle, every block on transistors, the logic stepped
       by the bench at its register instants). Flow slack: not yet run (flow bench).
   * - R4
     - The coarse/fine weight R is never measured; at ss it moves 8 -> 7 and the bandwidth falls
       below 8 MHz.
     - serious
     - R measured through the calibration mux (see S1 for the tap); decode e = q_c·R + q_f.
     - ``loop`` bench step (i), figure ``cal_r_cf`` at every corner; ``tdc`` bench ``ratio_r``;
       ``logic`` bench cases ``ratio_6`` and ``ratio_10`` and the ``tb_tdc_norm`` unit test
       (``tests/test_rtl_ctrl.py``); the ``model`` bench's ``bandwidth`` row at every corner, with R
       as the logic measures it on the fitted model (``cal_r_cf``).
   * - R5
     - DCO normalisation's open-loop phase slopes start from a random phase and leave the TDC
       range.
     - serious
     - Restart the divider on a ref edge at each code; fit only while |e| < 0.8 range.
     - ``logic`` bench cases ``dco_plus_8`` and ``dco_minus_8`` (the DCO 8% off after the search)
       and ``restart_phase``; the ``model`` bench's ``lock_time`` row at every corner (the RTL
       around the model fitted at that corner).
   * - R5b
     - A whole-transistor settling loop takes 54..108 min a corner; the mismatch ramp takes
       6..12 min a seed.
     - serious
     - The two-run form: (a) settling with behavioural DCO and divider, (b) ten or more cycles on
       transistors; DNL from crossing times.
     - ``loop`` bench run (a) at every corner and run (b) at tt, with their ``cpu_s`` figures; the
       CI wall and CPU time printed by ``.ci/run``. The estimate proved about ten times too low (R17,
       ``doc/failures/loop-sim-cost.md``). ``tdc_mc``: DNL from stage crossing times and a
       bisection of each arbiter's threshold, its ``cpu_s`` over 12 seeds.
   * - R6
     - Band search: a 16-cycle count resolves 6.25%, so the search ends bands off and calibration
       fails on a legal N.
     - serious
     - Counts decide only at |count - W| >= 2; otherwise the TDC decides; band jump with one
       confirmation.
     - ``tb_band_step`` unit test (counts 14 and 18 decide alone, 15..17 defer to the TDC);
       ``logic`` bench case ``ff_n14_count_low`` (a count that reads one low) and ``dco_minus_8``
       (the band jump and its confirmation).
   * - R7
     - DCO range misses 4.0 GHz at ss and 2.5 GHz at ff; overlap 8% at ss.
     - serious
     - Range at tt about 1.3..6.0 GHz (Rref 5.7 kOhm since the slow and cold crossing, band
       unit 5.5 fF since C9), 6 band bits, fine span >= 1.5x the largest step.
     - ``dco`` bench rows ``dco_f_min``, ``dco_f_max``, ``dco_band_overlap`` at every corner, and
       its figures ``f_b0_80_ghz`` (ss) and ``f_b63_20_ghz`` (ff); the crossings run
       (``make crossings``, ``doc/crossings.md``) and the project's own row
       ``dco_f_max_slow_cold``, with ``dco_f_min_fast_hot`` (C9).
   * - R8
     - A 3 ps step at tt becomes 4.2 ps at ss; with 8-fin devices the DNL reaches 0.65 LSB.
     - serious
     - t_res about 2.5 ps at tt by fin ratio, no ideal C in the lines; >= 24 fins; arbiter offset
       sigma <= 0.1 LSB.
     - ``tdc`` bench row ``tdc_fine_step`` at every corner (tt included) and the doubled-wire
       stretch row; ``tdc_mc`` bench row ``tdc_dnl`` at tt over 12 fixed seeds (delvtrand on
       every Vernier device), with ``inl_max_lsb`` and the arbiters' and stages' share.
   * - R9
     - The output is never gated: during a relock the CPU sees up to 48% over its setting.
     - serious
     - ``oe`` from the sequencer through a glitch-free kit clock gate retimed in the ckv domain.
     - ``outbuf`` bench figures ``edges_off`` and ``runt``; every ``logic`` bench case checks
       that ``oe`` is high only in LOCKED.
   * - R10
     - ALIGN starts the divider up to a DCO period late; the acquisition kick clips and winds up
       the integrator.
     - serious
     - Divide by N-1 once if the first e > r/2; integrator holds while the code is clamped.
     - ``tests/rtl`` clamp-and-hold test of the PI filter; ``logic`` bench cases ``d0_90_n10``
       and ``d0_90_n10_from_lock`` (D0 at 90% with N = 10: clamped, integrator held).
   * - R11
     - Re-search from the current band cannot reach 4.0 -> 2.5 GHz.
     - minor
     - Every N write runs the full search from band 32.
     - ``logic`` bench cases ``n_change`` (16 -> 10 -> 16, relock each way) and ``registers``
       (an N write during the search restarts it); the ``model`` bench's ``relock_time`` row
       (16 -> 10 -> 16, the slower way) at every corner.
   * - R12
     - L(z) gives 10.0 MHz at K = 0.165 and the K budget left 3%.
     - minor
     - K = 0.165; normalisation error budget +-8% with R measured.
     - ``model`` bench rows ``bandwidth`` and ``peaking`` at every corner, from the model's own
       response; its figures ``k_rtl`` (K from the registers the logic set) and ``bw_lz_mhz``
       (L(z) at that K, the cross-check); ``loop`` figure ``cal_k``.
   * - R13
     - K_T < 0 for this DAC, so "g <= 0 -> FAIL" fires on every healthy band.
     - minor
     - Signs defined once: e = t_div - t_ref, code += beta·e, g = (df/dcode)/f > 0.
     - ``tdc`` bench figure ``lead_ok``; ``tests/rtl`` decode sign tests; ``loop`` step (i) fails
       on g <= 0; run (b) ``b_sign_ok``.
   * - R14
     - The ring swings 0..vr into vdd receivers (duty <= 44%); the ring-node load ignores the
       wire and the receivers.
     - minor
     - Level-restoring stage after the ring (inside ``dco_ring``, serving divider, buffer and
       mux); ring-node load counted in full.
     - ``outbuf`` row ``outbuf_duty`` (driven by the ``dco`` subcircuit); ``div`` bench driven
       through real edges; ``dco`` bench loads ckv with its receivers.
   * - R15
     - DCO noise is rejected only below the crossover; the stretch jitter row is missed at ss.
     - minor
     - L(1 MHz) <= -84 dBc/Hz at tt; 1/f^3 corner <= 1 MHz.
     - ``model`` bench rows ``jitter`` and ``jitter_stretch`` at every corner (an estimate from the
       ring's ISF and ``.noise``), with ``dco_l_1mhz_dbc`` and ``dco_corner_khz`` (now the ring's
       own 1/f^3 corner). With the DAC's reference filter (R28) the DCO's budget is met at every
       corner; before it the DAC's reference branch set L(1 MHz) near -77 dBc/Hz.
   * - R16
     - Band search at mid code lands 0..1 band off; stage counts disagreed.
     - minor
     - Superseded by R6; one Vernier length everywhere (24 stages, see S1).
     - As R6.
   * - S1
     - R calibration at tap j+m+1 makes the residue negative: the Vernier clips and R reads 3
       instead of 8, and the sequencer fails a good chip.
     - serious
     - The second reading uses tap j+m-1 (``tap_prev``), so the residue grows by one coarse step;
       the Vernier has 24 stages so 2·R + 3 fits.
     - ``tdc`` bench figure ``r_prev_ok``; ``loop`` step (i) reads both taps through the mux on
       transistors and fails on a saturated or unmoved reading.
   * - S2
     - A divider restart leaves an error of up to one DCO period, so DCO normalisation and the
       band search read saturated codes and no slope.
     - serious
     - For the logic: after each restart, shift by whole DCO periods so e drifts through zero;
       take two unsaturated samples; use a saturated reading's sign only.
     - ``logic`` bench case ``restart_phase`` (the DCO's phase at the divider's release swept
       in eighths of a period).
   * - S3
     - An accepted N write starts the band search with ``oe`` high: the CPU sees clocks well above
       4 GHz during the search.
     - serious
     - For the logic: on an accepted N write, lower ``oe``, wait until the gate has closed, then
       change n, band or code.
     - ``tb_ctrl_n`` unit test (``oe`` low at least 2 cycles before n, band or code move) and
       ``logic`` bench case ``n_change``.
   * - S4
     - Repeated readings of one DCO period give the same residue, so R comes out a whole number
       (8 for a true 8.9): K up to 16% high.
     - serious
     - R is averaged over readings at six fine codes spread over the band, so the period sweeps
       about a coarse step and the residues spread.
     - ``loop`` step (i): figure ``cal_r_cf`` (the mean of the differences); ``logic`` bench case
       ``gain_spread`` (K over R = 6..10 and DCO speeds 0.985..1.015, around the model).
   * - R17
     - Simulation cost: a front-end conversion costs 95..117 CPU-s, the loop bench's transistor
       calibration 4,505 CPU-s, and runs (a) and (b) give no cycle in 13 CPU-min, so
       ``lock_typical`` can't be met in CI.
     - serious
     - Front end quiet between conversions and leaner; benches built around the simulation
       budget (conversions at the reference rate in one transient, saved start states, a stated
       time step).
     - Every bench prints ``cpu_s``; the ``loop`` bench prints ``cpu_s_conversion``,
       ``cpu_s_blocks``, ``a_cpu_s``, ``a_cpu_s_per_cycle`` and ``b_cpu_s``. Figures and the
       budgets still missed: ``doc/failures/loop-sim-cost.md`` and ``signoff/pending``.
   * - R18
     - The PFD compresses coincident edges: the gain through zero is 70% of the normalised gain
       and a flat step of 1.57 LSB sits at zero.
     - serious
     - A fixed delay on the PFD's div input keeps the interval one-signed in lock; its code is
       removed in decode (``tdc_decode`` input ``offset``), since R25 a design constant.
     - ``model`` bench figures ``gain_zero_ratio`` and ``flat_max_lsb``, ``tdc`` bench
       ``fine_step_ps``;
       ``tests/rtl`` decode tests with an offset of both signs; ``loop`` figure
       ``cal_offset_lsb``; the ``model`` bench's ``bandwidth`` row, whose model holds the transfer
       through zero as measured (``fit_gain_zero``, ``fit_step_zero_ps``).
   * - R19
     - The Vernier step is about 5 ps at ss against the 4 ps row, and the ``tdc`` bench gave no
       range figure at ss.
     - serious
     - Vernier resized for t_res about 2.3 ps at tt and at most 3.5 ps at ss.
     - ``tdc`` bench row ``tdc_fine_step`` at tt, ss and ff; its ``cpu_s``; the crossings run:
       2.80 / 2.42 / 3.18 / 1.88 ps (slow-cold, fast-hot, the two passive crossings).
   * - R20
     - A fresh machine following the README stops at a missing Python package.
     - serious
     - ``make setup`` installs the project with its test extras (``pip install -e '.[test]'``);
       ``.ci/run`` calls it.
     - ``.ci/run`` on a clean clone with an empty HOME, which runs only the README's two
       commands after its apt installs.
   * - R21
     - The ``loop`` bench calibrates on transistors for 75 CPU-min at every corner.
     - serious
     - Brief block measurements in parallel workers; the model is fitted to them and the control
       logic (RTL, cocotb) calibrates it; the transistor runs start from its preset codes.
     - ``loop`` figures ``cal_*`` (band, preset code, R, beta, alpha and offset as the logic set
       them on the model), ``cpu_s_blocks`` and ``model_error_pct``.
   * - R22
     - ``div`` prints the top of its sweep as fmax.
     - minor
     - Raise the input until a division fails, then bisect; no figure when nothing fails.
     - ``div`` bench ``fmax_ghz`` and its post-script tests (a sweep that never fails prints no
       figure).
   * - R23
     - At ss the ``loop`` bench's TDC readings came out short: ``arm`` rose while the clear pulse
       was still high.
     - minor
     - ``arm`` rises 1 ns after ref falls, past the clear pulse at every corner, and falls
       between the next fall and the clear.
     - ``loop`` figures ``cal_r_lsb`` and ``cal_r_cf`` at ss.
   * - V1
     - The simulation budget did not add up: one corner at tt prices already costs 73 CPU-min.
     - serious
     - Every budget at the slowest corner; CI at most 240 CPU-min.
     - Each bench's ``cpu_s`` at every corner; ``.ci/run`` prints the CI wall time and its CPU
       time.
   * - V2
     - K's tolerances did not stack, and a bandwidth from L(z) never sees the gain near zero.
     - serious
     - Gain through zero within +-4%; the model's bandwidth from its own edge-by-edge response.
     - ``model`` bench ``gain_zero_ratio``; its ``bandwidth`` and ``peaking``
       rows at every corner from the model's own edge-by-edge response, which holds the measured
       transfer through zero; ``tests/test_model.py`` case with the first cut's transfer (3.83 ps
       a code against a 2.62 ps LSB), which reads below 8 MHz.
   * - V3
     - Run (a) was shorter than the acquisition gear, so the normal loop never ran on
       transistors.
     - serious
     - Run (a) starts in normal gear from 8..10 LSB; static phase error is the mean of the last
       10 cycles.
     - ``loop`` figures ``a_locked``, ``a_lock_cycle``, ``a_e0_lsb``, ``a_spe_ps`` and the row
       ``static_phase_error``.
   * - V4
     - Integer codes at 1 ps steps cannot judge a flat step near zero.
     - serious
     - Judge from crossing times: the interval reaching the Vernier against dt and the Vernier's
       stage delays.
     - ``model`` bench ``gain_zero_ratio`` and ``flat_max_lsb`` (``angletick/tdc_transfer.py`` and
       its tests).
   * - V5
     - Measuring R with the second tap needs 2R + 3 stages.
     - minor
     - Stages >= 2R + 3 + 1 at every corner.
     - ``tdc`` bench ``ratio_r`` and its largest tap_prev code at every corner. With doubled
       wires R was 10.83 / 11.89 at tt / ss on the front end of 39b61ea and TDC_NORM failed; on
       the front end of 4319ded it is 9.35 / 9.90, 1.3 and 0.2 stages within the Vernier
       (``doc/wire2x.md``, development runs, schematic).
   * - R24
     - A fresh machine: ``make setup`` installs the ``test`` extra, which lacked matplotlib, so
       the jitter tests fail and ``make test`` stops before ``signoff run``.
     - serious
     - matplotlib is in the ``test`` extra; the package's egg-info is kept out of git.
     - ``.ci/run`` on a clean clone inside a fresh ``python3 -m venv`` with an empty HOME.
   * - R25
     - OFFSET was written with the front end's zero reading that the bench simulated at its own
       corner, a per-corner trim.
     - serious
     - OFFSET resets to a design constant, 15.0 LSB, the same at every corner, and no bench
       writes it (``doc/failures/loop-offset-trim.md``). The readings of 12, 13 and 9.5 LSB
       that the review quoted were taken with ref and div together at their sources, about
       6 ps from coincidence at the pfd; at its inputs the front end reads about 15 LSB.
     - ``loop`` run (a) at tt, ss and ff and run (b) at tt with the reset value (``cal_offset_lsb``
       beside the corner's own reading ``cal_zero_code_lsb``), the ``static_phase_error`` row;
       the ``logic`` bench reads the reset value in every case; ``tests/rtl/tb_ctrl_offset.sv``.
   * - R26
     - CI has no room for run (b) at ss and ff, the faults, the flow and power: 81 to 134 min of
       wall time with run (b) at tt only.
     - serious
     - The ``tdc`` bench keeps six conversions; the Vernier's clear no longer races down its
       lines (R26 lever, ``doc/failures/tdc_vernier-clear-race.md``); the front end's ceiling
       is back at 20 ps (R27); every transistor deck of the benches uses KLU; every sign-off
       run starts at once and the loop bench runs at a raised priority. Run (b) then still
       cost about an hour of CPU a corner and ran at tt only; since C5 it runs at every corner.
     - ``.ci/run`` prints its wall and CPU time; every bench's ``cpu_s``;
       ``doc/failures/loop-sim-cost.md`` before and after; ``budget_*`` rows in
       ``signoff/pending`` for what is still over.
   * - R27
     - A stopped coarse line's passed cells were held only through a floating segment footer and
       sagged to 0.5 V at ff, which held the front end at a 5 ps ceiling.
     - serious
     - The footers are gone; the line stops at hold cells 16, 24 and 32, and every passed cell
       is a static buffer until ``clr`` (``doc/failures/tdc-coarse-stopped-line-sag.md``).
       The ceiling is 20 ps again, within 0.14 ps of a 1 ps run on a conversion.
     - ``tdc`` and ``loop`` benches at ff at the 20 ps ceiling; ``tests/test_tdc_coarse_netlist.py``
       (the netlist has the hold cells and no footer net).
   * - R28
     - The DCO's L(1 MHz) read about -77 dBc/Hz against its -84 budget, because the DAC's
       reference current was mirrored fifteen times into vr with no filter; jitter 4.04 to
       4.26 ps missed the 4 ps stretch row.
     - minor
     - A low-pass between the reference diode and the mirror gates of ``dco_dac``: Rf 100 kOhm
       and Cf 200 pF, a pole near 8 kHz. A pole at 150 to 470 kHz would let Rf's own noise
       through, since vbp drives about 24 mS of mirror (``doc/failures/dco_dac-reference-noise.md``).
       Cf takes about 9,000 um^2 as a MOS gate array. The model bench in the clean-clone CI
       run of 06ac0fa (schematic) read L(1 MHz) -86.3 / -87.3 / -86.5 dBc/Hz and jitter 1.42 /
       1.33 / 1.32 ps at tt / ss / ff. The DAC's own noise is still above the ring's (-86.9 against -94.8 at
       tt): it is now Nbase's and the fine bias path's drain noise, which arises after the
       filter, and one sizing attempt (half fins, L = 80 nm) left noise over current unchanged.
     - ``model`` bench ``dco_l_1mhz_dbc``, ``ring_l_1mhz_dbc``, ``jitter_ps`` and its parts at
       every corner, the rows ``jitter`` and ``jitter_stretch``; ``signoff/pending`` key
       ``dac_noise`` for the DAC above the ring.
   * - R29
     - The TDC's code at its top count settled only by 1.95 ns at ss against 1.5 ns, and with
       doubled wires at ss it could not be read within the cycle.
     - minor
     - The residue mux takes tap j+4 (was j+5) and res_b sdly[4] (sdly[5] with tap_prev), and
       the select-valid strobe opens from the sampling clock's complement, which saves one coarse
       step after stop (28 ps at ss). At ss stop comes about 1,195 ps after ref, because the
       range at ff fixes the top count and the line is 2.02 times slower at ss, and the top
       count's code now reads 34 with fine code 5 of 8 at 1.5 ns (``tdc`` bench, development
       run, schematic; ``range_settled`` 0 at ss in the clean-clone CI run of 06ac0fa), about
       25 ps late; tt and ff settle. Not met, listed as ``tdc_settle``
       (``doc/failures/tdc-top-count-settling.md``).
     - ``tdc`` bench ``range_settled`` at every corner and at wire 2; ``tests/test_tdc_post.py``
       (a range conversion past the cycle leaves only the range undecided).
   * - R30
     - The model's bandwidth depends on the modulation's amplitude, because the TDC quantises
       (N = 13, tt: 12.7 MHz at 2 ps, 10.4 at 10 ps, 10.0 at 20 ps).
     - minor
     - The row is judged at 10 ps, about four LSB, and the README says so; the bandwidth and
       peaking at 2 and 20 ps are printed beside it and gate nothing. The README says what
       noise at the TDC's input does to the small-signal gain.
     - ``model`` bench figures ``bw_mhz_2ps``, ``peaking_db_2ps``, ``bw_mhz_20ps`` and
       ``peaking_db_20ps`` at every corner (clean-clone CI run of 06ac0fa: 13.75 / 5.42 /
       10.37 MHz at 2 ps and 10.07 / 10.39 / 10.37 MHz at 20 ps, against 10.78 / 10.35 /
       9.92 MHz at 10 ps); ``tests/test_model.py`` (at one lock point a 2 ps modulation reads a
       wider bandwidth than 20 ps).
   * - R31
     - The reference spur came from run (b) with one ideal supply for every block and about
       9 ns of edges, so only the code's dithering can make it.
     - minor
     - The figure is given with that supply assumption and its window.
     - README, results (run (b)); the datasheet, once written.
   * - W1
     - The lock point sits a few LSB above a coarse boundary, which decode crosses with the R
       measured at another cell; the mismatch run held the Vernier alone.
     - serious
     - ``tdc_mc`` also draws delvtrand for the coarse cells either side of the lock point's
       boundary (count 0 to 1 at tt), both residue mux paths, the dummy path and the replica cell
       that tap_prev adds, on a short deck of those cells with the same 12 seeds, and counts that
       code in ``dnl_max_lsb``. The clean-clone CI run of 06ac0fa read 1.36 LSB at tt (seed 5, a
       missing code; 0.73 LSB rms over the seeds), mostly from the mux's one-fin switches,
       against 0.5; the Vernier alone reads 0.252 (``doc/failures/tdc-boundary-mismatch.md``). The
       mux stacks (6-fin tap and 3-fin select devices) and the coarse cells' 6-fin first
       inverters were made larger: a development run of de39fd7 reads 0.304 LSB (seed 4, 0.202
       sigma).
     - ``tdc_mc`` figures ``boundary_dnl_max_lsb``, ``vernier_dnl_max_lsb`` and ``dnl_max_lsb``,
       the row ``tdc_dnl``; ``tests/test_mismatch.py`` and
       ``tests/test_tdc_mc_boundary.py``.
   * - W2
     - The simulation ceiling did not add up, and CPU time inflates when CI runs more jobs than
       cores.
     - serious
     - CI's ceiling is 60 min of wall time with everything in it; the conversion's cost is the
       lever. Measured here, 24 copies of the small ``div`` deck at once on 8 cores cost each 14%
       more CPU than one alone, while the large decks (run (b), the ``tdc`` bench) ran up to
       about 2.7 times slower per CPU-second in CI than in development runs
       (``doc/failures/loop-sim-cost.md``).
     - ``.ci/run`` wall time; every bench's ``cpu_s``; the loop bench's ``b_points`` and
       ``b_iterations``, which do not inflate with load.
   * - W3
     - The near-zero conversions ran in the ``tdc`` bench and again in the model bench.
     - serious
     - The ``tdc`` bench reads the fine step from the Vernier's stage steps at the operating
       point; the five near-zero conversions run in the model bench only.
     - ``tdc`` bench ``fine_step_ps``; ``model`` bench ``gain_zero_ratio`` and ``flat_max_lsb``;
       both benches' ``cpu_s``.
   * - W4
     - A filter slow enough for R28 takes about 1 us to bias the ring after ``en``, while START
       gives the DAC 16 ns, so every cold start would end in FAIL.
     - serious
     - The reference, its filter and the fine bias stay biased while ``en`` is low; ``en``
       switches only Nbase's drain, the bit switches and a pull-down on vr. Every deck that runs
       the DCO starts with the filter at its settled voltage, found with ``en`` low.
     - ``dco`` bench ``en_settle_error_pct``: the DCO at band 32, code 512, 16 ns after ``en``
       against 26 ns, 0.0034 / 0.0011 / 0.0000% at tt / ss / ff (clean-clone CI run of 06ac0fa,
       schematic).
   * - W5
     - The split dropped ``ratio_r``, the largest second-tap code and the R1 pair from the
       doubled-wire run.
     - minor
     - The ``tdc`` bench keeps the R1 pair, tap_prev and lead at both wire settings.
     - ``tdc`` bench at wire 1 and 2 (``ratio_r``, ``prev_code_max``, ``r1_*``, ``lead_ok``).
   * - W6
     - ff, not ss, is the costliest corner (100 CPU-s a conversion against 67).
     - minor
     - Every budget holds at the costliest corner.
     - Each bench's ``cpu_s`` at ff.
   * - C1
     - At slow and cold with the low supply (ss, -40 C, 0.665 V) the DCO's top was 3.820 GHz
       against 4.0 GHz.
     - serious
     - The DAC's Rref went from 6.5 to 5.7 kOhm (``doc/failures/dco-top-band-slow-cold.md``).
     - ``make crossings`` (``doc/crossings.md``: 4.148 GHz at that crossing, development run,
       schematic); the project's own row ``dco_f_max_slow_cold`` in every sign-off run.
   * - C2
     - The DCO's band overlap read a band out of order (band 32 wholly above band 31) as a wide
       overlap, so a band capacitor entered a decade low passed the ``dco`` bench.
     - serious
     - The overlap is the range that both bands cover (``doc/failures/dco-overlap-out-of-order.md``).
     - ``tests/test_dco_post.py``; the fault ``dco_ring_band_cap`` (overlap -544 / -621 / -492% at
       tt / ss / ff in a faults check on the branch that built it, schematic).
   * - C3
     - The ``dco`` bench prints no figure for a DCO that is slow at band 0, code 0 (below about
       2.8 to 3.7 GHz there), so such a fault reads as not measured rather than as a miss.
     - minor
     - None yet (``doc/failures/dco-bench-slow-pilot.md``).
     - Not yet covered.
   * - C4
     - The divider's output inverters drawn ten times too wide load its one-fin stage-3 nodes
       and take the divider below the DCO's top at ss, which the model's ``div_headroom`` shows.
     - serious
     - Fault ``div23_output_inverters`` (caught through ``div_fmax``, 4.75 GHz at ss) and its
       entry on ``div_headroom`` at a release.
     - ``faults`` check (both circuit faults caught in the clean-clone CI run of 96a47bd);
       development runs of the model bench at ss (``div_headroom`` 2.127 without the patch,
       0.986 with it).
   * - C5
     - Run (b) at ss and ff did not fit in CI: about an hour of CPU a corner at the load that
       every sign-off run started at once gives, and at ff the 2 ps run stops on a band input.
     - serious
     - Every ngspice run waits for one of the cores-and-a-quarter simulation slots, the loop
       bench's first; the loop and model benches of a corner share one set of block
       measurements; run (b) starts at 1.5 ps at ff (``doc/failures/loop-sim-cost.md``,
       ``doc/failures/loop-b-ring-step.md``).
     - ``loop`` bench ``locked``, ``b_cpu_s`` and ``b_points`` at every corner; ``.ci/run`` wall
       time (clean-clone CI run of 96a47bd: lock at tt, ss and ff, 50 min 11 s of wall time and
       263 CPU-min).
   * - R32
     - The loop and model benches of a corner shared one set of block measurements through a
       pickle outside both run folders, keyed by a hash of the sources, so at ff the model
       bench's rows rested on the loop bench's simulations.
     - serious
     - The shared set, its key and its test are removed. Each bench makes its own block
       measurements in its own run folder, in that run, and prints ``cpu_s_blocks``
       (``doc/failures/model-loop-shared-measurements.md``). CI's time was won back at ff by the
       calibration readings' clock (see C6).
     - ``model`` bench ``cpu_s_blocks`` 588 / 538 / 681 CPU-s at tt / ss / ff and ``loop``
       587 / 510 / 765, and ``.ci/run`` in 49 min 52 s of wall time and 318 CPU-min (clean-clone
       CI run of d494879, schematic).
   * - R33
     - The model bench printed ``cal_misses`` but passed its rows when the logic's calibration of
       the model missed a check, while the loop bench failed on the same miss.
     - serious
     - One judgement for both benches: a missed check, a missing figure or a case that never
       ended fails the bench with exit 1 and names the check
       (``doc/failures/model-bench-calibration-miss.md``).
     - ``tests/test_model_bench.py`` on records in ``tests/cases/calibration/`` (one miss, clean,
       garbled, not ended, no checks, missing), and both benches' ``main()`` stopping on a miss.
   * - R36
     - ``band_search`` ended on band 0 or 63 only with ``fail``, so a chip whose 4.0 GHz lies in
       band 0 alone (slow-cold: band 0 tops at 4.148 GHz, band 1 at 3.989) never calibrated. The
       model bench's band locator also assumed 4.0 GHz below band 0's mid code.
     - serious
     - The search has no failure of its own and can end on band 0 or 63, which DCO_NORM judges.
       A band jump stops at 0 or 63 and is always confirmed once
       (``doc/failures/ctrl-band-search-end-bands.md``). The locator places a target that lies in
       band 0 or 63 alone there, and fails only outside every band
       (``doc/failures/blocks-band-locator-end-band.md``).
     - Logic bench cases ``end_band_0`` (band 0, D0 536, lock in 246 cycles), ``end_band_63``
       (band 63, D0 117), ``end_band_0_d0_high`` and ``cal_range_miss`` (both FAIL);
       ``tests/test_band_locator.py``. The ``model`` bench at the slow-cold crossing found band 0
       (D0 near 533) and then stopped on a near-zero conversion below the Vernier's bias, so no
       model row was measured there (``doc/crossings.md`` section 4, listed as
       ``tdc_zero_slow_cold``).
   * - X4
     - The FAIL row listed the search's rails, so logic built to it failed wherever the target
       lies only in an end band.
     - serious
     - FAIL only when D0 is still outside 10..90% on band 0 or 63 after DCO_NORM's confirmation.
     - The end-band cases of R36.
   * - R37, X5
     - TDC_NORM marked ``bad`` when a pair's two readings straddled a coarse boundary, and a
       retake at the same code straddles again. With 8 pairs, R under 0.2 to 0.4 ps rms of period
       noise also scattered by up to 4.2%, and one seeded run locked at K +8.06%.
     - serious
     - R and r come from 16 clean pairs at codes 32 + 64k. A straddling pair is dropped and
       replaced 8N + 4 codes nearer mid-band (about an eighth of a coarse step), at most four
       times, and a fifth straddle fails. TDC_NORM takes at most 84 cycles
       (``doc/failures/ctrl-tdc-norm-straddling-pair.md``, ``ctrl-tdc-norm-r-noise.md``). The
       remaining K spread without noise (+1.1 to +6.5% over DCO speeds 0.985..1.015) comes
       mostly from beta being set from the chord slope between codes 256 and 768 rather than the
       slope at the lock code; it is not mended.
     - ``tests/rtl/tb_tdc_norm.sv`` (replacement codes at N = 10, 13, 16, cycle counts, FAIL at a
       fifth); logic bench ``tdc_straddle``, ``tdc_four_straddles`` (lock in 301 cycles,
       1.204 µs), ``tdc_five_straddles`` (FAIL) and ``tdc_noise`` (64 of 64 seeded runs lock;
       27 and 26 of 32 would without the replacement; worst K error 7.09 / 7.28% at 0.2 / 0.4 ps
       rms; model).
   * - R38
     - ``en`` followed ``enable`` at once while ``oe`` fell a reference cycle later, so a disable
       in LOCKED stopped ckv with the clock gate open.
     - serious
     - ``en`` is a sequencer register, low in reset, that falls three reference cycles (12 ns)
       after ``oe``, once START's count reaches the gate's wait; enable = 1 relocks from START
       (``doc/failures/ctrl-disable-runt.md``). On transistors, ``en`` falling with ``oe`` left
       clk_out high after the stop at tt and ff (``doc/failures/outbuf-stop-gate-open.md``).
     - Logic bench ``disable_in_lock`` (3 cycles from ``oe`` to ``en``, relock 253 cycles) and
       ``disable_toggle``; the ``outbuf`` bench stops the ring 8 ns after ``oe`` at every corner,
       rows ``outbuf_stop_pulse`` (narrowest pulse 0.4945 / 0.4969 / 0.4953 of a period at tt /
       ss / ff), ``outbuf_stop_edges`` (0) and ``outbuf_stop_rest`` (0), development runs of
       57dda3e, schematic; ``tests/test_outbuf_post.py``, whose deck copy with ``en`` falling
       with ``oe`` reads clk_out left high at tt.
   * - R44, X2
     - The override registers acted at once: clearing cal_skip in LOCKED after an override lock
       set beta and alpha to 0 and R to 8 in a running loop.
     - minor
     - cal_skip, D0, R, r, beta and alpha are taken into the sequencer as START passes, and the
       registers read back what was written. ``loop_core``'s ports are unchanged, and the
       transistor runs preset it directly (``doc/failures/ctrl-override-running-loop.md``).
     - Logic bench ``override_start`` (no gain change in the running loop, lock held 64 cycles,
       K 0.168 after the soft reset's calibration).
   * - R42
     - The simulation slots lived in one folder under /tmp and counted every ngspice process on
       the machine, so a killed bench's ticket or a reused PID could stall later runs, and two CI
       runs throttled each other.
     - minor
     - The slots' state is in the run's own build folder (``build/slots``, or ``slots`` in a
       bench's own sign-off output). Tickets and admitted runs hold the PID and its start time,
       and a dead, reused or garbled one is removed. Only runs admitted there are counted, and
       ff's loop chain is served first and the ``tdc`` deck last
       (``doc/failures/slots-stale-ticket.md``, ``slots-deck-queued-twice.md``).
     - ``tests/test_slots.py``: stale ticket, reused PID with another start time, a second set
       of slots, the order, garbled tickets and records.
   * - R43
     - The README's two commands were ``make setup`` and ``make test``; none ran the loop at tt,
       and the lock plot came from an older commit with the per-corner offset of that time.
     - minor
     - ``make lock`` (its own set-up, the loop bench at tt, its rows and figures, run (a)'s plot
       from that run with a caption naming it) and ``make test`` (its own set-up, then the unit
       tests beside ``signoff run``), which ``.ci/run`` calls.
     - ``make lock`` on a clean clone with an empty HOME in a fresh venv: every loop row met at
       tt, plot drawn, 41 min (development run of 57970c7, schematic);
       ``tests/test_plot_loop.py``.
   * - R45, X5
     - The ss and ff models carried tt's code delay (20 ps) and clear delay (200 ps).
     - minor
     - Both are measured at each corner within the model's own block runs: the code delay is
       the fine register's 20 ps plus the measured path to the DAC's switch gate, the clear delay
       is clr's rise after ref's fall in the front end's start-up run, which reads 3 to 7% early
       because ref is high for 200 ps there (``doc/failures/model-typical-delays.md``).
     - ``model`` bench ``fit_code_delay_ps`` 31.9 / 34.8 / 29.7 and ``fit_clr_delay_ps`` 218.5 /
       301.0 / 161.9 at tt / ss / ff (development runs of 8bfc12e, schematic);
       ``tests/test_fit.py``.
   * - C6
     - At ff the calibration-mux readings stopped on "Timestep too small" at 0.39 ns and ran
       again at a 1 ps step: ngspice placed no time point on the behavioural ckv source's edge,
       and one 16 ps step carried the whole fall into the kit buffer.
     - minor
     - ckv is a PWL clock with the same edges (15 ps, 10 to 90%), closed 2.5 periods after arm
       (``doc/failures/cal_mux-reading-ckv-edge.md``).
     - ``tests/test_loop_measure.py``; cal_p0 / cal_p1 at ff 78 / 73 CPU-s with no retry against
       100 / 125 before, r 0.35% from a fine-step run against 1.6% (development runs of 504ad32,
       schematic).
   * - C7
     - At ff the relock to N = 10 of the logic's calibration of the model ended in FAIL: at code
       256 the phase drifted about 47 LSB a cycle and the first reading after the divider's
       restart sat at count 20, so DCO_NORM read one sample before the TDC saturated and had no
       slope there (loop and model benches at ff, sign-off run of 0130bb5).
     - serious
     - A saturation right after a lone sample starts that code's measurement again once, with the
       restart's first division one period shorter or longer and the readings two cycles later
       (``doc/failures/ctrl-dco-norm-lone-sample.md``).
     - ``tests/test_model_bench.py`` on that run's ff parameters (relock to N = 10 and back);
       ``tb_dco_norm`` with a start at +-150 LSB; ``loop`` and ``model`` benches at ff in CI.
   * - C8
     - Run (a) at tt and ss read one conversion a coarse step high as dt crossed the coarse
       boundary near zero (count 2 with the lower count's Vernier code, e = 9.75 LSB at tt), which
       moved the lock to cycle 23, past what its 32 cycles show (sign-off run of 8527c43).
     - serious
     - Not mended in the circuit (``tdc_zero_select`` in ``signoff/pending``). Run (a) runs 36
       cycles, so the lock window and the 10 cycles after it can be shown.
     - ``loop`` bench ``a_locked`` and ``a_lock_cycle`` at every corner in CI.
   * - C9
     - Band 63 at code 0 read 2.66 GHz at ff, 125 C, 0.735 V against 2.5 (commit 28b5954).
     - serious
     - Band unit 4.25 to 5.5 fF: 2.21 GHz (``doc/failures/dco-bottom-band-fast-hot.md``).
     - Row ``dco_f_min_fast_hot``, ``dco`` bench in CI.
   * - C10
     - The datasheet gave no wait from power-up to the release of ``rst_n`` (the DAC's filter
       needs about 0.2 ms) and did not say that a drift after lock ends in loss of lock.
     - serious
     - Sections 4.2 and 4.4 state both.
     - The datasheet only, no bench.
