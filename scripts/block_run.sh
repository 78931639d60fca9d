#!/usr/bin/env bash
# ======================================================================
# block_run.sh  one block bench at one corner, outside sign-off
# ======================================================================
set -euo pipefail

deck=${1:?usage: [EXTRACTED=1] block_run.sh DECK CORNER [VDDH]}
corner=${2:?usage: [EXTRACTED=1] block_run.sh DECK CORNER [VDDH]}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2

# corner table, as in signoff/anctri.limits.toml
case $corner in
  tt)      mos=tt; res=typ; cap=typ; vdd=1.2;  temp=27;  vddh=3.3 ;;
  ss_cold) mos=ss; res=wcs; cap=wcs; vdd=1.08; temp=-20; vddh=3.0 ;;
  ss_hot)  mos=ss; res=wcs; cap=wcs; vdd=1.08; temp=85;  vddh=3.0 ;;
  ff_hot)  mos=ff; res=bcs; cap=bcs; vdd=1.32; temp=85;  vddh=3.6 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
vddh=${3:-$vddh}

name=$(basename "$deck" .sp)
run=$root/build/blocks/$name/${corner}_$vddh
[ "${EXTRACTED:-0}" = 1 ] && run=${run}_extracted
rm -rf "$run"; mkdir -p "$run"

# run folder
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for model in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $kit/libs.tech/ngspice/osdi/$model.osdi"
  done
} > "$run/.spiceinit"
{
  echo "* $corner, VDDH $vddh V"
  echo ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_$mos"
  echo ".lib $kit/libs.tech/ngspice/models/cornerMOShv.lib mos_$mos"
  echo ".lib $kit/libs.tech/ngspice/models/cornerRES.lib res_$res"
  echo ".lib $kit/libs.tech/ngspice/models/cornerCAP.lib cap_$cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd vddd=$vdd vddh=$vddh"
} > "$run/corner.spice"
# With EXTRACTED=1 the leaf cells come from their drawn layout, extracted
# by sign-off with capacitance to substrate, instead of the schematics.
# The leaves are those whose schematics are netlisted in build/xschem/.
if [ "${EXTRACTED:-0}" = 1 ]; then
  cells=$(cd "$root/build/xschem" && ls *.spice | sed 's/\.spice$//')
  # shellcheck disable=SC2086
  (cd "$root" && signoff extract signoff/anctri_channel.toml $cells \
      --to "$run/extracted" > "$run/extract.log" 2>&1) \
    || { echo "extraction failed: $run/extract.log" >&2; exit 1; }
  cat "$run"/extracted/*.spice > "$run/cells.spice"
else
  cat "$root"/build/xschem/*.spice > "$run/cells.spice"
fi
# The corner and the cells go in after the title line, as sign-off
# supplies them to the same deck.
{
  head -n 1 "$root/$deck"
  echo ".include corner.spice"
  echo ".include cells.spice"
  tail -n +2 "$root/$deck"
} > "$run/deck.sp"

# run
cd "$run"
PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; echo "ngspice failed: $run/run.log" >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
echo "log: $run/run.log"
