#!/usr/bin/env bash
# Compiles racorr in a copy of the project, clean or planted, into build/fault.
set -euo pipefail
mkdir -p build

# signoff runs a fault with OMP_NUM_THREADS=1, which GNU nproc honours, so the copy characterises
# on one core. CI runs three signoff runs side by side, so the copy compiles on a third of the
# cores this process may use.
compile_jobs=$(( $(env -u OMP_NUM_THREADS nproc) / 3 ))
[ "$compile_jobs" -ge 1 ] || compile_jobs=1
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > build/fault.log 2>&1
cmake --build build/fault --target racorr -j "$compile_jobs" >> build/fault.log 2>&1
