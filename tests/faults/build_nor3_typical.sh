#!/usr/bin/env bash
# Remakes only the NOR3xp33 (L) typical view at tt_0p70v_25c in a planted copy.
set -euo pipefail

bash tests/faults/compile_copy.sh

# The length fault changes the extracted netlist, whose contents every cache key hashes, so no
# NOR3 session is read from the copied build/cache.
./build/fault/racorr char --cells tests/cases/cells_nor3.txt --flavours L --corners tt_0p70v_25c \
  --views typical --jobs 1 --signoff-dir build/fault/signoff >> build/fault.log 2>&1
