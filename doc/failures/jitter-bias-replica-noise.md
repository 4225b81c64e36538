# Integrated jitter: the bias replica's noise on vbp

The first jitter estimate (model bench at 2ec4894, schematic, N = 16) gave 25.2, 22.2 and 30.0 ps rms from 10 kHz to 25 MHz at tt, ss and ff, against 8 ps. The bias alone gave 24.4, 21.3 and 29.4 ps. Every other source together gave 6.2 to 6.6 ps, near the plan's total of 4.5 ps.

## Cause

The ring's timing rate moves by about 10 per volt of vbp (the frozen points' transfer, -10.0 /V at tt, and two transients, -10.3 /V), because vbp sets the loads' resistance and so the swing and the delay. The replica loop that drives vbp has the quarter-size half-cell, its swing reference and a small input pair inside it, and their noise appears on vbp with the loop's gain up to its bandwidth of several MHz. The largest contributors at 10 kHz are xmsw (swing reference sink), xmq3 and xmq12 (replica tails, w=0.5 l=1), xmq2 (replica load, l=0.15) and the amplifier's pair xmla1 and xmla2 (w=2 l=0.5). Injection locking removes phase noise but not a frequency error, which it turns into a phase offset of T_ref / beta times the error, so the bias's frequency noise reaches the output flat from 10 kHz to 25 MHz. The tracking loop, at 40 to 70 kHz with this much noise at the detector, removes little of it.

The plan's budget took 1.5 ps for bias, DAC and regulator together and had no line for the replica's own noise.

## Fix (not made here)

- Low-pass vbp between the replica and the ring: a kit poly resistor and a MIM capacitor to VREG, with a corner near 2 MHz so that a band change still settles within about four reference cycles. At tt this would remove most of the bias's 16 ps above 5 MHz and part of its 13 ps from 1 to 5 MHz.
- Lower the replica's flicker at its source: full-size replica tails and swing reference with longer channels, and a larger input pair, at some power (the replica today carries about a quarter of a cell's current).
- The low-frequency part (6 ps from 10 to 100 kHz) needs the second fix or a tracking loop that keeps its 300 kHz at the real timing noise.

Attempt 1 is the design as built, above. No circuit change was tried yet, so the row stays on the pending list with these figures.
