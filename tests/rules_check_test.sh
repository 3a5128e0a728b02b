#!/usr/bin/env bash
set -u
source_dir=$1
work=$2
rm -rf "$work"
mkdir -p "$work/clean" "$work/edited" "$work/short"
for copy in clean edited short; do
    cp "$source_dir/rules/make_tables.py" "$source_dir/rules/sg13g2.rules" "$source_dir/rules/sg13g2.layers" "$work/$copy/"
done
sed -i 's/^M1_b 0.18$/M1_b 0.17/' "$work/edited/sg13g2.rules"
sed -i '/^Metal1.pin /d' "$work/short/sg13g2.layers"

status=0
python3 "$work/clean/make_tables.py" --check > /dev/null 2>&1 || { echo "clean copy refused"; status=1; }
python3 "$work/edited/make_tables.py" --check > /dev/null 2>&1 && { echo "edited rule value passed"; status=1; }
python3 "$work/short/make_tables.py" --check > /dev/null 2>&1 && { echo "dropped layer passed"; status=1; }
PDK_ROOT= python3 "$work/clean/make_tables.py" --check > /dev/null 2>&1 && { echo "missing PDK_ROOT passed"; status=1; }
PDK_ROOT=/nonexistent python3 "$work/clean/make_tables.py" --check > /dev/null 2>&1 && { echo "missing kit passed"; status=1; }
[ "$status" -eq 0 ] && echo "table check refuses each edited copy"
exit "$status"
