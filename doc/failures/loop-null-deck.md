# The band table's null was not the whole deck's null

The loop bench judged its DAC against the null that `deck.find_null` finds: a light free-running deck (ring, bias, tail DAC, ldo, both d2s into small capacitors, the detector held in precharge) at a 20 ps time step, its frequency read from 60 to 120 ns. The closed loop runs the whole deck at 1/200 of the ring period (6.25 ps). Runs of the two decks at the same band and code, through `signoff sim` (a scratch bench kept outside the project, schematic), showed three separate errors:

| cause | tt | ss | ff |
|---|---|---|---|
| ring still settling at 60 to 120 ns (light deck, 20 ps; settled from about 250 ns) | +120 ppm | +262 ppm | about +40 ppm |
| time step, 20 ps against 6.25 ps (light deck, settled) | +860 ppm | +970 ppm | +820 ppm |
| detector's sampling cycle against a detector held in precharge (6.25 ps) | about -1060 ppm | about -1020 ppm | about -1340 ppm |
| whole deck at 6.25 ps, settled, at the band table's null | -87 ppm | +206 ppm | -557 ppm |
| band table's null / whole deck's null (code) | 458 / 459.8 | 722 / 714.6 | 360 / 367.8 |

- Time step. Trapezoidal integration shortens the ring's period by about (omega h)^2/12, which is 800 ppm at a 20 ps step and 80 ppm at 6.25 ps. The whole deck at 400 steps a ring cycle ran 72 ppm (1.5 codes at tt) faster than at 200. A null and a loop at the same step share the error.
- Detector. With the strobe held low (amplifier always precharged) the whole deck ran 1060 ppm faster at tt than with the strobe running, and with strobe and window held high (amplifier always deciding, its input pair in strong inversion) the light deck ran 7300 ppm slower. The input pair's gate capacitance on stages 1 and 2 depends on where the amplifier is in its cycle, so the ring's frequency depends on the strobe and window timing, and a deck without them cannot give the null. The fine search sees the same load, because the strobe and the window run with injection off.
- Effect on the loop. At 49, 28 and 71 ppm a code (tt, ss, ff), the band table's null was 2, 7 and 8 codes from the whole deck's null, against a lock window of 4 codes. The bracket decks at ss (718 and 726) and ff (356 and 364) sat on one side of the whole deck's null, which explains why all their decisions had one sign at ss; at ff they read early below the null, so the detector's zero there lies below 356.

Fix: the loop bench runs the whole deck with injection off at the band table's null beside the loop deck (16 reference cycles, frequency over the last 4) and judges the DAC against the null that it gives (`null_deck`). The bracket decks are centred on it. The preset stays 4 codes above the band table's null, and the bench prints its distance from the whole deck's null (`preset_from_null`). The ripple deck still starts at the band table's null.
