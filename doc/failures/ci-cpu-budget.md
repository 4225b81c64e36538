# The sign-off run went over its CPU budget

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

KLU in place of ngspice's default solver (`options = "method=trap klu"`), each bench through `signoff sim` on a copy of the configuration, with the benches and logic of f5d3e0d:

| Bench, corner | Default solver | KLU |
|---|---|---|
| pull, tt, side by side | 9.96 CPU minutes; beta 0.49332, lock range 0.36917 %, offset 38.102 ps | 8.30 CPU minutes; the same figures to the printed digits |
| ring, tt, side by side | 531 s of wall time; range_high 1131.86 MHz, overlap 1.40827 % | 463 s; 1131.87 MHz, 1.40623 % |
| cell, ss | bw_ratio 1.19353 (sign-off run) | 1.19353 |
| ldo, ss, with its ten samples | PSRR 34.9245 dB, VREG 1.49897 V, worst sample 34.6903 dB (sign-off run) | the same |
| ripple, tt | 29.1623 ps, 27.2 CPU minutes (sign-off run, under its load) | 29.1306 ps, 17.4 CPU minutes |
| model, tt, ss and ff | lock_us 9.92, 9.56, 9.42; flag 14.94, 13.72, 13.42 us; worst tracking bandwidth 377.1, 223.4, 671.4 kHz | lock_us 10.36, 9.46, 9.36; flag 14.96, 13.66, 13.40 us; 371.2, 205.6, 672.8 kHz; 8.0, 7.9 and 9.8 CPU minutes |

The model bench's figures come from fits to the points of its pull deck (the lock point, the slope at the detector's zero, the pull-in extremes), which move with the solver's rounding (below). The committed plant files (tests/cases/logic/plant_*.json) stay those of the default solver at 643fe39, so `make model-lock` and the logic bench run on them, while the sign-off run's model bench measures its own plant with KLU.

## What would bring it down

Two benches take 60 % of it: the ripple deck at three corners (84 CPU minutes) and the whole tt loop (66). The specification replaces a run to settle of over 30 minutes a corner by its two-run split, a settling run on the behavioural model fitted at the corner and two ten-cycle transistor decks started in lock, which is not built (loop_split in signoff/pending). The bracket decks (`make bracket`) are its transistor half and took 21 CPU minutes at tt with their null search, and the sampled loop model is its settling run. The split at tt alone would save about 40 CPU minutes; at all three corners it would cost about what the tt deck costs now, and give lock_corners its runs. The ripple deck needs its 24 settling cycles for the pull-in at ss, and no other bench was found that could be cut without changing a figure.

## Fix

Both configurations (signoff/oshen_tick.toml and benches/long.toml) now run ngspice with KLU. The clean-clone run of 44741d7 ended SIGNOFF OPEN in 30.8 minutes of wall time and 141.4 CPU minutes of user time and 1.3 of system time. Its benches printed:

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| loop (null search 2.5, whole-deck null 5.2, loop deck 26.0) | 33.7 | not run | not run | 33.7 |
| ripple | 14.5 | 14.0 | 15.6 | 44.0 |
| model | 7.1 | 6.6 | 7.5 | 21.2 |
| pull | 7.0 | 7.0 | 6.9 | 20.8 |

The loop and ripple decks, which carry the logic in d_cosim, gained the most. Against the run of f5d3e0d, every printed figure of the cell, ldo, ripple and loop benches moved by 0.5 % or less, the ring bench's by 0.5 % or less but for its LSB steps at the settle points at tt (up to 2.5 %, 0.00501 to 0.00489 % at N = 16), and the pull bench's by 0 at tt and ff and up to 1.8 % at ss (offset 28.5 to 29.0 ps, beta 0.271 to 0.275). The model bench moved more. At ss its pull deck, at 80 steps a period where the pull bench takes 100, put the lock point at 27.2 ps after the crossing against 39.7, so the detector offset it reads went from 19.2 to 47.6 ps, and the tracking bandwidth at N = 12 to 16 fell by 4 to 9 %; at tt lock_us at N = 13 went from 9.90 to 10.36 us. The model's lock point at ss therefore depends on the solver by about 12 ps, which says that its pull deck's step count is too coarse there; every row kept its verdict. Running the whole deck at ss and ff as well would add about 68 CPU minutes, over the budget, so they stay out of the sign-off run until the two-run split is built.

## Second pass: the model fault

The model's circuit fault (tests/faults/ring_injection_tail_digit.patch) makes signoff run the model bench again in a patched copy at all three corners. In the clean-clone run of dca4697 that run crashed at import (benches/model.py shadowed the model package, because signoff's copy puts the root on PYTHONPATH behind the script's folder; fixed in benches/deck.py), so that run's 185.9 CPU minutes of user time and 1.9 of system time hold it for under a minute. Run in full it would add about three times the model bench's 10.8 CPU minutes a corner, about 220 in all, over the 200 that CI allows.

Two cuts, estimated from the CPU minutes that the benches printed in earlier runs on the machine of dca4697's run (not measured together in one run):

- The pull bench is no longer a bench of the sign-off run. The loop bench already ran the pull bench's deck, at the same null search, band and code, for its phase-step comparison; it now runs it at the pull bench's 100 steps a period in place of 80 and prints its figures as loop.pull_*, which the detector_offset and lock_range rows read. About 21 CPU minutes less (the pull bench took 7.0, 7.0 and 6.9 in the run of 44741d7), and about 3 more for the loop bench's pull deck at 100 steps.
- The model bench's transient check of the rate per volt at vbp (two 100 ns transients) is left out of the sign-off run, about 0.5 CPU minutes a corner, run six times with the fault. `make model NOISE_CHECK=1` runs it.

That leaves about 199 CPU minutes, with no margin against a slower machine, so the budget is still at risk.

Tried and not kept: the ripple deck at 100 time steps a ring period in place of 200, which would have saved about 18 CPU minutes over the three corners, stopped at ss after 106 ns with "time reversal ... in Icarus Shim VPI" from d_cosim (`signoff sim ... ripple` on a copy, 2026-12-23), so the loop decks keep 200 steps.

The machine of 2026-12-23 ran the same decks about three times slower: with every core busy, the loop bench at ss printed 38.1 CPU minutes against 12.1, the ripple bench at tt 40.4 against 14.5 and the model bench at tt 34.2 against 10.8 (clean clone of 5e47dc9, stopped before its end). The tt loop deck would then pass the loop bench's 90-minute time-out and the ripple bench come close to its 60, so these time-outs, which only guard against a hang, are now 120 and 90 minutes.

The clean-clone run of 277fe59 on that slower machine took 118 minutes of wall time and 598.3 CPU minutes of user time and 3.6 of system time, with every core busy. The earlier machine ran the same decks about three times faster, so the run says nothing of the 200 CPU minutes there, and the estimate above is not measured.

## Third pass: CI's limit

The project's CI run of 4ab70d2 did not finish within CI's 120 minutes: its spec check ended, with every figure of the run of 277fe59, and the fault check was stopped while it ran the model bench again in the patched copy. On the machine of 277fe59's run the spec check alone took 5428 s, held up by the loop bench at tt (about 90 minutes of wall time: the null search, then the whole deck's 72.9 CPU minutes in one ngspice process), and the model bench, which ran its decks one after another, took about 35 minutes of wall time at each corner, which the fault check waits for once more.

Measured on that machine with nothing else running, one ring deck of the model bench's search took 12.1 s alone, 14 to 16 s two at a time, 15 to 18 s four at a time and 18 to 24 s eight at a time, so the CPU minutes that a bench prints under a full sign-off run are about 1.7 times those of the same deck run alone, and the total is what limits the wall time.

Changes:

- The whole deck's run to settle took 72.9 CPU minutes at tt on that machine and 26.0 on the earlier one, both over the 30 minutes a corner past which the specification's two-run split serves in its place. The sign-off run's loop bench at tt now runs the split's transistor half in its place: the whole deck's null deck and then the two bracket decks at that null plus and minus 4 LSB (25 reference cycles each, side by side), from which the spur and power rows take their figures. The split's settling run is not built, so loop.locked is not printed and lock_typical stays open. `make loop` runs the whole deck.
- The loop bench runs its decks in up to four ngspice processes (phase step, pull, null deck then one bracket deck, and the other bracket deck once the null is known) in place of two.
- The ring bench deals its band ends, LSB steps and settle points out to four ngspice sessions side by side (`ring.run_shared`): its wall time had been about 25 minutes in one session, and the benches queued behind the first eight (a ripple bench among them) waited for it.
- The model bench starts its ngspice runs at niceness 5, so that where the sign-off run has more decks than cores, the loop and ripple decks, the longest single runs, keep their share of a core.
- The model bench runs the ring points of each search batch in up to four ngspice processes, and the DAC step, K_vreg, the pull deck and the two noise decks side by side once the settle points are known. Its CPU time does not change; its wall time, which the circuit fault's three reruns wait for, does.

The clean-clone run of c89b73b (the split at tt, the loop and model benches side by side, the ring bench still in one session) on the machine of 277fe59's run took 100.5 minutes of wall time, 613.2 CPU minutes of user time and 3.7 of system time. The spec check took 4876 s, with up to 17 ngspice runs at once on 8 cores: the ring bench at ff passed its default 30-minute time-out, which failed three rows, and the ripple bench at ff, queued behind the first eight benches, started its deck after 44 minutes and held the spec check alone for its last 15. The fault check took 1077 s and caught both faults: the logic fault by logic_bench, and the circuit fault by lock_flag_time at every corner (19.94, 22.22 and 18.4 us). CPU minutes that the benches printed: loop 108.3 at tt (null search 7.7, phase step, pull, null deck and the two bracket decks), 44.8 at ss and 48.5 at ff; ripple 42.9, 42.9 and 42.2; model 36.4, 35.6 and 37.7; the fault's model runs 33.5, 33.2 and 36.9. So the cuts moved the wall time, not the work: on this machine the sign-off run still takes about three times the 200 CPU minutes that the project allows, and no cut of the benches' work was made that would not leave a row of the specification unmeasured at a corner.

After it, the ring bench deals its runs out to four sessions (6.0 minutes of wall time at tt, every figure the same as in that run) and has a 60-minute time-out. A clean-clone run of e53add9, which also ran the ring bench's decks at niceness 5, was stopped after 30 minutes: starved under a load of 17, the ring benches took 25 minutes in their four sessions each, and the ripple bench at ff, queued behind them, started its null search only then. The ring bench now runs at niceness 0 and the model bench alone at 5.

The clean-clone run of 3635374 (ring bench in four sessions at niceness 0, model bench at 5) on the same machine ended SIGNOFF OPEN with exit 0 in 84.1 minutes of wall time, 589.0 CPU minutes of user time and 3.4 of system time. The spec check took 3942 s and the fault check 1041 s, which caught both faults. Every figure of the ring, model and loop benches equals that of the runs of 277fe59 (ring) and c89b73b (model, loop) to the printed digits. The ripple bench at ff started 12 minutes into the spec check and held it alone for its last minutes. The margin against CI's 120 minutes is about 36 minutes on this machine, and the project's 60 minutes and 200 CPU minutes are still not met here.

## Fourth pass: the bracket decks at every corner

The bracket decks now run at ss and ff as well, so the spur row has a figure at every corner. To pay for them, the ripple deck holds static codes in place of the logic and settles 12 cycles in place of 24, the band search reads 40 ns probes from a guessed band, the model bench's noise decks are shorter and the phase-step deck runs 5 cycles after its step. Both runs below are `bash .ci/run` in a clean clone with an empty HOME on one machine (8 cores). The run of f8e64ff had other benches beside it for part of its time, which can only have raised its CPU minutes.

| Bench, CPU minutes | f8e64ff tt | ss | ff | e2adf19 tt | ss | ff |
|---|---|---|---|---|---|---|
| loop | 52.0 | 20.2 | 21.9 | 54.3 | 54.3 | 56.4 |
| of it, null search | 3.2 | 3.5 | 3.5 | 1.8 | 1.6 | 1.9 |
| of it, null deck and two bracket decks | 31.0 | not run | not run | 35.6 | 36.0 | 36.5 |
| ripple | 20.6 | 20.1 | 22.0 | 14.2 | 13.9 | 15.2 |
| model | 16.7 | 16.7 | 15.9 | 18.4 | 17.2 | 17.3 |
| whole run, user and system | 286.8 | | | 339.0 | | |
| wall time | 48.6 min | | | 49.2 min | | |

The model bench's noise decks were cut as follows. The ring deck kicks after 25 ns in place of 50, every 2 periods in place of 3, and the output path every period in place of every second, and the reference deck settles 2 cycles ahead of its kicks in place of 4. In `signoff sim signoff/oshen_tick.toml model --corner C` at f8e64ff and at 7f24ab0 (one machine) the bench's ngspice decks at tt fell from 12.40 to 11.02 CPU minutes and no lock, plant or pull figure moved. The jitter estimate moved by 0.3 %, 0.9 % and -3.4 % at tt, ss and ff, and the regulator's line by 7 to 14 %, because its rate per volt with the bias following is a small difference of two terms. `make model N=12 CORNER=ss` at 7f24ab0 against 33a2f38 moved the jitter by -2.0 %. The ring deck at 2 periods a kick is therefore good to a few percent, which the estimate's own assumptions exceed.

The run of e2adf19 ended SIGNOFF OPEN with both faults caught (spec check 2397 s, fault check 514 s). It costs 1.18 times the CPU minutes of f8e64ff's run on the same machine, so the target of no more than f8e64ff's is missed. The bracket decks at ss and ff add about 72 CPU minutes, and the cuts take back about 19 on the ripple deck and 5 on the band searches. The ripple deck without d_cosim did not get cheaper per cycle (14.6 CPU minutes for 35 cycles at ss against 11.6 with the logic), so its saving comes from its shorter run alone. Left for the next pass, from the loop bench's notes (doc/loop.md, Cost): a start in lock by a per-corner reference delay, which would shorten the phase-step deck's 12 cycles before the step and the bracket decks' 8 before judging, and a shorter null deck once its drift at the end (2.8 ppm in the last cycle at ss) is removed.

## Fifth pass: the segmented loads and the new bias

`bash .ci/run` in a clean clone of 8d20a0d (empty HOME, 8 cores, the first clean-clone run with the segmented loads, the bias of doc/bias.md and the longer phase-step settling at ss). The spec check took 2947 s, against 2397 s for e2adf19. The loop bench at ff stopped at its phase-step comparison and printed no CPU minutes (doc/failures/loop-static-deck-op-ff.md, signoff/pending under model_agreement). A run of 7bf5ff4 before it, beside other work, hung at ff in the bracket decks' operating point and was stopped.

| Bench, CPU minutes | e2adf19 tt | ss | ff | 8d20a0d tt | ss | ff |
|---|---|---|---|---|---|---|
| loop | 54.3 | 54.3 | 56.4 | 63.6 | 67.6 | 45.0 (signoff sim at b1054ba, beside the fault check for its first minutes) |
| ripple | 14.2 | 13.9 | 15.2 | 17.3 | 16.9 | 18.5 |
| model | 18.4 | 17.2 | 17.3 | 23.4 | 26.2 | 20.2 |
| ring | | | | 14.7 | 14.7 | 15.7 |

The new circuits cost every transistor bench about 20 % more CPU time a deck: the replica is two whole delay cells where it was a quarter-size half-cell, and each cell has five load segments with their gate switches. The phase-step deck at ss runs 25 cycles in place of 17 (12.2 CPU minutes in a `signoff sim` of the loop bench at ss at 90138e7, against 10.7). The whole run took 59.1 minutes of wall time, 418.3 CPU minutes of user time and 3.0 of system time, and ended SIGNOFF FAIL for the loop bench at ff; the fault check (567 s) caught both faults, and ran beside a `signoff sim` of the loop bench at ff for about its last five minutes. Against e2adf19's 49.2 minutes and 339.0 CPU minutes that is 1.20 and 1.23 times as much, inside CI's 120 minutes and just inside the project's 60 on this machine, with the loop bench's ff figures still to be added.

## Sixth pass: over 60 minutes again

`bash .ci/run` in a clean clone of f11e1d7 (empty HOME, 8 cores) ended SIGNOFF OPEN with exit 0 in 69.5 minutes of wall time, 449.7 CPU minutes of user time and 3.4 of system time. The spec check took 3285 s and the fault check 854 s, against 2947 s and 567 s for 8d20a0d. That is over the project's 60 minutes on this machine. The circuits are those of 8d20a0d. The loop bench at ff now runs to its end (it stopped at its comparison in 8d20a0d's run after its decks had run), the free deck feeds the model's phase-step comparison, and the ldo bench runs two small AC decks more a sample.

| Bench, CPU minutes | f11e1d7 tt | ss | ff |
|---|---|---|---|
| loop | 64.4 | 69.2 | 68.6 |
| of it, phase step, pull, free, upper and lower bracket deck | 10.1, 9.4, 9.8, 16.1, 16.1 | 16.0, 9.4, 9.7, 15.8, 15.9 | 11.3, 9.4, 10.4, 16.5, 16.8 |
| ripple | 17.0 | 16.7 | 19.5 |
| model | 24.6 | 28.0 | 25.1 |
| ring | 14.7 | 14.7 | 15.7 |
| the fault's model runs | 23.3 | 22.5 | 23.0 |

Where the time went:

- The benches use 450 CPU minutes, so 8 cores need at least 56 minutes even when every core is busy from start to end.
- The loop bench at ff took 68.6 CPU minutes here against 45.0 in a `signoff sim` of it alone at b1054ba. With up to 23 ngspice processes on 8 cores in the first 45 minutes, the same decks cost about 1.5 times as much.
- The model bench at ff queued behind the ripple benches and started 29.5 minutes into the spec check, which it held alone for its last 6 minutes.
- At ss the model bench's DAC-path deck did not see the start-up drift end by 200 ns, so it ran its 600 ns plain run and a second step deck (13.2 CPU minutes against 4.6 at tt).
- The fault check runs the model bench at all three corners once more (69 CPU minutes in 854 s).

Tried and not kept: the static decks at 100 time steps a ring period in place of 200. A `signoff sim` of the loop bench in a copy of f11e1d7, changed to run the free deck both ways at tt and ss, put the free-running ring 307 ppm (tt) and 303 ppm (ss) slower at 100 steps, which is 6.6 and 9.8 LSB. The free deck took 4.3 CPU minutes at 100 steps against 7.3 at 200. The bracket decks sit 4 LSB either side of the null that the free deck measures, and the phase-step comparison takes the free deck's error, so every deck that is compared with another must keep one step, and the saving is only 42 % of a deck.

What would bring it down, none of it built: the static decks started in lock by a per-corner reference delay (shorter settling in the phase-step deck at ss and in the bracket decks), the DAC-path deck's step placed after the drift at ss from the start, and fewer ngspice processes at once so that each costs less.

## Seventh pass: one pull curve in the loop's own conditions

`bash .ci/run` in a clean clone of dfc830c (empty HOME, 8 cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 95.9 minutes of wall time, 522.6 CPU minutes of user time and 3.3 of system time. The spec check took 3784 s and the fault check 1928 s, which caught both faults. Against f11e1d7's run on this machine (69.5 minutes, 449.7 CPU minutes) that is 1.16 times the CPU time and 1.38 times the wall time, so the aim of no more CPU time than the run of 18a0e8f is missed.

No more ngspice processes than cores ran at once in this run (benches/deck.py takes a slot for every process), where f11e1d7's run had up to 23 on 8 cores.

| Bench, CPU minutes | tt | ss | ff |
|---|---|---|---|
| loop | 68.7 | 72.0 | 72.7 |
| of it, null search, phase step, pull, free, upper and lower bracket deck | 2.9, 8.5, 22.1, 8.6, 15.7, 14.9 | 1.6, 12.2, 21.9, 7.0, 14.9, 14.2 | 2.0, 9.8, 22.0, 9.3, 13.4, 12.1 |
| model | 33.9 | 35.8 | 36.1 |
| ripple | 12.7 | 13.9 | 17.2 |
| ring | 11.0 | 11.4 | 11.5 |
| cell | 1.2 | 0.7 | 1.1 |
| the fault's model runs | 39.9 | 39.7 | 41.9 |

- The decks that did not change cost less than in f11e1d7's run, because no process waited for a core: the ring bench 11.0 to 11.5 CPU minutes against 14.7 to 15.7, the ripple bench 12.7 to 17.2 against 16.7 to 19.5, the bracket decks 12.1 to 15.7 against 15.8 to 16.8.
- The pull deck in the loop's own conditions (39 reference edges of the whole deck at 200 steps a period) took about 22 CPU minutes in the loop bench, against 9.4 for the earlier pull deck (44 edges of a lighter deck at 100 steps). The model bench runs the same deck, where its earlier deck at 80 steps took about 4, so the model bench grew from 24.6 to 28.0 CPU minutes to 33.9 to 36.1, and each of the fault's reruns as much.
- The same deck took 13.3 to 13.7 CPU minutes in a `signoff sim` of the pull bench at three corners at 649c1d2, beside fewer processes, so a deck's CPU time still grows by about 1.6 times when all 8 cores are busy.
- The wall time grew more than the CPU time. signoff starts the model benches after the loop, ring, ripple and ldo benches (at 1544 s into the spec check), and each then ran its search and settle points before its pull deck, so the spec check ended on three pull decks alone. The fault check reran the same sequence at every corner.

After this run the model bench starts its pull deck and its reference noise deck beside the ring's search, since neither needs the settle points (benches/model.py). A `signoff sim` of the model bench at ss with that change is recorded below; no clean-clone run of it was made.

`signoff sim signoff/oshen_tick.toml model --corner ss` at c86706c (the pull and reference noise decks beside the search), alone on the machine, printed all 100 figures of the clean-clone run's model bench at ss to the printed digit. It took 30.4 minutes of wall time and 44.6 CPU minutes of user time (cpu_minutes 44.8), against 35.8 in the clean-clone run, with its pull deck alone for its last 16 minutes. A deck's CPU time on this machine therefore moves by a quarter or more between runs, and only the figures were compared.

## Eighth pass: ten judged bracket cycles, on a slower machine

`bash .ci/run` in a clean clone of 65f344c (empty HOME, 8 cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 114.6 minutes of wall time, 657.8 CPU minutes of user time and 3.8 of system time. The spec check took 4807 s and the fault check 2007 s, which caught both faults. Against the run of 18a0e8f (500.5 CPU minutes) that is 1.32 times the CPU time, and against dfc830c's (522.6) 1.26 times, so the aim of no more CPU time than 18a0e8f's is missed on this run.

The only deck that changed is the bracket deck, which now runs 19 reference cycles in place of 25 (ten judged cycles, as the specification words the transistor half). The logic's 112-cycle fine count changes no deck. Every unchanged deck cost more than in dfc830c's run:

| Bench, CPU minutes | tt | ss | ff | against dfc830c's run |
|---|---|---|---|---|
| loop | 82.9 | 90.9 | 89.5 | 1.23 |
| of it, null search, phase step, pull, free, upper and lower bracket deck | 3.4, 11.8, 28.2, 11.5, 14.1, 13.8 | 4.1, 17.3, 28.9, 12.2, 12.0, 16.3 | 5.1, 11.0, 29.6, 12.7, 15.5, 15.5 | phase step, pull and free 1.31 to 1.46, bracket decks 1.02 |
| model | 46.9 | 48.0 | 49.2 | 1.36 |
| ripple | 19.2 | 19.8 | 24.0 | 1.44 |
| ring | 19.1 | 14.6 | 15.9 | 1.46 |
| cell | 1.5 | 1.1 | 1.2 | 1.25 |

- The decks that did not change took 1.31 to 1.46 times their CPU time in dfc830c's run, on the same machine with the same number of processes at once. The bracket decks, at 19 cycles of 25, took 1.02 times theirs, which at that slowing is about 0.74 of the decks' earlier cost.
- Scaled by the unchanged decks' 1.31 to 1.46, the run would have cost about 450 to 505 CPU minutes as the machine ran for dfc830c's run, 0.90 to 1.01 of 18a0e8f's. That is an estimate, not a measurement.
- The model benches started 41 minutes into the spec check (26 in dfc830c's run), behind the ring, loop, ripple and ldo benches, and the spec check ended on their pull decks. The fault check ended on its three pull decks alone, with five cores idle for about its last 20 minutes.
- After that run, `signoff sim benches/long.toml pull --corner ss` at e5ccd0e, alone on the machine, took 22.7 CPU minutes (null search and pull deck) and printed the same beta, lock point and offset as the clean-clone run, where the same bench took 13.3 to 13.7 CPU minutes at 649c1d2 beside fewer processes. The machine's speed for one deck therefore moved by more than half between days, and a CPU aim read from one run on it carries that much doubt.
- 114.6 minutes is inside CI's 120 only by 5.4 minutes. The pull deck (39 reference edges of the whole deck at 200 steps a period) is the longest single run, and it runs twice in a row on the critical path, once in the spec check's model bench and once in the fault check's.

Tried and not kept: the DAC-path deck's step guessed at 240 ns in place of 200 ns, which would have saved the plain 600 ns run and the second step deck at ss (about 7 CPU minutes there, in the model bench and again in the fault's). A `signoff sim` of the model bench at tt and ss (the benches of 85dd3d2 with the guess changed) moved the fitted delay from 10.07 to 11.60 ns at tt and from 14.91 to 16.07 ns at ss, because the step came later in the start-up drift, and with the 112-cycle count the flag at ss read 13.52 us at N = 14 on that plant (`python3 -m model.sizing --current`, model), over the 13.5 us design target. The guess stays at 200 ns.

## Ninth pass: static decks started in lock, and the plan's budget

`bash .ci/run` in a clean clone of a1cf805 (empty HOME, 8 cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 82.5 minutes of wall time, 450.1 CPU minutes of user time and 2.9 of system time. The spec check took 3252 s and the fault check 1657 s, which caught both faults. Against the run of 18a0e8f (500.5 CPU minutes, 73.6 minutes) that is 0.90 times the CPU time and 1.12 times the wall time. The machine ran this day's unchanged decks faster than on 65f344c's day and about as fast as on dfc830c's (below), and against dfc830c's run (522.6 CPU minutes) this one took 0.86 times the CPU time. A deck's CPU time on this machine has moved by up to 1.7 times between days, so the ratio carries that spread.

The phase-step, bracket and ripple decks now start in lock (doc/loop.md, Static decks started in lock). The phase-step deck runs 19 cycles at every corner, where it ran 17 at tt and ff and 25 at ss, and the lower bracket deck follows the phase-step deck in its lane, where it followed the pull deck, so the loop bench's longest lane is the pull deck alone (39 cycles in place of 58).

| Bench, CPU minutes | tt | ss | ff |
|---|---|---|---|
| loop | 53.0 | 51.1 | 56.4 |
| of it, null search, phase step, pull, free, upper and lower bracket deck | 1.7, 9.1, 15.9, 6.8, 9.7, 9.6 | 1.5, 8.5, 17.2, 7.6, 8.0, 8.4 | 2.6, 8.1, 18.1, 6.8, 10.1, 10.7 |
| model | 32.4 | 35.3 | 35.4 |
| ripple | 15.0 | 11.8 | 15.3 |
| ring | 10.3 | 11.2 | 10.3 |
| cell | 1.0 | 0.7 | 1.1 |

- The ring bench, whose decks did not change, took 10.3 to 11.2 CPU minutes, against 14.6 to 19.1 in 65f344c's run and 11.0 to 11.5 in dfc830c's, and the pull deck 15.9 to 18.1 against 28.2 to 29.6 and about 22. The machine ran about as fast as on dfc830c's day and 1.4 to 1.8 times faster than on 65f344c's.
- The phase-step deck at ss took 8.5 CPU minutes for 19 cycles, against 17.3 for 25 in 65f344c's run.
- The model benches started 27 minutes into the spec check, against 41 in 65f344c's run, because the loop, ring and ripple benches ended sooner.

The plan's budget of 250 CPU minutes and 40 minutes of wall time on 8 cores is missed by 1.8 times in CPU time and 2.1 times in wall time. The pull deck (39 reference cycles of the whole deck at 200 steps a period) runs nine times, in the loop bench and the model bench at three corners and in the fault's reruns of the model bench, and its three runs in the loop benches alone took 51.2 CPU minutes of this run. Three cuts were tried on it and on the static decks:

1. The static decks started in lock, above: kept. It saved 6 cycles at ss and cost 2 at tt and ff, so its CPU time is about even, and it shortened the loop bench's wall time.
2. The pull deck at 100 steps a ring period, for both benches: not kept. `signoff sim benches/long.toml pull` at tt and ss beside the deck at 200 steps (the benches of 11300fd, the step changed in a copy, three corners of each at once with the machine oversubscribed) took 0.62 of its CPU time at ss (12.9 against 20.7 CPU minutes), and beta, the lock point and the lock range moved by under 1 %, 2.6 ps and 0.8 %. But the detector's flip moved from +12.6 to +0.7 ps at tt and from -38.8 to -4.7 ps at ss, and the pulse's own spur by 0.5 and 3.7 dB, so detector_offset would move by up to 34 ps with the time step alone.
3. A walk of 10 pulses in place of 18 (31 reference edges, 24 points): not kept. In the same runs it took 0.76 of the CPU time at ss (15.7 against 20.7 CPU minutes) and kept beta, the lock point and the flip within 0.01, 0.1 ps and 0.02 ps, with the lock range at 0.543 and 0.363 % against 0.558 and 0.375 % at tt and ss. On its curve the model's flag at ss read 13.52 us at N = 15 (`python3 -m model.sizing --current` on the committed plant file of ss with the curve swapped for the walk's, model), over the 13.5 us design target, where the full curve gives 13.44 us. The ff runs of both trials passed the long configuration's 30-minute limit on the oversubscribed machine and gave no figures.

A settle deck for the spur at the code where the loop settles was run and not kept (doc/failures/loop-settle-code-from-pull-flip.md). It would add about 19 cycles a corner.

What is left: the budget needs the pull deck and the model bench to cost about a third of what they do, and that moves the model rows, which the lock flag's 0.06 us of margin at ss does not allow today. The model fault reruns the model bench at every corner, so every CPU minute there counts twice. The budget stays open in signoff/pending (ci_budget).
