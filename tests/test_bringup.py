# ============================================================================================
# test_bringup.py: the C++ bring-up routine, its bus and its figures
# ============================================================================================
import importlib.util
import os
import re
import select
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "bringup"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import wire  # noqa: E402
from serve import restarts_of  # noqa: E402

spec = importlib.util.spec_from_file_location("bringup_run", ROOT / "benches" / "bringup" / "run.py")
bringup_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bringup_run)

SOURCES = ["sw/bringup/bringup.cpp", "sw/bringup/pipe_bus.cpp"]
FLAGS = ["-O2", "-std=c++17", "-Wall", "-Wextra", "-Werror"]
NAMES = ("lock_time", "relock_down", "relock_up")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    gxx = shutil.which("g++")
    assert gxx is not None, "g++ is not on PATH"
    out = tmp_path_factory.mktemp("bringup") / "bringup"
    subprocess.run([gxx] + FLAGS + ["-Iinclude", "-o", str(out)] + SOURCES, cwd=ROOT,
                   check=True)
    return out


# ---- request and figure lines ---------------------------------------------------------------
def test_requests_known_answers():
    assert wire.parse_request("read 0x08") == wire.Request("read", address=8)
    assert wire.parse_request("write 0x04 0x0000000a") == wire.Request("write", 4, 10)
    assert wire.parse_request("write 0x2C 0xFFFFFFFF") == wire.Request("write", 0x2C, 2**32 - 1)
    assert wire.parse_request("wait 4") == wire.Request("wait", cycles=4)


@pytest.mark.parametrize("line", [
    "", "read", "read 8", "read 0x", "READ 0x08", " read 0x08", "read 0x08 ", "read 0x08 0x1",
    "write 0x04", "write 0x04 0x123456789", "wait -1", "wait", "wait 0x4", "poke 0x04 0x1",
])
def test_garbled_request_fails(line):
    with pytest.raises(wire.WireError):
        wire.parse_request(line)


def test_replies():
    assert wire.reply(False, 0x116) == "ok 0x00000116\n"
    assert wire.reply(True) == "error 0x00000000\n"
    assert wire.reply(1, 0xFFFFFFFF) == "error 0xffffffff\n"
    with pytest.raises(wire.WireError):
        wire.reply(False, 2**32)


def test_figures_known_answer():
    text = ("lock at N = 16: locked after 48 polls, band 9, fine code 391\n"
            "lock_time_cycles = 280\nlock_time_us = 1.120\nbring-up PASSED\n")
    assert wire.figures(text) == {"lock_time_cycles": 280.0, "lock_time_us": 1.12}


@pytest.mark.parametrize("text", [
    "lock_time_us = 1.1.2\n", "lock_time_us = \n", "lock_time_us = 1 us\n",
    "lock_time_us = 1\nlock_time_us = 2\n",
])
def test_garbled_figures_fail(text):
    with pytest.raises(wire.WireError):
        wire.figures(text)


# ---- the bench's own count of a relock ------------------------------------------------------
def fake_loop(lock_cycles):
    rows = [dict(k=k, lock=int(k in lock_cycles)) for k in range(100)]
    return SimpleNamespace(first=lambda since, test: next(
        (r for r in rows if r["k"] >= since and test(r)), None))


def test_restart_count_known_answer():
    loop = fake_loop({0, 1, 40, 41, 90})
    # N = 16 at 10 (superseded by the soft reset at 12), N = 10 at 60 (locks at 90)
    writes = [(3, 0x08, 0x120), (10, 0x04, 16), (12, 0x00, 3), (60, 0x04, 10)]
    assert restarts_of(loop, writes) == [(10, None), (12, 28), (60, 30)]


def test_restart_count_ignores_lock_before_restart_and_other_writes():
    loop = fake_loop({10, 11, 50})
    writes = [(10, 0x04, 16), (20, 0x00, 1), (21, 0x34, 1)]
    assert restarts_of(loop, writes) == [(10, 40)]
    assert restarts_of(fake_loop(set()), writes) == [(10, None)]


# ---- the routine against a scripted register file -------------------------------------------
class Script:
    """A register file that locks `lock_after` waits after each restart, answering over the
    routine's pipes."""

    def __init__(self, lock_after=3, lock_times=(111, 222, 333), pslverr_n=True,
                 flag_refused=True, stay_locked=False, garble=None, close_at=None):
        self.lock_after = lock_after
        self.lock_times = list(lock_times)
        self.pslverr_n = pslverr_n
        self.flag_refused = flag_refused
        self.stay_locked = stay_locked
        self.garble = garble
        self.close_at = close_at
        self.n = 16
        self.waits = 0
        self.refused = False
        self.requests = []

    def status(self):
        locked = self.stay_locked or self.waits >= self.lock_after
        return (0x96 if locked else 0x01) | (0x100 if self.refused else 0)

    def answer(self, request):
        if request.kind == "wait":
            self.waits += 1
            return wire.reply(False)
        if request.kind == "write":
            if request.address == 0x04:
                if not 10 <= request.data <= 16:
                    self.refused = self.flag_refused
                    return wire.reply(self.pslverr_n)
                self.n, self.waits = request.data, 0
            elif request.address == 0x00 and request.data & 2:
                self.waits = 0
            elif request.address == 0x08 and request.data & 0x100:
                self.refused = False
            return wire.reply(False)
        data = {0x04: self.n, 0x08: self.status(), 0x0C: 9, 0x10: 391}.get(request.address)
        if request.address == 0x2C:
            data = self.lock_times.pop(0)
        return wire.reply(data is None, data or 0)

    def run(self, program, args=()):
        to_read, to_write = os.pipe()
        from_read, from_write = os.pipe()
        p = subprocess.Popen([str(program), "--bus-fds", f"{to_read},{from_write}", *args],
                             pass_fds=(to_read, from_write), stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
        os.close(to_read)
        os.close(from_write)
        pending = b""
        try:
            while True:
                while b"\n" not in pending:
                    assert select.select([from_read], [], [], 30)[0], "routine silent"
                    chunk = os.read(from_read, 4096)
                    if not chunk:
                        break
                    pending += chunk
                if b"\n" not in pending:
                    break
                line, pending = pending.split(b"\n", 1)
                request = wire.parse_request(line.decode())
                self.requests.append(request)
                if len(self.requests) == self.close_at:
                    break
                text = self.answer(request)
                if len(self.requests) == self.garble:
                    text = "ok 0xZZ\n"
                os.write(to_write, text.encode())
        finally:
            os.close(to_write)
            os.close(from_read)
        out, err = p.communicate(timeout=30)
        return p.returncode, out, err


def test_times_known_answer(program):
    code, out, err = Script().run(program)
    assert code == 0, err
    assert wire.figures(out) == {
        "lock_time_cycles": 111, "lock_time_us": 0.444, "relock_down_cycles": 222,
        "relock_down_us": 0.888, "relock_up_cycles": 333, "relock_up_us": 1.332}
    assert out.rstrip().endswith("bring-up PASSED")


def test_sequence_of_writes(program):
    script = Script()
    assert script.run(program)[0] == 0
    writes = [(r.address, r.data) for r in script.requests if r.kind == "write"]
    assert writes == [(0x08, 0x120), (0x04, 16), (0x00, 3), (0x04, 10), (0x04, 16)]


def test_refused_by_error_response(program):
    code, out, err = Script().run(program, ["--step-n", "20"])
    assert code == 1
    assert "FAILED at step 'step to N = 20 (5.00 GHz)'" in err
    assert "write of N = 20 refused (error response, STATUS.refused set)" in err
    assert "relock_down_cycles" not in out and "PASSED" not in out


def test_refused_by_status_alone(program):
    code, _, err = Script(pslverr_n=False).run(program, ["--step-n", "9"])
    assert code == 1
    assert "write of N = 9 refused (no error response, STATUS.refused set)" in err


def test_no_lock_within_polls(program):
    code, out, err = Script(lock_after=6).run(program, ["--polls", "5"])
    assert code == 1
    assert "FAILED at step 'lock at N = 16 (4.00 GHz)': no lock within 5 polls" in err
    assert "state BAND" in err and "lock_time" not in out
    code, _, _ = Script(lock_after=5).run(program, ["--polls", "5"])
    assert code == 0


def test_old_lock_not_taken(program):
    code, _, err = Script(stay_locked=True).run(program)
    assert code == 1
    assert "FAILED at step 'reset': the loop did not leave lock" in err


@pytest.mark.parametrize("script, message", [
    (Script(garble=3), "garbled bus reply 'ok 0xZZ'"),
    (Script(close_at=20), "bus closed before its reply"),
])
def test_broken_bus_fails(program, script, message):
    code, out, err = script.run(program)
    assert code == 1
    assert "FAILED at step" in err and message in err
    assert "PASSED" not in out


@pytest.mark.parametrize("args", [
    [], ["--bus-fds"], ["--bus-fds", "3"], ["--bus-fds", "3,x"], ["--bus-fds", "3,4", "--polls"],
    ["--bus-fds", "3,4", "--polls", "0"], ["--bus-fds", "3,4", "--step-n", "-1"],
    ["--bus-fds", "3,4", "--speed", "1"],
])
def test_bad_options(program, args):
    p = subprocess.run([str(program)] + args, capture_output=True, text=True, timeout=30)
    assert p.returncode == 2 and p.stderr.startswith("usage: bringup")


# ---- the routine against adpll_ctrl and the model -------------------------------------------
def test_locks_and_times_agree_with_lock_time(program, tmp_path):
    outcome = bringup_run.run(program, [], "tt", tmp_path)
    assert outcome.exit_code == 0, outcome.stderr
    assert outcome.host_misses == []
    found = wire.figures(outcome.stdout)
    cycles = [found[f"{name}_cycles"] for name in NAMES]
    assert cycles == outcome.lock_time_reads
    for name in NAMES:
        assert found[f"{name}_us"] == pytest.approx(found[f"{name}_cycles"] * 0.004, abs=5e-4)

    # the soft reset, N = 10 and N = 16; the bench counts from the write's cycle
    locks = [c for _, c in outcome.restarts if c is not None]
    assert len(locks) == 3
    assert [c - bringup_run.START_CYCLES for c in locks] == cycles
    assert all(100 < c <= 500 for c in cycles)
    assert len(re.findall(r"locked after \d+ polls", outcome.stdout)) == 3


def test_calibration_that_cannot_succeed(program, tmp_path):
    outcome = bringup_run.run(program, [], "cal_range_miss", tmp_path)
    assert outcome.exit_code == 1
    assert outcome.host_misses == []
    assert "FAILED at step 'lock at N = 16 (4.00 GHz)': calibration failed" in outcome.stderr
    assert "state FAIL" in outcome.stderr
    assert wire.figures(outcome.stdout) == {}


def test_refused_n_on_the_rtl(program, tmp_path):
    outcome = bringup_run.run(program, ["--step-n", "20"], "tt", tmp_path)
    assert outcome.exit_code == 1
    assert outcome.host_misses == []
    assert "write of N = 20 refused (error response, STATUS.refused set)" in outcome.stderr
    assert "relock_down_cycles" not in outcome.stdout
    assert len(outcome.lock_time_reads) == 1


def test_garbled_request_fails_the_host(tmp_path):
    outcome = bringup_run.run(ROOT / "tests" / "cases" / "bringup" / "garbled_routine.py", [],
                              "tt", tmp_path)
    assert outcome.stdout.startswith("ok 0x")
    assert len(outcome.host_misses) == 1
    assert "garbled bus request 'read 0x8 please'" in outcome.host_misses[0]
