#!/bin/bash
# Damaged inputs -> macro/func/check must FAIL (the impl corner of tech/sky130/corners.txt
# only, to save time).
#   macro/func/damage_demo.sh [--width 8] [--jobs N]
# Needs the undamaged run first (build/mfunc/rotlay_dp<W>/: its GDS and RC netlist).
# Cases:
#   swap-sh   GDS: the labels SH[0] and SH[1] of the top cell exchanged (flow/damage.py)
#   cut-drv   netlist: the tri-state driver's output of bit 3 cut from Y[3] (netcut.py cut-leaf)
#   no-keeper netlist: the keeper feedback devices of every bushold_1 deleted (netcut.py)
# Prints one line per case, "CAUGHT <case>: <the FAIL line>" or "MISSED <case>: ...";
# exit 0 only when every case is caught.
set -u -o pipefail
HERE=$(cd "$(dirname "$(readlink -f "$0")")" && pwd)
ROOT=$(dirname "$(dirname "$HERE")")
W=8; JOBS=3
while [ $# -gt 0 ]; do case $1 in --width) W=$2; shift 2;; --jobs) JOBS=$2; shift 2;; *) echo "unknown $1" >&2; exit 2;; esac; done
CELL=rotlay_dp$W
BASE=$ROOT/build/mfunc/$CELL
D=$ROOT/build/mfunc/damage/$CELL
GDS=$BASE/macro/$CELL.gds; NET=$BASE/${CELL}_rc.spice
[ -f "$GDS" ] && [ -f "$NET" ] || { echo "run macro/func/check --width $W first (no $GDS / $NET)" >&2; exit 2; }
IMPL=$(/usr/bin/python3 "$ROOT/flow/corners.py" one impl --field short) || exit 2
rm -rf "$D"; mkdir -p "$D"
T0=$(date +%s)
/usr/bin/python3 "$ROOT/flow/damage.py" swap-labels "$GDS" "$D/swap-sh.gds" --cell "$CELL" 'SH[0]' 'SH[1]' > "$D/swap-sh.what" || exit 1
DRV=$(awk '$1 == "leaf" && / Z=Y\[i\]/ {sub(/^rotlay_sc__/, "", $3); print $3}' "$ROOT/macro/slice.txt")   # the leaf that drives Y
"$HERE/netcut.py" "$NET" "$D/cut-drv.spice" cut-leaf 'Y[3]' "$DRV" > "$D/cut-drv.what" || exit 1
"$HERE/netcut.py" "$NET" "$D/no-keeper.spice" drop-keepers > "$D/no-keeper.what" || exit 1
run() {  # case, args...
  local c=$1; shift
  local t=$(date +%s)
  "$HERE/check" --width "$W" --corner "$IMPL" --work "$D/$c" "$@" > "$D/$c.out" 2> "$D/$c.err"
  echo $? > "$D/$c.rc"; echo $(( $(date +%s) - t )) > "$D/$c.sec"
}
run swap-sh --gds "$D/swap-sh.gds" &
[ "$JOBS" -lt 2 ] && wait
run cut-drv --netlist "$D/cut-drv.spice" &
[ "$JOBS" -lt 3 ] && wait
run no-keeper --netlist "$D/no-keeper.spice" &
wait
ok=0
for c in swap-sh cut-drv no-keeper; do
  rc=$(cat "$D/$c.rc"); line=$(grep -m1 -E '^(PASS|FAIL)' "$D/$c.out")
  if [ "$rc" != 0 ] && [[ $line == FAIL* ]]; then echo "CAUGHT $c ($(cat "$D/$c.what" | head -c 120); $(cat "$D/$c.sec") s): $line"
  else echo "MISSED $c ($(cat "$D/$c.sec") s): rc=$rc $line"; ok=1; fi
done
echo "damage demo: $(( $(date +%s) - T0 )) s wall" >&2
exit $ok
