#!/usr/bin/env bash
# Typical views of the whole first list at every corner, then their sign-off by flavour.
set -euo pipefail
cd "$(dirname "$0")/.."
build=${BUILD:-build/full}
jobs=${JOBS:-$(nproc)}

cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build build/cmake -j "$jobs" --target racorr > /dev/null
status=0
./build/cmake/racorr char --kit asap7 --cells cells/nt.txt --flavours R,L,SL --vdd-steps 6 --temp 25,75,125 \
  --views typical --jobs "$jobs" --build "$build" \
  --signoff-dir "$build/signoff" || status=$?

# Rebuilt compares the CI samples and faults rebuild the CI sample, so neither reads this run.
reports=()
for flavour in R L SL; do
  [ -f "$build/signoff/corners_$flavour.toml" ] || continue
  signoff run signoff/racorr.toml -D flavour=$flavour -D corners_dir="$build/signoff" \
    --only lock,liberty,logic,arcs,reference | tee "$build/signoff_$flavour.txt" || status=$?
  mkdir -p "$build/report/signoff_$flavour"
  cp build/signoff/racorr-$flavour/report.json "$build/report/signoff_$flavour/report.json"
  reports+=("$build/report/signoff_$flavour/report.json")
done
python3 tools/run_report.py --char "$build/report/char.tsv" --arcs "$build/report/arcs.tsv" --signoff "${reports[@]}" \
  --command "tools/full_run.sh" --commit "$(git rev-parse --short HEAD)" > "$build/report/summary.md"
cat "$build/report/summary.md"
exit $status
