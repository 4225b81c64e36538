# Bracket decks at ss judge the end of the pull-in

With the bracket decks at every corner (`signoff sim signoff/oshen_tick.toml loop --corner ss`, schematic, the bench at 2bfdc25), the ss deck 4 LSB above the whole deck's null (code 718) read every one of its 17 decisions early, and the deck 4 LSB below it (710) read 2 early and 15 late. So split_bracket read 0 at ss, where earlier 16-cycle runs had read every decision early on both sides.

The two early decisions are the lower deck's first two judged ones, and the pulse's phase shows that the ring was still pulling in then. Read after the ring's rising crossing, the lower deck's pulses fell at 22.3, 14.6, 8.6, 5.8 and 4.6 ps in cycles 8 to 12 and settled at 3.9 to 4.2 ps from cycle 13 on, and the upper deck's at 31.4, 23.5, 19.9 and 18.4 ps, settling at 17.5 to 17.9 ps. The decision read early at 22.3 ps and late from 14.6 ps on. Both decks start with the reference at REF_DELAY and no trim, so the first pulse lands about 340 ps from the lock point at ss (the phase-step deck, which starts the same way, was 343 ps off in its first cycle and still moved 0.5 ps in its twelfth), and the align request at cycle 4.5 moves the ring again by about 17 ps when the window first opens around the pulse.

Settled, the decks bracket the detector's zero at ss: early at 17.5 ps, late at 4.1 ps, with the lock point that their shifts give at 12.8 ps. The failure is the deck's start, not the detector.

## Fix

The static decks start in lock: a reference delay per corner (LOCK_TRIM_PS in benches/loop.py, -418, -576 and -270 ps at tt, ss and ff) lands the first pulse on the phase at which the decks settled in the clean-clone run of 65f344c. The 8 cycles ahead of the judged window then hold only the ring's move when the window first opens. With it the bracket decks' pulses moved by -16.3 and -15.4 ps over the judged cycles at ss, against -120 and -105 ps from the plain delay (doc/loop.md, Static decks started in lock). Every decision at ss still reads early in both decks, because the detector's zero lies more than 4 LSB below the whole deck's null there with the current cell and bias.
