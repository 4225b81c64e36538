# The pull deck's last pulses come without a decision

The pull deck (`benches/pull.py`) ends with two pulses whose window is low, so that the bench can check that early holds and valid falls. With the window low the detector's tail stays off, and its input pairs on stages 1 and 2 no longer kick the ring back at the strobe. Those two pulses pull up to 23 ps less than a pulse at the same phase with the window open. Loop bench runs of 3910f98 and 6ee3087 (`signoff sim signoff/oshen_tick.toml loop`, schematic, pull deck at 80 steps a period):

| Corner | window low | window open, nearest phase |
|---|---|---|
| tt | 22.0 ps from the ring's crossing, shift -8.1 ps | 14.9 ps, +6.7 ps |
| ss | 29.4 ps, -4.7 ps | 29.8 ps, +13.4 ps |
| ff | 46.1 ps, -11.1 ps | 40.7 ps, +9.9 ps |

Both pulses fall within a tenth of a period of the lock point, where the local fit takes its slope and its zero. Fitted to every pulse, beta read 0.459, 0.373 and 0.476 at tt, ss and ff, and from the pulses with the window open 0.656, 0.529 and 0.695. The lock point moved from 16.1 to 4.7 ps at tt, from 8.9 to 4.4 ps at ss and from 30.0 to 28.1 ps at ff. The first comparison of the sampled model with the phase-step deck, which took the curve of every pulse, read 66 % at ss, where the model's remaining error fell by 0.64 a cycle and the transistors' by 0.48.

Fix: the loop bench gives the model the pull of the pulses with the window open (`deciding_pull`), because every pulse of the phase-step deck and of a locked loop comes with the window open. It prints beta both ways (then pull_beta and pull_beta_every_pulse; since the loop bench took over the pull bench's figures, pull_beta_window_open and pull_beta) and the agreement that the curve of every pulse would give (agreement_every_pulse_pct).

The pull bench and the model bench still fit every pulse, so pull.beta, the lock point from which pull.offset_ps is read (now printed by the loop bench as loop.pull_beta and loop.pull_offset_ps, from the same deck and fit), and the model bench's curve (lock sweep, tracking bandwidth) carry the same error. The detector's offset is read from the lock point, and the window-open lock point lies 11.4, 4.5 and 1.9 ps earlier at tt, ss and ff in these runs, so the offset from the lock point that a locked loop sees is larger than pull.offset_ps by about as much.
