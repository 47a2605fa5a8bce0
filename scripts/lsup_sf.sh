#!/bin/sh
#==================================================================================================
# lsup_sf.sh  level shifter at its hardest case, process sf
#==================================================================================================
# The locked corners hold no sf corner: signoff writes the lsup deck at slow with VDD 3.6 V and DVDD
# 1.08 V, and a copy of it runs with the kit's sf MOS corner.
set -eu
out=build/lsup_sf
rm -rf "$out"
signoff sim signoff/euptrim.toml lsup --corner slow --samples 0 --out "$out/signoff" > "$out.log" 2>&1 || { cat "$out.log"; exit 1; }
src=$(ls -d "$out"/signoff/spec/lsup/slow_*)
mkdir -p "$out/sf"
cp "$src/cells.spice" "$out/sf/"
sed -e 's/cornerMOSlv.lib mos_ss/cornerMOSlv.lib mos_sf/' -e 's/cornerMOShv.lib mos_ss/cornerMOShv.lib mos_sf/' \
    -e 's/^\* run at ss,/* run at sf (copied from ss),/' "$src/run.sp" > "$out/sf/run.sp"
grep -q 'mos_sf' "$out/sf/run.sp" || { echo "lsup-sf: the deck names no MOS corner to replace" >&2; exit 1; }
cd "$out/sf"
SPICE_USERINIT_DIR="$(cd ../signoff/spice && pwd)" ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
head -1 run.sp
grep -E '^(tpd_ns|i_static_na) = [-0-9.eE+]+$' run.log | tee figures.txt
[ "$(wc -l < figures.txt)" -eq 2 ] || { echo "lsup-sf: the run printed no figures" >&2; exit 1; }
