# NOR3xp33 typical view, CI sample

The run was `bash .ci/run` on a clean clone of commit 720b17e under `taskset -c 0,1` (two cores), with HOME empty and a copy of the shared folder beside the clone. Its characterisation step was `racorr char --kit asap7 --cells cells/ci.txt --flavours L --corners tt_0p70v_25c,tt_0p285v_25c --views typical --jobs 2`, and its sign-off step was `signoff run signoff/racorr.toml -D flavour=L`, which ended in SIGNOFF PASS (lock, liberty, logic, arcs, reference and faults passed).

The extracted threshold of flavour L is 0.178 V (NMOS 0.1785 V, PMOS 0.1707 V at 100 nA, one fin, |Vds| = 0.70 V), so the six TT supplies are 0.70, 0.595, 0.49, 0.385, 0.285 and 0.18 V. The second-lowest step is 0.285 V.

| cell | corner | worst arc item | error (ps) | error (%) | kit median (%) | max step (ps) | ngspice (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|
| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | slew/A-Y/rise/between | -0.89 | -2.82 | 1.74 (plain bound 25) | 2 | 35.0 | 37.4 |
| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | slew/A-Y/fall/between | -29.67 | -2.88 | no kit table | 10 | 80.7 | 37.4 |

The worst arc item is the one with the largest error against its bound of 5 % or 2 ps among signoff's items (one grid point and one point between grid points for each arc and edge). Both worst items lie between grid points. At 0.285 V the slew axis was extended by doubling to 5120 ps to cover the largest output slew. The kit median is signoff's median over all 588 table entries against the shipped tables, where signoff takes the kit netlists as plain.

The planted fault (one NOR3 PMOS length doubled) was caught by the arcs check, first on the leakage item of state A&B&C (49.42 pW written against 74.45 pW from ngspice).

| CI run | wall time |
|---|---|
| eight cores, commit 15356b4 (lock not compared, no shared folder beside that clone) | 4 min 31 s |
| two cores (`taskset -c 0,1`), commit 720b17e | 4 min 52 s |

The session time is the sum of the ngspice sessions of that cell and corner (scout, time-step rule, grid, slew extension). The peak is the largest resident size of one session.
