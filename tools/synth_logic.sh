#!/bin/sh
# Synthesise one logic module to sky130_fd_sc_hd: synth_logic.sh SOURCE TOP OUTPUT
set -eu

source=$1
top=$2
output=$3

: "${PDK_ROOT:?PDK_ROOT is not set}"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$liberty" ] || { echo "synth_logic: Liberty not found: $liberty" >&2; exit 1; }

# abc needs a writable scratch folder
export TMPDIR=/tmp

# The low-power and probe cells stay out because the OpenROAD platform lists them as dont-use.
dont_use="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"

mkdir -p "$(dirname "$output")"
yosys -q -l "${output%.v}.log" -p "
read_liberty -lib $liberty
read_slang $source --top $top
hierarchy -check -top $top
synth -top $top -flatten
select -assert-none t:\$_DLATCH* t:\$dlatch*
dfflibmap -liberty $liberty $dont_use
abc -liberty $liberty $dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
select -assert-none t:\$*
check -assert
tee -q -o ${output%.v}.stat stat -liberty $liberty
write_verilog -noattr -noexpr $output
"
