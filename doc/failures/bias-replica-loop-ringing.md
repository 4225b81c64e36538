# Bias: the replica loop rang with a large amplifier on 1.8 pF

With the amplifier's pair and mirrors at four times W and L (pair w 8 l 2, mirrors at l 2) and six tail units, the replica loop kept vbp's old 1.8 pF capacitor to VREG. On a one-band step (15 to 16 at mid code, bias bench at tt, schematic) vbp rang at about 90 MHz and overshot by 65 to 94 %, taking 17 reference cycles to settle to 1 %.

## Cause

The loop crosses over at the amplifier's transconductance times the replica's gain from vbp to y, over vbp's capacitance. The full-size replica and the larger pair put that crossover near 100 MHz, above the poles of the long-channel mirrors, so the loop had little phase margin left.

## Fix

vbp's capacitor to VREG went to 11 pF, which stopped the ringing but left 45 % of overshoot on a one-band step, and then to 34 pF (MIM, 130 um square) with 88 uA in the amplifier's tail. The bias bench at 09678a2 then read 1.6 to 4.7 % of overshoot and 2.9 to 3.9 cycles to settle to 1 % at tt (9.6 % and 7.2 cycles at ss). The slower loop added about half a cycle of delay to the DAC's step response in the model bench (0.81 cycles at tt against 0.40 with 11 pF). It also took 41.2 and 49.6 reference cycles from enable to settle to 1 % at tt and ss (bias bench at 09678a2), which left no margin at ss against the regulator's wait of 50 cycles. With the segmented loads 34 pF slowed the DAC's path much further, and vbp's capacitor is 11 pF again (doc/failures/bias-dac-path-segmented-load.md).
