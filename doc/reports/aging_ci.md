# Aged views of the CI sample

The tables below are `build/report/aging.md` of a run of the CI sample's `racorr age` command of `tests/check.sh` at commit ad0e2ed, outside the checkout, written by `tools/aging_report.py` from the files of `racorr age` with its own title dropped. The last clean-clone CI run is in `doc/reports/ci_sample.md`. The constants are the example of `tests/cases/aging/nbti.toml`, 10 years of stress at signal probability 0.5, and the aged views run at tt_0p70v_25c and tt_0p285v_25c of L.

- Every PMOS of the sample's L cells has a duty factor of 0.5 at these inputs, the internal net of HB1xp67 included, so every PMOS is aged by 40.0 mV at 0.70 V and 17.4 mV at 0.285 V. No NMOS carries a shift. The DC lifetime is 3.3 years at 0.70 V and 487 years at 0.285 V.
- The aged rise delays at the reference point are 5.9 % (HB1xp67) to 21.7 % (NOR3xp33 C) slower at 0.70 V and 20.5 % to 38.6 % slower at 0.285 V. The fall delays of the single-stage cells move by -2.6 % to +0.2 %, and the two-stage HB1xp67 falls 6.2 % and 19.4 % slower because its first stage rises.
- The aged libraries hold 12 of 36 early, 16 of 36 late and 36 of 36 mean tables at 0.70 V, and 24, 0 and 28 of 36 at 0.285 V (9 of the 18 timing groups in the early view, 4 in the late and 16 in the mean), so the aged late library at 0.285 V holds no timing group. A timing group with any table left out goes whole. 30, 31 and 36 tables passed every check at 0.70 V, and 33, 11 and 33 at 0.285 V. The seed pair and the tails run at both aged corners: the tail check at the reference point left out 3 early and 17 late tables and the one at `mid_last` 1 early and 4 more late tables, while 3 early and 6 late tables miss their play-back first, most of them at 0.285 V (`signoff/pending`, rows `project:views:<cell>/aged_<corner>`). The worst play-back of a written aged late table is 0.95 of the bound.
- The first document's closed form, the fresh model at the aged effective shift, is within 0.14 of the bound of the aged typical runs and within 0.21 of the aged late entries at 0.70 V. At 0.285 V it stays within 0.60 of the bound for the typical entries, but reads the late entry up to 6.9 bounds too slow (NAND2xp5 A rise_transition), because the aged shift plus 3 sigma lies past 4 sigma of the fresh model, where it bends towards its pole (DR-26). These figures are printed, and no table is written from the closed form.
- The aged views cost 24,232 transients against 24,001 for the fresh views at the same ten cells and corners, and 6,894 s of ngspice against 5,560 s for the fresh ones in this run (the ngspice seconds of each whole cell and corner).

Made by `racorr age` at ad0e2ed.

## Duty factors and shifts

| cell | corner | device | fins | gate net | duty factor | DC shift (mV) | aged shift (mV) |
|---|---|---|---|---|---|---|---|
| NOR3xp33 (L) | tt_0p70v_25c | N3 | 3 | A | 0.5 | 60.01 | 40.01 |
| NOR3xp33 (L) | tt_0p70v_25c | N4 | 3 | B | 0.5 | 60.01 | 40.01 |
| NOR3xp33 (L) | tt_0p70v_25c | N5 | 3 | C | 0.5 | 60.01 | 40.01 |
| INVx1 (L) | tt_0p70v_25c | N1 | 3 | A | 0.5 | 60.01 | 40.01 |
| NOR2xp33 (L) | tt_0p70v_25c | N2 | 2 | A | 0.5 | 60.01 | 40.01 |
| NOR2xp33 (L) | tt_0p70v_25c | N3 | 2 | B | 0.5 | 60.01 | 40.01 |
| NOR3xp33 (L) | tt_0p285v_25c | N3 | 3 | A | 0.5 | 26.17 | 17.45 |
| NOR3xp33 (L) | tt_0p285v_25c | N4 | 3 | B | 0.5 | 26.17 | 17.45 |
| NOR3xp33 (L) | tt_0p285v_25c | N5 | 3 | C | 0.5 | 26.17 | 17.45 |
| INVx1 (L) | tt_0p285v_25c | N1 | 3 | A | 0.5 | 26.17 | 17.45 |
| NOR2xp33 (L) | tt_0p285v_25c | N2 | 2 | A | 0.5 | 26.17 | 17.45 |
| NOR2xp33 (L) | tt_0p285v_25c | N3 | 2 | B | 0.5 | 26.17 | 17.45 |

NMOS devices with a shift: 0 (none may have one).

## DC lifetime

| flavour | corner | DC shift after the stress time (mV) | lifetime (s) | lifetime (years) |
|---|---|---|---|---|
| L | tt_0p70v_25c | 60.01 | 1.056e+08 | 3.345 |
| L | tt_0p285v_25c | 26.17 | 1.536e+10 | 486.7 |

## Arcs at the reference point

Times are in ps. The closed form is the fresh model read at the aged effective shift, and its errors are against the aged runs as a signed share of the bound (5 % or 2 ps).

| cell | corner | arc | fresh typical | aged typical | change | aged late | late play-back (bounds) | effective shift (mV) | closed typical error | closed late error | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| NOR3xp33 (L) | tt_0p70v_25c | Y A cell_rise | 35.815 | 41.448 | +5.633 | 46.716 | 0.31 | 33.12 | -0.09 | -0.13 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y A rise_transition | 51.638 | 53.979 | +2.341 | 55.948 | 0.17 | 29.34 | -0.07 | -0.05 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y A cell_fall | 23.405 | 22.822 | -0.583 | 29.904 | 0.57 | -4.71 | -0.05 | -0.17 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y A fall_transition | 30.792 | 30.859 | +0.067 | - | - | - | - | - | the fresh reference point is outside the alpha = 1 model |
| NOR3xp33 (L) | tt_0p70v_25c | Y B cell_rise | 33.132 | 39.225 | +6.094 | 44.717 | 0.23 | 33.96 | -0.13 | -0.19 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y B rise_transition | 49.713 | 51.960 | +2.247 | 53.982 | 0.25 | 32.95 | -0.06 | -0.05 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y B cell_fall | 24.733 | 24.111 | -0.622 | 31.224 | 0.56 | -4.92 | -0.04 | -0.17 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y B fall_transition | 32.307 | 32.134 | -0.173 | 32.420 | 0.21 | -25.85 | 0.06 | -0.06 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y C cell_rise | 29.873 | 36.346 | +6.473 | 41.991 | 0.17 | 34.56 | -0.14 | -0.20 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y C rise_transition | 47.481 | 49.860 | +2.379 | 52.111 | 0.17 | 33.22 | -0.12 | -0.10 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y C cell_fall | 25.896 | 25.229 | -0.667 | 32.394 | 0.55 | -5.11 | -0.04 | -0.17 |  |
| NOR3xp33 (L) | tt_0p70v_25c | Y C fall_transition | 33.839 | 33.444 | -0.395 | - | 0.22 | -26.65 | 0.08 | - | aged late left out: pair tail: late minus mean 0.19894 against 0.24072841 of the pair seed (3.08901994 of 15 % of sigma 0.090211954) |
| INVx1 (L) | tt_0p70v_25c | Y A cell_rise | 29.904 | 34.957 | +5.052 | 40.367 | 0.46 | 34.45 | -0.02 | -0.03 |  |
| INVx1 (L) | tt_0p70v_25c | Y A rise_transition | 38.548 | 39.030 | +0.481 | 39.991 | 0.22 | 19.76 | 0.02 | 0.01 |  |
| INVx1 (L) | tt_0p70v_25c | Y A cell_fall | 25.162 | 24.623 | -0.539 | 30.449 | 0.58 | -4.51 | -0.05 | -0.16 |  |
| INVx1 (L) | tt_0p70v_25c | Y A fall_transition | 33.870 | 34.055 | +0.185 | - | 0.31 | - | - | - | the aged shift plus 3 sigma reaches the fresh model's pole |
| NAND2xp5 (L) | tt_0p70v_25c | Y A cell_rise | 16.034 | 17.772 | +1.738 | 20.424 | 0.01 | 38.28 | 0.00 | -0.04 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y A rise_transition | 22.392 | 23.726 | +1.335 | 26.249 | 0.19 | 33.66 | -0.01 | 0.02 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y A cell_fall | 13.308 | 13.291 | -0.017 | 14.932 | 0.18 | -0.55 | -0.00 | -0.01 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y A fall_transition | 19.748 | 19.750 | +0.002 | 20.676 | 0.17 | 0.06 | -0.00 | 0.00 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y B cell_rise | 15.369 | 17.022 | +1.653 | 19.521 | 0.01 | 38.60 | -0.00 | -0.03 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y B rise_transition | 20.880 | 22.075 | +1.196 | 24.354 | 0.20 | 38.35 | -0.00 | 0.08 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y B cell_fall | 14.306 | 14.290 | -0.016 | 15.980 | 0.21 | -0.67 | -0.01 | -0.02 |  |
| NAND2xp5 (L) | tt_0p70v_25c | Y B fall_transition | 20.355 | 20.365 | +0.010 | - | 0.19 | 0.85 | 0.00 | - | aged late left out: tail at mid_last (160, 11.52): late minus mean 4.15677944 against 4.47380858 of the check seed (1.72164246 of 15 % of sigma 1.22750784) |
| NOR2xp33 (L) | tt_0p70v_25c | Y A cell_rise | 30.252 | 36.462 | +6.210 | 43.472 | 0.28 | 36.24 | -0.08 | -0.12 |  |
| NOR2xp33 (L) | tt_0p70v_25c | Y A rise_transition | 45.720 | 47.471 | +1.751 | 50.389 | 0.17 | 35.91 | -0.09 | -0.05 |  |
| NOR2xp33 (L) | tt_0p70v_25c | Y A cell_fall | 35.035 | 34.489 | -0.546 | 44.760 | 0.41 | -4.45 | -0.05 | -0.20 |  |
| NOR2xp33 (L) | tt_0p70v_25c | Y A fall_transition | 43.578 | 43.623 | +0.045 | 44.879 | 0.25 | - | - | - | the fresh reference point is outside the alpha = 1 model |
| NOR2xp33 (L) | tt_0p70v_25c | Y B cell_rise | 34.724 | 40.464 | +5.740 | 47.270 | 0.35 | 35.77 | -0.05 | -0.07 |  |
| NOR2xp33 (L) | tt_0p70v_25c | Y B rise_transition | 48.826 | 50.422 | +1.596 | 52.572 | 0.33 | 29.27 | -0.10 | -0.11 |  |
| NOR2xp33 (L) | tt_0p70v_25c | Y B cell_fall | 33.845 | 33.356 | -0.489 | 43.620 | 0.44 | -4.12 | -0.05 | -0.21 |  |
| NOR2xp33 (L) | tt_0p70v_25c | Y B fall_transition | 41.958 | 42.222 | +0.264 | - | 0.25 | - | - | - | the fresh reference point is outside the alpha = 1 model |
| HB1xp67 (L) | tt_0p70v_25c | Y A cell_rise | 22.563 | 23.905 | +1.342 | 27.405 | 0.04 | 17.35 | -0.06 | -0.13 |  |
| HB1xp67 (L) | tt_0p70v_25c | Y A rise_transition | 20.093 | 21.662 | +1.569 | 24.421 | 0.04 | 39.12 | -0.00 | -0.01 |  |
| HB1xp67 (L) | tt_0p70v_25c | Y A cell_fall | 23.071 | 24.503 | +1.432 | 28.170 | 0.05 | 19.39 | -0.01 | -0.08 |  |
| HB1xp67 (L) | tt_0p70v_25c | Y A fall_transition | 16.833 | 16.959 | +0.126 | 18.511 | 0.04 | 4.49 | -0.00 | 0.00 |  |
| NOR3xp33 (L) | tt_0p285v_25c | Y A cell_rise | 246.430 | 341.611 | +95.182 | - | 0.02 | 17.28 | 0.01 | - | aged late left out: pair tail: late minus mean 236.91 against 266.83487 of the pair seed (3.07218952 of 15 % of sigma 64.9374084) |
| NOR3xp33 (L) | tt_0p285v_25c | Y A rise_transition | 353.829 | 495.225 | +141.396 | - | 0.29 | 17.43 | 0.01 | - | aged late left out: pair tail: late minus mean 331.1851 against 386.779941 of the pair seed (3.99796057 of 15 % of sigma 92.705611) |
| NOR3xp33 (L) | tt_0p285v_25c | Y A cell_fall | 115.139 | 115.162 | +0.022 | 357.556 | 0.00 | 0.03 | 0.00 | 0.02 |  |
| NOR3xp33 (L) | tt_0p285v_25c | Y A fall_transition | 125.107 | 125.126 | +0.019 | - | 0.35 | -0.00 | -0.00 | - | aged late left out: tail at mid_last (2560, 11.52): late minus mean 2207.51495 against 2146.24037 of the check seed (1.67468888 of 15 % of sigma 243.90638) |
| NOR3xp33 (L) | tt_0p285v_25c | Y B cell_rise | 253.444 | 349.465 | +96.021 | - | 0.02 | 17.40 | -0.06 | - | aged late left out: pair tail: late minus mean 231.8512 against 261.758324 of the pair seed (3.04152232 of 15 % of sigma 65.5527494) |
| NOR3xp33 (L) | tt_0p285v_25c | Y B rise_transition | 353.825 | 495.222 | +141.398 | - | 0.27 | 17.43 | 0.01 | - | aged late left out: pair tail: late minus mean 332.1192 against 389.787936 of the pair seed (4.12535074 of 15 % of sigma 93.1944502) |
| NOR3xp33 (L) | tt_0p285v_25c | Y B cell_fall | 117.064 | 116.547 | -0.516 | 365.572 | 0.00 | -0.25 | 0.02 | -0.09 |  |
| NOR3xp33 (L) | tt_0p285v_25c | Y B fall_transition | 129.888 | 129.252 | -0.636 | - | - | -0.24 | 0.01 | - | aged late left out: the upper 3-sigma point at (1280, 0.36) is not above typical as printed (parabola, addition 0.000896485408) |
| NOR3xp33 (L) | tt_0p285v_25c | Y C cell_rise | 257.376 | 353.650 | +96.274 | - | 0.07 | 17.41 | -0.06 | - | aged late left out: pair tail: late minus mean 226.4077 against 246.454364 of the pair seed (2.03975726 of 15 % of sigma 65.5176118) |
| NOR3xp33 (L) | tt_0p285v_25c | Y C rise_transition | 353.825 | 495.224 | +141.400 | - | 0.19 | 17.43 | 0.01 | - | aged late left out: pair tail: late minus mean 332.2514 against 395.846305 of the pair seed (4.53754124 of 15 % of sigma 93.4368248) |
| NOR3xp33 (L) | tt_0p285v_25c | Y C cell_fall | 119.624 | 118.570 | -1.054 | 377.716 | 0.01 | -0.50 | 0.03 | -0.18 |  |
| NOR3xp33 (L) | tt_0p285v_25c | Y C fall_transition | 133.906 | 132.680 | -1.226 | - | 0.35 | -0.43 | 0.03 | - | aged late left out: tail at mid_last (2560, 11.52): late minus mean 2237.90393 against 2168.50941 of the check seed (1.90378205 of 15 % of sigma 242.989545) |
| INVx1 (L) | tt_0p285v_25c | Y A cell_rise | 150.502 | 200.659 | +50.157 | 490.543 | 0.01 | 17.37 | -0.24 | 2.61 |  |
| INVx1 (L) | tt_0p285v_25c | Y A rise_transition | 200.672 | 281.024 | +80.351 | - | - | 17.44 | -0.35 | - | aged late left out: the upper 3-sigma point at (1280, 0.72) is not above typical as printed (parabola, addition 1.56170824e-05) |
| INVx1 (L) | tt_0p285v_25c | Y A cell_fall | 123.724 | 123.798 | +0.074 | 302.154 | 0.01 | 0.04 | 0.00 | 0.01 |  |
| INVx1 (L) | tt_0p285v_25c | Y A fall_transition | 146.305 | 146.306 | +0.001 | - | 0.33 | -0.00 | -0.00 | - | aged late left out: tail at mid_last (2560, 23.04): late minus mean 1910.84624 against 1863.72564 of the check seed (1.09043458 of 15 % of sigma 288.141545) |
| NAND2xp5 (L) | tt_0p285v_25c | Y A cell_rise | 136.001 | 180.224 | +44.223 | 556.678 | 0.01 | 16.97 | -0.36 | 4.54 |  |
| NAND2xp5 (L) | tt_0p285v_25c | Y A rise_transition | 169.524 | 237.809 | +68.285 | - | 1.19 | 17.19 | -0.60 | - | aged late left out: play-back at mid_slow_light (2560, 0.72): 682.005024 against 725.1793 (1.19072003 of the bound) |
| NAND2xp5 (L) | tt_0p285v_25c | Y A cell_fall | 139.138 | 139.167 | +0.029 | - | 0.02 | 0.02 | 0.00 | - | aged late left out: pair tail: late minus mean 111.4391 against 196.828642 of the pair seed (20.2270507 of 15 % of sigma 28.1435354) |
| NAND2xp5 (L) | tt_0p285v_25c | Y A fall_transition | 162.393 | 162.400 | +0.008 | - | 0.40 | -0.01 | -0.00 | - | aged late left out: pair tail: late minus mean 170.5171 against 285.652135 of the pair seed (18.4739304 of 15 % of sigma 41.5490483) |
| NAND2xp5 (L) | tt_0p285v_25c | Y B cell_rise | 134.248 | 177.472 | +43.224 | 544.232 | 0.01 | 17.27 | -0.35 | 4.44 |  |
| NAND2xp5 (L) | tt_0p285v_25c | Y B rise_transition | 163.470 | 228.903 | +65.432 | 800.483 | 0.95 | 17.44 | -0.59 | 6.64 |  |
| NAND2xp5 (L) | tt_0p285v_25c | Y B cell_fall | 136.729 | 136.960 | +0.232 | - | 0.03 | 0.11 | 0.00 | - | aged late left out: pair tail: late minus mean 118.4032 against 127.692599 of the pair seed (2.15916711 of 15 % of sigma 28.6838834) |
| NAND2xp5 (L) | tt_0p285v_25c | Y B fall_transition | 162.409 | 162.389 | -0.020 | - | 0.39 | -0.00 | 0.00 | - | aged late left out: pair tail: late minus mean 170.526 against 193.968704 of the pair seed (3.76210009 of 15 % of sigma 41.5424278) |
| NOR2xp33 (L) | tt_0p285v_25c | Y A cell_rise | 223.811 | 306.021 | +82.209 | - | 0.04 | 17.44 | -0.16 | - | aged late left out: pair tail: late minus mean 359.5193 against 394.215079 of the pair seed (2.62770251 of 15 % of sigma 88.0262108) |
| NOR2xp33 (L) | tt_0p285v_25c | Y A rise_transition | 318.449 | 446.329 | +127.881 | - | 1.54 | 17.44 | -0.16 | - | aged late left out: play-back at next_to_corner (5120, 0.72): 1273.46126 against 1379.812 (1.54152504 of the bound) |
| NOR2xp33 (L) | tt_0p285v_25c | Y A cell_fall | 176.038 | 175.421 | -0.616 | 1203.388 | 0.00 | -0.17 | 0.02 | -0.14 |  |
| NOR2xp33 (L) | tt_0p285v_25c | Y A fall_transition | 234.370 | 233.481 | -0.889 | - | 2.51 | -0.17 | 0.02 | - | aged late left out: play-back at mid_slow_light (2560, 0.72): 1000.05946 against 1143.682 (2.51158179 of the bound) |
| NOR2xp33 (L) | tt_0p285v_25c | Y B cell_rise | 222.911 | 306.326 | +83.415 | - | 0.02 | 17.37 | -0.13 | - | aged late left out: pair tail: late minus mean 381.5936 against 409.567281 of the pair seed (2.10751308 of 15 % of sigma 88.4866265) |
| NOR2xp33 (L) | tt_0p285v_25c | Y B rise_transition | 318.457 | 446.328 | +127.871 | - | 0.25 | 17.44 | -0.16 | - | aged late left out: pair tail: late minus mean 566.938 against 613.564338 of the pair seed (2.32843156 of 15 % of sigma 133.489245) |
| NOR2xp33 (L) | tt_0p285v_25c | Y B cell_fall | 174.777 | 174.809 | +0.033 | 1190.847 | 0.01 | 0.02 | 0.00 | 0.03 |  |
| NOR2xp33 (L) | tt_0p285v_25c | Y B fall_transition | 227.481 | 227.466 | -0.016 | - | 2.63 | -0.00 | 0.00 | - | aged late left out: play-back at mid_slow_light (2560, 0.72): 940.735538 against 1083.295 (2.63196011 of the bound) |
| HB1xp67 (L) | tt_0p285v_25c | Y A cell_rise | 207.899 | 250.492 | +42.593 | - | 1.99 | 9.23 | -0.34 | - | aged late left out: play-back at offgrid_inner (120, 2.16): 889.714982 against 809.0336 (1.99451252 of the bound) |
| HB1xp67 (L) | tt_0p285v_25c | Y A rise_transition | 170.182 | 234.193 | +64.011 | 788.829 | 0.32 | 15.98 | -0.53 | 5.44 |  |
| HB1xp67 (L) | tt_0p285v_25c | Y A cell_fall | 214.791 | 256.401 | +41.610 | - | 1.57 | 8.93 | -0.32 | - | aged late left out: play-back at mid_reference (160, 2.88): 1047.56436 against 1137.105 (1.57488774 of the bound) |
| HB1xp67 (L) | tt_0p285v_25c | Y A fall_transition | 138.364 | 146.686 | +8.322 | - | 0.80 | 2.35 | -0.29 | - | aged late left out: pair tail: late minus mean 326.6979 against 340.332997 of the pair seed (1.49279713 of 15 % of sigma 60.8924338) |

## Cost

Transients of the mean, early and late views (retries included, run or cached) and ngspice seconds of the whole cell and corner, fresh and aged at the same corners.

| cell | corner | fresh transients | aged transients | fresh s | aged s |
|---|---|---|---|---|---|
| HB1xp67 (L) | tt_0p285v_25c | 2649 | 2745 | 258 | 371 |
| HB1xp67 (L) | tt_0p70v_25c | 1857 | 1857 | 79 | 94 |
| INVx1 (L) | tt_0p285v_25c | 1950 | 1934 | 91 | 128 |
| INVx1 (L) | tt_0p70v_25c | 1650 | 1650 | 43 | 45 |
| NAND2xp5 (L) | tt_0p285v_25c | 2618 | 2799 | 475 | 678 |
| NAND2xp5 (L) | tt_0p70v_25c | 1860 | 1862 | 104 | 110 |
| NOR2xp33 (L) | tt_0p285v_25c | 4175 | 3980 | 1627 | 1815 |
| NOR2xp33 (L) | tt_0p70v_25c | 2022 | 2015 | 184 | 197 |
| NOR3xp33 (L) | tt_0p285v_25c | 2821 | 2995 | 1572 | 2328 |
| NOR3xp33 (L) | tt_0p70v_25c | 2399 | 2395 | 1127 | 1127 |
| all | | 24001 | 24232 | 5560 | 6894 |

