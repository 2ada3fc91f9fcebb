Nisref line transient after calibration

.param target=0.8
.param ramp=100u
.param t0={ramp*1.62/vdd}
.param period={1/32768}

* SUPPLY STEPS
* The supply moves to the other side of its range after done and comes back, with 1 us edges: from
* 1.80 to 1.62 V at tt, from 1.62 to 1.98 V at slow and from 1.98 to 1.78 V at fast.
.param vstep={vdd > 1.9 ? 1.78 : (vdd < 1.7 ? 1.98 : 1.62)}
* The times are fixed, since the control block below reads no parameters. done rises by 1.9 ms at every
* supply.
.param t_down=2.1m
.param t_up=2.4m
.param edge=1u
vsupply vdd 0 pwl(0 0 {ramp} {vdd} {t_down} {vdd} {t_down+edge} {vstep} {t_up} {vstep} {t_up+edge} {vdd})

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 5u 5n 5n {period/2-5n} {period})
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 {t0} 0 {t0+5n} {vdd})
rreset reset_source rst_n 1k

* TARGET AND LOAD
vtarget target 0 {target}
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

* SEARCH LOGIC
* The bridges switch at 30 and 70 percent of the supply, because the comparator's high level
* sits a leakage drop below vdd and the default thresholds of 2 V are above every supply.
asample [recal_sel1 recal_sel0 recal_en cmp rst_n clk] [d_recal_sel1 d_recal_sel0 d_recal_en d_cmp d_rst_n d_clk]
+ to_digital
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* Recalibration is off, so that the power-up calibration alone is judged. A deck that tracks drives these
* nodes instead (recal_sel 3 is the shortest interval).
vrecal_en recal_en 0 0
vrecal_sel1 recal_sel1 0 0
vrecal_sel0 recal_sel0 0 0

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

* MEASUREMENTS
.option method=gear

.control
save v(vref) v(done)
* Every node starts at 0 V with the supply, as in the calibration deck
tran 1u 2.7m uic

* Each edge is judged against vref settled before it and after it. peak is the largest move from the value
* before the edge, and recover is the time after the edge of the last point more than 1 mV from the value
* that vref settles to at the new supply. A run whose done has not risen 100 us before the first edge
* reads 1e4.
let t_down = 2.1e-3
let t_up = 2.4e-3
meas tran done_at when v(done)=0.9 rise=1
meas tran before_down avg v(vref) from=2.05m to=2.1m
meas tran settled_down avg v(vref) from=2.37m to=2.4m
meas tran settled_up avg v(vref) from=2.67m to=2.698m
let low = (time gt t_down)*(time lt t_up)
let high = time gt t_up
let peak_down_mv = vecmax(abs(v(vref) - before_down)*low)*1e3
let peak_up_mv = vecmax(abs(v(vref) - settled_down)*high)*1e3
let recover_down_us = vecmax((abs(v(vref) - settled_down) gt 1e-3)*low*(time - t_down))*1e6
let recover_up_us = vecmax((abs(v(vref) - settled_up) gt 1e-3)*high*(time - t_up))*1e6
let shift_mv = (settled_down - before_down)*1e3
if done_at > t_down - 100e-6
  let peak_down_mv = 1e4
  let peak_up_mv = 1e4
  let recover_down_us = 1e4
  let recover_up_us = 1e4
end
let peak_mv = max(peak_down_mv, peak_up_mv)
let recover_us = max(recover_down_us, recover_up_us)

echo peak_down_mv = $&peak_down_mv
echo recover_down_us = $&recover_down_us
echo peak_up_mv = $&peak_up_mv
echo recover_up_us = $&recover_up_us
echo peak_mv = $&peak_mv
echo recover_us = $&recover_us
echo shift_mv = $&shift_mv
.endc

.end
