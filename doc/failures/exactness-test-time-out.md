# Logic: the filter's exactness test with a planted fault timed out in CI

**Seen.** In the clean-clone CI run of 4a7e6fc, `test_core_exact_planted[loop_filter_row_count]`
failed: vvp had not ended after 300 s. The same test passed in a quiet development run, and 976
other unit tests passed in that CI run.

**Cause.** The planted filter mismatches on almost every cycle, but the testbench ran all of its
10,000 cycles regardless. Beside the sign-off run (load about 20 on 8 cores) that took longer than
the 300 s that every vvp run of the unit tests was allowed.

**Fix.** The testbench stops at its tenth mismatch, which decides the run, and a vvp run of the
unit tests may take 1,200 s before it counts as hung. The three exactness tests took 161 s
together in a development run beside CI's load.
