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

The clean-clone run of e2adf19 had N = 16 in bands 16, 31 and 8 and the lock flag at 12.40, 11.10 and 10.84 us.

## Cause

The sink mirrors vbn, which tail units at l = 1 set. A device at l = 2 carries a share of a unit's current that changes with process and temperature, so the drop, and the ring's swing with it, fell at ss and rose at ff. The ring ran faster at ss and slower at ff, N settled in other bands, and the final gear's step, taken from a table by band, no longer fitted the DAC's step there: the tracking loop ran at up to four times its bandwidth, which raised the bias's low-frequency share (12.7 ps from 100 kHz to 1 MHz at ss) and made the lock flag late at ss. beta at ff fell to 0.26 on the larger swing.

## Fix

The sink is 32 tail units at l = 1 (w 64, nf 16), which track the tails at every corner. Even so the running ring's swing against the replica's drop falls at ss and rises at ff (0.39 to 0.43 V at tt, 0.33 to 0.38 V at ss, 0.44 to 0.50 V at ff over the bands with high_po, bias bench swing part in the worktree before 0699626). The resistor is now generic poly, whose ratio to the reference's high poly rises with temperature, which brought the swing to 0.38 to 0.42, 0.34 to 0.39 and 0.42 to 0.48 V. A sink of narrow units (w 0.5) moved it the wrong way (0.29 to 0.36 V at ss).
