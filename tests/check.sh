#!/usr/bin/env bash
# Builds, runs the unit tests, characterises the CI sample afresh and signs it off.
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s)
jobs=$(nproc)
part() { echo "check: $1 from $(( $(date +%s) - start )) s"; }

# BUILD
mkdir -p build
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > build/cmake.txt 2>&1 || { cat build/cmake.txt; exit 1; }
cmake --build build/cmake -j "$jobs" > build/make.txt 2>&1 || { tail -50 build/make.txt; exit 1; }

# UNIT TESTS
part "unit tests"
# Cases named KnownMiss are listed misses: they run and print, and do not gate.
./build/cmake/racorr_tests --gtest_filter='-*KnownMiss*' --gtest_brief=1 --gtest_output=json:build/unit.json
python3 -m unittest discover -s tests/unit -p 'test_*.py'
echo "Listed misses (not gating):"
./build/cmake/racorr_tests --gtest_filter='*KnownMiss*' --gtest_brief=1 || true

# STA REGRESSION
part "sta regression"
bash tcl/regression.sh

# RUN INTEGRITY
part "run integrity"
# Two runs on one build folder, a stop by SIGINT, the resume from the cache and a later run on
# fewer corners, on INVx1 (R) in a folder of its own.
python3 tests/run/interrupt_resume.py --racorr build/cmake/racorr

# CHARACTERISATION
part "characterisation"
rm -rf build/lib build/signoff build/model build/aged
# The second-lowest TT step at 25 C is tt_0p285v_25c for L and tt_0p335v_25c for R. racorr age
# runs the fresh views of racorr char and, in the same pool of sessions, the aged views of L at
# two of its corners. The seed pair and its tail dies run at every corner, fresh and aged.
./build/cmake/racorr age --params tests/cases/aging/nbti.toml --years 10 --signal-prob 0.5 \
  --aged-corners tt_0p70v_25c,tt_0p285v_25c --aged-flavours L \
  --kit asap7 --cells cells/ci.txt --flavours L,R \
  --corners tt_0p70v_25c,tt_0p285v_25c,tt_0p335v_25c,ff_0p77v_0c,ss_0p63v_100c --views typical,mean,early,late \
  --mc 200 --seed 11 --jobs "$jobs" --signoff-dir signoff
cat build/report/char.md
git diff --exit-code -- signoff/corners_*.toml signoff/aged_corners_*.toml ||
  { echo "check: the committed corners files differ from the ones just written" >&2; exit 1; }

# YOSYS MAPPING
part "yosys mapping"
echo "Yosys mapping of tests/cases/yosys/small_adder.v:"
bash tools/yosys_map.sh tests/cases/yosys/small_adder.v build/lib/*/typical/*.lib

# AGING
part "aging"
# The aged change of NOR3xp33 (L) rise and fall at 20 ps and 2.88 fF, and the aged typical entry
# there against a deck of its own with the aged shifts in its PMOS gate sources.
python3 tests/aging/nor3_aged_change.py --build build
python3 tests/hand/nor3_aged_typical.py --build build
python3 tools/aging_report.py --report build/report --command "bash tests/check.sh" \
  --commit "$(git rev-parse --short HEAD)" > build/report/aging.md
cat build/report/aging.md

# HAND DECK
part "hand deck"
# The late slews of NOR2xp33 (L) at 640 ps, 0.72 fF near threshold, a grid point midway between
# lattice rows, against runs along that point's own direction.
python3 tests/hand/nor2_late_slews.py --build build

# STATISTICAL VIEWS
part "statistical views"
# Ordering, left-out groups, reference entries, grid points, play-back, the mean check, the seed pair
# and its tails, OpenSTA and Yosys on every mean, early and late library.
python3 tools/views_report.py --views build/report/views.tsv --before doc/reports/views_34207cc.tsv \
  --command "bash tests/check.sh" --commit "$(git rev-parse --short HEAD)" > build/report/views.md
python3 tools/monte_carlo_report.py --views build/report/views.tsv --command "bash tests/check.sh" \
  --commit "$(git rev-parse --short HEAD)" > build/report/monte_carlo.md
python3 tools/views_report.py --views build/report/aged_views.tsv --title "Aged early and late views of the CI sample" \
  --command "bash tests/check.sh" \
  --commit "$(git rev-parse --short HEAD)" > build/report/aged_views.md
cat build/report/monte_carlo.md
./build/cmake/racorr verify --build build

# SIGN-OFF
part "sign-off"
echo "Open items (signoff/pending):"
cat signoff/pending
# The three runs compile their fault copies on a third of the cores and characterise them on one
# core each, so they run side by side; each one's output is printed whole when all have ended,
# and any that fails stops the check.
mkdir -p build/report
signoff run signoff/racorr.toml -D flavour=L > build/report/signoff_L.txt 2>&1 & run_l=$!
signoff run signoff/racorr.toml -D flavour=R > build/report/signoff_R.txt 2>&1 & run_r=$!
signoff run signoff/aged.toml -D flavour=L > build/report/signoff_aged_L.txt 2>&1 & run_aged=$!
failed=0
for run in "$run_l:L" "$run_r:R" "$run_aged:aged L"; do
  wait "${run%%:*}" || failed=1
  part "signoff ${run#*:} ended"
done
cat build/report/signoff_L.txt build/report/signoff_R.txt build/report/signoff_aged_L.txt
[ "$failed" = 0 ] || { echo "check: a signoff run failed" >&2; exit 1; }
part "run report"
python3 tools/run_report.py --char build/report/char.tsv \
  --signoff build/signoff/racorr-L/report.json build/signoff/racorr-R/report.json build/signoff/aged-L/report.json \
  --command "bash tests/check.sh" --commit "$(git rev-parse --short HEAD)" > build/report/run.md
cat build/report/run.md

echo "check: done in $(( $(date +%s) - start )) s"
python3 -c "import json; r = json.load(open('build/unit.json')); print(f\"unit: {r['tests'] - r['failures']} passed, {r['failures']} failed\")"
