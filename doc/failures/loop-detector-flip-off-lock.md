# Loop ran away from the null with the new detector

The closed loop on transistors with the new detector, strobe and divider (`signoff sim signoff/oshen_tick.toml loop --corner tt`, schematic, the divider as it stood before its last window change, null searched over 80 ns) kept the ring injection-locked with exactly 16 output cycles in every reference cycle and a decision in every cycle of its window, but every decision read early. From the preset of 409 (null 405 plus 4) the DAC stepped down half an LSB a decision from the end of the pull-in wait, and it was still falling at 385 when the run ended after 86 reference cycles. loop.locked read 0 (DAC 20 codes below the null, one sign only, 18.7 ps of drift). The spur was -35.2 dBc and the power 6.81 mW over the last 16 cycles.

The waveforms show where the two points sit:

| run | DAC code | rising crossing of o1p - o1n after the strobe |
|---|---|---|
| phase-step deck, static code at the null | 405 | 28 ps |
| loop deck, before the first decision | 409 | 24 ps |
| loop deck, last cycle | 385 | 45 ps |

The pull bench puts the detector's flip within 3 ps of the pulse's lock point at tt, with the strobe 92 ps ahead of the crossing there. In the closed deck the ring locks at the null with the crossing only 24 to 28 ps after the strobe, so the detector sees the ring about 65 ps early and never reverses. Moving the DAC 24 codes moved the crossing by only 21 ps, because the band that holds 800 MHz spans only 0.0049 % of the frequency a code on average from code 0 to 1023 (about 1 ps of drift a reference cycle). The ring bench's LSB figure, taken between codes 512 and 528, is 0.0095 % at tt, so the DAC's step is not even over its range; this was not looked into further.

## The pull bench and the loop disagree

The pull bench and the loop disagree on the lock point. The pull bench fires its pulses every ten ring periods or so (about 80 MHz) and reads each pulse's shift from the ring's crossings around it, and two pulses at nearly the same phase gave shifts 28 ps apart (ff, phases 81.8 and 82.7 ps), so the shift depends on the pulses before it. The loop fires every 16 ring periods. A further step is to measure the pull with the loop's own pulse spacing (a reference at 50 MHz), so that the detector_offset row judges the detector against the lock point that the loop sees.

## Fix: a share of stage 2 in the sampler

The sampler now takes a fraction of stage 2, which crosses one stage after stage 1, through a second input pair on the same tail, rather than a delayed strobe. The share was set with the bracket decks (`make bracket`: static codes at the null plus and minus 4 LSB through kit inverters, injection on, one align request, 16 reference cycles, decisions from cycle 8 on; tt, schematic). In those decks the ring locks with stage 1 crossing 27.6 ps after the strobe at the null plus 4 and 35.4 ps after it at the null minus 4.

| share of stage 2 (input widths, um) | null | decisions 4 LSB above (early, late) | decisions 4 LSB below (early, late) |
|---|---|---|---|
| 0.4 (1.8, 1.2) | 461 | 0, 8 | 0, 8 |
| 0.3 (2.1, 0.9) | 461 | 0, 8 | 0, 8 |
| 0.25 (2.25, 0.75) | 460 | 0, 8 | 0, 8 |
| 0.2 (2.4, 0.6) | 459 | 2, 6 | 0, 8 |
| one sixth (2.5, 0.5) | 458 | 8, 0 | 0, 8 |

With stage 1 alone the closed loop gave early decisions down to 24 codes below the null. A share of 0.2 puts the flip close to 4 LSB above the null. With one sixth (2.5 and 0.5 um), the share now used, every decision 4 LSB above the null reads early and every one 4 LSB below reads late, so the detector's zero lies within 4 LSB of the null at tt. At ss (null 722) and ff (null 360) the same share gave early decisions only, 4 LSB above and 4 LSB below the null alike, so there the zero lies more than 4 LSB below the null and the share does not yet hold over corners. Measuring the pull with the loop's own pulse spacing at every corner is the next step before the share is set again. The ring's dummies make every stage up to the same 3 um of detector gate. The pull bench's detector_offset row no longer holds, because it compares the flip with its own lock point.

Two more facts bear on the lock rows:

- At 0.0049 % a code, the loop's window of 4 codes around the null is only about 4 to 8 ps of detector offset wide, well inside the 20 ps that the detector_offset row allows.
- The loop deck took 46.5 CPU minutes for 86 reference cycles at tt (0.54 a cycle), over the 30 that the specification allows a run to settle before the two-run split serves.

## Closed loop with the share of one sixth

The clean sign-off run of the loop bench at tt (schematic) then ran the DAC from the preset 462 down to 457 in the acquisition gear, and from cycle 48 on every decision read late, so the final gear carried it up to 463 at an eighth of an LSB a decision, still rising when the run ended. loop.locked read 0 on the DAC alone (5 codes from the null 458, one more than allowed). The closed loop therefore puts the detector's zero above the null plus 5, while the static deck at the null plus 4 read early in every cycle. The two disagree by at least one or two codes, and the cause has not been found.
