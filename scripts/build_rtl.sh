#!/usr/bin/env bash
# ======================================================================
# build_rtl.sh  Icarus image of the sequencer for d_cosim
# ======================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/rtl
mkdir -p "$out"

iverilog -g2012 -s anctri_seq_cosim -o "$out/anctri_seq_cosim.vvp" \
  "$root/rtl/anctri_seq_cosim.sv" "$root/rtl/anctri_seq.sv"
echo "built $out/anctri_seq_cosim.vvp"
