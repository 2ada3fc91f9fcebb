matrix settling after one control line steps, from coarse 7, medium 63, fine 32

* SUPPLY AND BIAS STAND-IN
* The bias currents ramp with the supply, so that the transient starts from the all-zero state.
Vsupply supply 0 pwl 0 0 10u {vdd}
Rsupply supply vdd 1
Ibias vbp 0 pwl 0 0 10u 40n
Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
Icascode vbc 0 pwl 0 0 10u 40n
Xcascode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER INPUT STAND-IN
Xinput vdd vmat tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Itail tail 0 pwl 0 0 10u 20n

* CONTROL LINES
* m63 falls at 600 us (medium 63 to 62, vmat rises), c7 falls at 1000 us (coarse 7 to 6, vmat falls), both with 5 ns edges.
Vhigh line_high 0 pwl 0 0 10u {vdd}
Vlow line_low 0 0
Vm63 line_m63 0 pwl 0 0 10u {vdd} 600u {vdd} 600.005u 0
Vc7 line_c7 0 pwl 0 0 10u {vdd} 1000u {vdd} 1000.005u 0
Rc1 line_high c1 1k
Rc2 line_high c2 1k
Rc3 line_high c3 1k
Rc4 line_high c4 1k
Rc5 line_high c5 1k
Rc6 line_high c6 1k
Rc7 line_c7 c7 1k
Rm1 line_high m1 1k
Rm2 line_high m2 1k
Rm3 line_high m3 1k
Rm4 line_high m4 1k
Rm5 line_high m5 1k
Rm6 line_high m6 1k
Rm7 line_high m7 1k
Rm8 line_high m8 1k
Rm9 line_high m9 1k
Rm10 line_high m10 1k
Rm11 line_high m11 1k
Rm12 line_high m12 1k
Rm13 line_high m13 1k
Rm14 line_high m14 1k
Rm15 line_high m15 1k
Rm16 line_high m16 1k
Rm17 line_high m17 1k
Rm18 line_high m18 1k
Rm19 line_high m19 1k
Rm20 line_high m20 1k
Rm21 line_high m21 1k
Rm22 line_high m22 1k
Rm23 line_high m23 1k
Rm24 line_high m24 1k
Rm25 line_high m25 1k
Rm26 line_high m26 1k
Rm27 line_high m27 1k
Rm28 line_high m28 1k
Rm29 line_high m29 1k
Rm30 line_high m30 1k
Rm31 line_high m31 1k
Rm32 line_high m32 1k
Rm33 line_high m33 1k
Rm34 line_high m34 1k
Rm35 line_high m35 1k
Rm36 line_high m36 1k
Rm37 line_high m37 1k
Rm38 line_high m38 1k
Rm39 line_high m39 1k
Rm40 line_high m40 1k
Rm41 line_high m41 1k
Rm42 line_high m42 1k
Rm43 line_high m43 1k
Rm44 line_high m44 1k
Rm45 line_high m45 1k
Rm46 line_high m46 1k
Rm47 line_high m47 1k
Rm48 line_high m48 1k
Rm49 line_high m49 1k
Rm50 line_high m50 1k
Rm51 line_high m51 1k
Rm52 line_high m52 1k
Rm53 line_high m53 1k
Rm54 line_high m54 1k
Rm55 line_high m55 1k
Rm56 line_high m56 1k
Rm57 line_high m57 1k
Rm58 line_high m58 1k
Rm59 line_high m59 1k
Rm60 line_high m60 1k
Rm61 line_high m61 1k
Rm62 line_high m62 1k
Rm63 line_m63 m63 1k
Rf0 line_low f0 1k
Rf1 line_low f1 1k
Rf2 line_low f2 1k
Rf3 line_low f3 1k
Rf4 line_low f4 1k
Rf5 line_high f5 1k

Xdut vdd 0 vbp vbc vmat c1 c2 c3 c4 c5 c6 c7
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21
+ m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 m37 m38 m39 m40 m41 m42
+ m43 m44 m45 m46 m47 m48 m49 m50 m51 m52 m53 m54 m55 m56 m57 m58 m59 m60 m61 m62 m63
+ f0 f1 f2 f3 f4 f5 nisref_matrix

.option reltol=1e-4
.save v(vmat)

.control
tran 0.1u 1600u 0 2u uic

* MEDIUM STEP
meas tran v_before find v(vmat) at=599u
meas tran v_early find v(vmat) at=499u
meas tran v_medium find v(vmat) at=999u
let target = v_before + 0.632*(v_medium - v_before)
meas tran t_tau when v(vmat)=$&target cross=1 from=600u
let band = v_medium - 0.0005
meas tran t_settle when v(vmat)=$&band cross=last from=600u to=999u
let tau_us = t_tau*1e6 - 600
let settle_us = t_settle*1e6 - 600
let step_mv = 1000*(v_medium - v_before)
let drift_uv = 1e6*abs(v_before - v_early)
echo step_mv = $&step_mv
echo tau_us = $&tau_us
echo settle_us = $&settle_us
echo drift_uv = $&drift_uv

* COARSE STEP
meas tran v_coarse find v(vmat) at=1599u
let target = v_medium + 0.632*(v_coarse - v_medium)
meas tran t_tau_coarse when v(vmat)=$&target cross=1 from=1000u
let band = v_coarse + 0.0005
meas tran t_settle_coarse when v(vmat)=$&band cross=last from=1000u to=1599u
let tau_coarse_us = t_tau_coarse*1e6 - 1000
let settle_coarse_us = t_settle_coarse*1e6 - 1000
let coarse_drop_mv = 1000*(v_medium - v_coarse)
echo coarse_drop_mv = $&coarse_drop_mv
echo tau_coarse_us = $&tau_coarse_us
echo settle_coarse_us = $&settle_coarse_us
.endc
.end
