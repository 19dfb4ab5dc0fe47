LVF template
============

.. This file is written by make lvf-template (pilot_skew/template_study.py)
   from doc/lvf_template.json; edit the generator, not this file.

OpenSTA interpolates an ``ocv_sigma`` table linearly in input slew and output
load between the points of its LVF template. Each kit's template is the
smallest subset of its 10 x 10 NLDM index that keeps both ends of both axes
and whose interpolated early and late sigma stays within 30% of the
sigma measured at 95% of the other index points, and within 50%
at all of them, for the delay and for the slew of every arc of the study
cells. Templates of up to 6 x 6 points are tried. An arc's
delay or slew that no such template meets is named below, and the template
is the smallest that meets all the others. Among templates of that size the
one with the smallest worst error of the named ones is taken, then the one
with the smallest worst error of the others.

Each sigma is taken about the study run's own nominal deck value, from the
split normal fitted to the column. The sampling error given below applies to
the measured sigma and to the template's own points alike, so a part of each
error is noise of the study itself. The table gives, for each arc's
delay and slew, the largest error over its edges, early and late, and the share
of errors within 30%, for the 3 x 3 template used before the study, for
the chosen one, and the best that any template of up to 6 x 6
points reaches. The template positions are set in
``montecarlo.LVF_POSITIONS``, and a test compares them with this study.

sky130hd
--------

The study ran 100 mismatch samples (run seed 1) of nand3_1 and xor2_1 at all 10 x 10 points, on ab33f32, in 0.4 hours of wall time. The chosen template has 6 x 6 points, at positions [0, 5, 6, 7, 8, 9] of the slew index and [0, 2, 3, 4, 5, 9] of the load index:

* input slew 0.01, 0.1618, 0.2823, 0.4926, 0.8596, 1.5 ns
* output load 0.0005, 0.002007, 0.004021, 0.008055, 0.01614, 0.26 pF

The study's own relative standard error of a sigma at 100 samples is 12% (largest 14%) for early and 12% (largest 14%) for late, from 200 parametric bootstrap replicates of each column at the grid's corners and middle.
No template of at most 6 x 6 points meets the limits for the slew of these arcs: nand3_1 A_Y_B1C1 slew, nand3_1 B_Y_A1C1 slew, nand3_1 C_Y_A1B1 slew, xor2_1 A_X_B1 slew, xor2_1 B_X_A1 slew. The best columns give the share within and the smallest worst error that any template reaches for each.

=======  ========  ========  ===========  ============  ============  =============  =====  ==========  ===========
cell     arc       quantity  3 x 3 worst  3 x 3 within  chosen worst  chosen within  meets  best worst  best within
=======  ========  ========  ===========  ============  ============  =============  =====  ==========  ===========
nand3_1  A_Y_B1C1  delay     44%          98%           44%           98%            yes    14%         100%
nand3_1  A_Y_B1C1  slew      676%         75%           539%          89%            no     104%        94%
nand3_1  B_Y_A1C1  delay     41%          97%           41%           99%            yes    12%         100%
nand3_1  B_Y_A1C1  slew      387%         76%           207%          91%            no     67%         96%
nand3_1  C_Y_A1B1  delay     36%          99%           33%           99%            yes    14%         100%
nand3_1  C_Y_A1B1  slew      356%         80%           188%          95%            no     81%         97%
xor2_1   A_X_B0    delay     31%          100%          22%           100%           yes    7%          100%
xor2_1   A_X_B0    slew      485%         93%           26%           100%           yes    21%         100%
xor2_1   A_X_B1    delay     27%          100%          25%           100%           yes    10%         100%
xor2_1   A_X_B1    slew      254%         78%           156%          95%            no     54%         96%
xor2_1   B_X_A0    delay     21%          100%          15%           100%           yes    5%          100%
xor2_1   B_X_A0    slew      188%         91%           43%           99%            yes    43%         99%
xor2_1   B_X_A1    delay     37%          99%           37%           99%            yes    12%         100%
xor2_1   B_X_A1    slew      849%         77%           166%          89%            no     90%         95%
=======  ========  ========  ===========  ============  ============  =============  =====  ==========  ===========
