# Cell bench fed its tails from an ideal reference

The cell bench drove vbn from an ideal 20 uA source at every corner, while ring_bias forces vref across three res_high_po units (w=1 l=60.4), so the ring's tails follow that resistor. The series resistor is a generic_po, and its value and the reference resistor's move together over the corners (`signoff sim` of a private resistor deck at d61f1a1's parent: generic_po w=1 l=9.3 is 474.9, 614.4 and 382.6 ohm at tt, ss and ff; the three reference units 20.0, 23.9 and 16.8 kOhm).

With the ideal source the bench put R times the tail current 29 % above tt at ss and 19 % below it at ff, where the ring has 8 % above and 4 % below. At ss that left the load with too little of the swing at the top band: a segmented load of 0.45 um a unit with R at l=9.3 found no vbp at all for the 0.4 V swing at band 31, and the room for R that model/cell.py reads was understated by the same share. The tail current that the bench printed at ss was 328 uA against 276 uA in the ring's own mirror.

The bench now takes its reference from vref over the same three kit resistors and mirrors it into vbn with a current-controlled source, as ring_bias does. tt is unchanged (20.00 uA). The cell_bandwidth row is still judged at equal tail current between the two variants at each corner, so the comparison itself did not change.
