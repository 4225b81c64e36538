# Loop bench: the bracket decks at ff found no operating point

In the clean-clone sign-off run of 7bf5ff4 (`bash .ci/run`), the first with the segmented loads and the bias of doc/bias.md, both bracket decks at ff (static codes 258 and 250, injection on) ran for over 80 minutes without finishing. Their logs stop at "Transient op started": dynamic gmin stepping, true gmin stepping and source stepping had all failed on the operating point, and ngspice fell back to a transient search that did not end. The step, pull and null decks at ff, and every deck at tt and ss, found their operating points.

## Cause

A copy of the deck at code 258, run with the sign-off run's start-up file and only the first 50 ps of its transient, failed in the same way. The operating point is fragile rather than absent: the same deck at code 243 converged with true gmin stepping, code 258 with injection off converged by source stepping, and a plain `op` without the deck's initial conditions on o1p, o1n and ldo_en converged (vbp 0.531 V, vbn 0.808 V). A `.nodeset` of every node from that `op`, or 40 gmin and source steps, did not help.

## Fix

Every deck of the loop bench (`full_deck` in benches/loop.py) sets `rshunt=1e12`, a 1 TOhm resistor from every node to ground, 1.5 pA at 1.5 V. With it the same copy converged at once by dynamic gmin stepping, to the same vbp to the eighth digit. The shunt also reaches the tt and ss decks, whose figures it can move only by what 1.5 pA on a node moves; the clean-clone run after the change gives them again.
