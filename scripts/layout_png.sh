#!/bin/sh
# Draws the splitter and renders doc/splitter_layout.png; run from the project's root
set -e
make layout
klayout -zz -r scripts/layout_png.py
