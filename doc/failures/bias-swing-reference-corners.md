# Bias: a swing reference at l = 2 moved the bands at ss and ff

At db24830 the swing reference's sink was 32 units at l = 2 (w 128) into high_po, its resistor set for 0.39 to 0.43 V of swing at tt. The model bench (`make model CORNER=C`, schematic) then read:

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_rms_ps | 9.04 | 18.80 | 14.02 |
| jitter_bias_ps | 6.68 | 15.70 | 12.94 |
| lock_flag_us (limit 15) | 12.46 | 16.14 | 13.52 |
| track_bw_6ps_khz (240 to 360) | 215.1 | 707.5 | 1338.0 |
| band where N = 16 settles | 16 | 27 | 11 |
| beta | 0.46 | 0.44 | 0.26 |

The clean-clone run of e2adf19 had N = 16 in bands 16, 31 and 8 and the lock flag at 12.40, 11.10 and 10.84 us. The sink's own share at tt was 2.3 ps, where the sink of l = 1 units gave 4.0 ps at 0699626 (doc/failures/jitter-bias-replica-noise.md).

## Cause

The sink mirrors vbn, which tail units at l = 1 set. A device at l = 2 carries a share of a unit's current that changes with process and temperature, so the drop, and the ring's swing with it, fell at ss and rose at ff. The ring ran faster at ss and slower at ff, N settled in other bands, and the final gear's step, taken from a table by band, no longer fitted the DAC's step there: the tracking loop ran at up to four times its bandwidth, which raised the bias's low-frequency share (12.7 ps from 100 kHz to 1 MHz at ss) and made the lock flag late at ss. beta at ff fell to 0.26 on the larger swing.

## Fix

The sink is 32 tail units at l = 1 (w 64, nf 16), which track the tails at every corner. Even so the running ring's swing against the replica's drop falls at ss and rises at ff (0.39 to 0.43 V at tt, 0.33 to 0.38 V at ss, 0.44 to 0.50 V at ff over the bands with high_po, bias bench swing part in the worktree before 0699626). The resistor is now generic poly, whose ratio to the reference's high poly rises with temperature, which brought the swing to 0.38 to 0.42, 0.34 to 0.39 and 0.42 to 0.48 V. A sink of narrow units (w 0.5) moved it the wrong way (0.29 to 0.36 V at ss).

On the cell of that time the fix still moved the bands and what was built on them. The ring bench (`make ring CORNER=C`, schematic) ran on the circuits of 0699626 at 452f0ae and ffe6c96, and the model bench (`make model CORNER=C`, schematic) at 0699626, each against the clean-clone sign-off run of e2adf19:

| Figure | tt | ss | ff |
|---|---|---|---|
| ring.fmin_mhz, ring.fmax_mhz at e2adf19 | 406, 1132 | 314, 813 | 529, 1551 |
| ring.fmin_mhz, ring.fmax_mhz at 0699626 | 387, 1143 | 324, 859 | 480, 1473 |
| band where N = 16 settles at 0699626 | 16 | 28 | 10 |
| lock_flag_us at 0699626 (limit 15) | 10.94 | 27.96 | 13.44 |
| track_bw_6ps_khz at e2adf19 (240 to 360) | 242 | 283 | 332 |
| track_bw_6ps_khz at 0699626 | 443 | 452 | 476 |

Every ring row stayed within its limit. At ss the lock came late at N = 14 (24.72 us to lock), where the fine search ran from cycle 203 to 1103 against about 170 cycles at the other N. The bands had moved, and the DAC's step response at ss had slowed from 0.15 to 0.92 cycles of delay and from 2.9 to 3.4 cycles of time constant on 34 pF (doc/failures/bias-replica-loop-ringing.md). Which of the two lengthened the search was not found. The tracking bandwidth ran high because the final gear's table by band had been fitted to the bands of e2adf19. With the segmented loads the table was sized again on the bands of 42dbc4a (doc/failures/logic-final-gear-band-spread.md).
