#!/bin/bash
# Each Liberty file must pass OpenSTA's read_liberty with no warning and no error.
# Usage: char/sta_check.sh [LIB...]   (default: lib/<library>__<corner>.lib of every library of
#        LIBRARIES (default: every row template's library, tech/sky130/stdcell*.txt) and every
#        Liberty corner of tech/sky130/corners.txt; a missing one fails)
# Prints PASS/FAIL per file; exit 0 only if all pass.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${STA_CHECK_WORK:-$root/build/char/sta}
mkdir -p "$work"
libs=("$@")
if [ ${#libs[@]} -eq 0 ]; then
  names=$(/usr/bin/python3 "$root/flow/corners.py" list --use liberty) || exit 2
  libraries=${LIBRARIES:-$(sed -n 's/^library[[:space:]]*\([^[:space:]#]*\).*/\1/p' "$root"/tech/sky130/stdcell*.txt | sort -u)}
  for l in $libraries; do for c in $names; do libs+=("$root/lib/${l}__$c.lib"); done; done
fi
rc=0
for lib in "${libs[@]}"; do
  if [ ! -f "$lib" ]; then echo "FAIL sta read_liberty $lib: no such file"; rc=1; continue; fi
  b=$(basename "$lib" .lib)
  printf 'read_liberty %s\nputs "rchar-cells [llength [get_lib_cells */*]]"\nexit\n' "$lib" > "$work/$b.tcl"
  sta -no_init -no_splash -exit "$work/$b.tcl" > "$work/$b.log" 2>&1
  st=$?
  n=$(grep -ciE 'warning|error' "$work/$b.log")
  cells=$(sed -n 's/^rchar-cells //p' "$work/$b.log")
  if [ $st -eq 0 ] && [ "$n" -eq 0 ] && [ -n "$cells" ] && [ "$cells" -gt 0 ]; then
    echo "PASS sta read_liberty $(basename "$lib"): $cells cells, no warnings"
  else
    echo "FAIL sta read_liberty $(basename "$lib"): exit $st, $n warning/error lines, cells '${cells}' (see $work/$b.log)"
    grep -iE 'warning|error' "$work/$b.log" | head -5
    rc=1
  fi
done
exit $rc
