Bounds of the held-out gates
============================

The held-out gates judge the LVF of both written libraries and the split
normal's Y of CI's sampled cells (nand3_1 and xor2_1 of each kit) against the
held-out runs, which have run seed 2 and which no fit reads. Each class of
quantity has one absolute bound. The bounds are fixed in ``doc/bounds.json``
by ``make bounds``, which reads only the fit runs (run seed 1), the committed
LVF file and the counts of the held-out runs. The file was derived on source
revision 2bb9fe1 and committed in ead4e94, before any gate read a held-out
run. A bound is never widened by hand. If it comes out too wide to catch what
you need, raise the counts and derive it again.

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
   * - mismatch held-out run (run seed 2), 13 points
     - 50
     - 50
   * - ``both`` fit run (run seed 1), reference point
     - 200
     - 200
   * - ``both`` held-out run (run seed 2), reference point
     - 200
     - 200
   * - release LVF fit, the main library's LVF
     - 400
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
     - 14 arcs x 2 edges x 13 points x 4 levels x 2 libraries = 2,912 each
   * - delay scale and slew scale
     - 14 arcs x 2 edges x 2 libraries = 56 each
   * - Y
     - 160 pairs x 25 budgets x 2 runs (``both`` and mismatch) = 8,000
   * - all classes
     - 13,936, so the normal quantile is z = 5.387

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
   release fit at that point, whose 250 or 400 samples give the best estimate
   of the shape for both libraries. The two errors are independent and add
   in quadrature. The main library's n is the release count and the sample
   library's the CI fit count. A between point has no fit of its own, so it
   takes the largest error of its four grid neighbours at each level.

Scale classes
   The scale of an arc edge is
   :math:`T = \ln(S_L / S_h)`, where :math:`S_L = \sum_j (q_j(\Phi(3)) - q_j(\Phi(-3)))/s_j`
   is the written spread and :math:`S_h = \sum_j \sum_k \mathrm{sign}(k)\,\hat q_j(\Phi(k))/s_j`
   the held-out one over the 13 points. Its error is
   :math:`\sqrt{(\sigma_{S_L}/S_L)^2 + (\sigma_{S_h}/S_h)^2}`. Each point's
   share of :math:`\sigma_{S_h}` comes from the order-statistic covariance
   :math:`\min(p_a, p_b)(1 - \max(p_a, p_b)) / (n_h f_a f_b)` of its four
   quantiles, and its share of :math:`\sigma_{S_L}` from the gradient of
   :math:`q(\Phi(3)) - q(\Phi(-3))` through :math:`I^{-1}/n`. The shares are
   added over the points rather than in quadrature, because every point of a
   sample shares one draw, and full correlation bounds the sum from above.

Y class
   The error of the split normal's Y at a budget is
   :math:`\sqrt{Y(1-Y)/n_h + g^T C g}`, with C the covariance that the fit
   file stores (the inverse Fisher information of the fitted model) and g
   the gradient of Y by the seven parameters, taken by central differences.

``make bounds`` on source revision 2bb9fe1, reading the CI fit runs that
were sampled and fitted on source revision edbfd7a with the fit files' stored
covariance added (committed in 2bb9fe1), gave:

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
   * - Y
     - 0.0939
     - sg13g2 mismatch run, nand3_1 A_Y_B1C1 rise against A0_B0_C1, D0 at
       the 90 % and P0 at the 50 % quantile
     - 0.506

Every largest error lies in the sample library or the mismatch run, whose
fits have 50 samples. The held-out sample quantile at Phi(2) of 50 samples
alone has an error of 0.39 held-out sigmas, and the binomial error of an
empirical Y of 0.5 is 0.071, so CI's gates can catch gross errors only.

Bootstrap
---------

BOOTSTRAP_SECTION

What the gates catch
--------------------

POWER_SECTION
