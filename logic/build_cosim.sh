#!/bin/sh
# Build pll_sdm_cosim.vvp and pll_logic_cosim.vvp for ngspice d_cosim
# Usage: [DIV_LATENCY=n] logic/build_cosim.sh [output folder], default build/logic
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"
rtl=$root/rtl
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

iverilog -g2012 -Wall -Wno-timescale -P"pll_sdm_cosim.DivLatency=${DIV_LATENCY:-0}" \
  -o "$out/pll_sdm_cosim.vvp" \
  "$rtl/pll_sdm_cosim.sv" "$rtl/pll_sdm.sv" -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v"

iverilog -g2012 -Wall -Wno-timescale -o "$out/pll_logic_cosim.vvp" \
  "$rtl/pll_logic_cosim.sv" "$rtl/pll_logic.sv" "$rtl/pll_regs.sv" "$rtl/pll_seq.sv" \
  "$rtl/pll_band.sv" "$rtl/pll_gain.sv" "$rtl/pll_sdm.sv" "$rtl/pll_lms.sv" "$rtl/pll_lock.sv" \
  -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v"

echo "$out/pll_sdm_cosim.vvp"
echo "$out/pll_logic_cosim.vvp"
