#!/usr/bin/env bash
# Remakes only the NOR3xp33 (L) typical view at tt_0p70v_25c in a planted copy.
set -euo pipefail

# signoff runs a fault's build with OMP_NUM_THREADS=1, which GNU nproc honours, so nproc is 1
# here and the copy compiles on one core.
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > build/fault.log 2>&1
cmake --build build/fault --target racorr -j "$(nproc)" >> build/fault.log 2>&1

# The length fault changes the extracted netlist, whose contents every cache key hashes, so no
# NOR3 session is read from the copied build/cache.
./build/fault/racorr char --cells tests/cases/cells_nor3.txt --flavours L --corners tt_0p70v_25c \
  --views typical --jobs 1 --signoff-dir build/fault/signoff >> build/fault.log 2>&1
