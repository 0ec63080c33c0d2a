#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow

fail() {
  echo "march_flow: $*" >&2
  exit 1
}

# TOOLS AND SOURCES
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
[ -f rtl/march_cm.sv ] || fail "rtl/march_cm.sv is missing"

# Every file of the flow goes under build/flow, and the flow starts from nothing, so a stale
# result can never be read. ORFS is run from there because some of its steps write to the
# working folder.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=2)

setting() {
  local line
  line=$(cd "$work" && "${orfs[@]}" -s "print-$1" 2>/dev/null | grep "^$1: ") || fail "no $1 from ORFS"
  echo "${line#"$1": }"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
rcx_rules=$(setting RCX_RULES)
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
for file in "$rcx_rules" "$slow_lib" "$fast_lib"; do
  [ -f "$file" ] || fail "$file is missing"
done

# SYNTHESIS TO DETAILED ROUTE
echo "march_flow: ORFS, log in build/flow/orfs.log" >&2
(cd "$work" && "${orfs[@]}" finish > orfs.log 2>&1) || {
  tail -n 20 "$work/orfs.log" >&2
  fail "ORFS stopped"
}
[ -f "$results/6_final.odb" ] || fail "ORFS wrote no 6_final.odb"

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  lib=$slow_lib
  [ "$corner" = fast ] && lib=$fast_lib
  out=$work/sta/$corner
  mkdir -p "$out"
  echo "march_flow: timing at the $corner corner, log in build/flow/sta/$corner/sta.log" >&2
  (cd "$out" && STA_CORNER=$corner STA_LIB=$lib STA_ODB=$results/6_final.odb \
    STA_SDC=$root/flow/constraint.sdc STA_RCX_RULES=$rcx_rules STA_OUT=$out \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > sta.log 2>&1) || {
    tail -n 20 "$out/sta.log" >&2
    fail "OpenSTA stopped at the $corner corner"
  }
done

# FIGURES
python3 flow/figures.py --sta "$work/sta" --route "$logs/5_2_route.json"
echo "march_flow: wall time $(( $(date +%s) - start )) s" >&2
