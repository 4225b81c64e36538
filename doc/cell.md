# Delay cell

The delay cell (`circuits/delay_cell.spice`) is an NMOS differential pair (w=24 l=0.3) whose drains carry the outputs, a generic_po resistor R in series between each drain and its load, and a PMOS triode load from VREG on the far side of R. R splits the pair and next-stage capacitance from the load capacitance and places a zero near the first pole ("A High Frequency Ring-VCO with Wide Tuning Range", G. Zare Fatin and R. Farrell, Section II). Four MIM capacitors, one on each output and one on each load node, set the frequency range. The tail is a base of 16 units, five binary band tails of 1 to 16 units switched by b0 to b4, and a fine tail of 2 units that tail_dac drives through vfine. One unit is about 9.2 uA at tt.

## Load

The load is a low-threshold PMOS (pfet_01v8_lvt, l=0.35) cut into segments that follow the tails: 0.4 um of width for each tail unit, a base segment of 16 units that is always on, and five band segments of 1 to 16 units. A band segment's gate is switched between vbp and VREG by a small NMOS and PMOS pair driven by the same band bit as its tail, so no switch sits in the signal path. b0's segment is at the kit's least width (0.42 um), 5 % above its unit (doc/failures/cell-lvt-least-width.md).

The load's current per unit of width then changes only with the fine tail and with R times the tail current. At the replica's operating point vbp runs from 0.556 V at band 0 and code 0 to 0.489 V at band 31 and code 1023 at tt, 0.602 to 0.531 V at ss and 0.544 to 0.477 V at ff. A single low-threshold device cannot hold its overdrive over the bands, because the top band needs about 1.5 times the mid band's conductance, so the segments take the band out of the load's bias. The unit width of 0.4 um was chosen at the 0.4 V static drop that the cell bench used before, and has not been chosen again at the replica's point (doc/failures/cell-equal-swing-corners.md lists the loads that were tried).

With the pair steered as in the replica, the low-side load carries 0.45 V against a vdsat of 0.51 V at tt (0.48 against 0.58 V at ss, 0.42 against 0.47 V at ff), so the replica's drop takes it close to the edge of triode.

## Bias in the cell bench

The cell bench biases the cell as the ring does. ring_bias and tail_dac are placed from their own netlists on a 1.5 V VREG source, and the cells take vbp, vbn and vfine from them with nothing in between. Four cells hang on the bias lines, with ring_core's injection tail gate and its 20 fF wires, as in the ring. The band and DAC code follow the measurement:

| Measurement | Band | DAC code |
|---|---|---|
| bandwidths, gains, small-signal model, bandwidth's rate per volt | 16 | 512 |
| room for R, tail margin, vbp at the top band | 31 | 1023 |
| vbp at the bottom band | 0 | 0 |

The input common mode is the cell's own balanced output common mode at band 16 and code 512, as the next stage sees it in the ring. Steered decks put one input at VREG and the other at ground, as in the replica. The shorted cell at equal swing takes vbp from a replica made of shorted cells, so it holds the same drop. Two measurements move vbp with a source, while vbn and vfine stay those of the bias blocks: the equal-gain search holds the shorted cells' vbp, and the rate per volt puts 10 mV in series either side of the replica's vbp.

Band 31 at code 1023 is where the ring carries the most tail current and where ring.fmax_mhz is read, so the room for R is taken there rather than at mid code.

| Bias at band 16, code 512 | tt | ss | ff |
|---|---|---|---|
| vbp, V | 0.526 | 0.572 | 0.514 |
| vbn, V | 0.790 | 0.764 | 0.808 |
| vfine, V | 0.729 | 0.695 | 0.754 |
| replica's drop VREG - vsw, V | 0.596 | 0.647 | 0.571 |
| steered cell's drop, V | 0.597 | 0.647 | 0.573 |
| output (and input) common mode, V | 1.270 | 1.250 | 1.279 |
| tail current, uA | 330 | 275 | 401 |

## Series resistor

model/cell.py picks R as the largest value whose zero lies between the first pole and the second pole divided by 1.1, capped by the room at the top band (doc/failures/cell-r-rule.md). The room is the replica's drop, VREG - vsw, less the drop of the shorted load with vbp at ring_bias's 0.2 V floor, over the tail current, all at band 31 and code 1023. The cap decides at every corner: 824, 1088 and 653 ohm at tt, ss and ff (generic_po lengths of 16.13, 16.47 and 15.88 um), with ff the least.

The cell does not carry that choice. R stays at generic_po w=1 l=8.8, which gives 449, 581 and 362 ohm at tt, ss and ff. With l=15.8 the ring's band 0 at ff rose to 608.2 MHz, over range_low's 600 MHz, and the DAC's path through vbp at ss slowed from 4.3 to 17.5 reference cycles (doc/failures/cell-r-running-point-range.md). With l=8.8 the replica holds vbp at the top band at least 0.27 V above the floor at every corner.

## Figures

Cell bench at 406a67a (`make cell CORNER=C`, that is `signoff sim signoff/oshen_tick.toml cell --corner C`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| cell.bw_ratio, equal gain (at least 1.1) | 1.124 | 1.133 | 1.117 |
| cell.bw_ratio_equal_swing | 0.965 | 0.970 | 0.960 |
| gain with R, dB | 10.90 | 10.52 | 11.32 |
| gain without R at equal swing, dB | 9.58 | 9.16 | 10.03 |
| bandwidth with R, GHz | 0.617 | 0.452 | 0.813 |
| bandwidth without R at equal gain, GHz | 0.549 | 0.399 | 0.728 |
| bandwidth without R at equal swing, GHz | 0.639 | 0.466 | 0.847 |
| first pole, second pole, zero, GHz | 0.655, 10.23, 8.02 | 0.476, 7.22, 5.55 | 0.871, 13.92, 11.11 |
| vbp without R at equal swing, V | 0.568 | 0.616 | 0.556 |
| low-side load vds and vdsat, steered, V | 0.446, 0.511 | 0.484, 0.575 | 0.425, 0.474 |
| vbp at band 31 code 1023 and at band 0 code 0, V | 0.489, 0.555 | 0.531, 0.602 | 0.477, 0.544 |
| base tail vds less vdsat at band 31 code 1023, balanced inputs, V | 0.220 | 0.196 | 0.232 |
| bandwidth's rate per volt of vbp, /V | -2.96 | -2.71 | -3.10 |
| R in the cell, room for R and the model's choice, ohm | 449, 824, 824 | 581, 1089, 1088 | 362, 653, 653 |
| CPU minutes of the bench (its cpu_minutes figure) | 1.02 | 0.67 | 1.05 |

The poles and zero come from the small-signal model that the bench fits at the bandwidth with R: r_on, r_op, C_N and C_P of 30.3 kOhm, 1152 ohm, 125.2 fF and 61.4 fF at tt. The zero sits near the second pole rather than near the first. On the same elements the model's equal-gain ratio is 1.16 to 1.18, against the bench's 1.12 to 1.13.

The bench takes 1.05 CPU minutes at tt (user and system time of `make cell CORNER=tt`), against 1.15 before it took its bias from the bias blocks (18a0e8f). The equal-gain search takes about 51 of the bench's 63 seconds at ff, because each of its 252 points solves the bias blocks as well. Its sweep now runs from 50 mV below the equal-swing vbp to 200 mV above, where the equal-gain point lies 31 to 37 mV above; the wider sweep gave the same figures at twice the cost.

## Ring bench

The circuits are those of the clean-clone sign-off run of 7bf5ff4 (`bash .ci/run`, schematic), whose ring bench gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| ring.fmin_mhz, band 0 at code 0 (at most 600) | 436.8 | 309.9 | 592.2 |
| ring.fmax_mhz, band 31 at code 1023 (at least 800) | 1148.1 | 828.7 | 1543.6 |
| ring.overlap_pct (at least 0.5) | 1.50 | 1.48 | 1.53 |
| band and code where N = 16 settles | 14, 775 | 30, 412 | 5, 738 |
| ring core current near 800 MHz, mA | 1.49 | 1.76 | 1.37 |
| DAC LSB, codes 512 to 528, % | 0.0088 | 0.0089 | 0.0087 |
| DAC step at fixed vbp and through vbp, % a code | 0.0003, 0.0048 | 0.0001, 0.0032 | -0.0006, 0.0065 |
| DAC path: delay, time constant (cycles), wrong-way share | 0.59, 2.90, 0 | 0.81, 4.28, 0 | 0.48, 2.50, 0 |
| CPU minutes of the bench | 13.7 | 14.0 | 15.1 |

The range keeps 3.6 % of margin at ss's top and 1.3 % at ff's bottom. The DAC has almost no step at fixed vbp, so it tunes through vbp alone, without a wrong-way share. In the clean-clone run of 18a0e8f, on the same circuits, the running ring sat at vbp 0.47 to 0.60 V with 0.39 to 0.54 V of swing on o1p at the band ends (design review, row 48), which the cell bench's vbp of 0.48 to 0.60 V now matches.

## Equal swing

At the replica's operating point the equal-swing ratio is below 1 at every corner, and R gives 1.30 to 1.36 dB of gain rather than bandwidth. The steered cell drops 0.57 to 0.65 V, and the shorted load that must take all of it has less small-signal resistance for the same swing than the load beside R (doc/failures/cell-equal-swing-running-point.md). The bench's earlier figures came from a 0.4 V static drop that the ring never runs at (doc/failures/cell-bench-static-drop.md).

## Room for the layout

The MIM capacitors are about 40 % of the capacitance that sets the ring's frequency: at ff the bench reads C_N = 121.5 fF and C_P = 55.4 fF at the bandwidth, of which the two 4.2 um capacitors give about 72 fF. An extracted ring that runs at a share k of its schematic has about C / k on these nodes, so removing the capacitors entirely brings it back to the schematic's range for k down to about 0.71. At k = 0.8 the capacitors shrink to about 40 % of their value (about 2.6 um a side). For an extracted ring slower than 0.71 of its schematic, the tail units must grow as well, which raises the power. An extracted ring slows both ends of the range alike, so the capacitors are re-centred on the extracted core at ss's top band and then checked at ff's bottom. A slower ring at ff would also leave room for more R.

## Not run

- The ring bench was not run again with R at l=8.8, because the ring's circuits are those of 7bf5ff4.
- The ring's vbp at ss with l=15.8 was not read, because the run folder had been replaced.
- The d2s and detector tails on vbn are left out of the cell bench; they load vbn with gates only.
- The series R of res_high_po (doc/failures/cell-equal-swing-corners.md) was not tried.
