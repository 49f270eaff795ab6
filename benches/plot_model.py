#!/usr/bin/env python3
# =============================================================================================
# plot_model.py: tuning curves and phase noise of a model run
# =============================================================================================
# usage: plot_model.py RUN_FOLDER TUNING.PNG PHASE_NOISE.PNG "caption naming the run"
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from angletick import jitter  # noqa: E402
from angletick.fit import load  # noqa: E402


def read_points(path):
    rows = [l.split() for l in open(path) if l.strip() and not l.startswith("#")]
    if not rows or any(len(r) != 3 for r in rows):
        raise SystemExit(f"{path}: not a table of DCO points")
    return np.array(rows, float)


def read_phase_noise(path):
    """phase_noise.txt of a model run as jitter.estimate's result."""
    lines = [l for l in open(path) if l.strip()]
    names = lines[0].split()[2:lines[0].split().index("total,")]
    head = lines[1].split()
    if head[:2] != ["#", "jitter_ps"] or len(head) != len(names) + 3:
        raise SystemExit(f"{path}: no jitter line")
    rows = np.array([l.split() for l in lines[2:]], float)
    if rows.ndim != 2 or rows.shape[1] != len(names) + 2:
        raise SystemExit(f"{path}: not a phase-noise table")
    spectra = {n: 10 ** (rows[:, 1 + i] / 10) for i, n in enumerate(names)}
    return dict(freq_hz=rows[:, 0], spectra=spectra, total=10 ** (rows[:, -1] / 10),
                parts_ps={n: float(head[2 + i]) for i, n in enumerate(names)},
                total_ps=float(head[-1]))


def main(folder, out, out_noise, caption):
    folder = Path(folder)
    jitter.plot(read_phase_noise(folder / "phase_noise.txt"), out_noise,
                f"phase noise at 4.0 GHz by source, {caption}")
    params = load((folder / "params.json").read_text())
    points = read_points(folder / "dco_points.txt")
    codes = np.arange(0, 1024, 32)
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for band in range(0, 64, 3):
        f = [params.dco_frequency(band, int(c)) / 1e9 for c in codes]
        ax.plot(codes, f, lw=0.8, color="C0" if band % 12 else "C1")
        if band % 12 == 0:
            ax.annotate(f"band {band}", (codes[-1], f[-1]), fontsize=6, xytext=(2, 0),
                        textcoords="offset points", va="center")
    ax.plot(points[:, 1], points[:, 2] / 1e9, "kx", ms=5, label="transistor points of the fit")
    ax.axhspan(2.5, 4.0, color="0.92", label="2.5 to 4.0 GHz")
    ax.set_xlabel("fine code")
    ax.set_ylabel("f (GHz)")
    ax.set_xlim(0, 1150)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, lw=0.3)
    ax.set_title(f"DCO tuning, {caption}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": "benches/plot_model.py"})


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_model.py RUN_FOLDER TUNING.PNG PHASE_NOISE.PNG CAPTION")
    main(*sys.argv[1:])
