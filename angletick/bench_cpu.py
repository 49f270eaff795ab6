# ============================================================================================
# bench_cpu.py: an ngspice run's own CPU time from /proc
# ============================================================================================
# This ngspice's rusage reports elapsed time only, so a deck runs a post script by `shell` at the
# end of its control block, and the script reads the CPU time of the ngspice process above it.
from __future__ import annotations

import math
import os
import re

CPU_LINE = re.compile(r"^ngspice cpu: (\S+) s, process (\d+)$")


class CpuError(ValueError):
    pass


def parse_stat(text):
    """(command, parent pid, CPU seconds user plus system) from a /proc/PID/stat line."""
    try:
        head, rest = text.rsplit(")", 1)
        comm = head.split("(", 1)[1]
        fields = rest.split()
        ppid, utime, stime = int(fields[1]), int(fields[11]), int(fields[12])
    except (ValueError, IndexError):
        raise CpuError(f"unreadable process status {text[:60]!r}") from None
    return comm, ppid, (utime + stime) / os.sysconf("SC_CLK_TCK")


def ngspice_cpu(pid=None, proc="/proc"):
    """(pid, CPU seconds so far) of the nearest ngspice process above this one."""
    pid = os.getppid() if pid is None else pid
    for _ in range(8):
        try:
            with open(os.path.join(proc, str(pid), "stat")) as fh:
                comm, ppid, cpu = parse_stat(fh.read())
        except OSError:
            raise CpuError(f"no status for process {pid}") from None
        if comm == "ngspice":
            return pid, cpu
        if ppid <= 1:
            break
        pid = ppid
    raise CpuError("no ngspice process above this script")


def parse_cpu(text):
    """CPU seconds from the one "ngspice cpu" line of a bench log."""
    lines = [l for l in text.splitlines() if l.startswith("ngspice cpu")]
    if len(lines) != 1:
        raise CpuError(f"{len(lines)} ngspice cpu lines in the log, not one")
    m = CPU_LINE.match(lines[0].strip())
    try:
        cpu = float(m.group(1)) if m else math.nan
    except ValueError:
        cpu = math.nan
    if not math.isfinite(cpu) or cpu <= 0:
        raise CpuError(f"unparsed ngspice cpu line: {lines[0]!r}")
    return cpu
