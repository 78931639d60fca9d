#!/usr/bin/env bash
# ======================================================================
# crossed.sh  every leaf's block bench at the crossed corners
# ======================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/anctri_crossed.toml
out=build/crossed
record=doc/records/crossed.txt
jobs=${JOBS:-6}
benches="delay shifter output clamp"
corners=$(awk '/^\[\[/ { section = $0 } section == "[[corner]]" && $1 == "name" { gsub(/"/, "", $3); print $3 }' "$config" | tr '\n' ' ')
[ -n "$corners" ] || { echo "crossed: no corners in $config" >&2; exit 1; }

rm -rf "$out"; mkdir -p "$out" doc/records

# one signoff sim per bench and corner, a thread each
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c \
  'signoff sim '"$config"' "$0" --corner "$1" --out '"$out"'/"$0"_"$1" > '"$out"'/"$0"_"$1".log 2>&1; echo "$?" > '"$out"'/"$0"_"$1".status'

# record, failures too
{
  echo "crossed corners, block benches on the leaf schematics, made by make crossed"
  echo "corners: $corners"
  for bench in $benches; do
    for corner in $corners; do
      log=$out/${bench}_$corner.log
      line=$(grep -m1 "^$bench $corner" "$log" 2>/dev/null)
      echo "${line:-$bench $corner: no figures, signoff sim exited $(cat "$out/${bench}_$corner.status" 2>/dev/null || echo '?'); see $log}"
    done
  done
} > "$record"
cat "$record"
