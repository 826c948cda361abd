# Liberty samples

These libraries are written by `racorr char` in the CI run of `tests/check.sh` and are not edited by hand. The `rebuilt` check of `signoff run` compares each with the one just built, within 1 % or 0.5 ps, so a change of the method that moves a table shows up as a failed item until the samples are written again.

| file | cells | corner |
|---|---|---|
| `L/typical/tt_0p70v_25c.lib` | NOR3xp33_ASAP7_75t_L | TT, 0.70 V, 25 C |
| `L/typical/tt_0p285v_25c.lib` | NOR3xp33_ASAP7_75t_L | TT, 0.285 V, 25 C (second-lowest supply step) |
