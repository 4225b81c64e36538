# Bias: a filtered swing reference no longer follows vbn

Filtering vsw alone (10 pF of MIM from vsw to VREG, about 220 ns with its 22 kOhm) cut the swing reference's own share of the bias's frequency noise from 186 to 76 ppm rms (300 kHz to 5 MHz, bias bench at tt, schematic), but the bias as a whole rose from 366 to 475 ppm, with vbn's diode (xmn0) at 350 ppm and the generator's mirrors (xmr1, xmr2) at 132 ppm each. Filtering vbn and vsw together with time constants within 8 reference cycles (20 to 30 pF on vbn against the diode's 1/gm, 3.6 to 7.2 pF on vsw) left xmn0 at 155 to 171 ppm and the bias at 314 to 319 ppm.

## Cause

Every ring tail, the replica's tails and the swing reference's sink are mirrors of vbn. When vsw's drop follows vbn at once, a slow error in vbn's generator changes the tail current and the target drop by the same share, the replica keeps the load's resistance, and the ring's frequency barely moves. Any filter on vsw alone breaks that above its corner. Two filters with equal corners still differ near the corner, and the rule of 8 reference cycles keeps both corners near 1 MHz, inside the band that matters (the tracking loop's bandwidth to about 4 MHz).

## Fix

vsw is not filtered. Its noise is cut at the source instead: the sink carries 16 times the old current (32 tail units) into a resistor a sixteenth of the old value, and vbn's generator runs at four times the current, with 40 pF on vbn for the generator's noise above about 3 MHz, ahead of every mirror. In the bias bench at 0699626 (tt, schematic) the sink's share is 99 ppm and the diode's 40 ppm, against 186 and 132 ppm in the first trial (doc/bias.md).
