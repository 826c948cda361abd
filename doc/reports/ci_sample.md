# CI sample run

The CI sample (`cells/ci.txt`) was characterised and signed off by `bash .ci/run` on a clean clone of commit 438cd2f, with an empty HOME, the environment reduced to PATH, PDK_ROOT, FLOW_HOME and PDK, on this machine's eight cores with nothing else running. The run took 31 min 48 s (1907 s). The unit suite passed 476 of 476 cases and the Python units 128 of 128. `racorr verify` passed on 30 libraries (24 fresh, 6 aged), and all three configurations ended in SIGNOFF PASS with their planted faults (L: the NOR3 length fault, 138 s; R: the exchanged early and late views, 208 s; aged L: the NBTI shift on the NMOS, 264 s).

`racorr age` now runs the fresh views of the sample and, in the same pool of sessions, the aged views of L at tt_0p70v_25c and tt_0p285v_25c (`doc/reports/aging_ci.md`). The three signoff runs build their fault copies on one core each and run side by side.

| part | from (s) | took (s) |
|---|---|---|
| build | 0 | 71 |
| unit tests, C++ and Python | 71 | 113 |
| OpenSTA sample regression | 184 | 3 |
| `racorr age` of the CI sample, fresh and aged | 187 | 1428 |
| Yosys mapping, NOR3 aging check, aged hand deck, aging report | 1615 | 5 |
| hand deck of the NOR2 late slews | 1620 | 10 |
| view reports and `racorr verify` | 1630 | 11 |
| `signoff run` L, R and aged L side by side (L ended at 1787 s, R at 1856 s, aged L at 1907 s) | 1641 | 266 |

The part times are the marks that `tests/check.sh` printed. The sample's sessions took 9744 s of ngspice in all, fresh and aged, against 8516 s for the fresh views alone at 499055e. The longest cell and corner was the aged NOR3xp33 (L) at tt_0p285v_25c with 1280 s of ngspice; the fresh NOR2xp33 (L) at tt_0p285v_25c took 971 s and had the largest session peak, 285.1 MB. The tables below are the output of `tools/run_report.py` for that run, unchanged; each row is a cell and corner with its worst signoff arc item, the kit median of its flavour and corner, and its session time and peak memory, which hold the typical grid, the statistical views and the Monte Carlo runs. Rows marked (aged) are the aged typical views, judged by `signoff/aged.toml` against the aged netlists and compared with no kit table.

Run: `bash tests/check.sh` at commit 438cd2f.
Sign-off: racorr-L: PASS; racorr-R: PASS; aged-L: PASS.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -0.81 | -0.91 | no kit table | 5 | 16 | 96.0 | 157.6 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/fall | -3.88 | -1.76 | no kit table | 5 | 16 | 372.0 | 157.7 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | slew/B-Y/fall | -2.81 | -1.71 | no kit table | 10 | 4 | 465.1 | 158.6 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -15.55 | -0.98 | no kit table | 5 | 16 | 222.5 | 158.5 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/fall/between | -1.23 | -1.94 | 2.84 (plain) | 2 | 16 | 425.5 | 163.7 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | delay/A-Y/fall/between | -0.51 | -1.40 | 2.84 (plain) | 2 | 16 | 19.9 | 158.6 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise/between | -4.59 | -2.49 | 2.84 (plain) | 2 | 16 | 72.9 | 157.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/rise/between | -3.18 | -2.56 | 2.84 (plain) | 5 | 16 | 49.6 | 158.6 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise | -0.25 | -0.45 | 2.84 (plain) | 2 | 16 | 47.5 | 158.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.44 | -2.86 | no kit table | 5 | 16 | 893.4 | 161.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise/between | +16.67 | +2.07 | no kit table | 5 | 16 | 85.9 | 133.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -5.65 | -1.75 | no kit table | 5 | 16 | 272.9 | 144.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -8.10 | -2.00 | no kit table | 5 | 16 | 970.8 | 285.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise | -0.84 | -0.82 | no kit table | 5 | 16 | 201.6 | 137.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.98 | -3.10 | 1.82 (plain) | 2 | 16 | 376.1 | 170.1 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -1.07 | -2.60 | 1.82 (plain) | 2 | 16 | 15.8 | 158.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | delay/B-Y/fall/between | -1.52 | -2.49 | 1.82 (plain) | 2 | 4 | 44.4 | 158.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | slew/B-Y/fall/between | -0.58 | -2.43 | 1.82 (plain) | 2 | 16 | 76.9 | 161.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | delay/A-Y/fall/between | -0.42 | -0.94 | 1.82 (plain) | 2 | 4 | 28.0 | 158.6 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | slew/A-Y/rise | -2.94 | -0.80 | 3.75 (plain) | 2 | 16 | 23.8 | 170.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | delay/B-Y/rise/between | -1.96 | -1.06 | 3.75 (plain) | 2 | 16 | 77.8 | 170.0 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/rise | -4.43 | -0.88 | 3.75 (plain) | 5 | 16 | 54.1 | 170.0 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/fall/between | -0.85 | -0.94 | 3.75 (plain) | 2 | 16 | 50.0 | 173.3 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | delay/A-Y/rise/between | -0.75 | -2.57 | 2.59 (plain) | 2 | 16 | 16.5 | 170.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | slew/B-Y/fall/between | -4.31 | -3.03 | 2.59 (plain) | 2 | 16 | 59.2 | 177.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | delay/B-Y/rise/between | -1.39 | -2.48 | 2.59 (plain) | 2 | 16 | 89.2 | 180.3 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | slew/A-Y/rise | -2.67 | -0.86 | 2.59 (plain) | 2 | 16 | 32.4 | 180.2 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | delay/A-Y/rise/between | -1.20 | -2.84 | 2.08 (plain) | 2 | 16 | 10.8 | 180.3 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | delay/B-Y/rise | -0.62 | -1.23 | 2.08 (plain) | 2 | 4 | 39.5 | 180.2 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | slew/B-Y/rise/between | -0.69 | -2.08 | 2.08 (plain) | 2 | 16 | 68.4 | 180.2 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | slew/A-Y/rise | -0.60 | -0.57 | 2.08 (plain) | 2 | 4 | 25.2 | 180.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/C-Y/fall/between | -67.19 | -3.18 | no kit table | 5 | 16 | 1279.5 | 180.2 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise/between | +18.12 | +1.93 | no kit table | 5 | 16 | 91.8 | 137.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -5.76 | -1.79 | no kit table | 5 | 16 | 396.0 | 149.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -33.07 | -1.98 | no kit table | 5 | 16 | 1099.0 | 170.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise | -5.27 | -2.57 | no kit table | 5 | 16 | 253.4 | 155.6 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | delay/B-Y/fall | -0.84 | -1.06 | 1.56 (plain) | 2 | 4 | 400.6 | 180.2 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise/between | -0.54 | -1.60 | 1.56 (plain) | 2 | 8 | 10.7 | 167.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/fall/between | -0.48 | -2.73 | 1.56 (plain) | 2 | 4 | 39.2 | 167.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/rise/between | -3.70 | -1.98 | 1.56 (plain) | 2 | 16 | 61.6 | 167.5 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise | -0.49 | -0.52 | 1.56 (plain) | 1 | 16 | 38.2 | 170.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -0.53 | -1.65 | no kit table | 2 | 16 | 609.5 | 180.1 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -1.21 | -2.87 | no kit table | 2 | 16 | 16.1 | 163.7 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/B-Y/fall/between | -1.72 | -2.95 | no kit table | 2 | 4 | 49.1 | 161.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/B-Y/fall/between | -0.62 | -2.58 | no kit table | 2 | 16 | 82.6 | 163.7 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/A-Y/fall/between | -0.47 | -0.85 | no kit table | 2 | 4 | 33.2 | 163.7 |

The mean libraries at the kit corners, judged by signoff as corners of their own against the nominal netlist and the kit's tables:

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) |
|---|---|---|---|---|---|
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c_mean | delay/A-Y/rise/between | -0.22 | -0.84 | 1.55 (plain) |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c_mean | delay/A-Y/rise/between | -0.52 | -0.78 | 3.09 (plain) |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c_mean | slew/A-Y/rise/between | +0.19 | +0.46 | 2.00 (plain) |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c_mean | delay/A-Y/rise/between | -0.39 | -0.53 | 3.96 (plain) |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/rise/between | -0.34 | -0.52 | 2.58 (plain) |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c_mean | delay/A-Y/rise/between | -0.61 | -0.86 | 1.55 (plain) |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c_mean | slew/B-Y/fall/between | -0.40 | -1.08 | 2.00 (plain) |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c_mean | slew/B-Y/fall/between | -1.25 | -2.59 | 3.96 (plain) |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c_mean | delay/B-Y/rise/between | -1.07 | -0.83 | 2.58 (plain) |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c_mean | delay/B-Y/rise/between | -0.30 | -1.87 | 1.55 (plain) |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c_mean | delay/B-Y/fall/between | -0.98 | -2.01 | 1.94 (plain) |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c_mean | delay/A-Y/fall/between | -2.07 | -2.21 | 2.00 (plain) |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c_mean | slew/A-Y/fall/between | -2.25 | -2.60 | 3.96 (plain) |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/fall | -0.20 | -0.57 | 2.58 (plain) |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c_mean | slew/C-Y/rise/between | +1.99 | +0.76 | 1.55 (plain) |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c_mean | delay/C-Y/rise/between | -4.57 | -1.21 | 3.09 (plain) |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c_mean | slew/A-Y/fall/between | +0.29 | +0.70 | 1.94 (plain) |
