# Aged early and late views of the CI sample

The report below is `build/report/aged_views.md` of a run of the CI sample's `racorr age` command of `tests/check.sh` at commit ad0e2ed, outside the checkout, written by `tools/views_report.py` from `build/report/aged_views.tsv` with its own title dropped. The last clean-clone CI run is in `doc/reports/ci_sample.md`. `doc/reports/aging_ci.md` sets these views beside the fresh ones. The aged libraries hold 9 of the 18 timing groups in the early view, 4 in the late (none at tt_0p285v_25c) and 16 in the mean.

`racorr age` at commit ad0e2ed. Every figure below is from its `build/report/aged_views.tsv`.

## Model at the reference point

Errors are shares of the bound, max(5 %, 2 ps) of the table value, and above 1 misses. The quality is the worst residual of the three-point model against the reference sweep at s = -2, -1, +1 and +2. Outside the model counts the grid points of the table where the alpha = 1 model does not hold and the parabola gives the entries.

| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | quality | outside the model |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -5.78 | 18.747 | 0.206 | 16.27 | 0.031 | 0.95 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -115.16 | 27.686 | 0.207 | 16.45 | 0.029 | 1.18 | 1 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 12.41 | 13.472 | 0.209 | 10.21 | 0.046 | 0.15 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -67.32 | 16.064 | 0.215 | 10.31 | 0.039 | 0.23 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -3.76 | 18.684 | 0.204 | 16.52 | 0.031 | 0.93 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -110.94 | 27.090 | 0.205 | 16.66 | 0.030 | 1.16 | 2 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 14.70 | 12.761 | 0.211 | 10.42 | 0.043 | 0.13 | 0 of 77 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -64.63 | 15.770 | 0.216 | 10.31 | 0.039 | 0.25 | 0 of 77 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -238.11 | 647.726 | -1.265 | 10.31 | 1.935 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 18.61 | 14.570 | 0.288 | 7.24 | 0.390 | 0.00 | 3 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -297.89 | 958.162 | -1.885 | 16.15 | 2.536 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | 0.000 | 0.000 | 0.00 | 0.000 | 0.01 | 10 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -158.54 | 343.367 | -0.686 | 10.02 | 1.356 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 36.53 | 3.101 | 0.499 | 7.76 | 0.178 | 0.00 | 5 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -288.28 | 906.933 | -1.803 | 16.06 | 2.454 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 31.65 | 0.033 | 0.631 | 8.51 | 0.043 | 0.02 | 5 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | -142.83 | 280.417 | -0.524 | 9.80 | 1.194 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 33.40 | 3.622 | 0.480 | 8.82 | 0.194 | 0.01 | 3 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | -275.70 | 839.057 | -1.691 | 15.95 | 2.343 | 0.00 | 0 of 56 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 35.99 | 0.844 | 1.032 | 10.21 | -0.362 | 0.01 | 1 of 56 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -14.86 | 21.887 | 0.216 | 13.92 | 0.028 | 0.25 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -102.12 | 25.693 | 0.209 | 15.85 | 0.029 | 1.08 | 1 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 4.31 | 20.091 | 0.218 | 15.92 | 0.019 | 0.82 | 0 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -49.45 | 13.611 | 0.216 | 14.76 | 0.025 | 0.69 | 1 of 77 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 107.03 | 40.471 | 0.204 | 11.77 | 0.046 | 0.15 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -155.34 | 42.557 | 0.214 | 11.90 | 0.035 | 0.44 | 1 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 175.37 | 29.768 | 0.189 | 24.57 | 0.022 | 1.75 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 20.56 | 18.198 | 0.201 | 24.73 | 0.010 | 7.02 | 2 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 117.70 | 38.192 | 0.206 | 12.04 | 0.043 | 0.11 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -122.74 | 39.160 | 0.216 | 11.88 | 0.033 | 0.56 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 175.36 | 30.001 | 0.188 | 24.79 | 0.023 | 1.69 | 0 of 84 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 22.18 | 17.605 | 0.201 | 24.93 | 0.010 | 7.07 | 3 of 84 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 8.34 | 9.901 | 0.249 | 16.24 | 0.403 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 14.76 | 1.827 | 0.496 | 14.91 | 0.159 | 0.01 | 5 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -121.67 | 452.645 | -2.369 | 11.26 | 3.036 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 14.45 | 1.251 | 0.464 | 11.70 | 0.201 | 0.01 | 1 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 8.05 | 10.152 | 0.227 | 16.42 | 0.423 | 0.01 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 14.61 | 1.576 | 0.489 | 16.46 | 0.162 | 0.02 | 5 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -0.01 | 17.485 | 0.048 | 12.90 | 0.614 | 0.00 | 0 of 49 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 16.92 | 0.672 | 0.505 | 10.16 | 0.165 | 0.01 | 2 of 49 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -282.62 | 792.692 | -1.448 | 13.34 | 2.108 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 35.88 | 2.254 | 0.505 | 13.05 | 0.155 | 0.01 | 6 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -257.22 | 810.175 | -1.671 | 23.06 | 2.302 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 42.92 | 0.041 | 0.642 | 12.52 | 0.021 | 0.04 | 8 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -342.97 | 1181.890 | -2.027 | 14.05 | 2.685 | 0.00 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 33.62 | 4.800 | 0.414 | 10.80 | 0.253 | 0.01 | 6 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -264.80 | 848.332 | -1.737 | 23.26 | 2.367 | 0.01 | 0 of 56 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 41.39 | 0.064 | 0.623 | 13.69 | 0.036 | 0.03 | 11 of 56 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -13.75 | 20.559 | 0.207 | 13.55 | 0.037 | 0.50 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -132.89 | 31.631 | 0.209 | 13.61 | 0.036 | 0.61 | 3 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 31.22 | 11.094 | 0.207 | 14.42 | 0.035 | 0.54 | 0 of 77 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -56.76 | 15.033 | 0.211 | 14.43 | 0.031 | 0.91 | 5 of 77 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -21.29 | 43.829 | -0.060 | 14.48 | 0.716 | 0.00 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 8.80 | 3.556 | 0.424 | 16.28 | 0.228 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 1.62 | 16.800 | 0.225 | 14.86 | 0.430 | 0.01 | 0 of 49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 9.98 | 1.708 | 0.455 | 14.83 | 0.200 | 0.02 | 0 of 49 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 80.64 | 42.033 | 0.208 | 8.18 | 0.053 | 0.01 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -141.86 | 41.934 | 0.219 | 7.94 | 0.042 | 0.17 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 193.24 | 23.602 | 0.183 | 17.47 | 0.049 | 0.65 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 77.74 | 3.731 | 0.224 | 17.41 | 0.009 | 5.12 | 5 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 66.03 | 45.698 | 0.206 | 8.01 | 0.055 | 0.02 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -176.27 | 45.743 | 0.217 | 7.95 | 0.044 | 0.13 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 196.42 | 22.738 | 0.186 | 17.25 | 0.047 | 0.63 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 76.40 | 4.107 | 0.224 | 17.28 | 0.009 | 4.92 | 5 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 42.85 | 49.777 | 0.203 | 7.86 | 0.059 | 0.03 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | -195.23 | 47.898 | 0.216 | 7.95 | 0.046 | 0.11 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 199.72 | 21.842 | 0.190 | 17.01 | 0.044 | 0.62 | 0 of 84 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 74.46 | 4.374 | 0.224 | 17.14 | 0.010 | 4.85 | 7 of 84 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -216.67 | 636.928 | -1.412 | 12.40 | 2.074 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 29.36 | 3.185 | 0.371 | 9.92 | 0.300 | 0.01 | 5 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -267.78 | 820.552 | -1.696 | 13.36 | 2.356 | 0.00 | 0 of 56 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 32.20 | 0.385 | 0.493 | 10.01 | 0.177 | 0.02 | 10 of 56 |

## Play-back

The play-back error is the worst over the five or six play-back points of the table as written by `racorr char`, with the point that gave it. The angle is the largest, over the same points, between a point's own direction and the direction interpolated from the lattice.

| cell | corner | table | early play-back | at | late play-back | at | angle (deg) | early | late |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.58 | offgrid_last | 0.01 | offgrid_inner | 0.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.35 | offgrid_last | 1.19 | mid_slow_light | 0.1 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.62 | offgrid_last | 0.02 | offgrid_last | 0.5 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.36 | offgrid_last | 0.40 | mid_slow_light | 2.9 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.58 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.35 | offgrid_last | 0.95 | mid_slow_light | 0.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.69 | offgrid_last | 0.03 | mid_last | 0.3 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.22 | offgrid_inner | 0.39 | offgrid_last | 4.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.42 | offgrid_inner | 0.31 | offgrid_inner | 1.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.18 | next_to_corner | 0.17 | next_to_corner | 5.6 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.80 | offgrid_last | 0.57 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.00 | none | 0.00 | none | 14.7 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.29 | offgrid_inner | 0.23 | offgrid_inner | 1.9 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.10 | offgrid_last | 0.25 | next_to_corner | 4.4 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.77 | offgrid_last | 0.56 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.00 | none | 0.21 | offgrid_inner | 24.6 | left out | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 0.22 | offgrid_last | 0.17 | offgrid_inner | 1.6 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 0.29 | next_to_corner | 0.17 | offgrid_inner | 1.7 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 0.74 | offgrid_last | 0.55 | offgrid_last | 0.3 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 0.28 | offgrid_inner | 0.22 | offgrid_inner | 19.5 | left out | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.83 | offgrid_last | 1.99 | offgrid_inner | 1.4 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.14 | offgrid_last | 0.32 | mid_slow_light | 0.4 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.48 | offgrid_last | 1.57 | mid_reference | 0.9 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 2.89 | mid_slow_light | 0.80 | mid_slow_light | 1.5 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.63 | offgrid_last | 0.04 | offgrid_inner | 0.9 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.43 | offgrid_last | 1.54 | next_to_corner | 1.4 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1.03 | next_to_corner | 0.00 | offgrid_inner | 0.0 | left out | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.29 | offgrid_last | 2.51 | mid_slow_light | 0.4 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.66 | offgrid_last | 0.02 | mid_reference | 0.7 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.32 | offgrid_inner | 0.25 | mid_slow_light | 2.0 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 1.05 | next_to_corner | 0.01 | offgrid_inner | 0.0 | left out | written |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.28 | offgrid_last | 2.63 | mid_slow_light | 0.4 | written | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.24 | offgrid_last | 0.01 | mid_slow_light | 0.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.16 | offgrid_last | 0.19 | offgrid_last | 2.9 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.39 | offgrid_last | 0.18 | offgrid_last | 2.0 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.14 | offgrid_last | 0.17 | offgrid_last | 6.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.26 | offgrid_last | 0.01 | offgrid_last | 0.3 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.19 | mid_slow_light | 0.20 | offgrid_last | 3.1 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.54 | offgrid_last | 0.21 | offgrid_last | 0.5 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.12 | mid_slow_light | 0.19 | offgrid_last | 9.2 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.41 | offgrid_inner | 0.28 | offgrid_inner | 1.7 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.76 | next_to_corner | 0.17 | offgrid_inner | 2.8 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.41 | offgrid_inner | 0.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.51 | next_to_corner | 0.25 | offgrid_inner | 7.8 | left out | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 0.54 | offgrid_inner | 0.35 | offgrid_inner | 0.9 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 0.27 | next_to_corner | 0.33 | next_to_corner | 5.0 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 0.63 | offgrid_last | 0.44 | offgrid_inner | 0.3 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 0.60 | mid_slow_light | 0.25 | offgrid_inner | 9.2 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.30 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.52 | offgrid_last | 0.00 | none | 0.0 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.61 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.28 | offgrid_inner | 0.33 | mid_slow_light | 0.0 | written | left out |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.17 | offgrid_last | 0.04 | offgrid_inner | 1.1 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.03 | offgrid_inner | 0.04 | offgrid_inner | 1.9 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.14 | offgrid_last | 0.05 | offgrid_inner | 1.5 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.06 | offgrid_inner | 0.04 | offgrid_inner | 0.7 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 0.55 | offgrid_last | 0.02 | offgrid_last | 0.5 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 0.34 | offgrid_last | 0.29 | offgrid_last | 2.3 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 0.86 | offgrid_last | 0.00 | offgrid_inner | 0.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 0.34 | offgrid_last | 0.35 | mid_last | 8.2 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 0.51 | offgrid_last | 0.02 | offgrid_last | 0.6 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 0.39 | offgrid_last | 0.27 | next_to_corner | 1.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 0.85 | offgrid_last | 0.00 | offgrid_inner | 0.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 0.35 | offgrid_last | 0.00 | none | 8.1 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 0.51 | offgrid_last | 0.07 | offgrid_last | 0.7 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 0.41 | offgrid_last | 0.19 | offgrid_last | 1.4 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 0.84 | offgrid_last | 0.01 | offgrid_inner | 0.0 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 0.35 | offgrid_last | 0.35 | mid_last | 8.1 | written | left out |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 0.53 | offgrid_inner | 0.46 | offgrid_inner | 0.6 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 0.32 | next_to_corner | 0.22 | offgrid_last | 7.3 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 0.73 | offgrid_last | 0.58 | offgrid_inner | 0.3 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 0.32 | offgrid_inner | 0.31 | offgrid_inner | 4.3 | left out | left out |

The worst late play-back of a table that passed its checks is 0.95 of the bound, at mid_slow_light (NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B rise_transition).
The worst early play-back of a table that passed its checks is 0.86 of the bound, at offgrid_last (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).
The largest angle is 24.6 degrees (NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition).
The worst model quality is 7.07 of the bound (NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition).
122 of 4844 grid points lie outside the alpha = 1 model, in 28 of 72 tables.

## Left out

- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at mid_slow_light (2560, 0.72): 682.005024 against 725.1793 (1.19072003 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: pair tail: late minus mean 111.4391 against 196.828642 of the pair seed (20.2270507 of 15 % of sigma 28.1435354)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 170.5171 against 285.652135 of the pair seed (18.4739304 of 15 % of sigma 41.5490483)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: pair tail: late minus mean 118.4032 against 127.692599 of the pair seed (2.15916711 of 15 % of sigma 28.6838834)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: pair tail: late minus mean 170.526 against 193.968704 of the pair seed (3.76210009 of 15 % of sigma 41.5424278)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to write
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: the lower 3-sigma point at (640, 11.52) is not below typical as printed (parabola, addition -9.83232151e-05)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, early: pair tail: mean minus early 0.27473 against 0.244942586 of the pair seed (2.19482996 of 15 % of sigma 0.090211954)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, late: pair tail: late minus mean 0.19894 against 0.24072841 of the pair seed (3.08901994 of 15 % of sigma 0.090211954)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: play-back at offgrid_inner (120, 2.16): 889.714982 against 809.0336 (1.99451252 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: play-back at mid_reference (160, 2.88): 1047.56436 against 1137.105 (1.57488774 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: play-back at mid_slow_light (2560, 0.72): 155.189709 against 181.3857 (2.88842958 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: pair tail: late minus mean 326.6979 against 340.332997 of the pair seed (1.49279713 of 15 % of sigma 60.8924338)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 359.5193 against 394.215079 of the pair seed (2.62770251 of 15 % of sigma 88.0262108)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at next_to_corner (5120, 0.72): 1273.46126 against 1379.812 (1.54152504 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, early: play-back at next_to_corner (5120, 0.72): 47.215853 against 44.90736 (1.02811343 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at mid_slow_light (2560, 0.72): 1000.05946 against 1143.682 (2.51158179 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 381.5936 against 409.567281 of the pair seed (2.10751308 of 15 % of sigma 88.4866265)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 566.938 against 613.564338 of the pair seed (2.32843156 of 15 % of sigma 133.489245)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, early: play-back at next_to_corner (5120, 0.72): 18.5135099 against 16.41066 (1.05142497 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at mid_slow_light (2560, 0.72): 940.735538 against 1083.295 (2.63196011 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: tail at mid_last (160, 11.52): mean minus early 3.36033905 against 3.15595214 of the check seed (1.10793395 of 15 % of sigma 1.22750784)
- NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: tail at mid_last (160, 11.52): late minus mean 4.15677944 against 4.47380858 of the check seed (1.72164246 of 15 % of sigma 1.22750784)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.35097 against 0.445624984 of the pair seed (2.58215962 of 15 % of sigma 0.244239579)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: pair tail: late minus mean 0.90199 against 0.8724155 of the pair seed (1.04065589 of 15 % of sigma 0.189624202)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: the upper 3-sigma point at (1280, 0.72) is not above typical as printed (parabola, addition 1.56170824e-05)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: tail at mid_last (2560, 23.04): late minus mean 1910.84624 against 1863.72564 of the check seed (1.09043458 of 15 % of sigma 288.141545)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: pair tail: late minus mean 236.91 against 266.83487 of the pair seed (3.07218952 of 15 % of sigma 64.9374084)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: pair tail: late minus mean 331.1851 against 386.779941 of the pair seed (3.99796057 of 15 % of sigma 92.705611)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: tail at mid_last (2560, 11.52): late minus mean 2207.51495 against 2146.24037 of the check seed (1.67468888 of 15 % of sigma 243.90638)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: pair tail: late minus mean 231.8512 against 261.758324 of the pair seed (3.04152232 of 15 % of sigma 65.5527494)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: pair tail: late minus mean 332.1192 against 389.787936 of the pair seed (4.12535074 of 15 % of sigma 93.1944502)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: the upper 3-sigma point at (1280, 0.36) is not above typical as printed (parabola, addition 0.000896485408)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_rise, late: pair tail: late minus mean 226.4077 against 246.454364 of the pair seed (2.03975726 of 15 % of sigma 65.5176118)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C rise_transition, late: pair tail: late minus mean 332.2514 against 395.846305 of the pair seed (4.53754124 of 15 % of sigma 93.4368248)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C fall_transition, late: tail at mid_last (2560, 11.52): late minus mean 2237.90393 against 2168.50941 of the check seed (1.90378205 of 15 % of sigma 242.989545)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: pair tail: mean minus early 0.2217 against 0.239646074 of the pair seed (1.12336986 of 15 % of sigma 0.106227808)
- INVx1_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: pair tail: late minus mean 0.31543 against 0.331588186 of the pair seed (1.0166811 of 15 % of sigma 0.106227808)

## Tails at the pair corners

The 3-sigma points are weighted quantiles of the importance-sampled dies. The early and late errors are shares of 0.15 of the reference sigma, and above 1 misses. The effective count is the lesser of the two sides.

| cell | corner | table | lower (ps) | upper (ps) | early error | late error | effective count |
|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 90.27 | 556.14 | 0.17 | 0.22 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 101.58 | 836.36 | 0.16 | 0.20 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 89.39 | 343.38 | 0.18 | 20.23 | 4.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 93.49 | 459.92 | 0.24 | 18.47 | 4.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 89.50 | 543.58 | 0.15 | 0.21 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 97.81 | 798.98 | 0.15 | 0.25 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 86.11 | 272.15 | 0.09 | 2.16 | 3.2 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 93.90 | 368.23 | 0.22 | 3.76 | 3.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 36.38 | 46.74 | 0.17 | 0.10 | 7.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 52.27 | 56.01 | 0.92 | 0.99 | 7.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 16.01 | 29.90 | 0.04 | 0.01 | 1.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 30.79 | 31.18 | 3.59 | 1.12 | 1.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 34.00 | 44.76 | 0.14 | 0.16 | 8.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 50.38 | 54.04 | 0.27 | 0.65 | 8.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 17.28 | 31.26 | 0.03 | 0.11 | 9.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 31.98 | 32.41 | 2.06 | 0.72 | 9.6 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 31.02 | 42.03 | 0.22 | 0.16 | 11.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 48.15 | 52.15 | 0.56 | 0.39 | 11.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 18.34 | 32.40 | 0.02 | 0.02 | 3.1 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 33.22 | 33.70 | 2.19 | 3.09 | 3.1 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 134.54 | 950.54 | 0.11 | 16.23 | 5.5 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 107.77 | 794.71 | 0.18 | 0.41 | 5.5 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 126.03 | 1002.56 | 0.51 | 1.61 | 1.4 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 70.38 | 507.05 | 0.21 | 1.49 | 1.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 254.19 | 824.46 | 0.20 | 2.63 | 5.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 249.14 | 1122.64 | 0.31 | 3.21 | 5.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 150.95 | 1306.11 | 0.72 | 0.91 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 135.40 | 1901.78 | 0.72 | 0.48 | 4.3 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 250.41 | 834.62 | 0.16 | 2.11 | 3.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 255.61 | 1102.70 | 0.26 | 2.33 | 3.9 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 150.50 | 1288.84 | 0.05 | 0.48 | 1.6 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 132.18 | 1841.56 | 0.02 | 0.13 | 1.6 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 15.63 | 20.42 | 0.02 | 0.01 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 22.11 | 26.25 | 0.05 | 0.04 | 1.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 11.70 | 14.94 | 0.26 | 0.17 | 8.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 19.08 | 20.71 | 0.38 | 0.99 | 8.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 14.99 | 19.52 | 0.02 | 0.00 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 20.66 | 24.35 | 0.17 | 0.15 | 5.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 12.79 | 15.99 | 0.02 | 0.10 | 2.5 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 19.90 | 21.02 | 0.19 | 0.71 | 2.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 29.80 | 43.51 | 0.30 | 0.13 | 3.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 45.60 | 50.40 | 0.57 | 0.07 | 3.4 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 25.03 | 44.77 | 0.47 | 0.03 | 2.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 43.25 | 44.86 | 2.58 | 0.41 | 2.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 33.88 | 47.39 | 0.05 | 0.36 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 48.71 | 52.66 | 0.31 | 0.86 | 4.5 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 23.74 | 43.62 | 0.17 | 0.01 | 1.1 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 41.92 | 43.16 | 0.53 | 1.04 | 1.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 109.83 | 490.26 | 0.06 | 0.09 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 136.87 | 755.60 | 0.05 | 0.06 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 72.76 | 302.09 | 0.08 | 0.09 | 2.1 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 71.25 | 432.42 | 0.09 | 0.10 | 2.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 20.84 | 27.47 | 0.34 | 0.42 | 2.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 19.74 | 24.42 | 0.16 | 0.11 | 2.1 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 21.48 | 28.20 | 0.09 | 0.17 | 1.4 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 15.92 | 18.53 | 0.74 | 0.44 | 1.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 297.38 | 709.47 | 0.34 | 3.07 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 334.10 | 912.47 | 0.56 | 4.00 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 146.31 | 470.88 | 0.05 | 0.18 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 109.99 | 494.95 | 0.21 | 0.22 | 4.0 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 311.45 | 720.66 | 0.37 | 3.04 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 330.73 | 915.00 | 0.65 | 4.13 | 10.5 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 147.63 | 480.98 | 0.12 | 0.16 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 112.02 | 515.12 | 0.31 | 0.22 | 6.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 320.61 | 713.68 | 0.66 | 2.04 | 7.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 323.92 | 920.93 | 0.34 | 4.54 | 7.8 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 149.07 | 493.58 | 0.04 | 0.13 | 2.2 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 112.72 | 529.92 | 0.17 | 0.19 | 2.2 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 29.74 | 40.37 | 0.03 | 0.02 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 38.24 | 39.98 | 0.50 | 0.32 | 2.4 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 19.03 | 30.50 | 0.15 | 0.15 | 2.5 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 33.81 | 34.38 | 1.12 | 1.02 | 2.5 |

The largest late tail error is 20.23 of 0.15 sigma (NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).
The largest early tail error is 3.59 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition).
The least effective count is 1.1 (NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B cell_fall).

### Tails at mid_last

The away points are the weighted 3-sigma points of the check seed's importance-sampled dies at mid_last. Each error compares the distance of a point from the check seed's control-variate mean with the distance of the written early or late entry there from the mean, taking the worse of the mean entry and that control-variate mean. Errors are shares of 0.15 of the check seed's sigma, and above 1 misses.

| cell | corner | table | away lower (ps) | away upper (ps) | away early error | away late error |
|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1369.08 | 4368.21 | 0.09 | 0.30 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1109.63 | 5568.01 | 0.20 | 0.30 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1161.74 | 2593.32 | 0.19 | 2.04 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 990.37 | 2662.97 | 0.13 | 5.97 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 1365.68 | 4358.18 | 0.01 | 0.09 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 1105.09 | 5529.90 | 0.07 | 0.11 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 1198.88 | 2657.62 | 0.44 | 2.65 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 1072.35 | 2557.18 | 0.24 | 5.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 154.55 | 188.91 | 0.37 | 0.19 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 268.83 | 301.60 | 0.32 | 0.57 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 77.73 | 107.40 | 0.02 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 123.01 | 131.58 | 0.49 | 0.14 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 149.92 | 182.20 | 0.08 | 0.13 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 266.69 | 301.80 | 0.06 | 0.75 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 78.38 | 108.07 | 0.02 | 0.01 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 124.52 | 133.32 | 0.24 | 0.23 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | 143.02 | 175.22 | 0.31 | 0.51 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 265.58 | 301.22 | 0.36 | 0.63 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | 79.12 | 108.83 | 0.05 | 0.02 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 125.64 | 134.56 | 0.31 | 1.71 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 836.65 | 4176.88 | 0.19 | 3.65 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 699.82 | 5519.51 | 0.14 | 0.14 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 772.07 | 3287.11 | 0.15 | 5.10 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 404.61 | 3356.52 | 0.13 | 1.37 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1822.96 | 5790.86 | 0.10 | 4.14 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1857.37 | 8653.99 | 0.19 | 7.54 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1112.30 | 8816.46 | 0.04 | 0.33 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 1092.46 | 13330.03 | 0.01 | 0.07 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 1811.25 | 5967.02 | 0.10 | 4.57 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 1890.72 | 8533.59 | 0.13 | 7.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 1111.37 | 8795.57 | 0.00 | 0.24 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 1088.89 | 13241.29 | 0.01 | 0.12 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 102.76 | 134.63 | 0.06 | 0.02 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 150.11 | 174.97 | 0.23 | 0.32 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 70.99 | 95.44 | 0.37 | 0.06 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 133.54 | 144.28 | 0.18 | 0.41 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 102.10 | 133.70 | 0.09 | 0.01 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 148.56 | 173.09 | 0.17 | 0.18 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 83.77 | 107.77 | 0.04 | 0.29 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 141.05 | 148.68 | 1.11 | 1.72 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 144.17 | 186.77 | 0.23 | 0.20 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 258.75 | 308.78 | 0.06 | 0.36 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 118.43 | 174.48 | 0.02 | 0.02 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 205.24 | 246.97 | 0.09 | 0.15 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 151.26 | 197.07 | 0.06 | 0.06 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 261.45 | 308.21 | 0.12 | 0.43 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 117.97 | 173.79 | 0.01 | 0.01 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 203.64 | 244.99 | 0.04 | 0.13 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1602.44 | 4354.78 | 0.08 | 0.17 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 1310.45 | 5600.44 | 0.10 | 0.06 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1270.85 | 3056.15 | 0.05 | 0.40 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 988.80 | 3202.87 | 0.13 | 1.09 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 72.53 | 113.62 | 0.19 | 0.66 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 131.21 | 164.49 | 0.02 | 0.03 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 77.94 | 113.64 | 0.03 | 0.49 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 99.28 | 117.37 | 0.18 | 0.15 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1991.94 | 4520.36 | 0.28 | 2.52 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | 2263.17 | 6427.58 | 0.35 | 9.04 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 1048.65 | 3135.06 | 0.14 | 0.19 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | 921.37 | 3281.04 | 0.23 | 1.67 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | 2006.98 | 4548.72 | 0.13 | 3.32 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | 2244.23 | 6081.97 | 0.60 | 4.77 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 1050.90 | 3152.14 | 0.03 | 0.05 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | 925.32 | 3307.06 | 0.13 | 1.58 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | 2000.19 | 4626.43 | 0.28 | 5.58 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | 2203.68 | 6311.72 | 0.41 | 7.39 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 1054.21 | 3156.69 | 0.12 | 0.33 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | 925.39 | 3318.56 | 0.11 | 1.90 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 122.73 | 153.13 | 0.03 | 0.02 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 188.93 | 217.62 | 0.13 | 0.12 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 95.63 | 121.26 | 0.01 | 0.01 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 150.89 | 162.57 | 0.42 | 0.29 |

The largest away late error is 9.04 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition.
The largest away early error is 1.11 of 0.15 sigma, at mid_last of NAND2xp5_ASAP7_75t_L tt_0p70v_25c Y B fall_transition.

## Cost

Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count is 2 K L + 4 G + 14 + 5 (2 K + 5) transients an output for K devices, L lattice points and G grid points, taken for the largest table of the cell and corner.

| cell | corner | devices | lattice | grid points | transients | plan's count | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 77 | 2799 | 579 | 678 | 160 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 5x4 | 56 | 2395 | 563 | 1127 | 179 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 4 | 6x4 | 77 | 2745 | 579 | 371 | 199 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 4 | 7x4 | 84 | 3980 | 639 | 1815 | 199 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1862 | 403 | 110 | 211 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 4 | 5x4 | 56 | 2015 | 463 | 197 | 217 |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 2 | 6x4 | 77 | 1934 | 463 | 128 | 219 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 | 4x4 | 49 | 1857 | 403 | 94 | 219 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 6 | 7x4 | 84 | 2995 | 771 | 2328 | 219 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | 5x4 | 56 | 1650 | 363 | 45 | 221 |

