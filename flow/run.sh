#!/bin/sh
# Stock flow of the register interface
set -eu

root=$(pwd)
config="$root/flow/config.mk"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs="$work/orfs"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Run one step into its own log, and stop with the log's tail when it fails
step() {
  name=$1
  shift
  echo "flow: $name"
  if ! "$@" >"$work/$name.log" 2>&1; then
    tail -n 30 "$work/$name.log" >&2
    fail "$name failed, log in $work/$name.log"
  fi
}

orfs_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$orfs" "$@"
}

# Print one variable as the flow sets it
orfs_variable() {
  orfs_make --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}

# Check the tools and the sources
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
for tool in make yosys openroad sta python3 iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f rtl/jonpzdrv_regs.sv ] || fail "rtl/jonpzdrv_regs.sv is missing"
cells="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd"
[ -f "$cells/verilog/sky130_fd_sc_hd.v" ] || fail "PDK_ROOT does not hold the sky130_fd_sc_hd cell models"

# Run the stock flow from a clean folder
rm -rf "$orfs"
for stage in synth floorplan place cts route finish; do
  step "$stage" orfs_make "$stage"
done
results=$(orfs_variable RESULTS_DIR)
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done
export FLOW_RESULTS="$results" FLOW_REPORTS="$work" FLOW_SDC="$root/flow/constraint.sdc"

# Check routing and antennas on the final layout
step checks openroad -no_init -no_splash -threads 2 -exit "$root/flow/checks.tcl"

# Time the final layout at one Liberty corner a session
corners=$(orfs_variable CORNERS)
[ -n "$corners" ] || fail "the flow names no corners"
for corner in $corners; do
  key=$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES
  FLOW_LIBERTY=$(orfs_variable "$key")
  [ -n "$FLOW_LIBERTY" ] || fail "the flow sets no $key"
  export FLOW_LIBERTY
  step "timing_$corner" sta -no_init -no_splash -exit "$root/flow/timing.tcl"
done

# Simulate the routed netlist with the bus idle after reset and after a transfer, and through another
# device's writes at 400 kHz, and read the power of each window at tt, 1.8 V with the parasitics
step window_compile iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/window.vvp" -s jonpzdrv_idle_tb \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$results/6_final.v" \
  "$root/benches/logic/jonpzdrv_idle_tb.sv"
export WINDOW_LIBERTY="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" WINDOW_SCOPE=jonpzdrv_idle_tb/dut
for window in reset transfer busy; do
  rm -f "$work/window_$window.vcd"
  step "sim_$window" vvp -n "$work/window.vvp" "+window=$window" "+dump=$work/window_$window.vcd"
  [ -s "$work/window_$window.vcd" ] || fail "the $window window wrote no VCD"
  export WINDOW_VCD="$work/window_$window.vcd"
  step "power_$window" openroad -no_init -no_splash -threads 2 -exit "$root/flow/window_power.tcl"
done

# Print the figures
python3 "$root/flow/flow_figures.py" "$work" $corners
