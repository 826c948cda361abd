#!/usr/bin/env bash
# Remakes the typical, early and late views of the R cells of the CI sample at tt_0p70v_25c in a
# copy of the project, clean or planted, in a build folder of their own.
set -euo pipefail

bash tests/faults/compile_copy.sh

# Sessions come from the copied build's cache. A fault that changes a deck or a file it includes
# still misses it, because the key hashes both.
./build/fault/racorr char --cells tests/cases/cells_views_R.txt --flavours R --corners tt_0p70v_25c \
  --views typical,early,late --jobs "$(nproc)" --build build/fault-views --cache build/cache \
  --signoff-dir build/fault-views/signoff >> build/fault.log 2>&1
