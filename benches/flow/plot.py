#!/usr/bin/env python3
# ==========================================================================================
# plot.py: routed layout of a flow run as a PNG
# ==========================================================================================
# Runs under the Python that holds the klayout module ($PYTHON_EXE), with no display. That
# Python has no plotting package, so the caption is drawn into the picture as layout text.
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

RUN_NAME      = "asap7/adpll_ctrl/base"
PIXELS        = 1000
CAPTION_LAYER = (1000, 0)


# routing layers of the asap7 GDS, drawn from the bottom up
METALS = [("M1", 19, 0x909090), ("M2", 20, 0x3a6cff), ("M3", 30, 0xff5050),
          ("M4", 40, 0x40c050), ("M5", 50, 0xffb020), ("M6", 60, 0xd050d0),
          ("M7", 70, 0x40d0d0)]
DIE_AREA = (235, 5)


def show_layers(view):
    view.clear_layers()
    for name, number, colour in METALS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{number}/0@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)

    outline = lay.LayerPropertiesNode()
    outline.source = f"{DIE_AREA[0]}/{DIE_AREA[1]}@1"
    outline.frame_color = 0xffffff
    outline.fill_color = 0xffffff
    outline.dither_pattern = 1
    outline.transparent = True
    view.insert_layer(view.end_layers(), outline)


def add_caption(view, lines):
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    die = top.bbox()
    generator = db.TextGenerator.default_generator()
    longest = max(len(line) for line in lines)
    scale = 0.95 * die.width() * layout.dbu / (longest * generator.dwidth())
    line_pitch = int(1.6 * generator.dheight() * scale / layout.dbu)

    # caption lines above the die
    layer = layout.layer(*CAPTION_LAYER)
    for row, line in enumerate(reversed(lines)):
        text = generator.text(line, layout.dbu, scale)
        text.move(die.left, die.top + line_pitch // 2 + row * line_pitch)
        top.shapes(layer).insert(text)

    props = lay.LayerPropertiesNode()
    props.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    props.fill_color = 0xffffff
    props.frame_color = 0xffffff
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py RUN_FOLDER OUT.png CAPTION")
    run, out, caption = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    gds = run / "results" / RUN_NAME / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"no routed layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.load_layout(str(gds), True)
    show_layers(view)
    add_caption(view, ["adpll_ctrl, routed, asap7", caption])
    view.max_hier()
    view.zoom_fit()

    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), PIXELS, PIXELS)
    print(f"drawn: {out}")


if __name__ == "__main__":
    main()
