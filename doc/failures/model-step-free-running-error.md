# Phase-step comparison: the model ran at exactly N x F_REF

The clean-clone sign-off run of 8d20a0d (`bash .ci/run`, schematic) read loop.agreement_pct at 15.0 % at tt and 22.0 % at ss, against 20 %, and printed no value at ff. At ss the first pulse corrected 31.9 % of the 100 ps step on transistors and 39.0 % in the model; the decay constants were 2.09 and 1.86 cycles.

## Cause at ss

The phase-step deck runs at the band table's null, code 587 in band 30, where the free deck of the same run measured the whole deck at 800.209 MHz, 261 ppm fast. That ring gains 5.2 ps a reference cycle, so it settles where the pull takes that back, off the lock point, and there a 100 ps step meets a flatter part of the pull. The model started from its lock point with its ring at exactly 16 x 50 MHz. Run again on the pull curve and step phases that run logged, with the 261 ppm imposed, the model's first correction is 37.3 % and the agreement 17.0 % (decay -8.0 %). At tt (+4.9 ppm) the agreement stays at 14.9 %.

## What is left

The pull deck holds its reference high for 3 ns, and the strobe falls with the reference. The detector's precharge then kicks stages 1 and 2 about 3.5 ns after the pulse. In the loop the reference falls half a cycle after it rises, 8 ring periods at N = 16, so the kick lands at a ring phase 0.4 of a period away from the pull deck's. Trials of the pull bench (`make pull` in copies of 4002a59, schematic) at 2.5 ns (two ring periods) and 3.125 ns gave the following. The 3 ns row is the loop bench's pull deck, from the clean-clone run of 8d20a0d at tt and ss and `signoff sim` of the loop bench at b1054ba at ff.

| Reference high | Corner | Lock point (ps) | beta, every pulse | Detector offset (ps) | Lock range (%) |
|---|---|---|---|---|---|
| 3 ns | tt, ss, ff | 16.6, 27.3, 3.6 | 0.372, 0.343, 0.613 | 19.5, 5.9, 28.4 | 0.480, 0.319, 0.761 |
| 2.5 ns | tt, ss, ff | 29.9, 38.6, 3.1 | 0.387, 0.292, 0.636 | 47.1, -12.0, 30.1 | 0.526, 0.346, 0.763 |
| 3.125 ns | ss | 26.6 | 0.354 | 4.8 | 0.329 |

With the 2.5 ns curves and the free-running error the model agrees within 10.4 % at tt and 14.1 % at ss, but the detector offset at tt leaves its row (47.1 against 20 ps, the flip between pulses 44 and 89 ps from the lock point), so the pull deck keeps 3 ns. In the phase-step deck at ss, read from line fits over each cycle's settled ring edges, the steady pulse sits 56.8 ps after the ring's rising crossing and takes 4.4 ps a cycle, and the first four pulses after the step take 7 to 14 ps less than the pull deck gives at the same phase.

At ff the transistors recover within two pulses (74.85, 97.97, 102.24, 99.85 and 99.51 ps), so only the first cycle's remaining error lies above a tenth of the step, and the decay constant cannot be fitted, in the model (67.8 % first correction) either. Over the first two cycles alone the decay constants are 0.40 cycles on transistors and 0.52 in the model, but the second cycle's 2.0 ps is within the 1 to 2 ps of the ring's own slow drift, so the fit keeps its floor. Near the steady state the step deck's shift rises 6.7 ps over 4.3 ps of pulse phase, a slope of about 1.5 against 0.86 in the pull deck, and the detector's decision there changes sign from cycle to cycle. The window from the divider, which resets the sense amplifier while the strobe is still high, and the reference's falling edge are the differences left between the two decks; no run has separated them.

## Fix

The loop bench gives the model the free deck's error at the step deck's code (null_deck_ppm), and the free deck runs wherever the phase-step deck runs. In the clean-clone run of f11e1d7 (`bash .ci/run`, schematic) the model with the free deck's +4.9, +261.4 and -148.4 ppm read the agreement at 14.98 % at tt (first correction 54.8 % against 52.1 %, decay 0.981 against 1.154 cycles) and 16.94 % at ss (37.3 % against 31.9 %, decay 1.921 against 2.086 cycles), and at ff the comparison stays without a value.
