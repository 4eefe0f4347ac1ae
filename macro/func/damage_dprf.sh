#!/bin/bash
# A damaged rotlay_dprf8 netlist -> macro/func/check_dprf must FAIL (the impl corner of
# tech/sky130/corners.txt only, to save time).
#   macro/func/damage_dprf.sh
# Needs the RC netlist that `make dprf-func` extracts (build/dprf/rotlay_dprf8_rc.spice).
# Case:
#   cut-read  netlist: the read ports (einvd_1) of bit 3 cut from Y[3] (netcut.py cut-leaves):
#             the reads of bit 3 then see the keeper, not the word
# Prints "CAUGHT <case>: <the FAIL line>" or "MISSED <case>: ..."; exit 0 only when caught.
set -u -o pipefail
HERE=$(cd "$(dirname "$(readlink -f "$0")")" && pwd)
ROOT=$(dirname "$(dirname "$HERE")")
CELL=rotlay_dprf8
NET=$ROOT/build/dprf/${CELL}_rc.spice
D=$ROOT/build/dprf_func/damage
[ -f "$NET" ] || { echo "run make dprf-func first (no $NET)" >&2; exit 2; }
IMPL=$(/usr/bin/python3 "$ROOT/flow/corners.py" one impl --field short) || exit 2
rm -rf "$D"; mkdir -p "$D"
RD=$(awk '$1 == "leaf" && / Z=Y\[i\]/ && /einvd/ {sub(/^rotlay_sc__/, "", $3); print $3; exit}' "$ROOT/macro/slice_dprf.txt")
"$HERE/netcut.py" "$NET" "$D/cut-read.spice" cut-leaves 'Y[3]' "$RD" > "$D/cut-read.what" || exit 1
t=$(date +%s)
"$HERE/check_dprf" --corner "$IMPL" --netlist "$D/cut-read.spice" --work "$D/cut-read" > "$D/cut-read.out" 2> "$D/cut-read.err"
rc=$?
line=$(grep -m1 -E '^(PASS|FAIL)' "$D/cut-read.out")
if [ "$rc" != 0 ] && [[ $line == FAIL* ]]; then
  echo "CAUGHT cut-read ($(head -c 100 "$D/cut-read.what"); $(( $(date +%s) - t )) s): $line"
else
  echo "MISSED cut-read ($(( $(date +%s) - t )) s): rc=$rc $line"; exit 1
fi
