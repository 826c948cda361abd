# racorr

racorr characterises ASAP7 standard cells from the nominal supply down to the device threshold and writes NLDM Liberty that OpenSTA and Yosys read. Every table entry comes from our own ngspice runs of the kit's extracted cell netlists through `bsimcmg.osdi` and the kit's `7nm_TT.pm`, `7nm_FF.pm` and `7nm_SS.pm`. The project then measures how far static timing with those libraries can be trusted against transistor-level Monte Carlo, fresh and after NBTI aging.

This release writes the typical, mean, early and late views, fresh and NBTI-aged. CI characterises NOR3xp33 and the chain cells (INVx1, NAND2xp5, NOR2xp33, HB1xp67) in L and the chain cells in R at four corners a flavour, runs 200 Monte Carlo samples at the reference point of every cell and corner and a second seed with 200 importance-sampled tail dies at every corner, and 200 tail dies of a third seed at a second grid point of every table, runs the same views again at two corners of L with every PMOS aged by 10 years of NBTI stress, signs off the typical views (fresh and aged) and the mean views at the kit corners, and checks the mean, early and late views with `racorr verify` (`doc/reports/ci_sample.md`, `doc/reports/views_ci.md`, `doc/reports/monte_carlo_ci.md`, `doc/reports/aging_ci.md` and `doc/reports/aged_views_ci.md` have the latest runs). A timing group with a table that misses a check is left out of that view whole, so in the sample the late libraries at tt_0p285v_25c of L, fresh and aged, hold no timing group, while every other library of the sample holds some (`doc/reports/views_ci.md` counts the tables each holds). One run of the first list over its 56 corners a flavour is reported in `doc/reports/typical_first_list.md`. FAx1 is not written, because the kit times its SN output from its CON output and no Liberty form of that reads into OpenSTA without a warning (`signoff/pending` has the figures). Fall-out, paths and the whole-path check of `racorr verify` are listed in `signoff/pending` until they are built.

## Set-up

racorr builds and runs on Debian 13 with these packages, which `.ci/run` installs when they are missing:

```
apt-get install cmake make g++ pkg-config libboost-program-options-dev libboost-math-dev libboost-random-dev \
  libeigen3-dev libtomlplusplus-dev libgtest-dev zlib1g-dev libssl-dev rsync patch python3 git
```

ngspice 45 (with OSDI), OpenSTA (`sta`), Yosys and `signoff` must be on `PATH`. Two variables name the kit and the flow:

| variable | what racorr reads under it |
|---|---|
| `PDK_ROOT` | `asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp` (cell netlists), `asap7/models/ngspice/7nm_{TT,FF,SS}.pm` (model cards), `asap7/models/osdi/bsimcmg.osdi` (BSIM-CMG) |
| `FLOW_HOME` | `platforms/asap7/lib/NLDM/*.lib.gz` (the shipped Liberty, of which only the header, pins, functions and timing groups are read) |

The kit ships the compiled model and its Verilog-A source (`asap7/bsimcmg/bsimcmg.va`). Where the binary is missing, `openvaf bsimcmg.va -o bsimcmg.osdi` in a copy of that folder compiles one (17 s on this machine), and `asap7/models/osdi/` must then hold it. The cache key holds the binary's hash, so a new binary reruns every session. racorr writes `osdi <path>` into the `.spiceinit` of every run folder, so nothing is needed in `HOME`.

The main job runs one ngspice session at a time per job (`--jobs`, default the number of cores) and prints one line per finished cell and corner, with the time left, and a line for each library when its corner is written. The typical views alone of the first list took 20.5 core-hours of ngspice for 357 cell and corner pairs (`doc/reports/typical_first_list.md`), and the mean, early and late views cost about five times that, so the main command runs for days on one machine. At the lowest SS supply (ss_0p245v_25c for R) the output slews of NAND2xp5, NOR2xp33, MAJx2, XOR2xp5 and INVx1 reach 84 to 127 ns, past the eight doubling points of the slew axis (81.92 ns), so those pairs are left out and the run ends with exit status 1 and their reasons. With `--vdd-steps 2` the lowest step is that supply, so such a run always leaves them out.

A run ends with a summary of the pairs finished, taken from the cache, left out with their reasons, and the libraries written, which is also kept in `build/report/run.log`. Each corner's libraries are written as soon as its cells are done, so a run that is stopped (Ctrl-C, or `kill -INT`) keeps what it finished, prints how many pairs finished, and exits with status 130. The same command run again takes every finished session from `build/cache` and does the rest. One run at a time may use a build folder: a second `racorr char`, `racorr age` or `racorr verify` on it stops at once and names the process that holds it. The run reports (`char.md`, `char.tsv`, `views.tsv`) and the corners files keep the rows and corners of earlier runs in the same folder, by cell and corner, so a later run on fewer corners adds to them.

## Commands

Build, then run the main job on the first cell list. The deck templates, the small Yosys design and the pending list are found in the source tree (or, after `cmake --install build/cmake --prefix <folder>`, under `<folder>/share/racorr`), so the commands can be run from any working folder; the build folder is `build` in the working folder unless `--build` names another:

```
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/cmake -j
./build/cmake/racorr char --kit asap7 --cells cells/nt.txt --flavours R,L,SL --vdd-steps 6 --temp 25,75,125 --mc 200 --seed 11
```

Run the same characterisation with the aged views beside the fresh ones, from NBTI constants in TOML (`tests/cases/aging/nbti.toml` is an example whose every key states its unit). Every option of `racorr char` is accepted, fresh sessions already run are taken from the cache, and `--aged-corners` and `--aged-flavours` limit where the aged views run (`doc/aging.md`):

```
./build/cmake/racorr age --params tests/cases/aging/nbti.toml --years 10 --signal-prob 0.5 --cells cells/nt.txt --flavours R,L,SL --vdd-steps 6 --temp 25,75,125 --mc 200 --seed 11
```

Check the early, late and mean views that a run wrote (ordering, left-out groups on `signoff/pending`, reference entries, grid points, play-back, mean check points, failed samples, the seed pair and its tails, the tails at `mid_last`, OpenSTA and Yosys), which ends with `racorr verify: pass` or a count of misses and exits 1 on any:

```
./build/cmake/racorr verify --build build
```

Run every test, the CI characterisation and the sign-off:

```
bash tests/check.sh
```

`.ci/run` installs the Debian packages and then calls `tests/check.sh`. The CI sample is `cells/ci.txt` at the nominal TT corner, the second-lowest TT supply step at 25 C and the kit's FF 0.77 V 0 C and SS 0.63 V 100 C points, and each flavour is signed off as a variant:

```
signoff run signoff/racorr.toml -D flavour=L
signoff run signoff/racorr.toml -D flavour=R
signoff run signoff/aged.toml -D flavour=L
```

The aged configuration judges the aged typical views against the aged netlists that `racorr age` writes, and compares no corner with the kit's tables (`unlike_kit`).

A normal run writes the corners files that signoff reads under its build folder (`build/signoff/corners_<flavour>.toml`). Only CI and the refresh of the committed samples write `signoff/corners_*.toml`, with `--signoff-dir signoff`. A run of the whole list (`tools/full_run.sh`) is judged with `-D corners_dir=build/full/signoff`. Cell and corner pairs that are not to be run are named with their reasons in a `--leave-out` file, one `CELL CORNER reason` a line; a pair that is not a cell of the list at a corner of its grid is an error naming its line.

## How a cell is characterised

- The cell name is checked against the flavour's `.sp` netlist and its shipped Liberty. The shipped header gives the nominal voltage, thresholds, slew derate, units and each cell's pins, function and timing groups (`related_pin`, `timing_sense`, `timing_type`, `when`). No value table of the kit is read.
- The cell and its `PM_` parasitic subcircuits are pulled out of the kit netlist. Devices are renamed from `M` to `N` for the OSDI model, `W` is dropped, and every gate gets a series source that is 0 V in the typical view.
- Each flavour's threshold comes from our own DC sweep of one-fin devices at |Vds| = nominal, 25 C, TT, by the constant-current rule (100 nA a fin). `--vdd-steps` supplies run from each process's nominal down to it, rounded to 5 mV, and the kit's FF 0.77 V 0 C and SS 0.63 V 100 C points are added.
- A cell and corner runs in its own folder under `build/run`, single threaded, as a short sequence of ngspice sessions that each load the models once: scouts at the four grid corners that size the windows, the time-step rule, the whole grid, then any slew-extension rows and retries. The deck templates are in `decks/`. Each output has its own sequence of edges: the related pin rises and falls under each side state that its `when` allows and that sensitises it, and the slowest side state is written. Only the measured output is loaded, and a cell with two outputs runs one deck an output. A cell with a timing group whose related pin is another output (FAx1) is not characterised, and the run names it once at its start.
- The maximum time step is the coarsest whose delays and slews lie within a tenth of the arc bound (5 % or 2 ps) of a 1 ps run at the middle grid point, read on the first rise and fall of each output. Every other point takes that step scaled by its response time against the middle point's, from a sixteenth (not below 0.5 ps) up to 16 times; the scaled step is run at the slowest grid point against the rule's own step, and the cap halves until the two agree. Both figures are recorded in the run report. Wherever the output slews pass the last kit index (below nominal supply, and at the heavy loads of the small cells at every corner) the slew axis gains doubling points until it covers the largest output slew.
- Every transient integrates with Gear, because trapezoidal integration could creep forward in femtosecond steps without ever stopping. Failed points are retried with an absolute current tolerance of 1e-10 A and twice the window, then also with half the step. A point that still fails is never defaulted: the cell is left out of that corner's library and named in `build/report/char.md`.
- Sessions are cached under `build/cache` (`--cache` names another folder) by a SHA-256 of the deck text, the included files, the OSDI binary and the ngspice version. A deck includes its cell netlist by a name relative to its run folder, so a copy of the project and its build folder reads the same cache.
- With `--views typical,mean,early,late` the same run folder then runs the sensitivities of the early and late views at every grid point, runs each grid point at -3 and +3 sigma along its own direction, with the gate sources changed between edge windows, moves each run out by the turn off the direction taken at a lattice of every second index of each axis, takes the alpha = 1 model through the three runs and writes the tables as typical plus the run's difference. Five or six play-back points a table are run along their own directions. `doc/statistical_views.md` describes the method. A table that misses its bound is left out of that view with its reason, and its timing group goes with it.
- The mean view adds the second-order mean addition of the sensitivities. Its Monte Carlo runs `--mc` samples at the reference point with `--seed`, a check of every mean table at four points on `--check-seed`, and a second run on `--pair-seed` at every corner of the run (`--pair-corners` names fewer), with 200 importance-sampled dies around -3 and +3 sigma that judge the early and late values against the distribution they bound; `racorr verify` fails a corner whose early or late library holds a cell without that pair. Shifts are drawn with Boost.Random, keyed by seed, instance path (`X0`), cell, device and sample. `doc/monte_carlo.md` describes the estimators and the checks.

| output | contents |
|---|---|
| `build/lib/<flavour>/typical/<corner>.lib` | typical view, one library a flavour and corner |
| `build/lib/<flavour>/{early,late}/<corner>.lib` | early and late views, with the model of the reference point as `define`d attributes of each timing group |
| `build/lib/<flavour>/mean/<corner>.lib` | mean view |
| `build/model/<flavour>/<corner>/<cell>.csv`, `.playback.csv` | per table and grid point the runs at -3 and +3 sigma, the model and the additions, the sensitivities at the lattice points, the reference sweep, PDF and CDF; the ngspice values and direction angles at the play-back points |
| `build/model/<flavour>/<corner>/<cell>.samples.csv`, `.mc.csv`, `.histogram.csv`, `.meancheck.csv`, `.meanplayback.csv`, `.tail.csv`, `.tail_away.csv` | the Monte Carlo samples, their statistics and histograms at the reference point, the values the mean view is checked against, and the weighted 3-sigma points of the pair's tail dies and of the check seed's at `mid_last` |
| `build/report/views.tsv`, `build/report/verify.md` | the model at each reference point with its worst errors; the checks of `racorr verify` |
| `build/report/char.md` | threshold, corners, time step, slew axis, sessions, time and memory of every cell and corner |
| `build/lib/<flavour>/aged_{typical,mean,early,late}/<corner>.lib` | the aged views of `racorr age`, with their model files under `build/model/<flavour>/aged/<corner>` and their rows in `build/report/aged_views.tsv` |
| `build/aged/<flavour>/<corner>/<cell>.sp` | the aged netlist of each cell, every PMOS gate source at its shift, which signoff simulates |
| `build/report/aging_devices.tsv`, `aging_lifetimes.tsv`, `aging_closed_form.tsv` | the duty factor and shift of every device, the DC lifetime of every aged corner, and the fresh model at the aged effective shift beside the aged runs |
| `build/signoff/corners_<flavour>.toml` | the corners and cells that `signoff` judges, written by `racorr char` (`signoff/` with `--signoff-dir signoff`) |

Corner names are `<process>_<vdd>v_<temp>c` with `p` for the point (`tt_0p285v_25c`). Every option is checked before any simulation starts: `--temp` from -40 to 125 C (the model cards state no range of their own), `--vdd-steps` from 2 to 50, `--jobs` at least 1, `--seed`, `--pair-seed` and `--check-seed` non-negative integers that differ, `--mc` at least 2 with the mean view, and every cell of the list within `--flavours`. `racorr --help`, `racorr char --help` and `racorr --version` print the usage, the options and the version.

## Layout

| folder | contents |
|---|---|
| `src/app/` | the command line (`main.cpp`), one file a verb (`char.cpp`, `verify.cpp`), the typical-view method (`characterise.cpp`), the statistical views (`statistical.cpp`, a short driver, and one `statistical_<step>.cpp` a step of the method: lattice, shifted runs, tables, play-back, surrogate, Monte Carlo, tails, mean check, model file), the checks of `racorr verify` (`verify_checks.cpp`, `verify_views.cpp`, `verify_tail.cpp`), the run report and the signoff corners file |
| `src/kit/` | kit reader, cell list and leave-out files, netlist extraction, supply grid |
| `src/sim/` | arc session (deck text, measure names, reading, cache), device sweeps, stimulus, ngspice runner, pool, cache |
| `src/liberty/` | Liberty reader, Boolean expression parser, Liberty writer |
| `src/model/` | NLDM table and its interpolation; the effective shift, the alpha = 1 model, the three-point model and the parabola's quantiles, the sensitivity lattice and its interpolation, the importance weights; the keyed shift draws, control-variate statistics and histograms (`monte_carlo.cpp`) |
| `decks/` | SPICE deck templates (`arcs.sp` and `point.sp` for the cell, `threshold.sp` and `sigma.sp` for the device sweeps) |
| `tcl/` | OpenSTA scripts and their golden `.ok` outputs, with `regression.sh` |
| `cells/` | the first cell list (`nt.txt`) and the CI sample (`ci.txt`) |
| `signoff/` | signoff configurations, the corners files written by `racorr char`, the faults files and `pending` |
| `tests/` | `check.sh` (CI), GoogleTest and Python units in `unit/`, our own inputs in `cases/`, planted faults in `faults/` |
| `tools/` | the full-run script, the run report, the reports of the statistical views and the Monte Carlo, and the pending rows of the tables they leave out |
| `doc/` | `design_review.rst`, short reports that name the run behind each figure, Liberty samples |

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| `signoff` | the project's sign-off; `signoff run signoff/racorr.toml -D flavour=L` judges the written libraries |
| OpenSTA (`sta`), Yosys | read the written Liberty in the unit tests, in CI and in `racorr verify` |
| CMake, g++, Boost.Program_options, GoogleTest, zlib (kit Liberty), OpenSSL (SHA-256 of the cache) | build, from Debian packages |
| Eigen | installed and linked for the regression of the linear fall-out model, which is not built yet; the views take the alpha = 1 model through three runs in closed form |
| Boost.Random | the shift draws of the Monte Carlo runs (`mt19937_64`, `normal_distribution`) |
| Boost.Math, toml++ | installed by CI for aging, which is not built yet |

Only a `signoff` run whose last line is SIGNOFF PASS is signed off. Items that are not met yet stand in `signoff/pending` with their reasons, and CI prints that list.
