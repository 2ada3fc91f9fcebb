nisref_comparator delay and supply current

.param vcm=0.8

* SUPPLIES
Vsupply vdd 0 pwl(0 0 100u {vdd})
Vdut vdd vddcmp 0
Vss vss 0 0

* ENABLE
* cmp_en is high from the supply ramp on, as in reset, and falls at 310 us.
Ven en_src 0 pwl(0 0 100u {vdd} 310u {vdd} 310.01u 0)
Ren en_src en 1k

* BIAS WITH ITS OTHER LOADS
Xbias vdd vss vbp vbc ibuf icmp en vss nisref_bias
Vsense icmp ibias 0
Xmatrix_mirror matrix_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
Xmatrix_cascode matrix_top vbc matrix_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmatrix_load matrix_top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2712
Xbuffer_load ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUTS
* The + input is the buffer output with its 5 pF, the - input is the target through 10 kOhm.
Vplus plus_src 0 pwl(0 {vcm-0.005} 180u {vcm-0.005} 180.01u {vcm+0.001} 195u {vcm+0.001} 195.01u {vcm+0.005}
+ 205u {vcm+0.005} 205.01u {vcm-0.001} 220u {vcm-0.001} 220.01u {vcm-0.02} 225u {vcm-0.02} 265u {vcm+0.02} 305u {vcm-0.02})
Rplus plus_src plus 1k
Cplus plus 0 5p
Vtarget target_src 0 {vcm}
Rtarget target_src target 10k

* COMPARATOR AND LOGIC LOAD
Xdut vddcmp vss ibias plus target en out nisref_comparator
XNL out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPL out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire out 0 5f

.control
tran 10n 390u

* FALLBACKS FOR MISSED EVENTS
let ibias = 0
let target_v = 0
let ion = 1
let ioff = 1
let delay_s = 1
let delay_fall_s = 1
let trip_up = 1
let trip_down = 1
let out_before_v = 9
let out_after_v = 0
let out_fall_v = 9
let out_off_v = 9

* CURRENTS
meas tran ibias find i(Vsense) at=179u
meas tran ion avg i(Vdut) from=170u to=179u
meas tran ioff avg i(Vdut) from=360u to=390u
let ibias_na = ibias*1e9
let ion_na = ion*1e9
let ioff_na = ioff*1e9
echo ibias_na = $&ibias_na
echo ion_na = $&ion_na
echo ioff_na = $&ioff_na

* STEP RESPONSE
meas tran supply find v(vdd) at=179u
meas tran target_v find v(target) at=179u
let half_supply = supply/2
let rise_level = target_v - 0.002
let fall_level = target_v + 0.002
meas tran delay_s trig v(plus) val=$&rise_level rise=1 td=179u targ v(out) val=$&half_supply rise=1 td=179u
meas tran delay_fall_s trig v(plus) val=$&fall_level fall=1 td=204u targ v(out) val=$&half_supply fall=1 td=204u
let delay_us = delay_s*1e6
let delay_fall_us = delay_fall_s*1e6
echo delay_us = $&delay_us
echo delay_fall_us = $&delay_fall_us

* TRIP POINTS ON THE SLOW RAMP
* The ramp lag adds about 1 mV to each trip, in opposite directions, so the mean is the offset.
meas tran trip_up find v(plus) when v(out)=$&half_supply rise=1 td=225u
meas tran trip_down find v(plus) when v(out)=$&half_supply fall=1 td=265u
let offset_mv = ((trip_up + trip_down)/2 - target_v)*1e3
let trip_spread_mv = (trip_up - trip_down)*1e3
echo offset_mv = $&offset_mv
echo trip_spread_mv = $&trip_spread_mv

* OUTPUT LEVELS
meas tran out_before_v find v(out) at=179.9u
meas tran out_after_v find v(out) at=194u
meas tran out_fall_v find v(out) at=219u
meas tran out_off_v find v(out) at=389u
echo out_before_v = $&out_before_v
echo out_after_v = $&out_after_v
echo out_fall_v = $&out_fall_v
echo out_off_v = $&out_off_v
.endc

.end
