# Loop run (b): the run did not start in lock

**Seen.** Run (b) is placed so that its first reference edge meets the divider's first edge at
the interval of the zero reading, so cycle 0 should read e = 0. With the logic by d_cosim the
clean-clone CI run at tt read e = -4 LSB at cycle 0; after the 10 ps step at cycle 1 the error
reached -9 LSB, outside the 8 LSB that the run must hold, and run (b) could not show lock.

**Cause.** The divider's first edge at the pfd came 8.5 ps earlier than in the divider-restart
measurement that places the reference (4.4300 against 4.4385 ns), while the reference edge came
where it was placed. Both runs start from the same saved ring state. The restart measurement
holds the fine code with sources through kit buffers from time 0, while d_cosim's outputs start
low until the logic's first evaluation and reach the preset through the bridges. The mechanism
by which that moved the edge was not isolated.

**Fix.** Run (b) now drives the fine register's outputs with sources at the preset from time 0,
through the same kit buffers, as the restart measurement does (the logic runs stepped by the
bench, doc/failures/loop-sim-cost.md). A development run at tt (schematic) then read e = 0 at
cycle 0 (lead 1, one coarse code and six fine codes, the zero reading exactly).
