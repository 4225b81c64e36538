# Integrated jitter: the bias replica's noise on vbp

The first jitter estimate (model bench at 2ec4894, schematic, N = 16) gave 25.2, 22.2 and 30.0 ps rms from 10 kHz to 25 MHz at tt, ss and ff, against 8 ps. The bias alone gave 24.4, 21.3 and 29.4 ps. Every other source together gave 6.2 to 6.6 ps, near the plan's total of 4.5 ps.

## Cause

The ring's timing rate moved by about 10 per volt of vbp (the frozen points' transfer, -10.0 /V at tt, and two transients, -10.3 /V), because vbp sets the loads' resistance and so the swing and the delay. The replica loop that drove vbp had the quarter-size half-cell, its swing reference and a small input pair inside it, and their noise appeared on vbp with the loop's gain up to its bandwidth of several MHz. The largest contributors at 10 kHz were xmsw (swing reference sink), xmq3 and xmq12 (replica tails, w=0.5 l=1), xmq2 (replica load, l=0.15) and the amplifier's pair xmla1 and xmla2 (w=2 l=0.5). Injection locking removes phase noise but not a frequency error, which it turns into a phase offset of T_ref / beta times the error, so the bias's frequency noise reaches the output flat from 10 kHz to 25 MHz. The tracking loop, at 40 to 70 kHz with this much noise at the detector, removed little of it.

Split by the ring input they arrive through (model bench at 2d3290f, ba7930a and 3c37d71 for tt, ss and ff), the bias's noise came mostly through vbp (28.6 to 30.0 ps alone) and vbn (3.7 to 12.4 ps), which partly cancelled to the bias's 20.8 to 28.3 ps. vbn's share was 2.5 to 8 times its budget line of 1.5 ps. The free-running ring's L(1 MHz) was -74.3 to -76.9 dBc/Hz and its figure of merit 128.5 to 130.4 dB, almost all of it set by the bias.

The plan's budget took 1.5 ps for bias, DAC and regulator together and had no line for the replica's own noise.

## Fix

A low-pass on vbp between the replica and the ring was tried first and dropped. It cut the bias's line by little, delayed the DAC's path through vbp and left the model unlocked in some starts (design review, row 42).

The noise was then cut at its sources at 0699626: a full-size replica of two delay cells, the swing reference's sink at 32 tail units, vbn's generator at four times the current on 40 pF and a quieter load amplifier (doc/failures/bias-swing-reference-filter.md, doc/failures/bias-vbn-hard-filter.md). On the cell of that time the model bench at tt (N = 16, schematic) read, against the clean-clone sign-off run of e2adf19:

| Source, tt | e2adf19 | 0699626 (`make model CORNER=tt`) |
|---|---|---|
| bias's frequency noise, 300 kHz to 5 MHz (ppm rms) | 582 | 190 |
| bias (jitter_bias_ps) | 23.41 | 7.83 |
| swing reference sink (xmsw) | 13.4 | 4.0 |
| replica tails (xmq3, xmq12, then xm5, xm14 in each of two cells) | 10.4, 9.0 | 2.7, 2.4 in each cell |
| replica load (xmq2, then xm3 in each cell) | 6.9 | 1.7 in each cell |
| amplifier pair (xmla1, xmla2) | 4.8 each | 1.3 each |
| vbn's diode (xmn0) | 3.4 | 1.5 |

The device figures (ps) pass each device's spectrum through the bias line's own transfer in the same run, and in quadrature they come within 3 % of the bias line. The amplifier's mirrors fell below the pair. By decade from 10 kHz to 25 MHz the bias's jitter fell from 5.1, 11.2, 16.1 and 11.6 ps to 0.8, 3.7, 5.8 and 3.6 ps. At ss and ff the bias's line fell from 20.73 and 28.29 ps to 6.92 and 8.91 ps (`make model CORNER=C` at 0699626), and the total from 24.25, 21.9 and 28.9 ps at tt, ss and ff to 9.96, 10.07 and 10.47 ps, so the row was still missed by the bias alone. The replica's two cells (about 5.5 ps at tt) then gave more than the ring's own devices (4.7 ps).

The next step was the ring's sensitivity. The delay cell's segmented low-threshold loads (doc/cell.md) cut the ring's rate per volt of vbp from -9.65 to -1.82 /V at tt (model bench, e2adf19 and 590f3b0), and vbp's capacitor went back to 11 pF with them (doc/failures/bias-dac-path-segmented-load.md). doc/bias.md describes that design, and doc/model.md gives its jitter. The row's later attempt at ss is in doc/failures/jitter-ss-regulator-pair.md.
