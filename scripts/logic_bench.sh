#!/usr/bin/env bash
# Icarus bench of the control logic
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$root/build/ctrl/pf_ctrl.v

# Check the inputs
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "logic_bench: $tool is missing" >&2; exit 1; }
done
for file in "$root/benches/logic/pf_ctrl_tb.sv" "$root/rtl/pf_ctrl.sv" "$netlist" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "logic_bench: $file is missing" >&2; exit 1; }
done

# Rename the gate netlist so that both views elaborate side by side
sed 's/^module pf_ctrl(/module pf_ctrl_gates(/' "$netlist" >"$work/pf_ctrl_gates.v"
[ "$(grep -c '^module pf_ctrl_gates(' "$work/pf_ctrl_gates.v")" -eq 1 ] || {
  echo "logic_bench: no module pf_ctrl in $netlist" >&2
  exit 1
}

# Compile with the functional cell models
echo "logic_bench: compiling the RTL and the gate netlist"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/pf_ctrl_tb.vvp" \
  "$root/benches/logic/pf_ctrl_tb.sv" "$root/rtl/pf_ctrl.sv" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$work/pf_ctrl_gates.v" \
  >"$work/iverilog.log" 2>&1 || {
    cat "$work/iverilog.log" >&2
    echo "logic_bench: Icarus failed to compile" >&2
    exit 1
  }

# Simulate and pass on exactly one line of each figure
vvp -n "$work/pf_ctrl_tb.vvp" >"$work/vvp.log" 2>&1 || {
  cat "$work/vvp.log" >&2
  echo "logic_bench: vvp failed" >&2
  exit 1
}
grep '^pf_ctrl_tb: ' "$work/vvp.log" || true
for figure in failures reset_unknowns; do
  count=$(grep -cE "^$figure = [0-9]+\$" "$work/vvp.log" || true)
  [ "$count" -eq 1 ] || { echo "logic_bench: $figure found $count times in vvp.log" >&2; exit 1; }
done
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$work/vvp.log"
