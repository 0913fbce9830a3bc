#!/usr/bin/env python3
"""Draws a GDS as a PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(source, target, width=1200, height=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source)
    if not os.path.exists(PROPERTIES):
        sys.exit(f"picture: no layer properties at {PROPERTIES}")
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:])
