# Delay cell

The delay cell (`circuits/delay_cell.spice`) is an NMOS differential pair (w=24 l=0.3) whose drains carry the outputs, a generic_po resistor R in series between each drain and its load, and a PMOS triode load from VREG on the far side of R. R splits the pair and next-stage capacitance from the load capacitance and places a zero near the first pole ("A High Frequency Ring-VCO with Wide Tuning Range", G. Zare Fatin and R. Farrell, Section II). Four MIM capacitors, one on each output and one on each load node, set the frequency range. The tail is a base of 16 units, five binary band tails of 1 to 16 units switched by b0 to b4, and a fine tail of 2 units that tail_dac drives through vfine. One unit is about 9.2 uA at tt.

## Load

The load is a low-threshold PMOS (pfet_01v8_lvt, l=0.35) cut into segments that follow the tails: 0.4 um of width for each tail unit, a base segment of 16 units that is always on, and five band segments of 1 to 16 units. A band segment's gate is switched between vbp and VREG by a small NMOS and PMOS pair driven by the same band bit as its tail, so no switch sits in the signal path. b0's segment is at the kit's least width (0.42 um), 5 % above its unit (doc/failures/cell-lvt-least-width.md).

The load's current per unit of width then changes only with the fine tail and with R times the tail current, so the cell bench finds vbp between 0.20 and 0.52 V at every band, code and corner, where the older loads ran the ring's vbp from 0.3 to 0.75 V. At that vbp the load has about 0.8 V of gate overdrive against about 0.58 V of vdsat on the low side, and it stays in triode over the 0.4 V swing. The gain that R adds at equal swing falls from 1.24 dB at tt to 0.6 to 0.8 dB over the corners, so equal swing comes closer to equal gain.

We chose the load on measured figures. Private copies of the cell bench (`signoff sim` of a configuration in the run folder, the cell bench of 7de1ef6 with the load and R edited, tt, schematic) gave the following. The rate is the cell's bandwidth per volt of vbp at fixed tail current, which the bench now prints as cell.bw_rate_per_v. The vbp span runs from band 31 at the fine tail's top to band 0 without fine current. Every row has the base tail at 19 units and the MIM capacitors at 5 um, and the bench's ideal 20 uA reference, which equals the kit reference at tt.

| Load | R (ohm) | Equal-swing ratio | Equal-gain ratio | vbp span (V) | Rate (/V) |
|---|---|---|---|---|---|
| pfet_01v8 w=30 l=0.15 (the older cell) | 236 | 0.995 | 1.150 | 0.42 to 0.58 | -8.7 |
| pfet_01v8_lvt w=14 l=0.35, one device | 236 | 1.045 | 1.112 | 0.26 to 0.72 | -2.6 |
| pfet_01v8_lvt w=20 l=0.35, one device | 475 | 1.075 | 1.224 | 0.23 to 0.79 | -2.3 |
| pfet_01v8_lvt w=24 l=0.35, one device | 572 | 1.072 | 1.264 | 0.16 to 0.82 | -2.1 |
| lvt segments, 1.0 um a unit | 679 | 1.071 | 1.343 | 0.32 to 0.77 | -2.2 |
| lvt segments, 0.6 um a unit | 572 | 1.117 | 1.293 | 0.30 to 0.64 | -1.9 |
| lvt segments, 0.5 um a unit | 521 | 1.126 | 1.270 | 0.28 to 0.58 | -1.9 |
| lvt segments, 0.4 um a unit | 398 | 1.106 | 1.206 | 0.32 to 0.51 | -2.0 |
| lvt segments, 0.3 um a unit | 398 | 1.129 | 1.205 | 0.10 to 0.36 | -1.5 |

A single low-threshold device cannot hold its overdrive over the bands, because the top band needs about 1.5 times the mid band's conductance with vbp at its floor, and its ratio stays near 1.07. A kit poly resistor beside a smaller PMOS was not tried, because its resistor does not scale with the band either. The segments remove the band from the load's bias and leave the trade to the corners. A narrower unit gives more overdrive and a better ratio, but at ss it leaves no vbp at all for the 0.4 V swing at the top band (0.35 um a unit with R at 515 ohm at ss put vbp at 0.146 V). A wider unit leaves ff, where the cold threshold is highest and R lowest, near its threshold. The cell carries 0.4 um a unit.

## Series resistor

model/cell.py picks R as the largest value whose zero lies between the first pole and the second pole divided by 1.1, capped by the room that the shorted load leaves at the top band with vbp at 0.2 V (doc/failures/cell-r-rule.md). The cap decides, and it is least at ss. The cell carries one geometry, so its R is the shortest of the three corners' choices (the bench prints each as cell.r_chosen_l_um), which is ss's: generic_po w=1 l=8.8, which gives 449, 581 and 362 ohm at tt, ss and ff. The cell bench's choice at ss is 581.6 ohm against 581.3 in the cell. At tt and ff the bench chooses more (501 and 426 ohm), because the load there has more room than ss leaves, and the cell cannot carry those values without leaving ss without a vbp for the swing at the top band. The choice at ss puts vbp at the top band at 0.20 V there, 50 mV above the lowest vbp that ring_bias's amplifier drives.

## Figures

Cell bench (`make cell CORNER=C`, that is `signoff sim signoff/oshen_tick.toml cell --corner C`, schematic, commit 9a92ecc). The reference is vref over three res_high_po units as in ring_bias (doc/failures/cell-bench-ideal-reference.md), so the tail current follows the corner as it does in the ring.

| Figure | tt | ss | ff |
|---|---|---|---|
| cell.bw_ratio, equal gain (at least 1.1) | 1.191 | 1.225 | 1.173 |
| cell.bw_ratio_equal_swing | 1.092 | 1.141 | 1.067 |
| gain with R, dB | 8.53 | 7.56 | 9.24 |
| gain without R at equal swing, dB | 7.78 | 6.93 | 8.42 |
| bandwidth with R, GHz | 0.819 | 0.651 | 1.041 |
| bandwidth without R at equal gain, GHz | 0.688 | 0.531 | 0.888 |
| bandwidth without R at equal swing, GHz | 0.750 | 0.571 | 0.976 |
| low-side load vds and vdsat at equal swing, V | 0.261, 0.577 | 0.251, 0.683 | 0.263, 0.522 |
| vbp at band 31 (fine tail at 2 units) and at band 0 (no fine current), V | 0.279, 0.500 | 0.204, 0.516 | 0.310, 0.501 |
| base tail vds less vdsat at band 31, balanced inputs, V | 0.258 | 0.253 | 0.260 |
| tail current at band 16 with one unit of fine current, uA | 305 | 253 | 371 |
| bandwidth's rate per volt of vbp, /V | -1.90 | -1.53 | -2.10 |
| R in the cell and the model's choice, ohm | 449, 501 | 581, 582 | 362, 426 |
| CPU minutes of the bench | 1.3 | 0.5 | 1.3 |

The tail keeps 0.25 V above its vdsat at ss, against the 0.1 V asked of it. The older cell's bandwidth rate under the same measure was -8.7 /V at tt, where the model bench read the ring's rate at vbp as -9.65 /V.

Ring bench with ring_bias's replica as two delay_cell instances (`make ring CORNER=C` on commit 9a92ecc with the bias branch's two commits merged, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| ring.fmin_mhz, band 0 at code 0 (at most 600) | 433.5 | 313.6 | 586.0 |
| ring.fmax_mhz, band 31 at code 1023 (at least 800) | 1137.9 | 842.9 | 1525.4 |
| ring.overlap_pct (at least 0.5) | 1.47 | 1.50 | 1.49 |
| band and code where N = 16 settles | 15, 347 | 29, 435 | 6, 305 |
| ring core current near 800 MHz, mA | 1.52 | 1.72 | 1.41 |
| swing at band 0 and band 31, V | 0.41, 0.51 | 0.43, 0.52 | 0.40, 0.50 |
| DAC LSB, largest share of frequency, % | 0.0087 | 0.0091 | 0.0086 |
| CPU minutes of the bench | 11.8 | 12.8 | 13.3 |

## Equal swing

The equal-swing ratio reaches 1.1 at ss only. The gain that R adds at equal swing is 0.75 dB at tt and 0.81 dB at ff against 1.24 dB in the older cell, so the load is closer to linear but not linear enough. With about 0.8 V of overdrive and 0.26 V across it on the low side, its conductance still falls by about a third across the swing, and at ff the cold threshold is highest and R lowest. The first segmented load, with 19 base units and MIM capacitors at 5 um, gave 1.118, 1.170 and 1.091 at tt, ss and ff (commit d61f1a1). Bringing the range back (doc/failures/ring-range-linear-load.md) lowered the tail current at band 16 and the capacitors' share, and cost 0.03 at every corner. doc/failures/cell-equal-swing-corners.md lists what was tried.

## Room for the layout

The MIM capacitors are about 40 % of the capacitance that sets the ring's frequency: at ff the bench reads C_N = 118.3 fF and C_P = 58.9 fF at the bandwidth, of which the two 4.2 um capacitors give about 72 fF. An extracted ring that runs at a share k of its schematic has about C / k on these nodes, so removing the capacitors entirely brings it back to the schematic's range for k down to about 0.71. At k = 0.8 the capacitors shrink to about 40 % of their value (about 2.6 um a side). For an extracted ring slower than 0.71 of its schematic, the tail units must grow as well, which raises the power. The range had 5.4 % of margin at ss's top (842.9 MHz) and 2.3 % at ff's bottom (586.0 MHz) before the bias was merged, and has 3.6 % and 1.3 % with it (below), and an extracted ring slows both ends alike, so the capacitors are re-centred on the extracted core at ss's top band and then checked at ff's bottom.

## With the bias as merged

Ring bench in the clean-clone sign-off run of 7bf5ff4 (`bash .ci/run`, schematic), with the bias of doc/bias.md (its NMOS mirror at w 64 l 2 and 11 pF on vbp):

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

The range keeps 3.6 % of margin at ss's top and 1.3 % at ff's bottom. With the segmented loads the DAC has almost no step at fixed vbp (under a tenth of its step through vbp at every corner), so it tunes through vbp alone, and without a wrong-way share. The model bench at 590f3b0 on this cell read the ring's rate per volt of vbp as -1.82, -1.35 and -2.23 /V at tt, ss and ff (against -9.65, -6.64 and -8.86 with the older loads) and the jitter estimate as 7.92, 9.72 and 7.22 ps (doc/bias.md, doc/model.md).

## Not run

- The equal-swing ratio was not run again after the bias was merged; the cell bench does not include the bias.
- The series R of res_high_po (doc/failures/cell-equal-swing-corners.md) was not tried.
