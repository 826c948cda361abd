# CI sample run

The CI sample (`cells/ci.txt`) was characterised and signed off by `bash .ci/run` on a clean clone of commit 39028e3, with an empty HOME, the environment reduced to PATH, PDK_ROOT, FLOW_HOME and PDK, on this machine's eight cores, with nothing else running. The run took 45 min 21 s (2721 s in `tests/check.sh`). The unit suite passed 542 of 542 cases and the Python units 160 of 160. `racorr verify` passed on 30 libraries (24 fresh, 6 aged), and all three configurations ended in SIGNOFF PASS with their planted faults (L: the NOR3 length fault, faults item 110 s; R: the exchanged early and late views, 150 s; aged L: the NBTI shift on the NMOS, 200 s). Its `views.tsv` and `aged_views.tsv` equal those of the run at ad0e2ed that wrote the samples and the other reports, apart from session seconds and peak memory.

`racorr age` runs the fresh views of the sample and, in the same pool of sessions, the aged views of L at tt_0p70v_25c and tt_0p285v_25c (`doc/reports/aging_ci.md`). Every grid point runs its own sensitivities, the seed pair and its tail dies run at every corner, fresh and aged, and the check seed runs the tail dies at `mid_last` wherever the pair runs (`doc/statistical_views.md`). The jobs start the costliest first over the whole run (timing groups times devices over the supply). The three signoff runs compile their fault copies on a third of the cores each and run side by side.

| part | from (s) | took (s) |
|---|---|---|
| build | 0 | 63 |
| unit tests, C++ and Python | 63 | 124 |
| OpenSTA sample regression | 187 | 3 |
| run integrity (stop and resume of INVx1 (R)) | 190 | 19 |
| `racorr age` of the CI sample, fresh and aged | 209 | 2278 |
| Yosys mapping, NOR3 aging check, aged hand deck, aging report | 2487 | 6 |
| hand deck of the NOR2 late slews | 2493 | 9 |
| view reports and `racorr verify` | 2502 | 16 |
| `signoff run` L, R and aged L side by side (L ended at 2637 s, R at 2676 s, aged L at 2721 s) | 2518 | 203 |

The part times are the marks that `tests/check.sh` printed. The sample's sessions took 18,080 s of ngspice in all, fresh and aged (11,454 s for the fresh views), and `racorr age` took 2278 s. The longest cell and corner was the aged NOR3xp33 (L) at tt_0p285v_25c with 2253 s of ngspice; the fresh NOR2xp33 (L) at tt_0p285v_25c had the largest session peak, 285 MB. The tables below are the output of `tools/run_report.py` for that run, unchanged; each row is a cell and corner with its worst signoff arc item, the kit median of its flavour and corner, and its session time and peak memory, which hold the typical grid, the statistical views and the Monte Carlo runs. Rows marked (aged) are the aged typical views, judged by `signoff/aged.toml` against the aged netlists and compared with no kit table.

Run: `bash tests/check.sh` at commit 39028e3.
Sign-off: racorr-L: PASS; racorr-R: PASS; aged-L: PASS.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.44 | -2.86 | no kit table | 5 | 16 | 1517.9 | 182.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise/between | +16.67 | +2.07 | no kit table | 5 | 16 | 92.4 | 218.7 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -5.65 | -1.75 | no kit table | 5 | 16 | 399.4 | 159.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -8.10 | -2.00 | no kit table | 5 | 16 | 1600.7 | 285.0 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise | -0.84 | -0.82 | no kit table | 5 | 16 | 267.8 | 180.9 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -0.81 | -0.91 | no kit table | 5 | 16 | 111.3 | 219.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/fall | -3.88 | -1.76 | no kit table | 5 | 16 | 562.9 | 170.7 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | slew/B-Y/fall | -2.81 | -1.71 | no kit table | 10 | 4 | 851.1 | 215.1 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -15.55 | -0.98 | no kit table | 5 | 16 | 327.7 | 217.5 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/fall/between | -1.23 | -1.94 | 2.84 (plain) | 2 | 16 | 1055.9 | 169.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | delay/A-Y/fall/between | -0.51 | -1.40 | 2.84 (plain) | 2 | 16 | 44.4 | 219.8 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise/between | -4.59 | -2.49 | 2.84 (plain) | 2 | 16 | 162.9 | 199.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/rise/between | -3.18 | -2.56 | 2.84 (plain) | 5 | 16 | 112.6 | 196.6 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise | -0.25 | -0.45 | 2.84 (plain) | 2 | 16 | 104.3 | 219.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.98 | -3.10 | 1.82 (plain) | 2 | 16 | 1085.8 | 163.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -1.07 | -2.60 | 1.82 (plain) | 2 | 16 | 34.9 | 219.8 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | delay/B-Y/fall/between | -1.52 | -2.49 | 1.82 (plain) | 2 | 4 | 102.2 | 215.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | slew/B-Y/fall/between | -0.58 | -2.43 | 1.82 (plain) | 2 | 16 | 179.3 | 215.6 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | delay/A-Y/fall/between | -0.42 | -0.94 | 1.82 (plain) | 2 | 4 | 65.9 | 219.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/C-Y/fall/between | -67.19 | -3.18 | no kit table | 5 | 16 | 2253.4 | 219.8 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise/between | +18.12 | +1.93 | no kit table | 5 | 16 | 116.5 | 218.9 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -5.76 | -1.79 | no kit table | 5 | 16 | 598.3 | 159.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -33.07 | -1.98 | no kit table | 5 | 16 | 1779.8 | 206.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise | -5.27 | -2.57 | no kit table | 5 | 16 | 343.1 | 206.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -0.53 | -1.65 | no kit table | 2 | 16 | 1124.3 | 180.9 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -1.21 | -2.87 | no kit table | 2 | 16 | 36.5 | 219.8 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/B-Y/fall/between | -1.72 | -2.95 | no kit table | 2 | 4 | 108.4 | 215.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/B-Y/fall/between | -0.62 | -2.58 | no kit table | 2 | 16 | 187.9 | 215.6 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/A-Y/fall/between | -0.47 | -0.85 | no kit table | 2 | 4 | 77.7 | 219.8 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | delay/A-Y/rise/between | -0.75 | -2.57 | 2.59 (plain) | 2 | 16 | 37.7 | 219.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | slew/B-Y/fall/between | -4.31 | -3.03 | 2.59 (plain) | 2 | 16 | 141.9 | 217.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | delay/B-Y/rise/between | -1.39 | -2.48 | 2.59 (plain) | 2 | 16 | 224.6 | 217.7 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | slew/A-Y/rise | -2.67 | -0.86 | 2.59 (plain) | 2 | 16 | 78.8 | 219.8 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | slew/A-Y/rise | -2.94 | -0.80 | 3.75 (plain) | 2 | 16 | 54.9 | 219.8 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | delay/B-Y/rise/between | -1.96 | -1.06 | 3.75 (plain) | 2 | 16 | 184.2 | 206.2 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/rise | -4.43 | -0.88 | 3.75 (plain) | 5 | 16 | 132.5 | 206.2 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/fall/between | -0.85 | -0.94 | 3.75 (plain) | 2 | 16 | 120.9 | 219.8 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | delay/B-Y/fall | -0.84 | -1.06 | 1.56 (plain) | 2 | 4 | 1095.4 | 219.5 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise/between | -0.54 | -1.60 | 1.56 (plain) | 2 | 8 | 24.2 | 219.8 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/fall/between | -0.48 | -2.73 | 1.56 (plain) | 2 | 4 | 91.2 | 215.9 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/rise/between | -3.70 | -1.98 | 1.56 (plain) | 2 | 16 | 144.2 | 217.7 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise | -0.49 | -0.52 | 1.56 (plain) | 1 | 16 | 93.5 | 219.8 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | delay/A-Y/rise/between | -1.20 | -2.84 | 2.08 (plain) | 2 | 16 | 25.1 | 219.8 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | delay/B-Y/rise | -0.62 | -1.23 | 2.08 (plain) | 2 | 4 | 99.5 | 217.7 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | slew/B-Y/rise/between | -0.69 | -2.08 | 2.08 (plain) | 2 | 16 | 166.1 | 219.5 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | slew/A-Y/rise | -0.60 | -0.57 | 2.08 (plain) | 2 | 4 | 59.8 | 219.8 |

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
