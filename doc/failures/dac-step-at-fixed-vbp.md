# The DAC tunes backwards at fixed vbp

The DAC's current goes to the fine tails of the four cells and of the replica. The ring speeds up for a higher code only because the replica then lowers vbp. With vbp held by a source at its settled value, the ring bench's runs 8 codes either side of N = 16's settle point give (`signoff sim signoff/oshen_tick.toml ring --corner C` at 2d3290f for tt and ba7930a for ss and ff, whose benches are the same, schematic, % a code):

| Corner | settle point | vbp held | vbp following | held over following |
|---|---|---|---|---|
| tt | band 16, code 234 | -0.00293 | +0.00500 | -0.59 |
| ss | band 31, code 421 | -0.00210 | +0.00285 | -0.74 |
| ff | band 8, code 249 | +0.00117 | +0.00763 | +0.15 |

At tt and ss a larger tail slows the ring at fixed vbp. The tail's extra current lowers the outputs' common mode and raises the swing, and the loads' resistance at that vbp then costs more delay than the current wins. An estimate from the band table had put the held step at -0.47 of the following one at tt and near zero at ss, so the measured spread is larger than expected.

## Consequence

Any delay on vbp's path turns into a step response that first moves the wrong way at tt and ss. Today the replica is much faster than the DAC's own 50 ns filter, and the step response shows no move against the final one within two reference cycles at any corner (dac_wrong_way_share 0, first share -0.02 to +0.02). A filter on vbp, or a slower replica, would expose the held part at once: at ss up to 0.74 of the final change the wrong way, which the bang-bang loop would read as a decision of the wrong sign. A hold of vbp during tracking would reverse the DAC at tt and ss and make the fine search read count(1023) below count(0).

## Fix (not made here)

- Keep the fine tail in the replica and keep vbp's path fast, every time constant on it within a few reference cycles. The ring bench now prints the held step, the step response with its first share and wrong-way share, and vbp's band-step settling at every corner, and the model takes the fitted first share, negative where it is.
- Or give the DAC a path of its own (a small PMOS beside each load, its gate set by the DAC), so that vbp and vbn can be held or filtered without reversing the DAC.
