# Equal-swing ratio below 1 where the replica runs the cell

With the cell biased by ring_bias and tail_dac, cell.bw_ratio_equal_swing is 0.965, 0.970 and 0.960 at tt, ss and ff (`signoff sim signoff/oshen_tick.toml cell --corner C` at 406a67a, schematic). With R at l=15.8 in place of 8.8 it was 0.975, 0.986 and 0.965 (9dc4c4f), so R hardly moves it. The earlier figures of 1.092, 1.141 and 1.067 came from a 0.4 V static drop that the ring never runs at (doc/failures/cell-bench-static-drop.md).

The cause is the replica's drop. The steered cell drops 0.57 to 0.65 V rather than 0.4 V, and without R the triode load must take all of it, while beside R it takes 0.42 to 0.48 V on the low side against a vdsat of 0.47 to 0.58 V. For the same swing the shorted load then has less small-signal resistance at the balanced point, and R buys 1.32, 1.36 and 1.30 dB of gain at tt, ss and ff where it bought 0.75 dB at tt at the 0.4 V point. At equal swing R gives that gain rather than bandwidth. At equal gain the ratio is 1.124, 1.133 and 1.117.

## Fix

No choice of R fixes it, and the equal-swing ratio is not a row. Either of two changes would bring equal swing back towards equal gain: a load that stays linear over the replica's whole drop (more overdrive at the top band, which the 0.2 V floor on vbp limits), or a smaller drop in the swing reference, which would also lower the running ring's swing. Neither was tried here.
