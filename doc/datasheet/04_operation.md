
## 4 Operation

### 4.1 States

The sequencer in `adpll_ctrl` runs the loop through the states below. Its state is read in the
state field of STATUS.

| Code | State    | Action                                                                        |
|------|----------|-------------------------------------------------------------------------------|
| 0    | START    | `oe` low, DCO enabled, band 32 and fine code 512 loaded, divider restarted     |
| 1    | BAND     | binary search for the band that holds N times the reference                    |
| 2    | TDC_NORM | TDC step in DCO periods (r) and the coarse/fine weight (R) measured           |
| 3    | DCO_NORM | fine gain g and the zero-slope code D0 measured in the chosen band             |
| 4    | ALIGN    | loop gains set, filter preloaded with D0, divider restarted                   |
| 5    | ACQUIRE  | PI loop running, `oe` low                                                     |
| 6    | LOCKED   | PI loop running, `oe` high, `clk_out` running                                 |
| 7    | FAIL     | calibration could not succeed, `oe` low                                       |

### 4.2 Start-up

`rst_n` must be held low for at least 0.2 ms after vdd is within its range, so that the DCO
DAC's bias settles. A release before that can end in FAIL. The DAC's reference filter
(100 kΩ with 200 pF) holds no charge at power-up, so the DAC's current starts near zero and
reaches its settled value only after that wait. The lock time of section 5 counts from the
release of `rst_n`.

After `rst_n` is released the sequencer is in START with N = 16 and CTRL.enable set. `en` rises
in the first reference cycle and starts the DCO at band 32 and fine code 512, and the divider is
restarted. BAND then takes six steps of a binary search from band 32. Each step counts divider
edges over 16 reference cycles. A count within one of 16 is not trusted, so the divider is
restarted on a reference edge and the drift of three TDC readings decides the step. The search
can end on band 0 or 63, and DCO_NORM judges that band.

In TDC_NORM the calibration multiplexer routes two successive DCO edges into the TDC. r, the DCO
period in Vernier steps, is averaged over 16 readings at fine codes 32 + 64k, and R comes from a
second reading of each pair taken one coarse tap earlier (`tap_prev`). A pair whose coarse count
changes between its two readings is replaced by one 8N + 4 codes nearer mid-range, at most four
times. TDC_NORM takes at most 84 reference cycles.

DCO_NORM restarts the divider at fine codes 256 and 768 and reads the phase slope at each. The
two slopes give N·g·r and the code of zero slope, D0. If D0 lies outside 10 to 90% of the code
range, the band moves by the number of bands that the slopes predict (never past 0 or 63) and
DCO_NORM runs once more.

ALIGN sets beta = K/(N·g·r) with K = 0.165 and alpha = beta/64, preloads the filter's
integrator with D0 and restarts the divider on a reference edge. If the first phase error
exceeds half a DCO period, the divider divides by N − 1 once, so the loop starts within half a
DCO period. ACQUIRE runs the PI loop with beta doubled and alpha eight times larger for its
first 32 cycles (the acquisition gear, which OVR.gear_off removes), then at the normalised
gains. Lock is declared when the phase error has stayed within ±8 LSB for 16 reference cycles.
The sequencer then enters LOCKED, raises `oe` and `lock`, and `clk_out` starts on a whole DCO
pulse. LOCK_TIME holds the reference cycles from the start of calibration (the end of START) to
lock.

### 4.3 Frequency change

A write of N between 10 and 16 lowers `oe` at once and returns the sequencer to START. The new
N, band 32 and code 512 are loaded once the clock gate has closed, and the loop runs the whole
sequence of section 4.2 again: band search, both normalisations, alignment and acquisition.
`clk_out` is low from the write until LOCKED, so the processor's clock must be able to stop for
a relock (section 5 gives its time). A write outside 10 to 16 is refused. It ends with
`pslverr`, sets STATUS.refused and leaves N and the running loop unchanged.

### 4.4 Lock and loss of lock

In LOCKED the phase error is watched every cycle. Loss of lock is declared when it exceeds
±32 LSB for four cycles in a row, or when the fine code reaches 0 or 1023. `oe` and `lock` then
fall, STATUS.lol is set (it stays set until 1 is written to it) and the sequencer returns to
START and calibrates again from the band search. If ACQUIRE has not locked after 255 cycles,
the sequencer returns to START once and calibrates again.

The band is held after calibration, and only the fine code follows temperature and supply. A
drift after lock that moves the DCO beyond the held band's fine range drives the code to 0 or
1023, so loss of lock is declared and `clk_out` stops until the loop has relocked. A band's
fine range spans at least 7% of its frequency (the least over the bands is 7.99, 7.09 and 8.25%
at tt, ss and ff in development runs of the `dco` bench on commit 3984bfd, schematic).

### 4.5 Calibration failure

The sequencer enters FAIL when a calibration cannot succeed. The causes are:

- r outside 40 to 400 LSB, or R outside 4 to 16, in TDC_NORM
- a fifth pair that straddles a coarse boundary in TDC_NORM
- a fine gain g of zero or below, or no readable slope, in DCO_NORM
- D0 still outside 10 to 90% after DCO_NORM's second pass
- no lock in ACQUIRE on the second attempt

In FAIL `oe` and `lock` are low, `cal_fail` is high, and the DCO is held at band 32 and code 512.
FAIL is left by a soft reset, an accepted write of N, or CTRL.enable cleared and set again.

### 4.6 Clock gate, enable and reset

`oe` is retimed by the DCO clock inside `outbuf`, whose kit clock gate closes only while the
ring runs. The logic therefore makes every change that can speed the DCO up or stop it (a new N,
band or code, and the fall of `en`) in START, three reference cycles after `oe` fell. Section 5
gives the narrowest pulse at `clk_out` from the fall of `oe` through the ring's stop.

Clearing CTRL.enable lowers `oe` at once, lowers `en` three reference cycles later and holds the
sequencer in START. Setting it again calibrates from START. A soft reset (CTRL.soft_reset)
lowers `oe` and restarts calibration from START while the DCO keeps running.

The override registers (OVR, OVR_R_CF, OVR_BETA, OVR_ALPHA and OVR_R) take effect only when the
sequencer next passes START, never in a running loop. With OVR.cal_skip set the sequencer skips
BAND, TDC_NORM and DCO_NORM and goes from START to ALIGN with the override band, D0, R, r, beta
and alpha. OFFSET, the TDC's zero code, resets to 15.0 LSB at every corner and can be written
for bring-up.
