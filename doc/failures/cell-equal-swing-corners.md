# Equal-swing ratio short at tt and ff with the segmented load

The low-threshold load in band segments (doc/cell.md, Load) brought cell.bw_ratio_equal_swing from 0.995, 0.950 and 1.146 to 1.092, 1.141 and 1.067 at tt, ss and ff (`make cell CORNER=C` at 9a92ecc, schematic), with cell.bw_ratio at 1.191, 1.225 and 1.173. The ratio is 1.1 or more at ss only.

The cause is the triode load's own curvature. Even at about 0.8 V of overdrive its conductance falls by about a third over the 0.26 V that it drops on the low side, so the shorted cell still has less small-signal load than the cell with R at the same swing, and R still buys 0.75 dB of gain at tt. The corners pull the unit width opposite ways: a narrower unit gives more overdrive and a better ratio, but at ss, where R times the tail current is highest, it leaves no vbp for the swing at the top band, while ff, with the highest threshold (cold) and the lowest R, wants the narrowest unit.

Attempts, each a private copy of the cell bench run through `signoff sim` with the load and R edited (tt figures, ss and ff where run):

| Attempt | Equal-swing ratio | Limit that stopped it |
|---|---|---|
| pfet_01v8_lvt in one device, w=14 to 24, R 236 to 572 ohm | 1.04 to 1.075 at tt | top band needs 1.5 times the mid band's conductance |
| lvt segments 1.0 and 0.8 um a unit, R 572 to 679 ohm | 1.036 to 1.071 at tt | too little overdrive |
| lvt segments 0.6 um, R 572 ohm | 1.117 at tt | no vbp for the swing at band 31 at ss (ideal reference) |
| lvt segments 0.5 and 0.45 um, R 475 to 521 ohm | 1.108 to 1.126 at tt, 1.182 at ss | 1.048 at ff (ideal reference); vbp 0.20 V at band 31 at ss |
| lvt segments 0.4 um, R 398 ohm | 1.106 at tt, 1.153 at ss, 1.081 at ff | ff |
| lvt segments 0.35 um, R 398 ohm | 1.118 at tt, 1.164 at ss, 1.093 at ff | vbp 0.146 V at band 31 at ss, under the amplifier's 0.15 V |
| lvt segments 0.32 and 0.3 um, R 398 ohm | 1.129 at tt, 1.171 at ss | vbp 0.10 V (tt) and 0.06 V (ss) at band 31 |
| the cell as built at d61f1a1 (0.4 um, R 428 ohm, 19 base units, 5 um MIM) | 1.118, 1.170, 1.091 | ff, and the ring's range at ss |
| the cell as built at 9a92ecc (16 base units, 4.2 um MIM, R 449 ohm) | 1.092, 1.141, 1.067 | tt and ff |

Not tried yet: a series resistor of the reference resistor's own kind (res_high_po), so that R times the tail current stops moving with the corner and the unit can be narrower at ff without starving ss.
