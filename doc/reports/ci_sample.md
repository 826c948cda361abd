# CI sample run

The CI sample (`cells/ci.txt`) was characterised and signed off by `bash .ci/run` on a clean clone of commit e8e50c3, with an empty HOME, the environment reduced to PATH, PDK_ROOT, FLOW_HOME and PDK, on this machine's eight cores. For about 12 minutes of the characterisation a unit-test run and a compile of another checkout shared the cores. The run took 50 min 7 s (3007 s in `tests/check.sh`). The unit suite passed 538 of 538 cases and the Python units 160 of 160. `racorr verify` passed on 30 libraries (24 fresh, 6 aged), and all three configurations ended in SIGNOFF PASS with their planted faults (L: the NOR3 length fault, faults item 164 s; R: the exchanged early and late views, 212 s; aged L: the NBTI shift on the NMOS, 274 s).

`racorr age` runs the fresh views of the sample and, in the same pool of sessions, the aged views of L at tt_0p70v_25c and tt_0p285v_25c (`doc/reports/aging_ci.md`). Every grid point runs its own sensitivities, the seed pair and its tail dies run at every corner, fresh and aged, and the check seed runs the tail dies at `mid_last` wherever the pair runs (`doc/statistical_views.md`). The jobs start the costliest first over the whole run (timing groups times devices over the supply). The three signoff runs compile their fault copies on a third of the cores each and run side by side.

| part | from (s) | took (s) |
|---|---|---|
| build | 0 | 57 |
| unit tests, C++ and Python | 57 | 98 |
| OpenSTA sample regression | 155 | 2 |
| run integrity (stop and resume of INVx1 (R)) | 157 | 12 |
| `racorr age` of the CI sample, fresh and aged | 169 | 2520 |
| Yosys mapping, NOR3 aging check, aged hand deck, aging report | 2689 | 6 |
| hand deck of the NOR2 late slews | 2695 | 12 |
| view reports and `racorr verify` | 2707 | 23 |
| `signoff run` L, R and aged L side by side (L ended at 2904 s, R at 2952 s, aged L at 3006 s) | 2730 | 276 |

The part times are the marks that `tests/check.sh` printed. The sample's sessions took 19,955 s of ngspice in all, fresh and aged (12,634 s for the fresh views), against 13,947 s in the run at bba807a with the sensitivities at the lattice points alone and no tails at `mid_last`; `racorr age` took 2520 s against 1758 s. The longest cell and corner was the aged NOR3xp33 (L) at tt_0p285v_25c with 2515 s of ngspice; the fresh NOR2xp33 (L) at tt_0p285v_25c had the largest session peak, 285 MB. The tables below are the output of `tools/run_report.py` for that run, unchanged; each row is a cell and corner with its worst signoff arc item, the kit median of its flavour and corner, and its session time and peak memory, which hold the typical grid, the statistical views and the Monte Carlo runs. Rows marked (aged) are the aged typical views, judged by `signoff/aged.toml` against the aged netlists and compared with no kit table.

Run: `bash tests/check.sh` at commit e8e50c3.
Sign-off: racorr-L: PASS; racorr-R: PASS; aged-L: PASS.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.44 | -2.86 | no kit table | 5 | 16 | 1612.0 | 180.5 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise/between | +16.67 | +2.07 | no kit table | 5 | 16 | 100.9 | 220.0 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -5.65 | -1.75 | no kit table | 5 | 16 | 399.4 | 160.0 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -8.10 | -2.00 | no kit table | 5 | 16 | 1673.3 | 285.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise | -0.84 | -0.82 | no kit table | 5 | 16 | 286.7 | 180.5 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -0.81 | -0.91 | no kit table | 5 | 16 | 135.8 | 221.4 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/fall | -3.88 | -1.76 | no kit table | 5 | 16 | 559.5 | 170.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | slew/B-Y/fall | -2.81 | -1.71 | no kit table | 10 | 4 | 974.2 | 210.8 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -15.55 | -0.98 | no kit table | 5 | 16 | 406.0 | 216.8 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/fall/between | -1.23 | -1.94 | 2.84 (plain) | 2 | 16 | 1059.3 | 169.5 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | delay/A-Y/fall/between | -0.51 | -1.40 | 2.84 (plain) | 2 | 16 | 50.4 | 221.4 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise/between | -4.59 | -2.49 | 2.84 (plain) | 2 | 16 | 199.1 | 196.5 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/rise/between | -3.18 | -2.56 | 2.84 (plain) | 5 | 16 | 155.9 | 196.5 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise | -0.25 | -0.45 | 2.84 (plain) | 2 | 16 | 120.3 | 220.0 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | delay/B-Y/fall | -0.84 | -1.06 | 1.56 (plain) | 2 | 4 | 1273.2 | 220.0 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise/between | -0.54 | -1.60 | 1.56 (plain) | 2 | 8 | 25.9 | 221.4 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/fall/between | -0.48 | -2.73 | 1.56 (plain) | 2 | 4 | 108.5 | 216.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/rise/between | -3.70 | -1.98 | 1.56 (plain) | 2 | 16 | 180.9 | 220.0 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise | -0.49 | -0.52 | 1.56 (plain) | 1 | 16 | 109.3 | 221.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.98 | -3.10 | 1.82 (plain) | 2 | 16 | 1093.1 | 166.6 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -1.07 | -2.60 | 1.82 (plain) | 2 | 16 | 37.9 | 221.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | delay/B-Y/fall/between | -1.52 | -2.49 | 1.82 (plain) | 2 | 4 | 141.8 | 210.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | slew/B-Y/fall/between | -0.58 | -2.43 | 1.82 (plain) | 2 | 16 | 235.6 | 216.5 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | delay/A-Y/fall/between | -0.42 | -0.94 | 1.82 (plain) | 2 | 4 | 92.9 | 221.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -0.53 | -1.65 | no kit table | 2 | 16 | 1199.5 | 180.5 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -1.21 | -2.87 | no kit table | 2 | 16 | 42.4 | 221.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/B-Y/fall/between | -1.72 | -2.95 | no kit table | 2 | 4 | 133.7 | 210.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/B-Y/fall/between | -0.62 | -2.58 | no kit table | 2 | 16 | 245.1 | 216.8 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/A-Y/fall/between | -0.47 | -0.85 | no kit table | 2 | 4 | 91.8 | 221.4 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | delay/A-Y/rise/between | -1.20 | -2.84 | 2.08 (plain) | 2 | 16 | 29.0 | 221.4 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | delay/B-Y/rise | -0.62 | -1.23 | 2.08 (plain) | 2 | 4 | 114.0 | 218.3 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | slew/B-Y/rise/between | -0.69 | -2.08 | 2.08 (plain) | 2 | 16 | 189.2 | 220.0 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | slew/A-Y/rise | -0.60 | -0.57 | 2.08 (plain) | 2 | 4 | 72.1 | 221.4 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | delay/A-Y/rise/between | -0.75 | -2.57 | 2.59 (plain) | 2 | 16 | 43.5 | 221.4 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | slew/B-Y/fall/between | -4.31 | -3.03 | 2.59 (plain) | 2 | 16 | 203.9 | 218.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | delay/B-Y/rise/between | -1.39 | -2.48 | 2.59 (plain) | 2 | 16 | 267.8 | 218.3 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | slew/A-Y/rise | -2.67 | -0.86 | 2.59 (plain) | 2 | 16 | 87.3 | 221.4 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | slew/A-Y/rise | -2.94 | -0.80 | 3.75 (plain) | 2 | 16 | 63.1 | 221.4 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | delay/B-Y/rise/between | -1.96 | -1.06 | 3.75 (plain) | 2 | 16 | 231.0 | 198.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/rise | -4.43 | -0.88 | 3.75 (plain) | 5 | 16 | 158.8 | 207.0 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/fall/between | -0.85 | -0.94 | 3.75 (plain) | 2 | 16 | 142.3 | 221.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/C-Y/fall/between | -67.19 | -3.18 | no kit table | 5 | 16 | 2514.6 | 221.2 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise/between | +18.12 | +1.93 | no kit table | 5 | 16 | 135.8 | 220.0 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -5.76 | -1.79 | no kit table | 5 | 16 | 608.2 | 160.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -33.07 | -1.98 | no kit table | 5 | 16 | 1907.8 | 198.3 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise | -5.27 | -2.57 | no kit table | 5 | 16 | 442.2 | 198.4 |

The mean libraries at the kit corners, judged by signoff as corners of their own against the nominal netlist and the kit's tables:

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) |
|---|---|---|---|---|---|
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c_mean | delay/A-Y/rise/between | -0.52 | -0.78 | 3.02 (plain) |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c_mean | slew/A-Y/rise/between | +0.21 | +0.51 | 2.10 (plain) |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c_mean | delay/A-Y/rise/between | -0.39 | -0.53 | 3.95 (plain) |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c_mean | slew/A-Y/rise/between | +0.27 | +0.74 | 2.67 (plain) |
| INVx1_ASAP7_75t_L | ff_0p77v_0c_mean | slew/A-Y/fall/between | -0.80 | -1.61 | 1.59 (plain) |
| INVx1_ASAP7_75t_L | ss_0p63v_100c_mean | slew/A-Y/rise/between | -1.22 | -2.01 | 3.02 (plain) |
| INVx1_ASAP7_75t_L | tt_0p70v_25c_mean | slew/A-Y/rise/between | -2.47 | -2.13 | 1.94 (plain) |
| INVx1_ASAP7_75t_R | ff_0p77v_0c_mean | slew/A-Y/rise/between | -1.33 | -2.54 | 2.10 (plain) |
| INVx1_ASAP7_75t_R | ss_0p63v_100c_mean | slew/A-Y/rise/between | -1.51 | -3.31 | 3.95 (plain) |
| INVx1_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/rise/between | -3.14 | -2.89 | 2.67 (plain) |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c_mean | slew/B-Y/rise/between | +0.86 | +1.14 | 1.59 (plain) |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c_mean | slew/B-Y/fall/between | -0.73 | -1.29 | 3.02 (plain) |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c_mean | slew/B-Y/fall/between | -0.47 | -3.17 | 1.94 (plain) |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c_mean | delay/A-Y/rise/between | -1.86 | -2.47 | 2.10 (plain) |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c_mean | slew/B-Y/fall/between | -1.28 | -2.64 | 3.95 (plain) |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/rise/between | -0.58 | -2.05 | 2.67 (plain) |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c_mean | slew/B-Y/fall/between | -0.32 | -1.07 | 1.59 (plain) |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c_mean | delay/A-Y/rise/between | -4.11 | -1.92 | 3.02 (plain) |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c_mean | delay/B-Y/fall/between | -1.01 | -2.07 | 1.94 (plain) |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c_mean | delay/A-Y/fall/between | -2.10 | -2.24 | 2.10 (plain) |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c_mean | slew/A-Y/fall/between | -2.29 | -2.65 | 3.95 (plain) |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c_mean | delay/B-Y/fall/between | -10.44 | -2.22 | 2.67 (plain) |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c_mean | delay/A-Y/fall/between | -1.88 | -2.74 | 1.59 (plain) |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c_mean | delay/C-Y/rise/between | -4.59 | -1.22 | 3.02 (plain) |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c_mean | delay/C-Y/rise/between | -0.34 | -2.32 | 1.94 (plain) |
