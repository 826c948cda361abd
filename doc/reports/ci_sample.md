# CI sample run

The CI sample (`cells/ci.txt`) was characterised and signed off by `bash .ci/run` on a clean clone of commit bba807a, with an empty HOME, the environment reduced to PATH, PDK_ROOT, FLOW_HOME and PDK, on this machine's eight cores with nothing else running. The run took 35 min 54 s (2154 s in `tests/check.sh`). The unit suite passed 519 of 519 cases and the Python units 129 of 129. `racorr verify` passed on 30 libraries (24 fresh, 6 aged), and all three configurations ended in SIGNOFF PASS with their planted faults (L: the NOR3 length fault, faults item 116 s; R: the exchanged early and late views, 153 s; aged L: the NBTI shift on the NMOS, 209 s).

`racorr age` runs the fresh views of the sample and, in the same pool of sessions, the aged views of L at tt_0p70v_25c and tt_0p285v_25c (`doc/reports/aging_ci.md`). The seed pair and its tail dies run at every corner, fresh and aged, and every early and late entry carries the turn off the direction (`doc/statistical_views.md`). The jobs start the costliest first over the whole run (timing groups times devices over the supply). The three signoff runs compile their fault copies on a third of the cores each and run side by side.

| part | from (s) | took (s) |
|---|---|---|
| build | 0 | 56 |
| unit tests, C++ and Python | 56 | 83 |
| OpenSTA sample regression | 139 | 1 |
| run integrity (stop and resume of INVx1 (R)) | 140 | 12 |
| `racorr age` of the CI sample, fresh and aged | 152 | 1758 |
| Yosys mapping, NOR3 aging check, aged hand deck, aging report | 1910 | 7 |
| hand deck of the NOR2 late slews | 1917 | 10 |
| view reports and `racorr verify` | 1927 | 15 |
| `signoff run` L, R and aged L side by side (L ended at 2067 s, R at 2104 s, aged L at 2154 s) | 1942 | 212 |

The part times are the marks that `tests/check.sh` printed. The sample's sessions took 13,947 s of ngspice in all, fresh and aged (8,778 s for the fresh views), against 11,414 s in the run at 292cd94 before the turn; `racorr age` took 1758 s against 1441 s. The longest cell and corner was the aged NOR3xp33 (L) at tt_0p285v_25c with 1625 s of ngspice; the fresh NOR2xp33 (L) at tt_0p285v_25c had the largest session peak, 285 MB. The tables below are the output of `tools/run_report.py` for that run, unchanged; each row is a cell and corner with its worst signoff arc item, the kit median of its flavour and corner, and its session time and peak memory, which hold the typical grid, the statistical views and the Monte Carlo runs. Rows marked (aged) are the aged typical views, judged by `signoff/aged.toml` against the aged netlists and compared with no kit table.

Run: `bash tests/check.sh` at commit bba807a.
Sign-off: racorr-L: PASS; racorr-R: PASS; aged-L: PASS.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.44 | -2.86 | no kit table | 5 | 16 | 1043.6 | 158.3 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise/between | +16.67 | +2.07 | no kit table | 5 | 16 | 82.1 | 176.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -5.65 | -1.75 | no kit table | 5 | 16 | 305.6 | 136.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -8.10 | -2.00 | no kit table | 5 | 16 | 1290.2 | 285.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise | -0.84 | -0.82 | no kit table | 5 | 16 | 201.0 | 158.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/C-Y/fall/between | -67.19 | -3.18 | no kit table | 5 | 16 | 1625.4 | 174.8 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise/between | +18.12 | +1.93 | no kit table | 5 | 16 | 100.5 | 176.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -5.76 | -1.79 | no kit table | 5 | 16 | 461.9 | 143.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/B-Y/fall | -33.07 | -1.98 | no kit table | 5 | 16 | 1437.1 | 165.9 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c (aged) | slew/A-Y/rise | -5.27 | -2.57 | no kit table | 5 | 16 | 272.7 | 164.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -0.81 | -0.91 | no kit table | 5 | 16 | 94.3 | 179.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/fall | -3.88 | -1.76 | no kit table | 5 | 16 | 374.2 | 156.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | slew/B-Y/fall | -2.81 | -1.71 | no kit table | 10 | 4 | 655.5 | 165.9 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -15.55 | -0.98 | no kit table | 5 | 16 | 260.0 | 174.8 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/fall/between | -1.23 | -1.94 | 2.84 (plain) | 2 | 16 | 768.8 | 149.2 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | delay/A-Y/fall/between | -0.51 | -1.40 | 2.84 (plain) | 2 | 16 | 38.8 | 179.7 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise/between | -4.59 | -2.49 | 2.84 (plain) | 2 | 16 | 140.9 | 160.9 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/rise/between | -3.18 | -2.56 | 2.84 (plain) | 5 | 16 | 83.3 | 160.9 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise | -0.25 | -0.45 | 2.84 (plain) | 2 | 16 | 90.1 | 179.6 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | slew/A-Y/rise | -2.94 | -0.80 | 3.75 (plain) | 2 | 16 | 46.2 | 182.1 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | delay/B-Y/rise/between | -1.96 | -1.06 | 3.75 (plain) | 2 | 16 | 155.6 | 165.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/rise | -4.43 | -0.88 | 3.75 (plain) | 5 | 16 | 106.0 | 165.9 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/fall/between | -0.85 | -0.94 | 3.75 (plain) | 2 | 16 | 103.0 | 179.7 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | delay/B-Y/fall | -0.84 | -1.06 | 1.56 (plain) | 2 | 4 | 831.8 | 174.8 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise/between | -0.54 | -1.60 | 1.56 (plain) | 2 | 8 | 21.8 | 182.2 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/fall/between | -0.48 | -2.73 | 1.56 (plain) | 2 | 4 | 66.6 | 172.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/rise/between | -3.70 | -1.98 | 1.56 (plain) | 2 | 16 | 128.8 | 176.5 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise | -0.49 | -0.52 | 1.56 (plain) | 1 | 16 | 74.4 | 182.1 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | delay/A-Y/rise/between | -1.20 | -2.84 | 2.08 (plain) | 2 | 16 | 23.2 | 182.2 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | delay/B-Y/rise | -0.62 | -1.23 | 2.08 (plain) | 2 | 4 | 82.3 | 174.8 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | slew/B-Y/rise/between | -0.69 | -2.08 | 2.08 (plain) | 2 | 16 | 143.5 | 179.6 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | slew/A-Y/rise | -0.60 | -0.57 | 2.08 (plain) | 2 | 4 | 48.7 | 182.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.98 | -3.10 | 1.82 (plain) | 2 | 16 | 821.4 | 149.2 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -1.07 | -2.60 | 1.82 (plain) | 2 | 16 | 32.2 | 182.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | delay/B-Y/fall/between | -1.52 | -2.49 | 1.82 (plain) | 2 | 4 | 83.6 | 165.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | slew/B-Y/fall/between | -0.58 | -2.43 | 1.82 (plain) | 2 | 16 | 145.1 | 172.3 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | delay/A-Y/fall/between | -0.42 | -0.94 | 1.82 (plain) | 2 | 4 | 53.6 | 179.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -0.53 | -1.65 | no kit table | 2 | 16 | 939.1 | 160.9 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/A-Y/rise/between | -1.21 | -2.87 | no kit table | 2 | 16 | 31.7 | 182.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/B-Y/fall/between | -1.72 | -2.95 | no kit table | 2 | 4 | 86.1 | 169.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c (aged) | slew/B-Y/fall/between | -0.62 | -2.58 | no kit table | 2 | 16 | 150.6 | 172.3 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c (aged) | delay/A-Y/fall/between | -0.47 | -0.85 | no kit table | 2 | 4 | 64.4 | 179.7 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | delay/A-Y/rise/between | -0.75 | -2.57 | 2.59 (plain) | 2 | 16 | 34.0 | 182.2 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | slew/B-Y/fall/between | -4.31 | -3.03 | 2.59 (plain) | 2 | 16 | 112.8 | 172.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | delay/B-Y/rise/between | -1.39 | -2.48 | 2.59 (plain) | 2 | 16 | 171.2 | 174.8 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | slew/A-Y/rise | -2.67 | -0.86 | 2.59 (plain) | 2 | 16 | 63.2 | 179.7 |

The mean libraries at the kit corners, judged by signoff as corners of their own against the nominal netlist and the kit's tables:

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) |
|---|---|---|---|---|---|
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c_mean | delay/A-Y/rise/between | -0.22 | -0.84 | 1.51 (plain) |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c_mean | delay/A-Y/rise/between | -0.52 | -0.78 | 3.08 (plain) |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c_mean | slew/A-Y/rise/between | +0.19 | +0.46 | 2.08 (plain) |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c_mean | delay/A-Y/rise/between | -0.39 | -0.53 | 3.96 (plain) |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/rise/between | -0.34 | -0.52 | 2.58 (plain) |
| INVx1_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/rise/between | -3.12 | -2.88 | 2.58 (plain) |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c_mean | delay/A-Y/rise/between | -0.61 | -0.86 | 1.51 (plain) |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c_mean | delay/A-Y/rise/between | -1.87 | -2.49 | 2.08 (plain) |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c_mean | slew/B-Y/fall/between | -1.25 | -2.59 | 3.96 (plain) |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c_mean | delay/B-Y/rise/between | -1.07 | -0.83 | 2.58 (plain) |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c_mean | delay/B-Y/rise/between | -0.30 | -1.87 | 1.51 (plain) |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c_mean | delay/A-Y/rise/between | -4.05 | -1.90 | 3.08 (plain) |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c_mean | delay/B-Y/fall/between | -0.98 | -2.01 | 1.90 (plain) |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c_mean | delay/A-Y/fall/between | -2.07 | -2.21 | 2.08 (plain) |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c_mean | slew/A-Y/fall/between | -2.25 | -2.60 | 3.96 (plain) |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c_mean | delay/A-Y/fall | -0.20 | -0.57 | 2.58 (plain) |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c_mean | delay/B-Y/fall/between | -0.99 | -2.15 | 1.51 (plain) |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c_mean | delay/C-Y/rise/between | -4.57 | -1.21 | 3.08 (plain) |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c_mean | delay/B-Y/fall | +0.30 | +0.77 | 1.90 (plain) |
