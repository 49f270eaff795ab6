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
closes nothing. In the development run of 38ee1e0 the clock tree stage took 1,130 CPU-s (its
repair 331 s of wall time, with 716 hold buffers), the repair after global routing 1,448 and
detailed routing 2,484, and the whole flow 5,468 CPU-s, still about nine times its budget. The
worst setup slack at slow ended at -2.082 ns, against -2.066 ns after the unlimited repair at
clock tree synthesis.

**Still over.** Detailed routing, the largest part, has no timing repair in it. It started from
3,963 violations after its first pass (337 and 230 after the next two) and reached none in its
fourth, on 3 threads.
