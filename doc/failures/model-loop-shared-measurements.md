# Model and loop benches: one set of block measurements for both

**Seen.** In a sign-off run the model bench at ff printed `blocks_measured_here = 0`: its rows
rested on block measurements that the loop bench had made, and at ss the loop bench's transistor
runs started from front-end and DAC states that the model bench had saved.

**Cause.** The two benches of a corner shared one set of block measurements through a pickle in a
folder beside both run folders (`shared`), keyed by a hash of the corner's settings, the netlist
and the sources. The first bench to ask made the set and the other read it. That saved one set a
corner, but a bench's figures then came from another bench's run, which the sign-off rules do not
allow.

**Fix.** The shared set, its key and its lock are gone. The model and loop benches each make every
block measurement they use in their own run folder, in that run, and print `cpu_s_blocks`. This
adds one set of block measurements a corner to a sign-off run (about 550 to 815 CPU-s).
