#!/bin/bash
# Shows that tests/verilog/run.sh fails on wrong models.  Each case copies the models to
# build/verilog/damage/<case>/, edits one of them (sed), runs run.sh --models on that cell
# and expects exit status 1.  The models in cells/ are never touched.
# Exit 0 only if every damaged model is caught (and the clean copy passes).
set -u -o pipefail
HERE=$(cd "$(dirname "$(readlink -f "$0")")" && pwd)
REPO=$(cd "$HERE/../.." && pwd)
D=$REPO/build/verilog/damage
rm -rf "$D"; mkdir -p "$D"
# case | cell | sed expression | what it does
CASES=(
"clean|rotlay_sc__mux2_1||no edit (must pass)"
"inv-as-buf|rotlay_sc__inv_1|s/not inv0 (Y, A);/buf inv0 (Y, A);/|inverter modelled as buffer"
"mux2-rows|rotlay_sc__mux2_1|s/^        ?  0  1  0  : 0;/        ?  0  1  0  : 1;/|one UDP row wrong (A1=0,S=1 gives 1)"
"mux2-no-x|rotlay_sc__mux2_1|/^    endtable/i\\        ?  ?  1  1  : 0;|S == S_B = 1 gives 0, not x"
"mux4-s1|rotlay_sc__mux4_1|s/^        ?  ?  ?  1  1  0    1  0    : 1;/        ?  ?  ?  1  1  0    0  1    : 1;/|A3 row selected by S1=0"
"einvp-pol|rotlay_sc__einvp_1|s/notif1 inv0 (Z, A, TE);/notif0 inv0 (Z, A, TE);/|enable polarity inverted"
"ebufn-noz|rotlay_sc__ebufn_1|s/bufif0 buf0 (Z, A, TE_B);/buf buf0 (Z, A);/|never high-impedance"
"bushold-strong|rotlay_sc__bushold_1|s/not (weak0, weak1) keep0 (A, X);/not keep0 (A, X);/|keeper as strong as a driver"
"bushold-pull|rotlay_sc__bushold_1|s/not (weak0, weak1) keep0/not (pull0, pull1) keep0/|keeper at pull strength, not weak"
"bushold-none|rotlay_sc__bushold_1|s/not (weak0, weak1) keep0 (A, X);//|no keeper"
"seldrv-xb|rotlay_sc__seldrv_1|s/not inv0 (X_B, A);/buf inv0 (X_B, A);/|X_B not inverted"
"tap-port|rotlay_sc__tap_1|s/^    VGND$/    VGND, VPB/|extra port (ports differ from the CDL)"
"dff-negedge|rotlay_sc__dff_1|s/(01)  ?  : ? :/(10)  ?  : ? :/|captures at the falling edge"
"lat-open-low|rotlay_sc__lat_1|s/^        ?  0   1   ?  : ? : -;/        1  0   1   ?  : ? : 1;/|closed latch takes D = 1"
"wckdrv-no-latch|rotlay_sc__wckdrv_1|s/and  and0  (WCK, CLK, en);/and  and0  (WCK, CLK, WE);/|WCK follows WE during the pulse"
"tie-hi-low|rotlay_sc__tie_1|s/assign HI = 1'b1;/assign HI = 1'b0;/|HI gives 0"
"einvd-pol|rotlay_sc__einvd_1|s/and  and0 (pull_down, E, A);/and  and0 (pull_down, E, ~A);/|read port does not invert"
"dfrtp-sync|rotlay_sc__dfrtp_1|s/^        ?   ?    0   ?  : ? : 0;/        ?  (01)  0   ?  : ? : 0;/|reset only at a rising edge (synchronous)"
"dfstp-release|rotlay_sc__dfstp_1|s/^        ?   b  (?1)  ?  : ? : -;/        ?   b  (?1)  ?  : ? : 0;/|the release of SET_B clears Q"
)
all=0
for row in "${CASES[@]}"; do
  IFS='|' read -r name cell expr what <<< "$row"
  w=$D/$name; mkdir -p "$w"
  for f in "$REPO"/cells/*/*.v; do cp "$f" "$w/"; done
  [ -n "$expr" ] && sed -i "$expr" "$w/$cell.v"
  if [ -n "$expr" ] && cmp -s "$w/$cell.v" "$(ls "$REPO"/cells/*/"$cell.v")"; then
    echo "ERROR $name: the edit changed nothing"; all=1; continue; fi
  "$HERE/run.sh" --models "$w" "$cell" > "$w/run.txt" 2>&1; rc=$?
  first=$(grep -m1 '^FAIL' "$w/run.txt")
  if [ "$name" = clean ]; then
    if [ $rc = 0 ]; then echo "ok   $name ($what): run.sh exit 0"; else echo "BAD  $name: clean copy fails: $first"; all=1; fi
  elif [ $rc = 1 ]; then echo "ok   $name ($what): caught: $first"
  else echo "BAD  $name ($what): NOT caught (exit $rc)"; all=1; fi
done
exit $all
