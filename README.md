# racorr

racorr characterises ASAP7 standard cells from the nominal supply down to the device threshold and writes NLDM Liberty that OpenSTA and Yosys read. Every table entry comes from our own ngspice runs of the kit's extracted cell netlists through `bsimcmg.osdi` and the kit's `7nm_TT.pm`, `7nm_FF.pm` and `7nm_SS.pm`. The project then measures how far static timing with those libraries can be trusted against transistor-level Monte Carlo, fresh and after NBTI aging.

This release writes the typical view. CI characterises and signs off NOR3xp33 (L), INVx1 and NOR2xp33 (R) at four corners (`doc/reports/typical_nor3_ci.md` has the first of these runs), and one run of the whole first list over its 56 corners a flavour is reported in `doc/reports/typical_first_list.md`. FAx1 is not written yet. The statistical views (mean, early, late), aging, fall-out, paths and `racorr verify` are listed in `signoff/pending` until they are built.

## Commands

Build, then run the main job on the first cell list:

```
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/cmake -j
./build/cmake/racorr char --kit asap7 --cells cells/nt.txt --flavours R,L,SL --vdd-steps 6 --temp 25,75,125 --mc 200 --seed 11
```

Run every test, the CI characterisation and the sign-off:

```
bash tests/check.sh
```

`.ci/run` installs the Debian packages and then calls `tests/check.sh`. The CI sample is `cells/ci.txt` (NOR3xp33 in L, INVx1 and NOR2xp33 in R) at the nominal TT corner, the second-lowest TT supply step at 25 C and the kit's FF 0.77 V 0 C and SS 0.63 V 100 C points, and each flavour is signed off as a variant:

```
signoff run signoff/racorr.toml -D flavour=L
signoff run signoff/racorr.toml -D flavour=R
```

A run of the whole list (`tools/full_run.sh`) writes its corners files elsewhere (`--signoff-dir build/full/signoff`) and is judged with `-D corners_dir=build/full/signoff`. Cell and corner pairs that are not to be run are named with their reasons in a `--leave-out` file, one `CELL CORNER reason` a line.

## How a cell is characterised

- The cell name is checked against the flavour's `.sp` netlist and its shipped Liberty. The shipped header gives the nominal voltage, thresholds, slew derate, units and each cell's pins, function and timing groups (`related_pin`, `timing_sense`, `timing_type`, `when`). No value table of the kit is read.
- The cell and its `PM_` parasitic subcircuits are pulled out of the kit netlist. Devices are renamed from `M` to `N` for the OSDI model, `W` is dropped, and every gate gets a series source that is 0 V in the typical view.
- Each flavour's threshold comes from our own DC sweep of one-fin devices at |Vds| = nominal, 25 C, TT, by the constant-current rule (100 nA a fin). `--vdd-steps` supplies run from each process's nominal down to it, rounded to 5 mV, and the kit's FF 0.77 V 0 C and SS 0.63 V 100 C points are added.
- A cell and corner runs in its own folder under `build/run`, single threaded, as a short sequence of ngspice sessions that each load the models once: scouts at the four grid corners that size the windows, the time-step rule, the whole grid, then any slew-extension rows and retries. The deck templates are in `decks/`. Each transient walks every timing group: the related pin rises and falls under each side state that its `when` allows and that sensitises it, and the slowest side state is written. Only the measured output is loaded.
- The maximum time step is the coarsest whose delays and slews lie within a tenth of the arc bound (5 % or 2 ps) of a 1 ps run at the middle grid point, read on the first rise and fall of each output. Every other point takes that step scaled by its response time against the middle point's, from a sixteenth (not below 0.5 ps) up to 16 times; the scaled step is run at the slowest grid point against the rule's own step, and the cap halves until the two agree. Both figures are recorded in the run report. Wherever the output slews pass the last kit index (below nominal supply, and at the heavy loads of the small cells at every corner) the slew axis gains doubling points until it covers the largest output slew.
- Every transient integrates with Gear, because trapezoidal integration could creep forward in femtosecond steps without ever stopping. Failed points are retried with an absolute current tolerance of 1e-10 A and twice the window, then also with half the step. A point that still fails is never defaulted: the cell is left out of that corner's library and named in `build/report/char.md`.
- Sessions are cached under `build/cache` by a SHA-256 of the deck text, the included files, the OSDI binary and the ngspice version.

| output | contents |
|---|---|
| `build/lib/<flavour>/typical/<corner>.lib` | typical view, one library a flavour and corner |
| `build/report/char.md` | threshold, corners, time step, slew axis, sessions, time and memory of every cell and corner |
| `signoff/corners_<flavour>.toml` | the corners and cells that `signoff` judges, written by `racorr char` |

Corner names are `<process>_<vdd>v_<temp>c` with `p` for the point (`tt_0p285v_25c`).

## Layout

| folder | contents |
|---|---|
| `src/app/` | the command line (`main.cpp`), one file a verb (`char.cpp`), the typical-view method (`characterise.cpp`), the run report and the signoff corners file |
| `src/kit/` | kit reader, cell list and leave-out files, netlist extraction, supply grid |
| `src/sim/` | arc session (deck text, measure names, reading, cache), device sweeps, stimulus, ngspice runner, pool, cache |
| `src/liberty/` | Liberty reader, Boolean expression parser, Liberty writer |
| `src/model/` | NLDM table and its interpolation |
| `decks/` | SPICE deck templates (`arcs.sp` and `point.sp` for the cell, `threshold.sp` and `sigma.sp` for the device sweeps) |
| `tcl/` | OpenSTA scripts and their golden `.ok` outputs, with `regression.sh` |
| `cells/` | the first cell list (`nt.txt`) and the CI sample (`ci.txt`) |
| `signoff/` | signoff configurations, the corners files written by `racorr char`, the faults files and `pending` |
| `tests/` | `check.sh` (CI), GoogleTest and Python units in `unit/`, our own inputs in `cases/`, planted faults in `faults/` |
| `tools/` | the full-run script and the run report |
| `doc/` | `design_review.rst`, short reports that name the run behind each figure, Liberty samples |

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| `signoff` | the project's sign-off; `signoff run signoff/racorr.toml -D flavour=L` judges the written libraries |
| OpenSTA (`sta`), Yosys | read the written Liberty in the unit tests |
| CMake, g++, Boost.Program_options, GoogleTest, zlib (kit Liberty), OpenSSL (SHA-256 of the cache) | build, from Debian packages |
| Boost.Math, Boost.Random, Eigen, toml++ | installed by CI for the statistical views and aging, which are not built yet |

Only a `signoff` run whose last line is SIGNOFF PASS is signed off. Items that are not met yet stand in `signoff/pending` with their reasons, and CI prints that list.
