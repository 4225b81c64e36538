# Cell bench biased the cell for a drop the replica never holds

The cell bench set vbp from a source so that the steered cell dropped 0.4 V, took vbn from a copy of ring_bias's reference and set vfine for one band unit of fine current. ring_bias's replica holds the steered cell's drain at vsw instead, which is 0.596, 0.647 and 0.571 V below VREG at tt, ss and ff. The running ring sat at vbp 0.47 to 0.60 V with 0.39 to 0.54 V of swing on o1p, while the bench put vbp at 0.20 to 0.31 V at band 31 (design review, row 48).

Every figure of the bench described that wrong point:

- The room for R was the drop left beside the shorted load within 0.4 V at band 31 with vbp at 0.2 V. Within the replica's drop the same load leaves 824, 1089 and 653 ohm at tt, ss and ff, where the model had chosen 501, 582 and 426 ohm up to the old room.
- cell.bw_ratio read 1.191, 1.225 and 1.173. The same cell biased by ring_bias and tail_dac gives 1.124, 1.133 and 1.117.
- cell.bw_ratio_equal_swing read 1.092, 1.141 and 1.067, and the same cell at the replica's point gives 0.965, 0.970 and 0.960 (doc/failures/cell-equal-swing-running-point.md).

The corrected figures of the same cell (R at l=8.8) come from `signoff sim signoff/oshen_tick.toml cell --corner C` at 406a67a (schematic).

## Fix

The bench now instantiates ring_bias and tail_dac from their own netlists, with VREG as a 1.5 V source, and the cells take vbp, vbn and vfine from them with no source between. The band and DAC code are 16 and 512 for the bandwidths and the small-signal model, 31 and 1023 for the room for R and the tail margin, and 0 and 0 for the lowest vbp. The input common mode is the cell's own output common mode, as in the ring. R was chosen again at this point, but the model's choice broke the ring's range at ff, so the cell keeps l=8.8 (doc/failures/cell-r-running-point-range.md). doc/cell.md gives the figures.
