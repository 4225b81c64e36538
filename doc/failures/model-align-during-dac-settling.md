# Alignment on the 8th pulse lands while the DAC still settles

In the sampled loop model (tt plant of the model bench, schematic, ACQ 9 and a pull-in wait of 12) 3 of the lock sweep's 160 starts at tt raised the lock flag only after about 19 us, and every acquisition step and pull-in wait that the sizing script tried left such starts. In each of them the acquisition watchdog had re-aligned the divider after 200 counts without a decision.

The fine search counts at DAC code 1023 last, and the sequencer enters TRACK with the searched code on the next edge, so the DAC steps down by 365 to 866 codes as injection starts. The DAC's filter brings the ring to its new frequency with a time constant of 2.5 to 2.9 reference cycles (the model bench's step deck), so for the first 5 to 10 pulses the ring is several lock ranges off and slips. The 8th pulse, which launches the divider's restart, can fall while it still slips. The ring then locks one or more periods away from the edge the divider counts, the window misses the strobe in every cycle, and nothing happens until the watchdog re-aligns at its 200th count.

Moving the alignment to the 12th pulse, tried on the twin only by changing its module constant in the sizing script, removed these starts at tt (worst flag 18.9 to 15.1 us at ACQ 9, a wait of 12 and the fine search's settle of 12). The alignment pulse is a fixed value of the RTL, so the fix belongs to the logic: align on a later pulse, or hold the searched code for a few cycles before injection starts.
