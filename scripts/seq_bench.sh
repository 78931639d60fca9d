#!/usr/bin/env bash
# ======================================================================
# seq_bench.sh  sequencer testbench and reset test in Icarus
# ======================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/seq
rm -rf "$out"
mkdir -p "$out"
cd "$root"

fail() {
  echo "seq_bench: $1" >&2
  exit 1
}

# compile
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
if ! iverilog -g2012 -Wall -s anctri_seq_tb -o "$out/anctri_seq_tb.vvp" \
    rtl/anctri_seq.sv rtl/anctri_model.sv tb/anctri_seq_tb.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  fail "compile failed, see $out/compile.log"
fi

# run
if ! vvp -n "$out/anctri_seq_tb.vvp" > "$out/run.log" 2>&1; then
  tail -20 "$out/run.log" >&2
  fail "simulation failed, see $out/run.log"
fi

# Failed checks go to stderr so that stdout holds only the two figures.
grep -E '^(FAIL|UNKNOWN) ' "$out/run.log" | head -20 >&2

# figures
for name in failures unknown_outputs; do
  lines=$(grep -cE "^$name = [0-9]+$" "$out/run.log")
  [ "$lines" -eq 1 ] || fail "found $lines lines of $name in $out/run.log"
done
grep -E '^failures = [0-9]+$' "$out/run.log"
grep -E '^unknown_outputs = [0-9]+$' "$out/run.log"
