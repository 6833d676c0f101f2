#!/usr/bin/env bash
# Yosys for the sequencer flow
set -euo pipefail

# Run the flow's Tcl script through abc_exe.tcl, which names ABC by abc.sh before sourcing it.
# Yosys drives its own yosys-abc as one interactive process over two pipes, and in two CI runs
# both ends waited on each other for good. Any other ABC executable gets one process for each
# call, which reads a script file and exits, so no call can wait on Yosys.
dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
args=("$@")
for ((i = 0; i + 1 < ${#args[@]}; i++)); do
  if [[ ${args[i]} == -c ]]; then
    export SEQ_YOSYS_SCRIPT=${args[i + 1]} SEQ_ABC=$dir/abc.sh
    args[i + 1]=$dir/abc_exe.tcl
  fi
done
exec yosys "${args[@]}"
