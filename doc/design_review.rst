Design review
=============

Each row is a failing case found against the plan before design work, by reviewers who had only the requirements and the plan, with the fix taken and the test or run that now covers it. Where the part is not built yet, the row names its line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - NOR3xp33 fall at TT, 25 C near threshold: a pole fitted to sampled shifts moves the late point by about 1.8 T between seeds against a bound of 0.05 T.
     - serious
     - Sensitivities by central differences on the typical netlist, ``A`` and ``mu`` fitted to a deterministic sweep at -3 to +3 sigma; Monte Carlo only for the mean and sigma.
     - The early and late views carry no seed (``doc/statistical_views.md``, ``doc/reports/views_ci.md``). The seed pair (seeds 11 and 12) runs in CI for every cell of the sample at every corner, fresh and aged, and ``racorr verify`` fails on a difference above 15 % of sigma (``doc/reports/monte_carlo_ci.md``)
   * - DR-2
     - The alpha = 1 late point at low supply is about three times too slow, and a seed-against-seed check cannot see it.
     - serious
     - Every early and late value is played back against ngspice at plus and minus 3 sigma on unseen points.
     - ``racorr verify`` in CI on every early and late library of the sample, and ``VerifyPlayback.JustInsideAndJustPastFivePercent``, whose planted wrong value fails
   * - DR-3
     - Early and late libraries exchanged: both seed runs agree, and nothing else reads the files.
     - serious
     - One entry of each early and late table against its written ``A``, ``mu`` and ``sigma``, the ordering check, and the play-back by file name.
     - ``[[fault]] early_late_exchanged`` in ``signoff/faults_R.toml``, run by ``signoff run`` in CI; ``VerifyOrdering.ExchangedLibrariesFailAtEveryEntry`` and ``Verify.ExchangedLibrariesFail``
   * - DR-4
     - Chain Monte Carlo keyed by cell and device gives every stage the same die, so the chain sigma is about twice too large.
     - serious
     - Shifts keyed by seed, instance path, device and sample; a chain seed that no other run uses.
     - ``MonteCarlo.TwoInstancePathsDrawDifferentShifts`` and ``StatisticalDeck.ASampleIsOneDieAtEveryCorner`` (one path draws the same shifts at two corners, another path other shifts). The run of an INV chain with uncorrelated stage delays waits for ``project:verb:path``
   * - DR-5
     - The aged late view counts the aging shift twice (1.75 T0 or 1.93 T0 against 1.43 T0).
     - serious
     - Aged late and early views use the fresh model with the aged effective shift applied once in the CDF. Superseded by DR-26: the aged views are the method run again on the aged netlist, and the fresh model at the aged effective shift is only reported.
     - The aged typical entry of NOR3xp33 (L) at 20 ps, 2.88 fF, TT 0.70 V against a deck of its own with the aged PMOS shifts (``tests/hand/nor3_aged_typical.py`` in ``tests/check.sh``); the aged late tables played back at the aged shifts plus 3 sigma by ``racorr verify``; the closed form against the aged runs per arc in ``doc/reports/aging_ci.md``, and ``AgingClosedForm.ValueByHand`` and ``AgingClosedForm.RowsAgainstTheAgedRuns``
   * - DR-6
     - NOR3xp33 (L) NMOS sigma changes by 22 % depending on whether BUFx4 (L) is listed.
     - serious
     - The sigma reference is the widest device of the kit's netlist for the flavour (three fins in R, L and SL), per polarity, by our own sweep of its gate-series source.
     - ``DeviceSigma.ReferenceIsTheWidestKitDevice`` and ``DeviceSigma.SweepAgreesWithItsOwnDataAndDoesNotDependOnTheCellList``; the sigmas are printed in ``build/report/char.md`` and scale every shift of the Monte Carlo runs (``doc/monte_carlo.md``)
   * - DR-7
     - The first CI sample needed 88 minutes on two cores.
     - serious
     - Time budgeted by edges, the coarsest time step within a tenth of the arc bound of a 1 ps run, faults that rebuild only what their check reads. Windows are sized from the response at the four grid corners. Slower points take a step scaled by their response time, checked at the slowest point, and the 1 ps reference reads one rise and fall an output, because a 1 ps run through all 48 AOI22xp5 edges near threshold does not end in useful time.
     - ``tests/check.sh`` timed on this machine and under ``taskset -c 0,1`` (closing note of each run). The run at commit c4c22cc took 453 s on an idle machine, and its longest cell and corner was NOR3xp33 (L) at tt_0p285v_25c with 100.2 s of ngspice (``doc/reports/ci_sample.md``, which also holds the chosen step of each cell and corner)
   * - DR-8
     - Every transient of a session stays in memory (13.5 GB for 200 FAx1 samples).
     - serious
     - Only the measured nodes are saved and each plot is destroyed after its measurements; the pool holds back sessions below 4 GB free.
     - ``decks/point.sp`` ends each point with ``destroy all``, which the Monte Carlo samples share; peak memory per session in ``build/report/char.md``, 200-sample sessions included (``doc/reports/monte_carlo_ci.md``). No 200-sample FAx1 session has run, because FAx1 is not characterised (``project:cells:FAx1_ASAP7_75t_SL``)
   * - DR-9
     - Flavours have different supply grids, so one configuration cannot hold NOR3xp33 (L) and INVx1 (R).
     - serious
     - Each flavour is a variant of ``signoff/racorr.toml`` whose corners are in a generated ``signoff/corners_<flavour>.toml``.
     - CI runs ``signoff run signoff/racorr.toml -D flavour=L`` and fails when the committed corners file differs from the one just written
   * - DR-10
     - The NMOS aging patch test failed on a clean copy because fall moved by -5.3 % at one fit point.
     - medium
     - The test reads a named point (20 ps, 2.88 fF) and compares the rise change with four times the fall change.
     - ``tests/aging/nor3_aged_change.py`` on the clean build in ``tests/check.sh`` and as ``[[fault]] nmos_aging_shift`` in ``signoff/faults_aged.toml``, run by ``signoff run signoff/aged.toml``; ``AgedDeck.EverySourceCarriesItsOwnShift`` checks the written aged deck source by source
   * - DR-11
     - Two of the three fall-out estimates were equal by algebra.
     - medium
     - All three estimates are judged against the fresh late value as written.
     - pending: ``project:verb:fallout``
   * - DR-12
     - One FAx1 or AOI22xp5 session of 1,849 transients takes about 67 minutes at 0.09 s an edge.
     - medium
     - Longest sessions start first; the CI sample holds single-stage cells only.
     - The full first-list run (``doc/reports/typical_first_list.md``): the longest AOI22xp5 (L) cell and corner, ss_0p18v_125c, took 1163 s of ngspice with a peak of 208 MB, on a machine shared past its cores. That run is not complete (``project:corners:full-run``), and FAx1 is not built (``project:cells:FAx1_ASAP7_75t_SL``)

Second review
-------------

These cases were found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - At a slow input and light load the NMOS and PMOS sensitivities cancel, so weights normalised by their sum diverge and one mu and sigma per arc gives a late value 0.75 ps above typical where the device sigma moves it by about 15 ps.
     - serious
     - ``w_k = B_k / sum |B_j|``, and ``A``, ``mu`` and sigma are fitted at every fit point. The four table corners are fit points, and the grid point next to the slowest-slew, lightest-load corner is always played back.
     - ``AlphaFit.CancellingSensitivitiesKeepTheShiftFinite``; the ``next_to_corner`` play-back point of every early and late table in CI (``racorr verify``, ``doc/reports/views_ci.md``)
   * - DR-14
     - A valid negative delay (slow ramp, early switching point) was counted as a failed point and dropped the corner, and a ratio near zero delay diverges.
     - serious
     - A negative delay is accepted when both transitions complete. Every fit uses ``T'`` from the ramp start, and every view is the typical table plus a signed addition.
     - typical: NOR3xp33 (L) at ff_0p77v_0c writes negative delays and passes signoff; statistics: ``AlphaFit.AdditionOnANegativeTypicalDelay`` and ``AlphaFit.NegativeDelaysGiveTheSameAdditions``
   * - DR-15
     - One transient with one load on both FAx1 outputs loads CON while SN is measured.
     - serious
     - Each output gets its own transient with only that output loaded; the other output is unloaded.
     - by construction in ``arc_session.cpp`` (``ArcSession.EachOutputRunsItsOwnSequence``); FAx1 is not written: ``project:cells:FAx1_ASAP7_75t_SL``
   * - DR-16
     - With no time unit in the power law, 10 years as ``t = 10`` gives a shift 17.8 times too small.
     - serious
     - ``t`` in seconds, ``--years`` converted (3.156e7 s a year), the unit of every ``nbti.toml`` key stated beside it, one shift and one lifetime against a hand calculation.
     - ``Nbti.DcShiftMatchesHandCalculation`` (which also shows that 10 years read as 10 s is 17.8 times smaller) and ``Nbti.DcLifetimeMatchesHandCalculation``; ``tests/cases/aging/nbti.toml``

Review of the revised statistical method
----------------------------------------

One reviewer read the revised method against the specification, with short ngspice probes of NOR3xp33 (L) at TT 25 C.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - The two-parameter fit misses its own 3-sigma runs (NOR3xp33 (L) A fall at 0.285 V, 5120 ps, 0.72 fF: early 458 ps against 243 ps), and fit points were never played back.
     - serious
     - ``T' = t0 + A / (Vgs - mu - x)`` in the delay, slope and curvature form, and every fit point judged against its own runs at ``s = -3`` and ``+3``. As built the fit also holds the typical value and weights each residual by its bound (``doc/statistical_views.md``).
     - ``AlphaFit.PlantedSweepThatDisagreesIsCaught``, ``AnchoredFit.SideErrorTakesTheBoundOnTheTableValue``; the fit-point errors of every table of the CI sample in ``doc/reports/views_ci.md``
   * - DR-18
     - The plain sample sigma of 200 samples near threshold has a standard error of about 11 %, so a correct NOR3xp33 fails the seed pair in about 68 % of pairs.
     - serious
     - The cell sigma uses the sweep's response as a control variate for the variance, with the reference sweep run on to -4, +4 and +5 sigma and joined in ``log T'`` (``doc/monte_carlo.md``, "Review of the Monte Carlo plan", case 1).
     - The seed pair in CI at both near-threshold corners, with plain and control-variate sigmas side by side (``doc/reports/monte_carlo_ci.md``); ``MonteCarlo.ControlVariateSigmaOfAPlantedResponseIsItsExactSigma`` and ``MonteCarlo.ControlVariatesAgreeWithPlainStatisticsOnALargeSample``
   * - DR-19
     - The CI budget priced an edge at a seventh of its measured cost and left out the verify Monte Carlo.
     - serious
     - Budget in full transients at the measured cost, directions carried per edge window so one transient serves every edge, the kit corners counted, the critical path named.
     - ``StatisticalDeck.EachWindowCarriesItsOwnShift``; CI time and longest session in the closing note, and the transients of every cell and corner against the plan's count in ``doc/reports/views_ci.md``
   * - DR-20
     - The session rules still marked a negative delay failed, so the sweep of NOR3xp33 (L) A fall at 0.70 V, 640 ps, 0.72 fF (-7.6 and -22.8 ps at ``s = -2`` and ``-3``) would drop the nominal corner.
     - medium
     - A delay whose transitions complete is a value whatever its sign.
     - ``Ngspice.NegativeResultIsAValue``; the early view of NOR3xp33 (L) at tt_0p70v_25c in CI
   * - DR-21
     - The exchange check recomputed ``A / (Vgs - mu - 3 sigma)`` without the 25 ps ramp offset and failed the correct library (99.85 ps against 74.80 ps).
     - medium
     - At the reference entry only, late is compared with the typical entry plus ``A / (Vgs - mu - 3 sigma) - A / (Vgs - mu)``, and early likewise, to print precision.
     - ``VerifyReference.CaseLibrariesPass``, ``VerifyReference.ExchangedLibrariesFail``, ``StatisticalInverter.ReferenceEntryFollowsTheAttributes``, and the ``early_late_exchanged`` fault

Review of the changed plan
--------------------------

The characterisation as built differs from the plan: a cell and corner runs as a sequence of short sessions (scouts, step rule, step scaling, grid, extension rows, retries), windows and steps scale with each point's response, and each output of a multi-output cell has its own transient. The same hunt for failing cases was run on these changes, with short ngspice runs, by a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FAx1 at TT 0.70 V: SN is measured with CON unloaded and the six CON to SN groups were dropped, but CON drives the SN stage directly. A to SN (A rising in 20 ps, B=1, CI=0, SN 5.76 fF) is 46.3 ps with CON at 0 F and 303 ps with CON at 46.08 fF, so a library without those groups reads SN up to 257 ps early.
     - serious
     - A cell with a group related to another output is not written until such groups are characterised.
     - ``Characterise.OutputRelatedGroupsKeepTheCellOut``; pending: ``project:cells:FAx1_ASAP7_75t_SL``
   * - 2
     - At SS 0.63 V 100 C the corner is the SS library's own nominal, so the slew axis was not extended, yet NOR3xp33 (L) writes output slews up to 798 ps. At 800 ps input slew and 23.04 fF the table extrapolated 368.1 ps against 347.0 ps from ngspice (+6.1 %).
     - medium
     - The slew axis is extended at every corner whose output slews pass the last index, nominal ones included.
     - ``CharacteriseNor3.SlewAxisCoversTheLargestOutputSlew`` (NOR3xp33 at TT 0.70 V reaches 490 ps); slew axes in ``build/report/char.md``
   * - 3
     - The second retry rung doubled the window again, so it ran at four times the window.
     - minor
     - The first rung doubles the window and the second only halves the step.
     - ``grid_retry2.sp`` stop times in any run folder
   * - 4
     - All outputs share one input sequence, so the SN transients of FAx1 also run through the 24 CON windows, and the step rule for SN pays 13 times what the edge limit saves.
     - minor
     - Each output now has its own sequence of edges and input waveforms, run in its own deck. A single-output cell keeps one sequence and the same deck text.
     - ``ArcSession.EachOutputRunsItsOwnSequence``; the CI sample's sessions all come from the cache of the run before the change, so their decks are unchanged
   * - 5
     - Found by signoff in CI, not by the review: the step rule's step, checked at the middle grid point, was used unchanged at faster points. NOR2xp33 (R) at SS 0.63 V 100 C took 10 ps steps for a 24 ps fall slew and wrote 26.9 ps at 30 ps and 0.54 fF against 24.46 ps from ngspice (+10 %).
     - serious
     - Faster points take the rule's step scaled down by their response time, to a sixteenth and not below 0.5 ps. The same point now reads 24.72 ps against 24.46 ps.
     - ``signoff run signoff/racorr.toml -D flavour=R`` in CI (item ``NOR2xp33_ASAP7_75t_R/ss_0p63v_100c/slew/B-Y/fall/between``)
   * - 6
     - Found by the full run, not by the review: with trapezoidal integration some MAJx2 (R) sessions at SS 0.475 V and 0.555 V crept forward in femtosecond steps (a grid run stuck near 48 ps, a 1 ps reference run near 190 ps) for over 20 minutes without ngspice's "timestep too small" stop, so the retry ladder never started and the run had no end.
     - serious
     - Gear is now the first method (signoff's own choice); the stalled MAJx2 scout deck ends in 17 s with it. The full run predates the change, so its stalled cell and corner pairs are not written.
     - CI sample signed off with Gear at every point; the full run's stalled pairs stay on ``signoff/pending``
   * - 7
     - Found by signoff on the full run: ngspice printed a supply current of 1.04e39 A for one input vector of INVx1 (R) at SS 0.475 V 125 C, an operating point that did not converge, and the library took it as 4.9e50 pW of leakage.
     - serious
     - A leakage current of 1 mA or more fails the cell at that corner instead of being written.
     - ``LeakagePlausible.JustPastTheCeilingFails``; the rerun of that job from the cache leaves INVx1 out with the reading


Reviews of the two-output plan
------------------------------

FAx1 times SN from its CON output. Two plans for carrying those groups into the library were each read by a reviewer who had no part in them, with short ngspice, OpenSTA and Yosys runs of FAx1 (SL) at TT 0.70 V 25 C. The first plan forced CON at the port with a source and wrote the kit's seven CON to SN groups. The second wrote the SN groups over a third index, the CON load (``related_output_pin``). Neither is built, and FAx1 stays out.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA reads every group whose related pin is an output with Warning 1212 (timing group from output port), and signoff's liberty check fails on it. signoff's arcs check does not simulate those groups.
     - serious
     - No group related to an output is written.
     - a probe library whose tables held one constant value, through ``signoff run --only liberty,arcs``; ``Characterise.OutputRelatedGroupsKeepTheCellOut``
   * - 2
     - Forcing CON under the kit's ``when`` states measures states the inputs never reach, with two devices of the SN stage in parallel. SN rise at 20 ps and 5.76 fF is 31.2 to 31.8 ps there against 39.2 to 41.1 ps in the states a CON edge really happens in, so static timing is 4.8 to 5.2 % optimistic.
     - serious
     - The forced plan was dropped.
     - none, not built
   * - 3
     - One ngspice session a sequence departs from one session per cell and corner. ngspice 45 does accept ``alter @VA[pwl] = [...]`` between transients, which would keep one session.
     - serious
     - Listed with the cost of each extra session.
     - pending: ``project:method:sessions``
   * - 4
     - OpenSTA 3.1 looks up a three-index table at a CON load of 0 fF whatever CON carries (``report_dcalc`` shows ``related_out_total_output_net_capacitance = 0``), so with CON at 46.08 fF it gives 19.5 ps at SN against 250.9 ps from ngspice. signoff does load CON along the third index, so it would pass the table and hide this.
     - serious
     - The third index was dropped.
     - pending: ``project:cells:FAx1_ASAP7_75t_SL``
   * - 5
     - Yosys's ``abc -liberty`` aborts on an assertion in ``sclLiberty.c`` for any three-index table, while ``read_liberty`` and ``stat -liberty`` accept it.
     - serious
     - As case 4.
     - pending: ``project:cells:FAx1_ASAP7_75t_SL``
   * - 6
     - A library without a buffer makes Yosys's ``abc`` crash (seen with INVx1, NAND2xp5, NOR2xp33 and XNOR2xp5), and one with a single cell class is refused.
     - serious
     - Every flavour of the cell lists holds a buffer (HB1xp67 in R and L, BUFx4 in SL) beside INVx1, NAND2xp5 and NOR2xp33, so every written library has at least three cell classes and a buffer.
     - ``tools/yosys_map.sh`` on every typical library in CI, with ``test_yosys_map.py`` for a library of two classes, a garbled and a missing one
   * - 7
     - At TT 0.12 V 125 C, SN stays 24.2 % off its rail in state 111 and 10.2 to 10.4 % off in states 100, 010 and 001, so the settle check fails those arcs.
     - medium
     - None yet. FAx1 is not characterised at any corner.
     - pending: ``project:cells:FAx1_ASAP7_75t_SL``

Without either form, SN is read with CON unloaded, which is how signoff's arcs check runs a two-index SN table. A rise to SN with B high and CI low, at 20 ps and SN 0.72 fF, is 19.05 ps with CON unloaded and 250.9 ps with CON at 46.08 fF, so FAx1 is left out rather than written early.

Review of the early and late views as built
-------------------------------------------

The early and late views depart from the plan in their fit (the typical value held, residuals weighted by their bound), in leaving out a whole timing group when one of its tables misses, and in the per-window gate sources. The method (``doc/statistical_views.md``) was read against the specification by a reviewer who had no part in it, with ``racorr char`` runs at the near-threshold corners, hand-written ngspice decks and ``racorr verify`` on a copy of a CI build. The review came after the build, not before it, and it read the build with fit-point refinement, which has since been taken out.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The early and late libraries of the near-threshold CI corners held no timing group, and ``racorr verify`` printed 0 entries and ended with a pass.
     - serious
     - verify fails on every group or cell left out of a view that ``signoff/pending`` does not name (``project:views:<cell>/<corner>``).
     - ``racorr verify`` in CI and its unit tests (``Verify*``); the rows in ``signoff/pending``
   * - 2
     - After a round of refinement the five play-back points of INVx1 (R) at tt_0p335v_25c passed (worst 0.68 of the bound) while direct 3-sigma runs at 52 other unseen grid points gave 28 misses in 208 values (cell_fall late at 640 ps, 1.44 fF: 624.98 against 548.38 ps, 2.79 bounds), because the new fit rows sat beside the play-back points. Without refinement the same probe gave a worst of 0.48 at INVx1 (L) tt_0p70v_25c and 0.90 at NOR3xp33 (L) ss_0p63v_100c.
     - serious
     - This form of refinement was taken out; the second form and its review follow in the next section.
     - pending: ``project:method:fit-refinement``
   * - 3
     - A slew response that is flat within its bound fits a slope of the wrong sign by noise (INVx1 (R) tt_0p335v_25c A rise_transition at 5120 ps, 5.76 fF: 1420.87 to 1405.71 ps over the sweep, slope -0.77 ps/V), and the whole group leaves both views.
     - serious
     - Not fixed: the closed-form distribution needs a response that rises with the shift, and additions clipped to zero would break the strict ordering. The table is left out and listed with its figure; the message now prints the slope in library units a volt.
     - pending: ``project:views:*`` rows with the slope
   * - 4
     - Shifted runs had one window doubling, so NOR2xp33 (L) at tt_0p285v_25c lost every table: at +3 sigma A's fall ends at 0.034 V with twice the window and settles (721.49 ps) only with four times.
     - serious
     - A shifted run whose output has not settled doubles its window again, up to the scouts' twelve doublings.
     - the NOR2xp33 (L) rows of ``doc/reports/views_ci.md``
   * - 5
     - Two refinement rounds could turn play-back points into fit points, and a miss at the last slew row added a row that changes nothing on it.
     - medium
     - As case 2.
     - as case 2
   * - 6
     - Refinement added fit points at which tables that had passed then missed (NAND2xp5 (R) tt_0p335v_25c rise_transition early at 320 ps, 0.36 fF: 80.79 against 86.47 ps), and being cell-wide it dropped both groups.
     - medium
     - As case 2.
     - as case 2
   * - 7
     - verify did not judge the fit points again, so a fault in ``side_error`` would pass CI.
     - medium
     - verify compares the written early and late entries at every fit point with the 3-sigma sweep runs of the model file.
     - ``racorr verify`` in CI and its unit tests
   * - 8
     - Refinement cost: NAND2xp5 (R) near threshold took 6 minutes against 171 s, and NOR3xp33 (L) could gain 45 fit points and about 31 minutes.
     - medium
     - As case 2.
     - CI time in the closing note
   * - 9
     - The ordering check compares the printed values strictly, so an addition below half a unit of the sixth digit fails a correct table. The closest CI margin was 326.412 against 326.486 ps. Where curvature dominates, a late value can lie above typical while its +3 sigma run lies below it (INVx1 (R) tt_0p335v_25c, 5120 ps, 0.72 fF: run 23.5 ps below typical, written 1.15 ps above), and only the bound hides it.
     - minor
     - Not changed: the ordering stays strict, so such an entry is a listed miss.
     - none
   * - 10
     - Found while probing, not a case of the method: ``racorr char --list-corners`` without ``--build`` truncated the report of a run in progress in the same build folder.
     - medium
     - A corner listing writes no report.
     - ``CharOptions.ListingCornersKeepsTheReport``

Review of the per-table refinement
----------------------------------

After the first review, a table that missed only at its play-back points gained the midpoint of every fit interval (3 by 3 to 5 by 5 fit points), and the play-back points were moved off those midpoints. A second reviewer with no part in either change read it with the specification, the plan and the first review, and probed the CI sample's build and two near-threshold cells with extra 3-sigma runs of the same code. This review also came after the build.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A wrong table was written and passed: NOR2xp33 (L) at ss_0p63v_100c passed its five play-back points (worst 0.92 of the bound), while 3-sigma runs at its 54 other unseen grid points gave 53 misses in 864 values, the worst A fall_transition late at 320 ps, 2.88 fF (166.12 written against 144.02 ps, 3.07 bounds). Moving the play-back off the interval midpoints had taken it away from the points farthest from any fit point.
     - serious
     - Refinement was taken out. The play-back visits the eight grid midpoints of the 3 by 3 fit lattice (cell centres and the midpoints on the middle fit row and column), which include 320 ps, 2.88 fF there, with the off-grid point, the last interval and the point next to the slow, light corner.
     - ``StatisticalPoints.PlaybackPointsOnTheKitGrid``; ``racorr verify`` in CI. The other unseen grid points are still not all visited (``doc/statistical_views.md``)
   * - 2
     - Refined tables passed their five points and missed elsewhere (INVx1 (R) tt_0p335v_25c cell_fall late at 1280 ps, 2.88 fF: 1179.84 against 1041.83 ps, 2.65 bounds), and on 11 or 12 slews the refined rows left intervals of three rows unvisited.
     - serious
     - As case 1.
     - pending: ``project:method:fit-refinement``
   * - 3
     - Refinement wrote no group at the near-threshold CI corners while taking about half of their session time (148 of 304 s for NAND2xp5 (R)).
     - medium
     - As case 1.
     - CI time in the closing note
   * - 4
     - The early and late sides were refined together, so a side that missed at a fit point kept the other side from being refined.
     - medium
     - As case 1.
     - none
   * - 5
     - ``views.tsv`` printed the cell's fit grid for every table.
     - minor
     - With no refinement every table has the 3 by 3 grid.
     - none
   * - 6
     - The pending row and the first review's case 2 still said that no interval gains a fit point, and ``racorr verify --pending /dev/null`` counts an empty file as unreadable.
     - minor
     - The pending row now names both forms and their figures. The empty-file case is not changed: CI always passes ``signoff/pending``.
     - ``signoff/pending``

Review of the Monte Carlo plan
------------------------------

The plan of the Monte Carlo runs, the mean view, its check and the seed pair (``doc/monte_carlo.md`` in its first form) was read against the specification by a reviewer who had no part in it, before it was built into ``racorr char``. The reviewer simulated the plan's estimators in Python on responses taken from the sweeps, sensitivities and play-back runs of the CI build at 42c4d85, and ran one ngspice deck of NOR2xp33 (L) at tt_0p285v_25c with N0 shifted from 0 to 6 sigma along the A fall direction at the reference point (160 ps, 2.88 fF), which reproduced that build's sweep. The pass rates below are from those simulations, not from runs of the built method.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The control-variate sigma with a straight-line ``g`` that stops at plus 3 sigma takes its noise from the samples past 3 sigma, where NOR2xp33 (L) A fall at tt_0p285v_25c reads 5112 ps at +4 and 12694 ps at +5 against 3324 and 4484 ps from the straight continuation. The four fall tables of that cell (kurtosis about 54) pass the seed pair in about 92 % of pairs each, and the whole near-threshold sample in about 69 %. NOR3xp33 passes in about 97 %.
     - serious
     - The reference point's sweep runs on to -4, +4 and +5 sigma, and ``g`` joins the runs in ``log T'``. The reviewer's further fix, a surrogate from per-device exponential fits for arcs of several devices, is not built.
     - ``MonteCarlo.LogarithmicSweepOfAnExponentialIsLognormal``; the seed pair in CI at both near-threshold corners (``doc/reports/monte_carlo_ci.md``)
   * - 2
     - The second-order mean addition falls short near threshold (NOR2xp33 (L) A fall at the reference point: 388.8 ps against 376.0 ps, 0.66 of the bound; 0.79 to 0.98 of the bound at the four check points). NOR3xp33 (L) A fall_transition at 640 ps, 0.72 fF is 1.05 bounds off by the spreading between fit points, at a point that the four check points never visit.
     - serious
     - Every mean table is also played back at the eleven play-back points against the typical run plus that point's own second-order addition, with no seed and no extra run. The addition stays the second-order sum of the sensitivities, so near-threshold tables that miss are left out and listed. The reviewer's form, the mean of the sweep's response plus the second-order part off its direction, is not built.
     - ``racorr verify`` (mean play-back and mean check) in CI; the left-out tables in ``signoff/pending``
   * - 3
     - Sizing from a pilot of 25 samples stops at 25 in the median case for NOR3xp33 near threshold with a true standard error 1.2 times the target, so a table 1.2 bounds off passes in 8 to 9 % of runs. NOR2xp33 (L) needs 150 to 450 samples at three of the four points. The first code sized once and never checked the standard error again.
     - serious
     - The count is sized again after each round of samples, for up to four rounds and 200 samples, and a check whose standard error is above a quarter of the bound at its last count is undecided, which leaves the table out. The pilot stays at 25.
     - ``MonteCarlo.SampleCountFromTheStandardError``, ``MonteCarlo.SampleCountTakesTheLargestTableInEitherOrder``; the counts of each point in ``doc/reports/monte_carlo_ci.md``
   * - 4
     - A table left out of the mean view, or one whose check is undecided, leaves CI green, as the early and late tables of the near-threshold corners already do.
     - serious
     - Not taken as proposed. The project's rule is that a table whose model misses is left out of the written library and listed by name with its figure until it passes, and that the accuracy check on what is written fails CI. ``racorr verify`` fails on any written mean table that misses or is undecided, and on any left-out group that ``signoff/pending`` does not name.
     - ``racorr verify`` in CI; ``signoff/pending``
   * - 5
     - One failed sample of 25 to 40 at a check point leaves the table out, and dropping failed samples, which are the slowest dies, biases the mean and sigma low.
     - medium
     - The rule of 1 in 200 of the samples run is kept. Failed samples are counted and reported with every figure. Carrying an unsettled sample as censored is not built.
     - ``MonteCarlo.FailedSamplesJustPastOneIn200``; the failed counts in ``<cell>.mc.csv`` and ``<cell>.meancheck.csv``
   * - 6
     - Histogram edges of equal width about ``T`` (plus and minus 6 model sigmas) run from -599 to 1244 ps for NOR2xp33 (L) A fall near threshold, so 19 bins can never fill, and the whole region past the late point (2163 ps) falls in the overflow.
     - medium
     - The edges are the response ``g`` at ``s`` = -6 to +6 in steps of 1/4, fixed before any sample runs.
     - ``MonteCarlo.HistogramEdgesFollowTheSweep``
   * - 7
     - At the kit corners the mean addition is below 2 ps at almost every fit point (at most 3.7 ps), so signoff's arc items on the ``<corner>_mean`` corners would pass an addition that was doubled, zero or of the wrong sign. A cell missing from a mean library would fail signoff unless it is listed.
     - medium
     - The corners are kept for the Liberty read, the arcs against the netlist and the kit median, and ``doc/monte_carlo.md`` and the pending row state that they do not judge the mean addition. A missing cell stands in ``signoff/pending`` as ``racorr-<flavour>:liberty:<cell>/<corner>_mean/present``.
     - ``racorr verify`` (mean check, mean play-back) judges the addition
   * - 8
     - The shift key held no cell name, so the device ``N0`` of every cell took the same shift in sample ``i``, and the seed pairs of different cells were not independent evidence. The seeds that must differ leave out the chain seed.
     - minor
     - The cell name is in the key. The chain seed is added with the chain Monte Carlo.
     - ``MonteCarlo.TwoInstancePathsDrawDifferentShifts``; pending: ``project:verb:path``
   * - 9
     - Cost: NOR3xp33 (L) near threshold gains 200 + 200 + 4 times 25 to 200 transients, about 9 to 22 minutes, and NOR2xp33 (L) about 18 minutes at the cap, so CI grows to about 36 to 47 minutes before chains, aging and fall-out.
     - minor
     - Measured in CI.
     - closing note and ``doc/reports/monte_carlo_ci.md``

Review of the surrogate of the cell sigma
-----------------------------------------

With the sweep's response ``g`` alone, the seed pair of a run of the CI sample at 80c7cf4 failed one table (HB1xp67 (R) A to Y cell_rise at tt_0p335v_25c, 2.05 of the bound). The control variate of the cell sigma was then changed to a surrogate ``h`` that adds each device's own response to ``g`` (``doc/monte_carlo.md``). A reviewer with no part in it read the change before it was built into CI, ran the per-device sweeps of HB1xp67 (R) at its reference point in ngspice (33 transients), scored the recorded samples with the rebuilt ``h``, and simulated planted responses in Python (800 to 1500 pairs of 200 samples each).

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``h`` counts a slowdown twice where ``log T'`` is nearly a sum over the devices, as in a stack, because ``g`` already follows such a die. On planted stacks the pair then fails in 0.1 % (0.4 of ``log T'`` a sigma), 3 % (0.6) and 13 % (0.8) of pairs, where ``g`` alone fails none. On a planted buffer ``g`` alone fails 1.9 % and ``h`` none.
     - medium
     - Not taken. On the CI sample near threshold, stacks included, the largest seed-pair difference of the cell sigma is 0.14 of the bound with ``h`` (run at 64a96c5). Fitting both surrogates as controls to the samples is not built, and steeper stacks at lower supplies may fail the pair.
     - The seed pair in CI (``doc/reports/monte_carlo_ci.md``)
   * - 2
     - 200,000 draws of a fixed stream give ``Var(h)`` to about 1.1 % where ``h`` has a kurtosis of 51 (a stand-in from NOR2xp33 (L) N0), and move the sigma by -1.5 to -1.9 % on planted steep stacks. Both seeds share this error, so the pair cannot show it.
     - low
     - ``Var(h)`` is the quadrature variance of ``g`` plus the difference of the variances of ``h`` and ``g`` on the same draws, so the error of the draws falls on the off-direction part alone.
     - ``MonteCarlo.SurrogateOnTheDirectionHasTheSweepsVarianceExactly``, ``MonteCarlo.SurrogateOfASeparableDelayIsExact``
   * - 3
     - A device whose sweep fails past 3 sigma would leave the table without a cell sigma, although any fixed ``h`` keeps the estimate unbiased. In the reviewer's run N1 at +4 and +5 and N2 at +5 of HB1xp67 (R) did not settle in the typical window.
     - low
     - A failed run leaves its node out and ``f_k`` continues from its last segment. The runs at 0 and plus and minus 1 always exist, and failed runs double their window as the other shifted runs do.
     - ``doc/monte_carlo.md``; the time of the device sweeps in the CI run

Review of the third revision
----------------------------

The third revision runs every grid point at -3 and +3 sigma along a direction interpolated from a lattice of every second index, takes the alpha = 1 model through the three runs, plays the tables back at points midway between lattice points, and compares late and early with importance-sampled dies of the pair seed. It was reviewed once before it was built, by one reviewer with the requirements, the plan, the CI run at 34207cc and short ngspice probes. The rows below keep the four findings that are built. DR-24 (FAx1) belongs to a part not built yet (``project:cells:FAx1_ASAP7_75t_SL``).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - 60 of 2160 lattice points of the CI run have their plus and minus 3 sigma runs on the same side of typical, all slews at slow input ramps (INVx1 (L) tt_0p70v_25c rise_transition at 640 ps, 5.76 fF). Dropping such a table drops its timing group.
     - serious
     - Outside the alpha = 1 model the early and late entries are the 0.135 % and 99.865 % points of the parabola through the three runs, from its closed-form CDF; the model file marks the point with ``outside_model``, and ``racorr verify`` recomputes the entry from the runs.
     - ``Parabola.UShapedQuantilesMatchQuadrature``, ``Parabola.CapShapedQuantilesMatchQuadrature``, ``Parabola.FallingTriplesMatchQuadrature``, ``ThreePoint.DifferenceNotPositiveGivesParabola``; the count of points outside the model per table in ``doc/reports/views_ci.md``
   * - DR-23
     - NOR2xp33 (L) tt_0p285v_25c at 640 ps, 0.72 fF: with directions interpolated from a 3 by 3 lattice the late rise_transition of A reads 1.72 bounds below the run along the point's own direction (32 degrees apart).
     - serious
     - Lattice of every second index; play-back at grid points midway between lattice points, each with its own sensitivities, and the angle between its own and the interpolated direction reported.
     - the play-back in CI with the angles in ``doc/reports/views_ci.md``; ``tests/hand/nor2_late_slews.py`` in ``tests/check.sh``, a hand deck along that point's own direction against the written late slews; ``Lattice.FieldIsBilinearOffTheLatticeInBothAxes``, ``Lattice.LastIntervalOfWidthOneIsBilinear``
   * - DR-25
     - The late value is deterministic, so the seed pair compares only two means and passes any late table; a two-stage buffer has its true 99.865 % point 0.37 sigma above the +3 sigma run.
     - serious
     - The pair seed runs 100 importance-sampled dies around each of +3 and -3 sigma, and the written late minus mean and mean minus early must agree with their weighted 3-sigma points within 15 % of the cell sigma, in ``racorr char`` (which leaves a table that misses out) and in ``racorr verify``.
     - ``Importance.UpperThreeSigmaPointOfALognormal``, ``Importance.LowerThreeSigmaPointOfALognormal``, ``StatisticalInverter.TailPointsMatchHandDecksAtThreeSigma``, ``VerifyTail.LateJustInsideAndJustPastFifteenPercent``; the tail figures of the CI run in ``doc/reports/monte_carlo_ci.md``
   * - DR-26
     - The three-point model at the reference points puts its pole 5.2 to 7.1 sigma out for the rise arcs that NBTI slows; read past +3 sigma it gives NAND2xp5 (L) +23.5 % at +4 sigma and +376 % at +5 sigma against the runs.
     - serious
     - The aged views are the method run again on the aged netlist (``racorr age``): aged typical grid, lattice sensitivities, shifted runs at every grid point around the aged point, play-back, Monte Carlo and the seed pair. The fresh model at the aged effective shift is reported per arc beside the aged runs and never written as a table.
     - The aged views of L at tt_0p70v_25c and tt_0p285v_25c in CI, checked by ``racorr verify`` like the fresh ones and signed off by ``signoff run signoff/aged.toml``; the closed form and its error per arc in ``doc/reports/aging_ci.md``

Review of the build plan of the third revision
----------------------------------------------

The choices made where the plan is silent (the reference point's tie rule, direction interpolation, the parabola rule, the play-back points on grids of 7 to 11 points, the importance-sampled pair and its check, the budget) were read before the build by a reviewer with no part in them, with the specification, the plan, the earlier reviews and short ngspice probes of NOR3xp33 (L) and NOR2xp33 (L) at TT 25 C, and Python simulations of the estimators (6,000 to 20,000 repetitions). The rows give what was found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 100 dies a side the weighted upper 3-sigma point has a standard error of 0.22 to 0.38 of the cell sigma where the response has a pole 4.6 to 5 sigma out (NOR3xp33 (L) fall at tt_0p285v_25c, DR-18's sweep), so a correct design fails the 0.15 sigma check in 50 to 70 % of upper checks.
     - serious
     - The reference sweep is a control variate of the weighted point: the sweep's own 3-sigma run plus the weighted point of the cell less that of the sweep at each die's step along the direction (``model::controlled_quantile``). The noise of the weights then falls on what the delay does off the direction.
     - ``Importance.ControlledQuantileIsExactOnTheDirection``, ``Importance.ControlledQuantileCutsTheNoiseOfTheWeights``; the tail figures in ``doc/reports/monte_carlo_ci.md``
   * - 2
     - The +3 sigma run is not the 99.865 % point of NOR3xp33 (L) rise near threshold: 400 dies at (80 ps, 2.88 fF) of tt_0p285v_25c give 679.8 ps against the run's 654.8 ps (+0.40 of the cell sigma) for the delay and 1074.0 against 1025.3 ps (+0.51) for the slew, because the three-PMOS stack curves off the direction.
     - serious
     - Not taken in this build. The tail check leaves such tables out of the late view, with the figure on ``signoff/pending``. The reviewer's fix, the second-order term off the direction added to each addition, or a search for the most probable point, changes the method and needs its own review.
     - the tail check, which runs in CI at every corner of the sample, fresh and aged: in ``racorr age`` on the CI sample at 433cc8b, with the turn off the direction, it judged 312 early and 312 late tables, and 34 early and 72 late tables fail it and are left out; ``project:views:`` rows of ``signoff/pending``
   * - 3
     - Any failed die left the whole table out; at a failure rate of 0.5 to 1 % that is 39 to 63 % of outputs.
     - medium
     - A die whose output never settles after the window doublings counts as above every settled die on the upper side and as in neither count on the lower side. A die that still fails otherwise leaves the side undecided (the stand-in dies first built for it were taken out after the second review, case 6).
     - ``Importance.UnsettledDieStandsAboveEverySettledDie``
   * - 4
     - A reference point outside the alpha = 1 model on simulator noise leaves its table out of both views (NOR3xp33 (L) fall_transition at 0.70 V: -0.07 / +0.19 ps at a 1 ps step, +0.04 / +0.27 ps at a 2 ps step).
     - medium
     - Not taken. The table is left out with its reason and listed; the CI run counts such tables in ``doc/reports/views_ci.md``. Writing the parabola's points at the reference point needs attributes that the reference-entry check can recompute, which the format does not hold.
     - ``project:views:`` rows of ``signoff/pending``
   * - 5
     - ``racorr char`` judged the ordering on unrounded values while ``racorr verify`` reads the printed ones, so an addition below the sixth digit failed CI.
     - medium
     - ``racorr char`` compares each early and late entry with typical as printed, and leaves a table out where it is not strictly on its side.
     - ``racorr verify`` ordering in CI
   * - 6
     - The budget: one NOR3xp33 (L) session near threshold at 1549 to 2249 transients and 1.16 s each, 51 to 65 minutes for CI.
     - serious
     - Measured. Window doublings of the shifted runs skip the retry ladder where the output only has not settled. The run of the CI sample on a shared machine took 28 min for ``racorr char``; the longest cell and corner was NOR2xp33 (L) at tt_0p285v_25c with 1691 s of ngspice and 2501 transients.
     - the CI time in the closing note
   * - 7
     - On 8- and 10-point slew axes the play-back point of the slow, light corner was two rows from that corner (NOR3xp33 at 0.70 V: 160 ps, 1.44 fF against 640 ps, 0.72 fF), which breaks DR-13.
     - minor
     - The corner's diagonal neighbour (n - 2, 1) is played back as ``next_to_corner`` where it is none of the other points; ``mid_slow_light`` stays, after the second review (case 7) found that moving it hid real misses.
     - ``StatisticalPoints.PlaybackGridPointsLieOffTheLattice``, ``VerifyPlaybackPoints.RepeatsAreDropped``
   * - 8
     - The angle between a zero and a non-zero direction was reported as 0 degrees.
     - minor
     - Reported as 90 degrees.
     - ``doc/reports/views_ci.md``

Review of the changes after the first run
-----------------------------------------

A first run of the CI sample with the build above left 18 mean tables out where the spread mean crossed an early or late entry, and most late tables near threshold out on the tail check. Five changes were then proposed (the mean spread as a share of each point's own 3-sigma addition, the control variate of the tail check, stand-in dies, the play-back point next to the slow, light corner, and the ordering as printed) and read by a second reviewer with no part in them. The reviewer rebuilt the mean tables, the tail dies and their quantiles from the model, play-back, tail and deck files of that run, without new simulations.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The mean spread as a share of each point's own 3-sigma addition multiplies a lattice point's share by a neighbour's much larger addition: NOR2xp33 (R) tt_0p335v_25c B fall_transition at (2560 ps, 2.88 fF) would read +592.7 ps against about 100 to 150 ps from the point's own runs, about 9 bounds, at a point that no check visits.
     - serious
     - Not taken. The mean keeps the plan's spread as a share of ``T'``, and a mean table whose entry crosses the early or late entry of its point as printed is left out with the entry. The reviewer's alternative, clamping the mean between the point's early and late entries, was not taken either, because a crossing at a lattice point comes from curvature off the direction that makes the late entry optimistic (case 4), and a clamp would hide that in the mean.
     - ``StatisticalInverter.MeanViewLiesBetweenEarlyAndLate``; the left-out mean tables on ``signoff/pending``
   * - 2
     - The own-share spread is no more accurate than the share of ``T'`` at the checked points (mean error 0.102 against 0.101 bounds at the nominal and kit corners; worse on NOR3xp33 (L) fall_transition near threshold).
     - medium
     - As case 1.
     - as case 1
   * - 3
     - Two crossings lie at lattice points, where every spreading rule writes the second-order mean exactly (NAND2xp5 (L) ss_0p63v_100c B rise_transition at 320 ps, 1.44 fF: mean addition 0.368 ps against a late addition of 0.275 ps).
     - minor
     - These tables are left out of the mean view with the entry.
     - the left-out mean tables on ``signoff/pending``
   * - 4
     - With the control variate, 29 of 60 upper sides still miss by more than 0.15 sigma, every one with positive curvature off the direction (0.035 to 0.18 sigma of ``sum D_k sigma_k^2 (1 - u_k^2) / 2``): stacked rise arcs of NOR2 and NOR3, stacked fall arcs of NAND2, and HB1. The excess is +0.19 to +0.63 sigma. These late tables are optimistic, as DR-25 found.
     - serious
     - Not taken in this build: the additions would need the curvature off the direction, measured near plus and minus 3 sigma. The tail check leaves these late tables out, with the figure on ``signoff/pending``.
     - the tail check in CI at every corner of the sample, fresh and aged (case 2 of the review above gives its figures); ``project:views:`` rows of ``signoff/pending``
   * - 5
     - Where the +4 and +5 sweep runs both fail, the log join continued from the segment below +3 moves the controlled point by up to 0.067 sigma.
     - minor
     - The side is undecided where the sweep has no run at +4 (upper) or -4 sigma (lower).
     - ``doc/statistical_views.md``
   * - 6
     - A stand-in die makes the sample conditional on not failing while the weights stay unconditional; in 14 of 120 rebuilt sides one stand-in moves the point by more than 0.15 sigma.
     - medium
     - Stand-in dies taken out: a die that still fails after the retry ladder leaves the side undecided.
     - ``doc/monte_carlo.md``
   * - 7
     - Moving the slow, light play-back point to (n - 2, 1) put it on a lattice row on 8, 10 and 12-point axes and stopped playing back the both-axes midpoint, where NAND2xp5 (L) tt_0p285v_25c B rise_transition misses by 8.74 bounds and NOR2xp33 (R) tt_0p335v_25c A fall_transition by 1.91.
     - serious
     - ``mid_slow_light`` stays the centre of the last-row, first-column lattice cell with a midpoint, and (n - 2, 1) is played back as a sixth point, ``next_to_corner``, where it differs.
     - ``StatisticalPoints.PlaybackGridPointsLieOffTheLattice``
   * - 8
     - Judging the order on printed values drops 5 of 240 tables whose 3-sigma addition at one entry is below the sixth digit (NOR2xp33 (L) ss_0p63v_100c late at 320 ps, 2.88 fF: +2.2e-4 ps on 143.761 ps).
     - medium
     - Not taken in this build. Writing every view with nine digits would keep them, and needs the typical views, the samples, the OpenSTA golden output and the print precision of ``racorr verify`` changed together. The tables stay on ``signoff/pending``.
     - ``project:views:`` rows of ``signoff/pending``

Review of the turn off the direction
------------------------------------

The early and late entries were one run at -3 or +3 sigma along ``u``, and with the pair at every corner 121 of 624 judged sides of the CI sample missed the tail check (issue 26). The plan for one Hasofer-Lind step at the lattice points, spread to the grid as a share of ``T'``, was read before it was built by a reviewer with no part in it, who had the requirements, the plan, the method notes and the earlier reviews, and ran synthetic responses in Python (no ngspice, no racorr run). Figures in the first two columns are the reviewer's, from those synthetic responses, in units of the cell sigma.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Symmetric stacks near threshold (NOR2 and NOR3 rise, NAND2 fall): the gradient at ``+3 u`` lies along ``u``, so the turn is 0, and the excess comes from the curvature of the level surface. On ``T = sum exp(0.3 z_k)`` over three devices the run at ``+3 u`` is -0.37 sigma from the 3-sigma point, the step -0.36 and a converged search -0.36.
     - serious
     - Not mended. The tail check leaves such late tables out, and they stand on ``signoff/pending`` with their figures. In ``racorr age`` on the CI sample at 433cc8b every near-threshold miss is still an upper side (46 of 192 judged, against 48 before the step).
     - ``project:method:tail-additions`` and the ``project:views:`` rows of ``signoff/pending``
   * - 2
     - HB1xp67 near threshold (two stages with poles 4.8 and 5.5 sigma out): the run at ``+3 u`` is -0.78 sigma, the step -0.149, at the bound, so the tail check passes or fails by chance.
     - serious
     - As case 1.
     - as case 1
   * - 3
     - The gradient at ``-3 u`` taken as ``2 b - g+`` is exact for a quadratic ``T'`` but turns the lower direction onto the upper one where ``T'`` grows by a factor a sigma: on ``exp(0.15 z1 + 0.05 z2 + 0.04 z1 z2)`` the early entry stays +0.415 sigma inside, against +0.019 with the true gradient at ``-3 u`` and +0.133 with a reflection of the gradient of ``log T'``.
     - serious
     - The reflection of the gradient of ``log T'`` is taken. Probes at ``-3 u`` (``2 K`` more transients a lattice point) are not, because of the CI time.
     - ``Turn.LowerGradientOfAResponseThatGrowsByAFactorASigma``
   * - 4
     - One step is not enough on the lower side where the response bends strongly off ``u`` (+0.40 sigma left on ``exp(0.08 z1 + 0.03 z2 + 0.03 z1 z2)``), while on the upper side a converged search overshoots that response by +0.17 sigma and one step is within +0.016.
     - medium
     - Not taken. One step on both sides; a lower table that still misses is left out by the tail check.
     - the ``project:views:`` rows and ``project:method:turn-review`` of ``signoff/pending``
   * - 5
     - The tail check is too noisy to judge turned entries, because its control variate runs along ``u`` only: with 100 dies its spread is 0.136 sigma (stack), 0.245 (buffer) and 0.086 (mixed term) against the 0.15 bound. The reviewer's fix is a surrogate quadratic in ``log T'`` from central probes at the reference point.
     - serious
     - Partly taken. The tail dies are centred on each side's turned point where its turn is not 0, and the control variate adds the part of the side's gradient that lies across ``u``, whose exact 3-sigma point comes from quadrature. On NOR2xp33 (L) ff_0p77v_0c A fall_transition the pair seed's upper point is then 38.346 ps against 38.348 +- 0.05 ps from 960 plain dies, where the dies on ``u`` with ``g`` alone gave 38.057 ps. The quadratic surrogate is not built, so a table near the bound can still be left out or kept by chance (6 sides of the CI sample passed before the step and miss after it, by 1.01 to 2.19 of the bound).
     - ``SweepSpread.*``; ``doc/monte_carlo.md``; ``project:method:turn-review`` on ``signoff/pending``
   * - 6
     - The play-back cannot see the turn, because its bound of ``max(5 %, 2 ps)`` is wider than most turns (0.57 ps at NOR2xp33 (L) ff_0p77v_0c), and the reference point is a lattice point, so no check sees the spread turn.
     - medium
     - Not taken in this build. The play-back compares each point with its own turn, within the bound as before.
     - ``doc/statistical_views.md`` states the limit; ``project:method:turn-review`` on ``signoff/pending``
   * - 7
     - Outside the model the parabola's upper tail also rests on the lower node, so an early turn of -2 moves the late entry of nodes (4.5, 0, 5) from 5.452 to 5.020.
     - medium
     - Each side's parabola takes its own turned value and the other side's run along ``u``, in ``racorr char`` and in ``racorr verify``.
     - ``VerifyGridPoints.ParabolaPointTakesItsQuantiles``
   * - 8
     - Where the spread is at the simulator's noise, the clamp at 0 turns the noise into an outward bias of about 0.4 of the noise.
     - minor
     - Not taken.
     - ``project:method:turn-review`` on ``signoff/pending``
   * - 9
     - ``racorr verify`` recomputes each entry from ``minus3`` and ``plus3``, which already hold the spread turn, so a fault in the spreading passes.
     - medium
     - Not taken. The model file carries the turns, and ``doc/statistical_views.md`` says that verify takes them as written.
     - ``project:method:turn-review`` on ``signoff/pending``
   * - 10
     - Probes reach 3.7 to 3.9 sigma along the dominant device, near the pole of NOR3 fall near threshold, so a failed probe leaves out a table that passes today.
     - minor
     - Probes and turned runs take the retry ladder and window doublings of the shifted runs, and a lattice point whose probe failed names the run in the reason of the tables that need it.
     - ``Turn.ShareIsSpreadBilinearlyInTheLastIntervalAndMissesWithoutACorner``
   * - 11
     - The new runs sit at or past 3 sigma, where transients are slowest, so the cost in seconds may exceed the count.
     - medium
     - Measured. ``racorr age`` on the CI sample at 433cc8b took 29 min 20 s on eight jobs against 22 to 25 min before, and 13,946 s of ngspice against 10,620 to 11,962 s. Its first run hung on a turned run that gear crawled through on femtosecond steps, so every transient now stops after 20 times its stop time over its max step in time points and takes the retry ladder.
     - ``TimePointLimit.TwentyTimesTheStepsOfTheStopTime``; ``doc/reports/ci_sample.md``
   * - 12
     - A late turn alone raises ``r`` and moves the pole towards +3 sigma, which changes the written ``t0``, ``A`` and ``mu`` and the quality against the sweep along ``u``.
     - minor
     - Stated in ``doc/statistical_views.md``.
     - ``doc/statistical_views.md``

Review of the tails away from the reference point
-------------------------------------------------

Early and late entries away from the reference point lay inside the 3-sigma points, and no check looked there (issue 31). Two plans were read before they were built, each by a reviewer with no part in it who had the requirements, the plan, the method notes and the earlier reviews. The first plan added a tail check at ``mid_last`` and a correction for the curvature across ``u`` in ``log T'``; its reviewer ran synthetic responses in Python against plain Monte Carlo of 4 million draws (no ngspice, no racorr run). The second plan, written after our own runs showed that the interpolated direction made most of the issue's miss, ran the sensitivities at every grid point; its reviewer used the model and play-back files of those runs. Figures in the first two columns are the reviewers', in units of the true sigma unless stated. The last row records the attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The curvature across ``u`` in ``log T'`` overshoots steep stacks (+0.93 at a delay that doubles a sigma), counts again what the turn found (+0.28 to +0.67 on unequal stacks that pass today), lands on the wrong base outside the alpha = 1 model, and its 1024 fixed draws decide the tail where the across part dominates (-1.82 to +1.61 over eight streams).
     - serious
     - Not built. On our own runs the log curvature across ``u`` would move the late rise_transition of NOR2xp33 (R) tt_0p70v_25c by at most 0.2 ps near ``mid_last``, and NAND2xp5 (L) tt_0p285v_25c A cell_fall by about 6 ps.
     - ``project:method:tail-additions`` on ``signoff/pending``
   * - 2
     - The issue's case, NOR2xp33 (R) tt_0p70v_25c A rise_transition at (640 ps, 11.52 fF): the interpolated direction lies 13.6 degrees off the point's own, which makes 0.49 ps of the 0.96 ps by which the late entry lies below the own run plus own turn, and the curvature along the own direction most of the rest.
     - serious
     - Every grid point runs its own sensitivities, so its runs lie along its own direction, and a point whose own runs failed borrows the lattice's direction (``borrowed_direction``). The entry reads 392.5 ps against the check seed's weighted point 392.893 ps (0.47 of the bound, 1.71 before).
     - ``JudgeTail.InterpolatedDirectionMissesAtMidLast``; ``StatisticalInverter.OffLatticeLateRiseMatchesAHandDeckAtThreeSigma``; ``tests/hand/away_tail.py``
   * - 3
     - Near threshold the turn, spread as a share of ``T'`` between lattice points two indices apart, switches on and off between them (HB1xp67 (L) A cell_rise: 33.6, 75.9 and 3.56 % of ``T'``), so mid points lie 1.8 to 3.1 bounds off, and NAND2xp5 (L) A rise_transition is written 8 ps inside at (1280 ps, 0.72 fF), where no check runs.
     - serious
     - Not taken. Turned runs at every grid point cost ``4 (G - L)`` transients an output, which the reviewer's scaling puts at about 52 minutes of CI.
     - ``project:method:turn-review`` on ``signoff/pending``
   * - 4
     - The weighted points of 100 dies at ``mid_last`` spread by 0.14 to 0.77 sigma on synthetic stacks near threshold, so a correct entry fails in 25 to 86 % of runs there. The mend, the across term in the control variate, rests on the curvature of case 1.
     - serious
     - Not taken. At the nominal corner the plain Monte Carlo of 4000 dies of NOR2xp33 (R) at ``mid_last`` agrees with the eight weighted points within 0.25 sigma. Near threshold a table can be left out or kept by the check's noise.
     - ``tests/hand/away_tail.py``; ``project:method:turn-review`` on ``signoff/pending``
   * - 5
     - The plain sigma of the 25 samples of the mean check spreads by 12 to 26 % and sets the bound.
     - medium
     - The control-variate sigma with the quadratic variate of the point's own sensitivities.
     - ``QuadraticVariance.HandValue``
   * - 6
     - The worse of the written mean and the control-variate mean brings the mean table's error (up to 0.19 of the bound on our files) into the tail check.
     - medium
     - Not taken. The requirement judges late minus mean as written, and the check at ``mid_last`` judges it as the reference point's does.
     - ``doc/statistical_views.md``
   * - 7
     - One point leaves the others unchecked: the INVx1 (L) miss of the issue lay at ``mid_slow_light``.
     - medium
     - Not taken (200 dies and 14 sweep runs an output more).
     - ``project:method:turn-review`` on ``signoff/pending``
   * - 8
     - At the play-back points on the grid, the play-back repeats the entry's own runs and judges the spread turn alone.
     - minor
     - Stated in ``doc/statistical_views.md``.
     - ``doc/statistical_views.md``
   * - 9
     - A failed sensitivity run of one grid point would leave out a timing group that the lattice's direction could keep.
     - minor
     - The point borrows the direction and the mean share of the lattice and is marked in the model file. No unit case makes a sensitivity run fail.
     - ``borrowed_direction`` in ``doc/statistical_views.md``
   * - 10
     - The cost is 23 % more transients on NOR2xp33 (R) at a nominal corner and 33 % on NOR3xp33 (L) near threshold.
     - medium
     - Measured in ``racorr age`` of the CI sample at 5ace1fc, with the tails at ``mid_last``: 2821 transients on NOR3xp33 (L) tt_0p285v_25c against 1950 at bba807a, and 2073 on NOR2xp33 (R) tt_0p70v_25c against 1515. The CI time is in ``doc/reports/ci_sample.md``.
     - ``doc/reports/ci_sample.md``
   * - Attempt
     - Entries away from the reference point inside the 3-sigma points (issue 31).
     - serious
     - Third attempt: own directions everywhere, tails at ``mid_last``. At 5ace1fc 106 of 624 sides miss at the reference point, 78 at ``mid_last``.
     - ``project:method:tail-additions``

Review of the farther point outside the model
---------------------------------------------

Outside the alpha = 1 model each side's entry now takes the farther from ``T'(0)`` of the points of the parabola along ``u`` and of the parabola through the side's own turned run. The rule was read by a reviewer with no part in it, who had the requirements, the rule, the method notes and the model files of the CI sample at 5ace1fc, and ran synthetic responses in Python against plain Monte Carlo of 1 to 4 million draws (no ngspice, no racorr run). Figures are the reviewer's, in bounds of 15 % of the true sigma.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On quadratic and exponential-of-quadratic responses (412 cases outside the model, 2 to 4 devices, maxima and minima inside, terms across ``u``) both rules give the same entries, so these families do not test the rule.
     - minor
     - Cubic responses were run as well (case 2).
     - ``GridEntry.OutsideTheModelEachSideTakesTheFartherQuantile``
   * - 2
     - With a cubic part along ``u`` the rules differ in 151 of 312 entries. The farther point lies closer to the true point by more than a tenth of the bound in 104, and farther in 21, up to 2.4 bounds past it on the shape of the issue's point.
     - serious
     - Not built. No run at a grid point measures the cubic part.
     - ``project:method:turn-review`` on ``signoff/pending``
   * - 3
     - Where the true late point lies below typical (the issue's shape with four devices, -0.09 ps), the farther point writes +0.08 to +1.34 ps where the turned parabola left the group out. Both rules put an entry on the wrong side of typical in five random cases, and with a saddle off ``u`` both leave out a group whose true late point lies 4.4 to 39.3 ps above typical (four cases).
     - medium
     - Not built, with case 2.
     - ``project:method:turn-review`` on ``signoff/pending``
   * - 4
     - The 11 entries of the CI sample that change all move towards the true point of a quadratic from their own sensitivities, although that quadratic does not reproduce the printed runs. At the issue's point the true point of a response fitted to the runs is +0.083 ps, the farther point +0.163 ps.
     - minor
     - None needed.
     - ``GridEntry.LateEntryOfASlewWithItsMaximumNearZeroShiftLiesAboveTypical``
   * - 5
     - ``racorr verify`` recomputes the rule from the printed values within 0.72 of its tolerance at every one of the 428 points outside the model. Near a tie between the two points its tolerance could understate the error.
     - minor
     - None. No point of the CI sample lies near a tie.
     - ``VerifyGridPoints.ParabolaPointTakesItsQuantiles``
   * - Attempt
     - Late group of INVx1 (R) tt_0p335v_25c left out, its upper parabola point printed as typical (issue 32).
     - minor
     - Farther parabola point, first attempt: the group is written (+0.163 ps), no listed miss worse.
     - ``GridEntry.*``
