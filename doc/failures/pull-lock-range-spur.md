# Lock range and pulse spur cannot both be met

The lock range must hold 1.3 times the fine search's one-count residual (0.507 % at N = 16), and the spur from the pulse alone was to be designed for -38 dBc. We swept the injection tail and the pulse width in a private copy of the pull bench (same deck and measurement, tail units and chain lengths overridden, `signoff sim` at tt, schematic, band 16 code 264).

| tail units | pulse width (ps) | lock range (%) | beta | spur from the pulse (dBc) | detector offset (ps) |
|---|---|---|---|---|---|
| 12 | 364 | 0.19 | 0.38 | -36.8 | -3 |
| 16 | 364 | 0.25 | 0.41 | -33.8 | |
| 24 | 364 | 0.47 | 0.60 | -32.2 | |
| 20 | 245 | 0.32 | 0.60 | -36.0 | -57 |
| 24 | 292 | 0.42 | 0.73 | -34.6 | -64 |
| 28 | 292 | 0.49 | | -33.2 | -81 |
| 20 | 299 | 0.33 | 0.76 | -36.9 | -24 |
| 24 | 299 | 0.42 | 0.73 | -33.1 | 14 |

The last two rows have the strobe launched about 47 ps earlier (a stronger first chain stage). The offsets of the 16 and 24 unit rows at 364 ps were not measured, because the detector then sat on o3 and never flipped near the lock point.

A short, strong pulse gives more lock range for the same spur than a long, weak one, but no point reaches 0.507 % with the pulse's own spur below -35 dBc. Because the lock point sits at the rising zero crossing of o1p - o1n (doc/failures/pull-single-ended-bias.md), the pulse lands where it disturbs the output stage's crossings most. Below 250 ps the width leaves its range at ff.

We chose 22 units and a 300 ps pulse at tt, between the last two rows, to keep the spur row within reach. The pull bench (`signoff sim signoff/oshen_tick.toml pull`, schematic) then gives the figures below, and the lock range misses its row at tt and ss.

| corner | band, code | lock range (%) | beta | spur from the pulse (dBc) | undershoot (V) | width (ps) |
|---|---|---|---|---|---|---|
| tt | 16, 402 | 0.383 | 0.51 | -34.2 | 0.29 | 295 |
| ss | 31, 632 | 0.313 | 0.35 | -38.8 | 0.25 | 311 |
| ff | 8, 317 | 0.527 | 0.54 | -34.5 | 0.33 | 272 |
 A finer last count of the fine search (128 cycles, a residual of 0.2 %) needs 0.26 % and would be met.
