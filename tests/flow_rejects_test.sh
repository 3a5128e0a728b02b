#!/usr/bin/env bash
set -u
source_dir=$1
work=$2

# A copy of the tree whose platform names a site that the technology lacks
rm -rf "$work"
mkdir -p "$work/build"
cp -r "$source_dir/flow" "$work/flow"
ln -s "$source_dir/lef" "$work/lef"
ln -s "$source_dir/lib" "$work/lib"
ln -s "$source_dir/build/gds" "$work/build/gds"
sed -i 's/^export PLACE_SITE = cisla_site$/export PLACE_SITE = nosite/' "$work/flow/platform/config.mk"
grep -q '^export PLACE_SITE = nosite$' "$work/flow/platform/config.mk" || { echo "the site setting was not replaced"; exit 1; }

output=$("$work/flow/run_block.sh" row_block 2>&1)
status=$?
if [ "$status" -eq 0 ]; then
    echo "the flow passed with a site the technology lacks"
    exit 1
fi
if ! grep -q "nosite" <<< "$output"; then
    echo "the failed flow did not name the rejected site:"
    echo "$output"
    exit 1
fi
echo "the flow refuses the platform and names the site"
