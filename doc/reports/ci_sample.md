# CI sample run

The CI sample (`cells/ci.txt`) was characterised and signed off by `bash .ci/run` on a clean clone of commit 460a9fc, with an empty HOME, on this machine's eight cores with nothing else running. The run took 32 min 12 s and the unit suite passed 278 of 278 cases. Both flavours ended in SIGNOFF PASS, the planted faults included (L: the NOR3 length fault, 270 s; R: the exchanged early and late views, 786 s). The tables below are the output of `tools/run_report.py` for that run, unchanged; each row is a cell and corner with its worst signoff arc item, the kit median of its flavour and corner, and its session time and peak memory. The session time now holds the sensitivities, sweeps and play-back of the early and late views (`doc/reports/views_ci.md`) as well as the typical grid.

Run: `bash tests/check.sh` at commit 460a9fc.
Sign-off: racorr-L: PASS; racorr-R: PASS.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | step cap | session (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -0.81 | -0.91 | no kit table | 5 | 16 | 48.3 | 97.9 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/fall | -3.88 | -1.76 | no kit table | 5 | 16 | 222.9 | 119.7 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | slew/B-Y/fall | -2.81 | -1.71 | no kit table | 10 | 4 | 245.6 | 126.8 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | slew/A-Y/rise | -15.55 | -0.98 | no kit table | 5 | 16 | 122.2 | 119.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | slew/A-Y/rise | -2.94 | -0.80 | 3.75 (plain) | 2 | 16 | 26.2 | 137.2 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | delay/B-Y/rise/between | -1.96 | -1.06 | 3.75 (plain) | 2 | 16 | 82.3 | 141.0 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/rise | -4.43 | -0.88 | 3.75 (plain) | 5 | 16 | 64.3 | 141.2 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | delay/A-Y/fall/between | -0.85 | -0.94 | 3.75 (plain) | 2 | 16 | 54.7 | 141.3 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | delay/A-Y/rise/between | -0.75 | -2.57 | 2.59 (plain) | 2 | 16 | 16.6 | 143.0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | slew/B-Y/fall/between | -4.31 | -3.03 | 2.59 (plain) | 2 | 16 | 65.3 | 142.8 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | delay/B-Y/rise/between | -1.39 | -2.48 | 2.59 (plain) | 2 | 16 | 98.1 | 144.5 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | slew/A-Y/rise | -2.67 | -0.86 | 2.59 (plain) | 2 | 16 | 43.0 | 143.2 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | delay/A-Y/rise/between | -1.20 | -2.84 | 2.08 (plain) | 2 | 16 | 13.6 | 144.5 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | delay/B-Y/rise | -0.62 | -1.23 | 2.08 (plain) | 2 | 4 | 52.6 | 144.4 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | slew/B-Y/rise/between | -0.69 | -2.08 | 2.08 (plain) | 2 | 16 | 74.2 | 144.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | slew/A-Y/rise | -0.60 | -0.57 | 2.08 (plain) | 2 | 4 | 31.6 | 144.5 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/fall/between | -1.23 | -1.94 | 2.84 (plain) | 2 | 16 | 479.6 | 143.0 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | delay/A-Y/fall/between | -0.51 | -1.40 | 2.84 (plain) | 2 | 16 | 19.9 | 119.9 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise/between | -4.59 | -2.49 | 2.84 (plain) | 2 | 16 | 78.8 | 119.6 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | delay/B-Y/rise/between | -3.18 | -2.56 | 2.84 (plain) | 5 | 16 | 57.5 | 119.9 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | slew/A-Y/rise | -0.25 | -0.45 | 2.84 (plain) | 2 | 16 | 48.4 | 120.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.44 | -2.86 | no kit table | 5 | 16 | 611.0 | 144.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise/between | +16.67 | +2.07 | no kit table | 5 | 16 | 38.9 | 97.9 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -5.65 | -1.75 | no kit table | 5 | 16 | 141.3 | 113.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | slew/B-Y/fall | -8.10 | -2.00 | no kit table | 5 | 16 | 343.5 | 133.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/rise | -0.84 | -0.82 | no kit table | 5 | 16 | 90.2 | 109.3 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | delay/B-Y/fall | -0.84 | -1.06 | 1.56 (plain) | 2 | 4 | 427.2 | 144.4 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise/between | -0.54 | -1.60 | 1.56 (plain) | 2 | 8 | 13.1 | 133.1 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/fall/between | -0.48 | -2.73 | 1.56 (plain) | 2 | 4 | 42.3 | 131.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | delay/A-Y/rise/between | -3.70 | -1.98 | 1.56 (plain) | 2 | 16 | 61.5 | 133.1 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | slew/A-Y/rise | -0.49 | -0.52 | 1.56 (plain) | 1 | 16 | 52.9 | 137.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.98 | -3.10 | 1.82 (plain) | 2 | 16 | 492.6 | 144.5 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -1.07 | -2.60 | 1.82 (plain) | 2 | 16 | 15.7 | 126.8 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | delay/B-Y/fall/between | -1.52 | -2.49 | 1.82 (plain) | 2 | 4 | 64.2 | 131.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | slew/B-Y/fall/between | -0.58 | -2.43 | 1.82 (plain) | 2 | 16 | 82.5 | 131.5 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | delay/A-Y/fall/between | -0.42 | -0.94 | 1.82 (plain) | 2 | 4 | 40.4 | 131.3 |
