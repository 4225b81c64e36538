# The detector's zero moves with its last decision

At tt the two measures of the detector's zero disagreed. The pull deck's detector_offset read 38.1 ps, while the bracket decks at the whole deck's null plus and minus 4 LSB read early above it and late below it. Both were read again on their waveforms, and a deck that sweeps the pulse's phase through the zero in both directions was added (`signoff sim benches/long.toml sweep --corner tt`, schematic, the bench at 70ee220).

## What the pull deck reads at tt

The clean-clone run of f8e64ff (`signoff run`, tt) gave the pull deck's lock point at 10.0 ps after the ring's rising crossing. Its pulses with the window open read late up to 24.6 ps after the crossing and early from 71.7 ps on, with none between (its two pulses with the window low, at 28.3 and 54.9 ps, take no decision). detector_offset takes the midpoint, 48.1 ps, less the lock point. The figure is set by the gap, not by the detector: a run with 36 pulses in place of 44 had read 44.0 ps. The ring had settled between pulses: with the fit starting 9 periods after each pulse in place of 3.2, every phase moved by 0.56 ps and the flip by 0.6 ps.

## What the sweep deck shows

The sweep deck holds the band table's null code (458), starts like the phase-step deck, and after 8 cycles steps the reference period from 20 ps below 20 ns to 20 ps above it and back, in 2.5 ps steps, so each pulse's phase walks up through the zero and then down. Every pulse took a decision.

| | phase after the ring's crossing | from the lock point (15.0 ps) |
|---|---|---|
| last late, first early on the way up | 30.5, 34.3 ps | flip at +17.4 ps |
| last early, first late on the way down | 23.1, 19.3 ps | flip at +6.2 ps |

So the decision flips 11.2 ps later when the last decisions were late than when they were early. The shift against phase is one line for both decisions (slope 0.650, worst fit residual 0.6 ps), with an early decision leaving 2.4 ps less delay than a late one at the same phase. That kick acts on the ring after the decision and is already inside the phase that each pulse meets, so the hysteresis is the detector's own: its decision at a given ring phase depends on its last one.

## The other runs agree with it

- The bracket decks start above their settled phase and pull in from the early side. At tt the upper deck read early at 25.6 to 26.2 ps after the crossing and the lower one late at 10.3 to 17.2 ps, around their own lock point at 16.7 ps (f8e64ff's clean-clone run). That puts the zero within 0.5 to 8.9 ps of the lock point from the early side, in line with the sweep's +6.2 ps. Approached from the late side, 25.6 ps would read late.
- The pull deck's fine pulses walk up from the late side, and read late up to 24.6 ps (14.6 ps from its lock point), in line with the sweep's +17.4 ps.
- The last whole deck at tt stepped up from below the null with late decisions and ended 9.3 codes above it. The bracket decks move the pulse by 1.97 ps a code at tt, so 9.3 codes is about 18 ps, where the sweep puts the flip from the late side.
- At ss the pull deck read late up to 29.5 ps after the crossing after late decisions, and the bracket decks read early down to 17.5 ps and late from 14.6 ps after early ones. The sweep deck at ss (same bench and commit) flips at 24.5 ps after the crossing on the way up and 14.6 ps on the way down, 15.1 and 5.2 ps from its lock point at 9.4 ps: 9.9 ps of hysteresis, with an early decision again leaving 2.7 ps less delay. At ff the sweep deck flips at -13.2 ps up and -28.2 ps down from its lock point (49.4 ps), 15.0 ps apart, and there an early decision leaves 2.7 ps more delay.

## Cause and fix

The cause inside the sense amplifier has not been isolated. The SR latch loads sa_n and sa_p with gates whose channel state follows the stored decision, and with the window falling 740 ps after the strobe at tt the tail turns off while the amplifier's internal nodes still hold that decision; either can leave an offset that favours the last decision. A bang-bang loop with 11 ps of hysteresis at 2 ps a code dithers over about 6 codes, beyond the lock criterion's 4.

The redesigned detector is to be judged on the sweep deck at every corner: the flip in each direction from the lock point, and their difference. The pull deck's single figure cannot show hysteresis, and its fine pulses leave a gap of up to 47 ps at the flip.
