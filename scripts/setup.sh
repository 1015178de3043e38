#!/usr/bin/env bash
# Installs from Debian what the flow uses and this machine lacks.
# usage: setup.sh [plots]
set -euo pipefail

declare -A package=(
    [tclsh]=tcl
    [iverilog]=iverilog
    [ngspice]=ngspice
    [make]=make
)
if [ "${1:-}" = plots ]; then
    package[gnuplot]=gnuplot-nox
fi

missing=()
for tool in "${!package[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("${package[$tool]}")
done

# the stock flow times its steps with GNU time and reads its variables with PyYAML
[ -x /usr/bin/time ] || missing+=(time)
/usr/bin/python3 -c "import yaml" >/dev/null 2>&1 || missing+=(python3-yaml)

if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${missing[@]}"
fi

# signoff is the sign-off command of the machine, not a package
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: signoff is not on PATH; it is needed for sign-off" >&2
    exit 1
fi
# the flow's own builds, not packages
for tool in yosys openroad sta klayout; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; the counter's flow needs it" >&2
        exit 1
    fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "setup: FLOW_HOME does not hold the stock OpenROAD flow" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi
echo "setup: tools present"
