# Logic: acquisition at 8 LSB a decision overran the slower DAC path at ss

With the segmented loads, the bias at 42dbc4a and the final gear's table sized from the ring and model runs at that commit, `make model-lock` on the plant files of those runs (model, plant parameters measured on the schematic) flagged at 24.88 us at ss, N = 12, and 22.40 us at N = 15, against 15 us. tt and ff stayed met (13.76 and 12.34 us). The old table gave 22.4 us at ss, so the table was not the cause.

## Cause

The DAC reaches the ring only through vbp, and at ss its step response had grown to 0.75 cycles of delay and a 4.36-cycle time constant (2.9 to 3.3 cycles before the segmented loads). The trace of the latest start (ss, N = 12, one count above the aim, injected at 0.375 of a period) shows the acquisition gear stepping 8 LSB a decision from code 168 up to 280, where the phase came round, then back down to 224: within the lag the DAC ran tens of codes past the null each way. Two reversals held for four decisions each while the phase was still running a whole period every dozen cycles, so the gear changed to final at cycle 420 with the ring unlocked, the phase slipped, and the loss restarted the band search. The second search flagged at cycle 1244.

## Fix

The acquisition step is 2 LSB a decision (GAIN[7:4] reset 8, in the RTL and the twin) and the pull-in wait is 18 pulses. A grid on the same plant files (ACQ 8, 9, 10, pull-in wait 8 to 24, one or two held reversals, fine settle 12 and 8; worst flag over N = 12 to 16, both residuals and 16 injection-on phases) gave:

| ACQ, pull-in wait, held reversals | tt flag (us) | ss flag (us) | ff flag (us) |
|---|---|---|---|
| 10, 12, 2 (the logic before) | 13.76 | 24.88 | 12.34 |
| 10, 20, 2 | 13.72 | 17.92 | 12.50 |
| 9, 16, 2 | 12.90 | 15.54 | 12.54 |
| 8, 12, 2 | 13.36 | 20.60 | 12.74 |
| 8, 14 to 24, 2 | 13.40 to 13.60 | 14.32 to 14.50 | 12.78 to 12.98 |
| 8, 18, 2 (the logic now) | 13.48 | 14.38 | 12.86 |

A wait of 12 is a bad spot at ss with any step, so the wait is taken in the middle of the flat stretch from 14 to 24. A fine settle of 8 left ss without a flag in 16 runs at every wait, so it stays 12. The flag at ss keeps 0.62 us within 15 us, less than the 1.5 us of margin that the lock window's change had left; the slower DAC path has taken the rest.
