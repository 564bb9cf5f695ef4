#!/usr/bin/env bash
# The nco through ORFS from scratch, with its work and results in build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

rm -rf "$work"
mkdir -p "$work/rtl"
cp "$root/rtl/nco.sv" "$root/rtl/sine_table.svh" "$work/rtl/"

cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
	FLOW_VARIANT=base NUM_CORES=2 finish
