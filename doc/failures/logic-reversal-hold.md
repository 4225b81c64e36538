# Held reversal never completed near the null at strong pull

The acquisition gear ended on a reversal held for four decisions of the new sign, which meant one decision of the opposite sign to the run before it and three more of that same sign after it. We checked the rule on a per-cycle phase map of the closed loop,

`phase(k+1) = (1 - beta) phase(k) + (code(k) - null)`

with the phase in units of one LSB's drift per cycle and beta the part of the phase error that a pulse removes. The decision is the sign of the previous cycle's phase, the accumulator steps half an LSB a decision and the code is its integer part. The map has no noise. Each run had a pull-in wait of 30 cycles and lasted 600 cycles, from starts 4, -4, 10, 40 and -42 LSB off the null with the null at 10 fractional positions, so 50 starts for each beta.

| beta | Starts without a held reversal |
|---|---|
| 0.3 | 5 of 50 |
| 0.4 | 30 of 50 |
| 0.5 to 0.8 | 50 of 50 |

In the failing starts the loop circled within about 1 LSB of the null with reversed runs of one to three decisions. The watchdog re-aligned after 200 decisions and ACQ_FAIL followed. The injection is being sized for a lock range that needs beta near 0.5, so the rule would fail on transistors.

## Cause

The phase integrates the code's distance from the null and loses beta of itself at every pulse, so its sign turns about 1 / beta cycles after the code crosses the null. In a bang-bang loop with that lag the reversed run near the null is one to three decisions long once beta reaches 0.4, and four of one sign in a row never come.

## Fix

The hold is now judged on the accumulator. The value before the reversing step is kept as the mark, and the reversal holds when the accumulator does not go back past the mark over the four decisions that begin with the reversing one. Returning exactly to the mark is allowed. A decision that takes the accumulator past the mark ends the candidate, and the run keeps its old sign. A lone wrong decision in a slew is still ignored, because the two decisions of the old sign after it take the accumulator past the mark. Slips and alignments end a candidate as before, and the watchdog is unchanged.

On the same map:

| Rule | beta 0.2 to 0.4 | beta 0.5 | beta 0.8 |
|---|---|---|---|
| Four decisions of the new sign | up to 30 of 50 fail | 50 of 50 fail | 50 of 50 fail |
| Mark, returning to it ends the candidate | 0 of 50 fail | 10 of 50 fail | 40 of 50 fail |
| Mark, returning to it allowed | 0 of 50 fail | 0 of 50 fail | 0 of 50 fail |

With the mark and equality allowed, every start held its reversal at every beta from 0.2 to 0.8, at most 10 decisions after the slew from its starting offset. The strict form still failed at strong pull, so equality must be allowed.

The logic self-test checks these cases against a reference integrator written out in the bench:

- four decisions up after a down run change the gear
- up, down, up, down after a down run return to the mark and change the gear on the fourth
- a lone decision up followed by two down ends the candidate
- one decision up followed by three down does not change the gear
- candidates cut by a slip or by the second alignment do not change the gear

Because a step that cannot move counts as staying at the mark, a single reversed decision completes the hold while the DAC is pinned at an end, and the self-test checks that at both ends. The band search that will follow ACQ_FAIL must take this into account, because a pinned DAC no longer needs four reversed decisions in a row to leave the acquisition gear.
