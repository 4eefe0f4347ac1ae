#!/bin/bash
# OpenSTA check of the macro Liberty files (macro/char/README.md).
#   macro/char/sta_check.sh [--width W] [LIB ...]
#                 default: lib/rotlay_dp<W>__<corner>.lib (W = 8) of every corner with the
#                 use macro-liberty in tech/sky130/corners.txt (a missing one fails)
# Per file: read_liberty must print no warning or error; the tiny design macro/char/sta_top.v
# (one rotlay_dp<W> between ports) must link; with a virtual clock, input/output delays and a
# 10 fF load, report_checks must give a path through u_dp (A*, S/SH and OE_N startpoints are
# each required, and an A0[0]->Y[5] path must exist).
# Prints "PASS sta <file>: ..." or "FAIL sta <file>: ..."; exit 0 only when all pass.
set -u -o pipefail
HERE=$(cd "$(dirname "$(readlink -f "$0")")" && pwd)
ROOT=$(dirname "$(dirname "$HERE")")
W=$ROOT/build/mchar_sta
BITS=8
if [ "${1:-}" = --width ]; then BITS=$2; shift 2; fi
mkdir -p "$W"
if [ $# = 0 ]; then
  names=$(/usr/bin/python3 "$ROOT/flow/corners.py" list --use macro-liberty) || exit 2
  for c in $names; do set -- "$@" "$ROOT/lib/rotlay_dp${BITS}__$c.lib"; done
fi
sed "s/@W@-1/$((BITS - 1))/g; s/@W@/$BITS/g" "$HERE/sta_top.v" > "$W/sta_top$BITS.v"   # OpenSTA reads no expression in a range
rc=0
for lib in "$@"; do
  if [ ! -f "$lib" ]; then echo "FAIL sta $(basename "$lib" .lib): no such file"; rc=1; continue; fi
  lib=$(realpath "$lib"); b=$(basename "$lib" .lib)
  t0=$(date +%s%3N)
  cat > "$W/$b.tcl" <<TCL
read_liberty $lib
read_verilog $W/sta_top$BITS.v
link_design rotlay_dp${BITS}_sta_top
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -path_delay max -digits 3
report_checks -from [get_ports {a0[0]}] -to [get_ports {y[5]}] -path_delay max -digits 3
report_checks -from [get_ports {s[1]}] -path_delay max -digits 3
report_checks -from [get_ports {sh[2]}] -path_delay max -digits 3
report_checks -from [get_ports {oe_n}] -path_delay max -digits 3
report_checks -path_delay min -digits 3
exit
TCL
  printf 'read_liberty %s\nexit\n' "$lib" > "$W/$b.read.tcl"
  sta -no_init -no_splash -exit "$W/$b.read.tcl" > "$W/$b.read.log" 2>&1
  nwarn=$(grep -c -i -E '^(warning|error)' "$W/$b.read.log")
  sta -no_init -no_splash -exit "$W/$b.tcl" > "$W/$b.log" 2>&1
  src=$?
  t1=$(date +%s%3N)
  nall=$(grep -c -i -E '^(warning|error)' "$W/$b.log")
  npath=$(grep -c 'u_dp/Y\[' "$W/$b.log")
  worst=$(grep -m1 -E 'slack' "$W/$b.log" | awk '{print $1}')
  arr=$(grep -m1 'data arrival time' "$W/$b.log" | awk '{print $1}')
  miss=""
  for sp in 'a0\[0\]' 's\[1\]' 'sh\[2\]' 'oe_n'; do grep -q "^Startpoint: $sp " "$W/$b.log" || miss="$miss $sp"; done
  grep -q '^Endpoint: y\[5\]' "$W/$b.log" || miss="$miss y[5]"
  if [ $src -ne 0 ] || [ "$nwarn" -ne 0 ] || [ "$nall" -ne 0 ] || [ "$npath" -lt 6 ] || [ -n "$miss" ]; then
    echo "FAIL sta $b: exit $src, $nwarn warnings/errors reading the Liberty ($nall in all), $npath paths through u_dp, missing:${miss:- none} (see $W/$b.log)"
    grep -i -E '^(warning|error)' "$W/$b.log" | head -3 | sed 's/^/    /'
    rc=1
  else
    echo "PASS sta $b: read_liberty clean, linked, $npath reported paths through u_dp; worst max arrival $arr ns, slack $worst ns at 20 ns ($((t1-t0)) ms)"
  fi
done
exit $rc
