# ============================================================================================
# test_slots.py: simulation slots
# ============================================================================================
import subprocess
import threading
import time

import pytest

from angletick import slots


def fake_proc(tmp_path, procs):
    root = tmp_path / "proc"
    root.mkdir(exist_ok=True)
    for pid, (comm, state) in procs.items():
        (root / str(pid)).mkdir(exist_ok=True)
        (root / str(pid) / "stat").write_text(f"{pid} ({comm}) {state} 1 1 1 0 -1 0 0 0 0 0 5 2 0\n")
    return root


def dead_pid():
    p = subprocess.Popen(["true"])
    p.wait()
    return p.pid


def test_running_counts_live_ngspice_only(tmp_path):
    root = fake_proc(tmp_path, {10: ("ngspice", "R"), 11: ("ngspice", "S"), 12: ("ngspice", "Z"),
                                13: ("python3", "R"), 14: ("ngspice -b", "R")})
    (root / "self").mkdir()
    assert slots.running(str(root)) == 2
    assert slots.running(str(root), frozenset({11})) == 1


def test_tickets_served_by_priority_then_arrival(tmp_path):
    room = tmp_path / "room"
    (room / "wait").mkdir(parents=True)
    me = __import__("os").getpid()
    names = []
    for prio in (1, 3, 1, 3):
        names.append(slots.ticket_name(prio, me))
        (room / "wait" / names[-1]).write_text("")
        time.sleep(0.002)
    order = [n for n, _ in slots.queue(room)]
    assert order == [names[1], names[3], names[0], names[2]]
    assert [slots.parse_ticket(n)[0] for n in order] == [3, 3, 1, 1]


def test_queue_drops_tickets_of_ended_owners(tmp_path):
    room = tmp_path / "room"
    (room / "wait").mkdir(parents=True)
    gone = slots.ticket_name(3, dead_pid())
    mine = slots.ticket_name(1, __import__("os").getpid())
    (room / "wait" / gone).write_text("")
    (room / "wait" / mine).write_text("77")
    assert slots.queue(room) == [(mine, 77)]
    assert not (room / "wait" / gone).exists()


@pytest.mark.parametrize("bad", ["", "x-1-2-3", "1-2-3", "a-b-c-d"])
def test_garbled_ticket_fails(bad):
    with pytest.raises(slots.SlotError):
        slots.parse_ticket(bad)


@pytest.mark.parametrize("prio", [-1, 10])
def test_priority_out_of_range_fails(prio):
    with pytest.raises(slots.SlotError):
        slots.ticket_name(prio, 1)


@pytest.mark.parametrize("value, want", [("3", 3), ("1", 1)])
def test_cap_from_environment(monkeypatch, value, want):
    monkeypatch.setenv("ANGLETICK_SIM_CAP", value)
    assert slots.cap() == want


@pytest.mark.parametrize("value", ["0", "-2", "eight", "2.5"])
def test_cap_garbled_fails(monkeypatch, value):
    monkeypatch.setenv("ANGLETICK_SIM_CAP", value)
    with pytest.raises(slots.SlotError):
        slots.cap()


def test_cap_default_is_cores_and_a_quarter(monkeypatch):
    monkeypatch.delenv("ANGLETICK_SIM_CAP", raising=False)
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert slots.cap() == 10
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: set(range(2)))
    assert slots.cap() == 2


def test_admit_starts_when_free(tmp_path):
    root = fake_proc(tmp_path, {10: ("ngspice", "R")})
    got = slots.admit(lambda: "started", 2, room=tmp_path / "room", limit=2, proc=str(root))
    assert got == "started"
    assert list((tmp_path / "room" / "wait").iterdir()) == []


def test_admit_waits_for_a_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "POLL_S", 0.05)
    root = fake_proc(tmp_path, {10: ("ngspice", "R"), 11: ("ngspice", "R")})
    started = []
    t = threading.Thread(target=lambda: started.append(
        slots.admit(lambda: "started", 2, room=tmp_path / "room", limit=2, proc=str(root))))
    t.start()
    time.sleep(0.4)
    assert started == []
    (root / "11" / "stat").write_text("11 (ngspice) Z 1 1 1 0 -1 0 0 0 0 0 5 2 0\n")
    t.join(timeout=5)
    assert started == ["started"]


def test_waiting_deck_not_counted_against_itself(tmp_path):
    root = fake_proc(tmp_path, {42: ("ngspice", "S")})
    assert slots.admit(None, 2, waiting_pid=42, room=tmp_path / "room", limit=1,
                       proc=str(root)) is None


def test_higher_priority_served_first(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "POLL_S", 0.05)
    root = fake_proc(tmp_path, {10: ("ngspice", "R")})
    room = tmp_path / "room"
    order = []

    def ask(prio, name):
        def start():
            order.append(name)
            fake_proc(tmp_path, {20 + len(order): ("ngspice", "R")})
        slots.admit(start, prio, room=room, limit=2, proc=str(root))

    low = threading.Thread(target=ask, args=(1, "low"))
    low_first = threading.Thread(target=ask, args=(3, "high"))
    (room / "wait").mkdir(parents=True)
    # both wait behind a full machine, the low one first
    fake_proc(tmp_path, {11: ("ngspice", "R")})
    low.start()
    time.sleep(0.2)
    low_first.start()
    time.sleep(0.2)
    (root / "11" / "stat").write_text("11 (ngspice) Z 1 1 1 0 -1 0 0 0 0 0 5 2 0\n")
    low_first.join(timeout=5)
    time.sleep(0.3)
    assert order == ["high"]
    (root / "21" / "stat").write_text("21 (ngspice) Z 1 1 1 0 -1 0 0 0 0 0 5 2 0\n")
    low.join(timeout=5)
    assert order == ["high", "low"]
