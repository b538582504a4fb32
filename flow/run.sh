#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export FLOW_DIR="$root/flow"
export NUM_CORES="${NUM_CORES:-$(nproc)}"
export TMPDIR=/tmp

# OpenMP threads that wait by spinning burn a core each on a loaded machine.
# The placement is the same either way.
export OMP_WAIT_POLICY="${OMP_WAIT_POLICY:-PASSIVE}"

# The finish step leaves scratch files in the working folder, so make runs
# from inside build/flow.
mkdir -p "$work"
cd "$work"

# Arguments, if any, are flow targets in place of finish.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$work" "${@:-finish}"
