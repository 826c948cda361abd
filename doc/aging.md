# Aged views

`racorr age` characterises a cell list as `racorr char` does and, in the same pool of sessions, runs the whole method again with every PMOS threshold raised by its NBTI shift. The aged typical, mean, early and late views are written beside the fresh ones as `build/lib/<flavour>/aged_<view>/<corner>.lib`. The fresh model is never moved to the aged point to make a table, because the alpha = 1 model past +3 sigma reaches its pole within a few sigma (DR-26).

```
racorr age --params tests/cases/aging/nbti.toml --years 10 --signal-prob 0.5 --cells cells/ci.txt --flavours L,R ...
```

Every option of `racorr char` is accepted. `--aged-corners` and `--aged-flavours` choose where the aged views run (by default at every corner and flavour of the run), and the fresh views run at every corner of `--corners`. Fresh sessions run before with the same options are taken from the cache, so `racorr age` after `racorr char` simulates only the aged views.

## Shift of a PMOS

The constants are read from a TOML file whose every key states its unit (`tests/cases/aging/nbti.toml`):

| key | unit | meaning |
|---|---|---|
| `dVt0` | V | prefactor, must be positive |
| `A` | 1/V | field acceleration |
| `Ea` | eV | activation energy |
| `B` | none | recovery scale |
| `beta` | none | recovery dispersion |
| `n` | none | time exponent, 1/6 when left out |

An unknown key, a missing key, a value that is not a number or a non-positive `dVt0` stops the run before any simulation, with the file and key named.

- The DC shift after a stress time `t` is `dVt0 exp(A Vgs) exp(-Ea / (k T)) t^n` with `t` in seconds (`--years` times 3.156e7 s), `Vgs` the corner supply and `T` the corner temperature in kelvin. We use `-Ea` so that the shift grows with temperature, as the second document finds (Temperature Dependence of NBTI Induced Delay, section II). The first document prints `+Ea/KbT` (NBTI-Aware Statistical Circuit Delay Assessment, equation 2), and a user who wants that form gives a negative `Ea`.
- A PMOS with duty factor `DF` gets the DC shift times `r = 1 / (1 + B xi^beta)` with `xi = 1/DF - 1` (equations 3 to 5 of the first document, with no permanent part). `DF = 1` gives the DC shift and `DF = 0` gives none. NMOS devices get no aging shift.
- The duty factor is the probability that the PMOS gate is low. Inputs are high with the signal probability. Internal gate nets take theirs from the cell's own transistor network, evaluated at switch level over every input vector weighted by its probability. The logical nets of the extracted netlist are found by joining the nodes of each `PM_` subcircuit through its resistors, so a gate node such as `N_M3_g` is the net of its input pin.
- The DC lifetime is the time to a 50 mV DC shift (equation 16 of the first document), reported per aged corner in seconds and years.

With the example constants the DC shift after 10 years is 60.0 mV at 0.70 V and 25 C, and a PMOS driven by an input at signal probability 0.5 gets 40.0 mV. The DC lifetime is 3.3 years at 0.70 V. These figures are the hand calculation of `Nbti.DcShiftMatchesHandCalculation` and `Nbti.DcLifetimeMatchesHandCalculation`, and the CI run prints them in `doc/reports/aging_ci.md`.

## Aged runs

- The aged netlist is the extracted cell with each PMOS gate source at its aged shift. Its typical grid, lattice sensitivities, shifted runs, play-back, Monte Carlo, mean check and seed pair are those of the fresh views, so the late table of the aged view is the aged netlist at +3 sigma along each point's own direction.
- A run that shifts a gate source adds its shift to the aged value in every edge window, and the operating point takes the aged value. Every Monte Carlo sample is the same die as in the fresh views (the shifts are keyed by seed, instance path, device and sample), now with the aged shift added.
- Aged sessions run in `build/run/aged/<flavour>/<corner>/<cell>`, their model files go to `build/model/<flavour>/aged/<corner>`, and their table rows to `build/report/aged_views.tsv`. The aged netlists that signoff simulates are written to `build/aged/<flavour>/<corner>/<cell>.sp`.
- A table left out of an aged view stands on `signoff/pending` under `project:views:<cell>/aged_<corner>`.

## Reports

`build/report/aging_devices.tsv` holds the gate net, duty factor, DC shift and aged shift of every device, and `aging_lifetimes.tsv` the DC lifetime of every aged corner. `aging_closed_form.tsv` holds, per table at the reference point, the fresh and aged typical entries, the aged late entry with its worst play-back, and the first document's closed form beside them: the fresh model read at the aged effective shift `dVt_eff = sigma sum_k u_k dVt_k / sigma_k`, where `u` is the reference point's own direction in device sigmas. Its errors against the aged runs are printed, never gated, and never written as a table. `tools/aging_report.py` turns these files into `build/report/aging.md`, together with the cost of the aged views beside the fresh ones.

## Checks

| check | by | limit |
|---|---|---|
| aged typical view against the aged netlists | `signoff run signoff/aged.toml` (arcs, logic, liberty, rebuilt, faults) | 5 % or 2 ps |
| aged early and late views: ordering, reference entry, grid points, play-back at the aged shifts plus and minus 3 sigma, pair tails | `racorr verify` | as for the fresh views |
| aged mean view: ordering, mean check points, mean play-back, failed samples, seed pair, tails | `racorr verify` | as for the fresh views |
| NOR3xp33 (L) at 20 ps and 2.88 fF, TT 0.70 V 25 C: the aged rise change is positive and more than four times the size of the fall change | `tests/aging/nor3_aged_change.py` | none may fail |
| the aged typical entry of NOR3xp33 (L) at that point against a deck of its own with the aged PMOS shifts | `tests/hand/nor3_aged_typical.py` | 2 % or 0.5 ps |

The planted fault `tests/faults/nmos_aging_shift.patch` puts the shift on the NMOS gate sources instead, and the NOR3 check must fail on the views rebuilt with it (`signoff/faults_aged.toml`).
