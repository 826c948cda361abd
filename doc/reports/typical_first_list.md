# Typical views of the first list, full corner grid

This run characterised the typical view of every cell of `cells/nt.txt` over the whole corner grid: three flavours, TT, FF and SS, six supply steps from each process's nominal down to the flavour threshold, 25, 75 and 125 C, and the kit's FF 0.77 V 0 C and SS 0.63 V 100 C points (56 corners a flavour). The racorr binary was built from commit 5b4ec8d; the later commits up to 40af171 change no characterisation code.

The run did not finish inside one session, and its numbers come from three passes over one build folder and its session cache:

- `tools/full_run.sh` (`racorr char --kit asap7 --cells cells/nt.txt --flavours R,L,SL --vdd-steps 6 --temp 25,75,125 --views typical --jobs 6`), stopped after about 75 minutes;
- a second `racorr char` on the light cells (INVx1, NAND2xp5, NOR2xp33, BUFx4, NOR3xp33) on two more cores, stopped at the same time;
- a third `racorr char` with `--jobs 8` and a `--leave-out` file for FAx1 and the stalled sessions, stopped after 22 minutes;
- an assembly `racorr char` with a `--leave-out` file that names every cell and corner pair not finished by then, which wrote the libraries from the cache;
- `signoff run signoff/racorr.toml -D flavour=R -D corners_dir=build/full/signoff --only lock,liberty,logic,arcs,reference`, and the same with `-D flavour=L` and `-D flavour=SL`. Rebuilt and faults were not run on these libraries, because both read the CI sample.

Session times and peak memory of this run were not kept, because the libraries were written by the assembly pass from the cache. The CI sample's figures are in `typical_nor3_ci.md` and in CI's `build/report/char.md`.

The extracted thresholds are 0.247 V (R), 0.178 V (L) and 0.116 V (SL). The local threshold sigma of the three-fin reference devices is 11.2 and 10.6 mV (R, NMOS and PMOS), 14.4 and 13.6 mV (L) and 17.9 and 17.5 mV (SL).

## Coverage

| cell | flavour | corners written | not written |
|---|---|---|---|
| NOR3xp33 | L | 56 | 0 |
| AOI22xp5 | L | 52 | 4 (SS 0.63, 0.54 and 0.45 V at 25 C, 0.54 V at 75 C: points failed after the retry ladder) |
| XOR2xp5 | R | 53 | 3 (0.245 V at 25 C for TT, FF and SS: outputs not settled within the window at the extension rows, 1280 to 5120 ps) |
| MAJx2 | R | 42 | 14 (4 failed after the retry ladder, 10 stalled or not reached) |
| INVx1 | R | 48 | 8 (ss_0p245v_25c failed after the retry ladder, 7 not reached before the run was stopped) |
| NAND2xp5 | R | 55 | 1 (ss_0p245v_25c, failed after the retry ladder) |
| NOR2xp33 | R | 55 | 1 (ss_0p245v_25c, failed after the retry ladder) |
| BUFx4 | SL | 45 | 11 (not reached or stalled) |
| FAx1 | SL | 0 | 56 (the SN groups related to CON are not built) |

Several sessions of MAJx2 (R) and BUFx4 (SL) crept forward in femtosecond steps under trapezoidal integration without ngspice's "timestep too small" stop, and were stopped from outside after 10 to 20 minutes. Their cells are not written at those corners.

## Sign-off

| flavour | lock | liberty | logic | arcs | reference |
|---|---|---|---|---|---|
| L | pass | 548 of 552 (AOI22xp5 missing at 4 corners) | 108 of 108 | 8793 of 8794 | 3 of 3 |
| R | pass | 979 of 1001 (cells missing at corners) | 253 of 253 | 8471 of 8477 | 3 of 3 |
| SL | pass | 315 of 315 | 45 of 45 | 540 of 540 | 1 of 1 |

The arcs items that failed, each a miss of this run:

| item | written | ngspice |
|---|---|---|
| XOR2xp5_ASAP7_75t_R/ff_0p245v_125c/slew/B-Y@!A/rise/bend1 (10 ps, 0.36 fF) | 433.3 ps | 217.6 ps (+99.1 %) |
| MAJx2_ASAP7_75t_R/tt_0p52v_75c/slew/A-Y@(!B&C)/rise (640 ps, 1.44 fF) | 43.66 ps | 40.71 ps (+7.2 %) |
| MAJx2_ASAP7_75t_R/tt_0p52v_75c/slew/B-Y@(!A&C)/rise (640 ps, 2.88 fF) | 51.54 ps | 48.04 ps (+7.3 %) |
| MAJx2_ASAP7_75t_R/tt_0p52v_75c/slew/B-Y/rise/between (960 ps, 2.16 fF) | 57.16 ps | 52.72 ps (+8.4 %) |
| AOI22xp5_ASAP7_75t_L/tt_0p18v_125c/delay/A2-Y@(A1&B1&!B2)/rise/between (7680 ps, 1.08 fF) | 338.1 ps | 357.4 ps (-5.4 %, 2.56 ps past the bound) |
| INVx1_ASAP7_75t_R/ss_0p475v_125c/leakage/(A) | 4.924e50 pW | 1330 pW |
| MAJx2_ASAP7_75t_R/ff_0p56v_25c/leakage/(!A&!B&!C) | 153 pW | 108.1 pW (factor 1.42) |

The leakage reading of 4.9e50 pW is an operating point that did not converge and was taken as a value. A later commit adds a ceiling of 1 mA on the leakage current; rerun from the cache, INVx1 at ss_0p475v_125c is then left out with a reading of 1.04e39 A.

## Worst arc error by cell and arc type

Each entry is signoff's item with the largest error against its bound of 5 % or 2 ps. A group without `when` is held to its slowest side state for delay and to the range of its side states for slew. No written cell has a non-unate group (the only ones in the list are FAx1's).

| cell | arc type | worst at all | worst at ff_0p77v_0c | worst at ss_0p63v_100c | worst at tt_0p70v_25c |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | conditional | -5.89 % / -21.15 ps (tt_0p18v_125c, delay/A2-Y@(A1&B1&!B2)/rise/between) | -1.66 % / -0.95 ps (slew/B1-Y@(A1&!A2&B2)/fall/between) | -2.34 % / -2.52 ps (slew/B2-Y@(!A1&A2&B1)/rise/between) | -2.56 % / -5.86 ps (delay/B2-Y@(A1&!A2&B1)/rise/between) |
| AOI22xp5_ASAP7_75t_L | unate | -3.26 % / -198.44 ps (ff_0p18v_75c, delay/B2-Y/rise/between) | -1.10 % / -0.51 ps (slew/A2-Y/fall/between) | -1.73 % / -0.83 ps (delay/A2-Y/fall/between) | -2.11 % / -2.67 ps (delay/A2-Y/fall/between) |
| BUFx4_ASAP7_75t_SL | unate | +3.93 % / +2.43 ps (tt_0p35v_25c, slew/A-Y/fall) | not judged | -0.95 % / -0.77 ps (delay/A-Y/fall/between) | not judged |
| INVx1_ASAP7_75t_R | unate | -4.22 % / -79.09 ps (ss_0p245v_125c, delay/A-Y/rise/between) | not judged | -0.82 % / -3.01 ps (slew/A-Y/rise) | not judged |
| MAJx2_ASAP7_75t_R | conditional | +7.27 % / +3.49 ps (tt_0p52v_75c, slew/B-Y@(!A&C)/rise) | not judged | -1.29 % / -2.17 ps (delay/B-Y@(A&!C)/fall/between) | not judged |
| MAJx2_ASAP7_75t_R | unate | +8.43 % / +4.44 ps (tt_0p52v_75c, slew/B-Y/rise/between) | not judged | -1.27 % / -0.76 ps (delay/C-Y/rise) | not judged |
| NAND2xp5_ASAP7_75t_R | unate | -3.31 % / -40.78 ps (ss_0p325v_125c, slew/B-Y/fall/between) | +0.89 % / +0.74 ps (slew/B-Y/rise/between) | +0.80 % / +0.81 ps (slew/B-Y/fall/between) | -3.28 % / -4.67 ps (slew/B-Y/fall/between) |
| NOR2xp33_ASAP7_75t_R | unate | -4.96 % / -613.19 ps (ss_0p245v_75c, delay/A-Y/rise/between) | -2.21 % / -0.74 ps (slew/B-Y/rise/between) | +1.16 % / +4.51 ps (slew/B-Y/rise/between) | -2.59 % / -2.26 ps (slew/B-Y/rise/between) |
| NOR3xp33_ASAP7_75t_L | unate | -3.87 % / -3.52 ps (ss_0p45v_125c, delay/C-Y/rise/between) | -1.30 % / -0.35 ps (delay/B-Y/rise/between) | -1.91 % / -1.21 ps (delay/B-Y/fall/between) | -3.16 % / -1.00 ps (slew/A-Y/rise/between) |
| XOR2xp5_ASAP7_75t_R | conditional | +99.12 % / +215.69 ps (ff_0p245v_125c, slew/B-Y@!A/rise/bend1) | -2.20 % / -0.80 ps (delay/B-Y@A/rise/between) | -1.85 % / -0.88 ps (delay/B-Y@A/rise/between) | -2.52 % / -3.09 ps (delay/B-Y@A/rise/between) |


## Kit median

Signoff's median error of all delay and slew entries against the shipped tables, at the three kit corners, with its plain-netlist bound of 25 %. SL holds only BUFx4, which is not written at tt_0p70v_25c and ff_0p77v_0c in this run.

| configuration | corner | kit median (%) |
|---|---|---|
| racorr-L | ff_0p77v_0c | 1.64 (plain) |
| racorr-L | ss_0p63v_100c | 2.84 (plain) |
| racorr-L | tt_0p70v_25c | 1.92 (plain) |
| racorr-R | ff_0p77v_0c | 1.90 (plain) |
| racorr-R | ss_0p63v_100c | 4.03 (plain) |
| racorr-R | tt_0p70v_25c | 2.52 (plain) |
| racorr-SL | ss_0p63v_100c | 2.80 (plain) |


The cells with a miss stand on `signoff/pending` by name with the figures above. The libraries of this run were written before sign-off and were not written again without them; they are not committed, and CI does not read them.
