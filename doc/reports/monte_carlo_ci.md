# Monte Carlo and the mean view of the CI sample

The report below is `build/report/monte_carlo.md` of the sample refresh at commit 64a96c5: the CI command of `tests/check.sh` run in a clean clone with `--jobs 6`, written by `tools/monte_carlo_report.py` with its own title dropped. Its sessions ran in three passes of the same build folder (the code at 80c7cf4, then the per-device sweeps at a3aaf87, then 64a96c5, whose changes to the surrogate's variance re-ran no session), so every session was run or taken from the cache with its recorded time. The committed mean samples, corners files and `project:views:` rows of `signoff/pending` come from this run. The later commits change `racorr verify`, tests and documents, and no output of `racorr char`.

In that run 231 of the 240 mean tables were written. Every one of the 180 tables at the nominal and kit corners was written, and 51 of the 60 near threshold. Of the 9 left out, four NOR2xp33 (R) tables at tt_0p335v_25c miss their mean play-back or mean check by 1.24 to 1.55 bounds, four NOR2xp33 (L) tables at tt_0p285v_25c have a mean check that stays undecided at 200 samples (standard error 0.26 to 0.53 of the bound), and NOR3xp33 (L) A fall_transition at tt_0p285v_25c misses its mean play-back at 640 ps, 0.72 fF by 1.05 bounds. The worst written table is 0.71 of the bound at a mean check point and 0.94 at a mean play-back point. The seed pair passed every table of both near-threshold corners: the largest difference of the cell sigma is 0.14 of 15 % of sigma, and of late minus mean 0.73. The longest cell and corner was NOR3xp33 (L) at tt_0p285v_25c with 1641 s of ngspice and 964 transients beyond its typical grid, on a machine shared with another run, and the largest session peak 147.6 MB.

`racorr char --kit asap7 --cells cells/ci.txt --flavours L,R --corners tt_0p70v_25c,tt_0p285v_25c,tt_0p335v_25c,ff_0p77v_0c,ss_0p63v_100c --views typical,mean,early,late --mc 200 --seed 11 --pair-corners tt_0p285v_25c,tt_0p335v_25c --jobs 6` at commit 64a96c5. Every figure below is from its `build/report/views.tsv`. Times are in ps. The control-variate mean is given with its standard error. The mean check is the worst error of the mean table against the control-variate mean of a new seed at its four check points, the mean play-back the worst against the model mean at the eleven play-back points, both as shares of max(5 %, 2 ps).

## At the reference point

| cell | corner | table | samples (failed) | plain mean | plain sigma | CV mean | CV sigma | model mean | model sigma | mean check | check samples | mean play-back | mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 288.46 | 57.05 | 292.84 ± 0.176 | 63.72 | 292.87 | 58.57 | 0.14 | 25-25 | 0.40 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 394.21 | 94.16 | 401.47 ± 0.297 | 105.40 | 401.48 | 96.53 | 0.41 | 25-25 | 0.39 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 244.96 | 64.05 | 245.24 ± 0.490 | 60.51 | 244.45 | 53.73 | 0.19 | 25-25 | 0.45 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 300.00 | 104.82 | 300.38 ± 0.821 | 98.89 | 298.93 | 87.24 | 0.55 | 25-25 | 0.63 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 217.74 | 67.70 | 221.74 ± 0.506 | 66.99 | 221.46 | 58.88 | 0.09 | 25-25 | 0.49 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 322.66 | 110.97 | 329.10 ± 0.855 | 110.00 | 328.59 | 96.15 | 0.38 | 25-25 | 0.65 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 231.86 | 51.21 | 228.31 ± 0.378 | 48.51 | 227.30 | 43.13 | 0.32 | 25-25 | 0.50 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 326.33 | 81.55 | 320.35 ± 0.617 | 76.61 | 318.71 | 67.60 | 0.51 | 25-25 | 0.47 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 200 (0) | 214.88 | 59.16 | 219.64 ± 0.372 | 66.36 | 219.69 | 58.20 | 0.10 | 25-25 | 0.55 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 200 (0) | 313.71 | 95.61 | 321.40 ± 0.620 | 107.45 | 321.49 | 93.80 | 0.36 | 25-25 | 0.67 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 200 (0) | 230.32 | 52.34 | 226.36 ± 0.386 | 49.15 | 225.34 | 43.75 | 0.30 | 25-25 | 0.59 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 200 (0) | 326.33 | 81.55 | 320.35 ± 0.619 | 76.62 | 318.68 | 67.61 | 0.55 | 25-25 | 0.51 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 308.14 | 80.35 | 310.79 ± 0.960 | 93.97 | 308.27 | 72.91 | 0.56 | 25-102 | 0.61 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 328.10 | 102.79 | 330.96 ± 0.787 | 106.99 | 329.47 | 93.22 | 0.18 | 25-102 | 0.44 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 296.93 | 88.94 | 299.22 ± 0.927 | 93.09 | 297.92 | 73.91 | 0.50 | 25-102 | 0.44 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 262.38 | 102.11 | 263.85 ± 0.885 | 103.97 | 262.23 | 85.70 | 0.40 | 25-102 | 0.54 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 331.85 | 75.45 | 334.25 ± 0.403 | 73.51 | 333.76 | 67.78 | 0.09 | 25-25 | 0.36 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 440.01 | 122.76 | 443.88 ± 0.679 | 119.52 | 443.05 | 109.77 | 0.28 | 25-25 | 0.44 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 410.52 | 70.61 | 418.99 ± 0.415 | 72.51 | 418.83 | 66.91 | 0.12 | 25-25 | 0.28 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 536.50 | 111.08 | 549.48 ± 0.653 | 113.55 | 549.27 | 104.56 | 0.22 | 25-25 | 0.36 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 200 (0) | 336.27 | 76.71 | 332.68 ± 0.443 | 72.85 | 332.18 | 67.19 | 0.13 | 25-25 | 0.37 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 200 (0) | 442.28 | 123.52 | 436.44 ± 0.741 | 117.21 | 435.61 | 107.66 | 0.29 | 25-25 | 0.44 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 200 (0) | 406.62 | 71.72 | 414.96 ± 0.420 | 73.16 | 414.83 | 67.61 | 0.11 | 25-25 | 0.34 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 200 (0) | 536.50 | 111.08 | 549.47 ± 0.653 | 113.55 | 549.24 | 104.56 | 0.24 | 25-25 | 0.38 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 383.05 | 62.85 | 387.19 ± 0.192 | 70.58 | 387.49 | 66.92 | 0.14 | 25-25 | 0.23 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 540.36 | 104.50 | 547.27 ± 0.332 | 117.64 | 547.77 | 111.27 | 0.23 | 25-25 | 0.30 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 373.62 | 87.97 | 377.77 ± 0.570 | 88.34 | 377.91 | 81.42 | 0.26 | 25-25 | 0.29 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 501.76 | 145.70 | 508.58 ± 0.964 | 146.45 | 508.81 | 134.59 | 0.41 | 25-25 | 0.46 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 593.40 | 93.58 | 589.32 ± 0.535 | 103.98 | 589.11 | 95.82 | 0.21 | 25-25 | 0.40 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 880.91 | 153.39 | 873.35 ± 0.880 | 168.66 | 872.88 | 155.06 | 0.39 | 25-25 | 0.36 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 568.64 | 228.79 | 589.73 ± 2.068 | 299.59 | 588.89 | 229.18 | 0.61 | 25-25 | 1.26 | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 833.86 | 381.03 | 869.15 ± 3.497 | 499.66 | 867.71 | 380.57 | 1.24 | 25-25 | 1.54 | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 200 (0) | 593.56 | 96.15 | 588.61 ± 0.538 | 105.65 | 588.40 | 97.52 | 0.20 | 25-25 | 0.44 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 200 (0) | 880.91 | 153.38 | 873.35 ± 0.882 | 168.65 | 872.90 | 155.05 | 0.42 | 25-25 | 0.39 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 200 (0) | 576.49 | 299.60 | 592.13 ± 4.401 | 296.78 | 586.78 | 227.89 | 0.42 | 25-25 | 1.28 | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 200 (0) | 838.42 | 494.58 | 863.85 ± 7.364 | 490.21 | 854.85 | 374.41 | 0.77 | 25-25 | 1.55 | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 438.15 | 104.91 | 435.23 ± 1.275 | 94.54 | 432.35 | 83.75 | 0.23 | 200-200 | 0.60 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 648.26 | 172.40 | 643.16 ± 2.252 | 152.96 | 638.37 | 134.15 | 0.41 | 200-200 | 0.47 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 440.91 | 378.79 | 411.34 ± 12.855 | 227.21 | 375.93 | 153.57 | 0.22 | 200-200 | 1.60 | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 636.77 | 639.50 | 587.47 ± 21.973 | 383.96 | 526.84 | 253.40 | 0.00 | 200-200 | 1.63 | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 200 (0) | 436.52 | 107.54 | 433.24 ± 1.311 | 95.53 | 430.35 | 85.03 | 0.22 | 200-200 | 0.66 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 200 (0) | 648.27 | 172.40 | 643.16 ± 2.251 | 152.96 | 638.39 | 134.15 | 0.46 | 200-200 | 0.51 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 200 (0) | 371.06 | 225.73 | 382.31 ± 5.188 | 229.71 | 374.09 | 152.45 | 0.00 | 200-200 | 1.64 | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 200 (0) | 513.32 | 373.15 | 531.62 ± 8.712 | 380.15 | 517.59 | 248.53 | 0.00 | 200-200 | 1.66 | left out |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 43.75 | 1.64 | 43.85 ± 0.000 | 1.73 | 43.85 | 1.72 | 0.22 | 25-25 | 0.22 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 72.99 | 1.93 | 73.13 ± 0.001 | 2.04 | 73.13 | 2.03 | 0.18 | 25-25 | 0.18 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 36.98 | 1.64 | 37.00 ± 0.001 | 1.57 | 37.00 | 1.57 | 0.41 | 25-25 | 0.41 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 53.64 | 1.36 | 53.67 ± 0.001 | 1.30 | 53.66 | 1.29 | 0.20 | 25-25 | 0.21 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 481.50 | 99.07 | 485.13 ± 1.022 | 115.15 | 485.21 | 95.42 | 0.40 | 25-200 | 0.42 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 450.23 | 106.44 | 451.26 ± 0.518 | 117.10 | 451.19 | 107.39 | 0.25 | 25-200 | 0.32 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 485.69 | 103.77 | 491.19 ± 0.679 | 116.18 | 490.13 | 101.06 | 0.25 | 25-200 | 0.35 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 433.98 | 126.79 | 436.26 ± 0.710 | 148.85 | 435.95 | 131.05 | 0.07 | 25-200 | 0.34 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 63.23 | 3.09 | 63.19 ± 0.004 | 3.07 | 63.21 | 3.05 | 0.44 | 25-25 | 0.42 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 111.23 | 3.09 | 111.10 ± 0.016 | 2.90 | 110.96 | 2.89 | 0.12 | 25-25 | 0.12 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 63.84 | 5.19 | 63.17 ± 0.007 | 4.65 | 63.15 | 4.61 | 0.49 | 25-25 | 0.46 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 88.18 | 3.92 | 87.68 ± 0.011 | 3.30 | 87.67 | 3.17 | 0.14 | 25-25 | 0.15 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 200 (0) | 67.42 | 3.29 | 67.26 ± 0.003 | 3.12 | 67.25 | 3.11 | 0.51 | 25-25 | 0.51 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 200 (0) | 112.44 | 2.79 | 112.34 ± 0.012 | 2.64 | 112.42 | 2.61 | 0.16 | 25-25 | 0.16 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 200 (0) | 62.13 | 4.60 | 62.48 ± 0.005 | 4.60 | 62.47 | 4.56 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 200 (0) | 84.76 | 3.17 | 84.99 ± 0.015 | 3.17 | 84.96 | 3.02 | 0.16 | 25-25 | 0.15 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 38.25 | 1.94 | 38.41 ± 0.001 | 1.85 | 38.41 | 1.84 | 0.39 | 25-25 | 0.39 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 60.26 | 2.02 | 60.44 ± 0.003 | 1.94 | 60.43 | 1.91 | 0.18 | 25-25 | 0.18 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 32.16 | 1.34 | 32.10 ± 0.001 | 1.34 | 32.11 | 1.33 | 0.37 | 25-25 | 0.37 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 50.95 | 1.14 | 50.84 ± 0.003 | 1.08 | 50.83 | 1.06 | 0.15 | 25-25 | 0.15 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 200 (0) | 37.52 | 1.74 | 37.66 ± 0.001 | 1.81 | 37.66 | 1.80 | 0.41 | 25-25 | 0.41 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 200 (0) | 58.10 | 1.75 | 58.23 ± 0.003 | 1.85 | 58.22 | 1.83 | 0.18 | 25-25 | 0.18 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 200 (0) | 34.41 | 1.46 | 34.26 ± 0.001 | 1.40 | 34.26 | 1.39 | 0.51 | 25-25 | 0.51 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 200 (0) | 51.65 | 0.94 | 51.57 ± 0.002 | 0.91 | 51.56 | 0.90 | 0.10 | 25-25 | 0.11 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 446.09 | 64.43 | 446.53 ± 0.311 | 66.98 | 446.08 | 61.75 | 0.12 | 27-32 | 0.44 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 662.81 | 97.98 | 663.43 ± 0.512 | 102.80 | 662.81 | 93.90 | 0.29 | 27-32 | 0.32 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 225.49 | 63.73 | 221.46 ± 0.693 | 67.56 | 220.45 | 56.10 | 0.45 | 27-32 | 0.69 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 256.43 | 100.46 | 250.34 ± 1.121 | 106.24 | 248.62 | 87.23 | 0.60 | 27-32 | 1.05 | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 200 (0) | 455.39 | 63.30 | 455.75 ± 0.315 | 66.74 | 455.32 | 61.44 | 0.13 | 27-32 | 0.43 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 200 (0) | 662.81 | 97.98 | 663.44 ± 0.512 | 102.80 | 662.84 | 93.89 | 0.28 | 27-32 | 0.31 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 200 (0) | 229.50 | 67.89 | 223.96 ± 0.726 | 68.46 | 222.78 | 57.09 | 0.33 | 27-32 | 0.73 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 200 (0) | 265.10 | 107.78 | 256.48 ± 1.176 | 108.75 | 254.47 | 89.35 | 0.71 | 27-32 | 0.94 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 200 (0) | 461.54 | 63.63 | 461.56 ± 0.323 | 66.43 | 461.13 | 61.09 | 0.14 | 27-32 | 0.38 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 200 (0) | 662.81 | 97.98 | 663.44 ± 0.512 | 102.80 | 662.82 | 93.90 | 0.25 | 27-32 | 0.29 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 200 (0) | 226.60 | 58.67 | 226.31 ± 0.474 | 70.52 | 226.07 | 58.56 | 0.40 | 27-32 | 0.77 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 200 (0) | 259.71 | 92.04 | 259.60 ± 0.757 | 111.20 | 259.13 | 91.19 | 0.57 | 27-32 | 0.84 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 47.58 | 2.26 | 47.61 ± 0.002 | 2.36 | 47.61 | 2.36 | 0.10 | 25-25 | 0.09 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 56.32 | 2.21 | 56.39 ± 0.002 | 2.21 | 56.38 | 2.19 | 0.03 | 25-25 | 0.05 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 46.18 | 2.33 | 46.27 ± 0.003 | 2.28 | 46.27 | 2.26 | 0.11 | 25-25 | 0.09 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 42.39 | 1.59 | 42.42 ± 0.002 | 1.56 | 42.41 | 1.55 | 0.09 | 25-25 | 0.10 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 32.05 | 1.07 | 32.12 ± 0.001 | 1.12 | 32.12 | 1.12 | 0.47 | 25-25 | 0.48 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 48.59 | 0.83 | 48.64 ± 0.001 | 0.88 | 48.66 | 0.88 | 0.14 | 25-25 | 0.13 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 28.28 | 1.12 | 28.30 ± 0.000 | 1.08 | 28.30 | 1.07 | 0.59 | 25-25 | 0.59 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 39.72 | 0.53 | 39.72 ± 0.002 | 0.51 | 39.72 | 0.49 | 0.08 | 25-25 | 0.08 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 33.55 | 1.72 | 33.56 ± 0.003 | 1.80 | 33.56 | 1.81 | 0.10 | 25-25 | 0.09 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 36.31 | 1.10 | 36.35 ± 0.005 | 1.09 | 36.38 | 1.06 | 0.04 | 25-25 | 0.07 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 34.02 | 1.72 | 34.09 ± 0.003 | 1.69 | 34.11 | 1.69 | 0.10 | 25-25 | 0.09 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 29.69 | 0.77 | 29.70 ± 0.002 | 0.76 | 29.68 | 0.78 | 0.03 | 25-25 | 0.17 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 28.74 | 1.30 | 28.85 ± 0.001 | 1.24 | 28.85 | 1.23 | 0.19 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 40.83 | 0.85 | 40.91 ± 0.002 | 0.82 | 40.88 | 0.81 | 0.17 | 25-25 | 0.17 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 23.38 | 1.03 | 23.35 ± 0.001 | 1.04 | 23.35 | 1.04 | 0.26 | 25-25 | 0.26 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 36.66 | 0.51 | 36.61 ± 0.003 | 0.48 | 36.61 | 0.50 | 0.17 | 25-25 | 0.17 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 200 (0) | 28.09 | 1.17 | 28.18 ± 0.001 | 1.21 | 28.18 | 1.20 | 0.21 | 25-25 | 0.21 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 200 (0) | 39.34 | 0.72 | 39.39 ± 0.001 | 0.76 | 39.41 | 0.76 | 0.19 | 25-25 | 0.18 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 200 (0) | 26.14 | 1.04 | 26.04 ± 0.001 | 1.00 | 26.04 | 0.99 | 0.36 | 25-25 | 0.36 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 200 (0) | 38.01 | 0.35 | 37.99 ± 0.004 | 0.34 | 37.97 | 0.34 | 0.14 | 25-25 | 0.14 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 38.71 | 1.61 | 38.68 ± 0.001 | 1.59 | 38.68 | 1.58 | 0.29 | 25-25 | 0.28 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 67.95 | 1.71 | 67.88 ± 0.002 | 1.61 | 67.87 | 1.59 | 0.15 | 25-25 | 0.16 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 39.22 | 2.70 | 38.87 ± 0.003 | 2.42 | 38.87 | 2.40 | 0.36 | 25-25 | 0.36 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 58.81 | 2.18 | 58.54 ± 0.007 | 1.87 | 58.52 | 1.81 | 0.17 | 25-25 | 0.17 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 200 (0) | 40.72 | 1.76 | 40.64 ± 0.001 | 1.66 | 40.64 | 1.66 | 0.34 | 25-25 | 0.34 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 200 (0) | 68.31 | 1.55 | 68.25 ± 0.004 | 1.46 | 68.23 | 1.45 | 0.15 | 25-25 | 0.14 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 200 (0) | 38.12 | 2.39 | 38.30 ± 0.002 | 2.39 | 38.30 | 2.37 | 0.37 | 25-25 | 0.37 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 200 (0) | 56.56 | 1.79 | 56.69 ± 0.003 | 1.79 | 56.70 | 1.75 | 0.17 | 25-25 | 0.17 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 41.34 | 1.27 | 41.36 ± 0.001 | 1.28 | 41.35 | 1.28 | 0.30 | 25-25 | 0.29 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 71.96 | 1.06 | 71.95 ± 0.002 | 1.07 | 71.94 | 1.07 | 0.10 | 25-25 | 0.10 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 25.56 | 1.16 | 25.44 ± 0.001 | 1.23 | 25.44 | 1.22 | 0.61 | 25-25 | 0.60 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 33.05 | 0.40 | 33.02 ± 0.002 | 0.41 | 33.04 | 0.41 | 0.15 | 25-25 | 0.14 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 200 (0) | 40.83 | 1.18 | 40.83 ± 0.001 | 1.24 | 40.83 | 1.24 | 0.22 | 25-25 | 0.22 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 200 (0) | 71.73 | 1.15 | 71.73 ± 0.003 | 1.15 | 71.76 | 1.15 | 0.11 | 25-25 | 0.11 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 200 (0) | 26.14 | 1.23 | 26.01 ± 0.001 | 1.25 | 26.01 | 1.24 | 0.58 | 25-25 | 0.58 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 200 (0) | 34.47 | 0.45 | 34.43 ± 0.004 | 0.45 | 34.43 | 0.42 | 0.14 | 25-25 | 0.14 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 200 (0) | 39.71 | 1.24 | 39.68 ± 0.001 | 1.26 | 39.68 | 1.25 | 0.17 | 25-25 | 0.16 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 200 (0) | 71.27 | 1.18 | 71.26 ± 0.002 | 1.19 | 71.24 | 1.18 | 0.12 | 25-25 | 0.12 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 200 (0) | 26.64 | 1.16 | 26.59 ± 0.001 | 1.27 | 26.59 | 1.26 | 0.57 | 25-25 | 0.56 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 200 (0) | 35.75 | 0.42 | 35.74 ± 0.002 | 0.47 | 35.75 | 0.48 | 0.13 | 25-25 | 0.13 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 68.10 | 2.34 | 68.14 ± 0.002 | 2.38 | 68.14 | 2.37 | 0.42 | 25-25 | 0.41 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 117.85 | 1.93 | 117.81 ± 0.004 | 1.95 | 117.87 | 1.94 | 0.09 | 25-25 | 0.09 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 43.60 | 2.54 | 43.35 ± 0.001 | 2.68 | 43.35 | 2.68 | 0.62 | 25-25 | 0.62 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 52.24 | 0.53 | 52.19 ± 0.003 | 0.55 | 52.17 | 0.53 | 0.25 | 25-25 | 0.25 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 200 (0) | 66.06 | 2.25 | 66.07 ± 0.003 | 2.36 | 66.08 | 2.36 | 0.32 | 25-25 | 0.32 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 200 (0) | 116.86 | 2.06 | 116.83 ± 0.002 | 2.08 | 116.81 | 2.06 | 0.08 | 25-25 | 0.08 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 200 (0) | 44.41 | 2.65 | 44.14 ± 0.001 | 2.68 | 44.16 | 2.68 | 0.58 | 25-25 | 0.59 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 200 (0) | 54.24 | 0.60 | 54.18 ± 0.004 | 0.60 | 54.10 | 0.57 | 0.24 | 25-25 | 0.23 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 200 (0) | 63.62 | 2.37 | 63.55 ± 0.003 | 2.43 | 63.55 | 2.42 | 0.27 | 25-25 | 0.26 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 200 (0) | 115.63 | 2.13 | 115.63 ± 0.003 | 2.17 | 115.68 | 2.15 | 0.12 | 25-25 | 0.12 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 200 (0) | 45.07 | 2.46 | 44.95 ± 0.001 | 2.69 | 44.95 | 2.69 | 0.56 | 25-25 | 0.56 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 200 (0) | 55.99 | 0.57 | 55.99 ± 0.004 | 0.64 | 56.02 | 0.60 | 0.23 | 25-25 | 0.22 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 22.61 | 1.04 | 22.70 ± 0.001 | 0.99 | 22.70 | 0.99 | 0.39 | 25-25 | 0.39 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 31.48 | 0.32 | 31.50 ± 0.005 | 0.31 | 31.52 | 0.32 | 0.14 | 25-25 | 0.14 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 17.22 | 0.87 | 17.21 ± 0.001 | 0.88 | 17.21 | 0.88 | 0.35 | 25-25 | 0.35 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 29.41 | 0.22 | 29.39 ± 0.007 | 0.21 | 29.34 | 0.21 | 0.09 | 25-25 | 0.10 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 200 (0) | 21.90 | 0.97 | 21.98 ± 0.001 | 0.99 | 21.98 | 0.99 | 0.42 | 25-25 | 0.42 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 200 (0) | 30.23 | 0.27 | 30.25 ± 0.004 | 0.29 | 30.26 | 0.27 | 0.14 | 25-25 | 0.14 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 200 (0) | 20.49 | 0.91 | 20.39 ± 0.001 | 0.87 | 20.39 | 0.87 | 0.54 | 25-25 | 0.53 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 200 (0) | 31.19 | 0.12 | 31.19 ± 0.001 | 0.12 | 31.19 | 0.11 | 0.05 | 25-25 | 0.05 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 24.81 | 0.79 | 24.86 ± 0.001 | 0.82 | 24.86 | 0.82 | 0.31 | 25-25 | 0.31 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 36.63 | 0.34 | 36.66 ± 0.002 | 0.36 | 36.65 | 0.37 | 0.17 | 25-25 | 0.18 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 22.24 | 0.92 | 22.26 ± 0.001 | 0.89 | 22.26 | 0.89 | 0.45 | 25-25 | 0.45 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 32.25 | 0.18 | 32.26 ± 0.006 | 0.17 | 32.23 | 0.17 | 0.14 | 25-25 | 0.15 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 24.62 | 1.39 | 24.62 ± 0.003 | 1.47 | 24.62 | 1.47 | 0.10 | 25-25 | 0.08 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 25.88 | 0.55 | 25.89 ± 0.001 | 0.55 | 25.89 | 0.54 | 0.04 | 25-25 | 0.04 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 25.99 | 1.38 | 26.04 ± 0.003 | 1.37 | 26.04 | 1.37 | 0.08 | 25-25 | 0.07 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 22.47 | 0.39 | 22.48 ± 0.001 | 0.38 | 22.46 | 0.40 | 0.04 | 25-25 | 0.03 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 28.07 | 1.13 | 28.06 ± 0.002 | 1.13 | 28.07 | 1.12 | 0.37 | 25-25 | 0.35 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 49.14 | 0.84 | 49.10 ± 0.002 | 0.79 | 49.11 | 0.78 | 0.08 | 25-25 | 0.08 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 30.67 | 1.86 | 30.43 ± 0.002 | 1.70 | 30.42 | 1.69 | 0.49 | 25-25 | 0.47 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 46.19 | 0.92 | 46.08 ± 0.003 | 0.78 | 46.07 | 0.76 | 0.07 | 25-25 | 0.07 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 200 (0) | 30.62 | 1.19 | 30.56 ± 0.001 | 1.14 | 30.56 | 1.13 | 0.49 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 200 (0) | 50.03 | 0.69 | 50.02 ± 0.004 | 0.65 | 50.00 | 0.64 | 0.07 | 25-25 | 0.08 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 200 (0) | 29.69 | 1.67 | 29.82 ± 0.001 | 1.67 | 29.82 | 1.66 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 200 (0) | 44.44 | 0.74 | 44.49 ± 0.003 | 0.74 | 44.50 | 0.71 | 0.08 | 25-25 | 0.08 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 67.37 | 2.16 | 67.49 ± 0.001 | 2.28 | 67.50 | 2.27 | 0.49 | 25-25 | 0.49 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 93.41 | 2.10 | 93.53 ± 0.002 | 2.24 | 93.53 | 2.22 | 0.23 | 25-25 | 0.22 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 59.91 | 2.23 | 60.05 ± 0.001 | 2.16 | 60.05 | 2.16 | 0.52 | 25-25 | 0.52 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 69.12 | 1.56 | 69.21 ± 0.002 | 1.53 | 69.20 | 1.52 | 0.16 | 25-25 | 0.16 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 61.24 | 2.33 | 61.29 ± 0.002 | 2.45 | 61.29 | 2.43 | 0.10 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 69.61 | 2.61 | 69.60 ± 0.001 | 2.74 | 69.60 | 2.72 | 0.02 | 25-25 | 0.04 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 59.18 | 2.36 | 59.27 ± 0.002 | 2.47 | 59.27 | 2.45 | 0.12 | 25-25 | 0.12 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 52.44 | 1.95 | 52.43 ± 0.002 | 2.15 | 52.43 | 2.12 | 0.02 | 25-25 | 0.07 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 47.62 | 2.08 | 47.70 ± 0.001 | 2.04 | 47.70 | 2.03 | 0.16 | 25-25 | 0.16 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 71.99 | 2.64 | 72.08 ± 0.002 | 2.60 | 72.09 | 2.58 | 0.23 | 25-25 | 0.23 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 43.30 | 1.42 | 43.48 ± 0.001 | 1.47 | 43.48 | 1.46 | 0.20 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 62.22 | 1.62 | 62.39 ± 0.001 | 1.62 | 62.39 | 1.61 | 0.21 | 25-25 | 0.21 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 200 (0) | 46.93 | 2.08 | 46.85 ± 0.001 | 2.00 | 46.85 | 1.99 | 0.16 | 25-25 | 0.16 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 200 (0) | 69.97 | 2.62 | 69.85 ± 0.003 | 2.51 | 69.86 | 2.48 | 0.23 | 25-25 | 0.23 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 200 (0) | 44.56 | 1.60 | 44.71 ± 0.001 | 1.59 | 44.71 | 1.58 | 0.20 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 200 (0) | 62.37 | 1.50 | 62.53 ± 0.003 | 1.51 | 62.55 | 1.50 | 0.23 | 25-25 | 0.23 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 31.05 | 0.86 | 31.07 ± 0.001 | 0.87 | 31.06 | 0.87 | 0.41 | 25-25 | 0.40 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 52.68 | 0.50 | 52.66 ± 0.002 | 0.50 | 52.65 | 0.50 | 0.06 | 25-25 | 0.06 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 20.01 | 1.02 | 19.90 ± 0.001 | 1.08 | 19.90 | 1.08 | 0.63 | 25-25 | 0.63 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 27.26 | 0.09 | 27.26 ± 0.003 | 0.09 | 27.26 | 0.08 | 0.22 | 25-25 | 0.21 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 200 (0) | 29.96 | 0.82 | 29.97 ± 0.001 | 0.87 | 29.98 | 0.86 | 0.27 | 25-25 | 0.28 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 200 (0) | 52.10 | 0.56 | 52.09 ± 0.002 | 0.56 | 52.10 | 0.57 | 0.04 | 25-25 | 0.04 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 200 (0) | 20.67 | 1.07 | 20.56 ± 0.001 | 1.08 | 20.56 | 1.08 | 0.58 | 25-25 | 0.58 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 200 (0) | 28.50 | 0.11 | 28.49 ± 0.005 | 0.11 | 28.48 | 0.09 | 0.21 | 25-25 | 0.21 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 200 (0) | 28.22 | 0.87 | 28.20 ± 0.001 | 0.89 | 28.20 | 0.89 | 0.19 | 25-25 | 0.18 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 200 (0) | 51.32 | 0.59 | 51.32 ± 0.002 | 0.60 | 51.31 | 0.61 | 0.10 | 25-25 | 0.10 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 200 (0) | 21.23 | 0.99 | 21.18 ± 0.001 | 1.09 | 21.18 | 1.09 | 0.54 | 25-25 | 0.54 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 200 (0) | 29.72 | 0.11 | 29.74 ± 0.006 | 0.12 | 29.76 | 0.11 | 0.18 | 25-25 | 0.18 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 83.47 | 2.97 | 83.36 ± 0.002 | 3.23 | 83.36 | 3.22 | 0.28 | 25-25 | 0.28 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 135.34 | 3.63 | 135.04 ± 0.006 | 3.83 | 135.01 | 3.74 | 0.20 | 25-25 | 0.20 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 78.78 | 4.59 | 79.01 ± 0.002 | 5.15 | 79.01 | 5.10 | 0.26 | 25-25 | 0.26 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 102.39 | 4.60 | 102.68 ± 0.005 | 5.24 | 102.68 | 5.11 | 0.28 | 25-25 | 0.28 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 200 (0) | 86.44 | 3.26 | 86.12 ± 0.002 | 3.39 | 86.11 | 3.38 | 0.28 | 25-25 | 0.28 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 200 (0) | 135.74 | 3.39 | 135.51 ± 0.004 | 3.62 | 135.54 | 3.60 | 0.19 | 25-25 | 0.19 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 200 (0) | 77.73 | 5.34 | 78.22 ± 0.004 | 5.08 | 78.22 | 5.03 | 0.26 | 25-25 | 0.27 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 200 (0) | 99.45 | 5.31 | 99.92 ± 0.010 | 5.08 | 99.90 | 4.97 | 0.26 | 25-25 | 0.26 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 38.51 | 1.09 | 38.57 ± 0.000 | 1.15 | 38.57 | 1.14 | 0.31 | 25-25 | 0.30 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 55.29 | 1.11 | 55.36 ± 0.002 | 1.18 | 55.34 | 1.18 | 0.24 | 25-25 | 0.24 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 34.24 | 1.11 | 34.31 ± 0.001 | 1.07 | 34.31 | 1.07 | 0.43 | 25-25 | 0.43 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 43.90 | 0.81 | 43.95 ± 0.002 | 0.79 | 43.95 | 0.79 | 0.20 | 25-25 | 0.20 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 42.30 | 1.59 | 42.33 ± 0.001 | 1.65 | 42.34 | 1.65 | 0.10 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 42.59 | 1.28 | 42.58 ± 0.002 | 1.35 | 42.58 | 1.33 | 0.01 | 25-25 | 0.04 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 42.05 | 1.54 | 42.12 ± 0.001 | 1.59 | 42.13 | 1.59 | 0.12 | 25-25 | 0.13 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 34.28 | 0.91 | 34.28 ± 0.006 | 1.01 | 34.33 | 0.99 | 0.01 | 25-25 | 0.14 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 58.63 | 1.97 | 58.60 ± 0.001 | 2.16 | 58.60 | 2.15 | 0.43 | 25-25 | 0.43 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 84.34 | 1.76 | 84.18 ± 0.001 | 1.83 | 84.19 | 1.82 | 0.11 | 25-25 | 0.12 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 59.42 | 2.90 | 59.56 ± 0.001 | 3.24 | 59.56 | 3.22 | 0.51 | 25-25 | 0.51 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 71.26 | 1.71 | 71.37 ± 0.003 | 1.96 | 71.38 | 1.89 | 0.12 | 25-25 | 0.12 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 200 (0) | 62.21 | 2.14 | 61.98 ± 0.001 | 2.21 | 61.98 | 2.21 | 0.55 | 25-25 | 0.55 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 200 (0) | 85.76 | 1.46 | 85.67 ± 0.002 | 1.56 | 85.68 | 1.54 | 0.16 | 25-25 | 0.16 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 200 (0) | 58.46 | 3.36 | 58.77 ± 0.002 | 3.19 | 58.77 | 3.17 | 0.52 | 25-25 | 0.52 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 200 (0) | 69.39 | 1.94 | 69.56 ± 0.003 | 1.86 | 69.55 | 1.82 | 0.14 | 25-25 | 0.15 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 34.43 | 1.27 | 34.48 ± 0.001 | 1.25 | 34.48 | 1.24 | 0.46 | 25-25 | 0.46 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 45.74 | 1.12 | 45.78 ± 0.002 | 1.10 | 45.79 | 1.09 | 0.20 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 30.44 | 0.90 | 30.55 ± 0.000 | 0.94 | 30.55 | 0.94 | 0.37 | 25-25 | 0.37 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 41.50 | 0.72 | 41.57 ± 0.004 | 0.72 | 41.53 | 0.71 | 0.12 | 25-25 | 0.13 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 200 (0) | 33.78 | 1.27 | 33.73 ± 0.001 | 1.22 | 33.73 | 1.21 | 0.47 | 25-25 | 0.47 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 200 (0) | 44.34 | 1.09 | 44.29 ± 0.004 | 1.05 | 44.29 | 1.04 | 0.21 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 200 (0) | 32.29 | 1.01 | 32.37 ± 0.000 | 0.99 | 32.37 | 0.99 | 0.52 | 25-25 | 0.52 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 200 (0) | 42.28 | 0.57 | 42.34 ± 0.003 | 0.58 | 42.33 | 0.57 | 0.08 | 25-25 | 0.08 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 28.97 | 0.71 | 29.01 ± 0.000 | 0.75 | 29.01 | 0.75 | 0.15 | 25-25 | 0.16 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 39.54 | 0.44 | 39.57 ± 0.003 | 0.46 | 39.58 | 0.47 | 0.19 | 25-25 | 0.20 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 26.57 | 0.77 | 26.62 ± 0.000 | 0.74 | 26.62 | 0.74 | 0.27 | 25-25 | 0.27 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 33.93 | 0.28 | 33.95 ± 0.007 | 0.27 | 33.91 | 0.26 | 0.21 | 25-25 | 0.23 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 34.56 | 0.98 | 34.53 ± 0.001 | 1.07 | 34.53 | 1.07 | 0.33 | 25-25 | 0.33 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 54.98 | 0.93 | 54.90 ± 0.002 | 0.97 | 54.91 | 0.96 | 0.15 | 25-25 | 0.15 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 35.58 | 1.47 | 35.65 ± 0.000 | 1.64 | 35.65 | 1.63 | 0.42 | 25-25 | 0.42 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 49.38 | 0.95 | 49.44 ± 0.002 | 1.08 | 49.43 | 1.05 | 0.13 | 25-25 | 0.13 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 200 (0) | 36.49 | 1.08 | 36.37 ± 0.000 | 1.12 | 36.37 | 1.12 | 0.43 | 25-25 | 0.43 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 200 (0) | 55.45 | 0.79 | 55.40 ± 0.002 | 0.84 | 55.41 | 0.84 | 0.13 | 25-25 | 0.13 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 200 (0) | 34.83 | 1.69 | 34.99 ± 0.001 | 1.61 | 34.99 | 1.60 | 0.43 | 25-25 | 0.43 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 200 (0) | 47.84 | 1.08 | 47.94 ± 0.002 | 1.03 | 47.94 | 1.01 | 0.13 | 25-25 | 0.14 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 26.49 | 0.86 | 26.52 ± 0.000 | 0.85 | 26.52 | 0.84 | 0.31 | 25-25 | 0.31 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 33.48 | 0.42 | 33.50 ± 0.004 | 0.41 | 33.48 | 0.39 | 0.18 | 25-25 | 0.18 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 22.38 | 0.71 | 22.46 ± 0.000 | 0.75 | 22.46 | 0.75 | 0.28 | 25-25 | 0.28 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 31.41 | 0.32 | 31.43 ± 0.004 | 0.31 | 31.41 | 0.32 | 0.15 | 25-25 | 0.14 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 200 (0) | 25.86 | 0.86 | 25.83 ± 0.001 | 0.83 | 25.83 | 0.82 | 0.33 | 25-25 | 0.33 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 200 (0) | 32.35 | 0.39 | 32.33 ± 0.004 | 0.38 | 32.35 | 0.37 | 0.20 | 25-25 | 0.19 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 200 (0) | 25.00 | 0.73 | 25.06 ± 0.001 | 0.72 | 25.06 | 0.71 | 0.40 | 25-25 | 0.40 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 200 (0) | 32.90 | 0.19 | 32.92 ± 0.002 | 0.19 | 32.91 | 0.19 | 0.14 | 25-25 | 0.14 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 30.58 | 1.25 | 30.61 ± 0.001 | 1.30 | 30.61 | 1.30 | 0.10 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 29.14 | 0.61 | 29.13 ± 0.003 | 0.64 | 29.12 | 0.63 | 0.05 | 25-25 | 0.13 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 31.37 | 1.19 | 31.43 ± 0.001 | 1.23 | 31.43 | 1.22 | 0.11 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 24.99 | 0.43 | 24.99 ± 0.004 | 0.47 | 25.02 | 0.47 | 0.04 | 25-25 | 0.23 | written |

## Seed pair

Differences between the two seeds are shares of 15 % of the reference control-variate sigma; above 1 misses. Late is the late fit's value at the reference point, so late minus mean differs between the seeds by the difference of their means.

| cell | corner | table | CV sigma | pair CV sigma | sigma share | late - CV mean | pair late - CV mean | mean share |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 63.72 | 63.63 | 0.01 | 309.83 | 309.41 | 0.04 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 105.40 | 105.32 | 0.01 | 523.02 | 522.32 | 0.04 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 60.51 | 60.68 | 0.02 | 322.70 | 323.64 | 0.10 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 98.89 | 99.00 | 0.01 | 544.17 | 545.78 | 0.11 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 66.99 | 67.02 | 0.00 | 369.65 | 368.58 | 0.11 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 110.00 | 109.96 | 0.00 | 615.17 | 613.36 | 0.11 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 48.51 | 48.36 | 0.02 | 195.56 | 195.38 | 0.02 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 76.61 | 76.36 | 0.02 | 315.49 | 315.38 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 66.36 | 66.08 | 0.03 | 365.27 | 364.08 | 0.12 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 107.45 | 107.12 | 0.02 | 599.77 | 597.78 | 0.12 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 49.15 | 49.02 | 0.02 | 202.19 | 202.08 | 0.02 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 76.62 | 76.36 | 0.02 | 315.48 | 315.36 | 0.01 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 93.97 | 94.40 | 0.03 | 386.52 | 385.45 | 0.08 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 106.99 | 106.51 | 0.03 | 587.01 | 586.91 | 0.01 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 93.09 | 91.79 | 0.09 | 402.13 | 400.64 | 0.11 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 103.97 | 104.04 | 0.00 | 636.53 | 637.19 | 0.04 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 73.51 | 73.58 | 0.01 | 356.07 | 356.26 | 0.02 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 119.52 | 119.59 | 0.00 | 588.11 | 588.44 | 0.02 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 72.51 | 72.33 | 0.02 | 280.75 | 280.69 | 0.01 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 113.55 | 113.43 | 0.01 | 446.53 | 446.40 | 0.01 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 72.85 | 72.67 | 0.02 | 352.46 | 351.99 | 0.04 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 117.21 | 117.05 | 0.01 | 576.16 | 575.39 | 0.04 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 73.16 | 73.03 | 0.01 | 286.25 | 286.20 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 113.55 | 113.42 | 0.01 | 446.54 | 446.40 | 0.01 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 70.58 | 70.56 | 0.00 | 312.93 | 312.63 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 117.64 | 117.63 | 0.00 | 527.33 | 526.81 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 88.34 | 88.37 | 0.00 | 431.65 | 431.29 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 146.45 | 146.48 | 0.00 | 723.42 | 722.82 | 0.03 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 103.98 | 104.10 | 0.01 | 403.31 | 402.34 | 0.06 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 168.66 | 168.90 | 0.01 | 664.84 | 663.51 | 0.05 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 299.59 | 299.13 | 0.01 | 2074.77 | 2069.04 | 0.13 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 499.66 | 499.23 | 0.01 | 3505.75 | 3496.09 | 0.13 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 105.65 | 105.70 | 0.00 | 414.08 | 413.15 | 0.06 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 168.65 | 168.90 | 0.01 | 664.81 | 663.49 | 0.05 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 296.78 | 297.09 | 0.01 | 2056.27 | 2060.98 | 0.11 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 490.21 | 490.48 | 0.00 | 3435.12 | 3443.01 | 0.11 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 94.54 | 94.93 | 0.03 | 384.71 | 385.58 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 152.96 | 153.48 | 0.02 | 636.78 | 638.24 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 227.21 | 231.83 | 0.14 | 1832.23 | 1856.88 | 0.72 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 383.96 | 388.24 | 0.07 | 3126.00 | 3168.10 | 0.73 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 95.53 | 96.19 | 0.05 | 400.08 | 400.97 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 152.96 | 153.49 | 0.02 | 636.83 | 638.30 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 229.71 | 230.26 | 0.02 | 1843.96 | 1845.53 | 0.05 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 380.15 | 380.63 | 0.01 | 3104.81 | 3107.58 | 0.05 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 115.15 | 115.78 | 0.04 | 481.69 | 477.56 | 0.24 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 117.10 | 116.93 | 0.01 | 566.65 | 565.45 | 0.07 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 116.18 | 115.74 | 0.03 | 487.39 | 488.37 | 0.06 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 148.85 | 148.68 | 0.01 | 808.60 | 808.51 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 66.98 | 66.93 | 0.01 | 240.35 | 240.15 | 0.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 102.80 | 102.84 | 0.00 | 364.27 | 363.83 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 67.56 | 67.25 | 0.03 | 408.18 | 408.17 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 106.24 | 105.99 | 0.02 | 671.51 | 671.47 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 66.74 | 66.79 | 0.01 | 234.37 | 234.09 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 102.80 | 102.84 | 0.00 | 364.27 | 363.85 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 68.46 | 68.70 | 0.02 | 415.96 | 415.51 | 0.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 108.75 | 108.94 | 0.01 | 689.68 | 688.96 | 0.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 66.43 | 66.47 | 0.00 | 231.43 | 231.16 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 102.80 | 102.84 | 0.00 | 364.27 | 363.84 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 70.52 | 70.44 | 0.01 | 429.04 | 428.54 | 0.05 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 111.20 | 111.15 | 0.00 | 706.51 | 705.68 | 0.05 |

The largest seed-pair difference of the cell sigma is 0.14 of 15 % of sigma (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).
The largest seed-pair difference of the late minus mean is 0.73 of 15 % of sigma (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition).

## Left out of the mean view

- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_fall: mean play-back at unseen4 (1280, 0.72): 838.982001 against 789.4409 (1.25509335 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition: mean check at unseen2 (1280, 5.76): 1599.10906 against 1704.63661 (1.23812371 of the bound, 25 samples)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_fall: mean play-back at unseen4 (1280, 0.72): 832.409663 against 782.4033 (1.27827587 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition: mean play-back at unseen6 (1280, 2.88): 815.044046 against 883.7226 (1.55430117 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall: the mean check at unseen1 (20, 0.72) is undecided: its standard error is 0.264282908 of the bound at 200 samples
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition: the mean check at unseen1 (20, 0.72) is undecided: its standard error is 0.283115836 of the bound at 200 samples
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall: the mean check at unseen1 (20, 0.72) is undecided: its standard error is 0.494662454 of the bound at 200 samples
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition: the mean check at unseen1 (20, 0.72) is undecided: its standard error is 0.528515749 of the bound at 200 samples
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition: mean play-back at unseen4 (640, 0.72): 183.961823 against 174.7498 (1.05430999 of the bound)

The worst mean check of a written table is 0.71 of the bound (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition).
The worst mean play-back of a written table is 0.94 of the bound (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition).
231 of 240 mean tables are written.


## Cost

Seconds are the ngspice time of the whole cell and corner (typical grid, early and late views and Monte Carlo), run or taken from the cache with its recorded time, on a machine that ran 6 sessions of this run beside 6 of another run on 8 cores. Transients count the shifted, swept, play-back and Monte Carlo runs, retries included.

| cell | corner | devices | transients | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 2 | 769 | 117 | 102 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 4 | 891 | 416 | 115 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 4 | 1025 | 319 | 108 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | 4 | 859 | 642 | 123 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | 2 | 768 | 156 | 102 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | 4 | 921 | 694 | 129 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 4 | 1709 | 1619 | 148 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 2 | 561 | 45 | 123 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | 4 | 1250 | 466 | 123 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | 4 | 653 | 125 | 122 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 4 | 653 | 185 | 121 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 6 | 964 | 1641 | 148 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | 4 | 653 | 100 | 123 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | 561 | 44 | 132 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 | 653 | 95 | 133 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | 653 | 131 | 133 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 4 | 656 | 192 | 138 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 750 | 898 | 147 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | 6 | 745 | 1024 | 143 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 4 | 653 | 116 | 138 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 2 | 561 | 33 | 138 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | 4 | 653 | 148 | 140 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | 4 | 653 | 149 | 140 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 2 | 561 | 70 | 140 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | 4 | 653 | 147 | 143 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 4 | 653 | 231 | 141 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | 6 | 745 | 802 | 148 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | 4 | 658 | 187 | 143 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 2 | 561 | 42 | 143 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | 4 | 653 | 113 | 145 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | 4 | 653 | 256 | 146 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 4 | 653 | 169 | 145 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2 | 561 | 39 | 146 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | 4 | 654 | 183 | 148 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 4 | 654 | 144 | 146 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | 4 | 653 | 70 | 147 |
