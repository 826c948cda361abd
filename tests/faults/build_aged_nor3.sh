#!/usr/bin/env bash
# Remakes the fresh and aged typical views of NOR3xp33 (L) at tt_0p70v_25c in a copy of the
# project, clean or planted, in a build folder of their own.
set -euo pipefail

bash tests/faults/compile_copy.sh

# The fresh sessions come from the copied build's cache. The aged netlist differs between the
# clean and the planted copy, so its sessions run in both.
./build/fault/racorr age --params tests/cases/aging/nbti.toml --years 10 --signal-prob 0.5 \
  --cells tests/cases/cells_nor3.txt --flavours L --corners tt_0p70v_25c --views typical --jobs "$(nproc)" \
  --build build/fault-aged --cache build/cache --signoff-dir build/fault-aged/signoff >> build/fault.log 2>&1
