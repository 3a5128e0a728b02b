#!/usr/bin/env bash
set -u
cd "$1" || exit 1
cisla=$2

# Each garbled pair, alone and after a good one
check() {
    local pair=${*: -1}
    output=$("$cisla" spacing --rules rules/sg13g2.rules cells/cam_bit/cam_bit.sym "$@" 2>&1 >/dev/null)
    status=$?
    if [ "$status" -eq 0 ]; then
        echo "cisla spacing passed with the pair $pair"
        exit 1
    fi
    if ! grep -qF "node pair '$pair' is not FIRST:SECOND" <<< "$output"; then
        echo "cisla spacing failed with status $status without naming the pair $pair:"
        echo "$output"
        exit 1
    fi
}

check X0/nmos
check X0/nmos:X2/nmos X0/nmos-X2/nmos
check X1/nmos:X3/nmos X1/pmosX3/pmos
echo "cisla spacing refuses each pair without a colon and names it"
