.subckt bbpd vdd vss inp inn lagp lagn strobe window early valid

* SENSE AMPLIFIER
* The window device sits below the strobe device, so the strobe edge alone starts the decision and
* window only has to be settled ahead of it. With window low the tail stays off and the parallel
* precharge devices hold every node high, so the SR latch keeps the last decision.
xmt tail strobe sw vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the decision starts on the strobe edge
xmw sw window vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider, so the stack adds little resistance
* Two input pairs share the tail, so the amplifier decides on five sixths of stage 1 and one sixth of
* stage 2, which crosses later than stage 1 alone. In the closed deck the ring settles at the null with
* stage 1 crossing about 31 ps after the strobe. Static codes 4 LSB either side of the null gave only late
* decisions with shares of 0.4, 0.3 and 0.25 on stage 2, two early of eight 4 LSB above it with 0.2, and
* only early ones in the closed loop with stage 1 alone. A phase fraction of the ring follows it over
* corners where a strobe delay would not.
xm1 p1 inp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ five sixths of the input width on stage 1
xm2 p2 inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1l p1 lagp tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one sixth on stage 2; 0.9 um2 in all, about 5 mV sigma
xm2l p2 lagn tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3 sa_n sa_p p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xm4 sa_p sa_n p2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 sa_n sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 sa_p sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* p1 and p2 are precharged too, so no charge from the last decision is left to move the next one
xmc1 sa_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc2 sa_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc3 p1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc4 p2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1 sa_n window vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2 sa_p window vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* sa_n falls when inp is above inn at the strobe edge, which sets q
xms1 q sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xms2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xms3 q sa_n sn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xms4 sn qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmr1 qb sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr3 qb sa_p rn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmr4 rn q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* DECISION OUTPUT
xmon early qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ one logic input and its wire
xmop early qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn spare q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same load on q as on qb
xmdp spare q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WINDOW FLIP-FLOP
* Master-slave pass-gate flip-flop on the strobe's rising edge. valid is window as it was when the
* decision was started, held until the next strobe.
xmin sb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip sb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmt1n m1 sb window vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1p m1 strobe window vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmm1n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmm1p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmm2n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmm2p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmk1n m1 strobe m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk1p m1 sb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2n s1 strobe m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2p s1 sb m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvn valid s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ one logic input and its wire
xmvp valid s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2n s3 valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2p s3 valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmk2n s1 sb s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk2p s1 strobe s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_lagp lagp vss 2f
cw_lagn lagn vss 2f
cw_strobe strobe vss 3f
cw_window window vss 2f
cw_tail tail vss 0.5f
cw_p1 p1 vss 0.5f
cw_p2 p2 vss 0.5f
cw_sa_n sa_n vss 0.5f
cw_sa_p sa_p vss 0.5f
cw_q q vss 1f
cw_qb qb vss 1f
cw_early early vss 2f
cw_valid valid vss 2f

.ends bbpd
