Design review
=============

The plan for pilot-skew was examined before any design work by reviewers who
had no part in it. Findings R1 to R8 came from working concrete cases with
short ngspice, Yosys and OpenSTA runs and small numerical simulations.
Findings R9 to R11 came from a second review that only read the plan and the
specification, and nothing was simulated for them. Finding R12 came from timing
the first cells' nominal decks after they were built. Findings R13 to R16 came
from one more review of the revised plan, which ran Yosys and small numerical
simulations but no ngspice decks. Findings R17 to R22 came from planning the
LVF tables once the first cells were built, and their figures come from the
project's own benchmark and CI runs. Finding R23 came from the first run of
the held-out gates on CI's build. Findings R24 to R30 came from planning the
release evidence of LVF and Y, with figures from the committed release
parameters, CI's fit runs and a clean-clone CI run. Finding R31 came from
direct ngspice runs between the grid points of the sky130hd tables.

Every fix is part of the design. Where the part that a finding concerns is not
built yet, the last column gives its key in ``signoff/pending``. When you build
that part, its fix is the rule the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only the five named cells, and also with inv_1 added, Yosys
       ``abc -liberty`` on a 4-bit adder stops with "ABC failed with status B".
       The mapping check and the adder path could not run in CI.
     - high
     - Characterise inv_1 and buf_1 in both kits in the first release, which
       lets the adder map.
     - ``make paths`` maps ``tests/cases/adder4.v`` with each written library
       in CI, and ``tests/test_mapping.py`` maps it with both committed
       libraries and times it in OpenSTA
   * - R2
     - For sky130 nand3_1 A fall (100 ps, 5 fF, 200 mismatch samples,
       skewness 0.35) the sigmas about the mode are 2.70 and 3.83 ps against
       3.06 and 3.51 ps about the median, a 0.35 ps miss with no sampling
       noise. OpenSTA adds k sigma to the nominal, which makes the early
       3-sigma point optimistic for hold.
     - high
     - Write each sigma from the fitted delay marginal's quantile at Phi(-3)
       or Phi(3), taken relative to the nominal and divided by 3. The LVF gate
       compares quantiles at Phi(±1) and Phi(±2), and the swap fault is
       planted in one place only.
     - ``test_sigmas_match_quantiles_by_root_finding`` in
       ``tests/test_sigma.py`` holds each written sigma to the fitted split
       normal's quantile at Phi(-3) and Phi(3), found again by root-finding on
       a CDF integrated from the density, on a case whose sigmas differ by
       67 %, so a swap of early and late fails. ``tests/test_chain.py`` times
       a chain of three cells of each committed library in OpenSTA's normal
       POCV mode and holds its late and early arrivals to the hand
       calculation within 1e-5 relative. On the libraries committed in source
       revision d72100a a
       doubled sigma moves those arrivals by 4.2e-2 to 7.0e-2 and a swap of
       early and late by 5.5e-4 to 1.1e-2 (sky130hd a21oi_1, buf_1 and
       nand3_1, sg13g2 a21oi_1, buf_1 and inv_1, at an interior point and
       past the last one).

       The held-out stage (``make heldout``, run by ``make ci``) compares
       each library's implied quantiles at Phi(±1) and Phi(±2) with the
       held-out run's sample quantiles at the 9 LVF points and the 4 between
       points, in held-out sigmas. ``tests/test_gates.py`` checks the sample
       quantile and the implied quantiles against hand calculations, and
       ``tests/test_heldout.py`` puts a case just inside and just outside the
       quantile bound. In the CI build judged on source revision ead4e94 the
       worst delay error was 1.77 held-out sigmas (sky130hd) and 2.15
       (sg13g2), against a bound of 3.18.
   * - R3
     - For one pair with rho = -0.88 and 200 samples in each run, the correct
       model's worst absolute Y error over the 5 x 5 grid had a median of
       0.058 and a 99th percentile of 0.13 against the planned 0.035. Linear
       leakage moved Y by only 0.03 to 0.10 and a swapped sigma by 0.07 to
       0.14, so neither fault could fail.
     - high
     - Set each bound at the 99.9 % point of a parametric bootstrap of the
       gate's own statistic at CI counts. Judge the swap and linear-leakage
       faults on sentinel pairs with their own 2000-sample runs, and measure
       power before a bound is fixed.
     - Each bound of ``doc/bounds.json`` (``make bounds``) is the largest
       standard error of its class at the CI counts times the normal quantile
       of a family-wise false-alarm rate of 1e-3 over 13,936 comparisons. The
       standard errors combine the held-out run's binomial or order-statistic
       error with the fit's own covariance by the delta method.
       ``tests/test_bounds.py`` holds the split normal's information matrix,
       standard deviation and quantile gradient to quadrature and
       differences, and the fitted 3-sigma quantile's error to a Monte Carlo
       of 300 fits (ratio 1.022). ``make bootstrap`` refits every model in
       1000 replicates of nand3_1 in each kit and puts each class's 99th
       percentile under its bound (``doc/bounds.rst``). The Y bound of 0.506
       catches a shift of Y of about 0.5 at the CI counts, so this finding's
       small faults are left to the sentinels (R15).

       pending: ``sky130hd-tt:faults:sigma_swap``, ``sg13g2-tt:faults:sigma_swap``,
       ``pilot-skew:sentinel-power:linear_leakage``
   * - R4
     - The sky130 ``mc`` section with seeds 1 to 3 left ``sw_nldd`` and
       every junction capacitance at nominal, because ``GAUSS(0, 0.025, 1)``
       is relative to a nominal of 0. IHP's PMOS ``muew`` returns 1.052 for
       every seed because its line lacks a comma, and PMOS ``dphiblw`` has a
       sigma of 1e-9, yet an audit that reads the text would list all of them
       as varied.
     - medium
     - Run probe decks under several seeds and list as varied only what
       moves. Only those draws get a z, scaled to the measured sigma.
     - The variation audit of the ``kit`` stage and ``tests/test_audit.py``,
       which checks every listed parameter against two fresh seeds and
       asserts these cases. The audit also found that sky130's ``mc``
       section draws ``lint`` and ``wint`` afresh for every transistor rather
       than once a sample (``reports/variation_audit.md``), which the plan's
       process mode and its derived variables must follow. The response
       surface gives a variable only to a draw that the audit lists as
       varied in the cell (``test_variables_follow_the_audit`` and
       ``test_variables_refuse_a_garbled_audit`` in ``tests/test_surface.py``),
       and ``test_one_variable_moves_its_parameter_by_the_audited_sigma``
       checks that z = 1 moves only its own parameter, by the audited sigma.
   * - R5
     - Under ``make ci`` on two cores, mismatch decks need 520 measured edges
       per kit and sample at 13 points, at 0.1 s an edge with a 2 ps step.
       Mismatch Monte Carlo alone came to 140 to 340 core-minutes, and fits,
       response surface and fault builds added 120, against 100 in the plan.
     - high
     - Let the transient step follow each point's slew and load, and measure
       the between points only in the run with another seed. CI runs the
       Monte Carlo stages on nand3_1 and xor2_1 of each kit while ``make``
       covers every cell, and a fault's build reruns only what its patch
       touches.
     - The sample decks use the nominal decks' step at every point, and
       ``test_sample_deck_repeats_the_arc_and_leakage_decks`` in
       ``tests/test_montecarlo.py`` holds their values equal to the nominal
       decks' to every digit. Only the held-out run measures the between
       points (``make mc``). The measured cost and the CI projection are in
       the README (``python -m pilot_skew.benchmark mc``, ``stages`` and
       ``projection``), and CI's own duration is printed at its end.
   * - R6
     - IHP mux2_1 in the ``both`` mode has 82 variables, so screening alone
       takes 165 decks, and all cells and modes needed 2,190 screening and
       2,258 CCRD decks. One top-six set for each of mux2_1's 20 responses
       would need up to 1,540 decks for that cell.
     - medium
     - Screen only the draws that the audit found varying and the cell's
       devices read. Choose one pooled six-variable set per cell and mode by
       variance explained over all responses, let the rest enter linearly,
       and report each response's linear-only share.
     - The Response surface section of ``reports/sky130hd_tt.md`` and
       ``reports/sg13g2_tt.md`` from the CI run on source revision 5008722:
       nand3_1 in the mismatch mode took 91 decks in sky130 (T = 6) and 127 in
       IHP (T = 24, six chosen), against 50 Monte Carlo samples, with each
       response's linear-only share. ``tests/test_rsm.py`` checks the design
       (9 runs at t = 2, 77 at t = 6), the pooled choice in both orders and
       the refusal of more than six variables.

       pending: ``pilot-skew:rsm:both``
   * - R7
     - For a split normal with sigma_left 0.85, sigma_right 1.15 and
       rho = -0.9 at the budget (0.37, -0.52) in sigma units, the quadrant
       formula gives 0.03777. Summing masked cells over eight sigma misses by
       2.0e-3 at 401 points a side and by 5.8e-4 at 1601, at 120 ms an
       evaluation.
     - medium
     - Place every budget on a grid node, span eight times the larger
       one-sided sigma, and clamp gamma over the whole grid. The closed form
       in D is kept only where the factors are constant (see R9).
     - ``test_split_normal_yield_by_quadrants_and_grid`` in
       ``tests/test_density.py``. The quadrant formula gives 0.03777 when only
       D is split and y has unit sigma, which is the case the figure above
       describes, and the grid routine agrees with it within 1e-10. With
       both variables split the two agree within 1e-6 at budgets in every
       quadrant.
   * - R8
     - A default Dask ``LocalCluster()`` on eight cores runs two threads a
       worker, and two samples sharing a folder gave two rows of one sample
       with no error. A sky130 deck run in a folder that had served an IHP job
       printed eight "Error opening osdi lib" lines and exited 0.
     - medium
     - Give each job its own folder with its deck, IHP's ``.spiceinit`` only
       for IHP jobs, and model paths that resolve on the worker. The deck
       echoes its seed, the runner checks it, and any error line fails the
       sample.
     - Folder and cross-kit tests in ``tests/test_runner.py``, which now also
       check that a sky130 job's ``.spiceinit`` holds no OSDI line. Every
       Monte Carlo sample is a job of its own whose echoed seed the runner
       checks.

       pending: ``pilot-skew:dask``
   * - R9
     - In both skewness models the factor of P depends on D, so the kernel at
       fixed y is not normal in D. With rho = 0, unit sigmas, modes at 0, a D
       factor of 1 and a P factor of 1 + 0.3 D, the integral over D at y = 2
       is 0.40 while the closed form with the factor held at its D = 0 value
       gives 0.34, and the 1e-3 cross-check passes because it uses only the
       split normal. A quadrature of this case with scipy gave 0.400 against
       0.339, so the case holds.
     - high
     - Integrate the skewness models numerically over both D and y, and
       cross-check them against an independent integration with both factors
       varying.
     - ``test_skewness_model_against_adaptive_quadrature`` (normalisation
       and Y at three budgets against ``scipy.integrate.dblquad``) and
       ``test_marginal_follows_the_varying_factor`` (0.400 against 0.339) in
       ``tests/test_density.py``
   * - R10
     - CI runs the mismatch Monte Carlo only on nand3_1 and xor2_1, so the
       committed Liberty has LVF tables for two of its seven cells. A path
       through a21oi_1 or nor2_1 would gain no sigma under POCV and CI would
       pass, while the requirements ask for sigma tables on all five named
       cells.
     - high
     - Commit the compact LVF fit parameters of a release run for every cell
       and write the library from them. CI refits its fixed sample afresh and
       checks it against the run with another seed.
     - ``liberty/lvf/sky130hd_tt.json`` and ``liberty/lvf/sg13g2_tt.json``
       from ``make lvf-release``, which every Liberty build reads, and
       ``test_committed_library_carries_lvf_or_names_the_cell`` in
       ``tests/test_lvf.py``. Each cell or arc without LVF stands in
       ``signoff/pending`` as ``pilot-skew:lvf:CELL``, which ``make
       lvf-check`` holds to the build in CI.

       pending: ``pilot-skew:heldout``
   * - R11
     - Two sentinel pairs a kit at 2000 samples each make 8000 decks, whose
       parsing alone is 4000 x 0.25 s + 4000 x 0.4 s = 43 core-minutes. The
       sentinels take about 45 core-minutes rather than a few, and with the
       mismatch and ``both`` runs CI comes near 97 of the 100 core-minutes
       that two cores give in 60 minutes. One nand3_1 deck parsed and ran in
       0.14 s with the pruned sky130 models and 0.43 s with the IHP models,
       which still puts the sentinel parsing near 38 core-minutes.
     - high
     - Take both sentinel pairs of a kit from one cell and measure them in the
       same decks. Count parsing and fault builds in the budget, and set the
       sentinel count from measured power before the other counts are fixed.
     - The measured deck costs include parsing, and the CI projection counts
       the fault builds inside its measured ``signoff run`` line (README). The
       sentinels read the CI runs and have no runs of their own; the
       ``heldout`` stage with both sentinels took 0.1 core-minutes.
   * - R12
     - ``ngspice -b`` ran the sky130 inv_1 nominal deck (200 transients) on
       two OpenMP threads although OMP_NUM_THREADS=1 was set, because
       ngspice takes the count from its own ``num_threads`` variable, which
       defaults to two. The deck took 22 s, 11.3 s of it system time in futex
       calls, against 2.0 s with one thread and identical values.
     - high
     - Every job folder's ``.spiceinit`` ends with ``set num_threads=1``,
       after the kit's own lines for IHP jobs.
     - ``test_deck_runs_one_thread`` in ``tests/test_runner.py`` for both kits,
       and the side-by-side ratio of ``python -m pilot_skew.benchmark threads``
       given in the README
   * - R13
     - The kits' tt Liberty cut down to nand3_1 and xor2_1 stops Yosys with
       "Library with only 2 cell classes cannot be used". With inv_1 and
       buf_1 added ABC fails an assertion, and with inv_1 alone (sky130) it
       fails with status B. A sample library of the sampled cells alone could
       not be mapped.
     - high
     - The sample library holds every cell of the kit, the sampled ones with
       CI's fresh LVF and the others with the committed LVF. ``signoff run``
       judges it as a variant of the kit's configuration, and it is mapped
       like the main library.
     - CI writes ``build/liberty/KIT_tt_sample.lib``, maps the adder with it
       (``make paths``) and runs ``signoff run signoff/KIT.toml -D
       variant=_sample`` on it. ``test_sample_library_takes_the_build_fit_first``
       in ``tests/test_lvf.py`` checks which file each cell's LVF comes from.
   * - R14
     - On the R9 case a uniform grid over eight times the clamp's largest
       sigma first meets 1e-3 at 801 nodes a side, at 33 ms an evaluation. A
       fit of the linear skewness model (9 parameters, 200 samples) took 370
       evaluations and 10.3 s, so two skewness models on 160 pairs would take
       55 to 218 core-minutes.
     - high
     - Integrate by composite Gauss-Legendre quadrature on panels split at the
       modes, at the clamp limits and at each budget. On the R9 case 96 nodes
       a side gave a relative error of 1.2e-9 in 0.1 ms.
     - The cross-checks of R7 and R9 in ``tests/test_density.py``, and the
       ``fits`` measure of ``python -m pilot_skew.benchmark``. The panels
       double in width from each mode out to eight times the largest one-sided
       sigma, with 8 nodes a panel (up to 160 a side). On source revision
       623950b one evaluation of ln Z with its gradient and a 5 x 5 Y grid
       took 2.4 ms (linear) and 3.0 ms (logarithmic), and a whole fit 124 to
       151 ms at 50 and 200 samples. The fit takes the exact gradient, so
       it needs about 50 to 200 evaluations rather than 370.
   * - R15
     - For R3's pair (rho = -0.88, ln P spread 0.6) judged by Y at the 2 % and
       98 % budgets against the binomial error, the linear-leakage fault was
       caught with a power of 0.02 at 200 samples and 0.94 at 3000, and 0.99
       needed about 3800 samples a seed, far past the 50 to 200 that the
       requirements allow in CI.
     - high
     - Judge Y at the leakage-tail budget (P0 at the fit run's 2 % quantile
       of P, D0 open) with a standard error that combines both runs, which
       gave a power of 0.994 at 200 samples a seed. Pool the swap sentinel
       over every arc and LVF point. Sentinels read the CI runs.
     - ``pilot_skew/sentinels.py`` and the ``heldout`` stage judge both
       sentinels on every CI run; ``tests/test_sentinels.py`` and the
       sentinel tests of ``tests/test_heldout.py`` put each just either side
       of its threshold and hold the pooled asymmetry, the tail Y, its error
       and the count's tail probability to hand calculations.
       ``make sentinel-power`` (``doc/sentinels.json``, ``doc/bounds.rst``)
       measured the power at the CI counts with the split normal as the
       project's model: 0.918 (sky130hd) and 0.578 (sg13g2) against linear
       leakage, almost all of it from pairs of the widest state that cannot
       be fitted, and 0.012 and 0.006 against the swap, because the mismatch
       skew is small. The 0.994 above came from one simulated pair, whose
       fitted model this finding does not name; the split normal's skew
       factor takes up most of the linear fit's error in the leakage tail.
       The ``sigma_swap`` and ``linear_leakage`` faults of each
       configuration, run by ``signoff run`` in CI, catch the linear fault
       on CI's runs and not the swap.

       pending: ``sky130hd-tt:faults:sigma_swap``, ``sg13g2-tt:faults:sigma_swap``,
       ``pilot-skew:sentinel-power:linear_leakage``
   * - R16
     - The budget counted 32 core-minutes of mismatch runs but left out the
       held-out between points (41 core-minutes with them), the ``both``
       runs, the sentinels and the skewness fits. The listed items came to
       about 200 core-minutes against 100.
     - high
     - Give every stage a line in the budget, the fault builds' refits and
       each fault's clean-copy run included, and fix the counts only once
       the whole fits 100 core-minutes.
     - ``python -m pilot_skew.benchmark projection``, whose table with a line
       for every planned stage is in the README, and which fails when the
       total passes 100 core-minutes. CI prints its own duration.
   * - R17
     - The release profile needed committed LVF parameters of every cell from
       one run (500 mismatch samples a seed in the fit and held-out runs, 1000
       ``both`` and 1000 ``process`` samples), which the benchmark on source
       revision 623950b put at 21.8 core-hours. A run cut short left nothing,
       because only the compact parameters are committed.
     - high
     - Take LVF from the mismatch fit run alone. ``make lvf-release`` runs and
       fits one cell at a time and merges each finished cell into
       ``liberty/lvf/KIT_tt.json`` at once, skipping a cell that is already
       current, so the run resumes after a stop on any machine.
     - ``liberty/lvf/sky130hd_tt.json`` (then 400 samples a cell) and
       ``liberty/lvf/sg13g2_tt.json`` (250), which ``make lvf-release`` wrote
       one cell at a time in 7.66 core-hours, and were committed as cells
       landed. The sky130hd run was started again after a stop and skipped
       its four finished cells. The files were written again the same way
       on aa02cc7 (120 and 250 samples a cell).
       ``test_release_run_merges_skips_and_goes_on`` in ``tests/test_lvf.py``
       covers the merge, the skip and the renewal.
   * - R18
     - In a CI fit run of 50 samples the delay sigma at the smallest load ran
       from 0.35 ps (sky130 nand3_1 A rise at 10 ps) to 44.3 ps (xor2_1 B
       fall at 1.5 ns). A bound in ps set by the largest standard error would
       pass a sigma scaled by 171 at a fast slew.
     - high
     - Take every quantile error in units of the held-out sigma at its point,
       and add a pooled sigma-scale class for each arc edge.
     - ``pilot_skew/gates.py`` divides every quantile error by the held-out
       sigma at its point and pools the scale of each arc edge over its 13
       points and both sides. ``tests/test_gates.py`` and
       ``tests/test_heldout.py`` put cases just inside and outside each
       class's bound. The ``sigma_scaled`` fault, nand3_1's late delay sigma
       of the A arc written 1000 times too large, is caught in both kits by
       ``signoff run`` in CI. ``doc/bounds.rst`` gives the smallest sigma
       factor that the gates catch with power 0.99, from the bootstrap.
   * - R19
     - With nand3_1 committed, the doubled-length fault reruns nand3_1's
       nominal stage, whose A fall moves by about 21 %. A Liberty build that
       stopped on the stale entry would exit non-zero, and ``signoff`` counts
       a failed build as no catch.
     - high
     - Write a stale cell without LVF and name it in the build's output, and
       fail CI's clean build on any stale entry with a check of the project's
       own.
     - ``test_stale_entry_is_left_out_and_reported`` in ``tests/test_lvf.py``
       and ``make lvf-check`` in CI. The ``length_doubled`` fault is still caught in both kits
       on the main and the sample library by ``signoff run`` in CI.
   * - R20
     - A new mismatch factor, sample deck, k or quantile code moves every
       sigma and no nominal digit, because the nominal deck sets
       MC_MM_SWITCH=0. An entry keyed on count, seed and nominal values would
       be skipped by the release run and accepted by the build.
     - high
     - Store the SHA-256 of the mismatch model files that the sample deck
       reads, of the sample deck template and of the module that fits the
       sigmas (``pilot_skew/sigma.py``, which holds k), and compare them in
       both the skip rule and the stale check.
     - ``test_stale_entry_is_left_out_and_reported`` changes one stored
       nominal digit and each digest in turn (a model file's, one added or
       dropped, the deck's, the module's), and
       ``test_digests_travel_between_build_folders`` holds the digests of two
       build folders equal, both in ``tests/test_lvf.py``.
   * - R21
     - A committed mux2_1 late sigma twice too large passes CI, which samples
       only nand3_1 and xor2_1, and a release verdict that is only reported
       lets the library ship with it.
     - high
     - Each entry carries its release held-out verdict and error. The writer
       leaves out a cell whose verdict failed and lists an entry not yet
       judged.
     - ``test_verdict_decides_what_is_written`` in ``tests/test_lvf.py``.
       The held-out stage's judging functions (``judge_lvf``,
       ``judge_yield``, ``summarise`` and ``verdict`` in
       ``pilot_skew/heldout.py``) take the runs, counts and bounds as
       arguments, and the release held-out run must use them. An arc that
       CI's gate misses is recorded by ``make heldout-record`` in
       ``liberty/lvf/KIT_tt_misses.json`` and left out of the library.

       pending: ``pilot-skew:release``, and a ``pilot-skew:lvf:CELL`` row for
       every cell not yet judged
   * - R22
     - A sitting commits 4 of 14 cells, and a test that every cell carries
       ``ocv_sigma`` tables fails on the other ten, so cells could not land
       one at a time.
     - high
     - Accept a cell without LVF only when it has no entry and stands in
       ``signoff/pending`` as not built. A cell whose entry misses a gate is
       left out and listed with its error.
     - ``test_committed_library_carries_lvf_or_names_the_cell`` and
       ``test_missing_entry_wants_a_pending_row`` in ``tests/test_lvf.py``
   * - R23
     - At the between point 7_2.5 (the NLDM index's 8th slew and a load
       between its 3rd and 4th) the slew sigma of sky130 xor2_1 is 0.42 ps
       for B_X_A1 rise, while the 3 x 3 LVF template's neighbours run from
       0.14 ps (5_0) to 6.6 ps (5_5), so the bilinear look-up gives about
       four times the measured sigma. The held-out gate found the slew
       quantiles of three main-library arcs and one sample-library arc up to
       6.68 held-out sigmas off, against a bound of 3.50.
     - high
     - Leave the missed arcs out of the written library: ``make
       heldout-record`` writes them with their errors into
       ``liberty/lvf/KIT_tt_misses.json``, the Liberty writer leaves them
       out, and ``make lvf-check`` fails when the record goes stale or an arc
       lacks its row in ``signoff/pending``. The LVF template must gain slews
       between its middle and last one, which the mismatch runs must then
       measure.
     - The template study (``make lvf-study`` and ``make lvf-template``,
       ``doc/lvf_template.rst``) measured sky130hd at all 10 x 10 index
       points on ab33f32 and chose a 6 x 6 template, which brings the slew of
       xor2_1 A_X_B0 and B_X_A0 within the limits (worst 26 % and 43 %,
       against 485 % and 188 % on 3 x 3). The slew of five arcs meets them on
       no template of up to 6 x 6, because its sigma falls almost to zero
       along a diagonal valley of the index. ``tests/test_template_study.py``
       holds the interpolation, the limits, the choice and
       ``montecarlo.LVF_POSITIONS`` equal to the study's choice. ``make
       heldout`` in CI judges the 25 between points, and the record tests in
       ``tests/test_lvf.py`` and ``tests/test_heldout.py`` hold a missed arc
       out of the library. sg13g2's study is not whole, so it keeps 3 x 3.

       pending: ``pilot-skew:lvf-template`` and the ``pilot-skew:lvf`` rows
       of the arcs that the held-out gate misses
   * - R24
     - The ``sigma_swap`` patch edits ``pilot_skew/sigma.py``, whose digest
       every committed LVF entry carries, so in the fault's build every entry
       is stale, the main library has no LVF, and the only gate left is a
       sentinel with a measured power of 0.006 to 0.012. The same digest made
       a mended quantile tail cost a release rerun of 7.7 core-hours.
     - high
     - Entries store fitted parameters, and every build computes what it
       writes from them with the current code. Digests cover only what made
       the samples (model files, sample deck, the code that plans it, the
       ngspice version). Committed release held-out summaries judge every CI
       build.
     - The LVF file and the release Y file follow the rule.
       ``liberty/lvf/KIT_tt.json`` stores each column's nominal value and
       fitted split normal, and every Liberty build computes early and late
       from them (``lvf.arc_sigmas``). Both files digest the model files,
       ``decks/sample.sp.j2``, the planning parts of
       ``pilot_skew/montecarlo.py`` with the run's points
       (``montecarlo.plan_digest``) and the ngspice version.
       ``test_quantile_code_edit_leaves_the_entry_current`` and
       ``test_changed_sample_input_makes_the_entry_stale`` in
       ``tests/test_lvf.py``, and
       ``test_changed_yield_code_leaves_the_entry_current``,
       ``test_changed_file_makes_the_entry_stale`` and
       ``test_edit_outside_the_planning_parts_leaves_the_plan`` in
       ``tests/test_yields.py`` hold this.
       ``test_written_sigmas_match_a_second_computation`` compares the
       written sigmas with a root-finding on the split normal's CDF. The
       quantile's upper tail was mended in the same change
       (``tests/test_sigma.py``), which staled nothing. The
       ``sigma_swap`` build now writes both libraries with the patched
       sigmas. The release held-out summaries are step 11.

       pending: ``sky130hd-tt:faults:sigma_swap``, ``sg13g2-tt:faults:sigma_swap``
   * - R25
     - CI's Y bound is 0.506, set by a 50-sample mismatch pair. Swapping the
       split normal's left and right sigmas in its Y moves Y on the 5 x 5
       grid of CI's ``both`` fit runs (revision b3f7429) by a median of 0.27
       and at most 0.60 (sky130 nand3_1 C rise against A1_B0_C1) and 0.37
       (IHP), so the swap passes CI's gate almost everywhere, and twelve of
       fourteen cells have no Y outside the release report.
     - high
     - ``make yield-release`` commits every cell's four models with their
       covariance and the release held-out Y, and every CI build recomputes
       each model's Y and judges it against that held-out Y with a bound
       derived at the release counts. The swap is planted where only Y is
       evaluated, the split normal's Y by quadrants. CI's own Y class is
       derived per run.
     - ``make yield-gate`` in CI judges the 13 committed cells (bound 0.117,
       derived on source revision b472e15 before the gate first read the
       held-out Y), and ``doc/yield_bootstrap.json`` confirms the bound on
       nand3_1 of each kit (99th percentiles 0.087 and 0.081). With the
       committed evidence ``split_normal_swap`` fails 204 and 137 split
       normal pairs, the most skewed of each kit among them, and
       ``linear_leakage_release`` every pair model (``signoff run`` on source
       revision 4904502). CI's ``both`` run now has a Y bound of its own,
       0.251, and ``split_normal_swap_ci`` fails it by up to 0.645 on sky130
       nand3_1 C rise against A1_B0_C1. ``tests/test_yield_gate.py`` puts a
       case just inside and just past the bound and applies both patches to a
       copy.
   * - R26
     - At a between point the LVF gate takes the nominal from the NLDM
       look-up. For sg13g2 nand3_1 A_Y_B1C1 rise slew at 2.5_2.5 the table
       gives 39.28 ps and the nominal deck 38.58 ps, 1.65 held-out sigmas
       against a release bound near 1.47, so right sigmas would fail.
     - high
     - The release summary carries the nominal deck's value at each point,
       and the release LVF gate judges the held-out quantile's distance from
       it against k times the written sigma.
     - Step 11 of the order of work.

       pending: ``pilot-skew:release``
   * - R27
     - With the committed sg13g2 parameters the swap's largest error is 1.26
       held-out sigmas (mux2_1 A1_X_A01S1 rise slew at 9_0), so a release
       bound of 1.47 catches it with power about 0.33 at 250 samples a seed.
     - high
     - Each kit's release held-out count is set from the swap's power at its
       most skewed column, or the ``sigma_swap`` row stays with the measured
       power.
     - Step 11 of the order of work.

       pending: ``sg13g2-tt:faults:sigma_swap``
   * - R28
     - A clean clone of b3f7429 used 132 core-minutes, and each of the four
       ``signoff run`` calls plants every fault (71 to 82 s of wall time a
       run), while the plan added a fault and two gates with no budget line.
     - high
     - Plant the faults in the main variant of each kit only, because their
       commands judge both libraries. Every new gate and fault enters the
       projection before it lands, and what passes 100 core-minutes is named
       in ``pilot-skew:budget``.
     - ``signoff/KIT.toml`` includes ``signoff/KIT.faults$variant.toml``,
       which holds the faults for the main library and none for
       ``-D variant=_sample``. The projection has a line for the release Y
       gate (``tests/test_benchmark.py``), and CI prints its own CPU time.

       pending: ``pilot-skew:budget``
   * - R29
     - ``make lvf-release`` merges inv_1 into the tracked parameter file, the
       tree is then dirty, and a rule that wants a clean tree refuses buf_1.
       Two kits run side by side refuse each other.
     - medium
     - The rule ignores the result files that the part itself merges and
       requires every other tracked file to be clean, naming the ones that
       are not.
     - ``test_release_run_writes_the_next_cell_past_its_own_merged_file``
       and ``test_changed_source_file_stops_the_release_run`` in
       ``tests/test_yields.py``. The committed yield entries were written
       this way from clean clones of source revision 148ba36, the two kits
       side by side. ``make lvf-release`` follows the same rule
       (``test_release_run_writes_the_next_cell_past_its_own_merged_file``,
       ``test_changed_source_file_stops_the_release_run`` and
       ``test_source_changed_during_the_part_stops_the_next_cell`` in
       ``tests/test_lvf.py``), and the committed LVF entries were written so
       from a clean clone of source revision aa02cc7, the two kits side by
       side.
   * - R30
     - The models work in D / Dnom and ln(P / Pnom), and a yield file without
       its nominal values would make the query simulate on a fresh clone, or
       answer from ``build/`` after the ``length_doubled`` build for a budget
       21 % off without notice.
     - high
     - Each pair stores its nominal delay and leakage, and an entry whose
       nominal values differ from the nominal stage is stale.
     - ``test_commands_run_from_an_empty_folder_without_build_or_kits`` in
       ``tests/test_query.py``, and
       ``test_nominal_moved_past_the_tolerance_makes_the_entry_stale`` in
       ``tests/test_yields.py``.
   * - R31
     - The 10 x 10 sky130hd tables missed 5 % or 2 ps between grid points at
       slow slews and small loads (inv_1 A fall).
     - high
     - The index adds grid positions slew 8.5 and loads 1.5, 2.5 and 3.5.
     - ``make sweep``
