# Model bench stopped on a gmin-stepping warning

## Failure
The first release run stopped the model bench at ss_hot: its chain run in LP printed "Warning: singular matrix" at an HBT of the extracted core, and the bench treated every mention of a singular matrix as a failed run. Rows model_gain and model_trimmed_gain had no value at ss_hot.

## Cause
The transient's operating point starts with the self-heating limiter of a cold HBT at NaN, and dynamic gmin stepping then warns of a singular matrix on its first step and completes on the next. The chain_lp bench shows the same warning at ss_hot, and its figure is sound.

## Fix
The model bench passes a singular-matrix warning only where the same log reports "Dynamic gmin stepping completed". Errors, a time step too small, an iteration limit and a missing figure still void the run (tests/test_model_bench.py).
