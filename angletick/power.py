# ============================================================================================
# power.py: supply split, average power, report_power parser
# ============================================================================================
from __future__ import annotations

import math
import re

import numpy as np


class PowerError(ValueError):
    """An input that is missing, garbled or does not decide the figure."""


# --------------------------------------------------------------------------------------------
# one supply a block
# --------------------------------------------------------------------------------------------
def subckt_lines(text: str, cell: str) -> list[str]:
    """The lines of `.subckt cell` .. `.ends` in a SPICE file, continuation lines joined and
    comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not joined:
                raise PowerError("a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    start = [k for k, l in enumerate(joined) if l.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise PowerError(f"{len(start)} definitions of {cell}")
    for k in range(start[0] + 1, len(joined)):
        if joined[k].lower().startswith(".ends"):
            return joined[start[0]:k + 1]
        if joined[k].lower().startswith(".subckt"):
            break
    raise PowerError(f"{cell} has no .ends")


def split_supply(text: str, cell: str, nested: dict | None = None, supply: str = "vdd"):
    """`cell` as `cell_split`, each instance on its own supply port `supply_<instance>`, so
    that every block can be fed by its own source. An instance of a cell in `nested`
    ({cell: (split name, split supply ports)}) takes that cell's ports, prefixed with its own
    name. Returns (subckt text, the new supply ports in order). Any other element on the
    supply is refused, since its current would belong to no block."""
    nested = nested or {}
    lines = subckt_lines(text, cell)
    head = lines[0].split()
    ports = head[2:]
    if ports.count(supply) != 1:
        raise PowerError(f"{cell}: {ports.count(supply)} ports named {supply}")
    body, new_ports = [], []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].lower() != "x":
            if supply in words[1:]:
                raise PowerError(f"{cell}: {words[0]} sits on {supply} outside every instance")
            body.append(line)
            continue
        if any("=" in w for w in words):
            raise PowerError(f"{cell}: parameters on {words[0]} are not handled")
        nodes, child = words[1:-1], words[-1]
        if nodes.count(supply) != 1:
            raise PowerError(f"{cell}: {words[0]} has {nodes.count(supply)} {supply} nodes")
        inst = words[0][1:].lower()
        if child.lower() in nested:
            child, child_ports = nested[child.lower()]
            mine = [f"{supply}_{inst}_{p[len(supply) + 1:]}" for p in child_ports]
        else:
            mine = [f"{supply}_{inst}"]
        clash = set(mine) & (set(new_ports) | set(ports))
        if clash:
            raise PowerError(f"{cell}: supply names {sorted(clash)} taken twice")
        new_ports += mine
        k = nodes.index(supply)
        nodes = nodes[:k] + mine + nodes[k + 1:]
        body.append(" ".join([words[0]] + nodes + [child]))
    k = ports.index(supply)
    head_ports = ports[:k] + new_ports + ports[k + 1:]
    out = [f".subckt {cell}_split " + " ".join(head_ports)] + body + [f".ends {cell}_split"]
    return "\n".join(out) + "\n", new_ports


# --------------------------------------------------------------------------------------------
# average power
# --------------------------------------------------------------------------------------------
def average_power(t, i, vdd: float, t0: float, t1: float) -> float:
    """Mean power in W that a supply source delivers over [t0, t1], from its current as
    ngspice gives it (positive into the source's + node, so a source that feeds a load reads
    negative). The current is taken as linear between the simulator's time points."""
    try:
        t = np.asarray(t, dtype=float)
        i = np.asarray(i, dtype=float)
    except (TypeError, ValueError) as exc:
        raise PowerError(f"supply current is not numeric ({exc})") from None
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise PowerError(f"time and current of shapes {t.shape} and {i.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise PowerError("time or current holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise PowerError("time is not strictly increasing")
    if not (math.isfinite(vdd) and vdd > 0):
        raise PowerError(f"supply voltage {vdd!r}")
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise PowerError(f"window {t0!r} .. {t1!r}")
    if t0 < t[0] or t1 > t[-1]:
        raise PowerError(f"window {t0:.4e} .. {t1:.4e} s outside the run's {t[0]:.4e} .. {t[-1]:.4e} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    charge = float(np.sum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2))
    return -vdd * charge / (t1 - t0)


# --------------------------------------------------------------------------------------------
# OpenSTA report_power
# --------------------------------------------------------------------------------------------
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
NUMBER = r"(\S+)"
ROW = re.compile(rf"^(\w+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)%$")
HEAD_1 = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
HEAD_2 = re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$")
RULE = re.compile(r"^-{20,}$")
SHARES = re.compile(r"^(\S+)%\s+(\S+)%\s+(\S+)%$")


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise PowerError(f"{what}: {value!r} is not a power")
    return value


def parse_report_power(text: str) -> dict:
    """OpenSTA's report_power table as {group: (internal, switching, leakage, total)} in W,
    with the row 'Total'. Every line must be one of the table's; the rows must add up."""
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    if not lines:
        raise PowerError("the power report is empty")
    rows, order, heads, shares = {}, [], 0, 0
    for line in lines:
        if HEAD_1.match(line) or HEAD_2.match(line):
            heads += 1
            continue
        if RULE.match(line):
            continue
        m = SHARES.match(line)
        if m:
            for s in m.groups():
                _number(s, "share of the total")
            shares += 1
            continue
        m = ROW.match(line)
        if not m or m.group(1) not in GROUPS + ("Total",):
            raise PowerError(f"line not understood: {line!r}")
        name = m.group(1)
        if name in rows:
            raise PowerError(f"row {name} twice")
        rows[name] = tuple(_number(x, f"{name}") for x in m.groups()[1:5])
        _number(m.group(6), f"{name} share")
        order.append(name)
    if heads != 2 or shares != 1:
        raise PowerError("the report lacks its heading or its line of shares")
    if "Total" not in rows or order[-1] != "Total":
        raise PowerError("the report has no Total row at its end")
    if not any(g in rows for g in GROUPS):
        raise PowerError("the report has no group rows")
    for name, (internal, switching, leakage, total) in rows.items():
        if not math.isclose(internal + switching + leakage, total, rel_tol=1e-4, abs_tol=1e-12):
            raise PowerError(f"row {name}: its parts add up to {internal + switching + leakage:.6e}, not {total:.6e}")
    summed = [sum(rows[g][k] for g in GROUPS if g in rows) for k in range(4)]
    for k, what in enumerate(("internal", "switching", "leakage", "total")):
        if not math.isclose(summed[k], rows["Total"][k], rel_tol=1e-4, abs_tol=1e-12):
            raise PowerError(f"the groups' {what} power adds up to {summed[k]:.6e}, not {rows['Total'][k]:.6e}")
    return rows
