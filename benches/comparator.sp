nisref_comparator delay and supply current

.param vcm=0.8

* SUPPLIES
Vdd vdd 0 pwl(0 0 5u {vdd})
Vdut vdd vddcmp 0
Vss vss 0 0

* ENABLE
* The bias stand-in follows en, as the bias block sources nothing while the comparator is off.
Ven en_src 0 pwl(0 0 10u 0 10.01u {vdd} 170u {vdd} 170.01u 0)
Ren en_src en 1k
Iref ref 0 pwl(0 0 10u 0 10.01u 100n 170u 100n 170.01u 0)
XPR ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB bias ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense bias ibias 0

* INPUTS
* The + input is the buffer output with its 5 pF, the - input is the target through 10 kOhm.
Vplus plus_src 0 pwl(0 {vcm-0.005} 40u {vcm-0.005} 40.01u {vcm+0.001} 55u {vcm+0.001} 55.01u {vcm+0.005}
+ 65u {vcm+0.005} 65.01u {vcm-0.001} 80u {vcm-0.001} 80.01u {vcm-0.005} 85u {vcm-0.005} 125u {vcm+0.005} 165u {vcm-0.005})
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
tran 10n 250u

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
meas tran ibias find i(Vsense) at=39u
meas tran ion avg i(Vdut) from=30u to=39u
meas tran ioff avg i(Vdut) from=220u to=250u
let ibias_na = ibias*1e9
let ion_na = ion*1e9
let ioff_na = ioff*1e9
echo ibias_na = $&ibias_na
echo ion_na = $&ion_na
echo ioff_na = $&ioff_na

* STEP RESPONSE
meas tran supply find v(vdd) at=39u
meas tran target_v find v(target) at=39u
let half_supply = supply/2
let rise_level = target_v - 0.002
let fall_level = target_v + 0.002
meas tran delay_s trig v(plus) val=$&rise_level rise=1 td=39u targ v(out) val=$&half_supply rise=1 td=39u
meas tran delay_fall_s trig v(plus) val=$&fall_level fall=1 td=64u targ v(out) val=$&half_supply fall=1 td=64u
let delay_us = delay_s*1e6
let delay_fall_us = delay_fall_s*1e6
echo delay_us = $&delay_us
echo delay_fall_us = $&delay_fall_us

* TRIP POINTS ON THE SLOW RAMP
* The ramp lag adds about 0.25 mV to each trip, in opposite directions, so the mean is the offset.
meas tran trip_up find v(plus) when v(out)=$&half_supply rise=1 td=85u
meas tran trip_down find v(plus) when v(out)=$&half_supply fall=1 td=125u
let offset_mv = ((trip_up + trip_down)/2 - target_v)*1e3
let trip_spread_mv = (trip_up - trip_down)*1e3
echo offset_mv = $&offset_mv
echo trip_spread_mv = $&trip_spread_mv

* OUTPUT LEVELS
meas tran out_before_v find v(out) at=39.9u
meas tran out_after_v find v(out) at=54u
meas tran out_fall_v find v(out) at=79u
meas tran out_off_v find v(out) at=249u
echo out_before_v = $&out_before_v
echo out_after_v = $&out_after_v
echo out_fall_v = $&out_fall_v
echo out_off_v = $&out_off_v
.endc

.end
