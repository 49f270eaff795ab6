#!/usr/bin/env python3
# =============================================================================================
# plot_loop.py: run (a) lock transient as a small PNG
# =============================================================================================
# usage: plot_loop.py A_CYCLES.TXT OUT.PNG RUN
# The figures are drawn exactly as run (a) wrote them. RUN names the run in the caption.
from __future__ import annotations

import math
import sys

COLUMNS = ["cycle", "dt_ps", "lead", "j", "f", "e", "code_next", "period_ps"]
WHOLE = {"cycle", "lead", "j", "f", "code_next"}
LOCK_LSB = 8


class TableError(ValueError):
    pass


def read_cycles(path):
    """Run (a)'s cycle table as a dict of column lists."""
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise TableError(f"{path}: {exc.strerror}") from None
    table = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(words)} fields, not {len(COLUMNS)}")
        for name, word in zip(COLUMNS, words):
            try:
                value = int(word) if name in WHOLE else float(word)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} {word!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is {word}")
            table[name].append(value)
    if not table["cycle"]:
        raise TableError(f"{path}: no cycles")
    if table["cycle"] != list(range(len(table["cycle"]))):
        raise TableError(f"{path}: cycles are not 0, 1, 2, ... in order")
    return table


def caption(run):
    if not run.strip():
        raise TableError("the caption must name the run")
    return f"Run (a) lock transient, schematic: {run}"


def main(path, out, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    d = read_cycles(path)
    title = caption(run)
    cycle = d["cycle"]
    fig, ax = plt.subplots(4, 1, figsize=(6.0, 6.4), sharex=True, dpi=100)
    ax[0].plot(cycle, d["e"], "o-", ms=3)
    ax[0].axhspan(-LOCK_LSB, LOCK_LSB, color="0.9")
    ax[0].set_ylabel("e (LSB)")
    ax[1].plot(cycle, d["dt_ps"], "o-", ms=3)
    ax[1].set_ylabel("div - ref (ps)")
    ax[2].step(cycle, d["code_next"], where="post")
    ax[2].set_ylabel("next code")
    ax[3].plot(cycle, d["period_ps"], "o-", ms=3)
    ax[3].set_ylabel("DCO period (ps)")
    ax[3].set_xlabel("reference cycle")
    for a in ax:
        a.grid(True, lw=0.3)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": "benches/plot_loop.py"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_loop.py A_CYCLES.TXT OUT.PNG RUN")
    try:
        main(*sys.argv[1:])
    except TableError as exc:
        raise SystemExit(f"plot_loop: {exc}") from None
