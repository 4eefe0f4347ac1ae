#!/bin/bash
# compare/scripts/extract.sh GDS CELL OUT.spice WORKDIR
# Magic (kit magicrc) runs scripts/extract.tcl; flow/rc_conserve.py and flow/cap_check.py
# make and check its capacitance (once per net); then the .subckt line must carry
# VPWR, VGND and every signal port of the macro (A0..A3, S, SH, OE_N, Y bits).
set -eu -o pipefail
HERE=$(dirname "$(readlink -f "$0")")
GDS=$(realpath "$1"); CELL=$2; OUT=$(realpath -m "$3"); WORK=$(realpath -m "$4"); W=${5:-8}
rm -rf "$WORK"; mkdir -p "$WORK" "$(dirname "$OUT")"; rm -f "$OUT"
t0=$(date +%s)
( cd "$WORK" && X_GDS=$GDS X_CELL=$CELL X_OUT=$WORK/raw.spice X_OUT_C=$WORK/conly.spice X_WORK=$WORK \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$HERE/extract.tcl" < /dev/null > "$WORK/magic.log" 2>&1 )
t1=$(date +%s)
[ -s "$WORK/raw.spice" ] || { echo "FAIL extract $CELL: no netlist (see $WORK/magic.log)"; exit 1; }
# Magic's RC netlist counts coupling capacitance twice (extresist, Magic issue #550): its
# capacitors are replaced by the C-only netlist's, spread over the resistor network, and
# every net's total must then equal the C-only one (flow/README.md).
FLOW=$(cd "$HERE/../../flow" && pwd)
ALIAS=(); [ -s "$WORK/$CELL.al" ] && ALIAS=(--aliases "$WORK/$CELL.al")
/usr/bin/python3 "$FLOW/rc_conserve.py" "$WORK/raw.spice" "$WORK/conly.spice" "$OUT" "${ALIAS[@]}" --cell "$CELL" \
  > "$WORK/rc_conserve.txt" 2>&1 || { echo "FAIL extract $CELL: $(head -c 300 "$WORK/rc_conserve.txt")"; rm -f "$OUT"; exit 1; }
caps=$(/usr/bin/python3 "$FLOW/cap_check.py" "$OUT" "$WORK/conly.spice" "${ALIAS[@]}" --cell "$CELL") ||
  { echo "$caps"; rm -f "$OUT"; exit 1; }
have=" $(awk -v c="$CELL" 'BEGIN{IGNORECASE=1} $1==".subckt" && $2==c {p=1} p {for(i=(($1==".subckt")?3:2);i<=NF;i++) if ($i!="+") print $i} p && !/^\+/ && $1!=".subckt" {exit}' "$OUT" | tr '\n' ' ') "
missing=""
for p in VPWR VGND OE_N S[0] S[1] SH[0] SH[1] SH[2]; do [[ "$have" == *" $p "* ]] || missing="$missing $p"; done
for ((i=0;i<W;i++)); do for b in A0 A1 A2 A3 Y; do [[ "$have" == *" $b[$i] "* ]] || missing="$missing $b[$i]"; done; done
# Diode units: Magic (like the kit's own cell SPICE) writes a junction diode's area in pm^2
# and its perimeter in pm (area=4.347e+11 perim=2.64e+06 for hd's diode_2), values meant
# for a deck with `.option scale=1e-6`.  The combined models take um^2 and um without a
# scale (as the MOSFETs' w and l here), so the antenna diode of diode_2 became a 0.43 m^2
# junction that pulled its net to ground (0.86 mA at 1.8 V).  Rescale to um^2 / um.
ndio=$(/usr/bin/python3 - "$OUT" <<'PY'
import re, sys
path = sys.argv[1]
text = open(path).read()
n = 0
def fix(m):
    global n
    line = m.group(0)
    a = re.search(r'\barea=([0-9.eE+-]+)', line)
    if not a or float(a.group(1)) < 1e6:       # already in um^2 (a diode of 1e6 um^2 does not exist here)
        return line
    n += 1
    line = re.sub(r'\barea=([0-9.eE+-]+)', lambda x: 'area=%.6g' % (float(x.group(1)) * 1e-12), line)
    return re.sub(r'\bperim=([0-9.eE+-]+)', lambda x: 'perim=%.6g' % (float(x.group(1)) * 1e-6), line)
text = re.sub(r'^X\S*\s.*\bsky130_fd_pr__diode_\S+.*$', fix, text, flags=re.M)
open(path, 'w').write(text)
print(n)
PY
)
nx=$(grep -c '^X' "$OUT" || true); nr=$(grep -c '^R' "$OUT" || true); nc=$(grep -c '^C' "$OUT" || true)
if [ -n "$missing" ]; then echo "FAIL extract $CELL: ports missing:$missing"; exit 1; fi
echo "PASS extract $CELL: $nx devices, $nr R, $nc C (per net = C-only), all ports; $ndio diode(s) rescaled from pm^2/pm to um^2/um; $((t1-t0)) s -> $OUT"
