# Shell side of the corner table (tech/sky130/corners.txt), sourced by bash scripts:
#   . "$ROOT/flow/corners.sh"
# Every function calls flow/corners.py (the one reader); on a bad table it prints its
# `file:line: message` on stderr and returns 2: callers write X=$(corner_one impl) || exit 2.
_CORNERS_PY=$(dirname "${BASH_SOURCE[0]}")/corners.py

# corners_list USE [FIELD[,FIELD]]: one corner per line (fields tab-separated), table order
corners_list() {
  local out
  out=$(/usr/bin/python3 "$_CORNERS_PY" list --use "$1" --field "${2:-name}") || return 2
  [ -n "$out" ] && printf '%s\n' "$out"
  return 0
}

# corner_one USE [FIELD]: the single corner with USE (impl)
corner_one() {
  /usr/bin/python3 "$_CORNERS_PY" one "$1" --field "${2:-name}" || return 2
}

# corner_libs PATTERN USE...: "short=FILE short=FILE ..." for the corners having every USE,
# FILE = PATTERN with %s replaced by the corner name (e.g. lib/rotlay_sc__%s.lib)
corner_libs() {
  local pat=$1 s n out="" args=(); shift
  for u in "$@"; do args+=(--use "$u"); done
  local rows
  rows=$(/usr/bin/python3 "$_CORNERS_PY" list "${args[@]}" --field short,name) || return 2
  while IFS=$'\t' read -r s n; do
    [ -n "$s" ] && out+="$s=$(printf "$pat" "$n") "
  done <<< "$rows"
  echo "${out% }"
}
