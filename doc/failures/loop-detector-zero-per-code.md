# One DAC code moves the settled phase by under 1 ps, not 5

The plan's spur budget takes one DAC LSB to move the settled phase by about 5 ps at tt, so that 4 LSB between the settled code and the null is about 20 ps of detector offset. The loop bench's waveforms say otherwise. They were read cycle by cycle (tt, schematic, `signoff sim`) for the moment at which the detector's weighted input crosses zero against the strobe's rising edge:

- In the three tt runs with shares of 0.12, 0.14 and one sixth of stage 2, the decision flipped where that crossing fell 42.1 to 42.7 ps after the strobe. The amplifier decides on its input about 42 ps after the strobe edge, whatever the share.
- Once settled, one DAC code moved the crossing by 0.8 to 0.9 ps (share 0.12, codes 446 to 451, where the bench measures an LSB of 0.0049 % at band 16). So 4 LSB is about 3.5 ps of detector zero. The detector offset row allows plus or minus 20 ps.
- The crossing lags the DAC by about six reference cycles. In the acquisition gear, at half an LSB a decision, the DAC has run 3 to 5 codes past the zero before the first reversed decision.

Where the detector's zero fell, in codes from the whole deck's null:

| share of stage 2 | tt | ss | ff |
|---|---|---|---|
| 0.12 | about -3 (settled crossing 2.2 ps short of the flip at 451, 0.9 ps a code); the loop ended at -5.6, still stepping up | above -10 (ended there, still stepping up) | about -24 (both signs at the end) |
| 0.14 | above +2.9 (ended there, still stepping up) | not run | not run |
| one sixth | above +4.3 (ended there with the DAC fixed, still stepping up) | above +0.6 (ended there with the DAC fixed, still stepping up) | about -18 (ended at -17.8 with the DAC fixed, -18.8 before) |
| 0.25 | below +13 | not run | about -6.6 (both signs) |

At every share, the zero at tt and the zero at ff lie about 20 codes (about 18 ps at tt) apart. So no share holds 4 LSB at every corner. lock_corners needs a decision point that tracks the lock point within a few ps, or a limit in the plan that matches its 20 ps of detector offset. The share stays at one sixth, the only one run at all three corners with the DAC fixed (doc/failures/dac-lsb-carry-glitch.md).
