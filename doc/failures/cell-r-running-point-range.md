# R chosen at the replica's point broke the ring's range at ff

With the cell bench biased by ring_bias and tail_dac, model/cell.py chose 824, 1088 and 653 ohm at tt, ss and ff, which the cell bench gives as generic_po lengths of 16.13, 16.47 and 15.88 um. In every case the room at band 31 and code 1023 decided, and ff's was the least. The cell was given l=15.8 (807, 1044 and 650 ohm) and the ring bench was run again at each corner (`BENCH_PROCESSES=3 make ring CORNER=C` at 9dc4c4f, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| ring.fmin_mhz (at most 600) | 450.2 | 320.4 | 608.2 |
| ring.fmax_mhz (at least 800) | 1210.3 | 877.6 | 1621.0 |
| ring.overlap_pct (at least 0.5) | 1.76 | 1.73 | 1.78 |
| band and code where N = 16 settles | 13, 497 | 27, 428 | 5, 269 |
| DAC path time constant (reference cycles) | 3.37 | 17.5 | 2.63 |
| vbp in the running ring, band 0 code 0 to band 31 code 1023 (V) | 0.536 to 0.230 | not read | 0.525 to 0.212 |
| cell.bw_ratio, cell.bw_ratio_equal_swing (cell bench at 9dc4c4f) | 1.217, 0.975 | 1.234, 0.986 | 1.203, 0.965 |

The larger R raised both ends of the range, band 0 at ff by 2.7 %, where l=8.8 leaves 1.3 % of margin (592.2 MHz in the clean-clone run of 7bf5ff4). range_low was missed at ff.

The DAC's path through vbp also slowed at ss, from 4.28 to 17.5 reference cycles, against the bias design's 8. With more R the load takes less of the replica's drop and runs deeper in triode, so its drop moves less for each volt of vbp and the replica loop loses gain. The cell bench's rate per volt of vbp points the same way (-1.85 /V at tt with l=15.8 against -2.96 with l=8.8), but the replica loop's gain itself was not measured. N = 16 settles at ss in band 27 with vbp at 0.372 V, against 0.467 V at tt (band 13) and 0.500 V at ff (band 5).

## Fix

The cell keeps l=8.8, below the model's choice at every corner. A larger R must wait for more room at ff's band 0 (a slower ring at ff, for example from the capacitors once the core is extracted) and for a replica loop that keeps its speed with the load deeper in triode.
