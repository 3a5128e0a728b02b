#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow/platform}")
cells=${CELLS:-inv_x1 tie tap fill_x1 fill_x2 fill_x4}
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
orfs=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2

# INPUTS
inputs=("$kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef" "$root/lef/cisla_site.lef"
        "$root/lib/cisla_tt_1p20V_25C.lib" "$root/lib/cisla_ss_1p08V_125C.lib"
        "$orfs/setRC.tcl" "$orfs/rcx_patterns.rules" "$orfs/sg13g2.lyt" "$orfs/sg13g2.lyp" "$orfs/sg13g2.map")
lefs=("$root/lef/cisla_site.lef")
for cell in $cells; do
    lefs+=("$root/lef/$cell.lef")
    inputs+=("$root/lef/$cell.lef" "$root/build/gds/$cell.gds")
done
missing=0
for file in "${inputs[@]}"; do
    if [[ ! -s $file ]]; then
        echo "make_platform: missing $file" >&2
        missing=1
    fi
done
if ((missing)); then
    echo "make_platform: run make for the GDS, and check PDK_ROOT and FLOW_HOME" >&2
    exit 1
fi

rm -rf "$out"
mkdir -p "$out/lef" "$out/lib" "$out/gds"

# OWN SETTINGS
cp "$root"/flow/platform/{config.mk,make_tracks.tcl,tapcell.tcl,pdn.tcl,no_buffer.tcl} "$out/"

# KIT AND FLOW FILES
ln -s "$kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef" "$out/lef/"
for file in setRC.tcl rcx_patterns.rules sg13g2.lyt sg13g2.lyp sg13g2.map; do
    ln -s "$orfs/$file" "$out/"
done

# ROW CELLS
# One library LEF holds the site and the macros, so that each macro finds cisla_site in its own library
{
    printf 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    for file in "${lefs[@]}"; do
        sed -e '/^VERSION /d' -e '/^BUSBITCHARS /d' -e '/^DIVIDERCHAR /d' -e '/^END LIBRARY/d' "$file"
    done
    printf 'END LIBRARY\n'
} > "$out/lef/cisla.lef"
ln -s "$root"/lib/cisla_{tt_1p20V_25C,ss_1p08V_125C}.lib "$out/lib/"
for cell in $cells; do
    ln -s "$root/build/gds/$cell.gds" "$out/gds/"
done

echo "platform in ${out#$root/}"
