.subckt tail_dac vreg vss vbn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vfine

* PEDESTAL
* keeps the master conducting at code 0, so the lowest codes settle as fast as the rest
xmp0 sum vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one MSB unit

* MSB SEGMENTS
* unit about 1.3 uA at tt, long for a small drain-voltage error
xmm6 m6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xms6 sum d6 m6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmm7 m7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2
xms7 sum d7 m7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmm8 m8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4
xms8 sum d8 m8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm9 m9 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=8
xms9 sum d9 m9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LSB SUB-REFERENCE
* one MSB unit shared by 66 devices, so the six LSB bits sum to 63/66 of a unit
* The two spare devices keep every MSB transition monotonic against the mirror errors.
* Long devices keep the weak-inversion copies close to the diode despite their higher drain voltage.
xmsa sp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmsb sp sp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsc sn sp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd sn sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=68

* LSB BITS
* Each bit steers its current between sum and a dump diode rather than cutting it off. A bit cut off
* let its source's drain fall to 0 V, and turning the six bits on together (a major carry down, 448 to
* 447) coupled that swing onto sn through the gate-drain overlap: a glitch of about 32 LSB, not settled
* 200 ns later, since the sub-reference is a 20 nA diode under 131 gates. The inverters run on VREG
* from the bit itself, so the sum switch turns on a gate delay before the dump switch turns off, and
* turns off a gate delay before the dump switch turns on.
xml0 l0 sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt0 sum d0 l0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu0 dump d0b l0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the sum switch, so the drain sees the same resistance either way
xmi0n d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one switch gate
xmi0p d0b d0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xml1 l1 sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xmt1 sum d1 l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu1 dump d1b l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1n d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p d1b d1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xml2 l2 sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xmt2 sum d2 l2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu2 dump d2b l2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p d2b d2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xml3 l3 sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xmt3 sum d3 l3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu3 dump d3b l3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3n d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3p d3b d3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xml4 l4 sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xmt4 sum d4 l4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu4 dump d4b l4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4n d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4p d4b d4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xml5 l5 sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
xmt5 sum d5 l5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu5 dump d5b l5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi5n d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi5p d5b d5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DUMP
* Carries the LSB current not in use and one more LSB (at most 64/66 of a unit), near the current
* density of the sum diode below, so a steered bit's drain stays near the level it had on sum. sn then
* moved 0.9 mV at the carry from 448 to 447 instead of 51 mV (doc/failures/dac-lsb-carry-glitch.md).
xmdump dump dump vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdb lb sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one LSB always in the dump, so it never floats up to VREG
xmdbs dump vreg lb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as a bit's switch, so its drain matches

* FOLD INTO THE MASTER
xmf1 sum sum vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf2 vm sum vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmaster vm vm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ same as a cell fine tail

* FILTER
xrf vm vfine vss sky130_fd_pr__res_high_po w=0.35 l=58 $ about 50 kOhm
xmcf vss vfine vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF, 50 ns with xrf

* WIRE LOADS
cw_sum sum vss 5f
cw_vm vm vss 2f
cw_sn sn vss 2f
cw_dump dump vss 2f

.ends tail_dac
