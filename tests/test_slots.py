# ============================================================================================
# test_slots.py: simulation slots
# ============================================================================================
import os
import threading
import time
from types import SimpleNamespace

import pytest

from angletick import slots
from angletick.slots import where as room_of_run

ME = os.getpid()
MY_START = slots.start_time(ME)


def fake_proc(root, procs):
    """procs: pid -> (command, state, start time)."""
    root.mkdir(parents=True, exist_ok=True)
    for pid, (comm, state, start) in procs.items():
        fields = [state] + ["0"] * 18 + [str(start)] + ["0"] * 5
        (root / str(pid)).mkdir(exist_ok=True)
        (root / str(pid) / "stat").write_text(f"{pid} ({comm}) {' '.join(fields)}\n")
    return root


@pytest.fixture
def proc(tmp_path):
    return fake_proc(tmp_path / "proc", {ME: ("python3", "R", MY_START)})


def room_with(tmp_path, name="room"):
    room = tmp_path / name
    (room / "wait").mkdir(parents=True)
    (room / "run").mkdir()
    return room


def record(room, pid, start):
    (room / "run" / str(pid)).write_text(f"{pid} {start}\n")


def end(proc, pid):
    stat = proc / str(pid) / "stat"
    stat.write_text(stat.read_text().replace(" R ", " Z ", 1))


# --------------------------------------------------------------------------------------------
# process start times
# --------------------------------------------------------------------------------------------
def test_start_time_of_this_process():
    assert isinstance(MY_START, int) and MY_START > 0


def test_start_time_field_22(tmp_path):
    root = fake_proc(tmp_path / "proc", {10: ("ngspice", "R", 4321), 11: ("ngspice", "Z", 99),
                                         12: ("a b) c", "S", 77)})
    assert slots.start_time(10, str(root)) == 4321
    assert slots.start_time(11, str(root)) is None
    assert slots.start_time(12, str(root)) == 77
    assert slots.start_time(13, str(root)) is None


# --------------------------------------------------------------------------------------------
# stale tickets and records
# --------------------------------------------------------------------------------------------
def test_ticket_of_dead_owner_is_dropped(tmp_path, proc):
    room = room_with(tmp_path)
    gone = slots.ticket_name(slots.RANK_LOOP_FF, 4242)
    (room / "wait" / gone).write_text("4242 1000\n")
    assert slots.queue(room, str(proc)) == []
    assert not (room / "wait" / gone).exists()
    assert slots.admit(lambda: "started", 2, room=room, limit=1, proc=str(proc)) == "started"


def test_ticket_of_reused_pid_is_dropped(tmp_path, proc):
    # pid 4242 now belongs to another process, started later than the ticket's owner
    fake_proc(proc, {4242: ("python3", "S", 2000)})
    room = room_with(tmp_path)
    old = slots.ticket_name(slots.RANK_LOOP_FF, 4242)
    (room / "wait" / old).write_text("4242 1000\n")
    assert slots.queue(room, str(proc)) == []
    assert slots.admit(lambda: "started", 2, room=room, limit=1, proc=str(proc)) == "started"


def test_ticket_of_live_owner_is_kept(tmp_path, proc):
    fake_proc(proc, {4242: ("python3", "S", 1000)})
    room = room_with(tmp_path)
    held = slots.ticket_name(slots.RANK_LOOP_FF, 4242)
    (room / "wait" / held).write_text("4242 1000\n")
    assert slots.queue(room, str(proc)) == [held]


def test_records_of_ended_and_reused_runs_are_not_counted(tmp_path, proc):
    fake_proc(proc, {10: ("ngspice", "R", 500), 11: ("ngspice", "Z", 600),
                     12: ("ngspice", "R", 900)})
    room = room_with(tmp_path)
    record(room, 10, 500)
    record(room, 11, 600)
    record(room, 12, 700)
    record(room, 13, 800)
    assert slots.running(room, str(proc)) == 1
    assert sorted(p.name for p in (room / "run").iterdir()) == ["10"]


def test_dead_admitted_run_does_not_stall(tmp_path, proc):
    fake_proc(proc, {10: ("ngspice", "R", 500)})
    room = room_with(tmp_path)
    record(room, 10, 500)
    record(room, 4242, 1000)
    assert slots.admit(lambda: "started", 2, room=room, limit=2, proc=str(proc)) == "started"


@pytest.mark.parametrize("name, text", [
    ("5-00000000000000000001-4242-1", ""),
    ("5-00000000000000000001-4242-1", "4242\n"),
    ("5-00000000000000000001-4242-1", "4242 x\n"),
    ("x-1-2-3", f"{ME} {MY_START}\n"),
    ("1-2-3", f"{ME} {MY_START}\n"),
    ("5-00000000000000000001-4242-1.part", f"{ME} {MY_START}\n"),
])
def test_garbled_ticket_is_dropped_and_never_fails_a_run(tmp_path, proc, name, text):
    room = room_with(tmp_path)
    (room / "wait" / name).write_text(text)
    assert slots.queue(room, str(proc)) == []
    assert slots.admit(lambda: "started", 2, room=room, limit=1, proc=str(proc)) == "started"


@pytest.mark.parametrize("text", ["", "10", "10 x", "x 500", "10 500 7"])
def test_garbled_record_is_not_counted(tmp_path, proc, text):
    fake_proc(proc, {10: ("ngspice", "R", 500)})
    room = room_with(tmp_path)
    (room / "run" / "10").write_text(text)
    assert slots.running(room, str(proc)) == 0


@pytest.mark.parametrize("bad", ["", "x-1-2-3", "1-2-3", "a-b-c-d", "1-2-3-x"])
def test_garbled_ticket_name_fails_to_parse(bad):
    with pytest.raises(slots.SlotError):
        slots.parse_ticket(bad)


@pytest.mark.parametrize("value", [-1, 10])
def test_rank_out_of_range_fails(value):
    with pytest.raises(slots.SlotError):
        slots.ticket_name(value, 1)


# --------------------------------------------------------------------------------------------
# rooms
# --------------------------------------------------------------------------------------------
def test_other_ngspice_on_the_machine_not_counted(tmp_path, proc):
    fake_proc(proc, {pid: ("ngspice", "R", 500) for pid in range(10, 20)})
    room = room_with(tmp_path)
    assert slots.running(room, str(proc)) == 0
    assert slots.admit(lambda: "started", 2, room=room, limit=1, proc=str(proc)) == "started"


def test_second_room_does_not_count_against_this_one(tmp_path, proc):
    fake_proc(proc, {10: ("ngspice", "R", 500), 11: ("ngspice", "R", 501)})
    other = room_with(tmp_path, "other")
    record(other, 10, 500)
    record(other, 11, 501)
    (other / "wait" / slots.ticket_name(slots.RANK_LOOP_FF, ME)).write_text(f"{ME} {MY_START}\n")
    room = room_with(tmp_path)
    assert slots.admit(lambda: "started", 3, room=room, limit=2, proc=str(proc)) == "started"
    assert slots.running(other, str(proc)) == 2


def test_admitted_run_is_recorded_and_counted(tmp_path, proc):
    fake_proc(proc, {30: ("ngspice", "R", 3000)})
    room = room_with(tmp_path)
    slots.admit(lambda: SimpleNamespace(pid=30), 2, room=room, limit=1, proc=str(proc))
    assert (room / "run" / "30").read_text() == "30 3000\n"
    assert slots.running(room, str(proc)) == 1


def test_waiting_deck_recorded_by_its_ngspice(tmp_path, proc):
    fake_proc(proc, {42: ("ngspice", "S", 4200)})
    room = room_with(tmp_path)
    assert slots.admit(None, 2, waiting_pid=42, room=room, limit=1, proc=str(proc),
                       deck=True) is None
    assert slots.running(room, str(proc)) == 1


def test_deck_run_by_a_command_bench_does_not_queue_again(tmp_path, proc, monkeypatch):
    from angletick import bench_cpu

    fake_proc(proc, {42: ("ngspice", "S", 4200), 10: ("ngspice", "R", 500)})
    room = room_with(tmp_path)
    record(room, 42, 4200)
    record(room, 10, 500)
    (room / "wait" / slots.ticket_name(slots.RANK_LOOP_FF, ME)).write_text(f"{ME} {MY_START}\n")
    monkeypatch.setenv("ANGLETICK_SIM_CAP", "1")
    monkeypatch.setattr(bench_cpu, "ngspice_cpu", lambda: (42, 1.0))
    monkeypatch.setattr(slots, "where", lambda: room)
    t0 = time.time()
    assert slots.wait_deck(2, delay=5, proc=str(proc)) == 42
    assert time.time() - t0 < 1


def test_deck_waits_its_turn(tmp_path, proc, monkeypatch):
    from angletick import bench_cpu

    monkeypatch.setattr(slots, "POLL_S", 0.05)
    monkeypatch.setenv("ANGLETICK_SIM_CAP", "1")
    fake_proc(proc, {42: ("ngspice", "S", 4200), 10: ("ngspice", "R", 500)})
    room = room_with(tmp_path)
    record(room, 10, 500)
    monkeypatch.setattr(bench_cpu, "ngspice_cpu", lambda: (42, 1.0))
    monkeypatch.setattr(slots, "where", lambda: room)
    done = []
    t = threading.Thread(target=lambda: done.append(slots.wait_deck(2, delay=0, proc=str(proc))))
    t.start()
    time.sleep(0.3)
    assert done == []
    end(proc, 10)
    t.join(timeout=5)
    assert done == [42]
    assert slots.running(room, str(proc)) == 1


def test_room_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("ANGLETICK_SLOTS", str(tmp_path / "r"))
    assert room_of_run() == tmp_path / "r"
    monkeypatch.setenv("ANGLETICK_SLOTS", "build/slots")
    assert room_of_run() == slots.ROOT / "build" / "slots"


def test_room_in_the_sign_off_output(monkeypatch, tmp_path):
    out = tmp_path / "lock"
    run = out / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    (out / ".signoff").write_text("")
    monkeypatch.delenv("ANGLETICK_SLOTS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert room_of_run() == out / "slots"
    # a deck has no SIGNOFF_DIR and works in its run folder
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(run)
    assert room_of_run() == out / "slots"


def test_no_room_outside_a_sign_off_run(monkeypatch, tmp_path):
    monkeypatch.delenv("ANGLETICK_SLOTS", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert room_of_run() is None
    assert slots.admit(lambda: "started", 2) == "started"


# --------------------------------------------------------------------------------------------
# order
# --------------------------------------------------------------------------------------------
def test_rank_of_every_bench():
    assert slots.rank(3, "ff") == slots.RANK_LOOP_FF
    assert slots.rank(3, "tt") == slots.RANK_LOOP
    assert slots.rank(3, "ss") == slots.RANK_LOOP
    assert slots.rank(2, "ff") == slots.RANK_MODEL
    assert slots.rank(2, "ff", deck=True) == slots.RANK_DECK
    assert slots.rank(1, None, deck=True) == slots.RANK_TDC
    assert slots.rank(1, "tt") == slots.RANK_DECK


def test_order_ff_loop_first_tdc_last(tmp_path, proc):
    room = room_with(tmp_path)
    kinds = [("tdc", slots.RANK_TDC), ("deck", slots.RANK_DECK), ("model", slots.RANK_MODEL),
             ("loop_tt", slots.RANK_LOOP), ("loop_ff", slots.RANK_LOOP_FF),
             ("deck2", slots.RANK_DECK), ("loop_ss", slots.RANK_LOOP)]
    names = {}
    for kind, value in kinds:
        names[slots.ticket_name(value, ME)] = kind
        time.sleep(0.002)
    for name in names:
        (room / "wait" / name).write_text(f"{ME} {MY_START}\n")
    order = [names[n] for n in slots.queue(room, str(proc))]
    assert order == ["loop_ff", "loop_tt", "loop_ss", "model", "deck", "deck2", "tdc"]


def test_corner_read_from_signoff_corner(tmp_path, proc, monkeypatch):
    monkeypatch.setattr(slots, "POLL_S", 0.05)
    fake_proc(proc, {10: ("ngspice", "R", 500)})
    room = room_with(tmp_path)
    record(room, 10, 500)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    t = threading.Thread(target=slots.admit, args=(lambda: None, 3),
                         kwargs=dict(room=room, limit=1, proc=str(proc)))
    t.start()
    time.sleep(0.3)
    waiting = list((room / "wait").iterdir())
    end(proc, 10)
    t.join(timeout=5)
    assert [slots.parse_ticket(p.name)[0] for p in waiting] == [slots.RANK_LOOP_FF]


def test_admit_waits_for_a_slot(tmp_path, proc, monkeypatch):
    monkeypatch.setattr(slots, "POLL_S", 0.05)
    fake_proc(proc, {10: ("ngspice", "R", 500), 11: ("ngspice", "R", 501)})
    room = room_with(tmp_path)
    record(room, 10, 500)
    record(room, 11, 501)
    started = []
    t = threading.Thread(target=lambda: started.append(
        slots.admit(lambda: "started", 2, room=room, limit=2, proc=str(proc))))
    t.start()
    time.sleep(0.4)
    assert started == []
    end(proc, 11)
    t.join(timeout=5)
    assert started == ["started"]
    assert list((room / "wait").iterdir()) == []


def test_higher_rank_served_first(tmp_path, proc, monkeypatch):
    monkeypatch.setattr(slots, "POLL_S", 0.05)
    fake_proc(proc, {10: ("ngspice", "R", 500)})
    room = room_with(tmp_path)
    record(room, 10, 500)
    order = []

    def ask(priority, deck, name, pid):
        def start():
            order.append(name)
            fake_proc(proc, {pid: ("ngspice", "R", pid * 10)})
            return SimpleNamespace(pid=pid)
        slots.admit(start, priority, room=room, limit=1, proc=str(proc), deck=deck)

    # the tdc deck asks first, the model bench after it; both wait behind a full room
    tdc = threading.Thread(target=ask, args=(1, True, "tdc", 21))
    model = threading.Thread(target=ask, args=(2, False, "model", 22))
    tdc.start()
    time.sleep(0.2)
    model.start()
    time.sleep(0.2)
    end(proc, 10)
    model.join(timeout=5)
    time.sleep(0.3)
    assert order == ["model"]
    end(proc, 22)
    tdc.join(timeout=5)
    assert order == ["model", "tdc"]


# --------------------------------------------------------------------------------------------
# cap
# --------------------------------------------------------------------------------------------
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
