#!/usr/bin/env bash
# Usage: flow/run.sh WORK_FOLDER [NUM_CORES]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?work folder}
cores=${2:-${NUM_CORES:-2}}

mkdir -p "$work"
work=$(cd "$work" && pwd)
exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores"
