#!/usr/bin/env bash
# Install what the benches and tests use
set -euo pipefail

# system packages
need=()
command -v make >/dev/null || need+=(make)
command -v rsync >/dev/null || need+=(rsync)
if [ ${#need[@]} -gt 0 ]; then
    echo "install: apt packages ${need[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi

# Python packages
echo "install: Python packages from requirements.txt"
PIP_ROOT_USER_ACTION=ignore python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tools that no registry serves
missing=0
for tool in ngspice iverilog verilator magic netgen klayout yosys openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "install: $tool is not on PATH and no registry serves it" >&2
        missing=1
    fi
done
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "install: ngspice's ivlng.so for d_cosim is missing" >&2; missing=1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "install: the sky130A kit is missing under PDK_ROOT" >&2; missing=1; }
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "install: OpenROAD-flow-scripts are missing under FLOW_HOME" >&2; missing=1; }
exit $missing
