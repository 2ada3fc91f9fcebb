Nisref recalibration after power-up

.param target=0.8
.param move=2m
.param t0={100u*1.62/vdd}
.param period={1/32768}
.param interval={64*period}
.param tstop={t0+1.9m+8.5*interval}

* SUPPLY, CLOCK AND RESET
* Clock, reset and the recalibration pins come from logic drivers with about 1 kOhm of output resistance
* and 5 ns edges. recal_sel 3 is the shortest interval, 64 periods.
vsupply vdd 0 pwl(0 0 100u {vdd})
vclock clock_source 0 pulse(0 {vdd} 5u 5n 5n {period/2-5n} {period})
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 {t0} 0 {t0+5n} {vdd})
rreset reset_source rst_n 1k
vrecal recal_source 0 pwl(0 0 {t0} 0 {t0+5n} {vdd})
rrecal_en recal_source recal_en 1k
rrecal_sel1 recal_source recal_sel1 1k
rrecal_sel0 recal_source recal_sel0 1k

* TARGET AND LOAD
* The target moves up by 2 mV after done and back down halfway through the tracking, with 10 us edges.
.param t_up={t0+2.4m}
.param t_down={t0+1.9m+4.5*interval}
vtarget target 0 pwl(0 {target} {t_up} {target} {t_up+10u} {target+move} {t_down} {target+move} {t_down+10u} {target})
rsource target vtarget 10k
cload vref 0 5p

.include spice/nisref_core.spice

* IP
xcore
+ vdd 0 vtarget vref cmp cmp_en c1 c2 c3 c4 c5 c6 c7 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12
+ m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 m34 m35
+ m36 m37 m38 m39 m40 m41 m42 m43 m44 m45 m46 m47 m48 m49 m50 m51 m52 m53 m54 m55 m56 m57 m58
+ m59 m60 m61 m62 m63 f0 f1 f2 f3 f4 f5 nisref_core

* LOGIC INPUT PIN LOADS
cpin_clk clk 0 2f
cpin_reset rst_n 0 2f
cpin_cmp cmp 0 2f
cpin_recal_en recal_en 0 2f
cpin_recal_sel1 recal_sel1 0 2f
cpin_recal_sel0 recal_sel0 0 2f

* SEARCH LOGIC
* The bridges switch at 30 and 70 percent of the supply, because the comparator's high level
* sits a leakage drop below vdd and the default thresholds of 2 V are above every supply.
asample [recal_sel1 recal_sel0 recal_en cmp rst_n clk] [d_recal_sel1 d_recal_sel0 d_recal_en d_cmp d_rst_n d_clk]
+ to_digital
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* The stored-code straps (code_in, load_search and load) are tied low, so that the search runs at power-up.
* code_out's digital nodes are left unread.
vstrap_low strap_low 0 0
atie [strap_low] [d_strap_low] to_digital

alogic
+ [ d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low
+ d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_strap_low d_recal_sel1
+ d_recal_sel0 d_recal_en d_cmp d_rst_n d_clk ]
+ [ d_code_out14 d_code_out13 d_code_out12 d_code_out11 d_code_out10 d_code_out9 d_code_out8 d_code_out7 d_code_out6 d_code_out5 d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0
+ d_m21 d_m20 d_m19 d_m18 d_m17 d_m16 d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7
+ d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_range_error d_done
+ d_cmp_en d_m52 d_m51 d_m50 d_m49 d_m48 d_m47 d_m46 d_m45 d_m44 d_m43 d_m42 d_m41 d_m40 d_m39
+ d_m38 d_m37 d_m36 d_m35 d_m34 d_m33 d_m32 d_m31 d_m30 d_m29 d_m28 d_m27 d_m26 d_m25 d_m24
+ d_m23 d_m22 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_m63 d_m62 d_m61 d_m60 d_m59 d_m58 d_m57
+ d_m56 d_m55 d_m54 d_m53 ]
+ search
.model search d_cosim simulation="$ROOT/build/cosim/nisref_search_cosim.so"

adrive
+ [ d_m21 d_m20 d_m19 d_m18 d_m17 d_m16 d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7
+ d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_range_error d_done
+ d_cmp_en d_m52 d_m51 d_m50 d_m49 d_m48 d_m47 d_m46 d_m45 d_m44 d_m43 d_m42 d_m41 d_m40 d_m39
+ d_m38 d_m37 d_m36 d_m35 d_m34 d_m33 d_m32 d_m31 d_m30 d_m29 d_m28 d_m27 d_m26 d_m25 d_m24
+ d_m23 d_m22 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_m63 d_m62 d_m61 d_m60 d_m59 d_m58 d_m57 d_m56
+ d_m55 d_m54 d_m53 ]
+ [ m21 m20 m19 m18 m17 m16 m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 c7 c6 c5 c4 c3
+ c2 c1 range_error done cmp_en m52 m51 m50 m49 m48 m47 m46 m45 m44 m43 m42 m41 m40 m39 m38
+ m37 m36 m35 m34 m33 m32 m31 m30 m29 m28 m27 m26 m25 m24 m23 m22 f5 f4 f3 f2 f1 f0 m63 m62
+ m61 m60 m59 m58 m57 m56 m55 m54 m53 ]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* CODES
bmedium_code medium_code 0 v='(v(m1) > vdd/2) + (v(m2) > vdd/2) + (v(m3) > vdd/2) + (v(m4) > vdd/2) + (v(m5) > vdd/2) + (v(m6) > vdd/2) + (v(m7) > vdd/2)
+ + (v(m8) > vdd/2) + (v(m9) > vdd/2) + (v(m10) > vdd/2) + (v(m11) > vdd/2) + (v(m12) > vdd/2) + (v(m13) > vdd/2) + (v(m14) > vdd/2)
+ + (v(m15) > vdd/2) + (v(m16) > vdd/2) + (v(m17) > vdd/2) + (v(m18) > vdd/2) + (v(m19) > vdd/2) + (v(m20) > vdd/2) + (v(m21) > vdd/2)
+ + (v(m22) > vdd/2) + (v(m23) > vdd/2) + (v(m24) > vdd/2) + (v(m25) > vdd/2) + (v(m26) > vdd/2) + (v(m27) > vdd/2) + (v(m28) > vdd/2)
+ + (v(m29) > vdd/2) + (v(m30) > vdd/2) + (v(m31) > vdd/2) + (v(m32) > vdd/2) + (v(m33) > vdd/2) + (v(m34) > vdd/2) + (v(m35) > vdd/2)
+ + (v(m36) > vdd/2) + (v(m37) > vdd/2) + (v(m38) > vdd/2) + (v(m39) > vdd/2) + (v(m40) > vdd/2) + (v(m41) > vdd/2) + (v(m42) > vdd/2)
+ + (v(m43) > vdd/2) + (v(m44) > vdd/2) + (v(m45) > vdd/2) + (v(m46) > vdd/2) + (v(m47) > vdd/2) + (v(m48) > vdd/2) + (v(m49) > vdd/2)
+ + (v(m50) > vdd/2) + (v(m51) > vdd/2) + (v(m52) > vdd/2) + (v(m53) > vdd/2) + (v(m54) > vdd/2) + (v(m55) > vdd/2) + (v(m56) > vdd/2)
+ + (v(m57) > vdd/2) + (v(m58) > vdd/2) + (v(m59) > vdd/2) + (v(m60) > vdd/2) + (v(m61) > vdd/2) + (v(m62) > vdd/2) + (v(m63) > vdd/2)'
bfine_code fine_code 0 v='1*(v(f0) > vdd/2) + 2*(v(f1) > vdd/2) + 4*(v(f2) > vdd/2) + 8*(v(f3) > vdd/2) + 16*(v(f4) > vdd/2) + 32*(v(f5) > vdd/2)'
bcode code 0 v='64*v(medium_code) + v(fine_code)'

* Gear integration, as in the calibration bench
.option method=gear

* Every node starts at 0 V with the supply, as in the calibration deck
.tran 1u {tstop} uic

.control
save v(vref) v(target) v(done) v(range_error) v(cmp_en) v(code) v(medium_code) v(fine_code)
run
set wr_singlescale
set wr_vecnames
wrdata recalibration_waves.txt v(vref) v(target) v(done) v(range_error) v(cmp_en) v(code) v(medium_code) v(fine_code)
.endc

.end
