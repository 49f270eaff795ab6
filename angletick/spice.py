# ============================================================================================
# spice.py: ngspice runs for the command benches
# ============================================================================================
from __future__ import annotations

import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from angletick import slots

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"

# What ngspice prints when a run did not finish, although it may still exit 0.
FATAL = (
    "timestep too small",
    "simulation(s) aborted",
    "run simulation(s) aborted",
    "could not be simulated",
    "no simulations run",
    "fatal",
    "singular matrix",
    "unknown subckt",
    "unknown model",
    "could not find",
)


class SpiceError(RuntimeError):
    """A simulation that did not run to its end, or printed a figure that can't be read.
    `cpu` holds the CPU seconds the failed run took, where a run was made."""

    cpu = 0.0


def figures(text: str) -> dict[str, float]:
    """The `name = number` lines a deck echoes; a name printed twice keeps its last value."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not m:
            continue
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return out


def check_log(text: str) -> None:
    """Raise on any of ngspice's words for a run that did not finish."""
    low = text.lower()
    for word in FATAL:
        if word in low:
            line = next(l for l in text.splitlines() if word in l.lower())
            raise SpiceError(f"ngspice: {line.strip()}")


def run(deck: str, folder: Path, name: str, need: tuple[str, ...] = ()):
    """Write `deck` to folder/name.sp, run ngspice -b on one thread, return (figures, cpu seconds).

    `need` lists figures the deck must print; a missing one is an error, never a zero.
    """
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    sp.write_text(deck)
    w0 = time.time()
    # this run's own CPU from wait4: runs started in parallel threads share os.times()
    with open(log, "w") as fh:
        proc = slots.admit(lambda: subprocess.Popen(["ngspice", "-b", sp.name], cwd=folder,
                                                    stdout=fh, stderr=subprocess.STDOUT))
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            raise
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    try:
        check_log(text)
        if proc.returncode != 0:
            raise SpiceError(f"ngspice exited {proc.returncode} on {sp}; see {log}")
        figs = figures(text)
        missing = [n for n in need if n not in figs]
        if missing:
            raise SpiceError(f"{sp.name} printed no {', '.join(missing)}; see {log}")
    except SpiceError as exc:
        exc.cpu = cpu
        raise
    return figs, cpu, time.time() - w0


# --------------------------------------------------------------------------------------------
# stepped runs
# --------------------------------------------------------------------------------------------
class Session:
    """ngspice in pipe mode on one deck, for a transient that the caller stops, reads, alters
    and resumes. Every line ngspice prints goes to `log`; close() returns the run's CPU seconds.

    The deck holds no .control section. A command that does not come back within `timeout`
    seconds, or output with one of ngspice's words for a run that did not finish, raises
    SpiceError with the CPU time so far."""

    SYNC = "__angletick_sync__"

    def __init__(self, deck: str, folder: Path, name: str, timeout: float = 7200.0):
        folder.mkdir(parents=True, exist_ok=True)
        self.sp = folder / f"{name}.sp"
        self.sp.write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.timeout = timeout
        self.started = False
        self.proc = slots.admit(lambda: subprocess.Popen(
            ["ngspice", "-p", self.sp.name], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0))
        self.chunks: queue.Queue = queue.Queue()
        self.buf = ""
        threading.Thread(target=self._read, daemon=True).start()
        self.cmd("set num_threads=1")

    def _read(self):
        while True:
            b = os.read(self.proc.stdout.fileno(), 1 << 16)
            self.chunks.put(b.decode(errors="replace") if b else None)
            if not b:
                return

    def cmd(self, line: str) -> str:
        """Send one command and return what ngspice printed for it."""
        try:
            self.proc.stdin.write(f"{line}\necho {self.SYNC}\n".encode())
            self.proc.stdin.flush()
        except BrokenPipeError:
            self._fail(f"ngspice ended before '{line}'")
        t_end = time.time() + self.timeout
        mark = f"\n{self.SYNC}\n"
        while mark not in self.buf.replace(f"echo {self.SYNC}", ""):
            try:
                chunk = self.chunks.get(timeout=max(0.1, t_end - time.time()))
            except queue.Empty:
                self._fail(f"no answer to '{line}' within {self.timeout:.0f} s")
            if chunk is None:
                self._fail(f"ngspice ended during '{line}'")
            self.buf += chunk
            self.log.write(chunk)
            self.log.flush()
        text = self.buf.replace(f"echo {self.SYNC}", "")
        cut = text.index(mark)
        out, self.buf = text[:cut], text[cut + len(mark):]
        try:
            check_log(out)
        except SpiceError as exc:
            self._fail(str(exc))
        return out

    def run_to(self, t: float) -> None:
        """Go on with the transient until time t, where it stops."""
        self.cmd("delete all")
        self.cmd(f"stop when time={t:.6e}")
        out = self.cmd("resume" if self.started else "run")
        self.started = True
        if "condition met" not in out:
            self._fail(f"the transient did not stop at {t:.4e} s")

    def finish(self) -> None:
        """Run the transient to its end."""
        self.cmd("delete all")
        self.cmd("resume" if self.started else "run")
        self.started = True

    def values(self, names) -> dict[str, float]:
        """Values of vectors at the last time point, e.g. values(["v(out)"])."""
        names = list(names)
        out = self.cmd("print " + " ".join(f"{n}[length(time)-1]" for n in names))
        got = {}
        for line in out.splitlines():
            m = re.fullmatch(r"\s*(\S+)\[length\(time\)-1\]\s*=\s*(\S+)\s*", line)
            if m:
                try:
                    got[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    pass
        missing = [n for n in names if n.lower() not in got]
        if missing:
            self._fail(f"no value for {', '.join(missing[:4])}")
        return {n: got[n.lower()] for n in names}

    def close(self) -> float:
        try:
            self.proc.stdin.write(b"quit\n")
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        return self._wait()

    def _wait(self) -> float:
        _, status, usage = os.wait4(self.proc.pid, 0)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        while True:
            try:
                chunk = self.chunks.get(timeout=5)
            except queue.Empty:
                break
            if chunk is None:
                break
            self.log.write(chunk)
        self.log.close()
        return usage.ru_utime + usage.ru_stime

    def _fail(self, msg: str):
        # os.kill, not Popen.kill: Popen reaps the process first, and wait4 then has no child
        try:
            os.kill(self.proc.pid, 9)
        except ProcessLookupError:
            pass
        exc = SpiceError(f"{self.sp.name}: {msg}")
        exc.cpu = self._wait() if not self.log.closed else 0.0
        raise exc


def kit_cells(names, have: str = "") -> str:
    """Subcircuits of the kit's cells `names` (with their PM_ parasitic subcircuits), M devices
    renamed N and W dropped for BSIM-CMG; cells already defined in `have` are left out."""
    text = KIT_NETLIST.read_text()
    have_low = have.lower()
    out = []
    for cell in names:
        if f".subckt {cell.lower()} " in have_low:
            continue
        pat = re.compile(r"^\.subckt (PM_%s%%\S+|%s) .*?^\.ends" % (re.escape(cell), re.escape(cell)),
                         re.M | re.S)
        bodies = [m.group(0) for m in pat.finditer(text)]
        if not any(b.startswith(f".subckt {cell} ") for b in bodies):
            raise SpiceError(f"kit cell {cell} not in {KIT_NETLIST}")
        for b in bodies:
            b = re.sub(r"^M(\S+)", r"NM\1", b, flags=re.M)
            b = re.sub(r"\sW=\S+", "", b)
            out.append(b)
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------------------------
# saved states
# --------------------------------------------------------------------------------------------
def last_point(raw) -> dict[str, float]:
    """Node voltages at the last point of an ngspice binary raw file (`set filetype=binary`,
    `write`), by node name. A run saved with tstart near its end keeps the file small."""
    data = Path(raw).read_bytes()
    cut = data.find(b"Binary:\n", 0, 1 << 22)
    if cut < 0:
        raise SpiceError(f"{raw}: not a binary raw file")
    head = data[:cut].decode("latin-1")
    try:
        nvar = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        npts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        rows = head.split("Variables:\n", 1)[1].splitlines()[:nvar]
        names = [r.split()[1] for r in rows]
        kinds = [r.split()[2] for r in rows]
    except (AttributeError, IndexError, ValueError):
        raise SpiceError(f"{raw}: raw header not understood") from None
    if "complex" in head.split("Flags:", 1)[-1].splitlines()[0]:
        raise SpiceError(f"{raw}: complex data, not a transient")
    if len(names) != nvar or names[0] != "time" or npts < 1:
        raise SpiceError(f"{raw}: raw header not understood")
    body_len = len(data) - (cut + 8)
    if body_len < 8 * nvar * npts:
        raise SpiceError(f"{raw}: {body_len} bytes of data where {8 * nvar * npts} are due")
    last = np.frombuffer(data, dtype="<f8", count=nvar, offset=cut + 8 + 8 * nvar * (npts - 1))
    if not np.all(np.isfinite(last)):
        raise SpiceError(f"{raw}: the last point holds a value that is not finite")
    out = {"time": float(last[0])}
    for name, kind, v in zip(names[1:], kinds[1:], last[1:]):
        if kind == "voltage":
            out[name[2:-1] if name.startswith("v(") else name] = float(v)
    return out


def ic_lines(volts: dict[str, float], prefix: str = "") -> str:
    """`.ic` lines for a saved state, every node name under `prefix` (an instance path such as
    "xtop.", for a state saved around the block alone). Device-internal nodes (name#node) are
    left out: ngspice takes no .ic on them and starts them from the node voltages around."""
    return "".join(f".ic v({prefix}{name})={v:.6g}\n" for name, v in sorted(volts.items())
                   if name != "time" and "#" not in name)
