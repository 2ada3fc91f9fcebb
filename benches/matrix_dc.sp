matrix dc transfer, codes stepped in one continuation sweep
* Written by benches/matrix_dc.py, which holds the code schedule; edit that and rerun it.

* SWEEP
* One dc sweep first raises the supply and the bias currents, then steps through the codes, so that every point
* starts from the solution of the one before. An operating point from scratch can converge to a false solution here.
Vsweep sweep 0 0

* SUPPLY AND BIAS STAND-IN
Bsupply supply 0 V = {vdd}*min(max(V(sweep)/10,0),1)
Rsupply supply vdd 1
Vmeter vdd vdd_matrix 0
Bbias vbp 0 I = 40n*min(max(V(sweep)/10,0),1)
Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
Bcascode vbc 0 I = 40n*min(max(V(sweep)/10,0),1)
Xcascode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER INPUT STAND-IN
Xinput vdd vmat tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Btail tail 0 I = 20n*min(max(V(sweep)/10,0),1)

* CONTROL LINES
* Every code change falls between two sweep points, so that no point sees a control line at mid-supply. Several fine
* bits switching at once have led the solver to a false solution (bank near 18 V), hence the Gray order below.
Bc1 line_c1 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 11.325,0, 11.425,1, 25.325,1, 25.425,0, 26.325,0, 26.425,1, 164,1)
Rc1 line_c1 c1 1k
Bc2 line_c2 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 12.325,0, 12.425,1, 24.325,1, 24.425,0, 26.325,0, 26.425,1, 164,1)
Rc2 line_c2 c2 1k
Bc3 line_c3 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 13.325,0, 13.425,1, 23.325,1, 23.425,0, 26.325,0, 26.425,1, 164,1)
Rc3 line_c3 c3 1k
Bc4 line_c4 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 14.325,0, 14.425,1, 22.325,1, 22.425,0, 164,0)
Rc4 line_c4 c4 1k
Bc5 line_c5 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 15.325,0, 15.425,1, 21.325,1, 21.425,0, 164,0)
Rc5 line_c5 c5 1k
Bc6 line_c6 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 16.325,0, 16.425,1, 20.325,1, 20.425,0, 164,0)
Rc6 line_c6 c6 1k
Bc7 line_c7 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 17.325,0, 17.425,1, 19.325,1, 19.425,0, 164,0)
Rc7 line_c7 c7 1k
Bm1 line_m1 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 27.325,0, 27.425,1, 164,1)
Rm1 line_m1 m1 1k
Bm2 line_m2 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 28.325,0, 28.425,1, 164,1)
Rm2 line_m2 m2 1k
Bm3 line_m3 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 29.325,0, 29.425,1, 164,1)
Rm3 line_m3 m3 1k
Bm4 line_m4 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 30.325,0, 30.425,1, 164,1)
Rm4 line_m4 m4 1k
Bm5 line_m5 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 31.325,0, 31.425,1, 164,1)
Rm5 line_m5 m5 1k
Bm6 line_m6 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 32.325,0, 32.425,1, 164,1)
Rm6 line_m6 m6 1k
Bm7 line_m7 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 33.325,0, 33.425,1, 164,1)
Rm7 line_m7 m7 1k
Bm8 line_m8 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 34.325,0, 34.425,1, 164,1)
Rm8 line_m8 m8 1k
Bm9 line_m9 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 35.325,0, 35.425,1, 164,1)
Rm9 line_m9 m9 1k
Bm10 line_m10 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 36.325,0, 36.425,1, 164,1)
Rm10 line_m10 m10 1k
Bm11 line_m11 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 37.325,0, 37.425,1, 164,1)
Rm11 line_m11 m11 1k
Bm12 line_m12 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 38.325,0, 38.425,1, 164,1)
Rm12 line_m12 m12 1k
Bm13 line_m13 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 39.325,0, 39.425,1, 164,1)
Rm13 line_m13 m13 1k
Bm14 line_m14 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 40.325,0, 40.425,1, 164,1)
Rm14 line_m14 m14 1k
Bm15 line_m15 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 41.325,0, 41.425,1, 164,1)
Rm15 line_m15 m15 1k
Bm16 line_m16 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 42.325,0, 42.425,1, 164,1)
Rm16 line_m16 m16 1k
Bm17 line_m17 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 43.325,0, 43.425,1, 164,1)
Rm17 line_m17 m17 1k
Bm18 line_m18 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 44.325,0, 44.425,1, 164,1)
Rm18 line_m18 m18 1k
Bm19 line_m19 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 45.325,0, 45.425,1, 164,1)
Rm19 line_m19 m19 1k
Bm20 line_m20 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 46.325,0, 46.425,1, 164,1)
Rm20 line_m20 m20 1k
Bm21 line_m21 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 47.325,0, 47.425,1, 164,1)
Rm21 line_m21 m21 1k
Bm22 line_m22 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 48.325,0, 48.425,1, 164,1)
Rm22 line_m22 m22 1k
Bm23 line_m23 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 49.325,0, 49.425,1, 164,1)
Rm23 line_m23 m23 1k
Bm24 line_m24 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 50.325,0, 50.425,1, 164,1)
Rm24 line_m24 m24 1k
Bm25 line_m25 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 51.325,0, 51.425,1, 164,1)
Rm25 line_m25 m25 1k
Bm26 line_m26 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 52.325,0, 52.425,1, 164,1)
Rm26 line_m26 m26 1k
Bm27 line_m27 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 53.325,0, 53.425,1, 164,1)
Rm27 line_m27 m27 1k
Bm28 line_m28 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 54.325,0, 54.425,1, 164,1)
Rm28 line_m28 m28 1k
Bm29 line_m29 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 55.325,0, 55.425,1, 164,1)
Rm29 line_m29 m29 1k
Bm30 line_m30 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 56.325,0, 56.425,1, 164,1)
Rm30 line_m30 m30 1k
Bm31 line_m31 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 57.325,0, 57.425,1, 164,1)
Rm31 line_m31 m31 1k
Bm32 line_m32 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 58.325,0, 58.425,1, 164,1)
Rm32 line_m32 m32 1k
Bm33 line_m33 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 59.325,0, 59.425,1, 90.325,1, 90.425,0, 164,0)
Rm33 line_m33 m33 1k
Bm34 line_m34 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 60.325,0, 60.425,1, 90.325,1, 90.425,0, 164,0)
Rm34 line_m34 m34 1k
Bm35 line_m35 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 61.325,0, 61.425,1, 90.325,1, 90.425,0, 164,0)
Rm35 line_m35 m35 1k
Bm36 line_m36 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 62.325,0, 62.425,1, 90.325,1, 90.425,0, 164,0)
Rm36 line_m36 m36 1k
Bm37 line_m37 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 63.325,0, 63.425,1, 90.325,1, 90.425,0, 164,0)
Rm37 line_m37 m37 1k
Bm38 line_m38 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 64.325,0, 64.425,1, 90.325,1, 90.425,0, 164,0)
Rm38 line_m38 m38 1k
Bm39 line_m39 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 65.325,0, 65.425,1, 90.325,1, 90.425,0, 164,0)
Rm39 line_m39 m39 1k
Bm40 line_m40 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 66.325,0, 66.425,1, 90.325,1, 90.425,0, 164,0)
Rm40 line_m40 m40 1k
Bm41 line_m41 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 67.325,0, 67.425,1, 90.325,1, 90.425,0, 164,0)
Rm41 line_m41 m41 1k
Bm42 line_m42 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 68.325,0, 68.425,1, 90.325,1, 90.425,0, 164,0)
Rm42 line_m42 m42 1k
Bm43 line_m43 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 69.325,0, 69.425,1, 90.325,1, 90.425,0, 164,0)
Rm43 line_m43 m43 1k
Bm44 line_m44 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 70.325,0, 70.425,1, 90.325,1, 90.425,0, 164,0)
Rm44 line_m44 m44 1k
Bm45 line_m45 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 71.325,0, 71.425,1, 90.325,1, 90.425,0, 164,0)
Rm45 line_m45 m45 1k
Bm46 line_m46 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 72.325,0, 72.425,1, 90.325,1, 90.425,0, 164,0)
Rm46 line_m46 m46 1k
Bm47 line_m47 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 73.325,0, 73.425,1, 90.325,1, 90.425,0, 164,0)
Rm47 line_m47 m47 1k
Bm48 line_m48 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 74.325,0, 74.425,1, 90.325,1, 90.425,0, 164,0)
Rm48 line_m48 m48 1k
Bm49 line_m49 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 75.325,0, 75.425,1, 90.325,1, 90.425,0, 164,0)
Rm49 line_m49 m49 1k
Bm50 line_m50 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 76.325,0, 76.425,1, 90.325,1, 90.425,0, 164,0)
Rm50 line_m50 m50 1k
Bm51 line_m51 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 77.325,0, 77.425,1, 90.325,1, 90.425,0, 164,0)
Rm51 line_m51 m51 1k
Bm52 line_m52 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 78.325,0, 78.425,1, 90.325,1, 90.425,0, 164,0)
Rm52 line_m52 m52 1k
Bm53 line_m53 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 79.325,0, 79.425,1, 90.325,1, 90.425,0, 164,0)
Rm53 line_m53 m53 1k
Bm54 line_m54 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 80.325,0, 80.425,1, 90.325,1, 90.425,0, 164,0)
Rm54 line_m54 m54 1k
Bm55 line_m55 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 81.325,0, 81.425,1, 90.325,1, 90.425,0, 164,0)
Rm55 line_m55 m55 1k
Bm56 line_m56 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 82.325,0, 82.425,1, 90.325,1, 90.425,0, 164,0)
Rm56 line_m56 m56 1k
Bm57 line_m57 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 83.325,0, 83.425,1, 90.325,1, 90.425,0, 164,0)
Rm57 line_m57 m57 1k
Bm58 line_m58 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 84.325,0, 84.425,1, 90.325,1, 90.425,0, 164,0)
Rm58 line_m58 m58 1k
Bm59 line_m59 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 85.325,0, 85.425,1, 90.325,1, 90.425,0, 164,0)
Rm59 line_m59 m59 1k
Bm60 line_m60 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 86.325,0, 86.425,1, 90.325,1, 90.425,0, 164,0)
Rm60 line_m60 m60 1k
Bm61 line_m61 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 87.325,0, 87.425,1, 90.325,1, 90.425,0, 164,0)
Rm61 line_m61 m61 1k
Bm62 line_m62 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 88.325,0, 88.425,1, 90.325,1, 90.425,0, 164,0)
Rm62 line_m62 m62 1k
Bm63 line_m63 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 18.325,0, 18.425,1, 26.325,1, 26.425,0, 89.325,0, 89.425,1, 90.325,1, 90.425,0, 164,0)
Rm63 line_m63 m63 1k
Bf0 line_f0 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 91.325,0, 91.425,1, 93.325,1, 93.425,0, 95.325,0, 95.425,1, 97.325,1, 97.425,0, 99.325,0, 99.425,1, 101.325,1, 101.425,0, 103.325,0, 103.425,1, 105.325,1, 105.425,0, 107.325,0, 107.425,1, 109.325,1, 109.425,0, 111.325,0, 111.425,1, 113.325,1, 113.425,0, 115.325,0, 115.425,1, 117.325,1, 117.425,0, 119.325,0, 119.425,1, 121.325,1, 121.425,0, 123.325,0, 123.425,1, 125.325,1, 125.425,0, 127.325,0, 127.425,1, 129.325,1, 129.425,0, 131.325,0, 131.425,1, 133.325,1, 133.425,0, 135.325,0, 135.425,1, 137.325,1, 137.425,0, 139.325,0, 139.425,1, 141.325,1, 141.425,0, 143.325,0, 143.425,1, 145.325,1, 145.425,0, 147.325,0, 147.425,1, 149.325,1, 149.425,0, 151.325,0, 151.425,1, 153.325,1, 153.425,0, 164,0)
Rf0 line_f0 f0 1k
Bf1 line_f1 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 92.325,0, 92.425,1, 96.325,1, 96.425,0, 100.325,0, 100.425,1, 104.325,1, 104.425,0, 108.325,0, 108.425,1, 112.325,1, 112.425,0, 116.325,0, 116.425,1, 120.325,1, 120.425,0, 124.325,0, 124.425,1, 128.325,1, 128.425,0, 132.325,0, 132.425,1, 136.325,1, 136.425,0, 140.325,0, 140.425,1, 144.325,1, 144.425,0, 148.325,0, 148.425,1, 152.325,1, 152.425,0, 164,0)
Rf1 line_f1 f1 1k
Bf2 line_f2 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 94.325,0, 94.425,1, 102.325,1, 102.425,0, 110.325,0, 110.425,1, 118.325,1, 118.425,0, 126.325,0, 126.425,1, 134.325,1, 134.425,0, 142.325,0, 142.425,1, 150.325,1, 150.425,0, 164,0)
Rf2 line_f2 f2 1k
Bf3 line_f3 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 98.325,0, 98.425,1, 114.325,1, 114.425,0, 130.325,0, 130.425,1, 146.325,1, 146.425,0, 164,0)
Rf3 line_f3 f3 1k
Bf4 line_f4 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,0, 106.325,0, 106.425,1, 138.325,1, 138.425,0, 164,0)
Rf4 line_f4 f4 1k
Bf5 line_f5 0 V = {vdd}*min(max(V(sweep)/10,0),1)*pwl(V(sweep), -1,1, 90.325,1, 90.425,0, 122.325,0, 122.425,1, 164,1)
Rf5 line_f5 f5 1k

Xdut vdd_matrix 0 vbp vbc vmat c1 c2 c3 c4 c5 c6 c7
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21
+ m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 m37 m38 m39 m40 m41 m42
+ m43 m44 m45 m46 m47 m48 m49 m50 m51 m52 m53 m54 m55 m56 m57 m58 m59 m60 m61 m62 m63
+ f0 f1 f2 f3 f4 f5 nisref_matrix

* More Newton iterations per point before gmin stepping, which has landed on a false solution (bank at 18 V) at ss.
.option itl1=500 itl2=500

.save v(vmat) v(xdut.bank) v(xdut.source) v(vdd_matrix) i(vmeter)

.control
dc vsweep 0 154 0.25

* SUPPLY CURRENT AT COARSE 3, MEDIUM 0
let idd_na = i(vmeter)[56]*1e9
let mirror_vds_v = v(vdd_matrix)[56] - v(xdut.source)[56]
echo idd_na = $&idd_na
echo mirror_vds_v = $&mirror_vds_v

* SAMPLES AT EVERY CODE
set sweep_plot = $curplot
let sample = vector(144)
let bank = vector(144)
let n = 0
while n lt 144
  let index = 44 + 4*n
  let sample[n] = v(vmat)[index]
  let bank[n] = v(xdut.bank)[index]
  let n = n + 1
end

* FALSE POINTS
* A point with a node outside the supply is a false solution. It is solved again by a finer sweep from the
* code before it at a tighter reltol, which clears it. One that is still false stays in and spoils its figures.
let supply = v(vdd_matrix)[length(v(vdd_matrix)) - 1]
let n = 1
while n lt 144
  let value = sample[n]
  let inner = bank[n]
  if (inner > supply) | (value < 0) | (value > supply)
    set redo = $&n
    let start = 11 + n - 1
    let stop = 11 + n
    option reltol=1e-4
    dc vsweep $&start $&stop 0.05
    option reltol=1e-3
    let repaired = v(vmat)[length(v(vmat)) - 1]
    let repaired_bank = v(xdut.bank)[length(v(vmat)) - 1]
    set repaired = $&repaired
    set repaired_bank = $&repaired_bank
    setplot $sweep_plot
    let sample[$redo] = $repaired
    let bank[$redo] = $repaired_bank
    echo false point at sample $redo solved again, vmat $repaired V and bank $repaired_bank V
  end
  let n = n + 1
end

* COARSE WINDOWS
let top = sample[0,7]
let low = vector(8)
let k = 0
while k lt 8
  let low[k] = sample[15-k]
  let value = top[k]
  echo v_c{$&k} = $&value
  let k = k + 1
end
let v_c1_g63 = low[1]
echo v_c1_g63 = $&v_c1_g63
let v_c3_g63 = low[3]
echo v_c3_g63 = $&v_c3_g63
let v_c5_g63 = low[5]
echo v_c5_g63 = $&v_c5_g63
let gaps = top[0,6] - low[1,7]
let coarse_overlap_min_mv = 1000*vecmin(gaps)
echo coarse_overlap_min_mv = $&coarse_overlap_min_mv

* MEDIUM CODES AT COARSE 3
let medium = sample[16,79]
let steps = medium[0,62] - medium[1,63]
let step_max_mv = 1000*vecmax(steps)
let step_min_mv = 1000*vecmin(steps)
let v_g0 = medium[0]
let v_g63 = medium[63]
echo step_max_mv = $&step_max_mv
echo step_min_mv = $&step_min_mv
echo v_g0 = $&v_g0
echo v_g63 = $&v_g63

* FINE CODES AT COARSE 3, MEDIUM 32
* The fine codes are visited in Gray order, one line at a time, and sorted back here.
let fine = vector(64)
let fine[0] = sample[80]
let fine[1] = sample[81]
let fine[2] = sample[83]
let fine[3] = sample[82]
let fine[4] = sample[87]
let fine[5] = sample[86]
let fine[6] = sample[84]
let fine[7] = sample[85]
let fine[8] = sample[95]
let fine[9] = sample[94]
let fine[10] = sample[92]
let fine[11] = sample[93]
let fine[12] = sample[88]
let fine[13] = sample[89]
let fine[14] = sample[91]
let fine[15] = sample[90]
let fine[16] = sample[111]
let fine[17] = sample[110]
let fine[18] = sample[108]
let fine[19] = sample[109]
let fine[20] = sample[104]
let fine[21] = sample[105]
let fine[22] = sample[107]
let fine[23] = sample[106]
let fine[24] = sample[96]
let fine[25] = sample[97]
let fine[26] = sample[99]
let fine[27] = sample[98]
let fine[28] = sample[103]
let fine[29] = sample[102]
let fine[30] = sample[100]
let fine[31] = sample[101]
let fine[32] = sample[143]
let fine[33] = sample[142]
let fine[34] = sample[140]
let fine[35] = sample[141]
let fine[36] = sample[136]
let fine[37] = sample[137]
let fine[38] = sample[139]
let fine[39] = sample[138]
let fine[40] = sample[128]
let fine[41] = sample[129]
let fine[42] = sample[131]
let fine[43] = sample[130]
let fine[44] = sample[135]
let fine[45] = sample[134]
let fine[46] = sample[132]
let fine[47] = sample[133]
let fine[48] = sample[112]
let fine[49] = sample[113]
let fine[50] = sample[115]
let fine[51] = sample[114]
let fine[52] = sample[119]
let fine[53] = sample[118]
let fine[54] = sample[116]
let fine[55] = sample[117]
let fine[56] = sample[127]
let fine[57] = sample[126]
let fine[58] = sample[124]
let fine[59] = sample[125]
let fine[60] = sample[120]
let fine[61] = sample[121]
let fine[62] = sample[123]
let fine[63] = sample[122]
let lsb = fine[1,63] - fine[0,62]
let fine_lsb_mv_min = 1000*vecmin(lsb)
let fine_lsb_mv_max = 1000*vecmax(lsb)
echo fine_lsb_mv_min = $&fine_lsb_mv_min
echo fine_lsb_mv_max = $&fine_lsb_mv_max

* CODE TABLE
let n = 0
while n lt 144
  let value = sample[n]
  let inner = bank[n]
  echo sample_row $&n $&value $&inner
  let n = n + 1
end
.endc
.end
