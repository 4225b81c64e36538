# Pull biased towards delay

The injection pair sinks the injection tail from o1n during the pulse. In the pull bench (tt, schematic, band 16 code 264, tail of 16 units) the pull against phase was far from an odd curve. Every phase delays the ring on average, and the advancing extreme sets the lock range.

| pulse width (ps) | largest delay (ps) | largest advance (ps) | lock range (%) |
|---|---|---|---|
| 750 | 272 | 9 | 0.06 |
| 245 | 128 | 38 | 0.19 |
| 364 | 168 | 50 | 0.25 |

The same bias moves the lock point from o1n's trough to within 10 ps of the rising zero crossing of o1p - o1n, where the pulse disturbs the crossings of the output stage most.

We tried a steered tail that keeps the stage's common mode still: the tail sinks from o1n during the pulse and from o1p between pulses, and a fixed tail of the same size sinks from o1n always (8 units each, 2 x 90 uA moved by the pulse). At the same pulse width (364 ps) the extremes became +167 and -85 ps (lock range 0.37 %), and the lock point moved to 104 ps after the crossing. The bias is smaller but still there, so part of it is the ring's own amplitude-to-phase conversion and not the common mode. The fixed tail and its dummies slowed the free-running ring from 799.7 to 689.1 MHz at band 16 code 264 (725.5 MHz without the dummies), which the top band at ss cannot give back, since it keeps only 6 % over 800 MHz. We kept the single-ended injection and set its strength from the pull bench instead.
