# Ring ISF: kicks in the start-up drift read false steps

**Seen.** With the first kick at 2.6 ns, a run of 40 kicks of zero charge (breakpoints only) read
steps of up to 181 fs, 64 fs rms, at ss, where a typical step is 400 fs. Two kicks of the real run
read an ISF of -0.71 and -1.67 where their neighbours read -0.36 to -0.45 and -1.39 to -1.58.

**Cause.** At ss the ring's period still moves by 0.08% early in the record (249.84 ps at 1.7 ns,
250.03 ps at 3.7 ns), faster than the fit's cubic drift can follow over the whole record, and the
fit puts the misfit into the first steps.

**Fix.** The first kick is at 4.1 ns. The zero-charge run then reads steps of 8 fs rms (20 fs at
most) at ss and 7 fs rms (22 fs) at tt, with a fit residual under 1 fs. The later start costs
about 2 CPU-s a corner.
