# The model from 1 to 60 GHz

Written by `make model-wideband` (hacvar.wideband) from the sources of commit d993f96: the model bench fitted at tt on lna_core extracted, then the compiled model and those transistors in one AC bench, 237 points from 1 to 60 GHz. The fit covers 19 to 29 GHz only.

| band (GHz) | worst S21 difference, model minus transistors (dB) | at (GHz) | worst S error (linear) | least K, transistors | least K, model |
|---|---|---|---|---|---|
| 1 to 10 | -5.63 | 1.25 | 0.046 | 5.96 | 6 |
| 10 to 19 | +0.01 | 17.25 | 0.011 | 1.58 | 1.58 |
| 19 to 29 | +0.00 | 28.25 | 0.001 | 1.55 | 1.55 |
| 29 to 40 | -0.04 | 40.00 | 0.013 | 1.71 | 1.71 |
| 40 to 60 | +1.34 | 60.00 | 0.102 | 1.93 | 2.09 |
