# Bias bench: the step deck did not finish at ff

`make bias CORNER=ff` at a08aad5 (the circuits of 0699626) ran the step deck for 10 CPU minutes without finishing, where it takes 3.6 at tt and about 3 at ss, and it was stopped by hand, so the bench printed no figure at ff.

## Cause

Not found. The deck holds the ring's outputs at 1.3 V, which at ff and -40 C may sit far from where the cells' tails and loads want them, and the kit inverters' switching with 30 ps edges and a 0.5 ns largest step may force the solver into very small steps.

## Fix (not made)

The step deck needs a step count or time-out of its own, so that it fails with a clear message rather than holding the bench, and the held level needs checking at ff, for example from the ring's mean output level at each corner.

On the segmented loads the deck finished at ff (`make bias CORNER=ff PARTS=swing,steps` at 454eb9f), but the swing and step parts took 15.4 CPU minutes there against 6.8 at ss. The time-out was not added.
