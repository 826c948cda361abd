# Early and late views of the CI sample

The report below is `build/report/views.md` of the clean-clone CI run at commit 292cd94 (`doc/reports/ci_sample.md`), written by `tools/views_report.py` with its own title dropped. The samples, the `project:views:` rows of `signoff/pending` and the OpenSTA golden output come from a run of the CI sample's `racorr age` command at 2086339, whose product code is that of 292cd94 and whose libraries are the same.

The seed pair and its tail dies run at every corner, so the tail check judges the early and late tables of the nominal and kit corners as well as those near threshold. In this run 207 of 240 early tables and 169 of 240 late tables were written. Near threshold 35 of 36 early and 14 of 36 late tables are written at tt_0p285v_25c (L), and 22 of 24 and 9 of 24 at tt_0p335v_25c (R); at the nominal and kit corners 150 of 180 early and 146 of 180 late. The tail check judged both sides of all 240 tables and missed 28 lower and 61 upper sides, and 23 early and 58 late tables are left out on it; a table that also misses another check is listed under the first. Near threshold every miss is an upper side (15 delays and 14 slews, up to 36.4 of 15 % of sigma at HB1xp67 (L) A cell_rise), on the stacked arcs and HB1xp67, where the delay curves off the direction (`doc/design_review.rst`, second review of the build, case 4). At the nominal and kit corners every miss is a slew (28 lower and 32 upper sides, up to 42.4 at NOR2xp33 (L) ff_0p77v_0c B fall_transition early), because the one run at 3 sigma along the direction does not see the curvature off it (`project:method:tail-additions`). The other left-out tables miss their play-back (3 early, 7 late), have their reference point outside the alpha = 1 model (4 and 4), or have a 3-sigma entry that prints on the wrong side of typical (3 and 2). The worst play-back of a written table is 0.82 of the bound (NOR3xp33 (L) ff_0p77v_0c A cell_fall early at `offgrid_last`). 254 of 14,616 grid-point entries lie outside the alpha = 1 model and take the parabola's points. The median model quality is 0.011 of the bound and the worst 4.5.

`bash tests/check.sh` at commit 292cd94. Every figure below is from its `build/report/views.tsv`.

## Model at the reference point

Errors are shares of the bound, max(5 %, 2 ps) of the table value, and above 1 misses. The quality is the worst residual of the three-point model against the reference sweep at s = -2, -1, +1 and +2. Outside the model counts the grid points of the table where the alpha = 1 model does not hold and the parabola gives the entries.

| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | quality | outside the model |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 20.77 | 14.117 | 0.200 | 16.22 | 0.037 | 0.58 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -63.13 | 19.224 | 0.202 | 16.42 | 0.033 | 0.89 | 3 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 12.50 | 13.451 | 0.209 | 10.20 | 0.046 | 0.15 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -68.95 | 16.337 | 0.214 | 10.31 | 0.040 | 0.29 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 22.02 | 14.145 | 0.198 | 16.50 | 0.038 | 0.57 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -61.47 | 18.947 | 0.201 | 16.66 | 0.034 | 0.87 | 4 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 13.67 | 12.918 | 0.210 | 10.40 | 0.043 | 0.17 | 0 of 70 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -66.15 | 16.033 | 0.215 | 10.31 | 0.039 | 0.31 | 0 of 70 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -1148.19 | 7946.040 | -5.753 | 9.71 | 6.354 | 0.01 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 35.95 | 10.783 | 0.341 | 7.24 | 0.267 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -456.34 | 1810.230 | -2.736 | 16.14 | 3.317 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.33 | 0.005 | 0.573 | 13.96 | 0.015 | 0.04 | 6 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -226.91 | 487.314 | -0.887 | 9.37 | 1.489 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 46.45 | 5.234 | 0.422 | 7.82 | 0.184 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -432.63 | 1650.340 | -2.572 | 16.07 | 3.154 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 39.05 | 0.010 | 0.587 | 9.22 | 0.015 | 0.04 | 3 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | -208.70 | 406.119 | -0.722 | 9.25 | 1.325 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 42.43 | 6.240 | 0.400 | 8.63 | 0.204 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | -421.87 | 1571.130 | -2.477 | 15.99 | 3.059 | 0.00 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 40.57 | 0.022 | 0.585 | 8.46 | 0.019 | 0.05 | 0 of 63 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -357.41 | 1210.040 | -2.030 | 10.17 | 2.700 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 32.37 | 5.634 | 0.408 | 7.51 | 0.270 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -310.01 | 1026.730 | -1.978 | 15.68 | 2.631 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.02 | 10 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -243.05 | 632.148 | -1.238 | 10.00 | 1.908 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 37.49 | 2.787 | 0.472 | 7.84 | 0.204 | 0.01 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -274.40 | 843.905 | -1.717 | 15.57 | 2.370 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.20 | 0.003 | 0.669 | 8.64 | 0.005 | 0.08 | 4 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | -186.95 | 408.076 | -0.829 | 9.81 | 1.500 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 36.18 | 2.439 | 0.484 | 8.78 | 0.190 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | -248.42 | 720.846 | -1.523 | 15.49 | 2.176 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.16 | 0.032 | 0.652 | 8.25 | 0.023 | 0.04 | 3 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 3.31 | 17.912 | 0.256 | 12.64 | 0.041 | 0.34 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -105.31 | 26.271 | 0.257 | 12.79 | 0.039 | 0.43 | 2 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -25.84 | 20.109 | 0.268 | 7.94 | 0.043 | 0.13 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -150.79 | 28.291 | 0.270 | 7.99 | 0.041 | 0.18 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 4.32 | 18.140 | 0.254 | 12.88 | 0.042 | 0.33 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | -101.96 | 25.858 | 0.256 | 12.93 | 0.040 | 0.43 | 3 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | -32.99 | 20.487 | 0.268 | 7.99 | 0.043 | 0.14 | 0 of 77 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | -150.91 | 28.304 | 0.270 | 7.99 | 0.041 | 0.18 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 19.83 | 16.789 | 0.214 | 14.60 | 0.027 | 0.58 | 0 of 70 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -59.89 | 18.351 | 0.205 | 15.41 | 0.034 | 0.75 | 0 of 70 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -2.49 | 20.101 | 0.210 | 14.73 | 0.031 | 0.55 | 0 of 70 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -43.93 | 13.143 | 0.213 | 15.60 | 0.025 | 1.26 | 0 of 70 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -44.22 | 27.101 | 0.205 | 8.10 | 0.055 | 0.05 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -126.00 | 36.918 | 0.208 | 7.98 | 0.053 | 0.07 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 33.20 | 10.738 | 0.204 | 17.57 | 0.029 | 1.04 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -46.61 | 13.322 | 0.207 | 17.67 | 0.025 | 1.77 | 5 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -46.89 | 28.625 | 0.203 | 7.97 | 0.058 | 0.05 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -126.04 | 36.922 | 0.208 | 7.98 | 0.053 | 0.07 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 31.87 | 10.806 | 0.205 | 17.30 | 0.028 | 1.06 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -48.27 | 13.598 | 0.209 | 17.43 | 0.024 | 1.79 | 3 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | -45.67 | 29.001 | 0.203 | 7.88 | 0.058 | 0.05 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | -126.00 | 36.916 | 0.208 | 7.98 | 0.053 | 0.07 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 29.90 | 10.922 | 0.207 | 16.99 | 0.027 | 1.10 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | -50.35 | 13.899 | 0.210 | 17.24 | 0.024 | 1.79 | 4 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -29.52 | 25.464 | 0.201 | 11.82 | 0.048 | 0.17 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -121.70 | 35.159 | 0.205 | 11.93 | 0.044 | 0.27 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -7.19 | 21.110 | 0.194 | 24.61 | 0.017 | 3.69 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -107.79 | 30.577 | 0.196 | 24.76 | 0.015 | 4.50 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -30.21 | 25.047 | 0.202 | 12.01 | 0.047 | 0.21 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -121.77 | 35.168 | 0.205 | 11.93 | 0.044 | 0.27 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | -6.06 | 21.172 | 0.193 | 24.91 | 0.017 | 3.66 | 0 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -105.05 | 30.052 | 0.195 | 24.99 | 0.015 | 4.45 | 1 of 77 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -191.69 | 480.999 | -1.100 | 14.37 | 1.687 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 43.78 | 0.225 | 0.549 | 10.60 | 0.049 | 0.04 | 3 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -401.67 | 1316.010 | -2.124 | 12.21 | 2.717 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 34.35 | 0.421 | 0.512 | 10.19 | 0.087 | 0.01 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -205.40 | 530.221 | -1.196 | 14.52 | 1.783 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 42.42 | 0.206 | 0.542 | 11.26 | 0.054 | 0.04 | 3 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -344.06 | 1070.430 | -1.891 | 12.30 | 2.484 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 22.35 | 14.768 | -0.128 | 10.05 | 0.728 | 0.02 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -368.73 | 1057.440 | -1.671 | 12.81 | 2.263 | 0.00 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 46.46 | 3.768 | 0.432 | 12.71 | 0.160 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -185.67 | 485.430 | -1.099 | 23.02 | 1.660 | 0.05 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 51.71 | 0.320 | 0.527 | 21.55 | 0.039 | 0.22 | 5 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -680.48 | 3307.270 | -3.634 | 13.56 | 4.223 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 46.45 | 4.887 | 0.404 | 11.11 | 0.193 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -253.86 | 755.593 | -1.542 | 23.18 | 2.102 | 0.04 | 0 of 63 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 49.33 | 0.332 | 0.519 | 22.50 | 0.043 | 0.18 | 11 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 133.45 | 39.757 | 0.253 | 9.13 | 0.055 | 0.04 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -170.43 | 45.383 | 0.261 | 9.25 | 0.046 | 0.18 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 168.22 | 34.579 | 0.256 | 19.15 | 0.022 | 1.90 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -180.71 | 44.485 | 0.259 | 19.31 | 0.018 | 3.18 | 6 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 134.31 | 39.221 | 0.253 | 9.37 | 0.054 | 0.06 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | -148.93 | 42.828 | 0.263 | 9.25 | 0.044 | 0.22 | 1 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 170.39 | 34.545 | 0.255 | 19.31 | 0.022 | 1.88 | 0 of 84 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | -178.28 | 43.955 | 0.258 | 19.44 | 0.019 | 3.14 | 5 of 84 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -545.74 | 2543.140 | -3.336 | 12.42 | 3.929 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 42.37 | 1.051 | 0.501 | 10.81 | 0.096 | 0.01 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | -703.74 | 3271.060 | -3.498 | 9.43 | 4.100 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 32.56 | 1.280 | 0.475 | 10.50 | 0.124 | 0.01 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | -496.84 | 2197.370 | -3.088 | 12.64 | 3.680 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 42.21 | 0.847 | 0.499 | 11.78 | 0.096 | 0.01 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | -570.25 | 2502.200 | -3.148 | 10.09 | 3.748 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 37.24 | 1.265 | 0.451 | 8.71 | 0.153 | 0.01 | 1 of 56 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -85.69 | 156.148 | -0.191 | 9.85 | 0.791 | 0.02 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 40.12 | 7.398 | 0.426 | 9.86 | 0.174 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 19.19 | 41.107 | 0.157 | 19.09 | 0.416 | 0.05 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 44.59 | 2.369 | 0.481 | 18.07 | 0.095 | 0.05 | 4 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 8.59 | 46.679 | 0.157 | 10.80 | 0.440 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 42.63 | 7.795 | 0.412 | 9.13 | 0.191 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 14.85 | 45.589 | 0.125 | 19.23 | 0.447 | 0.07 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 44.09 | 2.044 | 0.480 | 19.09 | 0.092 | 0.06 | 4 of 63 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 4.40 | 13.712 | 0.132 | 15.95 | 0.520 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 15.28 | 1.537 | 0.484 | 14.17 | 0.173 | 0.01 | 1 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -90.61 | 282.813 | -1.729 | 11.13 | 2.396 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 14.50 | 1.220 | 0.467 | 11.66 | 0.198 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 4.90 | 13.216 | 0.125 | 16.09 | 0.527 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 15.26 | 1.235 | 0.480 | 15.99 | 0.172 | 0.00 | 4 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.85 | 16.430 | 0.067 | 12.72 | 0.595 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 16.95 | 0.636 | 0.513 | 9.99 | 0.157 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -312.81 | 1098.370 | -2.052 | 12.30 | 2.716 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 45.05 | 2.527 | 1.035 | 7.24 | -0.356 | 0.01 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -547.95 | 2516.450 | -3.318 | 10.20 | 3.988 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 27.79 | 0.537 | 0.525 | 10.76 | 0.142 | 0.01 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | -289.44 | 980.981 | -1.921 | 12.47 | 2.584 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 37.10 | 0.035 | 0.761 | 8.87 | -0.088 | 0.02 | 1 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | -383.41 | 1437.570 | -2.390 | 10.38 | 3.059 | 0.00 | 0 of 56 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 28.72 | 2.255 | 0.351 | 8.19 | 0.324 | 0.02 | 3 of 56 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -60.82 | 224.079 | -1.837 | 15.27 | 2.561 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 15.15 | 0.295 | 0.627 | 11.97 | 0.107 | 0.01 | 5 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -87.42 | 310.061 | -2.054 | 11.74 | 2.789 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 13.50 | 0.699 | 0.474 | 13.60 | 0.255 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -579.69 | 11320.900 | -17.967 | 15.37 | 18.691 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 14.24 | 0.275 | 0.611 | 13.46 | 0.119 | 0.02 | 6 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -192.39 | 1350.540 | -5.478 | 12.81 | 6.209 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 14.72 | 0.752 | 0.394 | 11.58 | 0.341 | 0.00 | 0 of 49 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -323.06 | 992.637 | -1.761 | 13.38 | 2.421 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 37.91 | 1.711 | 0.481 | 14.63 | 0.175 | 0.01 | 3 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -190.49 | 528.437 | -1.218 | 22.28 | 1.851 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.01 | 7 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -383.99 | 1412.060 | -2.313 | 13.86 | 2.971 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 38.56 | 2.652 | 0.442 | 11.46 | 0.224 | 0.02 | 1 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -206.33 | 590.672 | -1.336 | 22.48 | 1.968 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.01 | 12 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -1618.60 | 20490.800 | -11.305 | 10.11 | 12.045 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 37.35 | 0.554 | 0.636 | 8.89 | 0.108 | 0.01 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -382.19 | 1542.770 | -2.666 | 14.77 | 3.391 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.18 | 0.035 | 0.716 | 10.53 | 0.022 | 0.06 | 5 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -1152.44 | 10570.200 | -7.837 | 10.02 | 8.577 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 35.92 | 0.556 | 0.613 | 7.97 | 0.133 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -309.17 | 1081.090 | -2.094 | 14.59 | 2.820 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 27.26 | 0.062 | 0.712 | 9.93 | 0.028 | 0.07 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | -782.40 | 4988.430 | -5.069 | 9.83 | 5.809 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 34.80 | 0.158 | 0.705 | 7.28 | 0.043 | 0.03 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | -225.48 | 653.361 | -1.444 | 14.39 | 2.171 | 0.01 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 27.83 | 0.164 | 0.696 | 9.50 | 0.046 | 0.02 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 14.62 | 20.808 | 0.275 | 12.00 | 0.024 | 0.63 | 0 of 77 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -97.37 | 24.840 | 0.261 | 11.74 | 0.038 | 0.37 | 1 of 77 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -65.99 | 31.485 | 0.263 | 11.17 | 0.038 | 0.31 | 0 of 77 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -97.88 | 21.825 | 0.269 | 12.52 | 0.028 | 0.82 | 1 of 77 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -557.30 | 2355.120 | -2.936 | 10.64 | 3.604 | 0.00 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 36.42 | 2.701 | 0.505 | 10.78 | 0.163 | 0.01 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -503.87 | 2470.080 | -3.430 | 18.93 | 4.074 | 0.00 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 42.18 | 0.312 | 0.598 | 15.39 | 0.056 | 0.04 | 4 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | -513.57 | 2285.120 | -3.061 | 11.38 | 3.727 | 0.00 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 40.53 | 2.652 | 0.490 | 9.06 | 0.183 | 0.00 | 1 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | -595.46 | 3314.290 | -4.114 | 19.13 | 4.756 | 0.01 | 0 of 63 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 41.42 | 0.227 | 0.597 | 17.06 | 0.052 | 0.05 | 4 of 63 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 2.55 | 16.571 | 0.097 | 12.53 | 0.636 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 14.02 | 0.805 | 0.580 | 10.98 | 0.157 | 0.02 | 1 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 474.19 | 4651.730 | 11.132 | 8.82 | -10.388 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 13.22 | 0.781 | 0.563 | 9.45 | 0.179 | 0.01 | 3 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 2.17 | 17.521 | 0.049 | 12.81 | 0.682 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 13.55 | 0.748 | 0.559 | 12.67 | 0.173 | 0.02 | 1 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.35 | 18.460 | 0.055 | 10.20 | 0.684 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 16.11 | 0.178 | 0.654 | 7.83 | 0.093 | 0.00 | 1 of 49 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 15.93 | 15.600 | 0.200 | 13.55 | 0.044 | 0.30 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -77.63 | 22.776 | 0.203 | 13.61 | 0.041 | 0.43 | 4 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 31.27 | 11.072 | 0.207 | 14.40 | 0.035 | 0.54 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -56.67 | 15.021 | 0.211 | 14.43 | 0.031 | 0.91 | 3 of 77 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -643.41 | 3624.150 | -4.294 | 13.30 | 5.025 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 34.16 | 0.221 | 0.664 | 11.75 | 0.071 | 0.02 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -113.04 | 276.605 | -0.684 | 20.45 | 1.392 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 37.18 | 0.013 | 0.710 | 12.88 | 0.022 | 0.02 | 2 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -795.51 | 5557.420 | -5.601 | 13.57 | 6.331 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 37.91 | 0.174 | 0.672 | 11.40 | 0.064 | 0.02 | 1 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -142.41 | 366.343 | -0.909 | 20.72 | 1.616 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.03 | 5 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -279.24 | 619.443 | -1.036 | 16.20 | 1.618 | 0.00 | 0 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 17.18 | 3.764 | 0.386 | 16.18 | 0.195 | 0.02 | 0 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -247.04 | 514.860 | -0.877 | 14.79 | 1.463 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 18.87 | 1.341 | 0.455 | 14.77 | 0.131 | 0.02 | 1 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -298.50 | 971.190 | -1.799 | 11.07 | 2.536 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 30.32 | 2.200 | 0.496 | 10.71 | 0.242 | 0.01 | 5 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -258.36 | 894.939 | -1.841 | 18.23 | 2.557 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 63.92 | 39.888 | 2.313 | 8.99 | -1.570 | 0.01 | 4 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | -312.81 | 1127.130 | -2.074 | 11.43 | 2.810 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 61.28 | 14.442 | 1.519 | 10.46 | -0.781 | 0.00 | 3 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | -252.75 | 868.681 | -1.817 | 18.40 | 2.532 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 37.87 | 0.089 | 0.865 | 10.64 | -0.126 | 0.02 | 3 of 56 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -23.38 | 49.542 | -0.148 | 14.77 | 0.803 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 9.60 | 3.163 | 0.398 | 16.30 | 0.253 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -7.31 | 26.051 | 0.093 | 14.42 | 0.564 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 10.22 | 1.632 | 0.453 | 15.25 | 0.201 | 0.01 | 2 of 49 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | -5.93 | 20.328 | 0.256 | 10.54 | 0.047 | 0.18 | 0 of 77 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -123.18 | 30.849 | 0.258 | 10.56 | 0.045 | 0.22 | 2 of 77 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -5.27 | 17.188 | 0.266 | 11.22 | 0.035 | 0.42 | 0 of 77 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -133.09 | 26.132 | 0.267 | 11.23 | 0.034 | 0.52 | 3 of 77 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -469.94 | 1345.860 | -1.701 | 12.92 | 2.292 | 0.00 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 13.22 | 6.367 | 0.385 | 12.83 | 0.206 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | -256.87 | 531.678 | -0.825 | 12.19 | 1.419 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 15.14 | 3.402 | 0.419 | 13.35 | 0.171 | 0.01 | 0 of 56 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -19.10 | 45.345 | -0.099 | 11.88 | 0.834 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 8.99 | 1.925 | 0.502 | 12.57 | 0.230 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -12.42 | 34.745 | 0.015 | 11.57 | 0.720 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 8.40 | 1.619 | 0.488 | 12.57 | 0.245 | 0.02 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -0.67 | 18.739 | 0.243 | 11.15 | 0.423 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 8.05 | 4.099 | 0.436 | 12.20 | 0.227 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 5.65 | 13.153 | 0.327 | 11.10 | 0.340 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 7.55 | 3.146 | 0.439 | 12.00 | 0.225 | 0.01 | 0 of 49 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -264.25 | 783.518 | -1.593 | 12.30 | 2.186 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 43.45 | 1.166 | 0.474 | 10.56 | 0.124 | 0.01 | 3 of 56 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -364.99 | 1266.750 | -2.194 | 13.34 | 2.784 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 40.96 | 0.043 | 0.501 | 12.94 | 0.090 | 0.00 | 6 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -198.60 | 543.391 | -1.251 | 11.89 | 1.915 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 30.35 | 2.725 | 0.367 | 9.93 | 0.303 | 0.03 | 5 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -236.91 | 681.843 | -1.485 | 12.90 | 2.146 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.86 | 0.000 | 0.667 | 10.39 | 0.002 | 0.07 | 5 of 56 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -62.67 | 160.587 | -0.972 | 15.12 | 1.696 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 9.13 | 1.572 | 0.475 | 15.64 | 0.248 | 0.00 | 2 of 49 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -34.11 | 77.637 | -0.437 | 14.35 | 1.164 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 9.96 | 0.674 | 0.528 | 16.38 | 0.193 | 0.00 | 2 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -18.12 | 58.862 | -0.577 | 12.85 | 1.309 | 0.01 | 0 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 15.52 | 0.796 | 0.538 | 12.16 | 0.196 | 0.02 | 7 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -623.28 | 12947.300 | -19.223 | 13.75 | 19.952 | 0.00 | 0 of 49 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 15.85 | 0.089 | 0.649 | 13.11 | 0.082 | 0.01 | 10 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 4.49 | 14.730 | 0.137 | 10.55 | 0.602 | 0.00 | 0 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 14.85 | 1.361 | 0.526 | 10.55 | 0.212 | 0.01 | 0 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.86 | 19.313 | 0.017 | 11.21 | 0.719 | 0.00 | 0 of 49 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 15.55 | 0.288 | 0.619 | 11.20 | 0.118 | 0.01 | 1 of 49 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -513.13 | 2348.010 | -3.212 | 10.43 | 3.811 | 0.01 | 0 of 63 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 44.33 | 1.927 | 0.469 | 10.19 | 0.130 | 0.00 | 0 of 63 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | -923.57 | 6516.270 | -5.772 | 11.12 | 6.369 | 0.00 | 0 of 63 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 40.20 | 0.280 | 0.536 | 10.87 | 0.062 | 0.01 | 4 of 63 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -443.78 | 1979.280 | -3.023 | 10.32 | 3.692 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 36.43 | 0.935 | 0.487 | 8.17 | 0.188 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -612.24 | 3396.950 | -4.178 | 11.03 | 4.845 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 34.94 | 0.004 | 0.739 | 8.23 | -0.064 | 0.02 | 3 of 56 |

## Play-back

The play-back error is the worst over the five or six play-back points of the table as written by `racorr char`, with the point that gave it. The angle is the largest, over the same points, between a point's own direction and the direction interpolated from the lattice.

| cell | corner | table | early play-back | at | late play-back | at | angle (deg) | early | late |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.42 | offgrid_last | 0.01 | offgrid_inner | 0.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1.53 | mid_slow_light | 1.64 | mid_slow_light | 31.9 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.36 | offgrid_last | 0.05 | offgrid_last | 4.3 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.40 | offgrid_last | 0.57 | next_to_corner | 12.7 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.43 | offgrid_last | 0.01 | offgrid_inner | 0.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.77 | mid_slow_light | 8.74 | mid_slow_light | 60.6 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.33 | offgrid_last | 0.04 | mid_last | 2.6 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.37 | offgrid_last | 0.12 | mid_slow_light | 26.6 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.52 | offgrid_last | 0.30 | offgrid_last | 3.4 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.09 | mid_slow_light | 0.18 | mid_slow_light | 18.2 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.81 | offgrid_last | 0.52 | offgrid_last | 0.4 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.39 | offgrid_last | 0.16 | offgrid_last | 25.3 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 0.41 | offgrid_last | 0.24 | offgrid_last | 5.4 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.12 | offgrid_inner | 0.17 | mid_slow_light | 18.1 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 0.76 | offgrid_last | 0.51 | offgrid_last | 0.5 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.37 | offgrid_last | 0.14 | offgrid_last | 14.8 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 0.35 | offgrid_last | 0.18 | offgrid_last | 4.9 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 0.16 | offgrid_inner | 0.18 | offgrid_inner | 14.2 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 0.71 | offgrid_last | 0.49 | offgrid_last | 0.7 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 0.35 | offgrid_last | 0.11 | offgrid_last | 18.0 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.44 | offgrid_inner | 0.34 | offgrid_inner | 3.4 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.32 | next_to_corner | 0.61 | next_to_corner | 46.6 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.73 | offgrid_last | 0.53 | offgrid_last | 0.9 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.00 | none | 56.5 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.32 | offgrid_last | 0.24 | offgrid_inner | 5.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.09 | offgrid_last | 0.12 | offgrid_last | 30.4 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.69 | offgrid_last | 0.52 | offgrid_last | 0.9 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.33 | offgrid_inner | 0.21 | offgrid_inner | 62.8 | left out | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 0.25 | offgrid_last | 0.15 | offgrid_inner | 4.8 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 0.12 | offgrid_last | 0.13 | offgrid_last | 14.4 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 0.65 | offgrid_last | 0.51 | offgrid_last | 1.1 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 0.31 | offgrid_inner | 0.22 | offgrid_last | 40.2 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.31 | offgrid_last | 0.01 | offgrid_inner | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.53 | offgrid_last | 0.00 | none | 68.1 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.15 | offgrid_last | 0.02 | offgrid_last | 3.4 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 0.41 | offgrid_last | 0.17 | mid_slow_light | 7.9 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 0.32 | offgrid_last | 0.01 | offgrid_inner | 0.2 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 0.54 | offgrid_last | 0.00 | none | 32.0 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 0.13 | offgrid_last | 0.01 | mid_last | 2.5 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 0.42 | offgrid_last | 0.22 | mid_slow_light | 20.2 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.63 | offgrid_last | 0.57 | offgrid_inner | 6.0 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.09 | offgrid_last | 0.03 | mid_reference | 1.3 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.68 | offgrid_last | 0.76 | mid_last | 6.3 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.13 | offgrid_last | 0.13 | mid_slow_light | 2.3 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.35 | offgrid_last | 0.02 | mid_reference | 1.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.34 | mid_slow_light | 0.27 | mid_slow_light | 10.8 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.69 | offgrid_last | 0.01 | offgrid_inner | 0.7 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.36 | offgrid_inner | 0.41 | mid_last | 16.8 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.35 | offgrid_last | 0.04 | offgrid_last | 2.4 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.34 | offgrid_last | 0.47 | mid_slow_light | 30.6 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.68 | offgrid_last | 0.01 | offgrid_inner | 0.6 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.34 | offgrid_inner | 0.41 | mid_last | 15.6 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 0.37 | offgrid_last | 0.06 | offgrid_last | 2.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 0.33 | offgrid_last | 0.38 | mid_slow_light | 41.6 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 0.68 | offgrid_last | 0.01 | offgrid_inner | 0.5 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 0.30 | offgrid_inner | 0.41 | mid_last | 17.9 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.51 | offgrid_last | 0.06 | offgrid_last | 2.8 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.65 | mid_slow_light | 0.77 | mid_slow_light | 34.4 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.72 | offgrid_last | 0.00 | offgrid_inner | 0.5 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.28 | offgrid_inner | 2.30 | mid_slow_light | 11.1 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.48 | offgrid_last | 0.04 | mid_last | 1.8 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.31 | offgrid_last | 0.29 | mid_last | 7.7 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.72 | offgrid_last | 0.01 | offgrid_inner | 0.5 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.34 | mid_slow_light | 4.72 | mid_slow_light | 19.4 | written | left out |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.54 | offgrid_last | 0.41 | offgrid_inner | 1.9 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.00 | none | 0.31 | next_to_corner | 39.8 | left out | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.47 | offgrid_last | 0.37 | offgrid_inner | 4.4 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.13 | offgrid_inner | 0.20 | offgrid_last | 13.7 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 0.57 | offgrid_last | 0.45 | offgrid_inner | 1.6 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.34 | mid_slow_light | 0.55 | next_to_corner | 44.5 | written | left out |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 0.63 | offgrid_last | 0.47 | offgrid_inner | 1.6 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.26 | offgrid_inner | 0.19 | offgrid_last | 20.9 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.55 | offgrid_last | 0.30 | offgrid_last | 5.2 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.16 | offgrid_inner | 0.17 | offgrid_inner | 17.3 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.61 | offgrid_last | 0.22 | offgrid_last | 1.2 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.15 | offgrid_last | 0.20 | offgrid_last | 16.8 | left out | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 0.67 | offgrid_last | 0.34 | offgrid_last | 3.6 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.16 | mid_slow_light | 0.25 | mid_slow_light | 19.7 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 0.65 | offgrid_last | 0.22 | offgrid_last | 1.0 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.14 | offgrid_last | 0.23 | offgrid_inner | 16.9 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.36 | offgrid_last | 0.04 | offgrid_last | 3.7 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.42 | offgrid_last | 0.21 | next_to_corner | 10.4 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.49 | offgrid_last | 0.00 | offgrid_inner | 0.1 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 1.91 | mid_slow_light | 1.68 | mid_slow_light | 59.2 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 0.37 | offgrid_last | 0.03 | mid_last | 2.4 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 0.39 | offgrid_last | 0.14 | mid_slow_light | 13.7 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 0.49 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 1.95 | next_to_corner | 1.01 | mid_slow_light | 25.9 | left out | left out |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.56 | offgrid_inner | 0.29 | offgrid_inner | 1.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.20 | offgrid_last | 0.26 | offgrid_inner | 10.0 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.39 | offgrid_inner | 0.28 | offgrid_inner | 5.6 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.22 | offgrid_last | 0.19 | offgrid_last | 64.3 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 0.60 | offgrid_inner | 0.34 | offgrid_inner | 1.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 0.20 | offgrid_last | 0.29 | offgrid_inner | 9.5 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 0.56 | offgrid_inner | 0.38 | offgrid_inner | 1.8 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 0.18 | offgrid_last | 0.25 | offgrid_last | 16.6 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.44 | offgrid_last | 0.13 | offgrid_last | 3.4 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.19 | offgrid_inner | 0.16 | offgrid_last | 11.7 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.54 | offgrid_last | 0.03 | offgrid_last | 0.6 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.17 | offgrid_inner | 0.24 | offgrid_last | 14.6 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 0.49 | offgrid_last | 0.12 | offgrid_last | 2.0 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 0.16 | offgrid_inner | 0.23 | offgrid_last | 10.3 | written | left out |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 0.55 | offgrid_last | 0.03 | offgrid_last | 0.6 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 0.19 | offgrid_inner | 0.25 | offgrid_last | 7.9 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.36 | offgrid_last | 0.07 | offgrid_last | 1.7 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.30 | mid_slow_light | 0.43 | mid_slow_light | 29.4 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.35 | offgrid_last | 0.17 | offgrid_last | 5.4 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.16 | offgrid_last | 0.16 | offgrid_last | 13.4 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.38 | offgrid_last | 0.07 | offgrid_last | 1.6 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.41 | mid_slow_light | 0.80 | mid_slow_light | 74.7 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.50 | offgrid_last | 0.19 | offgrid_last | 2.0 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.09 | offgrid_last | 0.18 | offgrid_last | 17.8 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.57 | offgrid_last | 0.44 | offgrid_inner | 1.3 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.32 | offgrid_inner | 0.27 | offgrid_last | 13.5 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.44 | offgrid_last | 0.38 | offgrid_inner | 4.7 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.16 | offgrid_inner | 0.14 | offgrid_last | 22.7 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 0.59 | offgrid_last | 0.48 | offgrid_inner | 1.3 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 0.35 | offgrid_inner | 0.27 | offgrid_last | 10.0 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 0.62 | offgrid_last | 0.49 | offgrid_inner | 1.7 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 0.34 | offgrid_inner | 0.25 | offgrid_inner | 16.1 | left out | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.45 | offgrid_last | 0.31 | offgrid_last | 2.4 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.08 | offgrid_inner | 0.10 | offgrid_last | 18.7 | written | left out |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.40 | offgrid_last | 0.31 | offgrid_last | 6.1 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.08 | offgrid_last | 0.16 | offgrid_last | 13.6 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.48 | offgrid_last | 0.33 | offgrid_last | 2.0 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.11 | offgrid_inner | 0.11 | offgrid_last | 20.4 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.60 | offgrid_last | 0.46 | offgrid_last | 2.4 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.04 | offgrid_inner | 0.11 | offgrid_inner | 20.9 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.40 | offgrid_last | 0.33 | offgrid_inner | 4.8 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.32 | mid_slow_light | 0.17 | mid_slow_light | 18.6 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.54 | offgrid_last | 0.38 | offgrid_inner | 1.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.00 | none | 17.1 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.60 | offgrid_inner | 0.44 | offgrid_inner | 3.0 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.33 | next_to_corner | 0.52 | next_to_corner | 29.7 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.56 | offgrid_last | 0.41 | offgrid_inner | 1.1 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.00 | none | 0.00 | none | 10.3 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.47 | offgrid_last | 0.33 | offgrid_last | 3.9 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.32 | offgrid_inner | 0.42 | offgrid_inner | 22.9 | left out | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.82 | offgrid_last | 0.54 | offgrid_last | 0.9 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.00 | none | 0.23 | offgrid_inner | 35.1 | left out | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.33 | offgrid_last | 0.23 | offgrid_last | 5.0 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.19 | offgrid_inner | 0.14 | mid_slow_light | 20.4 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.74 | offgrid_last | 0.51 | offgrid_last | 1.1 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.32 | offgrid_last | 0.20 | offgrid_inner | 37.5 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 0.24 | offgrid_last | 0.13 | offgrid_last | 4.9 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 0.13 | offgrid_inner | 0.20 | offgrid_last | 14.4 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 0.65 | offgrid_last | 0.49 | offgrid_last | 1.3 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 0.29 | offgrid_last | 0.16 | offgrid_inner | 34.6 | left out | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.47 | offgrid_last | 0.21 | offgrid_inner | 2.6 | written | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.08 | offgrid_last | 0.07 | mid_slow_light | 6.4 | written | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.28 | offgrid_inner | 3.3 | written | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 0.11 | offgrid_last | 0.03 | mid_reference | 3.8 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.52 | offgrid_last | 0.35 | offgrid_last | 5.1 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.10 | offgrid_inner | 0.14 | offgrid_inner | 15.5 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.63 | offgrid_last | 0.33 | offgrid_last | 0.7 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.16 | offgrid_last | 0.26 | offgrid_last | 5.5 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 0.66 | offgrid_last | 0.43 | offgrid_last | 2.4 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 0.06 | offgrid_last | 0.22 | offgrid_inner | 13.4 | written | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 0.64 | offgrid_last | 0.33 | offgrid_last | 0.7 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 0.17 | offgrid_last | 0.28 | offgrid_inner | 3.7 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.43 | offgrid_last | 0.18 | offgrid_last | 1.0 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.15 | offgrid_last | 0.22 | offgrid_last | 8.6 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.34 | offgrid_last | 0.21 | offgrid_last | 5.6 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.00 | none | 0.16 | offgrid_last | 21.9 | left out | left out |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 0.45 | offgrid_last | 0.19 | offgrid_last | 1.0 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 0.15 | offgrid_last | 0.23 | offgrid_last | 8.2 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.51 | offgrid_last | 0.28 | offgrid_last | 1.4 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 0.13 | offgrid_inner | 0.19 | offgrid_last | 19.3 | left out | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.57 | offgrid_last | 0.01 | offgrid_inner | 1.1 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.41 | offgrid_last | 0.10 | mid_last | 13.1 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.01 | offgrid_inner | 0.9 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.29 | offgrid_inner | 0.34 | mid_last | 19.3 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.43 | offgrid_last | 0.30 | offgrid_inner | 4.3 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.17 | offgrid_inner | 0.15 | offgrid_last | 13.7 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.51 | offgrid_last | 0.40 | offgrid_inner | 1.3 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.42 | offgrid_inner | 0.12 | mid_slow_light | 23.4 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.59 | offgrid_last | 0.40 | offgrid_last | 3.1 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.35 | offgrid_inner | 0.28 | offgrid_inner | 23.5 | left out | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.56 | offgrid_last | 0.42 | offgrid_inner | 1.2 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.00 | none | 0.00 | none | 58.4 | left out | left out |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.23 | offgrid_inner | 0.15 | offgrid_inner | 4.0 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.07 | offgrid_inner | 0.04 | mid_slow_light | 13.3 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.29 | offgrid_inner | 0.19 | offgrid_inner | 3.9 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.05 | offgrid_last | 0.07 | next_to_corner | 12.3 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.42 | offgrid_inner | 0.38 | offgrid_inner | 5.0 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.30 | next_to_corner | 0.15 | offgrid_last | 9.0 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.56 | offgrid_last | 0.43 | offgrid_inner | 1.1 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.44 | next_to_corner | 0.36 | next_to_corner | 35.6 | written | left out |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 0.61 | offgrid_inner | 0.51 | offgrid_inner | 3.0 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 0.29 | offgrid_inner | 0.20 | offgrid_last | 14.0 | left out | left out |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.57 | offgrid_last | 0.46 | offgrid_inner | 1.0 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 0.45 | next_to_corner | 0.75 | next_to_corner | 75.1 | left out | left out |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.13 | offgrid_last | 0.04 | offgrid_inner | 4.2 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.05 | mid_slow_light | 0.04 | offgrid_inner | 20.0 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.13 | offgrid_last | 0.06 | offgrid_inner | 4.4 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.06 | offgrid_inner | 0.06 | mid_slow_light | 11.7 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 0.07 | offgrid_last | 0.00 | offgrid_inner | 0.2 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 0.47 | offgrid_last | 0.12 | mid_slow_light | 67.9 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 0.09 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 0.54 | offgrid_last | 0.00 | mid_slow_light | 16.8 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.22 | offgrid_inner | 0.15 | offgrid_inner | 4.7 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.05 | offgrid_inner | 0.06 | mid_slow_light | 12.3 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.30 | offgrid_inner | 0.21 | offgrid_inner | 4.7 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.04 | mid_slow_light | 0.04 | mid_slow_light | 7.8 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.14 | offgrid_last | 0.06 | offgrid_last | 4.7 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.04 | mid_slow_light | 0.02 | offgrid_inner | 22.8 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.15 | offgrid_last | 0.08 | offgrid_last | 5.3 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.04 | offgrid_inner | 0.04 | offgrid_inner | 10.6 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.15 | offgrid_last | 0.04 | offgrid_last | 3.5 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.05 | offgrid_inner | 0.03 | offgrid_inner | 7.7 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.17 | offgrid_last | 0.07 | offgrid_last | 4.5 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.04 | offgrid_inner | 0.05 | offgrid_inner | 13.6 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 0.60 | offgrid_inner | 0.45 | offgrid_inner | 2.4 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.19 | next_to_corner | 0.21 | next_to_corner | 39.3 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 0.65 | offgrid_inner | 0.50 | offgrid_inner | 1.1 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.21 | offgrid_inner | 0.21 | offgrid_last | 19.2 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.56 | offgrid_last | 0.48 | offgrid_inner | 2.1 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.30 | mid_slow_light | 1.05 | next_to_corner | 89.9 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.66 | offgrid_last | 0.52 | offgrid_inner | 1.1 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.36 | offgrid_inner | 0.33 | offgrid_inner | 21.7 | left out | left out |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.14 | offgrid_last | 0.09 | offgrid_inner | 4.5 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.03 | offgrid_last | 0.02 | offgrid_last | 21.7 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.11 | offgrid_last | 0.09 | offgrid_inner | 4.5 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.04 | offgrid_last | 0.05 | mid_slow_light | 18.9 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.41 | offgrid_last | 0.20 | offgrid_last | 2.3 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.16 | offgrid_last | 0.17 | offgrid_last | 7.6 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.54 | offgrid_last | 0.34 | offgrid_last | 1.7 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.08 | offgrid_last | 0.16 | offgrid_last | 22.7 | left out | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.25 | offgrid_last | 0.08 | offgrid_last | 0.9 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.18 | offgrid_last | 0.20 | offgrid_last | 10.4 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.39 | offgrid_last | 0.15 | offgrid_last | 0.6 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.17 | offgrid_last | 0.20 | offgrid_last | 9.5 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 0.63 | offgrid_last | 0.32 | offgrid_last | 1.3 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.17 | offgrid_inner | 0.28 | offgrid_last | 8.5 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 0.63 | offgrid_last | 0.38 | offgrid_last | 0.8 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.05 | offgrid_inner | 0.31 | offgrid_inner | 7.7 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 0.60 | offgrid_inner | 0.49 | offgrid_inner | 1.6 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.19 | offgrid_last | 0.24 | offgrid_last | 8.1 | written | left out |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 0.62 | offgrid_inner | 0.50 | offgrid_inner | 0.9 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.28 | offgrid_inner | 0.25 | offgrid_last | 10.1 | left out | left out |

The worst late play-back of a written table is 0.80 of the bound, at mid_slow_light (NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B rise_transition).
The worst early play-back of a written table is 0.82 of the bound, at offgrid_last (NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A cell_fall).
The largest angle is 89.9 degrees (INVx1_ASAP7_75t_L tt_0p70v_25c Y A rise_transition).
The worst model quality is 4.50 of the bound (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition).
254 of 14616 grid points lie outside the alpha = 1 model, in 76 of 240 tables.

## Left out

- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: play-back at mid_slow_light (640, 0.72): 185.247936 against 200.6198 (1.53243739 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at mid_slow_light (640, 0.72): 312.343413 against 288.7121 (1.63701576 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 111.3647 against 195.951234 of the pair seed (20.0443133 of 15 % of sigma 28.1329826)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 168.5247 against 278.563978 of the pair seed (17.6519798 of 15 % of sigma 41.5586815)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: play-back at mid_slow_light (640, 0.72): 290.635826 against 202.2825 (8.73563717 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: pair tail: late minus mean 116.9261 against 140.205292 of the pair seed (5.42304655 of 15 % of sigma 28.6185562)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: pair tail: late minus mean 168.5305 against 213.366492 of the pair seed (7.19362129 of 15 % of sigma 41.550735)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, early: pair tail: mean minus early 0.03034 against 0.102606148 of the pair seed (7.51088845 of 15 % of sigma 0.0641735207)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: pair tail: late minus mean 0.23589 against 0.278685238 of the pair seed (4.44627975 of 15 % of sigma 0.0641735207)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, early: pair tail: mean minus early 0.11541 against 0.164469797 of the pair seed (2.92816164 of 15 % of sigma 0.111787576)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, late: pair tail: late minus mean 0.40273 against 0.467814839 of the pair seed (3.88234873 of 15 % of sigma 0.111787576)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C fall_transition, early: pair tail: mean minus early 0.2186 against 0.362606387 of the pair seed (6.13340148 of 15 % of sigma 0.156520043)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C fall_transition, late: pair tail: late minus mean 0.60882 against 0.671122192 of the pair seed (2.653548 of 15 % of sigma 0.156520043)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: pair tail: mean minus early 0.08899 against 0.152190511 of the pair seed (3.8928721 of 15 % of sigma 0.108231719)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C rise_transition, late: pair tail: late minus mean 1.47177 against 1.6077833 of the pair seed (1.91299663 of 15 % of sigma 0.473950685)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, early: pair tail: mean minus early 0.26385 against 0.325164945 of the pair seed (2.5463179 of 15 % of sigma 0.160755127)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, late: pair tail: late minus mean 0.69578 against 0.802676375 of the pair seed (4.42910018 of 15 % of sigma 0.160755127)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: the upper 3-sigma point at (5120, 1.44) is not above typical as printed (parabola, addition 0.000589238686)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: pair tail: late minus mean 158.6789 against 174.706179 of the pair seed (2.59309506 of 15 % of sigma 41.2042928)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: pair tail: late minus mean 239.5557 against 253.245682 of the pair seed (1.48216717 of 15 % of sigma 61.5764945)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, late: the upper 3-sigma point at (5120, 0.36) is not above typical as printed (parabola, addition 0.00785687819)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B cell_fall, late: pair tail: late minus mean 163.5688 against 171.731908 of the pair seed (1.29118285 of 15 % of sigma 42.1473913)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, late: pair tail: late minus mean 239.5609 against 252.339044 of the pair seed (1.38341697 of 15 % of sigma 61.5769595)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 366.4978 against 785.334766 of the pair seed (36.3760796 of 15 % of sigma 76.7607304)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 302.4767 against 334.649116 of the pair seed (3.65968106 of 15 % of sigma 58.6061985)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 359.0641 against 399.406226 of the pair seed (3.55091044 of 15 % of sigma 75.7402014)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 321.0906 against 358.265787 of the pair seed (4.34892982 of 15 % of sigma 56.9872386)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 139.5596 against 154.46592 of the pair seed (2.54418529 of 15 % of sigma 39.0589642)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 200.1399 against 226.299134 of the pair seed (3.05936041 of 15 % of sigma 57.0032441)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 134.6096 against 145.470693 of the pair seed (1.87512302 of 15 % of sigma 38.6108332)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 200.1332 against 223.766919 of the pair seed (2.7640408 of 15 % of sigma 57.0035385)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_rise, late: pair tail: late minus mean 132.3483 against 153.6444 of the pair seed (3.71199247 of 15 % of sigma 38.2489786)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C rise_transition, late: pair tail: late minus mean 200.1359 against 226.809146 of the pair seed (3.1194521 of 15 % of sigma 57.0036132)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 207.4965 against 240.744712 of the pair seed (4.29145716 of 15 % of sigma 51.6498648)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 333.311 against 374.951639 of the pair seed (3.41562966 of 15 % of sigma 81.2753682)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 952.5029 against 854.369 (2.2972252 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 219.5794 against 240.294954 of the pair seed (2.60721767 of 15 % of sigma 52.9709128)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 333.3099 against 361.886978 of the pair seed (2.34406401 of 15 % of sigma 81.2747596)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 1005.269 against 813.3206 (4.72011652 of the bound)
- NAND2xp5_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, early: the lower 3-sigma point at (640, 2.88) is not below typical as printed (parabola, addition -1.41683341e-05)
- NAND2xp5_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, late: pair tail: late minus mean 1.36521 against 1.44912046 of the pair seed (1.49864453 of 15 % of sigma 0.373671066)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, early: pair tail: mean minus early 1.33896 against 1.55989117 of the pair seed (1.47412162 of 15 % of sigma 0.999013006)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: pair tail: late minus mean 228.1367 against 259.809808 of the pair seed (3.53498235 of 15 % of sigma 59.7324559)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: pair tail: late minus mean 349.6262 against 375.818877 of the pair seed (1.95577498 of 15 % of sigma 89.284345)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, early: play-back at mid_slow_light (2560, 0.72): 531.865611 against 588.0062 (1.90952371 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 995.515276 against 1086.7 (1.67819497 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_rise, late: pair tail: late minus mean 237.2894 against 261.180602 of the pair seed (2.62101286 of 15 % of sigma 60.7703556)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, late: pair tail: late minus mean 349.4553 against 388.52749 of the pair seed (2.92168935 of 15 % of sigma 89.1539408)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, early: play-back at next_to_corner (5120, 0.72): 1067.99791 against 1183.351 (1.94960059 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 623.852 against 593.8941 (1.00886336 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y B rise_transition, late: pair tail: late minus mean 5.04881 against 5.29003579 of the pair seed (1.06074899 of 15 % of sigma 1.51590539)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.9123 against 0.962341972 of the pair seed (1.23781372 of 15 % of sigma 0.269292159)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: pair tail: late minus mean 0.63559 against 0.665339887 of the pair seed (1.05997987 of 15 % of sigma 0.186795936)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y A rise_transition, late: pair tail: late minus mean 0.4624 against 0.533231247 of the pair seed (2.95531958 of 15 % of sigma 0.159712455)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y B rise_transition, early: pair tail: mean minus early 0.4314 against 0.461322306 of the pair seed (1.74451339 of 15 % of sigma 0.114262769)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y B rise_transition, late: pair tail: late minus mean 0.18017 against 0.26720731 of the pair seed (5.07600886 of 15 % of sigma 0.114262769)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y B fall_transition, early: pair tail: mean minus early 0.41978 against 0.466541827 of the pair seed (1.99118252 of 15 % of sigma 0.156356133)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: pair tail: late minus mean 0.64992 against 0.700717723 of the pair seed (1.77859939 of 15 % of sigma 0.190412425)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.25983 against 0.276517031 of the pair seed (1.00020064 of 15 % of sigma 0.111310888)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.38631 against 0.405423866 of the pair seed (1.14993127 of 15 % of sigma 0.111310888)
- NAND2xp5_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: pair tail: late minus mean 0.19507 against 0.23495517 of the pair seed (3.94458551 of 15 % of sigma 0.0672652043)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B rise_transition, late: pair tail: late minus mean 1.48892 against 1.59308932 of the pair seed (1.46287892 of 15 % of sigma 0.474406753)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: pair tail: mean minus early 0.63876 against 0.75228812 of the pair seed (2.60605914 of 15 % of sigma 0.290349349)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: the lower 3-sigma point at (20, 0.36) is not below typical as printed (parabola, addition -4.87504204e-06)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, early: pair tail: mean minus early 0.44226 against 0.495385864 of the pair seed (1.84502807 of 15 % of sigma 0.191867353)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, late: pair tail: late minus mean 0.59997 against 0.715792395 of the pair seed (4.02362053 of 15 % of sigma 0.191867353)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, early: pair tail: mean minus early 0.66878 against 0.520908539 of the pair seed (3.63039708 of 15 % of sigma 0.271412275)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: pair tail: late minus mean 0.86533 against 1.11599754 of the pair seed (6.15791982 of 15 % of sigma 0.271412275)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C rise_transition, early: pair tail: mean minus early 0.55318 against 0.715460718 of the pair seed (3.39209904 of 15 % of sigma 0.318780038)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C rise_transition, late: pair tail: late minus mean 1.17433 against 1.36829638 of the pair seed (4.05713449 of 15 % of sigma 0.318780038)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C fall_transition, early: pair tail: mean minus early 0.61619 against 0.719794274 of the pair seed (2.02488696 of 15 % of sigma 0.341089186)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: pair tail: late minus mean 492.052 against 431.541468 of the pair seed (4.12114649 of 15 % of sigma 97.8869767)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: pair tail: late minus mean 295.0779 against 321.660828 of the pair seed (2.7615201 of 15 % of sigma 64.1748484)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: pair tail: late minus mean 363.5143 against 428.175011 of the pair seed (4.96736425 of 15 % of sigma 86.7810797)
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y B rise_transition, late: pair tail: late minus mean 1.84636 against 1.94333022 of the pair seed (1.15729544 of 15 % of sigma 0.558198364)
- NAND2xp5_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, early: the lower 3-sigma point at (80, 0.72) is not below typical as printed (parabola, addition -2.38953664e-06)
- NAND2xp5_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.65482 against 0.590203858 of the pair seed (2.42603139 of 15 % of sigma 0.177518832)
- NAND2xp5_ASAP7_75t_R ff_0p77v_0c Y B fall_transition, early: pair tail: mean minus early 0.26516 against 0.284089668 of the pair seed (1.16636887 of 15 % of sigma 0.107456007)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: pair tail: mean minus early 0.58281 against 0.658129305 of the pair seed (1.7516068 of 15 % of sigma 0.286593955)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: pair tail: late minus mean 0.96104 against 1.47883926 of the pair seed (12.0472399 of 15 % of sigma 0.286593955)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.15016 against 0.224157135 of the pair seed (3.83840273 of 15 % of sigma 0.128352115)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.31303 against 0.598768168 of the pair seed (14.844594 of 15 % of sigma 0.128352115)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, early: pair tail: mean minus early 0.51396 against 0.596933748 of the pair seed (2.2585848 of 15 % of sigma 0.244695847)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, late: pair tail: late minus mean 0.40206 against 0.501473526 of the pair seed (4.24541309 of 15 % of sigma 0.1559334)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B rise_transition, early: pair tail: mean minus early 0.84327 against 0.886835534 of the pair seed (1.06869498 of 15 % of sigma 0.271358995)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B rise_transition, late: pair tail: late minus mean 0.77017 against 0.848697241 of the pair seed (1.9285645 of 15 % of sigma 0.271358995)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B fall_transition, early: pair tail: mean minus early 0.45781 against 0.527168882 of the pair seed (3.42675436 of 15 % of sigma 0.135015913)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B fall_transition, late: pair tail: late minus mean 0.26058 against 0.306874063 of the pair seed (2.2861488 of 15 % of sigma 0.135015913)
- INVx1_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: pair tail: late minus mean 0.12088 against 0.284448706 of the pair seed (21.3931032 of 15 % of sigma 0.0509509624)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A rise_transition, late: play-back at next_to_corner (320, 1.44): 60.30329 against 63.6387 (1.04823323 of the bound)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.0047 against 0.0358559288 of the pair seed (3.28744607 of 15 % of sigma 0.0632709744)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.24204 against 0.274341251 of the pair seed (3.40334961 of 15 % of sigma 0.0632709744)
- INVx1_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: pair tail: mean minus early 0.19953 against 0.228168775 of the pair seed (2.15748027 of 15 % of sigma 0.0886836839)
- INVx1_ASAP7_75t_R tt_0p70v_25c Y A rise_transition, late: pair tail: late minus mean 0.56099 against 0.627706703 of the pair seed (2.6555032 of 15 % of sigma 0.167451013)
- INVx1_ASAP7_75t_R tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.1519 against 0.18004289 of the pair seed (5.02665379 of 15 % of sigma 0.0372679806)
- INVx1_ASAP7_75t_R tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.05481 against 0.0812617343 of the pair seed (4.74043862 of 15 % of sigma 0.0372679806)

## Tails at the pair corners

The 3-sigma points are weighted quantiles of the importance-sampled dies. The early and late errors are shares of 0.15 of the reference sigma, and above 1 misses. The effective count is the lesser of the two sides.

| cell | corner | table | lower (ps) | upper (ps) | early error | late error | effective count |
|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 75.98 | 354.74 | 0.15 | 0.09 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 82.64 | 513.15 | 0.14 | 0.12 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 89.38 | 342.47 | 0.18 | 20.04 | 4.7 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 93.51 | 452.85 | 0.24 | 17.65 | 4.7 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 75.45 | 346.70 | 0.13 | 0.23 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 79.61 | 490.85 | 0.13 | 0.23 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 86.02 | 284.41 | 0.08 | 5.42 | 3.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 93.94 | 387.65 | 0.23 | 7.19 | 3.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 41.09 | 52.37 | 0.51 | 0.21 | 8.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 70.77 | 76.47 | 0.44 | 0.68 | 8.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 23.92 | 39.39 | 0.04 | 0.01 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.32 | 37.71 | 7.51 | 4.45 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 38.53 | 50.44 | 0.46 | 0.48 | 6.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 69.17 | 74.94 | 0.63 | 0.68 | 6.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 25.12 | 40.73 | 0.06 | 0.29 | 2.0 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 39.14 | 39.78 | 2.93 | 3.88 | 2.0 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 35.57 | 48.06 | 0.05 | 0.49 | 11.0 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 67.00 | 73.11 | 0.92 | 0.35 | 11.0 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 26.10 | 41.74 | 0.05 | 0.00 | 5.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 40.74 | 41.78 | 6.13 | 2.65 | 5.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 31.03 | 40.87 | 0.46 | 0.21 | 6.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 50.32 | 53.26 | 0.89 | 0.32 | 6.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 16.79 | 30.24 | 0.02 | 0.04 | 4.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 30.96 | 31.19 | 23.51 | 0.56 | 4.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 28.25 | 38.50 | 0.34 | 0.97 | 4.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 48.58 | 51.15 | 0.19 | 0.46 | 4.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 18.15 | 31.71 | 0.13 | 0.30 | 3.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.19 | 32.83 | 3.89 | 0.26 | 3.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 24.90 | 35.27 | 0.28 | 0.66 | 10.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 46.30 | 49.17 | 0.91 | 1.91 | 10.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 19.36 | 32.82 | 0.30 | 0.02 | 5.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.55 | 34.67 | 2.55 | 4.43 | 5.3 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 106.57 | 390.24 | 0.03 | 0.06 | 4.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 120.84 | 561.33 | 0.03 | 0.06 | 4.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 147.72 | 410.04 | 0.20 | 2.59 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 171.83 | 551.73 | 0.52 | 1.48 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 106.11 | 385.21 | 0.12 | 0.21 | 5.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 117.69 | 543.27 | 0.11 | 0.16 | 5.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 145.31 | 405.85 | 0.32 | 1.29 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 170.31 | 550.83 | 0.36 | 1.38 | 2.7 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 119.24 | 1018.06 | 0.13 | 36.38 | 2.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 86.71 | 519.82 | 0.09 | 3.66 | 2.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 114.94 | 637.66 | 0.31 | 3.55 | 1.6 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 65.11 | 512.58 | 0.29 | 4.35 | 1.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 169.75 | 411.28 | 0.50 | 2.54 | 10.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 243.73 | 596.86 | 0.41 | 3.06 | 10.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 63.29 | 357.17 | 0.10 | 0.15 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 55.36 | 495.54 | 0.11 | 0.13 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 176.98 | 409.53 | 0.47 | 1.88 | 9.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 243.60 | 594.32 | 0.39 | 2.76 | 9.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 63.83 | 367.12 | 0.16 | 0.20 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 57.44 | 517.73 | 0.17 | 0.18 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 181.80 | 421.58 | 0.56 | 3.71 | 8.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 244.32 | 597.37 | 0.48 | 3.12 | 8.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 64.36 | 382.04 | 0.09 | 0.03 | 2.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 58.94 | 535.74 | 0.08 | 0.11 | 2.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 135.01 | 478.51 | 0.23 | 4.29 | 4.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 185.14 | 716.62 | 0.30 | 3.42 | 4.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 71.15 | 1198.93 | 0.72 | 0.76 | 4.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 78.85 | 1906.99 | 0.72 | 0.41 | 4.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 132.13 | 477.45 | 0.22 | 2.61 | 4.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 185.10 | 703.56 | 0.30 | 2.34 | 4.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 71.13 | 1185.23 | 0.04 | 0.25 | 1.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 76.53 | 1842.38 | 0.04 | 0.11 | 1.7 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 29.53 | 43.40 | 0.24 | 0.22 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 45.76 | 48.43 | 0.76 | 0.94 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 19.97 | 32.83 | 0.05 | 0.41 | 2.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.21 | 39.19 | 0.51 | 0.38 | 2.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 28.05 | 42.01 | 0.26 | 0.05 | 3.7 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 44.06 | 46.29 | 0.96 | 1.50 | 3.7 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 24.48 | 36.95 | 0.06 | 0.18 | 3.4 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 41.10 | 42.66 | 0.50 | 0.94 | 3.4 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 33.20 | 48.67 | 0.09 | 0.23 | 4.2 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 62.51 | 70.05 | 0.75 | 0.30 | 4.2 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 34.24 | 56.71 | 0.02 | 0.02 | 4.8 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 53.49 | 59.96 | 1.47 | 0.96 | 4.8 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 37.89 | 52.51 | 0.21 | 0.26 | 3.9 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 65.31 | 71.83 | 0.30 | 0.41 | 3.9 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 33.29 | 55.51 | 0.03 | 0.14 | 1.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 51.23 | 57.04 | 0.28 | 0.25 | 1.7 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 297.83 | 687.99 | 0.21 | 3.53 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 276.73 | 841.29 | 0.05 | 1.96 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 221.01 | 1544.99 | 0.15 | 0.48 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 150.86 | 2256.89 | 0.16 | 0.27 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 293.59 | 686.33 | 0.28 | 2.62 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 282.97 | 854.16 | 0.19 | 2.92 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 220.59 | 1530.45 | 0.10 | 0.10 | 2.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 146.64 | 2192.77 | 0.10 | 0.09 | 2.2 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 39.54 | 51.56 | 0.10 | 0.00 | 4.5 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 48.84 | 53.29 | 0.46 | 0.17 | 4.5 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 33.20 | 44.09 | 0.01 | 0.12 | 2.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 39.43 | 42.91 | 0.23 | 0.12 | 2.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 38.15 | 50.20 | 0.07 | 0.09 | 4.9 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 47.22 | 51.10 | 0.84 | 0.44 | 4.9 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 36.77 | 47.47 | 0.07 | 0.27 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 43.41 | 45.52 | 0.55 | 0.86 | 4.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 47.98 | 61.63 | 0.28 | 0.08 | 1.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 71.81 | 82.57 | 0.04 | 0.03 | 1.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 46.71 | 68.07 | 0.02 | 0.05 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 56.22 | 69.55 | 0.10 | 0.06 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 51.06 | 64.56 | 0.25 | 0.06 | 1.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 74.47 | 83.76 | 0.34 | 1.06 | 1.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 45.89 | 66.81 | 0.03 | 0.07 | 2.2 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 53.95 | 66.20 | 0.11 | 0.18 | 2.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 14.15 | 18.24 | 0.06 | 0.10 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 21.23 | 24.09 | 0.13 | 0.84 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 11.72 | 14.93 | 0.11 | 0.01 | 9.0 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 19.07 | 20.72 | 0.22 | 1.24 | 9.0 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 13.59 | 17.47 | 0.07 | 0.05 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 19.88 | 22.45 | 0.07 | 0.05 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 12.84 | 15.98 | 0.09 | 0.09 | 2.3 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 19.89 | 21.03 | 0.17 | 1.06 | 2.3 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 30.99 | 41.63 | 0.07 | 0.16 | 3.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 36.97 | 38.03 | 0.33 | 2.96 | 3.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 23.55 | 33.10 | 0.02 | 0.04 | 2.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 30.40 | 31.58 | 0.84 | 0.88 | 2.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 29.55 | 40.16 | 0.11 | 0.14 | 4.0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 36.06 | 36.79 | 1.74 | 5.08 | 4.0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 27.14 | 36.58 | 0.12 | 0.14 | 2.9 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 34.71 | 35.67 | 1.99 | 0.06 | 2.9 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 11.14 | 14.17 | 0.24 | 0.14 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 16.80 | 17.95 | 0.48 | 1.78 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 8.53 | 11.27 | 0.01 | 0.07 | 6.7 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 15.59 | 16.27 | 1.00 | 1.15 | 6.7 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 10.52 | 13.50 | 0.10 | 0.07 | 5.8 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 15.62 | 16.58 | 0.90 | 0.99 | 5.8 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 9.97 | 12.60 | 0.30 | 0.12 | 2.0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 16.56 | 16.96 | 0.47 | 3.94 | 2.0 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 23.93 | 37.06 | 0.47 | 0.41 | 3.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 44.47 | 47.72 | 0.64 | 0.52 | 3.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 26.09 | 45.03 | 0.72 | 0.10 | 1.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 43.52 | 44.81 | 1.84 | 4.86 | 1.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 28.30 | 41.33 | 0.12 | 0.15 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 47.62 | 50.49 | 0.25 | 1.46 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 24.70 | 43.85 | 0.34 | 0.14 | 1.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 41.90 | 43.04 | 0.51 | 16.74 | 1.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 24.12 | 32.68 | 0.14 | 0.35 | 4.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 40.71 | 42.49 | 2.61 | 0.84 | 4.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 11.13 | 22.72 | 0.03 | 0.02 | 4.8 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.53 | 27.73 | 2.10 | 0.70 | 4.8 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 21.39 | 29.88 | 0.34 | 0.04 | 3.8 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 39.02 | 40.23 | 1.85 | 4.02 | 3.8 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 12.71 | 24.14 | 0.16 | 0.28 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 27.90 | 29.53 | 3.63 | 6.16 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 17.70 | 26.34 | 0.18 | 0.20 | 5.4 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 36.58 | 38.66 | 3.39 | 4.06 | 5.4 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 13.98 | 25.48 | 0.05 | 0.02 | 3.5 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 29.34 | 31.45 | 2.02 | 0.51 | 3.5 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 179.69 | 772.61 | 0.38 | 4.12 | 2.2 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 132.22 | 576.68 | 0.01 | 2.76 | 2.2 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 185.41 | 774.58 | 0.23 | 4.97 | 1.1 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 112.53 | 671.26 | 0.04 | 0.25 | 1.1 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 34.86 | 46.33 | 0.08 | 0.42 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 48.28 | 52.98 | 0.01 | 0.09 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 36.07 | 52.49 | 0.09 | 0.02 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 44.23 | 47.78 | 0.62 | 0.15 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 38.67 | 49.58 | 0.36 | 0.07 | 1.7 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 51.68 | 55.15 | 0.52 | 1.16 | 1.7 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 34.93 | 51.40 | 0.01 | 0.10 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 42.86 | 45.84 | 0.48 | 0.44 | 2.3 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 13.36 | 16.12 | 0.08 | 0.08 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 17.63 | 19.16 | 0.33 | 0.31 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 11.60 | 13.91 | 0.03 | 0.30 | 1.6 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 16.54 | 17.58 | 2.11 | 2.43 | 1.6 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 12.76 | 15.35 | 0.08 | 0.10 | 5.1 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 16.54 | 17.87 | 0.19 | 0.34 | 5.1 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 12.62 | 14.84 | 0.09 | 0.10 | 8.4 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 17.36 | 18.01 | 1.17 | 0.57 | 8.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 90.54 | 321.32 | 0.05 | 0.08 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 108.01 | 477.54 | 0.05 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 72.74 | 301.82 | 0.08 | 0.08 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 71.26 | 432.46 | 0.09 | 0.10 | 2.1 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 16.62 | 27.92 | 0.09 | 0.17 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 35.66 | 37.80 | 1.75 | 12.05 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 19.68 | 35.57 | 0.38 | 0.10 | 2.6 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 37.23 | 38.06 | 3.84 | 14.84 | 2.6 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 21.22 | 32.35 | 0.16 | 0.08 | 3.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 39.15 | 40.63 | 2.26 | 0.34 | 3.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 17.96 | 34.12 | 0.19 | 0.23 | 1.2 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 36.39 | 36.36 | 42.37 | 6.19 | 1.2 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 32.24 | 53.75 | 0.49 | 0.12 | 1.5 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 30.05 | 36.45 | 0.44 | 0.44 | 1.5 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 34.88 | 54.74 | 0.19 | 0.36 | 1.2 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 24.94 | 29.14 | 0.35 | 0.26 | 1.2 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 24.73 | 34.52 | 0.09 | 0.16 | 2.0 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 37.47 | 39.44 | 0.72 | 0.37 | 2.0 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 27.47 | 41.70 | 0.37 | 0.01 | 6.4 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 37.62 | 38.60 | 0.61 | 4.25 | 6.4 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 28.73 | 38.40 | 0.14 | 0.30 | 3.2 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 41.13 | 42.86 | 1.07 | 1.93 | 3.2 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 26.05 | 40.33 | 0.10 | 0.04 | 1.6 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 36.38 | 37.21 | 3.43 | 2.29 | 1.6 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 19.69 | 25.86 | 0.18 | 0.50 | 1.8 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 18.62 | 22.15 | 0.33 | 0.28 | 1.8 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 20.23 | 26.41 | 0.12 | 0.35 | 1.5 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 15.82 | 18.37 | 0.26 | 0.49 | 1.5 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 128.15 | 374.73 | 0.03 | 0.06 | 4.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 160.71 | 557.52 | 0.03 | 0.05 | 4.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 112.27 | 431.99 | 0.03 | 0.06 | 2.0 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 124.67 | 635.16 | 0.03 | 0.04 | 2.0 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 48.08 | 67.22 | 0.13 | 0.01 | 2.6 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 35.68 | 44.06 | 0.05 | 0.04 | 2.6 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 49.68 | 67.92 | 0.43 | 0.14 | 1.3 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 28.76 | 35.10 | 0.28 | 0.08 | 1.3 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 18.53 | 22.80 | 0.22 | 0.05 | 2.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 15.28 | 17.36 | 0.42 | 0.12 | 2.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 19.11 | 23.39 | 0.05 | 0.41 | 1.1 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 13.45 | 15.03 | 0.78 | 0.46 | 1.1 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 25.07 | 31.11 | 0.07 | 0.04 | 2.4 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 21.70 | 26.08 | 0.12 | 0.34 | 2.4 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 25.52 | 31.84 | 0.15 | 0.06 | 1.1 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 18.14 | 21.50 | 0.20 | 0.39 | 1.1 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 32.59 | 44.24 | 0.25 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 49.64 | 52.85 | 0.27 | 0.42 | 2.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 27.30 | 40.01 | 0.04 | 0.08 | 2.8 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 41.22 | 41.60 | 0.26 | 21.39 | 2.8 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 24.98 | 35.08 | 0.28 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 37.85 | 39.37 | 0.67 | 0.37 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 19.75 | 30.76 | 0.06 | 0.12 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.84 | 34.15 | 3.29 | 3.40 | 2.4 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 14.67 | 19.56 | 0.18 | 0.50 | 1.5 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 13.75 | 15.46 | 0.26 | 0.40 | 1.5 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 15.53 | 20.11 | 0.30 | 0.17 | 1.3 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 12.28 | 13.47 | 0.24 | 0.67 | 1.3 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 11.87 | 14.37 | 0.07 | 0.01 | 2.4 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 18.47 | 19.58 | 0.32 | 0.18 | 2.4 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 10.47 | 13.14 | 0.05 | 0.08 | 2.1 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 16.38 | 16.94 | 2.16 | 0.61 | 2.1 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 14.14 | 16.47 | 0.02 | 0.03 | 4.7 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 19.79 | 21.27 | 0.16 | 0.15 | 4.7 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 12.93 | 15.23 | 0.05 | 0.08 | 2.0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 17.11 | 18.00 | 0.36 | 0.29 | 2.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 43.04 | 53.00 | 0.00 | 0.01 | 4.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 54.38 | 59.08 | 0.04 | 0.07 | 4.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 39.01 | 49.62 | 0.03 | 0.03 | 2.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 42.41 | 44.74 | 0.08 | 0.32 | 2.0 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 33.47 | 42.32 | 0.03 | 0.09 | 5.5 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 40.35 | 41.45 | 0.73 | 2.66 | 5.5 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 29.48 | 38.97 | 0.01 | 0.15 | 1.9 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 34.64 | 34.90 | 5.03 | 4.74 | 1.9 |

The largest late tail error is 36.38 of 0.15 sigma (HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise).
The largest early tail error is 42.37 of 0.15 sigma (NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition).
The least effective count is 1.1 (HB1xp67_ASAP7_75t_R tt_0p70v_25c Y A cell_fall).

## Written tables against 34207cc

Each count is the written tables of a view out of the tables of the cell at the corner. The 34207cc counts are derived from the `project:views:` rows of `signoff/pending` at that commit. The last rows add up each corner and the whole sample.

| cell | corner | early 34207cc | early 292cd94 | late 34207cc | late 292cd94 | mean 34207cc | mean 292cd94 |
|---|---|---|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 11 of 12 | 9 of 12 | 7 of 12 | 9 of 12 | 12 of 12 | 12 of 12 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | 11 of 12 | 6 of 12 | 8 of 12 | 9 of 12 | 12 of 12 | 11 of 12 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | 9 of 12 | 9 of 12 | 6 of 12 | 9 of 12 | 12 of 12 | 12 of 12 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 0 of 12 | 12 of 12 | 0 of 12 | 6 of 12 | 11 of 12 | 11 of 12 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 4 of 4 | 3 of 4 | 4 of 4 | 2 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 3 of 4 | 3 of 4 | 3 of 4 | 4 of 4 | 4 of 4 | 2 of 4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 4 of 4 | 4 of 4 | 3 of 4 | 3 of 4 | 4 of 4 | 3 of 4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 8 of 8 | 8 of 8 | 8 of 8 | 6 of 8 | 8 of 8 | 6 of 8 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 8 of 8 | 7 of 8 | 8 of 8 | 5 of 8 | 8 of 8 | 7 of 8 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 6 of 8 | 7 of 8 | 6 of 8 | 7 of 8 | 8 of 8 | 7 of 8 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 0 of 8 | 7 of 8 | 0 of 8 | 2 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 5 of 8 | 6 of 8 | 4 of 8 | 5 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | 5 of 8 | 4 of 8 | 4 of 8 | 5 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | 4 of 8 | 7 of 8 | 2 of 8 | 8 of 8 | 8 of 8 | 6 of 8 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 0 of 8 | 8 of 8 | 0 of 8 | 2 of 8 | 4 of 8 | 5 of 8 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 3 of 4 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 0 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 4 of 4 | 3 of 4 | 4 of 4 | 2 of 4 | 4 of 4 | 4 of 4 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 3 of 4 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 4 of 4 | 4 of 4 | 3 of 4 | 4 of 4 | 4 of 4 | 3 of 4 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 4 of 4 | 4 of 4 | 2 of 4 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 8 of 8 | 6 of 8 | 6 of 8 | 6 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 8 of 8 | 6 of 8 | 8 of 8 | 7 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | 0 of 8 | 8 of 8 | 0 of 8 | 2 of 8 | 8 of 8 | 7 of 8 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | 6 of 8 | 8 of 8 | 6 of 8 | 7 of 8 | 8 of 8 | 7 of 8 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | 8 of 8 | 6 of 8 | 6 of 8 | 5 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | 4 of 8 | 8 of 8 | 4 of 8 | 7 of 8 | 8 of 8 | 8 of 8 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | 0 of 8 | 6 of 8 | 0 of 8 | 2 of 8 | 4 of 8 | 8 of 8 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | 0 of 4 | 4 of 4 | 0 of 4 | 1 of 4 | 4 of 4 | 4 of 4 |
| all | tt_0p70v_25c | 54 of 60 | 51 of 60 | 47 of 60 | 45 of 60 | 60 of 60 | 56 of 60 |
| all | ff_0p77v_0c | 55 of 60 | 44 of 60 | 49 of 60 | 47 of 60 | 60 of 60 | 55 of 60 |
| all | ss_0p63v_100c | 47 of 60 | 55 of 60 | 40 of 60 | 54 of 60 | 60 of 60 | 55 of 60 |
| all | tt_0p285v_25c | 0 of 36 | 35 of 36 | 0 of 36 | 14 of 36 | 31 of 36 | 32 of 36 |
| all | tt_0p335v_25c | 0 of 24 | 22 of 24 | 0 of 24 | 9 of 24 | 20 of 24 | 21 of 24 |
| all | all | 156 of 240 | 207 of 240 | 136 of 240 | 169 of 240 | 231 of 240 | 219 of 240 |

## Cost

Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count is 2 K L + 4 G + 14 + 5 (2 K + 5) transients an output for K devices, L lattice points and G grid points, taken for the largest table of the cell and corner.

| cell | corner | devices | lattice | grid points | transients | plan's count | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 70 | 1448 | 551 | 255 | 135 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | 6 | 5x4 | 63 | 1330 | 591 | 606 | 148 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 5x4 | 56 | 1324 | 563 | 621 | 148 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | 4 | 6x4 | 77 | 1324 | 579 | 312 | 156 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 70 | 1454 | 551 | 175 | 158 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 6 | 6x4 | 77 | 1484 | 695 | 875 | 158 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 77 | 2501 | 579 | 977 | 285 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 4 | 5x4 | 56 | 1200 | 463 | 125 | 160 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | 4 | 5x4 | 63 | 1216 | 491 | 83 | 164 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | 4 | 7x4 | 84 | 1691 | 639 | 504 | 164 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 4 | 5x4 | 56 | 1200 | 463 | 129 | 165 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | 4 | 5x4 | 63 | 1217 | 491 | 83 | 165 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1129 | 403 | 69 | 169 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 4 | 5x4 | 56 | 1203 | 463 | 102 | 170 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 4 | 4x4 | 49 | 1127 | 403 | 62 | 170 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 4 | 5x4 | 56 | 1203 | 463 | 131 | 170 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | 6 | 5x4 | 56 | 1320 | 563 | 658 | 170 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | 4 | 6x4 | 77 | 1724 | 579 | 216 | 170 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | 4 | 5x4 | 63 | 1215 | 491 | 150 | 170 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 4 | 4x4 | 49 | 1129 | 403 | 69 | 170 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 2 | 6x4 | 77 | 1215 | 463 | 64 | 172 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | 4 | 5x4 | 56 | 1200 | 463 | 112 | 172 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | 4 | 5x4 | 56 | 1200 | 463 | 85 | 174 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | 4 | 5x4 | 56 | 1200 | 463 | 125 | 174 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1127 | 403 | 48 | 176 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | 2 | 6x4 | 77 | 1211 | 463 | 83 | 180 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | 4 | 5x4 | 56 | 1200 | 463 | 89 | 180 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | 4 | 4x4 | 49 | 1127 | 403 | 39 | 180 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | 4 | 4x4 | 49 | 1127 | 403 | 53 | 180 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 2 | 5x4 | 56 | 1084 | 363 | 32 | 185 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | 5x4 | 56 | 1084 | 363 | 25 | 185 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | 4 | 4x4 | 49 | 1127 | 403 | 57 | 185 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 2 | 4x4 | 49 | 1031 | 319 | 17 | 185 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2 | 4x4 | 49 | 1031 | 319 | 17 | 185 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 2 | 5x4 | 63 | 1103 | 391 | 38 | 185 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 2 | 5x4 | 56 | 1084 | 363 | 27 | 185 |

