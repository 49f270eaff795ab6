# Loop: the offset that decode removes was a per-corner trim

**Seen.** The static phase error row is judged without trim, but every bench wrote OFFSET with
the front end's reading at dt = 0 that it had just simulated at its own corner. In the
clean-clone CI run of 9c1f6d1 (schematic) run (a) at tt read a static phase error of 0.20 ps
with that code written. A chip can't know its corner, so the figure did not show the row's case.

**Cause.** The model bench's calibration case and the logic bench called a `set_offset` step
that took the zero reading of the plant in use (`plants.offset_register`) and wrote it to
OFFSET, whose reset value was 0. The loop bench passed that value on to loop_core in runs (a)
and (b).

**Fix.** OFFSET resets to a design constant, 15.0 LSB (0xF00, SQ12.8), in `rtl/regs.sv` and
`rtl/adpll_regs.rdl`, and no bench writes it. The logic bench checks the reset value in every
case, the model bench's `cal_offset` is the value read back, and the loop bench passes that
value to loop_core and prints beside it the fitted front end's reading of edges coincident at
the pfd's inputs at its corner (`cal_zero_code_lsb`, and `cal_zero_dt_ps`, dt at the pfd's inputs
with the edges together at their sources).

The constant is the reading of ref and div coincident at the pfd's inputs. In the model bench's
development run at tt (schematic, this change) the fitted front end puts 36.1 ps at the TDC for
coincident edges, 15.39 LSB of 2.345 ps, which decode reads as 14.92 (`cal_zero_code`). The
readings of 12, 13 and 9.5 LSB in the loop table of the clean-clone CI run of c3286b6 were taken
with the edges together at their sources (doc/failures/loop-offset-at-sources.md), about 6 ps
from coincidence at the pfd. A constant of 12.0 chosen from them would leave run (a) at tt about
6.8 ps from coincidence. In that run, with OFFSET at those readings, run (a) locked 7.4, 9.8
and 7.3 ps early at tt, ss and ff, so the readings at the pfd's inputs are about 15.1, 15.8 and
13.5 LSB. With 15.0 the lock point is expected within about 3 ps at every corner (ss -2.8 ps,
ff +2.7 ps), where 12.0 would give about -13 ps at ss.

The model bench's development run at ff with 15.0 (schematic) then missed two of its own checks,
the |e| <= 8 LSB window behind the relocks (8.1 LSB). The bench decoded each reading with the
fitted R (8.576) while the logic used the R that its normalisation measured (8.5), so a reading
of two coarse codes differed by 0.15 LSB and the logic's lock decision at exactly 8.0 was judged
outside. The bench's decode now takes the R that the logic holds (R_CF is still checked against
the plant's R within 1%), and the calibration of the same fit has no miss.
