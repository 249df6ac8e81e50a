#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_cosim.sh  ·  Icarus image of the search logic for d_cosim
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
image=${1:-$root/build/cosim/furl_search.vvp}
iverilog=${IVERILOG:-iverilog}

# The libvvp that ngspice's ivlng loads is Icarus 13 and rejects an image of any
# other version, so check the compiler first (iverilog -V exits non-zero alone).
version=$("$iverilog" -V 2>&1 || true)
version=${version%%$'\n'*}
case $version in
    *"version 13."*) ;;
    *) echo "error: d_cosim needs Icarus 13, found: $version" >&2; exit 1 ;;
esac

mkdir -p "$(dirname "$image")"
"$iverilog" -g2012 -s furl_search_cosim -o "$image" \
    "$root/rtl/furl_search.sv" "$root/rtl/furl_search_cosim.sv"
echo "built $image"
