# Equal-gain sweep stalled at ff with low-threshold loads

With the low-threshold loads in the cell, the cell bench's equal-gain deck (a DC sweep of vbp from 0 to 1.3 V under a 2 mV differential step) took about 6 CPU minutes at ff and, for one load of 0.45 um a unit, stopped with "Timestep too small; vdiff = -0.001: vbp = 0.986: trouble with node vbn" (`signoff sim` of a private copy of the cell bench at ff). Above about 0.9 V the loads are off at -40 C, the outputs collapse onto the pair and the tail, and the sweep has to find an operating point there at every step.

The equal-gain point always lies a few tens of mV above the shorted cell's own equal-swing vbp, so the sweep now starts 0.2 V below that point and spans 0.5 V. The deck then takes seconds at ff and finds the same point at tt (0.5660 V before and after at d61f1a1).
