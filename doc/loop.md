# Closed loop on transistors

The loop bench (`benches/loop.py`, `make loop`) runs the whole IP in one ngspice transient: both regulators, ring_bias, tail_dac, ring_core, ref_buffer, pulse_gen, both d2s, out_buffer into 200 fF, tspc_div and bbpd as transistors, with the logic in d_cosim (Icarus, one instance). Every logic output reaches its block through a kit inverter (sky130_fd_sc_hd__inv_1) on the supply of the block it drives. The reference is a 0 to VDD source through 1 kOhm with 1 ns edges. The time step is held at 1/200 of the ring period with trap integration. The clock path's regulator has its enable tied to VDD, as in the product, and CTRL[1] drives only the ring's regulator.

With the default solver the whole deck cost 0.40 to 0.59 CPU minutes a reference cycle at tt (34 to 51 minutes for the 86 cycles of a run to settle). With KLU it took 26.0 minutes (sign-off run of 44741d7), and on the slower machine of 277fe59's run 72.9, with the bench at 130.7 and about 90 minutes of wall time, which held the whole sign-off run past CI's limit (doc/failures/ci-cpu-budget.md). Both are over the 30 minutes a corner past which the specification's two-run split serves in place of the run to settle. So the sign-off run no longer runs the whole deck: at every corner the loop bench runs the split's transistor half (Bracket decks, below), from which the spur and power rows take their figures, beside the phase-step comparison. The split's settling run is not built, so no sign-off run prints loop.locked, and lock_typical and lock_corners stay open. `make loop CORNER=ss` runs the whole deck at any corner, with the phase-step comparison beside it, and its results are recorded below.

## Sequence

1. The band table's null is found on a light free-running deck with injection off (`deck.find_null`). A guessed band for the corner, and then a line through the readings so far, pick the bands to read at mid DAC code on 40 ns probe decks. The nearer of the two bands that bracket N times the reference is taken, and both are run again at full length where they lie within 0.3 % of equal distance. Both DAC ends of the band, interpolation and one more run to correct the code follow on 120 ns decks. The codes reach the switches through the same kit inverters as in the loop. Beside the closed deck, a third ngspice process runs the whole deck at that code with injection off for 16 reference cycles, and the null that the loop is judged against (`null_deck`) comes from its frequency over the last 4 cycles and the band's slope. The two nulls differ by 2 to 8 codes, because the light deck runs at a 20 ps step and holds the detector in precharge (doc/failures/loop-null-deck.md).
2. The closed deck starts with the regulators settled and the logic in reset.
3. Through the register bus the bench writes N, the band and the DAC preset (the band table's null plus 4 LSB), each only where it differs from its reset value, and then CTRL = 3.
4. The logic turns injection on at the next falling reference edge and raises align_req on the 8th pulse. tspc_div arms its retimer, the next strobe launches the restart, and from then on the window is open around the ring edge under each pulse.
5. Decisions start after the pull-in wait. The acquisition gear steps half an LSB a decision until a reversal holds for four decisions, then the final gear takes over.
6. The bench runs a fixed number of reference cycles (86 at N = 16) and judges the last 24 (the 16-cycle spur window and the 8 cycles before it).

loop.locked is 1 only if the DAC ends within 4 codes of the whole deck's null, the decisions of the 24-cycle window hold both signs (a settled bang-bang loop dithers, and a DAC still stepping one way in the final gear does not), every reference cycle of the window has a decision (valid high), holds exactly N output cycles, and has its phase error (output edge against the reference edge) within T0/8 of the window's median, and the fitted drift across the window is under 5 ps. The logic's own lock flag is printed beside it as lock_flag (the flag needs a 256-cycle window in the final gear, longer than the deck, so it reads 0). The spur is the larger 50 MHz sideband of CLK_OUT over the 16-cycle window, and the power is the mean power drawn from the 1.8 V source over the same window. The reference source and the logic (which runs in d_cosim) are not in the power figure.

The reference source is delayed per corner so that the first pulse lands about a quarter ring period from the lock point. The trim at tt is -548 ps, which gave -310 ps; ss and ff have none and started from +367 and -342 ps. The bench measures the error it actually started from (initial_phase_error_ps): the free-running ring's phase at the first pulse, extrapolated from its last crossings, against the phase it settles to.

## Phase step

The loop bench compares the sampled loop model with the transistors on the ring's recovery from a 100 ps reference phase step at N = 16 (loop.agreement_pct, at most 20 %), at every corner. Two decks at the band table's null serve the comparison, and a third gives the model its free-running error:

- The phase-step deck holds the same blocks as the whole deck with static codes in place of the logic, injection on from the start and one align request after 4.5 cycles, and it starts in lock (Static decks started in lock, below). After 14 reference cycles at every corner the reference edges move 100 ps later, and the deck runs 5 cycles more. Until 2026-12-25 it started untrimmed and ran 12 cycles ahead of the step, 20 at ss, where the ring pulled in from 340 ps away. Started in lock with 12 cycles, the ring at ss still moved 1.0 ps in the last cycle before the step, the end of its move when the window first opens, which raised the comparison's floor to 1.0 % (agreement 4.76, 3.62 and 5.66 % at tt, ss and ff, `signoff sim signoff/oshen_tick.toml loop --corner tt,ss,ff`), so the deck takes 14.
- The pull deck in the loop's own conditions (`benches/pull.py`, Pull deck below), whose curve the model takes. The bench prints that deck's figures as loop.pull_*, which the detector_offset and lock_range rows read. The model bench runs the same deck at the same band and code, so the model rows and the comparison read one curve.
- The null deck (free-running whole deck at the same code), whose error against 16 x 50 MHz (null_deck_ppm) the model's ring is given.

The ring's phase is read half a reference cycle after each pulse, on the reference grid of before the step, and taken against the last cycle before the step. The ring has settled from its pulse by then, and the next pulse has not yet come, so the reading at cycle k holds exactly k + 1 pulses after the step. The bench checks that every cycle read has one pulse in its first quarter. step_settle_ps is the phase's move over the last cycle before the step.

The model (`model/step.py`) runs the plant of `model/loop.py` at N = 16, at the same band and code, with injection on, the pull deck's curve and the null deck's error. It settles for 64 cycles from the lock point, takes one cycle of 20 ns + 100 ps and reads the ring's phase in the same way.

### Pull deck

The pull deck is the whole deck at static codes, as the phase-step deck runs it: the reference through 1 kOhm with 1 ns edges and half a cycle high, ref_buffer and pulse_gen, tspc_div's window after one align request, the detector and both d2s on the ring, out_buffer into 200 fF, 200 time steps a ring period. Its 39 reference edges sit on the 20 ns grid and then move by planned shares of a ring period:

- pulses 0 to 6 on the grid, while the ring pulls in and the divider aligns (the strobe of pulse 5 launches the restart, and pulse 6 still comes without a window at every corner);
- steps of 0.05, 0.10 and 0.15 of a period up and back, each held for two pulses, as a phase step is taken, so that the step's pulse and its recovery place points within a tenth of a period of the lock point;
- a walk of 18 pulses to offsets up to half a period either way (a golden-ratio sequence, squared towards the lock point), and two pulses at the grid again.

The phase never walks through whole periods, so the divider's counted edge stays the ring edge under the pulse. Each pulse's phase (pulse centre less the ring's last rising crossing of o1p - o1n) and shift come from the free-running ring in the gaps around it, as in every deck that reads the pull. Every pulse from pulse 7 on enters the curve. A pulse that lands outside the divider's window (3, 4 and 1 of the 32 at tt, ss and ff, all more than a quarter period from the lock point) pulls with the window closed, as it would in the loop, and takes no part in the decision flip. The lock point and beta come from a cubic through the points within a tenth of a period of the lock point, the lock range from a smooth fit of three harmonics, and the detector's offset from the flip of the decisions within an eighth of a period of the lock point.

Until this deck the pull bench's deck served both benches in two recipes: pulses 16 ring periods apart from a reference held high for 3 ns, a window from a source, and the model bench at 80 steps a period on every pulse (beta 0.51, 0.32 and 0.64 at tt, ss and ff) while the loop bench took the pulses with the window open at 100 (0.37, 0.34 and 0.61). A first plan of this deck, a walk of 28 pulses alone, left 115 ps without a point on the delay side at ff, just where the step's first pulse lands, and the comparison read 31.0 % there (doc/failures/model-pull-knee.md).

### What is compared

The remaining error after each pulse is the step less the ring's phase, as a share of the step. Three figures describe the recovery, and agreement_pct is the largest of their differences, model against transistors, in percent of the transistors' figure (`measure/recovery.py`):

- the first correction, the share of the step that the first pulse removes (first_correction_pct), which is the pull about 100 ps from the lock point;
- the summed residual (residual_sum), the magnitude of the remaining error added over the 5 cycles after the step, each cycle's at least the ring's own drift in a cycle (the larger of step_settle_ps and 0.5 ps, as a share of the step), so that an overshoot adds to it and what lies within the drift counts alike on both sides;
- the decay constant in reference cycles (decay_cycles), from a geometric fit to the remaining error over the leading cycles in which it exceeds a tenth of the step, where both recoveries have at least two such cycles.

The summed residual exists for every recovery, including one that a single pulse finishes or overshoots, as at ff, where the decay constant cannot be fitted. On a slow recovery the decay constant still catches a factor of 2 in the decay and the first correction a quarter off, as before. The tests in `tests/test_recovery.py` hold recoveries with known answers: a factor of 2 in beta at three strengths, a decay twice or half as long, an overshoot against none, a one-pulse recovery, a swapped sign and garbled input.

### Figures

The loop bench of the clean-clone run of a1cf805 (schematic), with the phase-step deck started in lock and 14 cycles ahead of the step. The pull deck's figures equal those of `signoff sim benches/long.toml pull --corner tt,ss,ff` at 649c1d2.

| Figure | tt | ss | ff |
|---|---|---|---|
| band and code of the band table's null | 15, 369 | 30, 587 | 6, 243 |
| free-running error at that code (null deck) | +4.9 ppm | +261.4 ppm | -148.4 ppm |
| transistors' phase after the step, cycles 0 to 4 (ps) | 52.00, 79.83, 91.69, 96.27, 97.97 | 32.10, 56.20, 72.60, 83.03, 89.33 | 74.90, 98.14, 102.47, 100.13, 99.83 |
| model's phase after the step (ps) | 50.46, 78.29, 90.98, 96.33, 98.52 | 31.35, 55.94, 72.18, 82.68, 89.32 | 73.39, 96.01, 99.46, 99.92, 99.98 |
| ring's move in the last cycle before the step (step_settle_ps) | -0.29 ps | -0.01 ps | -0.14 ps |
| first_diff_pct, residual_diff_pct, decay_diff_pct | -3.0, +3.9, +5.1 | -2.3, +1.1, -0.1 | -2.0, +5.6, not fitted |
| agreement_pct (at most 20) | 5.1 | 2.3 | 5.6 |
| pull deck: lock point (ps after the crossing), beta | 33.3, 0.598 | 44.8, 0.401 | 15.2, 0.866 |
| pull deck: detector offset, lock range | +12.6 ps, 0.558 % | -38.8 ps, 0.375 % | +2.0 ps, 0.803 % |
| pull deck: pull extremes, delay and advance (ps) | 165.4, 111.5 | 107.1, 75.1 | 247.8, 160.7 |
| pull deck: spur from the pulse alone, pulse width | -35.0 dBc, 295 ps | -37.2 dBc, 309 ps | -33.9 dBc, 272 ps |
| CPU minutes: null search and pull deck (pull bench at 649c1d2) | 15.0 | 15.3 | 16.0 |

At tt the decision flip lies between pulses at -25 and +44 ps from the lock point, so the detector offset is read across a gap of 64 ps there. The offset moves with the pulse pattern: the first plan of the deck read -28.4, -32.8 and -8.5 ps at tt, ss and ff.

## Static decks started in lock

The phase-step, bracket and ripple decks hold static codes, so the ring pulls in from wherever the first pulse lands. With the reference at its plain delay the first pulse landed 452, 633 and 283 ps after the ring's rising crossing at tt, ss and ff, against settled phases of 34, 57 and 13 ps, and at ss the bracket decks' pulses still moved by 105 to 120 ps over their judged cycles (clean-clone run of 65f344c). The reference of these decks is now delayed by -418, -576 and -270 ps at tt, ss and ff (LOCK_TRIM_PS in `benches/loop.py`), which lands the first pulse on the settled phase. The pull deck keeps the plain delay, because its plan walks the pulse through the whole period, and the whole deck keeps its own trim, which starts it a quarter period away on purpose.

The ring still moves when the divider's window first opens (cycle 7, three pulses after the align request), because the detector's sampling then loads stages 1 and 2. At ss the output's phase jumped by about 23 ps there and settled over the next five cycles. An align request at 1.5 cycles moved that step earlier, but the ring then overshot by 10 ps and the ripple deck drifted 3.4 ps over its window at ss, so the request stays at 4.5 cycles.

| Bracket decks, pulse phase's change over the judged cycles (ps), upper and lower | tt | ss | ff |
|---|---|---|---|
| plain delay, clean-clone run of 65f344c | -13.9, -11.3 | -120.0, -105.4 | -3.8, +0.3 |
| started in lock (clean-clone run of a1cf805) | -8.8, -8.1 | -16.3, -15.4 | -3.8, +0.3 |

## Ripple

The ripple bench (`benches/loop.py --ripple`, `make ripple`, or `make loop RIPPLE=10m@5meg`) runs the whole deck with static codes in place of the logic, as the phase-step and bracket decks do, and starts in lock like them. The band and DAC code are those of the band table's null, and N, the ring regulator's enable and injection are set from the start, all through kit inverters. One align request comes after 4.5 reference cycles. The 1.8 V source carries a sine of 10 mV peak at 5 MHz. The deck runs 12 reference cycles, one ripple period and one cycle more (23 cycles). The DAC holds the band table's null, where the closed loop does not settle (split_bracket), so the figure is that of static codes at the null, not of the closed-loop run that the specification names. The jitter is the peak-to-peak deviation of CLK_OUT's rising edges from an ideal clock at N times the reference over the ripple period from cycle 12. drift_ps is the mean deviation of one reference cycle's edges at the window's end less that at its start. Both cycles see the same ripple, so it shows what is left of the settling. A drift over 2 ps, or a window that does not hold a whole number of ripple periods, fails the bench and no jitter is printed.

Started in lock, the deck read 20.62, 18.96 and 22.56 ps at tt, ss and ff with drifts of -1.55, -1.82 and -0.38 ps (clean-clone run of a1cf805, schematic). From the plain delay the clean-clone run of 65f344c read 20.66, 30.94 and 22.57 ps with drifts of -1.51, +13.64 and -0.38 ps: at ss the window held the end of the pull-in, which added about 12 ps. The drift left at tt and ss is the regulators and bias still settling (vbp moves by 100 and 210 uV over the bracket decks' judged cycles there), so it sits within 0.5 ps of the bound at ss.

Until f8e64ff the deck carried the logic in d_cosim. It was started at the null by register writes with GAIN = 04h (one accumulator unit a decision) and ran 24 settling cycles, because injection came on only at cycle 8 to 9. In a 35-cycle static run at ss the drift over the window fell from 31.7 ps for a window from cycle 6 to 2.1 ps from cycle 9, and stayed between -1.4 and -0.3 ps from cycle 10 to 24. The figure read 26.4 to 27.7 ps for windows from cycle 8 to 24, and the old deck read 25.3 to 27.7 ps for windows from cycle 19 to 24. Without d_cosim the deck did not get cheaper per cycle: at ss the static deck took 14.6 CPU minutes for 35 cycles against 11.6 for the old deck, likely because its pulses and detector run from cycle 0 (not tested). The saving comes from the 12 fewer cycles and the shorter search.

| Run | Corner | Figures |
|---|---|---|
| `make ripple` at 4a9001e, static codes, 12 settling cycles | tt | 29.25 ps, drift -1.48 ps; band 16, code 458; CPU minutes 1.06 search, 8.02 deck, 9.09 bench |
| the same | ss | 26.39 ps, drift -1.41 ps; band 31, code 722; 1.21, 9.42, 10.64 |
| the same | ff | 19.24 ps, drift -0.35 ps; band 8, code 360; 1.57, 8.70, 10.27 |
| `signoff sim ... ripple` at f8e64ff (d_cosim, 24 settling cycles), in a clone, just before the ss row above | ss | 27.68 ps; 2.87 CPU minutes search, 11.62 deck, 14.49 bench |
| `signoff sim ... ripple` at 5b1e6ab, static codes, 24 settling cycles, not kept | ss | 27.23 ps, drift -0.34 ps; 1.20, 14.57 |

## Regulator restart

`make restart CORNER=tt` runs the closed deck, writes CTRL = 0 after 10 reference cycles and CTRL = 3 after 40, and runs to 80. At 50 steps a ring cycle d_cosim stopped with 'time reversal in Icarus Shim VPI' where a rejected analog step backed up past a bus event, so this deck keeps the loop deck's 200 steps. It shows that the logic keeps its clock while the ring's regulator is off, and that the ring comes back after the second write. It is not part of the sign-off run because of its length.

## Bracket decks

The transistor half of the specification's two-run split. The loop bench runs it at every corner in the sign-off run, beside the phase-step and pull decks, and `make bracket CORNER=ss` runs it alone. The whole deck's null comes first (the null deck above), and then two decks with static codes at that null plus and minus 4 LSB, injection on from the start, one align request and 19 reference cycles, started in lock (above). From cycle 8 on, at 11 reference edges and over the ten cycles between them (the specification's ten reference cycles on transistors):

- every decision must point back to the null: early above it (the ring runs fast) and late below it, with one in every cycle (bracket_towards_null);
- every reference cycle must hold exactly N output cycles, counted as loop.locked counts them (bracket_counts_ok);
- the spur (the larger 50 MHz sideband of CLK_OUT) and the power from the 1.8 V source are taken over the same ten cycles, and loop.spur_dbc and loop.power_mw are the worse of the two decks, which is the most that a loop settled between the two codes can show.

bracket_ok is 1 when both hold, and the project's row split_bracket holds it at every corner (at tt alone until 2026-12-24). The decks also set the detector's share of stage 2 (doc/failures/loop-detector-flip-off-lock.md). Until 2026-12-24 they ran 16 cycles and counted decisions from cycle 8 alone, and until 2026-12-25 they ran 25 cycles and judged 16.

Each deck also reads the pulse as the pull deck reads it. In the gap ahead of each judged pulse the ring's rising and falling zero crossings of o1p - o1n, from 3.2 ring periods after the pulse before to 0.35 of a period ahead of it, are fitted with one period for the whole deck and one anchor a gap. The pulse's phase is its centre less the extrapolated last rising crossing, and its shift is the move that it leaves on the anchors (positive when it delays the ring). The bench prints, per deck and for the pair:

| Figure | Meaning |
|---|---|
| bracket_NAME_pulse_phase_ps, _pulse_shift_ps | median phase and shift over the judged pulses |
| bracket_NAME_pulse_phase_drift_ps | last judged pulse's phase less the first one's |
| bracket_lock_ps, bracket_beta | phase at which the shift, interpolated between the decks, is zero, and the slope of shift against phase there |
| bracket_zero_ps, bracket_zero_side | the detector's zero less that lock point: midway between the decks (side 0) when the upper deck reads early and the lower late, at a deck's phase when its decisions hold both signs (side 0), the lower deck's phase when both read early (side -1, the zero lies below it), the upper deck's when both read late (side 1), midway with side 2 when each reads away from the null |
| bracket_ps_per_code, bracket_shift_null | phase per DAC code between the decks, and the code at which the pulses would leave no shift |
| bracket_NAME_vbp_drift_uv, _vreg_less_vbp_drift_uv | change of vbp, and of vreg less vbp (the loads' gate drive), over the judged cycles, from a straight line through the cycle means |
| bracket_vbp_uv_per_code, bracket_vbp_drift_codes | vbp's difference between the decks per code, and the larger drift in those codes |
| bracket_NAME_slip_drift_ps, bracket_slip_drift_codes | change of the ring's own slip against the reference per cycle (shift plus the next phase's change) over the judged cycles, and in codes of the decks' shift difference |

A zero within the decks is bounded by their phases. A zero that both decks put on one side is only bounded there.

The decks started in lock, from the clean-clone run of a1cf805 (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| whole deck's null, codes of the decks | 368.9; 373, 365 | 578.6; 583, 575 | 245.2; 249, 241 |
| decisions above (early, late, none), below | 11, 0, 0; 11, 0, 0 | 11, 0, 0; 11, 0, 0 | 11, 0, 0; 1, 10, 0 |
| worst count error, bracket_ok | 0, 0 | 0, 0 | 0, 0 |
| spur above, below (dBc) | -39.5, -38.2 | -40.4, -39.3 | -37.1, -36.7 |
| power (mW) | 8.60 | 8.51 | 9.19 |
| pulse phase above, below (ps after the crossing) | 39.3, 27.5 | 50.1, 38.8 | 18.8, 9.4 |
| pulse shift above, below (ps) | +2.13, -5.32 | +1.19, -3.64 | +4.56, -6.04 |
| phase change over the judged pulses above, below (ps) | -8.8, -8.1 | -16.3, -15.4 | -3.8, +0.3 |
| lock point (ps after the crossing), slope, ps a code | 35.9, 0.626, 1.49 | 47.3, 0.429, 1.41 | 14.7, 1.130, 1.17 |
| detector's zero from the lock point (ps) | below -8.5 | below -8.5 | -5.3 midway |
| code of no shift (bracket_shift_null) | 370.7 | 581.0 | 245.6 |
| vbp's drift over the judged cycles (uV), in vbp's step a code | 103, 4.3 | 208, 10.1 | 41, 1.4 |
| vreg less vbp, drift (uV) | 8.3 | 36.0 | 2.3 |
| the ring's slip a cycle, drift (ps), in codes | +0.29, 0.32 | +0.11, 0.18 | +0.29, 0.22 |

vbp drifts by 41 to 208 uV over the judged cycles, 1.4 to 10 times the 21 to 30 uV by which one DAC code moves it, and mostly follows VREG, which is still settling. The phase change over the judged pulses is the ring settling from the window's first opening at cycle 7, no longer a pull-in from the start. At ss it was -120 and -105 ps from the plain delay (65f344c), and the first judged decisions there came while the pulse still moved by tens of ps a cycle (doc/failures/bracket-pull-in-judged-ss.md). Started in lock, every decision at tt and ss still reads early in both decks, so the zero lies more than 4 LSB below the whole deck's null, and split_bracket stays missed at every corner.

## Detector's zero

Three decks read the detector's zero, each against its own lock point (the pulse phase at which the pulse leaves no shift on the ring), and all three read phase the same way, as the pulse centre less the ring's last rising crossing of o1p - o1n extrapolated from the gap before the pulse:

- the pull deck (pull_offset_ps, the detector_offset row): single pulses 16 ring periods apart, walking through the period and then finely around the lock point from the late side, the flip taken midway across the adjacent pair that best splits the decisions;
- the bracket decks: two locked decks 8 codes apart, the zero between or beyond their settled phases (bracket_zero_ps, above);
- the sweep deck (`signoff sim benches/long.toml sweep --corner C`, `benches/loop.py --sweep`): the whole deck at the band table's null code, static codes, injection on and one align request as in the phase-step deck, with the reference period stepped from 20 ps below 20 ns to 20 ps above it and back in 2.5 ps steps after 8 cycles, so the pulse's phase walks up through the zero and then down. It prints the flip in each direction from the lock point of the late pulses (sweep_flip_up_ps, sweep_flip_down_ps), their difference (sweep_hysteresis_ps), and the extra shift that an early decision leaves (sweep_kick_ps) from one straight line of shift against phase with a step between the decisions.

At tt the decision flips 17.4 ps after the lock point on the way up and 6.2 ps after it on the way down (sweep deck at 70ee220, schematic): the detector keeps its last decision over 11.2 ps of phase. At ss it flips at +15.1 and +5.2 ps, 9.9 ps apart, and at ff at -13.2 and -28.2 ps, 15.0 ps apart. The pull deck approaches its flip from the late side, and its figure of 38.1 ps at tt is the midpoint of a 47 ps gap between its pulses at 24.6 and 71.7 ps after the crossing, with its lock point at 10.0 ps. The bracket decks pull in from the early side, and their 4 LSB either side of the null put the zero at +0.5 to +8.9 ps of their lock point (16.7 ps after the crossing). The whole deck that stepped up with late decisions ended 9.3 codes above its null, about 18 ps at 1.97 ps a code. So at tt neither the pull deck's 38.1 ps nor the brackets' "within 4 LSB" is the detector's zero: it has two, one for each direction, and doc/failures/detector-zero-hysteresis.md gives the runs. The pull deck's ring had settled between pulses (a fit from 9 periods after each pulse in place of 3.2 moved its flip by 0.6 ps), so its figure's error is the gap at the flip, which a different pulse pattern moves (44.0 ps with 36 pulses).

| Corner | pull deck: lock point, flip, detector_offset (ps after the crossing) | bracket decks: lock point, decisions, zero from the lock point | sweep deck: flip up, flip down from the lock point |
|---|---|---|---|
| tt | 10.0, between 24.6 (late) and 71.7 (early), 38.1 | 16.7; early at 26.0, late at 10.3; +0.5 to +8.9 (1.5 midway) | +17.4, +6.2 (lock point 15.0) |
| ss | 2.6, between 29.5 (late) and 33.6 (early), 29.0 | 12.8; early at 17.8, late at 4.1 after 2 early in the pull-in; -8.7 (early at 17.5, late from 14.6) | +15.1, +5.2 (lock point 9.4) |
| ff | 30.9, between 44.5 (late) and 46.4 (early), 14.6 | 45.0; early at 69.4 and at 52.1; below +7.1 (both decks above the code that the pulses hold, doc/failures/bracket-centre-off-lock-ff.md) | -13.2, -28.2 (lock point 49.4) |

The lock points of the pull deck and of the whole deck differ by 6.7 ps at tt, 10.2 ps at ss and 14.1 ps at ff, the whole deck's later. The two decks differ in the loads on the ring (output buffer and divider against capacitors), in the window (held open in the pull deck, opened around the pulse in the whole deck, where it falls 740 to 935 ps after the strobe) and in the pulses that come before each pulse; they were not run apart.

On the current cell and bias (`signoff sim benches/long.toml sweep --corner tt,ss,ff` after the clean-clone run of a1cf805, schematic) the sweep deck read its lock point at 32.2 ps after the crossing at tt and 16.8 ps at ff, the flip at -7.2 ps on the way up and -18.1 ps on the way down at tt (10.9 ps apart), and at +6.0 and -5.5 ps at ff (11.4 ps apart), with 15.5 and 18.0 CPU minutes for the bench. At ss it gave no figure: its deck starts at the plain delay, and over its 8 settling cycles and the sweep the ring was still pulling in from the first pulse's 633 ps, so its decisions held one sign. At tt these flips put the zero 5 to 12 codes below the whole deck's null, which agrees with both bracket decks reading early 4 codes either side of it, and not with the pull deck's +12.6 ps (doc/failures/loop-settle-code-from-pull-flip.md).

The detector's redesign is to be judged on the sweep deck at every corner: both flips within the detector_offset row's 20 ps of the lock point, and their difference well under a code's phase (about 2 ps at tt).

## Cost

CPU minutes of each deck as the loop bench prints them (cpu_minutes_*), on one machine with every core busy: before, the clean-clone sign-off run of f8e64ff; after, `signoff sim signoff/oshen_tick.toml loop --corner C` one corner at a time beside that run (ss at 2bfdc25 and ff at cca2037 with the 8-cycle phase-step deck, tt at 70ee220 with 5 cycles after the step).

| Deck | cycles | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| null search (light decks, one at a time) | | 3.37 | 2.71 | 3.61 | 3.16 | 3.54 | 2.63 |
| phase-step deck | 20, now 17 | 10.34 | 5.72 | 10.25 | 9.17 | 11.33 | 9.08 |
| pull deck (100 steps a period) | 45 | 7.29 | 5.00 | 7.14 | 6.19 | 8.05 | 6.13 |
| null deck | 16 | 8.49 | 5.73 | not run | 7.51 | not run | 7.01 |
| bracket deck above | 25 | 11.92 | 8.60 | not run | 9.18 | not run | 11.15 |
| bracket deck below | 25 | 11.72 | 8.60 | not run | 8.87 | not run | 10.93 |
| bench (cpu_minutes) | | 53.21 | 36.43 | 21.03 | 44.15 | 22.95 | 47.03 |

The tt runs before and after met different loads on the machine, so decks are best compared against the pull deck, which did not change: the phase-step deck took 1.42 times the pull deck before and 1.14 after (17 cycles of 20 would give 1.21), the null deck 1.16 and 1.15, the bracket decks 1.61 to 1.64 and 1.72. Every figure of the tt run after equals the one before to the printed digits, the bracket decks' included (the five phases after the step, agreement 18.99 %, pull offset 38.1 ps, lock range 0.369 %, spur -36.0 dBc, power 6.85 mW). The bracket decks at ss and ff add their null deck and two decks, about 25 CPU minutes a corner, and the bench 23 and 24 CPU minutes more at ss and ff. The cuts made:

- The phase-step deck runs 5 cycles after the step in place of 8. The decay fit stops at the first cycle under a tenth of the step, which came by the fourth pulse at every corner, model and transistors alike, so every figure of the comparison stays (agreement 18.99, 6.33 and 12.46 % at tt, ss and ff). It saves 3 of 20 cycles, about 1.5 CPU minutes a corner.
- The bench runs three ngspice processes at most in place of four, with the lower bracket deck after the pull deck. That costs wall time, not CPU time.

What was looked at and not cut:

- The null deck is still settling at its end: at ss its frequency rose by 2.8 ppm (0.1 code) over the last cycle, and over cycles 4 to 8 it read 121 ppm (4.4 codes) below its final figure, with VREG still rising by 20 uV a cycle. A shorter deck would move the bracket decks' codes.
- The phase-step deck's 12 cycles ahead of the step: with no trim the first pulse lands 195 to 343 ps from the lock point, and at ss the ring still moved 0.46 ps in the twelfth cycle. A reference delay per corner that starts the static decks at the lock point (as PHASE_TRIM_PS does for the whole deck) would let the step come after about 8 cycles and would settle the bracket decks before their judged window (doc/failures/bracket-pull-in-judged-ss.md). About 2 CPU minutes a corner, with the agreement moving by the ring's start; not run.
- The pull deck: its offset and lock range rows sit within 5.4 ps and 0.015 % of their limits at ff and the agreement within 1.0 point at tt, and a different pulse pattern moved the offset by up to 17 ps, so no cut was made without runs at every corner.
- The null search (`deck.find_null`) runs its light decks one at a time, 2.6 to 3.6 CPU minutes; its two band ends could run side by side, which saves wall time only.

## Runs

All figures are from the schematic at N = 16.

| Run | Corner | Figures |
|---|---|---|
| `signoff sim benches/long.toml sweep` at 70ee220 | ff | band table's null 8, 360; lock point 49.4 ps after the crossing, slope 0.656, an early decision leaving 2.7 ps more delay; flip -13.2 ps up, -28.2 ps down, hysteresis 15.0 ps; 23.3 CPU minutes |
| `signoff sim benches/long.toml sweep` at 70ee220 | ss | band table's null 31, 722; lock point 9.4 ps after the crossing, slope 0.530, an early decision leaving 2.7 ps less delay; flip +15.1 ps up (late at 22.1, early at 26.8 ps after the crossing), +5.2 ps down (early at 16.9, late at 12.3), hysteresis 9.9 ps; 21.6 CPU minutes |
| `signoff sim benches/long.toml sweep` at 70ee220 | tt | band table's null 16, 458; lock point of the late pulses 15.0 ps after the crossing, slope 0.650, an early decision leaving 2.4 ps less delay; flip +17.4 ps from the lock point on the way up (one early decision out of order in the first swept cycle), +6.2 ps on the way down, hysteresis 11.2 ps; 20.8 CPU minutes with its null search |
| `signoff sim ... loop` at 70ee220, bracket decks at every corner, 5 cycles after the step, beside the clean-clone run of f8e64ff | tt | every figure of f8e64ff's run to the printed digits (agreement 18.99 %, pull offset 38.1 ps, lock range 0.369 %, bracket_ok 1, spur -36.0 dBc, power 6.85 mW); bracket figures in the table above; CPU minutes: search 2.7, step 5.7, pull 5.0, null deck 5.7, bracket decks 8.6 and 8.6, bench 36.4 |
| `signoff sim ... loop` at 2bfdc25 (ss) and cca2037 (ff), bracket decks at every corner, beside the clean-clone run of f8e64ff | ss, ff | agreement 6.33 and 12.46 %, pull offset 29.0 and 14.6 ps, lock range 0.269 and 0.522 %, as in f8e64ff's run; split_bracket 0 at both; spur -35.7 and -36.3 dBc, power 6.69 and 7.52 mW; CPU minutes: search 3.2 and 2.6, step 9.2 and 9.1, pull 6.2 and 6.1, null deck 7.5 and 7.0, bracket decks 9.2, 8.9 and 11.2, 10.9, bench 44.1 and 47.0, about 26 minutes of wall time each |
| `bash .ci/run` in a clean clone of f8e64ff, on a machine with every core busy | tt | bracket decks at 464 and 456 as in the run below (bracket_ok 1, spur -36.0 dBc, power 6.85 mW), pulse phases 26.0 and 10.3 ps after the ring's crossing (read later from its waveforms); CPU minutes: search 3.4, step 10.3, pull 7.3, null deck 8.5, bracket decks 11.9 and 11.7, bench 53.2 |
| same run | ss, ff | agreement 6.33 and 12.46 %; CPU minutes: search 3.6 and 3.5, step 10.2 and 11.3, pull 7.1 and 8.1, bench 21.0 and 23.0 |
| `signoff sim ... loop` at c89b73b's benches (the split_bracket row was added to the configuration after the run started), beside the model bench at tt for its first 16 minutes, on the machine of 277fe59's run | tt | split's transistor half: whole-deck null 459.72, bracket decks at 464 and 456; above, 17 early, 0 late, 0 without a decision; below, 0 early, 17 late, 0 without; every cycle 16 output cycles (bracket_ok 1); spur -37.1 and -36.0 dBc, power 6.85 and 6.85 mW, phase within 3.7 and 4.8 ps, drift -0.56 and -0.07 ps; phase step and pull as in the run of 277fe59 (agreement 18.99 %, pull offset 38.1 ps, lock range 0.369 %); CPU minutes: null search 7.7, step 16.7, pull 13.2, null deck 13.5, bracket decks 17.9 and 17.8; 39.3 minutes of wall time for the bench |
| `bash .ci/run` in a clean clone of 277fe59, pull deck at 100 steps a period, on a machine about three times slower than that of the runs below | tt | whole deck as in the run of 44741d7: locked 0, DAC ended 469 (9.28 codes above the whole-deck null 459.72), drift 0.74 ps, spur -35.9 dBc, power 6.83 mW; agreement 19.0 % (Phase step); 72.9 CPU minutes for the loop deck, 130.7 for the bench; the sign-off run ended at 5428 s for its spec check |
| same run | ss, ff | agreement 6.3 and 12.5 %; 43.9 and 47.0 CPU minutes for the bench |
| `signoff sim ... loop` at 3910f98, the whole deck beside the phase-step comparison (phase-step, pull and null decks in turn in a second ngspice process) | tt | whole deck as in the run of 44741d7 below: locked 0, DAC ended 469 (9.28 codes above the whole-deck null 459.7), drift 0.7 ps, spur -35.9 dBc, power 6.83 mW, initial phase error -169 ps; 26.9 CPU minutes for the loop deck, 5.0 for the null deck, 2.3 for the null search, 44.6 for the bench; agreement 20.5 % (Phase step) |
| `signoff sim ... loop` at 3910f98, phase-step comparison alone | ss, ff | agreement 4.1 and 17.6 %; 12.1 and 12.3 CPU minutes for the bench (Phase step) |
| `signoff sim ... loop` at 6ee3087, the model with the pull of every pulse | ss | agreement 66.3 %, which led to doc/failures/pull-window-low-pulses.md |
| `signoff sim ... loop` with LOOP_CORNERS=none (no whole deck) at 3910f98, with the pull deck at 200 steps a period, a variant not kept | tt | model's first correction 65.3 %, decay constant 0.928 cycles; transistors' phases as at 80 steps to 0.01 ps; agreement 18.3 %; 7.5 CPU minutes for the pull deck |
| `bash .ci/run` in a clean clone of 44741d7, the same logic and deck as f5d3e0d below, ngspice with KLU | tt | every loop figure as in the run of f5d3e0d (DAC ended 469, 9.28 codes above the whole-deck null 459.7; spur -35.9 dBc; power 6.83 mW; initial phase error -169 ps); 26.0 CPU minutes for the loop deck, 5.2 for the null deck, 2.5 for the null search; the whole run 30.8 minutes of wall time and 142.7 CPU minutes |
| `bash .ci/run` in a clean clone of f5d3e0d (the logic's pull-in wait of 12 pulses, a new alignment after a slip in acquisition, the gear on the second held reversal; the deck writes GAIN = 64h, half an LSB a decision), detector on five sixths of stage 1 and one sixth of stage 2, 86 cycles | tt | locked 0: whole-deck null 459.7; DAC 462 down to 457 in acquisition, then up to 474 and back to 469 at the end (9.3 codes above the null), 31 early and 33 late decisions, no slip; counts and a decision in every window cycle, phase within 4.3 ps, drift 0.7 ps, spur -35.9 dBc, power 6.83 mW, initial phase error -169 ps; 51.0 CPU minutes for the loop deck, 10.4 for the null deck, 4.5 for the null search. Every bench of that CI run took about 30 % more CPU time than in earlier runs (pull bench 11.2 against 8.1 at tt), so the loop deck's increase over 38.0 minutes cannot be told apart from the machine's |
| `signoff sim ... loop` at f5d3e0d's logic (as `make loop`, without the phase-step deck), same detector, 86 cycles, beside the clean-clone run above for its last 30 minutes | ss | locked 0: whole-deck null 714.4; DAC 726 down to 711, then up to 728 at the end (13.6 codes above the null), 29 early and 34 late decisions with one sign in the window, no slip; drift -11.2 ps (over 5), phase within 5.7 ps, spur -36.6 dBc, power 6.68 mW, initial phase error -239 ps; 45.9 CPU minutes for the loop deck, 8.8 for the null deck |
| same | ff | locked 0: whole-deck null 367.8; DAC 364 down to 347, then up to 353 at the end (14.8 codes below the null), 45 early and 18 late decisions, no slip; drift -6.4 ps, phase within 7.4 ps, spur -37.6 dBc, power 7.51 mW, initial phase error +340 ps; 52.5 CPU minutes for the loop deck, 9.5 for the null deck |
| `bash .ci/run` in a clean clone of 82e99d3 (DAC bits steered into a dump diode), detector on five sixths of stage 1 and one sixth of stage 2 | tt | locked 0: whole-deck null 459.7; DAC 462 down to 458 in acquisition (1.7 below the null), then up to 464 (4.3 above) in the final gear, 29 early and 39 late decisions, every decision of the last 39 cycles late; 16 output cycles and a decision in every window cycle, phase within 2.4 ps, drift -3.9 ps, spur -36.7 dBc, power 6.83 mW, initial phase error -294 ps; 38.0 CPU minutes for the loop deck, 7.3 for the null deck, 2.9 for the null search (the ss and ff rows above ran on the same machine at the same time) |
| `signoff sim ... loop` at 82e99d3 (as `make loop`, without the phase-step deck) (DAC bits steered into a dump diode), detector on five sixths of stage 1 and one sixth of stage 2, 86 cycles | ss | whole-deck null 714.4; DAC 726 down to 712 in acquisition (2.4 below the null, against 11 below or more before the fix), then up to 715 (0.6 above) with the last 19 decisions late; both signs in the window only because the acquisition's last early decisions fall in it; drift 8.0 ps (over 5), spur -36.3 dBc, power 6.67 mW, initial phase error +376 ps; 37.9 CPU minutes for the loop deck |
| same | ff | whole-deck null 367.8; DAC 364 down to 347, then up to 350 (17.8 below), 54 early and 13 late decisions; drift 5.5 ps, spur -35.1 dBc, power 7.51 mW, initial phase error -276 ps; 44.8 CPU minutes for the loop deck |
| `signoff sim ... loop` on a copy of e17b60c with 0.12 of the detector's input on stage 2 (2.58 um at l=0.3 on stage 1, 0.42 um at l=0.36 on stage 2, dummies to match), 130 cycles (110 at ss and ff), a variant not kept, DAC before its fix | tt | whole-deck null 456.6; DAC 458 down to 443 in acquisition (a major carry at 447 to 448 kicked the phase by 25 ps), then up to 451 (5.6 below) with every decision of the last 60 cycles late; drift -3.9 ps, spur -35.5 dBc, power 6.83 mW; 57.3 CPU minutes for the loop deck |
| same | ss | whole-deck null 710.0; DAC 719 down to 695, then up to 700 (10.0 below), still late at the end; drift 5.1 ps, spur -35.2 dBc, 47.3 CPU minutes |
| same | ff | whole-deck null 367.2; DAC 361 down to 339, then up to 344 and back to 343 (24.2 below), both signs in the window; drift -6.2 ps, spur -33.7 dBc, 55.6 CPU minutes |
| same bench with 0.14 of the input on stage 2 (2.58 and 0.42 um at l=0.3), 130 cycles, DAC before its fix | tt | whole-deck null 460.1; DAC 463 down to 453, then up to 463 (2.9 above), still late at the end; drift -3.2 ps, spur -36.7 dBc, 57.4 CPU minutes |
| `signoff sim ... loop` at 06203a5 (the loop deck of a917ceb), detector on five sixths of stage 1 and one sixth of stage 2, whole deck's null beside it | tt | whole-deck null 459.7 (band table 458, -85 ppm there); DAC 462 down to 457 in acquisition, then up to 463 in the final gear; the first 31 decisions early, the last 37 all late, so the DAC was still stepping up a code every 8 cycles at the end; 16 output cycles and a decision in every window cycle, phase within 1.8 ps, drift -2.4 ps, spur -36.7 dBc, power 6.83 mW, initial phase error -310 ps; 34.2 CPU minutes for the loop deck, 9.4 for the null deck, 3.0 for the null search. The verdict then in force (both signs since the DAC first moved) read locked 1; with both signs required in the window it reads 0 |
| same run | ss | whole-deck null 714.4 (band table 722, +211 ppm there), preset 11.6 codes above it; DAC ended 715 (0.6 codes off), 50 early and 18 late decisions, drift 10.7 ps over the window (over 5), spur -36.3 dBc, power 6.67 mW, initial phase error +367 ps; 33.7 CPU minutes for the loop deck |
| same run | ff | whole-deck null 367.8 (band table 360, -555 ppm there), preset 3.8 codes below it; DAC ended 349, 18.8 codes below, 56 early and 11 late decisions, drift 16.5 ps, spur -35.1 dBc, power 7.51 mW, initial phase error -342 ps; 38.4 CPU minutes for the loop deck |
| same bench, 104 cycles, share of stage 2 raised to 0.25 (2.25 and 0.75 um, dummies to match), a variant not kept | tt, ff | tt: null 460.9, DAC up to 480 in acquisition and back down to 474 (13.1 codes above), decisions late then early; ff: null 369.6, DAC ended 363 (6.6 below), both signs, drift -6.2 ps, spur -41.2 dBc |
| same bench, 86 cycles, share of stage 2 lowered to 0.14 (2.58 and 0.42 um), a variant not kept | tt | null 460.1, DAC 463 down to 453, then up to 457 (3.1 below) with every decision of the last 27 cycles late, drift -3.0 ps, spur -36.2 dBc, 30.1 CPU minutes for the loop deck |
| `bash .ci/run` in a clean clone of 3c2cfab, loop bench, detector on five sixths of stage 1 and one sixth of stage 2 | tt | locked 0: DAC 462 down to 457, then up to 463 in the final gear against the null 458 (one code outside 4), 31 early and 37 late decisions, 16 output cycles and a decision in every window cycle, phase within 1.8 ps, drift -2.4 ps, spur -36.7 dBc, power 6.83 mW, initial phase error -580 ps, 47.6 CPU minutes for the deck |
| `make bracket`, detector on five sixths of stage 1 and one sixth of stage 2 | tt | null 458; 4 LSB above, 8 early and 0 late; 4 LSB below, 0 early and 8 late (towards_null 1); 21.2 CPU minutes for both decks and the null search |
| `make bracket`, same detector | ss, ff | nulls 722 and 360; every decision early 4 LSB above and 4 LSB below the null at both corners (towards_null 0); 18.7 and 22.0 CPU minutes |
| loop bench, detector on stage 1 alone (`signoff sim`, divider before its last window change) | tt | locked 0: every decision early, DAC 409 to 385 against the null 405, drift 18.7 ps, spur -35.2 dBc, power 6.81 mW, initial phase error 33 ps, 46.5 CPU minutes for 86 cycles |
| phase-step deck, same run | tt | ring phase 10.8, 71.1, 97.1, 105.9, 108.6 ps in the five cycles after a 100 ps step, taken against the mean of four cycles before it that had not settled; the bench now takes the last cycle before the step |
| `make loop`, detector on stage 1 alone | ss, ff | both decks found their operating points (ff after gmin and source stepping, with no error) and were stopped after about 16 CPU minutes to free the machine; no loop figures |
| `make ripple`, detector on stage 1 alone | tt, ss, ff | 34.7, 32.6 and 33.4 ps peak to peak (limit 35, stretch 20) |
| `make restart`, detector on stage 1 alone | tt | 30 reference edges reached the logic while CTRL[1] was 0, ldo_en low through the whole off time, VREG fell to 1.22 V and the ring stopped, VREG back at 1.497 V and 16 ring cycles in the last reference cycle after CTRL = 3; VREGC never below 1.495 V; 48.3 CPU minutes |
| `make divider`, pulse_gen's own strobe, detector on stage 1 alone | tt | 7 align requests from 0.3 to 3 ns after the reference edge, each one restart, landing spread 11.6 ps (same ring edge), window margin 480 ps, capture margin 343 ps, strobe 467 ps ahead of the counted clk edge, 14.1 CPU minutes |
