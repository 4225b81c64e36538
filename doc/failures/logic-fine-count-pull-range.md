# Logic: the fine search's residual reached the edge of the pull range at ss

The plant files were taken again from a pull curve measured in the loop's own conditions (tspc_div's window, the loop's reference, 200 steps a period). On them `make model-lock` at 6d872bc read lock_time up to 17.86 us and lock_flag_time up to 20.08 us at ss (N = 14 and 16), against 15 us for both rows, which had been met on the earlier files. tt and ff stayed within 12.3 us. No run went without a flag, but in the twin the ss runs with the residual one count above the aim crept to about half a period from the lock point, slipped, and searched again.

| Figure, 6d872bc | tt | ss | ff |
|---|---|---|---|
| lock_us, worst N | 9.36 (N = 12) | 17.86 (N = 14) | 9.68 (N = 12) |
| lock_flag_us, worst N | 11.84 (N = 15) | 20.08 (N = 14 and 16) | 12.24 (N = 13) |

## Cause

A count of the 64-cycle fine count is 1/(16N) of the frequency, 0.52 % at N = 12. With the aim 5/16 of a count above 16N, a residual of one count leaves the ring 1.31 counts fast, 0.684 % at N = 12. The new curve pulls in a fast ring at ss only up to 0.675 % at N = 12 (`lock.pull_in_limits`, 32 phases over 256 cycles), and the margin is just as thin at every N (0.506 % against 0.513 % at N = 16). The fast ring is the short side of the pull at ss on this curve, where the earlier curve had been short on the slow side. In the lock sweep on the same files, no aim from 2 to 5 sixteenths and no pull-in wait from 8 to 32 pulses brought ss within 15 us, because one count of residual is as wide as the pull's whole reach.

## Fix

The fine search counts 128 reference cycles at each DAC end, with the target at 32N (RTL and twin, and the loop model's share of a count). One count is then 0.26 % at N = 12 and the residual of one count either way lies within 0.31 % fast and 0.21 % slow, against a reach of 0.675 % and 0.491 % at ss. The longer count costs 128 cycles of the fine search, and the fastest band end at ff (1543.6 MHz at band 31, code 1023) still counts 988, within the counter's 10 bits.

With the longer count alone the flag came at 13.82, 14.60 and 14.40 us at tt, ss and ff. We then sized the aim, the pull-in wait and the fine settle again (doc/model.md, Sizing) and took an aim of 3/16, a wait of 12 and a settle of 8, each of which moved the flag earlier at every corner. `make model-lock` at 4caef74 reads a worst lock_us of 11.10, 12.08 and 11.48 us and a worst flag of 13.50, 14.32 and 14.12 us at tt, ss and ff, with no run without a flag. Both rows are met, and the flag stays 0.82 us over the 13.5 us target at ss.

## The 112-cycle count

The 128-cycle count left the flag 0.82 us over the 13.5 us target at ss, so the last count was shortened and its settle and aim sized again. Each row below is `model.sizing.evaluate` (model, on the committed plant files) at 3ffd516 with ACQ 8, a pull-in wait of 12 and the row's constants, the twin's count length and the loop model's share of a count set to the row's length and the target at a quarter of that length times N; worst lock_us / lock_flag_us over N = 12 to 16, both residuals and 16 phases:

| Last count, target | Fine settle | Aim (sixteenths) | tt | ss | ff |
|---|---|---|---|---|---|
| 112, 28N | 5 | 0 | 10.38 / 12.88 | 11.48 / 13.44 | 10.82 / 13.36 |
| 112, 28N | 4 | 0 | 10.34 / 12.84 | 11.44 / 13.48 | 10.78 / 13.32 |
| 112, 28N | 6 | 0 | 10.44 / 12.94 | 11.52 / 13.50 | 10.86 / 13.40 |
| 112, 28N | 8 | 0 | 10.52 / 13.02 | 11.42 / 13.64 | 10.94 / 13.48 |
| 96, 24N | 5 | 0 to 5 | flag 12.22 to 12.38 | 5 to 16 runs without a flag at every aim | flag 12.78 to 12.88 |
| 120, 30N | 4 to 8 | 0 to 5 | flag 13.06 to 13.30 | flag 13.76 at the earliest (settle 4, aim 1) | flag 13.62 to 13.86 |

We kept 112 cycles with the target at 28N, a settle of 5 and no aim offset (RTL and twin, 3ffd516); 96 and 120 cycles were tried and not kept. One count is now 0.30 % at N = 12, within the reach of 0.675 % and 0.491 % at ss with no offset, and the fastest band end at ff counts 864 over 112 cycles. `make model-lock` at 3ffd516 (model, on the committed plant files) reads a worst lock_us of 10.38, 11.48 and 10.82 us and a worst flag of 12.88, 13.44 and 13.36 us at tt, ss and ff, with no run without a flag, so the flag meets the 13.5 us target at every corner, by 0.06 us at ss.

A settle of 5 opens the count with about 38 % of the DAC's step still to come at ss (delay 0.75 and time constant 4.36 cycles), so these figures lean on the model's first-order DAC path. With that path's delay and time constant scaled by 1.15 in copies of the three plant files (`python3 -m model.sizing --current` at 3ffd516, model), the flag reads 12.90, 13.68 and 13.40 us at tt, ss and ff.
