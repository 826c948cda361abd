# Liberty samples

These libraries are written by `racorr char` in the CI run of `tests/check.sh` and are not edited by hand. The committed files were written at commit 9193113, the first with Gear integration at every point, and the CI runs since then have passed the `rebuilt` check against them. The `rebuilt` check of `signoff run` compares each with the one just built, within 1 % or 0.5 ps, so a change of the method that moves a table shows up as a failed item until the samples are written again.

| folder | cells | corners |
|---|---|---|
| `L/typical/` | NOR3xp33_ASAP7_75t_L | tt_0p70v_25c, tt_0p285v_25c (second-lowest TT step), ff_0p77v_0c, ss_0p63v_100c |
| `R/typical/` | INVx1_ASAP7_75t_R, NOR2xp33_ASAP7_75t_R | tt_0p70v_25c, tt_0p335v_25c (second-lowest TT step), ff_0p77v_0c, ss_0p63v_100c |
