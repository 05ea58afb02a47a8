#!/usr/bin/env bash
# ==============================================================================
# setup.sh    installs what the build and benches use
# ==============================================================================
set -euo pipefail

# Debian packages
packages=()
command -v tclsh >/dev/null || packages+=(tcl8.6)
command -v patch >/dev/null || packages+=(patch)
command -v make  >/dev/null || packages+=(make)
[ -x /usr/bin/time ]        || packages+=(time)
command -v gnuplot      >/dev/null || packages+=(gnuplot-nox)
command -v rsvg-convert >/dev/null || packages+=(librsvg2-bin)
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || packages+=(tcl8.6)
if [ "${#packages[@]}" -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${packages[@]}"
fi

# EDA tools of the machine image, which no registry serves
missing=0
for tool in ngspice xschem yosys iverilog vvp magic netgen klayout signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed on this machine" >&2
        missing=1
    fi
done
# d_cosim loads Icarus through ngspice's own ivlng library
if command -v ngspice >/dev/null \
        && [ ! -f "$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so" ]; then
    echo "setup: ngspice has no ivlng.so for d_cosim with Icarus" >&2
    missing=1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
    echo "setup: the sky130A kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    missing=1
fi
mkdir -p "${HOME:-/tmp}/.xschem"
exit "$missing"
