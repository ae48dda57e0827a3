#!/usr/bin/env python3
"""Routed logic"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="draw the routed papyx_ctrl with the kit's layer colours")
parser.add_argument("gds", help="the flow's 6_final.gds")
parser.add_argument("png")
parser.add_argument("--layers", default=os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "KLayout", "asap7.lyp"))
parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
args = parser.parse_args()

for path in (args.gds, args.layers):
    if not os.path.exists(path):
        sys.exit(f"plot_layout.py: no file {path}")

# Load the layout with the kit's layer properties
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(args.layers)
view.max_hier()

# Show the routing metals only, solid, so that the wiring reads at this size
metals = {19: "#4a6fd1", 20: "#d14a4a", 30: "#3fa34d", 40: "#d1a02c", 50: "#8e4ad1", 60: "#2cb7c4", 70: "#7a7a7a"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    source = properties.source_layer, properties.source_datatype
    shown = source[1] == 0 and source[0] in metals
    properties.visible = shown
    if shown:
        properties.fill_color = properties.frame_color = int(metals[source[0]][1:], 16)
        properties.dither_pattern = 0
        properties.transparent = False
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()

# Draw it
view.save_image(args.png, args.size, args.size)
top = view.active_cellview().layout().top_cell()
box = top.dbbox()
print(f"layout: {top.name}, {box.width():.2f} x {box.height():.2f} um, {args.png}")
