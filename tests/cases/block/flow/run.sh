#!/usr/bin/env bash
# Block netlist cases

set -uo pipefail
cd "$(dirname "$0")/../../../.."
mkdir -p build/block-cases
status=0

# Run make block on a netlist that must stop the flow
refused() {
  local name=$1 says=$2
  local log=build/block-cases/$name.log
  echo "== $name: make block must stop with: $says"
  if make --no-print-directory block BLOCK_WORK=build/block-cases/$name \
      SYNTH_NETLIST_FILES="$PWD/tests/cases/block/flow/$name.v" > "$log" 2>&1; then
    echo "miss: make block passed (see $log)"
    status=1
  elif ! grep -qF "$says" "$log"; then
    echo "miss: make block failed for another reason (see $log)"
    status=1
  else
    echo "caught"
    rm -rf "build/block-cases/$name"
  fi
}

refused kit_cell "req_extra is a sg13g2_buf_1, and the block holds egret cells only"
refused no_instance "the block netlist has no instance"
refused garbled "1_2_yosys.v line 18, syntax error"
refused missing "No rule to make target '$PWD/tests/cases/block/flow/missing.v'"
exit $status
