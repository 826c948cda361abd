# Early and late views of the CI sample

The report below is `build/report/views.md` of the CI run at commit 460a9fc (`bash .ci/run` on a clean clone, eight idle cores), written by `tools/views_report.py`, with its own title dropped and one word of its second paragraph corrected (it said five play-back points where the run had eleven). In that run 292 of the 360 early and late tables at the nominal and kit corners were written and 68 left out, and none of the 120 at the near-threshold corners was written. The worst play-back error of a written table was 0.999 of the bound (early) and 0.971 (late). `racorr verify` passed on all 16 libraries, and every table left out stands in `signoff/pending` under `project:views:`.

Against the plan's budget, NOR3xp33 (L) took 493 s of ngspice at tt_0p70v_25c and 611 s at tt_0p285v_25c for the typical grid and both views, against 16 and 21 minutes for about 760 full transients, of which the Monte Carlo (200) and the verify mean runs are not built yet. The sample's sessions took 4463 s of ngspice in all.


`bash tests/check.sh` at commit 460a9fc. Every figure below is from its `build/report/views.tsv`.

## Model at the reference point

Errors are shares of the bound, max(5 %, 2 ps); above 1 misses. The fit-point error is the worst over the fit points, the play-back error the worst over the eleven play-back points, of the tables as written by `racorr char`.

| cell | corner | table | t0 (ps) | A (V ps) | mu (V) | sigma (mV) | Vgs - mu - 3 sigma (V) | fit early | fit late | play-back early | play-back late | early | late |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 37.63 | 29.262 | 0.200 | 13.58 | 0.044 | 0.22 | 0.19 | 4.61 | 6.02 | left out | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -149.69 | 43.373 | 0.204 | 13.61 | 0.040 | 1.12 | 0.39 | 0.00 | 8.64 | left out | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 65.51 | 20.898 | 0.207 | 14.42 | 0.035 | 0.36 | 0.34 | 4.84 | 6.95 | left out | left out |
| INVx1_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -110.25 | 28.618 | 0.212 | 14.43 | 0.030 | 2.03 | 0.46 | 0.00 | 20.83 | left out | left out |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | -1.51 | 37.804 | 0.256 | 10.55 | 0.047 | 0.11 | 0.11 | 2.95 | 4.90 | left out | left out |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -240.28 | 59.255 | 0.258 | 10.56 | 0.045 | 0.37 | 0.46 | 0.00 | 0.00 | left out | left out |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -1.91 | 32.052 | 0.266 | 11.22 | 0.035 | 0.24 | 0.24 | 3.63 | 6.28 | left out | left out |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -260.99 | 50.188 | 0.268 | 11.23 | 0.034 | 0.67 | 0.44 | 0.00 | 0.00 | left out | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -43.70 | 29.506 | 0.206 | 13.79 | 0.037 | 0.84 | 0.58 | 5.10 | 4.80 | left out | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -122.66 | 35.236 | 0.203 | 16.03 | 0.034 | 0.86 | 0.43 | 3.67 | 3.20 | left out | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -49.21 | 28.931 | 0.207 | 14.00 | 0.036 | 0.54 | 0.47 | 5.60 | 4.29 | left out | left out |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -93.12 | 24.556 | 0.211 | 16.52 | 0.025 | 1.42 | 0.54 | 0.00 | 3.00 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -18.99 | 23.677 | 0.200 | 16.43 | 0.036 | 0.37 | 0.34 | 4.88 | 7.77 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -131.68 | 36.846 | 0.201 | 16.53 | 0.034 | 0.95 | 0.52 | 5.67 | 4.61 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -26.33 | 21.470 | 0.211 | 10.23 | 0.043 | 0.14 | 0.14 | 3.56 | 4.77 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -130.84 | 30.236 | 0.215 | 10.32 | 0.039 | 0.29 | 0.19 | 3.37 | 2.95 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -17.84 | 23.744 | 0.199 | 16.62 | 0.036 | 0.37 | 0.34 | 4.94 | 7.95 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -128.68 | 36.399 | 0.200 | 16.66 | 0.035 | 1.02 | 0.52 | 0.00 | 4.69 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | -26.20 | 21.133 | 0.212 | 10.39 | 0.042 | 0.14 | 0.14 | 3.71 | 5.36 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -131.10 | 30.270 | 0.215 | 10.32 | 0.039 | 0.41 | 0.40 | 3.88 | 3.08 | left out | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 4.16 | 37.444 | 0.267 | 10.94 | 0.035 | 0.69 | 0.53 | 4.43 | 4.92 | left out | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -185.89 | 46.435 | 0.260 | 12.29 | 0.039 | 1.18 | 0.27 | 0.00 | 2.08 | left out | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -52.71 | 43.656 | 0.264 | 10.89 | 0.039 | 0.38 | 0.35 | 4.55 | 4.89 | left out | left out |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -198.48 | 40.732 | 0.268 | 13.07 | 0.028 | 1.32 | 0.41 | 0.00 | 2.34 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 12.63 | 22.396 | 0.188 | 16.06 | 0.393 | 0.00 | 0.01 | 0.64 | 0.75 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 30.40 | 7.370 | 0.384 | 15.62 | 0.199 | 0.50 | 0.08 | 1.01 | 1.50 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -29.63 | 59.170 | -0.053 | 10.51 | 0.651 | 0.00 | 0.00 | 0.64 | 0.43 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 30.85 | 4.197 | 0.419 | 11.23 | 0.177 | 0.06 | 0.03 | 0.50 | 0.83 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 12.43 | 22.571 | 0.180 | 16.15 | 0.402 | 0.00 | 0.00 | 0.68 | 0.77 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 29.93 | 7.202 | 0.375 | 16.37 | 0.206 | 0.35 | 0.07 | 1.15 | 1.20 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 7.35 | 23.468 | 0.177 | 12.19 | 0.416 | 0.00 | 0.00 | 0.78 | 0.57 | written | written |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 35.12 | 3.109 | 0.440 | 10.28 | 0.159 | 0.06 | 0.03 | 0.60 | 0.85 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 14.02 | 23.334 | 0.204 | 13.40 | 0.386 | 0.01 | 0.01 | 0.60 | 0.59 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 33.78 | 10.366 | 0.366 | 13.54 | 0.224 | 0.12 | 0.05 | 0.54 | 0.62 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 9.92 | 24.475 | 0.160 | 14.21 | 0.428 | 0.00 | 0.01 | 0.69 | 0.74 | written | written |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 34.22 | 4.229 | 0.412 | 14.37 | 0.175 | 0.07 | 0.02 | 0.67 | 1.09 | written | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -40.94 | 93.231 | 0.024 | 12.01 | 0.570 | 0.00 | 0.00 | 0.79 | 0.62 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 47.42 | 17.307 | 0.358 | 12.33 | 0.236 | 0.41 | 0.19 | 1.35 | 1.71 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | 17.85 | 46.650 | 0.139 | 23.96 | 0.419 | 0.04 | 0.02 | 0.86 | 1.09 | written | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 62.50 | 4.765 | 0.437 | 23.61 | 0.122 | 0.24 | 0.11 | 1.17 | 3.07 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | 5.44 | 53.277 | 0.153 | 13.33 | 0.437 | 0.01 | 0.01 | 0.90 | 0.76 | written | written |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 59.53 | 12.415 | 0.394 | 11.62 | 0.201 | 0.41 | 0.09 | 1.20 | 1.82 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | 16.94 | 47.571 | 0.131 | 24.00 | 0.427 | 0.02 | 0.02 | 0.92 | 1.13 | written | left out |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 60.54 | 4.879 | 0.428 | 24.31 | 0.129 | 0.19 | 0.08 | 1.15 | 2.72 | left out | left out |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | -61.74 | 106.423 | -0.163 | 13.93 | 0.751 | 0.00 | 0.01 | 0.40 | 0.34 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 15.30 | 12.697 | 0.320 | 16.50 | 0.260 | 0.03 | 0.02 | 0.29 | 0.56 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -26.12 | 57.294 | 0.041 | 13.77 | 0.548 | 0.01 | 0.01 | 0.43 | 0.50 | written | written |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 18.14 | 6.349 | 0.367 | 16.61 | 0.213 | 0.09 | 0.04 | 0.49 | 0.45 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | 23.19 | 31.863 | 0.255 | 12.77 | 0.042 | 0.20 | 0.20 | 4.02 | 6.29 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -196.64 | 48.336 | 0.257 | 12.85 | 0.039 | 0.63 | 0.46 | 0.00 | 0.00 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -38.38 | 36.427 | 0.268 | 7.95 | 0.043 | 0.09 | 0.09 | 3.07 | 3.94 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -281.75 | 52.174 | 0.270 | 8.00 | 0.041 | 0.15 | 0.13 | 3.48 | 2.74 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | 24.39 | 32.043 | 0.254 | 12.90 | 0.042 | 0.20 | 0.20 | 4.05 | 6.33 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | -192.87 | 47.853 | 0.257 | 12.93 | 0.040 | 0.67 | 0.42 | 0.00 | 0.00 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | -39.37 | 35.905 | 0.268 | 8.01 | 0.043 | 0.09 | 0.09 | 3.16 | 4.44 | left out | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | -281.82 | 52.184 | 0.270 | 8.00 | 0.041 | 0.25 | 0.17 | 3.20 | 2.89 | left out | left out |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 8.96 | 27.304 | 0.133 | 13.20 | 0.528 | 0.00 | 0.00 | 0.65 | 0.39 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 31.54 | 4.409 | 0.442 | 13.23 | 0.219 | 0.39 | 0.05 | 0.98 | 0.91 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -2.27 | 40.287 | -0.025 | 14.06 | 0.683 | 0.00 | 0.00 | 0.79 | 0.39 | written | written |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 32.81 | 1.333 | 0.506 | 13.96 | 0.152 | 0.08 | 0.04 | 0.53 | 0.79 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_rise | -112.60 | 60.717 | 0.257 | 9.18 | 0.050 | 0.07 | 0.07 | 4.02 | 5.27 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A rise_transition | -368.66 | 90.654 | 0.260 | 9.26 | 0.048 | 0.15 | 0.12 | 3.49 | 3.20 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A cell_fall | -131.65 | 58.843 | 0.257 | 19.31 | 0.020 | 1.20 | 0.82 | 0.00 | 17.41 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y A fall_transition | -456.76 | 93.680 | 0.258 | 19.37 | 0.019 | 2.41 | 0.89 | 0.00 | 6.10 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_rise | -116.03 | 60.630 | 0.257 | 9.27 | 0.050 | 0.07 | 0.07 | 4.18 | 5.71 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B rise_transition | -368.59 | 90.646 | 0.260 | 9.26 | 0.048 | 0.19 | 0.62 | 3.44 | 3.08 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B cell_fall | -129.97 | 58.905 | 0.256 | 19.40 | 0.020 | 1.17 | 0.82 | 0.00 | 17.61 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | Y B fall_transition | -449.44 | 92.703 | 0.257 | 19.45 | 0.020 | 2.41 | 0.89 | 0.00 | 6.60 | left out | left out |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 3.97 | 31.617 | 0.066 | 15.79 | 0.587 | 0.01 | 0.01 | 0.37 | 0.35 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 29.37 | 2.405 | 0.490 | 14.53 | 0.166 | 0.51 | 0.08 | 0.44 | 0.55 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -411.26 | 2302.050 | -4.309 | 11.30 | 4.975 | 0.00 | 0.00 | 0.44 | 0.28 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 29.41 | 1.310 | 0.517 | 12.11 | 0.147 | 0.07 | 0.03 | 0.21 | 0.52 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 3.79 | 31.988 | 0.052 | 15.88 | 0.600 | 0.01 | 0.01 | 0.40 | 0.37 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 28.14 | 2.606 | 0.468 | 15.55 | 0.186 | 0.42 | 0.07 | 0.41 | 0.43 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -48.13 | 124.145 | -0.552 | 12.72 | 1.214 | 0.01 | 0.01 | 0.56 | 0.36 | written | written |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 31.42 | 1.265 | 0.507 | 9.75 | 0.164 | 0.10 | 0.04 | 0.25 | 0.39 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -117.04 | 251.589 | -0.733 | 14.71 | 1.389 | 0.00 | 0.00 | 0.22 | 0.22 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 18.33 | 4.914 | 0.426 | 16.37 | 0.225 | 0.01 | 0.01 | 0.16 | 0.27 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -76.33 | 153.884 | -0.437 | 14.18 | 1.095 | 0.00 | 0.00 | 0.22 | 0.20 | written | written |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 17.57 | 3.400 | 0.419 | 17.24 | 0.230 | 0.09 | 0.04 | 0.25 | 0.21 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | -12.97 | 44.128 | 0.124 | 11.89 | 0.541 | 0.00 | 0.00 | 0.55 | 0.57 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 33.60 | 9.178 | 0.431 | 12.44 | 0.231 | 0.47 | 0.13 | 1.18 | 1.47 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | 11.28 | 27.676 | 0.173 | 24.28 | 0.455 | 0.01 | 0.02 | 0.60 | 0.83 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 40.82 | 4.039 | 0.469 | 23.22 | 0.161 | 0.38 | 0.13 | 1.29 | 1.86 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | 9.72 | 25.451 | 0.244 | 13.56 | 0.415 | 0.01 | 0.02 | 0.62 | 0.70 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 37.49 | 7.732 | 0.448 | 11.88 | 0.217 | 0.27 | 0.11 | 0.78 | 1.79 | written | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | 11.19 | 27.626 | 0.169 | 24.30 | 0.458 | 0.01 | 0.02 | 0.65 | 0.88 | written | written |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 39.77 | 4.049 | 0.458 | 24.47 | 0.168 | 0.34 | 0.10 | 1.18 | 1.74 | left out | left out |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -141.78 | 548.138 | -2.123 | 15.04 | 2.848 | 0.00 | 0.00 | 0.50 | 0.27 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 28.49 | 0.389 | 0.639 | 12.78 | 0.093 | 0.15 | 0.07 | 0.46 | 0.96 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -176.01 | 634.611 | -2.138 | 11.76 | 2.873 | 0.00 | 0.01 | 0.47 | 0.24 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.27 | 0.626 | 0.566 | 13.43 | 0.163 | 0.07 | 0.01 | 0.33 | 0.58 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -127.06 | 465.689 | -1.906 | 15.17 | 2.630 | 0.01 | 0.01 | 0.54 | 0.28 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 27.43 | 0.416 | 0.620 | 14.23 | 0.107 | 0.15 | 0.06 | 0.39 | 0.74 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -180.42 | 741.255 | -2.513 | 12.69 | 3.245 | 0.01 | 0.01 | 0.69 | 0.38 | written | written |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 29.06 | 0.395 | 0.582 | 10.01 | 0.158 | 0.06 | 0.03 | 0.24 | 0.50 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -130.43 | 500.653 | -2.007 | 12.70 | 2.739 | 0.00 | 0.01 | 0.42 | 0.21 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 29.70 | 1.640 | 0.534 | 12.10 | 0.200 | 0.19 | 0.04 | 0.00 | 0.00 | left out | left out |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -225.44 | 1142.470 | -3.420 | 13.62 | 4.149 | 0.01 | 0.00 | 0.57 | 0.32 | written | written |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 29.92 | 0.418 | 0.592 | 12.31 | 0.141 | 0.05 | 0.03 | 0.32 | 0.47 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -39.69 | 93.269 | -0.236 | 12.19 | 0.970 | 0.00 | 0.00 | 0.58 | 0.30 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 32.51 | 4.519 | 0.497 | 12.79 | 0.235 | 0.23 | 0.19 | 0.87 | 1.66 | written | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -0.59 | 43.331 | -0.004 | 23.51 | 0.704 | 0.01 | 0.01 | 0.59 | 0.30 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 39.02 | 1.392 | 0.570 | 21.15 | 0.136 | 0.18 | 0.08 | 1.20 | 1.90 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | 0.74 | 36.654 | 0.101 | 13.89 | 0.628 | 0.00 | 0.00 | 0.75 | 0.44 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 35.53 | 3.719 | 0.513 | 11.41 | 0.223 | 0.24 | 0.08 | 1.14 | 1.23 | left out | left out |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -1.40 | 44.621 | -0.024 | 23.63 | 0.724 | 0.01 | 0.01 | 0.67 | 0.32 | written | written |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 37.88 | 1.434 | 0.551 | 23.03 | 0.150 | 0.14 | 0.07 | 1.15 | 1.68 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -45.99 | 46.249 | 0.202 | 11.82 | 0.048 | 0.13 | 0.13 | 4.08 | 4.97 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -235.62 | 66.393 | 0.205 | 11.94 | 0.044 | 0.31 | 1.00 | 4.05 | 0.00 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | -16.26 | 40.099 | 0.194 | 24.79 | 0.017 | 1.75 | 1.03 | 0.00 | 0.00 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -224.93 | 59.221 | 0.195 | 24.87 | 0.015 | 3.90 | 0.90 | 0.00 | 5.57 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -44.45 | 45.652 | 0.202 | 12.05 | 0.047 | 0.13 | 0.13 | 4.22 | 5.48 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -235.07 | 66.321 | 0.205 | 11.94 | 0.044 | 0.44 | 0.67 | 4.39 | 3.00 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | -15.01 | 40.127 | 0.193 | 24.95 | 0.017 | 1.71 | 1.01 | 0.00 | 0.00 | left out | left out |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -221.46 | 58.596 | 0.195 | 24.99 | 0.015 | 4.09 | 0.90 | 0.00 | 5.70 | left out | left out |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | -96.02 | 217.883 | -0.727 | 15.04 | 1.452 | 0.00 | 0.00 | 0.15 | 0.15 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 15.52 | 3.264 | 0.455 | 16.41 | 0.266 | 0.03 | 0.01 | 0.15 | 0.17 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -124.72 | 320.904 | -1.056 | 14.21 | 1.784 | 0.00 | 0.00 | 0.12 | 0.13 | written | written |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 16.30 | 1.647 | 0.503 | 16.36 | 0.218 | 0.13 | 0.02 | 0.16 | 0.14 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 28.32 | 36.748 | 0.218 | 10.53 | 0.381 | 0.00 | 0.00 | 0.74 | 0.67 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 49.85 | 9.033 | 0.423 | 10.54 | 0.176 | 0.09 | 0.04 | 0.70 | 1.10 | written | left out |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 28.07 | 34.748 | 0.206 | 11.19 | 0.391 | 0.00 | 0.00 | 0.79 | 0.66 | written | written |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 47.48 | 3.516 | 0.467 | 11.19 | 0.129 | 0.35 | 0.01 | 0.50 | 0.94 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | 17.93 | 18.633 | 0.289 | 12.68 | 0.303 | 0.00 | 0.00 | 0.72 | 0.77 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 26.26 | 10.181 | 0.407 | 12.48 | 0.186 | 0.08 | 0.04 | 0.80 | 0.78 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 2.46 | 23.678 | 0.271 | 7.96 | 0.335 | 0.00 | 0.00 | 0.53 | 0.61 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 23.69 | 7.940 | 0.424 | 8.54 | 0.180 | 0.07 | 0.01 | 0.42 | 0.55 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 18.16 | 18.595 | 0.283 | 12.88 | 0.308 | 0.01 | 0.00 | 0.74 | 0.74 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 26.28 | 9.871 | 0.403 | 12.91 | 0.189 | 0.09 | 0.04 | 0.83 | 0.84 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 14.74 | 17.584 | 0.310 | 9.24 | 0.293 | 0.01 | 0.00 | 0.64 | 0.62 | written | written |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 31.41 | 5.308 | 0.459 | 8.24 | 0.147 | 0.11 | 0.01 | 0.42 | 0.57 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -11.36 | 59.940 | 0.215 | 9.25 | 0.387 | 0.00 | 0.00 | 0.61 | 0.67 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 41.34 | 22.043 | 0.394 | 9.57 | 0.207 | 0.56 | 0.07 | 0.44 | 0.79 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 36.36 | 32.188 | 0.282 | 19.26 | 0.291 | 0.03 | 0.04 | 1.03 | 1.25 | left out | left out |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 51.22 | 9.875 | 0.436 | 18.95 | 0.137 | 0.18 | 0.04 | 1.03 | 1.52 | left out | left out |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_rise | 20.84 | 40.310 | 0.280 | 10.30 | 0.319 | 0.01 | 0.01 | 0.73 | 0.70 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B rise_transition | 51.54 | 18.217 | 0.412 | 9.27 | 0.190 | 0.42 | 0.05 | 0.60 | 0.80 | written | written |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B cell_fall | 36.04 | 32.345 | 0.278 | 19.30 | 0.294 | 0.03 | 0.04 | 1.04 | 1.26 | left out | left out |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | Y B fall_transition | 49.50 | 9.997 | 0.430 | 19.38 | 0.142 | 0.44 | 0.09 | 1.06 | 1.64 | left out | left out |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_rise | -5.94 | 37.470 | 0.223 | 10.75 | 0.375 | 0.01 | 0.01 | 0.37 | 0.46 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A rise_transition | 11.24 | 15.842 | 0.358 | 12.68 | 0.234 | 0.05 | 0.03 | 0.34 | 0.43 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A cell_fall | 2.06 | 29.719 | 0.268 | 10.84 | 0.330 | 0.01 | 0.01 | 0.39 | 0.56 | written | written |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | Y A fall_transition | 13.87 | 8.924 | 0.398 | 12.81 | 0.194 | 0.06 | 0.07 | 0.52 | 0.59 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 17.26 | 19.672 | 0.275 | 10.53 | 0.393 | 0.00 | 0.01 | 0.50 | 0.56 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 30.87 | 5.393 | 0.479 | 10.55 | 0.189 | 0.07 | 0.03 | 0.75 | 0.88 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 13.50 | 21.933 | 0.221 | 11.22 | 0.445 | 0.00 | 0.00 | 0.64 | 0.58 | written | written |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 30.14 | 2.734 | 0.501 | 11.22 | 0.165 | 0.20 | 0.03 | 0.51 | 0.83 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | 15.55 | 19.587 | 0.254 | 12.70 | 0.408 | 0.00 | 0.00 | 0.67 | 0.66 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 27.32 | 3.842 | 0.491 | 12.26 | 0.172 | 0.14 | 0.06 | 0.76 | 1.23 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -31.07 | 66.212 | -0.065 | 8.31 | 0.740 | 0.03 | 0.01 | 0.55 | 0.33 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 24.10 | 3.824 | 0.481 | 8.97 | 0.192 | 0.12 | 0.03 | 0.28 | 0.37 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 15.49 | 19.791 | 0.242 | 12.90 | 0.419 | 0.01 | 0.00 | 0.69 | 0.64 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 28.83 | 2.974 | 0.506 | 12.89 | 0.155 | 0.14 | 0.06 | 0.69 | 1.27 | written | left out |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 9.59 | 22.486 | 0.229 | 9.77 | 0.442 | 0.00 | 0.00 | 0.73 | 0.46 | written | written |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 30.41 | 2.026 | 0.530 | 8.09 | 0.146 | 0.15 | 0.02 | 0.28 | 0.51 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -80.49 | 149.865 | -0.314 | 11.35 | 0.980 | 0.00 | 0.00 | 0.24 | 0.28 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 13.23 | 8.274 | 0.417 | 12.92 | 0.244 | 0.02 | 0.01 | 0.18 | 0.27 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | -28.94 | 65.458 | 0.018 | 11.33 | 0.648 | 0.00 | 0.01 | 0.25 | 0.30 | written | written |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 16.69 | 4.033 | 0.469 | 13.15 | 0.191 | 0.04 | 0.04 | 0.16 | 0.20 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | 2.66 | 36.842 | 0.052 | 10.45 | 0.686 | 0.00 | 0.00 | 0.28 | 0.24 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 31.27 | 1.570 | 0.580 | 10.38 | 0.159 | 0.15 | 0.03 | 0.30 | 0.42 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -8.75 | 54.522 | -0.133 | 11.12 | 0.870 | 0.00 | 0.00 | 0.42 | 0.28 | written | written |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 28.48 | 1.208 | 0.549 | 10.92 | 0.188 | 0.17 | 0.01 | 0.25 | 0.40 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -6.35 | 49.339 | -0.083 | 12.53 | 0.815 | 0.01 | 0.01 | 0.46 | 0.33 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 25.90 | 1.590 | 0.561 | 11.18 | 0.176 | 0.35 | 0.04 | 0.37 | 0.54 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -383.28 | 2230.700 | -4.409 | 9.04 | 5.152 | 0.00 | 0.00 | 0.41 | 0.22 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 23.82 | 1.835 | 0.529 | 9.65 | 0.212 | 0.12 | 0.03 | 0.16 | 0.17 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | -29.32 | 97.666 | -0.449 | 12.68 | 1.181 | 0.01 | 0.00 | 0.48 | 0.33 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 26.64 | 1.056 | 0.583 | 12.16 | 0.150 | 0.38 | 0.02 | 0.31 | 0.60 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | -640.01 | 6784.740 | -9.062 | 10.26 | 9.801 | 0.00 | 0.01 | 0.56 | 0.29 | written | written |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 29.44 | 0.506 | 0.624 | 7.73 | 0.123 | 0.16 | 0.03 | 0.28 | 0.27 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_rise | -45.24 | 105.831 | 0.012 | 9.65 | 0.659 | 0.00 | 0.00 | 0.67 | 0.41 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A rise_transition | 42.90 | 9.259 | 0.475 | 9.89 | 0.195 | 0.67 | 0.07 | 0.46 | 0.85 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A cell_fall | 19.10 | 48.267 | 0.166 | 19.18 | 0.477 | 0.01 | 0.01 | 0.81 | 0.84 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y A fall_transition | 53.40 | 3.151 | 0.523 | 18.37 | 0.122 | 1.04 | 0.06 | 0.00 | 1.44 | left out | left out |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_rise | 15.12 | 46.099 | 0.224 | 10.87 | 0.444 | 0.01 | 0.00 | 0.81 | 0.53 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B rise_transition | 52.69 | 6.477 | 0.503 | 9.19 | 0.170 | 0.67 | 0.05 | 0.45 | 0.90 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B cell_fall | 18.74 | 48.872 | 0.157 | 19.29 | 0.486 | 0.01 | 0.02 | 0.83 | 0.83 | written | written |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | Y B fall_transition | 53.07 | 2.921 | 0.521 | 19.22 | 0.122 | 1.01 | 0.05 | 0.00 | 1.41 | left out | left out |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -185.11 | 540.932 | -1.477 | 12.14 | 2.211 | 0.00 | 0.01 | 0.16 | 0.22 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 13.77 | 4.739 | 0.461 | 12.66 | 0.271 | 0.02 | 0.03 | 0.10 | 0.13 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | -137.22 | 360.318 | -1.091 | 11.77 | 1.826 | 0.00 | 0.00 | 0.16 | 0.20 | written | written |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 15.54 | 2.483 | 0.506 | 13.20 | 0.224 | 0.02 | 0.04 | 0.07 | 0.23 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_rise | -16.22 | 50.509 | 0.103 | 9.39 | 0.639 | 0.02 | 0.01 | 0.52 | 0.36 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A rise_transition | 31.08 | 5.873 | 0.523 | 9.96 | 0.217 | 0.42 | 0.04 | 0.60 | 0.51 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A cell_fall | 11.99 | 27.528 | 0.204 | 19.07 | 0.509 | 0.01 | 0.00 | 0.62 | 0.67 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y A fall_transition | 37.47 | 2.448 | 0.564 | 18.02 | 0.152 | 0.62 | 0.06 | 0.84 | 1.04 | written | left out |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_rise | 11.42 | 24.216 | 0.285 | 10.88 | 0.453 | 0.02 | 0.01 | 0.63 | 0.50 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B rise_transition | 36.96 | 3.782 | 0.564 | 9.32 | 0.178 | 0.79 | 0.04 | 0.78 | 0.72 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B cell_fall | 11.13 | 28.472 | 0.187 | 19.19 | 0.526 | 0.01 | 0.01 | 0.64 | 0.68 | written | written |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | Y B fall_transition | 36.59 | 2.479 | 0.550 | 19.18 | 0.162 | 0.55 | 0.05 | 0.84 | 1.04 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_rise | 11.69 | 45.099 | 0.206 | 9.45 | 0.396 | 0.00 | 0.00 | 0.77 | 0.55 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A rise_transition | 55.08 | 15.453 | 0.383 | 7.64 | 0.224 | 0.18 | 0.06 | 0.81 | 1.67 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A cell_fall | -651.14 | 3452.070 | -4.007 | 16.68 | 4.587 | 0.00 | 0.01 | 1.00 | 0.37 | left out | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y A fall_transition | 49.25 | 0.292 | 0.528 | 16.32 | 0.053 | 0.08 | 0.03 | 0.87 | 1.26 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_rise | -31.38 | 80.432 | 0.084 | 8.72 | 0.520 | 0.00 | 0.00 | 0.66 | 0.46 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B rise_transition | 55.10 | 14.820 | 0.389 | 8.03 | 0.217 | 0.18 | 0.10 | 1.16 | 1.49 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B cell_fall | -555.94 | 2622.310 | -3.404 | 16.64 | 3.984 | 0.01 | 0.01 | 0.94 | 0.35 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y B fall_transition | 50.77 | 0.325 | 0.531 | 15.21 | 0.053 | 0.07 | 0.03 | 0.95 | 1.33 | written | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_rise | -63.94 | 110.670 | 0.006 | 8.51 | 0.599 | 0.00 | 0.00 | 0.56 | 0.45 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C rise_transition | 50.86 | 16.026 | 0.382 | 8.24 | 0.224 | 0.22 | 0.17 | 1.22 | 1.34 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C cell_fall | -462.00 | 1912.120 | -2.803 | 16.60 | 3.383 | 0.01 | 0.01 | 0.87 | 0.35 | written | written |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | Y C fall_transition | 52.35 | 0.323 | 0.538 | 14.23 | 0.049 | 0.06 | 0.03 | 1.00 | 1.45 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | -59.95 | 47.269 | 0.205 | 8.15 | 0.056 | 0.04 | 0.04 | 2.80 | 3.63 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A rise_transition | -231.57 | 66.410 | 0.208 | 8.00 | 0.053 | 0.15 | 0.23 | 2.92 | 1.97 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 73.09 | 19.172 | 0.203 | 17.61 | 0.029 | 0.65 | 0.55 | 5.67 | 9.27 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A fall_transition | -83.99 | 23.710 | 0.208 | 17.67 | 0.024 | 2.91 | 0.63 | 0.00 | 33.93 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_rise | -68.47 | 49.612 | 0.203 | 8.01 | 0.058 | 0.04 | 0.04 | 2.66 | 3.25 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B rise_transition | -231.52 | 66.398 | 0.208 | 8.00 | 0.053 | 0.19 | 0.50 | 2.49 | 2.15 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B cell_fall | 71.62 | 19.265 | 0.204 | 17.45 | 0.029 | 0.66 | 0.55 | 5.68 | 9.47 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y B fall_transition | -85.64 | 24.011 | 0.209 | 17.54 | 0.023 | 2.72 | 0.66 | 0.00 | 16.45 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_rise | -70.55 | 50.445 | 0.203 | 7.90 | 0.058 | 0.04 | 0.09 | 2.57 | 3.13 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C rise_transition | -231.53 | 66.400 | 0.208 | 8.00 | 0.053 | 0.08 | 0.23 | 2.12 | 2.06 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C cell_fall | 69.44 | 19.415 | 0.205 | 17.26 | 0.028 | 0.69 | 0.55 | 5.69 | 9.69 | left out | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y C fall_transition | -88.23 | 24.358 | 0.210 | 17.42 | 0.023 | 2.67 | 0.69 | 0.00 | 11.87 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_rise | 6.10 | 28.919 | 0.191 | 10.12 | 0.549 | 0.00 | 0.00 | 0.60 | 0.36 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A rise_transition | 33.35 | 5.671 | 0.476 | 7.56 | 0.271 | 0.11 | 0.04 | 1.01 | 1.00 | left out | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A cell_fall | -227.13 | 1125.190 | -3.366 | 16.42 | 4.087 | 0.01 | 0.01 | 0.86 | 0.46 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y A fall_transition | 26.92 | 0.018 | 0.710 | 12.37 | 0.023 | 0.05 | 0.02 | 0.75 | 0.88 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_rise | -14.85 | 51.393 | 0.033 | 9.12 | 0.709 | 0.00 | 0.00 | 0.45 | 0.26 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B rise_transition | 37.16 | 3.299 | 0.548 | 8.26 | 0.197 | 0.10 | 0.09 | 0.97 | 1.27 | written | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B cell_fall | -214.51 | 1023.120 | -3.164 | 16.36 | 3.885 | 0.01 | 0.00 | 0.76 | 0.44 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y B fall_transition | 27.88 | 0.047 | 0.693 | 11.25 | 0.043 | 0.05 | 0.02 | 0.83 | 0.97 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_rise | -36.23 | 78.122 | -0.104 | 8.72 | 0.848 | 0.00 | 0.00 | 0.34 | 0.25 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C rise_transition | 31.52 | 5.715 | 0.481 | 8.61 | 0.263 | 0.21 | 0.18 | 0.95 | 1.42 | written | left out |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C cell_fall | -183.03 | 788.605 | -2.671 | 16.30 | 3.392 | 0.01 | 0.01 | 0.66 | 0.42 | written | written |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | Y C fall_transition | 29.18 | 0.025 | 0.718 | 9.72 | 0.023 | 0.05 | 0.02 | 0.91 | 1.09 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_rise | 14.33 | 20.691 | 0.302 | 9.81 | 0.369 | 0.00 | 0.01 | 0.51 | 0.51 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A rise_transition | 38.48 | 8.320 | 0.451 | 7.91 | 0.225 | 0.12 | 0.06 | 0.65 | 0.83 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A cell_fall | -74.89 | 213.509 | -1.004 | 16.93 | 1.653 | 0.01 | 0.01 | 0.87 | 0.36 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y A fall_transition | 29.14 | 0.613 | 0.540 | 16.26 | 0.111 | 0.07 | 0.04 | 0.80 | 1.20 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_rise | -6.84 | 37.383 | 0.185 | 8.76 | 0.489 | 0.00 | 0.01 | 0.42 | 0.39 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B rise_transition | 40.05 | 7.290 | 0.469 | 8.30 | 0.206 | 0.27 | 0.07 | 0.66 | 1.68 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B cell_fall | -38.03 | 106.034 | -0.491 | 16.87 | 1.141 | 0.01 | 0.01 | 0.82 | 0.36 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y B fall_transition | 30.63 | 0.488 | 0.569 | 14.56 | 0.088 | 0.09 | 0.04 | 0.81 | 1.30 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_rise | -19.08 | 47.136 | 0.137 | 8.45 | 0.538 | 0.04 | 0.04 | 0.35 | 0.40 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C rise_transition | 33.40 | 10.098 | 0.433 | 8.36 | 0.242 | 0.19 | 0.12 | 1.00 | 1.41 | written | left out |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C cell_fall | -19.86 | 66.918 | -0.237 | 16.83 | 0.886 | 0.01 | 0.01 | 0.77 | 0.36 | written | written |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | Y C fall_transition | 31.32 | 0.611 | 0.560 | 14.33 | 0.097 | 0.07 | 0.05 | 0.00 | 0.00 | left out | left out |

## Left out

- INVx1_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, early: play-back at unseen1 (20, 1.44): 44.4739325 against 41.954 (1.20128354 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: play-back at unseen1 (20, 1.44): 164.663063 against 173.9172 (1.06420031 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: fit point at 160, 0.72 misses its own -3 sigma run: 55.192645 against 58.46307 (1.11880029 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at unseen2 (640, 11.52): 1518.99523 against 1791.23 (3.03964063 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, early: play-back at unseen2 (640, 11.52): 320.561903 against 405.7727 (4.19992752 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: play-back at unseen2 (640, 11.52): 1467.80013 against 1239.946 (3.67522669 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: fit point at 160, 0.72 misses its own -3 sigma run: 43.8469097 against 48.78983 (2.02620929 of the bound)
- INVx1_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at unseen2 (640, 11.52): 1351.08689 against 1622.034 (3.34083141 of the bound)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, early: play-back at unseen1 (20, 1.44): 66.8917418 against 62.4138 (1.43492043 of the bound)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: play-back at unseen1 (20, 1.44): 193.131926 against 204.0311 (1.06838355 of the bound)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, early: the sweep does not rise with the shift (slope -0.769439312 per volt)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: the sweep does not rise with the shift (slope -0.769439312 per volt)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, early: play-back at unseen1 (20, 1.44): 57.4008617 against 52.7185 (1.77636377 of the bound)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: play-back at unseen1 (20, 1.44): 223.308132 against 237.2525 (1.17548752 of the bound)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, early: the sweep does not rise with the shift (slope -58.0102839 per volt)
- INVx1_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: the sweep does not rise with the shift (slope -58.0102839 per volt)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, early: play-back at unseen2 (320, 5.76): 260.983955 against 318.5628 (3.61491332 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: play-back at unseen1 (20, 0.72): 541.108646 against 573.5759 (1.13209965 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: play-back at unseen2 (320, 5.76): 305.989868 against 281.3941 (1.74813674 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at unseen4 (320, 0.72): 233.46337 against 277.8664 (3.1959985 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, early: play-back at unseen2 (320, 5.76): 226.019366 against 287.5728 (4.28089403 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: play-back at unseen1 (20, 0.72): 519.909395 against 549.1542 (1.06508536 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: fit point at 2560, 2.88 misses its own -3 sigma run: 196.929544 against 211.9548 (1.41777927 of the bound)
- HB1xp67_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at unseen4 (320, 0.72): 231.405641 against 272.1634 (2.99509478 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, early: play-back at unseen1 (20, 0.72): 38.3878009 against 36.31359 (1.03710547 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: play-back at unseen2 (320, 5.76): 1218.97075 against 1154.628 (1.11451917 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: play-back at unseen2 (320, 5.76): 361.301717 against 296.3894 (4.38020502 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at unseen2 (320, 5.76): 1485.15409 against 1761.532 (3.1379267 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, early: play-back at unseen2 (320, 5.76): 274.094241 against 300.9662 (1.78571274 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: play-back at unseen4 (320, 0.72): 359.533338 against 290.2464 (4.77435293 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: play-back at unseen2 (320, 5.76): 383.483432 against 328.2308 (3.36669391 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at unseen2 (320, 5.76): 1084.42151 against 1209.623 (2.07009106 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, early: play-back at unseen1 (20, 0.72): 38.0810791 against 35.96242 (1.05932953 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: play-back at unseen2 (320, 5.76): 1211.66452 against 1147.005 (1.1274496 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, early: fit point at 80, 0.36 misses its own -3 sigma run: 33.0092126 against 35.04026 (1.0155237 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: play-back at unseen2 (320, 5.76): 1460.55607 against 1737.391 (3.18678902 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, early: play-back at unseen2 (320, 5.76): 271.044482 against 297.0859 (1.75312377 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: play-back at unseen4 (320, 0.72): 361.198189 against 284.8467 (5.36088283 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, early: play-back at unseen2 (320, 5.76): 385.59479 against 332.4125 (3.19977679 of the bound)
- NAND2xp5_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at unseen2 (320, 5.76): 1070.32736 against 1209.196 (2.29687561 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, early: play-back at unseen1 (20, 0.72): 128.004416 against 121.5986 (1.05360028 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: play-back at unseen1 (20, 0.72): 705.195566 against 777.9218 (1.86975694 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, early: fit point at 5120, 0.36 misses its own -3 sigma run: 224.812166 against 238.9591 (1.18404644 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: play-back at unseen4 (640, 0.72): 286.159265 against 319.353 (2.07881151 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, early: play-back at unseen1 (20, 0.72): 138.956632 against 130.5197 (1.29282121 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: play-back at unseen2 (640, 5.76): 1983.33046 against 1778.755 (2.30020956 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, early: fit point at 5120, 0.36 misses its own -3 sigma run: 223.234874 against 239.0579 (1.32378186 of the bound)
- HB1xp67_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: play-back at unseen4 (640, 0.72): 344.286942 against 389.9486 (2.34193216 of the bound)
- NAND2xp5_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, early: play-back at unseen4 (160, 0.72): 49.4333561 against 52.05867 (1.00859815 of the bound)
- NAND2xp5_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, late: play-back at unseen4 (160, 0.72): 56.7702828 against 52.81838 (1.49641197 of the bound)
- NAND2xp5_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, early: play-back at unseen4 (160, 0.72): 47.2892901 against 50.18069 (1.15239542 of the bound)
- NAND2xp5_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, late: play-back at unseen4 (160, 0.72): 53.828741 against 50.78995 (1.19661113 of the bound)
- INVx1_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: play-back at unseen6 (160, 5.76): 86.3076573 against 81.85594 (1.08769561 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, early: play-back at unseen4 (320, 0.72): 82.3240407 against 88.2979 (1.3531147 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, late: play-back at unseen4 (320, 0.72): 105.253976 against 96.97812 (1.70674704 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A cell_fall, late: play-back at unseen2 (320, 5.76): 219.373983 against 208.0141 (1.09222239 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, early: play-back at unseen2 (320, 5.76): 190.140419 against 200.3482 (1.01900398 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: play-back at unseen2 (320, 5.76): 234.668898 against 219.3247 (1.39922205 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, early: play-back at unseen4 (320, 0.72): 88.0094512 against 93.61268 (1.19710894 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, late: play-back at unseen4 (320, 0.72): 106.548462 against 97.67534 (1.81686026 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B cell_fall, late: play-back at unseen2 (320, 5.76): 218.485138 against 206.8231 (1.12773067 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, early: play-back at unseen6 (320, 2.88): 133.393792 against 141.5591 (1.15362526 of the bound)
- NOR2xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, late: play-back at unseen2 (320, 5.76): 229.428877 against 216.2328 (1.22054351 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, early: play-back at unseen1 (20, 0.72): 58.2873593 against 53.88057 (1.63576196 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: play-back at unseen1 (20, 0.72): 219.979727 against 233.0953 (1.12534001 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, early: the sweep does not rise with the shift (slope -0.636255104 per volt)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: the sweep does not rise with the shift (slope -0.636255104 per volt)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, early: play-back at unseen1 (20, 0.72): 82.8071345 against 78.05679 (1.21715088 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: play-back at unseen4 (640, 0.72): 648.622759 against 541.979 (3.93534654 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, early: play-back at unseen2 (640, 5.76): 686.367509 against 591.2926 (3.21583287 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: play-back at unseen2 (640, 5.76): 1720.94413 against 1898.672 (1.87212824 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B cell_rise, early: play-back at unseen1 (20, 0.72): 58.235559 against 53.81788 (1.64171426 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B cell_rise, late: play-back at unseen1 (20, 0.72): 216.189246 against 229.2826 (1.14211493 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, early: the sweep does not rise with the shift (slope -18.5813058 per volt)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, late: the sweep does not rise with the shift (slope -18.5813058 per volt)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B cell_fall, early: play-back at unseen1 (20, 0.72): 83.2521382 against 78.04197 (1.33522211 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B cell_fall, late: play-back at unseen4 (640, 0.72): 642.777692 against 526.0438 (4.43818145 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, early: play-back at unseen2 (640, 5.76): 690.643789 against 595.3136 (3.20268809 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, late: play-back at unseen2 (640, 5.76): 1703.6624 against 1898.656 (2.0540171 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, early: play-back at unseen1 (20, 0.72): 111.771091 against 105.6391 (1.1609321 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_rise, late: play-back at unseen2 (1280, 5.76): 2491.34754 against 2320.17 (1.47556028 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, early: play-back at unseen2 (1280, 5.76): 1204.84408 against 1025.876 (3.48907828 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A rise_transition, late: play-back at unseen2 (1280, 5.76): 2587.5583 against 2971.394 (2.58353957 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, early: fit point at 5, 0.36 misses its own -3 sigma run: 30.8075741 against 33.20574 (1.19908296 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A cell_fall, late: play-back at unseen1 (20, 0.72): 801.754686 against 856.1364 (1.27039837 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, early: fit point at 5, 0.36 misses its own -3 sigma run: 43.8760628 against 46.5555 (1.15107224 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y A fall_transition, late: play-back at unseen2 (1280, 5.76): 6418.64424 against 8086.176 (4.12440135 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_rise, early: play-back at unseen1 (20, 0.72): 114.421347 against 107.7308 (1.24208622 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_rise, late: play-back at unseen2 (1280, 5.76): 2502.96419 against 2342.666 (1.36851087 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, early: play-back at unseen2 (1280, 5.76): 1211.85899 against 1044.231 (3.21055377 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B rise_transition, late: play-back at unseen2 (1280, 5.76): 2558.08482 against 2967.915 (2.76173802 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_fall, early: fit point at 5, 0.36 misses its own -3 sigma run: 31.0137235 against 33.34942 (1.16784825 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B cell_fall, late: play-back at unseen1 (20, 0.72): 786.341507 against 842.0987 (1.32424365 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, early: fit point at 5, 0.36 misses its own -3 sigma run: 41.5173314 against 44.00423 (1.13029977 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p335v_25c Y B fall_transition, late: play-back at unseen2 (1280, 5.76): 6230.43672 against 8008.994 (4.44139994 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A rise_transition, early: play-back at unseen4 (160, 0.72): 42.5369 against 45.21057 (1.18276323 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A rise_transition, late: play-back at unseen4 (160, 0.72): 51.6253411 against 48.0824 (1.47369562 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, early: play-back at unseen4 (160, 0.72): 43.8087976 against 46.81808 (1.2855215 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: play-back at unseen4 (160, 0.72): 53.506356 against 50.31417 (1.26890138 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B rise_transition, late: play-back at unseen4 (160, 0.72): 53.9281054 against 49.49454 (1.79153715 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, early: play-back at unseen4 (160, 0.72): 42.1461972 against 44.78521 (1.17851977 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: play-back at unseen4 (160, 0.72): 50.0522391 against 47.47825 (1.08428138 of the bound)
- INVx1_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: the sweep does not rise with the shift (slope -0.00193334718 per volt)
- INVx1_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: the sweep does not rise with the shift (slope -0.00193334718 per volt)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: play-back at unseen2 (160, 5.76): 117.500284 against 111.3507 (1.10454347 of the bound)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, early: play-back at unseen6 (160, 2.88): 67.3751534 against 71.68726 (1.2030329 of the bound)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y A fall_transition, late: play-back at unseen2 (160, 5.76): 115.727948 against 107.8173 (1.46741715 of the bound)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, early: play-back at unseen4 (160, 0.72): 38.327197 against 40.6376 (1.13707649 of the bound)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, late: play-back at unseen6 (160, 2.88): 81.9704641 against 77.21047 (1.23299187 of the bound)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, early: play-back at unseen6 (160, 2.88): 66.3739231 against 70.40538 (1.14521274 of the bound)
- NOR2xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition, late: play-back at unseen2 (160, 5.76): 112.812536 against 106.2595 (1.23340246 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, early: play-back at unseen1 (20, 0.72): 73.9306142 against 69.94027 (1.14107201 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: play-back at unseen1 (20, 0.72): 238.679133 against 251.7341 (1.03720292 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: play-back at unseen2 (640, 5.76): 786.515842 against 681.5087 (3.08160826 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: fit point at 5120, 0.36 misses its own +3 sigma run: 1155.91377 against 1100.812 (1.00111136 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, early: fit point at 5, 0.36 misses its own -3 sigma run: 15.0258893 against 18.52544 (1.74977536 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: fit point at 5120, 2.88 misses its own +3 sigma run: 4391.16187 against 4630.385 (1.03327531 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: fit point at 5, 0.36 misses its own -3 sigma run: 23.3465737 against 26.89042 (1.77192317 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at unseen2 (640, 5.76): 5591.93889 against 6821.585 (3.60516248 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, early: play-back at unseen1 (20, 0.72): 74.723262 against 69.74968 (1.42612325 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: play-back at unseen1 (20, 0.72): 248.866865 against 263.1881 (1.08828892 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, early: play-back at unseen1 (20, 0.72): 107.767072 against 102.5806 (1.0111993 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: play-back at unseen2 (640, 5.76): 2159.91114 against 2463.397 (2.46396227 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, early: fit point at 5, 0.36 misses its own -3 sigma run: 15.125026 against 18.54515 (1.71006201 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: fit point at 5120, 2.88 misses its own +3 sigma run: 4361.3269 against 4592.147 (1.00528184 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, early: fit point at 5, 0.36 misses its own -3 sigma run: 21.6190479 against 25.10284 (1.74189603 of the bound)
- NOR2xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at unseen2 (640, 5.76): 5516.41212 against 6744.809 (3.64249569 of the bound)
- INVx1_ASAP7_75t_R ss_0p63v_100c Y A rise_transition, late: play-back at unseen6 (320, 5.76): 162.87299 against 154.3975 (1.09787919 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y A cell_fall, early: play-back at unseen2 (320, 5.76): 160.622158 against 169.3369 (1.02927851 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y A cell_fall, late: play-back at unseen2 (320, 5.76): 263.444742 against 248.0031 (1.24527817 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y A fall_transition, early: play-back at unseen6 (320, 2.88): 139.159879 against 146.731 (1.03197287 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y A fall_transition, late: play-back at unseen1 (20, 0.72): 36.1436679 against 38.44143 (1.14888103 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y B cell_fall, early: play-back at unseen2 (320, 5.76): 159.51958 against 168.2862 (1.0418703 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y B cell_fall, late: play-back at unseen2 (320, 5.76): 262.200382 against 246.6407 (1.26172864 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y B fall_transition, early: play-back at unseen6 (320, 2.88): 136.892306 against 144.5169 (1.05518374 of the bound)
- NOR2xp33_ASAP7_75t_R ss_0p63v_100c Y B fall_transition, late: play-back at unseen1 (20, 0.72): 33.0581672 against 35.39032 (1.16607638 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y A rise_transition, late: play-back at unseen6 (160, 2.88): 77.1016387 against 72.64515 (1.22691981 of the bound)
- NAND2xp5_ASAP7_75t_R tt_0p70v_25c Y B rise_transition, late: play-back at unseen6 (160, 2.88): 76.0973292 against 71.55676 (1.26908184 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y A fall_transition, early: fit point at 1280, 0.36 misses its own -3 sigma run: 133.099716 against 140.3986 (1.03973745 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y A fall_transition, late: play-back at unseen6 (320, 2.88): 131.149607 against 122.3276 (1.44235752 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y B fall_transition, early: fit point at 1280, 0.36 misses its own -3 sigma run: 129.640889 against 136.514 (1.00694599 of the bound)
- NOR2xp33_ASAP7_75t_R tt_0p70v_25c Y B fall_transition, late: play-back at unseen6 (320, 2.88): 129.266828 against 120.7302 (1.41416617 of the bound)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y A fall_transition, late: play-back at unseen6 (160, 2.88): 77.7090096 against 73.87791 (1.03714348 of the bound)
- NOR2xp33_ASAP7_75t_R ff_0p77v_0c Y B fall_transition, late: play-back at unseen6 (160, 2.88): 76.3506036 against 72.57727 (1.0398114 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A rise_transition, late: play-back at unseen4 (320, 0.72): 100.893872 against 93.12871 (1.66761939 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A cell_fall, early: play-back at offgrid_last (960, 17.28): 219.277056 against 230.8635 (1.00374842 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y A fall_transition, late: play-back at unseen2 (320, 5.76): 153.576231 against 144.4849 (1.25844727 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, early: play-back at unseen4 (320, 0.72): 84.7097964 against 89.94111 (1.16327531 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B rise_transition, late: play-back at unseen4 (320, 0.72): 101.674744 against 94.60417 (1.49477008 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y B fall_transition, late: play-back at unseen2 (320, 5.76): 157.066241 against 147.2519 (1.3330002 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C rise_transition, early: play-back at unseen4 (320, 0.72): 80.523734 against 85.74829 (1.21857965 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C rise_transition, late: play-back at unseen4 (320, 0.72): 103.000761 against 96.71334 (1.30021787 of the bound)
- NOR3xp33_ASAP7_75t_L ss_0p63v_100c Y C fall_transition, late: play-back at unseen2 (320, 5.76): 160.761604 against 149.8869 (1.45105469 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, early: play-back at unseen2 (640, 5.76): 596.191843 against 637.4809 (1.29538177 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, late: play-back at unseen4 (640, 0.72): 581.392964 against 492.1835 (3.62504897 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, early: play-back at unseen2 (640, 5.76): 891.17461 against 827.9385 (1.52755572 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A rise_transition, late: play-back at unseen2 (640, 5.76): 1758.98997 against 1935.604 (1.8248984 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, early: play-back at unseen2 (640, 5.76): 249.08115 against 347.6615 (5.67105358 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall, late: play-back at unseen2 (640, 5.76): 1670.18847 against 1300.958 (5.6762858 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, early: fit point at 160, 0.36 misses its own -3 sigma run: 40.9040302 against 47.85621 (2.9054452 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A fall_transition, late: play-back at unseen2 (640, 5.76): 1390.00429 against 1691.482 (3.56465761 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, early: play-back at unseen2 (640, 5.76): 606.011835 against 649.1977 (1.33043802 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_rise, late: play-back at unseen4 (640, 0.72): 588.892751 against 506.6078 (3.24846761 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, early: play-back at unseen2 (640, 5.76): 898.42599 against 820.2083 (1.90726405 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B rise_transition, late: play-back at unseen2 (640, 5.76): 1767.29948 against 1936.918 (1.751427 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, early: play-back at unseen2 (640, 5.76): 249.855981 against 348.8751 (5.67647955 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B cell_fall, late: play-back at unseen2 (640, 5.76): 1682.339 against 1312.168 (5.64212818 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, early: fit point at 160, 0.36 misses its own -3 sigma run: 42.670219 against 49.39302 (2.72216641 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y B fall_transition, late: play-back at unseen2 (640, 5.76): 1412.45696 against 1716.39 (3.54153824 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_rise, early: play-back at unseen2 (640, 5.76): 607.902372 against 650.8199 (1.3188757 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_rise, late: play-back at unseen4 (640, 0.72): 587.982848 against 508.4223 (3.1297033 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C rise_transition, early: play-back at unseen2 (640, 5.76): 900.746137 against 815.9116 (2.07950314 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C rise_transition, late: play-back at unseen2 (640, 5.76): 1780.97164 against 1936.96 (1.61065132 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_fall, early: play-back at unseen2 (640, 5.76): 250.696326 against 350.454 (5.69305382 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C cell_fall, late: play-back at unseen2 (640, 5.76): 1700.73909 against 1328.504 (5.6038234 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C fall_transition, early: fit point at 160, 0.36 misses its own -3 sigma run: 43.5214847 against 50.23124 (2.67154677 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y C fall_transition, late: play-back at unseen2 (640, 5.76): 1427.62083 against 1737.276 (3.56483561 of the bound)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, early: play-back at unseen4 (160, 0.72): 38.2373899 against 40.27986 (1.01413964 of the bound)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y A rise_transition, late: play-back at unseen4 (160, 0.72): 44.9751731 against 42.82631 (1.00352473 of the bound)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B rise_transition, late: play-back at unseen4 (160, 0.72): 45.7268219 against 43.34291 (1.10002392 of the bound)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C rise_transition, late: play-back at unseen2 (160, 5.76): 115.369561 against 108.8956 (1.18902165 of the bound)
- NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y C fall_transition, late: play-back at unseen2 (160, 5.76): 79.7367903 against 75.60984 (1.09164371 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A fall_transition, late: play-back at unseen2 (160, 5.76): 87.7795993 against 82.80919 (1.20044872 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B rise_transition, late: play-back at unseen4 (160, 0.72): 52.2077552 against 48.17194 (1.67558759 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y B fall_transition, late: play-back at unseen2 (160, 5.76): 89.8895366 against 84.40573 (1.29939202 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C rise_transition, late: play-back at unseen4 (160, 0.72): 51.841937 against 48.43681 (1.40600797 of the bound)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, early: the sweep does not rise with the shift (slope -0.540148872 per volt)
- NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y C fall_transition, late: the sweep does not rise with the shift (slope -0.540148872 per volt)

The worst late play-back of a written table is 0.97 of the bound (NOR3xp33_ASAP7_75t_L ff_0p77v_0c Y B fall_transition).
The worst early play-back of a written table is 0.98 of the bound (INVx1_ASAP7_75t_L tt_0p70v_25c Y A rise_transition).

## Cost

Seconds are the ngspice time of the whole cell and corner, the typical grid included. The plan's count is 18 K + 108 + 5 (2 K + 4) transients an output for K devices.

| cell | corner | devices | fit grid | transients | plan's count | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt_0p285v_25c | 2 | 3x3 | 243 | 184 | 39 | 98 |
| INVx1_ASAP7_75t_R | tt_0p335v_25c | 2 | 3x3 | 243 | 184 | 48 | 98 |
| HB1xp67_ASAP7_75t_L | tt_0p285v_25c | 4 | 3x3 | 334 | 240 | 90 | 109 |
| NAND2xp5_ASAP7_75t_L | tt_0p285v_25c | 4 | 3x3 | 341 | 240 | 141 | 113 |
| HB1xp67_ASAP7_75t_R | tt_0p335v_25c | 4 | 3x3 | 331 | 240 | 122 | 120 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 4 | 3x3 | 323 | 240 | 79 | 120 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 2 | 3x3 | 243 | 184 | 20 | 120 |
| NOR2xp33_ASAP7_75t_L | ss_0p63v_100c | 4 | 3x3 | 323 | 240 | 58 | 120 |
| HB1xp67_ASAP7_75t_L | ss_0p63v_100c | 4 | 3x3 | 323 | 240 | 48 | 120 |
| NAND2xp5_ASAP7_75t_R | tt_0p335v_25c | 4 | 3x3 | 323 | 240 | 223 | 120 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | 3x3 | 243 | 184 | 16 | 127 |
| NOR2xp33_ASAP7_75t_R | tt_0p335v_25c | 4 | 3x3 | 355 | 240 | 246 | 127 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | 3x3 | 323 | 240 | 64 | 131 |
| HB1xp67_ASAP7_75t_L | tt_0p70v_25c | 4 | 3x3 | 323 | 240 | 40 | 131 |
| NOR2xp33_ASAP7_75t_L | tt_0p70v_25c | 4 | 3x3 | 326 | 240 | 82 | 132 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 4 | 3x3 | 323 | 240 | 42 | 132 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 2 | 3x3 | 243 | 184 | 13 | 133 |
| NOR2xp33_ASAP7_75t_L | ff_0p77v_0c | 4 | 3x3 | 323 | 240 | 62 | 133 |
| NOR2xp33_ASAP7_75t_L | tt_0p285v_25c | 4 | 3x3 | 389 | 240 | 344 | 133 |
| HB1xp67_ASAP7_75t_L | ff_0p77v_0c | 4 | 3x3 | 323 | 240 | 53 | 137 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 2 | 3x3 | 243 | 184 | 26 | 137 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 4 | 3x3 | 323 | 240 | 82 | 141 |
| NOR2xp33_ASAP7_75t_R | ss_0p63v_100c | 4 | 3x3 | 328 | 240 | 64 | 141 |
| HB1xp67_ASAP7_75t_R | ss_0p63v_100c | 4 | 3x3 | 323 | 240 | 55 | 141 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 2 | 3x3 | 243 | 184 | 17 | 143 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 4 | 3x3 | 323 | 240 | 65 | 143 |
| HB1xp67_ASAP7_75t_R | tt_0p70v_25c | 4 | 3x3 | 323 | 240 | 43 | 143 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2 | 3x3 | 243 | 184 | 14 | 145 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 4 | 3x3 | 324 | 240 | 53 | 144 |
| NOR2xp33_ASAP7_75t_R | tt_0p70v_25c | 4 | 3x3 | 323 | 240 | 98 | 144 |
| HB1xp67_ASAP7_75t_R | ff_0p77v_0c | 4 | 3x3 | 323 | 240 | 32 | 144 |
| NOR2xp33_ASAP7_75t_R | ff_0p77v_0c | 4 | 3x3 | 324 | 240 | 74 | 144 |
| NOR3xp33_ASAP7_75t_L | ss_0p63v_100c | 6 | 3x3 | 403 | 296 | 480 | 143 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 6 | 3x3 | 403 | 296 | 611 | 144 |
| NOR3xp33_ASAP7_75t_L | ff_0p77v_0c | 6 | 3x3 | 403 | 296 | 427 | 144 |
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 3x3 | 408 | 296 | 493 | 144 |

