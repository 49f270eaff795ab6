# ============================================================================================
# slots.py: simulations running at once, held near the core count
# ============================================================================================
# A deck of about 1,500 BSIM-CMG instances does not fit a core's cache, so when far more of them
# run than there are cores each one costs up to three times its CPU seconds (doc/failures/
# loop-sim-cost.md). Every ngspice run of the benches therefore takes a slot in a room first.
from __future__ import annotations

import fcntl
import os
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROOM = None
PRIORITY = int(os.environ.get("ANGLETICK_PRIORITY", "1"))
POLL_S = 0.5
DECK_DELAY_S = 30.0


class SlotError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------
# order of service
# --------------------------------------------------------------------------------------------
# ff's chain is CI's long pole, so its block measurements, calibration and run (b) go first.
# Block measurements that another bench makes for the loop bench declare the loop's priority.
RANK_LOOP_FF = 5
RANK_LOOP    = 4
RANK_MODEL   = 3
RANK_DECK    = 2
RANK_TDC     = 1

LOOP_PRIORITY  = 3
MODEL_PRIORITY = 2
DECK_PRIORITY  = 2


def rank(priority: int, corner: str = None, deck: bool = False) -> int:
    """Place in the queue, the highest served first, from the priority a bench declares:
    slots.PRIORITY in a command bench (loop and tdc_mc 3, model 2), slot.py's argument in a
    deck (2, the tdc deck 1)."""
    if deck:
        return RANK_DECK if priority >= DECK_PRIORITY else RANK_TDC
    if priority >= LOOP_PRIORITY:
        return RANK_LOOP_FF if corner == "ff" else RANK_LOOP
    if priority == MODEL_PRIORITY:
        return RANK_MODEL
    return RANK_DECK


def cap() -> int:
    """Simulations allowed at once: the cores and a quarter more, which keeps the large decks
    near the cost that development runs at a load of 8 to 11 on 8 cores showed."""
    value = os.environ.get("ANGLETICK_SIM_CAP")
    if value:
        try:
            n = int(value)
        except ValueError:
            raise SlotError(f"ANGLETICK_SIM_CAP is not a whole number: {value!r}") from None
        if n < 1:
            raise SlotError(f"ANGLETICK_SIM_CAP must be at least 1, not {n}")
        return n
    cores = len(os.sched_getaffinity(0))
    return cores + cores // 4


# --------------------------------------------------------------------------------------------
# room
# --------------------------------------------------------------------------------------------
# The room is the run's own. A bench started by signoff without ANGLETICK_SLOTS uses the
# folder `slots` in its own sign-off output (the folder holding signoff's `.signoff` mark, found
# from $SIGNOFF_DIR or, for a deck, from the run folder it works in), so every bench of one
# `signoff sim` or `signoff run` shares it and no other run does. signoff empties that output at
# the start of each run, so nothing from an earlier run is left in it.
def where() -> Path | None:
    """The room's folder, or None outside a sign-off run with no ANGLETICK_SLOTS (unthrottled)."""
    if ROOM is not None:
        return Path(ROOM)
    value = os.environ.get("ANGLETICK_SLOTS")
    if value:
        path = Path(value)
        return path if path.is_absolute() else ROOT / path
    here = Path(os.environ.get("SIGNOFF_DIR") or os.getcwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / ".signoff").is_file():
            return folder / "slots"
    return None


def start_time(pid: int, proc: str = "/proc") -> int | None:
    """Start of a running process in clock ticks after boot (stat field 22), or None where the
    pid is free or the process has ended."""
    try:
        with open(os.path.join(proc, str(pid), "stat")) as fh:
            text = fh.read()
    except OSError:
        return None
    fields = text.rpartition(")")[2].split()
    if len(fields) < 20 or fields[0] in ("Z", "X"):
        return None
    try:
        return int(fields[19])
    except ValueError:
        return None


def read_stamp(path: Path) -> tuple[int, int]:
    """(pid, start time) that a ticket or a run record holds."""
    try:
        pid, start = path.read_text().split()
        return int(pid), int(start)
    except (OSError, ValueError):
        raise SlotError(f"unreadable slot file {path.name!r}") from None


def write_stamp(path: Path, pid: int, proc: str = "/proc") -> bool:
    start = start_time(pid, proc)
    if start is None:
        return False
    part = path.with_name(path.name + ".part")
    part.write_text(f"{pid} {start}\n")
    part.rename(path)
    return True


def live(path: Path, proc: str = "/proc") -> bool:
    """A ticket or record whose process still runs; a dead owner, a pid now held by another
    process (another start time) or a garbled file is removed."""
    try:
        pid, start = read_stamp(path)
    except SlotError:
        pid, start = 0, None
    if start is not None and start_time(pid, proc) == start:
        return True
    path.unlink(missing_ok=True)
    return False


# --------------------------------------------------------------------------------------------
# queue and runs
# --------------------------------------------------------------------------------------------
def ticket_name(rank: int, owner: int) -> str:
    if not 0 <= rank <= 9:
        raise SlotError(f"rank {rank} is not within 0..9")
    return f"{9 - rank}-{time.time_ns():020d}-{owner}-{threading.get_ident()}"


def parse_ticket(name: str) -> tuple[int, int]:
    """(rank, owner pid) of a ticket's file name."""
    try:
        place, arrival, owner, thread = name.split("-")
        int(arrival), int(thread)
        return 9 - int(place), int(owner)
    except ValueError:
        raise SlotError(f"unreadable ticket {name!r}") from None


def queue(room: Path, proc: str = "/proc") -> list[str]:
    """Live tickets in the order they are served."""
    line = []
    for path in sorted((room / "wait").iterdir(), key=lambda p: p.name):
        if path.name.endswith(".part"):
            path.unlink(missing_ok=True)
            continue
        try:
            parse_ticket(path.name)
        except SlotError:
            path.unlink(missing_ok=True)
            continue
        if live(path, proc):
            line.append(path.name)
    return line


def running(room: Path, proc: str = "/proc") -> int:
    """Runs admitted through this room whose ngspice still runs."""
    return sum(1 for path in (room / "run").iterdir()
               if not path.name.endswith(".part") and live(path, proc))


def admit(start=None, priority: int = None, waiting_pid: int = 0, room: Path = None,
          limit: int = None, proc: str = "/proc", deck: bool = False):
    """Wait for a slot, then call start() (which starts ngspice) while the room is locked, and
    record the run it returns (or the waiting deck's ngspice). Returns what start() returns."""
    room = room or where()
    if room is None:
        return start() if start else None
    priority = PRIORITY if priority is None else priority
    limit = cap() if limit is None else limit
    owner = os.getpid()
    ticket = room / "wait" / ticket_name(rank(priority, os.environ.get("SIGNOFF_CORNER"), deck),
                                         owner)
    try:
        while True:
            (room / "wait").mkdir(parents=True, exist_ok=True)
            (room / "run").mkdir(parents=True, exist_ok=True)
            with open(room / "lock", "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                if not ticket.exists() and not write_stamp(ticket, owner, proc):
                    raise SlotError(f"no start time for this process ({owner}) in {proc}")
                line = queue(room, proc)
                if line and line[0] == ticket.name and running(room, proc) < limit:
                    result = start() if start else None
                    pid = waiting_pid or getattr(result, "pid", 0)
                    if pid:
                        write_stamp(room / "run" / str(pid), pid, proc)
                    ticket.unlink(missing_ok=True)
                    return result
            time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)


def admitted(pid: int, room: Path, proc: str = "/proc") -> bool:
    """Whether the run of this pid already holds a slot of the room."""
    (room / "run").mkdir(parents=True, exist_ok=True)
    with open(room / "lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        path = room / "run" / str(pid)
        return path.exists() and live(path, proc)


def wait_deck(priority: int, delay: float = None, proc: str = "/proc") -> int:
    """A deck bench's ngspice, idle in its `shell` line, waits for its slot; returns its pid.
    Every sign-off run starts at once, and a deck reaches its control block before the command
    benches have asked for their first runs, so a deck first waits `delay` seconds, which leaves
    the first slots to the long poles."""
    from angletick.bench_cpu import ngspice_cpu

    pid, _ = ngspice_cpu()
    room = where()
    # A command bench that runs a block's deck (the loop bench's divider measurement) has
    # already taken the slot for it; queueing again would hold that slot idle.
    if room is None or admitted(pid, room, proc):
        return pid
    time.sleep(DECK_DELAY_S if delay is None else delay)
    admit(None, priority, waiting_pid=pid, room=room, proc=proc, deck=True)
    return pid
