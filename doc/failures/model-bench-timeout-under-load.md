# Model bench past its time-out in a loaded sign-off run

The clean-clone sign-off run of f8e64ff ended SIGNOFF FAIL. Its model bench at tt and ss had not finished after 60 minutes, so lock_time, lock_flag_time, jitter and tracking_bandwidth had no value at those corners, and the fault check then found lock_flag_time failing without the fault and refused the model's circuit fault. The bench at ff finished (15.8 CPU minutes) with every figure of the runs before.

The machine carried a load of about 23 on 8 cores during that run, because other model and loop benches ran beside the sign-off run. The model bench starts its ngspice runs at niceness 5. At tt its eight search and settle batches took 19 minutes of wall time, and its pull deck, started at 19 minutes, had not finished 41 minutes later. The same bench alone at niceness 5 beside that sign-off run took 7 to 10 minutes of wall time and 11 to 15 CPU minutes.

The bench now costs about 1 to 1.5 CPU minutes a corner less (doc/failures/ci-cpu-budget.md, Fourth pass), which does not remove the hazard. Niceness 5 trades the model bench's wall time for the loop and ripple decks', and under a load well above the core count it can push the model bench past its time-out, as it did for the ring bench at e53add9. A sign-off run on an unloaded machine has not been repeated here. The choice between niceness 0 for the model bench and a longer time-out is open.
