# Release yield of sky130_fd_sc_hd (tt)

This report gives the release yield evidence of sky130hd. It reads the committed yield file `yield/sky130hd_tt.json`, the release Y gate's bound file and the kit's recorded misses, and no simulation ran for it. It was written by `python -m pilot_skew.release_report` on source revision 9547506, whose code recomputed every model's Y from its committed parameters. Y = P(D <= D0, P <= P0) is the probability that a cell meets a delay budget D0 and a leakage budget P0 together. D is the delay of an arc edge at the reference point over its nominal delay, and P is the leakage of a state over its nominal leakage. A pair is one arc edge against one leakage state.

## What was run

Every entry comes from the both mode, which reads the kit's process section `mc` and its mismatch section `tt_mm` together, composed by the kit stage as `mc_mm`. The fit run has run seed 1 and is the only run that the four models were fitted to. The held-out run has run seed 2, and no fit reads it. The kit's reference point is 5_5, an input slew of 161.8 ps and a load of 16.14 fF, the middle slew and load of the grid.

| Cell | Fit samples | Held-out samples | Point | Pairs | Entry made on source revision |
|---|---|---|---|---|---|
| inv_1 | 1000 | 1000 | 5_5 | 4 | 148ba36 |
| buf_1 | 1000 | 1000 | 5_5 | 4 | 148ba36 |
| nand3_1 | 1000 | 1000 | 5_5 | 48 | 148ba36 |
| nor2_1 | 1000 | 1000 | 5_5 | 16 | 148ba36 |
| a21oi_1 | 1000 | 1000 | 5_5 | 80 | 148ba36 |
| mux2_1 | 1000 | 1000 | 5_5 | 96 | 148ba36 |
| xor2_1 | 1000 | 1000 | 5_5 | 32 | 148ba36 |

Every one of the kit's 7 cells has an entry.

The release Y gate judges every model's Y on every pair against one bound on |model Y - held-out Y| of 0.1169, read from `doc/yield_bounds.json`. `make yield-bounds` derived it on source revision b472e15. It is the largest standard error of a model's Y, 0.02087 (sky130hd nor2_1 A_Y_B0 fall / A1_B1 logarithmic skewness), times 5.599, the normal quantile that holds the family-wise false-alarm rate of the gate's 46400 comparisons at 0.001.

The bound was derived for these cells at 1000 fit and 1000 held-out samples a cell.

## Fits of the four models

Each model was fitted by maximum likelihood to every pair of the fit run. R2, RMSE and SSE compare its density with the histogram density of the fit samples over every bin, empty bins included. The median is taken over the pairs that the model was fitted on, and the worst pair has the lowest R2 or the highest RMSE or SSE, the first such pair on a tie. Failed counts the pairs whose fit did not converge, ended on a bound or had a singular information matrix. Those pairs hold no figure and are left out of every table.

| Cell | Model | Failed | Median R2 | Worst R2 | Median RMSE | Worst RMSE | Median SSE | Worst SSE |
|---|---|---|---|---|---|---|---|---|
| inv_1 | bivariate normal | 0 of 4 | 0.942 | 0.831 (A_Y fall, A0) | 1.488 | 4.613 (A_Y rise, A1) | 244.3 | 2128 (A_Y rise, A1) |
| inv_1 | split normal | 0 of 4 | 0.950 | 0.666 (A_Y fall, A0) | 1.682 | 4.161 (A_Y rise, A1) | 290.1 | 1731 (A_Y rise, A1) |
| inv_1 | linear skewness | 0 of 4 | 0.950 | 0.693 (A_Y fall, A0) | 1.641 | 4.192 (A_Y rise, A1) | 277.2 | 1757 (A_Y rise, A1) |
| inv_1 | logarithmic skewness | 0 of 4 | 0.949 | 0.689 (A_Y fall, A0) | 1.643 | 4.196 (A_Y rise, A1) | 277.5 | 1761 (A_Y rise, A1) |
| buf_1 | bivariate normal | 0 of 4 | 0.891 | 0.856 (A_X fall, A0) | 4.373 | 4.908 (A_X fall, A0) | 1915 | 2409 (A_X fall, A0) |
| buf_1 | split normal | 0 of 4 | 0.938 | 0.926 (A_X fall, A0) | 3.281 | 3.524 (A_X fall, A0) | 1078 | 1242 (A_X fall, A0) |
| buf_1 | linear skewness | 0 of 4 | 0.944 | 0.931 (A_X fall, A0) | 3.036 | 3.396 (A_X fall, A0) | 924.6 | 1153 (A_X fall, A0) |
| buf_1 | logarithmic skewness | 0 of 4 | 0.946 | 0.931 (A_X fall, A0) | 2.985 | 3.393 (A_X fall, A0) | 892.3 | 1152 (A_X fall, A0) |
| nand3_1 | bivariate normal | 0 of 48 | 0.931 | 0.838 (A_Y_B1C1 fall, A0_B0_C1) | 1.791 | 6.59 (A_Y_B1C1 rise, A1_B1_C1) | 320.7 | 4343 (A_Y_B1C1 rise, A1_B1_C1) |
| nand3_1 | split normal | 0 of 48 | 0.956 | 0.902 (A_Y_B1C1 fall, A0_B1_C1) | 1.517 | 6.655 (A_Y_B1C1 rise, A1_B1_C1) | 230.3 | 4429 (A_Y_B1C1 rise, A1_B1_C1) |
| nand3_1 | linear skewness | 0 of 48 | 0.955 | 0.903 (B_Y_A1C1 rise, A0_B0_C1) | 1.438 | 6.712 (A_Y_B1C1 rise, A1_B1_C1) | 207.2 | 4505 (A_Y_B1C1 rise, A1_B1_C1) |
| nand3_1 | logarithmic skewness | 0 of 48 | 0.956 | 0.903 (B_Y_A1C1 rise, A0_B0_C1) | 1.349 | 6.693 (A_Y_B1C1 rise, A1_B1_C1) | 182 | 4480 (A_Y_B1C1 rise, A1_B1_C1) |
| nor2_1 | bivariate normal | 0 of 16 | 0.966 | 0.864 (B_Y_A0 fall, A0_B0) | 1.89 | 3.936 (A_Y_B0 rise, A1_B0) | 357.1 | 1549 (A_Y_B0 rise, A1_B0) |
| nor2_1 | split normal | 0 of 16 | 0.967 | 0.904 (A_Y_B0 fall, A0_B0) | 1.84 | 3.704 (A_Y_B0 rise, A1_B0) | 338.8 | 1372 (A_Y_B0 rise, A1_B0) |
| nor2_1 | linear skewness | 0 of 16 | 0.967 | 0.910 (A_Y_B0 fall, A0_B0) | 1.828 | 3.829 (A_Y_B0 rise, A1_B0) | 334.2 | 1467 (A_Y_B0 rise, A1_B0) |
| nor2_1 | logarithmic skewness | 0 of 16 | 0.967 | 0.902 (A_Y_B0 fall, A0_B0) | 1.828 | 3.823 (A_Y_B0 rise, A1_B0) | 334.2 | 1462 (A_Y_B0 rise, A1_B0) |
| a21oi_1 | bivariate normal | 0 of 80 | 0.958 | 0.872 (A1_Y_A21B10 fall, A10_A21_B10) | 1.71 | 4.907 (A1_Y_A21B10 rise, A11_A20_B11) | 292.4 | 2408 (A1_Y_A21B10 rise, A11_A20_B11) |
| a21oi_1 | split normal | 0 of 80 | 0.963 | 0.836 (B1_Y_A11A20 fall, A10_A20_B10) | 1.686 | 4.708 (A1_Y_A21B10 rise, A10_A20_B11) | 284.1 | 2217 (A1_Y_A21B10 rise, A10_A20_B11) |
| a21oi_1 | linear skewness | 0 of 80 | 0.964 | 0.821 (B1_Y_A11A20 fall, A10_A20_B10) | 1.671 | 4.678 (A1_Y_A21B10 rise, A10_A20_B11) | 279.1 | 2189 (A1_Y_A21B10 rise, A10_A20_B11) |
| a21oi_1 | logarithmic skewness | 0 of 80 | 0.964 | 0.812 (B1_Y_A11A20 fall, A10_A20_B10) | 1.675 | 4.676 (A1_Y_A21B10 rise, A10_A20_B11) | 280.4 | 2186 (A1_Y_A21B10 rise, A10_A20_B11) |
| mux2_1 | bivariate normal | 0 of 96 | 0.948 | 0.875 (A0_X_A11S0 rise, A00_A10_S0) | 2.774 | 7.064 (S_X_A01A10 rise, A01_A11_S1) | 769.8 | 4990 (S_X_A01A10 rise, A01_A11_S1) |
| mux2_1 | split normal | 0 of 96 | 0.958 | 0.925 (A0_X_A11S0 rise, A00_A11_S0) | 2.536 | 6.265 (S_X_A01A10 rise, A01_A11_S1) | 643.1 | 3925 (S_X_A01A10 rise, A01_A11_S1) |
| mux2_1 | linear skewness | 0 of 96 | 0.959 | 0.935 (A0_X_A11S0 rise, A00_A11_S0) | 2.478 | 6.23 (A1_X_A00S1 fall, A01_A11_S1) | 614.1 | 3882 (A1_X_A00S1 fall, A01_A11_S1) |
| mux2_1 | logarithmic skewness | 0 of 96 | 0.959 | 0.936 (A0_X_A11S0 rise, A00_A11_S0) | 2.479 | 6.264 (A1_X_A00S1 fall, A01_A11_S1) | 614.5 | 3924 (A1_X_A00S1 fall, A01_A11_S1) |
| xor2_1 | bivariate normal | 0 of 32 | 0.949 | 0.919 (A_X_B1 fall, A0_B1) | 2.383 | 4.568 (B_X_A1 rise, A1_B1) | 568.1 | 2087 (B_X_A1 rise, A1_B1) |
| xor2_1 | split normal | 0 of 32 | 0.963 | 0.939 (A_X_B1 fall, A0_B1) | 1.919 | 4.651 (B_X_A1 rise, A1_B1) | 368.3 | 2163 (B_X_A1 rise, A1_B1) |
| xor2_1 | linear skewness | 0 of 32 | 0.964 | 0.942 (A_X_B1 fall, A0_B1) | 1.916 | 4.616 (B_X_A1 rise, A1_B1) | 367.3 | 2130 (B_X_A1 rise, A1_B1) |
| xor2_1 | logarithmic skewness | 0 of 32 | 0.964 | 0.942 (A_X_B1 fall, A0_B1) | 1.915 | 4.618 (B_X_A1 rise, A1_B1) | 366.9 | 2133 (B_X_A1 rise, A1_B1) |

## Y against the held-out run

For each cell the table takes the pair whose ln P is most skewed, the largest |skewness| of the fit samples' ln P, the first such pair on a tie. The budgets D0 (rows) and P0 (columns) lie at the 10, 25, 50, 75 and 90 % quantiles of the pair's fit samples. Each entry gives Y in the order bivariate normal / split normal / linear skewness / logarithmic skewness / held-out. A model's Y is recomputed here from its committed parameters, held-out is the fraction of held-out samples within both budgets, and - marks a model that was not fitted on the pair.

### inv_1

The pair A_Y fall, A0, whose ln P has a skewness of 0.182.

| D0 | P0 0.3772 (10 %) | P0 0.5987 (25 %) | P0 1.017 (50 %) | P0 1.797 (75 %) | P0 2.945 (90 %) |
|---|---|---|---|---|---|
| 0.9375 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.017 / 0.012 / 0.014 / 0.012 / 0.013 |
| 0.9651 (25 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.022 / 0.023 / 0.022 / 0.022 / 0.019 | 0.145 / 0.137 / 0.145 / 0.141 / 0.127 |
| 0.9996 (50 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.026 / 0.040 / 0.036 / 0.039 / 0.029 | 0.259 / 0.274 / 0.269 / 0.271 / 0.256 | 0.410 / 0.415 / 0.420 / 0.418 / 0.388 |
| 1.0326 (75 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.021 / 0.022 / 0.024 / 0.022 / 0.017 | 0.243 / 0.260 / 0.253 / 0.255 / 0.262 | 0.515 / 0.520 / 0.512 / 0.511 / 0.523 | 0.666 / 0.661 / 0.662 / 0.658 / 0.655 |
| 1.0638 (90 %) | 0.016 / 0.010 / 0.011 / 0.011 / 0.013 | 0.148 / 0.150 / 0.152 / 0.151 / 0.143 | 0.399 / 0.413 / 0.402 / 0.407 / 0.416 | 0.671 / 0.673 / 0.661 / 0.663 / 0.677 | 0.821 / 0.813 / 0.812 / 0.810 / 0.809 |

### buf_1

The pair A_X rise, A1, whose ln P has a skewness of 1.764.

| D0 | P0 0.9323 (10 %) | P0 0.9695 (25 %) | P0 1.013 (50 %) | P0 1.078 (75 %) | P0 1.168 (90 %) |
|---|---|---|---|---|---|
| 0.9535 (10 %) | 0.015 / 0.009 / 0.008 / 0.008 / 0.012 | 0.026 / 0.023 / 0.022 / 0.022 / 0.030 | 0.042 / 0.041 / 0.040 / 0.040 / 0.053 | 0.067 / 0.062 / 0.063 / 0.063 / 0.093 | 0.090 / 0.081 / 0.083 / 0.083 / 0.113 |
| 0.9735 (25 %) | 0.035 / 0.023 / 0.022 / 0.022 / 0.021 | 0.059 / 0.060 / 0.057 / 0.058 / 0.063 | 0.095 / 0.104 / 0.102 / 0.103 / 0.114 | 0.149 / 0.158 / 0.160 / 0.161 / 0.179 | 0.201 / 0.204 / 0.210 / 0.210 / 0.220 |
| 1.0007 (50 %) | 0.074 / 0.053 / 0.051 / 0.052 / 0.054 | 0.127 / 0.134 / 0.131 / 0.132 / 0.151 | 0.204 / 0.230 / 0.230 / 0.230 / 0.279 | 0.320 / 0.345 / 0.350 / 0.351 / 0.398 | 0.430 / 0.445 / 0.453 / 0.453 / 0.473 |
| 1.0279 (75 %) | 0.116 / 0.080 / 0.080 / 0.080 / 0.084 | 0.198 / 0.202 / 0.201 / 0.202 / 0.223 | 0.317 / 0.344 / 0.346 / 0.346 / 0.410 | 0.496 / 0.515 / 0.521 / 0.521 / 0.598 | 0.665 / 0.661 / 0.668 / 0.668 / 0.706 |
| 1.0518 (90 %) | 0.140 / 0.096 / 0.097 / 0.097 / 0.101 | 0.239 / 0.240 / 0.242 / 0.242 / 0.257 | 0.383 / 0.409 / 0.413 / 0.412 / 0.487 | 0.598 / 0.611 / 0.616 / 0.616 / 0.713 | 0.801 / 0.783 / 0.788 / 0.787 / 0.839 |

### nand3_1

The pair A_Y_B1C1 fall, A1_B0_C0, whose ln P has a skewness of 0.787.

| D0 | P0 0.8555 (10 %) | P0 0.9179 (25 %) | P0 0.9912 (50 %) | P0 1.083 (75 %) | P0 1.202 (90 %) |
|---|---|---|---|---|---|
| 0.9524 (10 %) | 0.005 / 0.004 / 0.003 / 0.003 / 0.002 | 0.013 / 0.013 / 0.013 / 0.013 / 0.010 | 0.029 / 0.031 / 0.032 / 0.031 / 0.027 | 0.054 / 0.055 / 0.055 / 0.054 / 0.060 | 0.082 / 0.080 / 0.078 / 0.078 / 0.085 |
| 0.9759 (25 %) | 0.017 / 0.013 / 0.013 / 0.013 / 0.008 | 0.041 / 0.042 / 0.043 / 0.043 / 0.026 | 0.085 / 0.093 / 0.095 / 0.094 / 0.089 | 0.149 / 0.155 / 0.156 / 0.155 / 0.177 | 0.215 / 0.214 / 0.211 / 0.211 / 0.231 |
| 0.9997 (50 %) | 0.041 / 0.033 / 0.033 / 0.033 / 0.026 | 0.093 / 0.096 / 0.099 / 0.099 / 0.063 | 0.183 / 0.200 / 0.203 / 0.204 / 0.177 | 0.306 / 0.317 / 0.319 / 0.320 / 0.328 | 0.422 / 0.420 / 0.419 / 0.420 / 0.416 |
| 1.0241 (75 %) | 0.074 / 0.060 / 0.060 / 0.060 / 0.054 | 0.161 / 0.166 / 0.167 / 0.168 / 0.121 | 0.302 / 0.324 / 0.327 / 0.328 / 0.310 | 0.483 / 0.494 / 0.497 / 0.498 / 0.532 | 0.643 / 0.636 / 0.636 / 0.637 / 0.654 |
| 1.0475 (90 %) | 0.103 / 0.085 / 0.084 / 0.084 / 0.073 | 0.216 / 0.221 / 0.221 / 0.221 / 0.163 | 0.391 / 0.415 / 0.417 / 0.417 / 0.392 | 0.607 / 0.617 / 0.620 / 0.620 / 0.659 | 0.791 / 0.780 / 0.780 / 0.781 / 0.798 |

### nor2_1

The pair A_Y_B0 fall, A1_B1, whose ln P has a skewness of -0.189.

| D0 | P0 0.8798 (10 %) | P0 0.9319 (25 %) | P0 0.9917 (50 %) | P0 1.059 (75 %) | P0 1.124 (90 %) |
|---|---|---|---|---|---|
| 0.9392 (10 %) | 0.010 / 0.010 / 0.010 / 0.010 / 0.009 | 0.024 / 0.024 / 0.024 / 0.024 / 0.023 | 0.046 / 0.045 / 0.045 / 0.045 / 0.040 | 0.068 / 0.069 / 0.069 / 0.069 / 0.060 | 0.082 / 0.084 / 0.084 / 0.084 / 0.075 |
| 0.9698 (25 %) | 0.026 / 0.027 / 0.028 / 0.028 / 0.025 | 0.065 / 0.064 / 0.064 / 0.064 / 0.062 | 0.127 / 0.124 / 0.123 / 0.123 / 0.120 | 0.191 / 0.189 / 0.189 / 0.189 / 0.194 | 0.229 / 0.229 / 0.229 / 0.229 / 0.235 |
| 1.0018 (50 %) | 0.053 / 0.055 / 0.055 / 0.055 / 0.050 | 0.132 / 0.129 / 0.129 / 0.129 / 0.123 | 0.257 / 0.250 / 0.249 / 0.249 / 0.237 | 0.387 / 0.383 / 0.382 / 0.383 / 0.397 | 0.465 / 0.464 / 0.464 / 0.464 / 0.486 |
| 1.0299 (75 %) | 0.076 / 0.079 / 0.079 / 0.079 / 0.071 | 0.189 / 0.187 / 0.186 / 0.186 / 0.180 | 0.370 / 0.361 / 0.361 / 0.361 / 0.343 | 0.559 / 0.555 / 0.555 / 0.555 / 0.556 | 0.672 / 0.674 / 0.674 / 0.674 / 0.681 |
| 1.0585 (90 %) | 0.092 / 0.095 / 0.095 / 0.095 / 0.078 | 0.229 / 0.226 / 0.226 / 0.226 / 0.209 | 0.448 / 0.438 / 0.438 / 0.438 / 0.409 | 0.676 / 0.674 / 0.674 / 0.674 / 0.662 | 0.814 / 0.819 / 0.819 / 0.819 / 0.814 |

### a21oi_1

The pair A1_Y_A21B10 fall, A10_A20_B10, whose ln P has a skewness of 0.576.

| D0 | P0 0.545 (10 %) | P0 0.7065 (25 %) | P0 1.037 (50 %) | P0 1.57 (75 %) | P0 2.43 (90 %) |
|---|---|---|---|---|---|
| 0.9465 (10 %) | 0.011 / 0.008 / 0.007 / 0.008 / 0.004 | 0.021 / 0.020 / 0.020 / 0.020 / 0.011 | 0.043 / 0.042 / 0.044 / 0.044 / 0.030 | 0.068 / 0.064 / 0.066 / 0.065 / 0.058 | 0.086 / 0.079 / 0.080 / 0.079 / 0.071 |
| 0.9697 (25 %) | 0.026 / 0.021 / 0.020 / 0.021 / 0.019 | 0.051 / 0.054 / 0.053 / 0.054 / 0.042 | 0.104 / 0.115 / 0.116 / 0.116 / 0.096 | 0.166 / 0.171 / 0.173 / 0.171 / 0.149 | 0.209 / 0.209 / 0.211 / 0.209 / 0.190 |
| 0.9980 (50 %) | 0.056 / 0.048 / 0.045 / 0.047 / 0.031 | 0.108 / 0.118 / 0.117 / 0.118 / 0.080 | 0.220 / 0.248 / 0.248 / 0.248 / 0.213 | 0.349 / 0.368 / 0.368 / 0.367 / 0.323 | 0.439 / 0.447 / 0.448 / 0.446 / 0.407 |
| 1.0270 (75 %) | 0.088 / 0.074 / 0.072 / 0.073 / 0.066 | 0.170 / 0.182 / 0.181 / 0.182 / 0.158 | 0.344 / 0.378 / 0.379 / 0.379 / 0.363 | 0.544 / 0.557 / 0.557 / 0.557 / 0.528 | 0.681 / 0.675 / 0.676 / 0.675 / 0.650 |
| 1.0504 (90 %) | 0.106 / 0.089 / 0.088 / 0.088 / 0.083 | 0.204 / 0.217 / 0.216 / 0.217 / 0.194 | 0.413 / 0.449 / 0.450 / 0.450 / 0.443 | 0.650 / 0.659 / 0.659 / 0.659 / 0.641 | 0.814 / 0.797 / 0.798 / 0.797 / 0.782 |

### mux2_1

The pair A0_X_A10S0 rise, A00_A10_S0, whose ln P has a skewness of 2.068.

| D0 | P0 0.9016 (10 %) | P0 0.9618 (25 %) | P0 1.039 (50 %) | P0 1.127 (75 %) | P0 1.267 (90 %) |
|---|---|---|---|---|---|
| 0.9501 (10 %) | 0.002 / 0.001 / 0.001 / 0.001 / 0.000 | 0.006 / 0.005 / 0.007 / 0.007 / 0.004 | 0.016 / 0.017 / 0.020 / 0.019 / 0.013 | 0.033 / 0.034 / 0.036 / 0.034 / 0.029 | 0.065 / 0.061 / 0.058 / 0.056 / 0.055 |
| 0.9768 (25 %) | 0.011 / 0.006 / 0.007 / 0.007 / 0.003 | 0.025 / 0.026 / 0.030 / 0.030 / 0.021 | 0.057 / 0.070 / 0.074 / 0.073 / 0.075 | 0.106 / 0.124 / 0.124 / 0.121 / 0.143 | 0.183 / 0.196 / 0.185 / 0.181 / 0.217 |
| 1.0067 (50 %) | 0.036 / 0.024 / 0.025 / 0.026 / 0.028 | 0.077 / 0.081 / 0.088 / 0.089 / 0.096 | 0.153 / 0.185 / 0.193 / 0.194 / 0.220 | 0.258 / 0.297 / 0.300 / 0.300 / 0.355 | 0.400 / 0.427 / 0.419 / 0.416 / 0.468 |
| 1.0343 (75 %) | 0.076 / 0.050 / 0.051 / 0.051 / 0.044 | 0.148 / 0.146 / 0.155 / 0.157 / 0.155 | 0.271 / 0.300 / 0.314 / 0.317 / 0.347 | 0.426 / 0.454 / 0.468 / 0.470 / 0.543 | 0.614 / 0.620 / 0.627 / 0.627 / 0.681 |
| 1.0622 (90 %) | 0.116 / 0.076 / 0.077 / 0.077 / 0.066 | 0.214 / 0.204 / 0.212 / 0.214 / 0.211 | 0.370 / 0.389 / 0.407 / 0.409 / 0.443 | 0.554 / 0.567 / 0.588 / 0.591 / 0.675 | 0.765 / 0.751 / 0.767 / 0.768 / 0.823 |

### xor2_1

The pair A_X_B0 rise, A0_B0, whose ln P has a skewness of 0.817.

| D0 | P0 0.8865 (10 %) | P0 0.9514 (25 %) | P0 1.042 (50 %) | P0 1.142 (75 %) | P0 1.256 (90 %) |
|---|---|---|---|---|---|
| 0.9695 (10 %) | 0.001 / 0.000 / 0.000 / 0.000 / 0.000 | 0.003 / 0.003 / 0.003 / 0.003 / 0.002 | 0.013 / 0.015 / 0.015 / 0.015 / 0.010 | 0.036 / 0.036 / 0.037 / 0.037 / 0.027 | 0.066 / 0.061 / 0.064 / 0.064 / 0.057 |
| 0.9840 (25 %) | 0.004 / 0.002 / 0.002 / 0.002 / 0.000 | 0.014 / 0.014 / 0.013 / 0.014 / 0.005 | 0.048 / 0.060 / 0.058 / 0.058 / 0.034 | 0.111 / 0.121 / 0.124 / 0.124 / 0.096 | 0.181 / 0.182 / 0.191 / 0.190 / 0.165 |
| 1.0009 (50 %) | 0.016 / 0.010 / 0.011 / 0.011 / 0.007 | 0.050 / 0.053 / 0.051 / 0.051 / 0.045 | 0.144 / 0.173 / 0.168 / 0.169 / 0.154 | 0.280 / 0.305 / 0.305 / 0.305 / 0.298 | 0.404 / 0.414 / 0.422 / 0.421 / 0.404 |
| 1.0192 (75 %) | 0.045 / 0.031 / 0.031 / 0.031 / 0.026 | 0.120 / 0.124 / 0.120 / 0.120 / 0.103 | 0.291 / 0.326 / 0.316 / 0.317 / 0.319 | 0.497 / 0.516 / 0.510 / 0.510 / 0.530 | 0.659 / 0.656 / 0.656 / 0.656 / 0.658 |
| 1.0339 (90 %) | 0.074 / 0.052 / 0.053 / 0.053 / 0.051 | 0.177 / 0.180 / 0.177 / 0.177 / 0.164 | 0.390 / 0.422 / 0.412 / 0.412 / 0.428 | 0.625 / 0.635 / 0.627 / 0.627 / 0.666 | 0.799 / 0.785 / 0.782 / 0.782 / 0.800 |

## The release gate's worst errors

The release gate takes each fitted model's largest |model Y - held-out Y| of a pair over the 25 budgets, with Y recomputed by the current code, and fails when it lies past the bound. A pair model is one model on one pair. These are the 10 largest of the kit's 1120 pair models, the earlier one on a tie.

| Cell | Pair | Model | D0 | P0 | Model Y - held-out Y | Past the bound | Recorded |
|---|---|---|---|---|---|---|---|
| mux2_1 | A0_X_A11S0 rise, A00_A10_S0 | bivariate normal | 1.0613 (90 %) | 1.127 (75 %) | -0.1238 | yes | yes |
| mux2_1 | A0_X_A10S0 fall, A00_A10_S0 | bivariate normal | 1.0423 (90 %) | 1.127 (75 %) | -0.1226 | yes | yes |
| mux2_1 | S_X_A00A11 fall, A00_A10_S0 | bivariate normal | 1.0394 (90 %) | 1.127 (75 %) | -0.1224 | yes | yes |
| mux2_1 | A0_X_A10S0 rise, A00_A10_S0 | bivariate normal | 1.0622 (90 %) | 1.127 (75 %) | -0.1210 | yes | yes |
| mux2_1 | A0_X_A10S0 fall, A01_A10_S1 | bivariate normal | 1.0423 (90 %) | 1.064 (75 %) | -0.1194 | yes | yes |
| mux2_1 | A0_X_A11S0 rise, A00_A11_S0 | bivariate normal | 1.0345 (75 %) | 1.16 (75 %) | -0.1175 | yes | yes |
| mux2_1 | S_X_A00A11 fall, A01_A10_S1 | bivariate normal | 1.0394 (90 %) | 1.064 (75 %) | -0.1170 | yes | yes |
| mux2_1 | A0_X_A10S0 rise, A00_A11_S0 | bivariate normal | 1.0343 (75 %) | 1.16 (75 %) | -0.1157 | no | no |
| buf_1 | A_X rise, A1 | bivariate normal | 1.0518 (90 %) | 1.078 (75 %) | -0.1151 | no | no |
| mux2_1 | A0_X_A11S0 fall, A00_A10_S0 | bivariate normal | 1.0397 (90 %) | 1.127 (75 %) | -0.1140 | no | no |

7 of the 1120 pair models lie past the bound of 0.1169. 7 of them are recorded as misses in `yield/sky130hd_tt_misses.json`.

## Improvement ratios

The abstract of "Estimation of Joint Probability Density Function of Delay and Leakage Power with Variable Skewness" gives the skewness models 23.3 (linear) and 38.5 (logarithmic) times the R2 of the bivariate normal, and 14.6 % lower RMSE and 26.2 % lower SSE with logarithmic skewness. The table prints them in parentheses beside the kit's own ratios over its 280 pairs. The R2 ratio is a model's median R2 over the median R2 of the bivariate normal. The RMSE and SSE reductions are 1 minus the median over the pairs of the model's figure over the bivariate normal's on the same pair, in percent. Each is taken over the pairs where both models were fitted. R2 is at most 1, so the R2 ratio cannot exceed 1 over the bivariate normal's median R2. The paper's ratios are given for comparison only, and no figure here is required to reach them.

| Model | Compared pairs | R2 ratio (paper) | RMSE reduction (paper) | SSE reduction (paper) |
|---|---|---|---|---|
| split normal | 280 of 280 | 1.009 | 10.0 % | 18.9 % |
| linear skewness | 280 of 280 | 1.011 (23.3) | 11.0 % | 20.7 % |
| logarithmic skewness | 280 of 280 | 1.010 (38.5) | 10.8 % (14.6 %) | 20.4 % (26.2 %) |

## Process spread against the kit's corners

For every cell of each kit the nominal sample deck ran at the reference point (the middle slew and load of the grid) once with each of the kit's tt, ss and ff sections, and the process-mode Monte Carlo ran on the same point. The table gives the process run's mean and sigma (the sample standard deviation) of each arc edge's delay and of each state's ln P, with P the leakage in W, and how far ss and ff lie from tt in those sigmas. Leakage is compared as ln P throughout. Its ratios are negative where ss leaks less than tt and ff more. A corner counts as near 3 sigmas when it lies 2 to 4 process sigmas from tt. No mismatch section and no other temperature or supply ran here.

### sky130hd

The corner sections were `tt`, `ss`, `ff` and the process section `mc`, with 200 samples a cell of run seed 1 at point 5_5 (161.8 ps, 16.14 fF), on source revision e6a3e98. The variation audit found that sky130's `mc` section draws `lint` and `wint` afresh for every transistor, so the process run varies each transistor's length and width on its own and holds no die-wide draw. It leaves `delvto` and the junction capacitances fixed.

| Cell | Column | Process mean | Process sigma | (ss - tt) / sigma | (tt - ff) / sigma |
|---|---|---|---|---|---|
| inv_1 | delay A_Y fall | 118.01 ps | 1.379 ps | 10.32 | 12.02 |
| inv_1 | delay A_Y rise | 204.69 ps | 1.943 ps | 16.93 | 7.87 |
| inv_1 | ln P A0 | -29.104 | 0.0542 | -17.72 | -31.12 |
| inv_1 | ln P A1 | -26.640 | 0.0928 | -3.21 | -4.52 |
| buf_1 | delay A_X rise | 216.44 ps | 2.755 ps | 19.08 | 12.04 |
| buf_1 | delay A_X fall | 179.66 ps | 2.182 ps | 14.86 | 13.47 |
| buf_1 | ln P A0 | -26.607 | 0.0563 | -2.47 | -6.05 |
| buf_1 | ln P A1 | -26.610 | 0.0508 | -2.74 | -6.71 |
| nand3_1 | delay A_Y_B1C1 fall | 191.88 ps | 1.664 ps | 19.00 | 16.91 |
| nand3_1 | delay A_Y_B1C1 rise | 209.48 ps | 2.172 ps | 15.72 | 7.25 |
| nand3_1 | delay B_Y_A1C1 fall | 194.27 ps | 1.705 ps | 19.27 | 16.69 |
| nand3_1 | delay B_Y_A1C1 rise | 217.37 ps | 2.042 ps | 17.58 | 7.88 |
| nand3_1 | delay C_Y_A1B1 fall | 188.77 ps | 1.838 ps | 18.79 | 16.29 |
| nand3_1 | delay C_Y_A1B1 rise | 225.25 ps | 2.352 ps | 15.88 | 6.91 |
| nand3_1 | ln P A0_B0_C0 | -30.507 | 0.0082 | -34.52 | -58.53 |
| nand3_1 | ln P A0_B0_C1 | -30.458 | 0.0107 | -30.41 | -65.14 |
| nand3_1 | ln P A0_B1_C0 | -30.178 | 0.0129 | -30.69 | -48.89 |
| nand3_1 | ln P A0_B1_C1 | -29.109 | 0.0465 | -20.62 | -36.26 |
| nand3_1 | ln P A1_B0_C0 | -30.008 | 0.0084 | -24.50 | -58.62 |
| nand3_1 | ln P A1_B0_C1 | -29.172 | 0.0453 | -15.96 | -33.53 |
| nand3_1 | ln P A1_B1_C0 | -29.044 | 0.0369 | -15.40 | -37.45 |
| nand3_1 | ln P A1_B1_C1 | -25.528 | 0.0569 | -5.23 | -7.37 |
| nor2_1 | delay A_Y_B0 fall | 123.96 ps | 1.498 ps | 9.54 | 11.21 |
| nor2_1 | delay A_Y_B0 rise | 346.50 ps | 4.129 ps | 17.80 | 10.69 |
| nor2_1 | delay B_Y_A0 fall | 119.68 ps | 1.503 ps | 9.52 | 11.07 |
| nor2_1 | delay B_Y_A0 rise | 335.97 ps | 5.060 ps | 13.99 | 8.91 |
| nor2_1 | ln P A0_B0 | -28.408 | 0.0399 | -24.07 | -42.28 |
| nor2_1 | ln P A0_B1 | -26.636 | 0.1033 | -2.88 | -4.06 |
| nor2_1 | ln P A1_B0 | -29.391 | 0.0910 | -6.15 | -13.42 |
| nor2_1 | ln P A1_B1 | -26.637 | 0.1026 | -2.90 | -2.92 |
| a21oi_1 | delay A1_Y_A21B10 fall | 163.02 ps | 1.524 ps | 15.33 | 14.46 |
| a21oi_1 | delay A1_Y_A21B10 rise | 351.66 ps | 3.787 ps | 19.75 | 11.87 |
| a21oi_1 | delay A2_Y_A11B10 fall | 158.67 ps | 1.457 ps | 16.38 | 14.84 |
| a21oi_1 | delay A2_Y_A11B10 rise | 368.32 ps | 4.542 ps | 17.37 | 10.41 |
| a21oi_1 | delay B1_Y_A10A20 fall | 119.34 ps | 1.336 ps | 10.71 | 12.45 |
| a21oi_1 | delay B1_Y_A10A20 rise | 268.02 ps | 3.638 ps | 14.39 | 8.53 |
| a21oi_1 | delay B1_Y_A10A21 fall | 119.64 ps | 1.341 ps | 10.67 | 12.41 |
| a21oi_1 | delay B1_Y_A10A21 rise | 335.43 ps | 4.793 ps | 14.75 | 9.39 |
| a21oi_1 | delay B1_Y_A11A20 fall | 119.94 ps | 1.346 ps | 10.56 | 12.28 |
| a21oi_1 | delay B1_Y_A11A20 rise | 354.47 ps | 5.400 ps | 14.00 | 8.86 |
| a21oi_1 | ln P A10_A20_B10 | -28.875 | 0.0376 | -21.02 | -41.13 |
| a21oi_1 | ln P A10_A20_B11 | -26.638 | 0.1013 | -2.94 | -4.14 |
| a21oi_1 | ln P A10_A21_B10 | -28.411 | 0.0353 | -27.20 | -47.81 |
| a21oi_1 | ln P A10_A21_B11 | -26.638 | 0.1013 | -2.94 | -4.14 |
| a21oi_1 | ln P A11_A20_B10 | -28.447 | 0.0316 | -26.50 | -50.87 |
| a21oi_1 | ln P A11_A20_B11 | -26.638 | 0.1013 | -2.94 | -4.14 |
| a21oi_1 | ln P A11_A21_B10 | -28.908 | 0.0749 | -8.34 | -17.64 |
| a21oi_1 | ln P A11_A21_B11 | -26.639 | 0.1008 | -2.95 | -3.02 |
| mux2_1 | delay A0_X_A10S0 rise | 233.05 ps | 1.950 ps | 26.35 | 13.09 |
| mux2_1 | delay A0_X_A10S0 fall | 300.47 ps | 3.072 ps | 22.36 | 17.05 |
| mux2_1 | delay A0_X_A11S0 rise | 233.30 ps | 2.033 ps | 25.93 | 13.21 |
| mux2_1 | delay A0_X_A11S0 fall | 319.57 ps | 3.337 ps | 23.41 | 17.55 |
| mux2_1 | delay A1_X_A00S1 rise | 232.82 ps | 1.858 ps | 27.65 | 13.74 |
| mux2_1 | delay A1_X_A00S1 fall | 300.33 ps | 3.244 ps | 21.17 | 16.14 |
| mux2_1 | delay A1_X_A01S1 rise | 233.10 ps | 1.950 ps | 27.04 | 13.78 |
| mux2_1 | delay A1_X_A01S1 fall | 319.49 ps | 3.495 ps | 22.36 | 16.76 |
| mux2_1 | delay S_X_A00A11 rise | 229.04 ps | 2.014 ps | 25.97 | 12.27 |
| mux2_1 | delay S_X_A00A11 fall | 327.55 ps | 3.589 ps | 23.04 | 17.67 |
| mux2_1 | delay S_X_A01A10 fall | 311.84 ps | 3.487 ps | 26.14 | 19.77 |
| mux2_1 | delay S_X_A01A10 rise | 298.43 ps | 2.391 ps | 27.33 | 14.57 |
| mux2_1 | ln P A00_A10_S0 | -26.565 | 0.0884 | -3.80 | -7.28 |
| mux2_1 | ln P A00_A10_S1 | -25.699 | 0.0511 | -0.55 | -4.04 |
| mux2_1 | ln P A00_A11_S0 | -26.546 | 0.0865 | -3.90 | -8.12 |
| mux2_1 | ln P A00_A11_S1 | -25.486 | 0.0405 | 2.61 | -0.99 |
| mux2_1 | ln P A01_A10_S0 | -26.113 | 0.0511 | 1.29 | -5.22 |
| mux2_1 | ln P A01_A10_S1 | -25.691 | 0.0506 | -0.60 | -4.94 |
| mux2_1 | ln P A01_A11_S0 | -25.500 | 0.0403 | 2.74 | -1.41 |
| mux2_1 | ln P A01_A11_S1 | -25.112 | 0.0325 | 3.77 | 1.39 |
| xor2_1 | delay A_X_B0 rise | 334.53 ps | 3.720 ps | 20.60 | 13.23 |
| xor2_1 | delay A_X_B0 fall | 218.24 ps | 1.917 ps | 19.66 | 16.49 |
| xor2_1 | delay A_X_B1 fall | 158.69 ps | 1.451 ps | 16.44 | 14.90 |
| xor2_1 | delay A_X_B1 rise | 368.81 ps | 3.967 ps | 19.93 | 11.95 |
| xor2_1 | delay B_X_A0 rise | 328.75 ps | 3.738 ps | 21.02 | 13.40 |
| xor2_1 | delay B_X_A0 fall | 207.15 ps | 2.205 ps | 15.49 | 13.99 |
| xor2_1 | delay B_X_A1 fall | 163.03 ps | 1.485 ps | 15.73 | 14.84 |
| xor2_1 | delay B_X_A1 rise | 352.27 ps | 3.485 ps | 21.56 | 12.99 |
| xor2_1 | ln P A0_B0 | -26.476 | 0.0771 | -4.77 | -9.40 |
| xor2_1 | ln P A0_B1 | -26.471 | 0.0756 | -4.71 | -9.13 |
| xor2_1 | ln P A1_B0 | -28.091 | 0.0349 | -23.80 | -45.14 |
| xor2_1 | ln P A1_B1 | -26.524 | 0.0790 | -4.09 | -5.72 |

In sky130hd ss and ff lie 6.9 to 27.7 process sigmas from tt in delay, all beyond 4 sigmas, and 0.5 to 65.1 in ln leakage, 16 of 72 ratios within 2 to 4 sigmas, so its process section `mc` spreads much less than the corners and cannot stand for die-to-die variation.
