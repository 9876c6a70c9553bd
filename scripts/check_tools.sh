#!/bin/sh
# Stops the build at once when a tool that it needs is missing.
status=0
for tool in ngspice iverilog vvp yosys openroad klayout python3 signoff; do
    if ! command -v "$tool" > /dev/null 2>&1; then
        echo "missing tool: $tool" >&2
        status=1
    fi
done
codemodels="$(dirname "$(command -v ngspice)")/../lib/ngspice"
for file in "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" \
            "$codemodels/ivlng.so" "$codemodels/ivlng.vpi" \
            "${FLOW_HOME:-/opt/orfs/flow}/Makefile"; do
    if [ ! -e "$file" ]; then
        echo "missing file: $file" >&2
        status=1
    fi
done
exit $status
