#!/usr/bin/env bash
set -u
cd "$1" || exit 1
"${PYTHON_EXE:-python3}" tests/spacing_readback.py build/gds/cam_bit.gds cells/cam_bit/cam_bit.sym build/cisla/cisla \
    rules/sg13g2.rules rules/sg13g2.layers
