# CI: benches stopped by their time-outs while they waited for simulation slots

**Seen.** In the CI run of 0fd626b signoff stopped the power bench at its 30 minutes, so
power_stretch had no value. In a clean-clone CI run of 5016430 the same bench printed its figures
at 29 min 51 s, 20 min of which it had waited for its first simulation. In a clean-clone CI run of
415b805 (with other work on the machine) the dco, div and outbuf decks at tt never got a slot in
their 30 minutes, so their rows had no value and the two circuit faults could not be judged.

**Cause.** signoff's time-out counts wall time from a bench's start, and every ngspice run first
takes a place in the queue of simulation slots. The loop benches' runs are served first (CI's
long poles), then the model bench's, then the decks', so a short bench's wall time is mostly the
wait, which grows with the machine's load.

**Fix.** The power bench takes the loop benches' place and share of the cores (5 CPU-min, which
delays them little), and the dco, div and outbuf decks and the power bench have 60 minutes.
