# The pull deck's flip does not give the code where the loop settles

The spur and power rows are meant to come from a transistor run at the code where the detector's decisions flip, because a bang-bang loop settles there and not at the whole deck's null. We took that code from the pull curve: the pulse sits at the detector's flip (the lock point plus loop.pull_offset_ps), the curve gives the pull there, and the ring must run off N x 50 MHz by that pull a cycle for the pulse to stay put. The code is the whole deck's null plus that error over the band's step a code.

A settle deck then held that code for 23 reference cycles: started in lock by the corner's reference delay, ten judged cycles from cycle 8 for the spur, the power and the decisions, and the phase step of the comparison after them. `signoff sim signoff/oshen_tick.toml loop --corner tt,ss,ff` on the working tree after 11300fd (schematic) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| pull deck's flip from the lock point | +12.6 ps | -38.8 ps | +2.0 ps |
| pull there, a cycle | +7.00 ps | -16.31 ps | +1.83 ps |
| settle code, from the whole deck's null | 376, +7.1 | 552, -26.6 | 247, +1.8 |
| decisions early, late over the judged cycles | 11, 0 | 3, 8 | 11, 0 |
| pulse's phase after the ring's crossing, change over the judged cycles | 34.9 ps, -9.2 ps | 1.6 ps, -21.0 ps | 8.7 ps, -3.7 ps |
| spur, power | -39.1 dBc, 8.60 mW | -33.8 dBc, 8.51 mW | -37.4 dBc, 9.19 mW |
| agreement of the phase step taken there | 5.1 % | 26.2 % | 3.5 % |

At tt and ff every decision read early, so the detector's zero lies below those codes and the loop would not settle there. The bracket decks of the same run agree: at tt both read early 4 LSB either side of the null, and at ff the zero lies between them, about 4 codes below the null. The pull deck reads its flip from single pulses across gaps of up to 64 ps, and the sweep deck found 10 to 15 ps of hysteresis (doc/failures/detector-zero-hysteresis.md), so its flip is not the loop's settling point to a few codes. At ss the deck held decisions of both signs, but the pulse was still pulling in from the trimmed start (which aims at the null's settled phase, 55 ps away), so its -33.8 dBc is not a settled figure. It is still 3.5 dB worse than the bracket decks at ss, which is the point of design review row 46.

The phase step taken at the settle code read 26.2 % at ss, against 3.0 % at the band table's null. There the transistors recovered with a decay of 2.56 cycles and the model with 1.89, on a part of the curve (phases near 0 ps at ss) whose points were taken while the pull deck was still pulling in.

## Fix

Not found yet. The sweep deck, run after the clean-clone run of a1cf805, puts the flip at tt at -7.2 ps from the lock point on the way up and -18.1 ps on the way down, and at ff at +6.0 and -5.5 ps (doc/loop.md, Detector's zero). At tt that is 5 to 12 codes below the whole deck's null, on the other side of it from the pull deck's flip, so a settle deck there is the next trial. The sweep deck gave no figure at ss, because it still starts at the plain delay. The settle deck was taken out of the sign-off run, the phase step stays at the band table's null, and spur and power still come from the worse bracket deck. The code where the loop settles needs the detector's zero measured as the loop approaches it, from the split's settling run or from a sweep of the pulse's phase at a fixed code, and that costs a deck of 30 cycles or more a corner, which the sign-off run's budget does not hold yet (doc/failures/ci-cpu-budget.md).
