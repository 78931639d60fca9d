#!/usr/bin/env bash
# ======================================================================
# fault_model.sh  model figures with and without the bank fault
# ======================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
patch_file=${1:-tests/faults/bank_bits.patch}
record=${2:-doc/records/fault_bank_bits_model.txt}
work=$root/build/records/fault_model
copy=$work/copy/main
cd "$root"

fail() {
  echo "fault_model: $1" >&2
  exit 1
}

[ -f "$patch_file" ] || fail "no patch $patch_file"
rm -rf "$work"
mkdir -p "$copy"

# patched copy of the tracked files, with the lock beside it
git ls-files -z | rsync -a --from0 --files-from=- ./ "$copy/" || fail "copy failed"
[ -d ../shared ] && ln -s "$(cd ../shared && pwd)" "$work/copy/shared"
(cd "$copy" && patch -p1 --quiet < "$root/$patch_file") || fail "$patch_file does not apply"
(cd "$copy" && make netlist layout rtl model > "$work/build.log" 2>&1) || fail "build failed, see $work/build.log"

# stepped-code run and sweep at tt, with and without the fault
signoff sim benches/records/records.toml sweep --corner tt --out "$work/clean" > "$work/clean.log" 2>&1 &
(cd "$copy" && signoff sim benches/records/records.toml sweep --corner tt --out "$work/patched" \
  > "$work/patched.log" 2>&1) &
wait

figures() {
  local log=$1/spec/sweep/tt/command.log
  [ -f "$log" ] || fail "no command log at $log"
  grep -E '^(hd2_before_dbc|predicted_(up|dn)|model_[a-z0-9_]+) = ' "$log" | grep -v cpu_s
}
clean=$(figures "$work/clean") || exit 1
patched=$(figures "$work/patched") || exit 1
[ -n "$clean" ] && [ -n "$patched" ] || fail "a run printed no model figures"

{
  echo "model figures of the stepped-code run at tt, extracted channel, without and with $patch_file, made by scripts/fault_model.sh on commit $(git rev-parse --short HEAD)"
  echo "figure without with"
  join <(sort <<< "$clean" | sed 's/ = / /') <(sort <<< "$patched" | sed 's/ = / /')
} > "$record"
cat "$record"
