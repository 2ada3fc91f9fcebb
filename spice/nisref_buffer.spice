.subckt nisref_buffer vdd vss ibias inp inn out

* BIAS MIRROR
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 nA reference, L = 6 um so the sink current holds as out moves
XMNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 fingers of the reference, 40 nA tail
XMNS out ibias vss vss sky130_fd_pr__nfet_01v8 w=44 l=6 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 ; 22 fingers, 220 nA second stage sink

* INPUT PAIR
XM1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; weak inversion at 20 nA, low Vgs for the 0.5 V input floor
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; matches XM1

* MIRROR LOAD
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; small gate area keeps the mirror pole above 1 MHz
XM4 n1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches XM3

* SECOND STAGE
XM5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=1.2 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48 ; 11 units of XM3 for 220 nA at the load's Vsg

* COMPENSATION
XRZ n1 zero vss sky130_fd_pr__res_xhigh_po w=0.35 l=95 ; about 700 kOhm, puts the zero on the second pole near 250 kHz
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 ; 1.3 pF, sets 70 kHz unity gain with 20 nA per side

* WIRING
CW1 n1 vss 3f ; estimated wire load
CW2 out vss 8f ; estimated wire load

.ends nisref_buffer
