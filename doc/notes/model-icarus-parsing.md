# Model parameter file in Icarus

## Failure
The first reader of the model's parameter file stopped at every line with a width mismatch in vvp, and after a rewrite it took `1.5x` as 1.5 and `i_lna_lp_3x` as code 3. The model's tests with a garbled file (tests/test_model.py) failed on both.

## Cause
Icarus Verilog 13 has no associative arrays, and a `case` on a string compares it as a bit vector of the wrong width. `$sscanf` with `%f` or `%d` stops at the first character that does not fit and still reports one item. `$isunknown` of a concatenation of a bit and a vector also read as unknown with both known.

## Fix
The reader looks names up in a fixed string array with `==`, reads each value with `%f%s` and each code with `%d%s` so that a trailing character counts as a second item, and rejects a line with a third field. The model tests the range pin and the code with two separate `$isunknown` calls.
