#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

# abc hangs without a terminal type or under a long temporary path
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# The flow shares the machine with sign-off's benches, so OpenROAD's idle worker threads sleep
# instead of spinning on a core that a bench could use. The routing does not depend on it.
export OMP_WAIT_POLICY=${OMP_WAIT_POLICY:-PASSIVE}

work=${FLOW_WORK:-build/flow}
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/wall_time.txt"
mkdir -p "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" finish
end=$(date +%s)

echo "wall_s = $((end - start))" > "$work/wall_time.txt"
echo "flow wall time: $((end - start)) s on ${NUM_CORES:-$(nproc)} cores"
