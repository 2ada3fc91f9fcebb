.subckt nisref_comparator vdd vss ibias inp inn en out

* BIAS MIRROR
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 nA reference, long L for matching
XMNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 ; 16 fingers of the reference, 400 nA tail, drawn as eight either side of XMNB and XMNC

* SLOW START
* The bias leg charges the mirror gate through about 6 pF, so the tail comes on over tens of microseconds
* and the buffer can supply the charge that the input pair draws from vref. Started at once, the pair
* pulled about 35 fC out of the 5 pF load and dipped vref by 6.8 mV at each wake-up.
XCS1 ibias vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; with XCS2 about 6 pF
XCS2 ibias vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; with XCS1 about 6 pF

* INPUT PAIR
* 80 um2 per side for a 3.8 mV 3 sigma offset. Each side is four units of 5/4 um, drawn cross-coupled in
* two rows so that a linear gradient in either direction cancels, since the trim never sees this offset.
XM1A n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM1B n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM1C n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM1D n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM2A mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM2B mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM2C mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit
XM2D mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; common-centroid unit

* MIRROR LOAD
* 81 um2 keeps the load's share of the offset small. XM3 and XM4 are two units of XMS's size each, in one
* row round XMS, so that the three share a centroid.
XM3A mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=9 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half of the diode
XM3B mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=9 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half of the diode
XM4A n1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=9 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half of the copy
XM4B n1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=9 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half of the copy

* SECOND STAGE
* The sink copies a replica branch whose gate sits on the mirror node, so the second stage trips
* exactly when n1 equals the mirror voltage. A fixed sink put the trip 1.6 mV off at the input.
XM5 stage2 n1 head vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 150 nA at the load's Vsg, small gate on n1
XM6 replica mirror head vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XM5
XMNRA replica replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica diode, tail mirror unit
XMNRB replica replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica diode, tail mirror unit
XMNSA stage2 replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; between the XMNR units
XMNSB stage2 replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; between the XMNR units

* STARVED TAIL
* Near 0.3 V of common mode at the slow corner the tail sink leaves saturation, and the decisions slow
* down past a trial and drift with mismatch. XMS compares half of the current in XM2 with one reference
* unit, and while XM2 carries less than two units XMPF pulls stage2 high, so the output reads vref above
* the target. That is the right answer whenever XM1 takes the tail, and with a starved tail it steers the
* search to fine code 0, where range_error is raised.
XMS starve mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=9 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half of XM3
XMNC starve ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one reference unit
XMPF stage2 starve head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overrides the replica sink, off with XMPHEAD

* POWER DOWN
XMPHEAD head enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; standard Vth blocks the leakage of XM5 and XM6
XMNOFF1 ibias enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirror gates at vss
XMPOFF1 mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the loads off
XMPOFF2 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns XM5 off
XMNOFF2 stage2 enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the inverter input defined

* ENABLE INVERTER
* Logic uses L = 0.5 um because the off current at minimum length would take most of the 1 nA.
XMNEN enable_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low leakage logic
XMPEN enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low leakage logic

* OUTPUT CHAIN
* The first inverter is long and narrow because stage2 can rest near mid-rail when the inputs are
* within a few microvolts, and a standard inverter would then draw tens of microamps.
XMNI1 x1 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; crossing current under 1 uA
XMPI1 x1 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; crossing current under 1 uA
XMNI2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharpens the slow edge
XMPI2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharpens the slow edge
XMNI3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low leakage logic
XMPI3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low leakage logic

* OUTPUT GATE
XMNO1 out x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor2 pull-down
XMNO2 out enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; forces out low while en is low
XMPO1 stack x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the series stack
XMPO2 out enable_n stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the series stack

.ends nisref_comparator
