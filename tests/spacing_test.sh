#!/usr/bin/env bash
set -u
cd "$1" || exit 1
readback() {
    "${PYTHON_EXE:-python3}" tests/spacing_readback.py "build/gds/$1.gds" "cells/$1/$1.sym" build/cisla/cisla \
        rules/sg13g2.rules rules/sg13g2.layers "${@:2}"
}

readback cam_bit X0/nmos:X2/nmos X1/nmos:X3/nmos X0/pmos:X2/pmos X1/pmos:X3/pmos \
    X0/pmos:X1/nmos X1/pmos:X2/nmos X2/pmos:X3/nmos X3/pmos:X0/nmos || exit 1
readback dcsl_sense_ph OUT/nmos:OUTB/nmos OUT/pmos:OUTB/pmos OUT/pmos:OUTB/nmos OUT/nmos:OUTB/pmos
