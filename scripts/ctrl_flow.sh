#!/usr/bin/env bash
# Stock OpenROAD flow of the control logic
set -euo pipefail

root=$(pwd)
config=$root/flow/pf_ctrl/config.mk
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
[ $# -eq 2 ] && [ "$1" = --threads ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || {
  echo "usage: ctrl_flow.sh --threads N" >&2
  exit 1
}
threads=$2

# Check the inputs
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "ctrl_flow: $tool is missing" >&2; exit 1; }
done
for file in "$config" "$root/flow/pf_ctrl/pf_ctrl.sdc" "$root/rtl/pf_ctrl.sv" "${FLOW_HOME:?FLOW_HOME is not set}/Makefile"; do
  [ -f "$file" ] || { echo "ctrl_flow: $file is missing" >&2; exit 1; }
done

# Start from an empty folder, so that make reruns every step
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$threads")

# Run the flow to the final database
echo "ctrl_flow: ORFS on $threads threads, log in $work/flow.log"
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "ctrl_flow: the flow failed" >&2
  exit 1
fi

# Ask the flow for its folders and views
flow_var() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
results=$(flow_var RESULTS_DIR)
logs=$(flow_var LOG_DIR)
slow_lib=$(flow_var SLOW_LIB_FILES)
fast_lib=$(flow_var FAST_LIB_FILES)
for file in "$results/6_final.odb" "$results/6_final.spef" "$slow_lib" "$fast_lib"; do
  [ -f "$file" ] || { echo "ctrl_flow: '$file' is missing" >&2; exit 1; }
done

# Time the final database one corner at a time
sta() {
  echo "ctrl_flow: $2 check at the $1 corner"
  RESULTS_DIR=$results SDC_FILE=$root/flow/pf_ctrl/pf_ctrl.sdc STA_LIB=$3 STA_CHECK=$2 \
    STA_REPORT=$work/sta_$2.rpt openroad -no_init -no_splash -threads "$threads" -exit \
    "$root/scripts/ctrl_sta.tcl" >"$work/sta_$2.log" 2>&1 || {
      tail -n 20 "$work/sta_$2.log" >&2
      echo "ctrl_flow: timing at the $1 corner failed" >&2
      exit 1
    }
}
sta slow max "$slow_lib"
sta fast min "$fast_lib"

# Print the figures
python3 "$root/scripts/flow_figures.py" --route "$logs/5_2_route.json" \
  --setup "$work/sta_max.rpt" --hold "$work/sta_min.rpt"
