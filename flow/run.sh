#!/usr/bin/env bash
# Nundax logic through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
target=${2:-finish}

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

# Yosys's abc hangs on a long TMPDIR or a dumb terminal, so the system's own short
# temporary folder is used.
unset TMPDIR
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

echo "flow: $target of nundax_logic in $folder"
cd "$folder"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" "$target"
