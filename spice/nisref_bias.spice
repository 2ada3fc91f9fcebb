.subckt nisref_bias vdd vss vbp vbc ibuf icmp cmp_en vss_start

* REFERENCE LEG
* This pair is an exact copy of the matrix source, so the matrix carries the PTAT current of this leg.
* A longer XPA1 tracks leg B better and raises the current's exponent, which moves the drift of every
* corner up, so L stops at 5.5 um. W/L is 2.24 rather than 2 because the longer channel also shifts the
* threshold against the other devices on vbp, and this width keeps 39.9 nA at tt.
XPA1 pdrain_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18 ; matrix mirror device, 68 um2 against the pair's offset
XPA2 vbp vbc pdrain_a vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matrix cascode device
XRX vbp vbc vss sky130_fd_pr__res_xhigh_po w=0.35 l=270 ; about 80 mV at 40 nA, leaves 0.14 V on the mirror

* PTAT SINK
* The pair is wide enough to stay deep in weak inversion at every corner. At a quarter of this width the
* current's exponent fell from 0.82 at ff to 0.78 at ss, which spread the drift of the 0.80 V code.
XN4 vbc ncasc ndrain vss sky130_fd_pr__nfet_01v8 w=9 l=4 nf=6 ad=2.61 as=2.61 pd=21.48 ps=21.48 ; six XN3 fingers, same density at I_P
XN2 ndrain ngate nsource vss sky130_fd_pr__nfet_01v8_lvt w=576 l=4 nf=384 ad=167.04 as=167.04 pd=1374.72 ps=1374.72 ; 96 times XN1, density ratio near 13
XRB nsource vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=235 ; R_B, Vt*ln(13) over 40 nA with the body effect of XN2

* PTAT LEG B
* A series pair of long devices sets leg B near 1/8 of I_M. Its error only enters inside ln(K).
XPB1 pstack_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with XPB2, about 5 nA
XPB2 pdrain_b vbp pstack_b vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with XPB1, about 5 nA
XPB3 ncasc vbc pdrain_b vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matrix cascode size
XN3 ncasc ncasc ngate vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; lifts ncasc one V_GS above ngate
XN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32 ; low V_GS keeps XN4 saturated at 1.62 V

* START-UP
* XCS lifts sense with the supply ramp, and XST then pulls vbp down. Once leg B passes about 1 nA,
* XNS sinks more than XCS couples in and releases vbp. The loop gain exceeds one all the way up.
* XST, XRS, XRL and XRN return through vss_start, which the level above ties to vss, so that a
* testbench can meter the start-up's own current.
XCS vdd sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, several times the sense node parasitics
XNS sense ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=16 ad=6.96 as=6.96 pd=57.28 ps=57.28 ; four times XN1
XST vbp sense vss_start vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls several pF of gate load down within microseconds

* STATIC RESTART
* With no loop current, XRL holds running low and XRP lifts restart, so XRS pulls vbp down from any
* supply value. The first current through XRH lifts running and cuts XRP off, and restart is left
* floating high until leg B turns XRN on. In operation only leakage flows in this path.
XRP restart running vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off with running at vdd
XRN restart ngate vss_start vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a third of XN1, empties restart once leg B flows
XRS vbp restart vss_start vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XST
XRH running vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; over 10 nA when saturated, then only XRL's leakage
XRL running vss vss_start vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leaks far more than XRH at zero current
XRC running vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF, against XRH's well junction that lifted running with the supply ramp

* BUFFER OUTPUT
XPF1 pdrain_f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=14 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; a quarter of the matrix current, long-L bin runs weak
XPF2 ibuf vbc pdrain_f vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matrix cascode size

* COMPARATOR OUTPUT
* The leg's gate stays on vbp and the leg is opened in its drain, because switching the gate shared its
* charge onto vbp and lifted it by 41 mV at each wake-up. When XPK2 closes, XPK1's channel and drain
* overlap still pull vbp down by about 0.3 mV. XPKD, with its source and drain on cmp_en, gains channel
* charge at the same gate drive and returns most of it.
XPK1 pdrain_k vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow bin, about 33 nA into the comparator
XPK2 icmp cmp_en pdrain_k vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long enough to leak picoamperes while open
XPKD cmp_en vbp cmp_en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sized on the wake-up kick at tt

.ends nisref_bias
