# Flow: timing repair cost 45 CPU-min at clock tree synthesis

**Seen.** In a development run of the flow bench with the flow's default repair settings, the
timing repair after clock tree synthesis ran for 825 s of wall time on 3 threads (the stage took
2,728 CPU-s) and moved the worst setup slack at the slow corner from -2.098 to -2.066 ns. The
floorplan's repair took 177 CPU-s for a similar gain. The run had spent about 51 CPU-min when it
was stopped ahead of detailed routing, against a budget of 10 CPU-min for the whole flow.

**Cause.** The half-cycle path misses setup by about 2 ns (`flow-half-cycle-path.md`), far more
than sizing and buffering can recover. With `TNS_END_PERCENT` at 100 the repair works through all
135 failing endpoints, and its last gasp then runs the whole sequence again.

**Fix.** Setup repair keeps to the worst 5% of the failing endpoints (`TNS_END_PERCENT = 5`) and
skips its last gasp (`SKIP_LAST_GASP = 1`). Hold repair is not limited. This bounds the cost but
closes nothing. The flow stays over its budget until the half-cycle path meets timing.
