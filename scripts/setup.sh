#!/usr/bin/env bash
set -uo pipefail

purpose=${1:-}
case "$purpose" in
    build | check) ;;
    *) echo "usage: scripts/setup.sh build|check" >&2; exit 2 ;;
esac

# DEBIAN PACKAGES
packages=(cmake g++ make libboost-dev python3)
[ "$purpose" = check ] && packages+=(libgtest-dev patch)

missing=()
for package in "${packages[@]}"; do
    status=$(dpkg-query -W -f='${Status}' "$package" 2> /dev/null)
    [ "$status" = "install ok installed" ] || missing+=("$package")
done

if [ "${#missing[@]}" -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    if [ "$(id -u)" -eq 0 ]; then
        run_as_root=()
    elif command -v sudo > /dev/null; then
        run_as_root=(sudo)
    else
        echo "setup: ${missing[*]} missing and no root to install them" >&2
        exit 1
    fi
    log=$(mktemp)
    if ! { "${run_as_root[@]}" env DEBIAN_FRONTEND=noninteractive apt-get update -qq &&
           "${run_as_root[@]}" env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${missing[@]}"; } > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "setup: apt-get could not install ${missing[*]}" >&2
        rm -f "$log"
        exit 1
    fi
    rm -f "$log"
fi

# KIT
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: no ihp-sg13g2 under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    exit 1
fi

# TOOLS
if [ "$purpose" = check ]; then
    for tool in iverilog klayout magic netgen ngspice openroad signoff vvp; do
        command -v "$tool" > /dev/null || { echo "setup: missing tool $tool" >&2; exit 1; }
    done
    python=${PYTHON_EXE:-python3}
    "$python" -c "import klayout.db" 2> /dev/null || { echo "setup: $python has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
fi
exit 0
