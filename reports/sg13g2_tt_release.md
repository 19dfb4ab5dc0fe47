# Release yield of sg13g2_stdcell (tt)

This report gives the release yield evidence of sg13g2. It reads the committed yield file `yield/sg13g2_tt.json`, the release Y gate's bound file and the kit's recorded misses, and no simulation ran for it. It was written by `python -m pilot_skew.release_report` on source revision 9547506, whose code recomputed every model's Y from its committed parameters. Y = P(D <= D0, P <= P0) is the probability that a cell meets a delay budget D0 and a leakage budget P0 together. D is the delay of an arc edge at the reference point over its nominal delay, and P is the leakage of a state over its nominal leakage. A pair is one arc edge against one leakage state.

## What was run

Every entry comes from the both mode, which reads the kit's process section `mos_tt_stat` and its mismatch section `mos_tt_mismatch` together, composed by the kit stage as `mos_tt_stat_mismatch`. The fit run has run seed 1 and is the only run that the four models were fitted to. The held-out run has run seed 2, and no fit reads it. The kit's reference point is 5_5, an input slew of 283.1 ps and a load of 23.78 fF, the middle slew and load of the grid.

| Cell | Fit samples | Held-out samples | Point | Pairs | Entry made on source revision |
|---|---|---|---|---|---|
| inv_1 | 1000 | 1000 | 5_5 | 4 | 148ba36 |
| buf_1 | 1000 | 1000 | 5_5 | 4 | 148ba36 |
| nand3_1 | 1000 | 1000 | 5_5 | 48 | 148ba36 |
| nor2_1 | 1000 | 1000 | 5_5 | 16 | 148ba36 |
| a21oi_1 | 1000 | 1000 | 5_5 | 80 | 148ba36 |
| xor2_1 | 1000 | 1000 | 5_5 | 32 | 148ba36 |

Not run: mux2_1 has no entry in the yield file yet, so no figure below covers it.

The release Y gate judges every model's Y on every pair against one bound on |model Y - held-out Y| of 0.1169, read from `doc/yield_bounds.json`. `make yield-bounds` derived it on source revision b472e15. It is the largest standard error of a model's Y, 0.02087 (sky130hd nor2_1 A_Y_B0 fall / A1_B1 logarithmic skewness), times 5.599, the normal quantile that holds the family-wise false-alarm rate of the gate's 46400 comparisons at 0.001.

The bound was derived for these cells at 1000 fit and 1000 held-out samples a cell.

## Fits of the four models

Each model was fitted by maximum likelihood to every pair of the fit run. R2, RMSE and SSE compare its density with the histogram density of the fit samples over every bin, empty bins included. The median is taken over the pairs that the model was fitted on, and the worst pair has the lowest R2 or the highest RMSE or SSE, the first such pair on a tie. Failed counts the pairs whose fit did not converge, ended on a bound or had a singular information matrix. Those pairs hold no figure and are left out of every table.

| Cell | Model | Failed | Median R2 | Worst R2 | Median RMSE | Worst RMSE | Median SSE | Worst SSE |
|---|---|---|---|---|---|---|---|---|
| inv_1 | bivariate normal | 0 of 4 | 0.916 | 0.888 (A_Y fall, A0) | 0.3863 | 0.5667 (A_Y rise, A1) | 15.31 | 32.12 (A_Y rise, A1) |
| inv_1 | split normal | 0 of 4 | 0.942 | 0.940 (A_Y rise, A1) | 0.2783 | 0.5555 (A_Y rise, A1) | 7.783 | 30.86 (A_Y rise, A1) |
| inv_1 | linear skewness | 0 of 4 | 0.946 | 0.940 (A_Y rise, A1) | 0.2739 | 0.5564 (A_Y rise, A1) | 7.525 | 30.96 (A_Y rise, A1) |
| inv_1 | logarithmic skewness | 0 of 4 | 0.949 | 0.941 (A_Y rise, A1) | 0.2742 | 0.5523 (A_Y rise, A1) | 7.545 | 30.5 (A_Y rise, A1) |
| buf_1 | bivariate normal | 0 of 4 | 0.936 | 0.924 (A_X rise, A0) | 0.4033 | 0.4989 (A_X fall, A0) | 16.31 | 24.89 (A_X fall, A0) |
| buf_1 | split normal | 0 of 4 | 0.958 | 0.955 (A_X rise, A0) | 0.3454 | 0.4105 (A_X fall, A0) | 12.19 | 16.85 (A_X fall, A0) |
| buf_1 | linear skewness | 0 of 4 | 0.964 | 0.963 (A_X fall, A1) | 0.3162 | 0.3858 (A_X fall, A0) | 10.3 | 14.89 (A_X fall, A0) |
| buf_1 | logarithmic skewness | 0 of 4 | 0.964 | 0.964 (A_X rise, A0) | 0.3138 | 0.383 (A_X fall, A0) | 10.09 | 14.67 (A_X fall, A0) |
| nand3_1 | bivariate normal | 0 of 48 | 0.933 | 0.869 (B_Y_A1C1 fall, A1_B0_C1) | 0.4124 | 0.7077 (A_Y_B1C1 rise, A0_B0_C1) | 17.01 | 50.08 (A_Y_B1C1 rise, A0_B0_C1) |
| nand3_1 | split normal | 0 of 48 | 0.950 | 0.915 (C_Y_A1B1 fall, A1_B1_C0) | 0.3018 | 0.7133 (A_Y_B1C1 rise, A0_B0_C1) | 9.108 | 50.88 (A_Y_B1C1 rise, A0_B0_C1) |
| nand3_1 | linear skewness | 0 of 48 | 0.954 | 0.913 (C_Y_A1B1 fall, A1_B1_C0) | 0.2876 | 0.6874 (A_Y_B1C1 rise, A0_B0_C1) | 8.271 | 47.26 (A_Y_B1C1 rise, A0_B0_C1) |
| nand3_1 | logarithmic skewness | 0 of 48 | 0.954 | 0.933 (A_Y_B1C1 rise, A1_B1_C1) | 0.2938 | 0.6891 (A_Y_B1C1 rise, A0_B0_C1) | 8.633 | 47.48 (A_Y_B1C1 rise, A0_B0_C1) |
| nor2_1 | bivariate normal | 0 of 16 | 0.951 | 0.900 (A_Y_B0 rise, A0_B0) | 0.331 | 0.5618 (B_Y_A0 rise, A0_B1) | 10.96 | 31.56 (B_Y_A0 rise, A0_B1) |
| nor2_1 | split normal | 0 of 16 | 0.948 | 0.918 (B_Y_A0 fall, A0_B0) | 0.3152 | 0.5539 (B_Y_A0 rise, A0_B1) | 9.938 | 30.68 (B_Y_A0 rise, A0_B1) |
| nor2_1 | linear skewness | 0 of 16 | 0.947 | 0.918 (B_Y_A0 fall, A0_B0) | 0.3156 | 0.5557 (B_Y_A0 rise, A0_B1) | 9.961 | 30.88 (B_Y_A0 rise, A0_B1) |
| nor2_1 | logarithmic skewness | 0 of 16 | 0.950 | 0.929 (B_Y_A0 fall, A0_B0) | 0.3153 | 0.5565 (B_Y_A0 rise, A0_B1) | 9.942 | 30.97 (B_Y_A0 rise, A0_B1) |
| a21oi_1 | bivariate normal | 0 of 80 | 0.948 | 0.870 (A2_Y_A11B10 rise, A10_A21_B10) | 0.3624 | 0.7071 (B1_Y_A10A21 rise, A10_A20_B11) | 13.13 | 50 (B1_Y_A10A21 rise, A10_A20_B11) |
| a21oi_1 | split normal | 0 of 80 | 0.951 | 0.925 (A2_Y_A11B10 rise, A10_A21_B10) | 0.3496 | 0.7466 (B1_Y_A10A21 rise, A10_A20_B11) | 12.22 | 55.74 (B1_Y_A10A21 rise, A10_A20_B11) |
| a21oi_1 | linear skewness | 0 of 80 | 0.952 | 0.926 (A2_Y_A11B10 rise, A10_A21_B10) | 0.3476 | 0.7615 (B1_Y_A10A21 rise, A10_A20_B11) | 12.08 | 58 (B1_Y_A10A21 rise, A10_A20_B11) |
| a21oi_1 | logarithmic skewness | 0 of 80 | 0.953 | 0.925 (A2_Y_A11B10 rise, A10_A21_B10) | 0.3474 | 0.7583 (B1_Y_A10A21 rise, A10_A20_B11) | 12.07 | 57.5 (B1_Y_A10A21 rise, A10_A20_B11) |
| xor2_1 | bivariate normal | 0 of 32 | 0.931 | 0.880 (B_X_A1 rise, A1_B0) | 0.4622 | 0.6857 (B_X_A0 fall, A1_B0) | 21.37 | 47.02 (B_X_A0 fall, A1_B0) |
| xor2_1 | split normal | 0 of 32 | 0.940 | 0.906 (B_X_A1 rise, A1_B0) | 0.4542 | 0.5972 (B_X_A0 fall, A1_B0) | 20.63 | 35.67 (B_X_A0 fall, A1_B0) |
| xor2_1 | linear skewness | 0 of 32 | 0.950 | 0.902 (B_X_A1 rise, A1_B0) | 0.4046 | 0.6042 (B_X_A1 rise, A1_B0) | 16.37 | 36.51 (B_X_A1 rise, A1_B0) |
| xor2_1 | logarithmic skewness | 0 of 32 | 0.952 | 0.899 (B_X_A1 rise, A1_B0) | 0.389 | 0.6137 (B_X_A1 rise, A1_B0) | 15.16 | 37.66 (B_X_A1 rise, A1_B0) |

## Y against the held-out run

For each cell the table takes the pair whose ln P is most skewed, the largest |skewness| of the fit samples' ln P, the first such pair on a tie. The budgets D0 (rows) and P0 (columns) lie at the 10, 25, 50, 75 and 90 % quantiles of the pair's fit samples. Each entry gives Y in the order bivariate normal / split normal / linear skewness / logarithmic skewness / held-out. A model's Y is recomputed here from its committed parameters, held-out is the fraction of held-out samples within both budgets, and - marks a model that was not fitted on the pair.

### inv_1

The pair A_Y fall, A0, whose ln P has a skewness of 1.148.

| D0 | P0 0.6107 (10 %) | P0 0.7796 (25 %) | P0 1.046 (50 %) | P0 1.566 (75 %) | P0 2.695 (90 %) |
|---|---|---|---|---|---|
| 0.8816 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.004 / 0.002 / 0.002 / 0.003 / 0.000 | 0.041 / 0.027 / 0.024 / 0.025 / 0.018 |
| 0.9431 (25 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.001 / 0.000 / 0.000 / 0.000 / 0.000 | 0.006 / 0.007 / 0.008 / 0.008 / 0.001 | 0.050 / 0.064 / 0.066 / 0.066 / 0.042 | 0.181 / 0.199 / 0.194 / 0.189 / 0.146 |
| 0.9985 (50 %) | 0.002 / 0.001 / 0.001 / 0.001 / 0.001 | 0.010 / 0.011 / 0.012 / 0.011 / 0.007 | 0.050 / 0.073 / 0.076 / 0.077 / 0.056 | 0.189 / 0.242 / 0.249 / 0.252 / 0.219 | 0.396 / 0.429 / 0.431 / 0.430 / 0.370 |
| 1.0660 (75 %) | 0.022 / 0.012 / 0.012 / 0.011 / 0.015 | 0.072 / 0.065 / 0.066 / 0.066 / 0.077 | 0.195 / 0.220 / 0.226 / 0.231 / 0.256 | 0.429 / 0.458 / 0.468 / 0.477 / 0.506 | 0.663 / 0.656 / 0.661 / 0.666 / 0.661 |
| 1.1247 (90 %) | 0.071 / 0.041 / 0.040 / 0.040 / 0.049 | 0.163 / 0.141 / 0.141 / 0.142 / 0.169 | 0.326 / 0.337 / 0.343 / 0.349 / 0.387 | 0.579 / 0.586 / 0.596 / 0.606 / 0.648 | 0.814 / 0.784 / 0.790 / 0.796 / 0.803 |

### buf_1

The pair A_X rise, A1, whose ln P has a skewness of 0.850.

| D0 | P0 0.7402 (10 %) | P0 0.8994 (25 %) | P0 1.106 (50 %) | P0 1.445 (75 %) | P0 1.954 (90 %) |
|---|---|---|---|---|---|
| 0.8957 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.002 / 0.002 / 0.002 / 0.002 / 0.000 | 0.008 / 0.008 / 0.009 / 0.010 / 0.004 | 0.028 / 0.027 / 0.026 / 0.028 / 0.025 | 0.064 / 0.055 / 0.052 / 0.053 / 0.048 |
| 0.9477 (25 %) | 0.003 / 0.002 / 0.002 / 0.002 / 0.001 | 0.012 / 0.012 / 0.013 / 0.013 / 0.010 | 0.038 / 0.047 / 0.049 / 0.052 / 0.039 | 0.103 / 0.117 / 0.117 / 0.120 / 0.107 | 0.190 / 0.197 / 0.191 / 0.190 / 0.180 |
| 0.9992 (50 %) | 0.014 / 0.011 / 0.011 / 0.010 / 0.011 | 0.045 / 0.050 / 0.052 / 0.053 / 0.053 | 0.114 / 0.141 / 0.147 / 0.151 / 0.137 | 0.252 / 0.285 / 0.291 / 0.293 / 0.294 | 0.396 / 0.416 / 0.416 / 0.413 / 0.401 |
| 1.0579 (75 %) | 0.043 / 0.034 / 0.034 / 0.033 / 0.046 | 0.116 / 0.120 / 0.123 / 0.124 / 0.138 | 0.248 / 0.276 / 0.286 / 0.292 / 0.296 | 0.461 / 0.484 / 0.495 / 0.502 / 0.527 | 0.646 / 0.646 / 0.652 / 0.654 / 0.660 |
| 1.1163 (90 %) | 0.084 / 0.064 / 0.063 / 0.061 / 0.069 | 0.193 / 0.190 / 0.192 / 0.193 / 0.194 | 0.366 / 0.385 / 0.395 / 0.402 / 0.405 | 0.614 / 0.621 / 0.634 / 0.642 / 0.668 | 0.811 / 0.794 / 0.802 / 0.805 / 0.809 |

### nand3_1

The pair A_Y_B1C1 fall, A1_B0_C1, whose ln P has a skewness of 1.213.

| D0 | P0 0.7123 (10 %) | P0 0.8779 (25 %) | P0 1.088 (50 %) | P0 1.483 (75 %) | P0 2.121 (90 %) |
|---|---|---|---|---|---|
| 0.8891 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.003 / 0.001 / 0.001 / 0.001 / 0.002 | 0.016 / 0.009 / 0.010 / 0.011 / 0.012 | 0.054 / 0.035 / 0.034 / 0.035 / 0.042 |
| 0.9430 (25 %) | 0.001 / 0.000 / 0.000 / 0.000 / 0.001 | 0.004 / 0.003 / 0.003 / 0.003 / 0.007 | 0.017 / 0.021 / 0.022 / 0.023 / 0.018 | 0.071 / 0.087 / 0.090 / 0.090 / 0.073 | 0.168 / 0.185 / 0.183 / 0.182 / 0.166 |
| 0.9995 (50 %) | 0.006 / 0.004 / 0.004 / 0.003 / 0.002 | 0.025 / 0.029 / 0.029 / 0.028 / 0.036 | 0.074 / 0.105 / 0.108 / 0.110 / 0.101 | 0.207 / 0.264 / 0.270 / 0.272 / 0.261 | 0.370 / 0.413 / 0.415 / 0.416 / 0.403 |
| 1.0664 (75 %) | 0.032 / 0.019 / 0.018 / 0.018 / 0.024 | 0.093 / 0.091 / 0.091 / 0.090 / 0.115 | 0.208 / 0.239 / 0.244 / 0.247 / 0.270 | 0.428 / 0.464 / 0.473 / 0.478 / 0.517 | 0.630 / 0.634 / 0.639 / 0.642 / 0.665 |
| 1.1324 (90 %) | 0.080 / 0.047 / 0.046 / 0.045 / 0.054 | 0.183 / 0.165 / 0.165 / 0.164 / 0.196 | 0.339 / 0.354 / 0.359 / 0.362 / 0.393 | 0.592 / 0.600 / 0.609 / 0.615 / 0.668 | 0.801 / 0.774 / 0.780 / 0.783 / 0.819 |

### nor2_1

The pair A_Y_B0 fall, A0_B0, whose ln P has a skewness of 1.097.

| D0 | P0 0.6184 (10 %) | P0 0.7945 (25 %) | P0 1.064 (50 %) | P0 1.586 (75 %) | P0 2.679 (90 %) |
|---|---|---|---|---|---|
| 0.8858 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.006 / 0.004 / 0.004 / 0.005 / 0.003 | 0.044 / 0.032 / 0.028 / 0.030 / 0.022 |
| 0.9453 (25 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.001 / 0.001 / 0.001 / 0.001 / 0.001 | 0.009 / 0.012 / 0.013 / 0.014 / 0.006 | 0.058 / 0.074 / 0.075 / 0.077 / 0.054 | 0.184 / 0.200 / 0.193 / 0.188 / 0.144 |
| 0.9982 (50 %) | 0.002 / 0.002 / 0.002 / 0.001 / 0.003 | 0.013 / 0.015 / 0.016 / 0.015 / 0.013 | 0.058 / 0.083 / 0.088 / 0.090 / 0.069 | 0.198 / 0.248 / 0.255 / 0.259 / 0.227 | 0.396 / 0.429 / 0.429 / 0.427 / 0.367 |
| 1.0630 (75 %) | 0.024 / 0.015 / 0.015 / 0.013 / 0.017 | 0.079 / 0.075 / 0.077 / 0.077 / 0.084 | 0.204 / 0.230 / 0.240 / 0.247 / 0.263 | 0.436 / 0.464 / 0.476 / 0.487 / 0.508 | 0.662 / 0.659 / 0.665 / 0.670 / 0.655 |
| 1.1194 (90 %) | 0.072 / 0.044 / 0.044 / 0.043 / 0.052 | 0.168 / 0.150 / 0.153 / 0.153 / 0.178 | 0.333 / 0.345 / 0.355 / 0.364 / 0.394 | 0.585 / 0.591 / 0.604 / 0.618 / 0.652 | 0.813 / 0.788 / 0.795 / 0.801 / 0.799 |

### a21oi_1

The pair A1_Y_A21B10 fall, A10_A21_B10, whose ln P has a skewness of 1.235.

| D0 | P0 0.7038 (10 %) | P0 0.8608 (25 %) | P0 1.079 (50 %) | P0 1.539 (75 %) | P0 2.321 (90 %) |
|---|---|---|---|---|---|
| 0.8964 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.001 / 0.000 / 0.000 / 0.000 / 0.000 | 0.009 / 0.005 / 0.005 / 0.005 / 0.002 | 0.049 / 0.029 / 0.027 / 0.028 / 0.027 |
| 0.9434 (25 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.001 / 0.001 / 0.001 / 0.001 / 0.001 | 0.008 / 0.009 / 0.009 / 0.009 / 0.006 | 0.053 / 0.067 / 0.069 / 0.069 / 0.046 | 0.157 / 0.176 / 0.173 / 0.171 / 0.141 |
| 0.9994 (50 %) | 0.004 / 0.002 / 0.002 / 0.002 / 0.003 | 0.016 / 0.018 / 0.019 / 0.018 / 0.016 | 0.056 / 0.086 / 0.090 / 0.091 / 0.068 | 0.199 / 0.264 / 0.271 / 0.275 / 0.250 | 0.380 / 0.426 / 0.429 / 0.432 / 0.394 |
| 1.0617 (75 %) | 0.029 / 0.015 / 0.015 / 0.014 / 0.020 | 0.083 / 0.076 / 0.077 / 0.076 / 0.093 | 0.194 / 0.224 / 0.230 / 0.233 / 0.251 | 0.432 / 0.470 / 0.480 / 0.485 / 0.516 | 0.644 / 0.644 / 0.650 / 0.654 / 0.665 |
| 1.1181 (90 %) | 0.081 / 0.045 / 0.044 / 0.042 / 0.055 | 0.174 / 0.150 / 0.150 / 0.149 / 0.170 | 0.324 / 0.337 / 0.343 / 0.345 / 0.367 | 0.587 / 0.596 / 0.607 / 0.612 / 0.644 | 0.802 / 0.772 / 0.778 / 0.781 / 0.793 |

### xor2_1

The pair A_X_B0 rise, A0_B1, whose ln P has a skewness of 1.156.

| D0 | P0 0.7568 (10 %) | P0 0.9127 (25 %) | P0 1.116 (50 %) | P0 1.421 (75 %) | P0 1.989 (90 %) |
|---|---|---|---|---|---|
| 0.9188 (10 %) | 0.000 / 0.000 / 0.000 / 0.000 / 0.000 | 0.001 / 0.001 / 0.001 / 0.001 / 0.001 | 0.006 / 0.006 / 0.008 / 0.008 / 0.005 | 0.020 / 0.019 / 0.022 / 0.021 / 0.020 | 0.056 / 0.046 / 0.047 / 0.045 / 0.050 |
| 0.9613 (25 %) | 0.003 / 0.002 / 0.001 / 0.001 / 0.002 | 0.011 / 0.012 / 0.012 / 0.013 / 0.013 | 0.035 / 0.046 / 0.050 / 0.052 / 0.037 | 0.091 / 0.107 / 0.113 / 0.112 / 0.093 | 0.189 / 0.196 / 0.197 / 0.190 / 0.181 |
| 0.9995 (50 %) | 0.014 / 0.010 / 0.008 / 0.009 / 0.015 | 0.042 / 0.049 / 0.048 / 0.051 / 0.050 | 0.107 / 0.140 / 0.145 / 0.151 / 0.131 | 0.228 / 0.268 / 0.276 / 0.280 / 0.250 | 0.391 / 0.414 / 0.416 / 0.414 / 0.384 |
| 1.0435 (75 %) | 0.045 / 0.032 / 0.029 / 0.030 / 0.045 | 0.114 / 0.120 / 0.119 / 0.124 / 0.137 | 0.240 / 0.276 / 0.284 / 0.294 / 0.292 | 0.431 / 0.462 / 0.475 / 0.484 / 0.491 | 0.640 / 0.643 / 0.649 / 0.653 / 0.653 |
| 1.0864 (90 %) | 0.088 / 0.062 / 0.059 / 0.058 / 0.071 | 0.193 / 0.191 / 0.190 / 0.193 / 0.193 | 0.358 / 0.384 / 0.394 / 0.403 / 0.415 | 0.580 / 0.594 / 0.611 / 0.620 / 0.642 | 0.804 / 0.785 / 0.795 / 0.799 / 0.813 |

## The release gate's worst errors

The release gate takes each fitted model's largest |model Y - held-out Y| of a pair over the 25 budgets, with Y recomputed by the current code, and fails when it lies past the bound. A pair model is one model on one pair. These are the 10 largest of the kit's 736 pair models, the earlier one on a tie.

| Cell | Pair | Model | D0 | P0 | Model Y - held-out Y | Past the bound | Recorded |
|---|---|---|---|---|---|---|---|
| nand3_1 | C_Y_A1B1 fall, A1_B0_C1 | bivariate normal | 1.0761 (75 %) | 1.483 (75 %) | -0.0900 | no | no |
| nand3_1 | A_Y_B1C1 fall, A1_B0_C1 | bivariate normal | 1.0664 (75 %) | 1.483 (75 %) | -0.0887 | no | no |
| a21oi_1 | A1_Y_A21B10 fall, A10_A21_B10 | bivariate normal | 1.0617 (75 %) | 1.539 (75 %) | -0.0839 | no | no |
| nand3_1 | B_Y_A1C1 fall, A1_B0_C1 | bivariate normal | 1.0730 (75 %) | 1.483 (75 %) | -0.0836 | no | no |
| a21oi_1 | A1_Y_A21B10 fall, A10_A20_B10 | bivariate normal | 1.0617 (75 %) | 1.459 (75 %) | -0.0789 | no | no |
| a21oi_1 | B1_Y_A10A21 fall, A10_A21_B10 | bivariate normal | 1.0655 (75 %) | 1.539 (75 %) | -0.0780 | no | no |
| nand3_1 | C_Y_A1B1 fall, A1_B1_C0 | bivariate normal | 1.0761 (75 %) | 1.595 (75 %) | -0.0780 | no | no |
| a21oi_1 | B1_Y_A10A20 fall, A10_A21_B10 | bivariate normal | 1.0656 (75 %) | 1.539 (75 %) | -0.0779 | no | no |
| xor2_1 | B_X_A1 fall, A1_B0 | bivariate normal | 1.0586 (75 %) | 1.432 (75 %) | -0.0777 | no | no |
| a21oi_1 | B1_Y_A10A21 fall, A10_A20_B10 | split normal | 1.1225 (90 %) | 1.459 (75 %) | -0.0776 | no | no |

None of the 736 pair models lies past the bound of 0.1169. The kit has no misses file (`yield/sg13g2_tt_misses.json`), so no pair model is recorded as a miss.

## Improvement ratios

The abstract of "Estimation of Joint Probability Density Function of Delay and Leakage Power with Variable Skewness" gives the skewness models 23.3 (linear) and 38.5 (logarithmic) times the R2 of the bivariate normal, and 14.6 % lower RMSE and 26.2 % lower SSE with logarithmic skewness. The table prints them in parentheses beside the kit's own ratios over its 184 pairs. The R2 ratio is a model's median R2 over the median R2 of the bivariate normal. The RMSE and SSE reductions are 1 minus the median over the pairs of the model's figure over the bivariate normal's on the same pair, in percent. Each is taken over the pairs where both models were fitted. R2 is at most 1, so the R2 ratio cannot exceed 1 over the bivariate normal's median R2. The paper's ratios are given for comparison only, and no figure here is required to reach them.

| Model | Compared pairs | R2 ratio (paper) | RMSE reduction (paper) | SSE reduction (paper) |
|---|---|---|---|---|
| split normal | 184 of 184 | 1.013 | 6.6 % | 12.8 % |
| linear skewness | 184 of 184 | 1.014 (23.3) | 9.9 % | 18.9 % |
| logarithmic skewness | 184 of 184 | 1.016 (38.5) | 10.6 % (14.6 %) | 20.2 % (26.2 %) |

## Process spread against the kit's corners

For every cell of each kit the nominal sample deck ran at the reference point (the middle slew and load of the grid) once with each of the kit's tt, ss and ff sections, and the process-mode Monte Carlo ran on the same point. The table gives the process run's mean and sigma (the sample standard deviation) of each arc edge's delay and of each state's ln P, with P the leakage in W, and how far ss and ff lie from tt in those sigmas. Leakage is compared as ln P throughout. Its ratios are negative where ss leaks less than tt and ff more. A corner counts as near 3 sigmas when it lies 2 to 4 process sigmas from tt. No mismatch section and no other temperature or supply ran here.

### sg13g2

The corner sections were `mos_tt`, `mos_ss`, `mos_ff` and the process section `mos_tt_stat`, with 200 samples a cell of run seed 1 at point 5_5 (283.1 ps, 23.78 fF), on source revision e6a3e98. The variation audit found that IHP's `mos_tt_stat` section varies 32 global model parameters (17 of the NMOS and 15 of the PMOS, among them `ctl`, `vfbo`, `dphibo`, `toxo` and the junction capacitance factors), each one draw a sample that every transistor of its device model shares. It draws nothing for each transistor on its own, and PMOS `muew` and `dphiblw` stay fixed.

| Cell | Column | Process mean | Process sigma | (ss - tt) / sigma | (tt - ff) / sigma |
|---|---|---|---|---|---|
| inv_1 | delay A_Y fall | 181.57 ps | 15.309 ps | 1.78 | 1.67 |
| inv_1 | delay A_Y rise | 192.86 ps | 7.944 ps | 3.99 | 3.94 |
| inv_1 | ln P A0 | -23.782 | 0.5664 | -2.96 | -2.84 |
| inv_1 | ln P A1 | -23.210 | 0.3298 | -6.40 | -6.29 |
| buf_1 | delay A_X rise | 192.55 ps | 14.220 ps | 2.88 | 2.52 |
| buf_1 | delay A_X fall | 184.69 ps | 8.622 ps | 5.03 | 4.04 |
| buf_1 | ln P A0 | -22.828 | 0.3107 | -6.34 | -6.35 |
| buf_1 | ln P A1 | -22.879 | 0.3510 | -5.53 | -5.54 |
| nand3_1 | delay A_Y_B1C1 fall | 277.68 ps | 24.142 ps | 1.66 | 1.30 |
| nand3_1 | delay A_Y_B1C1 rise | 199.16 ps | 8.015 ps | 4.01 | 4.03 |
| nand3_1 | delay B_Y_A1C1 fall | 283.89 ps | 27.316 ps | 1.67 | 1.38 |
| nand3_1 | delay B_Y_A1C1 rise | 204.88 ps | 8.097 ps | 3.97 | 4.03 |
| nand3_1 | delay C_Y_A1B1 fall | 280.66 ps | 29.543 ps | 1.68 | 1.44 |
| nand3_1 | delay C_Y_A1B1 rise | 209.38 ps | 8.178 ps | 3.93 | 4.00 |
| nand3_1 | ln P A0_B0_C0 | -23.390 | 0.3081 | -3.91 | -3.93 |
| nand3_1 | ln P A0_B0_C1 | -23.285 | 0.2629 | -4.93 | -4.95 |
| nand3_1 | ln P A0_B1_C0 | -23.658 | 0.3126 | -4.12 | -4.12 |
| nand3_1 | ln P A0_B1_C1 | -23.014 | 0.3978 | -3.80 | -3.72 |
| nand3_1 | ln P A1_B0_C0 | -23.718 | 0.3232 | -3.86 | -3.91 |
| nand3_1 | ln P A1_B0_C1 | -23.355 | 0.4229 | -3.64 | -3.57 |
| nand3_1 | ln P A1_B1_C0 | -23.853 | 0.5498 | -2.97 | -2.88 |
| nand3_1 | ln P A1_B1_C1 | -22.111 | 0.3298 | -6.40 | -6.29 |
| nor2_1 | delay A_Y_B0 fall | 190.29 ps | 15.444 ps | 1.79 | 1.69 |
| nor2_1 | delay A_Y_B0 rise | 262.38 ps | 12.519 ps | 4.54 | 4.01 |
| nor2_1 | delay B_Y_A0 fall | 184.28 ps | 15.367 ps | 1.79 | 1.70 |
| nor2_1 | delay B_Y_A0 rise | 265.24 ps | 10.819 ps | 4.54 | 4.00 |
| nor2_1 | ln P A0_B0 | -23.089 | 0.5664 | -2.96 | -2.84 |
| nor2_1 | ln P A0_B1 | -22.966 | 0.2825 | -6.47 | -6.87 |
| nor2_1 | ln P A1_B0 | -23.330 | 0.3233 | -6.39 | -6.36 |
| nor2_1 | ln P A1_B1 | -23.438 | 0.3320 | -4.73 | -5.01 |
| a21oi_1 | delay A1_Y_A21B10 fall | 241.05 ps | 19.334 ps | 1.68 | 1.42 |
| a21oi_1 | delay A1_Y_A21B10 rise | 267.82 ps | 12.801 ps | 4.56 | 4.03 |
| a21oi_1 | delay A2_Y_A11B10 fall | 238.60 ps | 22.122 ps | 1.71 | 1.53 |
| a21oi_1 | delay A2_Y_A11B10 rise | 277.91 ps | 13.398 ps | 4.52 | 3.98 |
| a21oi_1 | delay B1_Y_A10A20 fall | 183.96 ps | 15.349 ps | 1.79 | 1.69 |
| a21oi_1 | delay B1_Y_A10A20 rise | 230.70 ps | 8.948 ps | 4.27 | 4.13 |
| a21oi_1 | delay B1_Y_A10A21 fall | 184.28 ps | 15.366 ps | 1.79 | 1.70 |
| a21oi_1 | delay B1_Y_A10A21 rise | 264.60 ps | 10.794 ps | 4.54 | 3.99 |
| a21oi_1 | delay B1_Y_A11A20 fall | 184.79 ps | 15.187 ps | 1.80 | 1.70 |
| a21oi_1 | delay B1_Y_A11A20 rise | 275.38 ps | 11.445 ps | 4.50 | 3.92 |
| a21oi_1 | ln P A10_A20_B10 | -23.031 | 0.4263 | -3.34 | -3.37 |
| a21oi_1 | ln P A10_A20_B11 | -22.774 | 0.2641 | -6.36 | -6.98 |
| a21oi_1 | ln P A10_A21_B10 | -22.822 | 0.4790 | -3.35 | -3.25 |
| a21oi_1 | ln P A10_A21_B11 | -22.746 | 0.2681 | -6.45 | -6.91 |
| a21oi_1 | ln P A11_A20_B10 | -23.119 | 0.5597 | -2.96 | -2.86 |
| a21oi_1 | ln P A11_A20_B11 | -22.746 | 0.2681 | -6.45 | -6.91 |
| a21oi_1 | ln P A11_A21_B10 | -22.650 | 0.3225 | -6.39 | -6.36 |
| a21oi_1 | ln P A11_A21_B11 | -23.026 | 0.3313 | -4.78 | -5.06 |
| mux2_1 | delay A0_X_A10S0 rise | 234.95 ps | 16.247 ps | 2.66 | 2.37 |
| mux2_1 | delay A0_X_A10S0 fall | 261.30 ps | 11.207 ps | 4.80 | 4.25 |
| mux2_1 | delay A0_X_A11S0 rise | 232.26 ps | 15.496 ps | 2.84 | 2.48 |
| mux2_1 | delay A0_X_A11S0 fall | 258.83 ps | 10.284 ps | 5.07 | 4.54 |
| mux2_1 | delay A1_X_A00S1 rise | 234.82 ps | 16.229 ps | 2.66 | 2.37 |
| mux2_1 | delay A1_X_A00S1 fall | 261.31 ps | 11.206 ps | 4.80 | 4.25 |
| mux2_1 | delay A1_X_A01S1 rise | 232.25 ps | 15.498 ps | 2.84 | 2.48 |
| mux2_1 | delay A1_X_A01S1 fall | 258.90 ps | 10.288 ps | 5.07 | 4.54 |
| mux2_1 | delay S_X_A00A11 rise | 235.84 ps | 17.608 ps | 2.67 | 2.44 |
| mux2_1 | delay S_X_A00A11 fall | 257.18 ps | 11.680 ps | 5.03 | 4.37 |
| mux2_1 | delay S_X_A01A10 fall | 281.40 ps | 21.516 ps | 2.98 | 2.54 |
| mux2_1 | delay S_X_A01A10 rise | 259.53 ps | 12.245 ps | 4.80 | 4.04 |
| mux2_1 | ln P A00_A10_S0 | -22.138 | 0.3208 | -5.21 | -5.44 |
| mux2_1 | ln P A00_A10_S1 | -22.021 | 0.2751 | -6.46 | -6.78 |
| mux2_1 | ln P A00_A11_S0 | -22.152 | 0.3756 | -4.75 | -4.79 |
| mux2_1 | ln P A00_A11_S1 | -21.968 | 0.2836 | -6.77 | -6.95 |
| mux2_1 | ln P A01_A10_S0 | -22.071 | 0.3097 | -5.91 | -6.10 |
| mux2_1 | ln P A01_A10_S1 | -22.028 | 0.3198 | -5.90 | -5.97 |
| mux2_1 | ln P A01_A11_S0 | -22.087 | 0.3028 | -5.60 | -5.86 |
| mux2_1 | ln P A01_A11_S1 | -21.980 | 0.2689 | -6.67 | -6.99 |
| xor2_1 | delay A_X_B0 rise | 294.64 ps | 16.311 ps | 3.95 | 3.54 |
| xor2_1 | delay A_X_B0 fall | 225.64 ps | 11.278 ps | 4.88 | 4.17 |
| xor2_1 | delay A_X_B1 fall | 238.54 ps | 22.113 ps | 1.71 | 1.53 |
| xor2_1 | delay A_X_B1 rise | 278.87 ps | 13.455 ps | 4.52 | 3.98 |
| xor2_1 | delay B_X_A0 rise | 282.94 ps | 16.114 ps | 4.07 | 3.59 |
| xor2_1 | delay B_X_A0 fall | 220.31 ps | 9.866 ps | 5.05 | 4.23 |
| xor2_1 | delay B_X_A1 fall | 240.99 ps | 19.320 ps | 1.68 | 1.43 |
| xor2_1 | delay B_X_A1 rise | 268.97 ps | 12.893 ps | 4.56 | 4.02 |
| xor2_1 | ln P A0_B0 | -22.285 | 0.3073 | -5.37 | -5.73 |
| xor2_1 | ln P A0_B1 | -22.387 | 0.3688 | -4.78 | -4.92 |
| xor2_1 | ln P A1_B0 | -22.383 | 0.3701 | -4.78 | -4.84 |
| xor2_1 | ln P A1_B1 | -22.357 | 0.3069 | -6.28 | -6.45 |

In sg13g2 ss and ff lie 1.3 to 5.1 process sigmas from tt in delay, 26 of 88 ratios within 2 to 4 sigmas, and 2.8 to 7.0 in ln leakage, 20 of 72 ratios within 2 to 4 sigmas, so its process section `mos_tt_stat` cannot stand for die-to-die variation as it is.
