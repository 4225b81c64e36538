# Bracket decks at ff sit above the code that the pulses hold

With the bracket decks at every corner (`signoff sim signoff/oshen_tick.toml loop --corner ff`, schematic, the bench at cca2037), both ff decks read every decision early, 4 LSB above the whole deck's null and 4 LSB below it, so split_bracket read 0 at ff. The counts were right in every judged cycle, and the spur was -36.3 and -40.0 dBc.

The pulse's shift says why. The null deck (the whole deck with injection off) put the null at code 367.8, and the decks ran at 372 and 364. Both settled with the pulse delaying the ring, by 15.67 ps at 372 and 4.58 ps at 364, so both codes run the ring fast between pulses. Interpolated between the decks, the shift is zero at code 360.7, 7.1 codes below the null deck's null. So at ff the injected ring runs about 500 ppm faster between pulses than the same deck with injection off, and the decks at the null plus and minus 4 LSB both sit above the code at which the ring locks without a shift. The lower deck's phase, 52.1 ps after the ring's crossing, lies 7.1 ps after the lock point that the two decks give (45.0 ps), and the detector read early there.

At ss the same interpolation gives 715.1 against the null deck's 714.4, 0.7 codes apart, and the decks bracketed the code. The cause of the difference at ff (the injection pair, the detector's sampling of stages 1 and 2, or the ring's recovery after each pulse) has not been run apart.

The decks now print the code at which the pulses leave no shift (bracket_shift_null) beside the null deck's null. A fix centres the decks on that code: either a short locked deck at the band table's null ahead of the brackets, whose shift gives it, or the phase-step deck's settled cycles before its step, which run the same blocks at that code. Either changes the bracket decks' codes, so the spur and power figures and split_bracket move with it, and neither has been run.
