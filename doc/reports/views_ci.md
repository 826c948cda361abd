# Early and late views of the CI sample

The report below is `build/report/views.md` of a run of the CI sample's `racorr age` command of `tests/check.sh` at commit ad0e2ed, outside the checkout, written by `tools/views_report.py` with its own title dropped. The samples, the `project:views:` rows of `signoff/pending` and the OpenSTA golden output come from the same run. The last clean-clone CI run is in `doc/reports/ci_sample.md`.

Every grid point runs its own sensitivities, so each early and late entry is the run at -3 or +3 sigma along the point's own direction, moved out by the turn of the lattice points spread as a share of `T'` (`doc/statistical_views.md`). The tail check runs at the reference point with the pair seed and at `mid_last` with the check seed, at every corner. 203 of 240 early, 167 of 240 late and 232 of 240 mean tables passed every check. A timing group with any table left out is left out whole, so the written libraries hold fewer: 33 of the 60 timing groups in the early libraries (132 tables), 22 in the late (88 tables) and 53 in the mean (212 tables). The late library at tt_0p285v_25c (L) holds no timing group, and the one at tt_0p335v_25c (R) holds that of INVx1 (R) alone, whose late fall_transition entry at (5120 ps, 0.72 fF) lies outside the alpha = 1 model, 0.163 ps above typical. At the reference point the tail check misses 80 of 480 judged sides (29 early, 51 late), and at `mid_last` 54 (12 early, 42 late), 15 of them sides that pass at the reference point. NOR2xp33 (R) tt_0p70v_25c A rise_transition late reads 0.47 of the bound at `mid_last`.

The plain Monte Carlo of `tests/hand/away_tail.py` (4000 dies of NOR2xp33 (R) tt_0p70v_25c at `mid_last`, run against the build of a development run at 5ace1fc, whose `tail_away.csv` of that cell equals this run's) puts the eight weighted points of the check seed within 0.25 sigma of its own: rise_transition upper 392.893 ps against 393.487 +- 0.688 ps, lower 358.924 against 359.275 +- 0.420 ps. Near threshold the weighted points are less certain: for NAND2xp5 (L) tt_0p285v_25c A cell_fall the pair seed's upper point is 342.999 ps, while 4000 plain samples a seed of `racorr char` at a1fa012 (the same entry, 257.769 ps) give 266.1 ps (seed 11) and 297.8 ps (seed 12).

`racorr age` at commit ad0e2ed. Every figure below is from its `build/report/views.tsv`.

## Model at the reference point

Errors are shares of the bound, max(5 %, 2 ps) of the table value, and above 1 misses. The quality is the worst residual of the three-point model against the reference sweep at s = -2, -1, +1 and +2. Outside the model counts the grid points of the table where the alpha = 1 model does not hold and the parabola gives the entries.

| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | quality | outside the model |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 20.77 | 14.117 | 0.200 | 16.22 | 0.037 | 0.58 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -63.13 | 19.224 | 0.202 | 16.42 | 0.033 | 0.89 | 3 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 12.50 | 13.451 | 0.209 | 10.20 | 0.046 | 0.15 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -67.31 | 16.055 | 0.215 | 10.31 | 0.039 | 0.24 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 22.02 | 14.145 | 0.198 | 16.50 | 0.038 | 0.57 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -61.47 | 18.947 | 0.201 | 16.66 | 0.034 | 0.87 | 1 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 14.84 | 12.707 | 0.211 | 10.40 | 0.043 | 0.13 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -64.55 | 15.760 | 0.216 | 10.31 | 0.039 | 0.25 | 0 of 70 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -1139.08 | 7816.080 | -5.695 | 9.71 | 6.296 | 0.01 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 36.68 | 10.335 | 0.348 | 7.24 | 0.260 | 0.00 | 1 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -456.24 | 1808.970 | -2.734 | 16.14 | 3.315 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.34 | 0.004 | 0.577 | 13.96 | 0.011 | 0.04 | 5 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -228.05 | 489.512 | -0.889 | 9.37 | 1.491 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 47.10 | 4.953 | 0.428 | 7.82 | 0.178 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -433.17 | 1653.230 | -2.574 | 16.07 | 3.156 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 39.06 | 0.009 | 0.590 | 9.22 | 0.012 | 0.04 | 3 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | -211.21 | 411.716 | -0.730 | 9.25 | 1.332 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 42.95 | 5.992 | 0.405 | 8.63 | 0.199 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | -422.08 | 1571.930 | -2.477 | 15.99 | 3.059 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 40.58 | 0.021 | 0.587 | 8.46 | 0.018 | 0.05 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -351.56 | 1176.120 | -1.989 | 10.17 | 2.659 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 32.44 | 5.591 | 0.409 | 7.51 | 0.269 | 0.01 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -310.54 | 1029.070 | -1.980 | 15.68 | 2.633 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.02 | 10 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -237.80 | 610.233 | -1.201 | 10.00 | 1.871 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 38.10 | 2.498 | 0.485 | 7.84 | 0.192 | 0.00 | 3 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -274.39 | 843.331 | -1.716 | 15.57 | 2.369 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.20 | 0.003 | 0.669 | 8.64 | 0.005 | 0.08 | 4 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | -184.89 | 400.401 | -0.812 | 9.81 | 1.483 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 36.50 | 2.295 | 0.491 | 8.78 | 0.183 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | -249.31 | 724.261 | -1.527 | 15.49 | 2.181 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.17 | 0.031 | 0.653 | 8.25 | 0.022 | 0.03 | 2 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 3.31 | 17.911 | 0.256 | 12.64 | 0.041 | 0.34 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -105.31 | 26.271 | 0.257 | 12.79 | 0.039 | 0.43 | 6 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -25.54 | 20.061 | 0.268 | 7.94 | 0.043 | 0.13 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -149.84 | 28.144 | 0.270 | 7.99 | 0.041 | 0.17 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 4.32 | 18.140 | 0.254 | 12.88 | 0.042 | 0.33 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | -101.96 | 25.858 | 0.256 | 12.93 | 0.040 | 0.43 | 7 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | -32.69 | 20.440 | 0.269 | 7.99 | 0.043 | 0.14 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | -149.96 | 28.158 | 0.270 | 7.99 | 0.041 | 0.17 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 36.48 | 13.846 | 0.222 | 14.60 | 0.019 | 0.75 | 0 of 70 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -59.11 | 18.193 | 0.206 | 15.41 | 0.033 | 0.71 | 0 of 70 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 10.30 | 17.685 | 0.216 | 14.73 | 0.025 | 0.21 | 0 of 70 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -42.61 | 12.890 | 0.214 | 15.60 | 0.024 | 1.13 | 1 of 70 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -40.10 | 26.352 | 0.207 | 8.10 | 0.054 | 0.03 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -120.09 | 35.873 | 0.209 | 7.98 | 0.052 | 0.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 33.20 | 10.738 | 0.204 | 17.57 | 0.029 | 1.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -46.61 | 13.322 | 0.207 | 17.67 | 0.025 | 1.77 | 3 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -45.84 | 28.427 | 0.204 | 7.97 | 0.057 | 0.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -120.11 | 35.874 | 0.209 | 7.98 | 0.052 | 0.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 31.87 | 10.806 | 0.205 | 17.30 | 0.028 | 1.06 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -48.27 | 13.598 | 0.209 | 17.43 | 0.024 | 1.79 | 3 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | -44.00 | 28.688 | 0.203 | 7.88 | 0.058 | 0.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | -120.07 | 35.870 | 0.209 | 7.98 | 0.052 | 0.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 29.90 | 10.921 | 0.207 | 16.99 | 0.027 | 1.10 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | -50.35 | 13.899 | 0.210 | 17.24 | 0.024 | 1.79 | 3 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -28.67 | 25.291 | 0.201 | 11.82 | 0.048 | 0.15 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -115.95 | 34.043 | 0.207 | 11.93 | 0.043 | 0.17 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -7.19 | 21.110 | 0.194 | 24.61 | 0.017 | 3.69 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -107.79 | 30.577 | 0.196 | 24.76 | 0.015 | 4.50 | 1 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -26.83 | 24.371 | 0.204 | 12.01 | 0.045 | 0.13 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -116.02 | 34.052 | 0.207 | 11.93 | 0.043 | 0.17 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | -6.06 | 21.172 | 0.193 | 24.91 | 0.017 | 3.66 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -105.05 | 30.052 | 0.195 | 24.99 | 0.015 | 4.45 | 2 of 77 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -372.40 | 1072.210 | -1.685 | 12.81 | 2.276 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 46.46 | 3.768 | 0.432 | 12.71 | 0.160 | 0.01 | 2 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -187.27 | 490.609 | -1.108 | 23.02 | 1.669 | 0.06 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 51.72 | 0.320 | 0.527 | 21.55 | 0.038 | 0.22 | 6 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -688.86 | 3373.500 | -3.673 | 13.56 | 4.262 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 46.59 | 4.820 | 0.405 | 11.11 | 0.191 | 0.01 | 3 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -255.85 | 763.705 | -1.552 | 23.18 | 2.113 | 0.04 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 49.34 | 0.332 | 0.519 | 22.50 | 0.043 | 0.18 | 9 of 63 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -193.93 | 488.018 | -1.111 | 14.37 | 1.698 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 43.85 | 0.212 | 0.552 | 10.60 | 0.046 | 0.04 | 7 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -403.14 | 1323.040 | -2.130 | 12.21 | 2.723 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 34.35 | 0.421 | 0.512 | 10.19 | 0.087 | 0.01 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -207.07 | 535.573 | -1.204 | 14.52 | 1.791 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 42.53 | 0.183 | 0.548 | 11.26 | 0.048 | 0.03 | 6 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -346.08 | 1079.550 | -1.900 | 12.30 | 2.493 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 22.35 | 14.768 | -0.128 | 10.05 | 0.728 | 0.02 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -548.72 | 2566.460 | -3.354 | 12.42 | 3.947 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 42.35 | 1.052 | 0.501 | 10.81 | 0.096 | 0.01 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | -704.64 | 3277.950 | -3.502 | 9.43 | 4.104 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 32.58 | 1.273 | 0.475 | 10.50 | 0.123 | 0.01 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | -499.36 | 2215.790 | -3.103 | 12.64 | 3.696 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 42.25 | 0.835 | 0.500 | 11.78 | 0.095 | 0.01 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | -572.73 | 2520.560 | -3.162 | 10.09 | 3.761 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 37.85 | 1.039 | 0.468 | 8.71 | 0.135 | 0.00 | 1 of 56 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -84.80 | 154.577 | -0.187 | 9.85 | 0.787 | 0.02 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 39.81 | 7.512 | 0.425 | 9.86 | 0.176 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 19.16 | 41.130 | 0.157 | 19.09 | 0.416 | 0.05 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 44.60 | 2.367 | 0.481 | 18.07 | 0.095 | 0.05 | 4 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 8.49 | 46.764 | 0.157 | 10.80 | 0.441 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 42.66 | 7.780 | 0.412 | 9.13 | 0.190 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 14.82 | 45.619 | 0.125 | 19.23 | 0.447 | 0.07 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 44.09 | 2.043 | 0.480 | 19.09 | 0.092 | 0.06 | 4 of 63 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 4.38 | 13.735 | 0.131 | 15.95 | 0.521 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 15.31 | 1.523 | 0.485 | 14.17 | 0.172 | 0.01 | 6 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -91.12 | 285.086 | -1.738 | 11.13 | 2.405 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 14.42 | 1.257 | 0.464 | 11.66 | 0.201 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 4.89 | 13.232 | 0.124 | 16.09 | 0.527 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 15.26 | 1.234 | 0.480 | 15.99 | 0.172 | 0.00 | 7 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.85 | 16.429 | 0.067 | 12.72 | 0.595 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 16.76 | 0.703 | 0.505 | 9.99 | 0.165 | 0.01 | 0 of 49 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 133.45 | 39.757 | 0.253 | 9.13 | 0.055 | 0.04 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -165.90 | 44.592 | 0.262 | 9.25 | 0.045 | 0.15 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 168.22 | 34.579 | 0.256 | 19.15 | 0.022 | 1.90 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -180.71 | 44.485 | 0.259 | 19.31 | 0.018 | 3.18 | 6 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 136.93 | 38.718 | 0.254 | 9.37 | 0.053 | 0.04 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | -144.69 | 42.100 | 0.264 | 9.25 | 0.044 | 0.19 | 1 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 170.39 | 34.545 | 0.255 | 19.31 | 0.022 | 1.88 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | -178.28 | 43.955 | 0.258 | 19.44 | 0.019 | 3.14 | 5 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -323.04 | 990.049 | -1.755 | 13.38 | 2.415 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 38.06 | 1.639 | 0.486 | 14.63 | 0.170 | 0.01 | 4 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -193.41 | 538.962 | -1.236 | 22.28 | 1.869 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.06 | 10 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -383.31 | 1405.050 | -2.302 | 13.86 | 2.960 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 39.19 | 2.320 | 0.459 | 11.46 | 0.206 | 0.01 | 3 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -208.75 | 599.818 | -1.350 | 22.48 | 1.983 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.09 | 14 of 56 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -61.59 | 227.965 | -1.858 | 15.27 | 2.583 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 15.15 | 0.295 | 0.627 | 11.97 | 0.107 | 0.01 | 5 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -88.02 | 313.287 | -2.068 | 11.74 | 2.802 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 13.50 | 0.699 | 0.474 | 13.60 | 0.255 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -596.49 | 11952.400 | -18.477 | 15.37 | 19.201 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 14.19 | 0.286 | 0.609 | 13.46 | 0.121 | 0.02 | 7 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -194.97 | 1382.170 | -5.549 | 12.81 | 6.280 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 15.28 | 0.380 | 0.507 | 11.58 | 0.228 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -314.94 | 1109.880 | -2.066 | 12.30 | 2.730 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 246.68 | 1818.850 | 9.395 | 7.24 | -8.717 | 0.02 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -551.33 | 2543.360 | -3.340 | 10.20 | 4.009 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 27.79 | 0.537 | 0.525 | 10.76 | 0.142 | 0.01 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | -291.32 | 990.567 | -1.934 | 12.47 | 2.596 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 37.79 | 0.130 | 0.803 | 8.87 | -0.129 | 0.01 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | -386.10 | 1453.850 | -2.407 | 10.38 | 3.076 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 28.72 | 2.255 | 0.351 | 8.19 | 0.324 | 0.02 | 3 of 56 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 30.49 | 18.400 | 0.279 | 12.00 | 0.020 | 0.12 | 0 of 77 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -95.65 | 24.528 | 0.262 | 11.74 | 0.038 | 0.33 | 1 of 77 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -51.96 | 29.052 | 0.267 | 11.17 | 0.035 | 0.12 | 0 of 77 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -96.70 | 21.626 | 0.269 | 12.52 | 0.028 | 0.77 | 1 of 77 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 2.54 | 16.580 | 0.097 | 12.53 | 0.636 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 14.00 | 0.812 | 0.579 | 10.98 | 0.158 | 0.02 | 1 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 485.56 | 4888.390 | 11.390 | 8.82 | -10.646 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 13.22 | 0.781 | 0.563 | 9.45 | 0.179 | 0.01 | 3 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 2.16 | 17.539 | 0.049 | 12.81 | 0.682 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 13.54 | 0.751 | 0.558 | 12.67 | 0.174 | 0.02 | 1 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.34 | 18.472 | 0.055 | 10.20 | 0.684 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 16.11 | 0.178 | 0.654 | 7.83 | 0.093 | 0.00 | 2 of 49 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -615.09 | 3337.640 | -4.086 | 13.30 | 4.816 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 34.39 | 0.167 | 0.680 | 11.75 | 0.055 | 0.02 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -114.58 | 280.300 | -0.691 | 20.45 | 1.400 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 37.21 | 0.009 | 0.724 | 12.88 | 0.008 | 0.01 | 3 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -765.71 | 5177.180 | -5.376 | 13.57 | 6.105 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 37.07 | 0.323 | 0.646 | 11.40 | 0.089 | 0.03 | 3 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -142.75 | 366.671 | -0.908 | 20.72 | 1.615 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.01 | 7 of 56 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -553.84 | 2329.430 | -2.915 | 10.64 | 3.583 | 0.00 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 36.47 | 2.678 | 0.506 | 10.78 | 0.162 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -505.97 | 2487.180 | -3.444 | 18.93 | 4.088 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 42.19 | 0.310 | 0.599 | 15.39 | 0.055 | 0.04 | 4 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | -518.52 | 2321.690 | -3.090 | 11.38 | 3.756 | 0.00 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 40.90 | 2.489 | 0.497 | 9.06 | 0.176 | 0.00 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | -598.30 | 3341.190 | -4.133 | 19.13 | 4.775 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 41.43 | 0.225 | 0.598 | 17.06 | 0.051 | 0.04 | 5 of 63 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 15.93 | 15.600 | 0.200 | 13.55 | 0.044 | 0.30 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -77.63 | 22.776 | 0.203 | 13.61 | 0.041 | 0.43 | 4 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 31.27 | 11.072 | 0.207 | 14.40 | 0.035 | 0.54 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -56.67 | 15.021 | 0.211 | 14.43 | 0.031 | 0.91 | 1 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -23.60 | 49.888 | -0.150 | 14.77 | 0.806 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 9.45 | 3.250 | 0.395 | 16.30 | 0.256 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -7.18 | 25.873 | 0.095 | 14.42 | 0.562 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 10.22 | 1.632 | 0.453 | 15.25 | 0.201 | 0.01 | 1 of 49 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -302.63 | 991.665 | -1.825 | 11.07 | 2.562 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 29.98 | 2.315 | 0.494 | 10.71 | 0.244 | 0.01 | 6 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -260.50 | 905.773 | -1.856 | 18.23 | 2.572 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 23.95 | 11.326 | -0.032 | 8.99 | 0.775 | 0.01 | 6 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | -317.01 | 1150.020 | -2.102 | 11.43 | 2.837 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 77.46 | 47.797 | 2.118 | 10.46 | -1.380 | 0.01 | 4 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | -254.64 | 878.136 | -1.831 | 18.40 | 2.545 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 38.15 | 0.138 | 0.883 | 10.64 | -0.145 | 0.02 | 6 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -1556.08 | 18999.700 | -10.855 | 10.11 | 11.594 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 34.78 | 1.347 | 0.569 | 8.89 | 0.175 | 0.02 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -377.42 | 1509.590 | -2.628 | 14.77 | 3.354 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.18 | 0.034 | 0.716 | 10.53 | 0.022 | 0.06 | 5 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -1081.11 | 9370.160 | -7.331 | 10.02 | 8.071 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 36.03 | 0.518 | 0.619 | 7.97 | 0.127 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -303.52 | 1048.400 | -2.049 | 14.59 | 2.776 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 27.27 | 0.062 | 0.713 | 9.93 | 0.027 | 0.07 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | -745.51 | 4561.890 | -4.810 | 9.83 | 5.551 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 34.92 | 0.140 | 0.709 | 7.28 | 0.039 | 0.03 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | -223.02 | 641.934 | -1.424 | 14.39 | 2.150 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 27.83 | 0.164 | 0.696 | 9.50 | 0.046 | 0.02 | 1 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -280.48 | 622.047 | -1.038 | 16.20 | 1.619 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 17.18 | 3.764 | 0.386 | 16.18 | 0.195 | 0.02 | 0 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -249.02 | 518.602 | -0.879 | 14.79 | 1.465 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 18.77 | 1.367 | 0.454 | 14.77 | 0.132 | 0.02 | 1 of 56 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | -5.93 | 20.328 | 0.256 | 10.54 | 0.047 | 0.18 | 0 of 77 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -123.18 | 30.849 | 0.258 | 10.56 | 0.045 | 0.22 | 5 of 77 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -5.27 | 17.188 | 0.266 | 11.22 | 0.035 | 0.42 | 0 of 77 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -133.09 | 26.132 | 0.267 | 11.23 | 0.034 | 0.52 | 4 of 77 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -474.36 | 1365.890 | -1.718 | 12.92 | 2.309 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 13.15 | 6.402 | 0.384 | 12.83 | 0.207 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | -260.07 | 540.652 | -0.837 | 12.19 | 1.431 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 15.15 | 3.398 | 0.420 | 13.35 | 0.170 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -19.15 | 45.440 | -0.100 | 11.88 | 0.834 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 8.86 | 1.990 | 0.498 | 12.57 | 0.234 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -12.44 | 34.780 | 0.015 | 11.57 | 0.720 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 8.63 | 1.484 | 0.501 | 12.57 | 0.232 | 0.02 | 0 of 49 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -266.68 | 793.605 | -1.606 | 12.30 | 2.199 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 43.69 | 1.084 | 0.480 | 10.56 | 0.118 | 0.01 | 4 of 56 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -366.09 | 1272.370 | -2.200 | 13.34 | 2.790 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 41.00 | 0.032 | 0.522 | 12.94 | 0.069 | 0.00 | 6 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -200.39 | 549.614 | -1.261 | 11.89 | 1.925 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 30.79 | 2.415 | 0.389 | 9.93 | 0.281 | 0.03 | 7 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -237.68 | 684.630 | -1.488 | 12.90 | 2.150 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.86 | 0.000 | 0.667 | 10.39 | 0.001 | 0.07 | 7 of 56 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -0.59 | 18.667 | 0.244 | 11.15 | 0.422 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 7.93 | 4.159 | 0.434 | 12.20 | 0.229 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 5.83 | 13.020 | 0.329 | 11.10 | 0.338 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 7.53 | 3.152 | 0.439 | 12.00 | 0.225 | 0.01 | 0 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -18.25 | 59.185 | -0.580 | 12.85 | 1.312 | 0.01 | 0 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 15.31 | 0.884 | 0.527 | 12.16 | 0.207 | 0.01 | 6 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -636.80 | 13490.300 | -19.636 | 13.75 | 20.364 | 0.00 | 0 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 15.81 | 0.097 | 0.645 | 13.11 | 0.086 | 0.01 | 7 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 4.49 | 14.734 | 0.136 | 10.55 | 0.602 | 0.00 | 0 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 14.84 | 1.364 | 0.526 | 10.55 | 0.212 | 0.01 | 0 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.86 | 19.318 | 0.017 | 11.21 | 0.719 | 0.00 | 0 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 15.55 | 0.289 | 0.618 | 11.20 | 0.118 | 0.01 | 3 of 49 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -514.91 | 2361.450 | -3.223 | 10.43 | 3.822 | 0.01 | 0 of 63 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 44.31 | 1.930 | 0.469 | 10.19 | 0.131 | 0.00 | 0 of 63 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | -925.69 | 6543.200 | -5.785 | 11.12 | 6.382 | 0.00 | 0 of 63 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 40.21 | 0.280 | 0.536 | 10.87 | 0.062 | 0.01 | 2 of 63 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -63.85 | 164.493 | -0.991 | 15.12 | 1.716 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 9.16 | 1.558 | 0.477 | 15.64 | 0.246 | 0.00 | 1 of 49 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -34.73 | 78.971 | -0.446 | 14.35 | 1.173 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 9.96 | 0.669 | 0.529 | 16.38 | 0.192 | 0.00 | 4 of 49 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -445.91 | 1994.840 | -3.037 | 10.32 | 3.706 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 37.61 | 0.478 | 0.551 | 8.17 | 0.124 | 0.02 | 0 of 56 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -614.88 | 3422.430 | -4.196 | 11.03 | 4.863 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 34.94 | 0.004 | 0.739 | 8.23 | -0.064 | 0.02 | 2 of 56 |

## Play-back

The play-back error is the worst over the five or six play-back points of the table as written by `racorr char`, with the point that gave it. The angle is the largest, over the same points, between a point's own direction and the direction interpolated from the lattice.

| cell | corner | table | early play-back | at | late play-back | at | angle (deg) | early | late |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.42 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1.19 | mid_slow_light | 1.57 | next_to_corner | 0.0 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.35 | offgrid_last | 0.05 | offgrid_last | 1.2 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.40 | offgrid_last | 0.09 | next_to_corner | 0.9 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.43 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.46 | offgrid_last | 4.54 | mid_slow_light | 0.0 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.33 | offgrid_last | 0.02 | offgrid_inner | 0.8 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.41 | offgrid_last | 0.08 | next_to_corner | 1.0 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.52 | offgrid_last | 0.30 | offgrid_last | 1.2 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.06 | offgrid_inner | 0.15 | offgrid_inner | 3.9 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.81 | offgrid_last | 0.52 | offgrid_last | 0.0 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.42 | offgrid_last | 0.10 | offgrid_inner | 15.1 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 0.41 | offgrid_last | 0.24 | offgrid_last | 1.8 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.12 | offgrid_inner | 0.16 | offgrid_inner | 3.3 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 0.76 | offgrid_last | 0.51 | offgrid_last | 0.1 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.39 | offgrid_last | 0.14 | offgrid_inner | 15.2 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 0.35 | offgrid_last | 0.18 | offgrid_last | 1.6 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 0.14 | offgrid_inner | 0.20 | offgrid_inner | 4.4 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 0.71 | offgrid_last | 0.49 | offgrid_last | 0.2 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 0.36 | offgrid_last | 0.16 | offgrid_inner | 16.1 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.44 | offgrid_inner | 0.34 | offgrid_inner | 1.2 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.20 | next_to_corner | 0.13 | offgrid_last | 9.2 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.73 | offgrid_last | 0.53 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.00 | none | 41.7 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.32 | offgrid_last | 0.23 | offgrid_inner | 2.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.09 | offgrid_last | 0.13 | offgrid_last | 8.1 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.69 | offgrid_last | 0.52 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.32 | offgrid_inner | 0.22 | offgrid_last | 57.7 | left out | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 0.25 | offgrid_last | 0.15 | offgrid_inner | 1.6 | left out | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 0.11 | offgrid_last | 0.14 | offgrid_last | 8.5 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 0.65 | offgrid_last | 0.51 | offgrid_last | 0.4 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 0.30 | offgrid_inner | 0.20 | offgrid_last | 81.0 | left out | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.31 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.53 | offgrid_last | 0.00 | none | 0.0 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.14 | offgrid_last | 0.02 | offgrid_last | 1.1 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 0.41 | offgrid_last | 0.06 | offgrid_last | 0.8 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 0.32 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 0.54 | offgrid_last | 0.00 | none | 0.0 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 0.12 | offgrid_last | 0.01 | offgrid_inner | 0.8 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 0.43 | offgrid_last | 0.12 | mid_slow_light | 0.9 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.64 | offgrid_last | 0.69 | mid_slow_light | 1.0 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.09 | offgrid_last | 0.04 | mid_reference | 0.7 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.72 | offgrid_last | 1.18 | mid_reference | 0.7 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.13 | offgrid_last | 0.09 | mid_reference | 0.9 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.35 | offgrid_last | 0.01 | mid_last | 0.8 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.34 | offgrid_last | 0.18 | offgrid_last | 1.5 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.69 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.36 | offgrid_inner | 0.96 | mid_slow_light | 0.6 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.35 | offgrid_last | 0.04 | offgrid_last | 1.0 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.34 | offgrid_last | 0.18 | mid_slow_light | 1.1 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.68 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.34 | offgrid_inner | 1.48 | mid_slow_light | 0.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 0.35 | offgrid_last | 0.08 | offgrid_last | 1.0 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 0.32 | offgrid_last | 0.14 | offgrid_last | 0.9 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 0.68 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 0.30 | offgrid_inner | 1.26 | mid_slow_light | 0.6 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.50 | offgrid_last | 0.08 | offgrid_last | 1.2 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.39 | offgrid_last | 0.41 | mid_slow_light | 0.9 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.72 | offgrid_last | 0.00 | offgrid_inner | 0.0 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.28 | offgrid_inner | 1.57 | mid_slow_light | 0.0 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.48 | offgrid_last | 0.02 | mid_last | 0.8 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.37 | offgrid_last | 0.61 | mid_slow_light | 1.2 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.72 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.30 | offgrid_inner | 2.53 | mid_slow_light | 0.0 | written | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.55 | offgrid_last | 0.29 | offgrid_last | 1.8 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.13 | offgrid_inner | 0.22 | offgrid_inner | 1.5 | written | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.61 | offgrid_last | 0.21 | offgrid_last | 0.4 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.15 | offgrid_last | 0.31 | offgrid_last | 19.1 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 0.67 | offgrid_last | 0.34 | offgrid_last | 1.2 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.08 | offgrid_inner | 0.25 | offgrid_inner | 4.2 | written | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 0.65 | offgrid_last | 0.22 | offgrid_last | 0.3 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.13 | offgrid_last | 0.28 | offgrid_inner | 17.1 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.54 | offgrid_last | 0.41 | offgrid_inner | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.26 | next_to_corner | 0.23 | offgrid_inner | 6.4 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.47 | offgrid_last | 0.37 | offgrid_inner | 1.9 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.13 | offgrid_inner | 0.20 | offgrid_last | 5.5 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 0.57 | offgrid_last | 0.44 | offgrid_inner | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.34 | mid_slow_light | 0.20 | offgrid_last | 7.9 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 0.63 | offgrid_last | 0.47 | offgrid_inner | 0.7 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.27 | offgrid_inner | 0.20 | offgrid_last | 11.6 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.56 | offgrid_inner | 0.29 | offgrid_inner | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.20 | offgrid_last | 0.27 | offgrid_inner | 5.9 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.40 | offgrid_inner | 0.27 | offgrid_inner | 2.0 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.21 | offgrid_last | 0.20 | offgrid_last | 3.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 0.60 | offgrid_inner | 0.34 | offgrid_inner | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 0.21 | offgrid_last | 0.30 | offgrid_inner | 5.3 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 0.56 | offgrid_inner | 0.38 | offgrid_inner | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 0.18 | offgrid_last | 0.26 | offgrid_last | 7.0 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.44 | offgrid_last | 0.12 | offgrid_last | 1.2 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.18 | offgrid_inner | 0.18 | offgrid_last | 3.1 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.54 | offgrid_last | 0.03 | offgrid_last | 0.2 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.17 | offgrid_inner | 0.24 | offgrid_last | 5.1 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 0.49 | offgrid_last | 0.11 | offgrid_last | 0.5 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 0.16 | offgrid_inner | 0.24 | offgrid_last | 5.3 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 0.55 | offgrid_last | 0.03 | offgrid_last | 0.2 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 0.19 | offgrid_inner | 0.26 | offgrid_inner | 5.5 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.36 | offgrid_last | 0.06 | offgrid_last | 0.4 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.29 | mid_slow_light | 0.18 | offgrid_last | 4.5 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.35 | offgrid_last | 0.16 | offgrid_last | 2.0 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.16 | offgrid_last | 0.17 | offgrid_last | 6.5 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.38 | offgrid_last | 0.07 | offgrid_last | 0.4 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.40 | mid_slow_light | 0.19 | offgrid_last | 4.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.50 | offgrid_last | 0.19 | offgrid_last | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.10 | offgrid_last | 0.19 | offgrid_last | 8.4 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.37 | offgrid_last | 0.04 | offgrid_last | 1.1 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.43 | offgrid_last | 0.23 | next_to_corner | 1.3 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.49 | offgrid_last | 0.00 | offgrid_inner | 0.0 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 2.29 | mid_slow_light | 2.15 | mid_slow_light | 0.0 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 0.38 | offgrid_last | 0.01 | offgrid_last | 0.8 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 0.43 | offgrid_last | 0.17 | offgrid_last | 1.8 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 0.49 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 1.59 | next_to_corner | 9.25 | mid_slow_light | 0.0 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.41 | offgrid_last | 0.33 | offgrid_inner | 1.6 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.32 | mid_slow_light | 0.16 | offgrid_last | 6.2 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.54 | offgrid_last | 0.38 | offgrid_inner | 0.4 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.00 | none | 22.2 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.59 | offgrid_inner | 0.44 | offgrid_inner | 0.9 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.40 | next_to_corner | 0.21 | next_to_corner | 8.8 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.56 | offgrid_last | 0.41 | offgrid_inner | 0.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.00 | none | 0.00 | none | 9.3 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.45 | offgrid_last | 0.30 | offgrid_last | 0.7 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.08 | offgrid_last | 0.16 | offgrid_last | 11.4 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.41 | offgrid_last | 0.30 | offgrid_last | 1.8 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.07 | offgrid_last | 0.16 | offgrid_last | 8.8 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.48 | offgrid_last | 0.32 | offgrid_last | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.09 | offgrid_last | 0.18 | offgrid_last | 13.9 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.60 | offgrid_last | 0.45 | offgrid_last | 0.8 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.03 | offgrid_inner | 0.12 | offgrid_inner | 13.0 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.57 | offgrid_last | 0.44 | offgrid_inner | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.32 | offgrid_inner | 0.28 | offgrid_last | 8.8 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.44 | offgrid_last | 0.37 | offgrid_inner | 2.0 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.13 | offgrid_inner | 0.15 | offgrid_last | 7.3 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 0.59 | offgrid_last | 0.48 | offgrid_inner | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 0.36 | offgrid_inner | 0.28 | offgrid_last | 6.4 | left out | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 0.62 | offgrid_last | 0.49 | offgrid_inner | 0.5 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 0.35 | offgrid_inner | 0.26 | offgrid_inner | 8.7 | left out | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.44 | offgrid_last | 0.76 | mid_reference | 0.7 | left out | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.08 | offgrid_last | 0.07 | mid_slow_light | 0.9 | written | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.55 | offgrid_last | 0.88 | offgrid_inner | 1.0 | written | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 0.11 | offgrid_last | 0.03 | mid_reference | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.43 | offgrid_last | 0.18 | offgrid_last | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.15 | offgrid_last | 0.21 | offgrid_last | 5.8 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.35 | offgrid_last | 0.21 | offgrid_last | 2.1 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.13 | offgrid_last | 0.17 | offgrid_last | 6.0 | left out | left out |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 0.45 | offgrid_last | 0.19 | offgrid_last | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 0.15 | offgrid_last | 0.23 | offgrid_last | 7.5 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.51 | offgrid_last | 0.28 | offgrid_last | 0.4 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 0.11 | offgrid_inner | 0.20 | offgrid_last | 10.1 | left out | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.43 | offgrid_last | 0.29 | offgrid_inner | 1.6 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.16 | offgrid_inner | 0.16 | offgrid_last | 4.2 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.51 | offgrid_last | 0.40 | offgrid_inner | 0.6 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.38 | offgrid_inner | 0.26 | offgrid_last | 25.2 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.58 | offgrid_last | 0.40 | offgrid_last | 1.2 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.33 | offgrid_inner | 0.18 | offgrid_inner | 17.6 | left out | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.56 | offgrid_last | 0.43 | offgrid_inner | 0.4 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.00 | none | 0.00 | none | 70.1 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.52 | offgrid_last | 0.35 | offgrid_last | 1.7 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.10 | offgrid_inner | 0.18 | offgrid_inner | 6.6 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.63 | offgrid_last | 0.33 | offgrid_last | 0.2 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.16 | offgrid_last | 0.26 | offgrid_last | 4.7 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 0.66 | offgrid_last | 0.42 | offgrid_last | 0.8 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 0.06 | offgrid_last | 0.24 | offgrid_inner | 6.4 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 0.64 | offgrid_last | 0.33 | offgrid_last | 0.2 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 0.17 | offgrid_last | 0.28 | offgrid_inner | 4.9 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.57 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.42 | offgrid_last | 0.19 | offgrid_last | 0.1 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.29 | offgrid_inner | 1.42 | mid_slow_light | 0.2 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.14 | offgrid_last | 0.04 | offgrid_inner | 1.4 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.03 | offgrid_inner | 0.04 | offgrid_inner | 1.7 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.14 | offgrid_last | 0.05 | offgrid_inner | 1.5 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.05 | offgrid_inner | 0.06 | offgrid_inner | 1.4 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.42 | offgrid_inner | 0.37 | offgrid_inner | 1.7 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.24 | next_to_corner | 0.16 | offgrid_last | 5.3 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.56 | offgrid_last | 0.42 | offgrid_inner | 0.3 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.41 | next_to_corner | 0.31 | next_to_corner | 8.0 | written | left out |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 0.61 | offgrid_inner | 0.50 | offgrid_inner | 0.7 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 0.29 | offgrid_inner | 0.21 | offgrid_last | 12.6 | left out | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.57 | offgrid_last | 0.45 | offgrid_inner | 0.3 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 0.42 | next_to_corner | 0.24 | offgrid_last | 6.7 | left out | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.47 | offgrid_last | 0.33 | offgrid_last | 1.2 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.31 | offgrid_inner | 0.40 | offgrid_inner | 13.0 | left out | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.82 | offgrid_last | 0.54 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.31 | offgrid_last | 0.17 | offgrid_inner | 15.2 | left out | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.33 | offgrid_last | 0.23 | offgrid_last | 1.8 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.17 | offgrid_inner | 0.06 | offgrid_last | 15.0 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.74 | offgrid_last | 0.51 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.31 | offgrid_last | 0.12 | offgrid_inner | 18.6 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 0.24 | offgrid_last | 0.13 | offgrid_last | 1.6 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 0.12 | offgrid_inner | 0.21 | offgrid_last | 4.9 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 0.65 | offgrid_last | 0.49 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 0.29 | offgrid_last | 0.09 | offgrid_inner | 19.0 | left out | left out |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.23 | offgrid_inner | 0.14 | offgrid_inner | 1.4 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.08 | offgrid_inner | 0.04 | offgrid_inner | 0.5 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.29 | offgrid_inner | 0.20 | offgrid_inner | 1.8 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.05 | offgrid_last | 0.03 | offgrid_last | 2.5 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.07 | offgrid_last | 0.00 | offgrid_inner | 0.0 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.47 | offgrid_last | 0.03 | offgrid_last | 0.0 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.09 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 0.54 | offgrid_last | 0.04 | mid_slow_light | 0.0 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.23 | offgrid_inner | 0.14 | offgrid_inner | 1.5 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.05 | offgrid_inner | 0.05 | offgrid_inner | 0.8 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.31 | offgrid_inner | 0.20 | offgrid_inner | 1.4 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.02 | offgrid_last | 0.03 | offgrid_inner | 2.0 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.14 | offgrid_last | 0.06 | offgrid_last | 1.4 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.02 | offgrid_inner | 0.03 | offgrid_inner | 4.5 | written | left out |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.15 | offgrid_last | 0.07 | offgrid_last | 1.5 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.04 | offgrid_inner | 0.05 | offgrid_inner | 3.2 | written | left out |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.60 | offgrid_inner | 0.45 | offgrid_inner | 0.6 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.19 | next_to_corner | 0.28 | next_to_corner | 4.2 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.65 | offgrid_inner | 0.50 | offgrid_inner | 0.3 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.24 | offgrid_inner | 0.25 | offgrid_last | 20.2 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.56 | offgrid_last | 0.47 | offgrid_inner | 0.7 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.30 | mid_slow_light | 0.21 | offgrid_last | 7.0 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.66 | offgrid_last | 0.52 | offgrid_inner | 0.5 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.34 | offgrid_inner | 0.24 | offgrid_inner | 14.6 | left out | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.16 | offgrid_last | 0.03 | offgrid_inner | 1.1 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.04 | offgrid_inner | 0.03 | offgrid_inner | 0.8 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.18 | offgrid_last | 0.06 | offgrid_last | 1.2 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.04 | offgrid_inner | 0.05 | mid_slow_light | 0.4 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.41 | offgrid_last | 0.19 | offgrid_last | 0.6 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.00 | none | 0.18 | offgrid_last | 7.9 | left out | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.54 | offgrid_last | 0.34 | offgrid_last | 0.5 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.07 | offgrid_last | 0.19 | offgrid_last | 15.6 | left out | left out |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.25 | offgrid_last | 0.08 | offgrid_last | 0.2 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.18 | offgrid_last | 0.21 | offgrid_last | 4.9 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.39 | offgrid_last | 0.15 | offgrid_last | 0.1 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.16 | offgrid_last | 0.20 | offgrid_last | 9.0 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.63 | offgrid_last | 0.32 | offgrid_last | 0.3 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.16 | offgrid_inner | 0.28 | offgrid_last | 10.7 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.63 | offgrid_last | 0.38 | offgrid_last | 0.2 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.05 | offgrid_inner | 0.31 | offgrid_inner | 8.5 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.15 | offgrid_last | 0.08 | offgrid_inner | 1.5 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.02 | offgrid_last | 0.02 | offgrid_last | 1.0 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.12 | offgrid_last | 0.08 | offgrid_inner | 1.6 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.04 | mid_slow_light | 0.04 | offgrid_last | 2.6 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.60 | offgrid_inner | 0.49 | offgrid_inner | 0.3 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.19 | offgrid_last | 0.25 | offgrid_last | 6.7 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.62 | offgrid_inner | 0.50 | offgrid_inner | 0.2 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.30 | offgrid_inner | 0.26 | offgrid_last | 9.4 | left out | left out |

The worst late play-back of a table that passed its checks is 0.54 of the bound, at offgrid_last (NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A cell_fall).
The worst early play-back of a table that passed its checks is 0.82 of the bound, at offgrid_last (NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A cell_fall).
The largest angle is 81.0 degrees (NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition).
The worst model quality is 4.50 of the bound (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition).
306 of 14616 grid points lie outside the alpha = 1 model, in 83 of 240 tables.

## Left out

- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: play-back at mid_slow_light (640, 0.72): 188.639881 against 200.6198 (1.19429077 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at next_to_corner (1280, 0.72): 369.991183 against 401.5358 (1.57119822 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 111.3647 against 196.478049 of the pair seed (20.1691963 of 15 % of sigma 28.1329826)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 170.5639 against 285.644171 of the pair seed (18.4606352 of 15 % of sigma 41.5586815)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: play-back at mid_slow_light (640, 0.72): 229.361539 against 296.7816 (4.54341247 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: pair tail: late minus mean 118.1616 against 127.395679 of the pair seed (2.15104862 of 15 % of sigma 28.6185562)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: pair tail: late minus mean 170.5587 against 193.956677 of the pair seed (3.75412849 of 15 % of sigma 41.550735)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, early: pair tail: mean minus early 0.03034 against 0.102606148 of the pair seed (7.51088845 of 15 % of sigma 0.0641735207)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: pair tail: late minus mean 0.30749 against 0.317286853 of the pair seed (1.0180734 of 15 % of sigma 0.0641735207)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, early: pair tail: mean minus early 0.11541 against 0.164469795 of the pair seed (2.92816164 of 15 % of sigma 0.111787576)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, late: pair tail: late minus mean 0.47181 against 0.492080214 of the pair seed (1.21062487 of 15 % of sigma 0.111787576)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C rise_transition, late: tail at mid_last (640, 11.52): late minus mean 21.7587596 against 22.8170421 of the check seed (1.04261825 of 15 % of sigma 6.76501807)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C fall_transition, early: pair tail: mean minus early 0.2186 against 0.362605069 of the pair seed (6.13340148 of 15 % of sigma 0.156520043)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C fall_transition, late: tail at mid_last (640, 11.52): late minus mean 5.72743761 against 5.38906057 of the check seed (1.90671793 of 15 % of sigma 1.17828884)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: pair tail: mean minus early 0.08899 against 0.152186494 of the pair seed (3.8928721 of 15 % of sigma 0.108231719)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C cell_rise, early: pair tail: mean minus early 5.15556 against 4.89388277 of the pair seed (1.01475997 of 15 % of sigma 1.71928899)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C rise_transition, late: pair tail: late minus mean 1.48458 against 1.62340997 of the pair seed (1.95238186 of 15 % of sigma 0.473950685)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, early: pair tail: mean minus early 0.26385 against 0.325164941 of the pair seed (2.5463179 of 15 % of sigma 0.160755127)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: the upper 3-sigma point at (5120, 1.44) is not above typical as printed (parabola, addition 0.000589238686)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: pair tail: late minus mean 158.8665 against 175.481316 of the pair seed (2.68839255 of 15 % of sigma 41.2042928)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: pair tail: late minus mean 240.2069 against 262.440344 of the pair seed (2.40719539 of 15 % of sigma 61.5764945)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, late: the upper 3-sigma point at (5120, 0.36) is not above typical as printed (parabola, addition 0.00785687819)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B cell_fall, late: pair tail: late minus mean 163.7567 against 173.342396 of the pair seed (1.51610776 of 15 % of sigma 42.1473913)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, late: pair tail: late minus mean 240.211 against 257.428507 of the pair seed (1.86400767 of 15 % of sigma 61.5769595)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 496.2986 against 444.66817 of the pair seed (4.48415226 of 15 % of sigma 76.7607304)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 305.447 against 323.897862 of the pair seed (2.09886781 of 15 % of sigma 58.6061985)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: play-back at mid_reference (160, 2.88): 782.514229 against 738.802 (1.1833273 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 330.491 against 339.05696 of the pair seed (1.00209638 of 15 % of sigma 56.9872386)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 141.1882 against 155.623394 of the pair seed (2.46396477 of 15 % of sigma 39.0589642)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 202.6098 against 225.5586 of the pair seed (2.68394289 of 15 % of sigma 57.0032441)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: tail at mid_last (2560, 11.52): late minus mean 2205.77162 against 2146.24495 of the check seed (1.62366797 of 15 % of sigma 244.426145)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 134.9743 against 151.147025 of the pair seed (2.79248293 of 15 % of sigma 38.6108332)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 202.6092 against 223.696498 of the pair seed (2.46628131 of 15 % of sigma 57.0035385)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 683.247745 against 636.053 (1.48398781 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_rise, late: pair tail: late minus mean 132.8992 against 157.475816 of the pair seed (4.28368498 of 15 % of sigma 38.2489786)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C rise_transition, late: pair tail: late minus mean 202.6081 against 237.737574 of the pair seed (4.10851244 of 15 % of sigma 57.0036132)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C fall_transition, late: play-back at mid_slow_light (2560, 0.72): 668.424632 against 628.8353 (1.25913199 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 208.4182 against 226.220909 of the pair seed (2.297907 of 15 % of sigma 51.6498648)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 341.1634 against 379.394323 of the pair seed (3.13592223 of 15 % of sigma 81.2753682)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 1063.06048 against 1153.715 (1.57152358 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 223.7412 against 247.198163 of the pair seed (2.95218696 of 15 % of sigma 52.9709128)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 341.1598 against 379.077401 of the pair seed (3.11027116 of 15 % of sigma 81.2747596)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 951.136381 against 1088.731 (2.52761461 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, late: tail at mid_last (640, 11.52): late minus mean 32.8633285 against 31.4454533 of the check seed (1.10872726 of 15 % of sigma 8.52028497)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, early: pair tail: mean minus early 1.33896 against 1.55920602 of the pair seed (1.46945035 of 15 % of sigma 0.999013006)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: pair tail: late minus mean 5.07995 against 4.91623437 of the pair seed (1.09307887 of 15 % of sigma 0.999013006)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, late: pair tail: late minus mean 3.60573 against 3.79575208 of the pair seed (1.18265113 of 15 % of sigma 1.07104436)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.9123 against 0.953498393 of the pair seed (1.01995851 of 15 % of sigma 0.269292159)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: tail at mid_last (160, 11.52): late minus mean 4.27115147 against 4.52014628 of the check seed (1.33327979 of 15 % of sigma 1.24504513)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: pair tail: late minus mean 228.1367 against 256.253731 of the pair seed (3.13810182 of 15 % of sigma 59.7324559)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: pair tail: late minus mean 352.9673 against 383.882066 of the pair seed (2.30843123 of 15 % of sigma 89.284345)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, early: play-back at mid_slow_light (2560, 0.72): 520.759523 against 588.0062 (2.28727782 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 1158.95016 against 1298.194 (2.14519305 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_rise, late: pair tail: late minus mean 238.7336 against 252.773824 of the pair seed (1.54022353 of 15 % of sigma 60.7703556)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, late: pair tail: late minus mean 352.8141 against 379.453447 of the pair seed (1.99198614 of 15 % of sigma 89.1539408)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, early: play-back at next_to_corner (5120, 0.72): 1085.35552 against 1179.288 (1.59303714 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 662.108997 against 1231.953 (9.25106726 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: tail at mid_last (160, 11.52): mean minus early 2.17236014 against 2.53566938 of the check seed (3.03169243 of 15 % of sigma 0.800433336)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: pair tail: late minus mean 0.64992 against 0.702549554 of the pair seed (1.84162063 of 15 % of sigma 0.190412425)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.25983 against 0.276514261 of the pair seed (1.00020064 of 15 % of sigma 0.111310888)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.38631 against 0.405433051 of the pair seed (1.14993127 of 15 % of sigma 0.111310888)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, early: tail at mid_last (160, 11.52): mean minus early 0.9213 against 1.17305536 of the check seed (3.19971964 of 15 % of sigma 0.525045548)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: pair tail: late minus mean 0.21223 against 0.222285462 of the pair seed (1.00101291 of 15 % of sigma 0.0672652043)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y B rise_transition, early: pair tail: mean minus early 0.4314 against 0.466055955 of the pair seed (2.02456905 of 15 % of sigma 0.114262769)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y B fall_transition, early: pair tail: mean minus early 0.41978 against 0.46657612 of the pair seed (1.99544629 of 15 % of sigma 0.156356133)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, early: tail at mid_last (2560, 11.52): mean minus early 768.249 against 835.715162 of the check seed (1.19619155 of 15 % of sigma 375.971465)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: pair tail: late minus mean 578.7839 against 649.781964 of the pair seed (4.83530329 of 15 % of sigma 97.8869767)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: pair tail: late minus mean 297.9913 against 308.631934 of the pair seed (1.10541833 of 15 % of sigma 64.1748484)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: pair tail: late minus mean 387.3735 against 400.835943 of the pair seed (1.03417296 of 15 % of sigma 86.7810797)
- NAND2xp5_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.39802 against 0.455244719 of the pair seed (2.14812687 of 15 % of sigma 0.177518832)
- NAND2xp5_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.65482 against 0.590380983 of the pair seed (2.41852046 of 15 % of sigma 0.177518832)
- NAND2xp5_ASAP7_75t_R ff_0p77v_0c Y B fall_transition, early: pair tail: mean minus early 0.26516 against 0.28443297 of the pair seed (1.19118523 of 15 % of sigma 0.107456007)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: pair tail: mean minus early 0.58281 against 0.658099347 of the pair seed (1.7516068 of 15 % of sigma 0.286593955)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: pair tail: late minus mean 1.10882 against 1.2063455 of the pair seed (2.27034295 of 15 % of sigma 0.286593955)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.15016 against 0.22415714 of the pair seed (3.83840273 of 15 % of sigma 0.128352115)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.85744 against 0.887792135 of the pair seed (1.57899111 of 15 % of sigma 0.128352115)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, early: pair tail: mean minus early 0.63544 against 0.597643972 of the pair seed (1.02984928 of 15 % of sigma 0.244695847)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, early: the lower 3-sigma point at (40, 0.72) is not below typical as printed (parabola, addition -3.65204022e-05)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y B rise_transition, late: pair tail: late minus mean 1.86351 against 1.96895738 of the pair seed (1.2600069 of 15 % of sigma 0.558198364)
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y B fall_transition, late: tail at mid_last (640, 11.52): late minus mean 13.7966117 against 14.2751711 of the check seed (1.06491646 of 15 % of sigma 2.99240595)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 1.44): 694.307937 against 648.3112 (1.41897093 of the bound)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.44982 against 0.480071306 of the pair seed (1.29115282 of 15 % of sigma 0.1559334)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B rise_transition, early: pair tail: mean minus early 0.84882 against 0.791316892 of the pair seed (1.41264278 of 15 % of sigma 0.271358995)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B fall_transition, early: pair tail: mean minus early 0.45781 against 0.528556164 of the pair seed (3.49588197 of 15 % of sigma 0.135015913)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: pair tail: mean minus early 0.7383 against 0.785127437 of the pair seed (1.07456888 of 15 % of sigma 0.290349349)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.24349 against 0.308310063 of the pair seed (2.09732155 of 15 % of sigma 0.205977422)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, early: pair tail: mean minus early 0.44226 against 0.495919319 of the pair seed (1.86240121 of 15 % of sigma 0.191867353)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, late: pair tail: late minus mean 0.60786 against 0.644935893 of the pair seed (1.28561278 of 15 % of sigma 0.191867353)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, early: pair tail: mean minus early 0.66878 against 0.519756488 of the pair seed (3.65987257 of 15 % of sigma 0.271412275)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: pair tail: late minus mean 0.87244 against 1.12054128 of the pair seed (6.09405627 of 15 % of sigma 0.271412275)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C rise_transition, early: pair tail: mean minus early 0.55318 against 0.715425229 of the pair seed (3.39209904 of 15 % of sigma 0.318780038)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C rise_transition, late: pair tail: late minus mean 1.35324 against 1.29088852 of the pair seed (1.30288391 of 15 % of sigma 0.318780038)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C fall_transition, early: pair tail: mean minus early 0.61619 against 0.72062205 of the pair seed (2.04052315 of 15 % of sigma 0.341089186)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C fall_transition, late: tail at mid_last (160, 11.52): late minus mean 1.64624178 against 1.27842012 of the check seed (6.30637829 of 15 % of sigma 0.387966518)
- HB1xp67_ASAP7_75t_R ff_0p77v_0c Y A rise_transition, late: tail at mid_last (160, 11.52): late minus mean 8.37372781 against 7.95706318 of the check seed (1.08897045 of 15 % of sigma 2.5528683)
- HB1xp67_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.91879 against 0.87488386 of the pair seed (1.1200151 of 15 % of sigma 0.261306396)
- INVx1_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: pair tail: late minus mean 0.14079 against 0.288522243 of the pair seed (19.3257574 of 15 % of sigma 0.0509509624)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.0047 against 0.035852746 of the pair seed (3.28744607 of 15 % of sigma 0.0632709744)
- INVx1_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: the lower 3-sigma point at (40, 0.72) is not below typical as printed (parabola, addition -2.1231504e-05)
- INVx1_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.20413 against 0.224388454 of the pair seed (1.52602263 of 15 % of sigma 0.0886836839)
- INVx1_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, late: tail at mid_last (160, 23.04): late minus mean 2.72674109 against 2.58175467 of the check seed (1.49684867 of 15 % of sigma 0.65025517)
- INVx1_ASAP7_75t_R tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.1519 against 0.179491688 of the pair seed (4.93721155 of 15 % of sigma 0.0372679806)
- INVx1_ASAP7_75t_R tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.05481 against 0.0812201519 of the pair seed (4.74043862 of 15 % of sigma 0.0372679806)

## Tails at the pair corners

The 3-sigma points are weighted quantiles of the importance-sampled dies. The early and late errors are shares of 0.15 of the reference sigma, and above 1 misses. The effective count is the lesser of the two sides.

| cell | corner | table | lower (ps) | upper (ps) | early error | late error | effective count |
|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 75.98 | 354.15 | 0.15 | 0.19 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 82.64 | 512.65 | 0.14 | 0.18 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 89.38 | 343.00 | 0.18 | 20.17 | 4.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 93.51 | 459.93 | 0.24 | 18.46 | 4.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 75.45 | 346.89 | 0.13 | 0.20 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 79.61 | 490.85 | 0.13 | 0.23 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 86.02 | 271.60 | 0.08 | 2.15 | 3.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 93.94 | 368.24 | 0.23 | 3.75 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 40.99 | 52.38 | 0.20 | 0.21 | 8.7 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 70.71 | 76.46 | 0.06 | 0.53 | 8.7 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 23.91 | 39.39 | 0.02 | 0.01 | 3.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.32 | 37.74 | 7.51 | 1.02 | 3.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 38.47 | 50.39 | 0.33 | 0.27 | 8.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 69.17 | 74.94 | 0.63 | 0.52 | 8.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 25.10 | 40.64 | 0.03 | 0.06 | 2.1 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 39.14 | 39.80 | 2.93 | 1.21 | 2.1 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 35.67 | 48.00 | 0.35 | 0.26 | 11.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 67.00 | 73.16 | 0.93 | 0.54 | 11.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 26.12 | 41.74 | 0.00 | 0.00 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 40.74 | 41.76 | 6.13 | 0.80 | 3.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 30.93 | 40.86 | 0.11 | 0.11 | 6.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 50.32 | 53.30 | 0.92 | 0.74 | 6.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 16.79 | 30.26 | 0.03 | 0.01 | 3.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 30.96 | 31.19 | 23.24 | 0.56 | 3.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 28.20 | 38.37 | 0.21 | 0.38 | 5.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 48.58 | 51.17 | 0.20 | 0.44 | 5.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 18.12 | 31.64 | 0.04 | 0.09 | 3.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.19 | 32.87 | 3.89 | 0.26 | 3.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 25.07 | 35.29 | 1.01 | 0.69 | 10.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 46.30 | 49.19 | 0.91 | 1.95 | 10.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 19.29 | 32.82 | 0.11 | 0.01 | 3.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.55 | 34.60 | 2.55 | 0.46 | 3.5 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 106.57 | 390.02 | 0.03 | 0.10 | 4.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 120.84 | 561.14 | 0.03 | 0.08 | 4.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 147.72 | 410.81 | 0.20 | 2.69 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 171.83 | 560.93 | 0.52 | 2.41 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 106.11 | 385.21 | 0.12 | 0.21 | 5.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 117.69 | 543.27 | 0.11 | 0.16 | 5.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 145.31 | 407.46 | 0.32 | 1.52 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 170.31 | 555.92 | 0.36 | 1.86 | 2.7 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 119.24 | 677.39 | 0.13 | 4.48 | 2.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 86.71 | 509.07 | 0.09 | 2.10 | 2.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 114.94 | 641.25 | 0.31 | 1.81 | 1.6 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 65.11 | 493.37 | 0.29 | 1.00 | 1.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 169.75 | 412.44 | 0.50 | 2.46 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 243.73 | 596.12 | 0.41 | 2.68 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 63.29 | 357.17 | 0.10 | 0.15 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 55.36 | 495.54 | 0.11 | 0.13 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 176.98 | 415.20 | 0.47 | 2.79 | 10.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 243.60 | 594.25 | 0.39 | 2.47 | 10.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 63.83 | 366.97 | 0.16 | 0.22 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 57.44 | 517.69 | 0.17 | 0.19 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 181.80 | 425.41 | 0.56 | 4.28 | 10.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 244.32 | 608.29 | 0.48 | 4.11 | 10.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 64.36 | 381.57 | 0.09 | 0.07 | 2.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 58.94 | 536.03 | 0.08 | 0.08 | 2.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 135.01 | 463.98 | 0.23 | 2.30 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 185.14 | 721.06 | 0.30 | 3.14 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 71.15 | 1200.89 | 0.72 | 0.65 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 78.85 | 1909.62 | 0.72 | 0.49 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 132.13 | 484.35 | 0.22 | 2.95 | 3.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 185.10 | 720.75 | 0.30 | 3.11 | 3.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 71.13 | 1185.23 | 0.04 | 0.25 | 1.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 76.53 | 1842.38 | 0.04 | 0.11 | 1.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 33.24 | 48.64 | 0.05 | 0.11 | 4.3 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 62.51 | 70.05 | 0.76 | 0.26 | 4.3 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 34.34 | 56.70 | 0.19 | 0.02 | 4.5 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 53.49 | 59.96 | 1.47 | 1.09 | 4.5 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 37.90 | 52.76 | 0.28 | 0.39 | 3.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 65.30 | 71.96 | 0.27 | 1.18 | 3.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 33.28 | 55.61 | 0.03 | 0.05 | 1.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 51.23 | 56.98 | 0.27 | 0.34 | 1.7 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 29.59 | 43.49 | 0.02 | 0.03 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 45.75 | 48.44 | 0.77 | 0.33 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 20.08 | 32.75 | 0.31 | 0.12 | 2.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.21 | 39.19 | 0.51 | 0.38 | 2.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 28.17 | 42.00 | 0.11 | 0.01 | 5.9 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 44.06 | 46.36 | 0.96 | 0.95 | 5.9 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 24.46 | 36.91 | 0.03 | 0.03 | 3.4 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 41.10 | 42.66 | 0.50 | 0.94 | 3.4 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 39.52 | 51.56 | 0.05 | 0.01 | 4.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 48.85 | 53.30 | 0.37 | 0.12 | 4.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 33.21 | 44.09 | 0.04 | 0.11 | 2.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 39.43 | 42.90 | 0.23 | 0.21 | 2.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 38.16 | 50.23 | 0.02 | 0.01 | 4.9 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 47.22 | 51.07 | 0.86 | 0.07 | 4.9 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 36.78 | 47.43 | 0.01 | 0.10 | 5.6 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 43.41 | 45.52 | 0.55 | 0.21 | 5.6 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 47.91 | 61.68 | 0.08 | 0.22 | 1.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 71.87 | 82.58 | 0.27 | 0.02 | 1.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 46.72 | 68.07 | 0.00 | 0.04 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 56.23 | 69.55 | 0.09 | 0.09 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 51.02 | 64.62 | 0.13 | 0.13 | 1.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 74.47 | 83.67 | 0.34 | 0.67 | 1.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 45.88 | 66.78 | 0.01 | 0.01 | 2.2 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 53.95 | 66.23 | 0.10 | 0.07 | 2.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 14.16 | 18.25 | 0.01 | 0.01 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 21.23 | 24.13 | 0.12 | 0.27 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 11.73 | 14.95 | 0.08 | 0.21 | 8.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 19.08 | 20.72 | 0.45 | 1.02 | 8.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 13.59 | 17.48 | 0.04 | 0.06 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 19.87 | 22.44 | 0.15 | 0.17 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 12.83 | 15.98 | 0.03 | 0.08 | 2.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 19.88 | 21.02 | 0.14 | 0.50 | 2.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 297.83 | 684.43 | 0.21 | 3.14 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 276.73 | 849.35 | 0.05 | 2.31 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 221.01 | 1545.83 | 0.15 | 0.45 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 150.86 | 2256.89 | 0.16 | 0.27 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 293.59 | 677.93 | 0.28 | 1.54 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 282.97 | 845.09 | 0.19 | 1.99 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 220.59 | 1530.45 | 0.10 | 0.10 | 2.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 146.64 | 2192.77 | 0.10 | 0.09 | 2.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 23.89 | 36.99 | 0.39 | 0.13 | 2.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 44.47 | 47.75 | 0.64 | 0.71 | 2.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 25.78 | 45.00 | 0.10 | 0.01 | 1.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 43.52 | 44.90 | 1.85 | 0.22 | 1.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 28.40 | 41.36 | 0.24 | 0.22 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 47.62 | 50.41 | 0.25 | 0.23 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 24.51 | 43.81 | 0.03 | 0.04 | 1.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 41.90 | 42.99 | 0.52 | 1.08 | 1.2 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 11.15 | 14.18 | 0.11 | 0.05 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 16.80 | 17.95 | 0.49 | 1.84 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 8.54 | 11.29 | 0.03 | 0.15 | 6.6 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 15.59 | 16.27 | 1.00 | 1.15 | 6.6 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 10.52 | 13.49 | 0.07 | 0.08 | 5.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 15.61 | 16.56 | 0.75 | 0.98 | 5.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 9.96 | 12.61 | 0.21 | 0.01 | 2.1 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 16.56 | 16.95 | 0.47 | 1.00 | 2.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 30.98 | 41.67 | 0.03 | 0.01 | 3.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 36.97 | 38.02 | 0.44 | 0.09 | 3.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 23.55 | 33.09 | 0.00 | 0.03 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 30.40 | 31.58 | 0.84 | 0.88 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 29.52 | 40.20 | 0.02 | 0.01 | 3.9 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 36.05 | 36.79 | 2.02 | 0.32 | 3.9 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 27.16 | 36.56 | 0.01 | 0.06 | 2.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 34.71 | 35.67 | 2.00 | 0.06 | 2.8 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 179.69 | 990.85 | 0.38 | 4.84 | 4.3 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 132.22 | 563.66 | 0.01 | 1.11 | 4.3 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 185.41 | 747.24 | 0.23 | 1.03 | 1.3 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 112.53 | 669.70 | 0.04 | 0.24 | 1.3 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 13.37 | 16.12 | 0.04 | 0.04 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 17.63 | 19.15 | 0.20 | 0.28 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 11.60 | 13.90 | 0.09 | 0.15 | 1.6 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 16.54 | 17.58 | 2.15 | 2.42 | 1.6 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 12.75 | 15.36 | 0.02 | 0.04 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 16.54 | 17.87 | 0.11 | 0.34 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 12.62 | 14.83 | 0.16 | 0.02 | 8.3 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 17.36 | 18.01 | 1.19 | 0.58 | 8.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 16.66 | 27.95 | 0.25 | 0.23 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 35.66 | 37.52 | 1.75 | 2.27 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 19.52 | 35.65 | 0.03 | 0.04 | 3.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 37.23 | 38.35 | 3.84 | 1.58 | 3.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 21.23 | 32.34 | 0.22 | 0.02 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 39.15 | 40.71 | 1.03 | 0.98 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 18.02 | 34.29 | 0.03 | 0.16 | 5.9 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 35.75 | 36.50 | 9.60 | 3.12 | 5.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 34.85 | 46.35 | 0.06 | 0.48 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 48.28 | 53.00 | 0.01 | 0.10 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 36.05 | 52.48 | 0.05 | 0.01 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 44.24 | 47.77 | 0.60 | 0.21 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 38.64 | 49.62 | 0.25 | 0.05 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 51.68 | 55.18 | 0.52 | 1.26 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 34.94 | 51.36 | 0.00 | 0.01 | 2.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 42.85 | 45.83 | 0.55 | 0.17 | 2.2 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 90.54 | 321.33 | 0.05 | 0.08 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 108.01 | 477.52 | 0.05 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 72.74 | 301.82 | 0.08 | 0.08 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 71.26 | 432.46 | 0.09 | 0.10 | 2.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 19.71 | 25.87 | 0.34 | 0.53 | 1.9 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 18.64 | 22.15 | 0.15 | 0.26 | 1.9 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 20.26 | 26.44 | 0.29 | 0.54 | 1.5 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 15.81 | 18.36 | 0.21 | 0.41 | 1.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 24.70 | 34.51 | 0.01 | 0.10 | 1.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 37.50 | 39.45 | 0.42 | 0.15 | 1.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 27.39 | 41.70 | 0.18 | 0.01 | 4.0 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 37.62 | 38.58 | 0.68 | 1.29 | 4.0 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 28.80 | 38.35 | 0.15 | 0.10 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 41.22 | 42.84 | 1.41 | 0.60 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 26.00 | 40.35 | 0.03 | 0.00 | 1.6 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 36.38 | 37.21 | 3.50 | 0.62 | 1.6 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 24.10 | 32.67 | 0.07 | 0.25 | 3.0 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 40.67 | 42.49 | 1.07 | 0.84 | 3.0 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 11.13 | 22.72 | 0.04 | 0.04 | 4.7 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.53 | 27.74 | 2.10 | 0.60 | 4.7 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 21.37 | 29.92 | 0.30 | 0.13 | 4.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 39.02 | 40.16 | 1.86 | 1.29 | 4.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 12.66 | 24.22 | 0.07 | 0.04 | 3.3 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 27.90 | 29.54 | 3.66 | 6.09 | 3.3 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 17.81 | 26.42 | 0.70 | 0.57 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 36.58 | 38.58 | 3.39 | 1.30 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 13.97 | 25.50 | 0.01 | 0.03 | 3.5 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 29.34 | 31.43 | 2.04 | 0.20 | 3.5 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 32.26 | 53.77 | 0.57 | 0.12 | 1.6 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 30.05 | 36.45 | 0.45 | 0.44 | 1.6 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 34.85 | 55.06 | 0.22 | 0.22 | 1.4 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 24.95 | 29.15 | 0.14 | 0.21 | 1.4 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 128.15 | 374.73 | 0.03 | 0.06 | 4.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 160.71 | 557.52 | 0.03 | 0.05 | 4.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 112.27 | 431.99 | 0.03 | 0.06 | 2.0 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 124.67 | 635.16 | 0.03 | 0.04 | 2.0 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 48.09 | 67.28 | 0.15 | 0.10 | 2.5 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 35.68 | 44.06 | 0.03 | 0.04 | 2.5 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 49.58 | 67.87 | 0.23 | 0.03 | 1.3 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 28.75 | 35.09 | 0.23 | 0.03 | 1.3 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 18.51 | 22.80 | 0.08 | 0.11 | 2.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 15.26 | 17.36 | 0.67 | 0.09 | 2.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 19.12 | 23.39 | 0.15 | 0.48 | 1.1 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 13.45 | 15.01 | 0.78 | 1.12 | 1.1 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 32.51 | 44.23 | 0.01 | 0.01 | 2.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 49.62 | 52.86 | 0.52 | 0.11 | 2.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 27.34 | 40.03 | 0.08 | 0.01 | 2.6 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 41.22 | 41.61 | 0.27 | 19.33 | 2.6 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 24.96 | 35.11 | 0.23 | 0.04 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 37.88 | 39.37 | 0.29 | 0.12 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 19.73 | 30.79 | 0.01 | 0.01 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.84 | 34.15 | 3.29 | 0.66 | 2.1 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 25.07 | 31.11 | 0.07 | 0.08 | 2.4 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 21.71 | 26.09 | 0.08 | 0.24 | 2.4 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 25.52 | 31.88 | 0.15 | 0.29 | 1.1 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 18.14 | 21.50 | 0.18 | 0.44 | 1.1 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 11.86 | 14.37 | 0.04 | 0.07 | 2.3 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 18.48 | 19.59 | 0.47 | 0.39 | 2.3 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 10.48 | 13.15 | 0.03 | 0.01 | 2.1 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 16.39 | 16.94 | 1.53 | 0.65 | 2.1 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 14.14 | 16.47 | 0.02 | 0.02 | 4.7 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 19.79 | 21.27 | 0.15 | 0.16 | 4.7 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 12.93 | 15.22 | 0.04 | 0.04 | 2.0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 17.11 | 18.00 | 0.38 | 0.32 | 2.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 43.05 | 53.00 | 0.02 | 0.01 | 4.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 54.39 | 59.09 | 0.04 | 0.05 | 4.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 39.01 | 49.62 | 0.01 | 0.03 | 2.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 42.41 | 44.75 | 0.08 | 0.16 | 2.0 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 14.74 | 19.54 | 0.37 | 0.34 | 1.6 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 13.75 | 15.48 | 0.26 | 0.13 | 1.6 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 15.52 | 20.11 | 0.19 | 0.10 | 1.3 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 12.28 | 13.46 | 0.25 | 0.19 | 1.3 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 33.47 | 42.31 | 0.03 | 0.03 | 4.8 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 40.35 | 41.46 | 0.73 | 0.42 | 4.8 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 29.48 | 38.94 | 0.01 | 0.04 | 1.9 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 34.64 | 34.90 | 4.94 | 4.74 | 1.9 |

The largest late tail error is 20.17 of 0.15 sigma (NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).
The largest early tail error is 23.24 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition).
The least effective count is 1.1 (HB1xp67_ASAP7_75t_R ff_0p77v_0c Y A cell_fall).

### Tails at mid_last

The away points are the weighted 3-sigma points of the check seed's importance-sampled dies at mid_last. Each error compares the distance of a point from the check seed's control-variate mean with the distance of the written early or late entry there from the mean, taking the worse of the mean entry and that control-variate mean. Errors are shares of 0.15 of the check seed's sigma, and above 1 misses.

| cell | corner | table | away lower (ps) | away upper (ps) | away early error | away late error |
|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 522.34 | 2215.29 | 0.01 | 0.15 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 581.57 | 3417.60 | 0.02 | 0.10 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 587.86 | 1791.33 | 0.15 | 5.04 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 657.05 | 2488.33 | 0.27 | 2.43 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 521.13 | 2212.31 | 0.02 | 0.02 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 577.21 | 3397.05 | 0.02 | 0.02 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 581.52 | 1822.32 | 0.17 | 5.20 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 662.28 | 2676.95 | 0.19 | 6.72 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 272.29 | 359.85 | 0.22 | 0.05 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 477.05 | 515.37 | 0.66 | 0.21 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 155.73 | 276.88 | 0.03 | 0.02 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 283.59 | 287.18 | 5.80 | 0.68 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 242.78 | 330.56 | 0.35 | 0.20 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 462.26 | 501.09 | 0.06 | 0.88 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 158.48 | 278.80 | 0.04 | 0.06 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 285.82 | 290.50 | 5.04 | 1.19 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 211.33 | 299.67 | 0.35 | 0.43 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 452.05 | 493.52 | 0.34 | 1.04 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 161.36 | 280.58 | 0.04 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 287.57 | 293.66 | 1.41 | 1.91 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 136.31 | 165.03 | 0.28 | 0.10 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 250.04 | 273.81 | 0.18 | 0.15 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 78.37 | 107.64 | 0.02 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 122.75 | 131.35 | 0.20 | 0.11 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 130.29 | 157.61 | 0.26 | 0.28 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 247.62 | 273.15 | 0.63 | 0.44 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 79.06 | 108.36 | 0.02 | 0.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 124.47 | 133.25 | 0.22 | 0.26 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 122.22 | 149.37 | 0.34 | 0.26 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 245.64 | 272.36 | 0.39 | 0.73 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 79.84 | 109.13 | 0.05 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 125.79 | 134.65 | 0.28 | 0.17 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 1572.16 | 3408.23 | 0.01 | 0.13 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 1092.73 | 3777.62 | 0.01 | 0.07 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 1786.19 | 3483.48 | 0.51 | 1.52 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 1268.07 | 3900.62 | 0.03 | 3.07 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 1570.85 | 3401.40 | 0.03 | 0.12 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 1086.74 | 3756.41 | 0.05 | 0.09 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 1755.01 | 3511.12 | 0.02 | 2.11 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 1327.92 | 3905.88 | 0.33 | 3.35 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 546.68 | 2283.30 | 0.68 | 1.57 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 548.53 | 3394.97 | 0.07 | 0.15 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 472.34 | 2291.75 | 0.68 | 2.64 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 359.32 | 3295.29 | 0.04 | 0.38 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1623.02 | 3281.85 | 0.41 | 1.21 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1843.33 | 4173.66 | 0.21 | 8.15 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1049.69 | 3133.32 | 0.13 | 0.19 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 917.93 | 3281.63 | 0.19 | 1.62 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 1610.84 | 3295.56 | 0.08 | 2.63 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 1792.60 | 3992.92 | 0.33 | 3.81 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 1052.52 | 3152.44 | 0.04 | 0.06 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 922.58 | 3310.71 | 0.12 | 1.54 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 1601.77 | 3326.96 | 0.71 | 5.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 1764.04 | 4048.33 | 0.51 | 4.82 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 1057.48 | 3158.17 | 0.20 | 0.35 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 921.84 | 3324.44 | 0.16 | 1.87 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1533.76 | 3994.76 | 0.61 | 2.97 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1555.35 | 5383.53 | 0.12 | 5.86 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1114.32 | 8819.38 | 0.04 | 0.33 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 1088.97 | 13342.17 | 0.01 | 0.08 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 1515.55 | 4005.82 | 0.04 | 0.57 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 1628.14 | 5155.93 | 0.10 | 3.70 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 1112.63 | 8792.44 | 0.00 | 0.25 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 1085.11 | 13247.12 | 0.01 | 0.13 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 225.30 | 341.96 | 0.25 | 0.18 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 460.25 | 515.15 | 0.61 | 1.11 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 237.47 | 409.83 | 0.03 | 0.06 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 394.97 | 432.22 | 1.61 | 0.31 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 265.71 | 381.81 | 0.10 | 0.25 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 481.15 | 528.56 | 0.38 | 0.28 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 235.47 | 408.58 | 0.09 | 0.00 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 392.65 | 429.05 | 0.44 | 0.26 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 120.80 | 161.71 | 0.07 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 206.17 | 248.20 | 0.12 | 0.15 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 100.53 | 130.68 | 0.30 | 0.28 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 180.81 | 205.00 | 0.15 | 0.10 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 120.08 | 160.79 | 0.05 | 0.00 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 204.13 | 245.56 | 0.04 | 0.08 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 110.94 | 142.52 | 0.12 | 0.10 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 186.26 | 206.47 | 0.21 | 0.38 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 152.54 | 197.01 | 0.00 | 0.01 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 242.88 | 298.97 | 0.01 | 0.08 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 140.61 | 172.95 | 0.18 | 0.32 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 218.15 | 254.19 | 0.44 | 0.07 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 151.79 | 196.00 | 0.00 | 0.01 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 240.68 | 296.28 | 0.02 | 0.05 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 147.43 | 182.70 | 0.07 | 0.13 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 220.38 | 253.98 | 0.12 | 0.21 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 328.51 | 430.69 | 0.05 | 0.03 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 529.43 | 605.07 | 0.09 | 0.15 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 332.51 | 487.87 | 0.04 | 0.04 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 414.41 | 496.92 | 0.03 | 0.04 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 362.40 | 463.78 | 0.06 | 0.08 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 549.09 | 613.36 | 0.17 | 0.18 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 331.57 | 486.45 | 0.06 | 0.02 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 411.41 | 493.08 | 0.33 | 0.15 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 92.27 | 120.47 | 0.13 | 0.03 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 144.86 | 162.42 | 0.58 | 0.24 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 71.71 | 95.82 | 0.31 | 0.16 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 133.42 | 144.24 | 0.28 | 0.19 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 91.50 | 119.65 | 0.07 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 143.47 | 160.75 | 0.34 | 0.16 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 84.47 | 108.24 | 0.07 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 140.65 | 148.38 | 0.80 | 1.33 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 2114.50 | 4668.11 | 0.15 | 2.20 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 2038.90 | 6137.97 | 0.10 | 2.84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 1659.57 | 10375.12 | 0.21 | 0.39 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 1155.44 | 15831.96 | 0.21 | 0.26 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 2092.63 | 4674.69 | 0.12 | 1.34 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 2071.45 | 6063.41 | 0.12 | 2.16 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 1658.46 | 10344.02 | 0.12 | 0.24 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 1147.51 | 15743.90 | 0.12 | 0.08 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 125.40 | 161.34 | 0.39 | 0.17 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 241.51 | 278.76 | 0.15 | 0.24 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 119.11 | 174.67 | 0.01 | 0.02 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 205.03 | 247.13 | 0.09 | 0.14 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 134.23 | 172.61 | 0.06 | 0.05 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 245.06 | 278.76 | 0.14 | 0.17 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 118.59 | 173.95 | 0.01 | 0.01 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 203.27 | 244.93 | 0.03 | 0.15 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 71.42 | 94.57 | 0.11 | 0.06 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 114.84 | 121.16 | 3.03 | 2.61 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 51.10 | 71.66 | 0.19 | 0.06 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 108.60 | 113.37 | 3.39 | 2.09 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 70.39 | 93.80 | 0.04 | 0.13 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 113.82 | 119.83 | 0.63 | 0.94 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 65.04 | 85.58 | 0.14 | 0.04 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 116.66 | 119.53 | 3.20 | 0.89 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 113.26 | 140.91 | 0.00 | 0.01 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 160.65 | 184.22 | 0.04 | 0.04 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 99.68 | 121.02 | 0.12 | 0.02 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 149.36 | 165.60 | 0.12 | 0.67 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 112.58 | 140.04 | 0.00 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 159.22 | 182.45 | 0.08 | 0.07 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 109.14 | 131.60 | 0.00 | 0.08 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 154.61 | 167.34 | 0.10 | 0.28 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 1392.98 | 3525.64 | 1.20 | 1.78 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 829.58 | 3770.49 | 0.29 | 0.21 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 1344.03 | 3971.60 | 0.05 | 3.12 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 647.17 | 4537.35 | 0.05 | 0.04 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 87.77 | 107.49 | 0.01 | 0.01 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 121.61 | 130.21 | 0.14 | 0.16 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 72.09 | 89.71 | 0.04 | 0.19 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 115.44 | 122.46 | 0.60 | 0.69 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 87.02 | 106.69 | 0.01 | 0.02 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 120.51 | 129.01 | 0.08 | 0.18 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 84.59 | 101.71 | 0.06 | 0.01 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 122.83 | 127.20 | 0.27 | 0.33 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 90.66 | 116.94 | 0.28 | 0.31 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 178.46 | 196.54 | 0.53 | 0.78 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 93.92 | 133.32 | 0.02 | 0.05 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 167.27 | 184.77 | 0.01 | 0.08 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 102.04 | 128.84 | 0.14 | 0.08 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 183.75 | 198.90 | 0.36 | 0.50 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 93.27 | 132.59 | 0.05 | 0.01 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 165.87 | 183.00 | 0.13 | 0.15 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 242.77 | 330.52 | 0.18 | 0.20 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 358.92 | 392.89 | 0.03 | 0.47 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 253.24 | 382.38 | 0.02 | 0.00 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 327.89 | 349.78 | 0.81 | 0.40 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 277.79 | 363.72 | 0.18 | 0.03 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 384.26 | 409.49 | 0.12 | 0.19 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 252.23 | 381.12 | 0.12 | 0.01 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 327.04 | 348.03 | 0.01 | 1.06 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1409.09 | 3169.67 | 0.11 | 0.17 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1214.09 | 3539.16 | 0.10 | 0.54 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1271.02 | 3055.73 | 0.06 | 0.39 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 988.14 | 3202.50 | 0.12 | 1.40 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 69.53 | 106.81 | 0.36 | 0.41 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 122.99 | 148.34 | 0.02 | 0.08 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 70.43 | 105.17 | 0.07 | 0.72 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 99.29 | 117.34 | 0.11 | 0.23 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 115.75 | 140.20 | 0.13 | 0.11 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 198.42 | 220.62 | 0.15 | 0.26 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 114.84 | 152.12 | 0.02 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 177.40 | 201.26 | 0.14 | 0.06 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 124.48 | 150.27 | 0.06 | 0.11 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 202.45 | 221.72 | 0.11 | 0.22 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 114.24 | 151.32 | 0.04 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 175.98 | 199.50 | 0.02 | 0.04 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 103.81 | 124.15 | 0.07 | 0.25 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 185.23 | 196.53 | 0.92 | 0.48 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 59.36 | 84.97 | 0.01 | 0.03 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 104.23 | 105.98 | 3.26 | 0.84 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 96.28 | 115.97 | 0.24 | 0.09 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 181.57 | 194.30 | 0.48 | 1.14 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 60.25 | 85.75 | 0.07 | 0.07 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 105.76 | 107.41 | 5.55 | 5.84 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 86.55 | 106.64 | 0.27 | 0.34 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 178.71 | 192.04 | 0.36 | 0.34 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 61.15 | 86.56 | 0.01 | 0.02 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 107.11 | 108.55 | 7.70 | 6.31 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 108.22 | 157.03 | 0.28 | 0.36 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 187.53 | 238.62 | 0.01 | 0.06 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 98.36 | 141.86 | 0.66 | 0.42 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 137.56 | 174.10 | 0.19 | 0.15 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 1788.79 | 3583.71 | 0.10 | 0.13 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 1367.31 | 4136.03 | 0.11 | 0.12 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 1722.62 | 4001.33 | 0.18 | 0.31 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 1095.16 | 4709.44 | 0.19 | 0.22 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 151.68 | 201.55 | 0.14 | 0.20 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 231.23 | 293.94 | 0.03 | 0.00 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 133.42 | 179.40 | 0.13 | 0.26 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 167.83 | 216.57 | 0.04 | 0.02 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 64.72 | 92.11 | 0.17 | 0.06 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 100.15 | 114.68 | 0.44 | 1.09 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 67.08 | 92.49 | 0.12 | 0.16 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 85.17 | 96.10 | 0.26 | 0.10 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 148.72 | 188.74 | 0.03 | 0.01 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 263.67 | 311.13 | 0.03 | 0.10 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 124.22 | 160.79 | 0.00 | 0.00 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 196.91 | 227.10 | 0.08 | 0.10 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 110.71 | 136.98 | 0.05 | 0.04 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 180.60 | 201.28 | 0.21 | 0.15 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 96.10 | 121.46 | 0.01 | 0.00 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 150.61 | 162.41 | 0.14 | 0.15 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 97.47 | 133.23 | 0.03 | 0.02 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 144.12 | 174.89 | 0.10 | 0.10 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 93.66 | 126.45 | 0.16 | 0.06 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 114.39 | 137.30 | 0.14 | 0.07 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 85.73 | 105.41 | 0.02 | 0.08 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 139.25 | 147.83 | 0.31 | 0.14 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 74.52 | 95.63 | 0.02 | 0.05 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 124.66 | 128.79 | 1.67 | 1.50 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 103.12 | 120.61 | 0.12 | 0.05 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 149.75 | 160.47 | 0.24 | 0.22 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 93.51 | 111.08 | 0.03 | 0.03 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 130.14 | 136.63 | 0.27 | 0.46 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 320.18 | 398.46 | 0.06 | 0.03 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 419.44 | 454.22 | 0.03 | 0.02 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 291.26 | 374.87 | 0.01 | 0.01 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 331.28 | 348.21 | 0.55 | 0.24 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 46.49 | 76.63 | 0.23 | 0.22 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 88.93 | 101.81 | 0.28 | 0.18 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 52.50 | 81.03 | 0.15 | 0.27 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 76.42 | 85.71 | 0.09 | 0.08 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 135.20 | 161.83 | 0.03 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 203.45 | 230.89 | 0.04 | 0.10 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 119.59 | 144.48 | 0.03 | 0.05 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 163.93 | 182.18 | 0.23 | 0.29 |

The largest away late error is 8.15 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition.
The largest away early error is 7.70 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C fall_transition.

## Tables in the written libraries against 34207cc

Each count is the tables that a view's library holds out of the tables of the cell at the corner. A timing group with any table left out is left out whole, so these are fewer than the tables that passed their checks. The 34207cc counts are derived from the `project:views:` rows of `signoff/pending` at that commit. The last rows add up each corner and the whole sample.

| cell | corner | early 34207cc | early ad0e2ed | late 34207cc | late ad0e2ed | mean 34207cc | mean ad0e2ed |
|---|---|---|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 8 of 12 | 0 of 12 | 0 of 12 | 4 of 12 | 12 of 12 | 12 of 12 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | 8 of 12 | 0 of 12 | 0 of 12 | 4 of 12 | 12 of 12 | 12 of 12 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | 0 of 12 | 0 of 12 | 0 of 12 | 0 of 12 | 12 of 12 | 12 of 12 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 0 of 12 | 12 of 12 | 0 of 12 | 0 of 12 | 8 of 12 | 12 of 12 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 0 of 4 | 0 of 4 | 0 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 4 of 4 | 4 of 4 | 0 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 8 of 8 | 8 of 8 | 8 of 8 | 0 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 8 of 8 | 0 of 8 | 8 of 8 | 0 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 0 of 8 | 8 of 8 | 0 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 0 of 8 | 4 of 8 | 0 of 8 | 0 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | 0 of 8 | 4 of 8 | 0 of 8 | 0 of 8 | 8 of 8 | 4 of 8 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 0 of 8 | 8 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 0 of 4 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 0 of 4 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 4 of 4 | 0 of 4 | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 4 of 4 | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 8 of 8 | 4 of 8 | 0 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 8 of 8 | 0 of 8 | 8 of 8 | 4 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | 0 of 8 | 8 of 8 | 0 of 8 | 0 of 8 | 8 of 8 | 0 of 8 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | 0 of 8 | 8 of 8 | 0 of 8 | 4 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | 8 of 8 | 4 of 8 | 0 of 8 | 4 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | 0 of 8 | 8 of 8 | 0 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 | 8 of 8 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | 4 of 4 | 4 of 4 | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | 0 of 4 | 0 of 4 | 0 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| all | tt_0p70v_25c | 40 of 60 | 28 of 60 | 24 of 60 | 28 of 60 | 60 of 60 | 56 of 60 |
| all | ff_0p77v_0c | 44 of 60 | 16 of 60 | 28 of 60 | 20 of 60 | 60 of 60 | 56 of 60 |
| all | ss_0p63v_100c | 24 of 60 | 44 of 60 | 16 of 60 | 36 of 60 | 60 of 60 | 56 of 60 |
| all | tt_0p285v_25c | 0 of 36 | 32 of 36 | 0 of 36 | 0 of 36 | 24 of 36 | 28 of 36 |
| all | tt_0p335v_25c | 0 of 24 | 12 of 24 | 0 of 24 | 4 of 24 | 16 of 24 | 16 of 24 |
| all | all | 108 of 240 | 132 of 240 | 68 of 240 | 88 of 240 | 220 of 240 | 212 of 240 |

## Cost

Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count is 2 K L + 4 G + 14 + 5 (2 K + 5) transients an output for K devices, L lattice points and G grid points, taken for the largest table of the cell and corner.

| cell | corner | devices | lattice | grid points | transients | plan's count | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 70 | 2618 | 551 | 475 | 160 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | 6 | 5x4 | 63 | 2462 | 591 | 1109 | 169 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 5x4 | 56 | 2399 | 563 | 1127 | 169 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | 4 | 6x4 | 77 | 2312 | 579 | 501 | 169 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 70 | 2649 | 551 | 258 | 179 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 6 | 6x4 | 77 | 2821 | 695 | 1572 | 179 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 77 | 4175 | 579 | 1627 | 285 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | 4 | 5x4 | 63 | 2076 | 491 | 119 | 197 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 4 | 5x4 | 56 | 2014 | 463 | 175 | 197 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 4 | 5x4 | 56 | 2014 | 463 | 185 | 199 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | 4 | 5x4 | 63 | 2076 | 491 | 130 | 208 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1860 | 403 | 104 | 211 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | 4 | 7x4 | 84 | 3268 | 639 | 843 | 211 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 4 | 5x4 | 56 | 2022 | 463 | 184 | 217 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 4 | 4x4 | 49 | 1858 | 403 | 92 | 217 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 4 | 5x4 | 56 | 2022 | 463 | 150 | 217 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | 4 | 6x4 | 77 | 2838 | 579 | 328 | 217 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 4 | 4x4 | 49 | 1861 | 403 | 95 | 217 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | 4 | 5x4 | 56 | 2015 | 463 | 147 | 217 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | 4 | 5x4 | 63 | 2073 | 491 | 224 | 217 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 2 | 6x4 | 77 | 1950 | 463 | 91 | 218 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1857 | 403 | 79 | 219 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | 4 | 5x4 | 56 | 2014 | 463 | 185 | 219 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | 6 | 5x4 | 56 | 2399 | 563 | 1118 | 219 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | 4 | 5x4 | 56 | 2014 | 463 | 120 | 219 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | 2 | 6x4 | 77 | 1906 | 463 | 134 | 219 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | 4 | 5x4 | 56 | 2014 | 463 | 161 | 219 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | 4 | 4x4 | 49 | 1857 | 403 | 74 | 219 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 2 | 5x4 | 56 | 1650 | 363 | 58 | 219 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | 5x4 | 56 | 1650 | 363 | 43 | 221 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | 4 | 4x4 | 49 | 1857 | 403 | 109 | 221 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 2 | 4x4 | 49 | 1545 | 319 | 30 | 221 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2 | 4x4 | 49 | 1545 | 319 | 27 | 221 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 2 | 5x4 | 63 | 1689 | 391 | 72 | 221 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | 4 | 4x4 | 49 | 1857 | 403 | 120 | 221 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 2 | 5x4 | 56 | 1650 | 363 | 42 | 221 |

