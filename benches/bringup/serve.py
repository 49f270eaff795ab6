# ============================================================================================
# serve.py: the bring-up routine's register bus on adpll_ctrl (cocotb)
# ============================================================================================
import json
import os
import select
import subprocess

import cocotb

import plants
from harness import A_CTRL, A_LOCK_TIME, A_N, Loop, Record
from wire import WireError, parse_request, reply

PLANTS = {
    "tt":             plants.TT,
    "cal_range_miss": plants.scaled_dco(plants.TT, 0.5),
}

# A runaway routine is stopped by these counts. The wall-clock guard only catches a routine
# that hangs without asking for anything, which no count can see.
MAX_REQUESTS = 20000
MAX_CYCLES   = 25000
SILENCE_S    = 60


class Link:
    """The routine as a child process, its bus on two pipes of its own."""

    def __init__(self, program, args, out_dir):
        to_routine_read, self.to_routine = os.pipe()
        self.from_routine, from_routine_write = os.pipe()
        fds = f"{to_routine_read},{from_routine_write}"
        self.stdout = open(os.path.join(out_dir, "routine.out"), "w")
        self.stderr = open(os.path.join(out_dir, "routine.err"), "w")
        self.process = subprocess.Popen([program, "--bus-fds", fds] + args,
                                        pass_fds=(to_routine_read, from_routine_write),
                                        stdin=subprocess.DEVNULL, stdout=self.stdout,
                                        stderr=self.stderr)
        os.close(to_routine_read)
        os.close(from_routine_write)
        self.pending = b""

    def request(self):
        """The next request line, or None once the routine closed its end."""
        while b"\n" not in self.pending:
            ready, _, _ = select.select([self.from_routine], [], [], SILENCE_S)
            if not ready:
                raise WireError(f"routine silent for {SILENCE_S} s")
            chunk = os.read(self.from_routine, 4096)
            if not chunk:
                if self.pending:
                    raise WireError(f"routine closed in a request: {self.pending!r}")
                return None
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode("ascii", errors="replace")

    def answer(self, text):
        os.write(self.to_routine, text.encode("ascii"))

    def close(self):
        for fd in (self.to_routine, self.from_routine):
            os.close(fd)
        try:
            code = self.process.wait(timeout=SILENCE_S)
        except subprocess.TimeoutExpired:
            self.process.kill()
            code = self.process.wait()
        self.stdout.close()
        self.stderr.close()
        return code


def restarts_of(loop, writes):
    """(cycle taken, cycles to the next lock or None) for every write that restarts the loop."""
    found = []
    takes = [taken for taken, address, data in writes
             if (address == A_N and 10 <= data <= 16) or (address == A_CTRL and data & 2)]
    for i, taken in enumerate(takes):
        end = takes[i + 1] if i + 1 < len(takes) else None
        row = loop.first(taken + 2, lambda r: r["lock"] == 1 and (end is None or r["k"] < end))
        found.append((taken, None if row is None else row["k"] - taken))
    return found


@cocotb.test(timeout_time=200, timeout_unit="us")
async def bring_up(dut):
    """The routine's register transfers, each one an APB transfer on adpll_ctrl."""
    rec = Record("bring_up", dut._log)
    loop = Loop(dut, PLANTS[os.environ["BRINGUP_PLANT"]], rec)
    await loop.start()

    link = Link(os.environ["BRINGUP_PROGRAM"], json.loads(os.environ["BRINGUP_ARGS"]),
                os.environ["BRINGUP_OUT"])
    writes, lock_times, requests = [], [], 0
    try:
        while (line := link.request()) is not None:
            requests += 1
            request = parse_request(line)
            if requests > MAX_REQUESTS or loop.k + request.cycles > MAX_CYCLES:
                raise WireError(f"routine still running after {requests} requests, "
                                f"{loop.k} cycles")
            if request.kind == "wait":
                await loop.run(request.cycles)
                link.answer(reply(False))
            elif request.kind == "read":
                data, error = await loop.apb(False, request.address)
                if request.address == A_LOCK_TIME and not error:
                    lock_times.append(data)
                link.answer(reply(error, data))
            else:
                _, error = await loop.apb(True, request.address, request.data)
                if not error:
                    writes.append((loop.k, request.address, request.data))
                link.answer(reply(error))
        rec.check(True, "every request in the protocol", f"{requests} requests")
    except (WireError, OSError) as exc:
        rec.check(False, "every request in the protocol", str(exc))
    finally:
        code = link.close()

    rec.figure("exit_code", code)
    rec.figure("requests", requests)
    rec.figure("cycles", loop.k)
    for i, value in enumerate(lock_times, 1):
        rec.figure(f"lock_time_read_{i}", value)
    for i, (taken, cycles) in enumerate(restarts_of(loop, writes), 1):
        rec.figure(f"restart_{i}_taken", taken)
        rec.figure(f"restart_{i}_lock_cycles", -1 if cycles is None else cycles)
    loop.check_oe()
    loop.dump("bring_up")
    rec.end()
    assert rec.misses == 0, f"{rec.misses} checks missed"
