#!/usr/bin/env bash
# Runs every script in tcl/ that has a golden .ok beside it and compares the output with it.
set -euo pipefail
cd "$(dirname "$0")/.."
command -v sta > /dev/null || { echo "sta regression: sta is not on PATH" >&2; exit 1; }

shopt -s nullglob
goldens=(tcl/*.ok)
[ ${#goldens[@]} -gt 0 ] || { echo "sta regression: tcl/ holds no .ok file" >&2; exit 1; }

mkdir -p build/sta
failed=0
for golden in "${goldens[@]}"; do
  name=$(basename "$golden" .ok)
  log=build/sta/$name.log
  status=0
  sta -no_init -no_splash -exit "tcl/$name.tcl" > "$log" 2>&1 || status=$?

  if [ $status -ne 0 ]; then
    tail -n 20 "$log" >&2
    echo "sta regression: $name: sta exited with status $status (output in $log)" >&2
    failed=1
  elif grep -n -E 'Warning|Error' "$log" >&2; then
    echo "sta regression: $name: sta printed the warnings or errors above (output in $log)" >&2
    failed=1
  elif ! diff -u "$golden" "$log" >&2; then
    echo "sta regression: $name: $log differs from $golden" >&2
    failed=1
  else
    echo "sta regression: $name: pass"
  fi
done
exit $failed
