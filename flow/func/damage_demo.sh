#!/bin/bash
# Shows that flow/func/check fails on damaged cells.  Every case writes its damaged copy
# under build/func/damage/<case>/ (never in cells/ or build/cells/), runs check on it and
# expects exit status 1; the clean cell must pass.  A case whose GDS is not built fails
# (nothing is skipped).  Exit 0 only if every case behaved as expected.
#
#   flow/func/damage_demo.sh [CASE ...]
set -u -o pipefail
HERE=$(cd "$(dirname "$(readlink -f "$0")")" && pwd)
REPO=$(cd "$HERE/../.." && pwd)
PY=/usr/bin/python3
CK=$HERE/check
D=$REPO/build/func/damage
G=$REPO/build/cells
mkdir -p "$D"
# single-corner cases run at the impl corner of tech/sky130/corners.txt (tt)
IMPL=$($PY "$REPO/flow/corners.py" one impl --field short) || exit 2
bad=0
want=("$@")
run_case() {  # name expect(pass|fail) corner description -- check args...
  local name=$1 expect=$2 corner=$3 what=$4; shift 5
  local w=$D/$name
  "$CK" "$@" --corner "$corner" --work "$w/func" --quiet > "$w/check.txt" 2> "$w/check.err"; local rc=$?
  local first; first=$(grep -m1 '^FAIL' "$w/check.txt" || true)
  if [ $expect = pass ]; then
    if [ $rc = 0 ]; then echo "ok   $name ($what): PASS as expected"; else echo "BAD  $name ($what): clean cell fails: $first"; bad=1; fi
  else
    if [ $rc = 1 ] && [ -n "$first" ]; then echo "ok   $name ($what): caught: $first"
    else echo "BAD  $name ($what): NOT caught (exit $rc)"; bad=1; fi
  fi
}
sel() { [ ${#want[@]} = 0 ] || [[ " ${want[*]} " == *" $1 "* ]]; }
prep() { sel "$1" || return 1; rm -rf "$D/$1"; mkdir -p "$D/$1"; }
# a case whose cell is not built is a failure, not a skip: the gate builds every cell first
have() { [ -f "$G/$1.gds" ] || { echo "BAD  $2: no build/cells/$1.gds (make cells first)"; bad=1; return 1; }; }
rc_net() {  # extracted RC netlist of a clean cell, made once per cell under build/func/damage/_rc
  local c=$1; mkdir -p "$D/_rc"
  [ -s "$D/_rc/$c.spice" ] || "$REPO/flow/extract_rc" "$c" "$G/$c.gds" "$D/_rc/$c.spice" --work "$D/_rc/ex_$c" > /dev/null
  echo "$D/_rc/$c.spice"
}
dmg() { $PY "$REPO/flow/damage.py" "$@" > /dev/null; }
net() { $PY "$HERE/netdamage.py" "$@" > /dev/null; }

# --- GDS damage (flow/damage.py), extracted by check itself ---------------------------------
if have rotlay_sc__mux2_1 mux2-swap-A0-S; then
  if prep mux2-clean; then
    run_case mux2-clean pass all "clean mux2_1" -- rotlay_sc__mux2_1 --gds "$G/rotlay_sc__mux2_1.gds"
  fi
  if prep mux2-swap-A0-S; then
    dmg swap-labels "$G/rotlay_sc__mux2_1.gds" "$D/mux2-swap-A0-S/x.gds" --cell rotlay_sc__mux2_1 A0 S
    run_case mux2-swap-A0-S fail all "labels A0 and S exchanged" -- rotlay_sc__mux2_1 --gds "$D/mux2-swap-A0-S/x.gds"
  fi
fi
if have rotlay_sc__inv_1 inv-swap-A-Y; then
  if prep inv-swap-A-Y; then
    dmg swap-labels "$G/rotlay_sc__inv_1.gds" "$D/inv-swap-A-Y/x.gds" --cell rotlay_sc__inv_1 A Y
    run_case inv-swap-A-Y fail "$IMPL" "labels A and Y exchanged" -- rotlay_sc__inv_1 --gds "$D/inv-swap-A-Y/x.gds"
  fi
fi
if have rotlay_sc__tap_1 tap-no-ntap; then
  if prep tap-clean; then
    run_case tap-clean pass "$IMPL" "clean tap_1" -- rotlay_sc__tap_1
  fi
  for nm in no-ntap no-ptap; do
    prep tap-$nm || continue
    # every licon of the n tap (in the nwell) or of the p tap (outside it)
    pts=$($PY - "$G/rotlay_sc__tap_1.gds" $nm <<'PY'
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); c = ly.cell("rotlay_sc__tap_1")
nw = db.Region(c.begin_shapes_rec(ly.layer(64, 20)))
for s in c.shapes(ly.layer(66, 44)).each():
    b = s.dbox; inside = not (db.Region(s.box) & nw).is_empty()
    if inside == (sys.argv[2] == "no-ntap"):
        print("%g,%g" % (b.center().x, b.center().y))
PY
)
    cp "$G/rotlay_sc__tap_1.gds" "$D/tap-$nm/x.gds"
    for p in $pts; do dmg remove-contact "$D/tap-$nm/x.gds" "$D/tap-$nm/y.gds" --cell rotlay_sc__tap_1 --at "$p" && mv "$D/tap-$nm/y.gds" "$D/tap-$nm/x.gds"; done
    run_case tap-$nm fail "$IMPL" "all licons of the ${nm#no-} removed ($(echo $pts | wc -w) cuts)" -- rotlay_sc__tap_1 --gds "$D/tap-$nm/x.gds"
  done
  if prep tap-short; then
    net "$(rc_net rotlay_sc__tap_1)" "$D/tap-short/x.spice" add-r VPWR VGND 1e8
    run_case tap-short fail "$IMPL" "100 Mohm VPWR-VGND added to the netlist" -- rotlay_sc__tap_1 --netlist "$D/tap-short/x.spice"
  fi
fi

# --- netlist damage (hand-edited copy of the extracted netlist) ----------------------------
if have rotlay_sc__inv_1 inv-ports; then
  if prep inv-ports; then
    net "$(rc_net rotlay_sc__inv_1)" "$D/inv-ports/x.spice" swap-nets VPWR VGND
    run_case inv-ports fail "$IMPL" "nets VPWR and VGND exchanged inside the netlist" -- rotlay_sc__inv_1 --netlist "$D/inv-ports/x.spice"
  fi
fi
if have rotlay_sc__einvp_1 einvp-always-on; then
  if prep einvp-always-on; then
    net "$(rc_net rotlay_sc__einvp_1)" "$D/einvp-always-on/x.spice" tie-gate TE --to VPWR --model nfet
    run_case einvp-always-on fail "$IMPL" "nfets gated by TE tied on: pulls Z low when disabled" -- rotlay_sc__einvp_1 --netlist "$D/einvp-always-on/x.spice"
  fi
fi
if have rotlay_sc__ebufn_1 ebufn-pfet-on; then
  if prep ebufn-pfet-on; then
    net "$(rc_net rotlay_sc__ebufn_1)" "$D/ebufn-pfet-on/x.spice" tie-gate TE_B --to VGND --model pfet
    run_case ebufn-pfet-on fail "$IMPL" "pfet gated by TE_B tied on" -- rotlay_sc__ebufn_1 --netlist "$D/ebufn-pfet-on/x.spice"
  fi
fi
if have rotlay_sc__bushold_1 bushold-no-keeper; then
  if prep bushold-no-keeper; then
    net "$(rc_net rotlay_sc__bushold_1)" "$D/bushold-no-keeper/x.spice" drop-devices --w 0.42
    run_case bushold-no-keeper fail all "keeper stacks (w=0.42) deleted: A only keeps its charge" -- rotlay_sc__bushold_1 --netlist "$D/bushold-no-keeper/x.spice"
  fi
fi
if have rotlay_sc__spacer_1 spacer-short; then
  if prep spacer-short; then
    net "$(rc_net rotlay_sc__spacer_1)" "$D/spacer-short/x.spice" add-r VPB VNB 1e8
    run_case spacer-short fail "$IMPL" "100 Mohm VPB-VNB added to the netlist" -- rotlay_sc__spacer_1 --netlist "$D/spacer-short/x.spice"
  fi
fi
if have rotlay_sc__seldrv_1 seldrv-xb; then
  if prep seldrv-xb; then
    net "$(rc_net rotlay_sc__seldrv_1)" "$D/seldrv-xb/x.spice" swap-nets X X_B
    run_case seldrv-xb fail "$IMPL" "nets X and X_B exchanged inside the netlist" -- rotlay_sc__seldrv_1 --netlist "$D/seldrv-xb/x.spice"
  fi
fi

# --- sequential cells and the decap ---------------------------------------------------------
# cuts CASE CELL NET...: every diffusion contact of each NET removed (the generator's cut report
# says where), so the node is cut from the devices it joins
cuts() {
  local name=$1 c=$2; shift 2
  local g=$D/$name/x.gds n k
  cp "$G/$c.gds" "$g"
  for n in "$@"; do
    for k in 0 1; do
      $PY "$REPO/flow/damage_cuts.py" "$g" "${g%.gds}_tmp.gds" --cell "$c" --report "$REPO/reports/cuts/$c.txt" \
        --net "$n" --kind "licon1 diff" --index $k --delete all > /dev/null 2>&1 && mv "${g%.gds}_tmp.gds" "$g"
    done
  done
  echo "$g"
}
# restick CASE CELL SED: the cell rebuilt by rotlay from a copy of its stick file edited by SED
# (a design error, not a layout one); the order line is taken from the solver's message; its cut
# report goes beside it (not over the committed reports/cuts)
restick() {
  local name=$1 c=$2 expr=$3 f=${2#rotlay_sc__}; f=${f%_*}
  local w=$D/$name/stick o
  mkdir -p "$w"
  # every order goes (a library's own order, rotlay_sd:order, names the devices the edit changes)
  sed -e "$expr" -e '/^order /d' -e '/^rotlay_[a-z]*:order /d' "$REPO/cells/$f/$c.stick" > "$w/$c.stick"
  o=$("$REPO/build/cmake/rotlay" cell "$w/$c.stick" --out "$w" --reports "$w" 2>&1 | sed -n "s/.*gives '\(order [^']*\)'.*/\1/p")
  sed -i "/^cell /a $o" "$w/$c.stick"
  "$REPO/build/cmake/rotlay" cell "$w/$c.stick" --out "$w" --reports "$w" > "$w/rotlay.log" 2>&1 || { echo "BAD  $name: damaged stick does not build"; bad=1; return 1; }
  echo "$w/$c.gds"
}
if have rotlay_sc__dff_1 dff-clocks-swapped; then
  if prep dff-clocks-swapped && g=$(restick dff-clocks-swapped rotlay_sc__dff_1 \
       's/^device MN7 n ck /device MN7 n ckb /; s/^device MP7 p ckb /device MP7 p ck /; s/^device MN9 n ckb /device MN9 n ck /; s/^device MP9 p ck /device MP9 p ckb /'); then
    run_case dff-clocks-swapped fail all "slave transmission gate and keeper on the master's clock phases" -- rotlay_sc__dff_1 --gds "$g"
  fi
  if prep dff-cut-master; then
    run_case dff-cut-master fail all "master node m cut (its diffusion contacts removed)" -- rotlay_sc__dff_1 --gds "$(cuts dff-cut-master rotlay_sc__dff_1 m)"
  fi
fi
# the reset (set) of only one latch: its NAND in the other latch made an inverter again
if have rotlay_sc__dfrtp_1 dfrtp-reset-slave-only; then
  if prep dfrtp-reset-slave-only && g=$(restick dfrtp-reset-slave-only rotlay_sc__dfrtp_1 \
       '/^device M[NP]12 /d; s/^device MN6 n mb fn0 fn2 /device MN6 n mb fn0 VGND /'); then
    run_case dfrtp-reset-slave-only fail all "the master keeper without RESET_B: the reset reaches the slave only" -- rotlay_sc__dfrtp_1 --gds "$g"
  fi
  if prep dfrtp-reset-master-only && g=$(restick dfrtp-reset-master-only rotlay_sc__dfrtp_1 \
       '/^device M[NP]13 /d; s/^device MN8 n s sb nn /device MN8 n s sb VGND /'); then
    run_case dfrtp-reset-master-only fail all "the slave's NAND without RESET_B: the reset reaches the master only" -- rotlay_sc__dfrtp_1 --gds "$g"
  fi
fi
if have rotlay_sc__dfstp_1 dfstp-set-master-only; then
  if prep dfstp-set-master-only && g=$(restick dfstp-set-master-only rotlay_sc__dfstp_1 \
       '/^device MN13 /d; /^device MP1[34] /d; s/^device MN10 n sb fn1 fn2 /device MN10 n sb s fn2 /'); then
    run_case dfstp-set-master-only fail all "the slave keeper without SET_B: the set reaches the master only" -- rotlay_sc__dfstp_1 --gds "$g"
  fi
fi
if have rotlay_sc__lat_1 lat-cut-store; then
  if prep lat-cut-store; then
    run_case lat-cut-store fail all "storage node m cut (its diffusion contacts removed)" -- rotlay_sc__lat_1 --gds "$(cuts lat-cut-store rotlay_sc__lat_1 m)"
  fi
fi
if have rotlay_sc__wckdrv_1 wckdrv-cut-enable; then
  if prep wckdrv-cut-enable; then
    run_case wckdrv-cut-enable fail all "latched enable e cut (its diffusion contacts removed)" -- rotlay_sc__wckdrv_1 --gds "$(cuts wckdrv-cut-enable rotlay_sc__wckdrv_1 e)"
  fi
fi
if have rotlay_sc__decap_7 decap-tie-cut; then
  if prep decap-tie-cut; then
    run_case decap-tie-cut fail "$IMPL" "tie output hi_g cut from the pfet that drives it: capacitor gates float" -- rotlay_sc__decap_7 --gds "$(cuts decap-tie-cut rotlay_sc__decap_7 hi_g)"
  fi
fi
exit $bad
