# Settled-cycle search past the end of a run

A trial with a slower DAC path (a low-pass between the bias replica and the ring's vbp) stopped the model bench's lock rows with an IndexError. The settled-cycle search in `model/lock.py` returns the cycle after the last pulse that lies outside the phase band (10 ps from the mean of the last 64 cycles). When the run's last pulse itself lay outside, that cycle was one past the end of the run, and reading its time failed.

A run whose phase has not stayed in the band through its last 64 cycles, the window that gives the final phase, has not settled. The search now returns no settling for it, so the run prints the no-lock value (999 us) for lock_time and the row fails. The lock times of the committed plant files at the three corners are unchanged by the rule (`make model-lock`). The tests cover a run whose last pulse is outside, a pulse outside anywhere in the final window, the last pulse ahead of the window, and a closed loop whose drift grows after the flag.
