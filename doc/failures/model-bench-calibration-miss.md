# Model bench: a missed calibration check did not fail the bench

**Seen.** The model bench printed `cal_misses` above zero (for example, lock not held after the
relock to N = 10) and still printed its rows and exited 0. The loop bench, on the same calibration
record, failed.

**Cause.** The model bench only counted the missed checks. Its own test of the record asked for
the figures it needed and for the case's end, not for the checks.

**Fix.** One function in `benches/model/calibration.py` judges the calibration for both benches. A
missed check, a figure the benches need that the record lacks, or a case that did not end fails
the bench with exit status 1, and the message names each missed check. A garbled or missing
record fails as well. Unit tests feed small records from `tests/cases/calibration/`.
