#!/bin/bash
# Verilog model tests of the leaf cells of every library (Icarus).  See tests/verilog/README.md.
#
#   tests/verilog/run.sh [--models DIR] [CELL ...]
#
# For every cell (default: every model cells/*/<library>__<cell>.v; each must have a
# reference function in tests/verilog/spec.py):
#   1. the model compiles alone with iverilog -g2012, with and without USE_POWER_PINS,
#      and with -gspecify (the specify block is parsed);
#   2. its ports equal the ports of the CDL (cells/<f>/<cell>.cdl) when USE_POWER_PINS is set;
#   3. the exhaustive bench (gen_bench.py, or tb_bushold.v) passes, with and without
#      USE_POWER_PINS;
# and all models compile together (no name clashes).  --models DIR takes the models
# from DIR/<cell>.v instead of cells/<f>/<cell>.v (used to show that a wrong model fails).
# Output goes to build/verilog/.  Exit status 0 only if every check passes.
set -u -o pipefail
HERE=$(cd "$(dirname "$(readlink -f "$0")")" && pwd)
REPO=$(cd "$HERE/../.." && pwd)
OUT=$REPO/build/verilog
MODELS=""
CELLS=()
while [ $# -gt 0 ]; do
  case $1 in
    --models) MODELS=$(realpath "$2"); shift 2;;
    -h|--help) sed -n '2,16p' "$0" | sed 's/^# \{0,1\}//'; exit 0;;
    -*) echo "run.sh: unknown option $1" >&2; exit 2;;
    *) CELLS+=("$1"); shift;;
  esac
done
PY=/usr/bin/python3
[ ${#CELLS[@]} -gt 0 ] || mapfile -t CELLS < <(cd "$HERE" && $PY -c 'import spec; print("\n".join(spec.all_cells()))')
mkdir -p "$OUT"
fails=0; npass=0
model() {  # model file of a cell (<library>__<function>_<drive>)
  local c=$1 f=${1#*__}; f=${f%_*}
  if [ -n "$MODELS" ]; then echo "$MODELS/$c.v"; else echo "$REPO/cells/$f/$c.v"; fi
}
cdl() { local f=${1#*__}; f=${f%_*}; echo "$REPO/cells/$f/$1.cdl"; }
report() { echo "$1"; [[ $1 == PASS* ]] && npass=$((npass+1)) || fails=$((fails+1)); }

t0=$(date +%s%3N)
for c in "${CELLS[@]}"; do
  m=$(model "$c"); w=$OUT/$c; mkdir -p "$w"
  if [ ! -f "$m" ]; then report "FAIL verilog $c: no model $m"; continue; fi
  if ! $PY -c 'import sys; sys.path.insert(0, sys.argv[1]); import spec; sys.exit(not spec.known(sys.argv[2]))' "$HERE" "$c"; then
    report "FAIL verilog $c: no reference function in tests/verilog/spec.py"; continue; fi
  ok=1
  for mode in plain power specify; do
    case $mode in plain) fl="";; power) fl="-DUSE_POWER_PINS";; specify) fl="-gspecify";; esac
    if ! iverilog -g2012 -Ttyp $fl -o "$w/compile_$mode.vvp" "$m" > "$w/compile_$mode.log" 2>&1; then
      report "FAIL verilog-compile $c ($mode): $(grep -m1 -i error "$w/compile_$mode.log")"; ok=0
    fi
  done
  [ $ok = 1 ] && report "PASS verilog-compile $c: plain, USE_POWER_PINS, -gspecify"
  # ports of the model (USE_POWER_PINS) against the CDL
  pm=$($PY - "$m" "$c" "$(cdl "$c")" <<'PY'
import re, sys
src, cell, cdlf = sys.argv[1:]
t = open(src).read()
t = re.sub(r"//[^\n]*", "", t)
m = re.search(r"module\s+%s\s*\((.*?)\);" % re.escape(cell), t, re.S)
if not m:
    print("FAIL no module %s" % cell); sys.exit()
body = re.sub(r"`(ifdef|endif|else)\b\s*\w*", " ", m.group(1))
vports = sorted(p for p in re.split(r"[\s,]+", body) if p)
try:
    cp = None
    for l in open(cdlf):
        w = l.split()
        if len(w) > 1 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            cp = w[2:]
    if cp is None:
        print("FAIL no .SUBCKT %s in %s" % (cell, cdlf)); sys.exit()
except OSError:
    print("FAIL no CDL %s" % cdlf); sys.exit()
if cp != sorted(cp):
    print("FAIL CDL ports not in alphabetical order: %s" % " ".join(cp)); sys.exit()
if vports != sorted(cp):
    print("FAIL model ports %s != CDL ports %s" % (" ".join(vports), " ".join(cp))); sys.exit()
print("PASS %s" % " ".join(vports))
PY
)
  if [[ $pm == PASS* ]]; then report "PASS verilog-ports $c: ${pm#PASS }"; else report "FAIL verilog-ports $c: ${pm#FAIL }"; fi
  # exhaustive bench
  tb=$($PY -c 'import sys; sys.path.insert(0, sys.argv[1]); import spec; print(spec.own_bench(sys.argv[2]))' "$HERE" "$c")
  tbdef=""
  if [ -n "$tb" ]; then tb=$HERE/$tb; tbdef="-DCELL=$c"
  else tb=$w/tb_$c.v; $PY "$HERE/gen_bench.py" "$c" "$tb" || { report "FAIL verilog $c: gen_bench"; continue; }; fi
  for mode in plain power; do
    fl=""; [ $mode = power ] && fl="-DUSE_POWER_PINS"
    if ! iverilog -g2012 -Ttyp $fl $tbdef -o "$w/tb_$mode.vvp" "$tb" "$m" > "$w/tb_$mode.log" 2>&1; then
      report "FAIL verilog $c ($mode): bench does not compile: $(grep -m1 -i error "$w/tb_$mode.log")"; continue; fi
    vvp -n "$w/tb_$mode.vvp" > "$w/sim_$mode.log" 2>&1
    grep '^FAIL' "$w/sim_$mode.log" | head -5
    line=$(grep -E '^(PASS|FAIL) verilog' "$w/sim_$mode.log" | tail -1)
    if [[ $line == PASS* ]] && ! grep -q '^FAIL' "$w/sim_$mode.log"; then report "$line ($mode)"
    else report "FAIL verilog $c ($mode): ${line:-no verdict, see $w/sim_$mode.log}"; fi
  done
done
# all models together (name clashes of modules / UDPs)
all=(); for c in "${CELLS[@]}"; do m=$(model "$c"); [ -f "$m" ] && all+=("$m"); done
for fl in "" "-DUSE_POWER_PINS"; do
  if iverilog -g2012 -Ttyp $fl -o "$OUT/all.vvp" "${all[@]}" > "$OUT/all.log" 2>&1; then
    report "PASS verilog-compile all ${#all[@]} models together ${fl:-(no power pins)}"
  else report "FAIL verilog-compile all models together $fl: $(grep -m1 -i error "$OUT/all.log")"; fi
done
t1=$(date +%s%3N)
if [ $fails = 0 ]; then echo "PASS tests/verilog: $npass checks, ${#CELLS[@]} cells, $((t1-t0)) ms"; exit 0
else echo "FAIL tests/verilog: $fails of $((fails+npass)) checks failed"; exit 1; fi
