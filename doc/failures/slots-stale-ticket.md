# Simulation slots: a dead run's ticket and other runs on the machine

**Seen.** The simulation slots kept their tickets in one folder under /tmp and counted every
ngspice process on the machine. A bench killed on its time limit leaves its ticket behind, and a
later process that is given the same pid keeps that ticket alive, so every run queued behind it
stalls. Two CI runs on one machine counted each other's simulations and shared one queue.

**Cause.** A ticket held only its owner's pid, and an owner was taken as alive while any process
held that pid. The count was every process named ngspice in /proc, whoever started it.

**Fix.** The room is the run's own: `ANGLETICK_SLOTS` as the Makefile sets it (`build/slots`), or
else the folder `slots` in the bench's own sign-off output. Tickets and the records of admitted
runs hold the pid and its start time (field 22 of /proc/PID/stat), and one whose process has
ended, whose pid now belongs to a process with another start time, or which can't be read is
removed under the room's lock by whichever run looks next. Only runs admitted through the room
are counted (`angletick/slots.py`; unit tests in `tests/test_slots.py`).
