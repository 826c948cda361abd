# Liberty samples

These libraries are written by `racorr char` in the CI run of `tests/check.sh` and are not edited by hand. The committed typical files were written by the CI sample run at commit ce17333, which added the chain cells and HB1xp67 to it, and are unchanged by every later run. The mean, early and late files, fresh and aged, were written by the CI sample's `racorr age` command of `tests/check.sh` at commit 1e9fb06 with the pair at every corner (`--pair-corners` naming all five), which is what that command now runs by default. NOR3xp33, INVx1 and NOR2xp33 have the same tables as at commit 9193113, the first with Gear integration at every point. The `rebuilt` check of `signoff run` compares each with the one just built, within 1 % or 0.5 ps, so a change of the method that moves a table shows up as a failed item until the samples are written again.

| folder | cells | corners |
|---|---|---|
| `L/typical/` | NOR3xp33, INVx1, NAND2xp5, NOR2xp33 and HB1xp67 (L) | tt_0p70v_25c, tt_0p285v_25c (second-lowest TT step), ff_0p77v_0c, ss_0p63v_100c |
| `R/typical/` | INVx1, NAND2xp5, NOR2xp33 and HB1xp67 (R) | tt_0p70v_25c, tt_0p335v_25c (second-lowest TT step), ff_0p77v_0c, ss_0p63v_100c |
| `L/early/`, `L/late/`, `R/early/`, `R/late/` | the same cells, without the timing groups that `signoff/pending` lists under `project:views:` | the same corners; at the near-threshold corners every timing group is left out |
