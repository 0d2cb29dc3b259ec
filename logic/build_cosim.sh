#!/bin/sh
# Build pll_sdm_cosim.vvp for ngspice d_cosim
# Usage: [DIV_LATENCY=n] logic/build_cosim.sh [output folder], default build/logic
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -P"pll_sdm_cosim.DivLatency=${DIV_LATENCY:-0}" \
  -o "$out/pll_sdm_cosim.vvp" \
  "$root/rtl/pll_sdm_cosim.sv" "$root/rtl/pll_sdm.sv"
echo "$out/pll_sdm_cosim.vvp"
