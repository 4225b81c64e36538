# Loop ran away from the null with the new detector

The closed loop on transistors with the new detector, strobe and divider (`signoff sim signoff/oshen_tick.toml loop --corner tt`, schematic, the divider as it stood before its last window change, null searched over 80 ns) kept the ring injection-locked with exactly 16 output cycles in every reference cycle and a decision in every cycle of its window, but every decision read early. From the preset of 409 (null 405 plus 4) the DAC stepped down half an LSB a decision from the end of the pull-in wait, and it was still falling at 385 when the run ended after 86 reference cycles. loop.locked read 0 (DAC 20 codes below the null, one sign only, 18.7 ps of drift). The spur was -35.2 dBc and the power 6.81 mW over the last 16 cycles.

The waveforms show where the two points sit:

| run | DAC code | rising crossing of o1p - o1n after the strobe |
|---|---|---|
| phase-step deck, static code at the null | 405 | 28 ps |
| loop deck, before the first decision | 409 | 24 ps |
| loop deck, last cycle | 385 | 45 ps |

The pull bench puts the detector's flip within 3 ps of the pulse's lock point at tt, with the strobe 92 ps ahead of the crossing there. In the closed deck the ring locks at the null with the crossing only 24 to 28 ps after the strobe, so the detector sees the ring about 65 ps early and never reverses. Moving the DAC 24 codes moved the crossing by only 21 ps, because the DAC's LSB in the band that holds 800 MHz is now 0.0049 % of the frequency (about 1 ps of drift a reference cycle, half the 0.0093 % that the ring bench gave before the detector's load was added).

The pull bench and the loop disagree on the lock point. The pull bench fires its pulses every ten ring periods or so (about 80 MHz) and reads each pulse's shift from the ring's crossings around it, and two pulses at nearly the same phase gave shifts 28 ps apart (ff, phases 81.8 and 82.7 ps), so the shift depends on the pulses before it. The loop fires every 16 ring periods. The next step is to measure the pull with the loop's own pulse spacing (a reference at 50 MHz and a static code swept around the null), and to place the strobe from that.

Two more facts bear on the lock rows:

- At 0.0049 % an LSB, the loop's window of 4 codes around the null is only about 4 to 8 ps of detector offset wide, well inside the 20 ps that the detector_offset row allows.
- The loop deck took 46.5 CPU minutes for 86 reference cycles at tt (0.54 a cycle), over the 30 that the specification allows a run to settle before the two-run split serves.
