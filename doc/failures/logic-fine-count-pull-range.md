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
