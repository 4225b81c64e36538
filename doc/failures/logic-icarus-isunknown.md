# $isunknown of a concatenation in Icarus

After the register changes the self-test reported every output sample after reset as unknown (4094 of 4094), while a print of the same outputs at those instants showed only 0s and 1s.

The check read `$isunknown({rdata, lock, cal_fail, band, dac, inj_en, div_n, align_req, ldo_en})`. In a small Icarus 13 model with every bit known, `$isunknown` of a single vector was 0, but of a concatenation of variables it was 1 in most cases (`{l, r}` with an 8-bit `r`, `{r, d}`, `{r, r}`), and 0 for one longer concatenation. The result does not follow the bits, so the same check in the older bench, which passed, proved nothing either.

## Fix

An unknown bit is found with the reduction XOR, `(^{...}) === 1'bx`, which is X whenever a bit is X or Z. A forced X on `cal_fail` for 100 ns then gave 5 unknown samples of 4095, and the clean run none. The reset test reads each output bit on its own with `===` against 1'bx and 1'bz, so that it can count the bits it checked.
