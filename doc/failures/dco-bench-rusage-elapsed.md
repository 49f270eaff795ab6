# dco, div, outbuf benches: ngspice's rusage reports elapsed time, not CPU time

**Seen.** Two copies of one small scratch deck (a resistor and a sine source, 3 us at 1 ps), run
together on one core, each reported "Total analysis time (seconds) = 24.7" from `rusage`, where
/usr/bin/time gave 10.9 s of user time each. `rusage cputime` prints nothing, and
`rusage totalcputime` prints "Total elapsed time".

**Cause.** The installed ngspice 45 times its analyses by the wall clock, so on a shared machine
its rusage figures grow with the load.

**Fix.** Each bench reads its own ngspice process's user and system time from /proc at the end of
its control block (a shell command run by the deck, so ngspice is its parent) and prints `cpu_s`.
A missing or unreadable figure fails the bench.
