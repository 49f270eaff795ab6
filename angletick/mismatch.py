# ============================================================================================
# mismatch.py: TDC mismatch draws, flattening and code widths
# ============================================================================================
"""ASAP7 has no mismatch models, so every device of a cell gets its own BSIM-CMG instance
parameter ``delvtrand``, and devices inside a subcircuit share one definition, so the cell is
flattened first. A missing, garbled or undecided input raises ``MismatchError`` (a ValueError),
never a 0 or a NaN."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np


class MismatchError(ValueError):
    """Missing, garbled or undecided input."""


# --------------------------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------------------------
@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Element:
    """One device (N) or capacitor (C) of the flattened cell, `path` the instances above it."""
    kind: str
    name: str
    nodes: list
    model: str
    params: dict
    path: str

    @property
    def fins(self) -> int:
        return self.params["nfin"] * self.params.get("nf", 1) * self.params.get("m", 1)

    def line(self, delvtrand: float | None = None) -> str:
        if self.kind == "C":
            return f"{self.name} {' '.join(self.nodes)} {self.model}"
        args = " ".join(f"{k}={v}" for k, v in self.params.items())
        extra = "" if delvtrand is None else f" delvtrand={delvtrand:.6e}"
        return f"{self.name} {' '.join(self.nodes)} {self.model} {args}{extra}"


def logical_lines(text: str) -> list[str]:
    """Netlist lines with '+' continuations joined; comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MismatchError(f"continuation with no line before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text: str) -> dict[str, Subckt]:
    """Every .subckt of a netlist by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MismatchError(f".subckt {current.name} has no .ends before {line!r}")
            if len(words) < 2:
                raise MismatchError(f"a .subckt line with no name: {line!r}")
            current = Subckt(words[1].lower(), [w.lower() for w in words[2:]])
        elif head == ".ends":
            if current is None:
                raise MismatchError(f".ends outside a subcircuit: {line!r}")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MismatchError(f".subckt {current.name} has no .ends")
    return found


_VALUE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def _params(words, line):
    params = {}
    for w in words:
        m = _VALUE.match(w)
        if not m:
            raise MismatchError(f"parameter not understood: {w!r} in {line!r}")
        params[m.group(1).lower()] = m.group(2)
    return params


def _count(params, key, line, default=None):
    text = params.get(key, default)
    if text is None:
        raise MismatchError(f"no {key} in {line!r}")
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{key}={text} is not a number in {line!r}") from None
    if value != int(value) or value < 1:
        raise MismatchError(f"{key}={text} is not a positive whole number in {line!r}")
    return int(value)


def _device(line, nodes_of, name, path):
    words = line.split()
    if len(words) < 7:
        raise MismatchError(f"device line too short: {line!r}")
    model = words[5].lower()
    if not re.fullmatch(r"[np]mos_\w+", model):
        raise MismatchError(f"not a kit FinFET: {line!r}")
    raw = _params(words[6:], line)
    if "l" not in raw:
        raise MismatchError(f"no l in {line!r}")
    if "delvtrand" in raw:
        raise MismatchError(f"the schematic already sets delvtrand: {line!r}")
    params = {"l": raw.pop("l"), "nfin": _count(raw, "nfin", line)}
    for key in ("nf", "m"):
        if key in raw:
            params[key] = _count(raw, key, line)
            del raw[key]
    del raw["nfin"]
    params.update(raw)
    return Element("N", name, [nodes_of(n) for n in words[1:5]], model, params, path)


def _capacitor(line, nodes_of, name, path):
    words = line.split(None, 3)
    if len(words) != 4:
        raise MismatchError(f"capacitor line not understood: {line!r}")
    return Element("C", name, [nodes_of(n) for n in words[1:3]], words[3], {}, path)


def flatten(text: str, cell: str = "tdc_vernier") -> list[Element]:
    """Devices and capacitors of `cell`, every one on its own line.

    Nodes of the cell keep their names, nodes inside instance X of it become 'x.node', and a
    device N1 inside instance XS[3] becomes Nxs[3]_1. Ground (0) stays global."""
    cells = subckts(text)
    if cell.lower() not in cells:
        raise MismatchError(f"no .subckt {cell} in the netlist")
    top = cells[cell.lower()]
    out = []

    def walk(sub, mapping, path, depth):
        if depth > 8:
            raise MismatchError(f"subcircuits nested too deep under {path}")

        def node(n):
            n = n.lower()
            if n == "0":
                return n
            if n in mapping:
                return mapping[n]
            return f"{path}.{n}" if path else n

        for line in sub.lines:
            kind = line[0].upper()
            name = line.split()[0]
            local = f"{path}_{name[1:]}" if path else name[1:]
            if kind == "N":
                out.append(_device(line, node, f"N{local}", path))
            elif kind == "C":
                out.append(_capacitor(line, node, f"C{local}", path))
            elif kind == "X":
                words = line.split()
                inner = words[-1].lower()
                if inner not in cells:
                    raise MismatchError(f"unknown subcircuit {words[-1]} in {line!r}")
                child = cells[inner]
                actual = words[1:-1]
                if len(actual) != len(child.ports):
                    raise MismatchError(f"{len(actual)} nodes for {len(child.ports)} ports of "
                                        f"{inner}: {line!r}")
                inst = name.lower()
                walk(child, dict(zip(child.ports, (node(a) for a in actual))),
                     f"{path}.{inst}" if path else inst, depth + 1)
            else:
                raise MismatchError(f"line not understood in {sub.name}: {line!r}")

    walk(top, {p: p for p in top.ports}, "", 0)
    names = [e.name.lower() for e in out]
    if len(set(names)) != len(names):
        raise MismatchError("two elements of the flattened cell share a name")
    if not any(e.kind == "N" for e in out):
        raise MismatchError(f"{cell} holds no device")
    return out


def instance(cells: dict[str, Subckt], name: str, cell: str, nets: dict[str, str]) -> str:
    """An X line of `cell` with its nodes in the order of the cell's own ports; every port must
    be named exactly once in `nets`."""
    sub = cells.get(cell.lower())
    if sub is None:
        raise MismatchError(f"no .subckt {cell} in the netlist")
    given = {k.lower(): v for k, v in nets.items()}
    if set(given) != set(sub.ports):
        raise MismatchError(f"{cell} has ports {' '.join(sub.ports)}, not {' '.join(nets)}")
    return f"{name} {' '.join(given[p] for p in sub.ports)} {sub.name}"


def inline_lines(cells: dict[str, Subckt], cell: str, nets, tag: str) -> list[str]:
    """Devices and capacitors placed directly in `cell` (not in its instances) with a node among
    `nets`, renamed N<tag>_<name> and C<tag>_<name> so that lines of two cells can share a deck."""
    sub = cells.get(cell.lower())
    if sub is None:
        raise MismatchError(f"no .subckt {cell} in the netlist")
    want = {n.lower() for n in nets}
    out = []
    for line in sub.lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            nodes = words[1:5]
        elif kind == "C":
            nodes = words[1:3]
        else:
            continue
        if want & {n.lower() for n in nodes}:
            out.append(" ".join([f"{kind}{tag}_{words[0][1:]}", *words[1:]]))
    return out


def subckt_text(name: str, ports: list[str], elements: list[Element], delvtrand=None) -> str:
    """A .subckt of the flattened elements; `delvtrand` maps device names to volts."""
    body = []
    for e in elements:
        body.append(e.line(None if delvtrand is None or e.kind != "N" else delvtrand[e.name]))
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ends {name}\n"


# --------------------------------------------------------------------------------------------
# mismatch draw
# --------------------------------------------------------------------------------------------
def sigmas(elements: list[Element], sigma_1fin: float) -> np.ndarray:
    """Threshold sigma of every device: sigma_1fin / sqrt(nfin * nf * m)."""
    if not math.isfinite(sigma_1fin) or sigma_1fin < 0:
        raise MismatchError(f"sigma of a one-fin device is {sigma_1fin}")
    devices = [e for e in elements if e.kind == "N"]
    return np.array([sigma_1fin / math.sqrt(e.fins) for e in devices])


def draw(elements: list[Element], sigma_1fin: float, seed: int | None) -> dict[str, float]:
    """delvtrand of every device in netlist order from numpy's default_rng(seed); None gives the
    zero-mismatch set. The kit's OSDI BSIM-CMG honours it with the sign of a threshold lowering:
    +0.1 V on the pull-down of a 4-fin inverter pair took its delay from 9.03 to 7.68 ps (tt)."""
    devices = [e for e in elements if e.kind == "N"]
    sig = sigmas(elements, sigma_1fin)
    if seed is None:
        z = np.zeros(len(devices))
    else:
        if int(seed) != seed or seed < 0:
            raise MismatchError(f"seed {seed} is not a whole number")
        z = np.random.default_rng(int(seed)).standard_normal(len(devices))
    return {e.name: float(s * x) for e, s, x in zip(devices, sig, z)}


# --------------------------------------------------------------------------------------------
# code widths
# --------------------------------------------------------------------------------------------
def _finite(values, what):
    arr = np.asarray(values, dtype=float)
    if arr.ndim != 1 or arr.size == 0:
        raise MismatchError(f"{what}: no values")
    if not np.all(np.isfinite(arr)):
        raise MismatchError(f"{what}: a value is not finite")
    return arr


def stage_steps(lags) -> np.ndarray:
    """Delay difference (slow minus fast) of every stage from the lag f - s at its two nodes."""
    lag = _finite(lags, "lags")
    if lag.size < 2:
        raise MismatchError("lags: two nodes at least")
    return lag[:-1] - lag[1:]


def code_widths(steps, thresholds) -> np.ndarray:
    """Widths of the codes with two edges, 1 .. n-1.

    Arbiter k reads the lag at the output of stage k and is 1 when that lag exceeds its threshold,
    so the code reaches k + 1 at a lag of thresholds[k] + steps[0] + .. + steps[k] into stage 0,
    and code i spans steps[i] + thresholds[i] - thresholds[i - 1]."""
    d = _finite(steps, "steps")
    offsets = _finite(thresholds, "thresholds")
    if d.size != offsets.size:
        raise MismatchError(f"{d.size} stage steps against {offsets.size} thresholds")
    if d.size < 2:
        raise MismatchError("two arbiters at least")
    return d[1:] + offsets[1:] - offsets[:-1]


def dnl_inl(widths) -> tuple[np.ndarray, np.ndarray]:
    """DNL = width / mean width - 1, INL its running sum, both in LSB.

    A mean width that is not positive (the lines swapped, or the steps' sign) raises. A single
    code of negative width is a real bubble and reads DNL below -1."""
    width = _finite(widths, "widths")
    mean = float(np.mean(width))
    if not mean > 0:
        raise MismatchError(f"mean code width {mean:.4g} is not positive: the slow and fast "
                            "lines are swapped, or the steps have the wrong sign")
    dnl = width / mean - 1.0
    return dnl, np.cumsum(dnl)


def threshold(lags, outcomes) -> tuple[float, float]:
    """An arbiter's threshold from a bisection: the middle of the largest lag read 0 and the
    smallest read 1 (1 = the slow line first), and the width of that bracket. Both readings must
    be present and ordered."""
    lag = _finite(lags, "bisection lags")
    got = list(outcomes)
    if len(got) != lag.size:
        raise MismatchError(f"{lag.size} lags against {len(got)} outcomes")
    if any(o not in (0, 1) for o in got):
        raise MismatchError(f"an outcome is not 0 or 1: {got}")
    ones = [x for x, o in zip(lag, got) if o == 1]
    zeros = [x for x, o in zip(lag, got) if o == 0]
    if not ones or not zeros:
        raise MismatchError("the bisection never brackets the threshold")
    lo, hi = max(zeros), min(ones)
    if not lo < hi:
        raise MismatchError(f"read 0 at {lo:.4g} above a 1 at {hi:.4g}: not monotonic")
    return 0.5 * (lo + hi), hi - lo


def summary(draws) -> dict:
    """Figures over draws, each (seed, steps, thresholds) in ps: the worst |DNL| and |INL|, the
    mean LSB, where the worst DNL sits and its two parts (the stage's step against the LSB, and
    the difference of the two thresholds that bound the code), and the spread of both parts."""
    draws = list(draws)
    if not draws:
        raise MismatchError("no draws")
    rows = []
    for seed, steps, offsets in draws:
        widths = code_widths(steps, offsets)
        dnl, inl = dnl_inl(widths)
        rows.append((seed, np.asarray(steps, float), np.asarray(offsets, float), widths, dnl, inl))
    worst = max(rows, key=lambda r: float(np.max(np.abs(r[4]))))
    seed, steps, offsets, widths, dnl, _ = worst
    code = int(np.argmax(np.abs(dnl))) + 1
    lsb = float(np.mean(widths))
    step_parts = np.concatenate([r[1][1:] / np.mean(r[3]) - 1.0 for r in rows])
    threshold_parts = np.concatenate([np.diff(r[2]) / np.mean(r[3]) for r in rows])
    return {
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": max(float(np.max(np.abs(r[5]))) for r in rows),
        "lsb_ps": float(np.mean([np.mean(r[3]) for r in rows])),
        "dnl_worst_seed": seed,
        "dnl_worst_code": code,
        "dnl_worst_step_lsb": float(steps[code] / lsb - 1.0),
        "dnl_worst_threshold_lsb": float((offsets[code] - offsets[code - 1]) / lsb),
        "step_sigma_lsb": float(np.std(step_parts)),
        "threshold_diff_sigma_lsb": float(np.std(threshold_parts)),
    }


# --------------------------------------------------------------------------------------------
# coarse boundary
# --------------------------------------------------------------------------------------------
def boundary_dnl(drop_ps: float, added_ps: float, lsb_ps: float) -> float:
    """DNL (LSB) of the code that holds a coarse boundary, as decode forms e = j * R + f.

    One count more moves res_a to the next tap and takes `drop_ps` off the residue; decode adds
    R = added_ps / lsb_ps for it, where `added_ps` is what tap_prev adds to the residue when
    TDC_NORM measures R. The continuous reading jumps by R - drop / lsb at the boundary, so the
    code that holds it is 1 + (drop - added) / lsb wide: positive is a flat step, negative a
    code cut short (below -1 a code missing)."""
    values = _finite([drop_ps, added_ps, lsb_ps], "boundary delays")
    drop, added, lsb = (float(v) for v in values)
    if not lsb > 0:
        raise MismatchError(f"LSB {lsb:.4g} ps is not positive")
    if not drop > 0:
        raise MismatchError(f"the next tap takes {drop:.4g} ps off the residue: the taps are "
                            "swapped or the select did not move")
    if not added > 0:
        raise MismatchError(f"tap_prev adds {added:.4g} ps to the residue: the dummy taps are "
                            "swapped or tap_prev did not move")
    return (drop - added) / lsb


def boundary_summary(draws) -> dict:
    """Figures over draws, each (seed, drop_ps, added_ps, lsb_ps): the worst |DNL| of the
    boundary code, its seed and sign, and the spread of the DNL over the draws."""
    rows = [(seed, boundary_dnl(d, a, lsb)) for seed, d, a, lsb in draws]
    if not rows:
        raise MismatchError("no draws")
    seed, worst = max(rows, key=lambda r: abs(r[1]))
    values = np.array([r[1] for r in rows])
    return {
        "boundary_dnl_max_lsb": abs(worst),
        "boundary_dnl_worst": worst,
        "boundary_worst_seed": seed,
        "boundary_dnl_sigma_lsb": float(np.std(values)),
    }
