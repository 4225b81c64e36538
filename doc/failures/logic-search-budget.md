# Search time against the lock-time table

The plan's lock-time table gives the band search 130 cycles and the fine search 150, with the lock flag at 706 cycles, 44 cycles inside the 15 us limit.

The sequencer as built, with its default parameters, takes longer. On a monotonic band table in the twin, with every count ready three edges after its gate falls (the shortest the two-flop crossing allows), the band search ran from edge 52 to edge 199 after reset release (147 cycles) and the fine search with its divider to edge 368 (169 cycles). That is 36 cycles over the table, which leaves about 8 of the 44. A slow `div4` that needs a fourth edge to raise `count_ready` adds 7 cycles, and a tie between two bands adds a recount of 78.

## Cause

Each count costs its settling time, its gate and the crossing's latency: 4 + 16 + 3 for the first three trials, 4 + 32 + 3 for the last two, and 12 + 64 + 3 for each fine count. The table did not count the crossing, and the divider adds 11 cycles.

## Status

Not fixed. `BAND_SETTLE` and `FINE_SETTLE` are parameters, so the loop model can shorten the settling where the ring's rail allows it, and the lock-time rows of the model must run the sequence through the twin with the counter model rather than from the table.
