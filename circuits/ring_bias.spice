.subckt ring_bias vreg vss vref en b0 b1 b2 b3 b4 vfine vbn vbp

* ENABLE
xmen1 enb en vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* REFERENCE CURRENT
* vref is forced across three 20 kOhm units, so I_REF = vref/60k = 20 uA
xmra1 ra1 x rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra2 g1 vref rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra3 ra1 ra1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmra4 g1 ra1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmra5 rtail en rten vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra rten vss vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 10 uA of amplifier tail
xmr1 x g1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low threshold, 0.3 V of headroom below vreg
xmr2 vbn g1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ four times I_REF
xrr1 x r1 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrr3 r2 vss vss sky130_fd_pr__res_high_po w=1 l=60.4
xmrc g1 vreg sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the reference loop, 0.8 pF
xmrup g1 en vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ bias convention diode, 8 units
xmcbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=48 $ 40 pF, about 40 ns with the diode
xmndn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SWING REFERENCE
* Thirty-two tail units (about 0.35 mA at tt) through 1.7 kOhm of generic poly drop about 0.6 V, which
* gives 0.4 V of swing in the running ring. The sink matches the tail units, so the drop follows VREF and
* the ratio of generic to high poly. That ratio rises with temperature, which partly makes up for the
* running ring's swing falling against the replica's drop at ss and rising at ff. vsw is left unfiltered
* on purpose: it must follow the noise of vbn's generator, which every tail sees at once (doc/bias.md).
xmsw vsw vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xrsw vreg vsw sky130_fd_pr__res_generic_po w=2 l=68.6

* REPLICA
* Two ring cells with their pairs fully steered, so the replica follows the cell's load, series R and
* capacitors and carries the same base, band and fine tails. y is the steered side's drain. The replica's
* tail noise reaches every ring cell at once, and a second cell halves its power.
xrep vreg vss yoff y vreg vss vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
xrep2 vreg vss yoff y vreg vss vbn vbp vfine b0 b1 b2 b3 b4 delay_cell

* LOAD AMPLIFIER
* Single stage whose only high-impedance node is vbp, so the decoupling capacitor sets the dominant pole.
* The wide input pair runs in weak inversion and the long mirrors in strong inversion, so the mirrors add
* little to the input noise.
xmla1 la1 vsw ltail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmla2 la2 y ltail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmla3 la1 la1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmla4 la2 la2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmla5 vbp la2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmla6 lm la1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmla7 lm lm vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ vdsat near 0.1 V, so the sink stays saturated with vbp at 0.2 V
xmla8 vbp lm vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmla9 ltail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 88 uA, slews vbp from enable within the regulator's wait
* Tying vbp to vreg keeps the load gate drive free of VREG ripple and of the ring's kickback.
xmlc vbp vreg sky130_fd_pr__cap_mim_m3_1 w=74 l=74 $ 11 pF, as fast as the segmented loads allow without ringing on a band step
xmlup vbp en vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_g1 g1 vss 3f
cw_x x vss 3f
cw_vsw vsw vss 3f
cw_lm lm vss 3f
cw_vbp vbp vss 10f
cw_vbn vbn vss 10f

.ends ring_bias
