# DAC step inside the ring's start-up drift

The model bench's DAC step deck stepped the code at a fixed 70 ns and fitted the ring's frequency from 55 ns. A plain run of the same deck at tt (ring bench at b2d03a3, band 16, code 192, schematic) shows that the ring's frequency still moves after 70 ns. Taken over reference cycles from the first crossing, it rose by 0.049, 0.020, 0.0086, 0.0033, 0.0020, 0.0009 and 0.0005 % from one cycle to the next, so the drift ends near 160 ns, and vbp still creeps by about 0.03 mV a cycle there. From 70 ns to the end of the drift the ring moved by another 0.015 %, about 5 % of a 63-code step at that band, and most of it in the first cycles after the step, where the fit reads the delay and the first share. A bias whose vbp settles more slowly (a larger replica, a filter on vbp) makes the drift longer, and a fixed step time would then fit the drift as the DAC's response.

## Fix

The DAC path deck now lives in the ring bench (`ring.dac_path`), and the model bench calls the same code. The code steps at 200 ns, and the waveform ahead of the step must show the drift ended there: the frequency, taken over reference cycles, moves by less than 0.005 % from one cycle to the next over 3 cycles in a row. Where it does not, a plain run of 600 ns finds the first time that holds, and the step runs again from there. A ring that is still drifting at 600 ns fails the bench. The fit takes its level from the 3 cycles ahead of the step.

A first trial with a bound of 0.002 % over 4 cycles and a plain run ahead of every step did not find the end within 200 ns at tt, and its 600 ns plain run cost 1.67 CPU minutes on top of the step run's 1.26. To pay for the deck, the ring bench measures its band table and settle runs over 8 cycles after 6 in place of 10, which moved range_low, range_high and band_overlap at tt by 0.006 MHz, 0.05 MHz and 0.0009 points. With both, the ring bench cost 1.2 to 1.9 CPU minutes a corner more than before the deck (`signoff sim` at c5e51ba against 2d3290f and ba7930a).

The deck ends with a band step 8 cycles after the code step, for vbp's settling. The first fit at tt kept the ring period that straddles the band step, whose frequency the bits' switching had pushed 0.5 % up, and it read a 4.1-cycle time constant with 329 kHz rms left over. The fit now keeps only periods that end before the band step, which gives 3.0 cycles and 62 kHz on the same waveform.
