# Early and late views

The early and late views are the typical tables plus a signed addition, taken from the alpha = 1 model of NBTI-Aware Statistical Circuit Delay Assessment (equation 11) fitted at a few fit points of each table and spread over the grid as a share of `T'`. `racorr char --views typical,early,late` builds them in the same run folder as the typical view, after the typical grid, and `racorr verify` checks what was written. This note describes the method as built. Where it departs from `architecture.md` it says so, and the review of those departures is in `doc/design_review.rst`.

## Gate sources and runs

Every device of the extracted cell has a source in series with its gate, at 0 V in the typical view. A shifted point changes these sources with `alter @v.x0.<source>[pwl] = [...]` after `reset`, so the deck of a typical point keeps its text and its cache entry. Edge `e` of a sequence has its window from `e * win`, and each source steps to the value of window `e` at `(e + 0.01) * win`, half a window before that window's input edge. One transient therefore carries every edge of the sequence, each with its own shift vector.

A shifted run takes the window, time step and method with which the typical run of the same grid point passed, so its zero-shift value is the typical value. Play-back points off the grid take the window and step of the typical rules at their own slew and load. Failed shifted runs go through the same retry ladder as the typical grid, and a run whose output has not settled by the window end then doubles its window again, up to the twelve doublings of the scouts, because 3 sigma near threshold can slow an edge to several times its typical response. Each edge has its own window and settling checks, so an edge that still fails leaves out only the tables that read it, with the reason. At the near-threshold corners this happens where the output no longer settles within 10 % of its rail at 3 sigma (NOR2xp33 (L) at tt_0p285v_25c ends a fall at 0.045 V, 16 % of the supply, at +3 sigma along the delay direction of A, because the weakened NMOS fights the strengthened PMOS).

## Sensitivities, effective shift and sweep

The fit points are the first, middle and last index of each axis, the extended slew axis included, so the four table corners are always fit points. The middle one is the reference point. At each fit point every device is run at plus and minus its own sigma in every window (two transients a device and output). Central differences give `B_k` and `D_k` of every delay and every slew of every edge.

Device sigma comes from the flavour's three-fin reference and scales by the square root of the fin ratio (`DeviceSigma`). For each delay and each slew of each edge, `w_k = B_k / sum |B_j|`, `sigma = S / sum |B_j|` and the direction of the sweep, `s B_k sigma_k^2 / S`, follow `architecture.md`. The sweep runs `s` = -3, -2, -1, +1, +2 and +3 as two transients a value of `s` and output: one with every window on the direction of its edge's delay, one on the direction of its edge's slew.

A table of a timing group without `when` reads, at each point, the edge of the side state whose typical delay is the largest there, as the typical view does.

## Fit

At each fit point and table the seven points `x = s sigma` against `T'` are fitted with `T' = d + p x / (1 - k x)`, which is `t0 + A / (Vgs - mu - x)` with `k = 1 / (Vgs - mu)`, `A = p / k^2` and `t0 = d - p / k`. Two things differ from the plan's plain least squares:

- `d` is held at the typical `T'` of the fit point, so the written value at a fit point is the model itself. With `d` free, the fit's offset at `x = 0` adds to the error of `typical + addition` at plus and minus 3 sigma.
- Each residual counts in units of its own bound, `max(5 %, 2 ps)` of its table value, because that is the bound each written value is judged against. With equal weights the slow end of a near-threshold sweep pulls the fit and the fast end misses.

INVx1 (R) at tt_0p335v_25c, A fall at 5 ps and 5.76 fF, shows both. Its sweep reads 142.0, 176.2, 223.2, 289.4, 384.2, 522.3 and 726.4 ps (`T'`). The free, equally weighted fit gave an early value 1.24 bounds off its own -3 sigma run, and the anchored, weighted fit 0.24.

Every fit point is judged against its own runs at `s = -3` and `+3` with the play-back bound. A fit point misses when that error passes 1, when the pole lies within 3 sigma on that side, or when the fitted slope is not positive (the sweep does not rise with the shift that is defined to slow it). A miss leaves the table out of that view.

## Additions

At a fit point the late and early additions are `T'(+3 sigma) - T'(0)` and `T'(-3 sigma) - T'(0)` of the fit. Their share of `T'` at the fit points is interpolated bilinearly in index space and multiplied by the `T'` of each grid point. For slews `T'` is the slew itself. A negative typical delay keeps a finite addition, because `T'` is measured from the start of the input ramp.

## Play-back

Each table is played back at eleven points, placed by the fit grid before any table is fitted:

| point | slew index | load index |
|---|---|---|
| `unseen1` to `unseen4` | midpoints of the two fit intervals of the slew axis | midpoints of the two fit intervals of the load axis (the four combinations) |
| `unseen5`, `unseen6` | the two slew midpoints | the middle fit column |
| `unseen7`, `unseen8` | the middle fit row | the two load midpoints |
| `offgrid1` | midway between `unseen1` and the next row | midway between `unseen1` and the next column |
| `offgrid_last` | midway in the last interval | midway in the last interval |
| `next_to_corner` | the last (slowest slew) | the second (next to the lightest load) |

The eight unseen points are the grid points farthest from the fit points, where bilinear spreading of the additions errs most. On the kit's seven loads and a slew axis of seven points they are rows 1 and 4 by columns 1 and 4, then (1, 3), (4, 3), (3, 1) and (3, 4). At each point the typical netlist is run with no shift, then at plus and minus each device's sigma, and then at plus and minus 3 sigma along that point's own directions (four transients an output). The written early and late tables, interpolated as static timing does, must agree with the runs within 5 % or 2 ps. A table that misses is left out of that view. The specification asks for two unseen grid points; the other six were added after the second review of this method found a table 3.07 bounds off at a midpoint on a fit column (NOR2xp33 (L) ss_0p63v_100c A fall_transition late at 320 ps, 2.88 fF) that the first placement did not visit.

The plan lets an interval whose play-back misses gain a fit point. Two forms of that were built and taken out after their reviews (`doc/design_review.rst`). Refining the interval beside the missed point made the play-back points pass while other unseen points missed by up to 2.8 bounds. Refining every interval of a table that missed, with the play-back points moved off the new fit points, took the play-back away from the interval midpoints, and a table 3.07 bounds off at its 3 by 3 midpoint was written. `signoff/pending` holds the refinement as `project:method:fit-refinement`. The eleven points still do not bound the error at every grid point: the second review's direct 3-sigma runs at the 54 other unseen grid points of NOR2xp33 (L) at ss_0p63v_100c gave 53 misses in 864 values for tables that had passed the five points of that build, and the present set visits only some of those grid points.

## What is written

A timing group with any table left out of a view is left out of that view whole, and `racorr char` prints one line for each table with its reason and figure.

| output | contents |
|---|---|
| `build/lib/<flavour>/{early,late}/<corner>.lib` | the views, with `define (racorr_<table>_<t0, a, mu, sigma>, timing, float)` and the values of the reference point in every timing group (`t0` in the library's time unit and from the ramp start, `a` in volts times that unit, `mu` and `sigma` in volts) |
| `build/model/<flavour>/<corner>/<cell>.csv` | per table and fit point: the typical value and `T'`, `B_k`, `D_k` and `w_k` of every device, sigma, the sweep, the fit, its additions and errors, and the PDF and CDF of the reference point at 64 points from -3 to +3 sigma |
| `build/model/<flavour>/<corner>/<cell>.playback.csv` | the ngspice values at every play-back point (-3 sigma, 0, +3 sigma) |
| `build/report/views.tsv` | per table at the reference point: `t0`, `A`, `mu`, sigma, `Vgs - mu - 3 sigma`, the worst fit-point and play-back errors of each view, and the session time of the cell and corner |

`racorr verify` reads these files. It requires early < typical < late at every entry (equality only where the table's sigma is 0), compares the reference entry with the typical entry plus `A / (Vgs - mu -+ 3 sigma) - A / (Vgs - mu)` from the written attributes to print precision, judges every fit point again, repeats the play-back from the written libraries and the play-back files, and runs OpenSTA and Yosys on every early and late library.

At a fit point the ngspice value at -3 sigma is the sweep's `s-3` less the ramp offset (`ramp_delay - typical`), and likewise `s3` at +3 sigma. The written early and late entries must agree with them within the play-back bound. A fit point without sweep rows (no spread, or a run that failed) is not judged, and neither is a point of a group left out of that view.

Every cell and timing group of the typical library that a view leaves out must stand on `signoff/pending` under the key `project:views:<cell>/<corner>`, with its measured error, or verify fails (`--pending` names another list). signoff re-simulates the nominal netlist, so it cannot judge these tables, and `signoff/pending` holds the two views as `tool:` rows that name `racorr verify`.

## Cost

A cell with `K` devices and one output runs `9 (2 K + 12)` transients at the fit points and `11 (2 K + 5)` at the play-back points, before retries and window doublings. The plan budgets `18 K + 108` and `5 (2 K + 4)`.
