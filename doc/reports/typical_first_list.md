# Typical views of the first list, full corner grid

This run characterised the typical view of the first list as it stood at the start of the work on it: NOR3xp33 and AOI22xp5 (L), XOR2xp5, MAJx2, INVx1, NAND2xp5 and NOR2xp33 (R), and FAx1 and BUFx4 (SL), over three flavours, TT, FF and SS, six supply steps from each process's nominal down to the flavour threshold, 25, 75 and 125 C, and the kit's FF 0.77 V 0 C and SS 0.63 V 100 C points (56 corners a flavour, 448 cell and corner pairs without FAx1). The chain cells in L and SL and HB1xp67 in R and L, which `cells/nt.txt` holds now, were not in it.

## How it was run

Every session ran with the deck text of commit 46e9419: the last pass, at that commit, took all 357 of its pairs from the session cache and ran no new session.

- A first pass of `racorr char` over the nine cells with `--jobs 5`, stopped after 40 minutes to widen the pool, and a second with `--jobs 6`, stopped after one minute to add the cost of each session to its cache entry.
- Two passes in parallel on the same build folder and cache, one on AOI22xp5, XOR2xp5 and MAJx2 and one on the other cells, later split again into AOI22xp5 with MAJx2 and XOR2xp5 alone. The machine was shared with CI runs and a trial of the main command, and about 10 ngspice sessions shared its 8 cores for most of the run.
- All passes were stopped 3 hours 20 minutes after the first began, with 91 pairs not reached: XOR2xp5 49, MAJx2 22, INVx1 10 and BUFx4 10.
- The last pass, `racorr char --cells <the nine cells> --flavours R,L,SL --vdd-steps 6 --temp 25,75,125 --views typical --jobs 8 --build build/full --signoff-dir build/full/signoff --leave-out <the 91 pairs>`, wrote the libraries and the report from the cache.
- `signoff run signoff/racorr.toml -D flavour=F -D corners_dir=build/full/signoff --only lock,liberty,logic,arcs,reference` for F = R, L and SL. Rebuilt and faults read the CI sample, so they were not run here.
- `tools/run_report.py` made the tables below from the run's `char.tsv`, `arcs.tsv` and the three `report.json` files.

A further pass in a later session, the same command with `--jobs 5` and no `--leave-out`, ran for about 1 h 25 min beside other work. It took the 357 finished pairs from the cache and finished five XOR2xp5 (R) pairs (ss_0p325v at 25, 75 and 125 C, ff_0p245v_75c and ss_0p245v_125c) in 5 to 46 minutes each, and was stopped with 86 pairs not reached. Those five pairs are in the cache, and the tables and sign-off below do not include them.

The sessions cached by the first pass carry no cost, so 145 sessions of AOI22xp5 are counted as untimed, and that cell's total is short by their time. The times of the other cells are whole, but on a machine loaded past its cores. Together the timed sessions took 20.5 core-hours.

## Coverage

| cell | flavour | written | left out | not reached |
|---|---|---|---|---|
| NOR3xp33 | L | 56 | 0 | 0 |
| AOI22xp5 | L | 56 | 0 | 0 |
| XOR2xp5 | R | 4 | 3 (tt, ff and ss at 0.245 V 25 C) | 49 |
| MAJx2 | R | 33 | 1 (ss_0p245v_25c) | 22 |
| INVx1 | R | 44 | 2 (ss_0p245v_25c, ss_0p475v_125c) | 10 |
| NAND2xp5 | R | 55 | 1 (ss_0p245v_25c) | 0 |
| NOR2xp33 | R | 55 | 1 (ss_0p245v_25c) | 0 |
| BUFx4 | SL | 46 | 0 | 10 |
| FAx1 | SL | 0 | 56 (its SN groups related to CON) | 0 |

At ss_0p245v_25c the output slews reach 85 to 127 ns, past the eight doubling points of the slew axis (81.92 ns), so NAND2xp5, NOR2xp33, MAJx2 and XOR2xp5 are left out there. XOR2xp5 at tt and ff 0.245 V 25 C does not settle within the window at the 1280 ps row (A rise with B low, 0.149 V at the window end). INVx1 at ss_0p475v_125c reads a leakage current past the 1 mA ceiling.

## Sign-off

| flavour | lock | liberty | logic | arcs | reference |
|---|---|---|---|---|---|
| L | pass | 560 of 560 | 112 of 112 | 9337 of 9338 | 3 of 3 |
| R | pass | 793 of 877 (cells not written at corners) | 191 of 191 | 5682 of 5684 | 3 of 3 |
| SL | pass | 322 of 322 | 46 of 46 | 552 of 552 | 1 of 1 |

The arcs items that failed, each a miss of this run:

| item | written | ngspice |
|---|---|---|
| XOR2xp5_ASAP7_75t_R/ff_0p245v_125c/slew/B-Y@!A/rise/bend1 (10 ps, 0.36 fF) | 433.1 ps | 217.6 ps (+99.1 %) |
| MAJx2_ASAP7_75t_R/ss_0p555v_25c/leakage/(!A&!B&!C) | 92.88 pW | 56.26 pW (factor 1.65) |
| AOI22xp5_ASAP7_75t_L/tt_0p18v_125c/delay/A2-Y@(A1&B1&!B2)/rise/between (7680 ps, 1.08 fF) | 339.4 ps | 357.4 ps (-5.0 %, 0.1 ps past the 17.9 ps bound) |

## Worst arc error by cell and arc type

Each entry is signoff's item with the largest error against its bound of 5 % or 2 ps. A group without `when` is held to its slowest side state for delay and to the range of its side states for slew. No written cell has a non-unate group (FAx1's are the only ones in the list), and the kit-corner columns are "not judged" where the cell is not written there.

| cell | arc type | worst at all | worst at ff_0p77v_0c | worst at ss_0p63v_100c | worst at tt_0p70v_25c |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | conditional | -5.64 % / -20.29 ps (tt_0p18v_125c, delay/A2-Y@(A1&B1&!B2)/rise/between) | -3.39 % / -0.65 ps (delay/B1-Y@(A1&!A2&B2)/fall/between) | -2.27 % / -2.44 ps (slew/B2-Y@(!A1&A2&B1)/rise/between) | -2.56 % / -5.87 ps (delay/B2-Y@(A1&!A2&B1)/rise/between) |
| AOI22xp5_ASAP7_75t_L | unate | -3.18 % / -193.55 ps (ff_0p18v_75c, delay/B2-Y/rise/between) | -2.53 % / -0.45 ps (delay/B2-Y/fall/between) | -1.74 % / -0.83 ps (delay/A2-Y/fall/between) | -2.14 % / -2.71 ps (delay/A2-Y/fall/between) |
| BUFx4_ASAP7_75t_SL | unate | -2.82 % / -1.43 ps (tt_0p35v_25c, slew/A-Y/fall/between) | not judged | -0.93 % / -0.76 ps (delay/A-Y/fall/between) | not judged |
| INVx1_ASAP7_75t_R | unate | -4.14 % / -77.75 ps (ss_0p245v_125c, delay/A-Y/rise/between) | not judged | -0.80 % / -2.94 ps (slew/A-Y/rise) | not judged |
| MAJx2_ASAP7_75t_R | conditional | -4.16 % / -15.53 ps (ss_0p325v_75c, delay/B-Y@(A&!C)/rise) | not judged | not judged | not judged |
| MAJx2_ASAP7_75t_R | unate | -2.42 % / -2.90 ps (ss_0p555v_25c, delay/C-Y/rise/between) | not judged | not judged | not judged |
| NAND2xp5_ASAP7_75t_R | unate | -3.35 % / -41.28 ps (ss_0p325v_125c, slew/B-Y/fall/between) | -1.23 % / -0.62 ps (delay/B-Y/rise) | -1.06 % / -1.96 ps (delay/B-Y/rise/between) | -3.03 % / -4.31 ps (slew/B-Y/fall/between) |
| NOR2xp33_ASAP7_75t_R | unate | -4.98 % / -615.26 ps (ss_0p245v_75c, delay/A-Y/rise/between) | -2.08 % / -0.69 ps (slew/B-Y/rise/between) | -0.88 % / -4.43 ps (delay/A-Y/rise) | -2.48 % / -1.39 ps (delay/B-Y/rise/between) |
| NOR3xp33_ASAP7_75t_L | unate | -3.85 % / -3.49 ps (ss_0p45v_125c, delay/C-Y/rise/between) | -1.06 % / -0.84 ps (delay/B-Y/fall) | -1.94 % / -1.23 ps (delay/B-Y/fall/between) | -3.10 % / -0.98 ps (slew/A-Y/rise/between) |
| XOR2xp5_ASAP7_75t_R | conditional | +99.05 % / +215.54 ps (ff_0p245v_125c, slew/B-Y@!A/rise/bend1) | not judged | not judged | not judged |

| configuration | corner | kit median (%) |
|---|---|---|
| racorr-L | ff_0p77v_0c | 1.62 (plain) |
| racorr-L | ss_0p63v_100c | 2.78 (plain) |
| racorr-L | tt_0p70v_25c | 1.81 (plain) |
| racorr-R | ff_0p77v_0c | 2.03 (plain) |
| racorr-R | ss_0p63v_100c | 3.67 (plain) |
| racorr-R | tt_0p70v_25c | 2.64 (plain) |
| racorr-SL | ss_0p63v_100c | 2.79 (plain) |

| cell | corners written | corners left out | ngspice total (s) | longest cell and corner (s) | peak (MB) |
|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 56 | 0 | 19626 (145 untimed) | 1163 (ss_0p18v_125c) | 208 |
| BUFx4_ASAP7_75t_SL | 46 | 0 | 11035 | 2075 (ff_0p51v_75c) | 308 |
| INVx1_ASAP7_75t_R | 44 | 2 | 642 | 74 (ss_0p245v_75c) | 73 |
| MAJx2_ASAP7_75t_R | 33 | 1 | 22637 | 1412 (ss_0p325v_25c) | 358 |
| NAND2xp5_ASAP7_75t_R | 55 | 1 | 2395 | 301 (ss_0p245v_75c) | 111 |
| NOR2xp33_ASAP7_75t_R | 55 | 1 | 2284 | 200 (ss_0p245v_125c) | 148 |
| NOR3xp33_ASAP7_75t_L | 56 | 0 | 7858 | 1247 (ss_0p45v_25c) | 279 |
| XOR2xp5_ASAP7_75t_R | 4 | 3 | 7298 | 2319 (tt_0p245v_125c) | 917 |

The kit medians are signoff's median error of all delay and slew entries against the shipped tables, against the plain-netlist bound of 25 %. The last table gives, per cell, the ngspice time of every cell and corner summed, the longest cell and corner, and the peak memory of one session.

The cells with a miss stand on `signoff/pending` by name with the figures above. The libraries of this run are not committed, and CI does not read them.
