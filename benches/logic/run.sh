#!/bin/sh
# Icarus run of the logic testbench, from the project root
set -u

build=build/logic/bench
mkdir -p "$build"
log=$build/tb_escli.log

if ! iverilog -g2012 -Wall -o "$build/tb_escli.vvp" -s tb_escli \
    rtl/escli_sequencer.sv rtl/escli_aon.sv benches/logic/tb_escli.sv >"$build/compile.log" 2>&1; then
  cat "$build/compile.log" >&2
  echo "logic bench: compile failed" >&2
  exit 1
fi

if ! vvp -n "$build/tb_escli.vvp" >"$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "logic bench: simulation failed" >&2
  exit 1
fi

result=$(grep '^RESULT ' "$log" | tail -n 1)
if [ -z "$result" ]; then
  tail -n 20 "$log" >&2
  echo "logic bench: no result line in $log" >&2
  exit 1
fi

grep -E '^(FAIL|UNKNOWN) ' "$log" >&2
set -- $result
echo "failures = $3"
echo "unknown_outputs = $5"
