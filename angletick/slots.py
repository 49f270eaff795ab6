# ============================================================================================
# slots.py: simulations running at once, held near the core count
# ============================================================================================
# A deck of about 1,500 BSIM-CMG instances does not fit a core's cache, so when far more of them
# run than there are cores each one costs up to three times its CPU seconds (doc/failures/
# loop-sim-cost.md). Every ngspice run of the benches therefore waits here for a slot. A run that
# Python starts takes its slot before it starts; a deck bench's run is already an ngspice process
# when it asks, so it waits idle and is not counted while it waits. Waiting runs go in order of
# priority, then of arrival.
from __future__ import annotations

import fcntl
import os
import threading
import time
from pathlib import Path

ROOM = Path(os.environ.get("ANGLETICK_SLOTS", f"/tmp/angletick-slots-{os.getuid()}"))
PRIORITY = int(os.environ.get("ANGLETICK_PRIORITY", "1"))
POLL_S = 0.5


class SlotError(RuntimeError):
    pass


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


def running(proc: str = "/proc", waiting=frozenset()) -> int:
    """ngspice processes that are running, less those in `waiting`."""
    count = 0
    for name in os.listdir(proc):
        if not name.isdigit() or int(name) in waiting:
            continue
        try:
            with open(os.path.join(proc, name, "stat")) as fh:
                text = fh.read()
        except OSError:
            continue
        head, _, rest = text.rpartition(")")
        comm = head.partition("(")[2]
        state = rest.split()[0] if rest.split() else ""
        if comm == "ngspice" and state not in ("Z", "X"):
            count += 1
    return count


def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def ticket_name(priority: int, owner: int) -> str:
    if not 0 <= priority <= 9:
        raise SlotError(f"priority {priority} is not within 0..9")
    return f"{9 - priority}-{time.time_ns():020d}-{owner}-{threading.get_ident()}"


def parse_ticket(name: str) -> tuple[int, int]:
    """(priority, owner pid) of a ticket's file name."""
    try:
        rank, _, owner, _ = name.split("-")
        return 9 - int(rank), int(owner)
    except ValueError:
        raise SlotError(f"unreadable ticket {name!r}") from None


def queue(room: Path = None) -> list[tuple[str, int]]:
    """Live tickets in the order they are served, with the pid each one waits for (0 where
    the run has not started yet); tickets of owners that have ended are removed."""
    room = room or ROOM
    out = []
    for path in sorted((room / "wait").iterdir(), key=lambda p: p.name):
        try:
            _, owner = parse_ticket(path.name)
            waiting = int(path.read_text() or 0)
        except (SlotError, ValueError, OSError):
            path.unlink(missing_ok=True)
            continue
        if not alive(owner):
            path.unlink(missing_ok=True)
            continue
        out.append((path.name, waiting))
    return out


def admit(start=None, priority: int = None, waiting_pid: int = 0, room: Path = None,
          limit: int = None, proc: str = "/proc"):
    """Wait for a slot, then call start() (which starts ngspice) while the room is locked, so
    the next one admitted counts it. Returns what start() returns."""
    room = room or ROOM
    priority = PRIORITY if priority is None else priority
    limit = cap() if limit is None else limit
    (room / "wait").mkdir(parents=True, exist_ok=True)
    ticket = room / "wait" / ticket_name(priority, os.getpid())
    ticket.write_text(str(waiting_pid or ""))
    try:
        while True:
            with open(room / "lock", "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                line = queue(room)
                names = [n for n, _ in line]
                if ticket.name not in names:
                    raise SlotError(f"ticket {ticket.name} left the queue")
                idle = frozenset(p for _, p in line if p)
                if names[0] == ticket.name and running(proc, idle) < limit:
                    result = start() if start else None
                    ticket.unlink()
                    return result
            time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)


DECK_DELAY_S = 30.0


def wait_deck(priority: int, delay: float = None) -> int:
    """A deck bench's ngspice, idle in its `shell` line, waits for its slot; returns its pid.
    Every sign-off run starts at once, and a deck reaches its control block before the command
    benches have asked for their first runs, so a deck below the top priority first waits
    `delay` seconds, which leaves the first slots to the long poles."""
    from angletick.bench_cpu import ngspice_cpu

    pid, _ = ngspice_cpu()
    delay = DECK_DELAY_S if delay is None else delay
    if priority < 3:
        time.sleep(delay)
    admit(None, priority, waiting_pid=pid)
    return pid
