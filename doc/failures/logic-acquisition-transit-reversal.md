# Acquisition ended on a reversal made by a ring still pulling in

With the fine search aimed above 16N (doc/failures/model-slow-residual-beyond-advance.md), the sampled loop model at ss still left a few starts without the flag until 33 to 44 us. In each of them the injection came on near the pull's unstable point with the ring about 1.3 counts fast (N = 12 at phase 0.69, N = 14 at 0.88, N = 15 at 0.75 of a period). The phase crept there for 15 to 20 pulses and then crossed the lock point within four or five cycles. The first decisions after the pull-in wait fell during that crossing and stepped the DAC the wrong way. When the phase settled on the delay side, the decisions of the right sign formed a reversal that held for four decisions. The gear changed with the DAC about 150 codes from the null, and the final gear (an eighth of an LSB a decision) took over 1,000 cycles to walk there.

A longer pull-in wait moved the problem to other starts rather than removing it. In 15 of the 32 settings of the sizing sweeps with one held reversal (waits of 14 to 26 pulses, aims of 4 to 7 sixteenths modelled as a shift of the residual, ACQ 9 and 10, fine settle 12), such a start still came at ss, with no pattern in wait or aim, because the creep near the unstable point can last any number of pulses.

## Fix

The acquisition gear now ends on the second held reversal (ACQ_REVERSALS, 2). After the first, the held run becomes the run that the next reversal is judged against, so a short wrong run at the start costs one reversal, and the run that follows goes on at the acquisition step to the null, where the second reversal comes within a few decisions. At the same time the pull-in wait came down from 30 to 12 pulses, since wrong decisions in a crossing no longer end the gear.

Sweep on the committed plant files (model, schematic plant parameters), worst flag over N = 12 to 16, both residuals and 16 injection-on phases, ACQ 10, aim 5/16:

| Rule | wait | tt | ss | ff |
|---|---|---|---|---|
| one held reversal | 12 | 14.76 us | 38.66 us | 13.22 us |
| one held reversal | 20 | 14.92 us | 33.56 us | 13.38 us |
| two held reversals | 8 | 14.88 us | 13.76 us | 13.36 us |
| two held reversals | 12 | 14.94 us | 13.72 us | 13.42 us |
| two held reversals | 16 | 15.02 us | 13.74 us | 13.50 us |

Halving the step at the first reversal as well gave the same times within 0.3 us at an aim of 3 or 5 sixteenths, but 21.2 us at ss with an aim of 7 and a wait of 8, so the step is kept. The tt figure is set by the starts at N = 13 and 14, whose band search recounts a tie (78 cycles).
