# Block measurements: a DCO point read a half-written kit file

**Seen.** The model bench at ss stopped at its first step: two of the four DCO points started
together read `unknown subckt ... INVxp33_ASAP7_75t_R` and "no simulations run" (development run,
schematic).

**Cause.** Every deck includes the kit cells that the decks name, written to `kitcells.sp` by the
first run that finds it missing. With four DCO points started at once, one worker wrote the file
while another's ngspice had already read it part-written.

**Fix.** The file is written once under a lock, to a temporary name that is then renamed, and
every worker waits for it (`benches/blocks.py`, `kit_file`).
