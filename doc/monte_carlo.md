# Monte Carlo, the mean view and the seed pair

The mean view is the typical table plus the second-order mean addition of each grid point's own sensitivities, which the early and late views run (`doc/statistical_views.md`). Monte Carlo serves three things beside it: the cell sigma and the sample distribution at the reference point, the check of the mean tables at unseen points, and the seed pair. `racorr char --views typical,mean,early,late --mc 200 --seed 11` runs all of it in the session of each cell and corner, after the shifted runs of the early and late views, and `racorr verify` judges what was written. This note gives the method as built. Where it departs from `architecture.md` it says so, and the review of the plan before it was built is in `doc/design_review.rst` ("Review of the Monte Carlo plan").

## Dies

The shift of device `k` in sample `i` is drawn from its own Boost.Random `mt19937_64`, seeded by the first eight bytes (as a big-endian number) of the SHA-256 of the text `racorr shift`, `seed`, the instance path, the cell name, the device name and `i`, one to a line, with one draw of `normal_distribution(0, 1)` times `sigma_k`. Nothing of the corner enters the key, so sample `i` is the same die at every corner, fresh and aged. A characterised cell has the instance path `X0`. The plan's key has no cell name, and without it the device `N0` of every cell would take the same shift in sample `i`, so the seed pairs of different cells would not be independent. A stream per device and sample costs one engine seeding a draw, which is small beside a transient.

| seed | used by | default |
|---|---|---|
| `--seed` | the samples at the reference point, the cell sigma and the histograms | 11 |
| `--pair-seed` | the second run at the reference point of every corner (or those of `--pair-corners`), and its tail dies | 12 |
| `--check-seed` | the mean check at unseen and off-grid points, and the tail dies at `mid_last` | 13 |

The three must differ, and a run that gives two equal seeds stops before any simulation with an error naming both options. The chain Monte Carlo will need a fourth seed, apart from these three.

## Samples

A sample is one transient an output at the reference point (the lattice point nearest the middle of each axis), with every window of the sequence carrying the same shifts, so all arcs of an output share the die and the run. It takes the window, step and method with which the typical run of that grid point passed. A failed sample goes through the retry ladder and the window doublings of the shifted runs, and is then counted. A sample counts as failed when any run of it failed. A cell whose failed samples at the reference point are more than 1 in 200 of the samples run (more than 1 of 200) is left out of the mean view at that corner, with the failing deck named, and so is a table whose check point has more than 1 in 200 of its samples failed. The statistics are taken over the other samples. A failed sample is most likely one of the slowest dies, so the count is reported with every figure.

Each table reads, in every sample, the edge that the typical run picks at the reference point (the side state with the largest typical delay where the group has no `when`), so sample and model describe the same edge.

## Statistics at the reference point

For each table, with `T_i` the sample's value, `dVt_ik` its shifts, `B_k` and `D_k` the reference point's sensitivities and `w_k` and `sigma` the weights and sigma of its effective shift:

| figure | estimate |
|---|---|
| plain mean, plain sigma | sample mean and sample standard deviation of `T_i` |
| control-variate mean | `mean_i(T_i - Q_i)` with `Q_i = sum_k B_k dVt_ik + sum_k D_k (dVt_ik^2 - sigma_k^2) / 2`, and its standard error `sd(T - Q) / sqrt(N)` |
| control-variate sigma | `sqrt(s^2(T) - s^2(h) + Var(h))`, with `h` the surrogate below at the die's shifts |
| model mean | `T + sum_k D_k sigma_k^2 / 2` |
| model sigma | `S = sqrt(sum_k B_k^2 sigma_k^2)` |

The control variate of the sigma is a surrogate `h` of the delay built from deterministic runs at the reference point, whose variance is known without the samples.

- `g` is the sweep of the reference point itself: its typical run, its shifted runs at -3 and +3 and its reference sweep at -4, -2, -1, +1, +2, +4 and +5 (seven transients a direction and output). The runs are joined by straight lines in `log T'` against `s = x / sigma`, and continued past the ends by the end segments.
- `f_k` is the response to device `k` alone, run at `z` = -3, -2, +2, +3, +4 and +5 of its own sigma and joined in `log T'` with the typical run and the sensitivity runs at plus and minus 1 (six transients a device and output).
- `h = g(s) + sum_k (f_k(dVt_k / sigma_k) - f_k(v_k(s) / sigma_k))`, with `v_k(s) = s B_k sigma_k^2 / S` the shift of device `k` on the most probable direction at the die's `s`. On that direction `h` is the sweep, and a die off it adds the change that each device's own response gives for its own shift.
- `Var(h)` is the variance of `g` by quadrature plus the difference of the variances of `h` and `g` over 200,000 draws of a fixed stream of its own (`mt19937_64` seeded with 0, not keyed like the dies), taken on the same draws. It is the same for every seed, and the error of the draws falls on the off-direction part alone.

The plan names the sweep's response `g` alone as the control variate, and the first form of this method used it. The fitted `t0 + A / (Vgs - mu - x)` is not used for `g`, because it has a pole at finite `x`, so its variance over a normal `x` is infinite. A straight join in `T'` that stops at plus 3 was the first plan, and its review found that the seed pair then rests on the samples past 3 sigma (NOR2xp33 (L) at tt_0p285v_25c reads 5112 ps at +4 and 12694 ps at +5 against 3324 and 4484 ps from a straight continuation). With `g` alone, the log join and the longer sweep, the seed pair of the CI sample (a run of its command at 80c7cf4) passed every table but one: HB1xp67 (R) A to Y cell_rise at tt_0p335v_25c gave control-variate sigmas of 106.5 ps (seed 11) and 139.3 ps (seed 12), 2.05 of the 15 % bound, because one die of seed 12 has N0 alone at +3.98 sigma and a delay of 1794 ps where `g` reads 1029 ps at its `s` of 3.2. A buffer's delay is the sum of its two stages, each set by one device, so a die with one device far out and the other near typical lies far off the most probable direction. The per-device responses carry that die, and with them the same samples gave 115.2 ps and 115.8 ps at commit 64a96c5. A run of a device's sweep that fails leaves its node out, and `f_k` is then continued from its last segment, because the runs at 0 and plus and minus 1 always exist.

A second review of this form found that `h` counts a slowdown twice where `log T'` is close to a sum over the devices (a stack), because `g` already follows such a die off the direction. On planted stacks steep enough (0.8 of `log T'` a sigma) it failed the pair in about 13 % of pairs where `g` alone failed none. On the CI sample near threshold, stacks included, the largest seed-pair difference of the cell sigma was 0.14 of the bound with `h` at commit 64a96c5 (`doc/reports/monte_carlo_ci.md`). The reviewer's fix, both surrogates as controls with coefficients fitted to the samples, is not built.

## Mean view

At each grid point the mean addition is `sum_k D_k sigma_k^2 / 2` of that point's own sensitivities. Where a grid point's own sensitivity run failed, the table takes the additions of the lattice points instead, each as a share of `T'` spread bilinearly in index space and multiplied by `T'` of each grid point. The mean addition needs the sensitivities only, not the fit, so a table whose alpha = 1 fit misses can still have a mean table. Near threshold the second-order addition falls short of the true mean where the delay grows by a factor per sigma: the review of the plan estimated 388.8 ps against 376.0 ps (0.66 of the bound) for NOR2xp33 (L) A fall at the reference point of tt_0p285v_25c. Such a table misses its check and is left out.

Every mean table is played back at the five play-back points of the early and late views, against the typical run there plus the mean addition of that point's own sensitivities, which the play-back has already run. At the play-back points on the grid this repeats the written entry, and at the two off-grid points it judges the interpolation between grid points, with no seed and no extra run. Each early and late entry is its own run along one direction while the mean addition holds the curvature of every device, so where a 3-sigma addition is close to zero the two can cross. A mean entry must therefore lie strictly between the written early and late entries as printed, and a mean table that does not is left out with the entry that crossed (INVx1 (R) at tt_0p70v_25c, fall_transition at 40 ps, 0.72 fF reads 13.6781 ps mean against 13.6734 ps late in `StatisticalInverter.MeanViewLiesBetweenEarlyAndLate`). A table is left out of the mean view where a sensitivity run of a lattice point failed, where its mean play-back or mean check misses or is undecided, or where the cell's failed samples pass 1 in 200. A timing group with any table left out is left out whole, and stands on `signoff/pending` with its figure. The mean libraries go to `build/lib/<flavour>/mean/<corner>.lib`, and carry no model attributes, because `t0`, `A`, `mu` and `sigma` belong to the early and late views.

## Mean check

The plan gives this check to `racorr verify`, with Monte Carlo on a new seed. As with the play-back of the early and late views, `racorr char` runs it in the cell's own session and writes the values, and `racorr verify` reads the written mean libraries against them, so verify starts no ngspice session.

Each table is checked at two unseen grid points and two off-grid points of the play-back set: `mid_reference` and `mid_last` (grid points midway between lattice points in both axes), `offgrid_inner`, and `offgrid_last` in the last interval of both axes. At each point the samples of `--check-seed` run with the typical window and step of that point, and the control variate `Q` uses the sensitivities that the play-back already ran there, so it costs no extra runs.

The sample count is sized from the control-variate standard error. A first 25 samples run at each point. For each table the count that brings the standard error to a quarter of the bound, `max(5 %, 2 ps)` of the control-variate mean, is `n (se / (bound / 4))^2` with `n` the samples run so far, and the point runs up to the largest of these over its tables, at most 200. Because the standard error of a heavy tail is itself noisy at 25 samples, the count is sized again after each round, for at most four rounds. The count and the standard error are reported. A table whose standard error is still above a quarter of the bound at the last count has an undecided check, which leaves it out of the mean view. A table misses where the written mean table, interpolated as static timing does, differs from the control-variate mean by more than the bound at any of the four points.

## Seed pair

At every corner of the run, or at those of `--pair-corners` where it names fewer, the samples at the reference point run again with `--pair-seed`. For each table the control-variate sigma and late minus the control-variate mean of the two seeds must agree within 15 % of the seed-11 control-variate sigma. The late value is deterministic, so the second figure's difference is that of the two control-variate means, and it is reported where the fit of the late view has no value at the reference point too. CI runs the pair at every corner of its sample, fresh and aged, for every cell.

## Tail dies of the pair

The late value is deterministic, so the figures above compare only two means, and they would pass any late table. The pair seed therefore also runs 100 dies around `+3 sigma` and 100 around `-3 sigma` at the reference point, and weighs them by their likelihood ratio, so that their weighted distribution gives the independent seed's 3-sigma points.

- A die is `z = z0 + c` in units of device sigma, with `z0` the pair seed's keyed standard normal draw of samples 1000 to 1099 (upper side) or 2000 to 2099 (lower side), so no plain sample of any seed shares it. Each edge window takes its own `c`: `+3 v+` or `-3 v-`, the turned direction of that side (`doc/statistical_views.md`), of its edge's delay for the first 50 dies and of its edge's slew for the other 50, or `+3 u` and `-3 u` where the side's turn is 0. The likelihood ratio keeps the weighted point unbiased wherever the dies are centred, and a centre near the most probable point keeps the weights of the dies near the 3-sigma point even.
- The weight of a die for a table is `phi(z) / (0.5 phi(z - c_delay) + 0.5 phi(z - c_slew))` with the centres of the table's edge, so one set of dies serves the delay and the slew of every edge.
- The weighted upper 3-sigma point is the `t` at which `sum w [T > t] / 100` reaches 0.135 %, joined linearly between the sorted values, and the lower one likewise. The control variate of a die is `S(z) = g(u . z) + w . z`, the sweep `g` along the direction at the die's step plus the part `w` of the side's gradient at `-3 u` or `+3 u` that lies across `u`, where the side's turn is not 0 (elsewhere `w` is 0, because a step that did not move the side outward gives no trusted gradient). Its own 3-sigma point is exact, the 0.135 % or 99.865 % point of `g(x) + |w| y` over independent standard normal `x` and `y` by quadrature and bisection (`SweepResponse::quantile_with_spread`), and the point reported is that value plus the weighted point of the cell less the weighted point of `S` (`model::controlled_quantile`). The noise of the weights then falls on what the delay does apart from its sweep and its linear part across `u`. Where `w` is 0 the point is the sweep's own run at 3 sigma, as with `g` alone. The effective count `(sum w)^2 / sum w^2` of all dies is reported; with centres 3 sigma out it is a few dies, because most weights are small, and it is not a measure of the check's noise.
- A die whose output has not settled after the window doublings counts as above every settled die on the upper side and in neither count on the lower side. A die that still fails otherwise leaves the side undecided, and so does a reference sweep without its run at +4 (upper) or -4 sigma (lower), which the control variate needs past 3 sigma.
- The written late minus mean and mean minus early at the reference entry must agree with the upper point minus the pair's control-variate mean and that mean minus the lower point within 15 % of the seed-11 control-variate cell sigma. In `racorr verify` the mean is the written mean entry where the mean library holds the group, else the seed-11 control-variate mean. `racorr char` judges every figure at the precision it is written with, and against both means, because the ordering check can still leave the mean group out when the libraries are written. A failed die leaves the check undecided. A table that misses or is undecided is left out of that view.

For a linear response the plain weighted 3-sigma point of 100 dies has a standard error of about 0.055 sigma, and where the response has a pole 4.6 to 5 sigma out 0.22 to 0.38 sigma, so a correct design would fail the plain check in half of its upper checks (first review of the build, `doc/design_review.rst`); with the control variate the error falls to that of the part that `S` does not carry (`Importance.ControlledQuantileCutsTheNoiseOfTheWeights`). On synthetic stacks and buffers near threshold the review of the turn found 0.08 to 0.25 sigma left with `g` alone (`doc/design_review.rst`), so a table near the bound can be left out or kept by chance.

The check seed runs the same 200 dies at the play-back point `mid_last` (samples 1000 to 1099 and 2000 to 2099 of `--check-seed`, which no check sample shares), centred on that point's own turned directions, with its own sweep along its own direction at `s` = -4, -2, -1, +1, +2, +4 and +5 (fourteen runs beside the play-back's runs at 0 and plus and minus 3) and its own gradient across `u` as control variate (`doc/statistical_views.md`, "Tails away from the reference point"). The written entries there are judged against the mean check's control-variate mean and sigma at that point.

## Histograms and files

Each table's samples at the reference point are counted into 48 bins whose edges are set before any sample runs: the response `g` at `s` = -6 to +6 in steps of 1/4, with the counts below and above reported as two more bins. Edges of equal width about `T` (plus and minus 6 model sigmas) would leave the lower bins empty and put the whole tail past the late point into the overflow near threshold. Where `g` does not rise over that range the edges are `T - 6 S` to `T + 6 S` in steps of `S / 4`, with `T` the typical value and `S` the model sigma. An arc with no spread has one bin at `T`. The fall-out step uses the same edges for the aged samples.

| file under `build/model/<flavour>/<corner>/` | columns |
|---|---|
| `<cell>.samples.csv` | `role,seed,sample,pin,related_pin,when,table,value,shift,variate,response` |
| `<cell>.mc.csv` | `role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,cv_mean_error,cv_sigma,model_mean,model_sigma,late` |
| `<cell>.histogram.csv` | `role,seed,pin,related_pin,when,table,bin,low,high,count` |
| `<cell>.meancheck.csv` | `pin,related_pin,when,table,point,slew,load,samples,failed,plain_mean,cv_mean,cv_mean_error` |
| `<cell>.meanplayback.csv` | `pin,related_pin,when,table,point,slew,load,typical,model_mean` |
| `<cell>.tail.csv` | `pin,related_pin,when,table,seed,side,dies,failed,effective,quantile` |
| `<cell>.tail_away.csv` | `pin,related_pin,when,table,point,slew,load,seed,side,dies,failed,effective,quantile,cv_mean,sigma` |

`role` is `reference` for `--seed` and `pair` for `--pair-seed`. Times are in the library's time unit, shifts in volts and slews and loads in library units. `samples` counts the samples that ran, `failed` those of them that failed. A figure that has no value (`cv_sigma` where its estimate is not positive, `late` where the late fit has no value at the reference point) is an empty field. The bins of a histogram are numbered from 0, with `below` and `above` for the two outer counts.

## Checks in racorr verify

`racorr verify` finds the mean libraries beside the early and late ones and runs these checks on each of them. Any miss fails the run.

- Every entry of a mean library lies strictly above the early entry and below the late entry of its timing group, on each side where that view's library holds the group. Equality passes only where that view's `racorr_<table>_sigma` is 0. A corner without an early or late library is noted, and a mean library without its typical library misses. The mean library holds the typical library's cells, groups and axes, and no `racorr_` attribute.
- Every table of a mean library has a row at each of the four check points in `<cell>.meancheck.csv`, and its written table, interpolated as static timing does, agrees there with the control-variate mean within `max(5 %, 2 ps)`. A row whose standard error is above a quarter of that bound is undecided, and misses.
- Every table of a mean library has a row at each of the five play-back points in `<cell>.meanplayback.csv`, and its written table agrees there with the model mean within `max(5 %, 2 ps)`.
- A cell in a mean library has no more than 1 in 200 failed samples in any reference row of `<cell>.mc.csv` and any row of `<cell>.meancheck.csv`, and every table of it has a reference row.
- Where `<cell>.mc.csv` holds pair rows, every table has both rows, on two different seeds and with the same late value, and both figures agree within 15 % of the reference control-variate sigma. An empty control-variate sigma misses. A table without spread (model sigma 0) passes with a note where the two control-variate means agree to print precision. A build with mean libraries and no pair row fails this check.
- Where `<cell>.mc.csv` holds pair rows, `<cell>.tail.csv` must exist, and every table that the early or late view holds must meet the tail check above on that side; an empty quantile or a failed die misses.
- Where `<cell>.mc.csv` holds pair rows, `<cell>.tail_away.csv` must exist with both rows of every table at `mid_last`, and every table that the early or late view holds must meet the same check there with the row's `cv_mean` and `sigma`; an empty quantile, mean or sigma, or a failed die misses.
- A timing group left out of a mean library stands on `signoff/pending` under `project:views:<cell>/<corner>`.
- OpenSTA and Yosys read every mean library.

A missing file, a bad header and a garbled line (a wrong field count, a number that does not parse, an unknown role, point or table) are misses naming the file and line. The reference entry, grid points and play-back belong to the early and late views and are not run on mean libraries. `build/report/verify.md` gives each check's worst figure with its place, the least and largest sample counts of the mean check, and the corners that hold a seed pair.

Signoff reads the mean libraries at the kit's three corners: `racorr char` writes each of them into the flavour's corners file as a corner of its own (`<corner>_mean`, the same process, supply and temperature), so the Liberty, arcs and reference checks take them in the same run as the typical ones. Signoff simulates the nominal netlist, and at these corners the mean addition is far inside the arc bound (at most 4.5 ps, 0.52 %, NOR2xp33 (R) A fall_transition at ss_0p63v_100c in the CI run at 8ca0166), so its arc items there would also pass a mean addition that was doubled, zero or of the wrong sign. They show that the mean library reads and stays near the kit, and the mean itself is judged by `racorr verify`. The mean libraries below nominal stand in `signoff/pending` as a `tool:` row, with `racorr verify` standing in.
