# The final gear stepped one way to the end of the run

With the DAC judged against the whole deck's own null, the tt loop (detector on five sixths of stage 1 and one sixth of stage 2, 86 reference cycles, schematic, `signoff sim` at 06203a5) ended 3.3 codes above the null 459.7, inside the 4 codes allowed, and the lock verdict then in force read 1. But every one of the last 37 decisions read late, and the final gear was still stepping up a code every 8 cycles when the run ended: the loop had not settled, and a longer run would have left the window. The verdict had asked for decisions of both signs since the DAC first moved, which the early decisions of the acquisition gear satisfied.

Fix of the bench: the 24-cycle window must itself hold decisions of both signs, as a settled bang-bang loop dithers (a pytest case covers a run that reverses once and then steps one way). lock_typical is open again.

What the runs show about the detector (doc/loop.md, Runs):

| share of stage 2 | tt: end against the whole deck's null | ff: end against its null |
|---|---|---|
| 0.14 | -3.1, the last 27 decisions late | not run |
| one sixth | +3.3, the last 37 decisions late | -18.8, early |
| 0.25 | +13.1 after reaching +19.1, the last 35 decisions early | -6.6, both signs |

- At tt the loop reverses only 5 to 19 codes past the point where it last reversed, at a DAC step of an eighth of a code a decision in the final gear, although one code moves the settled phase by only about 1 ps and the ring settles in a cycle or two (beta about 0.5). So the decision does not follow the phase near the zero: the amplifier appears to repeat its last decision over a span of several codes. A cause that fits, not yet checked on a waveform, is an input too small for the sense amplifier to resolve before the window closes its tail, which leaves the SR latch on its old state while valid still reads high. The next deck saves the amplifier's outputs (xpd.sa_n, xpd.sa_p) to measure that span.
- The share moves the tt end by about 120 codes per unit and the ff end by about 150, and tt wants about one sixth while ff wants about 0.3, so no single share centres both corners; the zero does not track over corners, which the pull bench also shows (decision flip 38, 29 and 15 ps from the lock point at tt, ss and ff).
