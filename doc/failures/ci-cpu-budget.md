# The sign-off run is over its CPU budget

The clean-clone run of `bash .ci/run` at f5d3e0d ended SIGNOFF OPEN in 59.2 minutes of wall time on 8 cores and took 250.4 CPU minutes of user time and 1.9 of system time, against 60 minutes and 200 CPU minutes. The run of 1b0be98 had taken 50.6 minutes and 199.3 CPU minutes, on the same benches but for the logic bench's failing cases.

## Where the time goes

CPU minutes that the benches print in that run (each bench's `cpu_minutes`):

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| loop (null search 4.5, whole-deck null 10.4, loop deck 51.0) | 65.9 | not run | not run | 65.9 |
| ripple | 27.2 | 26.8 | 29.9 | 83.9 |
| model | 12.2 | 11.3 | 11.7 | 35.2 |
| pull | 11.2 | 10.6 | 10.5 | 32.2 |
| logic | 1.1 | | | 1.1 |

The rest, about 34 minutes, is the ring, cell and ldo benches (ldo with its ten mismatch samples), pytest, the logic's builds, the venv and the fault check, which the run does not break down.

Every bench took more CPU time than in earlier runs of the same decks: the pull bench at tt 11.2 minutes against 8.1 in an earlier run (38 % more, on a deck that has not changed), the model bench at ss 11.3 against 9.2 in a `signoff sim` run of 3f17864 with two other decks beside it. The whole run took 26 % more than that of 1b0be98, in line with the machine running slower during it, and the budget has no margin against such a change.

## What was tried

- KLU in place of ngspice's default solver (`options = "method=trap klu"`), on a copy of the configuration: the pull bench at tt gave every figure the same to the printed digits in 8.3 CPU minutes against 10.0 beside it. The model bench at tt and ss moved, though: lock_us 10.36 and 9.46 us against 9.92 and 9.56, the flag 14.96 and 13.66 us against 14.94 and 13.72, and the tracking bandwidth 371.2 and 205.6 kHz against 377.1 and 223.4. A solver that moves the model's figures by up to 8 % and takes 17 % off is not adopted without a run of every bench; it is recorded here.

## What would bring it down

Two benches take 60 % of it: the ripple deck at three corners (84 CPU minutes) and the whole tt loop (66). The specification replaces a run to settle of over 30 minutes a corner by its two-run split, a settling run on the behavioural model fitted at the corner and two ten-cycle transistor decks started in lock, which is not built (loop_split in signoff/pending). The bracket decks (`make bracket`) are its transistor half and took 21 CPU minutes at tt with their null search, and the sampled loop model is its settling run. The split at tt alone would save about 40 CPU minutes; at all three corners it would cost about what the tt deck costs now, and give lock_corners its runs. The ripple deck needs its 24 settling cycles for the pull-in at ss, and no other bench was found that could be cut without changing a figure.
