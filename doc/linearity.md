# Linearity of the model

Written by scripts/linearity.tcl (`make linearity`) from the model: 200 random
weight and activation patterns for each k = 0 to 16 (seed 1), the model's noise on,
with each corner's parameters from `signoff sim signoff/dewcim.toml model_params` (block
simulations of the schematic blocks and the extracted column at that corner). INL is the
mean code less 4k, against the ideal line without a fit; DNL the mean step less 4;
error the worst single |code - 4k|. Failures are listed as they came.

| corner | worst INL (count) | worst DNL (count) | worst error (count) | conversions |
|---|---|---|---|---|
| tt | -0.255 | -0.050 | 1 | 3400 |
| ss_cold | +0.130 | -0.060 | 1 | 3400 |
| ff_hot | +0.050 | -0.020 | 1 | 3400 |
| sf | -0.130 | -0.030 | 1 | 3400 |
| fs | +0.000 | +0.000 | 0 | 3400 |
