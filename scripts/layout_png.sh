#!/bin/sh
# Draws both blocks and renders their pictures in doc/; run from the project's root
set -e
make layout
klayout -zz -r scripts/layout_png.py
