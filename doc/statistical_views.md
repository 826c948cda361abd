# Early and late views

The early and late views are the typical tables plus a signed addition at every grid point, and that addition comes from runs of its own: the cell is run at -3 and +3 sigma along the most probable direction of the point, each side is moved out by the turn that one step off that direction finds, and the alpha = 1 model of NBTI-Aware Statistical Circuit Delay Assessment (equation 11) is taken through the three values. `racorr char --views typical,early,late` builds them in the same run folder as the typical view, after the typical grid, and `racorr verify` checks what was written. This note describes the third revision of the method as built. Where it departs from `architecture.md` it says so, and the reviews are in `doc/design_review.rst`.

## Gate sources and runs

Every device of the extracted cell has a source in series with its gate, at 0 V in the typical view. A shifted point changes these sources with `alter @v.x0.<source>[pwl] = [...]` after `reset`, so the deck of a typical point keeps its text and its cache entry. Edge `e` of a sequence has its window from `e * win`, and each source steps to the value of window `e` at `(e + 0.01) * win`, half a window before that window's input edge. One transient therefore carries every edge of the sequence, each with its own shift vector.

A shifted run takes the window, time step and method with which the typical run of the same grid point passed, so its zero-shift value is the typical value. Play-back points off the grid take the window and step of the typical rules at their own slew and load. A run that fails goes through a short ladder. Where every failing edge has only an output that has not settled by the window end, the run goes straight to window doublings, up to the twelve doublings of the scouts, because 3 sigma near threshold can slow an edge to several times its typical response and a looser tolerance does not help it. Any other failure is retried first with `abstol=1e-10` and twice the window, then with half the step, and then also doubles its window where an output has not settled. Each edge has its own window and settling checks, so an edge that still fails leaves out only the tables that read it, with the reason.

## Sensitivity lattice and directions

Every grid point runs each device at plus and minus its own sigma in every window (two transients a device and output), and central differences give `B_k` and `D_k` of every delay and every slew of every edge. Device sigma is set per polarity on the flavour's three-fin reference device: 3 sigma is the gate shift at which that device loses 10 % of its drain current at |Vgs| = |Vds| = the nominal supply, TT, 25 C (NBTI-Aware Statistical Circuit Delay Assessment, section "Effect of NBTI Aging On Statistical Circuit Delay"). The CI run of `tests/check.sh` at commit 9ba989d gives one sigma of 14.43 mV (NMOS) and 13.61 mV (PMOS) in L and 11.23 mV (NMOS) and 10.56 mV (PMOS) in R (its `build/report/char.md`). A device of `n` fins takes the reference sigma times `sqrt(3 / n)` (`DeviceSigma`).

For each delay and each slew of each edge a grid point has its own direction `u_k = B_k sigma_k / S` in units of device sigma and its effective sigma `S / sum |B_j|`, with `S = sqrt(sum B_k^2 sigma_k^2)`. Where `u` is the zero vector the point has no spread, and its early and late entries equal typical. Between grid points (the off-grid play-back points) both are interpolated bilinearly in index space from the four grid points around, and `u` is normalised again. Every grid point runs its own sensitivities because the direction turns fast with the slew and the load, and a run along a direction interpolated between points two indices apart lies inside the 3-sigma point by more than 15 % of sigma.

The lattice holds every second index of each axis, the last always included (a 7-point axis gives 0, 2, 4, 6 and an 8-point axis 0, 2, 4, 6, 7), so the four table corners are on it and every grid point is a lattice point or next to one. It carries the turn (below). Where a grid point's own sensitivity run failed, the point borrows the direction and the effective sigma interpolated from the lattice points around it, and the model file marks it with `borrowed_direction`. Where those failed too, its tables are left out.

The reference point of a cell and corner is the lattice point nearest the middle of each axis, the lower index at a tie. On a 7-point axis that is index 2, on 8 to 10 points index 4, on 11 points index 4. The Monte Carlo samples, the reference sweep, the pair's tail dies and the written `t0`, `A`, `mu` and `sigma` belong to it.

A table of a timing group without `when` reads, at each point, the edge of the side state whose typical delay is the largest there, as the typical view does.

## Shifted runs and the model

At every grid point the cell runs at `s = -3` and `s = +3`, once with every window on the direction of its edge's delay and once on the direction of its edge's slew, device `k` taking `s u_k sigma_k`. That is four transients a grid point and output.

## Turn off the direction

Where the gradient of a table is small and the response curves off `u` (an output slew at a slow ramp and a light load, a stack, a buffer), the largest value on the sphere of radius 3 lies off `u`, and the run at `+3 u` lies inside the 3-sigma point. At every lattice point we therefore take one Hasofer-Lind step from each side's run:

- Probes. For the delay and for the slew, each device `k` runs once at `3 u + e_k` (one sigma of its own past `+3 u`), every edge window on its own `u`: `2 K` transients a lattice point and output.
- Gradient. At `+3 u` it is `g+_k = T(3u + e_k) - T(3u) - D_k sigma_k^2 / 2` seconds a device sigma, the forward difference less the diagonal term that the zero-shift sensitivities give. At `-3 u` it is the gradient that a response with a quadratic `log T'` has there, `g-_k = T'(-3u) (2 B_k sigma_k / T'(0) - g+_k / T'(3u))`, so the lower side needs no probes. Near threshold `T'` grows by a factor a sigma, and a reflection in `T'` itself would turn the lower direction onto the upper one.
- Turned runs. One run at `+3 v+` and one at `-3 v-` for the delay and for the slew, with `v+-` the normalised `g+-`: 4 transients a lattice point and output.
- Turn. The late turn is `max(0, T(+3 v+) - T(+3 u))` and the early turn `min(0, T(-3 v-) - T(-3 u))`, so no entry lies inside its own run along `u`. Where `u` has no spread the turn is 0.

Each turn is stored as a share of `T'` of its lattice point and spread bilinearly in index space to the grid points between lattice points, then multiplied by that point's `T'`. A share keeps its sign, so every spread turn does too. Where a probe, a run at `-3 u` or a turned run of a lattice point failed, the grid points that need it have that table left out, with the run named.

With `T'` the delay from the start of the input ramp (the slew itself for slews), the model's three values at a grid point are its run at `-3 u` plus the early turn, `T'(0)`, and its run at `+3 u` plus the late turn. With `d1 = T'(0) - T'(-3 sigma)`, `d2 = T'(+3 sigma) - T'(0)` and `r = d2 / d1` on these values, they fix `T' = t0 + A / (Vgs - mu - x)` exactly. The pole lies at `Vgs - mu = 3 sigma (r + 1) / (r - 1)`, above `+3 sigma` for a response that bends up (`r > 1`) and below `-3 sigma` for one that flattens (`r < 1`), and both branches are kept. Where `|r - 1|` is below 1e-6 the model is the straight line through the runs, and the point's `t0`, `A` and `mu` are not written, because they have no finite value there. The bend is computed as `(d2 - d1) / ((d2 + d1) 3 sigma)`, which is the closed form without `r`, so a tiny `d1` does not overflow.

Where `d1` and `d2` are not both positive (a slew at a slow input ramp can turn over in the shift), the point is outside the alpha = 1 model. Its early and late entries are then the 0.135 % and 99.865 % points of a parabola `T'(0) + b s + c s^2` over a standard normal `s`, from the parabola's closed-form CDF by bisection, and the model file marks the point with `outside_model`. Each tail of a parabola also rests on the run of the other side, so each side takes the farther from `T'(0)` of two points: that of the parabola through the runs along `u`, and that of the parabola through its own turned value and the other side's run along `u`. The turn is the part of the response past the run along `u`, and it moves an entry out from typical. Taken alone, the turned parabola can move it in where the response has its maximum (late) or minimum (early) between zero shift and the other side's run, because the turned value then moves the vertex towards zero. Where the farther point still puts the lower point above typical or the upper point below it (a parabola whose vertex lies within a few thousandths of a sigma of zero), the table is left out of that view, because every written early entry must lie below typical and every late entry above it.

The late addition at a grid point is its run at `+3 sigma` plus the late turn less `T'(0)`, and the early addition its run at `-3 sigma` plus the early turn less `T'(0)`, or the parabolas' points outside the model. The late and early tables are typical plus these additions, so a static timer interpolates between the grid points as it does in the typical table. The written `t0`, `A` and `mu` of the reference point belong to the model through the turned values, and `sigma` stays the effective sigma along `u`. A negative typical delay keeps a finite addition, because `T'` is measured from the start of the input ramp.

At the reference point the cell also runs along its own directions at `s` = -4, -2, -1, +1, +2, +4 and +5 (fourteen transients an output), for the surrogate of the cell sigma (`doc/monte_carlo.md`). The sweep's nodes at -3 and +3 are the runs along `u`, without the turn. The model's worst residual against the runs at -2, -1, +1 and +2, in units of `max(5 %, 2 ps)` of the table value, is reported per table as its quality. A late turn raises `r` and moves the pole towards +3 sigma, so the quality also shows how far the response off `u` departs from the one along it. It is printed, not gated, because the tables rest on the runs and not on the model.

## Play-back

Each table is played back at five or six points, placed by the grid alone:

| point | slew index | load index |
|---|---|---|
| `mid_reference` | reference row + 1 where it lies midway between lattice rows, else - 1 | the same rule on the load axis |
| `mid_last` | the last row midway between lattice rows | the last such column |
| `mid_slow_light` | the last row midway between lattice rows | the first such column |
| `next_to_corner` | the second-last row | the second column |
| `offgrid_inner` | midway in value between the reference row and the next | the same on the load axis |
| `offgrid_last` | midway in value in the last interval | midway in value in the last interval |

The three mid points are grid points midway between lattice points in both axes, where the entry is the run along the point's own direction plus the spread turn. Their runs with no shift, at plus and minus each device's sigma and at plus and minus 3 sigma repeat those of the grid point where the typical run passed with the window and step of the typical rules, so there the play-back judges the spread turn alone. `next_to_corner` is the diagonal neighbour of the slowest-slew, lightest-load corner, which DR-13 asks to be played back; on an odd number of slews it is `mid_slow_light` and is not repeated, and on an even number it lies on a lattice row, midway between lattice columns. The two off-grid points also judge the interpolation between grid points. The plan names four points; `offgrid_inner` is added because the mean check needs two off-grid points, and `next_to_corner` after the second review of the build (`doc/design_review.rst`). At each point the typical netlist is run with no shift, then at plus and minus each device's sigma, then at plus and minus 3 sigma along that point's own directions, and then the point's own probes and turned runs, so a point costs `4 K + 9` transients an output. The written early and late tables, interpolated as static timing does, must agree with those runs plus the point's own turn within 5 % or 2 ps, and a table that misses is left out of that view. The bound is wider than most turns (0.54 ps at the reference point of NOR2xp33 (L) ff_0p77v_0c A fall_transition against 2 ps), so the play-back judges the spread turn only where the turn is large. The angle between the point's own direction and the one that the tables use there (its own at a grid point, interpolated between grid points off the grid) is reported per table.

## Pair tails

At every corner of the run (`--pair-corners` names fewer) the pair seed also runs 200 importance-sampled dies at the reference point (`doc/monte_carlo.md`), and the written late minus mean and mean minus early must agree with the weighted 3-sigma points of those dies within 15 % of the cell sigma. This check judges the reference entry of each table alone. A table that misses is left out of that view. `racorr verify` fails a corner whose early or late library holds a cell that has no pair. One step off the direction does not reach every 3-sigma point (a symmetric stack near threshold, whose gradient at `+3 u` lies along `u`, and a lower tail that turns over near zero shift), and those tables are left out (`project:method:tail-additions` on `signoff/pending`).

## Tails away from the reference point

Wherever the pair runs, the check seed (`--check-seed`) also runs 200 importance-sampled dies at the play-back point `mid_last`, a grid point midway between lattice points in both axes (index 5 of a 7-point axis), in the same way as the pair's dies at the reference point: centred on the point's own turned directions, with the point's own sweep along its own direction (-4 to +5 sigma) and its gradient across `u` as control variate. The written late minus mean and mean minus early at that point must agree with the weighted points less the check seed's control-variate mean there within 15 % of sigma, with both means as at the reference point. Sigma is the control-variate sigma of the mean check's samples at that point, `sqrt(s^2(T) - s^2(Q) + Var(Q))`, with `Q` the quadratic variate of the point's own sensitivities and `Var(Q) = sum_k B_k^2 sigma_k^2 + sum_k D_k^2 sigma_k^4 / 2`. A table that misses is left out of that view.

These two checks compare the early and late entries with the distribution they bound, at two grid points of each table. Every other entry is compared only with runs of the same construction, by the play-back at its other points and by `racorr verify` at the grid points.

## What is written

A timing group with any table left out of a view is left out of that view whole, and `racorr char` prints one line for each table with its reason and figure.

| output | contents |
|---|---|
| `build/lib/<flavour>/{early,late}/<corner>.lib` | the views, with `define (racorr_<table>_<t0, a, mu, sigma>, timing, float)` and the values of the reference point in every timing group (`t0` in the library's time unit and from the ramp start, `a` in volts times that unit, `mu` and `sigma` in volts) |
| `build/model/<flavour>/<corner>/<cell>.csv` | the device sigmas; per table and grid point the typical value, `T'`, sigma, the model's values at -3 and +3 sigma (`minus3`, `plus3`, each the run along `u` plus its turn), the turns (`turn_minus3`, `turn_plus3`), the model (`linear`, `outside_model`, `t0`, `a`, `mu`) and both additions, `borrowed_direction` where the point has the lattice's direction; `B_k`, `D_k`, `w_k` and `u_k` at every grid point with its own sensitivities; the reference sweep, the model's quality and its PDF and CDF at 64 points from -3 to +3 sigma |
| `build/model/<flavour>/<corner>/<cell>.playback.csv` | the ngspice values at every play-back point (-3 sigma and +3 sigma each with the point's own turn, and 0) and the angle between the point's own and the interpolated direction |
| `build/model/<flavour>/<corner>/<cell>.tail.csv` | where the pair runs, the weighted 3-sigma points of the tail dies with the reference sweep as control variate, their count, failures and effective count |
| `build/model/<flavour>/<corner>/<cell>.tail_away.csv` | where the pair runs, the same of the check seed's dies at `mid_last`, with the check seed's control-variate mean and sigma there |
| `build/report/views.tsv` | per table at the reference point: `t0`, `A`, `mu`, sigma, `Vgs - mu - 3 sigma`, the quality, the grid points outside the model, the worst play-back of each view with its point, the largest angle, the tail figures at the reference point and at `mid_last` (`away_upper`, `away_lower`, `away_late_error`, `away_early_error`) and the session cost |

`racorr verify` reads these files. It requires early < typical < late at every entry (equality only where the table's sigma is 0), compares the reference entry with the typical entry plus `A / (Vgs - mu -+ 3 sigma) - A / (Vgs - mu)` from the written attributes to print precision, recomputes every grid point's entry from its values in the model file to print precision (where the point is marked, the farther of the parabola along `u`, with both turns taken off, and the parabola through the side's own turned value), taking the turns as written without spreading them again, repeats the play-back from the written libraries and the play-back files, judges the tail figures at the pair corners, at the reference point and at `mid_last`, and runs OpenSTA and Yosys on every early and late library.

Every cell and timing group of the typical library that a view leaves out must stand on `signoff/pending` under the key `project:views:<cell>/<corner>`, with its measured error, or verify fails (`--pending` names another list). signoff simulates one netlist a cell and corner, so it cannot judge these tables, and `signoff/pending` holds the two views as `tool:` rows that name `racorr verify`.

## Cost

A cell with `K` devices and one output, on a grid of `G` points with `L` lattice points, runs `2 K G` transients of sensitivities, `4 G` shifted runs, `(2 K + 4) L` for the turn, 14 for the reference sweep and `5 (4 K + 9)` or `6 (4 K + 9)` at the play-back points, before retries and window doublings. NOR3xp33 (`K = 6`) near threshold (`G = 77`, `L = 24`) needs 924 + 308 + 384 + 14 + 165 = 1795, against 1159 with the sensitivities at the lattice points alone. Where the pair runs, the tails at `mid_last` add 200 dies and 14 sweep runs an output (`doc/monte_carlo.md`).
