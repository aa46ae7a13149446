#!/bin/sh
# Icarus run of the logic testbench, from the project root
set -u

build=build/logic/bench
mkdir -p "$build"
log=$build/tb_escli.log

if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_escli.vvp" -s tb_escli \
    rtl/escli_sequencer.sv rtl/escli_aon.sv model/escli_model.sv benches/logic/tb_escli.sv >"$build/compile.log" 2>&1; then
  cat "$build/compile.log" >&2
  echo "logic bench: compile failed" >&2
  exit 1
fi

# design targets of the blocks, since no corner applies here
targets="+upper_v=9.0 +lower_v=6.0 +window_us=2.2 +ontime_us=4.1 +ontime_max_us=6.2
  +switch_ohm=80 +freewheel_v=0.65 +gate_pc=1.3 +idle_level_v=8.5 +res_static_na=3
  +res_sample_pc=1.5 +vdd_static_nw=40 +vdd_sample_pj=1"

if ! vvp -n "$build/tb_escli.vvp" $targets >"$log" 2>&1; then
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
