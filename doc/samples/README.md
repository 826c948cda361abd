# Liberty samples

These libraries are written by `racorr age` (which runs `racorr char` for the fresh views) in the CI run of `tests/check.sh`, and are not edited by hand. Each folder names the run that wrote it in the table below. The `rebuilt` check of `signoff run` compares each file with the one just built, within 1 % or 0.5 ps, so a change of the method that moves a table shows up as a failed item until the samples are written again. NOR3xp33, INVx1 and NOR2xp33 have the same typical tables as at commit 9193113, the first with Gear integration at every point.

| folder | cells | corners | written by |
|---|---|---|---|
| `L/typical/` | NOR3xp33, INVx1, NAND2xp5, NOR2xp33 and HB1xp67 (L) | tt_0p70v_25c, tt_0p285v_25c (second-lowest TT step), ff_0p77v_0c, ss_0p63v_100c | the CI sample run at commit ce17333, which added the chain cells and HB1xp67 to it; the runs at 2086339, 433cc8b, 5ace1fc and ad0e2ed wrote the same files |
| `R/typical/` | INVx1, NAND2xp5, NOR2xp33 and HB1xp67 (R) | tt_0p70v_25c, tt_0p335v_25c (second-lowest TT step), ff_0p77v_0c, ss_0p63v_100c | as `L/typical/` |
| `L/mean/`, `R/mean/` | the same cells, without the timing groups that `signoff/pending` lists under `project:views:` | the same corners | the CI sample's `racorr age` command of `tests/check.sh` at commit ad0e2ed, with the seed pair at every corner, every grid point on its own direction, the tails at `mid_last` and the farther parabola point outside the alpha = 1 model |
| `L/early/`, `L/late/`, `R/early/`, `R/late/` | the same cells, without the timing groups that `signoff/pending` lists under `project:views:` | the same corners | the same run as `L/mean/` |
| `L/aged_typical/` | the five cells of L, aged | tt_0p70v_25c and tt_0p285v_25c | `racorr age` of the CI sample at commit c5d9bc3 (`tests/cases/aging/nbti.toml`, 10 years, signal probability 0.5, at tt_0p70v_25c and tt_0p285v_25c of L), committed in 2ff447f; the runs at 2086339, 433cc8b, 5ace1fc and ad0e2ed wrote the same files |
| `L/aged_mean/`, `L/aged_early/`, `L/aged_late/` | the five cells of L, aged, without the timing groups that `signoff/pending` lists under `project:views:` | tt_0p70v_25c and tt_0p285v_25c | `racorr age` with `tests/cases/aging/nbti.toml`, 10 years, signal probability 0.5, at tt_0p70v_25c and tt_0p285v_25c of L, in the same run as `L/mean/` |
