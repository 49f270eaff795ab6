#!/usr/bin/env python3
# ==========================================================================================
# plot.py: routed layout of a flow run as a PNG
# ==========================================================================================
# Runs under the Python that holds the klayout module ($PYTHON_EXE), with no display.
import os
import sys
import tempfile
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

RUN_NAME = "asap7/adpll_ctrl/base"
PIXELS   = 1400


def layer_properties():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        sys.exit("FLOW_HOME is not set; the layer colours come from the flow's asap7 platform")
    path = Path(home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        sys.exit(f"no layer properties at {path}")
    return path


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), PIXELS, PIXELS, 0, 0, 0, None, True)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py RUN_FOLDER OUT.png CAPTION")
    run, out, caption = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    gds = run / "results" / RUN_NAME / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"no routed layout at {gds}")

    # layout, then caption
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "layout.png"
        render(gds, raw)
        picture = mpimg.imread(raw)
    figure, axes = plt.subplots(figsize=(7, 7.4), dpi=110)
    axes.imshow(picture)
    axes.set_axis_off()
    axes.set_title(f"adpll_ctrl, routed (asap7)\n{caption}", fontsize=10)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"drawn: {out}")


if __name__ == "__main__":
    main()
