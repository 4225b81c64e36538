.subckt delay_cell inp inn outp outn vreg vss vbn vbp vfine b0 b1 b2 b3 b4

* INPUT PAIR
* Outputs are taken at the pair drains, so R separates the pair and next-stage capacitance from the load
* capacitance and the zero sits near the first pole.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=14.32 ps=21.48 $ W/L 80 steers fully with 0.4 V at the top band, l=0.3 for flicker and capacitance
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=14.32 ps=21.48

* SERIES RESISTORS
xr1 outn loadn sky130_fd_pr__res_generic_po w=1 l=8.8 $ 449 ohm at tt, under model/cell.py's choice, because l=15.8 lifts band 0 at ff past 600 MHz
xr2 outp loadp sky130_fd_pr__res_generic_po w=1 l=8.8

* TRIODE LOADS
* Low-threshold loads in segments that follow the band tails, 0.4 um of width for each tail unit, so
* that vbp stays near 0.3 to 0.5 V at every band with about 0.8 V of overdrive and the load stays
* linear over the 0.4 V swing.
xm3 loadn vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96 $ 16 units, beside the base tail
xm4 loadp vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* BAND LOADS
* Each segment's gate is vbp while its band bit is high and vreg while it is low, so no switch sits
* in the signal path. b0's segment is at the kit's least width, 5 % above its unit.
xm17 loadn g0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 loadp g0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 loadn g1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm20 loadp g1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm21 loadn g2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm22 loadp g2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm23 loadn g3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm24 loadp g3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm25 loadn g4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xm26 loadp g4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* BAND LOAD GATES
xm27 g0 b0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm28 g0 b0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm29 g1 b1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm30 g1 b1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm31 g2 b2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm32 g2 b2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm33 g3 b3 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm34 g3 b3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm35 g4 b4 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm36 g4 b4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FREQUENCY SETTING CAPACITORS
* Equal capacitors on both sides of R set the band range at the planned current and keep the pole split of R.
xc1 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xc2 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xc3 loadn vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xc4 loadp vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

* BASE TAIL
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ 16 band units

* BAND TAILS
xm6 s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, about 11 uA at tt
xm7 tail b0 s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm8 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xm9 tail b1 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm10 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xm11 tail b2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xm13 tail b3 s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xm15 tail b4 s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FINE TAIL
xm16 tail vfine vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ same geometry as the tail_dac master

* WIRE LOADS
cw_loadn loadn vss 2f
cw_loadp loadp vss 2f
cw_tail tail vss 3f

.ends delay_cell
