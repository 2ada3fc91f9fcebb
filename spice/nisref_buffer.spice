.subckt nisref_buffer vdd vss ibias inp inn out

* BIAS MIRROR
* Every device is built from the reference's own 2 um finger at L = 6 um, so the ratios are finger counts.
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 nA reference, L = 6 um so the sink current holds as out moves
XMNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 4 fingers, 40 nA tail
XMNS out ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=6 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 ; 16 fingers, 160 nA second stage sink

* INPUT PAIR
* Each side is two 10 um fingers, drawn interdigitated as ABBA between dummies.
XM1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; weak inversion at 20 nA, low Vgs for the 0.5 V input floor
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; matches XM1

* MIRROR LOAD
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; small gate area keeps the mirror pole above 1 MHz
XM4 n1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches XM3

* SECOND STAGE
XM5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 nf=8 ad=3.48 as=3.48 pd=7.64 ps=4.64 ; 8 fingers of XM3 for 160 nA at the load's Vsg

* COMPENSATION
* Rz is several times 1/gm of XM5, so its zero lands in the left half plane near the second pole and
* returns the phase that the lower second-stage current took away.
XRZ n1 zero vss sky130_fd_pr__res_xhigh_po w=0.35 l=160 ; about 1.2 MOhm, drawn as eight legs
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 ; 1.3 pF, about 60 kHz of unity gain with 20 nA per side

.ends nisref_buffer
