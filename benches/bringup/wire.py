# ============================================================================================
# wire.py: line protocol of the bring-up routine's register bus
# ============================================================================================
import re
from dataclasses import dataclass

HEX = r"0x[0-9a-fA-F]{1,8}"
READ = re.compile(rf"read ({HEX})")
WRITE = re.compile(rf"write ({HEX}) ({HEX})")
WAIT = re.compile(r"wait (\d{1,9})")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)")
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]* = ")


class WireError(RuntimeError):
    """A request or an output line that is not in the protocol."""


@dataclass(frozen=True)
class Request:
    kind: str          # read, write or wait
    address: int = 0
    data: int = 0
    cycles: int = 0


def parse_request(line):
    """One request line, without its newline."""
    if (m := READ.fullmatch(line)) is not None:
        return Request("read", address=int(m[1], 16))
    if (m := WRITE.fullmatch(line)) is not None:
        return Request("write", address=int(m[1], 16), data=int(m[2], 16))
    if (m := WAIT.fullmatch(line)) is not None:
        return Request("wait", cycles=int(m[1]))
    raise WireError(f"garbled bus request {line!r}")


def reply(refused, data=0):
    """The reply line to a transfer, newline included."""
    if not 0 <= data <= 0xFFFFFFFF:
        raise WireError(f"reply data {data} out of 32 bits")
    return f"{'error' if refused else 'ok'} 0x{data:08x}\n"


def figures(text):
    """The routine's `name = number` lines as {name: value}. A line that starts as one must be
    one, and a name given twice is garbled."""
    found = {}
    for line in text.splitlines():
        if not FIGURE_NAME.match(line):
            continue
        m = FIGURE.fullmatch(line)
        if m is None:
            raise WireError(f"garbled figure line {line!r}")
        if m[1] in found:
            raise WireError(f"figure {m[1]} printed twice")
        found[m[1]] = float(m[2])
    return found
