#!/bin/sh
# Receiver logic through the stock flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
cores=${NUM_CORES:-1}

# Synthesis
echo "# flow: synthesis in $work/synth"
mkdir -p "$work/synth"
cd "$root"
SYNTH_DIR="$work/synth" TMPDIR=/tmp TERM=xterm \
    yosys -q -l "$work/synth/yosys.log" -c "$root/flow/synth.tcl" > /dev/null || {
    echo "synthesis failed, see $work/synth/yosys.log" >&2
    exit 1
}

# Floorplan to detailed routing, both repair corners
echo "# flow: floorplan to routing"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" route > "$work/make.log" 2>&1 || {
    tail -n 20 "$work/make.log" >&2
    echo "flow failed, see $work/make.log" >&2
    exit 1
}

# Time the routed database at the three Liberty corners
echo "# flow: timing the routed database"
RESULTS_DIR="$work/results/sky130hd/rx_logic/base" \
PLATFORM_DIR="$FLOW_HOME/platforms/sky130hd" \
LOGIC_SDC="$root/flow/rx_logic.sdc" \
TIMING_REPORT="$work/timing.rpt" \
    openroad -exit -no_init -threads "$cores" "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 || {
    tail -n 20 "$work/timing.log" >&2
    echo "timing failed, see $work/timing.log" >&2
    exit 1
}
