#!/usr/bin/env bash
set -euo pipefail

# The run folder is signoff's own when signoff runs this, else build/flow/run.
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow/run}" && cd "${SIGNOFF_DIR:-$root/build/flow/run}" && pwd)
flow_minutes=${FLOW_MINUTES:-55}
# FLOW_CONFIG can name a run-time copy of the design's config, to try other settings without editing it.
config=${FLOW_CONFIG:-$root/flow/config.mk}

export KLARIT_ROOT=$root
export TMPDIR=/tmp
export OMP_NUM_THREADS=1
# The flow's make runs its steps in order. Under a parallel make test it would inherit the job server and
# start steps whose inputs are not written yet.
unset MAKEFLAGS MFLAGS MAKELEVEL

results=$run/orfs/results/sky130hd/klarit/base
reports=$run/orfs/reports/sky130hd/klarit/base
logs=$run/orfs/logs/sky130hd/klarit/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# FLOW
# Its output goes to a log, because signoff reads every 'name = value' line of stdout as a figure.
rm -rf "$run/orfs"
start=$(date +%s)
cd "$run"
if ! timeout --kill-after=30 "${flow_minutes}m" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run/orfs" finish \
    > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow failed or ran past $flow_minutes minutes (log: $run/flow.log)"
fi

# TIMING AT EACH CORNER, POWER AT THE TYPICAL ONE
# One corner a session, so a generated clock's latency never mixes the two.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast typical; do
  case $corner in
    slow) library=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) library=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    typical) library=$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib ;;
  esac
  if ! FLOW_CORNER=$corner FLOW_LIBERTY=$library FLOW_RESULTS=$results FLOW_REPORT="$run/sta_$corner.rpt" \
      timeout --kill-after=30 10m openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
      > "$run/sta_$corner.log" 2>&1; then
    tail -n 30 "$run/sta_$corner.log" >&2
    fail "the $corner corner's analysis failed (log: $run/sta_$corner.log)"
  fi
done
end=$(date +%s)

# RUN TIME
# times lists this shell's and its children's CPU time, user and system.
times > "$run/times.txt"
echo "flow: $(( (end - start) / 60 )) min $(( (end - start) % 60 )) s of wall time; CPU time in $run/times.txt" >&2

# FIGURES
cd "$root"
python3 tools/flow_report.py \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antenna "$reports/drt_antennas.log" \
  --timing "$run/sta_slow.rpt" "$run/sta_fast.rpt" --power "$run/sta_typical.rpt"
