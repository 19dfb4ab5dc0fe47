Bounds of the held-out gates
============================

The held-out gates judge the LVF of both written libraries and the split
normal's Y of CI's sampled cells (nand3_1 and xor2_1 of each kit) against the
held-out runs, which have run seed 2 and which no fit reads. Each class of
quantity has one absolute bound. The bounds are fixed in ``doc/bounds.json``
by ``make bounds``, which reads only the fit runs (run seed 1), the committed
LVF file and the counts of the held-out runs. The file was first derived on
source revision 2bb9fe1 and committed in ead4e94, before any gate read a
held-out run. It was derived again on source revision d55360f, when Y took one
class a fit run, and a third time on source revision 66c3965 (committed in
f4f2ebf), when sky130hd's LVF template grew to 6 x 6 and its release count
fell to 120, before any gate read a held-out run of the new points (see
Derivation). A bound is never widened by hand. If it
comes out too wide to catch what you need, raise the counts and derive it
again.

The gate stage refuses runs, fits or a committed LVF file whose counts differ
from the ones in ``doc/bounds.json``:

.. list-table::
   :header-rows: 1

   * - Run
     - sky130hd
     - sg13g2
   * - mismatch fit run (run seed 1), the sample library's LVF
     - 50
     - 50
   * - mismatch held-out run (run seed 2), the template's and the between
       points (61 in sky130hd, 13 in sg13g2)
     - 50
     - 50
   * - ``both`` fit run (run seed 1), reference point
     - 200
     - 200
   * - ``both`` held-out run (run seed 2), reference point
     - 200
     - 200
   * - release LVF fit, the main library's LVF
     - 120
     - 250

Derivation
----------

Every bound is the largest standard error of its class over the comparisons
that a CI run can judge, times the normal quantile that holds the family-wise
false-alarm rate of all of them at 1e-3 (Bonferroni). The comparisons are
counted from the cells' arcs and states, not from what happened to fit, so a
failed fit cannot lower the count:

.. list-table::
   :header-rows: 1

   * - Class
     - Comparisons in a CI run (both kits)
   * - delay quantile and slew quantile
     - 7 arcs x 2 edges x 4 levels x 2 libraries x 61 points (sky130hd) and
       x 13 points (sg13g2) = 8,288 each
   * - delay scale and slew scale
     - 14 arcs x 2 edges x 2 libraries = 56 each
   * - Y of the ``both`` run and Y of the mismatch run
     - 160 pairs x 25 budgets = 4,000 each
   * - all classes
     - 24,688, so the normal quantile is z = 5.489 (13,936 and 5.387 on the
       3 x 3 template of both kits)

All standard errors of the LVF classes are in units of the standard
deviation of the split normal fitted at the point. The split normal of one
variable (mode m, sigma l below it, r above it) has the expected Fisher
information per sample

.. math::

   I = \begin{pmatrix}
     \frac{1}{lr} & -\frac{2c}{(l+r)l} & \frac{2c}{(l+r)r} \\
     -\frac{2c}{(l+r)l} & \frac{3}{(l+r)l} - \frac{1}{(l+r)^2} & -\frac{1}{(l+r)^2} \\
     \frac{2c}{(l+r)r} & -\frac{1}{(l+r)^2} & \frac{3}{(l+r)r} - \frac{1}{(l+r)^2}
   \end{pmatrix}, \qquad c = \sqrt{2/\pi}

and the standard deviation :math:`\sqrt{(1 - 2/\pi)(r - l)^2 + lr}`.

Quantile classes
   At level k the library implies
   :math:`Q(k) = \mathrm{nominal} + (|k|/3)\,(q(\Phi(\pm 3)) - \mathrm{nominal})`,
   with q the fitted quantile function. Its error from a fit of n samples is
   :math:`(|k|/3)\sqrt{g^T I^{-1} g / n}`, with g the gradient of
   :math:`q(\Phi(\pm 3))` by (m, l, r). The held-out sample quantile at
   :math:`p = \Phi(k)` has the order-statistic error
   :math:`\sqrt{p(1-p)/n_h} / f(q(p))`, with f the density of the committed
   release fit at that point, whose 120 or 250 samples give the best estimate
   of the shape for both libraries. The two errors are independent and add
   in quadrature. The main library's n is the release count and the sample
   library's the CI fit count. A between point has no fit of its own, so it
   takes the largest error of its four grid neighbours at each level.

Scale classes
   The scale of an arc edge is
   :math:`T = \ln(S_L / S_h)`, where :math:`S_L = \sum_j (q_j(\Phi(3)) - q_j(\Phi(-3)))/s_j`
   is the written spread and :math:`S_h = \sum_j \sum_k \mathrm{sign}(k)\,\hat q_j(\Phi(k))/s_j`
   the held-out one over the template's and the between points. Its error is
   :math:`\sqrt{(\sigma_{S_L}/S_L)^2 + (\sigma_{S_h}/S_h)^2}`. Each point's
   share of :math:`\sigma_{S_h}` comes from the order-statistic covariance
   :math:`\min(p_a, p_b)(1 - \max(p_a, p_b)) / (n_h f_a f_b)` of its four
   quantiles, and its share of :math:`\sigma_{S_L}` from the gradient of
   :math:`q(\Phi(3)) - q(\Phi(-3))` through :math:`I^{-1}/n`. The shares are
   added over the points rather than in quadrature, because every point of a
   sample shares one draw, and full correlation bounds the sum from above.

Y classes
   The error of the split normal's Y at a budget is
   :math:`\sqrt{Y(1-Y)/n_h + g^T C g}`, with C the covariance that the fit
   file stores (the inverse Fisher information of the fitted model) and g
   the gradient of Y by the seven parameters, taken by central differences.
   Each fit run has a class of its own, because its counts set the size of
   its errors. ``yield_both`` takes the largest error of the ``both`` run
   (200 fit and 200 held-out samples) and ``yield_mismatch`` that of the
   mismatch run (50 and 50). Both keep the normal quantile of all the
   comparisons.

``make bounds`` on source revision 2bb9fe1, reading the CI fit runs that
were sampled and fitted on source revision edbfd7a with the fit files' stored
covariance added (committed in 2bb9fe1), gave the LVF bounds below and one Y
class for both runs. Its bound of 0.506 was set by the mismatch run's item
below. A change of dependence alone moves Y at a budget by at most 0.5 (at
the median budget, where Y may lie anywhere from 0 to 0.5), so with that
bound the ``both`` run's Y gate could not fail on a wrong correlation.

``make bounds`` on source revision d55360f gave each run its own Y class. It
read the fit runs of a ``make ci`` build whose stages ran while the tree moved
from source revision b3f7429 to 2c7d67a. The gates had read the held-out runs
by then, but ``make bounds`` reads no held-out sample. The tables of nand3_1 in
that build have the same SHA-256 as those the bootstrap below was built from.
Every LVF bound and the mismatch run's Y bound came out exactly equal to those
of 2bb9fe1, as the seeded runs must, and the ``both`` run's Y bound came out
at 0.251:

.. list-table::
   :header-rows: 1

   * - Class
     - Largest standard error
     - Where
     - Bound
   * - delay quantile
     - 0.591 held-out sigma
     - sky130hd sample library, xor2_1 A_X_B0 fall at 0_9, k = +2
     - 3.182
   * - slew quantile
     - 0.649 held-out sigma
     - sky130hd sample library, nand3_1 A_Y_B1C1 fall at 9_0, k = +2
     - 3.498
   * - delay scale
     - 0.152
     - sky130hd sample library, nand3_1 A_Y_B1C1 fall
     - 0.820
   * - slew scale
     - 0.153
     - sky130hd sample library, xor2_1 A_X_B0 fall
     - 0.824
   * - Y of the ``both`` run
     - 0.0465
     - sky130hd ``both`` run, nand3_1 A_Y_B1C1 rise against A0_B1_C0, D0 at
       the 90 % and P0 at the 50 % quantile
     - 0.251
   * - Y of the mismatch run
     - 0.0939
     - sg13g2 mismatch run, nand3_1 A_Y_B1C1 rise against A0_B0_C1, D0 at
       the 90 % and P0 at the 50 % quantile
     - 0.506

``make bounds`` on source revision 66c3965 read the CI fit runs of a clean
clone of aa02cc7 (sky130hd on its 6 x 6 template) and the committed release
files of aa02cc7. It gave:

.. list-table::
   :header-rows: 1

   * - Class
     - Largest standard error
     - Where
     - Bound
   * - delay quantile
     - 0.617 held-out sigma
     - sky130hd sample library, nand3_1 A_Y_B1C1 fall at 0_0, k = +2
     - 3.389
   * - slew quantile
     - 0.660 held-out sigma
     - sky130hd sample library, nand3_1 A_Y_B1C1 fall at 9_0, k = +2
     - 3.620
   * - delay scale
     - 0.153
     - sky130hd sample library, nand3_1 A_Y_B1C1 fall
     - 0.842
   * - slew scale
     - 0.153
     - sky130hd sample library, xor2_1 A_X_B0 fall
     - 0.842
   * - Y of the ``both`` run
     - 0.0466
     - as on d55360f
     - 0.256
   * - Y of the mismatch run
     - 0.0939
     - as on d55360f
     - 0.515

The largest errors barely moved, and each bound rose by the larger normal
quantile of the larger count of comparisons. The table above it gives the
bounds of d55360f.

Every largest error of the LVF classes lies in the sample library, whose fits
have 50 samples. The held-out sample quantile at Phi(2) of 50 samples alone
has an error of 0.39 held-out sigmas, and the binomial error of an empirical
Y of 0.5 is 0.071 at the mismatch run's 50 samples and 0.035 at the ``both``
run's 200, so CI's gates can catch gross errors only. The mismatch run's Y
bound still lies above 0.5.

Bootstrap
---------

``make bootstrap`` repeats the whole gate statistic 1000 times on nand3_1 of
each kit, drawn from a model fixed before any replicate, and refits every
model in every replicate. It never reads a held-out run.

The truth model is a Gaussian copula with split normal marginals. The
mismatch block holds every delay and slew column of nand3_1 at the 9 LVF
points of the 3 x 3 template, each with the mode and sigmas of the release
fit committed then (400 samples for sky130hd, 250 for sg13g2), and every
state's ln P with a split normal
fitted to CI's mismatch fit run. Its correlation is that of the normal scores
of CI's 50-sample mismatch fit run (rank 49 over 116 columns), drawn through
its eigenvectors. A between point takes the bilinear combination of its four
grid neighbours' latents, with the weights of the LVF table look-up, rescaled
to unit variance. Its sigmas are the same combination of the neighbours', and
its mode is the nominal table's value at the point plus the same combination
of the neighbours' offsets from their nominals. The combination of the modes
alone would put the mode up to 25 sigmas from the nominal at a between point
(sg13g2 slew at 7_2.5), because the nominal table is not bilinear, and every
replicate would then miss on the truth's own interpolation. The ``both``
block holds the delay D and ln P of every arc edge and state at the reference
point, with split normals fitted to CI's ``both`` fit run and the correlation
of its normal scores.

Each replicate draws a CI mismatch fit run (50 samples), a release fit run
(400 or 250), a mismatch held-out run at all 13 points (50), and ``both`` fit
and held-out runs (200 each). It refits the split normal of every LVF column
for both libraries and the joint split normal of every pair, and judges them
exactly as the gate stage does, with the gate's own functions. An arc whose
LVF fit fails is left out of that replicate's library, and a pair whose fit
fails is not judged, as in CI.

The run took 5.5 CPU seconds a replicate for sky130hd and 4.2 for sg13g2,
2.69 core-hours in all, with seven workers on this eight-core machine. It
began on source revision ead4e94 and, after a replicate stopped on a model Y
of -1.1e-18, finished on e456e46, which clips the split normal's Y to
0 .. 1. The 480 sky130hd replicates that ran before the change did not meet
such a Y, so their results are the same under both revisions.

The bootstrap was not run again on the bounds of 66c3965. Each sky130hd
replicate would refit 61 points instead of 13, about four times the work of
the 2.69 core-hours above, so it stands in ``signoff/pending`` as
``pilot-skew:bootstrap``, and the statistics reports print its percentiles
and powers as those of the earlier bounds. The bootstrap was not run again when Y took one class a fit run. Every
replicate had already recorded the worst Y error of each run, and the summary
in ``doc/bootstrap.json`` held the percentiles of each. ``python -m
pilot_skew.bootstrap --split-yield`` on source revision 02d2ac4 set them out
as the two Y classes of the bounds of d55360f, and moved each run's shifts
caught (see What the gates catch) by the change of its bound. That move is
exact, because the largest Y error of any replicate, 0.204 in the ``both``
run and 0.407 in the mismatch run, lies inside both the old bound and the new
one, so no replicate misses before a shift is added. The LVF bounds did not
change, and their figures are those of the run. Every class's 99th
percentile lies under its bound:

.. list-table::
   :header-rows: 1

   * - Class
     - sky130hd 50 %
     - sky130hd 99 %
     - sky130hd 99.9 %
     - sg13g2 50 %
     - sg13g2 99 %
     - sg13g2 99.9 %
     - Bound
   * - delay quantile
     - 1.192
     - 2.240
     - 2.872
     - 1.243
     - 2.269
     - 2.914
     - 3.182
   * - slew quantile
     - 1.280
     - 2.278
     - 3.150
     - 1.293
     - 2.238
     - 3.183
     - 3.498
   * - delay scale
     - 0.233
     - 0.468
     - 0.583
     - 0.227
     - 0.435
     - 0.557
     - 0.820
   * - slew scale
     - 0.199
     - 0.416
     - 0.499
     - 0.206
     - 0.407
     - 0.490
     - 0.824
   * - Y of the ``both`` run
     - 0.115
     - 0.179
     - 0.193
     - 0.109
     - 0.176
     - 0.204
     - 0.251
   * - Y of the mismatch run
     - 0.232
     - 0.359
     - 0.392
     - 0.234
     - 0.349
     - 0.407
     - 0.506

The 99th percentiles sit at 0.49 to 0.71 of the bounds, about half for the
scales and two thirds for the quantiles and Y, so the derivation, with its
sums over fully correlated points and its Bonferroni quantile over 13,936
comparisons, is conservative at these counts rather than too tight. The bounds stand as derived. In the replicates the
50-sample LVF fit failed on 616 arcs of sky130hd (in 456 of the 1000
replicates) and on 518 of sg13g2, and the 50-sample joint fit on 1920 and
1161 of the 48,000 mismatch pairs, each ending with a skewness factor of y
on the clamp. The release fits and the 200-sample ``both`` fits failed on 0
and 2 of theirs.

What the gates catch
--------------------

The same replicates give the smallest error that each gate catches with
power 0.99. For the LVF gates a factor c scales one arc edge's early and late
sigma tables of one quantity together, and a replicate catches c when any
quantile or scale item of that arc edge passes its bound. For the Y gate a
shift is added to the split normal's Y of one pair at the median budget (D0
and P0 at the fit run's medians), and a replicate catches it when that Y
error passes the bound of its own run. Each figure is the range over the arc
edges or pairs of nand3_1:

.. list-table::
   :header-rows: 1

   * - Error caught with power 0.99
     - sky130hd
     - sg13g2
   * - sigma factor above 1, main library
     - 2.45 to 2.71
     - 2.52 to 2.75
   * - sigma factor below 1, main library
     - 0.31 to 0.33
     - 0.31 to 0.33
   * - sigma factor above 1, sample library
     - 2.55 to 2.96
     - 2.60 to 2.90
   * - sigma factor below 1, sample library
     - 0.30 to 0.32
     - 0.30 to 0.33
   * - shift of Y, ``both`` run
     - 0.29 to 0.35
     - 0.30 to 0.35
   * - shift of Y, mismatch run
     - 0.58 to 0.73
     - 0.60 to 0.73

At CI's counts the gates therefore catch a sigma off by a factor of about
2.5 to 3 or more, such as the ``sigma_scaled`` fault's factor of 1000, a Y of
the ``both`` run that is wrong by about 0.3 or more, and a Y of the mismatch
run that is wrong by more than half. The ``both`` run's Y gate can thus catch
a wrong correlation that moves Y at the median budget by 0.35 or more, while
no wrong correlation alone can pass the mismatch run's bound. A sigma off by
20 %, a swap of early and late sigma and leakage fitted where its logarithm
was meant all pass them. The sentinels below are built for the last two, and
the release held-out run, in ``signoff/pending``, for the first.

The bound's class decides which comparisons fail. The held-out slew
quantiles of sky130hd xor2_1 at the between point 7_2.5 missed by up to 6.68
held-out sigmas, because the 3 x 3 LVF template's bilinear sigma is about
four times the measured one there. That miss is one of the model, not of the
sampling, and those arcs are left out of the libraries (see the README's
Held-out gates).

Sentinels
---------

The sentinels catch two faults that move the written sigmas or Y too little
for the wide bounds: a swap of the split normal's two sides in its quantile
function, and leakage fitted linearly where ln P was meant. They read the runs
that the held-out gates read, run on every CI build as part of the
``heldout`` stage, and fail it like a miss. Each fails at a false alarm of
1e-3 under its null.

The swap sentinel pools one term for every written sigma pair at the 9 LVF
points of the sampled cells in both libraries, and for every arc edge's delay
in the ``both`` fit run at the reference point, whose split normal the stage
fits and turns into early and late sigmas about the nominal with the same
quantile function. Each term is (late - early) times the held-out quantile
asymmetry (q(Phi(1)) - median) - (median - q(Phi(-1))) at its column, both in
held-out sigmas. The standard error is the spread of the pooled sum over 1000
resamples of the held-out rows (seed 20), with the rows of one run resampled
together so that the correlation between its columns is kept. The sentinel
fails when z, the sum over its error, is below -3.090, where the written
skew opposes the held-out one. Correct pairs give a positive z wherever the
columns are skewed, so the false alarm is 1e-3 at most. A column whose split
normal cannot be fitted leaves its pair out, and the stage lists it.

The linear-leakage sentinel takes the leakage state with the widest sigma of
ln P in the ``both`` fit runs of the sampled cells (sky130hd nand3_1
A0_B1_C1 and sg13g2 nand3_1 A1_B1_C0). P0 is the fit run's 2 % quantile of
P, and D0 is open. The model Y is the mean of the split normal's Y over the
state's pairs, and its fit error the mean of their delta-method errors from
the stored covariance, because the pairs share the state's samples. The
held-out count below P0 is judged by its two-sided tail probability under a
binomial whose Y spreads normally by the fit error. The sentinel fails when
that probability is below 1e-3, or when a pair of the state has no split
normal fit, since its Y then cannot be judged. A first version judged the
normal z of the difference at 3.29. It gave a false alarm of 6 in 960
replicates of the sky130hd correct model, because a count with a mean near 4
has a skewed tail, so that version was stopped and replaced before a
threshold was fixed. The power figures below are all of the version in use.

Before the simulation below, the statistics were computed once on CI's
held-out runs of source revision edbfd7a while the form of the swap term was
chosen. The thresholds come from the false alarm alone and not from those
runs.

``make sentinel-power`` measures both sentinels by simulation from the
fitted models at the CI counts. Its truth model is the bootstrap's, built for
nand3_1 and xor2_1 of each kit. Each replicate draws every run of both cells
and refits as CI does: the LVF split normals of both libraries (50 and 400
or 250 samples), the ``both`` delays (200) and the joint split normal of
every pair of the widest state. It judges the correct fits and the faulty
ones on the same draws. The swap fault is simulated as CI builds it, where
the patched module makes the committed entries stale so that the main
library carries no LVF, and with every source swapped. The linear fault fits
P where ln P was meant. The runs in ``doc/sentinels.json`` hold 1000
replicates a kit, drawn on source revision 9a62e6a and summed up on 6b43a1e,
with 3.2 to 3.3 CPU seconds a replicate:

.. list-table::
   :header-rows: 1

   * - Share of replicates that fail
     - sky130hd
     - sg13g2
   * - swap sentinel, correct fits
     - 0 (z mean 1.23)
     - 0 (z mean 0.89)
   * - swap sentinel, the fault as CI builds it
     - 0.012 (z mean -0.71)
     - 0.006 (z mean -0.60)
   * - swap sentinel, every source swapped
     - 0.022
     - 0.006
   * - linear-leakage sentinel, correct fits
     - 0
     - 0.001 (one pair without a fit)
   * - linear-leakage sentinel, linear fits
     - 0.918
     - 0.578
   * - of which by the probability
     - 0.001
     - 0
   * - of which by a pair without a fit
     - 0.917
     - 0.578

Neither sentinel reaches power 0.99 at the CI counts. The mismatch skew of
both kits is small. Over the release fits of nand3_1 and xor2_1 the late
sigma is on average 1.12 to 1.19 times the early one in sky130hd and 1.02 to
1.03 times in sg13g2, so a swap moves a written 1-sigma quantile by 0.12 to
0.17 held-out sigmas on average, while the held-out asymmetry of one column
spreads by about 0.3 at 50 samples. The z of the swap grows as the root of
the counts, and
power 0.99 would need about 58 (sky130hd) and 82 (sg13g2) times every CI
count. The split normal's skew factor takes up most of the difference between
a linear and a logarithmic fit in the leakage tail, so the probability alone
catches the linear fit in 0.1 % of the replicates, and the linear fault is
caught mostly where P is too skewed for the factor's clamp of 5. By the mean
z alone the probability would need about 1400 and 900 times the ``both``
count.

On CI's own runs of source revision edbfd7a both sentinels pass with the
correct fits: the swap z is +0.03 over 302 pairs (sky130hd) and -1.31 over
518 (sg13g2), and the held-out counts are 10 of 200 where the model gives
0.0228 (probability 0.091) and 2 of 200 where it gives 0.0158 (0.86). In the
``linear_leakage`` fault's build 3 of the 6 pairs of the widest state have no
split normal fit in each kit, so the sentinel fails there. In the
``sigma_swap`` fault's build the swap z is -0.81 (sky130hd) and +1.04
(sg13g2), and the sentinel passes. Both faults stand in ``signoff/pending``
with these figures.

Release Y gate
--------------

The release Y gate judges the committed release evidence of every cell
(``yield/KIT_tt.json``, 1000 fit and 1000 held-out samples a cell of the
``both`` mode at the reference point) on every CI build. For each pair and
each of the four models it recomputes the model's Y on the pair's 5 x 5 budget
grid from the stored parameters, with the current code, and takes the largest
absolute difference from the held-out run's Y on that grid. It is one class
with one bound in probability.

The error of a model's Y at a budget is :math:`\sqrt{Y(1-Y)/n_h + g^T C g}`,
as for CI's Y classes, with C the covariance that the yield file stores for
that model and g the gradient of Y by the model's own parameters (five, seven
or nine), taken by central differences of the current Y code. The bound is the
largest of these errors over every fitted model, pair and budget, times the
two-sided normal quantile of a family-wise false alarm of 1e-3 over all of
them. ``make yield-bounds`` reads the models and the counts and no held-out Y.
On source revision b472e15 it gave:

.. list-table::
   :header-rows: 1

   * - Comparisons
     - Normal quantile
     - Largest standard error
     - Where
     - Bound
   * - 46,400 (13 cells, 464 pairs, four models, 25 budgets)
     - 5.599
     - 0.0209
     - sky130hd nor2_1 A_Y_B0 fall against A1_B1, logarithmic skewness
     - 0.117

``doc/yield_bounds.json`` was committed in d14fcc8, before the gate first read
the held-out Y. At 1000 held-out samples the binomial error of a Y of 0.5 is
0.016, so more than half of the largest error's variance is the held-out
binomial part.

What the release Y gate catches
-------------------------------

``make yield-bounds`` also finds, for every fitted pair model, the smallest
error that the gate catches with power 0.99 at that model's own standard
error. A shift of Y at the median budget is caught when it exceeds the bound
plus 2.326 standard errors there, which is 0.129 on the pair model with the
smallest error and 0.155 on the median one. A change of rho alone is caught
when the largest change of Y that it makes on the grid, less 2.326 standard
errors at that budget, exceeds the bound. The smallest such change is 0.199,
on sky130hd nand3_1 B_Y_A1C1 fall against A0_B0_C0 (linear skewness), and the
median over the pair models that have one is 0.84. On 247 of the 1856 pair
models no change of rho inside plus or minus 0.999 is caught, because no such
change moves their Y on the grid by more than the bound and that margin. The bound of 0.117 lies far
below 0.5, so unlike CI's mismatch-run Y gate this gate can fail on a wrong
dependence.

The faults judged by this gate were planted in copies of the project on
source revision 4904502, with the committed evidence. ``split_normal_swap``
failed 204 of the 280 split normal pairs of sky130hd and 137 of 184 of
sg13g2, among them the pair of each kit whose split normal marginal is most
skewed (sky130hd buf_1 A_X rise against A1, gamma of ln P 1.85, error +0.54,
and sg13g2 inv_1 A_Y rise against A0, gamma 1.80, error +0.44).
``linear_leakage_release`` failed every pair model of both kits.

Bootstrap of the release Y gate
-------------------------------

``make yield-bootstrap`` confirms the bound on nand3_1 of each kit, the cell
whose 48 pairs the other bootstraps use too. It runs only the two models whose
Y is in closed form, the bivariate and the split normal, because a refit of
the two skewness models at 1000 samples costs about four times as much. For
each pair model a replicate draws a fit run and a held-out run of 1000 samples
each from that model's own committed fit, refits the model, takes the budgets
from the replicate's fit samples, and records the largest absolute difference
between the refitted model's Y and the replicate's held-out Y on the grid. The
replicate's statistic is the worst of these over all 96 pair models of the
cell. Pairs are drawn independently, although the pairs of one cell share
their samples in the real runs.

The run on source revision fe6bf48 (``doc/yield_bootstrap.json``, seed 26,
200 replicates a kit, six workers beside other runs) gave:

.. list-table::
   :header-rows: 1

   * - Kit
     - Median
     - 99th percentile
     - Largest
     - Share of the bound at the 99th percentile
     - Failed fits
   * - sky130hd
     - 0.062
     - 0.087
     - 0.092
     - 0.74
     - 0
   * - sg13g2
     - 0.062
     - 0.081
     - 0.091
     - 0.69
     - 0

No replicate passed the bound of 0.117. The bootstrap covers 96 of the 1856
pair models and only the two closed-form models, with 200 replicates rather
than the 1000 of CI's bootstrap, so it confirms the bound on nand3_1 and is
not run for the skewness models or the other cells.
