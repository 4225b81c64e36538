.subckt ring_core vreg vss pulse pulse_b vbn vbp vfine b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n

* RING
* the pair is crossed into stage 1 for the one inversion
x1 o4n o4p o1p o1n vreg vss vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x2 o1p o1n o2p o2n vreg vss vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x3 o2p o2n o3p o3n vreg vss vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x4 o3p o3n o4p o4n vreg vss vbn vbp vfine b0 b1 b2 b3 b4 delay_cell

* INJECTION
* pulse_b steers the tail current into vreg between pulses, so the tail never switches and only o1n is pulled
xmi1 o1n pulse itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 vreg pulse_b itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi3 itail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22 $ 22 units, about 250 uA, set from the pull bench with the 300 ps pulse

* LOAD DUMMIES
* off devices match the drain of xmi1 on every other ring output
xmd1p o1p vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2p o2p vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2n o2n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3p o3p vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3n o3n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p o4p vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n o4n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D2S GATE DUMMIES
* two d2s input gates (w=2 l=0.15) hang on each stage 1 output outside this block
xmg2p1 vss o2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2p2 vss o2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2n1 vss o2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2n2 vss o2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3p1 vss o3p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3p2 vss o3p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3n1 vss o3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3n2 vss o3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg4p1 vss o4p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg4p2 vss o4p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg4n1 vss o4n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg4n2 vss o4n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DETECTOR GATE DUMMIES
* the detector's input pairs hang outside this block, w=2.5 l=0.3 on o1p and o1n and w=0.5 l=0.3 on
* o2p and o2n, so each stage is made up to w=3 l=0.3 here
xmb1p vss o1p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1n vss o1n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2p vss o2p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb2n vss o2n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb3p vss o3p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb3n vss o3n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb4p vss o4p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb4n vss o4n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOADS
cw_o1p o1p vss 8f
cw_o1n o1n vss 8f
cw_o2p o2p vss 8f
cw_o2n o2n vss 8f
cw_o3p o3p vss 8f
cw_o3n o3n vss 8f
cw_o4p o4p vss 8f
cw_o4n o4n vss 8f
cw_itail itail vss 2f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vfine vfine vss 20f

.ends ring_core
