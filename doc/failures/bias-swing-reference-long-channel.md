# Bias: a long-channel swing reference breaks the mirror ratio

To cut its flicker, the swing reference's sink went from w 4 l 1 to w 40 l 10, and then to w 128 l 4, at the same W/L as before. In the bias bench at tt (schematic) vsw fell to 0.63 V, a drop of 0.87 V where 0.5 V was meant, and the load amplifier's tail node sat at 37 mV, so the amplifier's tail was in triode, its current a fraction of its design, and vbp slewed from enable at about 0.9 mV/ns.

## Cause

The sink mirrors vbn, which is set by tail units at l = 1. At the same gate voltage a long device carries more current than its W/L predicts against the short unit (threshold and output conductance both change with length), so the sink's current and the drop rose by about half. The amplifier's input common mode followed vsw down and left no room for its tail.

## Fix

The amplifier's PMOS mirrors went from W/L 2 at l 4 to W/L 8 at l 2, so their gate-source voltage leaves the pair's drain above its source, and the bias bench logs the operating point (vsw, y, the amplifier's nodes) at every run so that a lost tail shows at once. The sink was first kept at l = 2 (w 64, nf 8) with its resistor set from the measured swing at tt. That held tt but not the corners (doc/failures/bias-swing-reference-corners.md), and the sink is now made of tail units at l = 1 like the generator's diode.
