#!/bin/bash
# usage: flow/run.sh WORK [TARGET]
set -euo pipefail

if [ $# -lt 1 ] || [ -z "$1" ]; then
    echo "usage: $0 WORK [TARGET]" >&2
    exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow's folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK's folder}"
mkdir -p "$1"
work=$(cd "$1" && pwd)

# the tools keep their settings under HOME, which may be empty or read-only
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
export HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime"

cd "$work"
exec make -f "$FLOW_HOME/Makefile" --no-print-directory \
    FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" "${2:-finish}"
