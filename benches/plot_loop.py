#!/usr/bin/env python3
# =============================================================================================
# plot_loop.py: run (a) lock transient as a small PNG
# =============================================================================================
# usage: plot_loop.py A_CYCLES.TXT OUT.PNG "caption naming the run"
from __future__ import annotations

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_cycles(path):
    rows = [l.split() for l in open(path) if l.strip() and not l.startswith("#")]
    if not rows or any(len(r) != 8 for r in rows):
        raise SystemExit(f"{path}: not a run (a) cycle table")
    return np.array(rows, float)


def main(table, out, caption):
    d = read_cycles(table)
    cyc, dt, e, code, period = d[:, 0], d[:, 1], d[:, 5], d[:, 6], d[:, 7]
    fig, ax = plt.subplots(4, 1, figsize=(6.0, 6.4), sharex=True, dpi=100)
    ax[0].plot(cyc, e, "o-", ms=3)
    ax[0].axhspan(-8, 8, color="0.9")
    ax[0].set_ylabel("e (LSB)")
    ax[1].plot(cyc, dt, "o-", ms=3)
    ax[1].set_ylabel("div - ref (ps)")
    ax[2].step(cyc, code, where="post")
    ax[2].set_ylabel("next code")
    ax[3].plot(cyc, period, "o-", ms=3)
    ax[3].set_ylabel("DCO period (ps)")
    ax[3].set_xlabel("reference cycle")
    for a in ax:
        a.grid(True, lw=0.3)
    fig.suptitle(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": "benches/plot_loop.py"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_loop.py A_CYCLES.TXT OUT.PNG CAPTION")
    main(*sys.argv[1:])
