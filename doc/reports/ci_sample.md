# CI sample run

The CI sample (`cells/ci.txt`) was characterised and signed off by `bash .ci/run` on a clean clone of commit 8ca0166, with an empty HOME, the environment reduced to PATH, PDK_ROOT, FLOW_HOME and PDK, on this machine's eight cores with nothing else running. The run took 31 min 14 s (1874 s) and the unit suite passed 435 of 435 cases and the Python units 87 of 87. `racorr verify` passed on 24 libraries, and both flavours ended in SIGNOFF PASS, the planted faults included (L: the NOR3 length fault, 182 s; R: the exchanged early and late views, 257 s, its copy reading the clean build's cache).

| part | from (s) | took (s) |
|---|---|---|
| build | 0 | 66 |
| unit tests, C++ and Python | 66 | 82 |
| OpenSTA sample regression | 148 | 16 |
| `racorr char` of the CI sample | 164 | 1218 |
| Yosys mapping, hand deck, view reports | 1382 | 17 |
| `racorr verify` | 1399 | 14 |
| `signoff run` L (faults 182 s) | 1413 | 193 |
| `signoff run` R (faults 257 s) | 1606 | 266 |

The part times are read from the times at which the run wrote each part's last file. The sample's sessions took 8032 s of ngspice in all. The longest cell and corner was NOR2xp33 (L) at tt_0p285v_25c with 1214 s of ngspice and 2501 transients for its views (its mean check ran 200 samples at each of its four points), and it also had the largest session peak, 285.2 MB. NOR3xp33 (L) at tt_0p285v_25c took 1133 s with 1484 transients. The tables below are the output of `tools/run_report.py` for that run, unchanged; each row is a cell and corner with its worst signoff arc item, the kit median of its flavour and corner, and its session time and peak memory, which hold the typical grid, the statistical views and the Monte Carlo runs.

Run: `bash tests/check.sh` at commit 8ca0166.
Sign-off: racorr-L: PASS; racorr-R: PASS.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -0.81 | -0.91 | no kit table | 5 | 16 | 127.4 | 108.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/fall | -3.88 | -1.76 | no kit table | 5 | 16 | 454.9 | 134.1 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | slew/B-Y/fall | -2.81 | -1.71 | no kit table | 10 | 4 | 625.3 | 145.1 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -15.55 | -0.98 | no kit table | 5 | 16 | 296.5 | 129.8 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/fall/between | -1.23 | -1.94 | 2.84 (plain) | 2 | 16 | 633.2 | 150.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | delay/A-Y/fall/between | -0.51 | -1.40 | 2.84 (plain) | 2 | 16 | 31.6 | 128.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise/between | -4.59 | -2.49 | 2.84 (plain) | 2 | 16 | 116.4 | 127.9 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/rise/between | -3.18 | -2.56 | 2.84 (plain) | 5 | 16 | 76.1 | 128.8 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise | -0.25 | -0.45 | 2.84 (plain) | 2 | 16 | 82.9 | 130.3 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | slew/A-Y/rise | -2.94 | -0.80 | 3.75 (plain) | 2 | 16 | 39.4 | 149.4 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | delay/B-Y/rise/between | -1.96 | -1.06 | 3.75 (plain) | 2 | 16 | 105.1 | 149.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/rise | -4.43 | -0.88 | 3.75 (plain) | 5 | 16 | 78.4 | 149.4 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/fall/between | -0.85 | -0.94 | 3.75 (plain) | 2 | 16 | 81.0 | 155.5 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | delay/A-Y/rise/between | -0.75 | -2.57 | 2.59 (plain) | 2 | 16 | 26.6 | 155.5 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | slew/B-Y/fall/between | -4.31 | -3.03 | 2.59 (plain) | 2 | 16 | 102.8 | 155.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | delay/B-Y/rise/between | -1.39 | -2.48 | 2.59 (plain) | 2 | 16 | 166.4 | 155.5 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | slew/A-Y/rise | -2.67 | -0.86 | 2.59 (plain) | 2 | 16 | 59.4 | 155.5 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | delay/A-Y/rise/between | -1.20 | -2.84 | 2.08 (plain) | 2 | 16 | 20.5 | 155.5 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | delay/B-Y/rise | -0.62 | -1.23 | 2.08 (plain) | 2 | 4 | 72.6 | 155.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | slew/B-Y/rise/between | -0.69 | -2.08 | 2.08 (plain) | 2 | 16 | 119.9 | 155.5 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | slew/A-Y/rise | -0.60 | -0.57 | 2.08 (plain) | 2 | 4 | 43.8 | 155.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.98 | -3.10 | 1.82 (plain) | 2 | 16 | 600.6 | 155.5 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -1.07 | -2.60 | 1.82 (plain) | 2 | 16 | 24.5 | 138.8 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | delay/B-Y/fall/between | -1.52 | -2.49 | 1.82 (plain) | 2 | 4 | 73.3 | 137.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | slew/B-Y/fall/between | -0.58 | -2.43 | 1.82 (plain) | 2 | 16 | 138.7 | 140.8 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | delay/A-Y/fall/between | -0.42 | -0.94 | 1.82 (plain) | 2 | 4 | 49.2 | 139.8 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | delay/B-Y/fall | -0.84 | -1.06 | 1.56 (plain) | 2 | 4 | 615.1 | 155.5 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise/between | -0.54 | -1.60 | 1.56 (plain) | 2 | 8 | 17.1 | 141.3 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/fall/between | -0.48 | -2.73 | 1.56 (plain) | 2 | 4 | 64.9 | 140.8 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/rise/between | -3.70 | -1.98 | 1.56 (plain) | 2 | 16 | 82.6 | 148.5 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise | -0.49 | -0.52 | 1.56 (plain) | 1 | 16 | 51.3 | 148.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.44 | -2.86 | no kit table | 5 | 16 | 1132.8 | 155.5 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise/between | +16.67 | +2.07 | no kit table | 5 | 16 | 96.0 | 105.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -5.65 | -1.75 | no kit table | 5 | 16 | 304.2 | 124.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -8.10 | -2.00 | no kit table | 5 | 16 | 1214.3 | 285.2 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise | -0.84 | -0.82 | no kit table | 5 | 16 | 207.1 | 116.2 |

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
