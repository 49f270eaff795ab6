# ============================================================================================
# slot.py: a deck bench waits here for a simulation slot
# ============================================================================================
# Called from the first line of a deck's control block as `shell python3 $ROOT/benches/slot.py 2`
# (1 for the tdc deck, which is served last). A failure here only leaves the run unqueued, so it
# is printed and the deck goes on.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from angletick.bench_cpu import CpuError  # noqa: E402
from angletick.slots import SlotError, wait_deck  # noqa: E402

if __name__ == "__main__":
    try:
        pid = wait_deck(int(sys.argv[1]))
    except (IndexError, ValueError, CpuError, SlotError, OSError) as exc:
        print(f"slot: not queued ({exc})")
        sys.exit(1)
    print(f"slot: ngspice {pid} admitted")
