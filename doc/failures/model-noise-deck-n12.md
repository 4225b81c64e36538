# Ring noise deck sized from N = 16 at N = 12

`make model N=12 CORNER=ss` in a fresh clone stopped after about 5 minutes with "model bench failed: 23 output path crossings need a longer plain run", and printed no figure at all, the lock rows included. The ring noise deck took its ring period, its time step and the length of its plain run from N = 16 whatever N it ran at. At N = 12 the ring's period is a third longer, so the 56 periods of 1.25 ns that the plain run kept after the ring's kicks held only 42 periods of the ring, and the output path's 23 crossings needed 48 of them. The ring's kicks also fell at the wrong places in its period and 2.25 periods apart in place of 3.

The deck now takes the period, the step, the kick plan and the plain run's length from the N in use. The plain run holds the worst case the kicked run can ask for, two crossings on every output path node. A test runs the deck's planning on a made-up ring at N = 12, 13 and 16 with the output path's delay of each corner, without ngspice.

The same run showed a second failure. The noise decks run beside the pull deck, and any error of theirs ended the bench, although the lock rows do not depend on them. Every failure of the jitter estimate (a noise deck, a bad density, a loop lost under noise, or a crash) now leaves the lock rows printed, logs why, and gives no figure to the jitter and tracking bandwidth rows, which then fail.
