# Aged early and late views of the CI sample

The report below is `build/report/aged_views.md` of the clean-clone CI run at commit 292cd94 (`doc/reports/ci_sample.md`), written by `tools/views_report.py` from `build/report/aged_views.tsv`, with its own title dropped. `doc/reports/aging_ci.md` sets these views beside the fresh ones.

`bash tests/check.sh` at commit 292cd94. Every figure below is from its `build/report/aged_views.tsv`.

## Model at the reference point

Errors are shares of the bound, max(5 %, 2 ps) of the table value, and above 1 misses. The quality is the worst residual of the three-point model against the reference sweep at s = -2, -1, +1 and +2. Outside the model counts the grid points of the table where the alpha = 1 model does not hold and the parabola gives the entries.

| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | quality | outside the model |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -5.78 | 18.747 | 0.206 | 16.27 | 0.031 | 0.95 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -115.16 | 27.686 | 0.207 | 16.45 | 0.029 | 1.18 | 2 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 12.41 | 13.472 | 0.209 | 10.21 | 0.046 | 0.15 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -68.96 | 16.344 | 0.214 | 10.31 | 0.040 | 0.29 | 2 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -3.76 | 18.684 | 0.204 | 16.52 | 0.031 | 0.93 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -110.94 | 27.090 | 0.205 | 16.66 | 0.030 | 1.16 | 1 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 13.52 | 12.973 | 0.210 | 10.42 | 0.044 | 0.17 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -66.23 | 16.042 | 0.215 | 10.31 | 0.039 | 0.31 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -33.49 | 25.373 | 0.209 | 13.92 | 0.034 | 0.55 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -102.51 | 25.770 | 0.208 | 15.85 | 0.029 | 1.10 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -2.59 | 21.356 | 0.216 | 15.92 | 0.021 | 1.31 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -53.24 | 14.313 | 0.213 | 14.76 | 0.027 | 1.01 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -237.56 | 646.940 | -1.266 | 10.31 | 1.935 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 15.55 | 17.276 | 0.251 | 7.24 | 0.428 | 0.01 | 1 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -297.76 | 957.972 | -1.885 | 16.15 | 2.537 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.01 | 8 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -156.43 | 338.496 | -0.678 | 10.02 | 1.348 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 35.81 | 3.414 | 0.489 | 7.76 | 0.188 | 0.00 | 3 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -286.27 | 897.009 | -1.789 | 16.06 | 2.441 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.08 | 0.002 | 0.669 | 8.51 | 0.006 | 0.04 | 4 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | -139.75 | 273.753 | -0.511 | 9.80 | 1.181 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 33.24 | 3.697 | 0.478 | 8.82 | 0.196 | 0.01 | 2 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | -274.49 | 833.757 | -1.684 | 15.95 | 2.336 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 61.97 | 115.021 | 4.732 | 10.21 | -4.063 | 0.00 | 1 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 106.82 | 40.513 | 0.204 | 11.77 | 0.046 | 0.15 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -160.74 | 43.518 | 0.213 | 11.90 | 0.036 | 0.53 | 1 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 175.37 | 29.768 | 0.189 | 24.57 | 0.022 | 1.75 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 20.56 | 18.198 | 0.201 | 24.73 | 0.010 | 7.02 | 1 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 112.96 | 39.119 | 0.205 | 12.04 | 0.044 | 0.18 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -127.35 | 39.963 | 0.215 | 11.88 | 0.034 | 0.65 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 175.36 | 30.001 | 0.188 | 24.79 | 0.023 | 1.69 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 22.18 | 17.605 | 0.201 | 24.93 | 0.010 | 7.07 | 2 of 84 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 8.35 | 9.892 | 0.249 | 16.24 | 0.403 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 14.75 | 1.829 | 0.496 | 14.91 | 0.159 | 0.00 | 2 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -121.24 | 450.270 | -2.362 | 11.26 | 3.029 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 14.60 | 1.185 | 0.470 | 11.70 | 0.195 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 8.06 | 10.141 | 0.227 | 16.42 | 0.423 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 14.62 | 1.573 | 0.489 | 16.46 | 0.162 | 0.02 | 3 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -0.01 | 17.490 | 0.047 | 12.90 | 0.614 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 17.03 | 0.635 | 0.509 | 10.16 | 0.160 | 0.01 | 1 of 49 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -278.53 | 776.746 | -1.428 | 13.34 | 2.088 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 35.75 | 2.312 | 0.503 | 13.05 | 0.158 | 0.01 | 6 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -254.13 | 796.227 | -1.651 | 23.06 | 2.282 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 42.88 | 0.048 | 0.636 | 12.52 | 0.027 | 0.06 | 5 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -338.40 | 1159.220 | -2.003 | 14.05 | 2.661 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 31.79 | 5.969 | 0.380 | 10.80 | 0.288 | 0.01 | 2 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -262.08 | 835.829 | -1.720 | 23.26 | 2.350 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 41.13 | 0.125 | 0.586 | 13.69 | 0.073 | 0.03 | 8 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 75.15 | 43.020 | 0.207 | 8.18 | 0.054 | 0.04 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -146.72 | 42.692 | 0.218 | 7.94 | 0.043 | 0.20 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 193.24 | 23.602 | 0.183 | 17.47 | 0.049 | 0.65 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 77.74 | 3.731 | 0.224 | 17.41 | 0.009 | 5.12 | 4 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 63.76 | 46.115 | 0.205 | 8.01 | 0.056 | 0.04 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -181.71 | 46.618 | 0.216 | 7.95 | 0.045 | 0.15 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 196.41 | 22.739 | 0.186 | 17.25 | 0.047 | 0.63 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 76.40 | 4.107 | 0.224 | 17.28 | 0.009 | 4.92 | 4 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 46.66 | 49.254 | 0.203 | 7.86 | 0.058 | 0.04 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | -200.96 | 48.834 | 0.215 | 7.95 | 0.046 | 0.13 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 199.71 | 21.842 | 0.190 | 17.01 | 0.044 | 0.62 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 74.46 | 4.375 | 0.224 | 17.14 | 0.010 | 4.85 | 3 of 84 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -13.75 | 20.559 | 0.207 | 13.55 | 0.037 | 0.50 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -132.89 | 31.631 | 0.209 | 13.61 | 0.036 | 0.61 | 1 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 31.22 | 11.094 | 0.207 | 14.42 | 0.035 | 0.54 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -56.76 | 15.033 | 0.211 | 14.43 | 0.031 | 0.91 | 2 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -21.10 | 43.570 | -0.058 | 14.48 | 0.714 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 8.84 | 3.536 | 0.424 | 16.28 | 0.227 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 1.29 | 17.130 | 0.220 | 14.86 | 0.435 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 9.97 | 1.714 | 0.455 | 14.83 | 0.201 | 0.02 | 0 of 49 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -213.87 | 625.818 | -1.394 | 12.40 | 2.057 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 26.00 | 6.055 | 0.235 | 9.92 | 0.435 | 0.02 | 3 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -265.72 | 811.232 | -1.684 | 13.36 | 2.343 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 32.23 | 0.379 | 0.492 | 10.01 | 0.178 | 0.02 | 10 of 56 |

## Play-back

The play-back error is the worst over the five or six play-back points of the table as written by `racorr char`, with the point that gave it. The angle is the largest, over the same points, between a point's own direction and the direction interpolated from the lattice.

| cell | corner | table | early play-back | at | late play-back | at | angle (deg) | early | late |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.58 | offgrid_last | 0.01 | offgrid_inner | 0.6 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.42 | mid_slow_light | 0.46 | mid_slow_light | 25.4 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.02 | offgrid_last | 2.5 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.50 | mid_slow_light | 0.41 | mid_slow_light | 78.6 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.58 | offgrid_last | 0.01 | offgrid_inner | 0.7 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.35 | offgrid_last | 0.80 | mid_slow_light | 23.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.69 | offgrid_last | 0.03 | mid_reference | 1.6 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.56 | mid_slow_light | 0.49 | mid_slow_light | 16.4 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.85 | offgrid_last | 0.37 | offgrid_last | 2.8 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.52 | mid_slow_light | 1.52 | mid_slow_light | 18.9 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.43 | offgrid_last | 0.53 | offgrid_last | 2.4 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 1.86 | mid_slow_light | 3.55 | mid_slow_light | 31.6 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.43 | offgrid_inner | 0.31 | offgrid_inner | 3.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.30 | next_to_corner | 0.41 | next_to_corner | 37.2 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.80 | offgrid_last | 0.57 | offgrid_last | 0.7 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.00 | none | 19.4 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.29 | offgrid_inner | 0.24 | offgrid_inner | 5.7 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.14 | mid_slow_light | 0.20 | mid_slow_light | 36.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.77 | offgrid_last | 0.56 | offgrid_last | 0.8 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.39 | offgrid_inner | 0.28 | offgrid_inner | 24.1 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 0.22 | offgrid_last | 0.17 | offgrid_inner | 5.4 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 0.29 | next_to_corner | 0.17 | next_to_corner | 17.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 0.74 | offgrid_last | 0.55 | offgrid_last | 0.8 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 0.00 | none | 0.17 | offgrid_inner | 24.4 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.62 | offgrid_last | 0.04 | offgrid_last | 3.6 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.42 | offgrid_last | 0.69 | mid_slow_light | 31.3 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.89 | offgrid_last | 0.00 | offgrid_inner | 0.4 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.34 | offgrid_last | 4.56 | mid_slow_light | 17.4 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.66 | offgrid_last | 0.07 | mid_last | 2.4 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.45 | mid_slow_light | 1.14 | mid_slow_light | 22.2 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.90 | offgrid_last | 0.01 | offgrid_inner | 0.4 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.34 | offgrid_last | 4.78 | mid_slow_light | 17.6 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.24 | offgrid_last | 0.01 | offgrid_last | 1.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.16 | offgrid_last | 0.18 | offgrid_last | 15.7 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.38 | offgrid_last | 0.18 | offgrid_last | 5.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.15 | offgrid_last | 0.16 | offgrid_last | 18.3 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.26 | offgrid_last | 0.01 | offgrid_last | 1.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.20 | mid_slow_light | 0.19 | offgrid_last | 10.6 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.54 | offgrid_last | 0.21 | offgrid_last | 1.6 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.10 | offgrid_inner | 0.18 | offgrid_last | 22.7 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.41 | offgrid_inner | 0.29 | offgrid_inner | 5.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.75 | next_to_corner | 0.92 | next_to_corner | 45.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.41 | offgrid_inner | 1.2 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.52 | next_to_corner | 0.24 | next_to_corner | 26.5 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.55 | offgrid_inner | 0.36 | offgrid_inner | 3.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.40 | next_to_corner | 0.47 | next_to_corner | 40.2 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.63 | offgrid_last | 0.45 | offgrid_inner | 1.1 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.62 | mid_slow_light | 1.08 | next_to_corner | 59.1 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.54 | offgrid_last | 0.04 | mid_last | 2.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.33 | offgrid_last | 0.38 | mid_slow_light | 13.5 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.85 | offgrid_last | 0.00 | offgrid_inner | 0.6 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 2.13 | mid_slow_light | 2.34 | offgrid_inner | 79.6 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.50 | offgrid_last | 0.02 | offgrid_inner | 3.5 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.38 | offgrid_last | 0.34 | mid_slow_light | 29.5 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.85 | offgrid_last | 0.00 | offgrid_inner | 0.5 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 1.91 | mid_slow_light | 0.00 | none | 70.6 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 0.49 | offgrid_last | 0.07 | offgrid_last | 3.9 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 0.41 | offgrid_last | 0.23 | next_to_corner | 15.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 0.84 | offgrid_last | 0.01 | offgrid_inner | 0.4 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 1.55 | mid_slow_light | 1.97 | offgrid_inner | 62.2 | left out | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.30 | offgrid_last | 0.01 | offgrid_inner | 0.8 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.52 | offgrid_last | 0.00 | none | 24.6 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.01 | offgrid_inner | 0.7 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 1.46 | mid_slow_light | 0.27 | mid_slow_light | 73.8 | left out | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.16 | offgrid_last | 0.04 | offgrid_inner | 3.6 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.03 | offgrid_inner | 0.04 | offgrid_inner | 6.7 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.14 | offgrid_last | 0.05 | offgrid_inner | 4.6 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.06 | offgrid_inner | 0.03 | offgrid_inner | 14.8 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.53 | offgrid_inner | 0.46 | offgrid_inner | 2.3 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.28 | next_to_corner | 0.90 | next_to_corner | 86.6 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.73 | offgrid_last | 0.58 | offgrid_inner | 1.2 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.39 | offgrid_inner | 30.5 | left out | left out |

The worst late play-back of a written table is 0.92 of the bound, at next_to_corner (NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A rise_transition).
The worst early play-back of a written table is 0.90 of the bound, at offgrid_last (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall).
The largest angle is 86.6 degrees (INVx1_ASAP7_75t_L tt_0p70v_25c Y A rise_transition).
The worst model quality is 7.07 of the bound (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition).
82 of 4844 grid points lie outside the alpha = 1 model, in 26 of 72 tables.

## Left out

- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 111.4391 against 196.105176 of the pair seed (20.0557855 of 15 % of sigma 28.1435354)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 168.4974 against 278.573995 of the pair seed (17.662198 of 15 % of sigma 41.5490483)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: pair tail: late minus mean 117.1663 against 140.623531 of the pair seed (5.45207125 of 15 % of sigma 28.6838834)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: pair tail: late minus mean 168.503 against 213.269441 of the pair seed (7.18398552 of 15 % of sigma 41.5424278)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 378.1476 against 579.852514 of the pair seed (14.6952915 of 15 % of sigma 91.505472)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at mid_slow_light (2560, 0.72): 440.3489 against 476.5839 (1.52061368 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 658.2933 against 783.850703 of the pair seed (7.30763187 of 15 % of sigma 114.545842)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: play-back at mid_slow_light (2560, 0.72): 164.4819 against 181.3857 (1.86385145 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 268.0354 against 325.8206 (3.54705626 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: pair tail: mean minus early 0.04728 against 0.146995735 of the pair seed (9.63292005 of 15 % of sigma 0.0689994922)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: pair tail: late minus mean 0.23238 against 0.266093785 of the pair seed (3.25606224 of 15 % of sigma 0.0689994922)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, early: the lower 3-sigma point at (640, 11.52) is not below typical as printed (parabola, addition -1.86888669e-06)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, late: pair tail: late minus mean 0.19894 against 0.242098343 of the pair seed (3.19247994 of 15 % of sigma 0.090211954)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 359.2635 against 397.090508 of the pair seed (2.86482888 of 15 % of sigma 88.0262108)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 558.494 against 614.934403 of the pair seed (2.80400252 of 15 % of sigma 134.18169)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 1002.757 against 983.280445 of the pair seed (1.01893702 of 15 % of sigma 127.440479)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 1046.325 against 852.0808 (4.55929062 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 375.0403 against 420.881397 of the pair seed (3.45370561 of 15 % of sigma 88.4866265)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: play-back at mid_slow_light (2560, 0.72): 889.9342 against 943.8415 (1.14229561 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 1004.604 against 810.8842 (4.77798926 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.91173 against 0.973875101 of the pair seed (1.54121637 of 15 % of sigma 0.268618668)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: pair tail: late minus mean 0.62216 against 0.660119116 of the pair seed (1.38641098 of 15 % of sigma 0.182725802)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.35097 against 0.445747838 of the pair seed (2.58488918 of 15 % of sigma 0.244239579)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.9472 against 1.10830052 of the pair seed (4.39731412 of 15 % of sigma 0.244239579)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B rise_transition, late: pair tail: late minus mean 2.05199 against 2.2248522 of the pair seed (1.80472726 of 15 % of sigma 0.638692992)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: play-back at next_to_corner (320, 0.72): 67.82562 against 71.71298 (1.08414404 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 234.5694 against 262.263178 of the pair seed (2.84314843 of 15 % of sigma 64.9374084)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 328.1136 against 380.091782 of the pair seed (3.73785402 of 15 % of sigma 92.705611)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: play-back at mid_slow_light (2560, 0.72): 624.1666 against 564.1011 (2.12960053 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at offgrid_inner (480, 2.16): 613.612525 against 694.896 (2.33944288 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 231.0031 against 257.224841 of the pair seed (2.66665853 of 15 % of sigma 65.5527494)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 329.0141 against 375.476386 of the pair seed (3.32365823 of 15 % of sigma 93.1944502)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, early: play-back at mid_slow_light (2560, 0.72): 618.2809 against 564.4862 (1.90597042 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: the upper 3-sigma point at (1280, 0.36) is not above typical as printed (parabola, addition 0.000896485408)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_rise, late: pair tail: late minus mean 226.3323 against 241.365718 of the pair seed (1.52976707 of 15 % of sigma 65.5176118)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C rise_transition, late: pair tail: late minus mean 329.1602 against 386.148981 of the pair seed (4.06613526 of 15 % of sigma 93.4368248)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C fall_transition, early: play-back at mid_slow_light (2560, 0.72): 605.9009 against 562.4213 (1.54615766 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C fall_transition, late: play-back at offgrid_inner (480, 2.16): 659.4565 against 731.3984 (1.96724248 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: the upper 3-sigma point at (1280, 0.72) is not above typical as printed (parabola, addition 1.56170824e-05)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: play-back at mid_slow_light (2560, 1.44): 641.7784 against 598.0902 (1.46092345 of the bound)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A rise_transition, late: pair tail: late minus mean 0.84454 against 0.927216915 of the pair seed (1.875 of 15 % of sigma 0.294400484)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the lower 3-sigma point at (640, 5.76) is not below typical as printed (parabola, addition -2.06297679e-05)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.30898 against 0.328910513 of the pair seed (1.24888604 of 15 % of sigma 0.106227808)

## Tails at the pair corners

The 3-sigma points are weighted quantiles of the importance-sampled dies. The early and late errors are shares of 0.15 of the reference sigma, and above 1 misses. The effective count is the lesser of the two sides.

| cell | corner | table | lower (ps) | upper (ps) | early error | late error | effective count |
|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 90.27 | 557.11 | 0.17 | 0.12 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 101.58 | 837.19 | 0.16 | 0.15 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 89.39 | 342.66 | 0.18 | 20.06 | 4.7 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 93.49 | 452.84 | 0.24 | 17.66 | 4.7 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 89.50 | 543.31 | 0.15 | 0.24 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 97.81 | 799.02 | 0.15 | 0.24 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 86.11 | 285.08 | 0.09 | 5.45 | 3.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 93.90 | 387.53 | 0.22 | 7.18 | 3.6 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 134.54 | 860.83 | 0.11 | 14.70 | 5.5 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 107.77 | 818.22 | 0.18 | 2.20 | 5.5 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 126.03 | 1076.01 | 0.51 | 7.31 | 1.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 70.38 | 516.21 | 0.21 | 4.87 | 1.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 36.48 | 46.77 | 0.50 | 0.28 | 6.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 52.26 | 55.98 | 0.85 | 0.76 | 6.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 16.12 | 29.92 | 0.35 | 0.07 | 1.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 30.85 | 31.18 | 1.64 | 1.30 | 1.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 34.10 | 44.71 | 0.43 | 0.02 | 5.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 50.38 | 54.00 | 0.27 | 0.41 | 5.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 17.30 | 31.29 | 0.11 | 0.20 | 3.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 32.01 | 32.42 | 9.63 | 3.26 | 3.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 30.99 | 42.18 | 0.04 | 0.75 | 11.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 48.15 | 52.06 | 0.55 | 0.73 | 11.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 18.31 | 32.39 | 0.09 | 0.01 | 3.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.24 | 33.70 | 0.98 | 3.19 | 3.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 254.19 | 827.34 | 0.20 | 2.86 | 5.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 249.14 | 1103.60 | 0.31 | 2.80 | 5.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 150.95 | 1303.96 | 0.72 | 1.02 | 4.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 135.40 | 1899.15 | 0.72 | 0.40 | 4.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 250.41 | 845.93 | 0.16 | 3.45 | 4.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 255.61 | 1119.99 | 0.26 | 3.71 | 4.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 150.50 | 1288.86 | 0.05 | 0.48 | 1.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 132.18 | 1840.87 | 0.02 | 0.15 | 1.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 15.63 | 20.42 | 0.04 | 0.06 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 22.12 | 26.26 | 0.13 | 0.15 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 11.68 | 14.92 | 0.08 | 0.07 | 8.8 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 19.07 | 20.74 | 0.29 | 1.54 | 8.8 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 14.99 | 19.51 | 0.06 | 0.12 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 20.66 | 24.36 | 0.17 | 0.27 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 12.79 | 15.98 | 0.06 | 0.08 | 2.3 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 19.91 | 21.04 | 0.17 | 1.39 | 2.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 29.76 | 43.50 | 0.12 | 0.14 | 3.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 45.60 | 50.43 | 0.58 | 0.46 | 3.8 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 24.81 | 44.79 | 0.01 | 0.10 | 2.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 43.25 | 44.81 | 2.58 | 4.40 | 2.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 33.95 | 47.27 | 0.23 | 0.06 | 4.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 48.71 | 52.70 | 0.33 | 1.80 | 4.7 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 23.57 | 43.60 | 0.19 | 0.03 | 1.2 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 41.92 | 43.19 | 0.52 | 13.15 | 1.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 297.38 | 704.90 | 0.34 | 2.84 | 10.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 334.10 | 905.78 | 0.56 | 3.74 | 10.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 146.31 | 470.85 | 0.05 | 0.18 | 4.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 109.99 | 498.82 | 0.21 | 0.43 | 4.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 311.45 | 716.13 | 0.37 | 2.67 | 9.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 330.73 | 900.69 | 0.65 | 3.32 | 9.7 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 147.63 | 480.18 | 0.12 | 0.28 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 112.02 | 516.45 | 0.31 | 0.11 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 318.31 | 708.59 | 0.39 | 1.53 | 7.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 325.31 | 911.23 | 0.44 | 4.07 | 7.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 149.07 | 494.03 | 0.04 | 0.06 | 2.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 112.72 | 532.96 | 0.17 | 0.22 | 2.2 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 109.83 | 490.26 | 0.06 | 0.09 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 136.87 | 755.60 | 0.05 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 72.76 | 302.09 | 0.08 | 0.09 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 71.25 | 432.42 | 0.09 | 0.10 | 2.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 20.87 | 27.49 | 0.48 | 0.52 | 2.3 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 19.76 | 24.42 | 0.32 | 0.09 | 2.3 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 21.48 | 28.24 | 0.09 | 0.47 | 1.4 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 15.92 | 18.53 | 0.74 | 0.49 | 1.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 29.86 | 40.39 | 0.43 | 0.09 | 2.3 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 38.23 | 40.00 | 0.47 | 1.88 | 2.3 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 18.96 | 30.44 | 0.12 | 0.03 | 2.9 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.82 | 34.38 | 0.95 | 1.25 | 2.9 |

The largest late tail error is 20.06 of 0.15 sigma (NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).
The largest early tail error is 9.63 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition).
The least effective count is 1.2 (NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B cell_fall).

## Cost

Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count is 2 K L + 4 G + 14 + 5 (2 K + 5) transients an output for K devices, L lattice points and G grid points, taken for the largest table of the cell and corner.

| cell | corner | devices | lattice | grid points | transients | plan's count | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 77 | 1530 | 579 | 359 | 140 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 77 | 1508 | 579 | 224 | 164 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 5x4 | 56 | 1328 | 563 | 843 | 164 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 4 | 7x4 | 84 | 2401 | 639 | 1144 | 165 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1127 | 403 | 75 | 169 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 4 | 5x4 | 56 | 1200 | 463 | 139 | 170 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 6 | 7x4 | 84 | 1556 | 771 | 1356 | 172 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 2 | 6x4 | 77 | 1219 | 463 | 88 | 174 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1127 | 403 | 50 | 180 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | 5x4 | 56 | 1084 | 363 | 26 | 185 |

