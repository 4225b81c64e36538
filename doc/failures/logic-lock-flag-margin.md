# Lock flag three cycles inside its limit

`make model-lock` at f8e64ff, on the committed plant files, put the worst lock flag at 747 reference cycles (14.94 us) at tt, N = 13 and 14, one count above the aim and injected at the lock point. The lock_flag_time row allows 750 cycles, and the clean-clone sign-off runs read 14.96 us. Any settling added ahead of the flag (a slower vbp, a longer last count of the fine search) would have missed the row.

## Cause

The flag is the final gear plus the lock window, and the window was 256 cycles, a third of the whole budget. At N = 13 and 14 the band search at tt also meets a tie between two bands and recounts both at 32 cycles (78 cycles), which is why those N were the latest.

## Fix

The lock window is 128 cycles (`LOCK_WINDOW`, RTL and twin). A window still needs a decision at every edge, decisions of both signs and no DAC end, and it still spans several periods of the final gear's limit cycle. A slip in the final gear is a loss of lock, so a ring that slips inside every window never raises the flag (tests/test_final_gear.py, with a kick of 0.6 of a period every 127 pulses, and the logic bench's harmonic case).

`make model-lock` at cf9802d put the worst flag at 619 cycles (12.38 us) at tt, 11.16 us at ss and 10.86 us at ff, with every worst flag of every N and corner 2.56 us earlier than before. The tie's recount is left as it is and is the next item if more margin is needed.
