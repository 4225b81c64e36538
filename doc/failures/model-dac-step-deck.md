# DAC step deck: timestep too small at the stop time, and a step across a segment

The model bench's DAC step deck (free-running ring with its ldo, bias and DAC, the code bits through kit inverters from PWL sources) first ran with `tran 20p 200n 0 20p`. ngspice stopped with "Timestep too small; time = 2e-07" at exactly the stop time, on the branch of one of the bits' sources. A stop time off the step grid failed the same way at its own stop time, and so did a run to 160 ns. The same deck to 60 ns, and to 200 ns with a largest step of 19 ps, ran. The deck now keeps its largest step just under the print step.

The first steps went from 32 codes below N = 16's settle point to 32 above, across a boundary of the DAC's 64-code segments. At tt and ss the ring then moved in two parts, about a third within a few ns and the rest with a time constant near 60 ns, and a step from 388 to 516 (every bit switching) dipped the ring's frequency by 1 % for about 2 ns. A single pole fitted to those steps gave 34 ns at tt and 14 ns at ss. A step across the six LSB bits of one segment shows one pole (54 ns at tt, 58 ns at ss, 49 ns at ff) after a delay of 3 to 7 ns, with at most 4 % of the change at once, which is what the tracking loop's small steps see. The deck now steps across the segment that holds the settle point. The faster part at a segment boundary is not in the model.

The ring also drifts up by about 0.15 % over the first 60 ns of the deck as its bias settles, so the step comes at 70 ns and the fit starts at 55 ns.
