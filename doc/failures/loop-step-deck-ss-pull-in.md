# Loop bench: the phase-step deck at ss stepped while the ring still pulled in

The clean-clone sign-off run of 7bf5ff4 (`bash .ci/run`, schematic), the first with the segmented loads and the bias of doc/bias.md, read loop.agreement_pct at 14.7 % at tt and 40.9 % at ss, against 20 % (6.3 % at ss in the run of e2adf19). The first corrections agreed (36.4 % of the step on transistors, 39.0 % in the model); the decay constants did not (1.32 cycles on transistors over 3 cycles, 1.86 in the model over 4).

## Cause

The ring had not settled when the step came. Over the 8 cycles before it the ring's phase read -223, -184, -151, -107, -68, -37, -14.5 and 0 ps against the last of them (step_settle_ps 14.5, against 0.05 at tt), so it was still pulling in at 30 to 40 ps a cycle, the pull's delay side topping out at -64 ps at ss. After the step that motion went on: the ring's phase passed the step (99.5 and then 107.9 ps at the fourth and fifth pulses), the remaining error fell below a tenth of the step a cycle early, and the geometric fit read a decay that the pull alone does not have. The model starts from its lock point and sees only the step.

With the older loads the untrimmed start at ss left the ring moving 0.46 ps in the twelfth cycle. The new cell and bias move the ring's start-up phase against the reference, and the pull at ss is weaker (beta 0.34 from every pulse).

## Fix

The phase-step deck at ss settles 20 reference cycles ahead of its step in place of 12 (`STEP_AT_CYCLES_BY_CORNER` in benches/loop.py); tt and ff keep 12. From the last cycles of the run above the error left a pulse is about 0.66 of itself, so 8 more cycles bring the motion before the step under 1 ps. The deck costs about 8/17 more at ss, about 5 CPU minutes. A reference delay per corner that starts the static decks at the lock point, as PHASE_TRIM_PS does for the whole deck, would cost nothing, but needs a run at every corner to set it, and was not made.

The static decks now start in lock by a reference delay per corner (doc/loop.md, Static decks started in lock), so the phase-step deck takes 14 cycles ahead of its step at every corner, 6 fewer than before at ss. The two extra cycles at tt and ff let the ring settle from the window's first opening at cycle 7, which at ss still moved it 1.0 ps in the 12th cycle.
