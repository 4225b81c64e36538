# Logic: the tie recount held the lock flag past 13.5 us

With ACQ 8 and a pull-in wait of 18, `make model-lock` on the committed plant files put the latest flag at 13.46 us at tt (N = 15), 14.36 us at ss (N = 15) and 12.86 us at ff (N = 16). The limit is 15 us, and the flag should come by 13.5 us so that the extracted core's slower nodes have room.

## Cause

Each of those three starts met a tie in the band search. The two tied bands were counted again at 32 cycles each, which cost 78 cycles (1.56 us) ahead of the fine search. The ties depend only on the bands' frequencies at mid code, so they hit every residual and phase of that N at once. Without the recount the same N flag at 11.90, 12.74 and 11.30 us.

At ss the acquisition is the other long step. The ring starts 1.31 counts fast, and the DAC walks 145 to 175 codes at 2 LSB a decision before the first reversal (140 cycles from TRACK to the final gear at N = 15).

## Fix

A tie goes to the higher of the two bands, and no band is counted again (RTL and twin). Tied bands lie equally far from the target at the search's resolution, and the fine search still checks both DAC ends of the band it is given. On the committed plant files the recount had picked the higher band at every tie (tt N = 15, ss N = 15, ff N = 16), so the settle bands, the final gear's steps and the tracking bandwidth are unchanged. The lower band would have put the code at 794 to 923, close to the top of the DAC.

`make model-lock` on the same plant files then gives a latest flag of 11.90, 12.74 and 12.18 us at tt, ss and ff, and lock_time 9.44, 11.40 and 9.70 us.

We tried other changes on the same files and kept none of them. These runs had a tie going to the lower band, which moves only the tied N:

| Change | Worst flag, committed files (us) | Why it was dropped |
|---|---|---|
| the lower band wins a tie | 12.64 at ss | codes near the DAC's top |
| pull-in wait 12 or 24 | 19.70 at 12, 12.76 at 24 | 12 searches again at ss, N = 12, and 24 gains nothing |
| twice the ACQ step until the first reversal | 12.46 at ss | ss, N = 16 searches again with a 30 % slower DAC path (19.8 us) |
| ACQ 9 (4 LSB) | 14.48 at ss | the gear changes short of the null near code 0 at ss, N = 12, and the first window fails |

The lock window stays at 128 cycles, because the flag now keeps 0.76 us within 13.5 us without weakening the lock detector.
