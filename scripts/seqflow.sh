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
# Synthesis takes seconds, but in one CI run Yosys hung in its ABC step until the bench's time-out,
# so it gets five minutes and a second try.
run_stage() {
  timeout "$2" make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seq/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$1" >>flow.log 2>&1
}
for stage in synth floorplan place cts route finish; do
  echo "seqflow: $stage"
  if [[ $stage == synth ]]; then
    if ! run_stage synth 300; then
      echo "seqflow: synthesis failed or hung, running it again"
      rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"
      run_stage synth 300 || fail "stage synth failed twice, see $work/flow.log"
    fi
  else
    run_stage "$stage" 1800 || fail "stage $stage failed, see $work/flow.log"
  fi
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
