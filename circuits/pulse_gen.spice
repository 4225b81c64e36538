.subckt pulse_gen vdd vss ref inj_en pulse pulse_b strobe

* REFERENCE TAPS
* light load on ref, refb clocks the enable latch
xnb1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_refb refb vss 1f
* refd trails the latch clock by two stages so a change that passes the latch settles first
* drives both gates and the width chain, about 11 um of gate
xnb2 refd refb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpb2 refd refb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_refd refd vss 2f

* ENABLE LATCH
* inj_en arrives at up to 1.89 V, so it meets a gate before anything else
xnen enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpen enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_enb enb vss 1f
* transparent while ref is low, so inj_en can only move the gate between pulses
xnlt lq refb enb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xplt lq ref enb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_lq lq vss 1f
* drives the enable input of the pulse gate
xnlo enl lq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xplo enl lq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_enl enl vss 1f
* keeper closes only while ref is high, so a write never fights it
xnlf lk enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplf lk enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_lk lk vss 1f
xnlk lq ref lk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplk lq refb lk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIDTH DELAY
* Three stages set the width. The pulse ends when rdb falls, and the strobe is launched the same
* way when mid falls, through a copy of the pulse gate and splitter, so the two share every gate but
* the last two stages and the strobe follows the pulse's centre over corners. The first stage is
* twice as strong as the other two (l=0.2) and puts the strobe about 100 ps ahead of the centre,
* where the sense amplifier's decision meets the lock point. m2 carries a copy of the strobe gate's
* input to match mid.
xnd1 mid refd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd1 mid refd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
cw_mid mid vss 1f
xnd2 m2 mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd2 m2 mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_m2 m2 vss 1f
xpdl m2d m2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndl m2d m2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd3 rdb m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd3 rdb m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_rdb rdb vss 1f

* PULSE GATE
* NAND3 low while refd and rdb are both high and the latch holds the enable
* refd sits next to the output because it arrives last, and w=3 pull-ups end the pulse quickly
xpg1 x refd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpg2 x rdb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpg3 x enl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three in series, w=3 for a fast falling x
xng1 x refd ga vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xng2 ga rdb gb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xng3 gb enl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_x x vss 1f

* PULSE SPLITTER
* y fans out to the second inverter and the pass gate, about 12 um of gate
xna y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_y y vss 1f
* pull-up 2.5 times the pull-down, set so both edges of pulse cross pulse_b within 10 ps
xnbb z y vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xpbb z y vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58
cw_z z vss 1f
* always-on pass gate stands in for one inverter delay on the pulse_b branch
xntg y2 vdd y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xptg y2 vss y vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
cw_y2 y2 vss 1f
* output drivers into the injection gate (w=4 l=0.15) and its wire, p/n 1.5 to balance the crossings
xnc pulse z vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc pulse z vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd pulse_b y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd pulse_b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the detector's clock gates on strobe are about 6 um of gate more than the injection gate, so pulse
* and pulse_b carry that load too and the pulse's driver stays matched to the strobe's
xnpl vss pulse vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpbl vss pulse_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_pulse pulse vss 3f
cw_pulse_b pulse_b vss 3f
* cross-coupled pair pulls the two crossings together
xnk1 pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpk1 pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnk2 pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpk2 pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* STROBE GATE
* same NAND3 as the pulse gate with mid where rdb is and the other inputs tied high, so its
* output rises as the pulse gate's does at the end of the pulse, with injection on or off
xpr1 xr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr2 xr mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr3 xr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr1 xr vdd ra vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr2 ra mid rb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr3 rb vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_xr xr vss 1f

* STROBE SPLITTER
* copy of the pulse splitter, device for device. strobe stands where pulse_b is, and rises as
* pulse_b does at the end of the pulse. It carries the detector's clock gates and their wire in
* place of the injection gate.
xnra yr xr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpra yr xr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_yr yr vss 1f
xnrb zr yr vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xprb zr yr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58
cw_zr zr vss 1f
xnrtg yr2 vdd yr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xprtg yr2 vss yr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
cw_yr2 yr2 vss 1f
xnrc strobe_b zr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprc strobe_b zr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnrd strobe yr2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprd strobe yr2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnrk1 strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xprk1 strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnrk2 strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xprk2 strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* strobe_b carries the injection gate that pulse drives, so the splitter stays balanced
xnrl1 vss strobe_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrl2 vss strobe_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_strobe_b strobe_b vss 3f

.ends
