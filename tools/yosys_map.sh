#!/usr/bin/env bash
# Usage: tools/yosys_map.sh DESIGN.v LIBRARY...
set -euo pipefail
design=${1:?usage: yosys_map.sh DESIGN.v LIBRARY...}
shift
[ $# -gt 0 ] || { echo "yosys map: no library given" >&2; exit 1; }
[ -f "$design" ] || { echo "yosys map: $design does not exist" >&2; exit 1; }
command -v yosys > /dev/null || { echo "yosys map: yosys is not on PATH" >&2; exit 1; }
top=$(basename "$design" .v)

# Yosys's abc can hang where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

failed=0
for library in "$@"; do
  if [ ! -f "$library" ]; then
    echo "yosys map: $library does not exist" >&2
    failed=1
    continue
  fi
  log=$(mktemp)
  status=0
  yosys -p "read_verilog $design; synth -top $top; abc -liberty $library; opt_clean; stat -liberty $library" \
    > "$log" 2>&1 || status=$?
  if [ $status -ne 0 ]; then
    grep -E 'ERROR|error' "$log" | head -5 >&2 || tail -5 "$log" >&2
    echo "yosys map: $library: yosys exited with status $status" >&2
    failed=1
  # abc's scorr prints this note on every combinational design; it is the only line let through.
  elif grep -n -E 'ERROR|^Warning|Warning:' "$log" | grep -v 'ABC: Warning: The network is combinational' >&2; then
    echo "yosys map: $library: yosys printed the warnings or errors above" >&2
    failed=1
  elif ! grep -q -E '^ +[0-9]+ +[0-9.]+ +cells$' "$log"; then
    echo "yosys map: $library: no cell count in the stat report" >&2
    failed=1
  else
    total=$(grep -E '^ +[0-9]+ +[0-9.]+ +cells$' "$log" | tail -1 | awk '{print $1 " cells, area " $2}')
    used=$(grep -E '^ +[0-9]+ +[0-9.]+ +[A-Za-z0-9]+_ASAP7_75t_[A-Z]+$' "$log" | awk '{print $3 " " $1}' | sort |
      awk '{printf "%s%s %s", (NR > 1 ? ", " : ""), $1, $2}')
    echo "yosys map: $library: $total ($used)"
  fi
  rm -f "$log"
done
exit $failed
