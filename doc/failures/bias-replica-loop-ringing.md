# Bias: the replica loop rang with a large amplifier on 1.8 pF

With the amplifier's pair and mirrors at four times W and L (pair w 8 l 2, mirrors at l 2) and six tail units, the replica loop kept vbp's old 1.8 pF capacitor to VREG. On a one-band step (15 to 16 at mid code, bias bench at tt, schematic) vbp rang at about 90 MHz and overshot by 65 to 94 %, taking 17 reference cycles to settle to 1 %.

## Cause

The loop crosses over at the amplifier's transconductance times the replica's gain from vbp to y, over vbp's capacitance. The full-size replica and the larger pair put that crossover near 100 MHz, above the poles of the long-channel mirrors, so the loop had little phase margin left.

## Fix

vbp's capacitor to VREG is 11 pF (MIM, 75 um square). The crossover falls to a few tens of MHz, well below the mirrors' poles, and a DAC step now settles with under 1.5 % of overshoot. The loop's time constant stays well within a reference cycle, so a DAC step still reaches vbp through the tail_dac filter's 50 ns alone.
