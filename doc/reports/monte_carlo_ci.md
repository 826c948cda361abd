# Monte Carlo and the mean view of the CI sample

The report below is `build/report/monte_carlo.md` of a run of the CI sample's `racorr age` command of `tests/check.sh` at commit ad0e2ed, outside the checkout, written by `tools/monte_carlo_report.py` with its own title dropped. The last clean-clone CI run is in `doc/reports/ci_sample.md`.

The mean addition is each grid point's own second-order term. In this run 232 of the 240 mean tables passed every check, and the mean libraries hold 53 of the 60 timing groups. The seed pair and the tails ran at every corner. The tails at `mid_last` take the control-variate sigma of the mean check's samples there, with the quadratic variate of the point's own sensitivities as control; against the plain sigma of 4000 dies of NOR2xp33 (R) tt_0p70v_25c at that point it reads 3.171 ps against 3.336 ps (fall_transition) and 21.545 ps against 21.649 ps (cell_fall) (`tests/hand/away_tail.py`).

`racorr age` at commit ad0e2ed. Every figure below is from its `build/report/views.tsv`. Times are in ps. The control-variate mean is given with its standard error. The mean check is the worst error of the mean table against the control-variate mean of a new seed at its four check points, the mean play-back the worst against the model mean at the five or six play-back points, both as shares of max(5 %, 2 ps).

## At the reference point

| cell | corner | table | samples (failed) | plain mean | plain sigma | CV mean | CV sigma | model mean | model sigma | mean check | check samples | mean play-back | mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 140.89 | 39.72 | 143.29 ± 0.294 | 39.27 | 143.12 | 34.62 | 0.01 | 25-25 | 0.01 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 177.74 | 61.16 | 181.32 ± 0.467 | 60.67 | 181.02 | 53.03 | 0.27 | 25-25 | 0.27 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 148.34 | 29.56 | 146.40 ± 0.214 | 28.13 | 145.83 | 25.14 | 0.19 | 25-25 | 0.02 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 177.44 | 44.21 | 174.21 ± 0.335 | 41.56 | 173.32 | 36.64 | 0.22 | 25-25 | 0.24 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 200 (0) | 138.42 | 34.33 | 141.16 ± 0.211 | 38.49 | 141.20 | 33.86 | 0.01 | 25-25 | 0.01 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 200 (0) | 170.21 | 51.81 | 174.38 ± 0.332 | 58.23 | 174.41 | 50.86 | 0.29 | 25-25 | 0.27 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 200 (0) | 146.48 | 30.51 | 144.13 ± 0.222 | 28.62 | 143.55 | 25.63 | 0.17 | 25-25 | 0.01 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 200 (0) | 177.44 | 44.21 | 174.21 ± 0.335 | 41.55 | 173.30 | 36.65 | 0.22 | 25-25 | 0.28 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 46.63 | 1.87 | 46.69 ± 0.004 | 1.91 | 46.68 | 1.91 | 0.42 | 25-25 | 0.41 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 73.44 | 0.94 | 73.40 ± 0.001 | 0.94 | 73.39 | 0.94 | 0.09 | 25-25 | 0.10 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 31.81 | 2.43 | 31.56 ± 0.002 | 2.58 | 31.56 | 2.58 | 0.63 | 25-25 | 0.62 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 37.42 | 0.06 | 37.43 ± 0.003 | 0.06 | 37.41 | 0.06 | 0.26 | 25-25 | 0.25 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 200 (0) | 44.31 | 1.89 | 44.34 ± 0.005 | 1.99 | 44.34 | 1.99 | 0.32 | 25-25 | 0.32 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 200 (0) | 71.76 | 0.95 | 71.73 ± 0.001 | 0.96 | 71.73 | 0.96 | 0.14 | 25-25 | 0.14 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 200 (0) | 33.02 | 2.56 | 32.76 ± 0.002 | 2.59 | 32.76 | 2.59 | 0.59 | 25-25 | 0.59 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 200 (0) | 39.30 | 0.11 | 39.31 ± 0.002 | 0.11 | 39.31 | 0.10 | 0.23 | 25-25 | 0.23 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 200 (0) | 41.80 | 1.98 | 41.74 ± 0.004 | 2.07 | 41.74 | 2.06 | 0.27 | 25-25 | 0.26 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 200 (0) | 69.71 | 1.01 | 69.72 ± 0.002 | 1.04 | 69.70 | 1.04 | 0.16 | 25-25 | 0.16 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 200 (0) | 33.93 | 2.38 | 33.83 ± 0.001 | 2.60 | 33.83 | 2.60 | 0.57 | 25-25 | 0.56 | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 200 (0) | 41.09 | 0.16 | 41.10 ± 0.002 | 0.16 | 41.11 | 0.16 | 0.23 | 25-25 | 0.22 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 35.82 | 1.60 | 35.88 ± 0.004 | 1.65 | 35.88 | 1.65 | 0.39 | 25-25 | 0.38 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 51.74 | 0.51 | 51.70 ± 0.003 | 0.50 | 51.71 | 0.51 | 0.12 | 25-25 | 0.11 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 23.65 | 2.11 | 23.43 ± 0.002 | 2.25 | 23.43 | 2.24 | 0.61 | 25-25 | 0.61 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 30.83 | 0.05 | 30.84 ± 0.003 | 0.05 | 30.85 | 0.04 | 0.28 | 25-25 | 0.27 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 200 (0) | 33.18 | 1.61 | 33.21 ± 0.004 | 1.69 | 33.21 | 1.68 | 0.26 | 25-25 | 0.26 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 200 (0) | 49.78 | 0.42 | 49.76 ± 0.002 | 0.43 | 49.75 | 0.43 | 0.10 | 25-25 | 0.10 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 200 (0) | 24.98 | 2.23 | 24.76 ± 0.002 | 2.25 | 24.76 | 2.25 | 0.59 | 25-25 | 0.59 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 200 (0) | 32.34 | 0.11 | 32.35 ± 0.003 | 0.11 | 32.35 | 0.11 | 0.25 | 25-25 | 0.25 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 200 (0) | 30.02 | 1.63 | 29.97 ± 0.004 | 1.72 | 29.98 | 1.71 | 0.19 | 25-25 | 0.18 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 200 (0) | 47.55 | 0.45 | 47.57 ± 0.002 | 0.47 | 47.58 | 0.47 | 0.12 | 25-25 | 0.12 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 200 (0) | 26.01 | 2.06 | 25.92 ± 0.002 | 2.26 | 25.92 | 2.26 | 0.57 | 25-25 | 0.56 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 200 (0) | 33.86 | 0.16 | 33.88 ± 0.002 | 0.16 | 33.87 | 0.16 | 0.25 | 25-25 | 0.25 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 185.85 | 43.54 | 187.22 ± 0.234 | 42.44 | 186.95 | 39.12 | 0.01 | 25-25 | 0.01 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 241.44 | 67.44 | 243.55 ± 0.375 | 65.67 | 243.09 | 60.30 | 0.36 | 25-25 | 0.35 | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 230.45 | 40.09 | 235.31 ± 0.239 | 41.20 | 235.23 | 37.91 | 0.02 | 25-25 | 0.02 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 291.37 | 60.22 | 298.41 ± 0.354 | 61.58 | 298.30 | 56.68 | 0.22 | 25-25 | 0.23 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 200 (0) | 188.04 | 44.05 | 185.98 ± 0.254 | 41.84 | 185.70 | 38.58 | 0.03 | 25-25 | 0.01 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 200 (0) | 239.88 | 66.96 | 236.72 ± 0.402 | 63.54 | 236.26 | 58.36 | 0.33 | 25-25 | 0.36 | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 200 (0) | 229.27 | 41.30 | 234.09 ± 0.242 | 42.15 | 234.01 | 38.94 | 0.01 | 25-25 | 0.01 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 200 (0) | 291.37 | 60.22 | 298.41 ± 0.354 | 61.58 | 298.29 | 56.69 | 0.26 | 25-25 | 0.27 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 229.71 | 63.84 | 231.63 ± 0.866 | 76.76 | 229.41 | 55.56 | 0.25 | 25-42 | 0.13 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 183.37 | 54.83 | 185.00 ± 0.508 | 58.61 | 183.68 | 50.17 | 0.18 | 25-42 | 0.02 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 234.56 | 69.84 | 236.52 ± 0.777 | 75.74 | 235.65 | 58.74 | 0.20 | 25-42 | 0.15 | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 153.32 | 55.96 | 154.25 ± 0.498 | 56.99 | 153.37 | 46.67 | 0.18 | 25-42 | 0.03 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 256.48 | 37.57 | 256.70 ± 0.183 | 39.06 | 256.43 | 35.97 | 0.01 | 25-28 | 0.01 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 369.96 | 54.30 | 370.30 ± 0.289 | 57.00 | 369.95 | 52.02 | 0.28 | 25-28 | 0.28 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 126.09 | 37.26 | 123.74 ± 0.407 | 39.50 | 123.15 | 32.75 | 0.15 | 25-28 | 0.20 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 142.05 | 55.85 | 138.64 ± 0.630 | 59.08 | 137.67 | 48.55 | 0.68 | 25-28 | 0.50 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 200 (0) | 263.69 | 36.65 | 263.89 ± 0.189 | 38.61 | 263.63 | 35.46 | 0.02 | 25-28 | 0.02 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 200 (0) | 369.96 | 54.30 | 370.30 ± 0.288 | 57.00 | 369.96 | 52.02 | 0.24 | 25-28 | 0.26 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 200 (0) | 129.32 | 40.22 | 126.05 ± 0.435 | 40.56 | 125.34 | 33.73 | 0.22 | 25-28 | 0.20 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 200 (0) | 149.14 | 61.03 | 144.25 ± 0.677 | 61.58 | 143.06 | 50.63 | 0.42 | 25-28 | 0.49 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 200 (0) | 267.76 | 36.63 | 267.80 ± 0.195 | 38.25 | 267.53 | 35.12 | 0.04 | 25-28 | 0.03 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 200 (0) | 369.96 | 54.30 | 370.30 ± 0.288 | 57.00 | 369.96 | 52.02 | 0.21 | 25-28 | 0.22 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 200 (0) | 128.55 | 35.25 | 128.39 ± 0.291 | 42.42 | 128.24 | 35.12 | 0.13 | 25-28 | 0.20 | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 200 (0) | 147.89 | 52.81 | 147.78 ± 0.447 | 63.79 | 147.49 | 52.30 | 0.63 | 25-28 | 0.49 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 239.82 | 57.17 | 238.24 ± 0.692 | 51.65 | 236.64 | 45.68 | 0.08 | 200-200 | 0.02 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 345.14 | 91.52 | 342.45 ± 1.197 | 81.28 | 339.91 | 71.20 | 0.18 | 200-200 | 0.25 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 242.26 | 212.18 | 225.74 ± 7.210 | 127.28 | 205.88 | 85.80 | 0.12 | 200-200 | 0.06 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 342.82 | 345.27 | 316.27 ± 11.889 | 207.26 | 283.52 | 136.50 | 0.00 | 200-200 | 0.28 | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 200 (0) | 239.44 | 59.60 | 237.65 ± 0.726 | 52.97 | 236.04 | 47.12 | 0.07 | 200-200 | 0.01 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 200 (0) | 345.14 | 91.52 | 342.45 ± 1.198 | 81.27 | 339.89 | 71.20 | 0.23 | 200-200 | 0.29 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 200 (0) | 202.54 | 125.52 | 208.80 ± 2.886 | 127.74 | 204.22 | 84.70 | 0.00 | 200-200 | 0.06 | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 200 (0) | 272.52 | 198.13 | 282.23 ± 4.631 | 201.84 | 274.83 | 131.93 | 0.00 | 200-200 | 0.28 | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 40.88 | 2.53 | 40.90 ± 0.005 | 2.57 | 40.90 | 2.56 | 0.43 | 25-25 | 0.41 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 65.74 | 1.35 | 65.66 ± 0.007 | 1.26 | 65.73 | 1.25 | 0.16 | 25-25 | 0.16 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 45.61 | 4.01 | 45.09 ± 0.005 | 3.70 | 45.09 | 3.70 | 0.49 | 25-25 | 0.46 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 55.22 | 1.29 | 55.06 ± 0.008 | 1.00 | 54.96 | 0.98 | 0.17 | 25-25 | 0.17 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 200 (0) | 45.36 | 2.57 | 45.23 ± 0.004 | 2.47 | 45.23 | 2.48 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 200 (0) | 68.17 | 1.12 | 68.16 ± 0.005 | 1.07 | 68.17 | 1.08 | 0.14 | 25-25 | 0.15 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 200 (0) | 43.83 | 3.71 | 44.13 ± 0.003 | 3.70 | 44.12 | 3.70 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 200 (0) | 52.44 | 0.90 | 52.50 ± 0.007 | 0.90 | 52.48 | 0.82 | 0.18 | 25-25 | 0.17 | left out |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 36.20 | 2.42 | 36.41 ± 0.004 | 2.31 | 36.41 | 2.31 | 0.44 | 25-25 | 0.45 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 46.59 | 0.47 | 46.63 ± 0.003 | 0.45 | 46.60 | 0.46 | 0.16 | 25-25 | 0.16 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 26.33 | 2.08 | 26.31 ± 0.003 | 2.12 | 26.31 | 2.12 | 0.40 | 25-25 | 0.40 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 38.02 | 0.35 | 37.97 ± 0.003 | 0.33 | 37.95 | 0.32 | 0.15 | 25-25 | 0.15 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 200 (0) | 34.74 | 2.27 | 34.93 ± 0.003 | 2.31 | 34.94 | 2.31 | 0.49 | 25-25 | 0.48 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 200 (0) | 44.84 | 0.34 | 44.84 ± 0.002 | 0.37 | 44.88 | 0.37 | 0.17 | 25-25 | 0.17 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 200 (0) | 30.86 | 2.18 | 30.62 ± 0.002 | 2.07 | 30.63 | 2.07 | 0.53 | 25-25 | 0.53 | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 200 (0) | 41.79 | 0.26 | 41.82 ± 0.005 | 0.26 | 41.80 | 0.25 | 0.23 | 25-25 | 0.22 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 45.41 | 2.04 | 45.49 ± 0.001 | 2.01 | 45.49 | 2.01 | 0.45 | 25-25 | 0.45 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 50.57 | 0.73 | 50.59 ± 0.002 | 0.71 | 50.60 | 0.70 | 0.23 | 25-25 | 0.23 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 38.43 | 1.71 | 38.62 ± 0.001 | 1.81 | 38.62 | 1.81 | 0.34 | 25-25 | 0.34 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 40.81 | 0.58 | 40.85 ± 0.002 | 0.57 | 40.83 | 0.56 | 0.21 | 25-25 | 0.21 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 200 (0) | 44.23 | 2.10 | 44.15 ± 0.001 | 2.01 | 44.15 | 2.01 | 0.50 | 25-25 | 0.50 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 200 (0) | 48.76 | 0.64 | 48.73 ± 0.002 | 0.61 | 48.73 | 0.59 | 0.24 | 25-25 | 0.24 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 200 (0) | 41.92 | 1.81 | 42.07 ± 0.001 | 1.77 | 42.07 | 1.77 | 0.49 | 25-25 | 0.48 | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 200 (0) | 44.29 | 0.33 | 44.33 ± 0.002 | 0.35 | 44.34 | 0.34 | 0.23 | 25-25 | 0.23 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 54.60 | 2.07 | 54.59 ± 0.002 | 2.27 | 54.60 | 2.27 | 0.28 | 25-25 | 0.28 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 76.72 | 1.71 | 76.56 ± 0.002 | 1.79 | 76.57 | 1.79 | 0.19 | 25-25 | 0.19 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 56.10 | 3.10 | 56.26 ± 0.002 | 3.47 | 56.26 | 3.44 | 0.27 | 25-25 | 0.27 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 60.58 | 1.84 | 60.70 ± 0.005 | 2.12 | 60.70 | 2.03 | 0.25 | 25-25 | 0.25 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 200 (0) | 57.63 | 2.18 | 57.40 ± 0.001 | 2.25 | 57.40 | 2.25 | 0.29 | 25-25 | 0.29 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 200 (0) | 78.54 | 1.40 | 78.47 ± 0.004 | 1.52 | 78.45 | 1.48 | 0.21 | 25-25 | 0.21 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 200 (0) | 54.94 | 3.56 | 55.28 ± 0.004 | 3.38 | 55.28 | 3.35 | 0.27 | 25-25 | 0.27 | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 200 (0) | 57.85 | 2.03 | 58.01 ± 0.004 | 1.95 | 58.00 | 1.89 | 0.28 | 25-25 | 0.27 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 15.99 | 0.71 | 16.05 ± 0.000 | 0.68 | 16.05 | 0.68 | 0.20 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 22.37 | 0.50 | 22.42 ± 0.002 | 0.48 | 22.40 | 0.47 | 0.17 | 25-25 | 0.17 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 13.34 | 0.53 | 13.32 ± 0.000 | 0.53 | 13.33 | 0.53 | 0.26 | 25-25 | 0.26 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 19.79 | 0.28 | 19.76 ± 0.002 | 0.27 | 19.75 | 0.26 | 0.16 | 25-25 | 0.16 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 200 (0) | 15.34 | 0.62 | 15.39 ± 0.001 | 0.64 | 15.39 | 0.64 | 0.21 | 25-25 | 0.22 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 200 (0) | 20.89 | 0.40 | 20.91 ± 0.001 | 0.42 | 20.91 | 0.41 | 0.18 | 25-25 | 0.17 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 200 (0) | 14.38 | 0.54 | 14.32 ± 0.000 | 0.52 | 14.32 | 0.52 | 0.36 | 25-25 | 0.36 | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 200 (0) | 20.38 | 0.19 | 20.37 ± 0.001 | 0.19 | 20.36 | 0.18 | 0.14 | 25-25 | 0.14 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 429.36 | 53.17 | 427.61 ± 0.276 | 59.73 | 427.52 | 55.35 | 0.07 | 25-25 | 0.03 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 468.71 | 81.09 | 464.75 ± 0.430 | 89.28 | 464.40 | 82.25 | 0.22 | 25-25 | 0.31 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 430.80 | 129.52 | 442.63 ± 1.152 | 169.51 | 442.18 | 130.26 | 0.21 | 25-25 | 0.02 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 448.10 | 204.08 | 467.18 ± 1.823 | 267.95 | 466.17 | 204.16 | 0.31 | 25-25 | 0.29 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 200 (0) | 427.95 | 56.03 | 424.63 ± 0.279 | 60.77 | 424.51 | 56.57 | 0.06 | 25-25 | 0.02 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 200 (0) | 468.75 | 81.09 | 464.80 ± 0.443 | 89.15 | 464.53 | 82.12 | 0.26 | 25-25 | 0.36 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 200 (0) | 433.17 | 167.93 | 442.06 ± 2.438 | 166.13 | 439.05 | 128.46 | 0.12 | 25-25 | 0.02 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 200 (0) | 445.82 | 261.89 | 459.28 ± 3.857 | 259.70 | 454.07 | 198.56 | 0.50 | 25-25 | 0.29 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 30.31 | 2.15 | 30.35 ± 0.005 | 2.21 | 30.35 | 2.20 | 0.40 | 25-25 | 0.38 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 45.84 | 0.58 | 45.80 ± 0.004 | 0.55 | 45.80 | 0.54 | 0.14 | 25-25 | 0.15 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 35.54 | 3.47 | 35.09 ± 0.004 | 3.21 | 35.09 | 3.21 | 0.48 | 25-25 | 0.46 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 43.70 | 0.30 | 43.67 ± 0.004 | 0.22 | 43.67 | 0.18 | 0.16 | 25-25 | 0.16 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 200 (0) | 34.93 | 2.23 | 34.81 ± 0.005 | 2.15 | 34.80 | 2.16 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 200 (0) | 48.88 | 0.49 | 48.90 ± 0.003 | 0.47 | 48.91 | 0.49 | 0.13 | 25-25 | 0.13 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 200 (0) | 33.65 | 3.21 | 33.91 ± 0.004 | 3.22 | 33.90 | 3.21 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 200 (0) | 42.03 | 0.18 | 42.03 ± 0.005 | 0.17 | 42.04 | 0.13 | 0.16 | 25-25 | 0.16 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 12.59 | 0.52 | 12.64 ± 0.001 | 0.50 | 12.63 | 0.50 | 0.39 | 25-25 | 0.39 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 17.23 | 0.20 | 17.25 ± 0.002 | 0.19 | 17.27 | 0.19 | 0.12 | 25-25 | 0.12 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 9.91 | 0.45 | 9.90 ± 0.000 | 0.46 | 9.90 | 0.46 | 0.34 | 25-25 | 0.35 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 15.87 | 0.12 | 15.86 ± 0.004 | 0.11 | 15.84 | 0.11 | 0.09 | 25-25 | 0.10 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 200 (0) | 11.96 | 0.49 | 12.00 ± 0.001 | 0.50 | 12.00 | 0.50 | 0.42 | 25-25 | 0.42 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 200 (0) | 15.97 | 0.15 | 15.98 ± 0.003 | 0.16 | 15.96 | 0.16 | 0.13 | 25-25 | 0.12 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 200 (0) | 11.32 | 0.47 | 11.27 ± 0.000 | 0.45 | 11.27 | 0.45 | 0.53 | 25-25 | 0.53 | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 200 (0) | 16.73 | 0.07 | 16.73 ± 0.001 | 0.07 | 16.73 | 0.06 | 0.07 | 25-25 | 0.07 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 36.20 | 1.81 | 36.27 ± 0.001 | 1.78 | 36.27 | 1.78 | 0.49 | 25-25 | 0.49 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 37.49 | 0.16 | 37.50 ± 0.002 | 0.16 | 37.50 | 0.15 | 0.19 | 25-25 | 0.19 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 28.14 | 1.49 | 28.30 ± 0.001 | 1.59 | 28.30 | 1.59 | 0.43 | 25-25 | 0.42 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 30.85 | 0.19 | 30.86 ± 0.001 | 0.19 | 30.88 | 0.19 | 0.12 | 25-25 | 0.12 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 200 (0) | 34.88 | 1.86 | 34.80 ± 0.001 | 1.78 | 34.80 | 1.78 | 0.52 | 25-25 | 0.52 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 200 (0) | 36.51 | 0.12 | 36.52 ± 0.003 | 0.11 | 36.51 | 0.11 | 0.20 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 200 (0) | 31.70 | 1.60 | 31.82 ± 0.001 | 1.57 | 31.82 | 1.56 | 0.54 | 25-25 | 0.54 | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 200 (0) | 35.16 | 0.14 | 35.18 ± 0.002 | 0.16 | 35.18 | 0.16 | 0.30 | 25-25 | 0.30 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 333.64 | 82.43 | 337.07 ± 0.997 | 97.89 | 337.17 | 77.72 | 0.28 | 25-200 | 0.13 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 252.78 | 57.82 | 253.62 ± 0.354 | 64.17 | 253.47 | 58.19 | 0.25 | 25-200 | 0.02 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 342.48 | 79.81 | 347.44 ± 0.572 | 86.78 | 346.43 | 74.74 | 0.12 | 25-200 | 0.14 | written |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 248.93 | 68.99 | 250.57 ± 0.391 | 80.76 | 250.28 | 71.07 | 0.08 | 25-200 | 0.03 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 14.66 | 0.46 | 14.67 ± 0.001 | 0.46 | 14.67 | 0.46 | 0.31 | 25-25 | 0.31 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 18.26 | 0.25 | 18.26 ± 0.003 | 0.25 | 18.25 | 0.25 | 0.19 | 25-25 | 0.19 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 12.71 | 0.36 | 12.75 ± 0.000 | 0.38 | 12.75 | 0.38 | 0.28 | 25-25 | 0.28 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 16.98 | 0.18 | 17.00 ± 0.005 | 0.18 | 16.94 | 0.17 | 0.14 | 25-25 | 0.14 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 200 (0) | 14.01 | 0.45 | 13.99 ± 0.000 | 0.43 | 13.99 | 0.43 | 0.33 | 25-25 | 0.33 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 200 (0) | 17.10 | 0.22 | 17.10 ± 0.004 | 0.21 | 17.09 | 0.21 | 0.20 | 25-25 | 0.20 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 200 (0) | 13.65 | 0.37 | 13.68 ± 0.000 | 0.37 | 13.68 | 0.37 | 0.40 | 25-25 | 0.40 | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 200 (0) | 17.63 | 0.10 | 17.65 ± 0.000 | 0.11 | 17.64 | 0.11 | 0.13 | 25-25 | 0.14 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 22.21 | 1.84 | 22.28 ± 0.005 | 1.89 | 22.28 | 1.88 | 0.37 | 25-25 | 0.35 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 36.33 | 0.28 | 36.32 ± 0.006 | 0.29 | 36.30 | 0.25 | 0.12 | 25-25 | 0.08 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 27.67 | 2.90 | 27.30 ± 0.005 | 2.69 | 27.30 | 2.68 | 0.48 | 25-25 | 0.47 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 37.46 | 0.12 | 37.46 ± 0.005 | 0.13 | 37.47 | 0.07 | 0.22 | 25-25 | 0.19 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 200 (0) | 26.93 | 1.89 | 26.80 ± 0.005 | 1.86 | 26.80 | 1.86 | 0.49 | 25-25 | 0.49 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 200 (0) | 39.74 | 0.25 | 39.75 ± 0.005 | 0.24 | 39.74 | 0.24 | 0.26 | 25-25 | 0.26 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 200 (0) | 25.66 | 2.69 | 25.89 ± 0.004 | 2.70 | 25.88 | 2.70 | 0.50 | 25-25 | 0.50 | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 200 (0) | 35.93 | 0.10 | 35.93 ± 0.005 | 0.08 | 35.92 | 0.04 | 0.23 | 25-25 | 0.23 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 40.49 | 1.73 | 40.52 ± 0.002 | 1.89 | 40.51 | 1.90 | 0.43 | 25-25 | 0.44 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 50.37 | 0.77 | 50.29 ± 0.001 | 0.79 | 50.29 | 0.78 | 0.15 | 25-25 | 0.16 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 44.06 | 2.47 | 44.16 ± 0.001 | 2.74 | 44.16 | 2.74 | 0.52 | 25-25 | 0.52 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 45.28 | 0.47 | 45.32 ± 0.002 | 0.55 | 45.33 | 0.51 | 0.12 | 25-25 | 0.13 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 200 (0) | 44.28 | 1.77 | 44.07 ± 0.001 | 1.84 | 44.07 | 1.84 | 0.55 | 25-25 | 0.55 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 200 (0) | 53.21 | 0.51 | 53.21 ± 0.002 | 0.56 | 53.21 | 0.55 | 0.13 | 25-25 | 0.13 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 200 (0) | 42.78 | 2.89 | 43.07 ± 0.001 | 2.74 | 43.06 | 2.74 | 0.52 | 25-25 | 0.53 | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 200 (0) | 43.67 | 0.47 | 43.70 ± 0.002 | 0.45 | 43.71 | 0.42 | 0.12 | 25-25 | 0.12 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 200 (0) | 153.47 | 30.83 | 155.84 ± 0.095 | 34.45 | 155.85 | 31.66 | 0.06 | 25-25 | 0.06 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 200 (0) | 205.75 | 49.13 | 209.54 ± 0.158 | 55.00 | 209.56 | 50.34 | 0.49 | 25-25 | 0.42 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 200 (0) | 129.86 | 34.67 | 130.01 ± 0.266 | 32.75 | 129.58 | 29.07 | 0.14 | 25-25 | 0.12 | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 200 (0) | 156.52 | 54.74 | 156.72 ± 0.433 | 51.65 | 155.98 | 45.53 | 0.42 | 25-25 | 0.50 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 22.59 | 0.97 | 22.61 ± 0.001 | 1.02 | 22.60 | 1.02 | 0.10 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 20.10 | 0.58 | 20.12 ± 0.002 | 0.58 | 20.10 | 0.58 | 0.03 | 25-25 | 0.03 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 23.08 | 1.04 | 23.13 ± 0.001 | 1.02 | 23.13 | 1.01 | 0.09 | 25-25 | 0.09 | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 16.86 | 0.43 | 16.87 ± 0.002 | 0.42 | 16.86 | 0.43 | 0.03 | 25-25 | 0.04 | left out |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 29.53 | 1.47 | 29.57 ± 0.002 | 1.62 | 29.57 | 1.63 | 0.41 | 25-25 | 0.42 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 38.38 | 0.33 | 38.34 ± 0.002 | 0.33 | 38.35 | 0.32 | 0.14 | 25-25 | 0.14 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 34.30 | 2.15 | 34.39 ± 0.002 | 2.39 | 34.39 | 2.40 | 0.48 | 25-25 | 0.48 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 38.08 | 0.14 | 38.10 ± 0.003 | 0.16 | 38.12 | 0.15 | 0.18 | 25-25 | 0.18 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 200 (0) | 33.72 | 1.53 | 33.52 ± 0.002 | 1.59 | 33.52 | 1.59 | 0.54 | 25-25 | 0.54 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 200 (0) | 41.99 | 0.28 | 42.01 ± 0.002 | 0.27 | 42.01 | 0.27 | 0.23 | 25-25 | 0.23 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 200 (0) | 32.80 | 2.52 | 33.05 ± 0.002 | 2.40 | 33.05 | 2.39 | 0.51 | 25-25 | 0.52 | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 200 (0) | 36.90 | 0.14 | 36.90 ± 0.002 | 0.14 | 36.90 | 0.14 | 0.23 | 25-25 | 0.23 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 28.33 | 1.33 | 28.41 ± 0.003 | 1.42 | 28.40 | 1.42 | 0.41 | 25-25 | 0.40 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 41.49 | 0.29 | 41.46 ± 0.007 | 0.29 | 41.43 | 0.29 | 0.31 | 25-25 | 0.29 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 17.05 | 1.80 | 16.87 ± 0.001 | 1.93 | 16.87 | 1.93 | 0.64 | 25-25 | 0.63 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 26.83 | 0.20 | 26.84 ± 0.004 | 0.21 | 26.83 | 0.18 | 0.22 | 25-25 | 0.23 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 200 (0) | 25.59 | 1.38 | 25.65 ± 0.004 | 1.44 | 25.65 | 1.43 | 0.28 | 25-25 | 0.28 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 200 (0) | 39.52 | 0.19 | 39.51 ± 0.005 | 0.19 | 39.44 | 0.18 | 0.16 | 25-25 | 0.16 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 200 (0) | 18.55 | 1.90 | 18.36 ± 0.002 | 1.92 | 18.34 | 1.93 | 0.59 | 25-25 | 0.59 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 200 (0) | 28.39 | 0.26 | 28.44 ± 0.011 | 0.27 | 28.64 | 0.27 | 0.20 | 25-25 | 0.20 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 200 (0) | 22.07 | 1.35 | 22.05 ± 0.004 | 1.44 | 22.05 | 1.44 | 0.19 | 25-25 | 0.18 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 200 (0) | 37.27 | 0.29 | 37.29 ± 0.007 | 0.32 | 37.17 | 0.30 | 0.08 | 25-25 | 0.09 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 200 (0) | 19.72 | 1.75 | 19.65 ± 0.002 | 1.92 | 19.65 | 1.91 | 0.54 | 25-25 | 0.54 | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 200 (0) | 30.04 | 0.32 | 30.06 ± 0.004 | 0.34 | 30.04 | 0.31 | 0.19 | 25-25 | 0.19 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 42.65 | 3.44 | 42.65 ± 0.006 | 3.62 | 42.64 | 3.62 | 0.18 | 25-25 | 0.17 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 32.68 | 1.06 | 32.72 ± 0.005 | 1.06 | 32.79 | 1.05 | 0.05 | 25-25 | 0.04 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 44.58 | 3.38 | 44.72 ± 0.008 | 3.37 | 44.72 | 3.36 | 0.23 | 25-25 | 0.22 | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 26.59 | 0.69 | 26.60 ± 0.003 | 0.68 | 26.62 | 0.66 | 0.06 | 25-25 | 0.07 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 200 (0) | 204.66 | 34.03 | 206.90 ± 0.104 | 38.22 | 207.06 | 36.24 | 0.07 | 25-25 | 0.01 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 200 (0) | 281.98 | 54.51 | 285.59 ± 0.173 | 61.36 | 285.85 | 58.04 | 0.20 | 25-25 | 0.28 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 200 (0) | 199.53 | 47.70 | 201.78 ± 0.309 | 47.91 | 201.86 | 44.16 | 0.15 | 25-25 | 0.01 | written |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 200 (0) | 261.81 | 76.00 | 265.37 ± 0.503 | 76.39 | 265.49 | 70.21 | 0.17 | 25-25 | 0.25 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 57.46 | 3.08 | 57.54 ± 0.003 | 3.19 | 57.54 | 3.19 | 0.19 | 25-25 | 0.20 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 39.30 | 1.32 | 39.30 ± 0.001 | 1.38 | 39.30 | 1.38 | 0.04 | 25-25 | 0.05 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 58.37 | 2.96 | 58.53 ± 0.003 | 3.05 | 58.53 | 3.04 | 0.27 | 25-25 | 0.27 | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 31.37 | 0.94 | 31.36 ± 0.002 | 1.05 | 31.35 | 1.04 | 0.02 | 25-25 | 0.03 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 20.57 | 0.69 | 20.59 ± 0.001 | 0.71 | 20.60 | 0.71 | 0.11 | 25-25 | 0.11 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 16.20 | 0.33 | 16.19 ± 0.002 | 0.34 | 16.19 | 0.33 | 0.05 | 25-25 | 0.04 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 21.11 | 0.69 | 21.14 ± 0.001 | 0.71 | 21.14 | 0.71 | 0.11 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 14.14 | 0.24 | 14.13 ± 0.003 | 0.26 | 14.11 | 0.24 | 0.04 | 25-25 | 0.02 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 200 (0) | 38.19 | 1.88 | 38.30 ± 0.002 | 1.95 | 38.30 | 1.95 | 0.53 | 25-25 | 0.54 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 200 (0) | 50.93 | 0.50 | 50.97 ± 0.001 | 0.53 | 50.97 | 0.54 | 0.19 | 25-25 | 0.18 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 200 (0) | 33.57 | 2.21 | 33.60 ± 0.002 | 2.12 | 33.60 | 2.12 | 0.57 | 25-25 | 0.57 | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 200 (0) | 41.32 | 0.05 | 41.32 ± 0.002 | 0.05 | 41.32 | 0.04 | 0.21 | 25-25 | 0.21 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 200 (0) | 29.84 | 1.64 | 29.94 ± 0.002 | 1.70 | 29.94 | 1.70 | 0.50 | 25-25 | 0.50 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 200 (0) | 38.53 | 0.26 | 38.54 ± 0.002 | 0.27 | 38.55 | 0.28 | 0.28 | 25-25 | 0.28 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 200 (0) | 25.16 | 1.92 | 25.18 ± 0.002 | 1.84 | 25.18 | 1.84 | 0.59 | 25-25 | 0.59 | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 200 (0) | 33.87 | 0.06 | 33.88 ± 0.003 | 0.06 | 33.87 | 0.06 | 0.32 | 25-25 | 0.32 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 27.89 | 0.96 | 27.91 ± 0.001 | 1.00 | 27.91 | 0.99 | 0.11 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 23.62 | 0.69 | 23.62 ± 0.002 | 0.73 | 23.61 | 0.72 | 0.03 | 25-25 | 0.03 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 28.39 | 1.01 | 28.44 ± 0.001 | 1.05 | 28.43 | 1.04 | 0.12 | 25-25 | 0.13 | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 19.62 | 0.51 | 19.61 ± 0.002 | 0.56 | 19.59 | 0.54 | 0.05 | 25-25 | 0.05 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 13.06 | 0.39 | 13.09 ± 0.000 | 0.41 | 13.09 | 0.41 | 0.31 | 25-25 | 0.31 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 18.95 | 0.17 | 18.96 ± 0.001 | 0.19 | 18.97 | 0.18 | 0.15 | 25-25 | 0.17 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 11.80 | 0.47 | 11.81 ± 0.000 | 0.45 | 11.81 | 0.45 | 0.45 | 25-25 | 0.45 | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 16.61 | 0.09 | 16.61 ± 0.003 | 0.09 | 16.62 | 0.09 | 0.12 | 25-25 | 0.13 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 200 (0) | 15.23 | 0.37 | 15.25 ± 0.000 | 0.39 | 15.25 | 0.39 | 0.16 | 25-25 | 0.16 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 200 (0) | 20.43 | 0.22 | 20.44 ± 0.001 | 0.24 | 20.44 | 0.24 | 0.20 | 25-25 | 0.20 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 200 (0) | 14.01 | 0.39 | 14.03 ± 0.000 | 0.38 | 14.03 | 0.38 | 0.27 | 25-25 | 0.27 | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 200 (0) | 17.47 | 0.15 | 17.47 ± 0.002 | 0.15 | 17.48 | 0.15 | 0.19 | 25-25 | 0.21 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 200 (0) | 47.90 | 1.59 | 47.99 ± 0.001 | 1.66 | 47.99 | 1.66 | 0.49 | 25-25 | 0.49 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 200 (0) | 56.29 | 0.72 | 56.33 ± 0.001 | 0.77 | 56.33 | 0.76 | 0.25 | 25-25 | 0.25 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 200 (0) | 44.17 | 1.84 | 44.29 ± 0.000 | 1.77 | 44.29 | 1.77 | 0.52 | 25-25 | 0.52 | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 200 (0) | 43.20 | 0.38 | 43.22 ± 0.001 | 0.38 | 43.22 | 0.38 | 0.21 | 25-25 | 0.20 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 200 (0) | 17.06 | 0.76 | 17.06 ± 0.001 | 0.80 | 17.06 | 0.80 | 0.09 | 25-25 | 0.09 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 200 (0) | 14.47 | 0.29 | 14.48 ± 0.001 | 0.29 | 14.48 | 0.28 | 0.02 | 25-25 | 0.03 | left out |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 200 (0) | 17.71 | 0.78 | 17.75 ± 0.001 | 0.76 | 17.74 | 0.76 | 0.10 | 25-25 | 0.10 | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 200 (0) | 12.75 | 0.20 | 12.75 ± 0.001 | 0.20 | 12.75 | 0.19 | 0.04 | 25-25 | 0.04 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 200 (0) | 37.78 | 1.42 | 37.86 ± 0.001 | 1.47 | 37.86 | 1.47 | 0.55 | 25-25 | 0.55 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 200 (0) | 40.81 | 0.16 | 40.83 ± 0.001 | 0.17 | 40.84 | 0.16 | 0.23 | 25-25 | 0.23 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 200 (0) | 34.08 | 1.64 | 34.18 ± 0.001 | 1.57 | 34.18 | 1.57 | 0.56 | 25-25 | 0.56 | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 200 (0) | 34.81 | 0.04 | 34.82 ± 0.001 | 0.04 | 34.82 | 0.03 | 0.20 | 25-25 | 0.20 | written |

## Seed pair

Differences between the two seeds are shares of 15 % of the reference control-variate sigma; above 1 misses. Late is the late view's value at the reference point, so late minus mean differs between the seeds by the difference of their means.

| cell | corner | table | CV sigma | pair CV sigma | sigma share | late - CV mean | pair late - CV mean | mean share |
|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 39.27 | 39.34 | 0.01 | 211.17 | 210.54 | 0.11 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 60.67 | 60.66 | 0.00 | 331.66 | 330.65 | 0.11 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 28.13 | 28.01 | 0.03 | 111.36 | 111.25 | 0.03 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 41.56 | 41.41 | 0.02 | 170.56 | 170.49 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 38.49 | 38.27 | 0.04 | 206.21 | 205.52 | 0.12 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 58.23 | 58.05 | 0.02 | 317.44 | 316.37 | 0.12 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 28.62 | 28.59 | 0.01 | 118.16 | 118.09 | 0.02 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 41.55 | 41.40 | 0.02 | 170.56 | 170.49 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 1.91 | 1.91 | 0.02 | 5.64 | 5.64 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.94 | 0.94 | 0.01 | 2.98 | 2.98 | 0.02 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 2.58 | 2.58 | 0.01 | 7.83 | 7.83 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.06 | 0.07 | 0.29 | 0.31 | 0.31 | 0.11 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 1.99 | 1.99 | 0.01 | 5.97 | 5.98 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.96 | 0.96 | 0.01 | 3.13 | 3.13 | 0.00 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 2.59 | 2.59 | 0.00 | 7.86 | 7.86 | 0.00 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.11 | 0.11 | 0.16 | 0.48 | 0.48 | 0.02 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 2.07 | 2.05 | 0.04 | 6.19 | 6.20 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 1.04 | 1.04 | 0.00 | 3.36 | 3.35 | 0.02 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 2.60 | 2.60 | 0.00 | 7.91 | 7.91 | 0.00 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 0.16 | 0.16 | 0.09 | 0.65 | 0.65 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 1.65 | 1.65 | 0.02 | 4.95 | 4.96 | 0.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.50 | 0.50 | 0.02 | 1.55 | 1.55 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 2.25 | 2.24 | 0.01 | 6.83 | 6.83 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.05 | 0.06 | 0.30 | 0.36 | 0.37 | 0.65 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 1.69 | 1.69 | 0.01 | 5.06 | 5.06 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.43 | 0.43 | 0.04 | 1.38 | 1.38 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 2.25 | 2.25 | 0.00 | 6.86 | 6.86 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.11 | 0.10 | 0.24 | 0.53 | 0.53 | 0.06 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 1.72 | 1.71 | 0.05 | 5.15 | 5.16 | 0.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 0.47 | 0.48 | 0.02 | 1.50 | 1.50 | 0.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 2.26 | 2.26 | 0.00 | 6.90 | 6.90 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 0.16 | 0.16 | 0.08 | 0.71 | 0.72 | 0.14 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 42.44 | 42.48 | 0.01 | 203.25 | 203.36 | 0.02 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 65.67 | 65.71 | 0.00 | 318.06 | 318.24 | 0.02 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 41.20 | 41.10 | 0.02 | 158.87 | 158.84 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 61.58 | 61.52 | 0.01 | 240.21 | 240.13 | 0.01 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 41.84 | 41.74 | 0.02 | 199.98 | 199.71 | 0.04 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 63.54 | 63.45 | 0.01 | 307.22 | 306.80 | 0.04 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 42.15 | 42.08 | 0.01 | 163.76 | 163.72 | 0.01 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 61.58 | 61.51 | 0.01 | 240.21 | 240.13 | 0.01 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 76.76 | 76.19 | 0.05 | 494.08 | 492.98 | 0.09 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 58.61 | 57.73 | 0.10 | 305.45 | 305.27 | 0.02 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 75.74 | 73.75 | 0.18 | 422.71 | 420.97 | 0.15 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 56.99 | 56.98 | 0.00 | 330.49 | 330.43 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 39.06 | 39.02 | 0.01 | 141.19 | 141.08 | 0.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 57.00 | 57.04 | 0.00 | 202.61 | 202.35 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 39.50 | 39.33 | 0.03 | 233.74 | 233.73 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 59.08 | 58.94 | 0.02 | 357.10 | 357.08 | 0.00 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 38.61 | 38.65 | 0.01 | 134.97 | 134.80 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 57.00 | 57.04 | 0.00 | 202.61 | 202.35 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 40.56 | 40.69 | 0.02 | 241.32 | 241.06 | 0.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 61.58 | 61.69 | 0.01 | 373.60 | 373.20 | 0.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 38.25 | 38.25 | 0.00 | 132.90 | 132.76 | 0.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 57.00 | 57.04 | 0.00 | 202.61 | 202.35 | 0.03 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 42.42 | 42.37 | 0.01 | 253.16 | 252.85 | 0.05 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 63.79 | 63.76 | 0.00 | 388.25 | 387.75 | 0.05 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 51.65 | 51.84 | 0.02 | 208.42 | 208.90 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 81.28 | 81.53 | 0.02 | 341.16 | 341.94 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 127.28 | 129.74 | 0.13 | 981.61 | 995.42 | 0.72 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 207.26 | 209.46 | 0.07 | 1600.89 | 1623.64 | 0.73 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 52.97 | 53.34 | 0.05 | 223.74 | 224.23 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 81.27 | 81.53 | 0.02 | 341.16 | 341.94 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 127.74 | 128.07 | 0.02 | 982.02 | 982.89 | 0.05 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 201.84 | 202.09 | 0.01 | 1565.02 | 1566.48 | 0.05 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 2.57 | 2.58 | 0.02 | 7.71 | 7.72 | 0.02 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 1.26 | 1.26 | 0.01 | 4.40 | 4.41 | 0.03 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 3.70 | 3.70 | 0.01 | 11.62 | 11.64 | 0.02 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 1.00 | 1.02 | 0.12 | 4.98 | 5.00 | 0.08 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 2.47 | 2.48 | 0.01 | 7.39 | 7.40 | 0.02 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 1.07 | 1.07 | 0.00 | 3.62 | 3.61 | 0.04 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 3.70 | 3.70 | 0.01 | 11.46 | 11.47 | 0.01 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.90 | 0.90 | 0.02 | 4.51 | 4.51 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 2.31 | 2.32 | 0.02 | 7.07 | 7.08 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.45 | 0.45 | 0.00 | 1.80 | 1.80 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 2.12 | 2.12 | 0.00 | 6.40 | 6.40 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.33 | 0.33 | 0.01 | 1.20 | 1.20 | 0.06 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 2.31 | 2.30 | 0.03 | 7.07 | 7.06 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 0.37 | 0.37 | 0.00 | 1.50 | 1.50 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 2.07 | 2.08 | 0.02 | 6.28 | 6.27 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 0.26 | 0.26 | 0.05 | 0.82 | 0.83 | 0.20 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 2.01 | 2.01 | 0.00 | 6.07 | 6.07 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.71 | 0.72 | 0.01 | 2.70 | 2.70 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 1.81 | 1.81 | 0.00 | 5.44 | 5.44 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.57 | 0.57 | 0.01 | 2.05 | 2.05 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 2.01 | 2.01 | 0.01 | 6.08 | 6.08 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 0.61 | 0.62 | 0.06 | 2.34 | 2.34 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 1.77 | 1.77 | 0.00 | 5.33 | 5.33 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 0.35 | 0.35 | 0.07 | 1.20 | 1.20 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 2.27 | 2.27 | 0.01 | 7.02 | 7.03 | 0.00 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 1.79 | 1.79 | 0.01 | 6.02 | 6.03 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 3.47 | 3.47 | 0.00 | 11.83 | 11.83 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 2.12 | 2.13 | 0.02 | 8.86 | 8.85 | 0.04 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 2.25 | 2.25 | 0.01 | 7.18 | 7.18 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 1.52 | 1.52 | 0.01 | 5.05 | 5.05 | 0.02 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 3.38 | 3.38 | 0.01 | 11.50 | 11.50 | 0.00 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 1.95 | 1.95 | 0.02 | 8.22 | 8.23 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.68 | 0.68 | 0.00 | 2.20 | 2.20 | 0.00 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.48 | 0.48 | 0.03 | 1.72 | 1.72 | 0.03 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.53 | 0.53 | 0.01 | 1.61 | 1.61 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.27 | 0.27 | 0.02 | 0.91 | 0.91 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.64 | 0.64 | 0.02 | 2.08 | 2.08 | 0.00 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.42 | 0.42 | 0.03 | 1.53 | 1.53 | 0.03 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.52 | 0.52 | 0.01 | 1.65 | 1.65 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.19 | 0.19 | 0.02 | 0.64 | 0.64 | 0.06 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 59.73 | 59.82 | 0.01 | 228.14 | 227.57 | 0.06 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 89.28 | 89.48 | 0.01 | 352.97 | 352.24 | 0.05 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 169.51 | 169.06 | 0.02 | 1110.91 | 1107.68 | 0.13 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 267.95 | 267.86 | 0.00 | 1794.42 | 1789.24 | 0.13 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 60.77 | 60.77 | 0.00 | 238.73 | 238.21 | 0.06 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 89.15 | 89.26 | 0.01 | 352.81 | 351.98 | 0.06 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 166.13 | 166.35 | 0.01 | 1090.38 | 1093.01 | 0.11 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 259.70 | 259.80 | 0.00 | 1734.18 | 1738.42 | 0.11 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 2.21 | 2.21 | 0.02 | 6.61 | 6.61 | 0.02 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.55 | 0.54 | 0.06 | 1.89 | 1.89 | 0.00 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 3.21 | 3.21 | 0.00 | 9.90 | 9.91 | 0.01 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.22 | 0.22 | 0.20 | 1.24 | 1.25 | 0.21 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 2.15 | 2.16 | 0.01 | 6.49 | 6.50 | 0.02 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.47 | 0.48 | 0.04 | 1.54 | 1.54 | 0.05 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 3.22 | 3.21 | 0.02 | 9.89 | 9.90 | 0.01 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.17 | 0.17 | 0.09 | 0.98 | 0.98 | 0.14 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.50 | 0.50 | 0.01 | 1.54 | 1.54 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.19 | 0.19 | 0.06 | 0.68 | 0.67 | 0.07 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.46 | 0.46 | 0.01 | 1.38 | 1.38 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.11 | 0.11 | 0.01 | 0.39 | 0.38 | 0.36 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.50 | 0.50 | 0.02 | 1.49 | 1.49 | 0.00 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.16 | 0.16 | 0.06 | 0.58 | 0.58 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 0.45 | 0.45 | 0.02 | 1.33 | 1.33 | 0.01 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.07 | 0.07 | 0.11 | 0.21 | 0.22 | 0.31 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 1.78 | 1.79 | 0.00 | 5.41 | 5.41 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.16 | 0.16 | 0.02 | 0.52 | 0.52 | 0.05 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 1.59 | 1.59 | 0.00 | 4.79 | 4.79 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.19 | 0.19 | 0.02 | 0.70 | 0.70 | 0.01 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 1.78 | 1.78 | 0.01 | 5.40 | 5.40 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 0.11 | 0.12 | 0.29 | 0.27 | 0.26 | 0.09 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 1.57 | 1.57 | 0.00 | 4.72 | 4.72 | 0.00 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 0.16 | 0.16 | 0.03 | 0.49 | 0.49 | 0.04 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 97.89 | 97.49 | 0.03 | 578.89 | 574.88 | 0.27 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 64.17 | 64.00 | 0.02 | 297.99 | 296.58 | 0.15 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 86.78 | 86.47 | 0.02 | 387.37 | 388.41 | 0.08 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 80.76 | 80.66 | 0.01 | 421.87 | 421.92 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.46 | 0.46 | 0.00 | 1.45 | 1.45 | 0.01 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.25 | 0.25 | 0.01 | 0.89 | 0.89 | 0.15 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.38 | 0.38 | 0.00 | 1.14 | 1.14 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.18 | 0.17 | 0.12 | 0.59 | 0.60 | 0.21 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 0.43 | 0.43 | 0.01 | 1.36 | 1.36 | 0.00 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 0.21 | 0.21 | 0.01 | 0.77 | 0.77 | 0.11 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 0.37 | 0.37 | 0.00 | 1.15 | 1.15 | 0.01 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 0.11 | 0.11 | 0.06 | 0.37 | 0.37 | 0.01 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 1.89 | 1.90 | 0.01 | 5.61 | 5.62 | 0.02 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.29 | 0.28 | 0.27 | 1.11 | 1.11 | 0.10 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 2.69 | 2.69 | 0.01 | 8.34 | 8.34 | 0.01 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.13 | 0.13 | 0.17 | 0.86 | 0.86 | 0.22 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 1.86 | 1.86 | 0.01 | 5.54 | 5.55 | 0.02 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.24 | 0.25 | 0.05 | 0.93 | 0.93 | 0.11 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 2.70 | 2.69 | 0.02 | 8.35 | 8.35 | 0.01 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.08 | 0.09 | 0.55 | 0.54 | 0.54 | 0.37 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 1.89 | 1.90 | 0.03 | 5.70 | 5.70 | 0.01 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.79 | 0.79 | 0.02 | 2.70 | 2.70 | 0.03 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 2.74 | 2.74 | 0.01 | 8.32 | 8.32 | 0.00 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.55 | 0.55 | 0.01 | 2.46 | 2.46 | 0.03 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 1.84 | 1.84 | 0.00 | 5.54 | 5.54 | 0.00 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 0.56 | 0.56 | 0.01 | 1.86 | 1.86 | 0.01 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 2.74 | 2.74 | 0.01 | 8.29 | 8.29 | 0.00 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 0.45 | 0.46 | 0.11 | 2.13 | 2.13 | 0.03 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 34.45 | 34.40 | 0.01 | 165.67 | 165.45 | 0.04 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 55.00 | 54.95 | 0.01 | 268.15 | 267.77 | 0.05 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 32.75 | 32.85 | 0.02 | 171.94 | 172.45 | 0.10 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 51.65 | 51.71 | 0.01 | 275.79 | 276.64 | 0.11 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 1.02 | 1.02 | 0.00 | 3.18 | 3.18 | 0.00 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.58 | 0.58 | 0.02 | 2.01 | 2.00 | 0.03 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 1.02 | 1.01 | 0.04 | 3.24 | 3.24 | 0.01 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.42 | 0.41 | 0.05 | 1.47 | 1.47 | 0.00 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 1.62 | 1.64 | 0.06 | 4.91 | 4.92 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.33 | 0.32 | 0.01 | 1.11 | 1.11 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 2.39 | 2.40 | 0.01 | 7.31 | 7.31 | 0.00 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.16 | 0.16 | 0.03 | 0.46 | 0.47 | 0.10 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 1.59 | 1.59 | 0.00 | 4.81 | 4.81 | 0.01 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 0.27 | 0.28 | 0.16 | 0.80 | 0.80 | 0.04 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 2.40 | 2.39 | 0.02 | 7.29 | 7.29 | 0.00 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 0.14 | 0.13 | 0.02 | 0.29 | 0.29 | 0.21 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 1.42 | 1.42 | 0.01 | 4.21 | 4.22 | 0.03 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.29 | 0.29 | 0.01 | 1.03 | 1.04 | 0.06 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 1.93 | 1.93 | 0.01 | 5.85 | 5.85 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.21 | 0.21 | 0.03 | 0.90 | 0.91 | 0.05 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 1.44 | 1.43 | 0.00 | 4.24 | 4.24 | 0.00 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 0.19 | 0.20 | 0.16 | 0.61 | 0.60 | 0.25 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 1.92 | 1.92 | 0.00 | 5.85 | 5.85 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 0.27 | 0.27 | 0.00 | 1.08 | 1.10 | 0.56 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 1.44 | 1.44 | 0.04 | 4.27 | 4.27 | 0.02 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 0.32 | 0.32 | 0.00 | 1.24 | 1.23 | 0.16 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 1.92 | 1.92 | 0.00 | 5.84 | 5.85 | 0.01 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 0.34 | 0.34 | 0.10 | 1.35 | 1.35 | 0.07 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 3.62 | 3.63 | 0.02 | 11.06 | 11.06 | 0.00 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 1.06 | 1.05 | 0.01 | 3.75 | 3.76 | 0.08 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 3.37 | 3.34 | 0.04 | 10.23 | 10.23 | 0.00 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.68 | 0.69 | 0.03 | 2.56 | 2.56 | 0.08 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 38.22 | 38.21 | 0.00 | 168.03 | 167.86 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 61.36 | 61.35 | 0.00 | 272.13 | 271.85 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 47.91 | 47.93 | 0.00 | 230.44 | 230.25 | 0.03 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 76.39 | 76.40 | 0.00 | 369.90 | 369.59 | 0.03 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 3.19 | 3.20 | 0.01 | 9.69 | 9.69 | 0.00 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 1.38 | 1.39 | 0.01 | 4.76 | 4.76 | 0.00 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 3.05 | 3.04 | 0.01 | 9.33 | 9.33 | 0.01 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 1.05 | 1.05 | 0.00 | 3.73 | 3.73 | 0.00 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.71 | 0.71 | 0.01 | 2.21 | 2.21 | 0.01 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.34 | 0.35 | 0.05 | 1.17 | 1.17 | 0.00 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.71 | 0.71 | 0.00 | 2.20 | 2.20 | 0.00 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.26 | 0.26 | 0.02 | 0.90 | 0.89 | 0.14 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 1.95 | 1.95 | 0.00 | 5.93 | 5.92 | 0.01 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 0.53 | 0.53 | 0.01 | 1.89 | 1.89 | 0.02 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 2.12 | 2.12 | 0.01 | 6.43 | 6.43 | 0.01 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 0.05 | 0.05 | 0.18 | 0.14 | 0.14 | 0.30 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 1.70 | 1.70 | 0.00 | 5.16 | 5.16 | 0.02 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.27 | 0.27 | 0.01 | 0.83 | 0.82 | 0.06 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 1.84 | 1.84 | 0.01 | 5.61 | 5.61 | 0.01 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.06 | 0.06 | 0.09 | 0.27 | 0.27 | 0.38 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 1.00 | 1.00 | 0.00 | 3.20 | 3.20 | 0.00 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.73 | 0.72 | 0.02 | 2.48 | 2.47 | 0.04 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 1.05 | 1.05 | 0.00 | 3.40 | 3.40 | 0.01 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.56 | 0.56 | 0.01 | 1.90 | 1.90 | 0.03 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.41 | 0.41 | 0.00 | 1.28 | 1.28 | 0.01 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.19 | 0.19 | 0.00 | 0.62 | 0.62 | 0.04 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.45 | 0.45 | 0.00 | 1.34 | 1.34 | 0.01 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.09 | 0.09 | 0.02 | 0.34 | 0.33 | 0.53 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 0.39 | 0.39 | 0.00 | 1.21 | 1.21 | 0.00 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 0.24 | 0.24 | 0.01 | 0.83 | 0.83 | 0.01 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 0.38 | 0.38 | 0.01 | 1.19 | 1.19 | 0.00 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 0.15 | 0.15 | 0.05 | 0.53 | 0.53 | 0.07 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 1.66 | 1.65 | 0.01 | 5.01 | 5.01 | 0.00 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 0.77 | 0.77 | 0.02 | 2.76 | 2.76 | 0.00 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 1.77 | 1.77 | 0.01 | 5.32 | 5.32 | 0.00 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 0.38 | 0.38 | 0.01 | 1.54 | 1.53 | 0.01 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 0.80 | 0.80 | 0.00 | 2.44 | 2.44 | 0.00 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 0.29 | 0.29 | 0.00 | 1.00 | 1.00 | 0.00 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 0.76 | 0.76 | 0.04 | 2.35 | 2.35 | 0.00 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 0.20 | 0.20 | 0.00 | 0.70 | 0.70 | 0.02 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 1.47 | 1.47 | 0.01 | 4.45 | 4.45 | 0.00 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 0.17 | 0.17 | 0.11 | 0.63 | 0.63 | 0.08 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 1.57 | 1.58 | 0.01 | 4.75 | 4.75 | 0.00 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 0.04 | 0.04 | 0.07 | 0.06 | 0.06 | 0.08 |

The largest seed-pair difference of the cell sigma is 0.55 of 15 % of sigma (NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition).
The largest seed-pair difference of the late minus mean is 0.73 of 15 % of sigma (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition).

## Tails at the pair corners

The lower and upper points are the weighted 3-sigma points of the importance-sampled dies of the pair seed, given with their distance from its control-variate mean. The early and late errors compare those distances with the distances of the written early and late entries from the mean at the reference point, as shares of 0.15 of the reference sigma; above 1 misses. The effective count is the lesser of the two sides.

| cell | corner | table | pair CV mean | lower | mean - lower | upper | upper - mean | early error | late error | effective count |
|---|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 143.92 | 75.98 | 67.94 | 354.15 | 210.22 | 0.15 | 0.19 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 182.33 | 82.64 | 99.69 | 512.65 | 330.32 | 0.14 | 0.18 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 146.52 | 89.38 | 57.15 | 343.00 | 196.48 | 0.18 | 20.17 | 4.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 174.28 | 93.51 | 80.77 | 459.93 | 285.64 | 0.24 | 18.46 | 4.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 141.84 | 75.45 | 66.40 | 346.89 | 205.05 | 0.13 | 0.20 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 175.45 | 79.61 | 95.85 | 490.85 | 315.40 | 0.13 | 0.23 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 144.20 | 86.02 | 58.19 | 271.60 | 127.40 | 0.08 | 2.15 | 3.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 174.28 | 93.94 | 80.34 | 368.24 | 193.96 | 0.23 | 3.75 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 46.68 | 40.99 | 5.69 | 52.38 | 5.70 | 0.20 | 0.21 | 8.7 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 73.40 | 70.71 | 2.69 | 76.46 | 3.06 | 0.06 | 0.53 | 8.7 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 31.56 | 23.91 | 7.65 | 39.39 | 7.83 | 0.02 | 0.01 | 3.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.43 | 37.32 | 0.10 | 37.74 | 0.32 | 7.51 | 1.02 | 3.6 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 44.34 | 38.47 | 5.87 | 50.39 | 6.05 | 0.33 | 0.27 | 8.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 71.73 | 69.17 | 2.57 | 74.94 | 3.20 | 0.63 | 0.52 | 8.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 32.76 | 25.10 | 7.66 | 40.64 | 7.88 | 0.03 | 0.06 | 2.1 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 39.31 | 39.14 | 0.16 | 39.80 | 0.49 | 2.93 | 1.21 | 2.1 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | 41.73 | 35.67 | 6.07 | 48.00 | 6.27 | 0.35 | 0.26 | 11.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 69.72 | 67.00 | 2.72 | 73.16 | 3.44 | 0.93 | 0.54 | 11.3 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | 33.83 | 26.12 | 7.71 | 41.74 | 7.91 | 0.00 | 0.00 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 41.10 | 40.74 | 0.36 | 41.76 | 0.66 | 6.13 | 0.80 | 3.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 35.88 | 30.93 | 4.95 | 40.86 | 4.98 | 0.11 | 0.11 | 6.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 51.70 | 50.32 | 1.38 | 53.30 | 1.60 | 0.92 | 0.74 | 6.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 23.43 | 16.79 | 6.64 | 30.26 | 6.83 | 0.03 | 0.01 | 3.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 30.84 | 30.96 | -0.12 | 31.19 | 0.36 | 23.24 | 0.56 | 3.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 33.21 | 28.20 | 5.01 | 38.37 | 5.16 | 0.21 | 0.38 | 5.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 49.76 | 48.58 | 1.18 | 51.17 | 1.41 | 0.20 | 0.44 | 5.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 24.76 | 18.12 | 6.64 | 31.64 | 6.88 | 0.04 | 0.09 | 3.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.35 | 32.19 | 0.15 | 32.87 | 0.52 | 3.89 | 0.26 | 3.3 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 29.97 | 25.07 | 4.89 | 35.29 | 5.33 | 1.01 | 0.69 | 10.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 47.56 | 46.30 | 1.26 | 49.19 | 1.62 | 0.91 | 1.95 | 10.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 25.92 | 19.29 | 6.63 | 32.82 | 6.90 | 0.11 | 0.01 | 3.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.87 | 33.55 | 0.33 | 34.60 | 0.72 | 2.55 | 0.46 | 3.5 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 187.11 | 106.57 | 80.54 | 390.02 | 202.91 | 0.03 | 0.10 | 4.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 243.37 | 120.84 | 122.52 | 561.14 | 317.78 | 0.03 | 0.08 | 4.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 235.33 | 147.72 | 87.61 | 410.81 | 175.48 | 0.20 | 2.69 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 298.49 | 171.83 | 126.65 | 560.93 | 262.44 | 0.52 | 2.41 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 186.25 | 106.11 | 80.13 | 385.21 | 198.97 | 0.12 | 0.21 | 5.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 237.14 | 117.69 | 119.44 | 543.27 | 306.13 | 0.11 | 0.16 | 5.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 234.12 | 145.31 | 88.80 | 407.46 | 173.34 | 0.32 | 1.52 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 298.49 | 170.31 | 128.18 | 555.92 | 257.43 | 0.36 | 1.86 | 2.7 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 232.72 | 119.24 | 113.48 | 677.39 | 444.67 | 0.13 | 4.48 | 2.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 185.17 | 86.71 | 98.46 | 509.07 | 323.90 | 0.09 | 2.10 | 2.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 238.25 | 114.94 | 123.31 | 641.25 | 403.00 | 0.31 | 1.81 | 1.6 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 154.32 | 65.11 | 89.21 | 493.37 | 339.06 | 0.29 | 1.00 | 1.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 256.81 | 169.75 | 87.06 | 412.44 | 155.62 | 0.50 | 2.46 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 370.56 | 243.73 | 126.83 | 596.12 | 225.56 | 0.41 | 2.68 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 123.75 | 63.29 | 60.46 | 357.17 | 233.43 | 0.10 | 0.15 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 138.65 | 55.36 | 83.29 | 495.54 | 356.88 | 0.11 | 0.13 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 264.06 | 176.98 | 87.07 | 415.20 | 151.15 | 0.47 | 2.79 | 10.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 370.56 | 243.60 | 126.96 | 594.25 | 223.70 | 0.39 | 2.47 | 10.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 126.31 | 63.83 | 62.48 | 366.97 | 240.66 | 0.16 | 0.22 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 144.65 | 57.44 | 87.21 | 517.69 | 373.04 | 0.17 | 0.19 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 267.94 | 181.80 | 86.14 | 425.41 | 157.48 | 0.56 | 4.28 | 10.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 370.56 | 244.32 | 126.23 | 608.29 | 237.74 | 0.48 | 4.11 | 10.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 128.69 | 64.36 | 64.34 | 381.57 | 252.88 | 0.09 | 0.07 | 2.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 148.28 | 58.94 | 89.34 | 536.03 | 387.75 | 0.08 | 0.08 | 2.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 237.76 | 135.01 | 102.76 | 463.98 | 226.22 | 0.23 | 2.30 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 341.67 | 185.14 | 156.52 | 721.06 | 379.39 | 0.30 | 3.14 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 211.93 | 71.15 | 140.78 | 1200.89 | 988.97 | 0.72 | 0.65 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 293.51 | 78.85 | 214.66 | 1909.62 | 1616.11 | 0.72 | 0.49 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 237.15 | 132.13 | 105.03 | 484.35 | 247.20 | 0.22 | 2.95 | 3.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 341.67 | 185.10 | 156.57 | 720.75 | 379.08 | 0.30 | 3.11 | 3.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 207.93 | 71.13 | 136.81 | 1185.23 | 977.30 | 0.04 | 0.25 | 1.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 280.78 | 76.53 | 204.24 | 1842.38 | 1561.60 | 0.04 | 0.11 | 1.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 40.89 | 33.24 | 7.65 | 48.64 | 7.75 | 0.05 | 0.11 | 4.3 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 65.66 | 62.51 | 3.15 | 70.05 | 4.39 | 0.76 | 0.26 | 4.3 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 45.08 | 34.34 | 10.74 | 56.70 | 11.62 | 0.19 | 0.02 | 4.5 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 55.05 | 53.49 | 1.56 | 59.96 | 4.92 | 1.47 | 1.09 | 4.5 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 45.22 | 37.90 | 7.32 | 52.76 | 7.54 | 0.28 | 0.39 | 3.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 68.16 | 65.30 | 2.86 | 71.96 | 3.80 | 0.27 | 1.18 | 3.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 44.12 | 33.28 | 10.84 | 55.61 | 11.49 | 0.03 | 0.05 | 1.7 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 52.50 | 51.23 | 1.27 | 56.98 | 4.48 | 0.27 | 0.34 | 1.7 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 36.41 | 29.59 | 6.82 | 43.49 | 7.08 | 0.02 | 0.03 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 46.63 | 45.75 | 0.87 | 48.44 | 1.81 | 0.77 | 0.33 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 26.31 | 20.08 | 6.23 | 32.75 | 6.44 | 0.31 | 0.12 | 2.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 37.97 | 37.21 | 0.76 | 39.19 | 1.22 | 0.51 | 0.38 | 2.5 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 34.94 | 28.17 | 6.77 | 42.00 | 7.06 | 0.11 | 0.01 | 5.9 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 44.84 | 44.06 | 0.78 | 46.36 | 1.52 | 0.96 | 0.95 | 5.9 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 30.63 | 24.46 | 6.16 | 36.91 | 6.28 | 0.03 | 0.03 | 3.4 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 41.81 | 41.10 | 0.71 | 42.66 | 0.85 | 0.50 | 0.94 | 3.4 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 45.49 | 39.52 | 5.97 | 51.56 | 6.07 | 0.05 | 0.01 | 4.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 50.59 | 48.85 | 1.75 | 53.30 | 2.70 | 0.37 | 0.12 | 4.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 38.62 | 33.21 | 5.41 | 44.09 | 5.47 | 0.04 | 0.11 | 2.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 40.85 | 39.43 | 1.42 | 42.90 | 2.05 | 0.23 | 0.21 | 2.0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 44.15 | 38.16 | 5.98 | 50.23 | 6.08 | 0.02 | 0.01 | 4.9 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 48.73 | 47.22 | 1.51 | 51.07 | 2.34 | 0.86 | 0.07 | 4.9 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 42.07 | 36.78 | 5.29 | 47.43 | 5.36 | 0.01 | 0.10 | 5.6 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 44.33 | 43.41 | 0.92 | 45.52 | 1.19 | 0.55 | 0.21 | 5.6 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 54.59 | 47.91 | 6.68 | 61.68 | 7.09 | 0.08 | 0.22 | 1.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 76.56 | 71.87 | 4.69 | 82.58 | 6.02 | 0.27 | 0.02 | 1.7 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 56.26 | 46.72 | 9.54 | 68.07 | 11.81 | 0.00 | 0.04 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 60.71 | 56.23 | 4.49 | 69.55 | 8.83 | 0.09 | 0.09 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 57.40 | 51.02 | 6.38 | 64.62 | 7.23 | 0.13 | 0.13 | 1.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 78.47 | 74.47 | 4.00 | 83.67 | 5.20 | 0.34 | 0.67 | 1.4 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 55.28 | 45.88 | 9.40 | 66.78 | 11.50 | 0.01 | 0.01 | 2.2 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 58.01 | 53.95 | 4.06 | 66.23 | 8.22 | 0.10 | 0.07 | 2.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 16.05 | 14.16 | 1.89 | 18.25 | 2.20 | 0.01 | 0.01 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 22.42 | 21.23 | 1.19 | 24.13 | 1.71 | 0.12 | 0.27 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 13.32 | 11.73 | 1.59 | 14.95 | 1.62 | 0.08 | 0.21 | 8.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 19.76 | 19.08 | 0.68 | 20.72 | 0.95 | 0.45 | 1.02 | 8.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 15.39 | 13.59 | 1.80 | 17.48 | 2.08 | 0.04 | 0.06 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 20.92 | 19.87 | 1.05 | 22.44 | 1.53 | 0.15 | 0.17 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 14.32 | 12.83 | 1.49 | 15.98 | 1.65 | 0.03 | 0.08 | 2.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 20.37 | 19.88 | 0.49 | 21.02 | 0.65 | 0.14 | 0.50 | 2.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 428.18 | 297.83 | 130.35 | 684.43 | 256.25 | 0.21 | 3.14 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 465.47 | 276.73 | 188.74 | 849.35 | 383.88 | 0.05 | 2.31 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 445.87 | 221.01 | 224.87 | 1545.83 | 1099.96 | 0.15 | 0.45 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 472.37 | 150.86 | 321.50 | 2256.89 | 1784.52 | 0.16 | 0.27 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 425.15 | 293.59 | 131.56 | 677.93 | 252.77 | 0.28 | 1.54 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | 465.64 | 282.97 | 182.66 | 845.09 | 379.45 | 0.19 | 1.99 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | 439.44 | 220.59 | 218.85 | 1530.45 | 1091.01 | 0.10 | 0.10 | 2.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | 455.04 | 146.64 | 308.40 | 2192.77 | 1737.73 | 0.10 | 0.09 | 2.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 30.34 | 23.89 | 6.46 | 36.99 | 6.65 | 0.39 | 0.13 | 2.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 45.80 | 44.47 | 1.33 | 47.75 | 1.95 | 0.64 | 0.71 | 2.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 35.09 | 25.78 | 9.30 | 45.00 | 9.91 | 0.10 | 0.01 | 1.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 43.66 | 43.52 | 0.15 | 44.90 | 1.24 | 1.85 | 0.22 | 1.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 34.80 | 28.40 | 6.40 | 41.36 | 6.56 | 0.24 | 0.22 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 48.89 | 47.62 | 1.27 | 50.41 | 1.52 | 0.25 | 0.23 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 33.90 | 24.51 | 9.39 | 43.81 | 9.91 | 0.03 | 0.04 | 1.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 42.03 | 41.90 | 0.14 | 42.99 | 0.96 | 0.52 | 1.08 | 1.2 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 12.64 | 11.15 | 1.49 | 14.18 | 1.54 | 0.11 | 0.05 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 17.25 | 16.80 | 0.45 | 17.95 | 0.70 | 0.49 | 1.84 | 1.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 9.90 | 8.54 | 1.36 | 11.29 | 1.39 | 0.03 | 0.15 | 6.6 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 15.87 | 15.59 | 0.28 | 16.27 | 0.41 | 1.00 | 1.15 | 6.6 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 12.00 | 10.52 | 1.49 | 13.49 | 1.49 | 0.07 | 0.08 | 5.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 15.98 | 15.61 | 0.37 | 16.56 | 0.58 | 0.75 | 0.98 | 5.5 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 11.27 | 9.96 | 1.31 | 12.61 | 1.34 | 0.21 | 0.01 | 2.1 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 16.73 | 16.56 | 0.17 | 16.95 | 0.22 | 0.47 | 1.00 | 2.1 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 36.27 | 30.98 | 5.29 | 41.67 | 5.41 | 0.03 | 0.01 | 3.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 37.50 | 36.97 | 0.53 | 38.02 | 0.52 | 0.44 | 0.09 | 3.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 28.30 | 23.55 | 4.75 | 33.09 | 4.79 | 0.00 | 0.03 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 30.86 | 30.40 | 0.46 | 31.58 | 0.71 | 0.84 | 0.88 | 2.7 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 34.80 | 29.52 | 5.28 | 40.20 | 5.40 | 0.02 | 0.01 | 3.9 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 36.52 | 36.05 | 0.47 | 36.79 | 0.27 | 2.02 | 0.32 | 3.9 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 31.82 | 27.16 | 4.66 | 36.56 | 4.73 | 0.01 | 0.06 | 2.8 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 35.18 | 34.71 | 0.47 | 35.67 | 0.49 | 2.00 | 0.06 | 2.8 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 341.07 | 179.69 | 161.38 | 990.85 | 649.78 | 0.38 | 4.84 | 4.3 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 255.02 | 132.22 | 122.80 | 563.66 | 308.63 | 0.01 | 1.11 | 4.3 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 346.41 | 185.41 | 161.00 | 747.24 | 400.84 | 0.23 | 1.03 | 1.3 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 250.51 | 112.53 | 137.98 | 669.70 | 419.19 | 0.04 | 0.24 | 1.3 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 14.67 | 13.37 | 1.31 | 16.12 | 1.45 | 0.04 | 0.04 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 18.26 | 17.63 | 0.62 | 19.15 | 0.89 | 0.20 | 0.28 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 12.75 | 11.60 | 1.15 | 13.90 | 1.14 | 0.09 | 0.15 | 1.6 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 16.99 | 16.54 | 0.46 | 17.58 | 0.59 | 2.15 | 2.42 | 1.6 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 13.99 | 12.75 | 1.24 | 15.36 | 1.36 | 0.02 | 0.04 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 17.09 | 16.54 | 0.55 | 17.87 | 0.78 | 0.11 | 0.34 | 4.7 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 13.68 | 12.62 | 1.06 | 14.83 | 1.15 | 0.16 | 0.02 | 8.3 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 17.65 | 17.36 | 0.28 | 18.01 | 0.37 | 1.19 | 0.58 | 8.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 22.27 | 16.66 | 5.61 | 27.95 | 5.68 | 0.25 | 0.23 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 36.32 | 35.66 | 0.66 | 37.52 | 1.21 | 1.75 | 2.27 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 27.29 | 19.52 | 7.78 | 35.65 | 8.35 | 0.03 | 0.04 | 3.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 37.46 | 37.23 | 0.22 | 38.35 | 0.89 | 3.84 | 1.58 | 3.3 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 26.80 | 21.23 | 5.56 | 32.34 | 5.55 | 0.22 | 0.02 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 39.74 | 39.15 | 0.60 | 40.71 | 0.97 | 1.03 | 0.98 | 2.5 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 25.88 | 18.02 | 7.86 | 34.29 | 8.41 | 0.03 | 0.16 | 5.9 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 35.92 | 35.75 | 0.17 | 36.50 | 0.58 | 9.60 | 3.12 | 5.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 40.51 | 34.85 | 5.66 | 46.35 | 5.84 | 0.06 | 0.48 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 50.29 | 48.28 | 2.01 | 53.00 | 2.71 | 0.01 | 0.10 | 2.3 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 44.16 | 36.05 | 8.11 | 52.48 | 8.32 | 0.05 | 0.01 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 45.33 | 44.24 | 1.09 | 47.77 | 2.44 | 0.60 | 0.21 | 1.9 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 44.07 | 38.64 | 5.43 | 49.62 | 5.55 | 0.25 | 0.05 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 53.21 | 51.68 | 1.53 | 55.18 | 1.97 | 0.52 | 1.26 | 1.5 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 43.07 | 34.94 | 8.13 | 51.36 | 8.29 | 0.00 | 0.01 | 2.2 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 43.70 | 42.85 | 0.84 | 45.83 | 2.13 | 0.55 | 0.17 | 2.2 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 156.06 | 90.54 | 65.52 | 321.33 | 165.27 | 0.05 | 0.08 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 209.91 | 108.01 | 101.90 | 477.52 | 267.61 | 0.05 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 129.50 | 72.74 | 56.76 | 301.82 | 172.32 | 0.08 | 0.08 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 155.87 | 71.26 | 84.61 | 432.46 | 276.60 | 0.09 | 0.10 | 2.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 22.61 | 19.71 | 2.90 | 25.87 | 3.26 | 0.34 | 0.53 | 1.9 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 20.12 | 18.64 | 1.48 | 22.15 | 2.03 | 0.15 | 0.26 | 1.9 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 23.13 | 20.26 | 2.87 | 26.44 | 3.32 | 0.29 | 0.54 | 1.5 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 16.87 | 15.81 | 1.06 | 18.36 | 1.49 | 0.21 | 0.41 | 1.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 29.57 | 24.70 | 4.87 | 34.51 | 4.94 | 0.01 | 0.10 | 1.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 38.34 | 37.50 | 0.85 | 39.45 | 1.10 | 0.42 | 0.15 | 1.5 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 34.39 | 27.39 | 7.00 | 41.70 | 7.31 | 0.18 | 0.01 | 4.0 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 38.10 | 37.62 | 0.49 | 38.58 | 0.48 | 0.68 | 1.29 | 4.0 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 33.52 | 28.80 | 4.73 | 38.35 | 4.83 | 0.15 | 0.10 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 42.02 | 41.22 | 0.79 | 42.84 | 0.83 | 1.41 | 0.60 | 1.9 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 33.06 | 26.00 | 7.05 | 40.35 | 7.30 | 0.03 | 0.00 | 1.6 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 36.90 | 36.38 | 0.53 | 37.21 | 0.30 | 3.50 | 0.62 | 1.6 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 28.40 | 24.10 | 4.30 | 32.67 | 4.27 | 0.07 | 0.25 | 3.0 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 41.46 | 40.67 | 0.79 | 42.49 | 1.03 | 1.07 | 0.84 | 3.0 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 16.87 | 11.13 | 5.74 | 22.72 | 5.86 | 0.04 | 0.04 | 4.7 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.84 | 26.53 | 0.31 | 27.74 | 0.90 | 2.10 | 0.60 | 4.7 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 25.65 | 21.37 | 4.28 | 29.92 | 4.27 | 0.30 | 0.13 | 4.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 39.51 | 39.02 | 0.50 | 40.16 | 0.64 | 1.86 | 1.29 | 4.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | 18.36 | 12.66 | 5.71 | 24.22 | 5.86 | 0.07 | 0.04 | 3.3 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 28.42 | 27.90 | 0.52 | 29.54 | 1.12 | 3.66 | 6.09 | 3.3 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | 22.04 | 17.81 | 4.23 | 26.42 | 4.38 | 0.70 | 0.57 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 37.29 | 36.58 | 0.72 | 38.58 | 1.29 | 3.39 | 1.30 | 3.2 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | 19.65 | 13.97 | 5.68 | 25.50 | 5.85 | 0.01 | 0.03 | 3.5 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 30.06 | 29.34 | 0.72 | 31.43 | 1.36 | 2.04 | 0.20 | 3.5 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 42.65 | 32.26 | 10.40 | 53.77 | 11.12 | 0.57 | 0.12 | 1.6 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 32.71 | 30.05 | 2.66 | 36.45 | 3.74 | 0.45 | 0.44 | 1.6 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 44.72 | 34.85 | 9.87 | 55.06 | 10.34 | 0.22 | 0.22 | 1.4 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 26.59 | 24.95 | 1.64 | 29.15 | 2.56 | 0.14 | 0.21 | 1.4 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 207.06 | 128.15 | 78.92 | 374.73 | 167.67 | 0.03 | 0.06 | 4.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | 285.86 | 160.71 | 125.15 | 557.52 | 271.66 | 0.03 | 0.05 | 4.7 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | 201.97 | 112.27 | 89.70 | 431.99 | 230.01 | 0.03 | 0.06 | 2.0 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | 265.68 | 124.67 | 141.01 | 635.16 | 369.48 | 0.03 | 0.04 | 2.0 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 57.54 | 48.09 | 9.45 | 67.28 | 9.74 | 0.15 | 0.10 | 2.5 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 39.30 | 35.68 | 3.62 | 44.06 | 4.76 | 0.03 | 0.04 | 2.5 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 58.53 | 49.58 | 8.94 | 67.87 | 9.34 | 0.23 | 0.03 | 1.3 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 31.36 | 28.75 | 2.61 | 35.09 | 3.73 | 0.23 | 0.03 | 1.3 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 20.59 | 18.51 | 2.08 | 22.80 | 2.21 | 0.08 | 0.11 | 2.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 16.19 | 15.26 | 0.93 | 17.36 | 1.17 | 0.67 | 0.09 | 2.4 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 21.14 | 19.12 | 2.03 | 23.39 | 2.25 | 0.15 | 0.48 | 1.1 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 14.14 | 13.45 | 0.68 | 15.01 | 0.87 | 0.78 | 1.12 | 1.1 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 38.30 | 32.51 | 5.79 | 44.23 | 5.93 | 0.01 | 0.01 | 2.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 50.97 | 49.62 | 1.35 | 52.86 | 1.89 | 0.52 | 0.11 | 2.4 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 33.60 | 27.34 | 6.27 | 40.03 | 6.43 | 0.08 | 0.01 | 2.6 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 41.32 | 41.22 | 0.10 | 41.61 | 0.29 | 0.27 | 19.33 | 2.6 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 29.94 | 24.96 | 4.98 | 35.11 | 5.17 | 0.23 | 0.04 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 38.55 | 37.88 | 0.66 | 39.37 | 0.82 | 0.29 | 0.12 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 25.19 | 19.73 | 5.46 | 30.79 | 5.61 | 0.01 | 0.01 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.88 | 33.84 | 0.04 | 34.15 | 0.28 | 3.29 | 0.66 | 2.1 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 27.91 | 25.07 | 2.84 | 31.11 | 3.20 | 0.07 | 0.08 | 2.4 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 23.63 | 21.71 | 1.92 | 26.09 | 2.46 | 0.08 | 0.24 | 2.4 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 28.44 | 25.52 | 2.91 | 31.88 | 3.45 | 0.15 | 0.29 | 1.1 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 19.61 | 18.14 | 1.48 | 21.50 | 1.89 | 0.18 | 0.44 | 1.1 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 13.09 | 11.86 | 1.22 | 14.37 | 1.28 | 0.04 | 0.07 | 2.3 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 18.96 | 18.48 | 0.49 | 19.59 | 0.63 | 0.47 | 0.39 | 2.3 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 11.81 | 10.48 | 1.33 | 13.15 | 1.34 | 0.03 | 0.01 | 2.1 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 16.61 | 16.39 | 0.22 | 16.94 | 0.33 | 1.53 | 0.65 | 2.1 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 15.25 | 14.14 | 1.12 | 16.47 | 1.21 | 0.02 | 0.02 | 4.7 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 20.44 | 19.79 | 0.65 | 21.27 | 0.83 | 0.15 | 0.16 | 4.7 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 14.03 | 12.93 | 1.10 | 15.22 | 1.19 | 0.04 | 0.04 | 2.0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 17.47 | 17.11 | 0.36 | 18.00 | 0.53 | 0.38 | 0.32 | 2.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 47.99 | 43.05 | 4.94 | 53.00 | 5.01 | 0.02 | 0.01 | 4.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 56.33 | 54.39 | 1.95 | 59.09 | 2.76 | 0.04 | 0.05 | 4.7 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 44.29 | 39.01 | 5.28 | 49.62 | 5.33 | 0.01 | 0.03 | 2.0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 43.22 | 42.41 | 0.81 | 44.75 | 1.53 | 0.08 | 0.16 | 2.0 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 17.06 | 14.74 | 2.33 | 19.54 | 2.48 | 0.37 | 0.34 | 1.6 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 14.48 | 13.75 | 0.74 | 15.48 | 0.99 | 0.26 | 0.13 | 1.6 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | 17.75 | 15.52 | 2.23 | 20.11 | 2.36 | 0.19 | 0.10 | 1.3 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 12.75 | 12.28 | 0.48 | 13.46 | 0.70 | 0.25 | 0.19 | 1.3 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 37.86 | 33.47 | 4.39 | 42.31 | 4.45 | 0.03 | 0.03 | 4.8 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 40.83 | 40.35 | 0.47 | 41.46 | 0.63 | 0.73 | 0.42 | 4.8 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 34.18 | 29.48 | 4.70 | 38.94 | 4.76 | 0.01 | 0.04 | 1.9 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 34.82 | 34.64 | 0.18 | 34.90 | 0.08 | 4.94 | 4.74 | 1.9 |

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

## Left out of the mean view

- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A rise_transition: the mean entry at (5120, 0.72) is not above early: 1133.41 against 1135.79
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B rise_transition: the mean entry at (2560, 1.44) is not above early: 646.554 against 646.798
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition: the mean check at mid_reference (160, 2.88) is undecided: its standard error is 0.279184125 of the bound at 200 samples
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall: the mean check at mid_reference (160, 2.88) is undecided: its standard error is 0.437201936 of the bound at 200 samples
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition: the mean check at mid_reference (160, 2.88) is undecided: its standard error is 0.528029541 of the bound at 200 samples
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition: the mean entry at (640, 5.76) is not below late: 279.583 against 279.44
- HB1xp67_ASAP7_75t_L tt_0p70v_25c Y A fall_transition: the mean entry at (320, 1.44) is not above early: 24.2866 against 24.387
- HB1xp67_ASAP7_75t_L ff_0p77v_0c Y A rise_transition: the mean entry at (160, 0.72) is not above early: 12.5463 against 12.5481

The worst mean check of a table that passed its checks is 0.68 of the bound (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition).
The worst mean play-back of a table that passed its checks is 0.63 of the bound (NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A cell_fall).
232 of 240 mean tables passed their checks, and the mean libraries hold 212 of them.

