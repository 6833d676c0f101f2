#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqflow}/orfs
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/dibor_seq/base
logs=$work/logs/ihp-sg13g2/dibor_seq/base

fail() {
  echo "seqflow: $*" >&2
  exit 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/tmp" "$work/klayout"
mkdir -m 700 "$work/runtime"
cd "$work"

# Keep the tools' caches in the work folder
export TMPDIR=$work/tmp XDG_RUNTIME_DIR=$work/runtime KLAYOUT_HOME=$work/klayout
start=$SECONDS

# Run the stock flow stage by stage, with its output in flow.log
# Each stage runs in a session of its own, which is killed whole, Yosys and ABC included, when
# the stage outlives its limit, when the flow outlives 15 minutes (five less than the bench's
# limit), or when the bench is stopped. A killed stage fails the bench.
deadline=$((SECONDS + 900))
stage_pid=
kill_stage() {
  if [[ -n $stage_pid ]]; then
    kill -TERM -- "-$stage_pid" 2>/dev/null || true
    sleep 2
    kill -KILL -- "-$stage_pid" 2>/dev/null || true
    stage_pid=
  fi
}
trap kill_stage EXIT
trap 'kill_stage; exit 143' TERM INT HUP

run_stage() {
  local stage=$1 limit=$2 begun=$SECONDS
  ((limit <= deadline - SECONDS)) || limit=$((deadline - SECONDS))
  setsid make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seq/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$stage" >>flow.log 2>&1 </dev/null &
  stage_pid=$!
  while kill -0 "$stage_pid" 2>/dev/null; do
    if ((SECONDS - begun >= limit)); then
      echo "seqflow: stage $stage still running after $limit s, killing its process group"
      kill_stage
      fail "stage $stage was killed after $limit s, see $work/flow.log"
    fi
    sleep 1
  done
  if ! wait "$stage_pid"; then
    stage_pid=
    fail "stage $stage failed, see $work/flow.log"
  fi
  stage_pid=
}
for stage in synth floorplan place cts route finish; do
  echo "seqflow: $stage"
  case $stage in
    synth) run_stage "$stage" 300 ;;
    *) run_stage "$stage" 600 ;;
  esac
done
echo "seqflow: flow done in $((SECONDS - start)) s"

# Count the violations left by detailed routing
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count: $violations"

# Time the routed design with one corner's Liberty at a time
cat >sta.tcl <<'EOF'
read_db $::env(SEQ_RESULTS)/6_final.odb
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_RESULTS)/6_final.sdc
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "slack setup [format %.3f [worst_slack -max]]"
puts "slack hold [format %.3f [worst_slack -min]]"
EOF
declare -A slack
for corner in slow fast; do
  echo "seqflow: timing at the $corner corner"
  case $corner in
    slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQ_RESULTS=$results SEQ_LIB=$lib openroad -no_init -no_splash -threads 2 -exit sta.tcl \
    >"sta_$corner.log" 2>&1 || fail "timing at $corner failed, see $work/sta_$corner.log"
  for check in setup hold; do
    value=$(awk -v check="$check" '$1 == "slack" && $2 == check { print $3 }' "sta_$corner.log")
    # An unconstrained design reports an infinite slack, which must not pass
    [[ $value =~ ^-?[0-9]{1,4}\.[0-9]{3}$ ]] ||
      fail "no $check slack at $corner, see $work/sta_$corner.log"
    slack[${check}_$corner]=$value
  done
done

# Print the figures
echo "route_violations = $violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
