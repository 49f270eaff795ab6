# Simulation slots: a block's deck queued a second time

**Seen.** In a `make lock` run at tt (schematic, a cap of 3) the loop bench's divider measurement,
which runs the `div` bench's own deck, held one of the three slots idle. Its `slot.py` line
waited 30 s and then queued again at the decks' rank, behind every queued run of the loop bench.

**Cause.** The loop and model benches start a block's deck through `angletick/spice.py`, which
takes the slot before ngspice starts, and the deck's control block then asks for a slot as if
signoff had started it.

**Fix.** `slot.py` returns at once when its ngspice already holds a slot of the room
(`slots.admitted`), so only a deck that signoff starts queues and waits.
