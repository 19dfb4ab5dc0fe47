# pilot-skew

pilot-skew characterises standard cells of the sky130 and IHP sg13g2 kits from the project's own ngspice runs and writes Liberty that OpenSTA and Yosys read. Its user is a reliability engineer who asks for the yield Y = P(D <= D0, P <= P0) of a cell, the probability that it meets a delay budget and a leakage budget together, rather than two separate sigmas.

This release characterises the nominal corner of the five named cells (nand3_1, nor2_1, a21oi_1, mux2_1 and xor2_1) and of inv_1 and buf_1 in both kits, maps a small design with each written library, and audits what each kit's statistical sections really vary. It runs the Monte Carlo of each cell in the kits' mismatch and process sections and in both at once, fits four joint models of delay and log leakage (the bivariate normal, the split normal and the linear and logarithmic skewness models) with their Y on a grid of budgets, and builds a quadratic response surface of the mismatch mode from a screened central composite rotatable design. The written libraries carry LVF `ocv_sigma` tables fitted to a release run of the mismatch Monte Carlo, one cell at a time. A second Monte Carlo run with another seed, which no fit reads, judges the LVF of both written libraries and the split normal's Y in CI. Two sentinel statistics on the same runs look for a swap of the split normal's sides and for leakage fitted linearly. Neither reaches the power asked of it at the CI counts, so both faults stand as rows in `signoff/pending`, as does every cell or arc without LVF.

A release run of the `both` mode gives you Y for every cell. Its four joint models and the held-out run's Y are committed in `yield/KIT_tt.json`, every CI build recomputes each model's Y from them and judges it against that held-out Y, and `pilot-skew yield` answers Y at a budget in ps and pW from them without a simulation.

## Set-up and use

You need the process kits under `$PDK_ROOT`, ngspice 45, OpenSTA (`sta`), Yosys and `signoff` on your PATH, GNU make and Python 3.11. Two commands do the rest on a fresh machine:

    make              # characterise every cell, write build/liberty/KIT_CORNER.lib, map the adder,
                      # run the Monte Carlo at release counts and fit it
    make ci           # the same with the Monte Carlo of the CI sample of cells at CI counts
    make lvf-release  # the release LVF fit of every cell, merged into liberty/lvf/ cell by cell
    make test         # the test suite (pytest)

Both create a virtual environment in `.venv` with the pinned packages of `requirements.txt` the first time. `PILOT_SKEW_WORKERS` sets the number of parallel ngspice runs (default: one a core).

| Command | Result |
|---|---|
| `make kit` | pruned sky130 device models in `build/models/`, and the variation audit in `build/KIT/audit.json` |
| `make nominal` | `build/KIT/tt/nominal.json` with every table, capacitance and leakage state |
| `make liberty` | `build/liberty/sky130hd_tt.lib` and `build/liberty/sg13g2_tt.lib` with LVF from `liberty/lvf/`, and the sample libraries `build/liberty/KIT_tt_sample.lib` where `make lvf` has run |
| `make lvf` | the LVF fit of the sampled cells' mismatch fit run in `build/KIT/tt/lvf/mismatch_run1.json` |
| `make lvf-release` | the mismatch fit run of every cell in `LVF_CELLS` (default every cell) at the release count, fitted and merged into `liberty/lvf/KIT_tt.json` cell by cell |
| `make lvf-check` | fails on a committed LVF entry that the build makes stale, and on a cell whose open LVF has no row in `signoff/pending` |
| `make heldout` | the held-out gates on CI's sampled cells, `build/KIT/tt/heldout/gates.json`; `make heldout-gate` runs them on what is built |
| `make heldout-record` | records each LVF arc that misses the gates in `liberty/lvf/KIT_tt_misses.json`, which the libraries then leave out |
| `make yield-release` | the `both` fit and held-out runs of every cell in `YIELD_CELLS` (default every cell) at 1000 samples a seed, fitted with the four models and merged into `yield/KIT_tt.json` cell by cell |
| `make yield-check` | fails on a committed yield entry that the build makes stale |
| `make yield-bounds` | the release Y gate's bound from the committed models and counts, `doc/yield_bounds.json` (never in CI) |
| `make yield-gate` | the release Y gate on every committed pair, and the stale check; `make yield-record` lists each pair model that misses in `yield/KIT_tt_misses.json` |
| `make yield-bootstrap` | the bootstrap that confirms the release Y bound, `doc/yield_bootstrap.json` (never in CI) |
| `make release-report` | `reports/KIT_tt_release.md` from the committed yield files, bound and corners |
| `make corners` | each cell at the kit's ss and ff corners against a process run of 200 samples, `corners/KIT_tt.json` |
| `pilot-skew yield` | Y of a cell at a delay and leakage budget from the committed models (see Release yield) |
| `make bounds` | the gates' bounds from the CI fit runs, `doc/bounds.json` (after `make ci`, never in CI) |
| `make bootstrap` | the bootstrap that confirms the bounds, `doc/bootstrap.json` (after `make bounds`, never in CI) |
| `make libraries` | writes the libraries again from what is built, without rerunning any stage |
| `make paths` | the 4-bit adder mapped and timed with each library, `build/KIT/paths/mapping.json` |
| `make mc` | the fit and held-out runs of every mode, one samples table a cell in `build/KIT/tt/mc/MODE_runSEED/CELL/` |
| `make fit` | the bivariate normal of every pair of the fit runs in `build/KIT/tt/fit/MODE_run1/CELL.json`, with error histograms beside it |
| `make rebuild REBUILD="nand3_1"` | reruns only the named cells, keeps the others of the last build, and writes the libraries again |
| `make samples` | copies the built main and sample libraries over the committed ones in `liberty/` |
| `make signoff` | `signoff run` for both kits, on the main and on the sample library |
| `make report` | `reports/nominal.md`, `reports/variation_audit.md` and the statistics of each kit in `reports/KIT_tt.md`, from the build and the last `signoff run` |

The stages are also subcommands of `python -m pilot_skew.cli` (`kit`, `nominal`, `mc`, `fit`, `rsm`, `lvf`, `lvf-release`, `lvf-check`, `liberty`, `heldout`, `paths`), each taking `--kit` once or more and `--cells`. `mc` also takes `--mode`, `--run-seed`, `--count` and `--between`, and `fit` takes `--mode`, `--run-seed` and `--model` (one joint model alone, for a fault's build). `python -m pilot_skew.benchmark` with `threads`, `parse`, `mc`, `stages` or `projection` repeats the timing figures below.

## Kits and cells

| Kit | Library | Corner | Device models |
|---|---|---|---|
| sky130hd | sky130_fd_sc_hd | tt, 25 C, 1.8 V | `libs.tech/combined/sky130.lib.spice`, pruned to nfet_01v8 and pfet_01v8_hvt |
| sg13g2 | sg13g2_stdcell | typical, 25 C, 1.2 V | `libs.tech/ngspice/models/cornerMOSlv.lib` with the kit's `.spiceinit` |

Each cell is read from the kit's own SPICE netlist. Its pins, its logic function (by switch-level evaluation of the transistors) and its arcs all come from that netlist. Every sensitising side state, found by the Boolean difference, becomes its own timing arc with `when` and `sdf_cond`. a21oi_1 B1 therefore has three arcs, mux2_1 S has two of opposite sense, and xor2_1 has a positive and a negative arc from each input. The device models are the ones that `signoff` simulates with.

Both profiles characterise all seven cells of both kits at the nominal corner. The CI profile (`make ci`) runs the Monte Carlo on nand3_1 and xor2_1 of each kit only, and the release profile (`make`) runs it on every cell (see Budget).

## Measurement

The input is a straight ramp whose 20 to 80 % time is the index slew. Delay runs from 50 % of the input to 50 % of the output, and slew from 20 % to 80 % of the output. The load is an ideal capacitor. Each arc is one deck that runs every index point and both edges in a `.control` loop, changing the load with `alter`. Each edge is a transient of its own that starts from the DC operating point of the input state before it, so the internal node of a transistor stack starts at its leakage level and not where a recent edge left it. The Monte Carlo decks measure their edges the same way. The transient's largest step follows the expected output edge of each point, because a buffer's output stays sharp under a slow input ramp. With a step tied to the ramp, `signoff run signoff/sky130hd.toml` found sky130 buf_1's fall slew 14 % off at a 733 ps input slew.

The index starts from a geometric grid over each kit's range, 10 slews by 10 loads. The LVF template and the Monte Carlo points are named by their positions on this grid, and grid position 8.5 is the geometric middle of grid points 8 and 9. The NLDM index adds grid points where the sweep between points needs them:

| Kit | Slew | Load | Added grid positions | Index |
|---|---|---|---|---|
| sky130hd | 10 ps to 1.5 ns | 0.5 fF to 260 fF | slew 8.5 (1.136 ns), loads 1.5, 2.5 and 3.5 (1.42, 2.84 and 5.69 fF) | 11 x 13 |
| sg13g2 | 18.6 ps to 2.5 ns | 1 fF to 300 fF | none | 10 x 10 |

`make sweep`, which `make ci` runs, simulates every arc at the geometric middle of every index interval of each axis, with the other axis both on and between its points, 382 points an arc for sky130hd and 261 for sg13g2. Each delay and slew table of both written libraries is interpolated there bilinearly, as OpenSTA does, and any value more than 5 % or 2 ps (whichever is larger) from ngspice fails the step. The added sky130hd points lie where the fall delay of inv_1, nor2_1 B and a21oi_1 B1 bends in both axes, because the output switches before a slow input ramp reaches half the supply and the delay is a small difference of two large times. The sweep of the `make ci` build on source revision 0e8edd5 puts every sky130hd table within 0.71 of the bound (the fall delay of nor2_1 B and a21oi_1 B1 at grid point 7.5_1.75, -1.46 ps against 40.75 ps, -3.6 %) and every sg13g2 table within 0.51 (inv_1 A rise delay at 8.5_6.5, -19.4 ps against 763.7 ps, -2.5 %). On the same build, `signoff run` found no table of either kit more than 2.21 % from its own ngspice runs on and between grid points (sky130hd nor2_1 B fall delay between points, 7.62 ps). `reports/nominal.md` gives the worst point of each cell.

Leakage is the power of every source (supplies and inputs) at an operating point of each input state, with gmin at 1e-17 S in that operating point only, and abstol at 1e-19 A for sky130 and 1e-15 A for IHP. At ngspice's default gmin the sky130 nand3_1 would show the gmin current (a few pA) rather than its 33 fA. With an abstol of 1e-19 A Newton failed on some IHP mismatch draws of nand3_1 in states with the stack partly off, and ngspice fell back to the end of a short transient in which the inputs sat at 0 V, which gave up to 2400 times the leakage. At 1e-15 A every such draw of the CI runs on source revision 623950b converges, and the values that had converged before moved by at most 4.4e-6 of their value (mismatch fit run of IHP nand3_1). Any job whose log says "Transient op started" now fails. Internal energy is the supply energy of an edge less leakage and, on a rising output, the load's CV2. Pin capacitance is the input charge over the swing at the grid's middle slew and the smallest load.

## Monte Carlo

A Monte Carlo sample is one deck with `.option seed=S`, where S = 1 000 000 x run seed + sample index. The fit run has run seed 1 and the held-out run run seed 2, and a run of a million samples or more is refused, so no two runs share a sample. The deck first runs the operating point of every input state with the leakage options of the nominal stage, and then restores the transient tolerances and runs one transient for every arc, point and edge of the cell, changing the inputs and the load with `alter`. The draw is made once when ngspice reads the deck, so every arc, point and state of a sample sees the same devices. `tests/test_montecarlo.py` holds a sample deck equal, to every printed digit, to the nominal stage's arc and leakage decks with the same seed, in the nominal and the mismatch modes of both kits.

The transient step at each point is the nominal decks' step. A sample's transient ends at 1.5 times the time that the nominal output took to pass its far slew threshold, plus 20 ps, but never later than the nominal deck ends and never before 100 steps have passed. ngspice takes its largest step from a fiftieth and its first step from a thousandth of a shorter transient, which is why the values stay identical only with that floor. A sample whose output has not crossed when its transient ends fails, like any other failed measure. `python -m pilot_skew.benchmark stop` runs mismatch decks of the CI sample with the nominal deck's length and with the sample's, alternating, and on source revision 9b70205 the shorter transients made a deck 1.26 (sky130 nand3_1), 1.56 (sky130 xor2_1), 1.25 (IHP nand3_1) and 1.45 (IHP xor2_1) times cheaper, with every value identical.

| Mode | Models | Points |
|---|---|---|
| `mismatch` | sky130 `tt_mm` (pruned), IHP `mos_tt_mismatch` | the LVF template's points on the grid (36 in sky130hd, 9 in sg13g2); the held-out run adds the points between them (25 and 4) |
| `process` | sky130 `mc` (pruned), IHP `mos_tt_stat` | the reference point (the grid's middle slew and middle load) |
| `both` | sky130 `mc` with MC_MM_SWITCH=1 (pruned), IHP `mos_tt_stat` parameters with the mismatch subcircuits, composed by the `kit` stage | the reference point |

The kit ships no section with both at once. The `kit` stage composes it from the kit's own files as the table gives, and `tests/test_audit.py` shows for each kit, under two seeds, that the `both` models move exactly the parameters that the two sections move alone. The pruned sky130 sections with process variation also read the kit's legacy `parameters/critical.spice` and `parameters/montecarlo.spice`, because their draws come ahead of the transistors' own, and without them a seed gives other devices than the kit's section.

Each cell, mode and run seed gives one samples table, `samples.csv`, with one row a sample and its seed, and a manifest `samples.json` that holds the points, the nominal deck's values and the table's SHA-256. A table that differs from its digest, has other seeds or fewer rows, or holds a value that is not a finite number is refused. A failed sample fails its cell: the table is not written, the manifest lists every failed seed with its error, and the stage exits with an error once every cell has run. A sample is never dropped or given a default.

## Joint model and yield

For every arc edge and leakage state of a cell the `fit` stage fits the pair (D, y) of the fit run, where D is the delay at the reference point divided by the nominal delay and y = ln P, with P the state's leakage divided by its nominal leakage. The nominal values come from a deck of the same kind without variation, run by the `mc` stage. A reference point with a non-positive nominal delay is an error.

The stage fits four models of (D, y) to every pair. They follow "Estimation of Joint Probability Density Function of Delay and Leakage Power with Variable Skewness" (section 2, model 1 of each kind).

| Model | Density | Parameters |
|---|---|---|
| bivariate normal | normal in D and y | mu_d, sigma_d, mu_y, sigma_y, rho |
| split normal | the bivariate normal kernel with sigma / gamma below each mode and sigma x gamma above it | mu_d, sigma_d, gamma_d, mu_y, sigma_y, gamma_y, rho |
| linear skewness | split normal whose factor of D is a_d P + b_d and whose factor of y is a_y D + b_y | mu_d, sigma_d, mu_y, sigma_y, rho, a_d, b_d, a_y, b_y |
| logarithmic skewness | split normal whose factor of D is a_d ln P + b_d and whose factor of y is a_y ln D + b_y | as linear skewness |

Every factor is clamped between 0.2 and 5, and at D <= 0, where ln D has no value, the logarithmic model's factor of y takes the limit that it approaches as D falls to 0. The split normal is normalised in closed form over its four quadrants, and its Y is the sum of bivariate normal CDFs over the quadrants. In the two skewness models the factor of y moves with D and the factor of D with y, so the kernel at a fixed y is not normal in D. Their normalisation, its gradient and Y are integrated over both D and y by composite Gauss-Legendre quadrature with 8 nodes a panel. The panels are split at the modes, at the points where a factor meets the clamp, at each budget, and at distances from each mode that double from the smallest one-sided sigma that the clamped factors allow, out to 8 times the largest one.

lmfit fits each model by maximum likelihood, started from the sample moments with every factor at 1. The bivariate normal is fitted by Powell's method with standard errors from numdifftools' Hessian. The other three are fitted by L-BFGS-B with the exact gradient of -2 ln L, in parameters scaled by the samples' means and sigmas. Their standard errors come from the inverse Fisher information of the fitted model, integrated on the same grid, because the likelihood has a kink along each mode when rho is not 0 and at each sample whose factor meets the clamp, and a Hessian from the samples alone is not reliable there. For the same reason the optimum can sit on a kink with a gradient that is not 0, so a fit counts as converged when a scoring step (tried at full length and at halves down to an eighth) lowers -2 ln L by no more than 0.01. L-BFGS-B is restarted from a step that gains more, at most three times. A fit that does not converge, ends on a bound (a split normal factor at 0.2 or 5) or has a singular information matrix fails its pair. It is listed with its reason in the fit file, in the stage's output and in the statistics report, and it is never given a default. A cell fails only on a missing or garbled samples table.

For each pair and model the stage writes R2, RMSE and SSE of the fitted density against the two-dimensional histogram density of the samples (ceil(n^(1/3)) equal bins on each axis over the samples' range, every bin scored, empty ones included), and Y = P(D <= D0, P <= P0) on a 5 x 5 grid of D0 and P0 at the 10, 25, 50, 75 and 90 % quantiles of the fit samples, beside the fraction of fit samples that meet each budget. One PNG a pair overlays the histograms of the per-bin errors of the four models. No fit reads a held-out sample. `reports/KIT_tt.md` gives, for each cell, mode and run, the mean, sigma and skewness of each arc's delay and of each state's ln P, the correlation of each pair, what the audit found varied, and each model's median and worst figures of merit with its ratios against the bivariate normal. The paper's improvement ratios are printed beside the project's own and are never required.

In the CI runs on source revisions 85d1b47 and 5008722, which gave the same figures (`reports/sky130hd_tt.md` and `reports/sg13g2_tt.md`, 80 pairs a run), the median R2 of each model was:

| Kit, mode | Bivariate normal | Split normal | Linear skewness | Logarithmic skewness |
|---|---|---|---|---|
| sky130hd, mismatch (50 samples) | 0.680 | 0.771 | 0.750 | 0.744 |
| sky130hd, both (200 samples) | 0.912 | 0.925 | 0.929 | 0.930 |
| sg13g2, mismatch (50 samples) | 0.661 | 0.720 | 0.715 | 0.715 |
| sg13g2, both (200 samples) | 0.883 | 0.920 | 0.920 | 0.913 |

Pair by pair, logarithmic skewness lowered the RMSE against the bivariate normal by a median of 7.3 to 17.5 % and the SSE by 14.1 to 31.9 % over the four runs, where the paper gives 14.6 % and 26.2 %. The paper's R2 ratios of 23.3 and 38.5 cannot occur here, because R2 is at most 1 and the bivariate normal's median R2 is above 0.66. The largest |Y - sample Y| of a run over every pair and budget fell from 0.125 to 0.071 in the IHP `both` run and stayed near 0.15 in the sky130 mismatch run. One fit of the four runs did not converge (sky130 xor2_1 B_X_A1 fall against A0_B1, logarithmic skewness, whose Fisher information was singular), and it stands in `signoff/pending`.

Fits of 2000 samples drawn from each known model (`tests/test_fit.py`, seed 31) put 7 of the 25 parameters more than one standard error from the truth, about the third that correct errors give, and none beyond 1.3. The test lists those seven, and any other parameter past one standard error, or any past four, fails it.

## Response surface

The `rsm` stage is the cheaper peer of the Monte Carlo, after "Accurate Leakage/Delay Estimation for FinFET Standard Cells under PVT Variations using the Response Surface Methodology" (sections 3 and 4). The kit stage writes a second copy of each kit's mismatch models in which every random draw is a subcircuit parameter z with a default of 0:

| Kit | Draw in the kit | Variables |
|---|---|---|
| sky130 | `AGAUSS(0,1.0,1)` in each device's Vth0 term | `zvth`, one an instance |
| IHP | `agauss` in w, l, delvto and factuo | `zw`, `zl`, `zvt` and `zu`, four an instance |

Both kits draw a standard normal times the draw's sigma, so z = 1 is exactly one sigma. A deck sets z on each device instance of the cell. With every z at 0 the copy gives the nominal deck's values to every printed digit, which the stage checks on each cell's centre run. At z = 1 only the probed parameter moves, by 0.945 (sky130 nand3_1 X1 delvto) and 0.997 (IHP XN1 delvto) of the sigma that the audit measured over 16 seeds (`tests/test_surface.py`, which allows 1 plus or minus three standard errors of that sigma).

Only draws that the audit found varying in the cell become variables. The stage runs the nominal deck and screens each of the T variables at -1 and +1 with the others at 0 (2T + 1 decks at the reference point). It then chooses the t = min(6, T) variables whose shares of linear variance, summed over every response, are largest. The responses are every arc edge's D and every state's y. The stage runs a CCRD of 2t + 2^t + 1 runs with alpha = 2^(t/4) from pyDOE's `ccdesign`, and fits a quadratic in the chosen variables to every response by least squares. The other variables enter linearly with their screening slopes. The surface at 100 000 draws of z (seed 1) is compared with the Monte Carlo fit run of the same mode by mean, sigma, skewness, the 1, 50 and 99 % quantiles, the Kolmogorov-Smirnov distance and Y on the fit run's budget grid. A failed deck or a garbled result fails the cell.

CI runs nand3_1 of each kit in the mismatch mode, and `make` every cell. In the CI run on source revision 5008722 (`reports/KIT_tt.md`):

| Kit | Variables | Chosen | Decks | Monte Carlo samples | KS distance | Largest \|dY\| |
|---|---|---|---|---|---|---|
| sky130hd | 6 | all 6 delvto | 91 | 50 | 0.104 to 0.175 | 0.194 |
| sg13g2 | 24 | the 6 delvto | 127 | 50 | 0.069 to 0.132 | 0.181 |

At 50 samples the KS distance that one sample set reaches by chance 5 % of the time is about 0.19, and the samples' own Y has a binomial error up to 0.07, so these figures mostly show the Monte Carlo run's noise. In IHP the rise delays keep 57 to 59 % of their variance in the unchosen variables, which the surface carries only linearly. The process draws have no explicit variables yet (sky130's lint and wint of every transistor, IHP's 32 process parameters), so the `both` mode has no surface, and it stands in `signoff/pending`.

## LVF

Every written library carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` in each timing group whose arc has LVF, each once with `sigma_type : "early"` and once with `"late"`, on an LVF template whose slews and loads are grid points and so a subset of the NLDM index (`lvf_6x6` in sky130hd, `lvf_3x3` in sg13g2, see LVF template). OpenSTA applies a sigma as the nominal table value plus or minus k sigma, with k its `sta_pocv_quantile`. The tables are written for k = 3, which the library's header comment states with the run that made them:

    sigma_early = (nominal - q(Phi(-3))) / 3
    sigma_late  = (q(Phi(3)) - nominal) / 3

Here nominal is the nominal stage's table value at the point, and q is the quantile function of a split normal (sigma left below the mode, sigma right above it) fitted to the delay or the slew of that arc edge and point in the mismatch Monte Carlo fit run (run seed 1). OpenSTA's k-sigma bound then lands on the fitted distribution's own 3-sigma quantiles, whatever its skew, and a skewed arc gets different early and late sigmas. Only the mismatch mode feeds LVF, because LVF describes on-chip random variation and the global part belongs to corners. Set `sta_pocv_mode` and `sta_pocv_quantile` before `read_liberty`, because OpenSTA 3.1 aborts when the mode changes after a timing update.

The split normal is fitted by maximum likelihood. For a trial mode the best left and right sigmas follow in closed form from the summed squared offsets below and above it, so the fit searches the mode alone (`pilot_skew/sigma.py`). The search descends from the median within the sample quantiles that a skewness factor gamma = sqrt(right / left) between 0.2 and 5 allows, the clamp of the joint models. At 50 samples the likelihood's largest value often lies on the outermost sample, where one sigma is zero, and that half normal is no fit of the data. A column whose likelihood still rises at the end of that range, whose gamma lies outside the clamp, or whose sigma about the nominal is not positive fails, and its whole arc is written without LVF. Such arcs stand in `signoff/pending` by name with the reason, and they are never given a default.

### LVF template

OpenSTA interpolates a sigma table linearly between its points, so the template must hold enough points that the interpolated sigma stays near the one measured between them. The template study (`make lvf-study`, then `make lvf-template`, outside CI) runs 100 mismatch samples of the fit run at every point of the 10 x 10 grid for the cells whose sigma bends most, fits each column, and tries every template of up to 6 x 6 grid points that keeps both ends of both axes. It takes the smallest template whose early and late sigma stays within 30 % of the measured one at 95 % of the other points and within 50 % at all of them, for the delay and the slew of every arc that some template can meet. `doc/lvf_template.rst` gives its table and `doc/lvf_template.json` each column's fitted parameters at every point. The chosen positions are set in `montecarlo.LVF_POSITIONS`, and a test holds them equal to the study's choice.

The study of sky130hd (nand3_1 and xor2_1, source revision ab33f32, 0.4 hours on eight cores) chose 6 x 6 points, slew positions 0, 5, 6, 7, 8 and 9 and load positions 0, 2, 3, 4, 5 and 9. The delay of every arc needs no more than the old 3 x 3 template (worst error 44 %), but the slew of xor2_1 A_X_B0 and B_X_A0 does (485 % and 188 % on 3 x 3, 26 % and 43 % on the chosen one). The slew of the other five arcs meets the limits on no template of up to 6 x 6. Its sigma falls almost to zero along a diagonal valley of the grid, where the output slew passes from following the input ramp to following the load, and no rectilinear grid of six points an axis follows that valley. The study's own relative standard error of a sigma at 100 samples is about 12 %. sg13g2 keeps the 3 x 3 template of the first, middle and last slew and load until its study (mux2_1 and xor2_1, about 19 core-hours) is whole, and `pilot-skew:lvf-template` stands in `signoff/pending` until then. The held-out mismatch runs measure the middle of every square of four neighbouring template points, 25 points in sky130hd and 4 in sg13g2.

### Committed parameters

The main library takes its sigmas from `liberty/lvf/KIT_tt.json`, which `make lvf-release` writes. It runs the mismatch fit run of one cell at the release count, fits it, and merges the cell into the file before it starts the next, so a stop loses only the cell in progress. For every arc, edge and LVF point an entry holds the nominal delay and slew it was fitted about and the fitted split normal (mode, left and right sigma). It holds no early or late sigma and no k. Every Liberty build, CI's included, computes early and late from the stored parameters with the current quantile code and k, so a change of `pilot_skew/sigma.py`, of k or of the Liberty writer reaches every library and every gate at once. A column whose computed sigma is not positive takes its arc out of the library with a note, and the build goes on.

For every cell an entry holds the count, the run seed, the source revision, the CPU time of the run, the release held-out verdict (null until the release held-out run judges it) and the SHA-256 of what made the samples:

| Digest | Of |
|---|---|
| `models` | every mismatch model file that the sample deck reads, from the `.lib` line through each `.include` and sectioned `.lib` in the section used, each with its included paths cut to file names so that a clean clone's copies digest alike |
| `deck` | `decks/sample.sp.j2` |
| `plan` | the parts of `pilot_skew/montecarlo.py` that plan a sample deck's points and transients (`montecarlo.PLAN_PARTS`, read from the source) and the LVF template's points |
| `ngspice` | the version line of `ngspice -v` |

The fitting code is named by the entry's source revision and is not digested. A sky130 entry also goes stale on a change to any section of the pruned library file, not only to the `tt_mm` section that the deck reads. The samples' own manifest carries the plan digest that made them, and an entry is refused when it differs from the build's. `make lvf-release` writes only from a work tree whose tracked files, other than the kits' `liberty/lvf/KIT_tt.json`, have no uncommitted changes, and it stops with the changed files named otherwise. It checks again before each cell, so the source revision of every entry names the code that made it. A cell already in the file with the same count, run seed, nominal values and digests is skipped, so you can stop the run and start it again with the same command on any machine. `make lvf-release KITS=sg13g2 LVF_CELLS="mux2_1"` renews one cell, and the nominal stage still runs every cell of the kit.

Every Liberty build compares each entry with the build's own nominal tables and files. A cell whose stored nominal values or digests differ is stale. It is written without LVF and named in the build's output, so that a fault's build that reruns a cell's nominal stage still yields a library to judge. `make lvf-check` fails on any stale entry, naming the cell and the command that renews it, and CI runs it on its clean build. A cell with no entry, a cell whose verdict failed and an arc whose fit failed are written without LVF. Each of these, and every entry not yet judged, must stand in `signoff/pending` as `pilot-skew:lvf:CELL`, and `make lvf-check` also fails when such a row is missing or stands for a cell that is written and judged.

### Sample library

CI reruns the mismatch fit run of its sampled cells (nand3_1 and xor2_1 of each kit, 50 samples) and fits them afresh (`make lvf`). `build/liberty/KIT_tt_sample.lib` then holds every cell of the kit, the sampled ones with LVF from that fit and the others from the committed file, because Yosys cannot map a design onto two cells. `signoff run signoff/KIT.toml -D variant=_sample` judges it with the main library's limits, and `make paths` maps the adder with it. The committed `liberty/KIT_tt_sample.lib` is CI's output, which `[[rebuilt]]` holds equal to the fresh build.

### Release run

The committed files come from `make lvf-release`, run from a clean clone of source revision aa02cc7 on this eight-core machine with one thread a ngspice run, the two kits side by side beside CI's Monte Carlo runs. sky130hd took 120 samples a cell on its 6 x 6 template and sg13g2 250 on its 3 x 3 one. Side by side on one loaded machine, a sky130hd mismatch deck on the 6 x 6 template cost 3.8 (nand3_1) and 4.0 (xor2_1) times one on the old 3 x 3 template, so the 400 samples of the earlier sky130hd run would have cost about 12 core-hours alone. The count of 120 keeps the two kits near eight core-hours. Its sigma carries a relative standard error of about 11 % (the template study measured 12 % at 100 samples), so a late over early ratio between 0.8 and 1.25 at one point is within the noise of one fit.

| Kit | Cell | Samples | Arcs with LVF | CPU minutes | Late delay sigma at the middle point (ps) | Late over early there |
|---|---|---|---|---|---|---|
| sky130hd | inv_1 | 120 | 0 of 1 | 4.7 | none | none |
| sky130hd | buf_1 | 120 | no entry | not recorded | none | none |
| sky130hd | nand3_1 | 120 | 3 of 3 | 27.0 | 3.17 to 8.18 | 0.72 to 1.62 |
| sky130hd | nor2_1 | 120 | 2 of 2 | 12.7 | 4.77 to 5.86 | 0.83 to 1.05 |
| sky130hd | a21oi_1 | 120 | 5 of 5 | 44.7 | 5.06 to 7.09 | 0.85 to 1.65 |
| sky130hd | mux2_1 | 120 | 6 of 6 | 90.3 | 7.27 to 11.89 | 0.95 to 1.41 |
| sky130hd | xor2_1 | 120 | 4 of 4 | 47.7 | 4.54 to 8.18 | 1.05 to 1.33 |
| sg13g2 | inv_1 | 250 | 1 of 1 | 5.5 | 3.34 to 5.41 | 0.95 to 1.05 |
| sg13g2 | buf_1 | 250 | 1 of 1 | 8.2 | 3.94 to 6.52 | 1.05 to 1.14 |
| sg13g2 | nand3_1 | 250 | 3 of 3 | 35.0 | 3.30 to 6.63 | 0.87 to 1.16 |
| sg13g2 | nor2_1 | 250 | 2 of 2 | 17.5 | 3.36 to 5.51 | 0.83 to 1.11 |
| sg13g2 | a21oi_1 | 250 | 5 of 5 | 56.7 | 2.92 to 5.87 | 0.78 to 1.06 |
| sg13g2 | mux2_1 | 250 | 6 of 6 | 126.7 | 3.41 to 6.48 | 0.73 to 1.25 |
| sg13g2 | xor2_1 | 250 | 4 of 4 | 66.5 | 3.49 to 7.40 | 0.72 to 1.20 |

The cells' own CPU times add up to 9.05 core-hours (3.78 for sky130hd without the failed buf_1, and 5.27 for sg13g2), with the two kits and CI's Monte Carlo runs of the same build sharing the eight cores, so these figures are high. The sg13g2 entries ran the same seeds at the same points as the earlier run, and the written sg13g2 libraries differ from the earlier ones only in the comment line that names the revision. At 120 samples the sky130hd late over early ratio spreads wider than at 400 (0.72 to 1.62 for nand3_1, against 0.91 to 1.21), which is the sampling error of the smaller count.

Two sky130hd cells have no LVF. The fall slew of inv_1 at the slowest input slew and the smallest load (9_0) has no split normal fit, as in the earlier run at 400 samples, because its skewness lies past what any split normal reaches. buf_1 has no entry, because 112 of its 120 samples failed. Each failed at the rising input of the point 8_0 (0.86 ns, 0.5 fF), a point that the 6 x 6 template added, with ngspice's "Timestep too small" exactly at the end of the sample's shortened transient (1.3109 ns), before the input ramp ends. The nominal deck, whose transient runs to its full length, measures the point, and no failed sample is dropped or defaulted. Both cells stand in `signoff/pending`. No entry has a release held-out verdict yet, because that run is part of the held-out stage, so every cell also stands in `signoff/pending` as not yet judged.

## Held-out gates

The `heldout` stage judges CI's sampled cells (nand3_1 and xor2_1 of each kit) against the held-out runs, which no fit reads: the mismatch run with run seed 2 (50 samples at the LVF template's points and the middle of every square of four neighbouring ones, 36 and 25 points in sky130hd and 9 and 4 in sg13g2) and the `both` run with run seed 2 (200 samples at the reference point). `make ci` runs it, and CI fails when any value passes its bound. Each class has one absolute bound:

| Class | Value judged | Bound |
|---|---|---|
| delay quantile, slew quantile | (nominal + k sigma - sample quantile at Phi(k)) / held-out sigma, for each library, arc edge, point and k = -2, -1, 1 and 2, with the late sigma for k > 0 and the early one for k < 0, both looked up bilinearly in the written tables as OpenSTA does | 3.389 and 3.620 held-out sigmas |
| delay scale, slew scale | ln of the sum of sign(k) (implied quantile - nominal) / held-out sigma over the points and 4 levels of an arc edge, over the same sum of the held-out quantiles | 0.842 and 0.842 |
| Y of the `both` run, Y of the mismatch run | Y of the split normal fitted to the fit run, less the fraction of held-out samples within both budgets, on the 5 x 5 budget grid of every pair of the run | 0.256 and 0.515 |

The split normal is the project's joint model, whose Y the statistics report gives you. It was chosen from the fit runs before any gate read a held-out run: its Y is in closed form, it converged on all 320 pairs of the four CI fit runs, and it refits several times faster than the two skewness models, which the bootstrap needs. The other three models are reported beside it as scores.

`make bounds` derives the bounds from the CI fit runs and the committed release LVF file into `doc/bounds.json`. It reads no held-out sample. The file was first derived on source revision 2bb9fe1 and committed in ead4e94, before the gate first read a held-out run, and again on d55360f, once the Y class was split into one class a run, because the `both` run at 200 samples and the mismatch run at 50 are different evidence. It was derived a third time on source revision 66c3965 and committed in f4f2ebf, after sky130hd's LVF template grew to 6 x 6 and its release count fell to 120, and before any gate read a held-out run of the new points. The sky130hd mismatch runs now judge 61 points, so a CI run makes 24,688 comparisons, and each bound is the largest standard error of its class at the CI counts times 5.489, the normal quantile that holds their family-wise false-alarm rate at 1e-3. The largest errors did not change much (0.617 against 0.591 held-out sigmas for the delay quantile), and every one still lies in the sample library, whose fits have 50 samples. `doc/bounds.rst` gives the derivation, the bootstrap that confirmed the earlier bounds (`make bootstrap`, not run again on the new ones) and what each bound can catch. At these counts the LVF gates catch a sigma of one arc edge only when it is off by a factor of about 2.5 to 3 or more, or about 0.3 or less, and the Y gates a shift of Y of 0.29 to 0.35 (`both` run) and 0.58 to 0.73 (mismatch run) at the median budget, with power 0.99, figures from the bootstrap of the earlier bounds, so CI's gates catch gross errors only. The stage refuses to judge runs or a release file whose counts differ from those of the bounds.

The CI profile's runs of a clean clone of 0e8edd5, on the 11 x 13 sky130hd index and with the missed arcs below left out, gave this worst value of each class (`reports/KIT_tt.md` gives where each lies):

| Kit | Delay quantile | Slew quantile | Delay scale | Slew scale | Y, `both` run | Y, mismatch run |
|---|---|---|---|---|---|---|
| sky130hd | -1.52 | +3.26 | 0.22 | -0.21 | +0.127 | -0.244 |
| sg13g2 | -2.15 | 3.11 | 0.45 | 0.37 | -0.110 | +0.236 |

On the 3 x 3 template, on source revision ead4e94, the gate missed four LVF arcs of sky130hd xor2_1, all at the between point 7_2.5 and all in the slew, where the bilinear look-up gave about four times the measured slew sigma. That led to the template study (see LVF template). On the 6 x 6 template the gate's first run, on f4f2ebf, missed three arcs, again all in the slew and next to the valley of the slew sigma that no template of up to 6 x 6 points follows: nand3_1 B_Y_A1C1 (rise, -4.46 held-out sigmas at 7.5_4.5) and xor2_1 B_X_A1 (rise, -4.27 at 7.5_2.5) in the main library, and xor2_1 A_X_B1 (rise, -3.72 at 8.5_3.5) in the sample library. The xor2_1 arcs A_X_B1 and B_X_A0 of the main library, which missed before, pass. A table is written out of the library rather than given a wider bound. `make heldout-record` wrote these arcs with their errors into `liberty/lvf/sky130hd_tt_misses.json`, and every Liberty build leaves a recorded arc out of the library it missed in. `make lvf-check` fails when an arc's record no longer matches the fit it judged (other digests or another count) or when the arc has no row in `signoff/pending`. After a recording, run `make libraries` and `make samples` to renew the committed libraries.

Each configuration also plants the fault `sigma_scaled` (`tests/faults/sigma_scaled.patch`), in which the Liberty writer multiplies nand3_1's late delay sigma of the A arc's falling output by 1000. Its build only writes the libraries again (`make libraries`), and `make heldout-gate` must then fail on that arc.

### Sentinels

The stage ends with two sentinels, which fail it like a miss at a false alarm of 1e-3:

| Sentinel | Value judged | Fails at |
|---|---|---|
| swap | (late - early) times the held-out quantile asymmetry (q(Phi(1)) - median) - (median - q(Phi(-1))), both in held-out sigmas, summed over every LVF grid point of the sampled cells in both libraries and every delay of the `both` fit runs, over its spread in 1000 resamples of the held-out rows | z below -3.090 |
| linear leakage | the split normal's Y of the state with the widest ln P sigma at P0 = the fit run's 2 % quantile of P with D0 open, against the count of held-out samples below P0, by the count's two-sided tail probability under a binomial whose Y spreads by the fit error | probability below 1e-3, or a pair of the state without a split normal fit |

`make sentinel-power` measures both by simulation from the fitted models at the CI counts, 1000 replicates a kit (`doc/sentinels.json`, drawn on source revision 9a62e6a), and `doc/bounds.rst` gives the method. Neither false alarm passed 0.001. Against the faults the power falls short of 0.99:

| Fault | Patch | sky130hd | sg13g2 |
|---|---|---|---|
| `sigma_swap` | the split normal's quantile function takes each side's sigma from the other | 0.012 | 0.006 |
| `linear_leakage` | the joint models take P on their leakage axis where ln P was meant | 0.918 | 0.578 |

The mismatch skew of both kits is small, so the swap moves a written 1-sigma quantile by only 0.12 to 0.17 held-out sigmas on average, and about 58 and 82 times every CI count would be needed. The split normal's skew factor takes up most of the linear fit's error in the leakage tail, and the linear fault is caught almost only where P is too skewed for the factor's clamp and a pair of the state cannot be fitted. Both faults are `[[fault]]` entries of each configuration. `sigma_swap` rebuilds the sample library's LVF from the samples already built (`make lvf-fits`), and `linear_leakage` refits the split normal of the `both` fit run, which the sentinel reads, without its error histograms (`make yield-fits`). `make heldout-gate` must then print the sentinel's FAIL line. On CI's runs `linear_leakage` is caught in both kits, because 3 of the 6 pairs of the widest state cannot be fitted, and `sigma_swap` is caught in neither. Both stand in `signoff/pending` with their measured power.

## Release yield

The release run of the `both` mode gives you Y for every cell. `make yield-release` runs the fit run (run seed 1) and the held-out run (run seed 2) of one cell at the reference point, 1000 samples a seed, fits the four joint models to every pair of the fit run, counts the held-out run's Y on the pair's 5 x 5 budget grid, and merges the cell into `yield/KIT_tt.json` before it starts the next. Samples are never committed. The run writes its samples under `build/release/`, apart from CI's runs.

| Field of a pair | Content |
|---|---|
| `nominal` | the nominal delay (s) and leakage (W) that D and P are taken over, from the run's own nominal deck, which must agree with the nominal stage within 1e-6 |
| `budgets` | D0 and P0 at the 10, 25, 50, 75 and 90 % quantiles of the fit samples, normalised |
| `range`, `moments` | the fit samples' range, mean, sigma and skewness of D and ln P, and their correlation |
| `models` | each model's parameters, their covariance and R2, RMSE and SSE, or the reason its fit failed |
| `heldout` | the fraction of held-out samples within both budgets, on the grid |

Each cell also holds its counts, run seeds, source revision, the samples tables' SHA-256, its CPU time and the digests of what made its samples: the model files of the `both` mode, `decks/sample.sp.j2`, the planning parts of `pilot_skew/montecarlo.py` with the reference point (the `plan` digest of the LVF file, see Committed parameters), and the ngspice version. The fitting and Y code is not digested, because every build runs it. The entries of source revision 148ba36 were written with a digest of the whole of `montecarlo.py`. `python -m pilot_skew.yields convert-plan` gave them the planning parts' digest, taken from `montecarlo.py` as it stood at 148ba36 after checking that this text hashes to the stored digest, so the samples were not run again. An entry whose digests or nominal values differ from the build's is stale, and `make yield-gate` (or `make yield-check`) then fails and names the command that renews it. A release entry is written only from a work tree whose tracked files, apart from the part's own result files, are clean. Otherwise the run names the changed files and stops, so the revision that an entry names is the code that made it.

The committed files come from source revision 148ba36, each kit run in a clean clone of its own beside the other on this eight-core machine (5 ngspice workers for sky130hd and 4 for sg13g2, with CI and the corner runs sharing the cores for part of the time):

| Kit | Cell | Pairs | CPU minutes | Wall minutes |
|---|---|---|---|---|
| sky130hd | inv_1 | 4 | 18.7 | 7.8 |
| sky130hd | buf_1 | 4 | 17.9 | 5.6 |
| sky130hd | nand3_1 | 48 | 25.1 | 6.5 |
| sky130hd | nor2_1 | 16 | 22.3 | 6.0 |
| sky130hd | a21oi_1 | 80 | 26.0 | 6.5 |
| sky130hd | mux2_1 | 96 | 32.5 | 7.0 |
| sky130hd | xor2_1 | 32 | 26.6 | 5.4 |
| sg13g2 | inv_1 | 4 | 2.9 | 1.1 |
| sg13g2 | buf_1 | 4 | 3.7 | 1.4 |
| sg13g2 | nand3_1 | 48 | 10.4 | 3.2 |
| sg13g2 | nor2_1 | 16 | 5.6 | 2.1 |
| sg13g2 | a21oi_1 | 80 | 13.9 | 4.6 |
| sg13g2 | xor2_1 | 32 | 15.8 | 4.4 |

The 13 cells took 3.7 core-hours, well inside one part of about eight. No model fit failed on any of the 464 pairs. sg13g2 mux2_1 has no entry. In its fit run 2 of the 1000 samples (seeds 1000367 and 1000875) failed, because ngspice printed "singular matrix" at a leakage operating point (nodes `net6` of the cell and the ground source's branch) before its gmin stepping converged. A failed sample is never dropped, so the cell stands in `signoff/pending` and the query names it as a cell without a committed model.

### Release Y gate

Every CI build runs `make yield-gate`. It recomputes each committed model's Y on its pair's budget grid with the current code and compares it with the committed held-out Y. The gate's one bound is 0.117 in probability, derived by `make yield-bounds` from the committed models and counts alone (`doc/yield_bounds.json`, source revision b472e15, committed in d14fcc8 before the gate first read the held-out Y). It is the largest standard error of a model's Y, 0.0209 (the binomial error of the held-out count and the delta-method error of the fit from its stored covariance), times 5.599, which holds the family-wise false-alarm rate of the 46,400 comparisons at 1e-3. `doc/bounds.rst` gives the derivation, its bootstrap and what the gate catches with power 0.99: a shift of Y at the median budget of 0.13 on the pair model with the smallest error and 0.16 on the median one, and a change of rho of 0.20 on the most sensitive pair model.

On its first reading of the held-out Y the gate passed every pair model of sg13g2 (worst -0.090, the bivariate normal of nand3_1 C_Y_A1B1 fall against A1_B0_C1) and all but seven of sky130hd. Those seven are the bivariate normal of sky130hd mux2_1 on pairs whose ln P has a skewness of 1.9 to 2.1, off by -0.117 to -0.124 at D0 at the 75 or 90 % quantile and P0 at 75 %. The other three models pass on the same pairs. `make yield-record` wrote them into `yield/sky130hd_tt_misses.json`, the query refuses that model on those pairs, and they stand in `signoff/pending`. The gate fails on a miss that is not recorded, on a record whose pair no longer misses and on a recorded miss without its row. `reports/KIT_tt_release.md` gives every cell's figures of merit, Y on the grid of its most skewed pair beside the held-out Y, the gate's worst errors and the paper's ratios beside the project's own.

Three faults of each configuration are judged here. `split_normal_swap` (`tests/faults/split_normal_swap.patch`) gives each side of both variables the other side's sigma in the split normal's Y by quadrants, and leaves its likelihood alone, because a swap inside the likelihood is fitted away. `linear_leakage_release` plants the `linear_leakage` patch, so that the committed ln P models are evaluated at linear budgets. Neither needs a build, and `make yield-gate` must fail on a named pair. `split_normal_swap_ci` plants the swap in CI's own both fit run (`make yield-fits`), and CI's Y gate of the `both` run must fail. Measured on the committed evidence:

| Fault | sky130hd | sg13g2 |
|---|---|---|
| `split_normal_swap` | 204 of 280 split normal pairs fail, among them the most skewed (buf_1 A_X rise against A1, gamma of ln P 1.85, error +0.54) | 137 of 184, among them the most skewed (inv_1 A_Y rise against A0, gamma 1.80, error +0.44) |
| `linear_leakage_release` | every pair model fails, the widest ln P state (inv_1 A0) by +0.57 | every pair model fails, inv_1 A0 by +0.61 |
| `split_normal_swap_ci` | CI's both-run gate fails on 312 of 2000 Y errors, worst +0.645 on nand3_1 C_Y_A1B1 rise against A1_B0_C1, against 0.251 | fails on 273, worst -0.444 on nand3_1 C_Y_A1B1 rise against A0_B1_C0 |

### Yield query

`pilot-skew yield` answers from the committed files without a simulation, so it works on a fresh clone with no `build/`. Give the kit, the cell and the two budgets with their units (s, ms, us, ns, ps, fs and W, mW, uW, nW, pW, fW, aW). It prints every pair of the cell, or those named with `--arc`, `--edge` and `--state`, with each model's Y and its standard error from the stored covariance, the held-out Y where the budget lies on the pair's grid, and the model that the release gate judges best. A budget outside the fit samples' range gives a warning that the models extrapolate. `--format csv` prints a table, and `--plot FILE` draws Y contours of one pair around the budget with the held-out Y of the grid marked. A garbled unit, an unknown name or a cell without a committed model is an error that names what exists. On source revision 5705eda, in a fresh clone with no `build/`:

    $ pilot-skew yield --kit sky130hd --cell nand3_1 --arc A_Y_B1C1 --edge fall --state A0_B0_C0 --d0 200ps --p0 60fW
    sky130hd sky130_fd_sc_hd__nand3_1: Y = P(D <= 200 ps, P <= 60 fW) from yield/sky130hd_tt.json
    fit run 1000 samples, held-out run 1000 samples, source revision 148ba36

    A_Y_B1C1 fall / A0_B0_C0: nominal delay 191.84 ps, leakage 56.211 fW; D0 = 1.04255 and P0 = 1.0674 of nominal
      bivariate normal      Y = 0.561138 +- 0.011   worst grid error 0.040
      split normal          Y = 0.558174 +- 0.011   worst grid error 0.036   best
      linear skewness       Y = 0.533499 +- 0.01   worst grid error 0.045
      logarithmic skewness  Y = 0.538838 +- 0.011   worst grid error 0.045
      held-out Y: the budget is not on the pair's 5 x 5 budget grid
      best model by the release gate: split normal (worst |model Y - held-out Y| 0.036 over the 5 x 5 grid)

### Process corners

`make corners` runs each cell's nominal deck at the reference point with the kit's tt, ss and ff sections (sky130 `tt`, `ss` and `ff`, IHP `mos_tt`, `mos_ss` and `mos_ff`) and the process Monte Carlo of the same point at 200 samples a cell, and writes `corners/KIT_tt.json`. The tt deck gives the process run's nominal values in every printed digit. The release report gives the table of every column. On source revision e6a3e98, in the process run's own sigmas:

| Kit | Delay, (ss - tt) and (tt - ff) | ln P, (ss - tt) and (tt - ff) |
|---|---|---|
| sky130hd | 9.5 to 27.7 and 6.9 to 19.8 | -34.5 to +3.8 and -65.1 to +1.4 |
| sg13g2 | 1.7 to 5.1 and 1.3 to 4.5 | -6.8 to -3.0 and -7.0 to -2.8 |

sky130's `mc` section draws only `lint` and `wint` of each transistor, with no die-wide draw and no Vth term, so its spread is far narrower than the corners, and it cannot stand for die-to-die variation. IHP's `mos_tt_stat` draws 32 global parameters and comes near the corners, but not evenly: edges set by the NMOS pull-down lie 1.3 to 1.8 sigmas from ss and ff, those set by the PMOS pull-up 3.9 to 5.1, so it cannot stand for die-to-die variation as it is either. In four states of sky130 mux2_1 ss leaks more than tt, and in one ff leaks less.

## Budget

CI must end within 60 minutes on a two-core machine, which leaves about 100 core-minutes, and the requirements hold every Monte Carlo run in CI to 50 to 200 samples a seed. `python -m pilot_skew.benchmark mc` times one sample deck of every cell, kind and kit (the median CPU time of three samples, parsing included), `fits` times each joint model's integration, fit and error histogram on samples drawn from a known logarithmic skewness model, `stages` times every other CI step as CI runs it, and `projection` adds them up for a sample of cells and counts, with a line for each stage that is planned but not built yet. It exits with an error when the total passes 100 core-minutes. On source revision 623950b the decks of the CI sample cost this much CPU time:

| Kit | Cell | Mismatch, 9 points | Held-out, 13 points | Both or process, reference point |
|---|---|---|---|---|
| sky130hd | nand3_1 | 1.65 s | 2.19 s | 0.50 s, 0.47 s |
| sky130hd | xor2_1 | 3.38 s | 3.56 s | 0.38 s, 0.46 s |
| sg13g2 | nand3_1 | 3.25 s | 4.64 s | 0.24 s, 0.97 s |
| sg13g2 | xor2_1 | 9.89 s | 13.13 s | 0.38 s, 0.40 s |

The decks did not change between source revisions 55b6f07 and 623950b, and on 55b6f07 the same decks measured up to 1.5 times these figures (2.54 s for sky130 nand3_1 in the mismatch mode), so a deck cost on this shared machine is good to about that factor. On the same revision the `fits` measure gave these CPU times, medians of ten draws at each count, with every fit converged:

| Model | One integration | Fit, 50 samples | Fit, 200 samples |
|---|---|---|---|
| bivariate normal | 0.19 ms | 17 ms | 21 ms |
| split normal | 1.65 ms | 19 ms | 23 ms |
| linear skewness | 2.42 ms | 151 ms | 124 ms |
| logarithmic skewness | 2.99 ms | 132 ms | 134 ms |

An integration is what one likelihood evaluation costs besides the samples (ln Z with its gradient) together with the 5 x 5 Y grid. For the bivariate and split normals both are in closed form. The PNG of a pair's error histograms took 137 to 142 ms. From these figures the CI profile samples nand3_1 and xor2_1 of each kit, 50 samples a seed in the mismatch runs and 200 in the `both` runs, whose count the linear-leakage sentinel reads. The projection on the same revision:

| CI line | Core-minutes | Source |
|---|---|---|
| kit stage (pruning, variation audit) | 3.1 | measured |
| nominal, 7 cells of both kits | 9.2 | measured |
| mismatch fit run, 50 samples a cell | 15.1 | measured decks |
| mismatch held-out run with 4 between points, 50 samples | 19.6 | measured decks |
| both mode, fit and held-out runs, 200 samples each | 10.0 | measured decks |
| bivariate normal fits, 160 pairs at 50 and at 200 samples | 0.1 | measured fits |
| split normal fits, 160 pairs at 50 and at 200 samples | 0.1 | measured fits |
| linear skewness fits, 160 pairs at 50 and at 200 samples | 0.7 | measured fits |
| logarithmic skewness fits, 160 pairs at 50 and at 200 samples | 0.7 | measured fits |
| error histograms of 4 models, 160 pairs in each of two modes | 0.7 | measured histograms |
| response surface of nand3_1, mismatch mode | 1.3 | estimate from measured decks |
| statistical fault builds' refits of every model | 1.7 | measured fits |
| held-out gates and sentinels, in CI and in each fault's patched and clean copy | 0.6 | estimate |
| liberty, mapping and timing | 0.1 | measured |
| path Monte Carlo | 5.0 | estimate from measured decks |
| signoff run of both kits, the fault's clean-copy run included | 2.5 | measured |
| signoff run of both sample libraries | 2.5 | estimate, equal to the main libraries' run |
| tests | 7.2 | measured |
| total | 80.3 | of 100 on two cores |

The estimates cost the response surface of sky130 and IHP nand3_1 at its 91 and 127 decks (built and run in CI, but not yet timed by the benchmark) at the price of a `both` deck, and a path Monte Carlo of three cells at 100 samples a kit. On revision 55b6f07, with the slower deck figures and an estimate for the skewed fits, the projection came to 91.2, so a third cell (about 12 core-minutes for nor2_1, the cheapest of the others) does not fit. The release profile (`make`) samples every cell of both kits, 500 mismatch samples a seed in each of the fit and held-out runs, 1000 `both` samples a seed and 1000 `process` samples. The same figures project its Monte Carlo at 21.8 core-hours, about 2.7 hours on eight cores. Its LVF part has been run (see LVF), and the rest stands in `signoff/pending`.

### Renewed on the machine of the LVF release

The machine that ran the LVF release and the CI of source revision d72100a is slower than the one above. `python -m pilot_skew.benchmark parse` gave a median of 0.27 s for the pruned sky130 leakage deck and 8.0 s with the combined library on the idle machine, against 0.13 and 5.2 s. The benchmark, run in the clean clone of d72100a after its CI had built it, measured these deck costs:

| Kit | Cell | Mismatch, 9 points | Held-out, 13 points | Both or process, reference point |
|---|---|---|---|---|
| sky130hd | nand3_1 | 2.28 s | 3.23 s | 0.63 s, 0.47 s |
| sky130hd | xor2_1 | 4.85 s | 5.69 s | 0.52 s, 0.54 s |
| sg13g2 | nand3_1 | 5.70 s | 7.93 s | 0.25 s, 0.38 s |
| sg13g2 | xor2_1 | 12.21 s | 13.70 s | 0.28 s, 0.42 s |

With them, the measured fits and the measured steps (the tests 13.2 core-minutes, the kit stage 4.5, the nominal stage 15.7 and the four `signoff run`s, main and sample library of both kits, 7.2), `projection` comes to 114.0 core-minutes, over the 100 that two cores give in 60 minutes. CI itself measured 116.5 core-minutes (111.1 user and 5.4 system, printed by `times`) and 1687 s of wall time on eight cores, on a clean clone of d72100a with an empty HOME. Of that, the LVF stage added about 0.1 core-minutes, the sample libraries' two `signoff run`s about 3.6 (half of the four runs' 7.2) and the new tests under 1 (the tests' line was 7.2 core-minutes on the faster machine). The budget is therefore not met on this machine, and it stands in `signoff/pending` with these figures. The release profile's Monte Carlo comes to 30.9 core-hours there, and `make lvf-release` at its counts to 6.7 core-hours by the benchmark (7.66 measured, with eight runs sharing the cores).

### Renewed with the held-out gates

The benchmark was run again on this machine once the held-out gates and the `sigma_scaled` fault were built, in the build of `make ci`: the deck costs on source revision 8c43028, the fits and the steps on 187abfc. The machine ran the decks a little faster than for d72100a (sky130hd nand3_1 2.12 s against 2.28 s in the mismatch mode). The held-out gates of both kits took 0.1 core-minutes and 5 s of wall time. The four `signoff run`s rose to 10.6 core-minutes, because each now plants `sigma_scaled` too and runs its build and the gate in a patched and a clean copy. The tests took 13.8, the kit stage 4.4 and the nominal stage 12.0 core-minutes. `projection` comes to 102.6 core-minutes, still over the 100 of a two-core machine, so the budget stays in `signoff/pending`.

With the sentinels and the `sigma_swap` and `linear_leakage` faults built, the steps were measured again on source revision 689fb7f in the same build. The held-out stage with both sentinels took 0.2 core-minutes for the two kits. The four `signoff run`s took 21.9 core-minutes, against 10.6 with two faults. Each run now builds four faults and runs each command fault's `make heldout-gate` in a patched and a clean copy. In one run the builds took about 40 s of wall time (`length_doubled`), 31 s (`sigma_swap`), 19 s (`linear_leakage`) and 15 s (`sigma_scaled`), and each gate about 17 s. The tests took 15.8, the kit stage 5.7 and the nominal stage 15.7 core-minutes, against 13.8, 4.4 and 12.0 on 187abfc, with no change to what they run beyond the new tests, so the machine was slower by about a fifth. `projection` comes to 118.2 core-minutes. A clean clone of 5391ad7 passed `.ci/run` in 2245 s with 126.9 core-minutes (119.7 user and 7.2 system), while the benchmark of the steps ran beside it. The budget stays in `signoff/pending`.

### Renewed with the release Y gate

With the release Y gate and the faults planted in the main libraries only, the benchmark ran again on this machine in a clean clone with a copy of the `make ci` build: the deck costs and fits on source revision 7e956ab, while the bootstrap of the release Y gate ran beside them, and the steps on c7a8525, while a clean-clone `.ci/run` ran beside them. Both ran on a loaded machine, so these figures are high. The decks cost 2.99 s (sky130hd nand3_1, mismatch), 6.42 s (sky130hd xor2_1), 7.51 s and 13.25 s (sg13g2), against 2.12 to 2.28 s for sky130hd nand3_1 before. The release Y gate of both kits took 0.1 core-minutes and 9 s of wall time. The four `signoff run`s took 18.8 core-minutes, against 21.9 on 689fb7f, although the main libraries now plant seven faults each, because the sample libraries plant none. The tests took 18.3, the kit stage 6.3 and the nominal stage 16.4 core-minutes. `projection` comes to 137.9 core-minutes, over the 100 of a two-core machine, so the budget stays in `signoff/pending`. Most of the rise against 118.2 lies in lines whose work did not change (the mismatch runs 52.7 against 46.4 at the deck costs of d72100a, the tests 18.3 against 15.8 and the nominal stage 16.4 against 15.7), which the load of the machine explains. A clean clone of c7a8525 passed `.ci/run` with an empty HOME in 2391 s and 145.4 core-minutes (137.4 user and 8.0 system, printed by `times`), while the benchmark of the steps ran beside it.

Every job runs with OMP_NUM_THREADS=1 and OMP_WAIT_POLICY=passive, which `.ci/run` and the Makefile set, and which the package sets when they are not set already. Without them numpy's BLAS threads spin on the fits' small matrices, and a linear skewness fit of 200 samples took 2.35 s of CPU against 0.17 s, side by side on source revision 623950b. A benchmark of the fits started without them on source revision 8c43028 measured 1.5 to 2.4 s a skewness fit, against 0.16 to 0.27 s with them on 187abfc.

### Renewed with the LVF template of the study

With sky130hd's 6 x 6 template, the benchmark timed the CI cells' decks again on source revision 638f18b in a clean clone, on an idle machine (`python -m pilot_skew.benchmark mc --mc-cells nand3_1 xor2_1`). A sky130hd mismatch deck now holds 36 points and a held-out deck 61, and they cost 9.11 and 17.53 s (nand3_1) and 22.70 and 36.74 s (xor2_1), against 2.12 to 2.99 s for the nand3_1 mismatch deck on the 3 x 3 template. With the fits of 7e956ab and the steps of c7a8525, `projection` comes to 204.2 core-minutes, against 137.9 before, of which the mismatch runs take 113.9. The release profile was not projected, because only the CI cells were timed. The budget stays in `signoff/pending`.

### Measured with the between-points sweep

The benchmark's deck costs and fits were not measured again on this machine, so the projection above was not renewed for the sweep and the 11 x 13 sky130hd index. `make ci` in a clean clone of source revision 0e8edd5 took 25.6 minutes of wall time and 148.4 core-minutes (140.7 user and 7.7 system) on eight cores, the sweep included. The sweep alone, run again on that build, took 33.5 core-minutes and 266 s of wall time. The budget stays in `signoff/pending`.

## Running ngspice

Every job runs `ngspice -b` in a folder of its own under `build/run/`, holding its deck and a `.spiceinit`. For IHP jobs that file holds the kit's own `.spiceinit` lines, and for every job it ends with `set num_threads=1`. ngspice takes its OpenMP thread count from that variable, which defaults to two and ignores OMP_NUM_THREADS, and two threads spin in libgomp without changing a single value. OMP_NUM_THREADS=1 and OMP_WAIT_POLICY=passive stay in every job's environment for any other OpenMP code.

`python -m pilot_skew.benchmark threads` times the nominal inv_1 deck of each kit (200 transients) with two threads and with one, alternating three times in one run so that the machine's load falls on both alike. It times the deck alone, and then eight copies at once as the flow runs them. On source revision 2488159 it gave these medians on this eight-core machine, which was shared with a test run during the sky130 rows, and every measured value was identical between the two thread counts:

| Kit | Alone, two threads | Alone, one thread | Ratio | Eight at once, two threads | Eight at once, one thread | Ratio |
|---|---|---|---|---|---|---|
| sky130hd | 9.9 s | 2.9 s | 3.4 | 14.1 s | 5.1 s | 2.8 |
| sg13g2 | 14.9 s | 6.7 s | 2.2 | 15.3 s | 6.9 s | 2.2 |

`python -m pilot_skew.benchmark parse` times the sky130 nand3_1 leakage deck with one thread. On the same revision its median was 0.13 s with the pruned models and 5.2 s with the combined library, with identical values. The pruned copy gives the same `.measure` results to every printed digit as the combined library, which a test repeats on a seeded mismatch deck of each of the seven cells.

On source revision 623950b, with eight workers, `python -m pilot_skew.benchmark stages` measured the `kit` stage (pruning and the variation audit) at 37 s of wall time and 3.1 core-minutes, and the `nominal` stage at 94 s and 9.2 core-minutes for the seven cells of both kits. A clean clone of source revision 5008722 passed `.ci/run` in 694 s of wall time and 54 core-minutes of CPU time on the same machine with an empty HOME, with the tests, the nominal stage, the Monte Carlo, the four models' fits and the response surface of the CI sample, the mapping and both `signoff run`s. The lines of the projection in Budget that are built so far add up to 69.1 core-minutes.

## Variation audit

The `kit` stage runs probe decks of each kit's statistical sections (sky130 `tt_mm` and `mc`, IHP `mos_tt_mismatch` and `mos_tt_stat`) from the kit's own library files under 16 fixed seeds. Each deck places every cell once and prints the instance and model parameters of every transistor with `show` and `showmod`. A parameter is listed as varied only when its printed value moves between seeds. `reports/variation_audit.md` gives what was varied and what was not, with the sigma measured for each draw and the run that made it, and `tests/test_audit.py` checks the listing of each kit against two fresh seeds.

The audit found that sky130's `mc` section draws `lint` and `wint` afresh for every transistor rather than once a sample, because the random term of `sw_polycd` and `sw_activecd` lies outside the braces of its `.param` line and is evaluated again in every model card. The `process` and `both` modes run that section as the kit ships it, so sky130's process variation acts on each transistor's length and width separately and holds no die-wide draw. The variation section of each statistics report shows the draws of each mode.

## Mapping

`make paths` maps `tests/cases/adder4.v`, a 4-bit ripple adder, with each written library, the sample library included (`synth`, then `abc -liberty`), and times the mapped netlist in OpenSTA with the same library. Any Yosys or OpenSTA warning, an unmapped internal cell or a cell outside the library fails the step. `reports/nominal.md` gives the count of each cell used. ABC picks only inv_1, nor2_1, a21oi_1 and xor2_1 for this adder, so the mapped design does not use nand3_1, mux2_1 or buf_1.

## Sign-off

`signoff` is a tool this project needs. It reads the written Liberty in OpenSTA and Yosys, runs its own ngspice on and between grid points, and compares the tables with the kit's shipped ones. Only a run whose last line is SIGNOFF PASS is signed off. The configurations are `signoff/sky130hd.toml` and `signoff/sg13g2.toml`, each including the specification's locked limits (`signoff/*.limits.toml`: 5 % or 2 ps against ngspice, 25 % median against the kit's plain tables). Open items stand in `signoff/pending`, and CI prints that list and fails when a row of an accuracy check stands there.

The faults are planted in the main variant only, because the command of each judges both libraries. Each configuration includes `signoff/KIT.faults$variant.toml`, which holds the faults for the main library (`signoff/KIT.faults.toml`) and none for `-D variant=_sample` (`signoff/KIT.faults_sample.toml`). The runs are named `KIT-tt` and `KIT-tt_sample`, and their reports are written to `build/signoff/KIT-tt/` and `build/signoff/KIT-tt_sample/`. A pending row of a fault is keyed by the main run's name (`sky130hd-tt:faults:sigma_swap`), because a row keyed by the kit's name would stand over the sample library's run too, where nothing fails under it, and signoff refuses such a row.

Each configuration plants the fault `length_doubled` (`tests/faults/length_doubled.patch`), in which the netlist reader doubles the length of the NMOS whose gate is A in nand3_1. Its build reruns only nand3_1 with `make rebuild`, and the `arcs` check must fail on it. That build makes nand3_1's committed LVF entry stale, so nand3_1 is written without LVF there, while the other cells keep theirs.

The fault `sigma_scaled` is described under Held-out gates, `sigma_swap` and `linear_leakage` under Sentinels, and `split_normal_swap` and `linear_leakage_release` under Release yield.

`-D variant=_sample` runs the same configuration on the sample library (`build/liberty/KIT_tt_sample.lib`, committed as `liberty/KIT_tt_sample.lib`), with the same limits and no fault.

The measured figures of the last run are in `reports/nominal.md`, which names the run that made them.

Checks of our own stand beside it where signoff compares only roughly or not at all:

| Figure | Second computation | Bound |
|---|---|---|
| leakage per state | the same states at a tenth of the gmin | 2 % |
| internal energy, rise and fall | a hand-written inverter deck integrating the supply current, and the load's CV2 | 1 % of CV2 |
| pruned device models | the kit's combined library on a seeded mismatch deck | identical digits |
| sense of the xor2_1 arcs | the final output level of a rising A with B low and with B high | opposite rails |
| mapped adder | Yosys and OpenSTA logs of each library | no warning |
| audited delvto sigma | the kit's mismatch formula by hand, for sky130 nfet_01v8 at 0.65/0.15 um and IHP NMOS at 0.74/0.13 um | 30 % |
| Monte Carlo delay, slew and leakage | the nominal stage's arc and leakage decks with the same seed, at four points including a slow ramp and the largest load | identical digits |
| the `both` models | the kit's mismatch and process sections probed alone under the same two seeds | the same parameters move |
| Y of the bivariate normal | the product of the marginal CDFs at rho = 0, and `scipy.stats.multivariate_normal.cdf` at rho = -0.6 and 0.85 | 1e-6 |
| maximum-likelihood fit of the bivariate normal | the closed-form moment estimates | 1e-4 of a sigma |
| Y of the split normal | the quadrature grid, on the design review's case with sigma_left 0.85, sigma_right 1.15 and rho = -0.9 | 1e-3 |
| normalisation and Y of the skewness models | `scipy.integrate.dblquad` on a case whose two factors both vary, at three budgets | 1e-3 |
| marginal of that case over D at y = 2 | `scipy.integrate.quad` and the value 0.400 (0.339 with the factor held at D = 0) | 1e-6 relative |
| gradient of the kernel and of ln Z | central differences of each parameter | 1e-5 relative |
| standard errors of the skewed fits | the bivariate normal's information at unit factors, and the bivariate normal fit's errors on the same samples | 1e-6 and 2 % |
| fits of the three skewed models | samples drawn from each known model (2000, seed 31) | every parameter within 4 standard errors, and beyond 1 only where listed |
| samples drawn from a skewed model | its Y on the quadrature grid at three budgets | 4 binomial errors |
| mean, sigma, skewness and correlation in the statistics report | a separate numpy calculation on the same table | 1e-12 |
| LVF early and late sigma | the quantile at Phi(-3) and Phi(3) found by root-finding on a CDF integrated from the split normal's density, on a case whose sigmas differ by 67 % | 1e-9 |
| split normal fit of one variable | a direct three-parameter maximisation of its likelihood (Nelder-Mead) on 300 samples | not beaten by more than 1e-7 |
| held-out sample quantile at Phi(k) and the implied quantiles | hand calculations on nine values by numpy's linear rule | 1e-12 |
| held-out Y on the budget grid | a hand count of the samples within both budgets | exact |
| the swap sentinel's pooled asymmetry and its resampled error | the quantile asymmetry by numpy's linear rule and the sum written out by hand, on three columns, and the same row resamples summed by hand | 1e-12 and 1e-9 |
| the linear-leakage sentinel's tail Y, its fit error and the count's tail probability | the split normal's quadrant masses at the mode, 2 share Phi at rho = 0, the y density times the error of mu_y, the binomial tail by hand, and the mixture on a fine normal grid | 1e-9, 1e-5 and 1e-3 |
| the gates' bilinear look-up between points | a hand bilinear value on a 3 x 4 table whose corners all differ, off the grid in both axes and in the last interval (`tests/test_gates.py`), and on a written 4 x 3 LVF template read back from the library (`tests/test_liberty.py`) | 1e-12 |
| the between-points sweep's ngspice value | a deck of nand2_1 written by hand with a 0.2 ps step, A rising with B high, at a point between grid points in both axes (`tests/test_sweep.py`) | 0.5 % or 0.1 ps |
| the between-points sweep's library value | a hand bilinear value on a 2 x 3 table whose corners all differ, off the grid in both axes and in the last interval (`tests/test_sweep.py`) | 1e-20 s |
| the template study's interpolation | a hand bilinear value in the index values on a table whose corners all differ, off the grid in both axes and in the last interval (`tests/test_template_study.py`) | 1e-12 |
| LVF early and late sigma computed at each build | the split normal's Phi(-3) and Phi(3) quantiles found by root-finding on its CDF, at a column whose right sigma is over 1.5 times its left (`tests/test_lvf.py`) | 1e-9 |
| information matrix, standard deviation and quantile gradient of the split normal of one variable | quadrature of the score's outer product and of the density, and central differences | 1e-6 relative |
| standard error of the fitted 3-sigma quantile | 300 fits of 400 samples drawn from a split normal with equal sides (seed 7), ratio 1.022 | 15 % |
| the held-out gates' bounds | a parametric bootstrap of the whole gate statistic, 1000 replicates of nand3_1 in each kit with every model refitted | 99th percentile under the bound |
| Y of the bivariate normal in the yield query | `scipy.stats.multivariate_normal.cdf` at the same budget | 1e-10 |
| standard error of the query's Y | a delta method with its own central differences of the model's Y at one pair | 1e-3 relative |
| standard error of the release Y gate at one point | sqrt(Y(1 - Y)/n + g'Cg), with g from central differences of `scipy.stats.multivariate_normal.cdf` | 1e-5 relative |
| held-out Y of the yield file | a count of the held-out samples within both budgets | exact |
| (ss - tt) and (tt - ff) in process sigmas | a hand calculation on a small table, with values that catch a factor of 2 and swapped corners | 1e-12 |
| tt corner deck | the process run's nominal deck at the reference point | identical digits |
| the release Y gate's bound | a parametric bootstrap of the gate statistic on nand3_1 of each kit, 200 replicates of the bivariate and split normals refitted at 1000 samples (`doc/yield_bootstrap.json`) | 99th percentile under the bound |
| OpenSTA's arrival through three cells in `sta_pocv_mode normal` | the nominal delays plus or minus 3 times the root sum of squares of the late or early sigmas, each looked up by hand in the written tables at the slew and load that OpenSTA reports | 1e-5 relative |

## CI

`.ci/run` installs the apt packages and the virtual environment, runs `make test`, runs `make ci` (the nominal stage of every cell, the Monte Carlo, fits and LVF fit of the CI sample, the main and sample libraries and their mapping, the held-out gates and the between-points sweep), writes the statistics report of each kit into its own work tree, runs `make lvf-check`, runs the release Y gate with its stale check (`make yield-gate`), runs `signoff run` on both configurations for the main and the sample library, prints `signoff/pending`, and fails when any of these fails. It prints the time of each step and its total. It needs nothing from the home folder.

## Packages

Python 3.11 with numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, lmfit 1.3.4, numdifftools 0.11.2, pyDOE 1.8.0, matplotlib 3.11.2, pytest 9.2.0, Jinja2 3.1.6 and liberty-parser 0.0.29 (with lark 1.3.1, sympy 1.14.0 and mpmath 1.3.0). The tests, the mapping check and the POCV chain read written Liberty with liberty-parser. It drops comments, accepts a missing semicolon and reads an empty table entry as -1, so tables are read entry by entry, and the header comment is still read from the text. pyDOE installs as the module `pydoe`. lmfit takes the standard errors of a fit by a scalar method from a numdifftools Hessian, and gives none without it. scipy 1.17.1 is the newest release served for Python 3.11 (1.18 needs 3.12).
