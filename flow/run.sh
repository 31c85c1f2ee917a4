#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  Trim logic through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$run"
mkdir -p "$run/design"
cp rtl/trim_ctrl.sv flow/config.mk flow/constraint.sdc flow/*.tcl "$run/design/"
cd "$run"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/design/config.mk" NUM_CORES=2)
setting() { "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"; }

# ---- synthesis to routed database
if ! "${orfs[@]}" finish > make.log 2>&1; then
  tail -n 40 make.log
  echo "error: the flow stopped, see $run/make.log" >&2
  exit 1
fi
results=$run/$(setting RESULTS_DIR)

# ---- layout rules
# Global density rules are left out, because they apply to the filled chip
# and a block of this size cannot meet them alone.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$run/drc.lyrdb" \
  -rd densityRules=false -r "$(setting PLATFORM_DIR)/drc/sg13g2_maximal.lydrc" > drc.log 2>&1 \
  || { tail -n 20 drc.log; echo "error: KLayout DRC failed" >&2; exit 1; }

# ---- timing, one corner a session
for corner in slow fast; do
  FLOW_RESULTS=$results FLOW_SDC=$run/design/constraint.sdc \
  FLOW_LIB=$(setting "${corner^^}_LIB_FILES") \
    openroad -no_init -exit "$run/design/sta.tcl" > "sta_$corner.log" 2>&1 \
    || { tail -n 20 "sta_$corner.log"; echo "error: STA failed at $corner" >&2; exit 1; }
done

cd "$root"
python3 -m meas.flow "$run"
